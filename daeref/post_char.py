# ============================================================
# post_char.py  figures of the characterisation benches
# ============================================================
"""Figures of the benches that only the characterisation runs use, from the raw files each deck writes.

Usage: python -m daeref.post_char codestep [RUN_DIR]      (RUN_DIR defaults to $SIGNOFF_DIR)
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from . import measure, post, raw
from .post import check_state, say

# ------------------------------------------------------------
# Code change in operation
# ------------------------------------------------------------
# edges of the deck: 16 -> 15 at 30 us, 15 -> 16 at 50 us, 100 ns each, run to 70 us
CODE_EDGES = (30e-6, 50e-6)
EDGE       = 100e-9
HOLD       = 20e-6
STEP_BAND  = 0.1       # settled within a tenth of the step, 0.1 mV
PIN_WINDOW = 2e-6      # the pin's charge is summed over its edge and this much after it


def pin_charge(t, i, t_edge: float, window: float = PIN_WINDOW) -> float:
    """Charge (C) that a pin's source delivers from t_edge to t_edge + window, less the static current."""
    t, i = measure._check_wave(t, i)
    if not (t[0] < t_edge and t_edge + window <= t[-1]):
        raise measure.MeasureError("the pin's edge window is not inside the run")
    before = float(np.interp(t_edge - 0.1e-6, t, i))
    sel = (t >= t_edge) & (t <= t_edge + window)
    return float(np.trapezoid(i[sel] - before, t[sel]))


def excursion(t, y, t_edge: float, y_before: float, y_after: float, t_end: float) -> float:
    """Largest distance of y outside the span from y_before to y_after between t_edge and t_end (V)."""
    t, y = measure._check_wave(t, y)
    sel = (t >= t_edge) & (t <= t_end)
    lo, hi = min(y_before, y_after), max(y_before, y_after)
    ys = y[sel]
    return float(max(0.0, ys.max() - hi, lo - ys.min()))


def codestep(d: Path) -> None:
    p = raw.plot(d / "codestep.raw", "tran")
    t, v = p.scale, p["v(vref)"]
    vdd = float(p["v(vdd)"][-1])
    if t[-1] < CODE_EDGES[1] + HOLD * 0.99:
        raise measure.MeasureError(f"the run ends at {t[-1]:.3g} s, before the last hold's end")
    check_state({"va_mv": float(p["v(xdut.va)"][-1]) * 1e3, "vtop_mv": float(p["v(xdut.vtop)"][-1]) * 1e3,
                 "vref_mv": float(v[-1]) * 1e3})
    v16 = float(np.interp(CODE_EDGES[0] - 0.1e-6, t, v))
    v15 = float(np.interp(CODE_EDGES[1] - 0.1e-6, t, v))
    say("vref_code16_mv", v16 * 1e3)
    say("vref_code15_mv", v15 * 1e3)
    say("code_step_mv", (v16 - v15) * 1e3)
    for tag, t_edge, before, after in (("down", CODE_EDGES[0], v16, v15), ("up", CODE_EDGES[1], v15, v16)):
        end = t_edge + HOLD
        say(f"settle_{tag}_us", measure.settling_time(t, v, t_edge, before, after, band=STEP_BAND,
                                                      t_end=end - 0.1e-6, min_window=5e-6) * 1e6)
        say(f"glitch_{tag}_mv", excursion(t, v, t_edge, before, after, end - 0.1e-6) * 1e3)
    # each pin's source current flows out of its + node into the pin: i(vbN) is negative while it charges
    for pin in ("b4", "b0"):
        charges = [abs(pin_charge(t, p[f"i(v{pin})"], t_edge)) for t_edge in CODE_EDGES]
        say(f"trim{pin[1]}_pin_ff", float(np.mean(charges)) / vdd * 1e15)


BENCHES = {"codestep": codestep}


def main(argv: list[str]) -> int:
    return post.main(argv, BENCHES, "daeref.post_char")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
