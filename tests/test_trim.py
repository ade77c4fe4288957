# ============================================================
# test_trim.py  trim bench: search, tables, walks, decks
# ============================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from daeref import measure, raw, trim

CASES = Path(__file__).parent / "cases"


def ladder(v0, step):
    return lambda code: v0 + step * code


def read_codes(name):
    """A hand-written code table (code, vref in mV) as {code: V}."""
    rows = np.loadtxt(CASES / "trim_codes" / name, skiprows=1, ndmin=2)
    return {int(c): v * 1e-3 for c, v in rows}


# ------------------------------------------------------------
# search
# ------------------------------------------------------------
@pytest.mark.parametrize("v16", np.linspace(0.375, 0.425, 41))
def test_search_keeps_the_nearest_of_the_whole_ladder(v16):
    # 0.25% a step, the ladder placed from beyond one end of the span to beyond the other
    v = ladder(v16 * (1 - 0.04), v16 * 0.0025)
    reads = trim.search(v)
    assert len(reads) == trim.HOLDS and reads[0][0] == 16
    everywhere = int(np.argmin([abs(v(c) - trim.TARGET_V) for c in trim.CODES]))
    assert measure.nearest_code(dict(reads), trim.TARGET_V) == everywhere


def test_search_reads_the_chosen_code_and_both_neighbours():
    reads = trim.search(ladder(0.3901, 0.001))
    codes = [c for c, _ in reads]
    assert codes == [16, 8, 12, 10, 9, 9, 11]     # bits end on 9, and 10 (400.1 mV) is the nearest
    chosen = measure.nearest_code(dict(reads), trim.TARGET_V)
    assert chosen == 10 and codes[-2:] == [chosen - 1, chosen + 1]


def test_search_bit_kept_at_or_below_the_target():
    exactly = trim.search(ladder(0.384, 0.001))       # code 16 reads exactly 400 mV
    assert [c for c, _ in exactly][:2] == [16, 24]
    above = trim.search(ladder(0.38401, 0.001))
    assert [c for c, _ in above][:2] == [16, 8]


@pytest.mark.parametrize("code,want", [(12, [11, 13]), (0, [0, 1]), (31, [30, 31])])
def test_neighbours(code, want):
    assert trim.neighbours(code) == want


def test_search_at_the_ends_of_the_span():
    low = [c for c, _ in trim.search(ladder(0.401, 0.001))]     # every code above 400 mV
    high = [c for c, _ in trim.search(ladder(0.36, 0.001))]     # every code below
    assert low == [16, 8, 4, 2, 1, 0, 2]
    assert high == [16, 24, 28, 30, 31, 30, 31]


# ------------------------------------------------------------
# nearest code, monotonic check
# ------------------------------------------------------------
@pytest.mark.parametrize("name,want", [("nearer_above.txt", 13), ("nearer_below.txt", 12)])
def test_nearest_of_unequal_near_misses(name, want):
    table = read_codes(name)
    assert [c for c, _ in trim.search(table.get)] == [16, 8, 12, 14, 13, want - 1, want + 1]
    assert measure.nearest_code(table, trim.TARGET_V) == want


def test_nearest_code_tie_goes_to_the_lower_code():
    assert measure.nearest_code({7: 0.399, 8: 0.401}, 0.4) == 7
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({}, 0.4)
    with pytest.raises(measure.MeasureError):
        measure.nearest_code({3: float("nan")}, 0.4)


def test_steps_of_adjacent_codes_read():
    steps = trim.steps_pct(read_codes("nearer_above.txt"))
    v16 = 0.40321
    assert steps == pytest.approx([(0.39962 - 0.39862) / v16 * 100, (0.40027 - 0.39962) / v16 * 100,
                                   (0.40125 - 0.40027) / v16 * 100])


def test_steps_of_a_falling_code_fail():
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.steps_pct(read_codes("not_monotonic.txt"))


def test_code_read_twice_must_agree():
    assert trim.code_table([(12, 0.3996), (13, 0.4003), (12, 0.3996 + 2e-6)])[12] == pytest.approx(0.399602)
    with pytest.raises(trim.TrimError, match="read twice"):
        trim.code_table([(12, 0.3996), (13, 0.4003), (12, 0.3996 + 20e-6)])


# ------------------------------------------------------------
# search transient: holds read from the pins
# ------------------------------------------------------------
def search_transient(values, va=0.59, vtop=0.42, move_uv=0.0, stop=None, pin_scale=1.0):
    """The table a search transient writes when values[code] is the output: vref and the pins of each hold,
    with an optional late move in the last search hold, then the chosen code through the state holds."""
    reads = trim.search(lambda c: values[c])
    stop = trim.state_end_us(len(trim.STATE_SUPPLIES) - 1, trim.hold_end_us(trim.HOLDS - 1)) if stop is None else stop
    t = np.arange(0.0, stop + 1e-9, 0.25)
    vref = np.zeros_like(t)
    pins = np.zeros((5, len(t)))
    for k, (code, v) in enumerate(reads):
        start = trim.POWERUP_US if k == 0 else trim.hold_end_us(k - 1)
        on = (t > start) & (t <= trim.hold_end_us(k))
        vref[on] = v
        for b in range(5):
            pins[b, on] = trim.PIN_HIGH * pin_scale * ((code >> b) & 1)
    last = (t > trim.hold_end_us(trim.HOLDS - 1) - 1.0) & (t <= trim.hold_end_us(trim.HOLDS - 1))
    vref[last] += move_uv * 1e-6

    # the chosen code through the state holds, the high pins at each hold's supply
    chosen = measure.nearest_code(dict(reads), trim.TARGET_V)
    start = trim.hold_end_us(trim.HOLDS - 1)
    for k, vdd in enumerate(trim.STATE_SUPPLIES):
        on = (t > (start if k == 0 else trim.state_end_us(k - 1, start))) & (t <= trim.state_end_us(k, start))
        vref[on] = values[chosen]
        for b in range(5):
            pins[b, on] = vdd * pin_scale * ((chosen >> b) & 1)
    table = {"time": t * 1e-6, "v(vref)": vref, "v(xdut.va)": np.full_like(t, va),
             "v(xdut.vtop)": np.full_like(t, vtop)}
    table.update({f"v(b{b})": pins[b] for b in range(5)})
    return table


def test_holds_read_codes_and_outputs():
    table = read_codes("nearer_above.txt")
    reads, move = trim.hold_reads(search_transient(table))
    assert reads == [(c, pytest.approx(table[c])) for c in (16, 8, 12, 14, 13, 12, 14)]
    assert move == pytest.approx(0.0, abs=1e-6)
    trim.check_search(reads)


def test_holds_report_a_code_still_moving():
    _, move = trim.hold_reads(search_transient(read_codes("nearer_above.txt"), move_uv=20.0))
    assert move == pytest.approx(20.0, rel=1e-6)


def test_holds_of_a_false_state_fail():
    with pytest.raises(trim.TrimError, match="working state"):
        trim.hold_reads(search_transient(read_codes("nearer_above.txt"), vtop=1.02))


def test_holds_of_a_short_transient_fail():
    with pytest.raises(raw.RawError):
        trim.hold_reads(search_transient(read_codes("nearer_above.txt"), stop=trim.hold_end_us(5)))


def test_holds_with_a_pin_between_levels_fail():
    with pytest.raises(trim.TrimError, match="between its levels"):
        trim.hold_reads(search_transient(read_codes("nearer_above.txt"), pin_scale=0.8))


def test_a_hold_off_the_search_fails():
    reads = trim.search(read_codes("nearer_above.txt").get)
    reads[2] = (13, reads[2][1])
    with pytest.raises(trim.TrimError, match="hold 3 held code 13"):
        trim.check_search(reads)


# ------------------------------------------------------------
# the search deck in ngspice, on a linear stand-in macro
# ------------------------------------------------------------
@pytest.mark.parametrize("v0,step", [(0.3875, 0.00098), (0.3879, 0.00098), (0.401, 0.001), (0.36, 0.001)])
def test_search_deck_holds_what_search_asks_for(tmp_path, v0, step):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the search deck cannot run")
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f".param v0={v0} step={step}\n")
    cells.write_text("* no cells\n")
    nodes = trim.seed_nodes((CASES / "trim_fake_macro/netlist/daeref.spice").read_text())
    deck = trim.search_deck(CASES / "trim_fake_macro", str(header), str(cells), nodes)
    trim.ngspice.run(tmp_path, "trim_search.sp", deck)
    t = trim._table(tmp_path / "search.txt")
    reads, move = trim.hold_reads(t)
    want = trim.search(ladder(v0, step))
    assert [c for c, _ in reads] == [c for c, _ in want]
    assert [v for _, v in reads] == pytest.approx([v for _, v in want], abs=2e-6)
    assert move < trim.SETTLED_UV
    trim.check_search(reads)

    # the chosen code held at each supply, and each state printed at its own supply
    chosen = measure.nearest_code(dict(reads), trim.TARGET_V)
    states = trim._states(tmp_path, nodes, t, trim.hold_end_us(trim.HOLDS - 1), chosen)
    for vdd, state in states.items():
        assert state["xdut.xsu.y"] == pytest.approx(vdd, abs=1e-3)
        assert state["xdut.vtop"] == pytest.approx(0.408 + 0.01 * vdd, abs=1e-6)
        assert state["vref"] == pytest.approx(v0 + step * chosen * vdd / trim.PIN_HIGH, abs=2e-6)


# ------------------------------------------------------------
# temperature walks and trimmed error
# ------------------------------------------------------------
def copy_case(tmp_path, name):
    d = tmp_path / name
    shutil.copytree(CASES / name, d)
    return d


def curves(d):
    return {vdd: trim.walk_points(d, vdd) for vdd in trim.SUPPLIES}


def test_walks_cover_the_grid_once():
    assert sorted(trim.UP + trim.DOWN) == trim.GRID
    assert trim.UP[0] > trim.T_TRIM > trim.DOWN[0] and trim.UP[0] - trim.DOWN[0] == 5


def test_worst_at_the_high_supply(tmp_path):
    f = trim.trimmed_errors(curves(copy_case(tmp_path, "trim_sweeps_worst_high_supply")))
    assert f["vref_error_1.14v_pct"] == pytest.approx(0.30, abs=1e-9)
    assert f["vref_error_1.2v_pct"] == pytest.approx(0.10, abs=1e-9)
    assert f["vref_error_1.32v_pct"] == pytest.approx(0.45, abs=1e-9)
    assert f["vref_error_signed_pct"] == pytest.approx(-0.45, abs=1e-9)
    assert f["vref_error_pct"] == pytest.approx(0.45, abs=1e-9)
    assert f["drift_1.14v_ppm_k"] == pytest.approx((0.40120 - 0.40004) / (0.4 * 100) * 1e6)


def test_worst_at_the_low_supply(tmp_path):
    f = trim.trimmed_errors(curves(copy_case(tmp_path, "trim_sweeps_worst_low_supply")))
    assert f["vref_error_1.14v_pct"] == pytest.approx(0.45, abs=1e-9)
    assert f["vref_error_1.2v_pct"] == pytest.approx(0.10, abs=1e-9)
    assert f["vref_error_1.32v_pct"] == pytest.approx(0.30, abs=1e-9)
    assert f["vref_error_signed_pct"] == pytest.approx(0.45, abs=1e-9)
    assert f["drift_1.32v_ppm_k"] == pytest.approx((0.39995 - 0.39880) / (0.4 * 100) * 1e6)


def _edit(path, temp, column, value):
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines[1:], 1):
        cols = line.split()
        if int(cols[0]) == temp:
            cols[column] = value
            lines[i] = " " + " ".join(cols)
    path.write_text("\n".join(lines) + "\n")


def test_walk_point_in_a_false_state_fails(tmp_path):
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    _edit(d / "down_1.32.txt", 0, 3, "1.02")
    with pytest.raises(trim.TrimError, match="working state"):
        trim.walk_points(d, 1.32)


def test_walk_point_missing_fails(tmp_path):
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    path = d / "up_1.2.txt"
    path.write_text("\n".join(ln for ln in path.read_text().splitlines() if not ln.startswith(" 65 ")) + "\n")
    with pytest.raises(trim.TrimError, match="14 of 15"):
        trim.walk_points(d, 1.2)


def test_steps_of_a_known_curve():
    curve = {10: 0.4122, 0: 0.4000, 5: 0.4002, 15: 0.4120}
    assert trim.steps_mv(curve) == [(0, 5, pytest.approx(0.2)), (5, 10, pytest.approx(12.0)),
                                    (10, 15, pytest.approx(-0.2))]
    assert trim.check_steps({0: 0.4000, 5: 0.4002, 10: 0.4001}, 1.2) == pytest.approx(0.2)


@pytest.mark.parametrize("step_mv,passes", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_step_bound_is_2_mv_either_way(step_mv, passes):
    curve = {0: 0.4000, 5: 0.4001, 10: 0.4001 + step_mv * 1e-3, 15: 0.4002 + step_mv * 1e-3}
    if passes:
        assert trim.check_steps(curve, 1.2) == pytest.approx(abs(step_mv))
    else:
        with pytest.raises(trim.TrimError, match="false state"):
            trim.check_steps(curve, 1.2)


def _jump(d, name, from_temp, mv):
    """Every point of one walk from from_temp on moved by mv, as a walk that fell into a false state."""
    path = d / name
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines[1:], 1):
        cols = line.split()
        if abs(int(cols[0]) - trim.T_TRIM) >= abs(from_temp - trim.T_TRIM):
            cols[1] = f"{float(cols[1]) + mv * 1e-3:.6f}"
            lines[i] = " " + " ".join(cols)
    path.write_text("\n".join(lines) + "\n")


def test_a_smooth_walk_passes_and_one_with_a_jump_fails(tmp_path):
    # the down walk at 1.14 V of ss_cold sample 1 on the untuned core: 400.30 mV at 15 C, then 412.64 mV
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    assert trim.walk_points(d, 1.14, 0.40004)[10] == pytest.approx(0.40004)
    _jump(d, "down_1.14.txt", 10, 12.3)
    with pytest.raises(trim.TrimError, match="steps -12.300 mV from 10 to 15 C"):
        trim.walk_points(d, 1.14, 0.40004)


def test_a_walk_false_from_its_first_point_fails_against_the_27c_state(tmp_path):
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    _jump(d, "up_1.2.txt", 30, -10.5)
    with pytest.raises(trim.TrimError, match="from 27 to 30 C"):
        trim.walk_points(d, 1.2, 0.39998)


def test_an_unreleased_start_up_in_a_walk_fails(tmp_path):
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    _edit(d / "down_1.32.txt", 5, 4, "0.26")
    with pytest.raises(trim.TrimError, match="release node y 260.0 mV"):
        trim.walk_points(d, 1.32)
    _edit(d / "down_1.32.txt", 5, 4, "1.20")     # 0.909 of the supply: released
    assert len(trim.walk_points(d, 1.32)) == 21


def test_start_state_checks():
    good = {"vref": 0.4, "xdut.va": 0.59, "xdut.vtop": 0.42, "xdut.xsu.y": 1.32}
    trim.check_start(good, 1.32)
    with pytest.raises(trim.TrimError, match="release node"):
        trim.check_start({**good, "xdut.xsu.y": 1.1}, 1.32)
    with pytest.raises(trim.TrimError, match="vtop_mv"):
        trim.check_start({**good, "xdut.vtop": 1.02}, 1.32)


def test_state_file_read_and_refused(tmp_path):
    path = tmp_path / "state_1.2.txt"
    path.write_text("v(xdut.va)[last] = 5.912345e-01\nv(vref)[last] = 4.000100e-01\n")
    assert trim.read_state(path, ["vref", "xdut.va"]) == {"vref": 0.40001, "xdut.va": 0.5912345}
    with pytest.raises(raw.RawError, match="1 of 3"):
        trim.read_state(path, ["vref", "xdut.va", "xdut.xsu.y"])
    path.write_text("v(xdut.va)[last] = nan\nv(vref)[last] = 4.000100e-01\n")
    with pytest.raises(raw.RawError):
        trim.read_state(path, ["vref", "xdut.va"])
    with pytest.raises(FileNotFoundError):
        trim.read_state(tmp_path / "state_1.32.txt", ["vref"])


SMALL_MACRO = """
.subckt daeref vdd vss trim0 trim1 trim2 trim3 trim4 vref
xsu   vdd vss vbp va        startup
xbuf  va vref vdd vss       follower
Rw    vref out 1k
.ends
.subckt startup vdd vss vbp va
XM1   y  va vss vss sg13_lv_nmos w=1u l=1u $ a device
+ ng=1
XR1   vdd n1 vss rppd w=1u l=10u b=0
XR2   n1  y  vss rppd w=1u l=10u b=0
C1    y   vss 1f
XC    vbp vss cap_cmim w=7u l=7u
XQ    vbp va vss vss npn13G2 Nx=1
.ends
.subckt follower in out vdd vss
XM2   vdd in out vss sg13_lv_nmos w=1u l=1u
.ends
"""


def test_seed_nodes_are_the_device_nodes_by_their_deck_names():
    assert trim.seed_nodes(SMALL_MACRO) == ["vref", "xdut.va", "xdut.vbp", "xdut.vtop", "xdut.xsu.y"]
    with pytest.raises(trim.TrimError, match="no subcircuit daeref"):
        trim.seed_nodes(".subckt other a b\n.ends\n")


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------
def test_search_deck_is_one_transient_at_the_trim_temperature(tmp_path):
    text = trim.search_deck(tmp_path, "h.spice", "n.spice", ["xdut.va"])
    end = trim.state_end_us(len(trim.STATE_SUPPLIES) - 1, trim.hold_end_us(trim.HOLDS - 1))
    stops = trim.HOLDS + len(trim.STATE_SUPPLIES) - 1
    assert text.count("tran ") == 1 and f"option temp = {trim.T_TRIM}" in text
    assert f"tran {trim.STEP_NS}n {end:g}u" in text
    assert text.count("stop when time = ") == stops and text.count("\nresume") == stops
    assert "dc " not in text and "optran" not in text


def test_hold_is_ten_tap_time_constants_and_the_still_window():
    assert trim.HOLD_US >= 10 * trim.TAP_SOURCE_KOHM * 1e3 * trim.TAP_PF * 1e-12 * 1e6 + trim.SETTLE_US
    assert trim.TAP_PF >= 3.3 and trim.TAP_SOURCE_KOHM >= 300


def test_state_holds_follow_the_search_with_slow_supply_edges(tmp_path):
    text = trim.search_deck(tmp_path, "h.spice", "n.spice", ["xdut.va"])
    start = trim.hold_end_us(trim.HOLDS - 1)
    moves = [ln for ln in text.splitlines() if ln.startswith("alter @vsup[pwl]")]
    assert len(moves) == len(trim.STATE_SUPPLIES) - 1
    for k, line in enumerate(moves):
        corners = line.split("[")[2].split()
        t_edge, t_end = float(corners[2][:-1]), float(corners[4][:-1])
        assert t_edge == pytest.approx(trim.state_end_us(k, start))
        assert t_end - t_edge == pytest.approx(trim.SUPPLY_EDGE_US)
        assert [float(corners[3]), float(corners[5])] == list(trim.STATE_SUPPLIES[k:k + 2])
    for vdd in trim.STATE_SUPPLIES:
        assert f"print v(xdut.va)[last] > state_{vdd:g}.txt" in text
    assert sorted(trim.STATE_SUPPLIES) == sorted(trim.SUPPLIES)


def test_pin_edges_are_ramps_through_1k(tmp_path):
    text = trim.search_deck(tmp_path, "h.spice", "n.spice")
    assert all(f"Rt{b} b{b} trim{b} 1k" in text for b in range(5))
    search = [ln for ln in text.splitlines() if ln.startswith("alter @vb")][:5 * trim.HOLDS]
    for line in search:
        corners = line.split("[")[2].split()
        t_edge, t_end = float(corners[2][:-1]), float(corners[4][:-1])
        assert t_end - t_edge == pytest.approx(trim.EDGE_US)


def test_every_walk_starts_from_a_reset(tmp_path):
    for vdd in trim.SUPPLIES:
        lines = trim.sweep_deck(tmp_path, "h.spice", "n.spice", 12, vdd).splitlines()
        walks = [i for i, ln in enumerate(lines) if ln.startswith("dc temp")]
        assert [lines[i] for i in walks] == ["dc temp 30 100 5", "dc temp 25 0 -5"]
        for i in walks:
            assert lines[i - 8] == "reset" and lines[i - 7] == trim.OPTRAN
            assert lines[i - 6] == f"alter Vsup dc = {vdd}"


def test_walk_fallback_transient_outlasts_the_start_up():
    # optran FLAGS(3) STEP STOP RAMP: ngspice's own search first, then a transient ten times the slowest start-up
    word, *flags, step, stop, ramp = trim.OPTRAN.split()
    assert word == "optran" and flags == ["1", "1", "1"] and ramp == "0"
    seconds = {"u": 1e-6, "n": 1e-9}
    assert float(stop[:-1]) * seconds[stop[-1]] >= 10 * 16.1e-6
    assert float(step[:-1]) * seconds[step[-1]] <= float(stop[:-1]) * seconds[stop[-1]] / 100


def test_walk_sets_supply_and_pins_after_each_reset(tmp_path):
    for vdd in trim.SUPPLIES:
        text = trim.sweep_deck(tmp_path, "h.spice", "n.spice", 12, vdd)
        assert text.count(f"alter Vsup dc = {vdd}") == 2
        assert f"wrdata up_{vdd}.txt" in text and f"wrdata down_{vdd}.txt" in text
        assert text.count(f"alter Vb2 dc = {vdd}") == 2 and text.count("alter Vb0 dc = 0") == 2
        assert ".nodeset" not in text


def test_walks_start_from_their_own_supply_state(tmp_path):
    state = {"xdut.va": 0.5912345678, "vref": 0.4001}
    text = trim.sweep_deck(tmp_path, "h.spice", "n.spice", 12, 1.32, state)
    assert ".nodeset v(vref)=0.4001" in text and ".nodeset v(xdut.va)=0.591234568" in text
    assert text.index(".nodeset") < text.index(".control")


def test_code_deck_is_one_dc_point_with_its_pins():
    text = trim.code_dc_deck(Path("/r"), "h.spice", "n.spice", 5)
    assert "dc temp 27 27 1" in text and "wrdata code5.txt" in text
    assert "Vb0 b0 0 dc 1.2" in text and "Vb1 b1 0 dc 0" in text and "Vb2 b2 0 dc 1.2" in text


# ------------------------------------------------------------
# bench, with ngspice replaced by the cases' tables
# ------------------------------------------------------------
def _state_file(d, deck, vdd, vref, y=None, vtop=0.42):
    """A state file as the deck prints it: every node that its print line names, 0.5 V but for the nodes
    that the state checks read."""
    line = next(ln for ln in deck.splitlines() if ln.startswith("print") and f"> state_{vdd:g}.txt" in ln)
    values = {v[2:-len(")[last]")]: 0.5 for v in line.split()[1:-2]}
    values.update({"vref": vref, "xdut.va": 0.59, "xdut.vtop": vtop, "xdut.xsu.y": vdd if y is None else y})
    (d / f"state_{vdd:g}.txt").write_text("".join(f"v({n})[last] = {v:e}\n" for n, v in values.items()))


def _bench(tmp_path, monkeypatch, codes, sweeps=CASES / "trim_sweeps_worst_high_supply", search_fails=False,
           stop_us=None, states_fail=False, state_y=None, **transient):
    """trim.main with ngspice replaced: the search transient and its states come from the code table, the
    walks from a case."""
    calls = []
    cols = ["time", "v(vref)", "v(xdut.va)", "v(xdut.vtop)"] + [f"v(b{b})" for b in range(5)]

    def fake_run(d, name, text, **kw):
        calls.append(name)
        (d / name).write_text(text)
        if name == "trim_search.sp":
            if search_fails:
                raise RuntimeError("ngspice exited 1 on trim_search.sp")
            t = search_transient(codes, **transient)
            if stop_us is not None:
                t = {k: v[t["time"] < stop_us * 1e-6] for k, v in t.items()}
            np.savetxt(d / "search.txt", np.column_stack([t[c] for c in cols]), header=" ".join(cols), comments="")
            chosen = measure.nearest_code(dict(trim.search(codes.get)), trim.TARGET_V)
            start = trim.hold_end_us(trim.HOLDS - 1)
            for k, vdd in enumerate(trim.STATE_SUPPLIES):
                if t["time"][-1] * 1e6 >= trim.state_end_us(k, start) - 1e-3:
                    _state_file(d, text, vdd, codes[chosen], state_y)
        elif name == "trim_states.sp":
            if states_fail:
                raise RuntimeError("ngspice exited 1 on trim_states.sp")
            code = int(text.split("let chosen = ")[1].split()[0])
            t = np.arange(0.0, trim.state_end_us(2, trim.POWERUP_US) + 1e-9, 0.25)
            pins = np.zeros((5, len(t)))
            for k, vdd in enumerate(trim.STATE_SUPPLIES):
                on = t > (trim.POWERUP_US if k == 0 else trim.state_end_us(k - 1, trim.POWERUP_US))
                for b in range(5):
                    pins[b, on] = vdd * ((code >> b) & 1)
                _state_file(d, text, vdd, codes[code], state_y)
            table = np.column_stack([t * 1e-6, np.full_like(t, codes[code]), np.full_like(t, 0.59),
                                     np.full_like(t, 0.42)] + list(pins))
            np.savetxt(d / "states.txt", table, header=" ".join(cols), comments="")
        elif name.startswith("trim_code"):
            code = int(name[len("trim_code"):-3])
            va = transient.get("va", 0.59)
            (d / f"code{code}.txt").write_text(" temp-sweep v(vref) v(xdut.va) v(xdut.vtop)\n"
                                               f" 27 {codes[code]} {va} 0.42\n")
        elif name.startswith("trim_sweep_") and sweeps.is_dir():
            vdd = name[len("trim_sweep_"):-3]
            for f in sweeps.glob(f"*_{vdd}.txt"):
                shutil.copy(f, d)

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setattr(trim.ngspice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return calls


SWEEPS = [f"trim_sweep_{vdd:g}.sp" for vdd in trim.SUPPLIES]


def figures(out):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.splitlines() if " = " in ln)}


@pytest.mark.parametrize("name,want,distinct", [("nearer_above.txt", 13, 5), ("nearer_below.txt", 12, 6)])
def test_bench_trims_to_the_nearest_code(tmp_path, monkeypatch, capsys, name, want, distinct):
    codes = read_codes(name)
    calls = _bench(tmp_path, monkeypatch, codes)
    assert trim.main() == 0
    f = figures(capsys.readouterr().out)
    assert calls == ["trim_search.sp"] + SWEEPS and f["walks_seeded"] == 1
    assert f["code"] == want and f["vref_trim27_mv"] == pytest.approx(codes[want] * 1e3, abs=1e-4)
    assert f["codes_from_reset"] == 0 and f["codes_read"] == distinct
    assert f["vref_code16_mv"] == pytest.approx(codes[16] * 1e3, abs=1e-4)
    assert f["vref_error_pct"] == pytest.approx(0.45, abs=1e-4)
    assert f["vref_error_signed_pct"] == pytest.approx(-0.45, abs=1e-4)
    assert ("alter Vb0 dc = 1.32" in (tmp_path / "trim_sweep_1.32.sp").read_text()) == bool(want & 1)
    for vdd in trim.SUPPLIES:
        assert f".nodeset v(xdut.xsu.y)={vdd:g}\n" in (tmp_path / f"trim_sweep_{vdd:g}.sp").read_text()


def test_bench_error_of_both_cases(tmp_path, monkeypatch, capsys):
    _bench(tmp_path, monkeypatch, read_codes("nearer_above.txt"), sweeps=CASES / "trim_sweeps_worst_low_supply")
    assert trim.main() == 0
    f = figures(capsys.readouterr().out)
    assert f["vref_error_signed_pct"] == pytest.approx(0.45, abs=1e-4)
    assert f["vref_error_1.32v_pct"] == pytest.approx(0.30, abs=1e-4)


def test_bench_of_a_falling_code_fails(tmp_path, monkeypatch, capsys):
    calls = _bench(tmp_path, monkeypatch, read_codes("not_monotonic.txt"))
    assert trim.main() == 1
    out = capsys.readouterr().out
    assert "not monotonic" in out and "code =" not in out
    assert calls == ["trim_search.sp"]


def test_a_false_state_in_the_transient_fails_without_a_re_solve(tmp_path, monkeypatch, capsys):
    calls = _bench(tmp_path, monkeypatch, read_codes("nearer_above.txt"), vtop=1.02)
    assert trim.main() == 1
    assert "left the working state" in capsys.readouterr().out
    assert calls == ["trim_search.sp"]


def test_a_moving_code_fails_without_a_re_solve(tmp_path, monkeypatch, capsys):
    calls = _bench(tmp_path, monkeypatch, read_codes("nearer_above.txt"), move_uv=20.0)
    assert trim.main() == 1
    assert "moved 20.00 uV" in capsys.readouterr().out
    assert calls == ["trim_search.sp"]


def test_a_failed_transient_goes_to_the_dc_search(tmp_path, monkeypatch, capsys):
    calls = _bench(tmp_path, monkeypatch, read_codes("nearer_below.txt"), search_fails=True)
    assert trim.main() == 0
    f = figures(capsys.readouterr().out)
    assert calls == ["trim_search.sp"] + [f"trim_code{c}.sp" for c in (16, 8, 12, 14, 13, 11)] + ["trim_states.sp"] + SWEEPS
    assert f["codes_from_reset"] == 6 and f["code"] == 12
    assert "exited 1" in (tmp_path / "trim_search_failed.txt").read_text()


def test_a_transient_stopped_early_goes_to_the_dc_search(tmp_path, monkeypatch, capsys):
    # ngspice stopped on 'timestep too small' inside hold 2 and still exited 0
    calls = _bench(tmp_path, monkeypatch, read_codes("nearer_below.txt"), stop_us=55.53)
    assert trim.main() == 0
    f = figures(capsys.readouterr().out)
    assert calls == ["trim_search.sp"] + [f"trim_code{c}.sp" for c in (16, 8, 12, 14, 13, 11)] + ["trim_states.sp"] + SWEEPS
    assert f["codes_from_reset"] == 6 and f["code"] == 12
    assert "stopped at 55.5" in (tmp_path / "trim_search_failed.txt").read_text()


def test_a_false_state_in_a_dc_solve_fails(tmp_path, monkeypatch, capsys):
    calls = _bench(tmp_path, monkeypatch, read_codes("nearer_below.txt"), search_fails=True, va=0.05)
    assert trim.main() == 1
    out = capsys.readouterr().out
    assert "error: trim: code 16" in out and "va_mv" in out and "code =" not in out
    assert calls == ["trim_search.sp", "trim_code16.sp"]


def test_a_false_state_in_a_walk_fails(tmp_path, monkeypatch, capsys):
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    _edit(d / "up_1.14.txt", 100, 2, "0.05")
    run = tmp_path / "run"
    run.mkdir()
    _bench(run, monkeypatch, read_codes("nearer_above.txt"), sweeps=d)
    assert trim.main() == 1
    out = capsys.readouterr().out
    assert "up sweep at 1.14 V left the working state" in out and "vref_error_pct" not in out


@pytest.mark.parametrize("garble", ["text", "short_row", "empty"])
def test_a_garbled_walk_is_an_error_line(tmp_path, monkeypatch, capsys, garble):
    d = copy_case(tmp_path, "trim_sweeps_worst_high_supply")
    path = d / "down_1.2.txt"
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[3] = " 15 0.4o0 0.58 0.42"
    elif garble == "short_row":
        lines[3] = " 15 0.40000"
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    run = tmp_path / "run"
    run.mkdir()
    _bench(run, monkeypatch, read_codes("nearer_above.txt"), sweeps=d)
    assert trim.main() == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1].startswith("error: trim:") and "down_1.2.txt" in out[-1]


def test_a_walk_not_written_is_an_error_line(tmp_path, monkeypatch, capsys):
    _bench(tmp_path, monkeypatch, read_codes("nearer_above.txt"), sweeps=tmp_path / "none")
    assert trim.main() == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("error: trim:")


def test_states_of_a_transient_stopped_in_its_state_holds_come_from_their_own_run(tmp_path, monkeypatch, capsys):
    codes = read_codes("nearer_above.txt")
    start = trim.hold_end_us(trim.HOLDS - 1)
    calls = _bench(tmp_path, monkeypatch, codes, stop_us=trim.state_end_us(1, start) - 2)
    assert trim.main() == 0
    f = figures(capsys.readouterr().out)
    assert calls == ["trim_search.sp", "trim_states.sp"] + SWEEPS
    assert f["codes_from_reset"] == 0 and f["walks_seeded"] == 1 and f["code"] == 13
    assert "let chosen = 13" in (tmp_path / "trim_states.sp").read_text()
    assert ".nodeset v(xdut.xsu.y)=1.32" in (tmp_path / "trim_sweep_1.32.sp").read_text()


def test_walks_without_states_start_from_ngspice_search(tmp_path, monkeypatch, capsys):
    codes = read_codes("nearer_above.txt")
    calls = _bench(tmp_path, monkeypatch, codes, stop_us=trim.hold_end_us(trim.HOLDS - 1) + 1, states_fail=True)
    assert trim.main() == 0
    f = figures(capsys.readouterr().out)
    assert calls == ["trim_search.sp", "trim_states.sp"] + SWEEPS and f["walks_seeded"] == 0
    assert ".nodeset" not in (tmp_path / "trim_sweep_1.14.sp").read_text()
    assert f["vref_error_pct"] == pytest.approx(0.45, abs=1e-4)


def test_a_state_with_the_start_up_not_released_fails(tmp_path, monkeypatch, capsys):
    calls = _bench(tmp_path, monkeypatch, read_codes("nearer_above.txt"), state_y=0.26)
    assert trim.main() == 1
    assert "release node y" in capsys.readouterr().out
    assert calls == ["trim_search.sp"]
