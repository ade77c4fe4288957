Daeref startup: supply ramp 0 -> vdd in 10 us; time from the ramp's start to vref's last entry into +-1% of final
* ============================================================
* startup.sp  start-up from a 10 us supply ramp
* ============================================================
* The run lasts 60 us, three times the 20 us limit. The final value is the mean of its last 5 us. Steps are
* held to 20 ns: against 10 ns steps the nominal runs at the three corners, 0 and 100 C read the start-up time
* within 2 ns and startup_lead_mv within 0.4 mV, in about half the time.
.include netlist/daeref.spice

* supply, ramp 0 to vdd in 10 us
Vsup  vsrc 0    pwl(0 0 10u {vdd})
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* macro and load
.include benches/inc/trim16.inc
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
save v(vref) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
tran 10n 60u 0 20n
write startup.raw v(vref) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
.endc
.end
