Daeref psrr: ripple on the supply source; rejection from the macro's vdd pin to vref, then output impedance
* ============================================================
* psrr.sp  supply rejection and output impedance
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

* test current into vref, read back through a 0 V source
Izout 0    zin  dc 0 ac 0
Vzout zin  vref 0

.control
* operating point the AC runs linearise around
op
write psrr_op.raw v(vref) v(xdut.va) v(xdut.vtop)

* supply rejection
ac dec 40 1 100meg
write psrr_ac.raw v(vref) v(vdd)

* output impedance: the current source drives, the supply is quiet
alter Vsup acmag = 0
alter Izout acmag = 1
ac dec 40 1 100meg
write psrr_zout.raw v(vref) i(vzout)
.endc
.end
