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
# fixed size, so no walk can start at 27 C and land on the grid. A .dc starts from ngspice's search, so each
# walk starts after a reset. A first point taken from a supply-ramped transient operating point instead
# (optran) leaves a state from which the next temperature point does not converge.
UP   = [T for T in GRID if T > T_TRIM]
DOWN = [T for T in reversed(GRID) if T < T_TRIM]

PROBES = "v(vref) v(xdut.va) v(xdut.vtop)"
PINS   = " ".join(f"v(b{b})" for b in range(5))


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


def _level(vector: str, bit: int, name: str) -> str:
    """Control line: the pin level of one bit of a code held in a control vector."""
    return f"let {name} = {PIN_HIGH} * (floor({vector} / {1 << bit}) - 2 * floor({vector} / {2 << bit}))"


def _move(t_us: float) -> list[str]:
    """Control lines: each pin from its level in 'held' to its level in 'trial', with one edge at t_us."""
    lines = []
    for b in range(5):
        lines += [_level("held", b, "low"), _level("trial", b, "high"),
                  f"alter @vb{b}[pwl] = [ 0 $&low {t_us:g}u $&low {t_us + EDGE_US:g}u $&high ]"]
    return lines


def search_control(target: float = TARGET_V) -> list[str]:
    """The control section of the search transient: search() in ngspice's control language.

    The transient stops at the end of each hold (stop when time), the deck reads vref there, picks the next
    code and moves the pins by altering their PWL sources, then resumes from the same state."""
    ends = [hold_end_us(k) for k in range(HOLDS)]
    lines = [f"option temp = {T_TRIM}"]
    lines += [f"stop when time = {t:g}u" for t in ends[:-1]]
    lines += [f"tran {STEP_NS}n {ends[-1]:g}u", "let code = 0", f"let held = {BITS[0]}"]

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
    lines += ["let trial = first"] + _move(ends[len(BITS) - 1]) + ["let held = trial", "resume"]
    lines += [f"* end of hold {len(BITS) + 1}: first neighbour"]
    lines += ["let trial = second"] + _move(ends[len(BITS)]) + ["let held = trial", "resume"]
    lines += [f"* end of hold {HOLDS}: second neighbour", f"wrdata search.txt {PROBES} {PINS}"]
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
# decks
# ------------------------------------------------------------
def _circuit(root: Path, header: str, netlist: str, supply: str, pins: list[str]) -> list[str]:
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
        f".save {PROBES} {PINS}",
    ]
    return lines


def _control(lines: list[str]) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def search_deck(root: Path, header: str, netlist: str) -> str:
    """The search transient: pins low through the power-up, code 16 at its end, then search_control()."""
    up = f"pwl(0 0 {POWERUP_US}u 0 {POWERUP_US + EDGE_US:g}u {PIN_HIGH})"
    pins = [up if 1 << b == BITS[0] else f"pwl(0 0 {POWERUP_US}u 0)" for b in range(5)]
    supply = f"pwl(0 0 {RAMP_US}u 1.2)"
    return "\n".join(_circuit(root, header, netlist, supply, pins) + _control(search_control())) + "\n"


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


def sweep_deck(root: Path, header: str, netlist: str, code: int) -> str:
    body = []
    for vdd in SUPPLIES:
        for name, temps in (("up", UP), ("down", DOWN)):
            body += ["reset"] + _set(code, vdd)
            body += [_walk(temps), f"wrdata {name}_{vdd}.txt {PROBES}"]
    return "\n".join(_circuit(root, header, netlist, "dc 1.2", ["dc 0"] * 5) + _control(body)) + "\n"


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


def walk_points(d: Path, vdd: float) -> dict[int, float]:
    """vref (V) by temperature at one supply from both walks; every point solved and in the working state."""
    points = {}
    for name, want in (("up", UP), ("down", DOWN)):
        t = _table(d / f"{name}_{vdd}.txt")
        got = list(np.rint(t["temp-sweep"]).astype(int)) if "temp-sweep" in t else []
        if got != want:
            raise TrimError(f"{name} sweep at {vdd} V solved {len(got)} of {len(want)} points")
        if _bad_state(t):
            raise TrimError(f"{name} sweep at {vdd} V left the working state: {_bad_state(t)}")
        points.update(zip(got, (float(v) for v in t["v(vref)"])))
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


def run() -> int:
    root = Path.cwd()
    d = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (d / ".spiceinit").write_text(ngspice.spiceinit())

    # code at 27 C, 1.2 V: the search transient; the search on DC solves only where ngspice fails on it
    transient = None
    try:
        ngspice.run(d, "trim_search.sp", search_deck(root, header, netlist))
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

    # trimmed output over temperature and supply
    ngspice.run(d, "trim_sweep.sp", sweep_deck(root, header, netlist, code))
    curves = {vdd: walk_points(d, vdd) for vdd in SUPPLIES}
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
