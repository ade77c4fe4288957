# ============================================================
# test_gmid.py  gm/ID lookup and committed tables
# ============================================================
from pathlib import Path

import pytest

from daeref import gmid

CASES = Path(__file__).parent / "cases"


def test_lookup_reads_the_branch_above_the_peak():
    t = gmid.Table.load(CASES / "gmid_small.csv", "nmos")
    p = t.at_gm_id(1.0, 15.0, vds=0.3)
    assert p["vgs"] == pytest.approx(0.25)
    assert p["id_w"] == pytest.approx(0.65)
    # width that carries 1 uA at 0.65 A/m: 1.538 um (a factor of 2 in either term fails)
    assert t.width_for(1.0, 15.0, 1e-6, vds=0.3) == pytest.approx(1e-6 / 0.65 * 1e6, rel=1e-9)
    assert t.width_for(1.0, 15.0, 2e-6, vds=0.3) == pytest.approx(2 * 1e-6 / 0.65 * 1e6, rel=1e-9)


def test_lookup_refuses_outside_and_unknown():
    t = gmid.Table.load(CASES / "gmid_small.csv", "nmos")
    with pytest.raises(ValueError):
        t.at_gm_id(1.0, 25.0, vds=0.3)
    with pytest.raises(KeyError):
        t.at_gm_id(2.0, 15.0, vds=0.3)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.Table.load(tmp_path / "none.csv", "nmos")
    (tmp_path / "bad.csv").write_text("l_um,vgs\n1,0.2\n")
    with pytest.raises(ValueError):
        gmid.Table.load(tmp_path / "bad.csv", "nmos")


@pytest.mark.parametrize("dev", ["nmos", "pmos"])
def test_committed_tables_are_physical(dev):
    t = gmid.load(dev)
    for l in gmid.LENGTHS_UM:
        # weak-inversion gm/ID of a bulk MOS lies near 1/(n V_T): 25..38 /V at 27 C
        peak = max(t._curve(l, 0.3)["gm_id"])
        assert 25 < peak < 38
    # a longer device needs a wider channel for the same current at the same gm/ID
    assert t.width_for(4.0, 12, 1e-6) == pytest.approx(2 * t.width_for(2.0, 12, 1e-6), rel=0.15)
    # strong inversion needs more gate drive than weak
    assert t.vgs_for(1.0, 8) > t.vgs_for(1.0, 20)


def test_sweep_matches_committed_table():
    """One length of a fresh sweep agrees with the committed table (the generator and the file agree)."""
    rows = [r for r in gmid.sweep("nmos") if r["l_um"] == 1.0 and r["vds"] == 0.3]
    t = gmid.load("nmos")
    ref = t._curve(1.0, 0.3)
    fresh = {round(r["vgs"], 4): r["id_w"] for r in rows}
    for vgs, idw in zip(ref["vgs"], ref["id_w"]):
        assert fresh[round(vgs, 4)] == pytest.approx(idw, rel=1e-4)
