# ============================================================
# test_trim.py  trim bench: solve order and re-solve
# ============================================================
import numpy as np
import pytest

from daeref import raw, trim


def test_every_code_once():
    assert sorted(trim.SOLVE_ORDER) == list(range(32))


def test_one_pin_a_step():
    steps = [bin(a ^ b).count("1") for a, b in zip(trim.SOLVE_ORDER, trim.SOLVE_ORDER[1:])]
    assert steps == [1] * 31


def test_binary_order_fails_the_one_pin_rule():
    codes = list(range(32))
    steps = [bin(a ^ b).count("1") for a, b in zip(codes, codes[1:])]
    assert max(steps) == 5


# ------------------------------------------------------------
# re-solve from a working code
# ------------------------------------------------------------

def _plot(values: dict) -> raw.Plot:
    names = ["temp-sweep"] + list(values)
    data = {"temp-sweep": np.array([27.0])}
    data.update({k.lower(): np.array([v]) for k, v in values.items()})
    return raw.Plot("t", "DC transfer characteristic", False, names, data)


def test_seed_keeps_core_startup_bias_only():
    p = _plot({"v(xdut.vbp)": 0.76, "v(xdut.va)": 0.59, "v(xdut.vtop)": 0.42, "v(xdut.xsu.x)": 0.006,
               "v(xdut.xcore.vcas)": 0.5, "v(xdut.xtrim.t16)": 0.4, "v(vref)": 0.4,
               "v(xdut.xcore.xq1_0.#b)": 0.1, "i(vsup)": -8e-5})
    nodes = trim.seed_nodes(p)
    assert set(nodes) == {"xdut.vbp", "xdut.va", "xdut.vtop", "xdut.xsu.x", "xdut.xcore.vcas"}
    assert nodes["xdut.va"] == pytest.approx(0.59)


def test_seed_without_core_nodes_fails():
    with pytest.raises(raw.RawError):
        trim.seed_nodes(_plot({"v(vref)": 0.4, "v(xdut.xsu.x)": 0.006}))


def test_seed_with_nan_fails():
    with pytest.raises(raw.RawError):
        trim.seed_nodes(_plot({"v(xdut.vbp)": float("nan"), "v(xdut.va)": 0.59, "v(xdut.vtop)": 0.42}))


def test_nearest_good_code():
    assert trim.nearest_good([30]) == 29
    assert trim.nearest_good([30, 29, 31]) == 28
    assert trim.nearest_good([0]) == 1
    assert trim.nearest_good([5, 4, 6]) == 3


def test_no_good_code_fails():
    with pytest.raises(RuntimeError):
        trim.nearest_good(list(range(32)))


def test_nodeset_deck_seeds_and_solves_only_the_false_codes(tmp_path):
    text = trim.nodeset_deck(tmp_path, "h.spice", "n.spice", [30], {"xdut.va": 0.59, "xdut.vbp": 0.76})
    assert ".nodeset v(xdut.va)=0.59" in text and ".nodeset v(xdut.vbp)=0.76" in text
    assert text.count("dc temp 27 27 1") == 1 and "wrdata code30.txt" in text
    assert "reset" not in text
    assert text.index(".nodeset") < text.index(".control")
