# Daeref review table

The project's own record of the findings of the design review of the plan (Design review of the Daeref plan,
findings R1 to R10), and of the second review's cases (Cases from a second review of the plan). Each row names the
run or test that shows the fix holds and its last result. Figures are from the schematic (no block is drawn yet).
"Full run" means `signoff run signoff/daeref.toml` of 2026-12-25 00:04 UTC on commit 1be7d0a (by .ci/run on a clean clone, 19 min 24 s with the tests, on 8 cores); "bench run" means
`signoff sim signoff/daeref.toml BENCH --corner C`. A finding not yet shown is marked open.

| ID | Finding (short) | Shown by | Last result | State |
|---|---|---|---|---|
| R1 | Core loop sign: node B must drive the OTA input that raises vo | coreloop prints loop_sign (the return ratio's sign at 10 Hz) and prints no pm_deg unless the loop is negative; vref_typical | full run: loop_sign = -1 at tt, ss_cold and ff_hot; vref_typical 400.55 mV at tt (396..404) | shown |
| R2 | coreloop must not unload the dominant pole | coreloop: double injection (Middlebrook: a 0 V and a 0 A source at the vo-vbp tie, two .ac runs) with both sides loaded as in the macro; compensation cap on vo inside the core | full run: core_phase_margin 66.0 deg at tt, 64.6 at ss_cold, 70.6 at ff_hot (at least 50); crossover 572 kHz at tt | shown |
| R3 | Ladder copy's V_SD differs from the branches' | cascoded mirror with one shared gate; vref_trimmed at ss_cold and ff_hot | full run: vref_trimmed worst 0.465% (ss_cold, sample 7); 0.351% at tt, 0.361% at ff_hot (at most 1.0) | shown at the three corners with 10 samples each; the crossings are not run yet |
| R4 | First-cut numbers missed vref_typical by -5.5% | vref_typical at tt (V_BE of one Q1 instance at I_Q/K, R2 centred by simulation) | full run: vref_typical 400.55 mV at tt (396..404); the review estimated about 378 mV for the plan's first-cut numbers | shown |
| R5 | Start-up released while the diodes are still off | startcross (project rows startcross_one_crossing and startcross_release_margin: 5 mismatch samples at 0 and 100 C at tt, ss_cold and ff_hot, the core's crossings read from a 15.2 ms vbp ramp); startup_time_mismatch (5 samples at ss_cold, 0 C) | full run: one crossing above the release in all 30 runs; release margin at least 0.152 uA (ss_cold, 0 C, sample 1; at most 1.39 uA); startup_time_mismatch worst 11.0 us (at most 20) | shown |
| R6 | Untrimmed spread wider than the trim span | trim prints the code; project row trim_code_inside holds it in 1..30 for every sample at every corner | full run: codes 7..26 at tt, 5..24 at ss_cold, 8..27 at ff_hot (30 samples, inside 1..30) | shown |
| R7 | Trimmed-error budget did not close | vref_trimmed (10 samples x 3 corners, 0..100 C on a 5 C grid, 1.14/1.2/1.32 V) | full run: worst 0.465% over 30 samples (at most 1.0); the plan's 2.5 sigma budget was 0.86% | shown on the schematic; the error budget's datasheet page is not written yet |
| R8 | Benches could measure a false state | every bench prints its state (node A, ladder top, vref or the tap at code 16, ib, supply current) and its post script (daeref.post) or control block prints no figure when a state figure is outside the working range; trim walks each temperature sweep from the trimmed 27 C solution and checks every point | full run: every bench run printed its state within range (a run outside it would void its rows); tests/test_post.py shows a false state refused | shown |
| R9 | Measures that void a run at one corner | tests/test_measure.py and tests/test_raw.py: monotonic and ringing edges in both directions, a wrapped phase, a sweep cut short (must fail), a factor of 2 and a swapped sign (must fail), missing, garbled and truncated raw files (must fail); the loop sweep reaches 10 GHz; times from vectors in runs of 5 us a step edge and 60 us for start-up; the trim command counts 32 + 3 x (74 + 28) solved points | pytest in the full run's CI: 35 passed | shown |
| R10 | Buffer offset about 1.4 mV at the reference sizes | buffer_offset_sigma (30 samples) with sinks of 308 um2 | full run: 0.850 mV, sigma of 30 samples at tt (at most 2; plan 1.0) | shown |
| S1 | The model agreement row passes any large negative error | the model bench prints psrr_1k_error_db as the absolute difference in dB between the model's and the macro's PSRR at 1 kHz | not built: the model bench is on signoff/pending with this rule | open (not built) |
| S2 | The single-crossing check rejects good cores under mismatch | startcross counts crossings above the start-up's release current (zero_crossings_released, which must be 1); i_ambiguous_ua is the highest current below the working crossing's peak where the signed V_A - V_B is still under the OTA's +3 sigma offset; the plain count of all crossings is printed for information | full run: zero_crossings_released = 1 in all 30 runs (5 samples, 0 and 100 C, three corners), while the plain count was 2 or 3 in 9 of them (the mismatch case the review describes) | fixed |
