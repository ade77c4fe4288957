"""Writes netlist/daeref_trim.spice: the R2 tapped ladder, the 5-level NMOS tree and the bit inverters."""
import os, json
OUT = os.environ.get("TRIM_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "netlist", "daeref_trim.spice"))
SWS = json.loads(os.environ.get("TRIM_SW", "[[0.3,0.13],[0.5,0.13],[0.7,0.13],[1,0.13],[1.5,0.13]]"))
UNIT = "rppd w=1u l=8u b=0"
SW = "sg13_lv_nmos w=2u l=0.2u ng=1"
L = []
a = L.append
a("""* daeref_trim: 5-bit tapped trim ladder (R2) with a 5-level NMOS pass-transistor tree.
* Generated file: written by tools/gen_trim.py, which holds every size with its reason; edit the generator.
*
* What it does: the core's cascoded PMOS copy (1.882 uA at 27 C; it falls 1.5% from 0 to 100 C so that
* the ladder's voltage, with the rppd's own drift, is flat) flows into vtop and down an
* rppd string to vss; one of 32 taps is passed to vtap, which feeds the buffer's gate (no DC current), so the
* switches' on-resistance and its drift never reach the output: v(vtap) = I x R(tap).
* Tap positions: tap k (0..31) sits at (96 + k/4) units of the unit resistor (rppd w=1u l=8u b=0, 2125.3 ohm at
* tt 27 C) from vss, i.e. R2 x (0.96 + 0.0025 k) with R2 = 100 units: -4% .. +3.75% in 0.25% steps, monotonic by
* construction. Code 16 (trim4..trim0 = 10000) is the nominal tap, 100 units: 400.0 mV at 1.882 uA.
* Construction: 96 units in series (separate instances) from vss to tap 0, then 31 step segments, each 4 units in
* parallel (a quarter unit); the string ends at vtop, which is tap 31 (103.75 units; 220 unit instances).
* A quarter made of 4 whole units has exactly the units' head fraction (rppd heads, 35 ohm.um/w each end at
* -950 ppm/K against the body's +170 ppm/K), so every step drifts like the units and every tap ratio holds over
* temperature and process. The head fraction depends on the length only, so one w=4u l=8u device per step would
* also track (simulated: 0.25217 of a unit, drift 3e-5 over 0..100 C) with 93 fewer instances; it is not used,
* to keep every resistor of the macro one drawn unit (its width offset is 1/4 of the unit's, a process ratio the
* corners do not cover). A single short segment (w=1u l=2u) drifts -1% of its value against a unit over 0..100 C
* (unit.sp): the segment-head error that this construction avoids.
* Tree: level 0 (leaves) is trim0, pairing neighbouring taps; level 4 (vtap) is trim4. 62 NMOS switches, tapered
* from w=0.3u at the leaves to w=1.5u at vtap (see below). Bit inverters: two static CMOS inverters per bit from
* vdd/vss give each level both polarities at the block's own rails (the pin sees one small gate; no static current).
* Current at tt: the ladder's 1.882 uA only (it is the core's copy); the inverters draw leakage only.
* Sized from: switch on-resistance, off-leakage and gate-current sweeps at the three corners (vds 1 mV at source
* 0.38/0.47 V, gate at vdd) and the ladder decks; the tree carries no DC current, so gm/ID does not apply to them.
* Area estimate: 220 units at about 1.4 um x 9.5 um pitch (8 um body, heads, shared salicide block) = 2900 um2,
* 62 switches and 20 inverter devices about 150 um2, tap and bit routing x1.3: about 4000 um2 in all.
* Schematic figures (tt 27 C 1.2 V, 1.882 uA bench source at vtop; decks tb_codes_*, tb_temp_*, tb_settle_tt):
* code 16 = 399.994 mV (100 units x 1.882 uA = 399.989 mV), steps 0.9999-1.0002 of 0.25%, monotonic at tt,
* ss_cold and ff_hot; tap ratios flat to 0.0006% over 0..100 C; vtap settles to 0.1 step in <= 0.45 us.
.subckt daeref_trim vdd vss vtop vtap trim0 trim1 trim2 trim3 trim4
""")
a("* ---- ladder: 96 units in series from vss to tap 0 (separate instances, so each draws its own mismatch)")
nodes = ["vss"] + [f"n{i}" for i in range(1, 96)] + ["t0"]
for i in range(96):
    a(f"XRB{i} {nodes[i+1]} {nodes[i]} vss {UNIT}")
a("* ---- 31 step segments, tap k-1 to tap k, each 4 units in parallel = 1/4 unit = 0.25% of R2 (units' head fraction)")
taps = [f"t{k}" for k in range(31)] + ["vtop"]
for k in range(1, 32):
    for j in range(4):
        a(f"XRS{k}_{j} {taps[k]} {taps[k-1]} vss {UNIT}")
a("""* ---- bit inverters: b<i> = buffered true polarity, bb<i> = complement, both at the block's rails.
* NMOS w=0.5u l=0.5u, PMOS w=1u l=0.5u: logic only (the pins are static), l=0.5u rather than minimum for leakage;
* the block draws 0.8-1.5 nA at tt, 65-73 nA at ff, 100 C (tb_codes_*); each drives at most 16 switch gates.""")
for i in range(5):
    a(f"XMIP{i} bb{i} trim{i} vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1")
    a(f"XMIN{i} bb{i} trim{i} vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1")
    a(f"XMBP{i} b{i} bb{i} vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1")
    a(f"XMBN{i} b{i} bb{i} vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1")
a("""* ---- tree: NMOS only. Taps sit at 0.38-0.42 V in the macro (up to 0.45 V at ss with a fixed 1.882 uA), gate at
* vdd >= 1.14 V: overdrive >= 0.2 V with body effect at every corner. A PMOS (Vsg 0.4 V, about its |Vt|) would add
* diffusion capacitance and leakage for almost no conductance: no transmission gate.
* Sizes are set by gate tunnelling, not by on-resistance: an on switch (gate at vdd, channel at 0.4 V) leaks
* gate current into its tap, and in a plain tree 31 of the 62 are on (16+8+4+2+1). That current returns through
* the ~200 kohm string below: with all switches w=2u l=0.2u it was 7.8 nA at ff, 100 C, +1.5 mV (+0.42%) at vtap.
* Gate current per switch at ff, 100 C, 1.32 V: w=0.3u l=0.13u 6 pA, w=1u l=0.13u 39 pA, w=1u l=0.2u 122 pA, so
* l=0.13u (least Ron x Ig), and widths growing as 1/sqrt(switches on at that level) (least Ron for a given
* total gate current): leaves 0.3u (16 on), 0.5u (8), 0.7u (4), 1u (2), 1.5u (1 on, at vtap).
* Result: injection +5 uV at tt (0.001%), +90 uV at ff, 100 C (0.025%, 0..100 C span 0.010%); on-resistance
* (selected tap to vtap) 24 kohm at tt, 11 kohm at ff, 61 kohm at ss, 0 C with the macro's 1.71 uA (106 kohm at
* the bench's fixed 1.882 uA, taps at 0.45 V), against 180-225 kohm of string. No DC current flows, so it sets
* only settling and adds Ron's noise. Off switches: Vgs = -0.4 V, <= 31 mV across them, < 1 pA each at ff, 100 C.""")
prev = taps
for lev in range(5):
    nxt = [f"l{lev+1}_{j}" for j in range(len(prev)//2)] if lev < 4 else ["vtap"]
    for j, n in enumerate(nxt):
        sw = f"sg13_lv_nmos w={SWS[lev][0]}u l={SWS[lev][1]}u ng=1"
        a(f"XS{lev}_{2*j} {n} bb{lev} {prev[2*j]} vss {sw}")
        a(f"XS{lev}_{2*j+1} {n} b{lev} {prev[2*j+1]} vss {sw}")
    prev = nxt
a("""* ---- output filter: cap_cmim from vtap to vss, a low-pass on the tap at no extra current.
* Sized at the worst source resistance (about 300 kohm at ss, 0 C: trimmed codes up to 24, wcs units, 61 kohm of
* tree), so tau stays at or under 1 us there and the start-up keeps its margin. w=l=44.5u: 3.0 pF, 3.3 pF at wcs.""")
a("XCF vtap vss cap_cmim w=44.5u l=44.5u")
a("* ---- wire loads: vtap to the buffer's gate, vtop from the core, tap lines ladder-to-tree, bit lines across the tree")
def cw(net, c):
    a("* wire-load estimate")
    a(f"Cw_{net} {net} vss {c}")
cw("vtap", "20f"); cw("vtop", "10f")
for k in range(31):
    cw(f"t{k}", "1f")
for i in range(5):
    cw(f"b{i}", "5f"); cw(f"bb{i}", "5f")
a(".ends daeref_trim")
open(OUT, "w").write("\n".join(L) + "\n")
