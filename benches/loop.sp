Daeref loop: the buffer's loop gain with 10 pF, opened at its out-inn tie; the five blocks wired as the top level
* ============================================================
* loop.sp  buffer loop gain inside the macro
* ============================================================
* The tie closes at DC through 1 TH, so the operating point is the macro's own. AC enters inn through 1 TF,
* and L = -v(vref)/v(inn).

* supply
Vsup  vsrc 0    dc {vdd}
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* the five blocks, ib through a 0 V meter
.include benches/inc/trim16.inc
xsu   vdd 0 vbp va              daeref_startup
xcore vdd 0 vbp vbp va vtop     daeref_core
xbias vdd 0 vbp ibb             daeref_bias
Vib   ib   ibb  0
xtrim vdd 0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbuf  vtap inn vref vdd 0 ib    daeref_buffer

* loop opened at out-inn
Lopen vref inn  1T
Cinj  inn  inj  1T
Vinj  inj  0    dc 0 ac 1
Cload vref 0    10p

.control
op
write loop_op.raw v(vref) v(va) v(vtop) i(vib)
ac dec 40 1 10g
write loop_ac.raw v(vref) v(inn)
.endc
.end
