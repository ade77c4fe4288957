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

# ------------------------------------------------------------
# code table: one power-up, then the codes in Gray order
# ------------------------------------------------------------
# The table is taken as a tester takes it, in one transient at 27 C: the supply ramps 0 to 1.2 V, the
# start-up block brings the core up, and the pins then step through the codes one pin a step, each code held
# for a plateau. No code is a DC solve from scratch: from scratch, ngspice's gmin stepping reached false states
# (ff_hot sample 4, tt sample 9) and once did not return (ss_cold sample 1, code 4).
GRAY       = [k ^ (k >> 1) for k in CODES]
RAMP_US    = 10
POWERUP_US = 40        # three times the slowest start-up
PLATEAU_US = 20
EDGE_US    = 0.1       # pin edges through the pins' 1k
SETTLE_US  = 5         # window of the settling check
SETTLED_UV = 5         # largest move of vref over that window

# Each sweep over temperature, and each code where the code transient fails (ss_cold sample 9: a NaN in a Q2
# unit's self-heating at a pin edge, after which the time step collapses), starts from ngspice's own search
# after a reset: Newton, then gmin and source stepping, then its transient operating point. This search has no
# bound on its count. It has returned at every sweep's first point so far (six a trim run); the solve that did
# not return was the eighth code of a walk with no reset. A first point taken from a supply-ramped transient
# operating point instead (optran) leaves a state from which the next temperature point does not converge.

PROBES = "v(vref) v(xdut.va) v(xdut.vtop)"


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------
def plateau_end_us(k: int) -> float:
    """End of the plateau of the k-th code in Gray order; the first one holds the power-up."""
    return POWERUP_US + k * PLATEAU_US


def pin_waves() -> dict[int, list[tuple[float, float]]]:
    """Each pin's (time in us, level in V) corners: low at power-up, then the Gray sequence."""
    waves = {b: [(0.0, 0.0)] for b in range(5)}
    for k in range(1, len(GRAY)):
        t = plateau_end_us(k - 1)
        for b in range(5):
            old, new = (GRAY[k - 1] >> b) & 1, (GRAY[k] >> b) & 1
            if old != new:
                waves[b] += [(t, 1.2 * old), (t + EDGE_US, 1.2 * new)]
    return waves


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
    ]
    return lines


def _control(lines: list[str]) -> list[str]:
    return [".control", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def codes_deck(root: Path, header: str, netlist: str) -> str:
    pins = ["pwl(" + " ".join(f"{t:g}u {v:g}" for t, v in w) + ")" for w in pin_waves().values()]
    body = [f"option temp = {T_TRIM}", f"tran 100n {plateau_end_us(len(GRAY) - 1):g}u",
            f"wrdata codes.txt {PROBES}"]
    return "\n".join(_circuit(root, header, netlist, f"pwl(0 0 {RAMP_US}u 1.2)", pins) + _control(body)) + "\n"


def _pins(code: int, vdd: float) -> list[str]:
    return [f"alter Vb{b} dc = {vdd if (code >> b) & 1 else 0}" for b in range(5)]


def _set(code: int, vdd: float) -> list[str]:
    return [f"alter Vsup dc = {vdd}"] + _pins(code, vdd)


def codes_dc_deck(root: Path, header: str, netlist: str) -> str:
    body = []
    for code in CODES:
        body += ["reset"] + _set(code, 1.2)
        body += [f"dc temp {T_TRIM} {T_TRIM} 1", f"wrdata code{code}.txt {PROBES}"]
    return "\n".join(_circuit(root, header, netlist, "dc 1.2", ["dc 0"] * 5) + _control(body)) + "\n"


def sweep_deck(root: Path, header: str, netlist: str, code: int) -> str:
    body = []
    for vdd in SUPPLIES:
        for name, stop, step in (("up", 100, 1), ("down", 0, -1)):
            body += ["reset"] + _set(code, vdd)
            body += [f"dc temp {T_TRIM} {stop} {step}", f"wrdata {name}_{vdd}.txt {PROBES}"]
    return "\n".join(_circuit(root, header, netlist, "dc 1.2", ["dc 0"] * 5) + _control(body)) + "\n"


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


def code_table(t: dict) -> tuple[np.ndarray, float]:
    """vref (V) of each code at the end of its plateau, and the largest move over the settling window (uV)."""
    time = t["time"] * 1e6
    vref, moves = np.zeros(len(GRAY)), []
    for k, code in enumerate(GRAY):
        end = plateau_end_us(k)
        if time[-1] < end - 1e-3:
            raise raw.RawError(f"the transient ended at {time[-1]:.2f} us, before code {code}'s plateau end")
        at = {key: float(np.interp(end, time, t[key])) for key in ("v(vref)", "v(xdut.va)", "v(xdut.vtop)")}
        bad = _bad_state({key: np.array([v]) for key, v in at.items()})
        if bad:
            raise RuntimeError(f"code {code} at 27 C, 1.2 V left the working state: {', '.join(bad)}")
        vref[code] = at["v(vref)"]
        moves.append(abs(at["v(vref)"] - float(np.interp(end - SETTLE_US, time, t["v(vref)"]))) * 1e6)
    return vref, max(moves)


def _one_code(d: Path, code: int) -> float:
    t = _table(d / f"code{code}.txt")
    if len(t["v(vref)"]) != 1 or _bad_state(t):
        raise RuntimeError(f"code {code} at 27 C, 1.2 V: {len(t['v(vref)'])} points, {_bad_state(t)}")
    return float(t["v(vref)"][0])


# ------------------------------------------------------------
# bench
# ------------------------------------------------------------
def main() -> int:
    root = Path.cwd()
    d = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (d / ".spiceinit").write_text(ngspice.spiceinit())

    # codes at 27 C, 1.2 V: the code transient; each code after a reset only where ngspice fails on it
    table = None
    try:
        ngspice.run(d, "trim_codes.sp", codes_deck(root, header, netlist))
        table = _table(d / "codes.txt")
    except (RuntimeError, FileNotFoundError, raw.RawError) as e:
        (d / "trim_codes_failed.txt").write_text(f"{e}\n")
    if table is not None:
        # a false state or a moving code in a finished transient is the circuit's, so it fails the bench
        vref, move = code_table(table)
        print(f"codes_settle_uv = {move:.3f}")
        if move > SETTLED_UV:
            print(f"error: a code moved {move:.2f} uV over the last {SETTLE_US} us of its hold")
            return 1
        print("codes_from_reset = 0")
    else:
        ngspice.run(d, "trim_codes_dc.sp", codes_dc_deck(root, header, netlist))
        vref = np.array([_one_code(d, code) for code in CODES])
        print(f"codes_from_reset = {len(CODES)}")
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
