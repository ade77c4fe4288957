.. ==========================================================================================
.. design_review.rst  findings of the plan's reviews and their runs
.. ==========================================================================================

Daeref design review record
===========================

1. Scope
--------

The plan was reviewed twice by reviewers who took no part in it: once before any circuit (findings R1 to R10),
and once after the first circuit (findings R11 to R15). The cases S1 to S4 were found in the project's own runs.
Each finding is listed with the case that fails, its severity, the fix taken into the plan and the design, the
run or test that shows the fix, and the last result. A finding is serious where a binding row or a sign-off check would fail or pass
wrongly, and minor where a budget or a report would be wrong with no row at stake.

The last results come from the runs below. In the macro's runs every block is a schematic except the buffer,
which is simulated from its extracted layout (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What it is
   * - full run
     - ``signoff run signoff/daeref.toml`` by the project's CI script on a clean clone with an empty HOME, of
       2026-12-25 15:35 UTC on commit 009aeba (56 min 27 s for the whole CI script)
   * - buffer run
     - ``signoff run signoff/daeref_buffer.toml`` in the same CI run (drawn buffer: DRC, LVS, extraction,
       its own loop bench at the three corners, layout rule figures, faults)
   * - crossings run
     - ``make crossings`` (doc/crossings.md), of 2026-12-25 04:59 UTC on commit 7e40693, no failure
   * - first run
     - the CI run of 2026-12-25 00:04 UTC on commit 1be7d0a, the schematic macro before the buffer was drawn

2. Findings
-----------

The table holds every finding with its present state.

.. list-table::
   :header-rows: 1
   :widths: 4 14 18 6 18 16 18 6

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
     - Last result
     - State
   * - R1
     - Core loop sign reversed
     - Wired as first planned, the loop through node B (the stronger) is positive and the core latches
     - serious
     - Node B drives the OTA input that raises vo, node A the other
     - coreloop prints the return ratio's sign at 10 Hz and no margin unless the loop is negative; vref_typical
     - full run: loop_sign -1 at tt, ss_cold and ff_hot; vref_typical 400.55 mV at tt (396 to 404)
     - shown
   * - R2
     - coreloop would unload the dominant pole
     - Breaking vo-vbp through 1 TH leaves vo with tens of fF, so the crossover and margin describe no real circuit
     - serious
     - Compensation cap on vo inside the core; return ratio by double injection at the tie
     - coreloop; core_phase_margin at every corner
     - full run: core_phase_margin 64.7 to 70.7 deg (at least 50)
     - shown
   * - R3
     - Ladder copy's V_SD differs from the branches'
     - Branch drains at V_BE, vtop at 0.41 V: a copy error that drifts with temperature and no one-point trim removes
     - serious
     - Cascoded mirror with one shared cascode gate
     - vref_trimmed at ss_cold and ff_hot
     - full run: vref_trimmed at most 0.636% (at most 1.0) in 30 of 30 runs
     - shown
   * - R4
     - First-cut numbers miss vref_typical by -5.5%
     - V_BE taken for one device at the whole array's current gives about 378 mV at code 16
     - serious
     - V_BE of one Q1 instance at its own current; R2 centred by simulation
     - vref_typical at tt
     - full run: 400.55 mV
     - shown
   * - R5
     - Start-up lets go while the diodes are still off
     - Below the knee V_A - V_B is under the OTA's offset, so the loop's sign is the offset's in a mismatch sample
     - serious
     - The start-up senses the Q1 current and holds the core past the ambiguous region
     - startcross rows (5 samples, 0 and 100 C, three corners); startup_time_mismatch at ss_cold
     - full run: one crossing above the release in 30 of 30 runs (counts 1 to 1); release margin at least 0.151 uA; start-up with samples at most 13.75 us (at most 20)
     - shown
   * - R6
     - Untrimmed spread wider than the trim span
     - Emitter-area and OTA offsets put samples on code 0 or 31 and leave them over 1% after trim
     - serious
     - Q1 as 16 separate instances; large OTA pair; copy mirror large
     - trim_code_inside (10 samples at each corner)
     - full run: codes 1 to 26 in 30 of 30 runs (inside 1 to 30)
     - shown
   * - R7
     - Trimmed-error budget did not close
     - The split summed to 0.875%, left out the sample count, the resistor heads and the line
     - serious
     - Budget rebuilt at 2.5 sigma; ladder steps of whole units; DC line rejection at least 56 dB
     - vref_trimmed (10 samples at each corner, 0 to 100 C, 1.14 to 1.32 V)
     - full run: at most 0.636% in 30 of 30 runs; the datasheet's error budget (section 6) splits each run into trim residual, drift and line
     - shown
   * - R8
     - Benches could measure a false state
     - A bandgap stuck at a false point, or a run linearised around one, passes a plain measure
     - serious
     - Every bench prints its state and gives no figure outside the working one; the trim bench reads its codes from one transient after a power-up instead of DC solves from scratch
     - the state figures of every bench; tests/test_post.py; tests/test_trim.py (a false state in the code table fails)
     - full run: every state in range; codes read from the code transient in 26 trim runs, codes re-solved after a reset in 4 runs (ss_cold sample 10, ss_cold sample 2, ss_cold sample 6, ss_cold sample 9)
     - shown
   * - R9
     - Measures that void a run at one corner
     - Two cross=last measures fail on a monotonic edge; a wrapped phase; a short sweep that keeps a partial worst
     - minor
     - Times from the vectors, continuous phase to 10 GHz, point counts checked
     - pytest cases of the measurement code
     - full run's CI: 155 passed
     - shown
   * - R10
     - Buffer offset about 1.4 mV at the reference sizes
     - The folding sinks dominate the pair's offset
     - minor
     - Sinks and loads sized for 0.7 and 0.5 mV
     - buffer_offset_sigma (30 samples, extracted buffer)
     - full run: 0.766 mV (at most 2)
     - shown
   * - R11
     - The buffer's circuit fault stops working once the buffer is extracted
     - A schematic-only Cm-to-o1 patch either changes nothing in the extracted buffer or breaks the match
     - serious
     - The fault lives in the drawn buffer's configuration: its patch changes schematic and layout script, its build remakes the GDS; a second, layout-only patch must fail LVS
     - buffer run, faults cm_to_o1 (buffer_alone_phase_margin) and layout_cm_top_to_o1 (lvs)
     - buffer run: both faults caught on their own check; the clean margin is 58.97 at tt deg
     - shown
   * - R12
     - A 5 pF tap filter breaks its own start-up budget
     - At ss_cold the tap's source is about 300 kohm, so 5.5 pF adds about 7.6 us and late samples reach 17 to 19 us
     - serious
     - 3.0 pF of cap_cmim from vtap to vss (tau under 1 us at ss_cold)
     - startup_time and startup_time_mismatch at ss_cold; psrr_1meg at three corners
     - full run: start-up at most 13.67 us, with samples at most 13.75 us (at most 20); psrr_1meg at least 30.74 dB (stretch row, at least 25)
     - shown
   * - R13
     - The model's PSRR adds its paths the wrong way
     - The tap's ripple reaches vref at the closed-loop gain and the two paths have independent sign, so a magnitude sum is up to 6 dB off
     - serious
     - H = H_tap G_cl + H_buf as a complex sum
     - the model bench (psrr_1k_error_db against model_psrr_agreement, each term at 1 kHz printed beside the sum);
       tests/test_model.py, two transfers of opposite sign whose magnitude sum must fail
     - full run: psrr_1k_error_db 0.021 dB at tt (at most 3); H_tap G_cl -72.60 dB at 18.9 deg, H_buf -90.88 dB at 49.7 deg; model 71.719 dB against the macro's 71.698 dB, where a magnitude sum would read 71.599 dB
     - shown
   * - R14
     - The R0 fault may not move the model out of its window
     - The fault adds about 6 mV; a clean model reading 397 to 398 mV lets it pass
     - serious
     - The fault aims at a project row on the model's box-method drift at tt, code 16
     - the model bench on the faulted copy: fault r0_one_unit_short_model on model_drift (at most 0.25% at tt);
       model_vref_typical (396 to 404 mV at tt)
     - full run: model_vref_typical 400.55 mV (396 to 404); model_drift 0.044% clean (at most 0.25); with R0 one unit short the model reads 406.66 mV and model_drift 0.547%, so the fault fails model_drift (faults: 2 of 2 caught)
     - shown
   * - R15
     - The area budget is far off
     - The netlists hold about 13,000 um2 of MIM and 11,500 um2 of rppd before the bipolars, MOS and wiring
     - minor
     - Area from the drawn buffer; the undrawn blocks from their PCells' footprints times the buffer's packing factor
     - daeref_buffer.area_um2 (lvs) against the PCell footprint sum printed by the layout script
     - buffer run: daeref_buffer.area_um2 40,084 um2 against 14,365 um2 of netlist PCell footprints (packing factor 2.79; 2.69 with the dummy fingers); the datasheet (section 7) estimates the macro at about 113,340 um2 before top-level wiring
     - shown
   * - S1
     - The model agreement row passes any large negative error
     - A signed difference meets "at most 3 dB" when the model reads far lower
     - serious
     - psrr_1k_error_db is the absolute difference in dB
     - the model bench (daeref/model_bench.py, model.agreement_db); tests/test_model.py, a model 11 dB low reads an error of 11 dB
     - full run: psrr_1k_error_db 0.021 dB, the absolute difference
     - fixed
   * - S2
     - The single-crossing check rejects good cores under mismatch
     - Below the release current the offset makes V_A - V_B cross zero more than once in some samples
     - serious
     - Crossings are counted above the start-up's release current; the ambiguous current is read from the signed difference
     - startcross_one_crossing and startcross_release_margin
     - full run: one crossing above the release in 30 of 30 runs
     - fixed
   * - S3
     - The trim bench's DC solve can land on an unstable point of the start-up
     - tt sample 9, code 30: Newton settles with the release sense at mid-rail and the core at 58% of its current, even after a reset, so the sample gives no trimmed figure
     - serious
     - The codes are read from one transient after a power-up, in which the start-up leaves no such point; a transient started on the false point leaves it in 1.04 us and settles in the working state. Where ngspice fails on that transient, the codes are DC solves after a reset again and such a point fails the run (the .nodeset re-solve was removed)
     - trim bench (codes_from_reset); tests/test_trim.py
     - full run: 30 of 30 trim runs gave a figure, every code in the working state; vref_trimmed at most 0.636%
     - fixed
   * - S4
     - The trim bench's DC solve of a code did not return
     - ss_cold sample 1, code 4: Newton fails from scratch (a NaN in the bipolar model's self-heating) and ngspice's dynamic gmin stepping, which has no bound on its steps, ran until signoff's time limit, so the sample gave no trimmed figure
     - serious
     - The 32 codes are read in one fixed-length transient (power-up, then the codes in Gray order, 20 us each); where that transient fails, each code is solved after a reset by ngspice's search
     - trim bench (codes_settle_uv, codes_from_reset); tests/test_trim.py
     - full run: 30 of 30 trim runs gave a figure; codes re-solved after a reset in 4 runs (ss_cold sample 10, ss_cold sample 2, ss_cold sample 6, ss_cold sample 9); vref moved at most 0.003 uV over the last 5 us of a code's hold (at most 5)
     - fixed
