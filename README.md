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
   └───────────┘     │ cascoded mirror │        │ NMOS tree, 3 pF  │      │ Ra-Ca, push-pull)    │  │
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

The tables below are written by `tools/datasheet.py --readme` from the run folders of `signoff run`; the
datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its conditions, source and run, with the
trim procedure, the error budget and the area. In the macro's runs the start-up, core, bias generator and
ladder are schematics (the kit's models, estimated wire loads) and the buffer is simulated from its extracted
layout (capacitance only); the model rows come from the Python model (daeref/model.py) fed by block runs of the
same configuration. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C) and ff_hot (ff, 1.32 V, 100 C), with
10 mismatch samples for the trimmed error, 30 for the buffer offset and 5 for the start-up rows.

<!-- begin results -->
<!-- end results -->

![Trimmed output over temperature](doc/plots/trimmed_vref.png)
![Supply rejection from the vdd pin to vref](doc/plots/psrr.png)
![Supply rejection, model against transistors](doc/plots/psrr_model.png)
![Output noise density](doc/plots/noise.png)
![Buffer loop gain at the three corners](doc/plots/buffer_loop.png)
![Start-up from a 10 us supply ramp](doc/plots/startup.png)
![The drawn buffer](doc/plots/buffer_layout.png)

The plots are drawn by `tools/plots.py` from the vectors of the macro run and the GDS of the buffer run named in
each title (generated files).

## Commands

    make            # the macro at typical: every bench at tt (signoff sim), its figures printed
    make test       # the tests (pytest): the project's test command
    make check      # the tests, the buffer's GDS, then `signoff run` on each configuration in signoff/
    make layout     # the drawn buffer's GDS, build/gds/daeref_buffer.gds
    make crossings  # each block's shortest bench at the crossings of the ranges, written to doc/crossings.md

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, Magic, Netgen,
KLayout and the IHP SG13G2 kit under $PDK_ROOT, and a Python with KLayout's module in $PYTHON_EXE for the kit's
PCells. Only a last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is
listed in `signoff/pending`, which CI prints. `.ci/run` installs what it uses (Python packages into .venv), runs
`make test`, builds the buffer's GDS, runs `signoff run` on each configuration in signoff/ and prints
`signoff/pending`. CI_TIME_SENTENCE

Other targets: `make gmid` remakes the gm/ID tables (`data/gmid/`, generated files). `signoff sim
signoff/daeref.toml model --corner tt` runs the model bench alone: the five blocks' own runs, the model's
figures and the whole macro's .ac and .noise beside them. The core's and the ladder's netlists are written by `tools/gen_core.py` and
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
