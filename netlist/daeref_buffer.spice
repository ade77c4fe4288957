* ============================================================
* daeref_buffer.spice  three-stage unity-gain output buffer
* ============================================================
* After Tan and Ki, "A Cascode Miller-Compensated Three-Stage Amplifier With Local Impedance Attenuation for
* Optimized Complex-Pole Control", IEEE JSSC 50(2), 2015, at Ib = 2.5 uA. Stage one and Cm are three times the
* first cut, so the white noise falls by sqrt(3) at the same unity-gain frequency.
* Figures beside the devices are gm/ID in 1/V from the project's tables (data/gmid, tt, 27 C).
.subckt daeref_buffer inp inn out vdd vss ib

* ------------------------------------------------------------
* Bias sources from ib
* ------------------------------------------------------------
* unit finger w=8.05u l=6u per Ib/2, gm/ID 11.5, long for copy accuracy
XMB  ib   ib   vdd  vdd  sg13_lv_pmos w=16.1u  l=6u   ng=2  $ diode, one Ib
XMT  tail ib   vdd  vdd  sg13_lv_pmos w=48.3u  l=6u   ng=6  $ tail, 3 Ib
XMBC vcas ib   vdd  vdd  sg13_lv_pmos w=32.2u  l=6u   ng=4  $ 2 Ib into Rb and M21: vbn comes up sooner at power-up
XM12 o2   ib   vdd  vdd  sg13_lv_pmos w=16.1u  l=6u   ng=2  $ second-stage source, one Ib

* ------------------------------------------------------------
* Stage one: folded cascode
* ------------------------------------------------------------
* input pair, own n-well tied to the tail
* Keep the pair short and no wider. Its gate capacitance on the 240 kohm source slowed the rising step
* (570 ns with 90u/1u) and lifted the noise near 1 MHz (47 uVrms with 90u/2u).
XM1  f1   inn  tail tail sg13_lv_pmos w=60u    l=1u   ng=6  $ 1.5 Ib, gm/ID 25.6, V_SG 0.34 V: headroom at 500 mV, ss
XM2  f2   inp  tail tail sg13_lv_pmos w=60u    l=1u   ng=6  $ 60 um2: 0.40 mV sigma

* folding sinks
* Keep l at 11u: at 22u their gate capacitance held stage one off for 1.5 us after the bias came up.
XM3  f1   vbn  vss  vss  sg13_lv_nmos w=21u    l=11u  ng=12 $ 6 Ib, gm/ID 8.8 (gm3 = 1.4 gm1), 231 um2
XM4  f2   vbn  vss  vss  sg13_lv_nmos w=21u    l=11u  ng=12 $ as M3: three times M21 in equal fingers
XM21 vbn  vbn  vss  vss  sg13_lv_nmos w=7u     l=11u  ng=4  $ diode at 2 Ib

* cascode gate
* Cbc shunts the noise of MBC and Rb off vcas. Without it they gave 23 uVrms.
XRB1 vcas rb1  vss  rppd w=1u l=38.5u b=0                   $ Rb 30 kohm at 2 Ib: vcas 0.15 V above vbn
XRB2 rb1  rb2  vss  rppd w=1u l=38.5u b=0                   $ straight segments, as drawn
XRB3 rb2  vbn  vss  rppd w=1u l=38.5u b=0                   $ sinks keep V_DS 0.27 V at tt, 0.25 V at ss, 0 C
XCBC vcas vss  cap_cmim  w=20u    l=133.15u     $ 4 pF, drawn tall and narrow

* cascodes
XM5  d5   vcas f1   vss  sg13_lv_nmos w=30u    l=1u   ng=6  $ 4.5 Ib, gm/ID 23
XM6  o1   vcas f2   vss  sg13_lv_nmos w=30u    l=1u   ng=6  $ gm6 = 260 uS = 2.7 gm1, low impedance for Cm

* mirror load
XM7  d5   d5   vdd  vdd  sg13_lv_pmos w=36u    l=6u   ng=6  $ 4.5 Ib, gm/ID 8.6 (V_SG 0.55 V), 216 um2
XM8  o1   d5   vdd  vdd  sg13_lv_pmos w=36u    l=6u   ng=6  $ as M7

* ------------------------------------------------------------
* Stage two: M9 into M10/M11 against M12, non-inverting
* ------------------------------------------------------------
XM9  d9   o1   vdd  vdd  sg13_lv_pmos w=0.81u  l=0.5u ng=1  $ Ib at M7's V_SG, so o1 rests at d5; short for o1's pole
XM10 d9   d9   vss  vss  sg13_lv_nmos w=5.4u   l=4u   ng=1  $ gm/ID 15, long for o2's gain
XM11 o2   d9   vss  vss  sg13_lv_nmos w=5.4u   l=4u   ng=1  $ as M10

* ------------------------------------------------------------
* Output stage: push-pull, M14 on o1 the feedforward path
* ------------------------------------------------------------
* During the supply ramp o1 lags vdd and M14 would charge the load before the bias is up, so MSW opens M14's
* source until the mirror load carries current. Its gate is d5, not ib, so it closes only once stage one
* steers o1.
* Tie MPU to d5, not ib. When the folding sinks come up, M6 pulls o1 to ground long before d5 falls, and with
* o1 at ground M14 drove vref 20 to 36% over final as MSW closed. In operation o1 rests 5 to 29 mV above d5
* and MPU is reverse biased.
XM13 out  o2   vss  vss  sg13_lv_nmos w=25.8u  l=3u   ng=3  $ three 8.6u/3u units, 12 Ib, gm/ID 12
XM14 out  o1   s14  vdd  sg13_lv_pmos w=9.72u  l=0.5u ng=12 $ twelve M9 fingers, 10.7 Ib at tt, gm/ID 10
XMSW s14  d5   vdd  vdd  sg13_lv_pmos w=48u    l=0.13u ng=12 $ triode at M7's V_SG, 8 mV drop at tt
XMPU o1   o1   d5   vdd  sg13_lv_pmos w=4u     l=1u   ng=1  $ diode from d5; at 1u/2u vref rose 7% over final hot

* ------------------------------------------------------------
* Output hold during power-up
* ------------------------------------------------------------
* Until vbn is up the folding sinks carry nothing, so the tail current lifts f2 and Cm lifts the floating
* output with it. When the sinks come on, f2 falls and drags vref down (198 to 33 mV at tt, 0 C). x stays at
* vdd until two sink fingers conduct. Meanwhile XMCL holds out at vss and XMHO holds o1 at vdd, so M14 is off,
* o2 comes up and M13 is biased when the output is let go. XMCX ties x to vdd during the ramp, where XMPX
* alone is too weak, and slows its fall. Keep XMCX at three fingers or more. With two, x let go at ss with bcs
* passives, 1.14 V, 0 C while d5 was still falling, so o1 collapsed and vref fell 7.5 mV after overshooting.
XMPX x    vss  vdd  vdd  sg13_lv_pmos w=0.3u   l=10u  ng=1  $ about 1 uA at tt, always on
XMDX x    vbn  vss  vss  sg13_lv_nmos w=3.5u   l=11u  ng=2  $ two sink fingers, 2.5 uA at the working vbn: x 40 to 72 mV
XMCX vdd  x    vdd  vdd  sg13_lv_pmos w=15u    l=5u   ng=3  $ gate capacitance, 75 um2
XMIP xb   x    vdd  vdd  sg13_lv_pmos w=0.5u   l=0.5u ng=1  $ inverter, no static current with x low
XMIN xb   x    vss  vss  sg13_lv_nmos w=0.5u   l=0.5u ng=1  $ pulls xb low while x holds, so XMHO holds o1
XMCL out  x    vss  vss  sg13_lv_nmos w=16u    l=0.5u ng=4  $ sinks M14's leakage at ff, 100 C with x near 0.3 V
XMHO o1   xb   vdd  vdd  sg13_lv_pmos w=2u     l=0.13u ng=1 $ beats M6's 6 Ib; off in operation

* ------------------------------------------------------------
* Compensation
* ------------------------------------------------------------
* Cm returns the output current into f2, the source of M6. Ra-Ca lowers o2's impedance at high frequency only.
XCM  out  f2   cap_cmim  w=64.8u  l=64.8u      $ Cm 6.3 pF
XRA  o2   ra   vss  rppd w=1u l=8u b=0          $ Ra 2.1 kohm
XCA  ra   vss  cap_cmim  w=63.2u  l=63.2u      $ Ca 6 pF

.ends daeref_buffer
