# ============================================================
# test_post_drawn.py  figures of the drawn buffer's benches
# ============================================================
import numpy as np
import pytest

from daeref import post_drawn


def write_raw(path, names, cols, plotname, complex_values=False):
    """A small ASCII raw file in ngspice's layout."""
    n = len(cols[0])
    flags = "complex" if complex_values else "real"
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for p in range(n):
        values = [f"{np.real(c[p]):.12e},{np.imag(c[p]):.12e}" if complex_values else f"{c[p]:.12e}" for c in cols]
        lines.append(f" {p}\t{values[0]}")
        lines += [f"\t{v}" for v in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def two_pole(f, a0=1e5, p1=20.0, p2=2e6):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def loop_case(tmp_path, vout=0.4, ib=2.5e-6, idd=58e-6, sign=-1.0, gain=two_pole):
    write_raw(tmp_path / "buffer_loop_op.raw", ["v(out)", "v(inp)", "i(vib)", "i(vsup)"],
              [np.array([vout]), np.array([0.4]), np.array([ib]), np.array([-idd])], "Operating Point")
    f = np.logspace(0, 10, 401)
    write_raw(tmp_path / "buffer_loop_ac.raw", ["frequency", "v(out)", "v(inn)"],
              [f, sign * gain(f), np.ones_like(f)], "AC Analysis", complex_values=True)


def figures(out):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines() if " = " in line)}


def test_two_pole_margin(tmp_path, capsys):
    # GBW = p2 = 2 MHz: (f/GBW)^2 is the golden ratio's inverse at unity gain
    loop_case(tmp_path)
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    f_unity = 2e6 * np.sqrt((np.sqrt(5) - 1) / 2)
    pm = 180 - np.degrees(np.arctan(f_unity / 20.0) + np.arctan(f_unity / 2e6))
    assert got["f_unity_mhz"] == pytest.approx(f_unity / 1e6, rel=2e-3)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert got["dc_gain_db"] == pytest.approx(100, abs=0.1)
    assert got["vout_mv"] == pytest.approx(400)
    assert got["ib_ua"] == pytest.approx(2.5)
    assert got["idd_ua"] == pytest.approx(58)


def test_doubled_gain_moves_the_margin(tmp_path, capsys):
    loop_case(tmp_path, gain=lambda f: 2 * two_pole(f))
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["pm_deg"] < 45


def test_positive_loop_is_refused(tmp_path, capsys):
    loop_case(tmp_path, sign=+1.0)
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_wrong_state_prints_no_figure(tmp_path, capsys):
    loop_case(tmp_path, vout=0.05)
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "vout_mv = 50" in out
    assert "pm_deg" not in out


def test_bias_outside_is_refused(tmp_path, capsys):
    loop_case(tmp_path, ib=5e-6)
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 1


def test_missing_raw_fails(tmp_path, capsys):
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 1


def test_garbled_raw_fails(tmp_path, capsys):
    loop_case(tmp_path)
    (tmp_path / "buffer_loop_ac.raw").write_text("Title: test\nPlotname: AC Analysis\ngarbage\n")
    assert post_drawn.main(["buffer_loop", str(tmp_path)]) == 1
