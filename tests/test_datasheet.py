# ============================================================
# test_datasheet.py  reading code of the datasheet generator
# ============================================================
import importlib.util
import json
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools/datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", TOOL)
datasheet = importlib.util.module_from_spec(spec)
sys.modules["datasheet"] = datasheet  # dataclasses look their module up here
spec.loader.exec_module(datasheet)

HEADER = "row,where,value,unit,netlist\n"


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------
# values.csv
# ------------------------------------------------------------
def test_values_read(tmp_path):
    p = write(tmp_path / "values.csv", HEADER + "psrr_1k,tt,71.698,dB,schematic\n"
                                                '"buffer_offset_sigma","tt, sigma of 30 samples",0.766,mV,schematic\n')
    v = datasheet.read_values(p)
    assert [(x.row, x.where, x.value) for x in v] == [("psrr_1k", "tt", 71.698),
                                                      ("buffer_offset_sigma", "tt, sigma of 30 samples", 0.766)]


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value,unit\npsrr_1k,tt,71.7,dB\n",        # header short of a column
    HEADER + "psrr_1k,tt,seventy,dB,schematic\n",        # value not a number
    HEADER + "psrr_1k,tt,71.7,dB\n",                     # row short of a field
    HEADER + "psrr_1k,tt,nan,dB,schematic\n",            # non-finite value
    HEADER + ",tt,71.7,dB,schematic\n",                  # no row name
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(write(tmp_path / "report.json", '{"checks": {"spec": '))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(write(tmp_path / "report.json", '{"checks": {}}'))


def test_stretch_rows_come_from_the_notes(tmp_path):
    report = {"checks": {"spec": {"items": [], "notes": [
        "stretch row psrr_1meg, met on the schematic: 30.7 dB (at least 25) at ss_cold",
        "stretch row output_noise, not measured: there is no [[bench]] named model yet"]}}}
    items = datasheet.read_report(write(tmp_path / "report.json", json.dumps(report)))["spec_items"]
    assert items["psrr_1meg"]["status"] == "pass"
    assert items["output_noise"]["status"] == "error"


# ------------------------------------------------------------
# Worst value
# ------------------------------------------------------------
def values(*xs):
    return [datasheet.Value("r", f"w{i}", x, "", "") for i, x in enumerate(xs)]


@pytest.mark.parametrize("xs", [(62.3, 74.8), (74.8, 62.3)])
def test_worst_of_a_floor_is_the_least(xs):
    row = datasheet.Row("r", "", "psrr.x", low=40)
    assert datasheet.worst(row, values(*xs)).value == 62.3


@pytest.mark.parametrize("xs", [(444.2, 513.3), (513.3, 444.2)])
def test_worst_of_a_ceiling_is_the_greatest(xs):
    row = datasheet.Row("r", "", "step.x", high=1000)
    assert datasheet.worst(row, values(*xs)).value == 513.3


@pytest.mark.parametrize("xs", [(-0.032, 0.002), (0.002, -0.032)])
def test_worst_of_a_window_is_the_nearer_edge(xs):
    row = datasheet.Row("r", "", "startcross.x", low=-0.5, high=0.5)
    assert datasheet.worst(row, values(*xs)).value == -0.032


def test_result_met_without_values_fails(tmp_path):
    run = tmp_path / "run"
    write(run / "spec/values.csv", HEADER)
    write(run / "report.json", json.dumps({"checks": {"spec": {"items": [{"name": "r", "status": "pass"}]}}}))
    config = datasheet.Config("c", {}, [datasheet.Row("r", "", "idle.x", high=1)])
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.results(config, run)


# ------------------------------------------------------------
# Trimmed error split
# ------------------------------------------------------------
def trim_run(folder: Path, curve, log_error: float | None = None) -> Path:
    """A finished trim run whose vref (V) at each supply and temperature is curve(vdd, T)."""
    for part, temps in (("up", range(30, 101, 5)), ("down", range(25, -1, -5))):
        for vdd in (1.14, 1.2, 1.32):
            rows = [f" {T:.8e}  {curve(vdd, T):.8e}  5.8e-01  4.2e-01" for T in temps]
            head = " temp-sweep v(vref) v(xdut.va) v(xdut.vtop)\n"
            write(folder / f"{part}_{vdd}.txt", head + "\n".join(rows) + "\n")
    write(folder / "command.log", f"code = 17\nvref_code16_mv = 398.0\nstep_min_pct = 0.249\nstep_max_pct = 0.251\n"
                                  f"vref_trim27_mv = {curve(1.2, 27) * 1e3:.6f}\n"
                                  + (f"vref_error_pct = {log_error}\n" if log_error is not None else ""))
    return folder


def shaped(vdd, T):
    # 0.1% high at 27 C, a 0.2% rise from 27 to 100 C, 0.05% per 60 mV of supply (0.1% at 1.32 V)
    return 0.4 * (1 + 0.001 + 0.002 * max(T - 27, 0) / 73 + 0.0005 * (vdd - 1.2) / 0.06)


def test_split_known_curve(tmp_path):
    s = datasheet.trim_split(trim_run(tmp_path / "tt_sample_1", shaped))
    assert s.residual == pytest.approx(0.1, abs=1e-5)
    assert s.drift == pytest.approx(0.2, abs=1e-5)   # 100 C is on the grid
    assert s.line == pytest.approx(0.1, abs=1e-5)
    assert s.total == pytest.approx(0.4, abs=1e-5)
    assert (s.corner, s.code, s.run) == ("tt", 17, "tt sample 1")


def test_split_needs_the_trimmed_point(tmp_path):
    folder = trim_run(tmp_path / "tt_sample_1", shaped)
    log = folder / "command.log"
    log.write_text("".join(x for x in log.read_text().splitlines(keepends=True) if "trim27" not in x))
    with pytest.raises(datasheet.DatasheetError, match="vref_trim27_mv"):
        datasheet.trim_split(folder)


def test_split_sign_of_drift_does_not_matter(tmp_path):
    falling = datasheet.trim_split(trim_run(tmp_path / "a_sample_1", lambda v, T: 0.4 * (1 - 0.002 * T / 100)))
    rising = datasheet.trim_split(trim_run(tmp_path / "b_sample_1", lambda v, T: 0.4 * (1 + 0.002 * T / 100)))
    assert falling.drift == pytest.approx(rising.drift)
    assert falling.drift == pytest.approx(0.2 * 73 / 100, abs=1e-4)


def test_split_disagreeing_with_its_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="in its log"):
        datasheet.trim_split(trim_run(tmp_path / "tt_sample_1", shaped, log_error=0.7))


def test_split_missing_grid_point_fails(tmp_path):
    folder = trim_run(tmp_path / "tt_sample_1", shaped)
    text = (folder / "up_1.2.txt").read_text().splitlines()
    write(folder / "up_1.2.txt", "\n".join(line for line in text if not line.startswith(" 5.00000000e+01")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no point"):
        datasheet.trim_split(folder)


def test_unfinished_run_is_named(tmp_path):
    trim_run(tmp_path / "spec/trim/tt_sample_1", shaped, log_error=0.4)
    write(tmp_path / "spec/trim/tt_sample_2/command.log", "codes_resolved = 0\nerror: code 30\n")
    done, failed = datasheet.trim_splits(tmp_path)
    assert [s.run for s in done] == ["tt sample 1"] and failed == ["tt sample 2"]


def test_garbled_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_log(write(tmp_path / "command.log", "code = seventeen\n"))


# ------------------------------------------------------------
# Area
# ------------------------------------------------------------
def test_netlist_devices(tmp_path):
    p = write(tmp_path / "x.spice", "* x\n.subckt x a b\n"
                                    "XM1 a b a a sg13_lv_pmos w=48.3u  l=6u   ng=6  $ tail, 3 Ib\n"
                                    "XR1 a b a rppd w=1u l=8u b=0\nXQ1 a a b b npn13G2 Nx=1\n"
                                    "XC1 a b cap_cmim w=65u l=65u\nCw_a a b 2f\n.ends x\n")
    devices = datasheet.netlist_devices(p)
    assert [m for m, _ in devices] == ["sg13_lv_pmos", "rppd", "npn13G2", "cap_cmim"]
    assert datasheet.pcell_request(*devices[0]) == ("pmos", {"w": "8.05u", "l": "6u", "ng": "1"}, 6)


def test_unknown_device_fails(tmp_path):
    p = write(tmp_path / "x.spice", ".subckt x a b\nXR1 a b a rhigh w=1u l=8u\n.ends x\n")
    with pytest.raises(datasheet.DatasheetError, match="no footprint rule"):
        datasheet.netlist_devices(p)


def test_area_factor():
    table = datasheet.area_table({"core": (10, 1000.0), "buffer": (5, 2000.0)}, "buffer", 5000.0)
    assert "| core | 10 | 1,000 | 2,500 | estimate: footprint × 2.50 |" in table
    assert "| buffer | 5 | 2,000 | 5,000 | drawn" in table
    assert "| macro | 15 | 3,000 | 7,500 |" in table


def test_fill_needs_one_marker_pair():
    text = "a\n<!-- begin x: generated by tools/datasheet.py -->\nold\n<!-- end x -->\nb\n"
    assert datasheet.fill(text, "x", "new") == text.replace("old", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text, "y", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill(text + text, "x", "new")


# ------------------------------------------------------------
# Integrator's tables
# ------------------------------------------------------------
def psrr_logs(run, values):
    for corner, (low, high) in values.items():
        write(run / "spec/psrr" / corner / "post.log", f"va_mv = 586.9\npsrr_1k_db = {low}\npsrr_1meg_db = {high}\n")


def test_figure_table_one_column_a_corner(tmp_path):
    psrr_logs(tmp_path, {"tt": (71.7, 31.3), "ss_cold": (66.2, 30.7), "ff_hot": (62.3, 31.5)})
    table = datasheet.figure_table(tmp_path, "psrr", [("psrr_1k_db", "At 1 kHz", "dB"),
                                                       ("psrr_1meg_db", "At 1 MHz", "dB")],
                                   ["tt", "ss_cold", "ff_hot"])
    lines = table.splitlines()
    assert lines[0] == "| Parameter | Unit | tt | ss_cold | ff_hot |"
    assert lines[2] == "| At 1 kHz | dB | 71.7 | 66.2 | 62.3 |"
    assert lines[3] == "| At 1 MHz | dB | 31.3 | 30.7 | 31.5 |"


def test_figure_table_fails_on_a_missing_figure_or_run(tmp_path):
    psrr_logs(tmp_path, {"tt": (71.7, 31.3), "ss_cold": (66.2, 30.7)})
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.figure_table(tmp_path, "psrr", [("psrr_1k_db", "At 1 kHz", "dB")], ["tt", "ss_cold", "ff_hot"])
    with pytest.raises(datasheet.DatasheetError, match="psrr_100_db"):
        datasheet.figure_table(tmp_path, "psrr", [("psrr_100_db", "At 100 Hz", "dB")], ["tt"])


def test_command_bench_figures_come_from_its_log(tmp_path):
    write(tmp_path / "spec/model/tt/command.log", "noise_uvrms = 245.5\n")
    assert datasheet.bench_figures(tmp_path, "model", "tt") == {"noise_uvrms": 245.5}
    write(tmp_path / "spec/model/ff_hot/command.log", "noise_uvrms = lots\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(tmp_path, "model", "ff_hot")


def test_supply_current_from_two_rows(tmp_path):
    v = datasheet.read_values(write(tmp_path / "values.csv", HEADER + "supply_current,tt,81.1,uA,schematic\n"
                                    "supply_current_corners,ss_cold,75.2,uA,schematic\n"
                                    "supply_current_corners,ff_hot,89.4,uA,schematic\n"))
    table = datasheet.row_by_corner(v, ["supply_current", "supply_current_corners"], ["tt", "ss_cold", "ff_hot"])
    assert table.splitlines()[-1] == "| Supply current (uA) | 81.1 | 75.2 | 89.4 |"
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.row_by_corner(v[:2], ["supply_current", "supply_current_corners"], ["tt", "ss_cold", "ff_hot"])


def test_buffer_checks_need_drc_and_lvs():
    report = {"checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"}}}
    table = datasheet.buffer_checks(report, "B")
    assert "| DRC | passed | B |" in table and "| LVS | failed | B |" in table
    with pytest.raises(datasheet.DatasheetError, match="lvs"):
        datasheet.buffer_checks({"checks": {"drc": {"status": "pass"}}}, "B")


def test_layout_rows_are_found_in_the_layout():
    row = datasheet.Row("lu_b", "LU.b distance", "layout_rules.lu_b_um", unit="um", high=20)
    res = datasheet.Result(row, "met", "", [datasheet.Value("lu_b", "tt", 10.11, "um", "")], "drawn layout (GDS)")
    assert res.where == "layout"
    assert "| layout |" in datasheet.datasheet_table([res], "B")
    sim = datasheet.Row("pm", "margin", "buffer_loop.pm_deg", low=50)
    res = datasheet.Result(sim, "met", "", [datasheet.Value("pm", "ss_cold", 59.0, "deg", "")], "")
    assert res.where == "ss_cold"


# ------------------------------------------------------------
# trim range
# ------------------------------------------------------------
def test_trim_span_ends():
    low, high = datasheet.SPAN_MV
    assert low == pytest.approx(385.54, abs=0.01)
    assert high == pytest.approx(416.67, abs=0.01)


def test_outside_fraction_known_tails():
    # 2 sigma below and 3 sigma above: 2.275% and 0.135%
    low, high = 390.0, 415.0
    assert datasheet.outside_fraction(400.0, 5.0, (low, high)) == pytest.approx(0.02275 + 0.00135, rel=1e-3)
    # a doubled sigma or a swapped side reads otherwise
    assert datasheet.outside_fraction(400.0, 10.0, (low, high)) > 0.1
    assert datasheet.outside_fraction(395.0, 5.0, (low, high)) == pytest.approx(0.15866 + 3.2e-5, rel=1e-3)


def test_trim_range_table(tmp_path):
    for k, v in enumerate([396.0, 400.0, 404.0]):
        d = tmp_path / f"spec/spread/tt_sample_{k + 1}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"vref_move_uv = 1.0\nvref_mv = {v}\n")
    v = datasheet.spread_outputs(tmp_path)
    assert v == [396.0, 400.0, 404.0]
    table = datasheet.trim_range([("spread bench, tt", v)])
    assert "| spread bench, tt | 3 | 400.0 | 4.00 | 1.00 |" in table


def test_trim_range_needs_every_sample(tmp_path):
    (tmp_path / "spec/spread/tt_sample_1").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="did not finish"):
        datasheet.spread_outputs(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="too few"):
        datasheet.trim_range([("x", [400.0, 401.0])])


# ------------------------------------------------------------
# mismatch budget
# ------------------------------------------------------------
def budget_run(tmp_path, drop=None):
    lines = ["vref_mv = 400.0", "budget_sigma_pct = 1.2", "budget_drift_pct = 0.28"]
    for k, (g, _) in enumerate(datasheet.BUDGET_GROUPS):
        lines += [f"budget_{g}_sigma_pct = {0.1 * (k + 1):.1f}", f"budget_{g}_drift_pct = {0.01 * (k + 1):.2f}"]
    d = tmp_path / "spec/model/tt"
    d.mkdir(parents=True)
    (d / "command.log").write_text("\n".join(x for x in lines if not drop or not x.startswith(drop)) + "\n")
    for k, v in enumerate([392.0, 400.0, 408.0]):
        s = tmp_path / f"spec/spread/tt_sample_{k + 1}"
        s.mkdir(parents=True)
        (s / "post.log").write_text(f"vref_mv = {v}\n")


def test_mismatch_budget_beside_the_spread(tmp_path):
    budget_run(tmp_path)
    table = datasheet.mismatch_budget(tmp_path)
    assert "| Core mirror units (XMA, XMB, XMQ) | 0.100 | 0.010 |" in table
    assert "| Q3 array (8 instances) | 0.500 | 0.050 |" in table
    assert "| Cascodes, tail, start-up and bias devices | 1.300 | 0.130 |" in table
    assert "| Total, root sum of squares (model bench) | 1.200 | 0.280 |" in table
    # sigma 8 mV of a 400 mV mean is 2%
    assert "| Spread bench, 3 samples (sigma 8.00 mV of 400.0 mV) | 2.000 | |" in table


def test_mismatch_budget_needs_every_group(tmp_path):
    budget_run(tmp_path, drop="budget_q1_drift")
    with pytest.raises(datasheet.DatasheetError, match="budget_q1_drift_pct"):
        datasheet.mismatch_budget(tmp_path)
