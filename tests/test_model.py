# ============================================================
# test_model.py  model equations and its bench's readers
# ============================================================
import math
from pathlib import Path

import numpy as np
import pytest

from daeref import measure, model, model_bench, raw

CASES = Path(__file__).parent / "cases"
F_GRID = np.logspace(1, 6, 101)  # dec 20, 10 Hz to 1 MHz


# output equation

def test_branch_current_known_answer():
    # 0.6 V over 600 kohm plus 54 mV over 54 kohm: 1 uA + 1 uA
    i = model.branch_current(0.600, 0.546, 0.0, 600e3, 54e3)
    assert i == pytest.approx(2e-6, rel=1e-12)


def test_ota_offset_lowers_both_terms():
    # +1 mV of V_A - V_B: 1 mV/600 kohm and 1 mV/54 kohm less
    i = model.branch_current(0.600, 0.546, 1e-3, 600e3, 54e3)
    assert i == pytest.approx(2e-6 - 1e-3 / 600e3 - 1e-3 / 54e3, rel=1e-12)
    assert i < model.branch_current(0.600, 0.546, -1e-3, 600e3, 54e3)


def test_output_known_answer():
    assert model.output(2e-6, 1.0, 200e3, 0.5e-3) == pytest.approx(0.4005, rel=1e-12)
    assert model.output(2e-6, 1.0, 200e3, -0.5e-3) == pytest.approx(0.3995, rel=1e-12)


def test_trim_picks_nearest_code():
    v = 0.4 * (0.96 + 0.0025 * np.arange(32)) * 1.01
    # 0.404 V at code 16: 1% high, so four 0.25% steps down
    assert model.trim_code(v) == 12


def test_trim_needs_32_codes():
    with pytest.raises(measure.MeasureError):
        model.trim_code([0.4] * 31)


# supply rejection: a complex sum

def test_opposite_paths_give_their_difference():
    f = F_GRID
    h_tap = np.full(len(f), 1e-3 + 0j)
    g_cl = np.ones(len(f), dtype=complex)
    h_buf = np.full(len(f), -0.8e-3 + 0j)
    h = model.supply_transfer(h_tap, g_cl, h_buf)
    psrr = measure.psrr_db(f, h, 1e3)
    assert psrr == pytest.approx(-20 * math.log10(0.2e-3), abs=1e-9)  # 73.98 dB
    magnitude_sum = -20 * math.log10(1e-3 + 0.8e-3)
    root_sum = -20 * math.log10(math.hypot(1e-3, 0.8e-3))
    assert abs(psrr - magnitude_sum) > 10
    assert abs(psrr - root_sum) > 10


def test_agreement_counts_either_sign():
    assert model.agreement_db(71.7, 71.0) == pytest.approx(0.7)
    assert model.agreement_db(60.0, 71.0) == pytest.approx(11.0)  # a model 11 dB low is 11 dB off, not -11


def test_quadrature_paths_add_as_vectors():
    h = model.supply_transfer(np.array([1e-3]), np.array([1j]), np.array([1e-3]))
    assert abs(h[0]) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-12)


def test_value_at_keeps_phase():
    f = F_GRID
    h = 1e-3 * np.exp(1j * np.radians(120.0)) * np.ones(len(f))
    h0 = model.value_at(f, h, 1e3)
    assert abs(h0) == pytest.approx(1e-3, rel=1e-9)
    assert model.phase_deg(h0) == pytest.approx(120.0, abs=1e-9)


def test_value_at_outside_sweep_fails():
    with pytest.raises(measure.MeasureError):
        model.value_at(F_GRID, np.ones(len(F_GRID)), 5e6)


# box-method drift

def test_drift_of_a_straight_line():
    T = np.arange(0, 101)
    v = 0.4 * (1 + 20e-6 * (T - 27))  # 20 ppm/K over 100 K: 0.2%
    assert model.drift_pct(T, v, 0.4) == pytest.approx(0.2, rel=1e-9)


def test_drift_of_a_falling_line_is_positive():
    T = np.arange(0, 101)
    v = 0.4 * (1 - 20e-6 * (T - 27))
    assert model.drift_pct(T, v, 0.4) == pytest.approx(0.2, rel=1e-9)


def test_drift_of_a_bow():
    T = np.arange(0, 101)
    v = 0.4 * (1 - 4e-7 * (T - 50) ** 2)  # top at 50 C, ends 0.1% low
    assert model.drift_pct(T, v, 0.4) == pytest.approx(0.1, rel=1e-9)


def test_drift_needs_two_temperatures():
    with pytest.raises(measure.MeasureError):
        model.drift_pct([27], [0.4], 0.4)


# noise

def test_white_noise_total():
    s = np.full(len(F_GRID), 100e-9)
    # 100 nV/sqrt(Hz) over 10 Hz..1 MHz: 100 uVrms; the trapezoid on log f reads 0.05% high
    assert model.rms(F_GRID, s) == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-3)


def test_flicker_noise_total():
    k = (1e-6) ** 2  # 1 uV/sqrt(Hz) at 1 Hz
    s = np.sqrt(k / F_GRID)
    assert model.rms(F_GRID, s) == pytest.approx(math.sqrt(k * math.log(1e5)), rel=1e-9)


def test_output_density_through_the_buffer():
    s = model.output_density(np.full(3, 0.5), np.full(3, 300e-9), np.full(3, 400e-9))
    assert s == pytest.approx(np.full(3, 250e-9), rel=1e-12)


def test_own_density_subtracts_powers():
    assert model.own_density(np.array([5.0]), np.array([3.0])) == pytest.approx([4.0])


def test_own_density_refuses_more_bench_than_total():
    with pytest.raises(measure.MeasureError):
        model.own_density(np.array([3.0]), np.array([4.0]))


def test_thermal_density_of_one_kohm():
    assert model.thermal_density(1e3, 27.0) == pytest.approx(4.0717e-9, rel=1e-4)


# simulation outputs

def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_plot(tmp_path / "core_op.raw", ["v(va)"])


def test_garbled_output_raises():
    with pytest.raises(raw.RawError):
        model.read_plot(CASES / "model_garbled_ac.txt", ["v(vref)"], "ac")


def test_missing_vector_raises():
    with pytest.raises(raw.RawError):
        model.read_plot(CASES / "ascii_two_points.txt", ["v(no_such_node)"])


def test_short_walk_raises():
    up = raw.Plot("", "DC", False, ["temp-sweep", "v(x)"],
                  {"temp-sweep": np.arange(27.0, 60.0), "v(x)": np.zeros(33)})
    down = raw.Plot("", "DC", False, ["temp-sweep", "v(x)"],
                    {"temp-sweep": np.arange(27.0, -1.0, -1.0), "v(x)": np.zeros(28)})
    with pytest.raises(measure.MeasureError):
        model.walked_sweep(up, down, ["v(x)"])


def test_walk_joins_on_one_grid():
    up = raw.Plot("", "DC", False, ["temp-sweep", "v(x)"],
                  {"temp-sweep": np.arange(27.0, 101.0), "v(x)": np.arange(27.0, 101.0)})
    down = raw.Plot("", "DC", False, ["temp-sweep", "v(x)"],
                    {"temp-sweep": np.arange(27.0, -1.0, -1.0), "v(x)": np.arange(27.0, -1.0, -1.0)})
    w = model.walked_sweep(up, down, ["v(x)"])
    assert list(w["temp"]) == list(range(101))
    assert list(w["v(x)"]) == list(range(101))


# the bench exits non-zero

def test_bench_fails_on_an_empty_run_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_bench.evaluate(tmp_path, 27.0)


def test_bench_fails_on_a_garbled_output(tmp_path):
    (tmp_path / "core_op.raw").write_bytes((CASES / "model_garbled_ac.txt").read_bytes())
    with pytest.raises(raw.RawError):
        model_bench.evaluate(tmp_path, 27.0)


def test_bench_exits_nonzero_without_its_run_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "error: model" in capsys.readouterr().out


def test_bench_exits_nonzero_on_a_missing_header(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main() == 1
    assert "missing" in capsys.readouterr().out


def test_bench_exits_nonzero_on_a_garbled_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "core_op.raw").write_bytes((CASES / "model_garbled_ac.txt").read_bytes())
    monkeypatch.setattr(model_bench, "simulate", lambda *args: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.chdir(Path(__file__).parent.parent)
    assert model_bench.main() == 1
    assert "error: model" in capsys.readouterr().out
