# ============================================================
# test_crossings.py  crossings run: parsing and judgement
# ============================================================
import importlib.util
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parent.parent / "tools/crossings.py")
crossings = importlib.util.module_from_spec(spec)
sys.modules["crossings"] = crossings  # dataclasses look their module up here
spec.loader.exec_module(crossings)


def test_figures_read():
    out = ("psrr ff_hot vdd=1.14: va_mv=463.89, psrr_1k_db=62.415, psrr_1meg_db=3.2e1\n"
           "row psrr_1k, met on the schematic: 62.4 dB\n")
    figs, err = crossings.parse("psrr", out, 0)
    assert err == ""
    assert figs == {"va_mv": 463.89, "psrr_1k_db": 62.415, "psrr_1meg_db": 32.0}


def test_error_line_is_a_failure():
    out = "startcross ss_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; see run.log\n"
    figs, err = crossings.parse("startcross", out, 1)
    assert figs == {} and "Timestep too small" in err


def test_no_output_and_bad_exit_are_failures():
    assert crossings.parse("idle", "", 2) == ({}, "exit 2: no output")
    figs, err = crossings.parse("idle", "idle ss_bcs: vref_mv=401.2, idd_ua=70.1\n", 1)
    assert figs["vref_mv"] == 401.2 and err == "exit 1"


def test_judge_both_bounds():
    limits = {"idle.vref_mv": [("vref_typical", 396, 404)], "psrr.psrr_1k_db": [("psrr_1k", 40, None)]}
    assert crossings.judge("idle.vref_mv", 400.0, limits) == "vref_typical met"
    assert crossings.judge("idle.vref_mv", 404.5, limits) == "vref_typical MISSED"
    assert crossings.judge("psrr.psrr_1k_db", 39.9, limits) == "psrr_1k MISSED"
    assert crossings.judge("idle.idd_ua", 1e9, limits) == ""


def test_vector_figure_keeps_both_ends():
    out = "coreloop ss_bcs: t10_db=34.236..34.236, pm_deg=64.6, zero_crossings=1..3\n"
    figs, err = crossings.parse("coreloop", out, 0)
    assert err == ""
    assert figs == {"t10_db": 34.236, "pm_deg": 64.6, "zero_crossings_low": 1.0, "zero_crossings_high": 3.0}
    limits = {"startcross.zero_crossings": [("one", 1, 1)]}
    assert crossings.judge("startcross.zero_crossings_high", 3.0, limits) == "one MISSED"
