Daeref drift: the output at code 16 over 0 to 100 C at 1.2 V, no mismatch, DC walks from beside 27 C
* ============================================================
* drift.sp  clean output drift over temperature at code 16
* ============================================================
* The supply is held at 1.2 V at every corner, so the figure is the process corner's own curve. Each walk
* starts from ngspice's own search after a reset, beside 27 C (30 C up, 25 C down): a .dc temp begun at 0 C
* at ss_cold can stay on a false branch. Every point's state is checked by the post script.
.include netlist/daeref.spice

* supply through package and rail
Vsup  vsrc 0    dc 1.2
Rsup  vsrc vl   10
Lsup  vl   vdd  1n

* macro and load
.include benches/inc/trim16.inc
xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref
Cload vref 0    10p

.control
* KLU for the trim point's solve from scratch (the deck runs no .noise). A reset drops the option, and the
* walks stay on the default solver: on KLU they moved bow_pct by 0.17% of its value (50 nV on vref).
option klu

* trim point
dc temp 27 27 1
write drift_27.raw v(vref) v(xdut.va) v(xdut.vtop) n.xdut.xtrim.xrb0.nr1#flow(b_re1)

* walks to each end
reset
dc temp 30 100 5
write drift_up.raw v(vref) v(xdut.va) v(xdut.vtop) n.xdut.xtrim.xrb0.nr1#flow(b_re1)
reset
dc temp 25 0 -5
write drift_down.raw v(vref) v(xdut.va) v(xdut.vtop) n.xdut.xtrim.xrb0.nr1#flow(b_re1)
.endc
.end
