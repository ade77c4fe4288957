Daeref idle: the macro from a 10 us supply ramp to 60 us; idle current and output from the transient
* ============================================================
* idle.sp  supply current and output at code 16
* ============================================================
.include netlist/daeref.spice

* supply through package and rail
Vsup  vsrc 0    pwl(0 0 10u {vdd})
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* macro and load
.include benches/inc/trim16.inc
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
save v(vref) i(Vsup) v(xdut.va) v(xdut.vtop) v(xdut.vbp) v(xdut.vtap)
tran 20n 60u
write idle.raw v(vref) i(vsup) v(xdut.va) v(xdut.vtop) v(xdut.vbp) v(xdut.vtap)
.endc
.end
