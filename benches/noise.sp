Daeref noise: output noise density at vref, its 10 Hz to 1 MHz and 0.1 to 10 Hz totals
* ============================================================
* noise.sp  output noise of the whole macro at vref
* ============================================================
* The supply source carries an AC value only because .noise needs an input source with one. The densities
* are taken at the output alone.
.include netlist/daeref.spice

* supply
Vsup  vsrc 0    dc {vdd} ac 1
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* macro and load
.include benches/inc/trim16.inc
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
* operating point
op
write noise_op.raw v(vref) v(xdut.va) v(xdut.vtop)

* output density, 0.1 Hz to 1 MHz
noise v(vref) vsup dec 20 0.1 1meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
