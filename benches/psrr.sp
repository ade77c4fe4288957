Daeref psrr: ripple on the supply source; rejection from the macro's vdd pin to vref
* Supply through 10 ohm and 1 nH with a 1 V AC ripple on the source; trim at code 16; 10 pF on vref.
* The operating point that the AC run linearises around is written and its state checked (daeref.post).
.include netlist/daeref.spice
Vsup vsrc 0 dc {vdd} ac 1
Rsup vsrc vl 10
Lsup vl vdd 1n
.include benches/inc/trim16.inc
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0 10p
.control
op
write psrr_op.raw v(vref) v(xdut.va) v(xdut.vtop)
ac dec 20 10 100meg
write psrr_ac.raw v(vref) v(vdd)
.endc
.end
