Daeref startup: supply ramp 0 -> vdd in 10 us; time from the ramp's start to vref's last entry into +-1% of final
* Supply through 10 ohm and 1 nH; trim at code 16; 10 pF on vref. The run lasts 60 us, three times the 20 us
* limit; the final value is the mean of the last 5 us, and the state at the end is checked (daeref.post).
.include netlist/daeref.spice
Vsup vsrc 0 pwl(0 0 10u {vdd})
Rsup vsrc vl 10
Lsup vl vdd 1n
.include benches/inc/trim16.inc
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0 10p
.control
save v(vref) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
tran 10n 60u
write startup.raw v(vref) v(xdut.va) v(xdut.vtop) v(xdut.vtap)
.endc
.end
