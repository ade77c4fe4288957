# ============================================================
# test_trim.py  trim bench: code sequence, table, decks
# ============================================================
import numpy as np
import pytest

from daeref import raw, trim


# ------------------------------------------------------------
# code sequence
# ------------------------------------------------------------
def _level(wave, t):
    ts, vs = zip(*wave)
    return float(np.interp(t, ts, vs))


def test_every_code_once():
    assert sorted(trim.GRAY) == list(range(32))


def test_one_pin_a_step():
    steps = [bin(a ^ b).count("1") for a, b in zip(trim.GRAY, trim.GRAY[1:])]
    assert steps == [1] * 31


def test_binary_order_fails_the_one_pin_rule():
    codes = list(range(32))
    steps = [bin(a ^ b).count("1") for a, b in zip(codes, codes[1:])]
    assert max(steps) == 5


def test_pins_hold_each_code_at_its_plateau_end():
    waves = trim.pin_waves()
    for k, code in enumerate(trim.GRAY):
        end = trim.plateau_end_us(k)
        got = sum(1 << b for b in range(5) if _level(waves[b], end) > 0.6)
        assert got == code
        assert all(_level(waves[b], end) in (0.0, 1.2) for b in range(5))


def test_pins_are_low_through_the_power_up():
    waves = trim.pin_waves()
    assert all(_level(waves[b], t) == 0.0 for b in range(5) for t in np.linspace(0, trim.POWERUP_US, 41))


def test_pin_edges_are_not_steps():
    for wave in trim.pin_waves().values():
        ts = [t for t, _ in wave]
        assert all(b - a > 0 for a, b in zip(ts, ts[1:]))


# ------------------------------------------------------------
# code table
# ------------------------------------------------------------
def _transient(vref_of, va=0.59, vtop=0.42, settle_uv=0.0, stop=None):
    """A transient table that holds vref_of(code) on each plateau, with an optional late move."""
    stop = trim.plateau_end_us(31) if stop is None else stop
    t = np.arange(0.0, stop + 1e-9, 0.5)
    v = np.zeros_like(t)
    for k, code in enumerate(trim.GRAY):
        start = 0.0 if k == 0 else trim.plateau_end_us(k - 1)
        on = (t > start) & (t <= trim.plateau_end_us(k))
        v[on] = vref_of(code)
    last = t > trim.plateau_end_us(31) - 1.0
    v[last] += settle_uv * 1e-6
    return {"time": t * 1e-6, "v(vref)": v,
            "v(xdut.va)": np.full_like(t, va), "v(xdut.vtop)": np.full_like(t, vtop)}


def test_table_puts_each_code_in_its_place():
    vref, move = trim.code_table(_transient(lambda c: 0.38 + 0.001 * c))
    assert vref == pytest.approx(0.38 + 0.001 * np.arange(32))
    assert move == pytest.approx(0.0, abs=1e-6)


def test_table_reports_a_code_still_moving():
    _, move = trim.code_table(_transient(lambda c: 0.4, settle_uv=20.0))
    assert move == pytest.approx(20.0, rel=1e-6)


def test_table_of_a_false_state_fails():
    with pytest.raises(RuntimeError):
        trim.code_table(_transient(lambda c: 0.4, vtop=1.02))


def test_table_of_a_short_transient_fails():
    with pytest.raises(raw.RawError):
        trim.code_table(_transient(lambda c: 0.4, stop=trim.plateau_end_us(30)))


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------
def test_codes_deck_is_one_transient_at_the_trim_temperature(tmp_path):
    text = trim.codes_deck(tmp_path, "h.spice", "n.spice")
    assert text.count("tran ") == 1 and f"option temp = {trim.T_TRIM}" in text
    assert f"tran 100n {trim.plateau_end_us(31):g}u" in text
    assert "dc " not in text and "optran" not in text


def test_every_sweep_starts_from_a_reset(tmp_path):
    lines = trim.sweep_deck(tmp_path, "h.spice", "n.spice", 12).splitlines()
    sweeps = [i for i, ln in enumerate(lines) if ln.startswith("dc temp")]
    assert len(sweeps) == 2 * len(trim.SUPPLIES)
    for i in sweeps:
        assert lines[i - 7] == "reset" and lines[i - 6].startswith("alter Vsup")


def test_fallback_solves_each_code_from_a_reset(tmp_path):
    lines = trim.codes_dc_deck(tmp_path, "h.spice", "n.spice").splitlines()
    solves = [i for i, ln in enumerate(lines) if ln.startswith("dc temp 27 27 1")]
    assert len(solves) == 32
    assert all(lines[i - 7] == "reset" for i in solves)
    assert all(f"wrdata code{c}.txt " in "\n".join(lines) for c in range(32))


def test_sweep_sets_supply_and_pins_after_each_reset(tmp_path):
    text = trim.sweep_deck(tmp_path, "h.spice", "n.spice", 12)
    for vdd in trim.SUPPLIES:
        assert text.count(f"alter Vsup dc = {vdd}") == 2
        assert f"wrdata up_{vdd}.txt" in text and f"wrdata down_{vdd}.txt" in text
    assert text.count("alter Vb2 dc = 1.32") == 2 and text.count("alter Vb0 dc = 0") == 6


# ------------------------------------------------------------
# bench: when the per-code re-solve runs
# ------------------------------------------------------------
def _bench(tmp_path, monkeypatch, codes_run):
    """Run trim.main with ngspice replaced: codes_run(folder) stands for the code transient."""
    calls = []

    def fake_run(d, name, text, **kw):
        calls.append(name)
        if name == "trim_codes.sp":
            codes_run(d)
        elif name == "trim_codes_dc.sp":
            for c in range(32):
                (d / f"code{c}.txt").write_text(" temp-sweep v(vref) v(xdut.va) v(xdut.vtop)\n"
                                                 f" 27 {0.38 + 0.001 * c} 0.59 0.42\n")

    monkeypatch.setattr(trim.ngspice, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    return calls


def _write_transient(d, t):
    cols = ["time", "v(vref)", "v(xdut.va)", "v(xdut.vtop)"]
    rows = np.column_stack([t[c] for c in cols])
    np.savetxt(d / "codes.txt", rows, header=" ".join(cols), comments="")


def test_a_false_state_in_the_transient_fails_without_a_re_solve(tmp_path, monkeypatch):
    calls = _bench(tmp_path, monkeypatch, lambda d: _write_transient(d, _transient(lambda c: 0.4, vtop=1.02)))
    with pytest.raises(RuntimeError):
        trim.main()
    assert calls == ["trim_codes.sp"]


def test_a_moving_code_fails_without_a_re_solve(tmp_path, monkeypatch):
    calls = _bench(tmp_path, monkeypatch,
                   lambda d: _write_transient(d, _transient(lambda c: 0.38 + 0.001 * c, settle_uv=20.0)))
    assert trim.main() == 1
    assert calls == ["trim_codes.sp"]


def test_a_failed_transient_goes_to_the_re_solve(tmp_path, monkeypatch):
    def fails(d):
        raise RuntimeError("ngspice exited 1 on trim_codes.sp")
    calls = _bench(tmp_path, monkeypatch, fails)
    with pytest.raises(FileNotFoundError):      # the fake writes no sweep tables
        trim.main()
    assert calls[:3] == ["trim_codes.sp", "trim_codes_dc.sp", "trim_sweep.sp"]
    assert "exited 1" in (tmp_path / "trim_codes_failed.txt").read_text()
