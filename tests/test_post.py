"""The benches' post scripts: figures from written vectors, and a false state refused (no figure, exit 1)."""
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
    t = np.linspace(0, 15e-6, 15001)
    tau_r, tau_f = 60e-9, 90e-9  # unequal, so a swapped pair of edges fails
    y = np.full_like(t, 0.3)
    r = (t >= 5e-6) & (t < 10e-6)
    y[r] = 0.5 - 0.2 * np.exp(-(t[r] - 5e-6) / tau_r)
    f = t >= 10e-6
    y[f] = 0.3 + 0.2 * np.exp(-(t[f] - 10e-6) / tau_f)
    write_ascii_raw(tmp_path / "step.raw", ["time", "v(vref)", "i(vib)"], [t, y, np.full_like(t, 2.5e-6)])
    assert post.main(["step", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figs["settle_rise_ns"]) == pytest.approx(tau_r * np.log(100) * 1e9, rel=0.01)
    assert float(figs["settle_fall_ns"]) == pytest.approx(tau_f * np.log(100) * 1e9, rel=0.01)
    assert float(figs["ib_ua"]) == pytest.approx(2.5)
