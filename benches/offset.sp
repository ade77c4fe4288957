Daeref offset: the macro; the buffer's offset is v(vref) - v(xdut.vtap) at code 16, settled from a supply ramp
* ============================================================
* offset.sp  buffer input offset inside the macro
* ============================================================
* The output is read at 38 to 40 us of a transient from a supply ramp, so no operating point can leave the
* core in a false state. Steps of up to 200 ns read tt sample 1's offset within 1 nV of 20 ns steps, in a
* third of the time.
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
save v(vref) v(xdut.vtap) v(xdut.va)
tran 20n 40u 0 200n
write offset.raw v(vref) v(xdut.vtap) v(xdut.va)
.endc
.end
