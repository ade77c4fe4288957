# Daeref datasheet: 400 mV buffered bandgap reference, IHP SG13G2

## 1. Description

Daeref is a 400 mV voltage reference for on-die ADCs and sensors that share a 1.2 V rail with switching logic.
It runs from 1.14 V to 1.32 V and from 0 C to 100 C, drives 10 pF, and is rated by its supply rejection. The
output is set by a one-point 5-bit trim on pins, spanning -4% to +3.75% in 0.25% steps.

A current-mode (Banba) bandgap core makes a current I = V_BE1/R1 + V_T ln(8)/R0 + (V_BE1 - V_BE3)/R3 in two
cascoded PMOS branches. Its five-transistor OTA forces node A (32 npn13G2 in parallel with R1) and node B (R0 in
series with 256 npn13G2, in parallel with R1) to one voltage, and R1/R0 is set so that the ladder voltage, not the
current, is flat over temperature. A third diode Q3, fed with the core's nearly flat current, and two resistors
R3 from nodes A and B cancel most of V_BE's curvature. A third cascoded copy (1.88 uA at tt) flows into a string of 220 rppd units. The ladder is tapped,
not switched in series: a 5-level NMOS tree passes one of 32 taps to the buffer's gate, which draws no current,
so the switches' on-resistance never reaches the output. A 3 pF cap_cmim on the tap filters supply ripple above
a few hundred kHz. The three-stage buffer (Tan and Ki, "A Cascode Miller-Compensated Three-Stage Amplifier With
Local Impedance Attenuation for Optimized Complex-Pole Control", IEEE JSSC 50(2), 2015) runs in unity gain. It
has a folded-cascode first stage with a PMOS input pair in weak inversion, cascode Miller compensation into the
first stage's cascode source, a series Ra-Ca on the second stage's output and a push-pull output stage. A bias
generator copies the core current into the buffer's 2.5 uA reference, and a start-up block forces a bounded core
current until the Q1 diodes conduct.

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

The macro is hand-written SPICE on the PDK's devices (sg13_lv MOS, npn13G2, rppd, cap_cmim). The buffer is drawn
(layout/daeref_buffer.py), and every transistor-level figure below simulates its extracted layout (capacitance
only). The start-up, core, bias generator and ladder are schematics with estimated wire loads.

### 1.1 Blocks

The paragraphs below describe each block as its netlist holds it; the sizes and their reasons are comments beside
the devices.

**Core (daeref_core).** The OTA (XM1 to XM5) forces node A (va: 32 npn13G2 in parallel with R1a) and node B
(vb: R0 in series with 256 npn13G2, in parallel with R1b) to one voltage through the mirror gates. Its output vo
is tied to the mirror gates vbp at the top level, so that the loop benches can open the tie at a port with the
rest of the macro in place. Each branch carries I = V_BE1/R1 + V_T ln(8)/R0 + (V_BE1 - V_BE3)/R3, and XMT with its cascode XMTC
copies I into vtop. Node B, the stronger path, drives the pair input on the load's diode side (raising vo) and node A the
other, so the loop is negative. One shared cascode gate vcas gives the branch drains and vtop the same V_SD. The
OTA tail and vcas are biased from the core current itself (XMBN to XMND to vnb). The mirror units (XMA, XMB,
XMT and XMQ) are 36u/16u in four 9u fingers, sixteen times the first units' area at the same W/L, for matching
and flicker, the OTA pair 48u/16u and its loads 9u/8u, and their gates and 13.5 pF of cap_cmim set the loop's
dominant pole on vbp. R1 is 255 units (542.0 kohm) and R0 28 1/2 units (60.57 kohm) of rppd w=1u l=8u, the
ladder's unit. A fourth mirror unit XMQ feeds Q3 (8 npn13G2), and R3 (34 strips of rppd w=1u l=80u, 708.7 kohm)
runs from each of nodes A and B to Q3's node. R3 is set for the least bow and R1/R0 for the least box drift of
v(vtop) into the ladder over 0 to 100 C, on the drift bench at tt. Every diode and resistor unit is a separate
instance, so that each draws its own mismatch. At tt, 27 C the block draws four 1.88 uA branches, 1.88 uA in
the OTA, 1.88 uA in the bias branch and 0.94 uA for vcas: about 12.2 uA.

Note that each Q1 instance carries about 29 nA at a V_BE of 0.45 V (100 C) to 0.62 V (0 C). The kit's npn13G2
model states a valid V_BE range of 0.65 to 0.96 V, fitted to forward Gummel data from 0.3 to 1.04 V, so the
diodes work below the stated range but inside the measured one, and their V_BE(T) carries that model's
uncertainty.

**Start-up (daeref_startup).** While the Q1 diodes carry little current, the block forces a bounded current into
the core: a switched resistor draws vbp/R out of vbp and a switched diode of 3.5 mirror units (XMR, in the
units' own fingers) supplies it from vdd, so each core unit copies a fixed share whatever the supply ramp does
(2.07 to 2.19 uA at tt, 1.53 to 1.70 uA at ss, 1.14 V, 2.87 to 2.99 uA at ff, 1.32 V, over 0 and 100 C:
schematic, the start-up's block alone with va at 0). The release senses the Q1 current: XQM1 and XQM2 are two
more npn13G2 on node A and carry two Q1 instances' current, and XMQ to XMN2 copy twice that onto the release node
against a weak pull-up whose gate is va. The release falls at 45 to 76% of the nominal core current over the
corners, above the current at which the OTA's offset rather than the diodes would set the loop's sign. Once
released, a fourteen-fold copy (XMH) holds the release node down, so the block re-arms only when the Q1 current
falls to about an eighth of the release current, and XMRP ties the forcing diode's node to vdd.

**Trim ladder (daeref_trim).** The core's copy flows into vtop and down a string of rppd units to vss. One of 32
taps is passed to vtap, the buffer's gate, which draws no DC current, so v(vtap) = I x R(tap) and the switches'
on-resistance never reaches the output. Tap k sits at 96 + k/4 units from vss, so code 16 (100 units) is the
nominal tap and the span is -4% to +3.75% in 0.25% steps, monotonic by construction. The string is 96 units in
series, then 31 steps of four units in parallel, ending at vtop (tap 31): 220 units. Four whole units keep the
units' head fraction (the rppd heads drift at about -950 ppm/K against the body's +170 ppm/K), so every step
drifts like the string. The tree is 62 NMOS switches in five levels, trim0 at the leaves and trim4 at vtap, with
widths tapered against the gate tunnelling of the on switches. Two CMOS inverters per bit give each level both
polarities at the block's own rails. A 3 pF cap_cmim on vtap filters the supply ripple above a few hundred kHz.

**Bias generator and buffer.** The bias generator copies the core current from vbp and sinks 2.5 uA out of the
buffer's ib. The buffer's out is tied to inn at the top level, which is also the pin vref. During power-up the
buffer holds out at vss and its first-stage output at vdd until its folding sinks conduct, so vref rises once,
behind the ladder's tap.

## 2. Pins

The macro has eight pins, listed in the order of the top-level subcircuit `daeref`.

| Pin | Type | Description |
|---|---|---|
| vdd | supply | 1.14 V to 1.32 V, shared with switching logic |
| vss | ground | |
| trim0 | digital input | trim code bit 0 (LSB), static, driven to vdd or vss |
| trim1 | digital input | trim code bit 1 |
| trim2 | digital input | trim code bit 2 |
| trim3 | digital input | trim code bit 3 |
| trim4 | digital input | trim code bit 4 (MSB). Code 16 (10000) is the nominal tap |
| vref | analog output | 400 mV after trim, rated with 10 pF to vss |

The trim pins drive CMOS inverters inside the ladder and have no pull-up or pull-down, so each must be driven. The
testbenches drive them through 1 kohm. Each pin loads its driver with one inverter's gate and no wiring (schematic
ladder). Held at a level, a pin is about 5 to 7 fF (psrr bench, section 3.5), and over a full swing its driver
delivers the charge of about 7 to 11 fF (section 6.1).

## 3. Electrical characteristics

The tables of this section are generated by tools/datasheet.py from the run folders of `signoff run`
(spec/values.csv and report.json), and are not edited by hand. They quote the following runs, which precede the
core's rebuild for matching and curvature (section 1.1) and were not regenerated on it. The rebuilt core's
figures from the clean-clone CI run of 0c2b5df (2026-12-26 05:15 UTC), read from its run folders, are in the
README's results section. In that run the trimmed error is at most 0.4071% (ff_hot sample 1), the untrimmed
sigma 3.04 mV over 27 of 30 samples at tt, the clean drift 0.0205% at tt, the supply rejection at 1 kHz at least
64.14 dB, the start-up at most 16.17 us, and the model's output noise 188.5 uVrms at ff_hot. The model's
mismatch budget at tt gives an untrimmed sigma of 0.676% (Q1 0.516, OTA pair 0.241, OTA loads 0.213, mirror
units 0.187, Q2 0.155, output copy 0.110, Q3 0.066%) and a trimmed drift of 0.193% at 1 sigma (Q1 0.176%).

<!-- begin runs: generated by tools/datasheet.py -->
- M: `.ci/run` on a clean clone of commit a1613ea with an empty HOME, 2026-12-25 23:57 UTC, 8 cores, `signoff run
  signoff/daeref.toml`
- B: `.ci/run` on a clean clone of commit a1613ea with an empty HOME, 2026-12-25 23:57 UTC, 8 cores, `signoff run
  signoff/daeref_buffer.toml`
<!-- end runs -->

The corners are defined in the following table, and each row's Conditions column lists those it is simulated
at. MOS, resistor, capacitor and bipolar models are switched together, and mismatch runs use fixed seeds.

<!-- begin corners: generated by tools/datasheet.py -->
| Corner | MOS | Resistors, capacitors, HBT | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| tt | tt | typical, typical, typical | 1.2 | 27 |
| ss_cold | ss | wcs, wcs, wcs | 1.14 | 0 |
| ff_hot | ff | bcs, bcs, bcs | 1.32 | 100 |
<!-- end corners -->

The "Source" column states what was simulated. "Schematic blocks, extracted buffer" means that the start-up,
core, bias generator and ladder are schematics and the buffer is its extracted layout. "Typ" is the figure at
tt, where the row has exactly one. "Worst" is the figure nearest its limit.

### 3.1 Rows of the specification

The specification's rows are given in the following table. Rows marked stretch gate nothing.

<!-- begin specification rows: generated by tools/datasheet.py -->
| Parameter | Conditions | Limit | Typ (tt) | Worst | Worst at | Unit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Output at mid trim code, 27 C, 1.2 V, no trim | tt | 396 to 404 | 400.55 | 400.55 | tt | mV | met | schematic blocks, extracted buffer | M |
| Output error over 0 to 100 C and 1.14 to 1.32 V after a one-point trim at 27 C and 1.2 V, each mismatch sample | tt, ss_cold, ff_hot; 10 samples | ≤ 1 |  | 0.6421 | ss_cold sample 9 | % | met | schematic blocks, extracted buffer | M |
| Buffer input offset, sigma before trim | tt; 30 samples (sigma) | ≤ 2 |  | 0.71381 | tt, sigma of 30 samples | mV | met | schematic blocks, extracted buffer | M |
| Supply rejection at 1 kHz, from the macro's supply pin to its output | tt, ss_cold, ff_hot | ≥ 40 | 71.691 | 62.412 | ff_hot | dB | met | schematic blocks, extracted buffer | M |
| Buffer loop phase margin with 10 pF | tt, ss_cold, ff_hot | ≥ 50 | 79.564 | 78.773 | ff_hot | deg | met | schematic blocks, extracted buffer | M |
| Buffer loop gain margin with 10 pF | tt, ss_cold, ff_hot | ≥ 6 | 16.509 | 16.439 | ss_cold | dB | met | schematic blocks, extracted buffer | M |
| Settling to 1% after a 300 to 500 mV step at the buffer input | tt, ss_cold, ff_hot | ≤ 1000 | 588.79 | 604.21 | ss_cold | ns | met | schematic blocks, extracted buffer | M |
| Settling to 1% after a 500 to 300 mV step at the buffer input | tt, ss_cold, ff_hot | ≤ 1000 | 422.22 | 453.76 | ss_cold | ns | met | schematic blocks, extracted buffer | M |
| From the start of a 10 us supply ramp to the output within 1% of final | tt, ss_cold, ff_hot; 0 and 100 C | ≤ 20 |  | 13.585 | ss_cold temp=0 | us | met | schematic blocks, extracted buffer | M |
| Supply current of the macro | tt | ≤ 100 | 82.219 | 82.219 | tt | uA | met | schematic blocks, extracted buffer | M |
| Bandgap core loop phase margin | tt, ss_cold, ff_hot | ≥ 50 | 66.136 | 64.674 | ss_cold | deg | met | schematic blocks, extracted buffer | M |
| Model's PSRR at 1 kHz against the transistors' | tt | ≤ 3 | 0.020872 | 0.020872 | tt | dB | met | model | M |
| Supply rejection at 1 MHz | tt, ss_cold, ff_hot | ≥ 25 | 31.402 | 30.706 | ss_cold | dB | met (stretch) | schematic blocks, extracted buffer | M |
| Output noise from 10 Hz to 1 MHz, model estimated from .noise | tt, ss_cold, ff_hot | ≤ 60 | 245.37 | 264.25 | ff_hot | uVrms | unmet (stretch) | model | M |
<!-- end specification rows -->

### 3.2 The project's own rows

The rows below hold the start-up, the trim range and the buffer's noise share, which the specification does not
bound directly.

<!-- begin project rows: generated by tools/datasheet.py -->
| Parameter | Conditions | Limit | Typ (tt) | Worst | Worst at | Unit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Trimmed code of every sample stays inside 1..30, off both ends of the span | tt, ss_cold, ff_hot; 10 samples | 1 to 30 |  | 0 | ss_cold sample 1 |  | unmet, on the pending list | schematic blocks, extracted buffer | M |
| V_A - V_B crosses zero once above the start-up's release current, vo-vbp tie open, 0 and 100 C, mismatch | tt, ss_cold, ff_hot; 0 and 100 C; 5 samples | 1 to 1 |  | 1 | tt temp=0 sample 1 |  | met | schematic | M |
| The start-up releases above the ambiguous current (where V_A - V_B is under the OTA's +3 sigma offset) | tt, ss_cold, ff_hot; 0 and 100 C; 5 samples | ≥ 0 |  | 0.14704 | ss_cold temp=0 sample 1 | uA | met | schematic | M |
| Start-up's current out of vbp once released, at the core's working point, 0 and 100 C, mismatch | tt, ss_cold, ff_hot; 0 and 100 C; 5 samples | -0.5 to 0.5 |  | -0.032431 | ss_cold temp=100 sample 2 | nA | met | schematic | M |
| Supply current of the macro at the slow and fast corners | ss_cold, ff_hot | ≤ 100 |  | 91.595 | ff_hot | uA | met | schematic blocks, extracted buffer | M |
| Largest kick of the settled output at code 16 from 50 mV supply steps up and down, 10 ns edges | tt, ss_cold, ff_hot | ≤ 4 | 3.8055 | 3.8055 | tt | mV | met | schematic blocks, extracted buffer | M |
| Output noise of the buffer's own devices, 10 Hz to 1 MHz, unity gain, 10 pF, input through 212 kohm | tt | ≤ 45 | 43.119 | 43.119 | tt | uVrms | met | extracted buffer alone | M |
| Model's output at mid trim code, 27 C, 1.2 V, from the block simulations | tt | 396 to 404 | 400.55 | 400.55 | tt | mV | met | model | M |
| Model's box-method drift over 0 to 100 C at mid trim code, 1.2 V | tt | ≤ 0.25 | 0.043959 | 0.043959 | tt | % | met | model | M |
| Model's box-method drift against the transistors' over 0 to 100 C at mid trim code, 1.2 V | tt | ≤ 0.01 | 0.00058 | 0.00058 | tt | % | met | model | M |
| Untrimmed output at mid trim code from a supply ramp, sigma of 30 mismatch samples | tt; 30 samples (sigma) | ≤ 3.2 |  | 6.0431 | tt, sigma of 30 samples | mV | unmet (stretch) | schematic blocks, extracted buffer | M |
<!-- end project rows -->

### 3.3 Drawn buffer

The drawn buffer has its own sign-off configuration. It requires zero DRC errors in the PDK's deck and an LVS
match, and holds the rows in the following table. Its loop bench holds the input by the tap's 212 kohm alone,
without the tap's 3 pF filter cap, as the stricter case. The pair's Cgs and the drawn inp-tail wiring then let
inp follow the tail, so the margin reads about 59 deg there against about 79 deg with the cap (the macro's own
loop bench, section 3.2).

<!-- begin buffer checks: generated by tools/datasheet.py -->
| Check | Status | Run |
|---|---|---|
| DRC | passed | B |
| LVS | passed | B |
<!-- end buffer checks -->

<!-- begin buffer rows: generated by tools/datasheet.py -->
| Parameter | Conditions | Limit | Typ (tt) | Worst | Worst at | Unit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| Drawn buffer alone in unity gain with 10 pF: loop phase margin | tt, ss_cold, ff_hot | ≥ 50 | 59.17 | 59.17 | tt | deg | met | extracted buffer alone | B |
| Largest distance from N+ outside an n-well to the nearest substrate tie (LU.b) | layout | ≤ 20 | 10.57 | 10.57 | layout | um | met | drawn layout (GDS) | B |
| Metal1 spaces beside wide lines under the wide-line rule | layout | ≤ 0 | 0 | 0 | layout |  | met | drawn layout (GDS) | B |
| Smallest Metal1 space found beside a wide line | layout | ≥ 0.22 | 1.54 | 1.54 | layout | um | met | drawn layout (GDS) | B |
| Metal2 spaces beside wide lines under the wide-line rule | layout | ≤ 0 | 0 | 0 | layout |  | met | drawn layout (GDS) | B |
| Smallest Metal2 space found beside a wide line | layout | ≥ 0.24 | 0.62 | 0.62 | layout | um | met | drawn layout (GDS) | B |
<!-- end buffer rows -->

### 3.4 Supply current

The supply current is the mean over the last 10 us of a 60 us run from a 10 us supply ramp (idle bench), with
the output at code 16 into 10 pF. The following table gives it at each corner.

<!-- begin supply current: generated by tools/datasheet.py -->
| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current (uA) | 82.219 | 73.85 | 91.595 |
<!-- end supply current -->

### 3.5 Supply rejection and output impedance

Supply rejection is taken from the macro's vdd pin, fed through 10 ohm and 1 nH, to vref with 10 pF, from
1 Hz to 100 MHz (psrr bench). The output impedance is v(vref) for 1 A of AC driven into vref in the same
bench, with the 10 pF in place. The following table gives both at each corner.

<!-- begin supply rejection: generated by tools/datasheet.py -->
| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Supply rejection at 100 Hz | dB | 72.38 | 76.29 | 62.49 |
| Supply rejection at 1 kHz | dB | 71.69 | 74.74 | 62.41 |
| Supply rejection at 10 kHz | dB | 59.75 | 59.85 | 57.93 |
| Supply rejection at 100 kHz | dB | 40.86 | 41.27 | 40.38 |
| Supply rejection at 1 MHz | dB | 31.4 | 30.71 | 31.5 |
| Supply rejection at 10 MHz | dB | 23.03 | 22.98 | 24.1 |
| Least rejection, 1 Hz to 100 MHz | dB | 19.11 | 19.14 | 21.2 |
| Frequency of the least rejection | Hz | 2.661e+07 | 2.661e+07 | 2.512e+07 |
| Output impedance at 1 kHz, 10 pF on vref | ohm | 0.5267 | 0.4641 | 0.8962 |
| Output impedance at 1 MHz, 10 pF on vref | ohm | 92.85 | 104.7 | 106.7 |
| Trim pin capacitance at 1 MHz, pin held low (trim0) | fF | 7.224 | 7.07 | 7.347 |
| Trim pin capacitance at 1 MHz, pin held high (trim4) | fF | 5.263 | 5.111 | 5.433 |
<!-- end supply rejection -->

### 3.6 Output noise

The output noise is estimated from .noise, because ngspice's devices are silent in a transient. The model
combines the core with the ladder at vtap and the buffer alone through the buffer's closed-loop response (model
bench), and the whole macro's own .noise run in the same bench is given beside it. The following table gives
the densities and the integrals at each corner.

<!-- begin noise: generated by tools/datasheet.py -->
| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Density at 10 Hz, model | nV/√Hz | 1.375e+04 | 1.441e+04 | 1.339e+04 |
| Density at 10 Hz, transistors | nV/√Hz | 1.375e+04 | 1.442e+04 | 1.339e+04 |
| Density at 100 Hz, model | nV/√Hz | 4363 | 4573 | 4251 |
| Density at 100 Hz, transistors | nV/√Hz | 4364 | 4573 | 4251 |
| Density at 1 kHz, model | nV/√Hz | 1426 | 1492 | 1397 |
| Density at 1 kHz, transistors | nV/√Hz | 1427 | 1492 | 1398 |
| Density at 10 kHz, model | nV/√Hz | 577.9 | 596.5 | 583.9 |
| Density at 10 kHz, transistors | nV/√Hz | 578 | 596.7 | 584 |
| Density at 100 kHz, model | nV/√Hz | 366.3 | 352.8 | 394.9 |
| Density at 100 kHz, transistors | nV/√Hz | 366.1 | 351.8 | 395.6 |
| Density at 1 MHz, model | nV/√Hz | 73.1 | 61.76 | 82.42 |
| Density at 1 MHz, transistors | nV/√Hz | 85.74 | 74.21 | 92.39 |
| Integrated, 10 Hz to 1 MHz, model | uVrms | 245.4 | 234.6 | 264.3 |
| Integrated, 10 Hz to 1 MHz, transistors | uVrms | 250.4 | 238.4 | 271.2 |
| Integrated, 0.1 Hz to 10 Hz, model | uVrms | 93.28 | 97.78 | 90.81 |
<!-- end noise -->

### 3.7 Supply steps

The settled macro at code 16 is given 50 mV supply steps up and down with 10 ns edges at the source, behind
10 ohm and 1 nH (supply_step bench). The following table gives the largest excursion of vref from its settled
value at each corner.

<!-- begin supply step: generated by tools/datasheet.py -->
| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Largest excursion of vref, 50 mV supply steps up and down, 10 ns edges | mV | 3.805 | 3.792 | 3.382 |
<!-- end supply step -->

### 3.8 Load range

The rated load is 10 pF. The loop margins at other loads were taken from the loop bench with its load changed,
outside the sign-off runs. The table below gives them. It was made before the core's rebuild for matching and
curvature and was not rerun on the present core, which changes the buffer's input source only slightly.

<!-- begin loadrange: generated by tools/characterise.py -->
Written by `make loadrange` on 2026-12-26 00:16 UTC from commit a1613ea: the schematic start-up, core, bias
and ladder with the buffer extracted from its layout, one nominal sample a run.

The buffer's loop was opened at its out-inn tie inside the macro (the loop bench) with each load
below at the three corners. The rated load is 10 pF.

| Load | Corner | Phase margin (deg) | Gain margin (dB) | Unity-gain frequency (MHz) |
|---|---|---|---|---|
| 5pF | tt | 80.7 | 17.27 | 2.287 |
| 5pF | ss_cold | 81.82 | 17.11 | 2.132 |
| 5pF | ff_hot | 79.97 | 17.44 | 2.219 |
| 10pF | tt | 79.56 | 16.51 | 2.301 |
| 10pF | ss_cold | 80.73 | 16.44 | 2.146 |
| 10pF | ff_hot | 78.77 | 16.62 | 2.232 |
| 22pF | tt | 76.73 | 15.78 | 2.335 |
| 22pF | ss_cold | 77.98 | 15.8 | 2.178 |
| 22pF | ff_hot | 75.8 | 15.83 | 2.261 |
| 47pF | tt | 70.42 | 14.88 | 2.39 |
| 47pF | ss_cold | 71.84 | 15.01 | 2.233 |
| 47pF | ff_hot | 69.25 | 14.87 | 2.305 |
<!-- end loadrange -->

### 3.9 Rows not met

Each row that is not met in the runs above is listed here with the reason that signoff gave.

<!-- begin rows not met: generated by tools/datasheet.py -->
- output_noise: 264.255 uVrms (at most 60) at ff_hot; 3 values from 234.61 to 264.25, 3 outside.
- trim_code_inside: 0 (at least 1, at most 30) at ss_cold sample 1; 30 values from 0 to 27, 1 outside. The 30 trim
  runs that finished chose codes 0 to 27.
- vref_spread: 6.043072 mV (at most 3.2) at tt, sigma of 30 samples.
<!-- end rows not met -->

## 4. Start-up

The macro starts from a supply ramp with no enable or reset. The start-up block forces a bounded core current until
the Q1 diodes conduct, then lets go, and the buffer's output stage is held off until its bias is up. The output is
valid once it stays within 1% of its final value. The following table gives every row of the startup bench (supply
ramp 0 to vdd in 10 us, 60 us run), the specification's start-up time among them. The rise of vref is monotonic
when its largest fall after it first passes 10% of its final value is under 1% of that value, and vref never leads
the ladder's tap by more than startup_lead allows.

<!-- begin start-up: generated by tools/datasheet.py -->
| Parameter | Conditions | Limit | Typ (tt) | Worst | Worst at | Unit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|---|
| From the start of a 10 us supply ramp to the output within 1% of final | tt, ss_cold, ff_hot; 0 and 100 C | ≤ 20 |  | 13.585 | ss_cold temp=0 | us | met | schematic blocks, extracted buffer | M |
| Start-up time with mismatch samples at the slow, cold, low-supply corner | ss_cold; 5 samples | ≤ 20 |  | 13.669 | ss_cold sample 3 | us | met | schematic blocks, extracted buffer | M |
| Highest output after the supply ramp starts, over its final value | tt, ss_cold, ff_hot; 0 and 100 C | ≤ 5 |  | 0.25261 | ff_hot temp=100 | % | met | schematic blocks, extracted buffer | M |
| Largest fall of the output after it first passes 10% of its final value | tt, ss_cold, ff_hot; 0 and 100 C | ≤ 4 |  | 1.0078 | ff_hot temp=100 | mV | met | schematic blocks, extracted buffer | M |
| Largest excess of the output over the ladder's tap from the ramp's start to the end of the run | tt, ss_cold, ff_hot; 0 and 100 C | ≤ 20 |  | 4.108 | ff_hot temp=100 | mV | met | schematic blocks, extracted buffer | M |
<!-- end start-up -->

A DC operating point solved without the supply ramp can settle on the core's unstable balance, with the start-up
still forcing current and vref far below 400 mV (for example at ss_cold, the slow corner at 0 C and 1.14 V). A
transient leaves that state, so the macro never rests there. An .op, .ac or .noise analysis taken from it is wrong.
A simulation of the macro must therefore start from a supply ramp, or check that vref is near 400 mV before its
results are used.

## 5. Typical curves

The curves are drawn by tools/plots.py from the vectors of one sign-off run, which each title names together
with what was simulated.

<!-- begin curves: generated by tools/datasheet.py -->
![Trimmed output over temperature at 1.14, 1.2 and 1.32 V, every finished trim run](plots/trimmed_vref.png)

![Supply rejection from the vdd pin to vref, transistors at the three corners](plots/psrr.png)

![Supply rejection from the model against the transistors, tt](plots/psrr_model.png)

![Buffer loop gain with 10 pF at the three corners](plots/buffer_loop.png)

![Start-up from a 10 us supply ramp](plots/startup.png)

![Output noise density from the model and the transistors, tt](plots/noise.png)

![The drawn buffer](plots/buffer_layout.png)
<!-- end curves -->

## 6. Trim procedure

The trim is a single measurement at 27 C and 1.2 V, with the output loaded as in operation. Tap k sits at
R2 x (0.96 + 0.0025 k) from vss, so the output rises with the code by construction and a successive-approximation
search finds the nearest code in seven readings:

1. Hold code 16 and read vref. Keep bit 4 set if vref is at or below 400 mV, otherwise clear it.
2. Set each lower bit in turn (8, 4, 2, 1), read vref, and keep the bit under the same rule.
3. Read the two neighbours of the nearest code read so far, and keep the nearest of all the codes read.

Each reading must wait at least ten time constants of the tap's source (about 300 kohm into 3.5 pF at ss_cold,
10.5 us) after the code changes, plus the tester's own settling window. The residual after trim is at most half a
step (0.125%), and the code does not change with temperature or supply. The trim bench runs this search on each
mismatch sample as a tester would, in one transient: the supply ramps 0 to 1.2 V in 10 us, and after 40 us the
pins take each code of the search for 15.5 us, read at the end of the hold. Where ngspice fails on that
transient, the same search runs on DC solves, one run a code. The same transient then holds the chosen code at
1.2, 1.14 and 1.32 V, and the bench sweeps the trimmed output from 0 to 100 C in 5 C steps at each supply, each
sweep starting from the state that the transient reached at its supply. A sweep point fails the run if the
start-up is not released there or vref steps more than 2 mV from its neighbour. The following table gives its
figures by corner.

<!-- begin trim codes: generated by tools/datasheet.py -->
| Corner | Runs | Output at code 16, untrimmed (mV) | Step (% of code 16) | Chosen code |
|---|---|---|---|---|
| tt | 10 | 390.9 to 414.2 | 0.2485 to 0.2514 | 2 to 25 |
| ss_cold | 10 | 392.9 to 416.4 | 0.2485 to 0.2519 | 0 to 23 |
| ff_hot | 10 | 389.8 to 412.8 | 0.2485 to 0.2514 | 4 to 27 |
<!-- end trim codes -->

A code of 0 or 31 would mean that the sample sits at the end of the span, where the residual is no longer
bounded by half a step. The project's own row holds every chosen code inside 1 to 30. A sample can be trimmed
to within half a step while its output at code 16 lies between 385.5 and 416.7 mV (-3.6% to +4.2%). The
following table gives the untrimmed spread at code 16 and the fraction of parts that a normal spread with the
same mean and sigma puts outside that span (spread bench, 30 samples at tt, and the trim bench's runs).

<!-- begin trim range: generated by tools/datasheet.py -->
| Runs | Samples | Mean (mV) | Sigma (mV) | Sigma (%) | Span (sigma below, above) | Estimated outside span |
|---|---|---|---|---|---|---|
| spread bench, tt | 30 | 401.5 | 6.04 | 1.51 | 2.6, 2.5 | 1% |
| trim bench, tt | 10 | 402.0 | 6.38 | 1.59 | 2.6, 2.3 | 1.6% |
| trim bench, ss_cold | 10 | 404.0 | 6.44 | 1.59 | 2.9, 2.0 | 2.7% |
| trim bench, ff_hot | 10 | 400.8 | 6.31 | 1.57 | 2.4, 2.5 | 1.4% |
<!-- end trim range -->

### 6.1 Changing the code in operation

A code may be changed while the macro runs. The tree's switches move one level at a time, so while the pins
are in flight the tap can pass through codes other than the two, and the output settles with the tap's own
source time constant behind the buffer. Each trim pin drives the gates of one inverter inside the ladder, so
it loads its driver with that capacitance only. The following table gives one code change at each corner. It was
made before the core's rebuild for matching and curvature and was not rerun on the present core.

<!-- begin codestep: generated by tools/characterise.py -->
Written by `make codestep` on 2026-12-26 00:19 UTC from commit a1613ea: the schematic start-up, core, bias and
ladder with the buffer extracted from its layout, one nominal sample a run.

The macro, settled at code 16, was switched to code 15 (every pin moves) and back, each pin driven
through 1 kohm with 100 ns edges. Settling is to a tenth of the step. The glitch is the largest
excursion outside the span between the two codes' outputs. A pin's capacitance is the charge its
source delivered over the edge, over the swing, both edges averaged.

| Corner | Step (mV) | Settling 16 to 15 (us) | 15 to 16 (us) | Glitch 16 to 15 (mV) | 15 to 16 (mV) | trim4 pin (fF) | trim0 pin (fF) |
|---|---|---|---|---|---|---|---|
| tt | 1.001 | 2.025 | 1.415 | 0.2607 | 0.06154 | 8.382 | 8.389 |
| ss_cold | 1.006 | 2.491 | 2.033 | 0.1778 | 0.042 | 7.453 | 7.453 |
| ff_hot | 0.999 | 1.691 | 0.9332 | 0.237 | 0.07891 | 11.48 | 11.49 |
<!-- end codestep -->

## 7. Error budget

The trimmed error is the largest deviation from 400 mV over 0 to 100 C at the three supplies, held to +-1% by
the specification. Each trim run is split into three parts, whose sum bounds its total: the residual of the
trim at 27 C and 1.2 V, the temperature drift at 1.2 V against 27 C, and the line error of 1.14 V and 1.32 V
against 1.2 V at each temperature. The budget's shares are set for the worst of the 10 samples of a corner,
which for a normal spread lies near 1.8 sigma in the median. The drift share of 0.68% is the sum of the
budget's curvature (0.1), emitter-area drift (0.38), mirror V_SD drift (0.05), resistor-head drift (0.1) and
buffer offset drift (0.05). The trim runs cannot separate them, and the mismatch budget of section 7.1 splits
the drift term by group. The model's drift row gives the drift without mismatch (box method, tt, code 16,
1.2 V).

<!-- begin error budget: generated by tools/datasheet.py -->
Contributions of 30 trim runs.

| Contribution | Budget (%) | Mean (%) | Worst (%) | Worst at | Model |
|---|---|---|---|---|---|
| Trim quantisation, 27 C, 1.2 V | 0.125 | 0.063 | 0.121 | ff_hot sample 6 | |
| Temperature drift at 1.2 V (curvature, emitter area, mirror, heads, buffer offset) | 0.680 | 0.191 | 0.533 | ss_cold sample 9 | 0.043959 (model_drift) |
| Line, 1.14 and 1.32 V against 1.2 V | 0.050 | 0.014 | 0.025 | ff_hot sample 7 | |
| Trimmed error (limit ±1) | 0.855 | 0.227 | 0.642 | ss_cold sample 9 | |
<!-- end error budget -->

The drift term dominates, as planned, because the diodes' emitter-area mismatch is PTAT and a one-point trim
does not remove it. The buffer's offset (its sigma is in section 3.1) is trimmed out with the core's, and only
its drift remains in the drift term.

### 7.1 Mismatch budget

The model bench shifts each device of the core and the ladder alone by its own sigma (A_VT/sqrt(WL) for a
MOS, the PDK's area draw for one npn13G2 instance, the PDK's spread for one rppd unit) in DC runs at 0, 27 and
100 C, at code 16 and 1.2 V. One instance of an array of identical parallel devices stands for the rest times
the square root of their count. Each device's shift of vref at 27 C gives its share of the untrimmed sigma, and
the change of its box-method drift gives its share of the drift that a one-point trim leaves. The shares are
summed in quadrature by group and in total. The following table gives them beside the sigma of the spread
bench's 30 mismatch samples of the same output (schematic blocks, extracted buffer, tt). The worst of 10
samples of a corner lies near 1.8 times the drift column's total in the median.

<!-- begin mismatch budget: generated by tools/datasheet.py -->
| Group | Untrimmed sigma at 27 C (%) | Trimmed drift, 1 sigma (%) |
|---|---|---|
| Core mirror units (XMA, XMB) | 0.731 | 0.135 |
| Ladder copy (XMT) | 0.439 | 0.081 |
| Q1 array (16 instances) | 0.619 | 0.218 |
| Q2 array (128 instances) | 0.197 | 0.069 |
| OTA input pair (XM1, XM2) | 0.395 | 0.000 |
| OTA loads (XM3, XM4) | 0.353 | 0.042 |
| R0 units | 0.052 | 0.018 |
| R1 units, branch B | 0.034 | 0.009 |
| R1 units, branch A | 0.012 | 0.003 |
| Ladder units | 0.061 | 0.000 |
| Cascodes, tail, start-up and bias devices | 0.046 | 0.007 |
| Total, root sum of squares (model bench) | 1.200 | 0.281 |
| Spread bench, 30 samples (sigma 6.04 mV of 401.5 mV) | 1.505 | |
<!-- end mismatch budget -->

## 8. Area

The drawn buffer's area is the bounding box that signoff reports for its layout. The other blocks are not drawn,
so their areas are estimates. Each is the summed bounding-box footprint of the PDK's PCells for its netlist's
devices, times the buffer's packing factor (its drawn area over its own PCell footprint counted in the same way).
Each MOS is counted as single-finger PCells of w/ng, as the layout script draws it. tools/datasheet.py makes
each PCell through KLayout, as the layout script does, and writes the following table.

<!-- begin area: generated by tools/datasheet.py -->
| Block | Devices | PCell footprint (um²) | Area (um²) | Basis |
|---|---|---|---|---|
| daeref_startup | 19 | 987 | 2,662 | estimate: footprint × 2.70 |
| daeref_core | 716 | 19,217 | 51,796 | estimate: footprint × 2.70 |
| daeref_bias | 7 | 1,037 | 2,796 | estimate: footprint × 2.70 |
| daeref_trim | 303 | 5,010 | 13,504 | estimate: footprint × 2.70 |
| daeref_buffer | 34 | 14,558 | 39,238 | drawn (signoff area_um2) |
| macro | 1079 | 40,810 | 109,995 | sum, about 0.110 mm² before top-level wiring |
<!-- end area -->

The buffer's factor includes its dummies, tie rings and wiring. The layout script's own count (pcell_footprint_um2,
printed by `make layout`), which includes the dummy fingers, is 15,071 um² (a factor of 2.60), so the netlist count
gives the larger factor. Arrays of identical units (the core's 144 diodes and 556 resistor units, the ladder's 220
units) may pack more densely than the buffer's mixed devices, so their estimates may be high.
