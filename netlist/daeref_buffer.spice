* daeref_buffer: unity-gain output buffer of the reference, three stages.
* How it works: the reference design's cascode-Miller three-stage amplifier (Tan and Ki, JSSC 2015) at
* Ib = 2.5 uA. Stage 1 is a folded cascode with a PMOS pair in weak inversion (inp on the o1 side, so o1
* falls as inp rises), NMOS sinks, NMOS cascodes whose gate Rb lifts above vbn, and a PMOS mirror load
* making o1. Stage 2 (M9 into mirror M10/M11 against source M12) is non-inverting onto o2. The output is
* push-pull: M13 on o2 sinks, M14 (16 copies of M9) on o1 sources and is the feedforward path. Cm returns
* the output current into f2, the source of cascode M6 (not o1); Ra-Ca on o2 attenuates o2's impedance at
* high frequency only. ib is MB's diode node: the bias generator draws Ib out of it.
* Current at tt: 56.8 uA from vdd including the 2.44 uA drawn out of ib (benches/step.sp), 23.5 Ib in all:
* MB 1, MT 1, loads 3, cascode bias 0.5, M9 1, M12 1, M14 16. It scales with ib.
* Sized from the project's gm/ID tables (daeref/gmid.py, data/gmid/, tt 27 C); figures in the comments are
* gm/ID in 1/V at the device's own current.
.subckt daeref_buffer inp inn out vdd vss ib
* --- PMOS sources, all from MB's gate (node ib); unit w=8.05u l=6u per Ib/2 (gm/ID 11.5, long for
* copy accuracy; the reference's 16.1u/6u unit per Ib)
XMB  ib   ib  vdd  vdd  sg13_lv_pmos w=16.1u l=6u ng=2 $ diode; Ib drawn out of it by the bias generator
XMT  tail ib  vdd  vdd  sg13_lv_pmos w=16.1u l=6u ng=2 $ tail, one Ib; V_SD 0.23 V at ss, 0 C, 1.14 V, 500 mV in (>= 0.12 V) thanks to the pair's weak inversion
XMBC vcas ib  vdd  vdd  sg13_lv_pmos w=8.05u l=6u ng=1 $ Ib/2 into Rb and M21 (half an Ib keeps the buffer under 60 uA)
XM12 o2   ib  vdd  vdd  sg13_lv_pmos w=16.1u l=6u ng=2 $ second-stage source, one Ib
* --- input pair: 1.25 uA each, gm/ID 24.5 (weak inversion, V_SG 0.35 V at tt) for headroom at 1.14 V;
* 60 um2 each: sigma(dVt) = sqrt(2) x 2.2/sqrt(60) = 0.40 mV (30 samples, pair alone: 0.40; budget 0.5);
* own n-well tied to the tail (no body effect)
XM1  f1   inn tail tail sg13_lv_pmos w=30u l=2u ng=3
XM2  f2   inp tail tail sg13_lv_pmos w=30u l=2u ng=3
* --- folding sinks, 2 Ib each: four copies of the M21 finger; W/L = 14/22, gm/ID 8.8, so gm3/gm1 = 1.4;
* 308 um2 each. The kit's Avt (3.9 mV.um) is per device, so a pair's dVt is sqrt(2) x 3.9/sqrt(308) = 0.31 mV,
* x 1.4 = 0.44 mV; 30 samples with only the sinks mismatched gave 0.51 mV (budget 0.7; 10u/16u gave 0.70)
XM3  f1   vbn vss  vss  sg13_lv_nmos w=14u l=22u ng=4
XM4  f2   vbn vss  vss  sg13_lv_nmos w=14u l=22u ng=4
XM21 vbn  vbn vss  vss  sg13_lv_nmos w=3.5u l=22u ng=1 $ diode at Ib/2, same finger and density as the sinks
* Rb: lifts the cascode gate 0.15 V above vbn at Ib/2 (120 kohm, three rppd segments) so the sinks keep
* V_DS 0.27 V at tt (0.25 V at ss, 0 C), above their 0.21 V saturation voltage at gm/ID 8.8, while the
* pair keeps 0.2 V of V_SD at ff, 100 C with a 300 mV input
XRB1 vcas rb1 vss rppd w=1u l=154u b=0
XRB2 rb1  rb2 vss rppd w=1u l=154u b=0
XRB3 rb2  vbn vss rppd w=1u l=154u b=0
* --- cascodes, 1.5 Ib each: gm/ID 23 (w=10u l=1u), gm6 = 86 uS = 2.8 gm1 (the current buffer's condition)
XM5  d5   vcas f1  vss  sg13_lv_nmos w=10u l=1u ng=2
XM6  o1   vcas f2  vss  sg13_lv_nmos w=10u l=1u ng=2
* --- mirror load, 1.5 Ib each: w=12u l=6u, gm/ID 8.6 (V_SG 0.55 V); 72 um2: sqrt(2) x 2.2/sqrt(72) x gm7/gm1
* (1.05) = 0.38 mV; 30 samples with only the loads mismatched gave 0.47 mV (budget 0.5; 12u/4u gave 0.68).
* Longer still puts the d5 pole (both gates) into the loop and o1 too low at ss, 0 C
XM7  d5   d5  vdd  vdd  sg13_lv_pmos w=12u l=6u ng=2
XM8  o1   d5  vdd  vdd  sg13_lv_pmos w=12u l=6u ng=2
* --- second stage, one Ib: M9 l=0.5u (short: o1's capacitance, mostly M14's gate, sets the loop's
* second pole; l=1u gave 4 deg less margin), w from the table so that at M7's V_SG (0.55 V) it carries Ib
* (gm/ID 10): o1 then sits at M7's gate voltage (no systematic offset)
XM9  d9   o1  vdd  vdd  sg13_lv_pmos w=0.81u l=0.5u ng=1
XM10 d9   d9  vss  vss  sg13_lv_nmos w=5.4u l=4u ng=1 $ gm/ID 15, long: V_A for o2's gain
XM11 o2   d9  vss  vss  sg13_lv_nmos w=5.4u l=4u ng=1
* --- output stage, 16 Ib = 40 uA
XM13 out  o2  vss  vss  sg13_lv_nmos w=34.4u l=3u ng=4 $ four 8.6u/3u units, gm/ID 12; long for V_A
XM14 out  o1  vdd  vdd  sg13_lv_pmos w=12.96u l=0.5u ng=16 $ sixteen M9 fingers: feedforward, gm/ID 10
* --- compensation
XCM  out  f2  cap_cmim w=37.5u l=37.5u $ Cm 2.1 pF into f2: 1.2 pF left 45 deg with this pair's gm1 (31 uS); 2.1 pF: 63 deg, 2.1 MHz
XRA  o2   ra  vss rppd w=1u l=8u b=0 $ Ra, one unit resistor, 2.1 kohm
XCA  ra   vss cap_cmim w=63.2u l=63.2u $ Ca 6 pF, bottom plate to vss
* --- wire loads (undrawn block)
* wire-load estimate
Cw_o1   o1   vss 5f
* wire-load estimate
Cw_o2   o2   vss 5f
* wire-load estimate
Cw_f2   f2   vss 5f
* wire-load estimate
Cw_tail tail vss 5f
* wire-load estimate
Cw_out  out  vss 10f
.ends daeref_buffer
