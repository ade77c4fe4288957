# Daeref: a 400 mV buffered bandgap reference on IHP SG13G2

Daeref is an analog IP macro: a 400 mV voltage reference for the on-die ADCs and sensors of an accelerator. It
shares a 1.2 V rail with switching logic and is rated by its supply rejection. It runs from 1.14 V to 1.32 V and
from 0 C to 100 C, drives 10 pF, and takes a one-point 5-bit trim on pins (about +-4% in 0.25% steps). It is
hand-written SPICE on the kit's devices (sg13_lv MOS, npn13G2, rppd, cap_cmim), sized from gm/ID tables that
`tools/gmid_sweep.py` builds from ngspice sweeps.

```
  vdd ───┬──────────────┬───────────────────────────────────────┬──────────────────────┐
         │              │                                       │                      │
   ┌─────┴─────┐ vbp ┌──┴──────────────┐  vtop  ┌───────────────┴──┐ vtap ┌────────────┴─────────┐
   │ start-up  ├────▶│ Banba core      ├───────▶│ trim ladder      ├─────▶│ inp  three-stage     │
   │ (senses   │◀────┤ Q1 16, Q2 128,  │ 1.88uA │ 220 rppd units,  │      │      buffer          ├──┬── vref
   │ Q1's I)   │ va  │ R1 R0, 5T OTA,  │        │ 32 taps, 5-level │      │ inn  (Cm to f2,      │  │   10 pF
   └───────────┘     │ cascoded mirror │        │ NMOS tree        │      │ Ra-Ca, push-pull)    │  │
                     └──────┬──────────┘        └──▲───────────────┘      └──▲──────────▲────────┘  │
                        vbp │  ┌──────────┐  ib    │ trim4..trim0           │ ib       └───────────┘
                            └─▶│ bias gen ├────────┼────────────────────────┘   (out tied to inn)
                               └──────────┘      pins
```

The core makes a current I = V_BE/R1 + V_T ln(8)/R0 in three cascoded PMOS branches; a fourth copy flows into the
trim ladder, whose tap (code 16 = 100 unit resistors) gives 400 mV. The buffer is the reference design's
three-stage amplifier (Tan and Ki, "A Cascode Miller-Compensated Three-Stage Amplifier With Local Impedance
Attenuation for Optimized Complex-Pole Control", IEEE JSSC 50(2), 2015) with its input pair in weak inversion, in
unity gain, drawn and simulated from its extracted layout. The tapped (not switched-in-series) ladder keeps the
switches' resistance out of the output, and 3 pF on its tap filters the supply ripple above a few hundred kHz.

## Results

Every figure below is from the schematic (transistors with the kit's models and estimated wire loads; no block
is drawn yet), from the table (spec/table.md) of `signoff run signoff/daeref.toml` of 2026-12-25 00:04 UTC on commit 1be7d0a (run by .ci/run on a clean clone),
at the corners tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.32 V, 100 C), with 10
mismatch samples for the trimmed error, 30 for the buffer offset and 5 for the start-up rows. That run ended
SIGNOFF OPEN: the model's PSRR agreement row has no model bench yet (signoff/pending). The last four rows are the
project's own, from the design reviews.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at mid trim code, 27 C, 1.2 V, no trim | at least 396, at most 404 | 400.55 | mV | tt | 400.55 | 400.55 | met on the schematic |
| Output error over 0 to 100 C and 1.14 to 1.32 V after a one-point trim at 27 C and 1.2 V, each mismatch sample | at most 1 | 0.465 | % | ss_cold sample 7 | 0.0577 | 0.465 | met on the schematic |
| Buffer input offset, sigma before trim | at most 2 | 0.8504 | mV | tt, sigma of 30 samples | 0.8504 | 0.8504 | met on the schematic |
| Supply rejection at 1 kHz, from the macro's supply pin to its output | at least 40 | 62.414 | dB | ff_hot | 62.414 | 74.977 | met on the schematic |
| Buffer loop phase margin with 10 pF | at least 50 | 71.1 | deg | ff_hot | 71.1 | 71.888 | met on the schematic |
| Buffer loop gain margin with 10 pF | at least 6 | 18.98 | dB | ff_hot | 18.98 | 20.694 | met on the schematic |
| Settling to 1% after a 300 to 500 mV step at the buffer input | at most 1000 | 451.89 | ns | ss_cold | 399.52 | 451.89 | met on the schematic |
| Settling to 1% after a 500 to 300 mV step at the buffer input | at most 1000 | 427.46 | ns | ss_cold | 393.78 | 427.46 | met on the schematic |
| From the start of a 10 us supply ramp to the output within 1% of final | at most 20 | 10.977 | us | ss_cold temp=0 | 7.9102 | 10.977 | met on the schematic |
| Supply current of the macro | at most 100 | 70.221 | uA | tt | 70.221 | 70.221 | met on the schematic |
| Bandgap core loop phase margin | at least 50 | 64.563 | deg | ss_cold | 64.563 | 70.593 | met on the schematic |
| Model's PSRR at 1 kHz against the transistors' | at most 3 |  | dB |  |  |  | not measured |
| Supply rejection at 1 MHz | at least 25 | 20.921 | dB | ss_cold | 20.921 | 22.534 | missed on the schematic (stretch) |
| Output noise from 10 Hz to 1 MHz, model estimated from .noise | at most 60 |  | uVrms |  |  |  | not measured (stretch) |
| Trimmed code of every sample stays inside 1..30, off both ends of the span | at least 1, at most 30 | 27 |  | ff_hot sample 5 | 5 | 27 | met on the schematic |
| V_A - V_B crosses zero once above the start-up's release current, vo-vbp tie open, 0 and 100 C, mismatch | at least 1, at most 1 | 1 |  | tt temp=0 sample 1 | 1 | 1 | met on the schematic |
| The start-up releases above the ambiguous current (where V_A - V_B is under the OTA's +3 sigma offset) | at least 0 | 0.15159 | uA | ss_cold temp=0 sample 1 | 0.15159 | 1.3863 | met on the schematic |
| Start-up time with mismatch samples at the slow, cold, low-supply corner | at most 20 | 10.998 | us | ss_cold sample 2 | 10.952 | 10.998 | met on the schematic |

![Trimmed output over temperature, tt, 10 samples](doc/plots/trimmed_vref.png)
![Buffer loop gain at the three corners](doc/plots/buffer_loop.png)
![Start-up from a 10 us supply ramp](doc/plots/startup.png)

The plots are drawn by `tools/plots.py` from the vectors of the run named in each title (generated files; the
netlists have not changed since that run). The start-up plot shows
vref overshooting to about 0.6 V for about 1 us near the end of the supply ramp before it settles; the start-up
row is met, and the overshoot is an open item (design notes, section Open).

## Commands

    make            # the macro at typical: every bench at tt (signoff sim), its figures printed
    make check      # the tests (pytest), the buffer's GDS, then `signoff run` on each configuration in signoff/
    make layout     # the drawn buffer's GDS, build/gds/daeref_buffer.gds
    make crossings  # each block's shortest bench at the crossings of the ranges, written to doc/crossings.md

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, Magic, Netgen,
KLayout and the IHP SG13G2 kit under $PDK_ROOT, and a Python with KLayout's module in $PYTHON_EXE for the kit's
PCells. Only a last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is
listed in `signoff/pending`, which CI prints. `.ci/run` installs what it uses (Python packages into .venv), runs
`make check` and prints `signoff/pending`.

Other targets: `make gmid` remakes the gm/ID tables (`data/gmid/`, generated files); `make layout_plot` redraws
doc/plots/buffer_layout.png. The core's and the ladder's netlists are written by `tools/gen_core.py` and
`tools/gen_trim.py` (generated files: edit the generator).

## Layout of the repository

| Path | What |
|---|---|
| netlist/ | one leaf block a file (daeref_startup, daeref_core, daeref_bias, daeref_trim, daeref_buffer) and the top level daeref.spice, which only wires them |
| layout/ | daeref_buffer.py, the drawn buffer: the kit's PCells made through KLayout, placed and wired with gdstk |
| benches/ | plain ngspice decks, one a bench; their figures come from daeref/post.py and daeref/post_drawn.py (trim: daeref/trim.py) |
| daeref/ | measurement code: raw reader, loop margins, PSRR, settling, start-up time and peak, noise, box drift, gm/ID lookup, the layout rule figures (layout_rules.py), the benches' post scripts and the trim search |
| signoff/ | daeref.toml (the macro), daeref_buffer.toml (the drawn buffer), the copies of the locked limits, pending |
| crossings/ | the mixed corners of the crossings run (not a sign-off configuration) |
| tests/ | pytest cases (self-made inputs in tests/cases/), planted faults in tests/faults/ |
| doc/ | design-notes.md (each design failure: symptom, cause, fix), design_review.rst (the review table), crossings.md (generated), plots/ |
