* ============================================================
* daeref_startup.spice  start-up of the Banba core
* ============================================================
.subckt daeref_startup vdd vss vbp va

* ---- Q1 current sense
* Q1 has 32 instances. Two sense instances carry I_Q1/16, as one did beside 16, so every current below keeps
* its value. Separate instances, so that each takes its own area draw.
XQM1  nq  va  vss vss npn13G2 Nx=1                     $ base current under 1 nA from va
XQM2  nq  va  vss vss npn13G2 Nx=1                     $ as XQM1, its own area draw
XMQ   nq  nq  vdd vdd sg13_lv_pmos w=0.5u  l=4u   ng=1 $ diode: holds the collectors at vdd - V_SG, never saturated
XMQC  nn  nq  vdd vdd sg13_lv_pmos w=0.5u  l=4u   ng=1 $ 1:1 copy, gm/ID about 25
XMN1  nn  nn  vss vss sg13_lv_nmos w=0.5u  l=4u   ng=1 $ diode, weak inversion
XMN2  x   nn  vss vss sg13_lv_nmos w=1u    l=4u   ng=1 $ x2 copy: trips where I_Q1/16 is half of XMPU's current

* ---- release hysteresis
* Once released, y adds a x14 copy, so the block re-arms only when I_Q1 falls to an eighth of its release
* value: va 56 to 100 mV lower. The switch sits below the copy, so that while the block acts its leakage
* passes a stack.
* XMHV keeps the copy out until va rises. The supply ramp starts with x low and y high, and at 100 C the
* copy's own off current (about 50 nA at ff) held x against XMPU until vdd reached 0.9 to 1.1 V, so the
* block began forcing late and the core overshot.
XMH   x   nn  h   vss sg13_lv_nmos w=7u    l=4u   ng=1 $ x14 copy
XMHS  h   y   hv  vss sg13_lv_nmos w=1u    l=4u   ng=1 $ on once released; l=4u slows the snap at the release
XMHV  hv  va  vss vss sg13_lv_nmos w=1u    l=1u   ng=1 $ off while va is at 0

* ---- release threshold
* XMPU is one l=40u device split in four: about 15 nA at V_SG 0.6 V (tt, 27 C) and 150 nA at V_SG 0.86 V
* (ff, 1.32 V, 100 C), fully on while va is at 0.
XMPU1 x   va  pu1 vdd sg13_lv_pmos w=0.15u l=10u  ng=1
XMPU2 pu1 va  pu2 vdd sg13_lv_pmos w=0.15u l=10u  ng=1
XMPU3 pu2 va  pu3 vdd sg13_lv_pmos w=0.15u l=10u  ng=1
XMPU4 pu3 va  vdd vdd sg13_lv_pmos w=0.15u l=10u  ng=1

* ---- release logic
* XMIP and XMZN are weak, so y rises and z falls more slowly at the release. With 0.3u/1u devices two of five
* startcross samples at tt, 0 C stopped with "timestep too small" at Q1 as the block let go.
XMIN  y   x   vss vss sg13_lv_nmos w=0.3u  l=1u   ng=1 $ no static current: x sits at a rail
XMIP  y   x   vdd vdd sg13_lv_pmos w=0.15u l=4u   ng=1 $ weak: a soft release
XMZN  z   y   vss vss sg13_lv_nmos w=0.15u l=4u   ng=1 $ z is high while the block acts; weak, as XMIP
XMZP  z   y   vdd vdd sg13_lv_pmos w=0.15u l=10u  ng=1 $ weak: re-arming, z rises over some 0.4 us
XCZ   z   vss cap_cmim w=7u l=7u                     $ so XMRS joins r's 20 pF of gate to vbp gently

* ---- forced current: diode of 3.5 mirror units
* XMR is fourteen of the units' 9u/16u fingers. With the drop across XMRS each unit copies 2.07 uA at tt, 0 C
* (final 1.86 uA), 1.53 to 1.70 uA at ss and 2.87 to 2.99 uA at ff (block alone, va at 0), above the release
* current at every corner. Fewer fingers overshoot at tt, 0 C, and more slow the start at ss.
XMR   r   r   vdd vdd sg13_lv_pmos w=126u  l=16u  ng=14 $ 3.5 units in the units' own finger
XMRS  r   z   vbp vss sg13_lv_nmos w=4u    l=0.5u ng=1 $ off, its gate sits 0.5 V or more below vbp
* Once released, r would float on XMR's gate and the leakages: the psrr bench's op at ss_cold, 1.14 V settled with r at
* 0.80 V and a 0.3 mV higher vref than a power-up gives. XMRP ties r to vdd there, so XMR is off.
XMRP  r   z   vdd vdd sg13_lv_pmos w=0.5u  l=0.5u ng=1 $ on once released, off while z is high

* ---- forced current: resistor to vss
* Keep the switch between vbp and the string: the string's 45 fF to the substrate on vbp cost 3 dB of supply
* rejection at 1 MHz.
XMLS  rt  y   vbp vdd sg13_lv_pmos w=4u    l=0.5u ng=1 $ a few kohm at V_SG 0.63 V (ss, 1.14 V, 0 C)
XRL1  rt  rl1 vss rppd w=1u l=154u b=0                 $ three units, about 120 kohm: 6 to 7 uA at tt
XRL2  rl1 rl2 vss rppd w=1u l=154u b=0
XRL3  rl2 vss vss rppd w=1u l=154u b=0

* ---- wire-load estimates
Cw_x   x   vss 2f
Cw_h   h   vss 1f
Cw_y   y   vss 2f
Cw_z   z   vss 3f
Cw_r   r   vss 5f
Cw_hv  hv  vss 1f
Cw_rt  rt  vss 2f
.ends daeref_startup
