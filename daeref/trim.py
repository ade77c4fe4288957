# ============================================================
# trim.py  one-point trim bench, 0..100 C and supply sweep
# ============================================================
"""Trim bench of the sign-off run: python -m daeref.trim (in the run folder signoff gives)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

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
UP       = list(range(T_TRIM, 101))       # 74 points
DOWN     = list(range(T_TRIM, -1, -1))    # 28 points
GRID     = list(range(0, 101, 5))         # points of the figure

# Codes are solved in Gray order, so each DC solve starts one pin away from the last. A walked solve can
# still land in a false state (ff_hot sample 4: the Q2 array near 0.34 V), so such a code is solved again
# after a reset.
SOLVE_ORDER = [c ^ (c >> 1) for c in CODES]

# A code that stays outside the working state after the reset is solved a third time from a working code's
# solution, given as .nodeset on the core, start-up and bias nodes. The code only moves the ladder's tap,
# so their working solution is the same at every code. The false point found at tt sample 9, code 30 (the
# start-up's release sense at mid-rail) is an unstable equilibrium: a transient started on it leaves it in
# about 1 us and settles in the working state.
SEED_PREFIXES = ("xdut.xcore.", "xdut.xsu.", "xdut.xbias.")
SEED_NODES    = ("xdut.vbp", "xdut.va", "xdut.vtop", "xdut.ib")

PROBES = "v(vref) v(xdut.va) v(xdut.vtop)"


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------
def _pins(code: int, vdd: float) -> list[str]:
    return [f"alter Vb{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(5)]


def _circuit(root: Path, header: str, netlist: str) -> list[str]:
    lines = [
        "Daeref trim: one-point trim at 27 C, 1.2 V, then the trimmed output over temperature and supply",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'netlist/daeref.spice'}",
        "Vsup vsrc 0 dc 1.2",
        "Rsup vsrc vl 10",
        "Lsup vl vdd 1n",
    ]
    lines += [f"Vb{b} b{b} 0 dc 0\nRt{b} b{b} trim{b} 1k" for b in range(5)]
    lines += [
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref",
        "Cload vref 0 10p",
        # the sign-off configuration's [spice] options
        ".option method=gear reltol=1e-4 rshunt=1e13",
    ]
    return lines


def _control(lines: list[str]) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def _solve(code: int) -> list[str]:
    return _pins(code, 1.2) + [f"dc temp {T_TRIM} {T_TRIM} 1", f"wrdata code{code}.txt {PROBES}"]


def deck(root: Path, header: str, netlist: str) -> str:
    body = []
    for code in SOLVE_ORDER:
        body += _solve(code)
    return "\n".join(_circuit(root, header, netlist) + _control(body)) + "\n"


def retry_deck(root: Path, header: str, netlist: str, codes: list[int]) -> str:
    body = []
    for code in codes:
        body += ["reset"] + _solve(code)
    return "\n".join(_circuit(root, header, netlist) + _control(body)) + "\n"


def seed_deck(root: Path, header: str, netlist: str, code: int) -> str:
    body = _pins(code, 1.2) + [f"dc temp {T_TRIM} {T_TRIM} 1", "write seed.raw"]
    return "\n".join(_circuit(root, header, netlist) + _control(body)) + "\n"


def seed_nodes(plot: raw.Plot) -> dict[str, float]:
    """Node voltages of the core, start-up and bias in a solved plot, for .nodeset."""
    nodes = {}
    for name in plot.names:
        n = name.lower()
        if not (n.startswith("v(") and n.endswith(")")) or "#" in n:
            continue
        node = n[2:-1]
        if node.startswith(SEED_PREFIXES) or node in SEED_NODES:
            nodes[node] = float(plot[name][0])
    missing = [n for n in SEED_NODES[:3] if n not in nodes]
    if missing or not all(np.isfinite(list(nodes.values()))):
        raise raw.RawError(f"seed solution lacks {missing} or holds non-finite values")
    return nodes


def nodeset_deck(root: Path, header: str, netlist: str, codes: list[int], nodes: dict[str, float]) -> str:
    seeds = [f".nodeset v({n})={v:.9g}" for n, v in sorted(nodes.items())]
    body = []
    for code in codes:
        body += _solve(code)
    return "\n".join(_circuit(root, header, netlist) + seeds + _control(body)) + "\n"


def sweep_deck(root: Path, header: str, netlist: str, code: int) -> str:
    body = []
    for vdd in SUPPLIES:
        body += [f"alter Vsup dc = {vdd}"] + _pins(code, vdd)
        body += [f"dc temp {T_TRIM} 100 1", f"wrdata up_{vdd}.txt {PROBES}"]
        body += [f"dc temp {T_TRIM} 0 -1", f"wrdata down_{vdd}.txt {PROBES}"]
    return "\n".join(_circuit(root, header, netlist) + _control(body)) + "\n"


# ------------------------------------------------------------
# tables
# ------------------------------------------------------------
def _table(path: Path) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"{path} was not written: the sweep did not run")
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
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


def nearest_good(bad: list[int], codes=CODES) -> int:
    """The working code nearest to the first false one (the lower on a tie)."""
    good = [c for c in codes if c not in bad]
    if not good:
        raise RuntimeError("no code solved in the working state")
    return min(good, key=lambda c: (abs(c - bad[0]), c))


def _false_codes(d: Path) -> list[int]:
    return [c for c in CODES if _bad_state(_table(d / f"code{c}.txt"))]


# ------------------------------------------------------------
# bench
# ------------------------------------------------------------
def main() -> int:
    root = Path.cwd()
    d = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (d / ".spiceinit").write_text(ngspice.spiceinit())

    # codes at 27 C, 1.2 V
    ngspice.run(d, "trim_codes.sp", deck(root, header, netlist))
    retry = _false_codes(d)
    if retry:
        ngspice.run(d, "trim_retry.sp", retry_deck(root, header, netlist, retry))
    seeded = _false_codes(d)
    if seeded:
        good = nearest_good(seeded)
        ngspice.run(d, "trim_seed.sp", seed_deck(root, header, netlist, good))
        nodes = seed_nodes(raw.plot(d / "seed.raw", "dc"))
        ngspice.run(d, "trim_nodeset.sp", nodeset_deck(root, header, netlist, seeded, nodes))
        print(f"seed_code = {good}")
    print(f"codes_resolved = {len(retry)}")
    print(f"codes_seeded = {len(seeded)}")

    vref = []
    for code in CODES:
        t = _table(d / f"code{code}.txt")
        if len(t["v(vref)"]) != 1 or _bad_state(t):
            print(f"error: code {code} at 27 C, 1.2 V: {len(t['v(vref)'])} points, {_bad_state(t)}")
            return 1
        vref.append(float(t["v(vref)"][0]))
    vref = np.array(vref)
    steps = np.diff(vref)
    if not np.all(steps > 0):
        print(f"error: the output is not monotonic in the code (smallest step {steps.min() * 1e3:.3f} mV)")
        return 1

    # one-point trim
    code = int(np.argmin(np.abs(vref - TARGET_V)))
    print(f"vref_code16_mv = {vref[16] * 1e3:.4f}")
    print(f"step_min_pct = {steps.min() / vref[16] * 100:.4f}")
    print(f"step_max_pct = {steps.max() / vref[16] * 100:.4f}")
    print(f"code = {code}")
    print(f"vref_trim27_mv = {vref[code] * 1e3:.4f}")

    # trimmed output over temperature and supply
    ngspice.run(d, "trim_sweep.sp", sweep_deck(root, header, netlist, code))
    errors = []
    for vdd in SUPPLIES:
        temps, values = [], []
        for name, want in (("up", UP), ("down", DOWN)):
            t = _table(d / f"{name}_{vdd}.txt")
            got = np.rint(t["temp-sweep"]).astype(int) if "temp-sweep" in t else None
            if got is None or list(got) != want:
                print(f"error: {name} sweep at {vdd} V solved {0 if got is None else len(got)} of {len(want)} points")
                return 1
            if _bad_state(t):
                print(f"error: {name} sweep at {vdd} V left the working state: {_bad_state(t)}")
                return 1
            temps += list(got)
            values += list(t["v(vref)"])
        pts = {T: v for T, v in zip(temps, values)}
        e = measure.error_pct([pts[T] for T in GRID], TARGET_V)
        errors += list(e)
        print(f"vref_error_{vdd:g}v_pct = {measure.worst_abs(e):.4f}")
        print(f"drift_{vdd:g}v_ppm_k = {measure.box_drift_ppm(GRID, [pts[T] for T in GRID], TARGET_V):.2f}")
    worst = measure.worst_abs(errors)
    print(f"vref_error_signed_pct = {worst:.4f}")
    print(f"vref_error_pct = {abs(worst):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, FileNotFoundError, raw.RawError, measure.MeasureError, KeyError,
            subprocess.TimeoutExpired) as e:
        print(f"error: trim: {e}")
        sys.exit(1)
