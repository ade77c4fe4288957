Daeref psrr: supply rejection from the macro's vdd pin to vref, output impedance, trim pin capacitance
* ============================================================
* psrr.sp  supply rejection, output impedance, pin capacitance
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

* test currents into two trim pins, one held low and one high by its 1 kohm
Icin0 0    cin0  dc 0 ac 0
Vcin0 cin0 trim0 0
Icin4 0    cin4  dc 0 ac 0
Vcin4 cin4 trim4 0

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

* trim pin capacitance, each pin alone
alter Izout acmag = 0
alter Icin0 acmag = 1
ac dec 10 100k 10meg
write psrr_trim0.raw v(trim0) i(vcin0)
alter Icin0 acmag = 0
alter Icin4 acmag = 1
ac dec 10 100k 10meg
write psrr_trim4.raw v(trim4) i(vcin4)
.endc
.end
