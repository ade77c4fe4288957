"""The trim bench: a one-point trim at 27 C and 1.2 V, then the trimmed output over 0..100 C and supply.

    python -m daeref.trim            (run by the sign-off tool once per corner and mismatch sample)

It writes one ngspice deck in $SIGNOFF_DIR that includes $SIGNOFF_HEADER (models, corner, seed) and
$SIGNOFF_NETLIST (the five leaves), wires the macro (netlist/daeref.spice) with its supply through 10 ohm and
1 nH and its trim pins through 1 kohm, and:
  1. at 27 C and 1.2 V, solves the output at each of the 32 codes and keeps the nearest to 400 mV;
  2. with that code, at 1.14, 1.2 and 1.32 V, sweeps temperature from the trimmed 27 C solution up to 100 C and
     down to 0 C in 1 C steps, so each point starts from its neighbour's solution.
It prints the state of every solved point (node A and the ladder top in their working ranges), the code, and
vref_error_pct: the largest |vref / 400 mV - 1| over the 0..100 C points on the 5 C grid at the three supplies.
It exits non-zero unless every one of the 32 + 3 x (74 + 28) points solved and was in the working state.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, raw
from .post import WORKING

TARGET_V = 0.400
SUPPLIES = (1.14, 1.2, 1.32)
T_TRIM = 27
CODES = range(32)
# Codes are solved in Gray order, so each DC solve starts from a neighbour one pin away. In a mismatch sample
# at ff_hot the walk still fell into a false state (Q2 array near 0.34 V, vtop 1.02 V) after code 23, so a
# code outside the working state is solved once more from scratch, and still fails if it stays there.
SOLVE_ORDER = [c ^ (c >> 1) for c in CODES]
UP = list(range(T_TRIM, 101))      # 27..100: 74 points
DOWN = list(range(T_TRIM, -1, -1))  # 27..0: 28 points
GRID = list(range(0, 101, 5))      # the 5 C grid the figure is taken on


def _pins(code: int, vdd: float) -> list[str]:
    return [f"alter Vb{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(5)]


def deck(root: Path, header: str, netlist: str) -> str:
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
        ".option method=gear reltol=1e-4 rshunt=1e13",  # the same options as the sign-off configuration's [spice]
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # 1. the codes at 27 C, 1.2 V: each a one-point temperature sweep at 27 C
    for code in SOLVE_ORDER:
        lines += _pins(code, 1.2)
        lines += [f"dc temp {T_TRIM} {T_TRIM} 1", f"wrdata code{code}.txt v(vref) v(xdut.va) v(xdut.vtop)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def retry_deck(root: Path, header: str, netlist: str, codes: list[int]) -> str:
    """Each code solved afresh: reset drops the last solution (the sample's mismatch stays)."""
    base = deck(root, header, netlist).split(".control")[0]
    lines = [base.rstrip("\n"), ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += ["reset"] + _pins(code, 1.2)
        lines += [f"dc temp {T_TRIM} {T_TRIM} 1", f"wrdata code{code}.txt v(vref) v(xdut.va) v(xdut.vtop)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(root: Path, header: str, netlist: str, code: int) -> str:
    base = deck(root, header, netlist).split(".control")[0]
    lines = [base.rstrip("\n"), ".control", "set wr_singlescale", "set wr_vecnames"]
    for vdd in SUPPLIES:
        lines += [f"alter Vsup dc = {vdd}"] + _pins(code, vdd)
        lines += [f"dc temp {T_TRIM} 100 1", f"wrdata up_{vdd}.txt v(vref) v(xdut.va) v(xdut.vtop)"]
        lines += [f"dc temp {T_TRIM} 0 -1", f"wrdata down_{vdd}.txt v(vref) v(xdut.va) v(xdut.vtop)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _spiceinit() -> str:
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / n}\n" for n in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))


def _run(d: Path, name: str, text: str) -> None:
    (d / name).write_text(text)
    r = subprocess.run(["ngspice", "-b", name], cwd=d, capture_output=True, text=True, timeout=1500)
    (d / (name + ".log")).write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice exited {r.returncode} on {name}; see {d / (name + '.log')}")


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


def main() -> int:
    root = Path.cwd()
    d = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (d / ".spiceinit").write_text(_spiceinit())
    _run(d, "trim_codes.sp", deck(root, header, netlist))

    # false states of a walked solve, solved again from scratch
    retry = [c for c in CODES if _bad_state(_table(d / f"code{c}.txt"))]
    if retry:
        _run(d, "trim_retry.sp", retry_deck(root, header, netlist, retry))
    print(f"codes_resolved = {len(retry)}")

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
    code = int(np.argmin(np.abs(vref - TARGET_V)))
    print(f"vref_code16_mv = {vref[16] * 1e3:.4f}")
    print(f"step_min_pct = {steps.min() / vref[16] * 100:.4f}")
    print(f"step_max_pct = {steps.max() / vref[16] * 100:.4f}")
    print(f"code = {code}")
    print(f"vref_trim27_mv = {vref[code] * 1e3:.4f}")
    _run(d, "trim_sweep.sp", sweep_deck(root, header, netlist, code))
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
