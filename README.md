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
   │ (senses   │◀────┤ Q1 32, Q2 256,  │ 1.88uA │ 220 rppd units,  │      │      buffer          ├──┬── vref
   │ Q1's I)   │ va  │ Q3 8, R1 R0 R3, │        │ 32 taps, 5-level │      │ inn  (Cm to f2,      │  │   10 pF
   └───────────┘     │ 5T OTA, mirror  │        │ NMOS tree, 3 pF  │      │ Ra-Ca, push-pull)    │  │
                     └──────┬──────────┘        └──▲───────────────┘      └──▲──────────▲────────┘  │
                        vbp │  ┌──────────┐  ib    │ trim4..trim0           │ ib       └───────────┘
                            └─▶│ bias gen ├────────┼────────────────────────┘   (out tied to inn)
                               └──────────┘      pins
```

The core makes a current I = V_BE1/R1 + V_T ln(8)/R0 + (V_BE1 - V_BE3)/R3 in two cascoded PMOS branches, the last
term from a curvature branch (Q3 and two R3), and a cascoded copy of it flows into the trim ladder, whose tap (code 16 = 100 unit resistors) gives 400 mV. The buffer is the reference design's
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

The core was rebuilt for matching and curvature after the run in the generated tables below, which come from the
clean-clone CI run of a1613ea and were not regenerated. The clean-clone CI run of the rebuilt core (0c2b5df,
2026-12-26 05:15 UTC, schematic blocks with the extracted buffer, read from its run folders) gave the figures in the
following table, where they differ from the generated one.

| Row | Limit | Rebuilt core | Worst at | Before the rebuild |
|---|---|---|---|---|
| vref_typical | 396 to 404 mV | 400.66 mV | tt | 400.55 mV |
| vref_trimmed | at most 1% | 0.4071% (30 of 30 runs, codes 8 to 21) | ff_hot sample 1 | 0.6421% |
| buffer_offset_sigma | at most 2 mV | 0.714 mV | tt | 0.714 mV |
| psrr_1k | at least 40 dB | 64.14 dB | ff_hot | 62.41 dB |
| psrr_1meg (stretch) | at least 25 dB | 31.65 dB | ff_hot | 30.71 dB |
| buffer_phase_margin, gain margin | at least 50 deg, 6 dB | 78.82 deg, 16.42 dB | ff_hot, ss_cold | 78.77 deg, 16.44 dB |
| settling rise, fall | at most 1000 ns | 604.6, 457.6 ns | ss_cold | 604.2, 453.8 ns |
| startup_time | at most 20 us | 16.17 us (15.32 us with 5 samples) | ss_cold, 100 C | 13.59 us |
| supply_current, at the corners | at most 100 uA | 83.09 uA, 92.94 uA | tt, ff_hot | 82.22, 91.60 uA |
| core_phase_margin | at least 50 deg (goal 60) | 71.13 deg | ss_cold | 64.67 deg |
| vref_spread | at most 3.2 mV | 3.04 mV (27 of 30 runs) | tt | 6.04 mV (stretch) |
| drift_clean (new) | at most 0.015% | 0.0205% | tt | 0.044% (model) |
| supply_step | at most 4 mV | 3.80 mV | ss_cold | 3.81 mV |
| output_noise (stretch, model) | at most 60 uVrms | 188.5 uVrms | ff_hot | 264.3 uVrms |
| model_psrr_agreement | at most 3 dB | 0.063 dB | tt | 0.021 dB |

The rows that this run leaves open are on signoff/pending: drift_clean, vref_spread and the three startcross rows
(ngspice stopped 3 of 30 spread runs and 9 of 30 startcross runs with "timestep too small" at an npn13G2, one
more startcross run passed its time limit, and the runs that finished met their rows), with the stretch rows on
output noise, the trimmed-error goal of 0.40% and the clean drift at the slow and fast corners.

<!-- begin results -->
Macro (`.ci/run` on a clean clone of commit a1613ea with an empty HOME, 2026-12-25 23:57 UTC, 8 cores):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Output at mid trim code, 27 C, 1.2 V, no trim | at least 396, at most 404 | 400.55 | mV | tt | 400.55 | 400.55 | met | schematic blocks, extracted buffer |
| Output error over 0 to 100 C and 1.14 to 1.32 V after a one-point trim at 27 C and 1.2 V, each mismatch sample | at most 1 | 0.6421 | % | ss_cold sample 9 | 0.0633 | 0.6421 | met | schematic blocks, extracted buffer |
| Buffer input offset, sigma before trim | at most 2 | 0.71381 | mV | tt, sigma of 30 samples | 0.71381 | 0.71381 | met | schematic blocks, extracted buffer |
| Supply rejection at 1 kHz, from the macro's supply pin to its output | at least 40 | 62.412 | dB | ff_hot | 62.412 | 74.743 | met | schematic blocks, extracted buffer |
| Buffer loop phase margin with 10 pF | at least 50 | 78.773 | deg | ff_hot | 78.773 | 80.728 | met | schematic blocks, extracted buffer |
| Buffer loop gain margin with 10 pF | at least 6 | 16.439 | dB | ss_cold | 16.439 | 16.619 | met | schematic blocks, extracted buffer |
| Settling to 1% after a 300 to 500 mV step at the buffer input | at most 1000 | 604.21 | ns | ss_cold | 583.79 | 604.21 | met | schematic blocks, extracted buffer |
| Settling to 1% after a 500 to 300 mV step at the buffer input | at most 1000 | 453.76 | ns | ss_cold | 409.08 | 453.76 | met | schematic blocks, extracted buffer |
| From the start of a 10 us supply ramp to the output within 1% of final | at most 20 | 13.585 | us | ss_cold temp=0 | 8.9083 | 13.585 | met | schematic blocks, extracted buffer |
| Supply current of the macro | at most 100 | 82.219 | uA | tt | 82.219 | 82.219 | met | schematic blocks, extracted buffer |
| Bandgap core loop phase margin | at least 50 | 64.674 | deg | ss_cold | 64.674 | 70.685 | met | schematic blocks, extracted buffer |
| Model's PSRR at 1 kHz against the transistors' | at most 3 | 0.020872 | dB | tt | 0.020872 | 0.020872 | met | model |
| Supply rejection at 1 MHz | at least 25 | 30.706 | dB | ss_cold | 30.706 | 31.501 | met (stretch) | schematic blocks, extracted buffer |
| Output noise from 10 Hz to 1 MHz, model estimated from .noise | at most 60 | 264.25 | uVrms | ff_hot | 234.61 | 264.25 | unmet (stretch) | model |
| Trimmed code of every sample stays inside 1..30, off both ends of the span | at least 1, at most 30 | 0 |  | ss_cold sample 1 | 0 | 27 | unmet, on the pending list | schematic blocks, extracted buffer |
| V_A - V_B crosses zero once above the start-up's release current, vo-vbp tie open, 0 and 100 C, mismatch | at least 1, at most 1 | 1 |  | tt temp=0 sample 1 | 1 | 1 | met | schematic |
| The start-up releases above the ambiguous current (where V_A - V_B is under the OTA's +3 sigma offset) | at least 0 | 0.14704 | uA | ss_cold temp=0 sample 1 | 0.14704 | 1.1904 | met | schematic |
| Start-up time with mismatch samples at the slow, cold, low-supply corner | at most 20 | 13.669 | us | ss_cold sample 3 | 13.563 | 13.669 | met | schematic blocks, extracted buffer |
| Highest output after the supply ramp starts, over its final value | at most 5 | 0.25261 | % | ff_hot temp=100 | 3.2e-08 | 0.25261 | met | schematic blocks, extracted buffer |
| Largest fall of the output after it first passes 10% of its final value | at most 4 | 1.0078 | mV | ff_hot temp=100 | 4.8e-07 | 1.0078 | met | schematic blocks, extracted buffer |
| Largest excess of the output over the ladder's tap from the ramp's start to the end of the run | at most 20 | 4.108 | mV | ff_hot temp=100 | 0.039885 | 4.108 | met | schematic blocks, extracted buffer |
| Start-up's current out of vbp once released, at the core's working point, 0 and 100 C, mismatch | at least -0.5, at most 0.5 | -0.032431 | nA | ss_cold temp=100 sample 2 | -0.032431 | 0.0017253 | met | schematic |
| Supply current of the macro at the slow and fast corners | at most 100 | 91.595 | uA | ff_hot | 73.85 | 91.595 | met | schematic blocks, extracted buffer |
| Largest kick of the settled output at code 16 from 50 mV supply steps up and down, 10 ns edges | at most 4 | 3.8055 | mV | tt | 3.3823 | 3.8055 | met | schematic blocks, extracted buffer |
| Output noise of the buffer's own devices, 10 Hz to 1 MHz, unity gain, 10 pF, input through 212 kohm | at most 45 | 43.119 | uVrms | tt | 43.119 | 43.119 | met | extracted buffer alone |
| Model's output at mid trim code, 27 C, 1.2 V, from the block simulations | at least 396, at most 404 | 400.55 | mV | tt | 400.55 | 400.55 | met | model |
| Model's box-method drift over 0 to 100 C at mid trim code, 1.2 V | at most 0.25 | 0.043959 | % | tt | 0.043959 | 0.043959 | met | model |
| Model's box-method drift against the transistors' over 0 to 100 C at mid trim code, 1.2 V | at most 0.01 | 0.00058 | % | tt | 0.00058 | 0.00058 | met | model |
| Untrimmed output at mid trim code from a supply ramp, sigma of 30 mismatch samples | at most 3.2 | 6.0431 | mV | tt, sigma of 30 samples | 6.0431 | 6.0431 | unmet (stretch) | schematic blocks, extracted buffer |

Drawn buffer (`.ci/run` on a clean clone of commit a1613ea with an empty HOME, 2026-12-25 23:57 UTC, 8 cores):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Drawn buffer alone in unity gain with 10 pF: loop phase margin | at least 50 | 59.17 | deg | tt | 59.17 | 60.605 | met | extracted buffer alone |
| Largest distance from N+ outside an n-well to the nearest substrate tie (LU.b) | at most 20 | 10.57 | um | layout | 10.57 | 10.57 | met | drawn layout (GDS) |
| Metal1 spaces beside wide lines under the wide-line rule | at most 0 | 0 |  | layout | 0 | 0 | met | drawn layout (GDS) |
| Smallest Metal1 space found beside a wide line | at least 0.22 | 1.54 | um | layout | 1.54 | 1.54 | met | drawn layout (GDS) |
| Metal2 spaces beside wide lines under the wide-line rule | at most 0 | 0 |  | layout | 0 | 0 | met | drawn layout (GDS) |
| Smallest Metal2 space found beside a wide line | at least 0.24 | 0.62 | um | layout | 0.62 | 0.62 | met | drawn layout (GDS) |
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
    make loadrange  # the loop's margins at 5, 10, 22 and 47 pF at the three corners, into the datasheet
    make codestep   # a trim code change in operation at the three corners, into the datasheet

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice 45, Magic, Netgen, KLayout
and the IHP SG13G2 kit under $PDK_ROOT, and a Python with KLayout's module in $PYTHON_EXE for the kit's PCells.
Only a last line `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which CI prints. `.ci/run` installs what it uses (Python packages into .venv), runs `make test`,
builds the buffer's GDS, runs `signoff run` on each configuration in signoff/ and prints `signoff/pending`. On this
machine (8 cores) the last `.ci/run` on a clean clone with an empty HOME (2026-12-26 16:57 UTC, commit 273954f,
the rebuilt core) took 52 min 29 s of wall time and 195 CPU-minutes (193.7 user and 1.4 system, from `time` around
`.ci/run`), against the 30 minutes and 110 CPU-minutes it aims at (signoff/pending). It exited 0, with the macro
SIGNOFF OPEN and the buffer SIGNOFF PASS. Before the core's rebuild (2026-12-25 23:57 UTC, commit a1613ea) it took
19 min 2 s and 116 CPU-minutes. In the run of 273954f, read from the times of the files in its run folders, each
startcross run that ended took 0.6 to 10.3 minutes (about 1.3 before the rebuild) and each model run 2 to 6
minutes. Startcross ff_hot 100 C sample 5 wrote nothing to its log after its first 43 s and gave no figure.

Other targets: `make gmid` remakes the gm/ID tables (`data/gmid/`, generated files). `signoff sim
signoff/daeref.toml model --corner tt` runs the model bench alone: the five blocks' own runs, the model's figures
and the whole macro's .ac and .noise beside them. The core's and the ladder's netlists are written by
`tools/gen_core.py` and `tools/gen_trim.py` (generated files: edit the generator).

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
