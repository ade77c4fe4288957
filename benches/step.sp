Daeref step: the buffer with its real bias, 300 <-> 500 mV at inp through the tap's source resistance, 10 pF
* ============================================================
* step.sp  buffer settling, 300 to 500 mV and back
* ============================================================
* The source resistance is 300 kohm, the tap's worst: at ss_cold the trimmed codes reach 24 on wcs units, so
* the string below the tap and the tree's on-resistance (61 kohm at ss, 0 C) come to about 300 kohm. The
* macro powers up from a supply ramp, so no operating point is solved from scratch. Each edge is given a 5 us
* window, five times the 1 us limit.

* supply, ramp 0 to vdd in 10 us
Vsup  vsrc 0    pwl(0 0 10u {vdd})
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

* input step, 10 ns edges at 30 us and 35 us, after the start-up (at most 14 us at ss_cold)
Vstep vs   0    pwl(0 0.3 30u 0.3 30.01u 0.5 35u 0.5 35.01u 0.3 40u 0.3)
Rtap  vs   inp  300k

.control
save v(vref) i(vib) v(inp)
* KLU: with the extracted buffer at ff, 100 C the default sparse solver spent 10x longer per step factoring
option klu
tran 2n 40u 0 10n
write step.raw v(vref) i(vib)
.endc
.end
