Daeref buffer_loop: the drawn buffer alone in unity gain with 10 pF, loop opened at its out-inn tie
* ============================================================
* buffer_loop.sp  buffer alone, loop gain with 10 pF
* ============================================================
* The tie closes at DC through 1 TH, so the operating point is the buffer's own. AC enters inn through 1 TF,
* and L = -v(out)/v(inn).

* supply
Vsup  vsrc 0     dc {vdd}
Rsup  vsrc vdd   10

* input through the tap's source resistance
* The tap's 3 pF filter cap is left off on purpose, as the stricter case. With 212 kohm alone the pair's Cgs and
* the drawn inp-tail wiring let inp follow the tail, and the margin reads about 59 deg against 79 deg with the cap.
Vin   vin  0     dc 0.4
Rtap  vin  inp   212k

* bias sink, 2.5 uA
* 20 Mohm stands for a long NMOS mirror's output resistance, so the bias does not move with the corner.
Vib   ib   ibs   0
Iib   ibs  0     2.5u
Rib   ibs  0     20Meg

* buffer and load
xbuf  inp  inn   out  vdd 0 ib  daeref_buffer
Lopen out  inn   1T
Cinj  inn  inj   1T
Vinj  inj  0     dc 0 ac 1
Cload out  0     10p

.control
op
write buffer_loop_op.raw v(out) v(inp) i(vib) i(vsup)
ac dec 40 1 10g
write buffer_loop_ac.raw v(out) v(inn)
.endc
.end
