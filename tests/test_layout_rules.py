# ============================================================
# test_layout_rules.py  latch-up and wide-line spacing checks
# ============================================================
import gdstk
import pytest

from daeref import layout_rules as rules

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(tmp_path, shapes, name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("top")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def lu(path):
    return rules.lu_b_um(rules.load(path))


def m_spacing(path, name):
    return rules.wide_spacing(rules.load(path), rules.WIDE_RULES[name])


# ------------------------------------------------------------
# LU.b
# ------------------------------------------------------------
def test_lu_exact_distance(tmp_path):
    # N+ from x=0 to 2, tie from x=23: the far edge of the N+ is 23 um away
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))] + tie(23, 0, 24, 2))
    assert lu(path) == pytest.approx(23.0, abs=1e-6)


def test_lu_keeps_rule(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))] + tie(12, 0, 13, 2))
    assert lu(path) == pytest.approx(12.0, abs=1e-6)
    assert lu(path) <= 20


def test_lu_breaks_rule(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))] + tie(30, 0, 31, 2))
    assert lu(path) > 20


def test_lu_nearest_of_two_ties(tmp_path):
    # ties 10 um left and 25 um right of a 1 um N+: the worst point is its right edge, 11 um from the left tie
    path = write(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(-11, 0, -10, 1) + tie(26, 0, 27, 1))
    assert lu(path) == pytest.approx(11.0, abs=1e-6)


def test_lu_interior_point_counts(tmp_path):
    # a long N+ strip with ties at both ends 60 um apart: its middle is 30 um from either
    path = write(tmp_path, [(ACTIV, (0, 0, 60, 1))] + tie(-2, 0, -1, 1) + tie(61, 0, 62, 1))
    assert lu(path) == pytest.approx(31.0, abs=rules.LU_STEP)


def test_lu_ignores_active_in_nwell(tmp_path):
    # a P+ device in a well far away is no N+ outside a well
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2)), (ACTIV, (100, 0, 102, 2)), (PSD, (99, -1, 103, 3)),
                            (NWELL, (98, -2, 104, 4))] + tie(5, 0, 6, 2))
    assert lu(path) == pytest.approx(5.0, abs=1e-6)


def test_lu_no_tie_fails(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))])
    with pytest.raises(rules.RuleError):
        lu(path)


# ------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------
def test_m1_wide_line_too_close(tmp_path):
    # a 1 um line and a neighbour 0.2 um away over 5 um: one space under 0.22
    path = write(tmp_path, [(METAL1, (0, 0, 1, 5)), (METAL1, (1.2, 0, 1.4, 5))])
    assert m_spacing(path, "m1") == (1, pytest.approx(0.2, abs=1e-4))


def test_m1_wide_line_kept(tmp_path):
    path = write(tmp_path, [(METAL1, (0, 0, 1, 5)), (METAL1, (1.25, 0, 1.45, 5))])
    assert m_spacing(path, "m1") == (0, pytest.approx(0.25, abs=1e-4))


def test_m1_short_run_is_free(tmp_path):
    # the same 0.2 um space over a 0.8 um run is outside the rule
    path = write(tmp_path, [(METAL1, (0, 0, 1, 5)), (METAL1, (1.2, 0, 1.4, 0.8)), (METAL1, (-3.0, 0, -2.0, 5))])
    count, smallest = m_spacing(path, "m1")
    assert count == 0
    assert smallest == pytest.approx(2.0, abs=1e-4)


def test_m1_narrow_lines_are_free(tmp_path):
    path = write(tmp_path, [(METAL1, (0, 0, 0.28, 5)), (METAL1, (0.48, 0, 0.68, 5)), (METAL1, (5, 0, 6, 5)),
                            (METAL1, (7, 0, 8, 5))])
    assert m_spacing(path, "m1") == (0, pytest.approx(1.0, abs=1e-4))


def test_m1_huge_line_needs_0p6(tmp_path):
    # a 12 um wide plate with a line 0.5 um away over 12 um: under the 0.6 um rule
    path = write(tmp_path, [(METAL1, (0, 0, 12, 12)), (METAL1, (12.5, 0, 12.7, 12))])
    count, smallest = m_spacing(path, "m1")
    assert count == 1
    assert smallest == pytest.approx(0.5, abs=1e-4)


def test_m2_threshold_differs(tmp_path):
    # 0.23 um beside a wide line: legal on Metal1 (0.22), not on Metal2 (0.24)
    shapes = [(0, 0, 1, 5), (1.23, 0, 1.43, 5)]
    path = write(tmp_path, [(METAL1, s) for s in shapes] + [(METAL2, s) for s in shapes])
    assert m_spacing(path, "m1")[0] == 0
    assert m_spacing(path, "m2")[0] == 1


def test_m2_line_of_0p38_is_not_wide(tmp_path):
    path = write(tmp_path, [(METAL2, (0, 0, 0.38, 5)), (METAL2, (0.6, 0, 0.8, 5)), (METAL2, (3, 0, 4, 5)),
                            (METAL2, (4.5, 0, 5, 5))])
    assert m_spacing(path, "m2") == (0, pytest.approx(0.5, abs=1e-4))


def test_space_inside_a_ring_counts(tmp_path):
    # a closed ring (a polygon with a hole) with a line 0.2 um inside its wide side
    ring = [(0, 0, 10, 1), (0, 9, 10, 10), (0, 0, 1, 10), (9, 0, 10, 10)]
    path = write(tmp_path, [(METAL1, r) for r in ring] + [(METAL1, (2, 1.2, 8, 1.4))])
    count, smallest = m_spacing(path, "m1")
    assert count == 1
    assert smallest == pytest.approx(0.2, abs=1e-4)


# ------------------------------------------------------------
# Input
# ------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 10)
    assert rules.main([str(path)]) == 1


def test_layout_without_metal_fails(tmp_path):
    path = write(tmp_path, [(ACTIV, (0, 0, 2, 2))] + tie(5, 0, 6, 2))
    assert rules.main([str(path)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 2, 2))] + tie(5, 0, 6, 2)
    shapes += [(METAL1, (0, 0, 1, 5)), (METAL1, (1.5, 0, 1.7, 5)), (METAL2, (0, 0, 1, 5)), (METAL2, (1.2, 0, 1.4, 5))]
    assert rules.main([str(write(tmp_path, shapes))]) == 0
    out = capsys.readouterr().out
    assert "lu_b_um = 5\n" in out
    assert "m1_wide_violations = 0\n" in out
    assert "m1_wide_min_space_um = 0.5\n" in out
    assert "m2_wide_violations = 1\n" in out
    assert "m2_wide_min_space_um = 0.2\n" in out


def test_netlist_must_define_the_cell(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 2))] + tie(5, 0, 6, 2)
    shapes += [(METAL1, (0, 0, 1, 5)), (METAL1, (1.5, 0, 1.7, 5)), (METAL2, (0, 0, 1, 5)), (METAL2, (1.5, 0, 1.7, 5))]
    path = str(write(tmp_path, shapes))
    good = tmp_path / "good.spice"
    good.write_text("* extracted\n.subckt top a b\n.ends top\n")
    other = tmp_path / "other.spice"
    other.write_text("* extracted\n.subckt another a b\n.ends another\n")
    assert rules.main([path, "top", "--netlist", str(good)]) == 0
    assert rules.main([path, "top", "--netlist", str(other)]) == 1
    assert rules.main([path, "top", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert rules.main([path, "missing", "--netlist", str(good)]) == 1
