* daeref_bias: the buffer's 2.5 uA bias, copied from the core current.
* How it works: MC, one core mirror unit (w=9u l=4u) on vbp, copies the core's 1.88 uA into a
* resistor-biased cascode NMOS mirror: RS lifts the cascode gates (node a) above the mirror gate (node b),
* so the diode MN1 and the sink MN2 see one V_DS whatever the ib pin's voltage. MN1:MN2 = 7:9 units
* gives 2.5 uA drawn out of ib (the buffer's MB diode) from the core as it runs in the macro (1.93 uA in MC
* at tt); 7:9 rather than 3:4 centres ib in 2.2..2.8 uA over the core's corner spread (1.78..2.09 uA).
* Current at tt: 1.9 uA of its own (MC's branch); the 2.5 uA sink is counted in the buffer. MC's drain
* sits at 0.55 V (V_SD 0.65 V), above the core units' cascoded V_SD: MC copies 2.5% high (1.93 uA).
* Sized from the project's gm/ID tables (daeref/gmid.py, data/gmid/, tt 27 C).
.subckt daeref_bias vdd vss vbp ib
XMC  a    vbp vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ the core's mirror unit, gm/ID 12, 1.88 uA; copy sigma 0.6% against a core unit
* RS: 80 kohm, 0.15 V at 1.88 uA. MN1's V_DS = V_GS1 + I.RS - V_GS1C, MN1C's = V_GS1C - I.RS: their sum is
* V_GS1, so MN1 and MN2 run long and strong (gm/ID 9) for the larger V_GS; 0.15 V splits it: MN1 0.23 V
* at tt (0.22 V ss, 0 C; 0.25 V ff, 100 C, each above its saturation voltage); MN1C only sets d1 and
* drops to 0.08 V at ff, 100 C
XRS1 a    rs1 vss rppd w=1u l=154u b=0
XRS2 rs1  b   vss rppd w=1u l=154u b=0
XMN1C b   a   d1  vss sg13_lv_nmos w=3.5u l=1u ng=1 $ cascode, gm/ID 23: low V_GS
XMN1 d1   b   vss vss sg13_lv_nmos w=7u l=24u ng=7 $ seven 1u/24u units at 0.27 uA each, gm/ID 9; 168 um2
XMN2C ib  a   d2  vss sg13_lv_nmos w=4.5u l=1u ng=1 $ cascode, 9/7 of MN1C for equal density
XMN2 d2   b   vss vss sg13_lv_nmos w=9u l=24u ng=9 $ nine units: 2.5 uA; 216 um2: MN1:MN2 ratio sigma 0.4%
* wire-load estimate
Cw_a a vss 2f
* wire-load estimate
Cw_b b vss 2f
.ends daeref_bias
