* daeref_core: Banba bandgap core, cascoded PMOS mirror, five-transistor OTA, compensation on vo.
* Generated file: written by tools/gen_core.py, which holds every size with its reason; edit the generator.
* How it works: the OTA (XM1..XM5) forces node A (va: Q1 array of 16 npn13G2 || R1a) and node B (vb: R0 in
* series with the Q2 array of 128 npn13G2, || R1b) to one voltage through the mirror gates (vo, tied to vbp at
* the top). Each branch then carries I = V_BE1/R1 + V_T ln(8)/R0; XMT/XMTC copy I into vtop (the trim ladder).
* Loop sign: node B (the stronger path, Z_B > Z_A) drives the pair input on the load's diode side (raises vo),
* node A the other. The mirror is cascoded with one shared gate (vcas) so the branch drains and vtop see one V_SD.
* The OTA tail and the cascode gate are biased from the core current itself (XMBN -> XMND -> vnb).
* R1 = 261 units (554.7 kohm), R0 = 31.33 units (66.60 kohm), R1/R0 = 8.3298: set so that
* v(vtop) into the rppd ladder (vref) is flat over 0..100 C (the ladder's own +150 ppm/K then cancels R1's).
* Unit resistor: rppd w=1u l=8u b=0 (2125.4 ohm), separate instances in series, the same unit as the ladder.
* Q1: K=16 separate instances, Q2: 128 separate instances (never m: each instance is its own area draw).
* Current at tt, 27 C: 3 x 1.88 uA branches + 1.88 uA OTA + 1.88 uA bias branch + 0.94 uA vcas = 10.3 uA.
* Sized from the project's gm/ID tables (daeref/gmid.py, data/gmid/, tt 27 C) and ngspice runs in the core's
* run folder (V_BE of one npn13G2 at 57 nA: 0.592 V at 27 C, -1.71 mV/K).
.subckt daeref_core vdd vss vo vbp va vtop
* --- PMOS mirror: the fixed mirror unit, one per branch; gates on vbp ---
XMA  da   vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit, gm/ID 12 at 1.88 uA, V_SD,sat 0.17 V
XMB  db   vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit
XMT  dt   vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit, copy into vtop
* --- cascodes, one shared gate vcas: every mirror drain sits at vcas + V_SG(cascode) ---
XMAC va   vcas da  vdd sg13_lv_pmos w=9u l=1u ng=1 $ cascode, gm/ID about 18: V_SG 0.40 V, leaves V_SD >= 0.25 V above V_BE
XMBC vb   vcas db  vdd sg13_lv_pmos w=9u l=1u ng=1 $ cascode
XMTC vtop vcas dt  vdd sg13_lv_pmos w=9u l=1u ng=1 $ cascode, vtop copy
* --- bias from the core current: vnb for the OTA tail and the vcas sink ---
XMBN vnb  vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit, uncascoded: no dependence on vcas (no second off state)
XMND vnb  vnb  vss vss sg13_lv_nmos w=2u l=4u ng=1 $ NMOS diode at 1.88 uA, gm/ID about 11
* vcas: a long PMOS diode (gm/ID about 6, V_SG about 0.62 V) at I/2 sets V_SD of the mirror units to
* V_SG(XMCD) - V_SG(cascode), about 0.22 V, whatever the supply
XMCD vcas vcas vdd vdd sg13_lv_pmos w=1.8u l=8u ng=1 $ gm/ID about 6 at 0.94 uA
XMNS vcas vnb  vss vss sg13_lv_nmos w=1u l=4u ng=1 $ half of XMND: 0.94 uA
* --- OTA: NMOS pair (inputs at V_BE), PMOS mirror load of the core's unit at the core's density ---
XM1  d1   vb   tail vss sg13_lv_nmos w=24u l=8u ng=1 $ input on the diode side (raises vo): node B; 192 um2, sigma_Vt 0.28 mV, weak inversion (gm/ID about 24): V_GS 0.2 V leaves the tail 0.25 V at 100 C
XM2  vo   va   tail vss sg13_lv_nmos w=24u l=8u ng=1 $ input on the output side: node A
XM3  d1   d1   vdd vdd sg13_lv_pmos w=4.5u l=4u ng=1 $ load: half the mirror unit at half its current (0.94 uA), the core's density: vo equals the mirror gate voltage at balance
XM4  vo   d1   vdd vdd sg13_lv_pmos w=4.5u l=4u ng=1 $ load; 18 um2: 0.52 mV, referred x0.55 (gm/ID 12 against the pair's 22)
XM5  tail vnb  vss vss sg13_lv_nmos w=2u l=4u ng=1 $ tail: one unit of XMND, 1.88 uA (0.94 uA a side)
* --- compensation: dominant pole on vo, returned to vdd so the mirror gates follow the rail ---
XCC  vo   vdd  cap_cmim w=65u l=65u $ 6.34 pF

* --- Q1: 16 diode-connected npn13G2, separate instances (each about 58 nA at tt) ---
XQ1_0 va va vss vss npn13G2 Nx=1
XQ1_1 va va vss vss npn13G2 Nx=1
XQ1_2 va va vss vss npn13G2 Nx=1
XQ1_3 va va vss vss npn13G2 Nx=1
XQ1_4 va va vss vss npn13G2 Nx=1
XQ1_5 va va vss vss npn13G2 Nx=1
XQ1_6 va va vss vss npn13G2 Nx=1
XQ1_7 va va vss vss npn13G2 Nx=1
XQ1_8 va va vss vss npn13G2 Nx=1
XQ1_9 va va vss vss npn13G2 Nx=1
XQ1_10 va va vss vss npn13G2 Nx=1
XQ1_11 va va vss vss npn13G2 Nx=1
XQ1_12 va va vss vss npn13G2 Nx=1
XQ1_13 va va vss vss npn13G2 Nx=1
XQ1_14 va va vss vss npn13G2 Nx=1
XQ1_15 va va vss vss npn13G2 Nx=1
* --- Q2: 128 diode-connected npn13G2, separate instances ---
XQ2_0 q2 q2 vss vss npn13G2 Nx=1
XQ2_1 q2 q2 vss vss npn13G2 Nx=1
XQ2_2 q2 q2 vss vss npn13G2 Nx=1
XQ2_3 q2 q2 vss vss npn13G2 Nx=1
XQ2_4 q2 q2 vss vss npn13G2 Nx=1
XQ2_5 q2 q2 vss vss npn13G2 Nx=1
XQ2_6 q2 q2 vss vss npn13G2 Nx=1
XQ2_7 q2 q2 vss vss npn13G2 Nx=1
XQ2_8 q2 q2 vss vss npn13G2 Nx=1
XQ2_9 q2 q2 vss vss npn13G2 Nx=1
XQ2_10 q2 q2 vss vss npn13G2 Nx=1
XQ2_11 q2 q2 vss vss npn13G2 Nx=1
XQ2_12 q2 q2 vss vss npn13G2 Nx=1
XQ2_13 q2 q2 vss vss npn13G2 Nx=1
XQ2_14 q2 q2 vss vss npn13G2 Nx=1
XQ2_15 q2 q2 vss vss npn13G2 Nx=1
XQ2_16 q2 q2 vss vss npn13G2 Nx=1
XQ2_17 q2 q2 vss vss npn13G2 Nx=1
XQ2_18 q2 q2 vss vss npn13G2 Nx=1
XQ2_19 q2 q2 vss vss npn13G2 Nx=1
XQ2_20 q2 q2 vss vss npn13G2 Nx=1
XQ2_21 q2 q2 vss vss npn13G2 Nx=1
XQ2_22 q2 q2 vss vss npn13G2 Nx=1
XQ2_23 q2 q2 vss vss npn13G2 Nx=1
XQ2_24 q2 q2 vss vss npn13G2 Nx=1
XQ2_25 q2 q2 vss vss npn13G2 Nx=1
XQ2_26 q2 q2 vss vss npn13G2 Nx=1
XQ2_27 q2 q2 vss vss npn13G2 Nx=1
XQ2_28 q2 q2 vss vss npn13G2 Nx=1
XQ2_29 q2 q2 vss vss npn13G2 Nx=1
XQ2_30 q2 q2 vss vss npn13G2 Nx=1
XQ2_31 q2 q2 vss vss npn13G2 Nx=1
XQ2_32 q2 q2 vss vss npn13G2 Nx=1
XQ2_33 q2 q2 vss vss npn13G2 Nx=1
XQ2_34 q2 q2 vss vss npn13G2 Nx=1
XQ2_35 q2 q2 vss vss npn13G2 Nx=1
XQ2_36 q2 q2 vss vss npn13G2 Nx=1
XQ2_37 q2 q2 vss vss npn13G2 Nx=1
XQ2_38 q2 q2 vss vss npn13G2 Nx=1
XQ2_39 q2 q2 vss vss npn13G2 Nx=1
XQ2_40 q2 q2 vss vss npn13G2 Nx=1
XQ2_41 q2 q2 vss vss npn13G2 Nx=1
XQ2_42 q2 q2 vss vss npn13G2 Nx=1
XQ2_43 q2 q2 vss vss npn13G2 Nx=1
XQ2_44 q2 q2 vss vss npn13G2 Nx=1
XQ2_45 q2 q2 vss vss npn13G2 Nx=1
XQ2_46 q2 q2 vss vss npn13G2 Nx=1
XQ2_47 q2 q2 vss vss npn13G2 Nx=1
XQ2_48 q2 q2 vss vss npn13G2 Nx=1
XQ2_49 q2 q2 vss vss npn13G2 Nx=1
XQ2_50 q2 q2 vss vss npn13G2 Nx=1
XQ2_51 q2 q2 vss vss npn13G2 Nx=1
XQ2_52 q2 q2 vss vss npn13G2 Nx=1
XQ2_53 q2 q2 vss vss npn13G2 Nx=1
XQ2_54 q2 q2 vss vss npn13G2 Nx=1
XQ2_55 q2 q2 vss vss npn13G2 Nx=1
XQ2_56 q2 q2 vss vss npn13G2 Nx=1
XQ2_57 q2 q2 vss vss npn13G2 Nx=1
XQ2_58 q2 q2 vss vss npn13G2 Nx=1
XQ2_59 q2 q2 vss vss npn13G2 Nx=1
XQ2_60 q2 q2 vss vss npn13G2 Nx=1
XQ2_61 q2 q2 vss vss npn13G2 Nx=1
XQ2_62 q2 q2 vss vss npn13G2 Nx=1
XQ2_63 q2 q2 vss vss npn13G2 Nx=1
XQ2_64 q2 q2 vss vss npn13G2 Nx=1
XQ2_65 q2 q2 vss vss npn13G2 Nx=1
XQ2_66 q2 q2 vss vss npn13G2 Nx=1
XQ2_67 q2 q2 vss vss npn13G2 Nx=1
XQ2_68 q2 q2 vss vss npn13G2 Nx=1
XQ2_69 q2 q2 vss vss npn13G2 Nx=1
XQ2_70 q2 q2 vss vss npn13G2 Nx=1
XQ2_71 q2 q2 vss vss npn13G2 Nx=1
XQ2_72 q2 q2 vss vss npn13G2 Nx=1
XQ2_73 q2 q2 vss vss npn13G2 Nx=1
XQ2_74 q2 q2 vss vss npn13G2 Nx=1
XQ2_75 q2 q2 vss vss npn13G2 Nx=1
XQ2_76 q2 q2 vss vss npn13G2 Nx=1
XQ2_77 q2 q2 vss vss npn13G2 Nx=1
XQ2_78 q2 q2 vss vss npn13G2 Nx=1
XQ2_79 q2 q2 vss vss npn13G2 Nx=1
XQ2_80 q2 q2 vss vss npn13G2 Nx=1
XQ2_81 q2 q2 vss vss npn13G2 Nx=1
XQ2_82 q2 q2 vss vss npn13G2 Nx=1
XQ2_83 q2 q2 vss vss npn13G2 Nx=1
XQ2_84 q2 q2 vss vss npn13G2 Nx=1
XQ2_85 q2 q2 vss vss npn13G2 Nx=1
XQ2_86 q2 q2 vss vss npn13G2 Nx=1
XQ2_87 q2 q2 vss vss npn13G2 Nx=1
XQ2_88 q2 q2 vss vss npn13G2 Nx=1
XQ2_89 q2 q2 vss vss npn13G2 Nx=1
XQ2_90 q2 q2 vss vss npn13G2 Nx=1
XQ2_91 q2 q2 vss vss npn13G2 Nx=1
XQ2_92 q2 q2 vss vss npn13G2 Nx=1
XQ2_93 q2 q2 vss vss npn13G2 Nx=1
XQ2_94 q2 q2 vss vss npn13G2 Nx=1
XQ2_95 q2 q2 vss vss npn13G2 Nx=1
XQ2_96 q2 q2 vss vss npn13G2 Nx=1
XQ2_97 q2 q2 vss vss npn13G2 Nx=1
XQ2_98 q2 q2 vss vss npn13G2 Nx=1
XQ2_99 q2 q2 vss vss npn13G2 Nx=1
XQ2_100 q2 q2 vss vss npn13G2 Nx=1
XQ2_101 q2 q2 vss vss npn13G2 Nx=1
XQ2_102 q2 q2 vss vss npn13G2 Nx=1
XQ2_103 q2 q2 vss vss npn13G2 Nx=1
XQ2_104 q2 q2 vss vss npn13G2 Nx=1
XQ2_105 q2 q2 vss vss npn13G2 Nx=1
XQ2_106 q2 q2 vss vss npn13G2 Nx=1
XQ2_107 q2 q2 vss vss npn13G2 Nx=1
XQ2_108 q2 q2 vss vss npn13G2 Nx=1
XQ2_109 q2 q2 vss vss npn13G2 Nx=1
XQ2_110 q2 q2 vss vss npn13G2 Nx=1
XQ2_111 q2 q2 vss vss npn13G2 Nx=1
XQ2_112 q2 q2 vss vss npn13G2 Nx=1
XQ2_113 q2 q2 vss vss npn13G2 Nx=1
XQ2_114 q2 q2 vss vss npn13G2 Nx=1
XQ2_115 q2 q2 vss vss npn13G2 Nx=1
XQ2_116 q2 q2 vss vss npn13G2 Nx=1
XQ2_117 q2 q2 vss vss npn13G2 Nx=1
XQ2_118 q2 q2 vss vss npn13G2 Nx=1
XQ2_119 q2 q2 vss vss npn13G2 Nx=1
XQ2_120 q2 q2 vss vss npn13G2 Nx=1
XQ2_121 q2 q2 vss vss npn13G2 Nx=1
XQ2_122 q2 q2 vss vss npn13G2 Nx=1
XQ2_123 q2 q2 vss vss npn13G2 Nx=1
XQ2_124 q2 q2 vss vss npn13G2 Nx=1
XQ2_125 q2 q2 vss vss npn13G2 Nx=1
XQ2_126 q2 q2 vss vss npn13G2 Nx=1
XQ2_127 q2 q2 vss vss npn13G2 Nx=1
* --- R1A: 261 units of rppd w=1u l=8u in series, va to vss ---
XR1A_0 va r1a_1 vss rppd w=1u l=8u b=0
XR1A_1 r1a_1 r1a_2 vss rppd w=1u l=8u b=0
XR1A_2 r1a_2 r1a_3 vss rppd w=1u l=8u b=0
XR1A_3 r1a_3 r1a_4 vss rppd w=1u l=8u b=0
XR1A_4 r1a_4 r1a_5 vss rppd w=1u l=8u b=0
XR1A_5 r1a_5 r1a_6 vss rppd w=1u l=8u b=0
XR1A_6 r1a_6 r1a_7 vss rppd w=1u l=8u b=0
XR1A_7 r1a_7 r1a_8 vss rppd w=1u l=8u b=0
XR1A_8 r1a_8 r1a_9 vss rppd w=1u l=8u b=0
XR1A_9 r1a_9 r1a_10 vss rppd w=1u l=8u b=0
XR1A_10 r1a_10 r1a_11 vss rppd w=1u l=8u b=0
XR1A_11 r1a_11 r1a_12 vss rppd w=1u l=8u b=0
XR1A_12 r1a_12 r1a_13 vss rppd w=1u l=8u b=0
XR1A_13 r1a_13 r1a_14 vss rppd w=1u l=8u b=0
XR1A_14 r1a_14 r1a_15 vss rppd w=1u l=8u b=0
XR1A_15 r1a_15 r1a_16 vss rppd w=1u l=8u b=0
XR1A_16 r1a_16 r1a_17 vss rppd w=1u l=8u b=0
XR1A_17 r1a_17 r1a_18 vss rppd w=1u l=8u b=0
XR1A_18 r1a_18 r1a_19 vss rppd w=1u l=8u b=0
XR1A_19 r1a_19 r1a_20 vss rppd w=1u l=8u b=0
XR1A_20 r1a_20 r1a_21 vss rppd w=1u l=8u b=0
XR1A_21 r1a_21 r1a_22 vss rppd w=1u l=8u b=0
XR1A_22 r1a_22 r1a_23 vss rppd w=1u l=8u b=0
XR1A_23 r1a_23 r1a_24 vss rppd w=1u l=8u b=0
XR1A_24 r1a_24 r1a_25 vss rppd w=1u l=8u b=0
XR1A_25 r1a_25 r1a_26 vss rppd w=1u l=8u b=0
XR1A_26 r1a_26 r1a_27 vss rppd w=1u l=8u b=0
XR1A_27 r1a_27 r1a_28 vss rppd w=1u l=8u b=0
XR1A_28 r1a_28 r1a_29 vss rppd w=1u l=8u b=0
XR1A_29 r1a_29 r1a_30 vss rppd w=1u l=8u b=0
XR1A_30 r1a_30 r1a_31 vss rppd w=1u l=8u b=0
XR1A_31 r1a_31 r1a_32 vss rppd w=1u l=8u b=0
XR1A_32 r1a_32 r1a_33 vss rppd w=1u l=8u b=0
XR1A_33 r1a_33 r1a_34 vss rppd w=1u l=8u b=0
XR1A_34 r1a_34 r1a_35 vss rppd w=1u l=8u b=0
XR1A_35 r1a_35 r1a_36 vss rppd w=1u l=8u b=0
XR1A_36 r1a_36 r1a_37 vss rppd w=1u l=8u b=0
XR1A_37 r1a_37 r1a_38 vss rppd w=1u l=8u b=0
XR1A_38 r1a_38 r1a_39 vss rppd w=1u l=8u b=0
XR1A_39 r1a_39 r1a_40 vss rppd w=1u l=8u b=0
XR1A_40 r1a_40 r1a_41 vss rppd w=1u l=8u b=0
XR1A_41 r1a_41 r1a_42 vss rppd w=1u l=8u b=0
XR1A_42 r1a_42 r1a_43 vss rppd w=1u l=8u b=0
XR1A_43 r1a_43 r1a_44 vss rppd w=1u l=8u b=0
XR1A_44 r1a_44 r1a_45 vss rppd w=1u l=8u b=0
XR1A_45 r1a_45 r1a_46 vss rppd w=1u l=8u b=0
XR1A_46 r1a_46 r1a_47 vss rppd w=1u l=8u b=0
XR1A_47 r1a_47 r1a_48 vss rppd w=1u l=8u b=0
XR1A_48 r1a_48 r1a_49 vss rppd w=1u l=8u b=0
XR1A_49 r1a_49 r1a_50 vss rppd w=1u l=8u b=0
XR1A_50 r1a_50 r1a_51 vss rppd w=1u l=8u b=0
XR1A_51 r1a_51 r1a_52 vss rppd w=1u l=8u b=0
XR1A_52 r1a_52 r1a_53 vss rppd w=1u l=8u b=0
XR1A_53 r1a_53 r1a_54 vss rppd w=1u l=8u b=0
XR1A_54 r1a_54 r1a_55 vss rppd w=1u l=8u b=0
XR1A_55 r1a_55 r1a_56 vss rppd w=1u l=8u b=0
XR1A_56 r1a_56 r1a_57 vss rppd w=1u l=8u b=0
XR1A_57 r1a_57 r1a_58 vss rppd w=1u l=8u b=0
XR1A_58 r1a_58 r1a_59 vss rppd w=1u l=8u b=0
XR1A_59 r1a_59 r1a_60 vss rppd w=1u l=8u b=0
XR1A_60 r1a_60 r1a_61 vss rppd w=1u l=8u b=0
XR1A_61 r1a_61 r1a_62 vss rppd w=1u l=8u b=0
XR1A_62 r1a_62 r1a_63 vss rppd w=1u l=8u b=0
XR1A_63 r1a_63 r1a_64 vss rppd w=1u l=8u b=0
XR1A_64 r1a_64 r1a_65 vss rppd w=1u l=8u b=0
XR1A_65 r1a_65 r1a_66 vss rppd w=1u l=8u b=0
XR1A_66 r1a_66 r1a_67 vss rppd w=1u l=8u b=0
XR1A_67 r1a_67 r1a_68 vss rppd w=1u l=8u b=0
XR1A_68 r1a_68 r1a_69 vss rppd w=1u l=8u b=0
XR1A_69 r1a_69 r1a_70 vss rppd w=1u l=8u b=0
XR1A_70 r1a_70 r1a_71 vss rppd w=1u l=8u b=0
XR1A_71 r1a_71 r1a_72 vss rppd w=1u l=8u b=0
XR1A_72 r1a_72 r1a_73 vss rppd w=1u l=8u b=0
XR1A_73 r1a_73 r1a_74 vss rppd w=1u l=8u b=0
XR1A_74 r1a_74 r1a_75 vss rppd w=1u l=8u b=0
XR1A_75 r1a_75 r1a_76 vss rppd w=1u l=8u b=0
XR1A_76 r1a_76 r1a_77 vss rppd w=1u l=8u b=0
XR1A_77 r1a_77 r1a_78 vss rppd w=1u l=8u b=0
XR1A_78 r1a_78 r1a_79 vss rppd w=1u l=8u b=0
XR1A_79 r1a_79 r1a_80 vss rppd w=1u l=8u b=0
XR1A_80 r1a_80 r1a_81 vss rppd w=1u l=8u b=0
XR1A_81 r1a_81 r1a_82 vss rppd w=1u l=8u b=0
XR1A_82 r1a_82 r1a_83 vss rppd w=1u l=8u b=0
XR1A_83 r1a_83 r1a_84 vss rppd w=1u l=8u b=0
XR1A_84 r1a_84 r1a_85 vss rppd w=1u l=8u b=0
XR1A_85 r1a_85 r1a_86 vss rppd w=1u l=8u b=0
XR1A_86 r1a_86 r1a_87 vss rppd w=1u l=8u b=0
XR1A_87 r1a_87 r1a_88 vss rppd w=1u l=8u b=0
XR1A_88 r1a_88 r1a_89 vss rppd w=1u l=8u b=0
XR1A_89 r1a_89 r1a_90 vss rppd w=1u l=8u b=0
XR1A_90 r1a_90 r1a_91 vss rppd w=1u l=8u b=0
XR1A_91 r1a_91 r1a_92 vss rppd w=1u l=8u b=0
XR1A_92 r1a_92 r1a_93 vss rppd w=1u l=8u b=0
XR1A_93 r1a_93 r1a_94 vss rppd w=1u l=8u b=0
XR1A_94 r1a_94 r1a_95 vss rppd w=1u l=8u b=0
XR1A_95 r1a_95 r1a_96 vss rppd w=1u l=8u b=0
XR1A_96 r1a_96 r1a_97 vss rppd w=1u l=8u b=0
XR1A_97 r1a_97 r1a_98 vss rppd w=1u l=8u b=0
XR1A_98 r1a_98 r1a_99 vss rppd w=1u l=8u b=0
XR1A_99 r1a_99 r1a_100 vss rppd w=1u l=8u b=0
XR1A_100 r1a_100 r1a_101 vss rppd w=1u l=8u b=0
XR1A_101 r1a_101 r1a_102 vss rppd w=1u l=8u b=0
XR1A_102 r1a_102 r1a_103 vss rppd w=1u l=8u b=0
XR1A_103 r1a_103 r1a_104 vss rppd w=1u l=8u b=0
XR1A_104 r1a_104 r1a_105 vss rppd w=1u l=8u b=0
XR1A_105 r1a_105 r1a_106 vss rppd w=1u l=8u b=0
XR1A_106 r1a_106 r1a_107 vss rppd w=1u l=8u b=0
XR1A_107 r1a_107 r1a_108 vss rppd w=1u l=8u b=0
XR1A_108 r1a_108 r1a_109 vss rppd w=1u l=8u b=0
XR1A_109 r1a_109 r1a_110 vss rppd w=1u l=8u b=0
XR1A_110 r1a_110 r1a_111 vss rppd w=1u l=8u b=0
XR1A_111 r1a_111 r1a_112 vss rppd w=1u l=8u b=0
XR1A_112 r1a_112 r1a_113 vss rppd w=1u l=8u b=0
XR1A_113 r1a_113 r1a_114 vss rppd w=1u l=8u b=0
XR1A_114 r1a_114 r1a_115 vss rppd w=1u l=8u b=0
XR1A_115 r1a_115 r1a_116 vss rppd w=1u l=8u b=0
XR1A_116 r1a_116 r1a_117 vss rppd w=1u l=8u b=0
XR1A_117 r1a_117 r1a_118 vss rppd w=1u l=8u b=0
XR1A_118 r1a_118 r1a_119 vss rppd w=1u l=8u b=0
XR1A_119 r1a_119 r1a_120 vss rppd w=1u l=8u b=0
XR1A_120 r1a_120 r1a_121 vss rppd w=1u l=8u b=0
XR1A_121 r1a_121 r1a_122 vss rppd w=1u l=8u b=0
XR1A_122 r1a_122 r1a_123 vss rppd w=1u l=8u b=0
XR1A_123 r1a_123 r1a_124 vss rppd w=1u l=8u b=0
XR1A_124 r1a_124 r1a_125 vss rppd w=1u l=8u b=0
XR1A_125 r1a_125 r1a_126 vss rppd w=1u l=8u b=0
XR1A_126 r1a_126 r1a_127 vss rppd w=1u l=8u b=0
XR1A_127 r1a_127 r1a_128 vss rppd w=1u l=8u b=0
XR1A_128 r1a_128 r1a_129 vss rppd w=1u l=8u b=0
XR1A_129 r1a_129 r1a_130 vss rppd w=1u l=8u b=0
XR1A_130 r1a_130 r1a_131 vss rppd w=1u l=8u b=0
XR1A_131 r1a_131 r1a_132 vss rppd w=1u l=8u b=0
XR1A_132 r1a_132 r1a_133 vss rppd w=1u l=8u b=0
XR1A_133 r1a_133 r1a_134 vss rppd w=1u l=8u b=0
XR1A_134 r1a_134 r1a_135 vss rppd w=1u l=8u b=0
XR1A_135 r1a_135 r1a_136 vss rppd w=1u l=8u b=0
XR1A_136 r1a_136 r1a_137 vss rppd w=1u l=8u b=0
XR1A_137 r1a_137 r1a_138 vss rppd w=1u l=8u b=0
XR1A_138 r1a_138 r1a_139 vss rppd w=1u l=8u b=0
XR1A_139 r1a_139 r1a_140 vss rppd w=1u l=8u b=0
XR1A_140 r1a_140 r1a_141 vss rppd w=1u l=8u b=0
XR1A_141 r1a_141 r1a_142 vss rppd w=1u l=8u b=0
XR1A_142 r1a_142 r1a_143 vss rppd w=1u l=8u b=0
XR1A_143 r1a_143 r1a_144 vss rppd w=1u l=8u b=0
XR1A_144 r1a_144 r1a_145 vss rppd w=1u l=8u b=0
XR1A_145 r1a_145 r1a_146 vss rppd w=1u l=8u b=0
XR1A_146 r1a_146 r1a_147 vss rppd w=1u l=8u b=0
XR1A_147 r1a_147 r1a_148 vss rppd w=1u l=8u b=0
XR1A_148 r1a_148 r1a_149 vss rppd w=1u l=8u b=0
XR1A_149 r1a_149 r1a_150 vss rppd w=1u l=8u b=0
XR1A_150 r1a_150 r1a_151 vss rppd w=1u l=8u b=0
XR1A_151 r1a_151 r1a_152 vss rppd w=1u l=8u b=0
XR1A_152 r1a_152 r1a_153 vss rppd w=1u l=8u b=0
XR1A_153 r1a_153 r1a_154 vss rppd w=1u l=8u b=0
XR1A_154 r1a_154 r1a_155 vss rppd w=1u l=8u b=0
XR1A_155 r1a_155 r1a_156 vss rppd w=1u l=8u b=0
XR1A_156 r1a_156 r1a_157 vss rppd w=1u l=8u b=0
XR1A_157 r1a_157 r1a_158 vss rppd w=1u l=8u b=0
XR1A_158 r1a_158 r1a_159 vss rppd w=1u l=8u b=0
XR1A_159 r1a_159 r1a_160 vss rppd w=1u l=8u b=0
XR1A_160 r1a_160 r1a_161 vss rppd w=1u l=8u b=0
XR1A_161 r1a_161 r1a_162 vss rppd w=1u l=8u b=0
XR1A_162 r1a_162 r1a_163 vss rppd w=1u l=8u b=0
XR1A_163 r1a_163 r1a_164 vss rppd w=1u l=8u b=0
XR1A_164 r1a_164 r1a_165 vss rppd w=1u l=8u b=0
XR1A_165 r1a_165 r1a_166 vss rppd w=1u l=8u b=0
XR1A_166 r1a_166 r1a_167 vss rppd w=1u l=8u b=0
XR1A_167 r1a_167 r1a_168 vss rppd w=1u l=8u b=0
XR1A_168 r1a_168 r1a_169 vss rppd w=1u l=8u b=0
XR1A_169 r1a_169 r1a_170 vss rppd w=1u l=8u b=0
XR1A_170 r1a_170 r1a_171 vss rppd w=1u l=8u b=0
XR1A_171 r1a_171 r1a_172 vss rppd w=1u l=8u b=0
XR1A_172 r1a_172 r1a_173 vss rppd w=1u l=8u b=0
XR1A_173 r1a_173 r1a_174 vss rppd w=1u l=8u b=0
XR1A_174 r1a_174 r1a_175 vss rppd w=1u l=8u b=0
XR1A_175 r1a_175 r1a_176 vss rppd w=1u l=8u b=0
XR1A_176 r1a_176 r1a_177 vss rppd w=1u l=8u b=0
XR1A_177 r1a_177 r1a_178 vss rppd w=1u l=8u b=0
XR1A_178 r1a_178 r1a_179 vss rppd w=1u l=8u b=0
XR1A_179 r1a_179 r1a_180 vss rppd w=1u l=8u b=0
XR1A_180 r1a_180 r1a_181 vss rppd w=1u l=8u b=0
XR1A_181 r1a_181 r1a_182 vss rppd w=1u l=8u b=0
XR1A_182 r1a_182 r1a_183 vss rppd w=1u l=8u b=0
XR1A_183 r1a_183 r1a_184 vss rppd w=1u l=8u b=0
XR1A_184 r1a_184 r1a_185 vss rppd w=1u l=8u b=0
XR1A_185 r1a_185 r1a_186 vss rppd w=1u l=8u b=0
XR1A_186 r1a_186 r1a_187 vss rppd w=1u l=8u b=0
XR1A_187 r1a_187 r1a_188 vss rppd w=1u l=8u b=0
XR1A_188 r1a_188 r1a_189 vss rppd w=1u l=8u b=0
XR1A_189 r1a_189 r1a_190 vss rppd w=1u l=8u b=0
XR1A_190 r1a_190 r1a_191 vss rppd w=1u l=8u b=0
XR1A_191 r1a_191 r1a_192 vss rppd w=1u l=8u b=0
XR1A_192 r1a_192 r1a_193 vss rppd w=1u l=8u b=0
XR1A_193 r1a_193 r1a_194 vss rppd w=1u l=8u b=0
XR1A_194 r1a_194 r1a_195 vss rppd w=1u l=8u b=0
XR1A_195 r1a_195 r1a_196 vss rppd w=1u l=8u b=0
XR1A_196 r1a_196 r1a_197 vss rppd w=1u l=8u b=0
XR1A_197 r1a_197 r1a_198 vss rppd w=1u l=8u b=0
XR1A_198 r1a_198 r1a_199 vss rppd w=1u l=8u b=0
XR1A_199 r1a_199 r1a_200 vss rppd w=1u l=8u b=0
XR1A_200 r1a_200 r1a_201 vss rppd w=1u l=8u b=0
XR1A_201 r1a_201 r1a_202 vss rppd w=1u l=8u b=0
XR1A_202 r1a_202 r1a_203 vss rppd w=1u l=8u b=0
XR1A_203 r1a_203 r1a_204 vss rppd w=1u l=8u b=0
XR1A_204 r1a_204 r1a_205 vss rppd w=1u l=8u b=0
XR1A_205 r1a_205 r1a_206 vss rppd w=1u l=8u b=0
XR1A_206 r1a_206 r1a_207 vss rppd w=1u l=8u b=0
XR1A_207 r1a_207 r1a_208 vss rppd w=1u l=8u b=0
XR1A_208 r1a_208 r1a_209 vss rppd w=1u l=8u b=0
XR1A_209 r1a_209 r1a_210 vss rppd w=1u l=8u b=0
XR1A_210 r1a_210 r1a_211 vss rppd w=1u l=8u b=0
XR1A_211 r1a_211 r1a_212 vss rppd w=1u l=8u b=0
XR1A_212 r1a_212 r1a_213 vss rppd w=1u l=8u b=0
XR1A_213 r1a_213 r1a_214 vss rppd w=1u l=8u b=0
XR1A_214 r1a_214 r1a_215 vss rppd w=1u l=8u b=0
XR1A_215 r1a_215 r1a_216 vss rppd w=1u l=8u b=0
XR1A_216 r1a_216 r1a_217 vss rppd w=1u l=8u b=0
XR1A_217 r1a_217 r1a_218 vss rppd w=1u l=8u b=0
XR1A_218 r1a_218 r1a_219 vss rppd w=1u l=8u b=0
XR1A_219 r1a_219 r1a_220 vss rppd w=1u l=8u b=0
XR1A_220 r1a_220 r1a_221 vss rppd w=1u l=8u b=0
XR1A_221 r1a_221 r1a_222 vss rppd w=1u l=8u b=0
XR1A_222 r1a_222 r1a_223 vss rppd w=1u l=8u b=0
XR1A_223 r1a_223 r1a_224 vss rppd w=1u l=8u b=0
XR1A_224 r1a_224 r1a_225 vss rppd w=1u l=8u b=0
XR1A_225 r1a_225 r1a_226 vss rppd w=1u l=8u b=0
XR1A_226 r1a_226 r1a_227 vss rppd w=1u l=8u b=0
XR1A_227 r1a_227 r1a_228 vss rppd w=1u l=8u b=0
XR1A_228 r1a_228 r1a_229 vss rppd w=1u l=8u b=0
XR1A_229 r1a_229 r1a_230 vss rppd w=1u l=8u b=0
XR1A_230 r1a_230 r1a_231 vss rppd w=1u l=8u b=0
XR1A_231 r1a_231 r1a_232 vss rppd w=1u l=8u b=0
XR1A_232 r1a_232 r1a_233 vss rppd w=1u l=8u b=0
XR1A_233 r1a_233 r1a_234 vss rppd w=1u l=8u b=0
XR1A_234 r1a_234 r1a_235 vss rppd w=1u l=8u b=0
XR1A_235 r1a_235 r1a_236 vss rppd w=1u l=8u b=0
XR1A_236 r1a_236 r1a_237 vss rppd w=1u l=8u b=0
XR1A_237 r1a_237 r1a_238 vss rppd w=1u l=8u b=0
XR1A_238 r1a_238 r1a_239 vss rppd w=1u l=8u b=0
XR1A_239 r1a_239 r1a_240 vss rppd w=1u l=8u b=0
XR1A_240 r1a_240 r1a_241 vss rppd w=1u l=8u b=0
XR1A_241 r1a_241 r1a_242 vss rppd w=1u l=8u b=0
XR1A_242 r1a_242 r1a_243 vss rppd w=1u l=8u b=0
XR1A_243 r1a_243 r1a_244 vss rppd w=1u l=8u b=0
XR1A_244 r1a_244 r1a_245 vss rppd w=1u l=8u b=0
XR1A_245 r1a_245 r1a_246 vss rppd w=1u l=8u b=0
XR1A_246 r1a_246 r1a_247 vss rppd w=1u l=8u b=0
XR1A_247 r1a_247 r1a_248 vss rppd w=1u l=8u b=0
XR1A_248 r1a_248 r1a_249 vss rppd w=1u l=8u b=0
XR1A_249 r1a_249 r1a_250 vss rppd w=1u l=8u b=0
XR1A_250 r1a_250 r1a_251 vss rppd w=1u l=8u b=0
XR1A_251 r1a_251 r1a_252 vss rppd w=1u l=8u b=0
XR1A_252 r1a_252 r1a_253 vss rppd w=1u l=8u b=0
XR1A_253 r1a_253 r1a_254 vss rppd w=1u l=8u b=0
XR1A_254 r1a_254 r1a_255 vss rppd w=1u l=8u b=0
XR1A_255 r1a_255 r1a_256 vss rppd w=1u l=8u b=0
XR1A_256 r1a_256 r1a_257 vss rppd w=1u l=8u b=0
XR1A_257 r1a_257 r1a_258 vss rppd w=1u l=8u b=0
XR1A_258 r1a_258 r1a_259 vss rppd w=1u l=8u b=0
XR1A_259 r1a_259 r1a_260 vss rppd w=1u l=8u b=0
XR1A_260 r1a_260 vss vss rppd w=1u l=8u b=0
* --- R1B: 261 units of rppd w=1u l=8u in series, vb to vss ---
XR1B_0 vb r1b_1 vss rppd w=1u l=8u b=0
XR1B_1 r1b_1 r1b_2 vss rppd w=1u l=8u b=0
XR1B_2 r1b_2 r1b_3 vss rppd w=1u l=8u b=0
XR1B_3 r1b_3 r1b_4 vss rppd w=1u l=8u b=0
XR1B_4 r1b_4 r1b_5 vss rppd w=1u l=8u b=0
XR1B_5 r1b_5 r1b_6 vss rppd w=1u l=8u b=0
XR1B_6 r1b_6 r1b_7 vss rppd w=1u l=8u b=0
XR1B_7 r1b_7 r1b_8 vss rppd w=1u l=8u b=0
XR1B_8 r1b_8 r1b_9 vss rppd w=1u l=8u b=0
XR1B_9 r1b_9 r1b_10 vss rppd w=1u l=8u b=0
XR1B_10 r1b_10 r1b_11 vss rppd w=1u l=8u b=0
XR1B_11 r1b_11 r1b_12 vss rppd w=1u l=8u b=0
XR1B_12 r1b_12 r1b_13 vss rppd w=1u l=8u b=0
XR1B_13 r1b_13 r1b_14 vss rppd w=1u l=8u b=0
XR1B_14 r1b_14 r1b_15 vss rppd w=1u l=8u b=0
XR1B_15 r1b_15 r1b_16 vss rppd w=1u l=8u b=0
XR1B_16 r1b_16 r1b_17 vss rppd w=1u l=8u b=0
XR1B_17 r1b_17 r1b_18 vss rppd w=1u l=8u b=0
XR1B_18 r1b_18 r1b_19 vss rppd w=1u l=8u b=0
XR1B_19 r1b_19 r1b_20 vss rppd w=1u l=8u b=0
XR1B_20 r1b_20 r1b_21 vss rppd w=1u l=8u b=0
XR1B_21 r1b_21 r1b_22 vss rppd w=1u l=8u b=0
XR1B_22 r1b_22 r1b_23 vss rppd w=1u l=8u b=0
XR1B_23 r1b_23 r1b_24 vss rppd w=1u l=8u b=0
XR1B_24 r1b_24 r1b_25 vss rppd w=1u l=8u b=0
XR1B_25 r1b_25 r1b_26 vss rppd w=1u l=8u b=0
XR1B_26 r1b_26 r1b_27 vss rppd w=1u l=8u b=0
XR1B_27 r1b_27 r1b_28 vss rppd w=1u l=8u b=0
XR1B_28 r1b_28 r1b_29 vss rppd w=1u l=8u b=0
XR1B_29 r1b_29 r1b_30 vss rppd w=1u l=8u b=0
XR1B_30 r1b_30 r1b_31 vss rppd w=1u l=8u b=0
XR1B_31 r1b_31 r1b_32 vss rppd w=1u l=8u b=0
XR1B_32 r1b_32 r1b_33 vss rppd w=1u l=8u b=0
XR1B_33 r1b_33 r1b_34 vss rppd w=1u l=8u b=0
XR1B_34 r1b_34 r1b_35 vss rppd w=1u l=8u b=0
XR1B_35 r1b_35 r1b_36 vss rppd w=1u l=8u b=0
XR1B_36 r1b_36 r1b_37 vss rppd w=1u l=8u b=0
XR1B_37 r1b_37 r1b_38 vss rppd w=1u l=8u b=0
XR1B_38 r1b_38 r1b_39 vss rppd w=1u l=8u b=0
XR1B_39 r1b_39 r1b_40 vss rppd w=1u l=8u b=0
XR1B_40 r1b_40 r1b_41 vss rppd w=1u l=8u b=0
XR1B_41 r1b_41 r1b_42 vss rppd w=1u l=8u b=0
XR1B_42 r1b_42 r1b_43 vss rppd w=1u l=8u b=0
XR1B_43 r1b_43 r1b_44 vss rppd w=1u l=8u b=0
XR1B_44 r1b_44 r1b_45 vss rppd w=1u l=8u b=0
XR1B_45 r1b_45 r1b_46 vss rppd w=1u l=8u b=0
XR1B_46 r1b_46 r1b_47 vss rppd w=1u l=8u b=0
XR1B_47 r1b_47 r1b_48 vss rppd w=1u l=8u b=0
XR1B_48 r1b_48 r1b_49 vss rppd w=1u l=8u b=0
XR1B_49 r1b_49 r1b_50 vss rppd w=1u l=8u b=0
XR1B_50 r1b_50 r1b_51 vss rppd w=1u l=8u b=0
XR1B_51 r1b_51 r1b_52 vss rppd w=1u l=8u b=0
XR1B_52 r1b_52 r1b_53 vss rppd w=1u l=8u b=0
XR1B_53 r1b_53 r1b_54 vss rppd w=1u l=8u b=0
XR1B_54 r1b_54 r1b_55 vss rppd w=1u l=8u b=0
XR1B_55 r1b_55 r1b_56 vss rppd w=1u l=8u b=0
XR1B_56 r1b_56 r1b_57 vss rppd w=1u l=8u b=0
XR1B_57 r1b_57 r1b_58 vss rppd w=1u l=8u b=0
XR1B_58 r1b_58 r1b_59 vss rppd w=1u l=8u b=0
XR1B_59 r1b_59 r1b_60 vss rppd w=1u l=8u b=0
XR1B_60 r1b_60 r1b_61 vss rppd w=1u l=8u b=0
XR1B_61 r1b_61 r1b_62 vss rppd w=1u l=8u b=0
XR1B_62 r1b_62 r1b_63 vss rppd w=1u l=8u b=0
XR1B_63 r1b_63 r1b_64 vss rppd w=1u l=8u b=0
XR1B_64 r1b_64 r1b_65 vss rppd w=1u l=8u b=0
XR1B_65 r1b_65 r1b_66 vss rppd w=1u l=8u b=0
XR1B_66 r1b_66 r1b_67 vss rppd w=1u l=8u b=0
XR1B_67 r1b_67 r1b_68 vss rppd w=1u l=8u b=0
XR1B_68 r1b_68 r1b_69 vss rppd w=1u l=8u b=0
XR1B_69 r1b_69 r1b_70 vss rppd w=1u l=8u b=0
XR1B_70 r1b_70 r1b_71 vss rppd w=1u l=8u b=0
XR1B_71 r1b_71 r1b_72 vss rppd w=1u l=8u b=0
XR1B_72 r1b_72 r1b_73 vss rppd w=1u l=8u b=0
XR1B_73 r1b_73 r1b_74 vss rppd w=1u l=8u b=0
XR1B_74 r1b_74 r1b_75 vss rppd w=1u l=8u b=0
XR1B_75 r1b_75 r1b_76 vss rppd w=1u l=8u b=0
XR1B_76 r1b_76 r1b_77 vss rppd w=1u l=8u b=0
XR1B_77 r1b_77 r1b_78 vss rppd w=1u l=8u b=0
XR1B_78 r1b_78 r1b_79 vss rppd w=1u l=8u b=0
XR1B_79 r1b_79 r1b_80 vss rppd w=1u l=8u b=0
XR1B_80 r1b_80 r1b_81 vss rppd w=1u l=8u b=0
XR1B_81 r1b_81 r1b_82 vss rppd w=1u l=8u b=0
XR1B_82 r1b_82 r1b_83 vss rppd w=1u l=8u b=0
XR1B_83 r1b_83 r1b_84 vss rppd w=1u l=8u b=0
XR1B_84 r1b_84 r1b_85 vss rppd w=1u l=8u b=0
XR1B_85 r1b_85 r1b_86 vss rppd w=1u l=8u b=0
XR1B_86 r1b_86 r1b_87 vss rppd w=1u l=8u b=0
XR1B_87 r1b_87 r1b_88 vss rppd w=1u l=8u b=0
XR1B_88 r1b_88 r1b_89 vss rppd w=1u l=8u b=0
XR1B_89 r1b_89 r1b_90 vss rppd w=1u l=8u b=0
XR1B_90 r1b_90 r1b_91 vss rppd w=1u l=8u b=0
XR1B_91 r1b_91 r1b_92 vss rppd w=1u l=8u b=0
XR1B_92 r1b_92 r1b_93 vss rppd w=1u l=8u b=0
XR1B_93 r1b_93 r1b_94 vss rppd w=1u l=8u b=0
XR1B_94 r1b_94 r1b_95 vss rppd w=1u l=8u b=0
XR1B_95 r1b_95 r1b_96 vss rppd w=1u l=8u b=0
XR1B_96 r1b_96 r1b_97 vss rppd w=1u l=8u b=0
XR1B_97 r1b_97 r1b_98 vss rppd w=1u l=8u b=0
XR1B_98 r1b_98 r1b_99 vss rppd w=1u l=8u b=0
XR1B_99 r1b_99 r1b_100 vss rppd w=1u l=8u b=0
XR1B_100 r1b_100 r1b_101 vss rppd w=1u l=8u b=0
XR1B_101 r1b_101 r1b_102 vss rppd w=1u l=8u b=0
XR1B_102 r1b_102 r1b_103 vss rppd w=1u l=8u b=0
XR1B_103 r1b_103 r1b_104 vss rppd w=1u l=8u b=0
XR1B_104 r1b_104 r1b_105 vss rppd w=1u l=8u b=0
XR1B_105 r1b_105 r1b_106 vss rppd w=1u l=8u b=0
XR1B_106 r1b_106 r1b_107 vss rppd w=1u l=8u b=0
XR1B_107 r1b_107 r1b_108 vss rppd w=1u l=8u b=0
XR1B_108 r1b_108 r1b_109 vss rppd w=1u l=8u b=0
XR1B_109 r1b_109 r1b_110 vss rppd w=1u l=8u b=0
XR1B_110 r1b_110 r1b_111 vss rppd w=1u l=8u b=0
XR1B_111 r1b_111 r1b_112 vss rppd w=1u l=8u b=0
XR1B_112 r1b_112 r1b_113 vss rppd w=1u l=8u b=0
XR1B_113 r1b_113 r1b_114 vss rppd w=1u l=8u b=0
XR1B_114 r1b_114 r1b_115 vss rppd w=1u l=8u b=0
XR1B_115 r1b_115 r1b_116 vss rppd w=1u l=8u b=0
XR1B_116 r1b_116 r1b_117 vss rppd w=1u l=8u b=0
XR1B_117 r1b_117 r1b_118 vss rppd w=1u l=8u b=0
XR1B_118 r1b_118 r1b_119 vss rppd w=1u l=8u b=0
XR1B_119 r1b_119 r1b_120 vss rppd w=1u l=8u b=0
XR1B_120 r1b_120 r1b_121 vss rppd w=1u l=8u b=0
XR1B_121 r1b_121 r1b_122 vss rppd w=1u l=8u b=0
XR1B_122 r1b_122 r1b_123 vss rppd w=1u l=8u b=0
XR1B_123 r1b_123 r1b_124 vss rppd w=1u l=8u b=0
XR1B_124 r1b_124 r1b_125 vss rppd w=1u l=8u b=0
XR1B_125 r1b_125 r1b_126 vss rppd w=1u l=8u b=0
XR1B_126 r1b_126 r1b_127 vss rppd w=1u l=8u b=0
XR1B_127 r1b_127 r1b_128 vss rppd w=1u l=8u b=0
XR1B_128 r1b_128 r1b_129 vss rppd w=1u l=8u b=0
XR1B_129 r1b_129 r1b_130 vss rppd w=1u l=8u b=0
XR1B_130 r1b_130 r1b_131 vss rppd w=1u l=8u b=0
XR1B_131 r1b_131 r1b_132 vss rppd w=1u l=8u b=0
XR1B_132 r1b_132 r1b_133 vss rppd w=1u l=8u b=0
XR1B_133 r1b_133 r1b_134 vss rppd w=1u l=8u b=0
XR1B_134 r1b_134 r1b_135 vss rppd w=1u l=8u b=0
XR1B_135 r1b_135 r1b_136 vss rppd w=1u l=8u b=0
XR1B_136 r1b_136 r1b_137 vss rppd w=1u l=8u b=0
XR1B_137 r1b_137 r1b_138 vss rppd w=1u l=8u b=0
XR1B_138 r1b_138 r1b_139 vss rppd w=1u l=8u b=0
XR1B_139 r1b_139 r1b_140 vss rppd w=1u l=8u b=0
XR1B_140 r1b_140 r1b_141 vss rppd w=1u l=8u b=0
XR1B_141 r1b_141 r1b_142 vss rppd w=1u l=8u b=0
XR1B_142 r1b_142 r1b_143 vss rppd w=1u l=8u b=0
XR1B_143 r1b_143 r1b_144 vss rppd w=1u l=8u b=0
XR1B_144 r1b_144 r1b_145 vss rppd w=1u l=8u b=0
XR1B_145 r1b_145 r1b_146 vss rppd w=1u l=8u b=0
XR1B_146 r1b_146 r1b_147 vss rppd w=1u l=8u b=0
XR1B_147 r1b_147 r1b_148 vss rppd w=1u l=8u b=0
XR1B_148 r1b_148 r1b_149 vss rppd w=1u l=8u b=0
XR1B_149 r1b_149 r1b_150 vss rppd w=1u l=8u b=0
XR1B_150 r1b_150 r1b_151 vss rppd w=1u l=8u b=0
XR1B_151 r1b_151 r1b_152 vss rppd w=1u l=8u b=0
XR1B_152 r1b_152 r1b_153 vss rppd w=1u l=8u b=0
XR1B_153 r1b_153 r1b_154 vss rppd w=1u l=8u b=0
XR1B_154 r1b_154 r1b_155 vss rppd w=1u l=8u b=0
XR1B_155 r1b_155 r1b_156 vss rppd w=1u l=8u b=0
XR1B_156 r1b_156 r1b_157 vss rppd w=1u l=8u b=0
XR1B_157 r1b_157 r1b_158 vss rppd w=1u l=8u b=0
XR1B_158 r1b_158 r1b_159 vss rppd w=1u l=8u b=0
XR1B_159 r1b_159 r1b_160 vss rppd w=1u l=8u b=0
XR1B_160 r1b_160 r1b_161 vss rppd w=1u l=8u b=0
XR1B_161 r1b_161 r1b_162 vss rppd w=1u l=8u b=0
XR1B_162 r1b_162 r1b_163 vss rppd w=1u l=8u b=0
XR1B_163 r1b_163 r1b_164 vss rppd w=1u l=8u b=0
XR1B_164 r1b_164 r1b_165 vss rppd w=1u l=8u b=0
XR1B_165 r1b_165 r1b_166 vss rppd w=1u l=8u b=0
XR1B_166 r1b_166 r1b_167 vss rppd w=1u l=8u b=0
XR1B_167 r1b_167 r1b_168 vss rppd w=1u l=8u b=0
XR1B_168 r1b_168 r1b_169 vss rppd w=1u l=8u b=0
XR1B_169 r1b_169 r1b_170 vss rppd w=1u l=8u b=0
XR1B_170 r1b_170 r1b_171 vss rppd w=1u l=8u b=0
XR1B_171 r1b_171 r1b_172 vss rppd w=1u l=8u b=0
XR1B_172 r1b_172 r1b_173 vss rppd w=1u l=8u b=0
XR1B_173 r1b_173 r1b_174 vss rppd w=1u l=8u b=0
XR1B_174 r1b_174 r1b_175 vss rppd w=1u l=8u b=0
XR1B_175 r1b_175 r1b_176 vss rppd w=1u l=8u b=0
XR1B_176 r1b_176 r1b_177 vss rppd w=1u l=8u b=0
XR1B_177 r1b_177 r1b_178 vss rppd w=1u l=8u b=0
XR1B_178 r1b_178 r1b_179 vss rppd w=1u l=8u b=0
XR1B_179 r1b_179 r1b_180 vss rppd w=1u l=8u b=0
XR1B_180 r1b_180 r1b_181 vss rppd w=1u l=8u b=0
XR1B_181 r1b_181 r1b_182 vss rppd w=1u l=8u b=0
XR1B_182 r1b_182 r1b_183 vss rppd w=1u l=8u b=0
XR1B_183 r1b_183 r1b_184 vss rppd w=1u l=8u b=0
XR1B_184 r1b_184 r1b_185 vss rppd w=1u l=8u b=0
XR1B_185 r1b_185 r1b_186 vss rppd w=1u l=8u b=0
XR1B_186 r1b_186 r1b_187 vss rppd w=1u l=8u b=0
XR1B_187 r1b_187 r1b_188 vss rppd w=1u l=8u b=0
XR1B_188 r1b_188 r1b_189 vss rppd w=1u l=8u b=0
XR1B_189 r1b_189 r1b_190 vss rppd w=1u l=8u b=0
XR1B_190 r1b_190 r1b_191 vss rppd w=1u l=8u b=0
XR1B_191 r1b_191 r1b_192 vss rppd w=1u l=8u b=0
XR1B_192 r1b_192 r1b_193 vss rppd w=1u l=8u b=0
XR1B_193 r1b_193 r1b_194 vss rppd w=1u l=8u b=0
XR1B_194 r1b_194 r1b_195 vss rppd w=1u l=8u b=0
XR1B_195 r1b_195 r1b_196 vss rppd w=1u l=8u b=0
XR1B_196 r1b_196 r1b_197 vss rppd w=1u l=8u b=0
XR1B_197 r1b_197 r1b_198 vss rppd w=1u l=8u b=0
XR1B_198 r1b_198 r1b_199 vss rppd w=1u l=8u b=0
XR1B_199 r1b_199 r1b_200 vss rppd w=1u l=8u b=0
XR1B_200 r1b_200 r1b_201 vss rppd w=1u l=8u b=0
XR1B_201 r1b_201 r1b_202 vss rppd w=1u l=8u b=0
XR1B_202 r1b_202 r1b_203 vss rppd w=1u l=8u b=0
XR1B_203 r1b_203 r1b_204 vss rppd w=1u l=8u b=0
XR1B_204 r1b_204 r1b_205 vss rppd w=1u l=8u b=0
XR1B_205 r1b_205 r1b_206 vss rppd w=1u l=8u b=0
XR1B_206 r1b_206 r1b_207 vss rppd w=1u l=8u b=0
XR1B_207 r1b_207 r1b_208 vss rppd w=1u l=8u b=0
XR1B_208 r1b_208 r1b_209 vss rppd w=1u l=8u b=0
XR1B_209 r1b_209 r1b_210 vss rppd w=1u l=8u b=0
XR1B_210 r1b_210 r1b_211 vss rppd w=1u l=8u b=0
XR1B_211 r1b_211 r1b_212 vss rppd w=1u l=8u b=0
XR1B_212 r1b_212 r1b_213 vss rppd w=1u l=8u b=0
XR1B_213 r1b_213 r1b_214 vss rppd w=1u l=8u b=0
XR1B_214 r1b_214 r1b_215 vss rppd w=1u l=8u b=0
XR1B_215 r1b_215 r1b_216 vss rppd w=1u l=8u b=0
XR1B_216 r1b_216 r1b_217 vss rppd w=1u l=8u b=0
XR1B_217 r1b_217 r1b_218 vss rppd w=1u l=8u b=0
XR1B_218 r1b_218 r1b_219 vss rppd w=1u l=8u b=0
XR1B_219 r1b_219 r1b_220 vss rppd w=1u l=8u b=0
XR1B_220 r1b_220 r1b_221 vss rppd w=1u l=8u b=0
XR1B_221 r1b_221 r1b_222 vss rppd w=1u l=8u b=0
XR1B_222 r1b_222 r1b_223 vss rppd w=1u l=8u b=0
XR1B_223 r1b_223 r1b_224 vss rppd w=1u l=8u b=0
XR1B_224 r1b_224 r1b_225 vss rppd w=1u l=8u b=0
XR1B_225 r1b_225 r1b_226 vss rppd w=1u l=8u b=0
XR1B_226 r1b_226 r1b_227 vss rppd w=1u l=8u b=0
XR1B_227 r1b_227 r1b_228 vss rppd w=1u l=8u b=0
XR1B_228 r1b_228 r1b_229 vss rppd w=1u l=8u b=0
XR1B_229 r1b_229 r1b_230 vss rppd w=1u l=8u b=0
XR1B_230 r1b_230 r1b_231 vss rppd w=1u l=8u b=0
XR1B_231 r1b_231 r1b_232 vss rppd w=1u l=8u b=0
XR1B_232 r1b_232 r1b_233 vss rppd w=1u l=8u b=0
XR1B_233 r1b_233 r1b_234 vss rppd w=1u l=8u b=0
XR1B_234 r1b_234 r1b_235 vss rppd w=1u l=8u b=0
XR1B_235 r1b_235 r1b_236 vss rppd w=1u l=8u b=0
XR1B_236 r1b_236 r1b_237 vss rppd w=1u l=8u b=0
XR1B_237 r1b_237 r1b_238 vss rppd w=1u l=8u b=0
XR1B_238 r1b_238 r1b_239 vss rppd w=1u l=8u b=0
XR1B_239 r1b_239 r1b_240 vss rppd w=1u l=8u b=0
XR1B_240 r1b_240 r1b_241 vss rppd w=1u l=8u b=0
XR1B_241 r1b_241 r1b_242 vss rppd w=1u l=8u b=0
XR1B_242 r1b_242 r1b_243 vss rppd w=1u l=8u b=0
XR1B_243 r1b_243 r1b_244 vss rppd w=1u l=8u b=0
XR1B_244 r1b_244 r1b_245 vss rppd w=1u l=8u b=0
XR1B_245 r1b_245 r1b_246 vss rppd w=1u l=8u b=0
XR1B_246 r1b_246 r1b_247 vss rppd w=1u l=8u b=0
XR1B_247 r1b_247 r1b_248 vss rppd w=1u l=8u b=0
XR1B_248 r1b_248 r1b_249 vss rppd w=1u l=8u b=0
XR1B_249 r1b_249 r1b_250 vss rppd w=1u l=8u b=0
XR1B_250 r1b_250 r1b_251 vss rppd w=1u l=8u b=0
XR1B_251 r1b_251 r1b_252 vss rppd w=1u l=8u b=0
XR1B_252 r1b_252 r1b_253 vss rppd w=1u l=8u b=0
XR1B_253 r1b_253 r1b_254 vss rppd w=1u l=8u b=0
XR1B_254 r1b_254 r1b_255 vss rppd w=1u l=8u b=0
XR1B_255 r1b_255 r1b_256 vss rppd w=1u l=8u b=0
XR1B_256 r1b_256 r1b_257 vss rppd w=1u l=8u b=0
XR1B_257 r1b_257 r1b_258 vss rppd w=1u l=8u b=0
XR1B_258 r1b_258 r1b_259 vss rppd w=1u l=8u b=0
XR1B_259 r1b_259 r1b_260 vss rppd w=1u l=8u b=0
XR1B_260 r1b_260 vss vss rppd w=1u l=8u b=0
* --- R0: 31 units of rppd w=1u l=8u in series, vb to r0_f ---
XR0_0 vb r0_1 vss rppd w=1u l=8u b=0
XR0_1 r0_1 r0_2 vss rppd w=1u l=8u b=0
XR0_2 r0_2 r0_3 vss rppd w=1u l=8u b=0
XR0_3 r0_3 r0_4 vss rppd w=1u l=8u b=0
XR0_4 r0_4 r0_5 vss rppd w=1u l=8u b=0
XR0_5 r0_5 r0_6 vss rppd w=1u l=8u b=0
XR0_6 r0_6 r0_7 vss rppd w=1u l=8u b=0
XR0_7 r0_7 r0_8 vss rppd w=1u l=8u b=0
XR0_8 r0_8 r0_9 vss rppd w=1u l=8u b=0
XR0_9 r0_9 r0_10 vss rppd w=1u l=8u b=0
XR0_10 r0_10 r0_11 vss rppd w=1u l=8u b=0
XR0_11 r0_11 r0_12 vss rppd w=1u l=8u b=0
XR0_12 r0_12 r0_13 vss rppd w=1u l=8u b=0
XR0_13 r0_13 r0_14 vss rppd w=1u l=8u b=0
XR0_14 r0_14 r0_15 vss rppd w=1u l=8u b=0
XR0_15 r0_15 r0_16 vss rppd w=1u l=8u b=0
XR0_16 r0_16 r0_17 vss rppd w=1u l=8u b=0
XR0_17 r0_17 r0_18 vss rppd w=1u l=8u b=0
XR0_18 r0_18 r0_19 vss rppd w=1u l=8u b=0
XR0_19 r0_19 r0_20 vss rppd w=1u l=8u b=0
XR0_20 r0_20 r0_21 vss rppd w=1u l=8u b=0
XR0_21 r0_21 r0_22 vss rppd w=1u l=8u b=0
XR0_22 r0_22 r0_23 vss rppd w=1u l=8u b=0
XR0_23 r0_23 r0_24 vss rppd w=1u l=8u b=0
XR0_24 r0_24 r0_25 vss rppd w=1u l=8u b=0
XR0_25 r0_25 r0_26 vss rppd w=1u l=8u b=0
XR0_26 r0_26 r0_27 vss rppd w=1u l=8u b=0
XR0_27 r0_27 r0_28 vss rppd w=1u l=8u b=0
XR0_28 r0_28 r0_29 vss rppd w=1u l=8u b=0
XR0_29 r0_29 r0_30 vss rppd w=1u l=8u b=0
XR0_30 r0_30 r0_f vss rppd w=1u l=8u b=0
* R0's fraction: 3 units in parallel (1/3 unit), the same unit so the ratio holds over process
XR0F_0 r0_f q2 vss rppd w=1u l=8u b=0
XR0F_1 r0_f q2 vss rppd w=1u l=8u b=0
XR0F_2 r0_f q2 vss rppd w=1u l=8u b=0
Cw_va va vss 20f $ wire-load estimate
Cw_vb vb vss 20f $ wire-load estimate
Cw_q2 q2 vss 30f $ wire-load estimate
Cw_vbp vbp vss 10f $ wire-load estimate
Cw_vo vo vss 5f $ wire-load estimate
.ends daeref_core
