Daeref codestep: a trim code change in operation, 16 -> 15 -> 16, and the trim pins' charge
* ============================================================
* codestep.sp  trim code change in operation, pin charge
* ============================================================
* 16 (10000) to 15 (01111) moves every pin at once, the largest change of the tree. Each pin is driven
* through 1 kohm with 100 ns edges. The charge a pin draws over its edge, over the swing, is its capacitance.

.include netlist/daeref.spice

* supply, ramp 0 to vdd in 10 us
Vsup  vsrc 0    pwl(0 0 10u {vdd})
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* trim pins: code 16 to 30 us, code 15 to 50 us, code 16 again to 70 us
Vb4   b4   0    pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0 50u 0 50.1u {vdd})
Vb3   b3   0    pwl(0 0 30u 0 30.1u {vdd} 50u {vdd} 50.1u 0)
Vb2   b2   0    pwl(0 0 30u 0 30.1u {vdd} 50u {vdd} 50.1u 0)
Vb1   b1   0    pwl(0 0 30u 0 30.1u {vdd} 50u {vdd} 50.1u 0)
Vb0   b0   0    pwl(0 0 30u 0 30.1u {vdd} 50u {vdd} 50.1u 0)
Rt4   b4   trim4 1k
Rt3   b3   trim3 1k
Rt2   b2   trim2 1k
Rt1   b1   trim1 1k
Rt0   b0   trim0 1k

* macro and load
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
save v(vref) v(xdut.vtap) v(xdut.va) v(xdut.vtop) i(vb4) i(vb0) v(vdd)
* KLU: at ff, 100 C the default sparse solver stopped with 'timestep too small' at the first code edge
option klu
tran 10n 70u
write codestep.raw v(vref) v(xdut.vtap) v(xdut.va) v(xdut.vtop) i(vb4) i(vb0) v(vdd)
.endc
.end
