Core start-up crossings: V_A - V_B against core current with the vo-vbp tie opened
* ============================================================
* startcross.sp  core start-up crossings, vo-vbp tie open
* ============================================================
* vbp is driven by a slow ramp read as a quasi-static sweep, because a DC sweep from VBP = 0 stalled or settled
* in false states (an npn13G2 sourcing current, the model's thermal node at NaN) in mismatch samples at
* ss_cold, 0 C. At 4x the rate i_ambiguous_ua read 0.02 to 0.03 uA low, and at half the rate the figures
* moved by under 0.003 uA. The step is held to 2 us because the release is abrupt: at 5 us and 10 us the
* nominal run at ss_cold, 0 C stopped with "timestep too small". KLU with longer steps is faster, but each
* setting tried stopped at one crossing or another (design notes, section 8).

* core and start-up, tie opened, start-up sink through a 0 V meter
* vo is left on the core's own cap and feeds nothing measured here.
Xcore vdd 0 vo vbp va vtop      daeref_core
VMSU  vbp  vbpsu 0
Xsu   vdd 0 vbpsu va            daeref_startup

* vbp ramp, VBP = vdd - vbp
* From 0.45 V (core partly on, where the first point converges) down to 0 over 0.9 ms, held to 1.4 ms, then
* up to 0.95 V over 15.2 ms (0.0625 mV/us). Only the rising ramp is measured.
VBP   vdd  vbp   PWL(0 0.45 0.1m 0.45 1m 0 1.4m 0 16.6m 0.95)

* supply
VS    vsrc 0     {vdd}
RS    vsrc vs1   10
LS    vs1  vdd   1n

* the ladder and the bias generator as the core's loads, vtop copy (the core current) through a 0 V meter
* The buffer is left out: it loads only vtap and ib, never the core, and its output hold switching near the
* release stopped two ff_hot, 100 C samples with "timestep too small". 200 kohm takes the bias generator's
* output current in its place. Both samples read the same release margin within 0.00002 uA with the buffer
* (1 us steps) and without it (2 us steps).
VMT   vtop vtopl 0
.include benches/inc/trim16.inc
xtrim vdd 0 vtopl vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbias vdd 0 vbp ib              daeref_bias
Rib   ib   0     200k
.option method=gear reltol=1e-4

.control
tran 20u 16.6m 0 2u

* rising ramp on a 20 us grid, from point 70 (1.4 ms)
linearize i(vmt) i(vmsu) v(va) v(xcore.vb) v(vtop)
let na = length(time)
let k0 = 70
let t_start_ms = time[k0]*1e3
let n = na - k0
let ic = i(vmt)[k0,na-1]
let isink = i(vmsu)[k0,na-1]
let dv = v(va)[k0,na-1] - v(xcore.vb)[k0,na-1]
let vt = v(vtop)[k0,na-1]
* OTA offset, 3 sigma of the pair's difference: one side's 0.188 mV (pair 48u/16u 0.141 mV, load 9u/8u 0.259 mV
* x gm 0.477) times sqrt(2), so 0.80 mV
let three_sigma = 3*sqrt(2)*0.188e-3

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

* i_ambiguous: highest current below the peak where dv is under +3 sigma
* It is interpolated between the last point below and the next one, so that it does not depend on the grid.
let iamb = 0
let k = 0
while k lt kpk
  if dv[k] lt three_sigma
    let iamb = ic[k] + (ic[k+1]-ic[k])*(three_sigma-dv[k])/(dv[k+1]-dv[k])
  end
  let k = k + 1
end

* i_release: lowest current at which the start-up sink falls below the core current
* The OTA's tail is a 1:1 copy of the core current, the most its output can push against the sink.
let irel = -1
let k = 0
while k lt n
  if (irel lt 0) & (isink[k] lt ic[k]) & (ic[k] gt 1e-8)
    let irel = ic[k]
  end
  let k = k + 1
end

* crossings above the release current, the ones the loop can meet on its own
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

* report, only from the working crossing, with under 50 nA at the ramp's start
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
