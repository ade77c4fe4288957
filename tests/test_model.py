# ============================================================
# test_model.py  model equations and its bench's readers
# ============================================================
import math
from pathlib import Path

import numpy as np
import pytest

from daeref import measure, model, model_bench, raw
from daeref.post import StateError

CASES = Path(__file__).parent / "cases"
F_GRID = np.logspace(1, 6, 101)  # dec 20, 10 Hz to 1 MHz


# output equation

def test_branch_current_known_answer():
    # 0.6 V over 600 kohm plus 54 mV over 54 kohm: 1 uA + 1 uA; Q3 40 mV above node B over 400 kohm: -0.1 uA
    i = model.branch_current(0.600, 0.054, 0.0, 600e3, 54e3, 0.640, 400e3)
    assert i == pytest.approx(1.9e-6, rel=1e-12)


def test_ota_offset_raises_every_term():
    # V_B 1 mV above V_A: 1 mV more across R1, R0 and R3 alike
    i = model.branch_current(0.600, 0.054, 1e-3, 600e3, 54e3, 0.640, 400e3)
    assert i == pytest.approx(1.9e-6 + 1e-3 / 600e3 + 1e-3 / 54e3 + 1e-3 / 400e3, rel=1e-12)
    assert i > model.branch_current(0.600, 0.054, -1e-3, 600e3, 54e3, 0.640, 400e3)


def test_r1_and_r0_are_not_interchangeable():
    assert model.branch_current(0.6, 0.054, 0.0, 54e3, 600e3, 0.6, 400e3) == pytest.approx(0.6 / 54e3 + 0.054 / 600e3)


def test_curvature_term_sign_and_size():
    # Q3 at the higher density sits above node B, so R3 takes current out of the branch: -40 mV/400 kohm
    assert model.curvature_current(0.600, 0.640, 0.0, 400e3) == pytest.approx(-0.1e-6, rel=1e-12)
    without = model.branch_current(0.600, 0.054, 0.0, 600e3, 54e3, 0.600, 400e3)
    assert without == pytest.approx(2e-6, rel=1e-12)
    assert model.branch_current(0.600, 0.054, 0.0, 600e3, 54e3, 0.640, 400e3) - without == pytest.approx(
        -0.1e-6, rel=1e-9)
    # a bow in V_BE3 reaches the branch over R3 with the opposite sign
    T = np.arange(0.0, 101.0)
    bow = 1e-7 * (T - 50) ** 2
    i = model.branch_current(0.6, 0.054, 0.0, 600e3, 54e3, 0.64 + bow, 400e3)
    assert i - i[50] == pytest.approx(-bow / 400e3, rel=1e-9, abs=1e-18)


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


def _walk_plot(temps, values=None):
    temps = np.asarray(temps, dtype=float)
    return raw.Plot("", "DC", False, ["temp-sweep", "v(x)"],
                    {"temp-sweep": temps, "v(x)": temps if values is None else np.asarray(values, dtype=float)})


def test_bench_walks():
    up, down = model.walk_temps(model.WALK_UP), model.walk_temps(model.WALK_DOWN)
    assert up[0] == down[0] == model.T_TRIM
    assert len(up) == 11 and up[-1] == pytest.approx(100.0, abs=1e-12)
    assert len(down) == 10 and down[-1] == 0.0


def test_walk_that_misses_its_end_fails():
    with pytest.raises(measure.MeasureError):
        model.walk_temps((27.0, 100.0, 7.0))


def test_short_walk_raises():
    # ngspice stopped the up walk at 92.7 C
    up = _walk_plot(27.0 + 7.3 * np.arange(10))
    down = _walk_plot(27.0 - 3.0 * np.arange(10))
    with pytest.raises(measure.MeasureError, match="up sweep solved 10 points where its walk has 11"):
        model.walked_sweep(up, down, ["v(x)"])
    up = _walk_plot(27.0 + 7.3 * np.arange(11))
    down = _walk_plot(27.0 - 3.0 * np.arange(9))
    with pytest.raises(measure.MeasureError, match="down sweep"):
        model.walked_sweep(up, down, ["v(x)"])


def test_walk_on_another_grid_raises():
    # the old 1 C walks, and a walk of the right length on the wrong points
    with pytest.raises(measure.MeasureError):
        model.walked_sweep(_walk_plot(np.arange(27.0, 101.0)), _walk_plot(np.arange(27.0, -1.0, -1.0)), ["v(x)"])
    shifted = 27.0 + 7.3 * np.arange(11)
    shifted[5] += 0.5
    with pytest.raises(measure.MeasureError):
        model.walked_sweep(_walk_plot(shifted), _walk_plot(27.0 - 3.0 * np.arange(10)), ["v(x)"])


def test_walks_from_two_starts_fail():
    with pytest.raises(measure.MeasureError):
        model.walked_sweep(_walk_plot([27.0, 100.0]), _walk_plot([25.0, 0.0]), ["v(x)"],
                           (27.0, 100.0, 73.0), (25.0, 0.0, -25.0))


def test_walk_joins_on_one_grid():
    up_temps = 27.0 + 7.3 * np.arange(11)
    down_temps = 27.0 - 3.0 * np.arange(10)
    # ngspice's own sums in kelvin end its up walk at 100.00000000000011 C
    up = _walk_plot(up_temps + 1.1e-13, up_temps)
    down = _walk_plot(down_temps)
    w = model.walked_sweep(up, down, ["v(x)"])
    want = [0, 3, 6, 9, 12, 15, 18, 21, 24, 27, 34.3, 41.6, 48.9, 56.2, 63.5, 70.8, 78.1, 85.4, 92.7, 100]
    assert w["temp"] == pytest.approx(want, abs=1e-12)
    assert w["v(x)"] == pytest.approx(want, abs=1e-12)
    assert np.count_nonzero(w["temp"] == model.T_TRIM) == 1


def test_walk_joins_on_a_grid_it_is_given():
    w = model.walked_sweep(_walk_plot(np.arange(27.0, 101.0)), _walk_plot(np.arange(27.0, -1.0, -1.0)), ["v(x)"],
                           (27, 100, 1), (27, 0, -1))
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
    code, out = _run_main(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "error: model" in out


# mismatch budget

def test_untrimmed_share():
    assert model.untrimmed_share_pct(2e-3, 0.4) == pytest.approx(0.5)


def test_trimmed_drift_share_of_a_ptat_shift():
    # a shift that scales with the curve itself is trimmed away entirely
    v = {0: 0.3995, 27: 0.4, 100: 0.401}
    assert model.trimmed_drift_share_pct({t: 0.01 * v[t] for t in v}, v) == pytest.approx(0.0, abs=1e-12)
    # a constant 1 mV shift: the trim takes 1 mV v(T)/v(27) off, leaving -1 mV (0.401 - 0.3995)/0.4 across
    assert model.trimmed_drift_share_pct({0: 1e-3, 27: 1e-3, 100: 1e-3}, v) == pytest.approx(
        -1e-3 * (0.401 - 0.3995) / 0.4 / 0.4 * 100, rel=1e-12)


def test_array_share_and_sum():
    assert model.array_share(-0.155, 16) == pytest.approx(0.62)
    assert model.root_sum_square([0.3, 0.4]) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        model.array_share(0.1, 0)


# ------------------------------------------------------------
# known answers: the bench's evaluation on hand-made run folders
# ------------------------------------------------------------
import make_model_cases as known  # noqa: E402

KNOWN = CASES / "model_known"
BUDGET = CASES / "model_budget"


PRINTED = 1e-5  # figures are printed to six significant digits


def run_folder(case: Path, to: Path) -> Path:
    """A copy of a case folder as a run folder: NAME.raw.txt becomes NAME.raw."""
    to.mkdir(parents=True)
    for f in case.iterdir():
        (to / (f.name[:-4] if f.name.endswith(".raw.txt") else f.name)).write_bytes(f.read_bytes())
    return to


def figures(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            out[name.strip()] = float(value)
    return out


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    import contextlib
    import io
    folder = run_folder(KNOWN, tmp_path_factory.mktemp("known") / "run")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        model_bench.evaluate(folder, 27.0)
    return figures(buf.getvalue())


def test_known_output_at_27c(printed):
    assert printed["vref_mv"] == pytest.approx(known.VREF[known.I27] * 1e3, rel=PRINTED)    # 400.1 mV
    assert printed["vref_error_mv"] == pytest.approx(-0.05, rel=PRINTED)
    assert printed["trim_code"] == 16


def test_known_parameters(printed):
    assert printed["r1_kohm"] == pytest.approx(500.0, rel=PRINTED)
    assert printed["r3_kohm"] == pytest.approx(500.0, rel=PRINTED)
    assert printed["r3a_kohm"] == pytest.approx(520.0, rel=PRINTED)
    assert printed["vbe3_mv"] == pytest.approx((0.6 + 0.5e-3 + 0.04) * 1e3, rel=PRINTED)
    assert printed["vbe3_core_error_uv"] == pytest.approx(100.0, rel=1e-4)
    assert printed["i_r3_ua"] == pytest.approx(-0.08, rel=PRINTED)        # -40 mV over 500 kohm
    assert printed["r3_tc_ppm_k"] == pytest.approx(150.0, rel=PRINTED)
    assert printed["r1a_kohm"] == pytest.approx(480.0, rel=PRINTED)
    assert printed["r0_kohm"] == pytest.approx(50.0, rel=PRINTED)
    assert printed["vos_ota_mv"] == pytest.approx(0.5, rel=PRINTED)
    assert printed["k_copy"] == pytest.approx(1.001, rel=PRINTED)
    assert printed["r1_tc_ppm_k"] == pytest.approx(150.0, rel=PRINTED)
    assert printed["vbe1_core_error_uv"] == pytest.approx(200.0, rel=PRINTED)
    assert printed["i_core_error_ppm"] == pytest.approx(1e6 * 5e-4 / (1 + 5e-4), rel=PRINTED)


def test_known_drift(printed):
    v, vm = known.VREF, known.VREF_MACRO
    drift = (v.max() - v.min()) / v[known.I27] * 100         # 0.02949%
    drift_macro = (vm.max() - vm.min()) / vm[known.I27] * 100   # 0.03337%
    assert printed["drift_pct"] == pytest.approx(drift, rel=PRINTED)
    assert printed["drift_macro_pct"] == pytest.approx(drift_macro, rel=PRINTED)
    assert printed["drift_error_pct"] == pytest.approx(abs(drift - drift_macro), rel=1e-5)


def test_known_psrr_error(printed):
    model_db = -20 * math.log10(abs(known.H_TAP * known.G_CL + known.H_BUF))   # 65.57 dB
    macro_db = -20 * math.log10(abs(known.H_MACRO))                            # 64.44 dB
    assert printed["psrr_1k_model_db"] == pytest.approx(model_db, rel=PRINTED)
    assert printed["psrr_1k_macro_db"] == pytest.approx(macro_db, rel=PRINTED)
    assert printed["psrr_1k_error_db"] == pytest.approx(abs(model_db - macro_db), rel=PRINTED)


def test_known_noise(printed):
    k_out = abs(known.G_CL) ** 2 * known.K_TAP + known.K_BUF    # V^2, the output's density is k_out/f
    assert printed["noise_uvrms"] == pytest.approx(math.sqrt(k_out * math.log(1e5)) * 1e6, rel=PRINTED)
    assert printed["noise_0p1_10_uvrms"] == pytest.approx(math.sqrt(k_out * math.log(100)) * 1e6, rel=PRINTED)
    assert printed["noise_buffer_uvrms"] == pytest.approx(math.sqrt(known.K_BUF * math.log(1e5)) * 1e6, rel=PRINTED)
    for f0, tag in model_bench.F_DENSITY:
        assert printed[f"noise_{tag}_model_nv"] == pytest.approx(math.sqrt(k_out / f0) * 1e9, rel=PRINTED)
        assert printed[f"noise_{tag}_macro_nv"] == pytest.approx(math.sqrt(known.K_MACRO / f0) * 1e9, rel=PRINTED)


def _run_main(folder, monkeypatch, capsys):
    monkeypatch.setattr(model_bench, "simulate", lambda *args: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.chdir(Path(__file__).parent.parent)
    code = model_bench.main()
    return code, capsys.readouterr().out


def test_known_folder_passes_through_main(tmp_path, monkeypatch, capsys):
    folder = run_folder(KNOWN, tmp_path / "run")
    code, out = _run_main(folder, monkeypatch, capsys)
    assert code == 0, out
    assert figures(out)["drift_error_pct"] == pytest.approx(
        abs((known.VREF.max() - known.VREF.min()) / known.VREF[known.I27]
            - (known.VREF_MACRO.max() - known.VREF_MACRO.min()) / known.VREF_MACRO[known.I27]) * 100, rel=1e-5)


@pytest.mark.parametrize("file", ["parts_up.raw", "core_down.raw", "ladder_code31.raw", "buffer_input.raw",
                                  "macro_noise.raw"])
def test_missing_raw_file_gives_an_error_line(tmp_path, monkeypatch, capsys, file):
    folder = run_folder(KNOWN, tmp_path / "run")
    (folder / file).unlink()
    code, out = _run_main(folder, monkeypatch, capsys)
    assert code == 1
    assert any(line.startswith("error: model:") and file in line for line in out.splitlines())


@pytest.mark.parametrize("file", ["parts_down.raw", "core_ac.raw", "buffer_noise.raw"])
def test_garbled_raw_file_gives_an_error_line(tmp_path, monkeypatch, capsys, file):
    folder = run_folder(KNOWN, tmp_path / "run")
    text = (folder / file).read_text()
    (folder / file).write_text(text[: len(text) // 2] + "garbled\n")
    code, out = _run_main(folder, monkeypatch, capsys)
    assert code == 1
    assert any(line.startswith("error: model:") for line in out.splitlines())


def test_parts_sweep_without_a_current_fails(tmp_path):
    folder = run_folder(KNOWN, tmp_path / "run")
    lines = (folder / "parts_up.raw").read_text().splitlines()
    # the Q1 current, the seventh vector, set to zero at the first point
    values = lines.index("Values:")
    assert lines.index("\t6\ti(vmq1)\tvoltage") == values - 11
    lines[values + 7] = "\t0.000000000000000e+00"
    (folder / "parts_up.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model_bench.parameters(folder)


# budget

def budget_figures(tmp_path):
    import contextlib
    import io
    folder = run_folder(BUDGET, tmp_path / "run")
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        model_bench.budget(folder)
    return figures(buf.getvalue())


def test_known_budget(tmp_path):
    got = budget_figures(tmp_path)
    v = known.BUDGET_NOMINAL
    share, drift = {}, {}
    for key, (group, count, s) in known.BUDGET_SHIFTS.items():
        shift = dict(zip((0, 27, 100), s))
        share[key] = abs(shift[27]) / v[27] * 100 * math.sqrt(count)
        left = {t: shift[t] - shift[27] * v[t] / v[27] for t in (0, 100)}
        drift[key] = abs(left[100] - left[0]) / v[27] * 100 * math.sqrt(count)
    # XMB 0.5%, XMA 0.18%; one Q1 instance 0.155%, four times for sixteen
    assert got["budget_mirror_units_sigma_pct"] == pytest.approx(math.hypot(0.5, 0.18), rel=PRINTED)
    assert got["budget_q1_sigma_pct"] == pytest.approx(0.62, rel=PRINTED)
    assert got["budget_r0_sigma_pct"] == pytest.approx(31e-6 / 0.4 * 100 * math.sqrt(31), rel=PRINTED)
    assert got["budget_sigma_pct"] == pytest.approx(math.sqrt(sum(x ** 2 for x in share.values())), rel=PRINTED)
    assert got["budget_drift_pct"] == pytest.approx(math.sqrt(sum(x ** 2 for x in drift.values())), rel=PRINTED)
    assert got["budget_q1_drift_pct"] == pytest.approx(drift["XQ1_8"], rel=PRINTED)
    assert got["budget_ladder_sigma_pct"] == 0.0


def test_budget_writes_its_tables(tmp_path):
    folder = run_folder(BUDGET, tmp_path / "run")
    import contextlib
    import io
    with contextlib.redirect_stdout(io.StringIO()):
        model_bench.budget(folder)
    rows = (folder / "model_budget.csv").read_text().splitlines()
    assert rows[0] == "group,sigma_pct,drift_pct"
    assert rows[-1].startswith("total,")
    assert len((folder / "model_budget_devices.csv").read_text().splitlines()) == 1 + len(known.BUDGET_SHIFTS)


def test_budget_missing_shift_fails(tmp_path):
    folder = run_folder(BUDGET, tmp_path / "run")
    (folder / "budget_xq1_8.raw").unlink()
    with pytest.raises(FileNotFoundError):
        model_bench.budget(folder)


def test_budget_needs_both_sweeps(tmp_path):
    folder = run_folder(BUDGET, tmp_path / "run")
    text = (folder / "budget_xmb.raw").read_text()
    second = text.index("Title:", 1)
    (folder / "budget_xmb.raw").write_text(text[:second])
    with pytest.raises(raw.RawError):
        model_bench.budget(folder)


def test_budget_refuses_a_false_state(tmp_path):
    folder = run_folder(BUDGET, tmp_path / "run")
    text = (folder / "budget_xma.raw").read_text()
    (folder / "budget_xma.raw").write_text(text.replace("5.900000000000e-01", "1.000000000000e-02", 1))
    with pytest.raises(StateError):
        model_bench.budget(folder)


# netlist as built and the kit's sigmas

MINI = """* small core and ladder
.subckt daeref_core vdd vss vo vbp va vtop
XMA  da vbp vdd vdd sg13_lv_pmos w=9u l=4u ng=1 $ unit
XMB  db vbp vdd vdd sg13_lv_pmos w=9u
+ l=4u ng=1
XM1  d1 vb tail vss sg13_lv_nmos w=24u l=8u ng=1
XCC  vo vdd cap_cmim w=65u l=65u
XQ1_0 va va vss vss npn13G2 Nx=1
XQ1_1 va va vss vss npn13G2 Nx=1
XQ2_0 q2 q2 vss vss npn13G2 Nx=1
XQ2_1 q2 q2 vss vss npn13G2 Nx=1
XQ2_2 q2 q2 vss vss npn13G2 Nx=1
XQ3_0 q3 q3 vss vss npn13G2 Nx=1
XR1A_0 va r1a_1 vss rppd w=1u l=8u b=0
XR1A_1 r1a_1 vss vss rppd w=1u l=8u b=0
XR1B_0 vb vss vss rppd w=1u l=8u b=0
XR0_0 vb q2 vss rppd w=1u l=8u b=0
XR3A_0 va q3 vss rppd w=1u l=8u b=0
XR3B_0 vb r3b_1 vss rppd w=1u l=8u b=0
XR3B_1 r3b_1 q3 vss rppd w=1u l=8u b=0
.ends daeref_core
.subckt daeref_trim vdd vss vtop vtap trim0 trim1 trim2 trim3 trim4
XRB0 n1 vss vss rppd w=1u l=8u b=0
XRB1 t0 n1 vss rppd w=1u l=8u b=0
XRS16_0 t16 t15 vss rppd w=1u l=8u b=0
XRS17_0 t17 t16 vss rppd w=1u l=8u b=0
.ends daeref_trim
"""


SIGMAS = {"nmos": 3.9e-3, "pmos": 2.2e-3, "npn_area": 0.1, "rppd_rsh": 1.5, "rppd_w": 0.01, "rppd_l": 0.01}


def test_budget_shifts_from_a_netlist():
    core = model_bench.subckt_lines(MINI, "daeref_core")
    trim = model_bench.subckt_lines(MINI, "daeref_trim")
    shifts = {s.key: s for s in model_bench.budget_shifts(core, trim, SIGMAS)}
    assert shifts["XMB"].group == "mirror_units"
    assert shifts["XMB"].alter == ["alter @n.xcore.xmb.nsg13_lv_pmos[delvto] = 3.666667e-04"]  # 2.2 mV um/6 um
    assert shifts["XM1"].alter == [f"alter @n.xcore.xm1.nsg13_lv_nmos[delvto] = {3.9e-3 / math.sqrt(192):.6e}"]
    assert shifts["XQ1_1"].count == 2 and shifts["XQ1_1"].group == "q1"
    assert shifts["XQ2_1"].count == 3 and shifts["XQ2_1"].alter == ["alter @q.xcore.xq2_1.qnpn13g2[area] = 1.1"]
    assert shifts["XR1A_1"].count == 2 and shifts["XR1A_1"].group == "r1a"
    # 1w/8l: rsh 1.5%/sqrt(8) = 0.530%, w 0.01/sqrt(8) = 0.354%, l 0.01/8 = 0.125%; sigma 0.650%
    assert "alter @n.xcore.xr1a_1.nr1[nsmm_rsh] = 0.816497" in shifts["XR1A_1"].alter
    assert "alter @n.xcore.xr1a_1.nr1[nsmm_w] = -0.544331" in shifts["XR1A_1"].alter
    assert "alter @n.xcore.xr1a_1.nr1[nsmm_l] = 0.192450" in shifts["XR1A_1"].alter
    assert shifts["XR1A_1"].alter[-1] == "alter @n.xcore.xr1a_1.nr1[sw_mman] = 1"
    assert shifts["XR1A_1"].restore == ["alter @n.xcore.xr1a_1.nr1[sw_mman] = 0"]
    assert shifts["XR0_0"].group == "r0" and shifts["XR1B_0"].group == "r1b"
    assert shifts["XQ3_0"].group == "q3" and shifts["XQ3_0"].count == 1
    assert shifts["XR3A_0"].group == "r3" and shifts["XR3B_1"].group == "r3" and shifts["XR3B_1"].count == 2
    assert shifts["XRB1"].count == 2 and shifts["XRS16_0"].count == 1 and shifts["XRS17_0"].group == "ladder"
    assert "XCC" not in shifts
    assert len(shifts) == 3 + 3 + 5 + 3


def test_rppd_unit_sigma():
    e = model_bench.Element("XR", ["a", "b", "c"], "rppd", {"w": "1u", "l": "8u", "b": "0"})
    draws, sigma = model_bench.rppd_direction(e, SIGMAS)
    assert sigma == pytest.approx(math.sqrt((1.5e-2 / math.sqrt(8)) ** 2 + (0.01 / math.sqrt(8)) ** 2
                                            + (0.01 / 8) ** 2), rel=1e-12)
    assert sum(v ** 2 for v in draws.values()) == pytest.approx(1.0, rel=1e-12)


def test_budget_refuses_an_unknown_ladder_unit():
    core = model_bench.subckt_lines(MINI, "daeref_core")
    trim = model_bench.subckt_lines(MINI.replace("XRS17_0", "XRX17"), "daeref_trim")
    with pytest.raises(measure.MeasureError):
        model_bench.budget_shifts(core, trim, SIGMAS)


def test_missing_subckt_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.subckt_lines(MINI, "daeref_bias")


def test_kit_sigmas(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    (tmp_path / "sg13g2_hbt_mod_mismatch.lib").write_text(".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'\n")
    (tmp_path / "resistors_mod.lib").write_text(".subckt rppd 1 2 bn\n.model res_rppd r3_cmc\n+rsh=rsh_rppd\n"
                                               "+smm_rsh=1.5 ; [%]\n+smm_w=0.01  ; [um]\n+smm_l=0.01  ; [um]\n"
                                               ".ends rppd\n")
    assert model_bench.kit_sigmas(tmp_path) == SIGMAS
    (tmp_path / "sg13g2_hbt_mod_mismatch.lib").write_text("* no draw\n")
    with pytest.raises(measure.MeasureError):
        model_bench.kit_sigmas(tmp_path)


def test_parts_deck_feeds_the_core_currents():
    core = model_bench.subckt_lines(MINI, "daeref_core")
    T = np.arange(0.0, 101.0)
    sweep = {"temp": T, model_bench.Q1_CURRENT: 1e-6 + 1e-9 * T, model_bench.R0_FLOW: np.full(101, 0.8e-6),
             model_bench.R1A_FLOW: np.full(101, 1.0e-6), model_bench.R1B_FLOW: np.full(101, 1.1e-6),
             model_bench.Q3_CURRENT: np.full(101, 1.7e-6), model_bench.R3A_FLOW: np.full(101, -0.07e-6),
             model_bench.R3B_FLOW: np.full(101, -0.08e-6)}
    deck = model_bench.parts_deck("/kit/header.spice", core, sweep)
    assert "XQ1_1 va va vss vss npn13G2 Nx=1" in deck and "XQ2_2 q2 q2 vss vss npn13G2 Nx=1" in deck
    assert "XQ3_0 q3 q3 vss vss npn13G2 Nx=1" in deck
    assert "XR0_0 vb q2 vss rppd w=1u l=8u b=0" in deck and "XM1" not in deck
    # node B's feed is R1b's and R0's currents less what R3b carries from Q3's node into node B
    assert "Brb   0    frb i = pwl(temper, 0, 1.820000000e-06" in deck
    assert "Bra   0    fra i = pwl(temper, 0, 9.300000000e-07" in deck
    assert "Br3b  0    fr3b i = pwl(temper, 0, 8.000000000e-08" in deck
    assert "Br3a  0    fr3a i = pwl(temper, 0, 7.000000000e-08" in deck
    assert "Bq3   0    fq3 i = pwl(temper, 0, 1.700000000e-06" in deck
    assert "Bq1   0    fq1 i = pwl(temper, 0, 1.000000000e-06, 1, 1.001000000e-06" in deck
    # each R3 ends on a Q3 node of its own
    assert "XR3A_0 va q3a vss rppd" in deck and "XR3B_1 r3b_1 q3b vss rppd" in deck


# spread bench

def test_spread_known_answer(tmp_path, capsys):
    from daeref import post
    post.spread(run_folder(CASES / "model_spread", tmp_path / "run"))
    got = figures(capsys.readouterr().out)
    assert got["vref_mv"] == pytest.approx(known.SPREAD_FINAL * 1e3, rel=PRINTED)


def test_spread_refuses_an_unsettled_output(tmp_path):
    from daeref import post
    with pytest.raises(measure.MeasureError):
        post.spread(run_folder(CASES / "model_spread_slow", tmp_path / "run"))


def test_spread_missing_raw_gives_an_error_line(tmp_path, capsys):
    from daeref import post
    assert post.main(["spread", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: spread:")


def test_cases_match_their_generator(tmp_path):
    for name, make in (("model_known", known.known), ("model_budget", known.budget)):
        make(tmp_path / name)
        made = sorted(f.name for f in (tmp_path / name).iterdir())
        assert made == sorted(f.name for f in (CASES / name).iterdir())
        for f in made:
            assert (tmp_path / name / f).read_text() == (CASES / name / f).read_text(), f
