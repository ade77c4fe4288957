Daeref step: the buffer with its real bias, 300 <-> 500 mV at inp through the tap's source resistance, 10 pF
* ============================================================
* step.sp  buffer settling, 300 to 500 mV and back
* ============================================================
* The source resistance is 240 kohm: the 180 kohm of string below the tap and the tree's worst on-resistance
* (about 60 kohm at ss). Each edge is given a 5 us window, five times the 1 us limit.

* supply
Vsup  vsrc 0    dc {vdd}
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* the macro's blocks, the tap left open, ib through a 0 V meter
.include benches/inc/trim16.inc
xsu   vdd 0 vbp va              daeref_startup
xcore vdd 0 vbp vbp va vtop     daeref_core
xbias vdd 0 vbp ibb             daeref_bias
Vib   ib   ibb  0
xtrim vdd 0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbuf  inp vref vref vdd 0 ib    daeref_buffer
Cload vref 0    10p

* input step, 10 ns edges at 5 us and 10 us
Vstep vs   0    pwl(0 0.3 5u 0.3 5.01u 0.5 10u 0.5 10.01u 0.3 15u 0.3)
Rtap  vs   inp  240k

.control
save v(vref) i(vib) v(inp)
* KLU: with the extracted buffer at ff, 100 C the default sparse solver spent 10x longer per step factoring
option klu
tran 2n 15u
write step.raw v(vref) i(vib)
.endc
.end
