Core start-up crossings: V_A - V_B against core current with the vo-vbp tie opened
* vbp is driven from vdd (VBP = vdd - vbp) by a slow ramp, read as a quasi-static sweep: from 0.45 V (the core
* partly on, where the first operating point converges) down to 0 (core off) over 0.9 ms, held to 1.4 ms, then up
* from 0 to 0.95 V over 15.2 ms (0.0625 mV/us). Only the rising ramp is measured. Rate check (tt and ss_cold,
* 0 C, nominal): at 4x this rate i_ambiguous_ua read 0.02 to 0.03 uA low; at half this rate it moves by under
* 0.003 uA, and the release current by under 0.001 uA. A DC sweep from VBP = 0 stalled, or settled in false
* states (an npn13G2 sourcing current, with the kit model's thermal node at NaN), in mismatch samples at ss_cold,
* 0 C; with the ramp every sample runs. The step is held to 2 us because the release is abrupt: at 10 us, and
* at 5 us once the buffer was resized, the nominal run at ss_cold, 0 C stopped there with "timestep too small".
* At 5 us and 2 us, where both ran, the figures agreed within 0.0001 uA.
* vo is left on its own cap (XCC inside the core); it feeds nothing measured here.
* i_first_na: the core current at the ramp's start; no figures unless it is under 50 nA.
* Core current = the vtop copy (VMT). The start-up's sink on vbp is measured through VMSU.
* zero_crossings: sign changes of V_A - V_B over the points with core current above 10 nA;
*   zero_crossings_released: those above i_release (the start-up holds vbp below it).
* i_ambiguous_ua: the highest core current, on the rising side below the peak of V_A - V_B, where
*   V_A - V_B is still below the OTA's +3 sigma offset (sigma 0.376 mV: pair 0.28 mV, load 0.52 mV x gm 0.48).
* i_release_ua: the lowest core current at which the start-up's sink on vbp falls below the core current
*   (the OTA's tail is a 1:1 copy of it, the most its output can push against the sink).
* i_sink_na: the start-up's current out of vbp at the working crossing, released (its leakage).
* State: i_core_ua and vtop_mv at the working crossing; no figures unless that is the working point.
Xcore vdd 0 vo vbp va vtop daeref_core
VMSU vbp vbpsu 0
Xsu vdd 0 vbpsu va daeref_startup
VBP vdd vbp PWL(0 0.45 0.1m 0.45 1m 0 1.4m 0 16.6m 0.95)
* supply from {vdd} through 10 ohm and 1 nH
VS vsrc 0 {vdd}
RS vsrc vs1 10
LS vs1 vdd 1n
* vtop copy current measured through VMT (0 V) into the ladder
VMT vtop vtopl 0
* the rest of the macro as the top level wires it: the ladder at code 16 (pins through 1 kohm),
* the bias generator on vbp, the buffer on the tap with 10 pF on its output
.include benches/inc/trim16.inc
xtrim vdd 0 vtopl vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbias vdd 0 vbp ib daeref_bias
xbuf  vtap vref vref vdd 0 ib daeref_buffer
Cload vref 0 10p
.option method=gear reltol=1e-4
.control
tran 20u 16.6m 0 2u
* onto a 20 us grid (1.25 mV of VBP a point); the rising ramp starts at 1.4 ms, point 70
linearize i(vmt) i(vmsu) v(va) v(xcore.vb) v(vtop)
let na = length(time)
let k0 = 70
let t_start_ms = time[k0]*1e3
let n = na - k0
let ic = i(vmt)[k0,na-1]
let isink = i(vmsu)[k0,na-1]
let dv = v(va)[k0,na-1] - v(xcore.vb)[k0,na-1]
let vt = v(vtop)[k0,na-1]
let three_sigma = 3*0.376e-3
* zero crossings above 10 nA, and the last (working) one
let nz = 0
let icross = 0
let vcross = 0
let scross = 0
let k = 1
while k lt n
  if (ic[k] gt 1e-8) & (ic[k-1] gt 1e-8)
    if ((dv[k] gt 0) & (dv[k-1] le 0)) | ((dv[k] le 0) & (dv[k-1] gt 0))
      let nz = nz + 1
      let icross = ic[k-1] + (ic[k]-ic[k-1])*dv[k-1]/(dv[k-1]-dv[k])
      let vcross = vt[k-1] + (vt[k]-vt[k-1])*dv[k-1]/(dv[k-1]-dv[k])
      let scross = isink[k-1] + (isink[k]-isink[k-1])*dv[k-1]/(dv[k-1]-dv[k])
    end
  end
  let k = k + 1
end
* peak of V_A - V_B below the working crossing
let kpk = 0
let dvpk = -1
let k = 0
while k lt n
  if (ic[k] lt icross) & (dv[k] gt dvpk)
    let dvpk = dv[k]
    let kpk = k
  end
  let k = k + 1
end
* i_ambiguous: highest current up to the peak with dv below +3 sigma, interpolated between the last point
* below and the next one (the peak itself is above), so that it does not depend on the grid
let iamb = 0
let k = 0
while k lt kpk
  if dv[k] lt three_sigma
    let iamb = ic[k] + (ic[k+1]-ic[k])*(three_sigma-dv[k])/(dv[k+1]-dv[k])
  end
  let k = k + 1
end
* i_release: lowest current at which the start-up sink falls below the core current
let irel = -1
let k = 0
while k lt n
  if (irel lt 0) & (isink[k] lt ic[k]) & (ic[k] gt 1e-8)
    let irel = ic[k]
  end
  let k = k + 1
end
* crossings above the release current: the ones the loop can meet on its own (must be one)
let nzr = 0
let k = 1
while k lt n
  if (ic[k-1] ge irel) & (irel gt 0)
    if ((dv[k] gt 0) & (dv[k-1] le 0)) | ((dv[k] le 0) & (dv[k-1] gt 0))
      let nzr = nzr + 1
    end
  end
  let k = k + 1
end
let zero_crossings_released = nzr
let i_core_ua = icross*1e6
let vtop_mv = vcross*1e3
let zero_crossings = nz
let i_ambiguous_ua = iamb*1e6
let i_release_ua = irel*1e6
let dv_peak_mv = dvpk*1e3
echo "i_core_ua = $&i_core_ua"
echo "vtop_mv = $&vtop_mv"
echo "dv_peak_mv = $&dv_peak_mv"
let i_first_na = ic[0]*1e9
echo "i_first_na = $&i_first_na"
echo "t_start_ms = $&t_start_ms"
let ok = (i_core_ua gt 1.4) & (i_core_ua lt 2.6) & (vtop_mv gt 370) & (vtop_mv lt 460) & (i_first_na lt 50) & (abs(t_start_ms - 1.4) lt 1e-6)
if ok
  echo "zero_crossings = $&zero_crossings"
  echo "zero_crossings_released = $&zero_crossings_released"
  echo "i_ambiguous_ua = $&i_ambiguous_ua"
  if irel gt 0
    echo "i_release_ua = $&i_release_ua"
    let release_margin_ua = i_release_ua - i_ambiguous_ua
    echo "release_margin_ua = $&release_margin_ua"
    let i_sink_na = scross*1e9
    echo "i_sink_na = $&i_sink_na"
  else
    echo "error: the start-up never releases"
  end
else
  echo "error: no working crossing (i_core_ua $&i_core_ua, vtop_mv $&vtop_mv)"
end
.endc
.end
