* ============================================================
* daeref_buffer.spice  three-stage unity-gain output buffer
* ============================================================
* Cascode-Miller three-stage amplifier after Tan and Ki (JSSC 2015) at Ib = 2.5 uA, drawn out of ib by the
* bias generator. Stage one is a folded cascode with a PMOS pair in weak inversion (inp on the o1 side), stage
* two (M9 into M10/M11 against M12) is non-inverting onto o2, and the push-pull output has M13 on o2 and M14
* on o1 as the feedforward path. Cm returns the output current into f2, the source of cascode M6. Ra-Ca
* lowers o2's impedance at high frequency only.
* Stage one runs at three times Ib and Cm is three times larger than in the first cut, so the white noise
* falls by sqrt(3) at the same unity-gain frequency. At tt it draws about 68 uA from vdd (27 Ib), including
* the Ib drawn out of ib.
* Figures beside the devices are gm/ID in 1/V from the project's tables (data/gmid, tt, 27 C).
.subckt daeref_buffer inp inn out vdd vss ib

* ---- bias sources from node ib ------------------------------
* unit finger w=8.05u l=6u per Ib/2, gm/ID 11.5, long for copy accuracy
XMB  ib   ib   vdd  vdd  sg13_lv_pmos w=16.1u  l=6u   ng=2  $ diode, one Ib
XMT  tail ib   vdd  vdd  sg13_lv_pmos w=48.3u  l=6u   ng=6  $ tail, 3 Ib
XMBC vcas ib   vdd  vdd  sg13_lv_pmos w=32.2u  l=6u   ng=4  $ 2 Ib into Rb and M21: vbn comes up sooner at power-up
XM12 o2   ib   vdd  vdd  sg13_lv_pmos w=16.1u  l=6u   ng=2  $ second-stage source, one Ib

* ---- input pair ---------------------------------------------
* 1.5 Ib each at gm/ID 25.6 (V_SG 0.34 V) keeps the tail in saturation with 500 mV in at ss, 0 C, 1.14 V.
* 60 um2 each: 0.40 mV sigma. Short and no wider: the gate capacitance on the 240 kohm source slowed the
* rising step (570 ns with 90u/1u) and lifted the noise near 1 MHz (47 uVrms with 90u/2u).
* Own n-well tied to the tail.
XM1  f1   inn  tail tail sg13_lv_pmos w=60u    l=1u   ng=6
XM2  f2   inp  tail tail sg13_lv_pmos w=60u    l=1u   ng=6

* ---- folding sinks ------------------------------------------
* 6 Ib each, three times the M21 diode in equal fingers, gm/ID 8.8 (gm3 = 1.4 gm1); 231 um2 each.
* Keep l at 11u: at 22u their gate capacitance held stage one off for 1.5 us after the bias came up.
XM3  f1   vbn  vss  vss  sg13_lv_nmos w=21u    l=11u  ng=12
XM4  f2   vbn  vss  vss  sg13_lv_nmos w=21u    l=11u  ng=12
XM21 vbn  vbn  vss  vss  sg13_lv_nmos w=7u     l=11u  ng=4  $ diode at 2 Ib

* ---- cascode gate -------------------------------------------
* Rb lifts vcas 0.15 V above vbn (30 kohm at 2 Ib), so the sinks keep V_DS 0.27 V at tt and 0.25 V at
* ss, 0 C. Cbc shunts the noise of MBC and Rb off vcas; without it they gave 23 uVrms.
XRB1 vcas rb1  vss  rppd w=1u l=38.5u b=0
XRB2 rb1  rb2  vss  rppd w=1u l=38.5u b=0
XRB3 rb2  vbn  vss  rppd w=1u l=38.5u b=0
XCBC vcas vss  cap_cmim  w=20u    l=133.15u     $ 4 pF, drawn tall and narrow

* ---- cascodes -----------------------------------------------
* 4.5 Ib each, gm/ID 23, gm6 = 260 uS = 2.7 gm1
XM5  d5   vcas f1   vss  sg13_lv_nmos w=30u    l=1u   ng=6
XM6  o1   vcas f2   vss  sg13_lv_nmos w=30u    l=1u   ng=6

* ---- mirror load --------------------------------------------
* 4.5 Ib each, gm/ID 8.6 (V_SG 0.55 V); 216 um2 each
XM7  d5   d5   vdd  vdd  sg13_lv_pmos w=36u    l=6u   ng=6
XM8  o1   d5   vdd  vdd  sg13_lv_pmos w=36u    l=6u   ng=6

* ---- second stage -------------------------------------------
* M9 carries Ib at M7's V_SG, so o1 rests at d5 (no systematic offset). It is short because o1's
* capacitance, mostly M14's gate, sets the second pole.
XM9  d9   o1   vdd  vdd  sg13_lv_pmos w=0.81u  l=0.5u ng=1  $ gm/ID 10
XM10 d9   d9   vss  vss  sg13_lv_nmos w=5.4u   l=4u   ng=1  $ gm/ID 15, long for o2's gain
XM11 o2   d9   vss  vss  sg13_lv_nmos w=5.4u   l=4u   ng=1

* ---- output stage -------------------------------------------
* 12 Ib, 10.7 Ib at tt through MSW. During the supply ramp o1 lags vdd and M14 would charge the load
* before the bias is up, so MSW opens M14's source until the mirror load carries current (its gate is d5,
* not ib, so it closes only once stage one steers o1). MPU keeps o1 within a diode drop of d5.
* Tie MPU to d5, not ib: when the folding sinks come up, M6 pulls o1 to ground long before the loads'
* gates let d5 fall, and with o1 at ground M14 drove vref 20 to 36% over final as MSW closed. In
* operation o1 rests 5 to 29 mV above d5, so MPU is reverse biased. Keep MPU at 4u/1u: at 1u/2u M6
* still pulled o1 600 mV under d5 when hot, and the drawn buffer rose 7% over final at tt, 100 C.
XM13 out  o2   vss  vss  sg13_lv_nmos w=25.8u  l=3u   ng=3  $ three 8.6u/3u units, gm/ID 12
XM14 out  o1   s14  vdd  sg13_lv_pmos w=9.72u  l=0.5u ng=12 $ twelve M9 fingers, gm/ID 10
XMSW s14  d5   vdd  vdd  sg13_lv_pmos w=48u    l=0.13u ng=12 $ triode at M7's V_SG, 8 mV drop at tt
XMPU o1   o1   d5   vdd  sg13_lv_pmos w=4u     l=1u   ng=1  $ diode from d5, sources M6's pull when hot

* ---- compensation -------------------------------------------
XCM  out  f2   cap_cmim  w=64.8u  l=64.8u      $ Cm 6.3 pF
XRA  o2   ra   vss  rppd w=1u l=8u b=0          $ Ra 2.1 kohm
XCA  ra   vss  cap_cmim  w=63.2u  l=63.2u      $ Ca 6 pF

.ends daeref_buffer
