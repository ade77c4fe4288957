# ============================================================
# test_post.py  post scripts of the macro's benches
# ============================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from daeref import post

CASES = Path(__file__).parent / "cases"


def write_ascii_raw(path, names, cols, plotname="Transient Analysis"):
    """A small ASCII raw file in ngspice's layout (the test's own writer); complex columns make an AC plot."""
    n = len(cols[0])
    is_complex = any(np.iscomplexobj(c) for c in cols)
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{nm}\tvoltage" for i, nm in enumerate(names)]
    lines.append("Values:")

    def value(x):
        return f"{np.real(x):.12e},{np.imag(x):.12e}" if is_complex else f"{x:.12e}"

    for p in range(n):
        lines.append(f" {p}\t{value(cols[0][p])}")
        lines += [f"\t{value(c[p])}" for c in cols[1:]]
    path.write_text("\n".join(lines) + "\n")


def idle_case(tmp_path, va, vref=0.4006, idd=72e-6):
    t = np.linspace(0, 60e-6, 601)
    ramp = np.clip(t / 10e-6, 0, 1)
    write_ascii_raw(tmp_path / "idle.raw", ["time", "v(vref)", "i(vsup)", "v(xdut.va)", "v(xdut.vtop)"],
                    [t, vref * ramp, -idd * ramp, va * ramp, 1.0375 * vref * ramp])


def test_idle_working_state(tmp_path, capsys):
    idle_case(tmp_path, va=0.587)
    assert post.main(["idle", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vref_mv = 400.6" in out
    assert "idd_ua = 72" in out  # supply current positive: the source's current is negated once


def test_idle_false_state_prints_no_figure(tmp_path, capsys):
    idle_case(tmp_path, va=0.05)  # a dead core: node A near ground
    assert post.main(["idle", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "va_mv = 50" in out and "not the working state" in out
    assert "vref_mv =" not in out


def test_missing_raw_fails(tmp_path, capsys):
    assert post.main(["idle", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out


def test_step_both_edges(tmp_path, capsys):
    t = np.linspace(0, 40e-6, 40001)
    tau_r, tau_f = 60e-9, 90e-9  # unequal, so a swapped pair of edges fails
    y = np.full_like(t, 0.3)
    r = (t >= 30e-6) & (t < 35e-6)
    y[r] = 0.5 - 0.2 * np.exp(-(t[r] - 30e-6) / tau_r)
    f = t >= 35e-6
    y[f] = 0.3 + 0.2 * np.exp(-(t[f] - 35e-6) / tau_f)
    write_ascii_raw(tmp_path / "step.raw", ["time", "v(vref)", "i(vib)"], [t, y, np.full_like(t, 2.5e-6)])
    assert post.main(["step", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figs["settle_rise_ns"]) == pytest.approx(tau_r * np.log(100) * 1e9, rel=0.01)
    assert float(figs["settle_fall_ns"]) == pytest.approx(tau_f * np.log(100) * 1e9, rel=0.01)
    assert float(figs["ib_ua"]) == pytest.approx(2.5)


def startup_case(tmp_path, vref, names=("time", "v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(xdut.vtap)")):
    t = np.linspace(0, 60e-6, 6001)
    cols = {"time": t, "v(vref)": vref(t), "v(xdut.va)": np.full_like(t, 0.63),
            "v(xdut.vtop)": np.full_like(t, 0.415), "v(xdut.vtap)": 0.4 * (1 - np.exp(-t / 3e-6))}
    write_ascii_raw(tmp_path / "startup.raw", list(names), [cols[n] for n in names])


def _figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines() if " = " in line)}


def test_startup_peak_known(tmp_path, capsys):
    startup_case(tmp_path, lambda t: 0.4 * np.clip(t / 10e-6, 0, 1) + 0.08 * np.exp(-((t - 9e-6) / 0.4e-6) ** 2))
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["startup_peak_pct"] == pytest.approx(100 * (0.4 * 0.9 + 0.08) / 0.4 - 100, abs=1.0)
    assert "t_start_us" in figs
    assert figs["vtap_peak_pct"] <= 0


def test_startup_monotonic_peak_not_positive(tmp_path, capsys):
    startup_case(tmp_path, lambda t: 0.4 * (1 - np.exp(-t / 3e-6)))
    assert post.main(["startup", str(tmp_path)]) == 0
    assert _figures(capsys.readouterr().out)["startup_peak_pct"] <= 0


def test_startup_missing_vector_fails(tmp_path, capsys):
    startup_case(tmp_path, lambda t: 0.4 * (1 - np.exp(-t / 3e-6)),
                 names=("time", "v(vref)", "v(xdut.va)", "v(xdut.vtop)"))
    assert post.main(["startup", str(tmp_path)]) == 1
    assert "startup_peak_pct" not in capsys.readouterr().out


def noise_case(tmp_path, density, va=0.587):
    write_ascii_raw(tmp_path / "noise_op.raw", ["v(vref)", "v(xdut.va)", "v(xdut.vtop)"],
                    [np.array([0.4006]), np.array([va]), np.array([0.4155])], plotname="Operating Point")
    f = np.logspace(-1, 6, 141)          # the bench's dec 20 from 0.1 Hz
    write_ascii_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], [f, density(f)],
                    plotname="Noise Spectral Density Curves")


def test_noise_known_density(tmp_path, capsys):
    noise_case(tmp_path, lambda f: np.full_like(f, 200e-9))
    assert post.main(["noise", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["noise_1k_nv"] == pytest.approx(200, rel=1e-4)
    assert figs["noise_uvrms"] == pytest.approx(0.2 * np.sqrt(1e6 - 10), rel=1e-3)


def test_noise_false_state_prints_no_figure(tmp_path, capsys):
    noise_case(tmp_path, lambda f: np.full_like(f, 200e-9), va=0.02)
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "noise_uvrms" not in capsys.readouterr().out


# ------------------------------------------------------------
# Noise: densities and the 0.1 to 10 Hz total
# ------------------------------------------------------------
def test_noise_flicker_densities_and_low_band(tmp_path, capsys):
    # 1 uV/rtHz at 1 Hz falling as 1/sqrt(f), over a white floor of 20 nV/rtHz
    flicker, white = 1e-12, (20e-9) ** 2
    noise_case(tmp_path, lambda f: np.sqrt(flicker / f + white))
    assert post.main(["noise", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    for name, f0 in (("noise_10_nv", 10), ("noise_100_nv", 100), ("noise_1k_nv", 1e3), ("noise_10k_nv", 1e4),
                     ("noise_100k_nv", 1e5), ("noise_1meg_nv", 1e6)):
        assert figs[name] == pytest.approx(np.sqrt(flicker / f0 + white) * 1e9, rel=1e-3)
    band = lambda lo, hi: np.sqrt(flicker * np.log(hi / lo) + white * (hi - lo)) * 1e6
    assert figs["noise_0p1_10_uvrms"] == pytest.approx(band(0.1, 10), rel=1e-4)
    assert figs["noise_uvrms"] == pytest.approx(band(10, 1e6), rel=1e-3)


def test_noise_sweep_from_10_hz_has_no_low_band(tmp_path, capsys):
    noise_case(tmp_path, lambda f: np.full_like(f, 200e-9))
    f = np.logspace(1, 6, 101)
    write_ascii_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], [f, np.full_like(f, 200e-9)],
                    plotname="Noise Spectral Density Curves")
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "noise_0p1_10_uvrms" not in capsys.readouterr().out


# ------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------
F_MIN = 10 ** 7.4      # 25.1 MHz, a point of the bench's dec 40 grid


def rejection_db(f):
    """A known rejection: 19 dB at F_MIN, rising 12 dB a decade either side of it."""
    return 19.0 + 12.0 * np.abs(np.log10(f / F_MIN))


def psrr_case(tmp_path, scale=1.0, va=0.587):
    write_ascii_raw(tmp_path / "psrr_op.raw", ["v(vref)", "v(xdut.va)", "v(xdut.vtop)"],
                    [np.array([0.4006]), np.array([va]), np.array([0.4155])], plotname="Operating Point")
    f = np.logspace(0, 8, 321)                          # the bench's dec 40 from 1 Hz to 100 MHz
    ripple = 0.9 * np.exp(-1j * f / 1e8)                # the pin's ripple behind 10 ohm and 1 nH
    transfer = 10 ** (-rejection_db(f) / 20) * np.exp(-1j * np.arctan(f / 1e4))
    write_ascii_raw(tmp_path / "psrr_ac.raw", ["frequency", "v(vref)", "v(vdd)"],
                    [f.astype(complex), scale * transfer * ripple, ripple], plotname="AC Analysis")
    current = np.ones_like(f, dtype=complex)
    write_ascii_raw(tmp_path / "psrr_zout.raw", ["frequency", "v(vref)", "i(vzout)"],
                    [f.astype(complex), 2.0 / (1 + 1j * f / 1e5) * current, current], plotname="AC Analysis")
    pin_case(tmp_path)


PIN_F = {"trim0": 5.0e-15, "trim4": 3.0e-15}


def pin_case(tmp_path, scale=1.0):
    """Each trim pin: 1 kohm to its rail beside a known capacitance, driven by a 1 A test current."""
    f = np.logspace(5, 7, 21)
    for pin, c in PIN_F.items():
        current = scale * np.ones_like(f, dtype=complex)
        write_ascii_raw(tmp_path / f"psrr_{pin}.raw", ["frequency", f"v({pin})", f"i(vcin{pin[-1]})"],
                        [f.astype(complex), 1 / (1e-3 + 2j * np.pi * f * c) * np.ones_like(f), current],
                        plotname="AC Analysis")


def test_psrr_known_transfer(tmp_path, capsys):
    psrr_case(tmp_path)
    assert post.main(["psrr", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    for name, f0 in (("psrr_100_db", 100), ("psrr_1k_db", 1e3), ("psrr_10k_db", 1e4), ("psrr_100k_db", 1e5),
                     ("psrr_1meg_db", 1e6), ("psrr_10meg_db", 1e7), ("psrr_dc_db", 1.0)):
        assert figs[name] == pytest.approx(rejection_db(f0), abs=0.01)
    assert figs["psrr_1k_db"] == pytest.approx(71.8, abs=0.01)
    assert figs["psrr_min_db"] == pytest.approx(19.0, abs=0.01)
    assert figs["psrr_min_hz"] == pytest.approx(F_MIN, rel=1e-4)


def test_psrr_doubled_transfer_moves_6_db(tmp_path, capsys):
    psrr_case(tmp_path)
    assert post.main(["psrr", str(tmp_path)]) == 0
    one = _figures(capsys.readouterr().out)
    psrr_case(tmp_path, scale=2.0)
    assert post.main(["psrr", str(tmp_path)]) == 0
    two = _figures(capsys.readouterr().out)
    for name in ("psrr_100_db", "psrr_1k_db", "psrr_10k_db", "psrr_100k_db", "psrr_1meg_db", "psrr_10meg_db",
                 "psrr_min_db"):
        assert one[name] - two[name] == pytest.approx(20 * np.log10(2), abs=0.005)
    assert two["psrr_min_hz"] == pytest.approx(one["psrr_min_hz"])


def test_psrr_false_state_prints_no_figure(tmp_path, capsys):
    psrr_case(tmp_path, va=0.02)
    assert post.main(["psrr", str(tmp_path)]) == 1
    assert "psrr_1k_db" not in capsys.readouterr().out


def test_psrr_sweep_short_of_100_mhz_fails(tmp_path, capsys):
    psrr_case(tmp_path)
    p = tmp_path / "psrr_ac.raw"
    f = np.logspace(0, 7.5, 301)
    write_ascii_raw(p, ["frequency", "v(vref)", "v(vdd)"],
                    [f.astype(complex), 10 ** (-rejection_db(f) / 20) + 0j, np.ones_like(f, dtype=complex)],
                    plotname="AC Analysis")
    assert post.main(["psrr", str(tmp_path)]) == 1
    assert "psrr_min_db" not in capsys.readouterr().out


# ------------------------------------------------------------
# Output impedance, hand-written run folder
# ------------------------------------------------------------
def zout_case(tmp_path):
    # the cases hold ASCII raw files under another name, since raw files stay out of the repository
    for name in ("psrr_op", "psrr_ac", "psrr_zout"):
        shutil.copy(CASES / "post_psrr_zout" / f"{name}_raw.txt", tmp_path / f"{name}.raw")
    pin_case(tmp_path)


def test_zout_known_impedance(tmp_path, capsys):
    # 0.5 ohm with a zero at 100 kHz: |Z| = 0.5 sqrt(1 + (f / 100 kHz)^2)
    zout_case(tmp_path)
    assert post.main(["psrr", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["zout_1k_ohm"] == pytest.approx(0.5 * np.sqrt(1 + 0.01 ** 2), rel=1e-5)
    assert figs["zout_1meg_ohm"] == pytest.approx(0.5 * np.sqrt(101), rel=1e-5)
    assert figs["psrr_1k_db"] == pytest.approx(60, abs=1e-6)


def test_zout_follows_the_test_current(tmp_path, capsys):
    # the same voltage from half the current is twice the impedance
    zout_case(tmp_path)
    path = tmp_path / "psrr_zout.raw"
    path.write_text(path.read_text().replace("\t1,0\n", "\t0.5,0\n"))
    assert post.main(["psrr", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["zout_1meg_ohm"] == pytest.approx(2 * 0.5 * np.sqrt(101), rel=1e-5)


def test_trim_pin_known_capacitance(tmp_path, capsys):
    zout_case(tmp_path)
    assert post.main(["psrr", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["trim0_pin_ff"] == pytest.approx(5.0, rel=1e-6)
    assert figs["trim4_pin_ff"] == pytest.approx(3.0, rel=1e-6)


def test_trim_pin_follows_the_test_current(tmp_path, capsys):
    # the same voltage from twice the current is twice the admittance
    zout_case(tmp_path)
    pin_case(tmp_path, scale=2.0)
    assert post.main(["psrr", str(tmp_path)]) == 0
    assert _figures(capsys.readouterr().out)["trim0_pin_ff"] == pytest.approx(10.0, rel=1e-6)


def test_trim_pin_not_capacitive_fails(tmp_path, capsys):
    zout_case(tmp_path)
    pin_case(tmp_path, scale=-1.0)
    assert post.main(["psrr", str(tmp_path)]) == 1
    assert "trim0_pin_ff" not in capsys.readouterr().out


def test_zout_pass_missing_fails(tmp_path, capsys):
    zout_case(tmp_path)
    (tmp_path / "psrr_zout.raw").unlink()
    assert post.main(["psrr", str(tmp_path)]) == 1
    assert "zout_1k_ohm" not in capsys.readouterr().out


# ------------------------------------------------------------
# Loop gain, shared by the macro's loop bench and the drawn buffer's
# ------------------------------------------------------------
A0, POLES = 1e4, (1e2, 1e6, 1e7)


def three_pole(f, a0=A0):
    s = 1j * f
    return a0 / np.prod([1 + s / p for p in POLES], axis=0)


def _bisect(fun, lo, hi):
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if fun(mid) > 0 else (lo, mid)
    return np.sqrt(lo * hi)


def loop_case(tmp_path, gain=three_pole, ib=2.5e-6):
    write_ascii_raw(tmp_path / "loop_op.raw", ["v(vref)", "v(va)", "v(vtop)", "i(vib)"],
                    [np.array([0.4006]), np.array([0.587]), np.array([0.4155]), np.array([ib])],
                    plotname="Operating Point")
    f = np.logspace(0, 10, 401)                          # the bench's dec 40 from 1 Hz to 10 GHz
    inn = 0.5 * np.exp(1j * 0.3) * np.ones_like(f)       # what reaches inn through the 1 TF injection
    write_ascii_raw(tmp_path / "loop_ac.raw", ["frequency", "v(vref)", "v(inn)"],
                    [f.astype(complex), -gain(f) * inn, inn], plotname="AC Analysis")


def test_loop_known_three_pole_margins(tmp_path, capsys):
    loop_case(tmp_path)
    assert post.main(["loop", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    mag = lambda x: np.abs(three_pole(np.array([x]))[0])
    phase = lambda x: np.degrees(sum(np.arctan(x / p) for p in POLES))
    fu = _bisect(lambda x: mag(x) - 1, 1e3, 1e9)
    f180 = _bisect(lambda x: 180 - phase(x), 1e3, 1e10)
    assert figs["loop_sign"] == -1
    assert figs["dc_gain_db"] == pytest.approx(80, abs=0.01)
    assert figs["f_unity_mhz"] == pytest.approx(fu / 1e6, rel=0.005)
    assert figs["pm_deg"] == pytest.approx(180 - phase(fu), abs=0.3)
    assert figs["gm_db"] == pytest.approx(-20 * np.log10(mag(f180)), abs=0.1)


def test_loop_doubled_gain_moves_the_margins(tmp_path, capsys):
    loop_case(tmp_path)
    assert post.main(["loop", str(tmp_path)]) == 0
    one = _figures(capsys.readouterr().out)
    loop_case(tmp_path, gain=lambda f: three_pole(f, 2 * A0))
    assert post.main(["loop", str(tmp_path)]) == 0
    two = _figures(capsys.readouterr().out)
    assert one["gm_db"] - two["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)
    assert two["pm_deg"] < one["pm_deg"] - 3


def test_loop_positive_feedback_is_refused(tmp_path, capsys):
    loop_case(tmp_path, gain=lambda f: -three_pole(f))
    assert post.main(["loop", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "loop_sign = 1" in out and "pm_deg" not in out


# ------------------------------------------------------------
# Offset: v(vref) - v(xdut.vtap), hand-written run folders
# ------------------------------------------------------------
@pytest.mark.parametrize("case,want", [("post_offset_positive", 0.70), ("post_offset_negative", -0.45)])
def test_offset_value_and_sign(tmp_path, case, want, capsys):
    # the cases hold ASCII raw files under another name, since raw files stay out of the repository
    shutil.copy(CASES / case / "offset_raw.txt", tmp_path / "offset.raw")
    assert post.main(["offset", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["vos_mv"] == pytest.approx(want, abs=1e-9)


# ------------------------------------------------------------
# Start-up time through the bench's path
# ------------------------------------------------------------
TAU_START = 2e-6


def test_startup_time_of_a_known_exponential(tmp_path, capsys):
    startup_case(tmp_path, lambda t: 0.4 * (1 - np.exp(-t / TAU_START)))
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    # into 1% of final: tau ln(100) = 9.21 us; a 2% band would give tau ln(50) = 7.82 us
    assert figs["t_start_us"] == pytest.approx(TAU_START * np.log(100) * 1e6, rel=0.01)


def test_startup_time_of_a_hand_written_exponential(tmp_path, capsys):
    shutil.copy(CASES / "post_startup_exponential" / "startup_raw.txt", tmp_path / "startup.raw")
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["t_start_us"] == pytest.approx(2.0 * np.log(100), rel=0.01)
    assert figs["startup_peak_pct"] == pytest.approx(0, abs=1e-6)
    assert figs["vtap_peak_pct"] == pytest.approx(0, abs=1e-6)


def test_startup_fall_and_lead_of_a_hand_written_case(tmp_path, capsys):
    # a 39 mV dip before vref first passes 40 mV (10% of final) is not counted; the 30 mV fall after it is
    shutil.copy(CASES / "post_startup_fall_lead" / "startup_raw.txt", tmp_path / "startup.raw")
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["startup_fall_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figs["startup_lead_mv"] == pytest.approx(47.0, abs=1e-6)


@pytest.mark.parametrize("tau", [3e-6, 6e-6])
def test_startup_fall_and_lead_zero_for_an_output_on_or_behind_its_tap(tmp_path, capsys, tau):
    # the case's tap rises with 3 us, so vref follows it exactly or lags it
    startup_case(tmp_path, lambda t: 0.4 * (1 - np.exp(-t / tau)))
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["startup_fall_mv"] == pytest.approx(0, abs=1e-6)
    assert figs["startup_lead_mv"] == pytest.approx(0, abs=1e-6)


def test_startup_fall_of_a_known_notch(tmp_path, capsys):
    # a 25 mV notch at 200 mV on a rise that otherwise never turns back
    startup_case(tmp_path, lambda t: 0.4 * (1 - np.exp(-t / 3e-6)) - 0.025 * (np.abs(t - 2.08e-6) < 0.05e-6))
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["startup_fall_mv"] == pytest.approx(25.0, abs=1.0)


def test_startup_fall_undecided_when_the_output_never_rises(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 601)
    assert post.measure.largest_lead(t, np.zeros_like(t), np.zeros_like(t)) == 0
    with pytest.raises(post.measure.MeasureError):
        post.measure.largest_fall(t, np.full_like(t, 0.02), level=0.04)


def test_startup_case_tells_a_1_from_a_2_percent_band():
    p = post.raw.plot(CASES / "post_startup_exponential" / "startup_raw.txt", "tran")
    t, v = p.scale, p["v(vref)"]
    one = post.measure.startup_time(t, v, band=0.01, final=0.4)
    two = post.measure.startup_time(t, v, band=0.02, final=0.4)
    assert one == pytest.approx(2e-6 * np.log(100), rel=0.01)
    assert two == pytest.approx(2e-6 * np.log(50), rel=0.01)
    assert two < one * 0.98


def test_startup_time_of_a_slower_start_moves(tmp_path, capsys):
    startup_case(tmp_path, lambda t: 0.4 * (1 - np.exp(-t / (2 * TAU_START))))
    assert post.main(["startup", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["t_start_us"] == pytest.approx(2 * TAU_START * np.log(100) * 1e6, rel=0.01)


# ------------------------------------------------------------
# Supply steps, hand-written run folder
# ------------------------------------------------------------
# The case's output sits at 401.2 mV, is kicked +3.2 mV (and -1.1 mV) by the step up at 40 us, settles at
# 401.3 mV, then is kicked -2.4 mV (and +0.7 mV) by the step down at 50 us and settles at 401.2 mV again.
SUPPLY_CASE = CASES / "post_supply_step" / "supply_step_raw.txt"


def supply_step_case(tmp_path, vref=None, drop=()):
    """The hand-written case in a run folder, its output remapped by vref and the named vectors left out."""
    p = post.raw.plot(SUPPLY_CASE, "tran")
    cols = {n: p[n] for n in p.names}
    if vref is not None:
        cols["v(vref)"] = vref(cols["v(vref)"])
    names = [n for n in p.names if n not in drop]
    write_ascii_raw(tmp_path / "supply_step.raw", names, [cols[n] for n in names])


def test_supply_step_hand_written_kicks(tmp_path, capsys):
    shutil.copy(SUPPLY_CASE, tmp_path / "supply_step.raw")
    assert post.main(["supply_step", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["supply_step_up_mv"] == pytest.approx(3.2, abs=1e-9)
    assert figs["supply_step_down_mv"] == pytest.approx(-2.4, abs=1e-9)
    assert figs["supply_step_mv"] == pytest.approx(3.2, abs=1e-9)
    assert figs["supply_step_up_pin_mv"] == pytest.approx(50.0, abs=1e-9)
    assert figs["supply_step_down_pin_mv"] == pytest.approx(-50.0, abs=1e-9)

    # back inside 0.1% between the case's points, each side of the band's edge
    up = 0.5 + 0.5 * (1.1 - 0.4012) / (1.1 - 0.1)
    down = 0.4 + 0.3 * (0.7 - 0.4013) / (0.7 - 0.2)
    assert figs["supply_step_up_settle_us"] == pytest.approx(up, abs=1e-9)
    assert figs["supply_step_down_settle_us"] == pytest.approx(down, abs=1e-9)
    assert figs["supply_step_settle_us"] == pytest.approx(up, abs=1e-9)


def test_supply_step_doubled_kicks_double_the_figures(tmp_path, capsys):
    supply_step_case(tmp_path, vref=lambda v: 0.4012 + 2 * (v - 0.4012))
    assert post.main(["supply_step", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["supply_step_up_mv"] == pytest.approx(6.4, abs=1e-9)
    assert figs["supply_step_down_mv"] == pytest.approx(-4.8, abs=1e-9)
    assert figs["supply_step_mv"] == pytest.approx(6.4, abs=1e-9)


def test_supply_step_mirrored_kicks_flip_the_signs(tmp_path, capsys):
    supply_step_case(tmp_path, vref=lambda v: 0.8024 - v)
    assert post.main(["supply_step", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["supply_step_up_mv"] == pytest.approx(-3.2, abs=1e-9)
    assert figs["supply_step_down_mv"] == pytest.approx(2.4, abs=1e-9)
    assert figs["supply_step_mv"] == pytest.approx(3.2, abs=1e-9)


def test_supply_step_larger_kick_down_sets_the_figure(tmp_path, capsys):
    # the step down's kick tripled to -7.2 mV, past the step up's 3.2 mV
    def vref(v):
        t = post.raw.plot(SUPPLY_CASE, "tran").scale
        return np.where(t > 50e-6, 0.4013 + 3 * (v - 0.4013), v)
    supply_step_case(tmp_path, vref=vref)
    assert post.main(["supply_step", str(tmp_path)]) == 0
    figs = _figures(capsys.readouterr().out)
    assert figs["supply_step_down_mv"] == pytest.approx(-7.2, abs=1e-9)
    assert figs["supply_step_mv"] == pytest.approx(7.2, abs=1e-9)


@pytest.mark.parametrize("vector", ["v(vref)", "v(vdd)", "v(xdut.va)", "v(xdut.vtap)"])
def test_supply_step_missing_vector_fails(tmp_path, vector, capsys):
    supply_step_case(tmp_path, drop=(vector,))
    assert post.main(["supply_step", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "error: supply_step:" in out
    assert "supply_step_mv" not in out


def test_supply_step_garbled_raw_fails(tmp_path, capsys):
    text = SUPPLY_CASE.read_text().replace("\t0.4044\n", "\t0.40x4\n")
    assert "0.40x4" in text
    (tmp_path / "supply_step.raw").write_text(text)
    assert post.main(["supply_step", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "error: supply_step:" in out and "garbled" in out
    assert "supply_step_mv" not in out


def test_supply_step_output_not_back_in_band_fails(tmp_path, capsys):
    # after the step down the output stays 1 mV low, outside the 0.1% band at the run's end
    def vref(v):
        t = post.raw.plot(SUPPLY_CASE, "tran").scale
        return np.where(t > 50.7e-6, v - 1e-3, v)
    supply_step_case(tmp_path, vref=vref)
    assert post.main(["supply_step", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "never settles" in out
    assert "supply_step_mv" not in out


def test_supply_step_without_a_step_at_the_pin_fails(tmp_path, capsys):
    p = post.raw.plot(SUPPLY_CASE, "tran")
    names = list(p.names)
    cols = [np.where(p.scale >= 10e-6, 1.1992, 0.0) if n == "v(vdd)" else p[n] for n in names]
    write_ascii_raw(tmp_path / "supply_step.raw", names, cols)
    assert post.main(["supply_step", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "supply at the pin moved" in out
    assert "supply_step_mv" not in out


def test_supply_step_unsettled_before_the_step_fails(tmp_path, capsys):
    # the output still rises 0.1 mV over the 2 us read before the step up
    def vref(v):
        t = post.raw.plot(SUPPLY_CASE, "tran").scale
        return np.where((t >= 38e-6) & (t <= 40e-6), v + (t - 40e-6) * 50.0, v)
    supply_step_case(tmp_path, vref=vref)
    assert post.main(["supply_step", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "not settled" in out
    assert "supply_step_mv" not in out


# ------------------------------------------------------------
# Clean drift: three DC walks, hand-written run folders
# ------------------------------------------------------------
DRIFT_NAMES = ["temp-sweep", "v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(n.xdut.xtrim.xrb0.nr1#flow(b_re1))"]


def drift_case(tmp_path, vref, va=lambda T: 0.587 - 1.6e-3 * (T - 27), i_core=lambda T: 1.88e-6 + 0 * T,
               up=post.DRIFT_UP, down=post.DRIFT_DOWN):
    """The deck's three files: the trim point, the walk up from 30 C and the walk down from 25 C."""
    for name, temps in (("drift_27.raw", [27]), ("drift_up.raw", up), ("drift_down.raw", down)):
        T = np.array(temps, dtype=float)
        write_ascii_raw(tmp_path / name, DRIFT_NAMES, [T, vref(T), va(T), 1.0375 * vref(T), i_core(T)],
                        plotname="DC transfer characteristic")


def drift_figures(tmp_path, capsys):
    assert post.main(["drift", str(tmp_path)]) == 0
    return {k.strip(): float(v) for k, _, v in (ln.partition(" = ") for ln in capsys.readouterr().out.splitlines())}


def test_drift_of_a_rising_line(tmp_path, capsys):
    # 2 ppm/K through 400 mV at 27 C: 0.02% over 0 to 100 C
    drift_case(tmp_path, lambda T: 0.4 * (1 + 2e-6 * (T - 27)))
    got = drift_figures(tmp_path, capsys)
    assert got["drift_pct"] == pytest.approx(0.02, rel=1e-5)
    assert got["end_slope_ppm_k"] == pytest.approx(2.0, rel=1e-5)
    assert got["vref_mv"] == pytest.approx(400.0, rel=1e-6)
    assert got["vref_0c_mv"] == pytest.approx(400.0 * (1 - 54e-6), rel=1e-5)
    assert got["bow_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["i_core_ua"] == pytest.approx(1.88, rel=1e-6)


def test_drift_of_a_falling_line_is_positive(tmp_path, capsys):
    drift_case(tmp_path, lambda T: 0.4 * (1 - 2e-6 * (T - 27)))
    got = drift_figures(tmp_path, capsys)
    assert got["drift_pct"] == pytest.approx(0.02, rel=1e-5)
    assert got["end_slope_ppm_k"] == pytest.approx(-2.0, rel=1e-5)


def test_drift_of_a_bow_about_the_trim_point(tmp_path, capsys):
    # top at 50 C, ends 0.1 mV low; the figure is over the output at 27 C, not over the top
    def vref(T):
        return 0.4 - 0.1e-3 * ((T - 50) / 50) ** 2
    drift_case(tmp_path, vref)
    got = drift_figures(tmp_path, capsys)
    v27 = float(vref(np.array(27.0)))
    assert got["drift_pct"] == pytest.approx(0.1e-3 / v27 * 100, rel=1e-5)
    assert got["bow_pct"] == pytest.approx(0.1e-3 / v27 * 100, rel=1e-5)   # above the line through the ends
    assert got["vref_max_c"] == 50
    assert got["end_slope_ppm_k"] == pytest.approx(0.0, abs=1e-9)


def test_drift_cubic_part(tmp_path, capsys):
    # 0.05 mV x^3 with x from -1 at 0 C to 1 at 100 C: no bow, no end slope beyond its own
    drift_case(tmp_path, lambda T: 0.4 + 0.05e-3 * ((T - 50) / 50) ** 3)
    got = drift_figures(tmp_path, capsys)
    v27 = 0.4 + 0.05e-3 * (-23 / 50) ** 3
    assert got["cubic_pct"] == pytest.approx(0.05e-3 / v27 * 100, rel=1e-5)
    assert got["bow_pct"] == pytest.approx(0.0, abs=1e-9)
    assert got["end_slope_ppm_k"] == pytest.approx(0.1e-3 / (v27 * 100) * 1e6, rel=1e-5)


def test_drift_of_a_sag_reads_a_negative_bow(tmp_path, capsys):
    drift_case(tmp_path, lambda T: 0.4 + 0.1e-3 * ((T - 50) / 50) ** 2)
    got = drift_figures(tmp_path, capsys)
    assert got["bow_pct"] < 0 and got["drift_pct"] > 0


def test_drift_joins_both_walks(tmp_path, capsys):
    # a step between the walks counts: the down walk 0.2 mV above the up walk
    drift_case(tmp_path, lambda T: 0.4 + np.where(T < 27, 0.2e-3, 0.0))
    got = drift_figures(tmp_path, capsys)
    assert got["drift_pct"] == pytest.approx(0.2e-3 / 0.4 * 100, rel=1e-5)


def test_drift_short_walk_fails(tmp_path, capsys):
    drift_case(tmp_path, lambda T: 0.4 + 0 * T, up=post.DRIFT_UP[:-1])
    assert post.main(["drift", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "the walk solved" in out and "drift_pct" not in out


def test_drift_deck_solves_the_trim_point_alone_on_klu():
    # ngspice drops a control-section option at a reset, and KLU breaks .noise
    deck = [ln.strip().lower() for ln in (Path(__file__).parent.parent / "benches/drift.sp").read_text().splitlines()]
    control = deck[deck.index(".control"):]
    on_klu, solves = False, []
    for line in control:
        if line == "reset":
            on_klu = False
        elif line == "option klu":
            on_klu = True
        elif line.startswith("dc "):
            solves.append((line, on_klu))
    assert solves == [("dc temp 27 27 1", True), ("dc temp 30 100 5", False), ("dc temp 25 0 -5", False)]
    assert not any(ln.startswith(("noise", ".noise")) for ln in deck)


def test_drift_false_state_at_one_end_fails(tmp_path, capsys):
    # node A near ground at 0 C alone: a walk that fell onto the dead branch
    drift_case(tmp_path, lambda T: 0.4 + 0 * T, va=lambda T: np.where(T == 0, 0.05, 0.6))
    assert post.main(["drift", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "not the working state at 0 C" in out and "drift_pct" not in out


def test_drift_core_current_out_of_range_fails(tmp_path, capsys):
    drift_case(tmp_path, lambda T: 0.4 + 0 * T, i_core=lambda T: np.where(T == 100, 3.1e-6, 1.88e-6))
    assert post.main(["drift", str(tmp_path)]) == 1
    assert "i_core_ua" in capsys.readouterr().out


@pytest.mark.parametrize("file", ["drift_27.raw", "drift_up.raw", "drift_down.raw"])
def test_drift_missing_raw_fails(tmp_path, capsys, file):
    drift_case(tmp_path, lambda T: 0.4 + 0 * T)
    (tmp_path / file).unlink()
    assert post.main(["drift", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "error: drift: raw file missing" in out and "drift_pct" not in out


def test_drift_garbled_raw_fails(tmp_path, capsys):
    drift_case(tmp_path, lambda T: 0.4 + 0 * T)
    text = (tmp_path / "drift_up.raw").read_text()
    (tmp_path / "drift_up.raw").write_text(text[: len(text) // 2] + "garbled\n")
    assert post.main(["drift", str(tmp_path)]) == 1
    assert "drift_pct" not in capsys.readouterr().out


def test_drift_without_the_core_current_fails(tmp_path, capsys):
    drift_case(tmp_path, lambda T: 0.4 + 0 * T)
    text = (tmp_path / "drift_down.raw").read_text()
    (tmp_path / "drift_down.raw").write_text(text.replace("n.xdut.xtrim.xrb0.nr1#flow(b_re1)", "v(other)"))
    assert post.main(["drift", str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().out
