# ============================================================
# model_bench.py  block simulations and the model's figures
# ============================================================
from __future__ import annotations

import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, ngspice, raw
from .model import read_plot
from .post import WORKING, StateError, check_state, say
from .trim import _pins

AC_SWEEP    = "dec 20 0.1 100meg"
NOISE_SWEEP = "dec 20 0.1 1meg"
F_POINTS    = (1e3, 1e6)
F_DENSITY   = ((10.0, "10"), (100.0, "100"), (1e3, "1k"), (1e4, "10k"), (1e5, "100k"), (1e6, "1meg"))
CODE        = 16
TAP_CAP     = "w=44.5u l=44.5u"   # the ladder's 3 pF tap filter, as daeref_trim draws it
TAP_WIRE    = "20f"               # the ladder's wire estimate on vtap

# probes: nodes of the core deck's own top level
# Currents come from each resistor's own flow vector (r3_cmc), so R0 and R1 are V/I of the netlist as built.
CORE_DC = ["v(va)", "v(xcore.vb)", "v(xcore.q2)", "v(vtop)", "v(vtap)", "v(vref)",
           "n.xcore.xr0_0.nr1#flow(b_re1)", "n.xcore.xr1b_0.nr1#flow(b_re1)",
           "n.xcore.xr1a_0.nr1#flow(b_re1)", "n.xtrim.xrb0.nr1#flow(b_re1)",
           "v(xcore.q3)", "n.xcore.xr3a_0.nr1#flow(b_re1)", "n.xcore.xr3b_0.nr1#flow(b_re1)"]
R0_FLOW  = "v(n.xcore.xr0_0.nr1#flow(b_re1))"
R1B_FLOW = "v(n.xcore.xr1b_0.nr1#flow(b_re1))"
R1A_FLOW = "v(n.xcore.xr1a_0.nr1#flow(b_re1))"
TOP_FLOW = "v(n.xtrim.xrb0.nr1#flow(b_re1))"
R3A_FLOW = "v(n.xcore.xr3a_0.nr1#flow(b_re1))"   # from node A to Q3: negative, Q3 sits above node A
R3B_FLOW = "v(n.xcore.xr3b_0.nr1#flow(b_re1))"
Q1_CURRENT = "i_q1"
Q3_CURRENT = "i_q3"
IB_PROBE = "@n.xbias.xmn2.nsg13_lv_nmos[ids]"

# diode arrays and resistors alone: node voltages and the currents fed into them
PARTS = ["v(d1)", "v(d2)", "v(ra)", "v(rb)", "v(rq2)", "i(vmq1)", "i(vmq2)", "i(vmra)", "i(vmrb)", "i(vmr0)",
         "v(d3)", "v(rq3a)", "v(rq3b)", "i(vmq3)", "i(vmr3a)", "i(vmr3b)"]

# mismatch budget: groups of the core's and the ladder's devices
BUDGET_TEMPS  = (0, 27, 100)
BUDGET_PROBES = ["v(vtap)", "v(va)", "v(vtop)"]
MOS_GROUPS = {"XMA": "mirror_units", "XMB": "mirror_units", "XMQ": "mirror_units", "XMT": "output_copy",
              "XM1": "ota_pair", "XM2": "ota_pair", "XM3": "ota_loads", "XM4": "ota_loads"}
NPN_GROUPS = {"va": "q1", "q2": "q2", "q3": "q3"}
RES_GROUPS = {"XR1A": "r1a", "XR1B": "r1b", "XR0": "r0", "XR0F": "r0", "XR3A": "r3", "XR3B": "r3"}
GROUPS = ("mirror_units", "output_copy", "ota_pair", "ota_loads", "q1", "q2", "q3", "r1a", "r1b", "r0", "r3",
          "ladder", "other")
RPPD_LOCAL = ("rsh", "w", "l")   # the r3_cmc local draws of an rppd unit


# ------------------------------------------------------------
# netlist as built
# ------------------------------------------------------------

def subckt_lines(text: str, name: str) -> list[str]:
    """Element lines of one subcircuit, continuation lines joined, comments and trailing '$' notes dropped."""
    lines, inside = [], False
    for line in text.splitlines():
        s = line.strip()
        if s.lower().startswith(".subckt") and len(s.split()) > 1 and s.split()[1].lower() == name:
            inside = True
            continue
        if not inside:
            continue
        if s.lower().startswith(".ends"):
            break
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    body = [ln.split("$")[0].strip() for ln in lines]
    if not inside:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    return [ln for ln in body if ln]


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str
    params: dict

    @property
    def line(self) -> str:
        return " ".join([self.name, *self.nodes, self.model] + [f"{k}={v}" for k, v in self.params.items()])


_NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "npn13g2": 4, "rppd": 3}


def elements(lines: list[str], kinds: tuple[str, ...]) -> list[Element]:
    """Subcircuit instances of the kit's devices named in kinds, in netlist order."""
    out = []
    for ln in lines:
        tok = ln.split()
        if not tok[0].upper().startswith("X"):
            continue
        plain = [t for t in tok if "=" not in t]
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        model_name = plain[-1].lower()
        if model_name in kinds and len(plain) == _NODES[model_name] + 2:
            out.append(Element(plain[0], plain[1:-1], plain[-1], params))
    return out


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise measure.MeasureError(f"{text!r} is not a number")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale[m.group(2)]


def diode_arrays(core: list[str]) -> dict[str, list[Element]]:
    """The core's Q1 (on node A), Q2 and Q3 arrays, diode-connected npn13G2 instances by their collector node."""
    arrays = {node: [] for node in NPN_GROUPS}
    for e in elements(core, ("npn13g2",)):
        if e.nodes[0] in arrays:
            arrays[e.nodes[0]].append(e)
    for node, found in arrays.items():
        if not found:
            raise measure.MeasureError(f"the core has no npn13G2 on node {node}")
    return arrays


# ------------------------------------------------------------
# kit's mismatch
# ------------------------------------------------------------

def kit_models() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def kit_sigmas(models: Path) -> dict:
    """A_VT of sg13_lv_nmos and sg13_lv_pmos (V um), the npn13G2 area draw and the rppd card's local sigmas
    (rsh in % um, w and l in um^1.5), from the kit's model and mismatch files."""
    mos = (models / "sg13g2_moslv_mismatch.lib").read_text(encoding="latin-1")
    hbt = (models / "sg13g2_hbt_mod_mismatch.lib").read_text(encoding="latin-1")
    res = (models / "resistors_mod.lib").read_text(encoding="latin-1")
    out = {}
    for kind in ("nmos", "pmos"):
        m = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", mos)
        if not m:
            raise measure.MeasureError(f"no sg13g2_lv_{kind}_delvto_mm in the kit's MOS mismatch file")
        out[kind] = float(m.group(1))
    m = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", hbt)
    if not m:
        raise measure.MeasureError("no qarea draw in the kit's HBT mismatch file")
    out["npn_area"] = float(m.group(1))
    card = re.search(r"\.model\s+res_rppd\s+r3_cmc(.*?)(?:\.ends|\.model)", res, re.S | re.I)
    if not card:
        raise measure.MeasureError("no res_rppd card in the kit's resistor file")
    for part in RPPD_LOCAL:
        m = re.search(rf"\+\s*smm_{part}\s*=\s*([0-9.eE+-]+)", card.group(1))
        if not m:
            raise measure.MeasureError(f"no smm_{part} on the kit's res_rppd card")
        out[f"rppd_{part}"] = float(m.group(1))
    return out


@dataclass
class Shift:
    """One device shifted alone by its own sigma; count identical instances share its figure."""
    key: str
    group: str
    alter: list[str]
    restore: list[str]
    count: int


def mos_shift(block: str, e: Element, avt: dict) -> Shift:
    kind = "pmos" if e.model.lower().endswith("pmos") else "nmos"
    area_um2 = spice_number(e.params["w"]) * spice_number(e.params["l"]) * spice_number(e.params.get("m", "1")) * 1e12
    sigma = avt[kind] / np.sqrt(area_um2)
    path = f"@n.{block}.{e.name.lower()}.n{e.model.lower()}[delvto]"
    return Shift(e.name, MOS_GROUPS.get(e.name.upper(), "other"), [f"alter {path} = {sigma:.6e}"],
                 [f"alter {path} = 0"], 1)


def rppd_direction(e: Element, sigmas: dict) -> tuple[dict, float]:
    """The r3_cmc local draws (nsmm_rsh, nsmm_w, nsmm_l) that move one unit's resistance by its own sigma.

    Each draw moves R by its own share (rsh: smm_rsh/sqrt(wl) in %, w: smm_w/sqrt(l) over w, l: smm_l/sqrt(w)
    over l, drawn sizes in um); the three are independent, so R's sigma is their root sum of squares, and a
    shift along (rsh, -w, l) of unit length reaches exactly that sigma."""
    w = spice_number(e.params["w"]) * 1e6
    l = spice_number(e.params["l"]) * 1e6
    share = {"rsh": 0.01 * sigmas["rppd_rsh"] / np.sqrt(w * l),
             "w": -sigmas["rppd_w"] / np.sqrt(l) / w,
             "l": sigmas["rppd_l"] / np.sqrt(w) / l}
    sigma = float(np.sqrt(sum(v ** 2 for v in share.values())))
    return {p: v / sigma for p, v in share.items()}, sigma


def rppd_shift(block: str, e: Element, group: str, count: int, sigmas: dict) -> Shift:
    path = f"@n.{block}.{e.name.lower()}.nr1"
    draws, _ = rppd_direction(e, sigmas)
    sets = [f"alter {path}[nsmm_{p}] = {draws[p]:.6f}" for p in RPPD_LOCAL]
    return Shift(e.name, group, sets + [f"alter {path}[sw_mman] = 1"], [f"alter {path}[sw_mman] = 0"], count)


def _middle(items: list):
    return items[len(items) // 2]


def budget_shifts(core: list[str], trim: list[str], sigmas: dict) -> list[Shift]:
    """Every device of the core and every kind of ladder unit, each once, with the instances it stands for."""
    shifts = []
    for e in elements(core, ("sg13_lv_nmos", "sg13_lv_pmos")):
        shifts.append(mos_shift("xcore", e, sigmas))
    for node, array in diode_arrays(core).items():
        e = _middle(array)
        path = f"@q.xcore.{e.name.lower()}.qnpn13g2[area]"
        shifts.append(Shift(e.name, NPN_GROUPS[node], [f"alter {path} = {1 + sigmas['npn_area']:.6g}"],
                            [f"alter {path} = 1"], len(array)))

    # core resistors: units of one string share a prefix (XR1A_12 is a unit of XR1A)
    strings: dict[str, list[Element]] = {}
    for e in elements(core, ("rppd",)):
        strings.setdefault(re.sub(r"_\d+$", "", e.name.upper()), []).append(e)
    for prefix, units in strings.items():
        shifts.append(rppd_shift("xcore", _middle(units), RES_GROUPS.get(prefix, "other"), len(units), sigmas))

    # ladder: the string below tap 0, the steps below the tap at code 16, and those above it
    base, below, above = [], [], []
    for e in elements(trim, ("rppd",)):
        m = re.fullmatch(r"XRS(\d+)_\d+", e.name.upper())
        if m:
            (below if int(m.group(1)) <= CODE else above).append(e)
        elif re.fullmatch(r"XRB\d+", e.name.upper()):
            base.append(e)
        else:
            raise measure.MeasureError(f"ladder unit {e.name} is neither a base unit nor a step")
    for units in (base, below, above):
        if not units:
            raise measure.MeasureError("the ladder lacks base units or steps on one side of the tap")
        shifts.append(rppd_shift("xtrim", _middle(units), "ladder", len(units), sigmas))
    return shifts


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------

def _supply(suffix: str, vdd: float, ac: bool) -> list[str]:
    """Supply source through 10 ohm and 1 nH; the trim pins' include names its source node vsrc."""
    return [f"Vsup{suffix} vsrc{suffix} 0 dc {vdd}" + (" ac 1" if ac else ""),
            f"Rsup{suffix} vsrc{suffix} vl{suffix} 10",
            f"Lsup{suffix} vl{suffix} vdd{suffix} 1n"]


def _head(title: str, header: str, netlist: str) -> list[str]:
    return [title, f".include {header}", f".include {netlist}"]


def _dc_temp(walk) -> str:
    return "dc temp " + " ".join(f"{x:g}" for x in walk)


# Every deck walks its temperature sweeps before its .ac and .noise, then solves its operating point again at
# the corner's temperature. After a .noise run ngspice no longer finds the rppd's flow vectors for write.
# A .noise run leaves its integrated plot current: its spectrum is the plot before.
def _walk(name: str, vectors: list[str], lets: list[str] = ()) -> list[str]:
    probes = " ".join(vectors)
    return [_dc_temp(model.WALK_UP), *lets, f"write {name}_up.raw {probes}",
            _dc_temp(model.WALK_DOWN), *lets, f"write {name}_down.raw {probes}"]


def _array_current(array: list[Element], name: str) -> list[str]:
    """An array's current in the core: the sum of its instances' emitter currents."""
    return [f"let {name} = 0"] + [f"let {name} = {name} - @q.xcore.{e.name.lower()}.qnpn13g2[ie]" for e in array]


def core_deck(root: Path, header: str, netlist: str, vdd: float, q1: list[Element], q3: list[Element]) -> str:
    """Start-up, core, bias and ladder on the supply under test; the buffer, on its own clean supply, loads vtap."""
    lines = _head("Daeref model: core, start-up, bias and ladder; the buffer on a clean supply as vtap's load",
                  header, netlist)
    lines += ["", "* supply under test"] + _supply("", vdd, ac=True)
    lines += ["", "* buffer supply, clean"] + _supply("b", vdd, ac=False)
    lines += ["", "* trim pins at code 16", f".include {root / 'benches/inc/trim16.inc'}"]
    lines += ["", "* blocks",
              "xsu   vdd  0 vbp va                             daeref_startup",
              "xcore vdd  0 vbp vbp va vtop                    daeref_core",
              "xbias vdd  0 vbp ib                             daeref_bias",
              "xtrim vdd  0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim",
              "xbuf  vtap vref vref vddb 0 ib                  daeref_buffer",
              "Cload vref 0 10p"]
    ie = " ".join(f"@q.xcore.{e.name.lower()}.qnpn13g2[ie]" for e in q1 + q3)
    lets = _array_current(q1, Q1_CURRENT) + _array_current(q3, Q3_CURRENT)
    lines += ["", ".control", f"save all {ie}", "op"] + _walk("core", CORE_DC + [Q1_CURRENT, Q3_CURRENT], lets)
    lines += ["op", f"let ib_a = {IB_PROBE}", "write core_op.raw " + " ".join(CORE_DC) + " ib_a",
              f"ac {AC_SWEEP}", "write core_ac.raw v(vtap) v(vdd)",
              f"noise v(vtap) vsup {NOISE_SWEEP}", "setplot previous", "write core_noise.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pwl_temper(temps, values) -> str:
    pairs = ", ".join(f"{t:g}, {v:.9e}" for t, v in zip(temps, values))
    return f"pwl(temper, {pairs})"


def parts_deck(header: str, core: list[str], core_sweep: dict) -> str:
    """The core's diode arrays and resistors alone, each fed the current it carries in the core at each temperature."""
    arrays = diode_arrays(core)
    resistors = elements(core, ("rppd",))
    T = core_sweep["temp"]
    i_r0, i_r3a, i_r3b = core_sweep[R0_FLOW], core_sweep[R3A_FLOW], core_sweep[R3B_FLOW]
    currents = {"q1": core_sweep[Q1_CURRENT], "q2": i_r0, "ra": core_sweep[R1A_FLOW] + i_r3a,
                "rb": core_sweep[R1B_FLOW] + i_r0 + i_r3b, "r0": i_r0, "q3": core_sweep[Q3_CURRENT],
                "r3a": -i_r3a, "r3b": -i_r3b}
    # each R3 gets a Q3 end of its own, so that its current is the one fed there
    r3_ends = {"XR3A": "q3a", "XR3B": "q3b"}
    for e in resistors:
        prefix = re.sub(r"_\d+$", "", e.name.upper())
        if prefix in r3_ends:
            e.nodes = [r3_ends[prefix] if n == "q3" else n for n in e.nodes]
    lines = ["Daeref model: the core's diode arrays and resistors alone, at the currents they carry in the core",
             f".include {header}"]
    lines += ["", "* Q1, Q2 and Q3 arrays of the core, as built", ".subckt model_diodes va q2 q3 vss"]
    lines += [e.line for e in arrays["va"] + arrays["q2"] + arrays["q3"]] + [".ends"]
    lines += ["", "* resistors of the core, as built, R3A and R3B with separate Q3 ends",
              ".subckt model_resistors va vb q2 q3a q3b vss"]
    lines += [e.line for e in resistors] + [".ends"]
    lines += ["", "* diodes, each array fed its core current",
              "xd    d1   d2  d3 0   model_diodes",
              "Vmq1  fq1  d1  0",
              f"Bq1   0    fq1 i = {_pwl_temper(T, currents['q1'])}",
              "Vmq2  fq2  d2  0",
              f"Bq2   0    fq2 i = {_pwl_temper(T, currents['q2'])}",
              "Vmq3  fq3  d3  0",
              f"Bq3   0    fq3 i = {_pwl_temper(T, currents['q3'])}"]
    lines += ["", "* resistors: R1a from node A; R1b and R0 from node B, R0's current drawn out of its Q2 end;",
              "* each R3's current fed into its Q3 end, node A's and node B's feeds less it",
              "xr    ra   rb  rq2 rq3a rq3b 0 model_resistors",
              "Vmra  fra  ra  0",
              f"Bra   0    fra i = {_pwl_temper(T, currents['ra'])}",
              "Vmrb  frb  rb  0",
              f"Brb   0    frb i = {_pwl_temper(T, currents['rb'])}",
              "Vmr0  rq2  fr0 0",
              f"Br0   fr0  0   i = {_pwl_temper(T, currents['r0'])}",
              "Vmr3a fr3a rq3a 0",
              f"Br3a  0    fr3a i = {_pwl_temper(T, currents['r3a'])}",
              "Vmr3b fr3b rq3b 0",
              f"Br3b  0    fr3b i = {_pwl_temper(T, currents['r3b'])}"]
    lines += ["", ".control"] + _walk("parts", PARTS) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(header: str, netlist: str, vdd: float, i_top: float) -> str:
    """The ladder alone, vtop fed by a current source of the core's size: a measure of its resistances."""
    lines = _head("Daeref model: the trim ladder alone, fed at vtop with the core's current", header, netlist)
    lines += ["", "* supply"] + _supply("", vdd, ac=False)
    lines += ["", "* trim pins through 1 kohm"]
    lines += [f"Vb{b} b{b} 0 dc 0\nRt{b} b{b} trim{b} 1k" for b in range(5)]
    lines += ["", "* ladder and its feed",
              f"Itop  0 vtop dc {i_top:.6e}",
              "xtrim vdd 0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim"]
    lines += ["", ".control"]
    for code in range(32):
        lines += _pins(code, vdd) + ["op", f"write ladder_code{code}.raw v(vtap) v(vtop)"]
    lines += _pins(CODE, vdd) + _walk("ladder", ["v(vtap)", "v(vtop)"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_deck(header: str, netlist: str, vdd: float, r_tap: float, v_in: float) -> str:
    """The buffer alone in unity gain with 10 pF, inp held as in the macro by the tap's resistance and 3 pF."""
    lines = _head("Daeref model: the buffer alone, inp through the tap's source resistance and filter cap",
                  header, netlist)
    lines += ["", "* supply"] + _supply("", vdd, ac=True)
    lines += ["", "* bias: 2.5 uA out of ib through 20 Mohm, as the buffer's loop bench",
              "Vib   ib   ibs 0",
              "Iib   ibs  0   2.5u",
              "Rib   ibs  0   20Meg"]
    lines += ["", "* input: the tap's voltage through its source resistance, with the ladder's filter cap",
              f"Vin   vs   0   dc {v_in:.6f} ac 0",
              f"Rtap  vs   inp {r_tap:.6e}",
              f"XCf   inp  0   cap_cmim {TAP_CAP}",
              f"Cw    inp  0   {TAP_WIRE}"]
    lines += ["", "* buffer and load",
              "xbuf  inp  vref vref vdd 0 ib daeref_buffer",
              "Cload vref 0   10p"]
    lines += ["", ".control", "op"] + _walk("buffer", ["v(vref)", "v(inp)"])
    lines += ["op", "write buffer_op.raw v(vref) v(inp) i(vib)",
              f"ac {AC_SWEEP}", "write buffer_supply.raw v(vref) v(vdd)",
              "alter @vsup[acmag] = 0", "alter @vin[acmag] = 1",
              f"ac {AC_SWEEP}", "write buffer_input.raw v(vref) v(inp)",
              f"noise v(vref) vin {NOISE_SWEEP} 1", "setplot previous",
              "write buffer_noise.raw onoise_spectrum onoise_rtap onoise_rib"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def macro_deck(root: Path, header: str, netlist: str, vdd: float) -> str:
    """The whole macro as the psrr and noise benches hold it, for the model's comparison."""
    lines = _head("Daeref model: the whole macro, its own DC, AC and noise", header, netlist)
    lines += [f".include {root / 'netlist/daeref.spice'}"]
    lines += ["", "* supply"] + _supply("", vdd, ac=True)
    lines += ["", f".include {root / 'benches/inc/trim16.inc'}",
              "xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref",
              "Cload vref 0 10p"]
    probes = ["v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(xdut.vtap)"]
    lines += ["", ".control", "op"] + _walk("macro", probes)
    lines += ["op", "write macro_op.raw " + " ".join(probes),
              f"ac {AC_SWEEP}", "write macro_ac.raw v(vref) v(vdd)",
              f"noise v(vref) vsup {NOISE_SWEEP}", "setplot previous", "write macro_noise.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(header: str) -> str:
    """One rppd unit fed by a current source: its noise density against 4kTR."""
    lines = ["Daeref model: noise of one rppd unit", f".include {header}",
             "Iin   0    r 0 ac 1",
             "XR    r    0 0 rppd w=1u l=8u b=0",
             ".control", "op", f"ac {NOISE_SWEEP}", "write resistor_ac.raw v(r)",
             f"noise v(r) iin {NOISE_SWEEP}", "setplot previous", "write resistor_noise.raw onoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _budget_circuit(root: Path, header: str, netlist: str, vdd: float, title: str) -> list[str]:
    """Core, start-up and ladder at code 16 on the supply, no load on vtap."""
    lines = _head(title, header, netlist)
    lines += ["", "* supply"] + _supply("", vdd, ac=False)
    lines += ["", "* trim pins at code 16", f".include {root / 'benches/inc/trim16.inc'}"]
    lines += ["", "* blocks",
              "xsu   vdd  0 vbp va                             daeref_startup",
              "xcore vdd  0 vbp vbp va vtop                    daeref_core",
              "xtrim vdd  0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim"]
    return lines


def budget_nodes_deck(root: Path, header: str, netlist: str, vdd: float) -> str:
    lines = _budget_circuit(root, header, netlist, vdd, "Daeref model: mismatch budget, the nominal operating point")
    lines += ["", ".control", "op", "write budget_nodes.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodesets(p: raw.Plot) -> list[str]:
    """A .nodeset for every circuit node of an operating point (device-internal nodes left out)."""
    out = []
    for name in p.names:
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if "#" in node or "(" in node or node.lower().startswith(("n.", "q.", "@")):
            continue
        out.append(f".nodeset v({node})={float(np.real(p[name][0])):.9g}")
    return out


# Each shift gets one file of two sweeps from 27 C, one to 100 C and one to 0 C: the first point of a sweep is
# solved from scratch, the second continues from it. Nodesets at the nominal operating point halve the time
# of each solve from scratch, which otherwise needs gmin stepping.
def budget_deck(root: Path, header: str, netlist: str, vdd: float, shifts: list[Shift],
                start: list[str]) -> str:
    """Core, start-up and ladder at code 16, each device shifted alone by its own sigma."""
    lines = _budget_circuit(root, header, netlist, vdd,
                            "Daeref model: mismatch budget, the core and ladder with one device shifted at a time")
    lines += ["", "* nominal operating point, a start for every solve"] + start
    probes = " ".join(BUDGET_PROBES)
    # KLU takes about a third off this deck's time and moves vtap by 13 nV at most; the deck runs no .noise
    lines += ["", ".control", "option klu", "set appendwrite"]
    for name, alter, restore in [("nominal", [], [])] + [(s.key, s.alter, s.restore) for s in shifts]:
        file = f"budget_{budget_file_key(name)}.raw"
        lines += alter + ["dc temp 27 100 73", f"write {file} {probes}",
                          "dc temp 27 0 -27", f"write {file} {probes}"] + restore
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def budget_file_key(key: str) -> str:
    return key.replace(":", "_").lower()


def write_budget_plan(path: Path, shifts: list[Shift]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["key", "group", "count"])
        for s in shifts:
            w.writerow([s.key, s.group, s.count])


# ------------------------------------------------------------
# runs
# ------------------------------------------------------------

def _corner() -> tuple[float, float]:
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as e:
        raise RuntimeError(f"{e.args[0]} is not set: the bench runs under signoff") from None


def _scalar(p: raw.Plot, vec: str) -> float:
    v = p[vec]
    if len(v) != 1:
        raise raw.RawError(f"{vec}: {len(v)} points where an operating point has one")
    return float(np.real(v[0]))


def _bad_points(sweep: dict, probes: dict) -> list[str]:
    bad = []
    for key, vec in probes.items():
        lo, hi = WORKING[key]
        v = sweep[vec] * 1e3
        if np.any((v < lo) | (v > hi)):
            bad.append(f"{key} {v.min():.1f}..{v.max():.1f} outside {lo:g}..{hi:g}")
    return bad


def _same_grid(*fs) -> np.ndarray:
    for f in fs[1:]:
        if len(f) != len(fs[0]) or not np.allclose(f, fs[0], rtol=1e-9):
            raise measure.MeasureError("the block sweeps are not on one frequency grid")
    return fs[0]


def _write_csv(path: Path, columns: dict) -> None:
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.6g")


def core_netlist(netlist: str) -> tuple[list[str], list[str]]:
    text = Path(netlist).read_text(encoding="latin-1")
    return subckt_lines(text, "daeref_core"), subckt_lines(text, "daeref_trim")


def simulate(root: Path, d: Path, header: str, netlist: str, vdd: float) -> None:
    """Every deck of the model, in order: the ladder takes the core's current, the buffer the ladder's tap, the
    diodes and resistors the currents of the core's own sweep."""
    core, _ = core_netlist(netlist)
    arrays = diode_arrays(core)
    ngspice.run(d, "model_core.sp", core_deck(root, header, netlist, vdd, arrays["va"], arrays["q3"]))
    op = read_plot(d / "core_op.raw", [TOP_FLOW, "v(vtap)"])
    i_top = _scalar(op, TOP_FLOW)
    ngspice.run(d, "model_parts.sp", parts_deck(header, core, _sweep(d, "core", [Q1_CURRENT, R0_FLOW, R1A_FLOW,
                                                                                 R1B_FLOW, Q3_CURRENT, R3A_FLOW,
                                                                                 R3B_FLOW])))
    ngspice.run(d, "model_ladder.sp", ladder_deck(header, netlist, vdd, i_top))
    tap = read_plot(d / f"ladder_code{CODE}.raw", ["v(vtap)"])
    r_tap = _scalar(tap, "v(vtap)") / i_top
    ngspice.run(d, "model_buffer.sp", buffer_deck(header, netlist, vdd, r_tap, _scalar(op, "v(vtap)")))
    ngspice.run(d, "model_macro.sp", macro_deck(root, header, netlist, vdd))
    ngspice.run(d, "model_resistor.sp", resistor_deck(header))


def simulate_budget(root: Path, d: Path, header: str, netlist: str, vdd: float) -> None:
    if "_mismatch" in Path(header).read_text(encoding="latin-1"):
        raise RuntimeError("the budget shifts devices of the nominal models, and the header holds mismatch ones")
    core, trim = core_netlist(netlist)
    shifts = budget_shifts(core, trim, kit_sigmas(kit_models()))
    for old in d.glob("budget_*.raw"):
        old.unlink()
    write_budget_plan(d / "budget_plan.csv", shifts)
    ngspice.run(d, "model_budget_nodes.sp", budget_nodes_deck(root, header, netlist, vdd))
    start = nodesets(read_plot(d / "budget_nodes.raw", ["v(vtap)", "v(va)"]))
    ngspice.run(d, "model_budget.sp", budget_deck(root, header, netlist, vdd, shifts, start))


def _sweep(d: Path, name: str, vectors: list[str]) -> dict:
    return model.walked_sweep(read_plot(d / f"{name}_up.raw", vectors), read_plot(d / f"{name}_down.raw", vectors),
                              vectors)


# ------------------------------------------------------------
# figures
# ------------------------------------------------------------

def check_blocks(d: Path) -> None:
    """State of every block at the corner's operating point."""
    core_op = read_plot(d / "core_op.raw", ["v(va)", "v(vtop)", "v(vtap)", "v(vref)", "ib_a", R0_FLOW, R1B_FLOW,
                                            R3B_FLOW])
    buffer_op = read_plot(d / "buffer_op.raw", ["v(vref)", "i(vib)"])
    macro_op = read_plot(d / "macro_op.raw", ["v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(xdut.vtap)"])
    say("core_i_ua", (_scalar(core_op, R0_FLOW) + _scalar(core_op, R1B_FLOW) + _scalar(core_op, R3B_FLOW)) * 1e6)
    check_state({"va_mv":   _scalar(core_op, "v(va)") * 1e3,
                 "vtop_mv": _scalar(core_op, "v(vtop)") * 1e3,
                 "vtap_mv": _scalar(core_op, "v(vtap)") * 1e3,
                 "vref_mv": _scalar(core_op, "v(vref)") * 1e3,
                 "ib_ua":   _scalar(core_op, "ib_a") * 1e6}, block="core")
    ladder_op = read_plot(d / f"ladder_code{CODE}.raw", ["v(vtap)", "v(vtop)"])
    check_state({"vtop_mv": _scalar(ladder_op, "v(vtop)") * 1e3,
                 "vtap_mv": _scalar(ladder_op, "v(vtap)") * 1e3}, block="ladder")
    check_state({"ib_ua":   _scalar(buffer_op, "i(vib)") * 1e6,
                 "vref_mv": _scalar(buffer_op, "v(vref)") * 1e3}, block="buffer")
    check_state({"va_mv":   _scalar(macro_op, "v(xdut.va)") * 1e3,
                 "vtop_mv": _scalar(macro_op, "v(xdut.vtop)") * 1e3,
                 "vtap_mv": _scalar(macro_op, "v(xdut.vtap)") * 1e3,
                 "vref_mv": _scalar(macro_op, "v(vref)") * 1e3}, block="macro")


def parameters(d: Path) -> dict:
    """The model's parameters over temperature, each from the run of its own block."""
    core_vectors = ["v(va)", "v(xcore.vb)", "v(xcore.q2)", "v(vtop)", R0_FLOW, R1B_FLOW, R1A_FLOW, TOP_FLOW,
                    Q1_CURRENT, "v(xcore.q3)", R3B_FLOW]
    core = _sweep(d, "core", core_vectors)
    bad = _bad_points(core, {"va_mv": "v(va)", "vtop_mv": "v(vtop)"})
    if bad:
        raise StateError("core sweep left the working state: " + "; ".join(bad))
    T = core["temp"]
    p = {"temp": T}

    # the core's own loop: the OTA's offset and the mirror's copy ratio into the ladder
    p["vos_ota"] = core["v(xcore.vb)"] - core["v(va)"]
    p["i_core"] = core[R0_FLOW] + core[R1B_FLOW] + core[R3B_FLOW]
    p["k_copy"] = core[TOP_FLOW] / p["i_core"]
    p["i_top"] = core[TOP_FLOW]
    p["vbe1_core"] = core["v(va)"]
    p["dvbe_core"] = core["v(va)"] - core["v(xcore.q2)"]
    p["r0_core"] = (core["v(xcore.vb)"] - core["v(xcore.q2)"]) / core[R0_FLOW]
    p["r1_core"] = core["v(xcore.vb)"] / core[R1B_FLOW]
    p["vbe3_core"] = core["v(xcore.q3)"]
    p["r3_core"] = (core["v(xcore.vb)"] - core["v(xcore.q3)"]) / core[R3B_FLOW]

    # diode arrays and resistors alone, at the core's currents
    parts = _sweep(d, "parts", PARTS)
    if not np.array_equal(parts["temp"], T):
        raise measure.MeasureError("the parts sweep is not on the core's temperature grid")
    for vec in ("i(vmq1)", "i(vmq2)", "i(vmra)", "i(vmrb)", "i(vmr0)", "i(vmq3)", "i(vmr3a)", "i(vmr3b)"):
        if np.any(parts[vec] <= 0):
            raise measure.MeasureError(f"{vec} is not a current into its block at every temperature")
    p["vbe1"] = parts["v(d1)"]
    p["vbe2"] = parts["v(d2)"]
    p["dvbe"] = parts["v(d1)"] - parts["v(d2)"]
    p["vbe3"] = parts["v(d3)"]
    p["r1a"] = parts["v(ra)"] / (parts["i(vmra)"] + parts["i(vmr3a)"])
    p["r1"] = parts["v(rb)"] / (parts["i(vmrb)"] + parts["i(vmr3b)"] - parts["i(vmr0)"])
    p["r0"] = (parts["v(rb)"] - parts["v(rq2)"]) / parts["i(vmr0)"]
    p["r3a"] = (parts["v(rq3a)"] - parts["v(ra)"]) / parts["i(vmr3a)"]
    p["r3"] = (parts["v(rq3b)"] - parts["v(rb)"]) / parts["i(vmr3b)"]

    # ladder: tap ratios at 27 C and R_tap over temperature
    ratios = []
    for code in range(32):
        lp = read_plot(d / f"ladder_code{code}.raw", ["v(vtap)", "v(vtop)"])
        ratios.append(_scalar(lp, "v(vtap)") / _scalar(lp, "v(vtop)"))
    p["ratios"] = np.array(ratios)
    if not np.all(np.diff(p["ratios"]) > 0):
        raise measure.MeasureError("the ladder's tap ratios do not rise with the code")
    i_feed = _scalar(read_plot(d / "core_op.raw", [TOP_FLOW]), TOP_FLOW)
    ladder = _sweep(d, "ladder", ["v(vtap)", "v(vtop)"])
    bad = _bad_points(ladder, {"vtap_mv": "v(vtap)", "vtop_mv": "v(vtop)"})
    if bad:
        raise StateError("ladder sweep left the working state: " + "; ".join(bad))
    p["r_tap"] = ladder["v(vtap)"] / i_feed
    p["r2"] = ladder["v(vtop)"] / i_feed

    # buffer offset over temperature
    buffer = _sweep(d, "buffer", ["v(vref)", "v(inp)"])
    bad = _bad_points(buffer, {"vref_mv": "v(vref)"})
    if bad:
        raise StateError("buffer sweep left the working state: " + "; ".join(bad))
    p["vos_buf"] = buffer["v(vref)"] - buffer["v(inp)"]
    return p


def tempco_ppm_k(T, r) -> float:
    """End-point temperature coefficient over the sweep, about the value at 27 C."""
    i27 = int(np.nonzero(T == model.T_TRIM)[0][0])
    return float((r[-1] - r[0]) / (r[i27] * (T[-1] - T[0])) * 1e6)


def temperature_curve(d: Path) -> dict:
    """vref(T) from the model's equation, its one-point trim, and the macro's own curve beside it."""
    p = parameters(d)
    T = p["temp"]
    i_branch = model.branch_current(p["vbe1"], p["dvbe"], p["vos_ota"], p["r1"], p["r0"], p["vbe3"], p["r3"])
    vref = model.output(i_branch, p["k_copy"], p["r_tap"], p["vos_buf"])
    i27 = int(np.nonzero(T == model.T_TRIM)[0][0])
    ratios, vos_buf = p["ratios"], p["vos_buf"]
    per_code_27 = (vref[i27] - vos_buf[i27]) * ratios / ratios[CODE] + vos_buf[i27]
    code = model.trim_code(per_code_27)
    vref_trim = (vref - vos_buf) * ratios[code] / ratios[CODE] + vos_buf

    macro = _sweep(d, "macro", ["v(vref)", "v(xdut.va)", "v(xdut.vtop)"])
    bad = _bad_points(macro, {"va_mv": "v(xdut.va)", "vtop_mv": "v(xdut.vtop)"})
    if bad:
        raise StateError("macro sweep left the working state: " + "; ".join(bad))
    if not np.array_equal(macro["temp"], T):
        raise measure.MeasureError("the macro sweep is not on the core's temperature grid")
    vref_macro = macro["v(vref)"]

    say("vbe1_mv", p["vbe1"][i27] * 1e3)
    say("vbe2_mv", p["vbe2"][i27] * 1e3)
    say("dvbe_mv", p["dvbe"][i27] * 1e3)
    say("vbe1_core_error_uv", np.max(np.abs(p["vbe1"] - p["vbe1_core"])) * 1e6)
    say("dvbe_core_error_uv", np.max(np.abs(p["dvbe"] - p["dvbe_core"])) * 1e6)
    say("vos_ota_mv", p["vos_ota"][i27] * 1e3)
    say("r1_kohm", p["r1"][i27] / 1e3)
    say("r1a_kohm", p["r1a"][i27] / 1e3)
    say("r0_kohm", p["r0"][i27] / 1e3)
    say("r1_over_r0", p["r1"][i27] / p["r0"][i27])
    say("vbe3_mv", p["vbe3"][i27] * 1e3)
    say("vbe3_core_error_uv", np.max(np.abs(p["vbe3"] - p["vbe3_core"])) * 1e6)
    say("r3_kohm", p["r3"][i27] / 1e3)
    say("r3a_kohm", p["r3a"][i27] / 1e3)
    say("r3_core_error_ppm", np.max(np.abs(p["r3"] / p["r3_core"] - 1)) * 1e6)
    say("i_r3_ua", model.curvature_current(p["vbe1"], p["vbe3"], p["vos_ota"], p["r3"])[i27] * 1e6)
    say("r1_core_error_ppm", np.max(np.abs(p["r1"] / p["r1_core"] - 1)) * 1e6)
    say("r0_core_error_ppm", np.max(np.abs(p["r0"] / p["r0_core"] - 1)) * 1e6)
    say("i_ua", i_branch[i27] * 1e6)
    say("i_core_error_ppm", np.max(np.abs(i_branch / p["i_core"] - 1)) * 1e6)
    say("k_copy", p["k_copy"][i27])
    say("rtap16_kohm", p["r_tap"][i27] / 1e3)
    say("r2_kohm", p["r2"][i27] / 1e3)
    say("r0_tc_ppm_k", tempco_ppm_k(T, p["r0"]))
    say("r1_tc_ppm_k", tempco_ppm_k(T, p["r1"]))
    say("r3_tc_ppm_k", tempco_ppm_k(T, p["r3"]))
    say("rtap_tc_ppm_k", tempco_ppm_k(T, p["r_tap"]))
    say("k_copy_0c", p["k_copy"][0])
    say("k_copy_100c", p["k_copy"][-1])
    say("vos_buf_mv", vos_buf[i27] * 1e3)
    say("vos_buf_drift_uv", (vos_buf.max() - vos_buf.min()) * 1e6)
    say("vref_mv", vref[i27] * 1e3)
    say("vref_macro_mv", vref_macro[i27] * 1e3)
    say("vref_error_mv", (vref[i27] - vref_macro[i27]) * 1e3)
    drift = model.drift_pct(T, vref, vref[i27])
    drift_macro = model.drift_pct(T, vref_macro, vref_macro[i27])
    say("drift_pct", drift)
    say("drift_macro_pct", drift_macro)
    say("drift_error_pct", abs(drift - drift_macro))
    say("trim_code", code)
    say("vref_trim27_mv", vref_trim[i27] * 1e3)
    say("drift_trimmed_pct", model.drift_pct(T, vref_trim, vref_trim[i27]))
    return {"temp": T, "vref": vref, "vref_macro": vref_macro}


def transfers(d: Path) -> dict:
    """The three block transfers and the macro's, on one frequency grid."""
    core_ac = read_plot(d / "core_ac.raw", ["v(vtap)", "v(vdd)"], "ac")
    supply_ac = read_plot(d / "buffer_supply.raw", ["v(vref)", "v(vdd)"], "ac")
    input_ac = read_plot(d / "buffer_input.raw", ["v(vref)", "v(inp)"], "ac")
    macro_ac = read_plot(d / "macro_ac.raw", ["v(vref)", "v(vdd)"], "ac")
    f = _same_grid(core_ac.scale, supply_ac.scale, input_ac.scale, macro_ac.scale)
    return {"f": f,
            "h_tap": core_ac["v(vtap)"] / core_ac["v(vdd)"],
            "g_cl": input_ac["v(vref)"] / input_ac["v(inp)"],
            "h_buf": supply_ac["v(vref)"] / supply_ac["v(vdd)"],
            "h_macro": macro_ac["v(vref)"] / macro_ac["v(vdd)"]}


def supply_rejection(tr: dict) -> dict:
    f, h_tap, g_cl, h_buf, h_macro = (tr[k] for k in ("f", "h_tap", "g_cl", "h_buf", "h_macro"))
    h_model = model.supply_transfer(h_tap, g_cl, h_buf)
    terms = {"h_tap": h_tap, "g_cl": g_cl, "h_buf": h_buf, "h_tap_g_cl": h_tap * g_cl}
    for name, h in terms.items():
        h0 = model.value_at(f, h, 1e3)
        say(f"{name}_1k_db", 20 * np.log10(abs(h0)))
        say(f"{name}_1k_deg", model.phase_deg(h0))
    psrr = {}
    for f0, tag in zip(F_POINTS, ("1k", "1meg")):
        psrr[tag] = (measure.psrr_db(f, h_model, f0), measure.psrr_db(f, h_macro, f0))
        magnitude_sum = abs(model.value_at(f, h_tap * g_cl, f0)) + abs(model.value_at(f, h_buf, f0))
        say(f"psrr_{tag}_model_db", psrr[tag][0])
        say(f"psrr_{tag}_macro_db", psrr[tag][1])
        say(f"psrr_{tag}_magnitude_sum_db", float(model.rejection_db(magnitude_sum)))
    say("psrr_1k_error_db", model.agreement_db(*psrr["1k"]))
    return {"f": f, "model_db": model.rejection_db(h_model), "macro_db": model.rejection_db(h_macro),
            "tap_db": model.rejection_db(h_tap * g_cl), "buf_db": model.rejection_db(h_buf)}


def output_noise(d: Path, tr: dict) -> dict:
    """Output density from the core's tap noise and the buffer's own, through the buffer's closed loop."""
    core_noise = read_plot(d / "core_noise.raw", ["onoise_spectrum"], "noise")
    buffer_noise = read_plot(d / "buffer_noise.raw", ["onoise_spectrum", "onoise_rtap", "onoise_rib"], "noise")
    macro_noise = read_plot(d / "macro_noise.raw", ["onoise_spectrum"], "noise")
    f_noise = _same_grid(core_noise.scale, buffer_noise.scale, macro_noise.scale)
    f = tr["f"]
    on_grid = np.isin(np.round(np.log10(f), 9), np.round(np.log10(f_noise), 9))
    if np.count_nonzero(on_grid) != len(f_noise):
        raise measure.MeasureError("the noise grid is not a part of the AC grid")
    g_noise = tr["g_cl"][on_grid]
    s_tap = np.abs(core_noise["onoise_spectrum"])
    s_buf_out = model.own_density(*(np.abs(buffer_noise[v]) for v in ("onoise_spectrum", "onoise_rtap", "onoise_rib")))
    s_buf_in = s_buf_out / np.abs(g_noise)
    s_out = model.output_density(g_noise, s_tap, s_buf_in)
    s_core = model.output_density(g_noise, s_tap, 0.0)
    s_macro = np.abs(macro_noise["onoise_spectrum"])
    noise = model.rms(f_noise, s_out) * 1e6
    noise_macro = model.rms(f_noise, s_macro) * 1e6
    say("noise_uvrms", noise)
    say("noise_core_uvrms", model.rms(f_noise, s_core) * 1e6)
    say("noise_buffer_uvrms", model.rms(f_noise, s_buf_out) * 1e6)
    say("noise_macro_uvrms", noise_macro)
    say("noise_error_pct", (noise / noise_macro - 1) * 100)
    say("noise_0p1_10_uvrms", model.rms(f_noise, s_out, 0.1, 10.0) * 1e6)
    say("noise_0p1_10_macro_uvrms", model.rms(f_noise, s_macro, 0.1, 10.0) * 1e6)
    for f0, tag in F_DENSITY:
        say(f"noise_{tag}_model_nv", measure.noise_density(f_noise, s_out, f0) * 1e9)
        say(f"noise_{tag}_macro_nv", measure.noise_density(f_noise, s_macro, f0) * 1e9)
    return {"f": f_noise, "model": s_out, "macro": s_macro, "core": s_core, "buffer": s_buf_out}


def resistor_noise(d: Path, temp: float) -> None:
    """One rppd unit's noise against 4kTR: the noise budget trusts the resistors only if they make noise."""
    resistor_ac = read_plot(d / "resistor_ac.raw", ["v(r)"], "ac")
    resistor_noise = read_plot(d / "resistor_noise.raw", ["onoise_spectrum"], "noise")
    r_unit = np.abs(resistor_ac["v(r)"])
    thermal = np.array([model.thermal_density(r, temp) for r in r_unit])
    ratio = (np.abs(resistor_noise["onoise_spectrum"]) / thermal) ** 2
    say("rppd_unit_ohm", float(np.median(r_unit)))
    say("rppd_noise_ratio", float(np.median(ratio)))
    if not (0.98 <= ratio.min() and ratio.max() <= 1.02):
        raise measure.MeasureError(f"one rppd unit's noise is {ratio.min():.3g}..{ratio.max():.3g} of 4kTR")


def evaluate(d: Path, temp: float) -> None:
    """The model's parameters, figures and plot tables, from the raw files of one run folder."""
    check_blocks(d)
    curve = temperature_curve(d)
    tr = transfers(d)
    rejection = supply_rejection(tr)
    noise = output_noise(d, tr)
    resistor_noise(d, temp)

    # plot tables
    _write_csv(d / "model_psrr.csv", {"f_hz": rejection["f"], "model_db": rejection["model_db"],
                                      "macro_db": rejection["macro_db"], "tap_db": rejection["tap_db"],
                                      "buf_db": rejection["buf_db"]})
    _write_csv(d / "model_noise.csv", {"f_hz": noise["f"], "model_nv_rthz": noise["model"] * 1e9,
                                       "macro_nv_rthz": noise["macro"] * 1e9, "core_nv_rthz": noise["core"] * 1e9,
                                       "buffer_nv_rthz": noise["buffer"] * 1e9})
    _write_csv(d / "model_vref.csv", {"temp_c": curve["temp"], "model_mv": curve["vref"] * 1e3,
                                      "macro_mv": curve["vref_macro"] * 1e3})


# ------------------------------------------------------------
# mismatch budget
# ------------------------------------------------------------

def _budget_points(path: Path) -> dict:
    """vtap at 0, 27 and 100 C from one shift's file: a sweep 27 -> 100 C, then 27 -> 0 C."""
    plots = [p for p in raw.read(path) if "dc" in p.name.lower()]
    if len(plots) != 2:
        raise raw.RawError(f"{path}: {len(plots)} sweeps where a shift has two")
    points = {}
    for p, want in zip(plots, ((27, 100), (27, 0))):
        for vec in ["temp-sweep"] + BUDGET_PROBES:
            if vec not in p:
                raise raw.RawError(f"{path}: no vector {vec}")
        got = tuple(int(round(float(t))) for t in p["temp-sweep"])
        if got != want:
            raise measure.MeasureError(f"{path}: the sweep solved {got}, not {want}")
        bad = _bad_points({v: p[v] for v in BUDGET_PROBES},
                          {"va_mv": "v(va)", "vtop_mv": "v(vtop)", "vtap_mv": "v(vtap)"})
        if bad:
            raise StateError(f"{path}: " + "; ".join(bad))
        for t, v in zip(want, p["v(vtap)"]):
            points[t] = float(v)
    return points


def read_budget_plan(path: Path) -> list[tuple[str, str, int]]:
    if not path.is_file():
        raise FileNotFoundError(f"budget plan missing: {path}")
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) != {"key", "group", "count"}:
        raise measure.MeasureError(f"{path}: not a budget plan")
    out = []
    for r in rows:
        if r["group"] not in GROUPS:
            raise measure.MeasureError(f"{path}: unknown group {r['group']!r}")
        out.append((r["key"], r["group"], int(r["count"])))
    return out


def budget(d: Path) -> None:
    """Each device's share of the untrimmed sigma and of the trimmed drift, by group and in total."""
    nominal = _budget_points(d / "budget_nominal.raw")
    plan = read_budget_plan(d / "budget_plan.csv")
    rows = []
    for key, group, count in plan:
        shifted = _budget_points(d / f"budget_{budget_file_key(key)}.raw")
        shift = {t: shifted[t] - nominal[t] for t in BUDGET_TEMPS}
        sigma = model.untrimmed_share_pct(shift[27], nominal[27])
        drift = model.trimmed_drift_share_pct(shift, nominal)
        rows.append({"key": key, "group": group, "count": count, "shift_27_uv": shift[27] * 1e6,
                     "sigma_pct": model.array_share(sigma, count), "drift_pct": model.array_share(drift, count),
                     "sign": int(np.sign(sigma))})

    totals = {}
    for g in GROUPS:
        mine = [r for r in rows if r["group"] == g]
        totals[g] = (model.root_sum_square(r["sigma_pct"] for r in mine),
                     model.root_sum_square(r["drift_pct"] for r in mine))
    say("budget_sigma_pct", model.root_sum_square(r["sigma_pct"] for r in rows))
    say("budget_drift_pct", model.root_sum_square(r["drift_pct"] for r in rows))
    for g in GROUPS:
        say(f"budget_{g}_sigma_pct", totals[g][0])
        say(f"budget_{g}_drift_pct", totals[g][1])

    with open(d / "model_budget.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["group", "sigma_pct", "drift_pct"])
        for g in GROUPS:
            w.writerow([g, f"{totals[g][0]:.5g}", f"{totals[g][1]:.5g}"])
        w.writerow(["total", f"{model.root_sum_square(r['sigma_pct'] for r in rows):.5g}",
                    f"{model.root_sum_square(r['drift_pct'] for r in rows):.5g}"])
    with open(d / "model_budget_devices.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "group", "count", "shift_27_uv", "sigma_pct", "drift_pct"])
        for r in rows:
            w.writerow([r["key"], r["group"], r["count"], f"{r['shift_27_uv']:.5g}", f"{r['sigma_pct']:.5g}",
                        f"{r['drift_pct']:.5g}"])


def main() -> int:
    root = Path.cwd()
    try:
        d = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = _corner()
        for path in (header, netlist, root / "netlist/daeref.spice", root / "benches/inc/trim16.inc"):
            if not Path(path).is_file():
                raise FileNotFoundError(f"{path} is missing")
        say("vdd_v", vdd)
        say("temp_c", temp)
        (d / ".spiceinit").write_text(ngspice.spiceinit())
        simulate(root, d, header, netlist, vdd)
        evaluate(d, temp)

        # the budget runs at typical only, so the other corners cost no more
        if os.environ.get("SIGNOFF_CORNER") == "tt":
            simulate_budget(root, d, header, netlist, vdd)
            budget(d)
    except KeyError as e:
        print(f"error: model: {e} is missing")
        return 1
    except (RuntimeError, FileNotFoundError, raw.RawError, measure.MeasureError,
            subprocess.TimeoutExpired) as e:
        print(f"error: model: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
