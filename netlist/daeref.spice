* Daeref: 400 mV buffered bandgap reference, top level. It only wires the five leaves.
*   start-up  -> pulls vbp down until node A nears a V_BE, then lets go
*   core      -> Banba core; its OTA output vo is tied to the mirror gates vbp here, so the loop benches
*                can open the tie at a port with the rest of the macro as it is
*   bias      -> copies the core current from vbp, sinks 2.5 uA out of the buffer's ib
*   trim      -> tapped R2 ladder fed from vtop; the 5-bit code picks the tap vtap
*   buffer    -> three-stage unity-gain buffer; out tied to inn and to the pin vref
* Ports: vdd vss trim0..trim4 (binary, trim4 the MSB; code 16 = 10000 is nominal) vref.
* The leaves are in netlist/daeref_*.spice, one a file; this file holds only the top level.
.subckt daeref vdd vss trim0 trim1 trim2 trim3 trim4 vref
xsu   vdd vss vbp va               daeref_startup
xcore vdd vss vbp vbp va vtop      daeref_core
xbias vdd vss vbp ib               daeref_bias
xtrim vdd vss vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim
xbuf  vtap vref vref vdd vss ib    daeref_buffer
.ends daeref
