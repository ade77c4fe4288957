* daeref_trim: 5-bit tapped trim ladder (R2) with a 5-level NMOS pass-transistor tree.
* Generated file: written by tools/gen_trim.py, which holds every size with its reason; edit the generator.
*
* What it does: the core's cascoded PMOS copy (1.882 uA at 27 C; it falls 1.5% from 0 to 100 C so that
* the ladder's voltage, with the rppd's own drift, is flat) flows into vtop and down an
* rppd string to vss; one of 32 taps is passed to vtap, which feeds the buffer's gate (no DC current), so the
* switches' on-resistance and its drift never reach the output: v(vtap) = I x R(tap).
* Tap positions: tap k (0..31) sits at (96 + k/4) units of the unit resistor (rppd w=1u l=8u b=0, 2125.3 ohm at
* tt 27 C) from vss, i.e. R2 x (0.96 + 0.0025 k) with R2 = 100 units: -4% .. +3.75% in 0.25% steps, monotonic by
* construction. Code 16 (trim4..trim0 = 10000) is the nominal tap, 100 units: 400.0 mV at 1.882 uA.
* Construction: 96 units in series (separate instances) from vss to tap 0, then 31 step segments, each 4 units in
* parallel (a quarter unit); the string ends at vtop, which is tap 31 (103.75 units; 220 unit instances).
* A quarter made of 4 whole units has exactly the units' head fraction (rppd heads, 35 ohm.um/w each end at
* -950 ppm/K against the body's +170 ppm/K), so every step drifts like the units and every tap ratio holds over
* temperature and process. The head fraction depends on the length only, so one w=4u l=8u device per step would
* also track (simulated: 0.25217 of a unit, drift 3e-5 over 0..100 C) with 93 fewer instances; it is not used,
* to keep every resistor of the macro one drawn unit (its width offset is 1/4 of the unit's, a process ratio the
* corners do not cover). A single short segment (w=1u l=2u) drifts -1% of its value against a unit over 0..100 C
* (unit.sp): the segment-head error that this construction avoids.
* Tree: level 0 (leaves) is trim0, pairing neighbouring taps; level 4 (vtap) is trim4. 62 NMOS switches, tapered
* from w=0.3u at the leaves to w=1.5u at vtap (see below). Bit inverters: two static CMOS inverters per bit from
* vdd/vss give each level both polarities at the block's own rails (the pin sees one small gate; no static current).
* Current at tt: the ladder's 1.882 uA only (it is the core's copy); the inverters draw leakage only.
* Sized from: switch on-resistance, off-leakage and gate-current sweeps at the three corners (vds 1 mV at source
* 0.38/0.47 V, gate at vdd) and the ladder decks; the tree carries no DC current, so gm/ID does not apply to them.
* Area estimate: 220 units at about 1.4 um x 9.5 um pitch (8 um body, heads, shared salicide block) = 2900 um2,
* 62 switches and 20 inverter devices about 150 um2, tap and bit routing x1.3: about 4000 um2 in all.
* Schematic figures (tt 27 C 1.2 V, 1.882 uA bench source at vtop; decks tb_codes_*, tb_temp_*, tb_settle_tt):
* code 16 = 399.994 mV (100 units x 1.882 uA = 399.989 mV), steps 0.9999-1.0002 of 0.25%, monotonic at tt,
* ss_cold and ff_hot; tap ratios flat to 0.0006% over 0..100 C; vtap settles to 0.1 step in <= 0.45 us.
.subckt daeref_trim vdd vss vtop vtap trim0 trim1 trim2 trim3 trim4

* ---- ladder: 96 units in series from vss to tap 0 (separate instances, so each draws its own mismatch)
XRB0 n1 vss vss rppd w=1u l=8u b=0
XRB1 n2 n1 vss rppd w=1u l=8u b=0
XRB2 n3 n2 vss rppd w=1u l=8u b=0
XRB3 n4 n3 vss rppd w=1u l=8u b=0
XRB4 n5 n4 vss rppd w=1u l=8u b=0
XRB5 n6 n5 vss rppd w=1u l=8u b=0
XRB6 n7 n6 vss rppd w=1u l=8u b=0
XRB7 n8 n7 vss rppd w=1u l=8u b=0
XRB8 n9 n8 vss rppd w=1u l=8u b=0
XRB9 n10 n9 vss rppd w=1u l=8u b=0
XRB10 n11 n10 vss rppd w=1u l=8u b=0
XRB11 n12 n11 vss rppd w=1u l=8u b=0
XRB12 n13 n12 vss rppd w=1u l=8u b=0
XRB13 n14 n13 vss rppd w=1u l=8u b=0
XRB14 n15 n14 vss rppd w=1u l=8u b=0
XRB15 n16 n15 vss rppd w=1u l=8u b=0
XRB16 n17 n16 vss rppd w=1u l=8u b=0
XRB17 n18 n17 vss rppd w=1u l=8u b=0
XRB18 n19 n18 vss rppd w=1u l=8u b=0
XRB19 n20 n19 vss rppd w=1u l=8u b=0
XRB20 n21 n20 vss rppd w=1u l=8u b=0
XRB21 n22 n21 vss rppd w=1u l=8u b=0
XRB22 n23 n22 vss rppd w=1u l=8u b=0
XRB23 n24 n23 vss rppd w=1u l=8u b=0
XRB24 n25 n24 vss rppd w=1u l=8u b=0
XRB25 n26 n25 vss rppd w=1u l=8u b=0
XRB26 n27 n26 vss rppd w=1u l=8u b=0
XRB27 n28 n27 vss rppd w=1u l=8u b=0
XRB28 n29 n28 vss rppd w=1u l=8u b=0
XRB29 n30 n29 vss rppd w=1u l=8u b=0
XRB30 n31 n30 vss rppd w=1u l=8u b=0
XRB31 n32 n31 vss rppd w=1u l=8u b=0
XRB32 n33 n32 vss rppd w=1u l=8u b=0
XRB33 n34 n33 vss rppd w=1u l=8u b=0
XRB34 n35 n34 vss rppd w=1u l=8u b=0
XRB35 n36 n35 vss rppd w=1u l=8u b=0
XRB36 n37 n36 vss rppd w=1u l=8u b=0
XRB37 n38 n37 vss rppd w=1u l=8u b=0
XRB38 n39 n38 vss rppd w=1u l=8u b=0
XRB39 n40 n39 vss rppd w=1u l=8u b=0
XRB40 n41 n40 vss rppd w=1u l=8u b=0
XRB41 n42 n41 vss rppd w=1u l=8u b=0
XRB42 n43 n42 vss rppd w=1u l=8u b=0
XRB43 n44 n43 vss rppd w=1u l=8u b=0
XRB44 n45 n44 vss rppd w=1u l=8u b=0
XRB45 n46 n45 vss rppd w=1u l=8u b=0
XRB46 n47 n46 vss rppd w=1u l=8u b=0
XRB47 n48 n47 vss rppd w=1u l=8u b=0
XRB48 n49 n48 vss rppd w=1u l=8u b=0
XRB49 n50 n49 vss rppd w=1u l=8u b=0
XRB50 n51 n50 vss rppd w=1u l=8u b=0
XRB51 n52 n51 vss rppd w=1u l=8u b=0
XRB52 n53 n52 vss rppd w=1u l=8u b=0
XRB53 n54 n53 vss rppd w=1u l=8u b=0
XRB54 n55 n54 vss rppd w=1u l=8u b=0
XRB55 n56 n55 vss rppd w=1u l=8u b=0
XRB56 n57 n56 vss rppd w=1u l=8u b=0
XRB57 n58 n57 vss rppd w=1u l=8u b=0
XRB58 n59 n58 vss rppd w=1u l=8u b=0
XRB59 n60 n59 vss rppd w=1u l=8u b=0
XRB60 n61 n60 vss rppd w=1u l=8u b=0
XRB61 n62 n61 vss rppd w=1u l=8u b=0
XRB62 n63 n62 vss rppd w=1u l=8u b=0
XRB63 n64 n63 vss rppd w=1u l=8u b=0
XRB64 n65 n64 vss rppd w=1u l=8u b=0
XRB65 n66 n65 vss rppd w=1u l=8u b=0
XRB66 n67 n66 vss rppd w=1u l=8u b=0
XRB67 n68 n67 vss rppd w=1u l=8u b=0
XRB68 n69 n68 vss rppd w=1u l=8u b=0
XRB69 n70 n69 vss rppd w=1u l=8u b=0
XRB70 n71 n70 vss rppd w=1u l=8u b=0
XRB71 n72 n71 vss rppd w=1u l=8u b=0
XRB72 n73 n72 vss rppd w=1u l=8u b=0
XRB73 n74 n73 vss rppd w=1u l=8u b=0
XRB74 n75 n74 vss rppd w=1u l=8u b=0
XRB75 n76 n75 vss rppd w=1u l=8u b=0
XRB76 n77 n76 vss rppd w=1u l=8u b=0
XRB77 n78 n77 vss rppd w=1u l=8u b=0
XRB78 n79 n78 vss rppd w=1u l=8u b=0
XRB79 n80 n79 vss rppd w=1u l=8u b=0
XRB80 n81 n80 vss rppd w=1u l=8u b=0
XRB81 n82 n81 vss rppd w=1u l=8u b=0
XRB82 n83 n82 vss rppd w=1u l=8u b=0
XRB83 n84 n83 vss rppd w=1u l=8u b=0
XRB84 n85 n84 vss rppd w=1u l=8u b=0
XRB85 n86 n85 vss rppd w=1u l=8u b=0
XRB86 n87 n86 vss rppd w=1u l=8u b=0
XRB87 n88 n87 vss rppd w=1u l=8u b=0
XRB88 n89 n88 vss rppd w=1u l=8u b=0
XRB89 n90 n89 vss rppd w=1u l=8u b=0
XRB90 n91 n90 vss rppd w=1u l=8u b=0
XRB91 n92 n91 vss rppd w=1u l=8u b=0
XRB92 n93 n92 vss rppd w=1u l=8u b=0
XRB93 n94 n93 vss rppd w=1u l=8u b=0
XRB94 n95 n94 vss rppd w=1u l=8u b=0
XRB95 t0 n95 vss rppd w=1u l=8u b=0
* ---- 31 step segments, tap k-1 to tap k, each 4 units in parallel = 1/4 unit = 0.25% of R2 (units' head fraction)
XRS1_0 t1 t0 vss rppd w=1u l=8u b=0
XRS1_1 t1 t0 vss rppd w=1u l=8u b=0
XRS1_2 t1 t0 vss rppd w=1u l=8u b=0
XRS1_3 t1 t0 vss rppd w=1u l=8u b=0
XRS2_0 t2 t1 vss rppd w=1u l=8u b=0
XRS2_1 t2 t1 vss rppd w=1u l=8u b=0
XRS2_2 t2 t1 vss rppd w=1u l=8u b=0
XRS2_3 t2 t1 vss rppd w=1u l=8u b=0
XRS3_0 t3 t2 vss rppd w=1u l=8u b=0
XRS3_1 t3 t2 vss rppd w=1u l=8u b=0
XRS3_2 t3 t2 vss rppd w=1u l=8u b=0
XRS3_3 t3 t2 vss rppd w=1u l=8u b=0
XRS4_0 t4 t3 vss rppd w=1u l=8u b=0
XRS4_1 t4 t3 vss rppd w=1u l=8u b=0
XRS4_2 t4 t3 vss rppd w=1u l=8u b=0
XRS4_3 t4 t3 vss rppd w=1u l=8u b=0
XRS5_0 t5 t4 vss rppd w=1u l=8u b=0
XRS5_1 t5 t4 vss rppd w=1u l=8u b=0
XRS5_2 t5 t4 vss rppd w=1u l=8u b=0
XRS5_3 t5 t4 vss rppd w=1u l=8u b=0
XRS6_0 t6 t5 vss rppd w=1u l=8u b=0
XRS6_1 t6 t5 vss rppd w=1u l=8u b=0
XRS6_2 t6 t5 vss rppd w=1u l=8u b=0
XRS6_3 t6 t5 vss rppd w=1u l=8u b=0
XRS7_0 t7 t6 vss rppd w=1u l=8u b=0
XRS7_1 t7 t6 vss rppd w=1u l=8u b=0
XRS7_2 t7 t6 vss rppd w=1u l=8u b=0
XRS7_3 t7 t6 vss rppd w=1u l=8u b=0
XRS8_0 t8 t7 vss rppd w=1u l=8u b=0
XRS8_1 t8 t7 vss rppd w=1u l=8u b=0
XRS8_2 t8 t7 vss rppd w=1u l=8u b=0
XRS8_3 t8 t7 vss rppd w=1u l=8u b=0
XRS9_0 t9 t8 vss rppd w=1u l=8u b=0
XRS9_1 t9 t8 vss rppd w=1u l=8u b=0
XRS9_2 t9 t8 vss rppd w=1u l=8u b=0
XRS9_3 t9 t8 vss rppd w=1u l=8u b=0
XRS10_0 t10 t9 vss rppd w=1u l=8u b=0
XRS10_1 t10 t9 vss rppd w=1u l=8u b=0
XRS10_2 t10 t9 vss rppd w=1u l=8u b=0
XRS10_3 t10 t9 vss rppd w=1u l=8u b=0
XRS11_0 t11 t10 vss rppd w=1u l=8u b=0
XRS11_1 t11 t10 vss rppd w=1u l=8u b=0
XRS11_2 t11 t10 vss rppd w=1u l=8u b=0
XRS11_3 t11 t10 vss rppd w=1u l=8u b=0
XRS12_0 t12 t11 vss rppd w=1u l=8u b=0
XRS12_1 t12 t11 vss rppd w=1u l=8u b=0
XRS12_2 t12 t11 vss rppd w=1u l=8u b=0
XRS12_3 t12 t11 vss rppd w=1u l=8u b=0
XRS13_0 t13 t12 vss rppd w=1u l=8u b=0
XRS13_1 t13 t12 vss rppd w=1u l=8u b=0
XRS13_2 t13 t12 vss rppd w=1u l=8u b=0
XRS13_3 t13 t12 vss rppd w=1u l=8u b=0
XRS14_0 t14 t13 vss rppd w=1u l=8u b=0
XRS14_1 t14 t13 vss rppd w=1u l=8u b=0
XRS14_2 t14 t13 vss rppd w=1u l=8u b=0
XRS14_3 t14 t13 vss rppd w=1u l=8u b=0
XRS15_0 t15 t14 vss rppd w=1u l=8u b=0
XRS15_1 t15 t14 vss rppd w=1u l=8u b=0
XRS15_2 t15 t14 vss rppd w=1u l=8u b=0
XRS15_3 t15 t14 vss rppd w=1u l=8u b=0
XRS16_0 t16 t15 vss rppd w=1u l=8u b=0
XRS16_1 t16 t15 vss rppd w=1u l=8u b=0
XRS16_2 t16 t15 vss rppd w=1u l=8u b=0
XRS16_3 t16 t15 vss rppd w=1u l=8u b=0
XRS17_0 t17 t16 vss rppd w=1u l=8u b=0
XRS17_1 t17 t16 vss rppd w=1u l=8u b=0
XRS17_2 t17 t16 vss rppd w=1u l=8u b=0
XRS17_3 t17 t16 vss rppd w=1u l=8u b=0
XRS18_0 t18 t17 vss rppd w=1u l=8u b=0
XRS18_1 t18 t17 vss rppd w=1u l=8u b=0
XRS18_2 t18 t17 vss rppd w=1u l=8u b=0
XRS18_3 t18 t17 vss rppd w=1u l=8u b=0
XRS19_0 t19 t18 vss rppd w=1u l=8u b=0
XRS19_1 t19 t18 vss rppd w=1u l=8u b=0
XRS19_2 t19 t18 vss rppd w=1u l=8u b=0
XRS19_3 t19 t18 vss rppd w=1u l=8u b=0
XRS20_0 t20 t19 vss rppd w=1u l=8u b=0
XRS20_1 t20 t19 vss rppd w=1u l=8u b=0
XRS20_2 t20 t19 vss rppd w=1u l=8u b=0
XRS20_3 t20 t19 vss rppd w=1u l=8u b=0
XRS21_0 t21 t20 vss rppd w=1u l=8u b=0
XRS21_1 t21 t20 vss rppd w=1u l=8u b=0
XRS21_2 t21 t20 vss rppd w=1u l=8u b=0
XRS21_3 t21 t20 vss rppd w=1u l=8u b=0
XRS22_0 t22 t21 vss rppd w=1u l=8u b=0
XRS22_1 t22 t21 vss rppd w=1u l=8u b=0
XRS22_2 t22 t21 vss rppd w=1u l=8u b=0
XRS22_3 t22 t21 vss rppd w=1u l=8u b=0
XRS23_0 t23 t22 vss rppd w=1u l=8u b=0
XRS23_1 t23 t22 vss rppd w=1u l=8u b=0
XRS23_2 t23 t22 vss rppd w=1u l=8u b=0
XRS23_3 t23 t22 vss rppd w=1u l=8u b=0
XRS24_0 t24 t23 vss rppd w=1u l=8u b=0
XRS24_1 t24 t23 vss rppd w=1u l=8u b=0
XRS24_2 t24 t23 vss rppd w=1u l=8u b=0
XRS24_3 t24 t23 vss rppd w=1u l=8u b=0
XRS25_0 t25 t24 vss rppd w=1u l=8u b=0
XRS25_1 t25 t24 vss rppd w=1u l=8u b=0
XRS25_2 t25 t24 vss rppd w=1u l=8u b=0
XRS25_3 t25 t24 vss rppd w=1u l=8u b=0
XRS26_0 t26 t25 vss rppd w=1u l=8u b=0
XRS26_1 t26 t25 vss rppd w=1u l=8u b=0
XRS26_2 t26 t25 vss rppd w=1u l=8u b=0
XRS26_3 t26 t25 vss rppd w=1u l=8u b=0
XRS27_0 t27 t26 vss rppd w=1u l=8u b=0
XRS27_1 t27 t26 vss rppd w=1u l=8u b=0
XRS27_2 t27 t26 vss rppd w=1u l=8u b=0
XRS27_3 t27 t26 vss rppd w=1u l=8u b=0
XRS28_0 t28 t27 vss rppd w=1u l=8u b=0
XRS28_1 t28 t27 vss rppd w=1u l=8u b=0
XRS28_2 t28 t27 vss rppd w=1u l=8u b=0
XRS28_3 t28 t27 vss rppd w=1u l=8u b=0
XRS29_0 t29 t28 vss rppd w=1u l=8u b=0
XRS29_1 t29 t28 vss rppd w=1u l=8u b=0
XRS29_2 t29 t28 vss rppd w=1u l=8u b=0
XRS29_3 t29 t28 vss rppd w=1u l=8u b=0
XRS30_0 t30 t29 vss rppd w=1u l=8u b=0
XRS30_1 t30 t29 vss rppd w=1u l=8u b=0
XRS30_2 t30 t29 vss rppd w=1u l=8u b=0
XRS30_3 t30 t29 vss rppd w=1u l=8u b=0
XRS31_0 vtop t30 vss rppd w=1u l=8u b=0
XRS31_1 vtop t30 vss rppd w=1u l=8u b=0
XRS31_2 vtop t30 vss rppd w=1u l=8u b=0
XRS31_3 vtop t30 vss rppd w=1u l=8u b=0
* ---- bit inverters: b<i> = buffered true polarity, bb<i> = complement, both at the block's rails.
* NMOS w=0.5u l=0.5u, PMOS w=1u l=0.5u: logic only (the pins are static), l=0.5u rather than minimum for leakage;
* the block draws 0.8-1.5 nA at tt, 65-73 nA at ff, 100 C (tb_codes_*); each drives at most 16 switch gates.
XMIP0 bb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMIN0 bb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMBP0 b0 bb0 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMBN0 b0 bb0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMIP1 bb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMIN1 bb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMBP1 b1 bb1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMBN1 b1 bb1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMIP2 bb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMIN2 bb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMBP2 b2 bb2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMBN2 b2 bb2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMIP3 bb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMIN3 bb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMBP3 b3 bb3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMBN3 b3 bb3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMIP4 bb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMIN4 bb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMBP4 b4 bb4 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMBN4 b4 bb4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* ---- tree: NMOS only. Taps sit at 0.38-0.42 V in the macro (up to 0.45 V at ss with a fixed 1.882 uA), gate at
* vdd >= 1.14 V: overdrive >= 0.2 V with body effect at every corner. A PMOS (Vsg 0.4 V, about its |Vt|) would add
* diffusion capacitance and leakage for almost no conductance: no transmission gate.
* Sizes are set by gate tunnelling, not by on-resistance: an on switch (gate at vdd, channel at 0.4 V) leaks
* gate current into its tap, and in a plain tree 31 of the 62 are on (16+8+4+2+1). That current returns through
* the ~200 kohm string below: with all switches w=2u l=0.2u it was 7.8 nA at ff, 100 C, +1.5 mV (+0.42%) at vtap.
* Gate current per switch at ff, 100 C, 1.32 V: w=0.3u l=0.13u 6 pA, w=1u l=0.13u 39 pA, w=1u l=0.2u 122 pA, so
* l=0.13u (least Ron x Ig), and widths growing as 1/sqrt(switches on at that level) (least Ron for a given
* total gate current): leaves 0.3u (16 on), 0.5u (8), 0.7u (4), 1u (2), 1.5u (1 on, at vtap).
* Result: injection +5 uV at tt (0.001%), +90 uV at ff, 100 C (0.025%, 0..100 C span 0.010%); on-resistance
* (selected tap to vtap) 24 kohm at tt, 11 kohm at ff, 61 kohm at ss, 0 C with the macro's 1.71 uA (106 kohm at
* the bench's fixed 1.882 uA, taps at 0.45 V), against 180-225 kohm of string. No DC current flows, so it sets
* only settling and adds Ron's noise. Off switches: Vgs = -0.4 V, <= 31 mV across them, < 1 pA each at ff, 100 C.
XS0_0 l1_0 bb0 t0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_1 l1_0 b0 t1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_2 l1_1 bb0 t2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_3 l1_1 b0 t3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_4 l1_2 bb0 t4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_5 l1_2 b0 t5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_6 l1_3 bb0 t6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_7 l1_3 b0 t7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_8 l1_4 bb0 t8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_9 l1_4 b0 t9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_10 l1_5 bb0 t10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_11 l1_5 b0 t11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_12 l1_6 bb0 t12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_13 l1_6 b0 t13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_14 l1_7 bb0 t14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_15 l1_7 b0 t15 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_16 l1_8 bb0 t16 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_17 l1_8 b0 t17 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_18 l1_9 bb0 t18 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_19 l1_9 b0 t19 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_20 l1_10 bb0 t20 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_21 l1_10 b0 t21 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_22 l1_11 bb0 t22 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_23 l1_11 b0 t23 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_24 l1_12 bb0 t24 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_25 l1_12 b0 t25 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_26 l1_13 bb0 t26 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_27 l1_13 b0 t27 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_28 l1_14 bb0 t28 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_29 l1_14 b0 t29 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_30 l1_15 bb0 t30 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS0_31 l1_15 b0 vtop vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1_0 l2_0 bb1 l1_0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_1 l2_0 b1 l1_1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_2 l2_1 bb1 l1_2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_3 l2_1 b1 l1_3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_4 l2_2 bb1 l1_4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_5 l2_2 b1 l1_5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_6 l2_3 bb1 l1_6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_7 l2_3 b1 l1_7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_8 l2_4 bb1 l1_8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_9 l2_4 b1 l1_9 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_10 l2_5 bb1 l1_10 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_11 l2_5 b1 l1_11 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_12 l2_6 bb1 l1_12 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_13 l2_6 b1 l1_13 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_14 l2_7 bb1 l1_14 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_15 l2_7 b1 l1_15 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2_0 l3_0 bb2 l2_0 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_1 l3_0 b2 l2_1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_2 l3_1 bb2 l2_2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_3 l3_1 b2 l2_3 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_4 l3_2 bb2 l2_4 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_5 l3_2 b2 l2_5 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_6 l3_3 bb2 l2_6 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS2_7 l3_3 b2 l2_7 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XS3_0 l4_0 bb3 l3_0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS3_1 l4_0 b3 l3_1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS3_2 l4_1 bb3 l3_2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS3_3 l4_1 b3 l3_3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS4_0 vtap bb4 l4_0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XS4_1 vtap b4 l4_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* ---- output filter: cap_cmim from vtap to vss, a low-pass on the tap at no extra current.
* Sized at the worst source resistance (about 300 kohm at ss, 0 C: trimmed codes up to 24, wcs units, 61 kohm of
* tree), so tau stays at or under 1 us there and the start-up keeps its margin. w=l=44.5u: 3.0 pF, 3.3 pF at wcs.
XCF vtap vss cap_cmim w=44.5u l=44.5u
* ---- wire loads: vtap to the buffer's gate, vtop from the core, tap lines ladder-to-tree, bit lines across the tree
* wire-load estimate
Cw_vtap vtap vss 20f
* wire-load estimate
Cw_vtop vtop vss 10f
* wire-load estimate
Cw_t0 t0 vss 1f
* wire-load estimate
Cw_t1 t1 vss 1f
* wire-load estimate
Cw_t2 t2 vss 1f
* wire-load estimate
Cw_t3 t3 vss 1f
* wire-load estimate
Cw_t4 t4 vss 1f
* wire-load estimate
Cw_t5 t5 vss 1f
* wire-load estimate
Cw_t6 t6 vss 1f
* wire-load estimate
Cw_t7 t7 vss 1f
* wire-load estimate
Cw_t8 t8 vss 1f
* wire-load estimate
Cw_t9 t9 vss 1f
* wire-load estimate
Cw_t10 t10 vss 1f
* wire-load estimate
Cw_t11 t11 vss 1f
* wire-load estimate
Cw_t12 t12 vss 1f
* wire-load estimate
Cw_t13 t13 vss 1f
* wire-load estimate
Cw_t14 t14 vss 1f
* wire-load estimate
Cw_t15 t15 vss 1f
* wire-load estimate
Cw_t16 t16 vss 1f
* wire-load estimate
Cw_t17 t17 vss 1f
* wire-load estimate
Cw_t18 t18 vss 1f
* wire-load estimate
Cw_t19 t19 vss 1f
* wire-load estimate
Cw_t20 t20 vss 1f
* wire-load estimate
Cw_t21 t21 vss 1f
* wire-load estimate
Cw_t22 t22 vss 1f
* wire-load estimate
Cw_t23 t23 vss 1f
* wire-load estimate
Cw_t24 t24 vss 1f
* wire-load estimate
Cw_t25 t25 vss 1f
* wire-load estimate
Cw_t26 t26 vss 1f
* wire-load estimate
Cw_t27 t27 vss 1f
* wire-load estimate
Cw_t28 t28 vss 1f
* wire-load estimate
Cw_t29 t29 vss 1f
* wire-load estimate
Cw_t30 t30 vss 1f
* wire-load estimate
Cw_b0 b0 vss 5f
* wire-load estimate
Cw_bb0 bb0 vss 5f
* wire-load estimate
Cw_b1 b1 vss 5f
* wire-load estimate
Cw_bb1 bb1 vss 5f
* wire-load estimate
Cw_b2 b2 vss 5f
* wire-load estimate
Cw_bb2 bb2 vss 5f
* wire-load estimate
Cw_b3 b3 vss 5f
* wire-load estimate
Cw_bb3 bb3 vss 5f
* wire-load estimate
Cw_b4 b4 vss 5f
* wire-load estimate
Cw_bb4 bb4 vss 5f
.ends daeref_trim
