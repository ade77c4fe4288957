# ============================================================
# test_trim.py  solve order of the trim bench's code search
# ============================================================
from daeref import trim


def test_every_code_once():
    assert sorted(trim.SOLVE_ORDER) == list(range(32))


def test_one_pin_a_step():
    steps = [bin(a ^ b).count("1") for a, b in zip(trim.SOLVE_ORDER, trim.SOLVE_ORDER[1:])]
    assert steps == [1] * 31


def test_binary_order_fails_the_one_pin_rule():
    codes = list(range(32))
    steps = [bin(a ^ b).count("1") for a, b in zip(codes, codes[1:])]
    assert max(steps) == 5
