# ============================================================
# test_post.py  post scripts of the macro's benches
# ============================================================
import numpy as np
import pytest

from daeref import post


def write_ascii_raw(path, names, cols, plotname="Transient Analysis"):
    """A small ASCII raw file in ngspice's layout (the test's own writer)."""
    n = len(cols[0])
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{nm}\tvoltage" for i, nm in enumerate(names)]
    lines.append("Values:")
    for p in range(n):
        lines.append(f" {p}\t{cols[0][p]:.12e}")
        lines += [f"\t{c[p]:.12e}" for c in cols[1:]]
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
    f = np.logspace(1, 6, 101)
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
