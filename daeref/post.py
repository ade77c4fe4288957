# ============================================================
# post.py  figures of the macro's benches
# ============================================================
"""Figures of the sign-off benches, from the raw files each deck writes.

Usage: python -m daeref.post BENCH [RUN_DIR]      (RUN_DIR defaults to $SIGNOFF_DIR)
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

# ------------------------------------------------------------
# Working state
# ------------------------------------------------------------
# Bounds hold over process, supply and 0..100 C and sit far from any false state (a dead core has node A and
# vtop near 0, a latched one vtop near the supply). Outside them a bench prints its state and no figure, and
# exits 1, so a bandgap stuck at a false point, or a run linearised around one, never passes.
WORKING = {
    "vref_mv": (360.0, 440.0),   # output at code 16, 400 mV +-10% untrimmed
    "vtap_mv": (360.0, 440.0),   # ladder tap at code 16
    "va_mv":   (420.0, 820.0),   # node A, a V_BE of Q1 over 0..100 C
    "vtop_mv": (370.0, 460.0),   # ladder top, 103.75/100 of the code-16 tap
    "ib_ua":   (2.0,   3.0),     # buffer bias, 2.5 uA nominal
    "idd_ua":  (20.0,  150.0),   # whole-macro supply current
    "i_core_ua": (1.4, 2.6),     # output copy of the core current, 1.9 uA nominal
}


class StateError(RuntimeError):
    pass


def say(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def check_state(state: dict, working: dict = WORKING, block: str = "") -> None:
    """Print each state figure (under BLOCK_name when a block is named); raise StateError for any outside."""
    bad = []
    for name, value in state.items():
        label = f"{block}_{name}" if block else name
        say(label, value)
        lo, hi = working[name]
        if not (np.isfinite(value) and lo <= value <= hi):
            bad.append(f"{label} = {value:.4g} outside {lo:g}..{hi:g}")
    if bad:
        raise StateError("not the working state: " + "; ".join(bad))


# ------------------------------------------------------------
# Benches
# ------------------------------------------------------------
def _tail_mean(t: np.ndarray, y: np.ndarray, span: float) -> float:
    sel = t >= t[-1] - span
    return float(np.mean(y[sel]))


def idle(d: Path) -> None:
    p = raw.plot(d / "idle.raw", "tran")
    t = p.scale
    if t[-1] < 59e-6:
        raise measure.MeasureError(f"idle run ends at {t[-1]:.3g} s, before 60 us")
    vref = _tail_mean(t, p["v(vref)"], 5e-6) * 1e3
    idd = -_tail_mean(t, p["i(vsup)"], 10e-6) * 1e6
    check_state({"va_mv": _tail_mean(t, p["v(xdut.va)"], 5e-6) * 1e3,
                 "vtop_mv": _tail_mean(t, p["v(xdut.vtop)"], 5e-6) * 1e3,
                 "idd_ua": idd})
    say("vref_mv", vref)
    say("idd_ua", idd)


def _op_state(d: Path, name: str, prefix: str = "xdut.") -> dict:
    p = raw.plot(d / name, "")
    return {"va_mv": float(p[f"v({prefix}va)"][0]) * 1e3,
            "vtop_mv": float(p[f"v({prefix}vtop)"][0]) * 1e3,
            "vref_mv": float(p["v(vref)"][0]) * 1e3}


PSRR_POINTS = (("psrr_100_db", 100.0), ("psrr_1k_db", 1e3), ("psrr_10k_db", 1e4), ("psrr_100k_db", 1e5),
               ("psrr_1meg_db", 1e6), ("psrr_10meg_db", 1e7))
PSRR_BAND   = (1.0, 100e6)
ZOUT_POINTS = (("zout_1k_ohm", 1e3), ("zout_1meg_ohm", 1e6))
PIN_POINTS  = (("trim0_pin_ff", "trim0", "vcin0"), ("trim4_pin_ff", "trim4", "vcin4"))
PIN_HZ      = 1e6


def psrr(d: Path) -> None:
    check_state(_op_state(d, "psrr_op.raw"))
    p = raw.plot(d / "psrr_ac.raw", "ac")
    f = p.scale
    h = p["v(vref)"] / p["v(vdd)"]  # from the macro's supply pin to its output
    for name, f0 in PSRR_POINTS:
        say(name, measure.psrr_db(f, h, f0))
    least, where = measure.least_rejection(f, h, *PSRR_BAND)
    say("psrr_min_db", least)
    say("psrr_min_hz", where)
    say("psrr_dc_db", measure.psrr_db(f, h, f[0]))

    # output impedance, 10 pF on vref: the test current read back through its 0 V source
    p = raw.plot(d / "psrr_zout.raw", "ac")
    z = p["v(vref)"] / p["i(vzout)"]
    for name, f0 in ZOUT_POINTS:
        say(name, measure.impedance_ohm(p.scale, z, f0))

    # trim pins, one at a time: a test current into the pin, read back through its 0 V source
    for name, pin, meter in PIN_POINTS:
        p = raw.plot(d / f"psrr_{pin}.raw", "ac")
        say(name, measure.capacitance_f(p.scale, p[f"i({meter})"] / p[f"v({pin})"], PIN_HZ) * 1e15)


def offset(d: Path) -> None:
    p = raw.plot(d / "offset.raw", "tran")
    t = p.scale
    vref = _tail_mean(t, p["v(vref)"], 2e-6)
    vtap = _tail_mean(t, p["v(xdut.vtap)"], 2e-6)
    check_state({"va_mv": _tail_mean(t, p["v(xdut.va)"], 2e-6) * 1e3, "vtap_mv": vtap * 1e3})
    say("vos_mv", (vref - vtap) * 1e3)


def loop_gain(p: raw.Plot, out: str) -> np.ndarray:
    """L(f) of a loop opened at the buffer's out-inn tie, from its AC plot.

    AC enters inn through 1 TF with the tie open at AC through 1 TH, so out = -A inn and L = -out/inn."""
    return -p[f"v({out})"] / p["v(inn)"]


def loop_figures(f: np.ndarray, lg: np.ndarray) -> measure.Margins:
    """Margins of a loop gain, printed."""
    r = measure.margins(f, lg)
    say("dc_gain_db", r.dc_gain_db)
    say("f_unity_mhz", r.f_unity_hz / 1e6)
    say("pm_deg", r.pm_deg)
    if r.bounded:
        print("note: the loop's phase never reaches -180 degrees up to the sweep's end; gm_db is |L| there")
    say("gm_db", r.gm_db)
    return r


def loop(d: Path) -> None:
    st = _op_state(d, "loop_op.raw", prefix="")
    st["ib_ua"] = float(raw.plot(d / "loop_op.raw", "")["i(vib)"][0]) * 1e6  # ib flows from the buffer into the sink
    check_state(st)
    p = raw.plot(d / "loop_ac.raw", "ac")
    lg = loop_gain(p, "vref")
    say("loop_sign", measure.loop_sign(lg[0]) * -1)  # sign of the return ratio T = -L: -1 is a negative loop
    loop_figures(p.scale, lg)


def startup(d: Path) -> None:
    p = raw.plot(d / "startup.raw", "tran")
    t, v, tap = p.scale, p["v(vref)"], p["v(xdut.vtap)"]
    check_state({"va_mv": float(p["v(xdut.va)"][-1]) * 1e3, "vtop_mv": float(p["v(xdut.vtop)"][-1]) * 1e3,
                 "vref_mv": float(v[-1]) * 1e3})
    # the run lasts 60 us, three times the 20 us limit; the final value is the mean of its last 5 us
    final = _tail_mean(t, v, 5e-6)
    say("t_start_us", measure.startup_time(t, v, t_start=0.0, band=0.01, final=final, min_window=40e-6) * 1e6)
    say("startup_peak_pct", measure.peak_over_final_pct(t, v, t_start=0.0, final=final, t_end=t[-1] - 5e-6))
    # monotonic rise: no fall once past 10% of final, and the output never ahead of its input
    say("startup_fall_mv", measure.largest_fall(t, v, level=0.1 * final) * 1e3)
    say("startup_lead_mv", measure.largest_lead(t, v, tap, t_start=0.0) * 1e3)
    # the ladder's tap: the core's own share of the peak, without the buffer's
    say("vtap_peak_pct", measure.peak_over_final_pct(t, tap, t_start=0.0, final=_tail_mean(t, tap, 5e-6),
                                                     t_end=t[-1] - 5e-6))


def step(d: Path) -> None:
    p = raw.plot(d / "step.raw", "tran")
    t, out = p.scale, p["v(vref)"]
    ib = float(np.mean(p["i(vib)"][t > t[-1] - 1e-6])) * 1e6  # ib flows from the buffer into the sink
    check_state({"ib_ua": ib})
    # edges (bench): 300 -> 500 mV at 30 us, 500 -> 300 mV at 35 us, each window 5 us (the limit is 1 us)
    say("settle_rise_ns", measure.settling_time(t, out, 30e-6, 0.3, 0.5, t_end=35e-6, min_window=2e-6) * 1e9)
    say("settle_fall_ns", measure.settling_time(t, out, 35e-6, 0.5, 0.3, t_end=40e-6, min_window=2e-6) * 1e9)


# steps (bench): +50 mV at 40 us and -50 mV at 50 us at the source, each held 10 us. The settled output is
# read over the 2 us before each edge.
SUPPLY_STEPS   = (("up", 40e-6, 50e-6, 1), ("down", 50e-6, 60e-6, -1))
SUPPLY_READ    = 2e-6
SUPPLY_FLAT    = 40e-6         # a settled output moves less than a tenth of the band over its read
SUPPLY_BAND    = 1e-3          # back inside 0.1% of the settled value
SUPPLY_PIN_MV  = (40.0, 60.0)  # the step as it reaches the pin, behind 10 ohm and 1 nH


def supply_step(d: Path) -> None:
    p = raw.plot(d / "supply_step.raw", "tran")
    t, v, vdd = p.scale, p["v(vref)"], p["v(vdd)"]
    if t[-1] < SUPPLY_STEPS[-1][2] * (1 - 1e-9):
        raise measure.MeasureError(f"supply_step run ends at {t[-1]:.3g} s, before {SUPPLY_STEPS[-1][2]:.3g} s")
    first = SUPPLY_STEPS[0][1]
    check_state({name: measure.window_mean(t, p[vector], first - SUPPLY_READ, first) * 1e3
                 for name, vector in (("va_mv", "v(xdut.va)"), ("vtop_mv", "v(xdut.vtop)"),
                                      ("vtap_mv", "v(xdut.vtap)"), ("vref_mv", "v(vref)"))})

    kicks, settles = [], []
    for name, edge, end, sign in SUPPLY_STEPS:
        pin = (measure.window_mean(t, vdd, end - SUPPLY_READ, end)
               - measure.window_mean(t, vdd, edge - SUPPLY_READ, edge)) * 1e3
        say(f"supply_step_{name}_pin_mv", pin)
        lo, hi = SUPPLY_PIN_MV
        if not lo <= sign * pin <= hi:
            raise measure.MeasureError(f"the supply at the pin moved {pin:.4g} mV over the {name} step, "
                                       f"not {sign * lo:g}..{sign * hi:g}")
        settled = measure.window_mean(t, v, edge - SUPPLY_READ, edge, flat=SUPPLY_FLAT)
        kicks.append(measure.excursion(t, v, edge, end, settled) * 1e3)
        settles.append(measure.recovery_time(t, v, edge, end, settled, SUPPLY_BAND) * 1e6)
        say(f"supply_step_{name}_mv", kicks[-1])
        say(f"supply_step_{name}_settle_us", settles[-1])
    say("supply_step_mv", max(abs(k) for k in kicks))
    say("supply_step_settle_us", max(settles))


NOISE_POINTS = (("noise_10_nv", 10.0), ("noise_100_nv", 100.0), ("noise_1k_nv", 1e3), ("noise_10k_nv", 1e4),
                ("noise_100k_nv", 1e5), ("noise_1meg_nv", 1e6))


def noise(d: Path) -> None:
    check_state(_op_state(d, "noise_op.raw"))
    p = raw.plot(d / "noise.raw", "noise")
    f, s = p.scale, p["onoise_spectrum"]
    for name, f0 in NOISE_POINTS:
        say(name, measure.noise_density(f, s, f0) * 1e9)
    say("noise_uvrms", measure.noise_total(f, s, 10.0, 1e6) * 1e6)
    say("noise_0p1_10_uvrms", measure.noise_total(f, s, 0.1, 10.0) * 1e6)


SPREAD_WINDOW = (25e-6, 30e-6)  # after the 10 us ramp, the start-up and ten tap time constants
SPREAD_SETTLED_UV = 100.0       # largest move between the window's halves of a settled output


def spread(d: Path) -> None:
    p = raw.plot(d / "spread.raw", "tran")
    t = p.scale
    lo, hi = SPREAD_WINDOW
    if t[-1] < hi * (1 - 1e-6):
        raise measure.MeasureError(f"spread run ends at {t[-1]:.3g} s, before {hi:.3g} s")
    sel = t >= lo
    half = t >= (lo + hi) / 2
    if np.count_nonzero(sel & ~half) < 3 or np.count_nonzero(half) < 3:
        raise measure.MeasureError("fewer than three points in a half of the reading window")
    vref = p["v(vref)"]
    check_state({"va_mv": float(np.mean(p["v(xdut.va)"][sel])) * 1e3,
                 "vtop_mv": float(np.mean(p["v(xdut.vtop)"][sel])) * 1e3,
                 "vtap_mv": float(np.mean(p["v(xdut.vtap)"][sel])) * 1e3})
    move = (np.mean(vref[half]) - np.mean(vref[sel & ~half])) * 1e6
    say("vref_move_uv", move)
    if not abs(move) <= SPREAD_SETTLED_UV:
        raise measure.MeasureError(f"the output moves {move:.4g} uV across its reading window: not settled")
    say("vref_mv", float(np.mean(vref[sel])) * 1e3)


DRIFT_UP   = list(range(30, 101, 5))   # the walks from beside 27 C, in the order the deck solves them
DRIFT_DOWN = list(range(25, -1, -5))
DRIFT_FLOW = "n.xdut.xtrim.xrb0.nr1#flow(b_re1)"   # the output copy's current, through the ladder's bottom unit


def _drift_walk(path: Path, want: list[int]) -> dict:
    """One DC walk: every point solved, in order, and in the working state."""
    p = raw.plot(path, "dc")
    flow = next((n for n in p.names if DRIFT_FLOW in n.lower()), None)
    if flow is None:
        raise raw.RawError(f"{path}: no vector {DRIFT_FLOW}")
    got = [int(round(float(t))) for t in np.real(p.scale)]
    if got != want:
        raise measure.MeasureError(f"{path.name}: the walk solved {got}, not {want}")
    walk = {"vref": np.real(p["v(vref)"]), "va": np.real(p["v(xdut.va)"]), "vtop": np.real(p["v(xdut.vtop)"]),
            "i_core": np.real(p[flow])}
    for k, T in enumerate(want):
        state = {"va_mv": walk["va"][k] * 1e3, "vtop_mv": walk["vtop"][k] * 1e3, "vref_mv": walk["vref"][k] * 1e3,
                 "i_core_ua": walk["i_core"][k] * 1e6}
        bad = [f"{n} = {v:.4g}" for n, v in state.items()
               if not (np.isfinite(v) and WORKING[n][0] <= v <= WORKING[n][1])]
        if bad:
            raise StateError(f"not the working state at {T} C: " + "; ".join(bad))
    return walk


def drift(d: Path) -> None:
    trim = _drift_walk(d / "drift_27.raw", [27])
    check_state({"va_mv": trim["va"][0] * 1e3, "vtop_mv": trim["vtop"][0] * 1e3,
                 "vref_mv": trim["vref"][0] * 1e3, "i_core_ua": trim["i_core"][0] * 1e6})
    up = _drift_walk(d / "drift_up.raw", DRIFT_UP)
    down = _drift_walk(d / "drift_down.raw", DRIFT_DOWN)
    temps = np.array(DRIFT_DOWN[::-1] + DRIFT_UP, dtype=float)
    vref = np.concatenate([down["vref"][::-1], up["vref"]])
    v27 = float(trim["vref"][0])

    # shape for the tuning: a cubic in x = -1..1 over the range, in % of vref at 27 C; the bow is the height of
    # its square term above the chord at mid-range (negative: it sags), R3's to cancel
    x = (2 * temps - temps[0] - temps[-1]) / (temps[-1] - temps[0])
    cubic, square, _, _ = np.polyfit(x, (vref / v27 - 1) * 100, 3)
    say("vref_0c_mv", vref[0] * 1e3)
    say("vref_100c_mv", vref[-1] * 1e3)
    say("end_slope_ppm_k", (vref[-1] - vref[0]) / (v27 * (temps[-1] - temps[0])) * 1e6)
    say("bow_pct", -square)
    say("cubic_pct", cubic)
    say("vref_max_c", temps[np.argmax(vref)])
    say("drift_pct", measure.box_drift_ppm(temps, vref, v27) * (temps[-1] - temps[0]) * 1e-4)


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------
BENCHES = {"idle": idle, "psrr": psrr, "offset": offset, "loop": loop, "startup": startup, "step": step,
           "supply_step": supply_step, "noise": noise, "spread": spread, "drift": drift}


def main(argv: list[str], benches: dict = BENCHES, program: str = "daeref.post") -> int:
    if not argv or argv[0] not in benches:
        print(f"usage: python -m {program} {{{'|'.join(benches)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    d = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        benches[argv[0]](d)
    except (StateError, measure.MeasureError, raw.RawError, FileNotFoundError, KeyError) as e:
        print(f"error: {argv[0]}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
