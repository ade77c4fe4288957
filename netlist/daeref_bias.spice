* ============================================================
* daeref_bias.spice  2.5 uA bias for the buffer, from vbp
* ============================================================
* MN1:MN2 = 7:9 units gives 2.5 uA out of ib from the core current as it runs in the macro (1.93 uA in MC at
* tt). 7:9 rather than 3:4 centres ib in 2.2 to 2.8 uA over the core's corner spread (1.78 to 2.09 uA).
* MC's drain sits at 0.55 V (V_SD 0.65 V), above the core units' cascoded V_SD, so MC copies 2.5% high.
* Sized from the project's gm/ID tables (data/gmid, tt, 27 C).
.subckt daeref_bias vdd vss vbp ib

* ------------------------------------------------------------
* Core current copy
* ------------------------------------------------------------
XMC   a    vbp vdd vdd sg13_lv_pmos w=9u l=4u ng=1    $ the mirror unit's W/L, gm/ID 12; copy sigma 0.6%

* ------------------------------------------------------------
* Cascoded NMOS mirror
* ------------------------------------------------------------
* RS lifts the cascode gates (a) above the mirror gate (b), so MN1 and MN2 see one V_DS whatever ib's voltage.
* MN1's V_DS plus MN1C's is V_GS1, so MN1 and MN2 run long and strong (gm/ID 9) for a large V_GS. RS's 0.15 V
* leaves MN1 0.23 V at tt, 0.22 V at ss, 0 C and 0.25 V at ff, 100 C, each above its saturation voltage.
XRS1  a    rs1 vss rppd w=1u l=154u b=0                  $ RS 80 kohm in two segments: 0.15 V at 1.88 uA
XRS2  rs1  b   vss rppd w=1u l=154u b=0                  $ second segment of RS
XMN1C b    a   d1  vss sg13_lv_nmos w=3.5u l=1u ng=1     $ cascode, gm/ID 23; V_DS 0.08 V at ff, 100 C, it only sets d1
XMN1  d1   b   vss vss sg13_lv_nmos w=7u l=24u ng=7      $ seven 1u/24u units at 0.27 uA, gm/ID 9; 168 um2
XMN2C ib   a   d2  vss sg13_lv_nmos w=4.5u l=1u ng=1     $ cascode, 9/7 of MN1C for equal density
XMN2  d2   b   vss vss sg13_lv_nmos w=9u l=24u ng=9      $ nine units: 2.5 uA; 216 um2, ratio sigma 0.4%

* ------------------------------------------------------------
* Wire-load estimates
* ------------------------------------------------------------
Cw_a  a    vss 2f
Cw_b  b    vss 2f
.ends daeref_bias
