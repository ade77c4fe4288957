Daeref psrr: ripple on the supply source; rejection from the macro's vdd pin to vref
* ============================================================
* psrr.sp  supply rejection, vdd pin to vref
* ============================================================
.include netlist/daeref.spice

* supply with 1 V of AC ripple
Vsup  vsrc 0    dc {vdd} ac 1
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* macro and load
.include benches/inc/trim16.inc
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
* operating point the AC run linearises around
op
write psrr_op.raw v(vref) v(xdut.va) v(xdut.vtop)
ac dec 40 1 100meg
write psrr_ac.raw v(vref) v(vdd)
.endc
.end
