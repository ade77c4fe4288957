# Daeref design notes

Each design failure met while designing Daeref is kept here as symptom, cause and fix. Figures are from the
schematic (ngspice 45, the kit's models) unless a note says extracted, when the buffer was simulated from its
layout inside the schematic macro. A note names its run: a block deck run while the block was designed, or a
sign-off bench (`signoff sim signoff/daeref.toml BENCH --corner C`, with the date where it matters). Notes
dated 2026-12-25 from 01:30 UTC on come from the work that closed the corners and drew the buffer.

## 1. Core (daeref_core)

**A flat current is not a flat reference.**
Symptom: with R1/R0 = 9.5, set for a temperature-flat branch current from V_BE's -1.71 mV/K, v(vtop) into the
rppd ladder rose 2.1% from 0 to 100 C (core block deck).
Cause: vref = I x R2, and R2 is rppd at about +150 ppm/K, so a flat current carries the ladder's whole drift into
vref. The array's V_BE also falls only -1.6 mV/K at the core's own rising diode current, and nf = 1.02 makes
dV_BE 55.1 mV rather than 53.8 mV.
Fix: R1/R0 is set for a flat v(vtop), so that the ladder's temperature coefficient cancels R1's: R1/R0 = 8.33,
with R1 = 261 units and R0 = 31 1/3 units of the unit resistor. The vtop current now falls 1.5% from 0 to 100 C by
design, and v(vtop) holds within +-0.018% at tt.

**Core loop phase margin 18 degrees.**
Symptom: the return ratio crossed over at 1.65 MHz with 2.4 pF on vo.
Cause: with the OTA at 2 I and its pair at gm/ID 20, the crossover sat among the node poles (the Q2 array and the
OTA's mirror) at 2 to 5 MHz.
Fix: the OTA runs at I, its loads are half the mirror unit at half its current (the same density), the pair is
w=24u l=8u (gm/ID 25), and 6.3 pF of cap_cmim runs from vo to vdd. Crossover is now 570 kHz with 66 degrees of
phase margin at tt (coreloop).

**The clean output bowed by V_BE's curvature once R1/R0 was centred.**
Symptom: without mismatch the box drift at tt (0 to 100 C, code 16, 1.2 V) was 0.0433%, with an end slope of
only +1.4 ppm/K. The curve stood 0.037% above the chord through its ends at mid-range, with a cubic part of
0.013% (drift bench on the core without its curvature branch, `tools/gen_core.py --q3 0 --n1 261 --n0 31 --n0par
3`, schematic, run by hand on the tt header of `signoff sim signoff/daeref.toml drift --corner tt`, 2026-12-26
02:12 UTC, on 28e1f2c with the bench added; bow and cubic part read again from its vectors by the present post
script).
Cause: a PTAT and a CTAT current add to a straight line only to first order. V_BE holds a V_T ln T term that the
sum leaves as a bow of about 0.04%.
Fix: a curvature branch as in the current-mode core of Malcovati et al. ("Curvature-compensated BiCMOS bandgap with
1-V supply voltage", IEEE JSSC 36(7), 2001). A fourth mirror unit XMQ, cascoded by XMQC on the shared gate, feeds
Q3 (8 separate npn13G2 instances) with the core's nearly flat current, while Q1 carries a PTAT one. R3A from node A
and R3B from node B to Q3's node, each 268 units of the core's own rppd unit (569.6 kohm, 1.05 R1), add (V_BE1 -
V_BE3)/R3 to each branch, which has the V_T ln T shape. Q3 runs at about four times Q1's current density, 37 mV
above node A at 27 C, so R3 takes about 65 nA out of each branch, and the output fell 3 to 4.5% with R3 of 284 to
209 units. R1 and R0 were then re-centred to 255 and 30 1/6 units (R1/R0 = 8.453). The estimate from the kit's XIS
and NF, R3 of about 0.8 R1 (209 units), over-corrected: the square part sagged 0.007% below the chord. The results
on 5180e9a (schematic, `signoff sim signoff/daeref.toml drift --corner C`, 2026-12-26 02:46 to 02:48 UTC) are
listed below.

| Corner | vref at 27 C (mV) | End slope (ppm/K) | Bow (%) | Cubic part (%) | Box drift (%) | Without Q3 (%) |
|---|---|---|---|---|---|---|
| tt | 399.14 | +0.59 | 0.0031 | 0.0116 | 0.0082 | 0.0433 |
| ss_cold (1.2 V) | 401.11 | +18.1 | 0.0007 | 0.0133 | 0.181 | 0.194 |
| ff_hot (1.2 V) | 397.96 | -11.5 | 0.0091 | 0.0078 | 0.115 | 0.115 |

The last column is the core before the branch (261, 31 1/3 units), run by hand on each corner's header at 02:50
UTC. At the slow and fast corners the process moves the PTAT/CTAT balance by 12 to 19 ppm/K, which neither R3 nor
a one-point trim removes, so the stretch row drift_clean_corners is missed there, as it would be without the
branch. The cubic part, about 0.012% of the range at tt, stays whatever R3 is: tilted to its best it leaves about
0.006%.

**Tuning the curvature branch.**
The drift bench prints what the tuning needs: bow_pct (the square part of a cubic fit over the range, above
the chord at mid-range, negative when the curve sags), cubic_pct, end_slope_ppm_k and vref_mv. R3 is set
first and R1/R0 after it, on the drift bench at tt, by the generator's options (--n3, then --n1, --n0,
--n0par), with these sensitivities near the present sizes (tt, runs of 02:11 to 02:17 UTC):
- bow_pct is nearly linear in 1/R3: 0.037% without Q3, 0.021% at 600 units, 0.0135% at 400, 0.0031% at 268,
  -0.0005% at 248 and -0.007% at 209. Near 268 units one unit more of R3 raises it by about 0.00014%. The
  cubic part lies at 0.012 to 0.013% whatever R3 is.
- The end slope falls about 55 ppm/K for one unit more of R0 and rises about 6 ppm/K for one unit more of R1.
  R3 moves it too (about 2 ppm/K for each 10% of R3). So the slope needs R1/R0 to about 0.05%, finer than
  one unit of either, and R1 and R0 are chosen together from the combinations of n1, n0 and n0par (R0's
  fraction is 1/n0par of a unit).
- With the cubic part left over, the least box drift lies at an end slope of about +0.6 ppm/K, not at zero.
- vref at code 16 scales with R1, R0 and R3 together (about -1% for each 1% of all three), which leaves the
  shape as it is.
The sizes here came from ten drift runs and a linear fit of the curve in ln R1, ln R0 and 1/R3 over them
(scratch script, not committed), whose best candidate (255, 30 1/6, 268) read 0.0082% against 0.0083%
predicted. A core with other mirror units, OTA or K moves the balance and needs the steps again.

**Q3's headroom, the loop and the mismatch share.**
Q3's node sits 36 mV above node A at ss_cold (1.14 V, 0 C): XMQC has a V_SD of 0.275 V against its V_DSsat of
0.113 V, and XMQ of 0.193 V against 0.149 V, the same as XMA (hand operating point on the ss_cold header,
5180e9a's netlist, 02:51 UTC). The core loop stays negative at 10 Hz at the three corners, with a phase margin
of 70.6 deg at tt, 69.4 at ss_cold and 74.3 at ff_hot (64.7 at ss_cold before; `signoff sim signoff/daeref.toml
coreloop --corner C` on 5180e9a, 02:51 to 02:53 UTC). The idle bench reads 399.14 mV at code 16 and 83.82 uA of
supply current at tt, against 400.55 mV and 82.22 uA in the CI run of a1613ea (`signoff sim signoff/daeref.toml
idle --corner tt` on 5180e9a, 02:53 UTC). The start-up bench at ss_cold meets its rows at 0 and 100 C and in
five samples, 13.25 to 13.82 us (`signoff sim signoff/daeref.toml startup --corner ss_cold` on 216e2e5, 03:15 to
03:21 UTC). In the model bench's mismatch budget at tt, Q3's instances add 0.080% to the untrimmed sigma and
0.026% (1 sigma) to the trimmed drift, and R3's units 0.002%. Q1's share rises from 0.619 (model bench on
28e1f2c, 02:04 UTC) to 0.712% (drift 0.218 to 0.242%), since V_BE1 now reaches the branch through R3 as well as
R1, and the budget's total goes from 1.200 to 1.321% sigma (trimmed drift 0.281 to 0.308%). The budget's figures
are from the model bench named in section 9.

**The core rebuilt for matching: sizes from the mismatch budget.**
The model bench's budget at tt (schematic blocks, extracted buffer) gave an untrimmed sigma of 1.20% against 1.51%
from the spread bench's 30 samples. Its groups, scaled by area and count, set the rebuild: mirror units and the
output copy at 16 times the area at the same W/L (36u/16u, 0.731 and 0.439% become 0.18 and 0.11%), Q1 at 32
instances and Q2 at 256 (0.619 and 0.197% become 0.44 and 0.14%), the OTA pair at four times the area (48u/16u,
0.395 to 0.20%) and its loads at four times (9u/8u, 0.353 to 0.18%), about 0.58% in all. Q1 now leads, and its
share falls only with K. `signoff sim signoff/daeref.toml spread --corner tt --samples 30 -j 2` then gave a sigma
of 2.70 mV (0.67%, limit 3.2) on 2026-12-26 03:28 UTC (schematic blocks, extracted buffer).

**A 36 um finger is not four 9 um fingers.**
Symptom: with the mirror units drawn as one 36u/16u finger, their V_SG rose from 0.476 to 0.514 V at the same
current density (hand DC deck, tt). The 9u/4u copies XMBN and XMC then ran 2.89 uA against 1.85 uA and the supply
current rose to 119.6 uA. With both copies at the unit's size, the OTA's loads sat 38 mV from the units' V_SG, the
OTA's systematic offset was -0.82 mV, vref moved 3.4 mV/V with the supply and psrr_1k_db fell from 62 to 49.3 dB
at tt (psrr bench, 02:46 UTC). The start-up's forced current fell to 1.19 uA a unit at tt, and the idle bench ended
at vtop 276 mV with the start-up at its threshold (02:26 UTC).
Cause: the kit's PSP card scales with the finger width. At V_SG 0.50 V, tt, the current per W/L of a 36u/16u
single finger is 0.715 of a 9u/4u device's, while 36u/16u as four 9u fingers reads 1.003 of it and 18u/16u 0.977.
The sg13_lv_nmos does the same in weak inversion.
Fix: every mirror unit is four 9u fingers (ng=4), the finger of the old unit, so XMBN and XMC copy it as before
(the start-up's XMR was set again in section 2). The OTA pair is two 24u fingers, the old pair's finger. The offset fell to -0.03 mV and the
supply slope of vref to 0.1 mV/V (hand DC deck), and psrr_1k_db reads 78.95, 80.04 and 64.46 dB at tt, ss_cold and
ff_hot (`signoff sim signoff/daeref.toml psrr --corner tt,ss_cold,ff_hot`, 03:33 UTC).

**Core loop phase margin 55 degrees with the larger OTA.**
Symptom: with loads of 18u/16u and the 48u/16u pair the coreloop bench gave 55.0 degrees at tt (crossover
144 kHz, 02:16 UTC). Loads of 9u/8u gave 67.4 and the old 24u/8u pair 65.8 at the same crossover.
Cause: the loads' gates put about 4.5 pF on d1, whose pole (with its doublet zero) fell to about 400 kHz, and the
pair's gate capacitance adds a pole on node B (about 70 kohm).
Fix: loads of 9u/8u, four times the old area at the unit's current density, whose pole stays well above the
crossover. Once the units were four fingers (previous note) the crossover rose to 217 kHz and the margin fell to
56.4 and 53.3 degrees at tt and ss_cold, so XCC grew from 65 to 95 um square (13.5 pF). The coreloop bench then
gave 65.2, 63.3 and 70.1 degrees at tt, ss_cold and ff_hot (crossover 160, 168 and 124 kHz, 03:26 UTC). XMBN and
XMC at the unit's size would add 8.7 pF on vbp in less area, but with them the coreloop operating point at
ss_cold did not converge in 11 minutes, so they stay at 9u/4u.

**K = 32 moved vref to 390.7 mV and tilted it.**
Symptom: with R1 and R0 unchanged, vref at code 16 fell to 390.7 mV and drifted -2.6 mV from 0 to 100 C (hand DC
deck of the macro, tt, 1.2 V).
Cause: V_BE1 falls by V_T ln 2 and its slope steepens.
Fix: R1 = 261 units and R0 = 30 1/4 units (R1/R0 = 8.628), fitted from the deck's CTAT and PTAT parts. The
same deck (0 to 100 C in 5 C steps at 1.2 V, 03:09 UTC) gives 400.15 mV at 27 C and a box drift of 0.038%, and the
idle bench 400.15 mV and 81.04 uA (`signoff sim signoff/daeref.toml idle --corner tt`, 03:09 UTC).

**The rebuilt core overshoots 1.5% at start-up at tt, 0 C.**
Symptom: `signoff sim signoff/daeref.toml startup --corner tt,ss_cold --at temp=0,100 -j 2` (2026-12-26 03:35 to
03:50 UTC, commit 1a5e6a6, schematic blocks, extracted buffer) missed startup_fall at tt, 0 C: vtop rose to 421.9 mV
at 11 us against 415.0 mV final, vref peaked 1.53% high and fell 6.30 mV (up to 7.70 mV in its 5 samples). The
other rows held: start-up time at most 14.00 us (14.08 us in samples, ss_cold, 100 C), peak at most 1.89%, lead at
most 1.88 mV.
Cause: the start-up forces about 1.95 uA a unit at tt, above the final 1.88 uA, and the loop, now crossing over at
160 kHz instead of 570 kHz, takes about 1.5 us to pull the current back after the release.
Fix: in the start-up block, XMR as 3.5 units in the units' own 9u/16u fingers and a softer release (section 2).

Runs in this section dated 2026-12-26 from 03:09 UTC ran on the netlists of commit 1a5e6a6.

**With K = 32 the clean drift stops at 0.021%, set by the diodes' substrate leakage.**
Symptom: on the merged core (K = 32, the curvature branch, 36u/16u units) the drift bench at tt read 0.509% with
the first guess of R1, R0 and R3 (255, 29 1/8 and 268 units). After tuning, the best of 13 runs is 0.0208%
(R1 255, R0 28 1/2, R3 344 units: end slope +1.24 ppm/K, bow -0.0002%, `signoff sim signoff/daeref.toml drift
--corner tt` in copies of the tree, 2026-12-26 03:52 to 04:06 UTC, schematic), against 0.015% for the row
drift_clean. R3 at 336 and 352 units gave 0.0222% and 0.0239%, and R1 at 253 or 254 with R3 at 410 to 420
units 0.032 to 0.043%. The curve is flat to 30 C, falls 0.09 mV to 85 C and then rises 0.08 mV to 100 C.
The same tuning with the start-up block of 28e1f2c read 0.0210%, so the start-up is not the cause.
Cause: each npn13G2 instance's collector-substrate junction leaks about 0.6 pA up to 60 C and 8.4 pA at
100 C (one diode-connected instance at 3.6 nA, hand DC deck, tt). Q2 now runs 256 instances at about 3.6 nA
each, so at 100 C about 0.23% of its current goes to the substrate, against 0.03% for Q1's 32 instances, and
dV_BE grows by about 64 uV. With K = 16 the fraction was a quarter of that, and the cubic part of the curve
was 0.012% against 0.025% now. No setting of R3 and R1/R0 cancels a term that doubles every 10 C.
Not fixed: drift_clean stays on signoff/pending with 0.0208%. Raising the core current (the diodes' current
against their leakage) or placing leakage-only dummies on node A to balance node B's would remove the term;
neither was tried.

**R3 of short units made every macro bench's op and .ac five times slower.**
Symptom: with R3 as two strings of 344 short units, the psrr bench at tt took about 7 minutes, and its
operating point with one .ac sweep (321 points) took 193 s of CPU in a hand deck built from the bench's own
run folder (tt, 2026-12-26 04:25 UTC, commit 3b56549). The same deck with R3 as 27 strips of w=1u l=80u a
string took 38 s.
Cause: every rppd instance adds its own internal nodes, and the two R3 strings had added 688 instances, more
than the rest of the core's strings together.
Fix: R3 only sets the curvature current of about 3% of the branch current, so its strings are strips of ten
units' length (w=1u l=80u, the same width and sheet, a tenth of the heads) and need no unit-for-unit
ratio with R1. The heads' share falls from 3.3 to 0.34%, so R3 drifts about 33 ppm/K more than R1, which the
tuning of R1/R0 absorbs. R3 was set again on the drift bench at tt (`signoff sim signoff/daeref.toml drift
--corner tt` in copies of the tree, 04:26 to 04:30 UTC, R1 255 and R0 28 1/2 units): 33, 34, 35 and 36 strips
gave 0.0297, 0.0205, 0.0224 and 0.0333% (end slopes -1.03, +0.49, +1.94 and +3.33 ppm/K), so R3 is 34
strips (708.7 kohm).

## 2. Start-up (daeref_startup)

**The start-up released inside the ambiguous region.**
Symptom: an NMOS inverter sensing va released at 0.67 uA of core current. That is the current at which
V_A - V_B first passes the OTA's +3 sigma offset (startcross-style deck).
Cause: below the diode knee, va = I x R1 rises straight through any MOS threshold, so a threshold-based trip
cannot sit between the knee and the working point at every temperature.
Fix: the start-up senses the Q1 current itself. One more npn13G2 on va has its collector copied onto the release
node, and it releases when 2 x I_Q1/16 exceeds a weak pull-up. That happens at 57% to 76% of nominal over the
corners.

**Leakage onto vbp was 1.5 nA at 100 C.**
Cause: the NMOS pull-down's gate was only pulled to about 15 mV.
Fix: a PMOS pull-down (source on vbp) driven by an inverter. When off, its gate sits 0.4 V above its source;
17 pA is left at ff, 100 C.

**The start-up drew 0.74 uA at ff, 1.32 V, 100 C.**
Cause: the pull-up PMOS, whose gate is on va, sees V_SG = vdd - va, which is 0.86 V there.
Fix: four w=0.15u l=10u devices in series. It now draws 0.22 uA there.

**The core ran 58% over its final current when the start-up let go.**
Symptom: in the startup bench at tt, 0 C (more nodes saved), vtop reached 657 mV at 8.25 us against 415 mV
final, and vtap 743 mV. vref peaked at 613 mV.
Cause: the pull-down was a PMOS follower that held vbp about |V_TP| (465 to 490 mV) above vss. The mirror's
V_SG is vdd - vbp, so it grew with the supply ramp (0.12 V/us) and the core current doubled about every
0.25 us. At 8.0 us V_SG was already at its final 0.49 V. The release tripped at about 8.2 us, at 0.525 V and
1.6 times the final current, and the OTA took about 0.4 us to pull vbp back. No release is fast enough
against an exponential, so the current has to be bounded while the start-up acts.
Fix: the start-up forces a current instead of a voltage. A switched resistor (three rppd w=1u l=154u, about
120 kohm) draws vbp/R out of vbp, and a switched diode of four mirror units supplies it from vdd, so each core
unit copies a fixed share whatever the ramp does: 1.95 uA at tt, 1.43 uA at ss (1.14 V, 0 C) and 2.8 uA at ff
(1.32 V, 100 C), the block alone with va at 0. The OTA finishes the start from below at tt and ss and pulls
the core down to its final 2.05 uA at ff. The release sense is unchanged. In the startup bench at tt, ss_cold
and ff_hot, 0 and 100 C, vtap now never exceeds its final value by more than 0.14% and vtop by 0.16%. The
start-up time rose from 7.9..11.0 us to 9.0..13.7 us, mostly from the ladder's output filter.

**A thin-oxide NMOS switch leaked up to 15 nA onto vbp.**
Symptom: with the forced-current resistor switched at its bottom by a sg13_lv_nmos (w=1u l=1u, gate at 0 once
released), the start-up drew 14.7 nA out of vbp at ff, 1.32 V, 100 C (block deck, va at 0.464 V); two
w=1u l=2u in series drew 3.9 nA. The limit is 0.5 nA.
Cause: the device leaks about 12 nA at V_GS = 0 at ff, 100 C, and a stack gains little when hot. A first
diode with its gate on vbp also added gate tunnelling through 144 um2 of thin oxide.
Fix: every switch is turned off with its gate driven past its source. The resistor's switch is a PMOS between
vbp and the string (gate y, 0.44 V or more above its source once released), and the diode's switch is an NMOS
from the diode's drain to vbp (gate z, 0.5 V or more below vbp). The block deck gives 28 pA. The startcross
bench reads -32 to +2 pA at the working crossing at tt, ss_cold and ff_hot, 0 and 100 C, in 5 samples each,
and the project row startup_leakage now holds it within +-0.5 nA.

**The forced-current resistor cost 3 dB of supply rejection at 1 MHz.**
Symptom: with the resistor's switch at the bottom of the string, psrr_1meg_db fell to 18.4, 18.2 and 19.5 dB
at tt, ss_cold and ff_hot (psrr bench, ladder without its filter), against 21.7, 20.9 and 22.5 dB with the old
start-up.
Cause: the released string still hung on vbp, and its 45 fF to the substrate pulled vbp towards vss at 1 MHz
against the 7.5 pF that tie it to vdd.
Fix: the switch sits at the top of the string, so that once released the string hangs off an open switch.

**With 32 Q1 instances the start-up never let go at ss_cold, 0 C.**
Symptom: with a K = 32 test core (`tools/gen_core.py --k 32 --unitw 36 --unitl 16 --loadw 9 --loadl 8`, the
first-cut sizes of the core's rebuild) and the start-up above, the startup bench at ss_cold, 0 C settled at
vref 189.7 mV with the start-up still acting: vtop 196.5 mV against 410.5 mV, x at 1.13 V (copy of the startup
bench's deck with more nodes saved, schematic, 2026-12-26 03:12 UTC). The startcross bench at ff_hot, 100 C still
met its rows there (release margin 1.40 uA, `signoff sim signoff/daeref.toml startcross --corner ff_hot --at
temp=100 --samples 0`, 02:10 UTC).
Cause: two things. XQM, one instance beside K of them, carries I_Q1/32, so the sense needs twice the Q1
current to trip. And the forced-current diode XMR was four units at L = 4 um, while the new units are 36u/16u:
at one V_SG it no longer carries four units' current, so the forced point fell to about 0.75 uA of core
current at ss_cold, 0 C, under the ambiguous current (0.70 uA) and far under the trip.
Fix: XQM is two separate instances, so the sense carries I_Q1/16 as before and every current in the sense
keeps its value (XMN2 doubled would do the same at 70 nA less supply current, but with one instance's 10% area
draw in the trip). XMR is four units at the unit's own size (144u/16u, four fingers), so the forced share holds
over the corners. The nominal startcross runs then release at 44% to 76% of nominal (see the hysteresis note).

**The release needed hysteresis.**
Symptom: after the release the core current dips while the OTA takes over (va fell from 610 to 559 mV at
ss_cold, 0 C in an intermediate version, with the trip 1.7 us late), and a supply step or the release's own
transient near the trip could re-arm the block and force current again.
Fix: once released, y switches in a x14 copy of the sense (XMH, with XMHS below it, so the switch's leakage
passes a stack while the block acts). The block then re-arms only when I_Q1 falls to an eighth of its value at
the trip. The table below gives the trip and re-arm points. The va thresholds are DC sweeps of the block alone,
up and then down (work decks, schematic, 2026-12-26 03:20 UTC). The currents are branch A's current at that va,
from a DC sweep of Q1 and R1 alone, against its current at the working va of the startup bench (`signoff sim
signoff/daeref.toml startup --corner tt,ss_cold,ff_hot --at temp=0,100 --samples 0`, 03:14 UTC).

| Corner, temperature | Release va | Release current | Re-arm va | Re-arm current | Ambiguous current |
|---|---|---|---|---|---|
| tt, 0 C | 569.0 mV | 1.150 uA (62%) | 509.5 mV | 0.932 uA (50%) | 0.761 uA |
| tt, 100 C | 392.5 mV | 0.916 uA (51%) | 300.0 mV | 0.557 uA (31%) | 0.153 uA |
| ss_cold, 0 C | 548.5 mV | 0.943 uA (55%) | 487.5 mV | 0.807 uA (47%) | 0.699 uA |
| ss_cold, 100 C | 382.7 mV | 0.739 uA (44%) | 293.6 mV | 0.485 uA (29%) | 0.154 uA |
| ff_hot, 0 C | 590.6 mV | 1.555 uA (76%) | 534.4 mV | 1.106 uA (54%) | 0.836 uA |
| ff_hot, 100 C | 403.0 mV | 1.161 uA (58%) | 303.4 mV | 0.617 uA (31%) | 0.055 uA |

The ambiguous current is the startcross bench's (`signoff sim signoff/daeref.toml startcross --corner
tt,ss_cold,ff_hot --at temp=0,100 --samples 0`, 03:38 UTC, commit 905a297). The re-arm current stays above it at every
corner, so a core that falls into the region where the OTA's offset sets the loop's sign is started again. At
0 C the band is narrow in current (0.14 to 0.45 uA), because Q1 carries most of the current there and its
current halves every 20 mV of va.

**The hysteresis stopped startcross with "timestep too small".**
Symptom: with the hysteresis alone, the ss_cold, 0 C run stopped at the release (9.74 ms) and the ss_cold,
100 C run at 0.16 ms, where its first operating point (released, va 377 mV inside the hysteresis band) re-armed
on the way down (`signoff sim signoff/daeref.toml startcross --corner ff_hot,ss_cold --at temp=0,100 --samples
0`, 02:22 UTC). Once XMR had its 20 pF of gate, the ff_hot, 100 C run took 17 minutes for the same re-arm.
Cause: with positive feedback x snaps within nanoseconds, and z then connects r, sitting near vdd on 20 pF,
to vbp through XMRS in one step.
Fix: z rises through a weak PMOS (0.15u/10u) onto a 73 fF cap_cmim to vss, over about 0.4 us, while z still
falls fast, so that the forced current stops promptly at the release. The ss_cold, 0 C run then reads a release
margin of 0.248 uA (copy of the bench's deck, 03:35 UTC). Three other versions stopped at that release in copies
of the deck: the cap on z returned to vdd, and that with 20 fF or 73 fF on x to vdd. The z edge's current then
returns through the bench's 1 nH supply. A 73 fF cap on x to vss ran every corner, but it held x low during the
ramp (the block started released until 7.1 us) and delayed the trip by 1.7 us at ss_cold, 0 C, where the core
current then dipped 8% after the release.

**With the K = 32 core the output led vtap by 56 mV at ss_cold, 0 C.**
Symptom: with this start-up the startup bench missed startup_fall (44.9 mV at ss_cold, 0 C, 13.4 mV at
ss_cold, 100 C, 8.2 mV at tt, 0 C, 4.8 mV at ff_hot, 0 C) and startup_lead (56.1 mV at ss_cold, 0 C), while
vtap rose without a dip (`signoff sim signoff/daeref.toml startup --corner tt,ss_cold,ff_hot --at temp=0,100
--samples 0`, 03:14 UTC, the cap on z to vdd). The buffer's output hold let go at 11.25 us with vtap at 270 mV,
and vref ran to 322 mV and fell back.
Cause: the test core had single 36u fingers, which carry 0.715 of a 9u finger's current per W/L (section 1), so
the bias generator's 9u/4u copy XMC took a different share of the core current and the buffer's hold let go
early. In a copy of the deck at ss_cold, 0 C with XMC at 36u/16u the fall was 0.00 mV, vref's lead over vtap
0.97 mV and the start-up 14.97 us (03:37 UTC).
Fix: none here. The rebuilt core draws its units as four 9u fingers, which XMC at 9u/4u copies within 0.3%,
and the start-up rows hold on the rebuilt core (notes below).

**On the rebuilt core the start-up overshot 7 to 9% at tt.**
Symptom: on the merged core (commit 3b56549) `signoff sim signoff/daeref.toml startup --corner tt --at temp=0
--samples 0` (2026-12-26 04:00 to 04:05 UTC, schematic blocks, extracted buffer) missed startup_peak (6.69%) and
startup_fall (26.8 mV). A copy of the bench's deck at tt, 100 C read a peak of 9.48% and a fall of 38.1 mV (04:21
UTC). Just after the block let go (9.3 us) vdd - vbp stood at 500 mV against 484 mV final, and node B lagged node A
while the current rose, so the OTA went on pulling the current up. The copies of the deck in these notes run the
sign-off run's cells (schematic blocks, extracted buffer) with the start-up version named.
Cause: XMR is four 36u fingers, and the kit's model gives a 36u finger less current than four 9u fingers at one
V_SG, so XMR was about two units' worth. Each unit copied 2.63 uA at tt (1.93 uA at ss_cold, 3.5 uA at ff_hot)
against 1.86 uA final at tt, 0 C (block alone, va at 0, DC operating points on each corner's models).
Fix: XMR is fourteen 9u/16u fingers, 3.5 of the units' own fingers. XMRS drops about 20 mV, so each unit copies a
little more than XMR's share. The table below gives the forced current a unit, the block alone with va at 0 and one
unit at a V_SD of 0.22 V (DC operating points, 04:40 UTC, commit ed25a21), beside the release current of the
hysteresis note above and the final current from startcross (03:44 to 03:48 UTC).

| Corner, temperature | Forced current | Release current | Final current |
|---|---|---|---|
| tt, 0 C | 2.07 uA | 1.15 uA | 1.86 uA |
| tt, 100 C | 2.19 uA | 0.92 uA | 1.82 uA |
| ss_cold, 0 C | 1.53 uA | 0.94 uA | 1.70 uA |
| ss_cold, 100 C | 1.70 uA | 0.74 uA | 1.67 uA |
| ff_hot, 0 C | 2.87 uA | 1.56 uA | 2.05 uA |
| ff_hot, 100 C | 2.99 uA | 1.16 uA | 2.01 uA |

In copies of the bench's deck with both fixes (04:23 to 04:33 UTC) four units (sixteen fingers) ran clean at
tt, 0 C but took 15.2 and 16.2 us at ss_cold, 0 and 100 C, and 3.5 units left a fall of 1.16 mV at tt, 0 C with
ss_cold, 100 C at 15.4 us. At tt, 0 C the block lets go at 9.8 us with vdd - vbp 3.6 mV above its final value.
At ff_hot, 100 C the forced current is 1.5 times the final one, but the block lets go at 8.2 us while vbp is
still slewing through the resistor, with vdd - vbp 1 mV short of its final value.

**At 100 C the block began forcing only near the end of the supply ramp.**
Symptom: with XMR at four units, a copy of the bench's deck at ff_hot, 100 C peaked 13.3% high and fell 53 mV,
and ss_cold, 100 C took 17.4 us (04:08 to 04:12 UTC). y stayed high (released) until vdd reached 1.0 to 1.1 V
in the 10 us ramp, where at 0 C the block acted from about 0.5 V. A DC sweep of vdd on the block alone with va
at 0 gave the same, x held at 78 mV at 0.8 V (ff, 100 C) while XMPU passed 51 nA.
Cause: the supply ramp starts with x low, so y is high and XMHS puts the x14 copy XMH on x. With nn at about 1 mV,
XMH and XMN2 (8u/4u together) carry their off current, about 50 nA at ff, 100 C, as much as XMPU gives.
Fix: XMHV, with its gate on va, stands below XMHS, so the copy is out while the core is off. In slow va ramps on
the block alone at the six points (04:27 UTC) the release va moved by at most 3.8 mV and the re-arm va rose by at
most 8.5 mV (ff_hot, 100 C) against the same ramps on the block before. With XMHS at 1u/1u the tt, 100 C copy then
stopped with "timestep too small" at the release (9.0 us, at the sense transistor XQM1), and at l=4u it ran
through. The snap at the release is slower by the longer switch.

**startcross stopped at the release in two tt, 0 C samples.**
Symptom: with both fixes above, `signoff sim signoff/daeref.toml startcross --corner tt,ss_cold,ff_hot --at
temp=0,100 --samples 5 -j 2` (started 04:46 UTC, commit 02a1178) stopped tt, 0 C samples 1 and 2 with "timestep
too small" at Q1 (xcore.xq1_0) at 8.52 ms, near the release, and the run was ended there. In copies of the two runs
cut at 9.5 ms the start-up of 3b56549 ran sample 1 and stopped sample 2 at 8.49 ms the same way (04:57 UTC).
Cause, as far as the two copies show: the block let go abruptly (XMIP and XMZN at 0.3u/1u) while the ramp's
source holds vbp.
Fix: XMIP and XMZN are 0.15u/4u. The same two copies then ran through the release (release margin 0.558 and
0.545 uA, 05:02 UTC). The output no longer overshoots at tt, 0 C but starts up to 0.7 us later at ss_cold. A likely
cause is that the slower y opens XMLS before z closes XMRS, which leaves the diode alone on vbp for a moment (not
read from the waveforms).

The start-up rows (`signoff sim signoff/daeref.toml startup --corner tt,ss_cold,ff_hot --at temp=0,100 --samples
0 -j 2`, schematic blocks, extracted buffer) are listed below, first with the fixes of the two notes before this
one (2026-12-26 04:33 to 04:38 UTC, commit ed25a21) and then with the softer release (05:05 to 05:11 UTC, commit
20380d0).

| Corner, temperature | Start-up time | Peak | Fall | Lead | Start-up time, soft | Fall, soft | Lead, soft |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 10.95 us | 0.289% | 1.158 mV | 0.050 mV | 11.81 us | 0.000 mV | 0.039 mV |
| tt, 100 C | 13.49 us | 0.000% | 0.000 mV | 0.434 mV | 14.23 us | 0.000 mV | 0.434 mV |
| ss_cold, 0 C | 14.24 us | 0.000% | 0.000 mV | 0.421 mV | 15.04 us | 0.000 mV | 0.019 mV |
| ss_cold, 100 C | 15.36 us | 0.000% | 0.000 mV | 0.681 mV | 16.10 us | 0.000 mV | 0.681 mV |
| ff_hot, 0 C | 9.75 us | 0.000% | 0.019 mV | 0.222 mV | 10.40 us | 0.000 mV | 0.079 mV |
| ff_hot, 100 C | 10.43 us | 0.000% | 0.000 mV | 1.648 mV | 11.53 us | 0.000 mV | 1.555 mV |

With the softer release every peak is under 1e-6%. At ss_cold the five mismatch samples of ed25a21 took 14.22 to
14.60 us, with a lead of at most 1.99 mV (`signoff sim signoff/daeref.toml startup --corner ss_cold --samples 5
-j 2`, 04:38 to 04:44 UTC). Once released the block draws 178 nA at tt, 27 C, 97 nA at ss_cold, 0 C and 255 nA
at ff_hot, 100 C (240 nA before), and leaks 0.034 nA into vbp at 100 C as before (block alone, va at its working
value, vdd - vbp at 0.48 V, DC operating points, ed25a21, 04:45 UTC).

**The forcing diode's node floated once released, and the psrr bench read 40.7 dB at ss_cold.**
Symptom: `signoff sim signoff/daeref.toml psrr --corner tt,ss_cold,ff_hot` (2026-12-26 04:31 to 04:38 UTC, the
start-up of 0e3f29a on the rebuilt core) gave psrr_1k_db 40.67 dB at ss_cold, flat from DC to 10 kHz, against
77.3 and 64.2 dB at tt and ff_hot. In hand DC decks on that run's netlist, vref moved -0.31 mV for +20 mV of
supply at 1.14 V, the mirror units' currents fell 0.05% while va and vb held, and the start-up of 28e1f2c in the
same deck moved vref by +2 uV. The operating point at 1.14 V had node r at 0.80 V with 27 nA in XMR, and at
1.16 V r at 1.15 V with XMR off; the idle bench's power-up at ss_cold read 403.20 mV, the 1.16 V value, against
the operating point's 403.50 mV.
Cause: once released, r hangs between XMR's diode and the off XMRS, with about 20 pF of gate on it, and only
leakage sets its DC value, so the operating point can land on a state that no power-up reaches.
Fix: XMRP (0.5u/0.5u, gate z) ties r to vdd while the block is released and is off while it acts. With it, and
with the start-up of 20380d0, psrr_1k_db at ss_cold reads 77.08 dB (`signoff sim signoff/daeref.toml psrr
--corner ss_cold` in a copy of the tree, 05:01 UTC), and the clean-clone CI run of 0c2b5df read 77.08, 77.30 and
64.14 dB at ss_cold, tt and ff_hot.

## 3. Buffer (daeref_buffer) and bias generator (daeref_bias)

**Phase margin 45 degrees with the reference design's Cm = 1.2 pF.**
Cause: this input pair runs at gm/ID 24, which gives more gm1 than the reference, and o1 carried M14's gate at
l = 1 um.
Fix: M9 and M14 at l = 0.5 um, and Cm raised to 2.1 pF. Settling rises from 290 ns to 345 ns. Ra and Ca moved the
margin by less than 1 degree over 1 to 8 kohm and 3 to 10 pF.

**Offset sigma 1.15 mV (30 samples, tt), against the plan's 1.0 mV.**
Cause: the kit's mismatch model draws each device's threshold on its own, so a pair's dVt is sqrt(2) x
Avt/sqrt(WL). The plan's arithmetic left out that sqrt(2).
Fix: the sinks are scaled to 14u/22u at the same gm/ID (308 um2) and the loads to 12u/6u. The buffer deck's
30 samples now give 0.91 mV.

**The reference's branches add up to the whole 60 uA budget.**
Cause: the branches sum to 24 Ib = 60 uA before any copy error (arithmetic).
Fix: the cascode-gate branch runs at Ib/2. The buffer draws 56.8 uA at tt.

**The bias generator's cascode dropped out at ff, 100 C, and ib reached 2.81 uA with the real core.**
Cause: V_DS(MN1) + V_DS(MN1C) = V_GS(MN1) is too small at gm/ID 11 when hot. The core's current also spans
1.78 uA to 2.09 uA over the corners.
Fix: MN1 and MN2 at l = 24 um, for a larger V_GS, and a 7:9 ratio that centres ib in 2.2 to 2.8 uA. In the
macro, ib is 2.29, 2.49 and 2.71 uA at ss_cold, tt and ff_hot.

**The buffer alone gave 75 uVrms of output noise, more than its 45 uVrms share.**
Symptom: .noise of the buffer alone in unity gain with 10 pF, input through 212 kohm (buffer_noise bench, tt)
gave 75.0 uVrms from 10 Hz to 1 MHz for the buffer's own devices. The mirror loads gave 44.9 uVrms, the pair
40.0 and the sinks 35.2; MBC and Rb on vcas gave 20 uVrms, peaking near 1 MHz.
Cause: at a fixed unity-gain frequency the white noise goes as kT/Cm times the excess factor of stage one.
Fix (one recorded attempt, kept): stage one at three times Ib at the same current densities (tail 3 Ib, pair
1.5 Ib each, sinks 6 Ib, cascodes and loads 4.5 Ib each), Cm from 2.1 to 6.3 pF, the output stage from 16 to
12 Ib, MBC from Ib/2 to 2 Ib with Rb from 120 to 30 kohm, and 4 pF (Cbc) on vcas. The gates of the attempt
and its figures, on the schematic with the other blocks as they stood on 2026-12-25 at 02:30 UTC, are listed
below.

| Figure | Before | After | Gate of the attempt |
|---|---|---|---|
| Buffer alone, 10 Hz to 1 MHz, tt | 75.0 uVrms | 43.9 uVrms | at most 45 |
| Loop phase margin, tt / ss_cold / ff_hot | 81.2 deg at tt | 80.6 / 81.8 / 79.8 deg | at least 60 |
| Loop gain margin, tt / ss_cold / ff_hot | 16.3 dB at tt | 19.0 / 19.0 / 19.0 dB | at least 10 |
| Settling rise / fall, ss_cold | 451.9 / 427.5 ns | 432.7 / 407.7 ns | at most 600 |
| Macro supply current, tt | 70.2 uA | 81.1 uA | at most 90 |
| Offset sigma, 30 samples, tt | 0.85 mV | 0.62 mV | at most 1 |
| PSRR at 1 kHz, tt / ff_hot | 71.74 / 62.31 dB | 71.71 / 62.34 dB | no loss |

At ss, 0 C, 1.14 V with 500 mV in, the tail keeps 0.239 V across it against 0.153 V for saturation.

**A larger input pair lifted the noise near 1 MHz and slowed the rising step.**
Symptom: with the pair scaled to 90u/2u the buffer gave 47.6 uVrms (59 nV/rtHz at 1 MHz); at 90u/1u the rising
step settled in 572 ns at tt against 415 ns.
Cause: the pair's gate capacitance sits on the 212 to 240 kohm source of the tap.
Fix: the pair stays at 60u/1u, the old gate area (402 / 391 ns at tt), for 2 uVrms more noise.

**The vcas bypass held stage one off for 2 us after the bias came up.**
Symptom: with 4 pF on vcas and MBC at Ib/2, vref ran to 1.17 V in the startup bench at tt, 0 C after ib rose.
Cause: 1.25 uA charging Cbc and 15 pF of sink gate.
Fix: MBC at 2 Ib with Rb at 30 kohm, and the sinks at l = 11 um (a quarter of the gate area). This cost
1.5 uVrms of noise and 0.16 mV of offset sigma.

**The buffer's output climbed with the supply before its bias was up.**
Symptom: in the startup bench at tt, 0 C, vref stood 397 mV above vtap during the ramp (236 mV at 100 C),
before the core ran.
Cause: with no bias, o1 sits 0.3 to 0.4 V below vdd while o2 is at ground, so M14 sources into the load and
nothing sinks it.
Fix: MSW (48u/0.13u) in M14's source, gated by d5, so M14 cannot source until the mirror load carries current,
and MPU, a long diode onto o1. A first MSW gated from ib let the output run to 1.17 V when it closed, because
o1 still sat near 0.3 V; gating from d5 closes it only once stage one steers o1. MPU with its gate on the tail
held o1 better when hot but leaked at ff, 100 C and cut the 1 kHz rejection from 62.4 to 48.3 dB. With MSW and
MPU, vref stays within 2 mV of vtap on the ramp at tt, 0 C.

**vref overshot by 20 to 36% when stage one came up.**
Symptom: with MSW and MPU (a diode from ib), vref peaked 19.5% over final at tt, 0 C, 29.2% at tt, 100 C and
36.3% at ff_hot, 100 C in the startup bench, after the core had started.
Cause: vbn trails ib by about 1 us, because MBC must charge Cbc and the sinks' gates. Meanwhile the tail feeds
f1 and f2, the cascodes are off and d5 sits near vdd, so MSW is open. When the sinks overtake the tail, f2's
500 mV fall couples through Cm and M6 pulls o1 to about 12 mV within 0.2 us. d5, loaded by 430 um2 of load
gate, takes 0.5 us to fall; as it falls MSW closes with o1 near ground, and M14 drives vref from 77 to 476 mV
in 0.1 us. o2 climbs at Ib/Ca, so vref takes 0.7 us to come back.
Fix: MPU's source moves from ib to d5, so o1 stays within a diode drop of d5 as the sinks come up and follows
it down as MSW closes. In operation o1 rests 5 to 29 mV above d5 and MPU is reverse biased. The peak is now at
most 0.22% (ff_hot, 100 C) at the three corners, 0 and 100 C, and no figure of the working state moved. These
did not help, at tt, 0 C: a soft start of ib in the bias generator (1 or 2 Mohm rhigh into MN2's gate: 21.3%
and 14.7%), because vtap is up before the buffer is biased and stage one still winds up; and MSW's gate
delayed by an RC (35%), which leaves o1 at ground for longer.

**On the drawn buffer the start-up peak came back, 7.15% at tt, 100 C.**
Symptom: with the buffer simulated from its extracted layout, startup_peak_pct read 7.15% at tt, 100 C and
6.04% at ss_cold, 100 C (CI run of 2026-12-25 03:31 UTC, commit e4c51e3), where the schematic gave at most
0.22%.
Cause: at 8.25 us the sinks overtake the tail and M6 pulls o1 from 820 to 140 mV in 0.1 us while d5 only falls
from 850 to 720 mV. MPU at 1u/2u, its source about 250 mV below its well when hot, passed well under 1 uA
against several uA from M6, so o1 sat 600 mV under d5 and M14 drove vref to 429 mV as MSW closed. The layout's
wiring on o1, d5 and f2 used up the small margin the schematic had.
Fix: MPU at 4u/1u, in the schematic and the layout. startup_peak_pct is then 0.00% at five of the six corner
and temperature points and 0.22% at ff_hot, 100 C, and 0.00% in five samples at ss_cold (extracted buffer,
`signoff sim signoff/daeref.toml startup`, 04:40 to 04:56 UTC). Loop margins, settling, PSRR at 1 kHz and the
supply current did not move; the offset sigma at tt went from 0.820 to 0.766 mV with the same seeds.

**vref rose, fell back and rose again during start-up.**
Symptom: in the startup bench vref first rose to 130 to 240 mV, fell back to 20 to 50 mV within about 0.3 us
and then rose to its final value, at every corner (extracted buffer, tt, 0 C: 198 mV at 9.03 us, 33 mV at
9.35 us, while vtap rose smoothly from 258 to 294 mV). At ff_hot, 100 C vref also climbed to 93 mV between 3 and
7 us with vtap at 3 mV. The largest fall after vref first passed 10% of final was 80 to 214 mV, and vref led
vtap by up to 90.5 mV (`signoff sim signoff/daeref.toml startup --corner tt,ss_cold,ff_hot --at temp=0,100
--samples 0`, extracted buffer, before the fix).
Cause: vbn trails the tail current by about 0.5 us, because MBC charges Cbc and the sinks' gates. Meanwhile the
tail current lifts f2 by up to 500 mV with nothing to sink it. M13 is off (o2 near ground) and M14 is off (o1
near vdd), so the output is held only by Cm and follows f2 up. When the sinks come on, f2 falls and vref falls
with it. The early climb at 100 C has another source: o1 lags vdd by up to 220 mV, so M14 and MSW pass 0.2 to
0.75 uA of leakage at ff, while M13 at ground gate leaks 0.2 uA.
Fix: an output hold in the buffer. Node x follows vdd (a weak PMOS and a MOS capacitor to vdd) until two
fingers of the folding sink, gated by vbn, pull it down. While x is high, an NMOS holds out at vss and a PMOS,
driven through an inverter, holds o1 at vdd, so M14 is off, o2 comes up and M13 is biased before the output
is let go. x falls slowly through its gate capacitance, and the buffer then takes vref from 0 to vtap without
a dip. Two attempts came first, on the schematic buffer in copies of the startup bench's deck. An output
clamp of 4u/0.5u alone left a fall of 8.9 mV at ff_hot, 100 C and 5.7 mV at tt, 100 C, as the output overran
when released with o2 still at ground, and vref led vtap by 31.9 mV at ff_hot, 100 C while x lagged vdd. With
the MOS capacitor on x and the clamp at 16u/0.5u, the schematic met both rows (at most 2.3 mV and 6.9 mV), but
the extracted buffer fell 10.9 mV at ss_cold, 0 C, because o1 had collapsed and o2 sat at ground during the
hold. The o1 hold closed that. The hold adds about 1 uA of supply current.

The table below gives the rows before and after the hold, from `signoff sim signoff/daeref.toml startup
--corner tt,ss_cold,ff_hot --at temp=0,100 --samples 0` on 2026-12-25 (extracted buffer, the other blocks as
schematics; before at 21:02 UTC on c7eb6e3, after at 21:47 UTC on 04c643a).

| Corner, temperature | Fall before | Fall after | Lead before | Lead after | Start-up time after |
|---|---|---|---|---|---|
| tt, 0 C | 168.7 mV | 0.00 mV | 6.25 mV | 0.06 mV | 11.64 us |
| tt, 100 C | 144.4 mV | 0.00 mV | 69.5 mV | 2.10 mV | 11.04 us |
| ss_cold, 0 C | 213.5 mV | 0.00 mV | 15.4 mV | 1.77 mV | 13.60 us |
| ss_cold, 100 C | 148.4 mV | 0.00 mV | 15.9 mV | 1.10 mV | 13.00 us |
| ff_hot, 0 C | 139.2 mV | 0.08 mV | 7.20 mV | 2.02 mV | 9.54 us |
| ff_hot, 100 C | 79.8 mV | 0.98 mV | 90.5 mV | 4.54 mV | 8.93 us |

The fall of 0.98 mV at ff_hot, 100 C is the settling after the output's 0.25% overshoot.

**At ss with bcs passives, 1.14 V, 0 C the hold let go too early and vref fell 7.5 mV.**
Symptom: in the startup bench at that crossing vref fell 7.47 mV after passing 10% of final (row: at most 4)
and led vtap by 9.79 mV. The hold let go at 10.8 us with vtap at 313 mV, vref slewed about 350 mV in 0.15 us,
overshot vtap and fell back (`signoff sim crossings/daeref_crossings.toml startup --corner ss_bcs --at
vdd=1.14 --at temp=0 --samples 0 -j 1`, extracted buffer, 22:57 UTC on 743ff85).
Cause: x follows vbn, but d5 trails vbn because it carries the mirror load's gates. At this crossing x let go
at 10.82 us with d5 still at 831 mV (530 mV in operation), so MSW was half closed and M8 was not yet carrying
its current. Stage one then pulled o1 from 1.12 V to 130 mV within 0.07 us, o2 fell from 364 to 29 mV through
M9, M10 and M11, and M13 was off while M14 drove the load. vref ran 9.8 mV past vtap and fell back until o2 had
climbed again at Ib/Ca. These internal figures come from a copy of the crossing's deck, with the extracted
buffer and more nodes saved.
Fix: XMCX at three fingers (15u/5u) in place of two, in the schematic and the layout. The larger gate
capacitance slows x, so the hold lets go at 10.89 us with d5 at 706 mV, and o1 no longer collapses. The
layout's area stays at 39238 um2 and `signoff run signoff/daeref_buffer.toml` ends SIGNOFF PASS.
Other sizes were tried in copies of the crossing's deck with the extracted buffer edited. An earlier
release made it worse: XMCX at one finger gave 10.3 mV of fall, XMDX at four fingers 41.7 mV, and an
inverter that flips at a higher x (XMIP at 2u) 11.3 mV. XMCX at four fingers gave 1.45 mV. XMDX at one
finger let go at 11.35 us with d5 at 569 mV and gave 0.00 mV of fall there. With that size drawn, x never
fell in the startup bench at ff_hot, 0 C, because XMPX outran the one sink finger, and vref stayed at 0 V.

The table below gives the start-up rows before and after the fix, all on the extracted buffer with the other
blocks as schematics. The sign-off points come from `signoff sim signoff/daeref.toml startup --corner
tt,ss_cold,ff_hot --at temp=0,100 --samples 0 -j 4` (before at 23:10 UTC on 743ff85, after at 23:04 UTC on
c9b38c7), and the two crossings from `signoff sim crossings/daeref_crossings.toml startup --corner ss_bcs
--at vdd=1.14 --at temp=0` and `--corner ff_wcs`, each with `--samples 0`.

| Corner, temperature | Fall before | Fall after | Lead before | Lead after | Start-up time after |
|---|---|---|---|---|---|
| tt, 0 C | 0.00 mV | 0.00 mV | 1.40 mV | 0.04 mV | 11.60 us |
| tt, 100 C | 0.00 mV | 0.00 mV | 2.56 mV | 1.65 mV | 11.02 us |
| ss_cold, 0 C | 0.08 mV | 0.00 mV | 1.81 mV | 0.89 mV | 13.58 us |
| ss_cold, 100 C | 0.00 mV | 0.00 mV | 0.76 mV | 0.68 mV | 12.98 us |
| ff_hot, 0 C | 0.07 mV | 0.09 mV | 3.77 mV | 1.65 mV | 9.51 us |
| ff_hot, 100 C | 0.97 mV | 1.01 mV | 4.94 mV | 4.11 mV | 8.91 us |
| ss_bcs, 1.14 V, 0 C | 7.47 mV | 0.87 mV | 9.79 mV | 4.70 mV | 12.68 us |
| ff_wcs | 0.01 mV | 0.01 mV | 3.16 mV | 1.88 mV | 9.83 us |

At tt the working state did not move (`signoff sim signoff/daeref.toml loop psrr step idle --corner tt`):
phase margin 79.6 degrees, gain margin 16.5 dB, settling 588.8 / 422.2 ns, PSRR at 1 kHz 71.69 dB and
supply current 82.22 uA, before and after. Four mismatch samples at the ss_bcs crossing (`--samples 4`,
after the fix) gave 0.24 to 1.32 mV of fall and 3.46 to 5.36 mV of lead. The other crossings were not run.

## 4. Buffer layout (layout/daeref_buffer.py)

These notes come from `make layout`, `signoff extract signoff/daeref_buffer.toml daeref_buffer` and
`signoff run signoff/daeref_buffer.toml --only drc`, on 2026-12-25.

**o2 was shorted to vss in the first layout.**
Symptom: the match reported o2 and ra unmatched, one cap_cmim and one rppd missing.
Cause: Ra sat 1 um inside the NMOS region's substrate-tie ring, so its end pads landed on the ring's Metal1.
Fix: the capacitor column starts 14 um right of the device regions, which leaves Ra 5 um clear of the ring.

**DRC NBL.b in 16 places.**
Cause: the kit's ntap1 PCell draws nBuLay 0.24 um around its active, and the ring's pieces were 0.5 um apart.
Fix: 2 um between ring pieces, bridged on Metal1.

**DRC M2.d, M3.d and M4.d (minimum metal area) at Ra's stacked vias.**
Cause: the kit's via_stack PCell draws only 0.29 x 0.2 um landing pads on the metals between its ends.
Fix: the script adds a 0.5 x 0.5 um pad on each metal between.

**DRC M1.b on the dummies of a 0.13 um gate (MSW).**
Cause: a dummy's gate pad sat 0.1 um from the Metal1 tabs that tied its source and drain to the gate line.
Fix: one Metal1 block joins the dummy's gate, source and drain.

**Two builds at the same time failed inside the kit's PCell library.**
Symptom: FileNotFoundError on a preprocessed module in /tmp, in the second of two parallel builds.
Cause: the library writes its preprocessed modules into the temporary folder under fixed names, and the fault
builds of the sign-off run side by side.
Fix: each build runs KLayout with TMPDIR set to a folder of its own.

**The drawn buffer alone lost half its gain margin.**
Symptom: gain margin 30.6 dB with wire-load estimates, 16.1 dB extracted (buffer_loop, tt); phase margin 60.8
to 58.7 deg.
Cause: the source row's drain rails ran side by side over 125 um, so d9 coupled 25 fF to o2 and 11 fF to out,
around the second-stage mirror and the output.
Fix: signal rails and trunks alternate with quiet ones (supplies, ib, tail, vcas, vbn): 24.5 dB, 59.9 deg.

**o1 carried 82 fF of wiring.**
Symptom: phase margin of the resized buffer alone 55.4 deg on the schematic without wire loads, 53.0 deg
extracted (tt).
Cause: the o1 gate rail of M9 and M14 ran the whole 150 um source row, because M9 and M14 sat at its far end.
Fix: M9 and M14 first in the row and each rail only as long as its last finger: o1 63 fF, 53.5 deg, and 59.1
deg once the final schematic was drawn.

**LVS failed while the schematic held the wire-load estimates.**
Cause: the drawn block has its own wiring, so the estimates are extra capacitors.
Fix: the estimates left the buffer's schematic when it was drawn.

**o1 carried 138 fF of wiring once the output hold was drawn.**
Symptom: the coupling capacitors on o1 in the extracted netlist added up to 137.9 fF (52.1 fF to vdd, 18.7 fF to
s14, 18.1 fF to d5, 15.0 fF to xb, 8.7 fF to o2). The buffer alone had 58.6 deg of phase margin at tt, and the
block was 227.8 x 196.8 um with a 106 x 54 um gap between the pair and the source rows.
Cause: MPU sat at the far end of the mirror-load row and MHO at the far end of the source row, so three of o1's
four rails ran nearly the whole 200 um of the rows. s14 ran from MSW in one row through a trunk to M14 at the other
end of the next row, on minimum Metal2. The o1, o2 and s14 trunks lay side by side, since there were more signal
trunks than quiet ones to put between them.
Fix: the mirror load and a row of MPU, M9, M14 and MSW now form one region left of the capacitors, in the gap.
MSW is drawn with s14 as its source beside M14, so one 1 um Metal2 rail of 88 um joins the two and s14 has no
trunk. The
bias sources and the hold share one row above the capacitors, with MHO at its start. The o1, o2 and f2 trunks
come first and each lies between quiet ones. Every junction between metal layers has two cuts, and four where a
supply rail meets its trunk. The mirrors and the input pair keep their finger orders.

The layout figures below come from `make layout`, `signoff extract signoff/daeref_buffer.toml daeref_buffer`
and `signoff run signoff/daeref_buffer.toml`, which ended SIGNOFF PASS after the change. The o1 figure is the
sum of the Cw capacitors on o1 in the extracted netlist, and the gain margin comes from `signoff sim
signoff/daeref_buffer.toml buffer_loop --corner tt`.

| Figure | Before | After | Unit |
|---|---|---|---|
| o1 wiring capacitance, extracted | 137.9 | 76.5 | fF |
| All wiring capacitance (daeref_buffer.wiring_fF) | 1196 | 1022 | fF |
| Block | 227.8 x 196.8 | 223.5 x 175.6 | um |
| Block area | 44,838 | 39,238 | um2 |
| Buffer alone, phase margin, tt / ss_cold / ff_hot | 58.6 / 59.5 / 60.0 | 59.2 / 60.0 / 60.6 | deg |
| Buffer alone, gain margin, tt | 26.4 | 29.0 | dB |

The macro rows were run with the extracted buffer and the other blocks as schematics, using `signoff sim
signoff/daeref.toml loop psrr startup step --corner tt` and `signoff sim signoff/daeref.toml startup --corner
ff_hot --at temp=100`. Every row was met before and after, with the following figures.

| Row | Corner | Before | After | Unit |
|---|---|---|---|---|
| buffer_phase_margin | tt | 78.98 | 79.57 | deg |
| buffer_gain_margin | tt | 15.41 | 16.52 | dB |
| psrr_1k | tt | 71.69 | 71.69 | dB |
| psrr_1meg | tt | 31.03 | 31.36 | dB |
| settling_rise | tt | 591.5 | 588.8 | ns |
| settling_fall | tt | 422.3 | 422.2 | ns |
| startup_time (worst of 0 and 100 C) | tt | 11.64 | 11.65 | us |
| startup_time_mismatch (worst of 5 samples) | tt | 11.60 | 11.60 | us |
| startup_peak | tt | 0.00 | 0.00 | % |
| startup_fall | tt | 0.00 | 0.00 | mV |
| startup_lead | tt | 2.16 | 2.56 | mV |
| startup_time | ff_hot, 100 C | 8.93 | 8.93 | us |
| startup_time_mismatch | ff_hot, 100 C | 8.97 | 8.97 | us |
| startup_peak | ff_hot, 100 C | 0.247 | 0.243 | % |
| startup_fall | ff_hot, 100 C | 0.98 | 0.97 | mV |
| startup_lead | ff_hot, 100 C | 4.64 | 4.94 | mV |

The row lines of these runs say "on the schematic", as every row of the models configuration does. The cells
file of each run folder shows that the buffer was the extracted one.

## 5. Trim ladder (daeref_trim)

**Gate tunnelling in the on switches shifted vtap by +1.5 mV (+0.42%) at ff, 100 C.**
Symptom: with all 62 tree switches at w=2u l=0.2u, vtap sat above a copy of the ladder without the tree. The shift
grew with temperature and supply.
Cause: the gate-to-channel current of the 31 switches that are on is 252 pA each at ff, 100 C. That 7.8 nA
returns through the roughly 200 kohm of string below the taps.
Fix: l = 0.13 um, and widths tapered 0.3, 0.5, 0.7, 1 and 1.5 um from the taps to vtap. The shift is now 90 uV
(0.025%) at ff_hot. The cost is the tree's on-resistance: 24 kohm at tt and 61 kohm at ss, 0 C. The step bench
therefore drives the buffer through 240 kohm rather than 180 kohm.

**Supply rejection at 1 MHz was 21 dB, set by the tap.**
Symptom: psrr_1meg_db 21.7, 20.9 and 22.5 dB at tt, ss_cold and ff_hot (CI run of 2026-12-25 00:04 UTC),
against the 25 dB stretch row, and 23.4 dB already at the tap.
Cause: the core and ladder pass the supply to the tap with no filtering above the core loop's crossover.
Fix: a cap_cmim (w = l = 44.5 um, 3.0 pF, 3.3 pF at wcs) from vtap to vss, written by tools/gen_trim.py and
sized so that tau stays under 1 us at the worst source resistance (about 300 kohm at ss_cold). The psrr bench
on the schematic (the start-up's first forced-current version without and the final one with the filter)
gave the following.

| Corner | psrr_1k_db without | with | psrr_1meg_db without | with |
|---|---|---|---|---|
| tt | 70.67 | 71.74 | 18.43 | 31.81 |
| ss_cold | 72.90 | 74.88 | 18.25 | 30.77 |
| ff_hot | 62.15 | 62.31 | 19.48 | 32.31 |

**The trim sweep hung at 1.32 V with the larger mirror units.**
Symptom: with attempt 1 of the noise work (section 6), the trim bench of ss_cold sample 3 wrote its 1.14 V and
1.2 V sweeps and then stopped at the first point of the 1.32 V sweep until signoff's 30-minute limit ended it
(signoff run in a separate working tree, 2026-12-25 09:08 UTC; the same deck by hand at 10:05 UTC stopped
there too). Seeding each supply's sweep with the trimmed code's own solution as .nodeset got that sample through
(by hand, 10:23 UTC). In the CI run of 10:24 UTC on commit 95c7afe, though, each seeded sweep took about three
times as long as before, and eight of the first sixteen trim runs (tt samples 3 and 10, ss_cold samples 1 to 6)
ended with no output at signoff's 30-minute limit; the two whose files were read were in their 1.32 V sweeps.
Cause: not found. ngspice's gmin stepping does not finish at some 1.32 V points with the larger mirror units.
Not fixed: attempt 1 and the seeded sweep were taken out, and the macro keeps the mirror units and the sweep
that the full runs of the corners have passed.

**A code solve of the trim bench hung in one sample.**
Symptom: in the CI run of 2026-12-25 11:08 UTC on commit 3407c2d, the trim bench of ss_cold sample 1 wrote seven
codes in Gray order (0, 1, 3, 2, 6, 7, 5) by 11:21:34 UTC and none after; signoff ended it at its time limit at
11:49:35 UTC, so the sample gave no trimmed figure. The same deck run by hand (13:36 UTC) did not get past the
same code in the 4 minutes it was left to run.
Cause: each code was a DC solve from scratch. Newton did not converge from scratch in any code solve of the logs
(the kit's bipolar model reports a NaN in its self-heating at the start of each solve), so ngspice fell back to
dynamic gmin stepping, whose step factor can shrink towards 1 with no bound on the number of steps. Code 4 of
that sample solved alone after a reset needed dynamic gmin, true gmin and source stepping to fail before
ngspice's transient operating point found it (403.576 mV, 423 s); in the walk it did not return.
Fix: the 32 codes are taken in one transient at 27 C, as a tester takes them: the supply ramps 0 to 1.2 V in 10
us, the start-up brings the core up by 40 us, then the pins step through the codes in Gray order with 100 ns
edges through their 1 kohm, each code held 20 us and read at the end of its hold. The run has a fixed length (660
us) and no search. On ss_cold sample 1 it read code 4 as 403.542 mV and the seven codes that the walk had solved
within 0.01 uV of their DC values; on six other samples (tt 1, 5, 9, ss_cold 3, ff_hot 1, 4) all 32 values
matched the DC solves of the 11:08 UTC run within 0.02 uV (runs by hand, 14:27 UTC). Where the transient fails
(ss_cold sample 9 by hand: a NaN in one Q2 unit's self-heating at a pin edge, after which the time step
collapses; in the CI run of 14:37 UTC on commit daf66b5, ss_cold samples 2, 6, 9 and 10, each at Q2's last unit),
each code is solved after a reset by ngspice's own search, and the bench prints codes_from_reset. A false state or
a moving code in a transient that finished fails the bench rather than going to that re-solve (mended after the
CI run of 14:37 UTC, where no such case arose; the CI run of 15:35 UTC on commit 009aeba gave the same trim
figures and the same four re-solved samples). The bench also
prints codes_settle_uv, the largest move of vref over the last 5 us of a hold. This replaces the re-solve after a
reset and the .nodeset re-solve of the two notes on false states below. The six sweeps over temperature still
start from ngspice's search, now each after a reset; that search has no count bound, and a first point taken from
a supply-ramped transient operating point (optran) left a state from which the next temperature point did not
converge, so each point would have needed a power-up of its own (runs by hand, 14:20 to 14:27 UTC).
In the CI run of 14:37 UTC all 30 trim runs gave a figure (worst 0.636%, ss_cold sample 9; ss_cold sample 1
0.327% at code 1), and `.ci/run` took 53 min 19 s against 75 min 38 s in the run of 11:08 UTC.

**The trim walks' first points took minutes on the K = 32 core, and a walk could pass in a false state.**
Symptom: on the rebuilt core each of the six temperature walks started from ngspice's own search after a reset.
At ss_cold sample 1 the first point of the 1.14 V down walk ran more than 5 minutes, and that walk went from
400.07 mV at 20 C to 400.30 mV at 15 C and 412.64 mV at 10 C with va and vtop inside their windows
(`signoff sim signoff/daeref.toml trim --corner ss_cold --samples 2`, 2026-12-26 04:14 UTC on 3b56549, whose
trim bench and netlists a0a17e0 keeps). The bench would have taken that curve for the figure.
Cause: from scratch Newton fails on the macro, and dynamic gmin stepping has no bound on its steps. Inside a walk,
Newton from the previous point can fail too: at cold points the npn13G2's self-heating reports a NaN in its
temperature limit, gmin and source stepping fail, and ngspice's transient operating point ends in a state
with vtop about 12 mV high.
Fix: the search transient goes on after its last hold. The pins move to the chosen code, the supply then moves
through Vsup to 1.14 V and to 1.32 V with 10 us edges (the high pins following it), each level is held HOLD_US,
and the 115 nodes that a device touches are printed at the end of each hold. The strings' inner nodes get no
seed. Each supply's two walks run in a deck of their own with .nodeset on that supply's state. Where the
transient stops inside its state holds, a transient of the state holds alone gives them, and where that fails
too, the walks start from ngspice's search and the bench prints walks_seeded = 0. Every walk point must now have
the start-up's release node y above 0.9 of the supply, and no step between adjacent points may exceed 2 mV,
with vref of the 27 C state counted as a point. True steps were at most 0.1 mV in the runs below.

The runs below used `signoff sim signoff/daeref.toml trim --corner C --samples 2 -j 2` (schematic blocks,
extracted buffer) on a0a17e0 (before) and 51211d8 (after), on a machine shared with other runs.

| Corner | Before: start (UTC), wall, CPU | After: start (UTC), wall, CPU | After: vref_error_pct |
|---|---|---|---|
| tt | 04:22, 7 min 14 s, 13 min 45 s | 04:30, 4 min 29 s, 8 min 33 s | 0.0695, 0.2845 |
| ss_cold | BEFORE_SS | 04:35, 4 min 21 s, 8 min 7 s | none (both fail) |
| ff_hot | BEFORE_FF | 04:39, 3 min 38 s, 6 min 59 s | 0.1872, 0.3108 |

At tt every figure printed was the same as before, and vref at every walk point was within 0.11 uV. No seeded
walk at tt or ff_hot needed gmin stepping. At ss_cold the seeded 1.14 V down walk of sample 1 is smooth (400.12
mV at 25 C to 399.83 mV at 0 C), but both samples now fail inside a walk: sample 1 steps -10.27 mV from 5 to 10 C
at 1.2 V and sample 2 -12.45 mV from 10 to 15 C at 1.14 V. In both the 25 C point lies within 0.03 mV of the
27 C state, and Newton failed at a later point, followed by gmin stepping, source stepping and the transient
operating point. In sample 1 the 10 C point already sits 0.28 mV off the curve's trend, inside the 2 mV bound.
Those two down walks run by hand in 1 C steps (04:44 UTC, stopped after about a minute) needed dynamic gmin
stepping near 22 C and 19 C, and sample 1's failed near 10 C through to source stepping, so finer steps are no
cure. No search transient stopped early in these
runs (codes_from_reset = 0 in all six after and in the two before at tt).
Not fixed: the ss_cold samples give no trimmed figure until the walks' inner points converge in the working
state.

**ngspice's last resort at a failed walk point was a 10 us transient.**
Symptom: at ss_cold samples 1 and 2 the seeded walks of 51211d8 failed on vref steps of -10.3 and -12.5 mV
between adjacent 5 C points (runs named in the note above).
Cause: where Newton, gmin stepping and source stepping all fail at a point, ngspice runs a transient from the
failed state for 10 us by default and takes its end as the point. The start-up's slow nodes (z behind XCZ and a
weak pull-up, r with XMR's gate) have not settled by then.
Fix: the walk decks set `optran 1 1 1 1u 200u 0`, the same search with a 200 us transient at its end, ten times
the slowest start-up. With it and XMRP in the start-up, `signoff sim signoff/daeref.toml trim --corner ss_cold
--samples 2` in copies of the tree (05:07 to 05:14 UTC) gave both samples a figure, and the clean-clone CI run of
0c2b5df gave all 30 trim runs a figure (worst 0.4071% at ff_hot sample 1, codes 8 to 21). Two of them (tt sample
9, ss_cold sample 2) took unseeded walks after their search transient ended early. Which of the two changes
cleared the false states was not separated.

## 6. Noise

The noise bench runs .noise on the whole macro at vref, tt, code 16, 10 pF. The rppd resistors do make noise in
.noise: two units in series from a 0.5 V source give 1.014 times sqrt(4kTR) at 1 MHz and 52 times that at
10 Hz, so flicker as well.

**The tap filter took out most of the white noise above 100 kHz.**
Symptom and fix: the noise bench with the first buffer (schematic), before and after the 3 pF on vtap.

| Netlist | 10 Hz | 1 kHz | 100 kHz | 1 MHz | 10 Hz to 1 MHz |
|---|---|---|---|---|---|
| without the filter | 13810 nV/rtHz | 1433 | 411 | 317 | 402.8 uVrms |
| with the 3 pF filter | 13810 nV/rtHz | 1433 | 370 | 104 | 253.3 uVrms |

**The output noise is four times the stretch row.**
Symptom: 250.4 uVrms from 10 Hz to 1 MHz at tt against 60 (noise bench, schematic blocks with the extracted
buffer, 2026-12-25 08:22 UTC); 13.75 uV/rtHz at 10 Hz, 1.43 at 1 kHz, 0.37 at 100 kHz.
Cause: the core's mirror units set it, first by their flicker up to about 10 kHz and then by their channel
noise, which the tap filter rolls off only above a few hundred kHz. The buffer's own share is 43.8 uVrms.
Three attempts on the core, each run with the noise bench at tt:

| Attempt | Netlist | 10 Hz | 1 kHz | 100 kHz | 10 Hz to 1 MHz | Kept |
|---|---|---|---|---|---|---|
| 0 | as signed off before | 13751 nV/rtHz | 1427 | 366 | 250.4 uVrms | |
| 1 | flicker: mirror units and OTA loads at four times the area | 7195 | 813 | 350 | 221.8 | no |
| 2 | white noise of the mirror units | not simulated | | | | no |
| 3 | attempt 1 with a 10 Mohm, 3 pF filter and a start-up bypass | 7208 | 898 | 48 | 88.1 | no |

Attempt 1 doubles W and L of XMA, XMB and XMT (18u/8u) and of the OTA loads XM3 and XM4 (9u/8u). The W/L is
unchanged, so gm/ID, V_SG and the headroom hold, and the flicker density falls by about two. The white floor does
not move, so the total falls only 11%. It is not in the macro: the trim bench's DC sweeps did not finish at
1.32 V in several mismatch samples with it (section 5), and no full run has passed on it.

Attempt 1 cost the core loop some phase margin: 60.3, 59.0 and 64.8 degrees at tt, ss_cold and ff_hot in its first
full run (signoff run in a separate working tree, 2026-12-25 09:40 UTC, stopped before the faults), against 66.1
and 64.7 at tt and ss_cold before. The mirror units' gate capacitance on vo is four times larger, which moves the
dominant pole down and the loads' pole at d1 nearer the crossover. The row (at least 50) keeps 9 degrees. The same
run gave a trimmed error of at most 0.588% in 29 of 30 trim runs (ss_cold sample 3 hung; 0.636% before), a release
margin of at least 0.184 uA (0.151 before) and start-up with samples at most 13.70 us.

Attempt 2 was worked out and not simulated. The floor of about 0.35 uV/rtHz at vtap is the units' channel noise: a
unit at gm/ID 12 and 1.88 uA gives about 0.5 pA/rtHz, 0.1 uV/rtHz through the tap's 212 kohm, and the loop adds the
branch units' difference. The least white noise a current I can carry across a drop V is 4kT I/V (a resistor), only
1.3 times less in amplitude than the unit's at the 0.22 V of V_SD that the 1.14 V supply leaves above the branches.
Degeneration or a lower gm/ID needs headroom the core does not have.

Attempt 3 puts ten rhigh units (w=0.5u l=340u, 10 Mohm) between the tree and vtap, with the 3 pF on vtap
(corner about 5.3 kHz), and an NMOS bypass across them closed by a new start-up output held about 13 us past
the release. It was run in a separate working tree (noise bench at tt, 2026-12-25 08:34 UTC): 88.1 uVrms, and
vref 400.78 mV against 400.69 mV without it at the operating point (the buffer's gate current across the
resistor). Its leakage error at ff, 1.32 V, 100 C is as small: the idle bench at ff_hot (08:53 UTC, to 60 us)
gives 399.251 mV with the filter and 399.183 mV with attempt 1 alone, +0.07 mV (0.017%) against the +-1% of the
trimmed-accuracy row. A MOS
pseudo-resistor with about 20 pF was ruled out first: the buffer's gate tunnelling current, 9 pA at tt and 30 pA
at ff, 100 C, across its gigohms would move vref by millivolts. Attempt 3 is not in the macro: it adds a port to
the start-up and the ladder and a timed bypass, and none of the start-up, supply rejection, trim and mismatch
rows has been run on it.

What 60 uVrms takes: the buffer's 43.8 uVrms leaves about 41 uVrms for the core. With attempt 3's filter, the
core's flicker from 10 Hz to 5 kHz alone is about 58 uVrms at four times the area, so the units would need about
ten times the first area, or a filter corner nearer 100 Hz, with a hold of milliseconds in the start-up. The row
stays on signoff/pending with its best figure.

## 7. Simulation

**Operating points of the whole macro failed in mismatch samples ("singular matrix", gmin stepping failed).**
Symptom: the trim bench stalled for minutes on some codes of some samples.
Cause: the 550 resistor instances of the strings, and the core-off state with pA in the diodes, leave nearly
floating nodes at the start of the Newton iterations.
Fix: `rshunt=1e13` in the sign-off configuration's [spice] options (the coreloop deck carries 1e12). That is
0.1 pA/V from every node to ground: under 0.1 pA at the working point, against 57 nA in a diode. One code that had
not converged in 100 s now solves in 3.6 s. It did not cure the start-up crossing bench (see its section).

**The trim bench met a false state in one mismatch sample at ff_hot.**
Symptom: in the CI run of 2026-12-25 03:31 UTC (commit e4c51e3) the trim bench of ff_hot sample 4 stopped at
code 24: vtop 1021.6 mV, va 617.6 mV, the Q2 array's node at 0.344 V while 4.5 uA flowed through R0, and the
supply current at 164 uA. vref_trimmed and trim_code_inside had no figure there.
Cause: each code's DC solve starts from the last one, and after code 23 Newton settled in a solution that
breaks Kirchhoff's law at the Q2 node by the kit's bipolar model (the same family of false states as the
startcross notes below). Solving the codes in Gray order (one pin a step) did not avoid it; the walk fell in
after code 23 again.
Fix: a code whose solution is outside the working state is solved once more after a reset, from scratch, with
the sample's mismatch kept; it still fails if it stays outside. The bench prints codes_resolved. The four
first samples at ff_hot then ran, with five codes solved again in sample 4 and vref_trimmed at most 0.304%
(`signoff sim signoff/daeref.toml trim --corner ff_hot --samples 4`, 04:38 UTC).

**The trim bench found an unstable equilibrium of the start-up at tt sample 9, code 30.**
Symptom: in the full runs of 2026-12-25 04:59 and 05:39 UTC the DC solve of code 30 settled at vtop 246 mV,
va 542 mV and 58% of the core current, with the release sense x at 0.47 V and y at 0.26 V. A fresh solve after
a reset landed there too, so the sample gave no figure for vref_trimmed and trim_code_inside.
Cause: at that point the forced current sits exactly at the release threshold with the resistor switch half
open and the diode switch still closed, a point that Newton can reach from scratch. It is not a state the
circuit keeps. A transient started on it (every node voltage of the DC solution as .ic, supply at 1.2 V,
work run of 06:55 UTC) leaves it within 1.04 us (x falls through 0.2 V) and settles at vref 422.93 mV, the
working state, and a supply-ramp start of the same sample at code 30 settles there as well.
Fix: a code that stays outside the working state after the reset is solved a third time with .nodeset on the
core, start-up and bias nodes taken from the nearest working code's solution. The code moves only the tap, so
that solution is the same at every code. Code 30 of sample 9 then solves to vref 422.93 mV, the transient's
value. The bench prints seed_code and codes_seeded.

**The trim bench's search transient stopped early and the sample gave no figure.**
Symptom: in the CI run of 2026-12-25 21:21 UTC (commit 2fede0d) ss_cold sample 3 ended with "the transient ended at
55.53 us, before hold 2 ended", so vref_trimmed and trim_code_inside had 29 of 30 values.
Cause: ngspice stopped the search transient with "timestep too small" at Q2 (its thermal node at NaN), wrote
what it had and exited 0, so the bench took the short table as a finished transient.
Fix: a search transient that ends before its last hold goes to the DC search, as one that ngspice fails does.
`signoff sim signoff/daeref.toml trim --corner ss_cold --samples 3` then gave sample 3 a figure (DC search,
5 codes solved, code 11, 0.062%).

**The step bench ran 20 minutes at ff_hot on the extracted buffer.**
Symptom: in the same CI run the step bench took 1160 s at ff_hot against under a minute at tt, and 32 s at
ff_hot on the schematic buffer.
Cause: the same iterations and time points, but the default sparse solver's factor time per step was about 60
times higher at ff, 100 C with the extracted netlist (37 s against 0.6 s for 0.2 us).
Fix: the step deck selects KLU for its transient (`option klu`). The whole bench at the three corners then took
46 s, and every figure matched the CI run's to the last digit. KLU is not used in any .noise run.

**The step bench's operating point converged only through ngspice's transient fallback.**
Symptom: the step bench's operating point, with the supply at its full value from the start, gave up on Newton
and on gmin and source stepping and was taken from ngspice's transient operating point. Its comment gave the
source as 240 kohm built from 180 kohm of string, against 212.5 kohm at tt and about 300 kohm at ss_cold with
the tree.
Cause: from scratch the whole macro has the same nearly floating start-up and core nodes as the trim bench's DC
solves (above).
Fix: the bench starts from 0 V and ramps the supply over 10 us, as the start-up bench does, and steps the input
at 30 and 35 us through 300 kohm, the worst corner's source. Its operating point is then the trivial one with
every node at 0 V. In the runs of 2026-12-25 (`signoff sim signoff/daeref.toml step --corner C`) the log shows
no transient operating point at tt, ss_cold or ff_hot (one dynamic gmin stepping at ff_hot, which completed),
and settling read 589.5/422.9 ns at tt, 605.2/454.8 ns at ss_cold and 584.0/409.3 ns at ff_hot (rise/fall).

**The code change bench stopped with "timestep too small" at ff_hot.**
Symptom: `make codestep` on 2a73c4c ran at tt and ss_cold, and stopped at ff_hot 37 ns into the first code edge
(30.037 us, timestep 1.25e-20 s, trouble at the start-up's sense transistor XQM). Up to that point the waveform
was calm: vdd had moved 0.5 mV and va 0.02 mV, and the pins' currents were about 0.1 uA.
Cause: not the bench's edge or source. The same deck with `option klu` ran through, so the default sparse
solver's failure is numerical at that point. It was not traced further. A copy with 2 ns largest steps and the
default solver ran too slowly to finish and was stopped.
Fix: the code change deck selects KLU for its transient, as the step deck does. `make codestep` on a60dd58 then
ran at the three corners (extracted buffer). At tt and ss_cold its figures agree with the default solver's run
within 0.3% (the tt glitch, 0.2578 against 0.2572 mV) and mostly to the last digit printed.

**Seeded temperature walks failed at ss_cold on the larger core.**
Symptom: with the core written by `tools/gen_core.py --k 32 --unitw 36 --unitl 16 --loadw 9 --loadl 8 --pairw 48
--pairl 16` and the rebuilt start-up in place (neither committed, on a49b96d), `signoff sim signoff/daeref.toml
trim --corner tt --samples 0` took 7 min 4 s and 424.8 CPU-seconds (2026-12-26 03:24 UTC, schematic blocks,
extracted buffer). About 5 minutes of it were the six walks, and about 3 the two walks at 1.32 V. Each walk's
first point is a solve from scratch, on which Newton fails and dynamic gmin stepping takes over. With that first
point started from .nodeset on the 30 nodes of the start-up, core and bias generator that a device touches (their
values at the end of the search transient, or in the chosen code's DC solve), the same command took 6 min 18 s
and 378.4 CPU-seconds (03:32 UTC, commit 51fdac5 with the same netlists), every point of vref lay within 0.1 uV
and every figure printed was the same. In both runs the search transient stopped at 71 us (a NaN in Q3's
self-heating) and the search ran on DC solves. At ss_cold sample 1, though (`--corner ss_cold --samples 2`, 03:49
UTC), the seeded down walk at 1.32 V failed at its first point: gmin stepping, source stepping and the transient
operating point all failed (timestep too small at the start-up's XQM1), and the bench failed.
Cause: not found. The seeds are the state at 1.2 V, and the start-up's nodes near the rail (pu1 to pu3, r, y) lie
about 120 mV from their values at 1.32 V. The same sample without seeds (`--corner ss_cold --samples 2` on
a49b96d's code with the same netlists, 04:03 UTC) gave the same search, and its first five walks were read before
the run was stopped. Three agree with the seeded ones within 0.1 uV, but its down walk at 1.14 V jumps from
400.23 mV at 25 C to 412.13 mV at 20 C and its up walk at 1.32 V from 400.19 mV at 30 C to 389.74 mV at 35 C,
while the seeded walks move about 0.2 mV a step. Both unseeded walks stay inside the working-state windows of
va and vtop, so the bench would take a curve with a false state for the figure there. Its down walk at 1.32 V
then left the working state (vtop up to 463.4 mV), so that sample fails the bench with or without seeds.
Fix: none. The walks start from ngspice's search as before (51fdac5 reverted). Seeds on the resistor strings'
inner nodes were not tried, because ngspice clears each nodeset's matrix row against every node of the circuit in
every iteration that holds them (section 9, the budget deck). With `option klu` after each reset (a
reset drops it), the tt run's sweep deck run by hand (03:58 UTC) went faster, but at the 0 C point of the 1.2 V
down walk Newton, gmin and source stepping failed and ngspice fell back to its transient operating point, where a
false state can hide. The walks therefore stay on the default solver.

**The drift bench's solve at 27 C runs on KLU.**
The deck runs no .noise, so it selects KLU before its trim point's solve from scratch. `reset` drops an option set
in a control section, so the two walks after it stay on the default solver. On the larger core `signoff sim
signoff/daeref.toml drift --corner tt` took 61.8 CPU-seconds against 85.4 before (2026-12-26 03:48 UTC on the deck
of 5f02167 and 03:46 UTC on a49b96d, schematic blocks, extracted buffer), vref at 27 C moved by 26 nV and every figure printed was the same. With KLU
set again after each reset it took 53.9 CPU-seconds (03:57 UTC), but the walks' vref moved by up to 92 nV and
bow_pct by 0.17% of its value, so the walks were left on the default solver.

## 8. Start-up crossing bench (startcross)

**Mismatch samples at ss_cold, 0 C stalled for many minutes, or gave false figures.**
Symptom: the DC sweep of vbp from vbp = vdd (core off) needed source stepping and transient operating points, at
the first point and at many later ones, up to 13 minutes a sample. Starting the sweep lower, or from the
high-current end, ran some samples but not others; some that ran settled in false states: in sample 2 (sweep down
from the high-current end) the Q2 node sat 30 mV above node B, the npn13G2 array sourcing current, and V_A - V_B
read -188 mV at 0.25 uA; in sample 1 (sweep up from vdd) it read +70 mV at the peak against 30 mV in every other
sample.
Cause: near zero current the kit's npn13G2 self-heating node is ill-conditioned (ngspice reports "the temperature
limiting function received NaN"), and with the OTA's tail off the open vo node had no DC path. Each DC point
starts Newton from the last, so one false state carried through the sweep. rshunt=1e13 and 1e12 did not help.
Fix: the bench drives vbp with a slow ramp and reads the transient as a quasi-static sweep: from an operating point
at VBP = 0.45 V (core partly on, converges in every sample tried) down to 0, then up to 0.95 V over 15.2 ms
(0.0625 mV/us), with steps of at most 10 us. Only the rising ramp is measured, on a 20 us grid, and i_ambiguous_ua
is interpolated between grid points. The bench prints the core current at the ramp's start (i_first_na, under
50 nA or no figures) and the ramp's start time (t_start_ms, or no figures).

**The first ramp was too fast, and read the margin high.**
Symptom: with the ramp over 3.8 ms, i_ambiguous_ua rose by 0.014 to 0.019 uA when the ramp was slowed to half,
and by 0.02 to 0.03 uA at a quarter (tt and ss_cold, 0 C, nominal): the release margin read up to 0.05 uA high.
Cause: the core's nodes lag the ramp (V_A - V_B at a given current trails by some microseconds).
Fix: the ramp over 15.2 ms. Halving its rate again moved i_ambiguous_ua by under 0.003 uA and the release current
by under 0.001 uA. At tt, 0 C the ramp now gives i_ambiguous_ua 0.790 uA against 0.794 uA from the DC sweep.

**One ramp run stopped with "timestep too small" at the release.**
Symptom: ss_cold, 0 C, sample 4 stopped at 9.16 ms (VBP 0.485 V, where the start-up releases) with steps of up to
20 us; itl4=100 did not help, nor did the npn13G2's self-heating switched off in a copy of the netlist.
Fix: steps of at most 10 us. The sample then ran, and its figures agreed with a run at 5 us within 0.001 uA.
With it, `signoff sim signoff/daeref.toml startcross --corner C` (schematic, 5 samples at 0 and 100 C) met both
rows at tt, ss_cold and ff_hot: one crossing above the release in all 30 runs, worst release margin 0.152 uA
(ss_cold, 0 C, sample 1). The sample rows now run at the three corners in the sign-off.

**startcross stopped with "timestep too small" at ss_cold, 0 C with the new start-up.**
Symptom: the nominal run stopped at the release (9.18 ms) with a 10 us largest step, and again at 5 us once
the buffer had been resized.
Cause: the forced-current start-up lets go abruptly (the diode and the resistor at once) while the ramp's
source forces vbp.
Fix: the largest step is 2 us. Where 5 us and 2 us both ran, the figures agree within 0.0001 uA. The bench
takes about 2.5 times as long. A softer release (slower switch gates) was not tried.

**startcross took 67 CPU-minutes of a 170 CPU-minute CI run.**
Symptom: in the clean-clone CI run of 2026-12-25 21:21 UTC (commit 2fede0d, 6 cores) the 30
startcross runs took about 2.2 minutes each, and the whole CI 170 CPU-minutes against the 110 it aims at.
Cause: the 16.6 ms ramp at steps of at most 2 us (above), with ngspice's default sparse solver.
Fix: the deck selects KLU and steps of at most 10 us. In copies of tt sample 1's run at 0 C (and the same deck
at ss_cold, 0 C and ff_hot, 100 C) the nominal 2 us run took 120 s (tt) and 224 s (ss_cold); KLU alone 91 and
97 s; KLU with 10 us steps 23, 29 and 27 s (ff_hot), and release_margin_ua moved by at most 0.0002 uA (tt
0.26686 to 0.26700, ss_cold 0.14703 to 0.14714, ff_hot 0.85194 to 0.85198 uA). The crossings run of 22:43 UTC
then stopped with "timestep too small" near the release at the three crossings at 1.14 V (ss_cold, ff MOS at
100 C, and ss MOS with bcs passives). In copies of those runs KLU at 4 us ran through in 36 to 41 s (the
nominal ss_cold at 1.14 V read 0.216239 uA, against 0.216228 at 2 us in 75 s), but the crossings run of
22:56 UTC (commit 743ff85) stopped at 4 us at the ff MOS, wcs passives, 1.32 V, 100 C crossing, and in a copy
of that run KLU at 2 us met a singular matrix at a Q2 base node while KLU at 3 us and the default solver at
3 us ran through and the default solver at 4 us stopped.
Fix: none kept. The bench is back on the default solver at 2 us, the one setting that has run through every
sign-off sample and every crossing, and its CPU time stands (section 11).

**Two startcross samples stopped with "timestep too small" once the buffer had its output hold.**
Symptom: in the clean-clone CI run of 2026-12-25 23:15 UTC (commit 03286ef) ff_hot, 100 C samples 2 and 4
stopped near the release at 2 us steps, which had run through every sample before the hold was drawn. In copies
of the two runs KLU at 2 or 3 us ran one sample and not the other, with a singular matrix reported at a noise
node of a buffer device, and the default solver at 1 us ran both in about 210 s each.
Cause: the buffer hangs on vtap and ib only, and its output hold switches as the bias generator's current
rises with the ramp, close to the core's abrupt release.
Fix: the bench leaves the buffer out and takes the bias generator's output through 200 kohm. Both samples then
ran at 2 us with the default solver and read release_margin_ua within 0.00002 uA of the runs that finished
(1.0705 and 0.99741 uA), in half the time. `signoff sim signoff/daeref.toml startcross --corner
tt,ss_cold,ff_hot --at temp=0,100` (5 samples each) then met every row in all 30 runs: one crossing above the
release, release margin at least 0.147036 uA (ss_cold, 0 C, sample 1), leakage -0.032 to 0.0017 nA.

**The 3 sigma bound on the OTA's offset was one device's sigma, not the pair's.**
Symptom: the bench took 3 x 0.376 mV (1.13 mV) as the OTA's input offset bound when it judged where V_A - V_B
is ambiguous.
Cause: the offset is the difference of two devices' thresholds, whose sigma is sqrt(2) times one device's.
Fix: three_sigma = 3 sqrt(2) x 0.376 mV (1.59 mV). At ss_cold, 0 and 100 C, 5 samples each, the worst release
margin fell from 0.151 to 0.147 uA with one crossing in every run
(`signoff sim signoff/daeref.toml startcross --corner ss_cold`, 2026-12-25).

**On the rebuilt core, 10 of 30 startcross runs gave no figure.**
Symptom: in the clean-clone CI run of 2026-12-26 05:15 UTC on 0c2b5df, ngspice stopped the ramp with "timestep
too small" at a Q1 instance (xq1_0, the npn13G2's VBIC model with self-heating) 7.4 to 8.5 ms into it, as the
start-up let go, in ff_hot 0 C samples 1, 2 and 4, ss_cold 100 C samples 1 and 3, tt 0 C samples 3, 4 and 5
and tt 100 C sample 4, and ff_hot 100 C sample 5 ran past the bench's time limit. The runs that finished
took 10 to 25 CPU-minutes each, against about 1.3 before the rebuild,
and every one of them met the rows (one crossing, release margin at least 0.279 uA, leakage -0.032 to +0.002 nA).
Cause: not traced. The release switches the forced current off within a few microseconds while the ramp forces
vbp, and the kit's bipolar model meets the same numerical limit as in the earlier stops of this bench.
Not fixed: the three startcross rows are on signoff/pending as unmeasured in those runs. A largest step of 1 us
does not cure it: of the 8 samples rerun by hand with 1 us steps from their own run folders (06:10 to 06:27
UTC), tt 0 C sample 3, ff_hot 0 C samples 1 and 2 and ss_cold 100 C sample 1 ran through (one crossing each,
margin at least 0.468 uA, 6 to 7 CPU-minutes each), while ff_hot 0 C sample 4, ss_cold 100 C sample 3, tt 0 C
sample 4 and tt 100 C sample 4 stopped at the same points. The spread bench met the
same limit at Q3's last instance during its supply ramp in tt samples 3, 7 and 23 of the same run.

## 9. Model (daeref/model.py, model bench)

**The sweeps' resistor currents could not be written after a .noise run.**
Symptom: the first core deck (op, .ac, .noise, then the temperature sweeps) stopped at the sweeps' `write` with
"no such function as n.xcore.xr0_0.nr1#flow" (`signoff sim` of the model bench at tt in a scratch configuration,
2026-12-25 06:58 UTC). `display` in the same plot listed the vectors.
Cause: after a .noise run, ngspice 45 no longer parses the r3_cmc flow vectors (names with `#` and brackets) in
`write`. A hand deck with one rppd unit and one npn13G2 gave the same error after .noise and none without it.
Fix: every model deck walks its temperature sweeps first, solves its operating point again at the corner's
temperature (the sweep restores it), then runs .ac and .noise.

**The noise spectrum was not in plot noise1.**
Symptom: "no such plot named noise1" once the sweeps came before .noise (same command, 07:00 UTC).
Cause: the plot number counts the deck's earlier analyses. The spectrum is the plot before the integrated one
that .noise leaves current.
Fix: `setplot previous` after each .noise.

**The buffer's per-device noise vectors were missing.**
Symptom: "vector onoise_rtap is not available" in the buffer deck (07:02 UTC).
Cause: ngspice writes each device's share only when .noise is given its points-per-summary argument.
Fix: `noise v(vref) vin dec 20 10 1meg 1`, as in the buffer noise bench.

**State figures were printed under the model's own figure names.**
Symptom: the first full run printed vref_mv four times (the core deck's, the buffer's, the macro's operating
point, then the model's) and ib_ua twice. The sign-off judges every value printed under a name, so a project
row on model.vref_mv would have judged the operating points too.
Fix: state figures carry their deck's name (core_vref_mv, buffer_ib_ua, macro_va_mv, and so on).

**The noise model reads 2% low, from the buffer's bias path.**
Symptom: at tt the model gives 245.5 uVrms against the macro's own .noise of 250.4 uVrms (-2.0%). The densities
agree within 0.1% up to 100 kHz and part above it (model 75.1 nV/sqrt(Hz) against 86.1 at 1 MHz).
Cause: the macro's noise at vtap is the core deck's to 0.1 nV/sqrt(Hz) (62.8 nV/sqrt(Hz) from the core at
1 MHz in both), so the load on vtap is right. At vref, though, the macro's core devices give 73.6 nV/sqrt(Hz)
at 1 MHz and the bias block 14.4, against 61 through G_cl. The core's mirror noise on vbp reaches the buffer
through the bias block's copy into ib as well, and the buffer-alone deck feeds ib from a quiet sink (2.5 uA
with 20 Mohm). Found by per-device .noise of the macro at vtap and at vref and of the core deck at vtap (tt,
decks run by hand on the tt run's header and netlist).
Not fixed: the form S_out = |G_cl|^2 (S_tap + S_buf,in) has no ib term, and the error is within a few
percent at every corner (-2.0% tt, -1.5% ss_cold, -2.5% ff_hot). An ib term would need the cross-spectrum with
vtap, since the same mirror devices drive both.

**rppd makes thermal noise in .noise.**
One w=1u l=8u unit fed by an AC current source: its .noise density squared over 4kTR is 1.000 at tt (2125.3 ohm,
27 C), ss_cold (2323.0 ohm, 0 C) and ff_hot (1941.9 ohm, 100 C), from 10 Hz to 1 MHz with no DC current. The
model bench checks it in every run and fails outside 0.98..1.02 (a bench that took 27 C for
100 C read 1.24 and failed).

**At 1 kHz the tap's path dominates the supply rejection.**
At tt, H_tap G_cl is -72.6 dB at 18.9 deg and H_buf -90.9 dB at 49.7 deg, so a sum of magnitudes would read
71.60 dB against 71.72 dB for the complex sum and 71.70 dB for the macro. At ff_hot they lie 31 dB apart. The
1 kHz row does not tell the two sums apart in this design. At 1 MHz the paths are of similar size (37.3 and
31.0 dB of rejection at tt), and there the magnitude sum reads 27.5 dB against 31.2 dB (model) and 31.3 dB
(macro).

**At ff_hot the ladder alone reads 120 ppm more resistance than the ladder under the core.**
Symptom: the model's vref at 27 C reads 399.444 mV against the macro's 399.400 mV at ff_hot (0.003 mV at tt),
and its drift 0.081% against 0.087%.
Cause: R_tap = vtap/I from the ladder-alone deck is 120 ppm (27 C) to 172 ppm (100 C) above vtap/I in the core
deck, where I is the flow through the ladder's bottom unit, even at 100 C where the feed equals the core's
copy. At tt it is 4 ppm and at ss_cold -9 ppm, so a current that enters or leaves the string at ff, 100 C
(the tree's switches at 1.32 V) is the likely cause; it was not traced further. The buffer's offset is not
it: with the bias block's 2.71 uA it differs from the bench's fixed 2.5 uA by 5 uV.
Not fixed: the rows are at tt, where the model and the macro agree within 0.003 mV.

**Without R3's term the model would read the corrected core 3.5% high.**
Symptom: with the curvature branch in the core, I(T) = (V_BE1 + V_os)/R1 + (dV_BE + V_os)/R0 gives 413.03 mV at
27 C and a drift of 0.268% from the parameters of the model bench's run at tt, against the transistors' 399.14 mV
and 0.0083%. Both figures are out of their rows (396 to 404 mV, 0.25%).
Cause: R3B carries (V_B - V_BE3)/R3, about -65 nA at 27 C, out of branch B, and that current holds the V_T ln T
term that cancels the bow.
Fix: by KCL at node B, with V_B = V_BE1 + V_os, I(T) = (V_BE1 + V_os)/R1 + (dV_BE + V_os)/R0 + (V_BE1 - V_BE3 +
V_os)/R3. The OTA's offset enters all three terms, since each resistor hangs from node B. The parts deck runs the
Q3 array alone at the current its instances carry in the core (the sum of their emitter currents) for V_BE3, and
the R3 strings alone with a Q3 end each, fed the current that each carries in the core, so R3 is node B's string as
built (569.4 kohm at 27 C, +152 ppm/K). The core's own current now includes R3B's flow, or the copy ratio into the
ladder would take up the term. The budget's groups q3 (Q3's instances) and r3 (both strings) are new, and XMQ
counts with the mirror units. Run on 5180e9a (`signoff sim signoff/daeref.toml model --corner tt`, 2026-12-26 02:46
to 02:56 UTC): the model reads 399.143 mV against the macro's 399.142 mV, a drift of 0.0086% against 0.0083%
(model_drift_agreement 0.0003%), and PSRR at 1 kHz within 0.019 dB. With R0 one unit short
(tests/faults/r0_one_unit_short.patch, regenerated for 29 of 30 units, on a copy of 5180e9a, 02:57 to 03:06 UTC) it
reads 405.886 mV and 0.570%, so the bound of 0.25% lies between the clean and faulted figures. The idle bench on
the same copy reads 405.89 mV at code 16 (02:54 UTC), so vref_typical fails with the fault too.

**R3 from the core deck reads 820 ppm off the string run alone.**
The model bench prints r3_core_error_ppm = 820 at tt, against 51 ppm for R1 and 8 ppm for R0. R3's drop is only
37 mV, and each string's flow is read at its first unit. About 55 pA leaving each string along its length would
give both figures (51 ppm of R1's 1.08 uA, 820 ppm of R3's 65 nA); it was not traced further. The model takes R3
from the string alone, fed at its own end.

**The model bench took as long as its time-out.**
Symptom: the model bench at tt took 9 min 51 s against its 10 minutes (run of 02:24 UTC, on the tree committed as
79ae709 and 5180e9a) and 9 min 58 s on 5180e9a (02:46 UTC), and the first run on the faulted copy, started beside
the first, was stopped at 10 minutes in its mismatch budget with every model figure already printed. The budget
deck took 6 min 20 s, against about 1.5 min for 28e1f2c's core (model bench on 28e1f2c, 02:04 UTC).
Cause: the core has 1,082 rppd units instead of 556 and 8 more npn13G2. The two budget decks alone, run beside each
other on this machine, took 365 s and 110 s (02:38 UTC). One shift's first solve takes 16 Newton iterations either
way, but with .nodeset on every node each iteration's matrix load takes about 0.29 s, against 3.4 ms in a solve
without nodesets (which needs 760 iterations); nodesets on the 35 top-level and block nodes alone needed dynamic
gmin stepping and 763 iterations. It was not traced further.
Fix: the budget deck runs on KLU (it has no .noise). Alone it took 242 s against 365 s (02:57 UTC, beside one other
run), with vtap within 13 nV of the default solver's at every point of every shift. The whole bench then took 7 min
24 s at tt, with the same figures to the digits quoted here (f79e980, 03:06 to 03:14 UTC), and on the faulted copy
8 min 8 s with model_drift at 0.570% (216e2e5 with the patch, 03:14 to 03:23 UTC). That is still close to the
10-minute time-out on a loaded CI machine: a longer time-out for the model bench, or a cheaper start for the
budget's solves, is open. This change leaves the sign-off configuration as it was apart from the drift bench and
its rows.

**On the larger core the model bench ran past its time-out in the core deck.**
Symptom: with the larger core and rebuilt start-up of section 7 in place, `signoff sim signoff/daeref.toml model
--corner tt` was ended at 10 minutes with its core deck still running (2026-12-26 03:24 UTC, a49b96d with those
netlists, beside four other runs on the machine). Its two 1 C walks alone had taken about 9 minutes.
Cause: the core deck's 101 temperature points on the larger core, not traced further.
Fix: the model bench's time-out is 20 minutes. The budget deck that a49b96d's code writes was run by hand on the
same netlists at tt, beside one other run: with .nodeset on all 3,178 nodes of its operating point it took 491 CPU-seconds (03:39 UTC), and on
the 102 nodes that a device touches 206 (03:42 UTC), with no gmin stepping in either. The second moves vtap by up
to 55 nV at single points in either direction, well within the solve's tolerance at reltol 1e-4. The
budget's totals then agree within 6e-5, but the groups' shares under 0.001% (the drift shares of R3, the ladder
and the OTA pair) move by 6% to 25%. The deck keeps its nodesets on every node, so its figures stay as they were.

## 10. Reports and datasheet

**The stretch rows were missing from the datasheet's table.**
Symptom: tools/datasheet.py showed psrr_1meg and output_noise as "not run", although the run of commit b05c753
(.ci/run on a clean clone, 2026-12-25 05:39 to 06:03 UTC) measured psrr_1meg at 30.74 dB.
Cause: signoff's report.json lists stretch rows only as notes of its spec check ("stretch row NAME, STATUS:
TEXT"), not among the check's items.
Fix: the generator reads those notes as the stretch rows' status. A pytest case holds it.

**values.csv calls every macro figure "schematic".**
Symptom: the netlist column of build/signoff/daeref/spec/values.csv reads "schematic" for the loop, psrr and step
rows, whose benches simulate the extracted buffer.
Cause: the column names the configuration's view, not each cell's.
Fix: the datasheet's Source column comes from the cells that signoff gave each bench (the header lines of
spec/BENCH/*/cells.spice, where an extracted cell reads "extracted by Magic").

**Two builds of the same layout script give GDS files of different md5.**
Symptom: `make layout` twice on an unchanged tree gave da1a997b... and 03f58f85... (2026-12-25 about 07:00 UTC).
Cause: gdstk writes the build time into the GDS header.
Fix: the restyled layout script was checked by comparing the flattened polygons and labels of both GDS files
with gdstk (26,780 polygons and 324 labels, identical), then `signoff extract signoff/daeref_buffer.toml
daeref_buffer` (match, build/extracted/daeref_buffer.spice written).

**The buffer's footprint counted from its netlist is 4% under the layout script's.**
Symptom: the area estimate counts 14,365 um2 of PCell footprint for the buffer's 27 netlist devices, while the
layout script prints pcell_footprint_um2 = 14,912.4.
Cause: the layout script also counts the dummy fingers it places.
Fix: none needed. The estimate counts netlist devices alone for every block, so its packing factor is taken
the same way (40,084 / 14,365 = 2.79, against 2.69 with the dummies).

**The startcross rows are not "core and start-up alone".**
Symptom: the README's results table marks the startcross rows "schematic (startcross: core and start-up alone)".
Cause: benches/startcross.sp wires the ladder, the bias generator and the buffer as loads, and in the sign-off
run its cells.spice holds the extracted buffer.
Fix: the datasheet and the README call those rows "schematic blocks, extracted buffer", as read from the run.

## 11. Open

**The release current follows vdd - va.**
The start-up releases at 57% to 76% of nominal over the corners. A pull-up referenced to the core current would
cut that spread, but it needs a power-on set, because vbp sits at vdd while the core is off.

**The start-up peak at the crossings.**
The first crossings run (2026-12-25 03:20 UTC, schematic buffer with MPU at 1u/2u) read startup_peak_pct 4.98%
at ss MOS with bcs passives, 1.14 V, 0 C, against the 5% row, and the run of 04:59 UTC on commit 7e40693
(extracted buffer, MPU at 4u/1u) 1.29% there. With the buffer's output hold, the run of 2026-12-26 00:16 UTC on
commit a1613ea (doc/crossings.md) reads under 1e-6% at all four crossings, with startup_fall at most 0.87 mV
and startup_lead at most 4.70 mV (both at that crossing), and no failure in any bench.

**CI takes 116 CPU-minutes against the 110 it aims at.**
The clean-clone `.ci/run` of 2026-12-25 23:57 UTC (commit a1613ea, 8 cores, empty HOME) took 19 min 2 s and 116
CPU-minutes, down from 170 in the run of 21:21 UTC on 2fede0d. The 30 trim runs take about 40 of them (a
148.5 us search transient, then six temperature walks of 5 C points, each from a reset) and the 30 startcross
runs about 40 (a 16.6 ms ramp at 2 us steps). The offset bench at 200 ns steps, the start-up bench at 20 ns
steps and startcross without the buffer gave the rest of the saving with the same figures. KLU with longer
steps on startcross would save about 25 more, but each setting tried stopped at one crossing or another
(section 8).
