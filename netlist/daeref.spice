* ============================================================
* daeref.spice  Daeref top level, wiring the five leaves
* ============================================================
.subckt daeref vdd vss trim0 trim1 trim2 trim3 trim4 vref
xsu   vdd vss vbp va                                 daeref_startup
xcore vdd vss vbp vbp va vtop                        daeref_core
xbias vdd vss vbp ib                                 daeref_bias
xtrim vdd vss vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbuf  vtap vref vref vdd vss ib                      daeref_buffer
.ends daeref
