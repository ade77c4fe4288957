# ============================================================
# measure.py  figures from simulated vectors
# ============================================================
"""Loop margins, supply rejection, settling, supply steps, start-up, drift and noise from simulated vectors."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


# No figure is ever a default, a zero or a partial worst: a function that cannot give its figure raises.
class MeasureError(ValueError):
    """The vectors do not hold the figure asked for."""


# ------------------------------------------------------------
# Loop margins and supply rejection
# ------------------------------------------------------------
def _check_sweep(f: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    f = np.asarray(f, dtype=float)
    y = np.asarray(y)
    if f.ndim != 1 or f.shape != y.shape or len(f) < 3:
        raise MeasureError("a sweep needs matching vectors of three points or more")
    if not np.all(np.diff(f) > 0):
        raise MeasureError("the sweep is not in rising order")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError("the sweep holds NaN or infinite values")
    return f, y


def unwrapped_phase_deg(loop: np.ndarray) -> np.ndarray:
    """Continuous phase in degrees, anchored so that the first point lies in (-180, 180]."""
    ph = np.unwrap(np.angle(loop))
    return np.degrees(ph)


def loop_sign(loop_at_low_f: complex) -> int:
    """+1 when the loop gain at a low frequency is a negative feedback (real part positive), else -1.

    In terms of the circuit: a return ratio T = -L; the project prints the sign of T, which is -1 for a
    negative loop. This function works on L."""
    return 1 if np.real(loop_at_low_f) > 0 else -1


def _cross_down(x: np.ndarray, y: np.ndarray, level: float) -> float | None:
    """First x where y falls through level (log-interpolated in x); None if it never does."""
    above = y >= level
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    y0, y1 = y[i], y[i + 1]
    frac = (y0 - level) / (y0 - y1)
    lx = np.log10(x[i]) + frac * (np.log10(x[i + 1]) - np.log10(x[i]))
    return float(10 ** lx)


def _interp_log(f: np.ndarray, y: np.ndarray, f0: float) -> float:
    return float(np.interp(np.log10(f0), np.log10(f), y))


@dataclass
class Margins:
    pm_deg: float
    f_unity_hz: float
    gm_db: float
    f180_hz: float | None
    bounded: bool
    dc_gain_db: float


def margins(f, loop, f_min_end: float = 1e9) -> Margins:
    """Phase and gain margin of a loop gain L(f) = A beta, positive at low frequency for negative feedback.

    Phase margin is 180 + phase(L) where |L| first falls through 1, with the phase unwrapped from the low end.
    Gain margin is -20 log10 |L| where that phase first falls through -180 degrees, on a sweep reaching
    f_min_end. Where it never gets there, the margin at the sweep's end is returned with bounded = True."""
    f, loop = _check_sweep(f, loop)
    if np.real(loop[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the sweep's low end: not a negative loop")
    mag_db = 20 * np.log10(np.abs(loop))
    if mag_db[0] <= 0:
        raise MeasureError("the loop gain is below 1 at the sweep's low end")
    ph = unwrapped_phase_deg(loop)
    fu = _cross_down(f, mag_db, 0.0)
    if fu is None:
        raise MeasureError(f"|L| never falls through 1 up to {f[-1]:.3g} Hz: the sweep is cut short")
    pm = 180.0 + _interp_log(f, ph, fu)
    if f[-1] < f_min_end:
        raise MeasureError(f"the sweep ends at {f[-1]:.3g} Hz, below {f_min_end:.3g} Hz: gain margin undecided")
    f180 = _cross_down(f, ph, -180.0)
    if f180 is None:
        return Margins(pm, fu, float(-mag_db[-1]), None, True, float(mag_db[0]))
    gm = -_interp_log(f, mag_db, f180)
    return Margins(pm, fu, gm, f180, False, float(mag_db[0]))


def psrr_db(f, h, f0: float) -> float:
    """Supply rejection in dB at f0 from the transfer h = v(out)/v(supply ripple): -20 log10 |h(f0)|."""
    f, h = _check_sweep(f, h)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    return -_interp_log(f, 20 * np.log10(np.abs(h)), f0)


def least_rejection(f, h, f_lo: float, f_hi: float) -> tuple[float, float]:
    """The least supply rejection (dB) at the sweep's points from f_lo to f_hi, and its frequency (Hz)."""
    f, h = _check_sweep(f, h)
    if not (f[0] <= f_lo * (1 + 1e-9) and f_hi * (1 - 1e-9) <= f[-1]):
        raise MeasureError(f"the band {f_lo:g}..{f_hi:g} Hz is not inside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    db = -20 * np.log10(np.abs(h[sel]))
    i = int(np.argmin(db))
    return float(db[i]), float(f[sel][i])


def impedance_ohm(f, z, f0: float) -> float:
    """|z(f0)| in ohm from an impedance sweep (V/A), interpolated on log axes."""
    f, z = _check_sweep(f, z)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    if np.any(np.abs(z) == 0):
        raise MeasureError("the impedance is zero at a point of the sweep")
    return float(10 ** _interp_log(f, np.log10(np.abs(z)), f0))


def capacitance_f(f, y, f0: float) -> float:
    """C in F from an admittance sweep (A/V): Im(y)/(2 pi f), interpolated on a log frequency axis."""
    f, y = _check_sweep(f, y)
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    c = np.imag(y) / (2 * np.pi * f)
    if np.any(c <= 0):
        raise MeasureError("the admittance is not capacitive over the sweep")
    return float(10 ** _interp_log(f, np.log10(c), f0))


# ------------------------------------------------------------
# Settling and start-up
# ------------------------------------------------------------
def _check_wave(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 3:
        raise MeasureError("a waveform needs matching vectors of three points or more")
    if not np.all(np.diff(t) >= 0):
        raise MeasureError("time does not rise")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("the waveform holds NaN or infinite values")
    return t, y


def _last_exit(t: np.ndarray, inside: np.ndarray, dev: np.ndarray, half: float) -> float:
    """Time at which the waveform last enters the band (interpolated)."""
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return float(t[0])
    i = outside[-1]
    if i == len(t) - 1:
        raise MeasureError("the waveform is outside the band at the window's end: it never settles")
    d0, d1 = abs(dev[i]), abs(dev[i + 1])
    frac = (d0 - half) / (d0 - d1) if d0 != d1 else 0.0
    return float(t[i] + frac * (t[i + 1] - t[i]))


def settling_time(t, y, t_edge: float, y_before: float, y_after: float, band: float = 0.01,
                  t_end: float | None = None, min_window: float = 0.0) -> float:
    """Time from t_edge until y last enters final +- band*|step|, where the step is the input's
    (y_after - y_before) and final is y's value at the window's end (t_end, or the last sample).

    The window after the edge must be at least min_window long (a run at least twice the limit), and the
    output's change must lie within 90..110% of the input step."""
    t, y = _check_wave(t, y)
    t_end = t[-1] if t_end is None else t_end
    if t[-1] < t_end <= t[-1] * (1 + 1e-9):  # the simulator's last time point, rounded
        t_end = float(t[-1])
    if t_end - t_edge < min_window:
        raise MeasureError(f"window {t_end - t_edge:.3g} s after the edge is shorter than {min_window:.3g} s")
    if not (t[0] < t_edge < t_end <= t[-1]):
        raise MeasureError("the edge is not inside the waveform")
    step = y_after - y_before
    if step == 0:
        raise MeasureError("a zero input step")
    sel = (t >= t_edge) & (t <= t_end)
    ts, ys = t[sel], y[sel]
    final = float(np.interp(t_end, t, y))
    start = float(np.interp(t_edge, t, y))
    change = (final - start) / step
    if not (0.9 <= change <= 1.1):
        raise MeasureError(f"the output moved {change * 100:.1f}% of the input step, outside 90..110%")
    half = band * abs(step)
    dev = ys - final
    return _last_exit(ts, np.abs(dev) <= half, dev, half) - t_edge


def startup_time(t, y, t_start: float = 0.0, band: float = 0.01, final: float | None = None,
                 min_window: float = 0.0) -> float:
    """Time from t_start until y last enters final +- band*final (final: the last sample's value)."""
    t, y = _check_wave(t, y)
    if t[-1] - t_start < min_window:
        raise MeasureError(f"the run ends {t[-1] - t_start:.3g} s after the start, shorter than {min_window:.3g} s")
    final = float(y[-1]) if final is None else final
    if final == 0:
        raise MeasureError("final value 0: no band")
    half = band * abs(final)
    sel = t >= t_start
    ts, ys = t[sel], y[sel]
    dev = ys - final
    return _last_exit(ts, np.abs(dev) <= half, dev, half) - t_start


# ------------------------------------------------------------
# Supply steps
# ------------------------------------------------------------
def _window(t: np.ndarray, t_lo: float, t_hi: float) -> np.ndarray:
    sel = (t >= t_lo) & (t <= t_hi)
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"fewer than three points from {t_lo:.4g} to {t_hi:.4g} s")
    return sel


def window_mean(t, y, t_lo: float, t_hi: float, flat: float | None = None) -> float:
    """Mean of y from t_lo to t_hi. With flat, y must stay within a peak-to-peak of flat there (settled)."""
    t, y = _check_wave(t, y)
    ys = y[_window(t, t_lo, t_hi)]
    if flat is not None and np.ptp(ys) > flat:
        raise MeasureError(f"the waveform moves {np.ptp(ys):.4g} from {t_lo:.4g} to {t_hi:.4g} s: not settled")
    return float(np.mean(ys))


def excursion(t, y, t_edge: float, t_end: float, settled: float) -> float:
    """The deviation of y from settled of largest magnitude, from t_edge to t_end, with its sign."""
    t, y = _check_wave(t, y)
    return worst_abs(y[_window(t, t_edge, t_end)] - settled)


def recovery_time(t, y, t_edge: float, t_end: float, settled: float, band: float) -> float:
    """Time from t_edge until y last enters settled +- band*|settled|; y must be inside the band at t_end."""
    t, y = _check_wave(t, y)
    if settled == 0:
        raise MeasureError("settled value 0: no band")
    sel = _window(t, t_edge, t_end)
    half = band * abs(settled)
    dev = y[sel] - settled
    return _last_exit(t[sel], np.abs(dev) <= half, dev, half) - t_edge


# ------------------------------------------------------------
# Errors, drift and overshoot
# ------------------------------------------------------------
def worst_abs(values) -> float:
    """The value of largest magnitude, with its sign."""
    v = np.asarray(list(values), dtype=float)
    if len(v) == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no values, or NaN among them")
    return float(v[np.argmax(np.abs(v))])


def nearest_code(values_by_code: dict, target: float) -> int:
    """The code whose output lies nearest the target (the lower code on a tie): the one-point trim."""
    codes = sorted(values_by_code)
    v = np.array([values_by_code[c] for c in codes], dtype=float)
    if len(v) == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no outputs, or NaN among them")
    return int(codes[int(np.argmin(np.abs(v - target)))])


def error_pct(values, target: float) -> np.ndarray:
    """Relative error of each value against the target, in %."""
    v = np.asarray(list(values), dtype=float)
    return (v / target - 1.0) * 100.0


def box_drift_ppm(temps, values, v_nom: float | None = None) -> float:
    """Box-method drift: (max - min) / (v_nom * (T_max - T_min)) in ppm/K; v_nom defaults to the mean."""
    T = np.asarray(list(temps), dtype=float)
    v = np.asarray(list(values), dtype=float)
    if len(T) != len(v) or len(v) < 2 or not (np.all(np.isfinite(T)) and np.all(np.isfinite(v))):
        raise MeasureError("drift needs matching temperatures and values, two or more, all finite")
    span = T.max() - T.min()
    if span <= 0:
        raise MeasureError("drift needs two temperatures or more")
    v_nom = float(np.mean(v)) if v_nom is None else v_nom
    return float((v.max() - v.min()) / (v_nom * span) * 1e6)


def peak_over_final_pct(t, y, t_start: float, final: float, t_end: float | None = None) -> float:
    """Highest y from t_start to t_end (default: the last sample) as a percent over final.

    With t_end at the start of the window that final is averaged over, a rise that never passes final
    gives a figure <= 0."""
    t, y = _check_wave(t, y)
    if final <= 0:
        raise MeasureError("final value not positive: no percent over it")
    t_end = t[-1] if t_end is None else t_end
    sel = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(sel) < 3:
        raise MeasureError("fewer than three points between the start and the end")
    return float((np.max(y[sel]) / final - 1.0) * 100.0)


def largest_fall(t, y, level: float, t_start: float = 0.0) -> float:
    """Largest drop of y below its own running maximum, counted from the first sample at or above level
    (after t_start). A rise that never turns back gives 0."""
    t, y = _check_wave(t, y)
    sel = t >= t_start
    above = np.nonzero(y[sel] >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"the waveform never reaches {level:.4g}")
    ys = y[sel][above[0]:]
    return float(np.max(np.maximum.accumulate(ys) - ys))


def largest_lead(t, y, ref, t_start: float = 0.0, t_end: float | None = None) -> float:
    """Largest excess of y over ref from t_start to t_end (default: the last sample), with its sign."""
    t, y = _check_wave(t, y)
    _, ref = _check_wave(t, ref)
    t_end = t[-1] if t_end is None else t_end
    sel = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(sel) < 3:
        raise MeasureError("fewer than three points between the start and the end")
    return float(np.max(y[sel] - ref[sel]))


# ------------------------------------------------------------
# Noise
# ------------------------------------------------------------
def _check_density(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s)
    if np.iscomplexobj(s):
        s = np.abs(s)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 3:
        raise MeasureError("a density needs matching vectors of three points or more")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise MeasureError("the frequencies are not positive and rising")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0):
        raise MeasureError("the density holds NaN, infinite or negative values")
    return f, s


def noise_density(f, s, f0: float) -> float:
    """Density at f0 (V/sqrt(Hz)), interpolated on log axes."""
    f, s = _check_density(f, s)
    if not (f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9)):
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    if np.any(s == 0):
        return float(np.interp(np.log10(f0), np.log10(f), s))
    return float(10 ** np.interp(np.log10(f0), np.log10(f), np.log10(s)))


def noise_total(f, s, f_lo: float, f_hi: float) -> float:
    """RMS noise (V) from f_lo to f_hi: the integral of s^2 df, taken as s^2 f over ln f (trapezoid)."""
    f, s = _check_density(f, s)
    if not (f[0] * (1 - 1e-9) <= f_lo < f_hi <= f[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {f_lo:g}..{f_hi:g} Hz is not inside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    x = np.log(f[sel])
    g = s[sel] ** 2 * f[sel]
    return float(np.sqrt(np.sum(0.5 * (g[1:] + g[:-1]) * np.diff(x))))
