# ============================================================
# trim.py  one-point trim bench, 0..100 C and supply sweep
# ============================================================
"""Trim bench of the sign-off run: python -m daeref.trim (in the run folder signoff gives)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path
from typing import Callable

import numpy as np

from . import measure, ngspice, raw
from .post import WORKING

# ------------------------------------------------------------
# trim point and sweep grid
# ------------------------------------------------------------
TARGET_V = 0.400
SUPPLIES = (1.14, 1.2, 1.32)
T_TRIM   = 27
CODES    = range(32)
GRID     = list(range(0, 101, 5))         # points of the figure
PIN_HIGH = 1.2                            # pin level at the trim supply

# ------------------------------------------------------------
# search: one power-up, then successive approximation
# ------------------------------------------------------------
# The code is found as a tester finds it, in one transient at 27 C, 1.2 V: the supply ramps 0 to 1.2 V, the
# start-up block brings the core up with the pins low, and a successive-approximation search then holds one
# code a step (16, then one bit a step), followed by the two neighbours of the nearest code read. No code is a
# DC solve from scratch: from scratch, ngspice's gmin stepping reached false states (ff_hot sample 4, tt
# sample 9) and once did not return (ss_cold sample 1, code 4).
BITS       = (16, 8, 4, 2, 1)
HOLDS      = len(BITS) + 2
RAMP_US    = 10
POWERUP_US = 40        # three times the slowest start-up
EDGE_US    = 0.1       # pin edges through the pins' 1k
STEP_NS    = 100       # largest transient step
SETTLE_US  = 5         # window of the settling check
SETTLED_UV = 5         # largest move of vref over that window

# Each hold waits ten time constants of the tap, then the settling window. The tap's source is about 300 kohm
# at ss_cold with the tree, into the 3.3 pF of its cap_cmim at wcs and about 0.2 pF of wiring and switches
# (the search transient of ss_cold sample 1 settles with 0.91 us, with the extracted buffer).
TAP_SOURCE_KOHM = 300
TAP_PF          = 3.5
TAP_TAU_US      = TAP_SOURCE_KOHM * TAP_PF * 1e-3
HOLD_US         = 10 * TAP_TAU_US + SETTLE_US

# The deck decides the next code itself, in ngspice's control language: the transient stops at the end of
# each hold (stop when time, which ngspice 45 meets exactly), reads vref, alters the pins' PWL sources from
# that time on and resumes from the same state. A deck a code would power the macro up once per code, and a
# tester model in XSPICE would bring its own 1 ns bridges and a second copy of the search to verify.

# Where ngspice fails on the search transient (as the earlier 32-code transient did in ss_cold samples 2, 6, 9
# and 10: a NaN in a Q2 unit's self-heating at a pin edge, after which the time step collapses), the same
# search runs on DC solves, each code in a run of its own, from ngspice's own search: Newton, then gmin and
# source stepping, then its transient operating point. That search has no bound on its count.

# ------------------------------------------------------------
# temperature walks
# ------------------------------------------------------------
# Each supply is walked from beside the trim point to each end of the range, at the grid's points only: up
# from 30 C and down from 25 C, the grid points on either side of 27 C, in 5 C steps. ngspice's .dc steps a
# fixed size, so no walk can start at 27 C and land on the grid. Each walk starts after a reset, from the
# seeds below. A first point taken from a supply-ramped transient operating point instead (optran) leaves a
# state from which the next temperature point does not converge.
UP   = [T for T in GRID if T > T_TRIM]
DOWN = [T for T in reversed(GRID) if T < T_TRIM]

PROBES  = "v(vref) v(xdut.va) v(xdut.vtop)"
PINS    = " ".join(f"v(b{b})" for b in range(5))
RELEASE = "v(xdut.xsu.y)"

# ------------------------------------------------------------
# starting states of the walks
# ------------------------------------------------------------
# From scratch, each walk's first point took minutes on the K = 32 core (dynamic gmin stepping), and a walk
# could land in a false state. So the search transient goes on after its last hold: the pins move to the
# chosen code, then the supply moves through Vsup to 1.14 V and to 1.32 V with slow edges, the high pins
# following it, and every node that a device touches is printed at the end of each hold. Each walk's first
# point starts from .nodeset on the state at its own supply (2 and 3 C from it); where Newton fails from
# there, ngspice's own search still follows, and the checks below judge what it found. The strings' inner
# nodes get no seed: only resistors touch them, and each nodeset costs a clear of its matrix row against
# every node in every iteration that holds the seeds.
STATE_SUPPLIES = (1.2, 1.14, 1.32)     # order of the holds after the search
SUPPLY_EDGE_US = 10                    # as slow as the power-up ramp
PASSIVES       = ("rppd", "rhigh", "rsil", "cap_cmim")
STATE_NODES    = ("vref", "xdut.va", "xdut.vtop", "xdut.xsu.y")     # read by the state checks

# ------------------------------------------------------------
# state checks of the walks
# ------------------------------------------------------------
# y is the start-up's release inverter, a CMOS output with no static load: released, it sits at vdd. A
# start-up held at its release threshold leaves y mid-rail (the false state of tt sample 9, y at 0.26 V).
RELEASED_FRACTION = 0.9
# The trimmed curve's true 5 C steps were at most 0.1 mV in the seeded runs at tt, ss_cold and ff_hot (Daeref
# design notes, section 5), and a curve inside the 1% row can span 8 mV end to end at most. The false states
# met inside the va and vtop windows jumped 10 to 12 mV between two points. A step above 2 mV between
# adjacent points (the 27 C state included) therefore fails.
JUMP_MV = 2.0


class TrimError(RuntimeError):
    """The bench did not reach a trimmed figure."""


# ------------------------------------------------------------
# search
# ------------------------------------------------------------
def hold_end_us(k: int) -> float:
    """End of the k-th hold of the search (k from 0); the pins move at the end of each hold."""
    return POWERUP_US + (k + 1) * HOLD_US


def neighbours(code: int) -> list[int]:
    """The two codes beside code; at an end of the span the code itself stands for the missing one."""
    return [c if c in CODES else code for c in (code - 1, code + 1)]


def search(read: Callable[[int], float], target: float = TARGET_V) -> list[tuple[int, float]]:
    """Successive approximation on a ladder that rises with the code, then the chosen code's neighbours.

    read(code) gives the output at that code. Each bit is kept when the output is at or below the target, so
    the bits end on the highest code at or below it, and the code above it has been read as well. The chosen
    code is the nearest of the codes read, and its two neighbours are read after it. Every (code, output) read
    is returned in order."""
    reads = []
    code = 0
    for bit in BITS:
        trial = code + bit
        reads.append((trial, read(trial)))
        if reads[-1][1] <= target:
            code = trial
    for n in neighbours(measure.nearest_code(dict(reads), target)):
        reads.append((n, read(n)))
    return reads


def _level(vector: str, bit: int, name: str, high: float = PIN_HIGH) -> str:
    """Control line: the pin level of one bit of a code held in a control vector."""
    return f"let {name} = {high} * (floor({vector} / {1 << bit}) - 2 * floor({vector} / {2 << bit}))"


def _move(t_us: float) -> list[str]:
    """Control lines: each pin from its level in 'held' to its level in 'trial', with one edge at t_us."""
    lines = []
    for b in range(5):
        lines += [_level("held", b, "low"), _level("trial", b, "high"),
                  f"alter @vb{b}[pwl] = [ 0 $&low {t_us:g}u $&low {t_us + EDGE_US:g}u $&high ]"]
    return lines


def state_end_us(k: int, start: float) -> float:
    """End of the k-th state hold (k from 0) after the chosen code's pins move at start (us)."""
    return start + HOLD_US + k * (SUPPLY_EDGE_US + HOLD_US)


def _supply_move(t_us: float, low: float, high: float) -> list[str]:
    """Control lines: Vsup from low to high with one slow edge at t_us, and the chosen code's pins with it."""
    end = t_us + SUPPLY_EDGE_US
    lines = [f"alter @vsup[pwl] = [ 0 {low} {t_us:g}u {low} {end:g}u {high} ]"]
    for b in range(5):
        lines += [_level("chosen", b, "low", low), _level("chosen", b, "high", high),
                  f"alter @vb{b}[pwl] = [ 0 $&low {t_us:g}u $&low {end:g}u $&high ]"]
    return lines


def _print_state(vdd: float, nodes: list[str]) -> list[str]:
    """Control lines: every seeded node at the present time point, into state_VDD.txt."""
    return ["let last = length(time) - 1",
            f"print {' '.join(f'v({n})[last]' for n in nodes)} > state_{vdd:g}.txt"]


def state_control(start: float, nodes: list[str]) -> tuple[list[float], list[str]]:
    """Stops and control lines of the state holds after the chosen code's pins move at start (us): the
    stop times before the last, and the lines from the first state hold's end on."""
    ends = [state_end_us(k, start) for k in range(len(STATE_SUPPLIES))]
    lines = []
    for k, vdd in enumerate(STATE_SUPPLIES):
        lines += [f"* end of state hold {k + 1}: {vdd:g} V"] + _print_state(vdd, nodes)
        if k + 1 < len(STATE_SUPPLIES):
            lines += _supply_move(ends[k], vdd, STATE_SUPPLIES[k + 1]) + ["resume"]
    return ends, lines


def search_control(target: float = TARGET_V, nodes: list[str] = ()) -> list[str]:
    """The control section of the search transient: search() in ngspice's control language.

    The transient stops at the end of each hold (stop when time), the deck reads vref there, picks the next
    code and moves the pins by altering their PWL sources, then resumes from the same state."""
    ends = [hold_end_us(k) for k in range(HOLDS)]
    states, state_lines = state_control(ends[-1], nodes)
    lines = [f"option temp = {T_TRIM}"]
    lines += [f"stop when time = {t:g}u" for t in ends + states[:-1]]
    lines += [f"tran {STEP_NS}n {states[-1]:g}u", "let code = 0", f"let held = {BITS[0]}"]

    # bits
    for k, bit in enumerate(BITS):
        lines += [f"* end of hold {k + 1}: bit {bit}", "let vnow = v(vref)[length(v(vref)) - 1]",
                  f"let read{k + 1} = vnow", f"let held{k + 1} = held",
                  f"if vnow <= {target}", f"let code = code + {bit}", "end"]
        if k + 1 < len(BITS):
            lines += [f"let trial = code + {BITS[k + 1]}"] + _move(ends[k]) + ["let held = trial", "resume"]

    # nearest of the bits' codes, then its neighbours
    lines += ["let chosen = held1", f"let miss = abs(read1 - {target})"]
    for k in range(2, len(BITS) + 1):
        lines += [f"if abs(read{k} - {target}) < miss", f"let chosen = held{k}", f"let miss = abs(read{k} - {target})",
                  "end"]
    lines += ["let first = chosen - 1", "let second = chosen + 1",
              "if first < 0", "let first = chosen", "end",
              f"if second > {CODES[-1]}", "let second = chosen", "end"]
    read = "let vnow = v(vref)[length(v(vref)) - 1]"
    lines += ["let trial = first"] + _move(ends[len(BITS) - 1]) + ["let held = trial", "resume"]
    lines += [f"* end of hold {len(BITS) + 1}: first neighbour", read,
              f"let read{len(BITS) + 1} = vnow", f"let held{len(BITS) + 1} = held"]
    lines += ["let trial = second"] + _move(ends[len(BITS)]) + ["let held = trial", "resume"]
    lines += [f"* end of hold {HOLDS}: second neighbour", read, f"let read{HOLDS} = vnow", f"let held{HOLDS} = held"]

    # nearest of every code read, the lower code on a tie, as measure.nearest_code
    lines += ["let chosen = held1", f"let miss = abs(read1 - {target})"]
    for k in range(2, HOLDS + 1):
        lines += [f"let gap = abs(read{k} - {target})",
                  "if gap < miss", f"let chosen = held{k}", "let miss = gap", "else",
                  "if gap <= miss", f"if held{k} < chosen", f"let chosen = held{k}", "end", "end", "end"]

    # chosen code at 1.2 V, then the supply to 1.14 and 1.32 V
    lines += ["let trial = chosen"] + _move(ends[-1]) + ["let held = trial", "resume"]
    lines += state_lines + [f"wrdata search.txt {PROBES} {PINS}"]
    return lines


def hold_reads(t: dict) -> tuple[list[tuple[int, float]], float]:
    """(code, vref in V) at the end of each hold, from the pins and vref of the search transient, and the
    largest move of vref over the settling window of a hold (uV)."""
    time = t["time"] * 1e6
    reads, moves = [], []
    for k in range(HOLDS):
        end = hold_end_us(k)
        if time[-1] < end - 1e-3:
            raise raw.RawError(f"the transient ended at {time[-1]:.2f} us, before hold {k + 1} ended")
        at = {key: float(np.interp(end, time, t[key])) for key in t if key != "time"}
        pins = [at[f"v(b{b})"] for b in range(5)]
        if any(min(abs(p), abs(p - PIN_HIGH)) > 0.01 * PIN_HIGH for p in pins):
            raise TrimError(f"hold {k + 1}: a pin is between its levels ({', '.join(f'{p:.3f}' for p in pins)} V)")
        code = sum(1 << b for b, p in enumerate(pins) if p > PIN_HIGH / 2)
        bad = _bad_state({key: np.array([at[key]]) for key in ("v(xdut.va)", "v(xdut.vtop)")})
        if bad:
            raise TrimError(f"code {code} at 27 C, 1.2 V left the working state: {', '.join(bad)}")
        reads.append((code, at["v(vref)"]))
        moves.append(abs(at["v(vref)"] - float(np.interp(end - SETTLE_US, time, t["v(vref)"]))) * 1e6)
    return reads, max(moves)


def check_search(reads: list[tuple[int, float]], target: float = TARGET_V) -> None:
    """The codes held are the ones search() asks for, given the outputs read at them."""
    if len(reads) != HOLDS:
        raise TrimError(f"{len(reads)} holds read, the search makes {HOLDS}")
    held = iter(enumerate(reads))

    def read(code: int) -> float:
        k, (got, v) = next(held)
        if got != code:
            raise TrimError(f"hold {k + 1} held code {got} where the search asks for code {code}")
        return v

    search(read, target)


def code_table(reads: list[tuple[int, float]]) -> dict[int, float]:
    """Output by code from the reads; a code read twice must agree within the settling bound."""
    table: dict[int, float] = {}
    for code, v in reads:
        if code in table and abs(table[code] - v) * 1e6 > SETTLED_UV:
            raise TrimError(f"code {code} read twice, {table[code] * 1e3:.4f} and {v * 1e3:.4f} mV")
        table[code] = v
    return dict(sorted(table.items()))


def steps_pct(table: dict[int, float]) -> list[float]:
    """Steps between adjacent codes read, % of the output at code 16; the output must rise with the code."""
    codes = sorted(table)
    values = np.array([table[c] for c in codes])
    if not np.all(np.diff(values) > 0):
        low = min(np.diff(values)) * 1e3
        raise TrimError(f"the output is not monotonic in the codes read (smallest rise {low:.3f} mV)")
    return [(table[c + 1] - table[c]) / table[16] * 100 for c in codes if c + 1 in table]


# ------------------------------------------------------------
# seeded nodes
# ------------------------------------------------------------
def subcircuits(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Ports and element lines of every subcircuit in a netlist, lower case, comments dropped and continuation
    lines joined."""
    found: dict[str, tuple[list[str], list[str]]] = {}
    body = None
    for line in text.splitlines():
        s = line.split("$")[0].strip().lower()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and body:
            body[-1] += " " + s[1:]
            continue
        tok = s.split()
        if tok[0] == ".subckt" and len(tok) > 1:
            body = []
            found[tok[1]] = ([t for t in tok[2:] if "=" not in t], body)
        elif tok[0] == ".ends":
            body = None
        elif body is not None:
            body.append(s)
    return found


def _element(line: str) -> tuple[list[str], str | None]:
    """An element's nodes, and its subcircuit's name (None for a primitive); a resistor or capacitor of the
    kit or of SPICE gives no nodes."""
    tok = [t for t in line.split() if "=" not in t]
    kind = tok[0][0]
    if kind == "x":
        return ([], None) if tok[-1] in PASSIVES else (tok[1:-1], tok[-1])
    if kind in "rcl":
        return [], None
    if kind in "vib":
        return tok[1:3], None
    if kind in "eg":
        return tok[1:5], None
    raise TrimError(f"element {tok[0]} is of a kind the seeds do not read")


def device_nodes(cells: dict[str, tuple[list[str], list[str]]], name: str, nets: dict[str, str],
                 prefix: str) -> set[str]:
    """Every node inside one instance of subcircuit name that a device touches, as the deck names it:
    a port by the net it is tied to (nets), any other node by prefix and its own name."""
    found = set()
    for element in cells[name][1]:
        nodes, sub = _element(element)
        named = [nets.get(n, f"{prefix}{n}") for n in nodes]
        if sub in cells:
            inner = element.split()[0]
            found |= device_nodes(cells, sub, dict(zip(cells[sub][0], named)), f"{prefix}{inner}.")
        else:
            found |= set(named)
    return found


def seed_nodes(text: str) -> list[str]:
    """The seeded nodes of the macro instance xdut, as the trim decks name them: every node that a device
    touches, less ground, the supply and the pins, which the deck's own sources set, and the nodes that
    the state checks read."""
    cells = subcircuits(text)
    if "daeref" not in cells:
        raise TrimError("no subcircuit daeref in the netlist")
    top = ["vdd", "0", "trim0", "trim1", "trim2", "trim3", "trim4", "vref"]
    nodes = device_nodes(cells, "daeref", dict(zip(cells["daeref"][0], top)), "xdut.")
    return sorted((nodes - set(top[:-1])) | set(STATE_NODES))


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------
def _circuit(root: Path, header: str, netlist: str, supply: str, pins: list[str], saves: str = "") -> list[str]:
    lines = [
        "Daeref trim: one-point trim at 27 C, 1.2 V, then the trimmed output over temperature and supply",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'netlist/daeref.spice'}",
        f"Vsup vsrc 0 {supply}",
        "Rsup vsrc vl 10",
        "Lsup vl vdd 1n",
    ]
    lines += [f"Vb{b} b{b} 0 {pins[b]}\nRt{b} b{b} trim{b} 1k" for b in range(5)]
    lines += [
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref",
        "Cload vref 0 10p",
        # the sign-off configuration's [spice] options
        ".option method=gear reltol=1e-4 rshunt=1e13",
        f".save {PROBES} {PINS}{saves}",
    ]
    return lines


def _control(lines: list[str]) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def _saves(nodes: list[str]) -> str:
    """The seeded nodes' vectors that the probes do not hold already, each after a space."""
    held = (PROBES + " " + RELEASE).split()
    return " ".join([""] + [RELEASE] + [f"v({n})" for n in nodes if f"v({n})" not in held])


def search_deck(root: Path, header: str, netlist: str, nodes: list[str] = ()) -> str:
    """The search transient: pins low through the power-up, code 16 at its end, then search_control()."""
    up = f"pwl(0 0 {POWERUP_US}u 0 {POWERUP_US + EDGE_US:g}u {PIN_HIGH})"
    pins = [up if 1 << b == BITS[0] else f"pwl(0 0 {POWERUP_US}u 0)" for b in range(5)]
    supply = f"pwl(0 0 {RAMP_US}u 1.2)"
    lines = _circuit(root, header, netlist, supply, pins, _saves(nodes)) + _control(search_control(nodes=nodes))
    return "\n".join(lines) + "\n"


def state_deck(root: Path, header: str, netlist: str, code: int, nodes: list[str]) -> str:
    """The walks' states alone, where the search ran on DC solves: the power-up of the search transient, the
    code's pins at its end, then the state holds."""
    pins = [f"pwl(0 0 {POWERUP_US}u 0 {POWERUP_US + EDGE_US:g}u {PIN_HIGH if (code >> b) & 1 else 0})"
            for b in range(5)]
    supply = f"pwl(0 0 {RAMP_US}u 1.2)"
    ends, lines = state_control(POWERUP_US, nodes)
    body = [f"option temp = {T_TRIM}"] + [f"stop when time = {t:g}u" for t in ends[:-1]]
    body += [f"tran {STEP_NS}n {ends[-1]:g}u", f"let chosen = {code}"] + lines
    body += [f"wrdata states.txt {PROBES} {PINS}"]
    return "\n".join(_circuit(root, header, netlist, supply, pins, _saves(nodes)) + _control(body)) + "\n"


def _pins(code: int, vdd: float) -> list[str]:
    return [f"alter Vb{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(5)]


def _set(code: int, vdd: float) -> list[str]:
    return [f"alter Vsup dc = {vdd}"] + _pins(code, vdd)


def code_dc_deck(root: Path, header: str, netlist: str, code: int) -> str:
    """One code at 27 C, 1.2 V from ngspice's own search, in a run of its own."""
    pins = [f"dc {PIN_HIGH if (code >> b) & 1 else 0}" for b in range(5)]
    body = [f"dc temp {T_TRIM} {T_TRIM} 1", f"wrdata code{code}.txt {PROBES}"]
    return "\n".join(_circuit(root, header, netlist, "dc 1.2", pins) + _control(body)) + "\n"


def _walk(temps: list[int]) -> str:
    return f"dc temp {temps[0]} {temps[-1]} {temps[1] - temps[0]}"


# Where Newton and gmin and source stepping all fail at a point, ngspice's own last resort is a transient of
# 10 us from the failed state, too short for the start-up's slow nodes: on the rebuilt core it settled in
# false states 10 to 12 mV off. The walks give it 200 us at 1 us steps, ten times the slowest start-up.
OPTRAN = "optran 1 1 1 1u 200u 0"


def sweep_deck(root: Path, header: str, netlist: str, code: int, vdd: float,
               start: dict[str, float] | None = None) -> str:
    """Both walks at one supply, each after a reset, from .nodeset on the state at that supply where one
    was taken."""
    body = []
    for name, temps in (("up", UP), ("down", DOWN)):
        body += ["reset", OPTRAN] + _set(code, vdd)
        body += [_walk(temps), f"wrdata {name}_{vdd}.txt {PROBES} {RELEASE}"]
    nodesets = [f".nodeset v({n})={v:.9g}" for n, v in sorted((start or {}).items())]
    circuit = _circuit(root, header, netlist, "dc 1.2", ["dc 0"] * 5, " " + RELEASE)
    return "\n".join(circuit + nodesets + _control(body)) + "\n"


# ------------------------------------------------------------
# tables
# ------------------------------------------------------------
def _table(path: Path) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written: the sweep did not run")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 2:
        raise raw.RawError(f"{path}: no data")
    head = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise raw.RawError(f"{path}: garbled data ({e})") from None
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise raw.RawError(f"{path}: garbled or non-finite data")
    return {h.lower(): data[:, i] for i, h in enumerate(head)}


def _bad_state(t: dict) -> list[str]:
    bad = []
    for vec, key in (("v(xdut.va)", "va_mv"), ("v(xdut.vtop)", "vtop_mv")):
        lo, hi = WORKING[key]
        v = t[vec] * 1e3
        if np.any((v < lo) | (v > hi)):
            bad.append(f"{key} {v.min():.1f}..{v.max():.1f} outside {lo:g}..{hi:g}")
    return bad


def _one_code(d: Path, code: int) -> float:
    t = _table(d / f"code{code}.txt")
    if len(t["v(vref)"]) != 1 or _bad_state(t):
        raise TrimError(f"code {code} at 27 C, 1.2 V: {len(t['v(vref)'])} points, {_bad_state(t)}")
    return float(t["v(vref)"][0])


def read_state(path: Path, nodes: list[str]) -> dict[str, float]:
    """The seeded nodes' values (V) that the deck printed into one state file; each must be there and finite."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written: the state hold was not reached")
    state = {}
    for line in path.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if name.startswith("v(") and name.endswith(")[last]"):
            try:
                state[name[2:-len(")[last]")]] = float(value)
            except ValueError:
                raise raw.RawError(f"{path}: garbled value of {name}") from None
    missing = [n for n in nodes if n not in state or not np.isfinite(state[n])]
    if missing or not nodes:
        raise raw.RawError(f"{path}: no finite value of {len(missing)} of {len(nodes)} nodes ({missing[:3]})")
    return {n: state[n] for n in nodes}


def _unreleased(y: np.ndarray, vdd: float) -> list[str]:
    low = RELEASED_FRACTION * vdd
    return [f"release node y {y.min() * 1e3:.1f} mV below {low * 1e3:.0f}"] if np.any(y < low) else []


def check_start(state: dict[str, float], vdd: float) -> None:
    """A state taken for the walks' seeds is in the working state, with the start-up released."""
    at = {key: np.array([state[key[2:-1]]]) for key in ("v(xdut.va)", "v(xdut.vtop)")}
    bad = _bad_state(at) + _unreleased(np.array([state["xdut.xsu.y"]]), vdd)
    if bad:
        raise TrimError(f"the state at 27 C, {vdd} V is not the working state: {', '.join(bad)}")


def state_codes(t: dict, start: float) -> list[int]:
    """The code on the pins at the end of each state hold of a transient whose state holds begin at start (us);
    every pin must sit at 0 or at that hold's supply."""
    time = t["time"] * 1e6
    codes = []
    for k, vdd in enumerate(STATE_SUPPLIES):
        end = state_end_us(k, start)
        if time[-1] < end - 1e-3:
            raise raw.RawError(f"the transient ended at {time[-1]:.2f} us, before state hold {k + 1} ended")
        pins = [float(np.interp(end, time, t[f"v(b{b})"])) for b in range(5)]
        if any(min(abs(p), abs(p - vdd)) > 0.01 * vdd for p in pins):
            raise TrimError(f"state hold {k + 1}: a pin is off its levels ({', '.join(f'{p:.3f}' for p in pins)} V)")
        codes.append(sum(1 << b for b, p in enumerate(pins) if p > vdd / 2))
    return codes


def steps_mv(curve: dict[int, float]) -> list[tuple[int, int, float]]:
    """(from, to, step in mV) between each pair of adjacent temperatures of a curve, from cold to hot."""
    temps = sorted(curve)
    return [(a, b, (curve[b] - curve[a]) * 1e3) for a, b in zip(temps, temps[1:])]


def check_steps(curve: dict[int, float], vdd: float) -> float:
    """The largest step of a curve (mV, unsigned); a step above JUMP_MV fails as a false state."""
    steps = steps_mv(curve)
    worst = max(steps, key=lambda s: abs(s[2]))
    if abs(worst[2]) > JUMP_MV:
        raise TrimError(f"vref at {vdd} V steps {worst[2]:+.3f} mV from {worst[0]} to {worst[1]} C, beyond "
                        f"{JUMP_MV:g} mV: a false state")
    return abs(worst[2])


def walk_points(d: Path, vdd: float, start: float | None = None) -> dict[int, float]:
    """vref (V) by temperature at one supply from both walks; every point solved, in the working state with
    the start-up released, and no step between adjacent points (the state at 27 C, start, included) beyond
    JUMP_MV."""
    points = {}
    for name, want in (("up", UP), ("down", DOWN)):
        t = _table(d / f"{name}_{vdd}.txt")
        got = list(np.rint(t["temp-sweep"]).astype(int)) if "temp-sweep" in t else []
        if got != want:
            raise TrimError(f"{name} sweep at {vdd} V solved {len(got)} of {len(want)} points")
        if RELEASE not in t:
            raise raw.RawError(f"{name} sweep at {vdd} V wrote no {RELEASE}")
        bad = _bad_state(t) + _unreleased(t[RELEASE], vdd)
        if bad:
            raise TrimError(f"{name} sweep at {vdd} V left the working state: {bad}")
        points.update(zip(got, (float(v) for v in t["v(vref)"])))
    check_steps(points if start is None else {**points, T_TRIM: start}, vdd)
    return points


def trimmed_errors(curves: dict[float, dict[int, float]]) -> dict[str, float]:
    """Error figures of the trimmed output (%) at the grid's points: each supply's worst and drift, the worst."""
    figures, errors = {}, []
    for vdd in SUPPLIES:
        values = [curves[vdd][T] for T in GRID]
        e = measure.error_pct(values, TARGET_V)
        errors += list(e)
        figures[f"vref_error_{vdd:g}v_pct"] = abs(measure.worst_abs(e))
        figures[f"drift_{vdd:g}v_ppm_k"] = measure.box_drift_ppm(GRID, values, TARGET_V)
    worst = measure.worst_abs(errors)
    figures["vref_error_signed_pct"] = worst
    figures["vref_error_pct"] = abs(worst)
    return figures


# ------------------------------------------------------------
# bench
# ------------------------------------------------------------
def _search_dc(d: Path, root: Path, header: str, netlist: str) -> dict[int, float]:
    """The search on DC solves, each code solved once in a run of its own."""
    solved: dict[int, float] = {}

    def read(code: int) -> float:
        if code not in solved:
            ngspice.run(d, f"trim_code{code}.sp", code_dc_deck(root, header, netlist, code))
            solved[code] = _one_code(d, code)
        return solved[code]

    reads = search(read)
    print(f"codes_from_reset = {len(solved)}")
    return code_table(reads)


def _states(d: Path, nodes: list[str], t: dict | None, start: float, code: int) -> dict[float, dict[str, float]]:
    """The walks' states at each supply, read where a transient t held code through its state holds from
    start (us); each must be the working state."""
    if t is None:
        raise raw.RawError("no transient of the state holds")
    codes = state_codes(t, start)
    if any(c != code for c in codes):
        raise TrimError(f"the state holds held codes {codes}, the trim chose {code}")
    states = {vdd: read_state(d / f"state_{vdd:g}.txt", nodes) for vdd in STATE_SUPPLIES}
    for vdd, state in states.items():
        check_start(state, vdd)
    return states


def run() -> int:
    root = Path.cwd()
    d = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (d / ".spiceinit").write_text(ngspice.spiceinit())
    nodes = seed_nodes(Path(netlist).read_text() + (root / "netlist/daeref.spice").read_text())

    # code at 27 C, 1.2 V: the search transient; the search on DC solves only where ngspice fails on it
    transient = None
    try:
        ngspice.run(d, "trim_search.sp", search_deck(root, header, netlist, nodes))
        transient = _table(d / "search.txt")
        # ngspice can stop a transient on 'timestep too small' and still exit 0 with what it wrote
        if transient["time"][-1] * 1e6 < hold_end_us(HOLDS - 1) - 1e-3:
            end = transient["time"][-1] * 1e6
            transient = None
            raise raw.RawError(f"the search transient stopped at {end:.2f} us, before its last hold ended")
    except (RuntimeError, FileNotFoundError, raw.RawError) as e:
        (d / "trim_search_failed.txt").write_text(f"{e}\n")
    if transient is not None:
        # a false state or a moving code in a finished transient is the circuit's, so it fails the bench
        reads, move = hold_reads(transient)
        print(f"codes_settle_uv = {move:.3f}")
        if move > SETTLED_UV:
            print(f"error: a code moved {move:.2f} uV over the last {SETTLE_US} us of its hold")
            return 1
        check_search(reads)
        table = code_table(reads)
        print("codes_from_reset = 0")
    else:
        table = _search_dc(d, root, header, netlist)
    steps = steps_pct(table)

    # one-point trim
    code = measure.nearest_code(table, TARGET_V)
    print(f"codes_read = {len(table)}")
    print(f"vref_code16_mv = {table[16] * 1e3:.4f}")
    print(f"step_min_pct = {min(steps):.4f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"code = {code}")
    print(f"vref_trim27_mv = {table[code] * 1e3:.4f}")

    # walks' states: from the search transient, else from a transient of the state holds alone
    states = None
    for attempt in ("search", "alone"):
        try:
            if attempt == "alone":
                for vdd in STATE_SUPPLIES:
                    (d / f"state_{vdd:g}.txt").unlink(missing_ok=True)
                ngspice.run(d, "trim_states.sp", state_deck(root, header, netlist, code, nodes))
                transient = _table(d / "states.txt")
            start = hold_end_us(HOLDS - 1) if attempt == "search" else POWERUP_US
            states = _states(d, nodes, transient, start, code)
            break
        except TrimError:
            # a false state or a wrong code in a transient that reached its state holds fails the bench
            raise
        except (RuntimeError, FileNotFoundError, raw.RawError) as e:
            with open(d / "trim_states_failed.txt", "a") as f:
                f.write(f"{attempt}: {e}\n")
    print(f"walks_seeded = {int(states is not None)}")

    # trimmed output over temperature and supply
    curves = {}
    for vdd in SUPPLIES:
        start = states[vdd] if states else None
        ngspice.run(d, f"trim_sweep_{vdd:g}.sp", sweep_deck(root, header, netlist, code, vdd, start))
        curves[vdd] = walk_points(d, vdd, start["vref"] if start else None)
    figures = trimmed_errors(curves)
    for vdd in SUPPLIES:
        print(f"vref_error_{vdd:g}v_pct = {figures[f'vref_error_{vdd:g}v_pct']:.4f}")
        print(f"drift_{vdd:g}v_ppm_k = {figures[f'drift_{vdd:g}v_ppm_k']:.2f}")
    print(f"vref_error_signed_pct = {figures['vref_error_signed_pct']:.4f}")
    print(f"vref_error_pct = {figures['vref_error_pct']:.4f}")
    return 0


def main() -> int:
    """The bench; any fault is one error line and exit status 1."""
    try:
        return run()
    except (RuntimeError, FileNotFoundError, raw.RawError, measure.MeasureError, KeyError,
            subprocess.TimeoutExpired) as e:
        print(f"error: trim: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
