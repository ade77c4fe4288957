# ============================================================
# test_post_char.py  code change and pin charge figures
# ============================================================
import numpy as np
import pytest

from daeref import post_char
from test_post import write_ascii_raw

VDD = 1.2


def codestep_case(tmp_path, v16=0.4000, v15=0.3990, tau=(0.8e-6, 1.3e-6), glitch=(2e-3, 0.5e-3),
                  pin_c=(150e-15, 40e-15), names=None):
    """A settled output that steps between two codes with a known glitch, and pins of known capacitance."""
    t = np.linspace(0, 70e-6, 70001)
    v = np.full_like(t, v16)
    for (t0, before, after), tc, bump in zip(((30e-6, v16, v15), (50e-6, v15, v16)), tau, glitch):
        sel = t >= t0
        dt = t[sel] - t0
        # an exponential settle with a 100 ns spike beyond the new value (below it on the way down)
        v[sel] = after + (before - after) * np.exp(-dt / tc)
        spike = sel & (t >= t0 + 0.5e-6) & (t < t0 + 0.6e-6)
        v[spike] = after + np.sign(after - before) * bump
    currents = []
    for c, rising_first in zip(pin_c, (False, True)):
        i = np.zeros_like(t)
        for k, t0 in enumerate((30e-6, 50e-6)):
            rising = rising_first if k == 0 else not rising_first
            sel = (t >= t0) & (t < t0 + 1e-6)
            q_rate = c * VDD / 0.1e-6  # charge over a 100 ns pulse of current
            i[sel & (t < t0 + 0.1e-6)] = -q_rate if rising else q_rate
        currents.append(i)
    cols = {"time": t, "v(vref)": v, "v(xdut.vtap)": v, "v(xdut.va)": np.full_like(t, 0.63),
            "v(xdut.vtop)": np.full_like(t, 0.415), "i(vb4)": currents[0], "i(vb0)": currents[1],
            "v(vdd)": np.full_like(t, VDD)}
    names = names or list(cols)
    write_ascii_raw(tmp_path / "codestep.raw", names, [cols[n] for n in names])


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.strip().splitlines() if " = " in line)}


def test_codestep_known_answers(tmp_path, capsys):
    codestep_case(tmp_path)
    assert post_char.main(["codestep", str(tmp_path)]) == 0
    f = figures(capsys.readouterr().out)
    assert f["code_step_mv"] == pytest.approx(1.0, abs=1e-3)
    # the band is a tenth of the step; the glitch's tail decays faster than the exponential
    assert f["settle_down_us"] == pytest.approx(0.8 * np.log(10), rel=0.05)
    assert f["settle_up_us"] == pytest.approx(1.3 * np.log(10), rel=0.05)
    assert f["settle_down_us"] < f["settle_up_us"]
    assert f["glitch_down_mv"] == pytest.approx(2.0, rel=1e-3)
    assert f["glitch_up_mv"] == pytest.approx(0.5, rel=1e-3)
    assert f["trim4_pin_ff"] == pytest.approx(150, rel=0.02)
    assert f["trim0_pin_ff"] == pytest.approx(40, rel=0.02)


def test_codestep_missing_vector_fails(tmp_path, capsys):
    codestep_case(tmp_path, names=["time", "v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(vdd)"])
    assert post_char.main(["codestep", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


def test_excursion_both_sides():
    t = np.linspace(0, 1, 101)
    y = np.where(t < 0.5, 1.0, 2.0)
    y[60] = 2.3
    assert post_char.excursion(t, y, 0.4, 1.0, 2.0, 1.0) == pytest.approx(0.3)
    y[70] = 0.6
    assert post_char.excursion(t, y, 0.4, 1.0, 2.0, 1.0) == pytest.approx(0.4)
