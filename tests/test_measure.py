# ============================================================
# test_measure.py  known answers of the measurement code
# ============================================================
import numpy as np
import pytest

from daeref import measure as m


def _f(lo=1.0, hi=1e10, n=2000):
    return np.logspace(np.log10(lo), np.log10(hi), n)


def _poles(f, a0, *poles):
    s = 1j * f
    loop = a0 * np.ones_like(s)
    for p in poles:
        loop = loop / (1 + s / p)
    return loop


def _solve(fun, lo, hi):
    """Bisection on log f for fun(f) = 0, fun(lo) > 0 > fun(hi)."""
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        if fun(mid) > 0:
            lo = mid
        else:
            hi = mid
    return np.sqrt(lo * hi)


def test_two_pole_phase_margin():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    fu = _solve(lambda x: a0 / np.hypot(1, x / p1) / np.hypot(1, x / p2) - 1, 1e3, 1e9)
    pm_ref = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    r = m.margins(_f(), _poles(_f(), a0, p1, p2))
    assert r.pm_deg == pytest.approx(pm_ref, abs=0.3)
    assert r.f_unity_hz == pytest.approx(fu, rel=0.01)
    assert r.dc_gain_db == pytest.approx(60, abs=0.01)
    # a two-pole loop never reaches -180 degrees: the gain margin is a bound, said so
    assert r.bounded and r.f180_hz is None


def test_three_pole_gain_margin():
    a0, p1, p2, p3 = 1e4, 1e2, 1e6, 1e7
    f180 = _solve(lambda x: 180 - np.degrees(np.arctan(x / p1) + np.arctan(x / p2) + np.arctan(x / p3)), 1e3, 1e10)
    mag = a0 / np.hypot(1, f180 / p1) / np.hypot(1, f180 / p2) / np.hypot(1, f180 / p3)
    gm_ref = -20 * np.log10(mag)
    r = m.margins(_f(), _poles(_f(), a0, p1, p2, p3))
    assert not r.bounded
    assert r.f180_hz == pytest.approx(f180, rel=0.01)
    assert r.gm_db == pytest.approx(gm_ref, abs=0.1)
    assert 3 < gm_ref < 30  # the case has a finite, moderate margin


def test_factor_of_two_moves_the_margins():
    a0, p1, p2, p3 = 1e4, 1e2, 1e6, 1e7
    f = _f()
    one = m.margins(f, _poles(f, a0, p1, p2, p3))
    two = m.margins(f, _poles(f, 2 * a0, p1, p2, p3))
    assert two.gm_db == pytest.approx(one.gm_db - 20 * np.log10(2), abs=0.05)
    assert two.pm_deg < one.pm_deg - 3


def test_swapped_sign_is_refused():
    f = _f()
    with pytest.raises(m.MeasureError, match="not a negative loop"):
        m.margins(f, -_poles(f, 1000, 1e3, 1e6))
    assert m.loop_sign(_poles(f, 1000, 1e3)[0]) == 1
    assert m.loop_sign(-_poles(f, 1000, 1e3)[0]) == -1


def test_wrapped_phase_delay_loop():
    # one pole and a pure delay: the raw angle wraps several times before the sweep's end
    a0, p1, tau = 100.0, 1e4, 50e-9
    f = _f(1, 1e10, 20000)
    loop = _poles(f, a0, p1) * np.exp(-2j * np.pi * f * tau)
    assert np.any(np.abs(np.diff(np.degrees(np.angle(loop)))) > 180)  # it does wrap
    fu = _solve(lambda x: a0 / np.hypot(1, x / p1) - 1, 1e3, 1e9)
    pm_ref = 180 - np.degrees(np.arctan(fu / p1)) - 360 * fu * tau
    f180 = _solve(lambda x: 180 - np.degrees(np.arctan(x / p1)) - 360 * x * tau, 1e3, 1e9)
    gm_ref = -20 * np.log10(a0 / np.hypot(1, f180 / p1))
    r = m.margins(f, loop)
    assert r.pm_deg == pytest.approx(pm_ref, abs=0.3)
    assert r.gm_db == pytest.approx(gm_ref, abs=0.1)


def test_sweep_cut_short_fails():
    f = _f(1, 1e5)
    with pytest.raises(m.MeasureError, match="cut short"):
        m.margins(f, _poles(f, 1000, 1e3, 1e6))
    f = _f(1, 1e8)  # crosses unity, but stops below 1 GHz: gain margin undecided
    with pytest.raises(m.MeasureError, match="below"):
        m.margins(f, _poles(f, 1e4, 1e2, 1e6, 1e7))


def test_psrr_known_and_outside():
    f = _f(1, 1e8)
    h = 0.01 * (1 + 1j * f / 1e5)  # 40 dB flat, a zero at 100 kHz
    assert m.psrr_db(f, h, 1e3) == pytest.approx(40.0, abs=0.01)
    assert m.psrr_db(f, h, 1e6) == pytest.approx(40 - 20 * np.log10(np.hypot(1, 10)), abs=0.05)
    assert m.psrr_db(f, 2 * h, 1e3) == pytest.approx(40 - 6.02, abs=0.02)
    with pytest.raises(m.MeasureError):
        m.psrr_db(_f(1, 500), 0.01 * np.ones(2000), 1e3)  # 1 kHz lies beyond a sweep cut at 500 Hz


def test_least_rejection_and_where():
    f = _f(1, 1e8, 321)
    h = 0.01 * (1 + 1j * f / 1e5) / (1 + 1j * f / 1e7)      # 40 dB low, 0 dB above 10 MHz
    db, where = m.least_rejection(f, h, 1.0, 1e8)
    assert db == pytest.approx(-20 * np.log10(np.abs(h[-1])), abs=1e-9) and where == pytest.approx(1e8)
    assert m.least_rejection(f, h, 1.0, 1e3)[0] == pytest.approx(40.0, abs=1e-3)
    peak = 0.01 / (1 - (f / 3e6) ** 2 + 1j * f / (3 * 3e6))   # a resonance at 3 MHz, Q = 3
    db, where = m.least_rejection(f, peak, 1.0, 1e8)
    assert where == pytest.approx(3e6, rel=0.03) and db == pytest.approx(40 - 20 * np.log10(3), abs=0.05)
    with pytest.raises(m.MeasureError, match="not inside"):
        m.least_rejection(_f(10, 1e8, 301), np.ones(301), 1.0, 1e8)     # a sweep from 10 Hz misses 1..10 Hz


def _first_order(t, t0, y0, y1, tau):
    y = np.full_like(t, y0)
    on = t >= t0
    y[on] = y1 + (y0 - y1) * np.exp(-(t[on] - t0) / tau)
    return y


@pytest.mark.parametrize("y0,y1", [(0.3, 0.5), (0.5, 0.3)])
def test_settling_first_order_both_edges(y0, y1):
    t = np.linspace(0, 4e-6, 40001)
    tau = 100e-9
    y = _first_order(t, 1e-6, y0, y1, tau)
    ts = m.settling_time(t, y, 1e-6, y0, y1, band=0.01, min_window=2e-6)
    assert ts == pytest.approx(tau * np.log(100), rel=0.01)


def test_settling_ringing_against_dense_reference():
    t = np.linspace(0, 5e-6, 5001)
    tdense = np.linspace(1e-6, 5e-6, 4_000_001)
    zeta, wn, t0 = 0.2, 2 * np.pi * 2e6, 1e-6

    def resp(tt):
        x = np.clip(tt - t0, 0, None)
        wd = wn * np.sqrt(1 - zeta ** 2)
        return 0.3 + 0.2 * (1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * x)))

    dev = np.abs(resp(tdense) - 0.5)
    ref = tdense[np.nonzero(dev > 0.002)[0][-1]] - t0
    ts = m.settling_time(t, resp(t), t0, 0.3, 0.5)
    assert ts == pytest.approx(ref, abs=5e-9)


def test_settling_refuses_short_window_and_unsettled():
    t = np.linspace(0, 2e-6, 2001)
    y = _first_order(t, 1e-6, 0.3, 0.5, 100e-9)
    with pytest.raises(m.MeasureError, match="shorter"):
        m.settling_time(t, y, 1e-6, 0.3, 0.5, min_window=2e-6)
    slow = _first_order(t, 1e-6, 0.3, 0.5, 2e-6)
    with pytest.raises(m.MeasureError):
        m.settling_time(t, slow, 1e-6, 0.3, 0.5)
    # an output that follows half the input step (a factor of 2) is refused
    half = _first_order(t, 1e-6, 0.3, 0.4, 50e-9)
    with pytest.raises(m.MeasureError, match="90..110"):
        m.settling_time(t, half, 1e-6, 0.3, 0.5)


def test_startup_monotonic_and_ringing():
    t = np.linspace(0, 40e-6, 40001)
    tau = 2e-6
    y = 0.4 * (1 - np.exp(-t / tau))
    assert m.startup_time(t, y, band=0.01, final=0.4) == pytest.approx(tau * np.log(100), rel=0.01)
    # final taken from the last sample (within 1e-9 of 0.4 here)
    assert m.startup_time(t, y) == pytest.approx(tau * np.log(100), rel=0.01)
    ring = 0.4 + 0.1 * np.exp(-t / 4e-6) * np.cos(2 * np.pi * 1e6 * t)
    tdense = np.linspace(0, 40e-6, 4_000_001)
    dev = np.abs(0.1 * np.exp(-tdense / 4e-6) * np.cos(2 * np.pi * 1e6 * tdense))
    ref = tdense[np.nonzero(dev > 0.004)[0][-1]]
    assert m.startup_time(t, ring, final=0.4) == pytest.approx(ref, abs=20e-9)
    with pytest.raises(m.MeasureError):
        m.startup_time(t, 0.4 * (1 - np.exp(-t / 20e-6)), final=0.4)


def test_worst_abs_both_orders():
    assert m.worst_abs([0.3, -0.5]) == -0.5
    assert m.worst_abs([-0.5, 0.3]) == -0.5
    assert m.worst_abs([-0.3, 0.5]) == 0.5
    assert m.worst_abs([0.5, -0.3]) == 0.5
    with pytest.raises(m.MeasureError):
        m.worst_abs([])
    with pytest.raises(m.MeasureError):
        m.worst_abs([0.1, float("nan")])


def test_error_pct_sign_and_scale():
    e = m.error_pct([404.0, 396.0, 400.0], 400.0)
    assert e == pytest.approx([1.0, -1.0, 0.0])


def test_box_drift():
    T = np.arange(0, 101, 5.0)
    v = 0.4 * (1 + 50e-6 * (T - 27))
    assert m.box_drift_ppm(T, v, v_nom=0.4) == pytest.approx(50.0, rel=1e-6)
    # a parabola: the box holds max - min, not the end points
    vp = 0.4 * (1 - 2e-6 * (T - 50) ** 2)
    assert m.box_drift_ppm(T, vp, v_nom=0.4) == pytest.approx(2e-6 * 2500 / 100 * 1e6, rel=1e-6)
    with pytest.raises(m.MeasureError):
        m.box_drift_ppm([27, 27], [0.4, 0.41])


# ------------------------------------------------------------
# Start-up peak
# ------------------------------------------------------------
def test_peak_known_overshoot():
    t = np.linspace(0, 60e-6, 6001)
    y = 0.4 * np.clip(t / 10e-6, 0, 1) + 0.1 * np.exp(-((t - 20e-6) / 0.5e-6) ** 2)
    assert m.peak_over_final_pct(t, y, 0.0, 0.4) == pytest.approx(25.0, abs=0.01)
    # a final value of twice the true one halves the ratio: the figure must move
    assert m.peak_over_final_pct(t, y, 0.0, 0.8) < -30


def test_peak_monotonic_rise_is_not_positive():
    t = np.linspace(0, 60e-6, 601)
    y = 0.4 * (1 - np.exp(-t / 3e-6))
    assert m.peak_over_final_pct(t, y, 0.0, float(y[-1])) <= 0
    # a peak after t_end is left out
    y2 = y + 0.1 * np.exp(-((t - 58e-6) / 0.5e-6) ** 2)
    assert m.peak_over_final_pct(t, y2, 0.0, 0.4, t_end=55e-6) <= 0
    assert m.peak_over_final_pct(t, y2, 0.0, 0.4) > 20


def test_peak_refuses_bad_input():
    t = np.linspace(0, 60e-6, 601)
    with pytest.raises(m.MeasureError):
        m.peak_over_final_pct(t, np.full_like(t, np.nan), 0.0, 0.4)
    with pytest.raises(m.MeasureError):
        m.peak_over_final_pct(t, np.ones_like(t), 0.0, 0.0)
    with pytest.raises(m.MeasureError):
        m.peak_over_final_pct(t, np.ones_like(t), 70e-6, 1.0)


# ------------------------------------------------------------
# Noise
# ------------------------------------------------------------
def test_noise_white_total_and_density():
    f = np.logspace(1, 6, 101)
    s = np.full_like(f, 100e-9)
    assert m.noise_density(f, s, 1e3) == pytest.approx(100e-9, rel=1e-9)
    assert m.noise_total(f, s, 10, 1e6) == pytest.approx(100e-9 * np.sqrt(1e6 - 10), rel=1e-3)


def test_noise_flicker_total():
    f = np.logspace(1, 6, 101)
    s = 1e-6 / np.sqrt(f)  # 1 uV/sqrt(Hz) at 1 Hz, 1/f in power
    assert m.noise_density(f, s, 100.0) == pytest.approx(1e-7, rel=1e-6)
    assert m.noise_total(f, s, 10, 1e6) == pytest.approx(1e-6 * np.sqrt(np.log(1e5)), rel=1e-6)
    # four times the power is twice the rms
    assert m.noise_total(f, 2 * s, 10, 1e6) == pytest.approx(2e-6 * np.sqrt(np.log(1e5)), rel=1e-6)


def test_noise_refuses_bad_input():
    f = np.logspace(1, 6, 11)
    with pytest.raises(m.MeasureError):
        m.noise_total(f, np.full_like(f, np.nan), 10, 1e6)
    with pytest.raises(m.MeasureError):
        m.noise_total(f, np.ones_like(f), 1, 1e6)  # band outside the sweep
    with pytest.raises(m.MeasureError):
        m.noise_density(f, np.ones_like(f), 1e7)
    with pytest.raises(m.MeasureError):
        m.noise_total(f[::-1], np.ones_like(f), 10, 1e6)
