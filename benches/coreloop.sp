Core loop: return ratio at the vo-vbp tie by double injection (Middlebrook)
* ============================================================
* coreloop.sp  core loop gain, double injection at vo-vbp
* ============================================================
* Run 1 (voltage) gives Tv = -v(vo)/v(vbp) and run 2 (current) gives Ti = i_driver/i_load, so
* T = (Tv Ti - 1)/(Tv + Ti + 2). T > 0 at 10 Hz is negative feedback (loop_sign = -1).

* core and start-up, tie opened
Xcore vdd 0 vo vbp va vtop      daeref_core
Xsu   vdd 0 vbp va              daeref_startup
VINJ  vbp  vo    dc 0 ac 1
IINJ  0    vo    dc 0 ac 0

* supply
VS    vsrc 0     {vdd}
RS    vsrc vs1   10
LS    vs1  vdd   1n

* rest of the macro as loads, vtop copy through a 0 V meter
VMT   vtop vtopl 0
.include benches/inc/trim16.inc
xtrim vdd 0 vtopl vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbias vdd 0 vbp ib              daeref_bias
xbuf  vtap vref vref vdd 0 ib   daeref_buffer
Cload vref 0     10p

.nodeset v(vbp)=0.75 v(vo)=0.75 v(va)=0.55 v(xcore.vb)=0.55
* rshunt=1e12 (1 pA/V on every node) lets the core-off point converge, with near-floating strings and pA in
* the diodes. At the working point it adds under 1 pA against 57 nA a diode.
.option method=gear reltol=1e-4 rshunt=1e12

.control
* operating point
op
let icore = i(vmt)
let i_core_ua = icore*1e6
let vtop_mv = v(vtop)*1e3
echo "i_core_ua = $&i_core_ua"
echo "vtop_mv = $&vtop_mv"
let ok = (i_core_ua gt 1.4) & (i_core_ua lt 2.6) & (vtop_mv gt 370) & (vtop_mv lt 460)
set state_ok = 0
if ok
  set state_ok = 1
end

* run 1, voltage injection
ac dec 20 1 1g
let tv = -v(vo)/v(vbp)

* run 2, current injection
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 20 1 1g
let iload = -i(vinj)
let ti = (1 - iload)/iload

* return ratio and margin
let tret = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tret)
let tph = cph(tret)*180/pi
let tre = real(tret)
meas ac t10_db find tdb at=10
meas ac tre10 find tre at=10
meas ac fc_hz when tdb=0
meas ac phc find tph when tdb=0
let pm = 180 + phc
let fc_khz = fc_hz/1e3

* report
if tre10 gt 0
  let loop_sign = -1
else
  let loop_sign = 1
end
echo "loop_sign = $&loop_sign"
echo "t10_db = $&t10_db"
echo "fc_khz = $&fc_khz"
if $state_ok eq 1
  if loop_sign lt 0
    echo "pm_deg = $&pm"
  else
    echo "error: the core loop is positive at 10 Hz"
  end
else
  echo "error: core not at its working point"
end
.endc
.end
