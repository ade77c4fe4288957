# ============================================================
# model.py  Daeref's output, supply rejection and noise model
# ============================================================
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import measure, raw

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
T_TRIM    = 27.0
TARGET_V  = 0.400
F_LO      = 10.0
F_HI      = 1e6

# Temperature walks (start, stop, step). Both start at the trim point, since a .dc temp solves its first point
# from scratch and continues from it. ngspice sums the steps in kelvin and ends the up walk at 100.00000000000011 C,
# inside its own stop tolerance of 2.2e-13 K.
WALK_UP        = (27.0, 100.0, 7.3)
WALK_DOWN      = (27.0, 0.0, -3.0)
WALK_TOLERANCE = 1e-6


# ------------------------------------------------------------
# output over temperature
# ------------------------------------------------------------

def branch_current(vbe1, dvbe, vos_ota, r1, r0, vbe3, r3):
    """Current of the core's node-B branch, I = (V_BE1 + V_os)/R1 + (dV_BE + V_os)/R0 + (V_BE1 - V_BE3 + V_os)/R3.

    V_os = V_B - V_A is the OTA's input offset: node B drives the input that raises vo, so the loop holds
    V_B = V_BE1 + V_os. R1 of branch B then carries V_B/R1, R0 carries (V_B - V_BE2)/R0 and R3 carries
    (V_B - V_BE3)/R3 into Q3's node."""
    vbe1, dvbe, vos_ota = np.asarray(vbe1), np.asarray(dvbe), np.asarray(vos_ota)
    return (vbe1 + vos_ota) / r1 + (dvbe + vos_ota) / r0 + curvature_current(vbe1, vbe3, vos_ota, r3)


def curvature_current(vbe1, vbe3, vos_ota, r3):
    """R3's share of the node-B branch, (V_BE1 - V_BE3 + V_os)/R3: negative, since Q3 runs at the higher density.

    Q1 carries a PTAT current and Q3 a nearly flat one, so V_BE1 - V_BE3 holds the V_T ln T term of the bow."""
    return (np.asarray(vbe1) - np.asarray(vbe3) + np.asarray(vos_ota)) / r3


def output(i_branch, k_copy, r_tap, vos_buf):
    """vref = I k_copy R_tap + V_os,buf."""
    return np.asarray(i_branch) * k_copy * r_tap + vos_buf


def trim_code(vref_by_code, target: float = TARGET_V) -> int:
    """The one-point trim: the code whose output at 27 C lies nearest the target."""
    v = np.asarray(vref_by_code, dtype=float)
    if v.ndim != 1 or len(v) != 32 or not np.all(np.isfinite(v)):
        raise measure.MeasureError("the trim needs the output at each of the 32 codes")
    return measure.nearest_code(dict(enumerate(v)), target)


def drift_pct(temps, values, v_nom: float) -> float:
    """Box-method drift, (max - min)/v_nom over the whole span, in %."""
    T = np.asarray(list(temps), dtype=float)
    ppm_per_k = measure.box_drift_ppm(T, values, v_nom)
    return ppm_per_k * (T.max() - T.min()) * 1e-4


# ------------------------------------------------------------
# mismatch budget
# ------------------------------------------------------------

def untrimmed_share_pct(shift_27: float, v_27: float) -> float:
    """One device's 1-sigma shift of the output at 27 C, in % of the output."""
    return float(shift_27) / float(v_27) * 100.0


def trimmed_drift_share_pct(shift: dict, v_nom: dict) -> float:
    """Change of vref(100 C) - vref(0 C) that one device's shift leaves after a one-point trim at 27 C, in %.

    The trim scales the whole curve by v_nom(27)/(v_nom(27) + shift(27)); to first order that takes
    shift(27) v_nom(T)/v_nom(27) off the shift at every temperature."""
    v27 = float(v_nom[27])
    left = {t: float(shift[t]) - float(shift[27]) * float(v_nom[t]) / v27 for t in (0, 100)}
    return (left[100] - left[0]) / v27 * 100.0


def array_share(share: float, count: int) -> float:
    """A share of one instance of an array of identical, independently drawn instances, times sqrt(count)."""
    if count < 1:
        raise measure.MeasureError("an array needs one instance or more")
    return abs(float(share)) * float(np.sqrt(count))


def root_sum_square(values) -> float:
    v = np.asarray(list(values), dtype=float)
    return float(np.sqrt(np.sum(v ** 2)))


# ------------------------------------------------------------
# supply rejection
# ------------------------------------------------------------

def supply_transfer(h_tap, g_cl, h_buf):
    """H = H_tap G_cl + H_buf, a complex sum: the two paths have independent signs."""
    return np.asarray(h_tap) * np.asarray(g_cl) + np.asarray(h_buf)


def rejection_db(h):
    """PSRR = -20 log10 |H|."""
    return -20.0 * np.log10(np.abs(h))


def agreement_db(model_db: float, macro_db: float) -> float:
    """|PSRR_model - PSRR_macro|: an error of either sign counts."""
    return abs(float(model_db) - float(macro_db))


def value_at(f, h, f0: float) -> complex:
    """A complex transfer at f0: log magnitude and unwrapped phase, each interpolated on log f."""
    f, h = measure._check_sweep(f, h)
    if not (f[0] <= f0 <= f[-1]):
        raise measure.MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:.3g}..{f[-1]:.3g} Hz")
    x = np.log10(f)
    mag = np.interp(np.log10(f0), x, np.log10(np.abs(h)))
    ph = np.interp(np.log10(f0), x, np.unwrap(np.angle(h)))
    return complex(10 ** mag * np.exp(1j * ph))


def phase_deg(h: complex) -> float:
    return float(np.degrees(np.angle(h)))


# ------------------------------------------------------------
# noise
# ------------------------------------------------------------

def output_density(g_cl, s_tap, s_buf_in):
    """S_out = |G_cl|^2 (S_tap + S_buf,in), as a density in V/sqrt(Hz) from densities in V/sqrt(Hz)."""
    g2 = np.abs(np.asarray(g_cl)) ** 2
    return np.sqrt(g2 * (np.asarray(s_tap) ** 2 + np.asarray(s_buf_in) ** 2))


def own_density(total, *bench_parts):
    """A block's own density: the total less the bench parts' shares, as powers."""
    power = np.asarray(total) ** 2 - sum(np.asarray(p) ** 2 for p in bench_parts)
    if np.any(power < 0):
        raise measure.MeasureError("the bench parts' noise exceeds the total: not a block's own noise")
    return np.sqrt(power)


def rms(f, s, f_lo: float = F_LO, f_hi: float = F_HI) -> float:
    return measure.noise_total(f, s, f_lo, f_hi)


def thermal_density(r_ohm: float, temp_c: float) -> float:
    """sqrt(4kTR) in V/sqrt(Hz)."""
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * r_ohm))


# ------------------------------------------------------------
# simulation outputs
# ------------------------------------------------------------

def read_plot(path: Path, vectors: list[str], kind: str = "") -> raw.Plot:
    """One plot of a raw file that holds every vector named, each finite."""
    p = raw.plot(path, kind)
    missing = [v for v in vectors if v not in p]
    if missing:
        raise raw.RawError(f"{path}: no vector {', '.join(missing)}")
    return p


def walk_temps(walk) -> np.ndarray:
    """The temperatures of one .dc temp walk (start, stop, step), as ngspice steps them, stop included."""
    start, stop, step = (float(x) for x in walk)
    count = int(round((stop - start) / step)) + 1
    temps = start + step * np.arange(count)
    if count < 2 or abs(temps[-1] - stop) > 1e-9 * abs(step):
        raise measure.MeasureError(f"a walk from {start:g} C in steps of {step:g} C does not end on {stop:g} C")
    return temps


def walked_sweep(up: raw.Plot, down: raw.Plot, vectors: list[str], up_walk=WALK_UP, down_walk=WALK_DOWN) -> dict:
    """Two temperature walks from one start, one to each end, joined on one rising grid."""
    want_up, want_down = walk_temps(up_walk), walk_temps(down_walk)
    if want_up[0] != want_down[0] or want_up[1] <= want_up[0] or want_down[1] >= want_down[0]:
        raise measure.MeasureError("the walks do not leave one start in opposite directions")
    for plot, want, name in ((up, want_up, "up"), (down, want_down, "down")):
        got = np.asarray(plot["temp-sweep"], dtype=float)
        if len(got) != len(want) or not np.allclose(got, want, rtol=0.0, atol=WALK_TOLERANCE):
            raise measure.MeasureError(f"the {name} sweep solved {len(got)} points where its walk has {len(want)}")
    out = {"temp": np.concatenate([want_down[::-1][:-1], want_up])}
    for v in vectors:
        out[v] = np.concatenate([down[v][::-1][:-1], up[v]])
    return out
