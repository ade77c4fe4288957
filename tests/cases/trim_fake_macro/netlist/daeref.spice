* ============================================================
* daeref.spice  linear stand-in macro for the search deck
* ============================================================
* The trim bench's search deck run on a known ladder: vref = v0 + step * code behind the tap's 100 kohm, with
* node A and the ladder top held inside the working state. v0 and step come from the test's header. The
* start-up's release node y follows the supply, and vtop moves 10 mV a volt of supply, so that each state
* hold prints its own supply's state.
.subckt daeref vdd vss trim0 trim1 trim2 trim3 trim4 vref
xsu    vdd  vss  va   fake_startup
Btop   vtop vss  V = 0.408 + 0.01 * v(vdd)
Blad   tap  vss  V = {v0} + {step} * (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / 1.2
Rtap   tap  vref 100k
.ends

.subckt fake_startup vdd vss va
Va     va   vss  0.59
Ey     y    vss  vdd vss 1
Ry     y    vss  1meg
.ends
