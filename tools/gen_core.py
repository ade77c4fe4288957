#!/usr/bin/env python3
"""Writes netlist/daeref_core.spice: the Banba core with its string resistors and diode arrays.

Usage: python tools/gen_core.py [--out PATH] [--n1 N1] [--n0 N0] [--k K] [--cc_um W]
The resistor strings and diode arrays are long lists of identical instances, so this script writes them;
every size is set here with its reason.
"""
import argparse
from pathlib import Path

p = argparse.ArgumentParser()
p.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "netlist/daeref_core.spice"))
p.add_argument("--n1", type=int, default=261)   # R1 units
p.add_argument("--n0", type=int, default=31)    # R0 units
p.add_argument("--n0par", type=int, default=3)  # extra 1/n0par unit in R0 (n0par units in parallel)
p.add_argument("--k", type=int, default=16)     # Q1 instances; Q2 = 8K
p.add_argument("--cc", type=float, default=65.0)  # side of the square cap_cmim on vo, um
p.add_argument("--mcdw", type=float, default=1.8)  # cascode-bias diode width, um
p.add_argument("--mcdl", type=float, default=8.0)
p.add_argument("--pairw", type=float, default=24.0)
p.add_argument("--pairl", type=float, default=8.0)
p.add_argument("--full", dest="half", action="store_false")  # OTA at I (loads w=4.5u) instead of 2I
a = p.parse_args()
if a.half:
    LOADS = """XM3  d1   d1   vdd vdd sg13_lv_pmos w=4.5u l=4u ng=1 $ load: half the mirror unit at half its current (0.94 uA), the core's density: vo equals the mirror gate voltage at balance
XM4  vo   d1   vdd vdd sg13_lv_pmos w=4.5u l=4u ng=1 $ load; 18 um2: 0.52 mV, referred x0.55 (gm/ID 12 against the pair's 22)
XM5  tail vnb  vss vss sg13_lv_nmos w=2u l=4u ng=1 $ tail: one unit of XMND, 1.88 uA (0.94 uA a side)"""
else:
    LOADS = """XM3  d1   d1   vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ load = mirror unit at 1.88 uA: vo equals the mirror gate voltage at balance
XM4  vo   d1   vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ load, mirror unit; 36 um2: 0.37 mV, referred x0.6
XM5  tail vnb  vss vss sg13_lv_nmos w=4u l=4u ng=2 $ tail: two units of XMND, 3.76 uA (1.88 uA a side)"""

UNIT_OHM = 2125.4
K, N = a.k, 8
r1 = a.n1 * UNIT_OHM
n0eff = a.n0 + (1.0 / a.n0par if a.n0par else 0.0)
r0 = n0eff * UNIT_OHM
cc_pf = a.cc * a.cc * 1.5e-3

L = []
w = L.append
w(f"""* daeref_core: Banba bandgap core, cascoded PMOS mirror, five-transistor OTA, compensation on vo.
* Generated file: written by tools/gen_core.py, which holds every size with its reason; edit the generator.
* How it works: the OTA (XM1..XM5) forces node A (va: Q1 array of {K} npn13G2 || R1a) and node B (vb: R0 in
* series with the Q2 array of {N*K} npn13G2, || R1b) to one voltage through the mirror gates (vo, tied to vbp at
* the top). Each branch then carries I = V_BE1/R1 + V_T ln({N})/R0; XMT/XMTC copy I into vtop (the trim ladder).
* Loop sign: node B (the stronger path, Z_B > Z_A) drives the pair input on the load's diode side (raises vo),
* node A the other. The mirror is cascoded with one shared gate (vcas) so the branch drains and vtop see one V_SD.
* The OTA tail and the cascode gate are biased from the core current itself (XMBN -> XMND -> vnb).
* R1 = {a.n1} units ({r1/1e3:.1f} kohm), R0 = {n0eff:.4g} units ({r0/1e3:.2f} kohm), R1/R0 = {a.n1/n0eff:.4f}: set so that
* v(vtop) into the rppd ladder (vref) is flat over 0..100 C (the ladder's own +150 ppm/K then cancels R1's).
* Unit resistor: rppd w=1u l=8u b=0 (2125.4 ohm), separate instances in series, the same unit as the ladder.
* Q1: K={K} separate instances, Q2: {N*K} separate instances (never m: each instance is its own area draw).
* Current at tt, 27 C: 3 x 1.88 uA branches + {"1.88" if a.half else "3.76"} uA OTA + 1.88 uA bias branch + 0.94 uA vcas = {10.3 if a.half else 12.2:.1f} uA.
* Sized from the project's gm/ID tables (daeref/gmid.py, data/gmid/, tt 27 C) and ngspice runs in the core's
* run folder (V_BE of one npn13G2 at 57 nA: 0.592 V at 27 C, -1.71 mV/K).
.subckt daeref_core vdd vss vo vbp va vtop
* --- PMOS mirror: the fixed mirror unit, one per branch; gates on vbp ---
XMA  da   vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit, gm/ID 12 at 1.88 uA, V_SD,sat 0.17 V
XMB  db   vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit
XMT  dt   vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit, copy into vtop
* --- cascodes, one shared gate vcas: every mirror drain sits at vcas + V_SG(cascode) ---
XMAC va   vcas da  vdd sg13_lv_pmos w=9u l=1u ng=1 $ cascode, gm/ID about 18: V_SG 0.40 V, leaves V_SD >= 0.25 V above V_BE
XMBC vb   vcas db  vdd sg13_lv_pmos w=9u l=1u ng=1 $ cascode
XMTC vtop vcas dt  vdd sg13_lv_pmos w=9u l=1u ng=1 $ cascode, vtop copy
* --- bias from the core current: vnb for the OTA tail and the vcas sink ---
XMBN vnb  vbp  vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ mirror unit, uncascoded: no dependence on vcas (no second off state)
XMND vnb  vnb  vss vss sg13_lv_nmos w=2u l=4u ng=1 $ NMOS diode at 1.88 uA, gm/ID about 11
* vcas: a long PMOS diode (gm/ID about 6, V_SG about 0.62 V) at I/2 sets V_SD of the mirror units to
* V_SG(XMCD) - V_SG(cascode), about 0.22 V, whatever the supply
XMCD vcas vcas vdd vdd sg13_lv_pmos w={a.mcdw:g}u l={a.mcdl:g}u ng=1 $ gm/ID about 6 at 0.94 uA
XMNS vcas vnb  vss vss sg13_lv_nmos w=1u l=4u ng=1 $ half of XMND: 0.94 uA
* --- OTA: NMOS pair (inputs at V_BE), PMOS mirror load of the core's unit at the core's density ---
XM1  d1   vb   tail vss sg13_lv_nmos w={a.pairw:g}u l={a.pairl:g}u ng=1 $ input on the diode side (raises vo): node B; {a.pairw*a.pairl:g} um2, sigma_Vt {3.9/(a.pairw*a.pairl)**0.5:.2f} mV, weak inversion (gm/ID about 24): V_GS 0.2 V leaves the tail 0.25 V at 100 C
XM2  vo   va   tail vss sg13_lv_nmos w={a.pairw:g}u l={a.pairl:g}u ng=1 $ input on the output side: node A
{LOADS}
* --- compensation: dominant pole on vo, returned to vdd so the mirror gates follow the rail ---
XCC  vo   vdd  cap_cmim w={a.cc:g}u l={a.cc:g}u $ {cc_pf:.2f} pF
""")
# Q1 array
w(f"* --- Q1: {K} diode-connected npn13G2, separate instances (each about {1e3*0.92/K:.0f} nA at tt) ---")
for i in range(K):
    w(f"XQ1_{i} va va vss vss npn13G2 Nx=1")
w(f"* --- Q2: {N*K} diode-connected npn13G2, separate instances ---")
for i in range(N * K):
    w(f"XQ2_{i} q2 q2 vss vss npn13G2 Nx=1")


def string(name, top, bot, n):
    w(f"* --- {name}: {n} units of rppd w=1u l=8u in series, {top} to {bot} ---")
    nodes = [top] + [f"{name.lower()}_{i}" for i in range(1, n)] + [bot]
    for i in range(n):
        w(f"X{name}_{i} {nodes[i]} {nodes[i+1]} vss rppd w=1u l=8u b=0")


string("R1A", "va", "vss", a.n1)
string("R1B", "vb", "vss", a.n1)
if a.n0par:
    string("R0", "vb", "r0_f", a.n0)
    w(f"* R0's fraction: {a.n0par} units in parallel (1/{a.n0par} unit), the same unit so the ratio holds over process")
    for i in range(a.n0par):
        w(f"XR0F_{i} r0_f q2 vss rppd w=1u l=8u b=0")
else:
    string("R0", "vb", "q2", a.n0)
w("Cw_va va vss 20f $ wire-load estimate")
w("Cw_vb vb vss 20f $ wire-load estimate")
w("Cw_q2 q2 vss 30f $ wire-load estimate")
w("Cw_vbp vbp vss 10f $ wire-load estimate")
w("Cw_vo vo vss 5f $ wire-load estimate")
w(".ends daeref_core")
open(a.out, "w").write("\n".join(L) + "\n")
print(a.out, "R1", r1, "R0", r0, "Cc pF", cc_pf)
