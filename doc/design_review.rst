.. ==========================================================================================
.. design_review.rst  findings of the plan's reviews and their runs
.. ==========================================================================================

Daeref design review record
===========================

1. Scope
--------

The plan was reviewed three times by reviewers who took no part in it: before any circuit (findings R1 to R10),
after the first circuit (R11 to R15) and for the second phase (R16 to R20). The first phase as built was reviewed
once (B1 to B5 and the minor findings M1 to M5). The cases S1 to S12 were found in the project's own runs.
Each finding is listed with the case that fails, its severity, the fix taken into the plan and the design, the run
or test that shows the fix, and the last result. A finding is serious where a binding row or a sign-off check would
fail or pass wrongly, and minor where a budget or a report would be wrong with no row at stake.

The last results come from the runs below. Findings R1 to R15 and S1 to S4 cite the full run, which preceded the
start-up's repair; the later findings cite the final run, R16, R20, B1 and S7 to S11 the rebuild run, and S12
the psrr bench's generated deck of ss_cold sample 4, run by hand at code 17 as an .op and a 20 us transient. In
the macro's runs every block is a schematic except the buffer, which is simulated from its extracted layout
(capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What it is
   * - final run
     - ``signoff run signoff/daeref.toml`` and ``signoff run signoff/daeref_buffer.toml`` by the project's CI script
       on a clean clone with an empty HOME, of 2026-12-25 23:57 UTC on commit a1613ea (19 min 2 s on 8 cores,
       116 CPU-minutes); the macro ended SIGNOFF OPEN (trim_code_inside pending), the buffer SIGNOFF PASS
   * - rebuild run
     - ``.ci/run`` on a clean clone of commit 0c2b5df with an empty HOME, started 2026-12-26 05:15 UTC on 8 cores, after the core's rebuild for matching and curvature; its figures were read from its run folders while its macro configuration was still running, and the run did not finish before this record was written
   * - rebuild spread run
     - ``signoff sim signoff/daeref.toml spread --corner tt --samples 30 -j 2`` of 2026-12-26 04:03 UTC on commit 3b56549
   * - test run
     - ``.venv/bin/python -m pytest -q tests`` in the final run: 367 passed, the mutation tests among them
   * - spread run
     - ``signoff sim signoff/daeref.toml spread --corner tt --samples 30`` of 2026-12-25 20:57 UTC on commit c7eb6e3
   * - full run
     - ``signoff run signoff/daeref.toml`` by the project's CI script on a clean clone with an empty HOME, of
       2026-12-25 15:35 UTC on commit 009aeba (56 min 27 s for the whole CI script)
   * - buffer run
     - ``signoff run signoff/daeref_buffer.toml`` in the same CI run (drawn buffer: DRC, LVS, extraction,
       its own loop bench at the three corners, layout rule figures, faults)
   * - crossings run
     - ``make crossings`` (doc/crossings.md), of 2026-12-26 00:16 UTC on commit a1613ea, no failure; findings
       R1 to R15 cite the earlier crossings run of 2026-12-25 04:59 UTC on commit 7e40693, also without failure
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
   * - R16
     - No tap-filter cap meets both the start-up row and the noise target
     - With R_f bypassed C_f still charges through about 300 kohm at ss_cold: 10 pF gives tau of about 3 us and a start-up of 21 to 25 us against 20, and the largest C_f that fits (about 5 pF) leaves about 64 uVrms at tt
     - serious
     - A low-impedance charge path for C_f (a ladder at about three times the current, or a follower that drives C_f during the hold), then C_f 15 to 20 pF and R_f 10 to 13 Mohm, the area step chosen with the start-up row
     - startup and startup_time_mismatch at ss_cold with the filter; the model's noise at the three corners
     - the core's part is built: the OTA loads stayed at four times the area (9u/8u), so d1's pole stays above the 91 to 124 kHz crossover, and the start-up forces 3.5 units; rebuild run: core_phase_margin at least 71.13 deg (ss_cold), start-up at most 16.17 us (ss_cold, 100 C); the quiet output's filter is not in the macro, and output_noise stays an unmet stretch row
     - open
   * - R17
     - A larger C_f fails every trim run, and a 5 us hold cannot work
     - The Gray walk jumps 16 codes; with tau of 2.4 to 2.8 us the move over the last 5 us of a 20 us hold is 24 to 63 uV against the bench's 5 uV
     - serious
     - Holds of at least ten source time constants plus the still window, in a successive-approximation search with the neighbours checked; codes read in fast mode
     - trim bench (codes_settle_uv); tests/test_trim.py (test_hold_is_ten_tap_time_constants_and_the_still_window)
     - the search is built for today's 3 pF tap and its holds follow the tap's time constant; the filter and its fast mode are not built
     - open
   * - R18
     - Toggling quiet moves vref by I_g R_f, which a fast-mode trim never removes
     - 9 pA through 20 Mohm is 0.18 mV (0.045%) at tt and 0.4 to 0.6 mV at ff_hot, so a 0.05% toggle row fails at ff_hot
     - serious
     - Fast-mode search, then the code and its two neighbours compared in quiet mode, nearest kept; a toggle row bounded at 0.15%
     - a quiet-toggle row at the three corners; vref_trimmed in quiet mode
     - not built: no quiet mode yet
     - open
   * - R19
     - Power-down at 100 nA (ff_hot) is out of reach with today's logic
     - An off 1u/1u NMOS at ff, 100 C passes about 12 nA, so the trim bits' ten inverters alone give at least 60 nA
     - serious
     - Logic long and narrow or behind a header opened by pd; the start-up held off by cutting XMPU's source; limits from a per-block leakage sum, at most 50 nA at tt and 1 uA at ff_hot
     - pd supply-current rows at tt and ff_hot; startup_leakage with the pull-up
     - not built: no pd pin yet
     - open
   * - R20
     - With K = 32 the start-up never releases at ff_hot
     - XQM carries one Q1 instance's current; the release needs f under 0.71 of nominal and f is 0.76 at ff_hot
     - serious
     - The sense scales with K (XQM as two instances or XMN2 doubled), and the release gets hysteresis before K changes
     - startcross and startup at the three corners, 0 and 100 C, with samples
     - XQM is two instances (XQM1, XQM2), the release has hysteresis (XMH with XMHS and XMHV), XMR forces 3.5 units, XMRP ties r to vdd once released; crossings run of 0c2b5df's circuits (doc/crossings.md): release margin at least 0.347 uA at the four crossings, no failure; rebuild run: 22 of 30 startcross runs finished (release margin at least 0.279 uA, one crossing each), 8 stopped with "timestep too small" at the release (pending)
     - open
   * - B1
     - The untrimmed spread is wide against the trim span
     - 30 runs give 390.7 to 416.0 mV at code 16, sigma about 1.5% at each corner, while the span corrects -3.6% to +4.2% (about 2.5 sigma each side)
     - serious
     - The core rebuilt for matching from the model's mismatch budget, with a row on the sigma of the untrimmed output
     - spread bench (30 samples at tt) beside the model bench's mismatch budget at tt; the vref_spread stretch row
     - core rebuilt: mirror units 36u/16u in four fingers, Q1 32 and Q2 256 instances, OTA pair 48u/16u, loads 9u/8u; rebuild spread run: sigma 2.86 mV (0.71%) of 30 samples at tt (vref_spread, at most 3.2 mV, now a gating row); rebuild run: 3.04 mV over 27 of 30 samples (3 stopped at Q3, pending), all 30 trim runs chose codes 8 to 21 (trim_code_inside met), trimmed error at most 0.4071% (ff_hot sample 1) against 0.642% before
     - fixed
   * - B2
     - Start-up is not monotonic
     - At every corner vref rises to 130 to 240 mV, falls back to 20 to 50 mV within about 0.3 us while vtap rises smoothly, then rises again; at ff_hot vref also climbs to about 100 mV while vtap is at 3 mV
     - serious
     - Until vbn is up the folding sinks carry nothing, so the tail lifts f2 and Cm lifts the floating output with it, and at 100 C o1 lags vdd so M14 leaks into the output. An output hold (XMCL on vref, XMHO on o1) keeps both until one sink finger conducts; the layout follows
     - startup_fall (at most 4 mV) and startup_lead (at most 20 mV) at the three corners, 0 and 100 C
     - final run: startup_fall at most 1.008 mV (ff_hot, 100 C; at most 4) and startup_lead at most 4.108 mV (ff_hot, 100 C; at most 20) over the three corners at 0 and 100 C; startup_time at most 13.585 us, with samples 13.669 us (at most 20); startup_peak at most 0.253% (at most 5); crossings run: startup_fall at most 0.87 mV and startup_lead at most 4.70 mV (ss MOS, bcs passives, 1.14 V, 0 C)
     - fixed
   * - B3
     - Signed-off figures pass through code that no test holds
     - Single mutations of the model bench, the trim bench and the benches' post scripts left all 155 tests passing
     - serious
     - Known-answer tests on hand-written run folders in tests/cases/; one nearest-code pick (measure.nearest_code) for the trim bench and the model, one loop-gain extraction (post.loop_gain) for the macro's and the buffer's loop benches
     - tests/test_mutations.py applies each patch of tests/mutations/ to a copy and runs its test (section 3)
     - test run: 23 of 23 mutations fail their named test; with the four added since on the start-up, supply-step and pin paths, 27 of 27 in the last commit's tests
     - fixed
   * - B4
     - The buffer-alone benches float the input
     - buffer_loop and buffer_noise hold inp by 212 kohm alone, so the phase margin reads 59 deg against 79 with the tap's 3 pF; the step bench's comment gave 180 kohm against 212.5 (about 300 at ss_cold)
     - minor
     - buffer_noise and the model's buffer deck get the tap's 3 pF cap_cmim and its 20 fF; buffer_loop kept without the cap as the stricter case, said in its deck and the datasheet; the step source at 300 kohm
     - buffer_noise_alone; the model bench's noise; step (settle_rise_ns, settle_fall_ns)
     - final run: buffer_noise_alone 43.12 uVrms at tt (at most 45); the model's buffer noise 43.14 uVrms at tt; settling 604.2 and 453.8 ns at worst (ss_cold, at most 1000)
     - fixed
   * - B5
     - The datasheet lacks what an integrator needs
     - No supply current beyond tt, no PSRR minimum, no noise densities, no load range or output impedance, no start-up section, no pin capacitance; the pending noise row quoted 250.4 uVrms (macro) while the row's own worst is 264.4 (model, ff_hot)
     - minor
     - Those sections generated from the run folders; the pending row quotes the row's own worst with its run
     - tools/datasheet.py on the full run's folders; tests/test_datasheet.py
     - final run: the datasheet's sections written by tools/datasheet.py from the final run's folders; the pending noise row quotes the model's 264.3 uVrms at ff_hot with its run
     - fixed
   * - M1
     - startcross's 3 sigma bound is built from one device's sigma
     - The OTA pair's offset is the difference of two devices, sqrt(2) times one device's sigma: 1.59 mV, not 1.13
     - minor
     - The bound is sqrt(2) times one device's sigma
     - startcross_release_margin (5 samples, three corners, 0 and 100 C)
     - final run: startcross_release_margin at least 0.147 uA (ss_cold, 0 C, sample 1) with one crossing in all 30 runs
     - fixed
   * - M2
     - The step bench's operating point converged only through ngspice's transient fallback
     - signoff noted the fallback on the step bench
     - minor
     - The macro powers up from a supply ramp, with the tap's source at the worst corner's 300 kohm
     - step (settle_rise_ns, settle_fall_ns) at the three corners
     - final run: the step bench at the three corners with no transient operating point; settling at most 604.2 ns
     - fixed
   * - M3
     - Q1 runs below the kit's stated V_BE range
     - Q1 carries 50 to 70 nA a device at V_BE 0.46 to 0.63 V, below the model card's 0.65 to 0.96 V
     - minor
     - A caveat in the datasheet (section 1); the rebuilt core's current density is chosen with it
     - the datasheet's caveat
     - caveat written; the circuit is unchanged
     - open
   * - M4
     - No row holds the output's kick from a supply step
     - A 50 mV supply step with a 10 ns edge kicks vref by 3.5 mV (0.9%) at tt
     - minor
     - A supply_step bench and row, at most 4 mV at the three corners
     - supply_step
     - final run: supply_step 3.806 mV at tt, 3.792 at ss_cold and 3.382 at ff_hot (at most 4); 3.5 mV at tt before the output hold
     - fixed
   * - M5
     - The drawn buffer's wiring
     - o1 carries 100 fF of wiring (MPU at the far end of its row, the o1, o2 and s14 trunks side by side), 13% of the block is empty, M14's source current runs about 200 um of narrow Metal2, every junction is a single via
     - minor
     - A redraw with MPU beside stage one, the trunks apart, a wide M14 source path and double vias
     - buffer run (DRC, LVS, faults) and the macro on the re-extracted buffer
     - final run: the buffer 39,238 um2 (44,838 before the redraw), o1's wiring 76.5 fF (137.9 before, extracted); DRC and LVS clean, both faults caught; buffer-alone phase margin 59.17 deg at tt
     - fixed
   * - S5
     - The trim bench's search transient stopped early and its sample gave no figure
     - ss_cold sample 3: ngspice stopped the search transient with "timestep too small" at 55.5 us and exited 0, so the bench read a short table and failed
     - serious
     - A search transient that ends before its last hold goes to the DC search, as a failed one does
     - trim bench; tests/test_trim.py (test_a_transient_stopped_early_goes_to_the_dc_search)
     - final run: 30 of 30 trim runs gave a figure; vref_trimmed at most 0.642% (at most 1)
     - fixed
   * - S6
     - Two startcross samples stopped once the buffer had its output hold
     - ff_hot, 100 C samples 2 and 4 stopped with "timestep too small" near the release at 2 us steps
     - serious
     - The bench leaves out the buffer, which loads neither the core nor vbp, and takes the bias generator's output through 200 kohm
     - startcross_one_crossing, startcross_release_margin and startup_leakage (5 samples, three corners, 0 and 100 C)
     - final run: 30 of 30 startcross runs gave figures, release margin at least 0.147 uA
     - fixed
   * - S7
     - The kit's PSP card scales with finger width
     - One 36u/16u finger carries 0.715 of a 9u/4u device's current per W/L at the same V_SG, so the 9u/4u copies ran 1.5 times high (119.6 uA of supply), the OTA had a -0.82 mV systematic offset (psrr_1k 49.3 dB) and the start-up forced too little
     - serious
     - Every mirror unit is four 9u fingers, the OTA pair two 24u fingers, the start-up's XMR fourteen 9u fingers
     - idle, psrr and startup at the three corners
     - rebuild run: psrr_1k at least 64.14 dB (ff_hot); crossings run of 0c2b5df's circuits: no failure
     - fixed
   * - S8
     - R3 of 700 short units made every macro bench's op and .ac five times slower
     - psrr bench at tt about 7 minutes; op and one .ac sweep 193 s against 38 s with R3 as strips
     - minor
     - R3 of strips ten units long (34 a string), tuned again on the drift bench
     - drift bench at tt; CI time
     - drift bench, 04:26 to 04:30 UTC: 0.0205% at 34 strips
     - fixed
   * - S9
     - With K = 32 the clean drift stops at about 0.02%
     - Each npn13G2 instance leaks about 8.4 pA to the substrate at 100 C, 0.23% of a Q2 instance's 3.6 nA, so vref rises 0.08 mV from 85 to 100 C and no R3 or R1/R0 cancels it
     - minor
     - None yet: a larger core current or leakage-matching dummies on node A
     - drift_clean (at most 0.015% at tt)
     - 0.0205% at tt, the best of 17 settings (design notes, section 1); drift_clean pending
     - open
   * - S10
     - The forcing diode's node floated once released
     - psrr bench at ss_cold read 40.67 dB: its operating point had r at 0.80 V and vref 0.31 mV above the power-up's
     - serious
     - XMRP ties r to vdd while the block is released
     - psrr at the three corners
     - rebuild run: psrr_1k 77.08 dB at ss_cold
     - fixed
   * - S11
     - The trim bench accepted false states in its temperature walks on the rebuilt core
     - ss_cold sample 1: a walk jumped 10 to 12 mV between two 5 C points inside the va and vtop windows, after ngspice's 10 us transient fallback
     - serious
     - Walks seeded from the search transient's own states at each supply, a release check (y) and a 2 mV step bound on every point, and a 200 us fallback transient
     - trim bench (walks_seeded); tests/test_trim.py
     - rebuild run: 30 of 30 trim runs gave a figure, 28 of them from seeded walks
     - fixed
   * - S12
     - An .op can land on an unstable balance
     - ss_cold sample 4, code 17, .op on da5a3b4: vref 194.1 mV, z at the rail; a transient leaves it
     - minor
     - A warning in the datasheet
     - its start-up section
     - written; circuit unchanged
     - fixed

3. Mutations
------------

Each mutation below is a patch in tests/mutations/ that says in its first line that it is a deliberate test bug.
tests/test_mutations.py applies it to a copy of the project and runs the named test file there; it counts as
caught only when that run ends with failed tests and the named test is among them. None is listed as a miss.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Mutation
     - What it breaks
     - Test that fails
   * - loop_gain_doubled
     - The loop-gain extraction shared by the macro's loop bench and the drawn buffer's loop bench returns twice the loop gain.
     - tests/test_post.py::test_loop_known_three_pole_margins
   * - loop_gain_sign_swapped
     - The loop-gain extraction shared by the macro's loop bench and the drawn buffer's loop bench returns out/inn instead of -out/inn.
     - tests/test_post.py::test_loop_positive_feedback_is_refused
   * - model_buffer_noise_doubled
     - The buffer's own input-referred noise density is doubled before it is added to the tap's noise.
     - tests/test_model.py::test_known_noise
   * - model_drift_from_macro
     - The model's drift is taken from the macro's curve instead of the model's own, so the drift agreement row always reads zero.
     - tests/test_model.py::test_known_drift
   * - model_h_buf_sign
     - The buffer's own supply transfer H_buf is read with its sign flipped, so the model adds the two supply paths with the wrong relative phase.
     - tests/test_model.py::test_known_psrr_error
   * - model_r0_tempco_dropped
     - The model's equation holds R0 at its value of the grid's 28th point (27 C) at every temperature, dropping R0's temperature coefficient; the output at 27 C is unchanged and the curve's shape moves.
     - tests/test_model.py::test_known_drift
   * - model_r1_from_branch_a
     - The model's equation takes R1 of branch A (node A's resistor) where it needs R1 of branch B, so R1/R0 is wrong and the output curve moves.
     - tests/test_model.py::test_known_output_at_27c
   * - model_r_tap_inverted
     - The ladder's tap resistance R_tap is taken as I/V instead of V/I.
     - tests/test_model.py::test_known_output_at_27c
   * - model_transfer_from_macro
     - The model bench's supply transfer is the macro's own transfer instead of H_tap G_cl + H_buf, so the model's PSRR always agrees with the macro's.
     - tests/test_model.py::test_known_psrr_error
   * - offset_doubled
     - The offset bench's figure is twice v(vref) - v(vtap).
     - tests/test_post.py::test_offset_value_and_sign
   * - offset_sign_flipped
     - The offset bench's figure is v(vtap) - v(vref) instead of v(vref) - v(vtap).
     - tests/test_post.py::test_offset_value_and_sign
   * - psrr_transfer_doubled
     - The psrr bench's supply transfer is doubled, so every rejection figure reads 6.02 dB low.
     - tests/test_post.py::test_psrr_known_transfer
   * - psrr_transfer_inverted
     - The psrr bench's supply transfer is inverted, v(vdd)/v(vref), so every rejection figure changes sign.
     - tests/test_post.py::test_psrr_known_transfer
   * - startup_band_2pct
     - The start-up bench's time is read into a 2% band of the final value instead of 1%.
     - tests/test_post.py::test_startup_time_of_a_known_exponential
   * - startup_fall_doubled
     - The start-up bench's largest fall is printed at twice its size.
     - tests/test_post.py::test_startup_fall_of_a_known_notch
   * - startup_lead_sign_swapped
     - The start-up bench's lead is read as the tap's excess over the output instead of the output's over the tap.
     - tests/test_post.py::test_startup_fall_and_lead_of_a_hand_written_case
   * - supply_step_doubled
     - The supply-step bench's kicks are printed at twice their size.
     - tests/test_post.py::test_supply_step_hand_written_kicks
   * - trim_deck_farthest_code
     - The search transient's control section keeps the code read farthest from the target, so the deck holds the wrong neighbours.
     - tests/test_trim.py::test_search_deck_holds_what_search_asks_for
   * - trim_error_twice_target
     - The trim bench's trimmed error is taken against twice the 400 mV target.
     - tests/test_trim.py::test_worst_at_the_high_supply
   * - trim_fallback_false_state_off
     - The working-state check of each DC solve of the fallback search is removed, so a code solved in a false state is read as an output.
     - tests/test_trim.py::test_a_false_state_in_a_dc_solve_fails
   * - trim_farthest_code
     - The one-point trim (measure.nearest_code) picks the code read farthest from the target instead of the nearest.
     - tests/test_trim.py::test_nearest_of_unequal_near_misses
   * - trim_hold_false_state_off
     - The working-state check of each hold of the search transient is removed.
     - tests/test_trim.py::test_holds_of_a_false_state_fail
   * - trim_monotonic_check_off
     - The trim bench's check that the output rises with the code is removed.
     - tests/test_trim.py::test_steps_of_a_falling_code_fail
   * - trim_pin_inverted
     - The trim pin's admittance is read as its impedance, v/i instead of i/v.
     - tests/test_post.py::test_trim_pin_known_capacitance
   * - trim_signed_pick
     - The one-point trim (measure.nearest_code) picks the code with the smallest signed error, the lowest output, instead of the smallest absolute error.
     - tests/test_trim.py::test_nearest_of_unequal_near_misses
   * - trim_walk_false_state_off
     - The working-state check of the temperature walks is removed, so a walk point in a false state is read as an output.
     - tests/test_trim.py::test_walk_point_in_a_false_state_fails
   * - trim_worst_first
     - measure.worst_abs returns the first value instead of the one of largest magnitude, so the trim bench's worst error is its first grid point's.
     - tests/test_trim.py::test_worst_at_the_low_supply
