# Daeref design notes

Each design failure met, as symptom, cause and fix. Figures are from the schematic (ngspice 45, the kit's models),
from block decks run while each block was designed unless a sign-off bench is named (`signoff sim
signoff/daeref.toml BENCH --corner C`).

## Core (daeref_core)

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

## Start-up (daeref_startup)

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

## Buffer (daeref_buffer) and bias generator (daeref_bias)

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

## Trim ladder (daeref_trim)

**Gate tunnelling in the on switches shifted vtap by +1.5 mV (+0.42%) at ff, 100 C.**
Symptom: with all 62 tree switches at w=2u l=0.2u, vtap sat above a copy of the ladder without the tree. The shift
grew with temperature and supply.
Cause: the gate-to-channel current of the 31 switches that are on is 252 pA each at ff, 100 C. That 7.8 nA
returns through the roughly 200 kohm of string below the taps.
Fix: l = 0.13 um, and widths tapered 0.3, 0.5, 0.7, 1 and 1.5 um from the taps to vtap. The shift is now 90 uV
(0.025%) at ff_hot. The cost is the tree's on-resistance: 24 kohm at tt and 61 kohm at ss, 0 C. The step bench
therefore drives the buffer through 240 kohm rather than 180 kohm.

## Simulation

**Operating points of the whole macro failed in mismatch samples ("singular matrix", gmin stepping failed).**
Symptom: the trim bench stalled for minutes on some codes of some samples.
Cause: the 550 resistor instances of the strings, and the core-off state with pA in the diodes, leave nearly
floating nodes at the start of the Newton iterations.
Fix: `rshunt=1e13` in the sign-off configuration's [spice] options (the coreloop deck carries 1e12). That is
0.1 pA/V from every node to ground: under 0.1 pA at the working point, against 57 nA in a diode. One code that had
not converged in 100 s now solves in 3.6 s. It did not cure the start-up crossing bench (see its section).

## Open

**vref overshoots during start-up.**
Symptom: at tt, 0 C, in the startup bench, vref rises to 613 mV at 8.8 us, near the end of the supply ramp, and
settles by 10 us. At 8.3 us the ladder top reaches 657 mV against its final 415 mV. Before the core starts, with
ib still zero, vref also drifts up to about 0.2 V (signoff run of 2026-12-24 21:16 UTC, startup/tt_temp_0).
Cause, not yet confirmed: the start-up's pull-down on vbp holds the core current about 58% above nominal until it
releases; the buffer output is undefined while ib is zero.
The startup_time row is met (11.0 us worst against 20 us). A softer pull-down, or a release that tracks the core
current, is the next step.

**The release current follows vdd - va.**
The start-up releases at 57% to 76% of nominal over the corners. A pull-up referenced to the core current would
cut that spread, but it needs a power-on set, because vbp sits at vdd while the core is off.

## Start-up crossing bench (startcross)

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
