Daeref supply_step: the settled macro at code 16, 50 mV supply steps up and down with 10 ns edges at the source
* ============================================================
* supply_step.sp  output kick from 50 mV supply steps
* ============================================================
* The steps are made at the source, so they reach the macro's pin through the bench's 10 ohm and 1 nH. The
* trim4 pin is held from the same source, as a pad driver on the shared rail would hold it. The macro is
* settled by 38 us (start-up at most 14 us at ss_cold). Each step is held 10 us, so that the tap's filter
* (about 1 us at ss_cold) has settled well inside 0.1% over the 2 us read before the next edge.

* supply, ramp 0 to vdd in 10 us, +50 mV at 40 us, back at 50 us
Vsup  vsrc 0    pwl(0 0 10u {vdd} 40u {vdd} 40.01u {vdd+0.05} 50u {vdd+0.05} 50.01u {vdd})
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* macro and load
.include netlist/daeref.spice
.include benches/inc/trim16.inc
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
save v(vref) v(vdd) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
tran 2n 60u 0 10n
write supply_step.raw v(vref) v(vdd) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
.endc
.end
