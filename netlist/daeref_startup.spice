* daeref_startup: start-up of the Banba core; holds vbp down until the Q1 diodes carry current.
* How it works: XQM is one more npn13G2 on node A (va), so its collector current is one Q1 instance's,
* I_Q1/16: it is near zero while the core runs below the diode knee (where the OTA's offset, not the diodes,
* would set the loop's sign) and about 52 nA at the working point. XMQ/XMQC and XMN1/XMN2 copy it (x2) onto
* node x against XMPU, a weak PMOS whose gate is va (fully on while the core is off, weaker as va rises).
* While x is high, the inverter XMIN/XMIP holds y at vss and the PMOS XMS pulls vbp down, so the core current
* rises; once 2 x I_Q1/16 exceeds XMPU's current (core current about 1.13 uA, 60% of nominal, at tt), x falls to
* vss, y rises to vdd and XMS is off with its gate 0.4 V above its source (vbp): leakage in the pA.
* Its own current at tt after start: about 0.12 uA (2 x I_Q1/16 + XMPU's 15 nA); 0.26 uA at ff, 1.32 V, 100 C.
* Release against the ambiguous current (startcross): 0.98/0.70 uA at ss_cold, 1.13/0.67 at tt, 1.40/0.16 at ff_hot.
* Sized from ngspice DC sweeps of the core with the vo-vbp tie opened (startcross) and the gm/ID tables.
.subckt daeref_startup vdd vss vbp va
XQM  nq  va  vss vss npn13G2 Nx=1 $ senses the Q1 current: one Q1 instance's collector current; its base draws I_C/beta from va, under 0.5 nA
XMQ  nq  nq  vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ diode: keeps XQM's collector at vdd - V_SG (about 0.8 V), never saturated, so its base draws no extra current from va
XMQC nn  nq  vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ 1:1 copy, weak inversion (gm/ID about 25)
XMN1 nn  nn  vss vss sg13_lv_nmos w=0.5u l=4u ng=1 $ NMOS diode, weak inversion
XMN2 x   nn  vss vss sg13_lv_nmos w=1u l=4u ng=1 $ x2 copy: release where I_Q1/16 equals half of XMPU's current, about 8 nA at tt
* XMPU: weak pull-up, four w=0.15u l=10u in series (one l=40u device): about 15 nA at V_SG 0.6 V (tt, 27 C) and
* 150 nA at V_SG 0.86 V (ff, 1.32 V, 100 C); fully on with va at 0 (core off)
XMPU1 x   va  pu1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMPU2 pu1 va  pu2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMPU3 pu2 va  pu3 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMPU4 pu3 va  vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
XMIN y   x   vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ inverter; no static current (x sits at vss or vdd)
XMIP y   x   vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ inverter
XMS  vss y   vbp vdd sg13_lv_pmos w=2u l=1u ng=1 $ the pull-down on vbp (source vbp, drain vss): pulls vbp to about |V_TP|, the mirror then at V_SG >= 0.6 V; off: V_GS = vdd - vbp > 0.4 V
Cw_x x vss 2f $ wire-load estimate
Cw_y y vss 2f $ wire-load estimate
.ends daeref_startup
