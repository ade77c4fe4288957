Daeref spread: the untrimmed output at code 16 from a 10 us supply ramp, read at 25 to 30 us
* ============================================================
* spread.sp  untrimmed output at code 16 after power-up
* ============================================================
* The output is read as a part is first powered, from a supply ramp rather than an operating point, so a
* mismatch sample that would settle in a false state shows it in its state figures.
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
save v(vref) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
tran 50n 30u
write spread.raw v(vref) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
.endc
.end
