# ============================================================
# layout_rules.py  latch-up and wide-line spacing on a GDS
# ============================================================
"""Layout rules outside the kit's KLayout deck, measured on a built GDS.

Usage: python -m daeref.layout_rules LAYOUT.gds [CELL] [--netlist NETLIST]
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

# ------------------------------------------------------------
# Layers and rules (IHP SG13G2)
# ------------------------------------------------------------
ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)

LU_STEP = 0.2   # sampling pitch inside N+ areas, um; every vertex is sampled too


@dataclass(frozen=True)
class WideRule:
    layer: tuple
    wide: float        # a line is wide above this width
    space: float       # least space beside it over a run above run
    run: float
    huge: float        # above this width and run, huge_space applies
    huge_space: float


WIDE_RULES = {
    "m1": WideRule(METAL1, 0.30, 0.22, 1.0, 10.0, 0.60),
    "m2": WideRule(METAL2, 0.39, 0.24, 1.0, 10.0, 0.60),
}
SEARCH = 5.0   # how far beside a wide line spaces are looked for, um


class RuleError(ValueError):
    """The layout cannot give the figure."""


# ------------------------------------------------------------
# Reading
# ------------------------------------------------------------
def load(path: str | Path, cell: str | None = None) -> dict:
    """Flat polygons of the top cell (or the named one) by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as e:  # gdstk raises plain errors on a damaged stream
        raise RuleError(f"{path} is not a readable GDS: {e}") from e
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    else:
        found = [c for c in library.cells if c.name == cell]
        if not found:
            raise RuleError(f"no cell {cell} in {path}")
        top = found[0]
    layers: dict = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def _merged(polygons, layer=0):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", layer=layer)


def _minus(a, b):
    if not a:
        return []
    if not b:
        return a
    return gdstk.boolean(a, b, "not")


def _and(a, b):
    if not a or not b:
        return []
    return gdstk.boolean(a, b, "and")


# ------------------------------------------------------------
# LU.b: N+ outside an n-well to the nearest substrate tie
# ------------------------------------------------------------
def nplus_and_ties(layers: dict):
    activ = _merged(layers.get(ACTIV, []))
    psd = _merged(layers.get(PSD, []))
    nwell = _merged(layers.get(NWELL, []))
    outside = _minus(activ, nwell)
    nplus = _minus(outside, psd)
    ties = _and(outside, psd)
    return nplus, ties


def _segments(polygons) -> np.ndarray:
    rows = []
    for polygon in polygons:
        p = polygon.points
        rows.append(np.hstack([p, np.roll(p, -1, axis=0)]))
    return np.vstack(rows)


def _samples(polygon: gdstk.Polygon, step: float) -> np.ndarray:
    (x1, y1), (x2, y2) = polygon.bounding_box()
    xs = np.arange(x1, x2 + step / 2, step)
    ys = np.arange(y1, y2 + step / 2, step)
    grid = np.array([(x, y) for x in np.append(xs, x2) for y in np.append(ys, y2)])
    inside = np.array(gdstk.inside(grid, [polygon]), dtype=bool)
    return np.vstack([polygon.points, grid[inside]])


def _distance_to_segments(points: np.ndarray, segments: np.ndarray) -> np.ndarray:
    a, b = segments[:, :2], segments[:, 2:]
    ab = b - a
    length2 = np.maximum(np.sum(ab * ab, axis=1), 1e-18)
    out = np.empty(len(points))
    for i in range(0, len(points), 2048):
        p = points[i:i + 2048, None, :]
        t = np.clip(np.sum((p - a) * ab, axis=2) / length2, 0.0, 1.0)
        nearest = a + t[..., None] * ab
        out[i:i + 2048] = np.sqrt(np.min(np.sum((p - nearest) ** 2, axis=2), axis=1))
    return out


def lu_b_um(layers: dict, step: float = LU_STEP) -> float:
    """Largest distance from a point of N+ (active outside n-well and pSD) to a substrate tie."""
    nplus, ties = nplus_and_ties(layers)
    if not nplus:
        raise RuleError("no N+ area outside an n-well")
    if not ties:
        raise RuleError("no substrate tie (pSD active outside an n-well)")
    segments = _segments(ties)
    worst = 0.0
    for polygon in nplus:
        points = _samples(polygon, step)
        d = _distance_to_segments(points, segments)
        in_tie = np.array(gdstk.inside(points, ties), dtype=bool)
        d[in_tie] = 0.0
        worst = max(worst, float(np.max(d)))
    return worst


# ------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------
def _edges(polygons) -> np.ndarray:
    """Axis-parallel boundary edges as rows (axis, position, low, high, normal)."""
    rows = []
    for polygon in polygons:
        p = np.round(polygon.points, 4)
        area2 = np.sum(p[:, 0] * np.roll(p[:, 1], -1) - np.roll(p[:, 0], -1) * p[:, 1])
        turn = 1.0 if area2 > 0 else -1.0  # counter-clockwise: the outside lies to the right
        for (x1, y1), (x2, y2) in zip(p, np.roll(p, -1, axis=0)):
            if x1 == x2 and y1 == y2:
                continue
            if y1 == y2:   # horizontal: outward normal along y
                rows.append((1, y1, min(x1, x2), max(x1, x2), -turn * np.sign(x2 - x1)))
            elif x1 == x2:  # vertical: outward normal along x
                rows.append((0, x1, min(y1, y2), max(y1, y2), turn * np.sign(y2 - y1)))
            else:
                raise RuleError("a metal edge is not axis-parallel; the wide-line check takes Manhattan layouts")
    return _cancel_twins(np.array(rows, dtype=float).reshape(-1, 5))


def _cancel_twins(edges: np.ndarray) -> np.ndarray:
    """Drop the parts of edges that lie on an edge of opposite normal: the cuts that join a hole to its outline."""
    kept = []
    for edge in edges:
        axis, pos, low, high, normal = edge
        twins = edges[(edges[:, 0] == axis) & (edges[:, 1] == pos) & (edges[:, 4] == -normal)
                      & (edges[:, 2] < high) & (edges[:, 3] > low)]
        pieces = [(low, high)]
        for _, _, t_low, t_high, _ in twins:
            pieces = [part for a, b in pieces
                      for part in ((a, min(b, t_low)), (max(a, t_high), b)) if part[1] - part[0] > 1e-4]
        kept += [(axis, pos, a, b, normal) for a, b in pieces]
    return np.array(kept, dtype=float).reshape(-1, 5)


def _wide_part(metal, width: float):
    shrunk = gdstk.offset(metal, -(width / 2 + 0.001), join="miter", use_union=True)
    if not shrunk:
        return []
    return gdstk.offset(shrunk, width / 2 + 0.001, join="miter", use_union=True)


def _boundary_pieces(wide_edge, metal_edges):
    """The parts of a wide region's edge that lie on the metal's own boundary."""
    axis, pos, low, high, normal = wide_edge
    same = metal_edges[(metal_edges[:, 0] == axis) & (np.abs(metal_edges[:, 1] - pos) < 0.002)
                       & (metal_edges[:, 4] == normal)]
    pieces = []
    for _, _, m_low, m_high, _ in same:
        a, b = max(low, m_low), min(high, m_high)
        if b - a > 0.001:
            pieces.append((a, b))
    return pieces


def wide_spacing(layers: dict, rule: WideRule) -> tuple[int, float | None]:
    """Count of spaces beside wide lines that break the rule, and the smallest such space found."""
    metal = _merged(layers.get(rule.layer, []))
    if not metal:
        raise RuleError(f"no shapes on layer {rule.layer}")
    metal_edges = _edges(metal)
    violations, smallest = 0, None
    for limit_width, space in ((rule.wide, rule.space), (rule.huge, rule.huge_space)):
        run_needed = rule.run if limit_width == rule.wide else rule.huge
        wide = _wide_part(metal, limit_width)
        if not wide:
            continue
        for edge in _edges(wide):
            axis, pos, _, _, normal = edge
            for low, high in _boundary_pieces(edge, metal_edges):
                facing = metal_edges[(metal_edges[:, 0] == axis) & (metal_edges[:, 4] == -normal)]
                gap = (facing[:, 1] - pos) * normal
                run = np.minimum(facing[:, 3], high) - np.maximum(facing[:, 2], low)
                near = (gap > 0.0005) & (gap < SEARCH) & (run > run_needed + 1e-6)
                if not np.any(near):
                    continue
                g = float(np.min(gap[near]))
                if limit_width == rule.wide:
                    smallest = g if smallest is None else min(smallest, g)
                violations += int(np.sum(gap[near] < space - 1e-6))
    return violations, smallest


# ------------------------------------------------------------
# Command
# ------------------------------------------------------------
def measure(path: str | Path, cell: str | None = None) -> dict:
    layers = load(path, cell)
    figures = {"lu_b_um": lu_b_um(layers)}
    for name, rule in WIDE_RULES.items():
        count, smallest = wide_spacing(layers, rule)
        figures[f"{name}_wide_violations"] = count
        if smallest is None:
            raise RuleError(f"no space found within {SEARCH} um beside a wide {name} line")
        figures[f"{name}_wide_min_space_um"] = smallest
    return figures


def check_netlist(path: str | Path, cell: str) -> None:
    """The netlist must define the cell measured, so the figures belong to the circuit the run signs off."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise RuleError(f"can't read the netlist {path}: {e}") from e
    if not any(line.split()[:2] == [".subckt", cell] for line in text.lower().splitlines() if line.strip()):
        raise RuleError(f"the netlist {path} does not define {cell}")


def main(argv: list[str]) -> int:
    netlist = None
    if "--netlist" in argv:
        i = argv.index("--netlist")
        netlist = argv[i + 1] if i + 1 < len(argv) else ""
        argv = argv[:i] + argv[i + 2:]
    if not argv:
        print("usage: python -m daeref.layout_rules LAYOUT.gds [CELL] [--netlist NETLIST]", file=sys.stderr)
        return 2
    cell = argv[1] if len(argv) > 1 else None
    try:
        if netlist is not None:
            if cell is None:
                raise RuleError("--netlist needs the cell's name")
            check_netlist(netlist, cell)
        figures = measure(argv[0], cell)
    except RuleError as e:
        print(f"error: layout_rules: {e}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
