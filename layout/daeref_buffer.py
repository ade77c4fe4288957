#!/usr/bin/env python3
# ============================================================
# daeref_buffer.py  drawn output buffer, IHP SG13G2
# ============================================================
"""Draw the output buffer: kit PCells made one at a time by KLayout, placed and wired here with gdstk.

Usage: daeref_buffer.py OUT.gds
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk
import numpy as np

# ------------------------------------------------------------
# Devices: finger width and length in um, fingers, drain gate source
# ------------------------------------------------------------
# Every finger is its own single-gate PCell, so a finger count here is the schematic's w over the finger
# width. LVS merges the fingers of a device back into one.
DEVICES = {
    "MB":  ("pmos", 8.05, 6.0,  2, "ib",   "ib",   "vdd"),
    "MT":  ("pmos", 8.05, 6.0,  6, "tail", "ib",   "vdd"),
    "MBC": ("pmos", 8.05, 6.0,  4, "vcas", "ib",   "vdd"),
    "M12": ("pmos", 8.05, 6.0,  2, "o2",   "ib",   "vdd"),
    "M9":  ("pmos", 0.81, 0.5,  1, "d9",   "o1",   "vdd"),
    "M14": ("pmos", 0.81, 0.5, 12, "out",  "o1",   "s14"),
    "MSW": ("pmos", 4.0,  0.13, 12, "vdd", "d5",   "s14"),   # drawn with s14 as source, on M14's rail
    "MPU": ("pmos", 4.0,  1.0,  1, "o1",   "o1",   "d5"),
    "M7":  ("pmos", 6.0,  6.0,  6, "d5",   "d5",   "vdd"),
    "M8":  ("pmos", 6.0,  6.0,  6, "o1",   "d5",   "vdd"),
    "M1":  ("pmos", 10.0, 1.0,  6, "f1",   "inn",  "tail"),
    "M2":  ("pmos", 10.0, 1.0,  6, "f2",   "inp",  "tail"),
    "M3":  ("nmos", 1.75, 11.0, 12, "f1",  "vbn",  "vss"),
    "M4":  ("nmos", 1.75, 11.0, 12, "f2",  "vbn",  "vss"),
    "M21": ("nmos", 1.75, 11.0,  4, "vbn", "vbn",  "vss"),
    "M5":  ("nmos", 5.0,  1.0,  6, "d5",   "vcas", "f1"),
    "M6":  ("nmos", 5.0,  1.0,  6, "o1",   "vcas", "f2"),
    "M10": ("nmos", 5.4,  4.0,  1, "d9",   "d9",   "vss"),
    "M11": ("nmos", 5.4,  4.0,  1, "o2",   "d9",   "vss"),
    "M13": ("nmos", 8.6,  3.0,  3, "out",  "o2",   "vss"),
    "MPX": ("pmos", 0.3,  10.0, 1, "x",    "vss",  "vdd"),
    "MCX": ("pmos", 5.0,  5.0,  3, "vdd",  "x",    "vdd"),
    "MDX": ("nmos", 1.75, 11.0, 2, "x",    "vbn",  "vss"),
    "MCL": ("nmos", 4.0,  0.5,  4, "out",  "x",    "vss"),
    "MIP": ("pmos", 0.5,  0.5,  1, "xb",   "x",    "vdd"),
    "MIN": ("nmos", 0.5,  0.5,  1, "xb",   "x",    "vss"),
    "MHO": ("pmos", 2.0,  0.13, 1, "o1",   "xb",   "vdd"),
}

# rppd segments, each straight (b=0): width, length, ends
RB_SEGMENTS = [(1.0, 38.5, "vcas", "rb1"), (1.0, 38.5, "rb1", "rb2"), (1.0, 38.5, "rb2", "vbn")]
RA_SEGMENT  = (1.0, 8.0, "o2", "ra")

# cap_cmim: width (x), length (y), top plate, bottom plate; in columns right of the devices, bottom up
CAPS = {
    "CA":  (63.2, 63.2, "ra",   "vss"),
    "CM":  (64.8, 64.8, "out",  "f2"),
    "CBC": (20.0, 133.15, "vcas", "vss"),   # tall and narrow, to fill the column beside Ca and Cm
}
CAP_COLUMNS = [["CA", "CM"], ["CBC"]]

# ------------------------------------------------------------
# Rows, bottom to top; -X is a dummy the size of X
# ------------------------------------------------------------
# (region, tie PCell, tie net, rows)
REGIONS = [
    ("nmos", "ptap1", "vss", [
        "-M13 M13 M13 M13 -M13 -M10 M10 M11 -M11 MCL MCL MCL MCL MIN",
        "-M5 M5 M6 M6 M5 M5 M6 M6 M5 M5 M6 M6 M5 -M5",
        "-M3 M3 M4 M4 M3 M3 M4 M21 M21 M4 M3 M3 M4 M4 M3"
        " M3 M4 M4 M3 M3 M4 M21 M21 M4 M3 M3 M4 M4 M3 -M3 MDX MDX",
    ]),
    # six fingers a side: ABBAAB over BAABBA is exactly common-centroid in x and y
    ("pair", "ntap1", "tail", [
        "-M1 M1 M2 M2 M1 M1 M2 -M2",
        "-M2 M2 M1 M1 M2 M2 M1 -M1",
    ]),
    # mirror load, then MPU, M9 and M14 on o1 and MSW on M14's source rail
    ("load", "ntap1", "vdd", [
        "-M7 M7 M8 M8 M7 M7 M8 M8 M7 M7 M8 M8 M7 -M7",
        "MPU -M9 M9 M14 M14 M14 M14 M14 M14 M14 M14 M14 M14 M14 M14 -M14"
        " MSW MSW MSW MSW MSW MSW MSW MSW MSW MSW MSW MSW",
    ]),
    ("bias", "ntap1", "vdd", [
        "MPX MCX MCX MCX MIP MHO -MB MB MB MT MT MT MBC MBC MBC MBC MT MT MT M12 M12 -M12",
    ]),
]
PMOS_REGIONS = {"pair", "load", "bias"}
LEFT_REGIONS = 3   # stacked left of the capacitors; the rest go above them

# ------------------------------------------------------------
# Rules used in placement, um
# ------------------------------------------------------------
GRID        = 0.005
FINGER_GAP  = 1.30   # active to active between fingers: room for the gate pad
GATE_PAD_DX = 0.60   # gate contact centre, left of the active
STUB_W      = 0.16
RAIL_W      = 0.38
SUPPLY_W    = 1.00
RAIL_SPACE  = 0.62   # clears the wide-line spacing of 0.6 um on Metal1 and Metal2
TIE_W       = 1.00
TIE_CLEAR   = 1.40   # tie active edge to the nearest rail centre
TIE_BREAK   = 2.00   # gap between ring pieces: the n-well ties' nBuLay needs 1.5 um
ROW_CLEAR   = 0.90   # rail centre to the finger's active
REGION_GAP  = 4.00
CAP_GAP     = 8.00   # between Ca and Cm, where Ra lies
TRUNK_W     = 0.50
TRUNK_PITCH = 1.20
SUPPLIES    = {"vdd", "vss"}
WIDE        = SUPPLIES | {"s14"}   # s14 carries the whole output current of M14
LOCAL       = {"s14"}              # one rail within its row, no trunk
QUIET       = {"vdd", "vss", "ib", "tail", "vcas", "vbn"}   # placed between signal wires
EXPOSED     = ["o1", "o2", "f2"]   # first among the signal trunks, so each has quiet neighbours
PORTS       = ["inp", "inn", "out", "vdd", "vss", "ib"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "EXTBlock": (111, 0), "Metal3.label": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(v: float) -> float:
    return round(v / GRID) * GRID


# ------------------------------------------------------------
# PCells through KLayout, one at a time
# ------------------------------------------------------------
MAKER = r"""
import json, os, sys
import klayout.db as db
base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib
name, params, out = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3]
lib = db.Library.library_by_name("SG13_dev")
if lib is None or lib.layout().pcell_declaration(name) is None:
    sys.exit(f"no PCell {name} in SG13_dev")
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name, "SG13_dev", params)
if cell is None or cell.bbox().empty():
    sys.exit(f"PCell {name} {params} came out empty")
top = layout.create_cell("pcell")
top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
top.flatten(True)
options = db.SaveLayoutOptions()
options.add_cell(top.cell_index())
layout.write(out, options)
"""

# a device PCell without contacts is one the kit drew broken
NEEDS_CONTACTS = {"nmos", "pmos", "rppd", "ptap1", "ntap1"}


class PCells:
    def __init__(self, library: gdstk.Library, folder: Path):
        self.library = library
        self.folder = folder
        self.cells: dict[str, gdstk.Cell] = {}
        python = os.environ.get("PYTHON_EXE", "")
        if not python or not Path(python).exists():
            sys.exit("error: PYTHON_EXE must name a Python with the klayout module")
        if not os.environ.get("PDK_ROOT"):
            sys.exit("error: PDK_ROOT is not set")
        self.python = python

    def get(self, name: str, **params) -> gdstk.Cell:
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p").replace("&", "")
        if key in self.cells:
            return self.cells[key]
        out = self.folder / f"{key}.gds"
        # the kit's PCell library writes its preprocessed modules under the temp folder by fixed names, so two
        # builds at once collide there: give each build its own
        env = dict(os.environ, TMPDIR=str(self.folder))
        run = subprocess.run([self.python, "-c", MAKER, name, json.dumps(params), str(out)],
                             capture_output=True, text=True, env=env)
        if run.returncode != 0 or not out.exists():
            sys.exit(f"error: PCell {name} {params} failed: {run.stderr.strip()[-400:]}")
        made = gdstk.read_gds(str(out)).top_level()
        if len(made) != 1:
            sys.exit(f"error: PCell {name} {params} gave {len(made)} top cells")
        cell = made[0]
        if name in NEEDS_CONTACTS and not any((p.layer, p.datatype) == LAYERS["Cont"] for p in cell.polygons):
            sys.exit(f"error: PCell {name} {params} has no contacts (a broken device)")
        cell.name = key
        self.library.add(cell)
        self.cells[key] = cell
        return cell


# ------------------------------------------------------------
# Drawing
# ------------------------------------------------------------
class Block:
    def __init__(self, pcells: PCells, top: gdstk.Cell):
        self.pcells = pcells
        self.top = top
        self.points: dict[str, list[tuple[float, float, str]]] = {}  # net: (x, y, layer) to reach from a trunk
        self.footprint = 0.0

    def rect(self, layer: str, x1, y1, x2, y2):
        number, datatype = LAYERS[layer]
        self.top.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))),
                                     (snap(max(x1, x2)), snap(max(y1, y2))), layer=number, datatype=datatype))

    def place(self, cell: gdstk.Cell, x, y, rotate=False, device=True):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=np.pi / 2 if rotate else 0))
        if device:
            (x1, y1), (x2, y2) = cell.bounding_box()
            self.footprint += (x2 - x1) * (y2 - y1)

    def via(self, x, y, bottom: str, top: str, columns=2, rows=1):
        """A via stack, two cuts side by side unless told otherwise."""
        cell = self.pcells.get("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                               vt1_columns=columns, vt1_rows=rows, vt2_columns=1, vt2_rows=1)
        self.place(cell, x, y, device=False)

        # the stack's own landing pads on the metals in between are under the minimum area
        i, j = METALS.index(bottom) if bottom in METALS else -1, METALS.index(top)
        dx, dy = 0.25 + 0.1 * (columns - 1), 0.25 + 0.1 * (rows - 1)
        for layer in METALS[i + 1:j]:
            self.rect(layer, x - dx, y - dy, x + dx, y + dy)

    def reach(self, net: str, x, y, layer="Metal2"):
        self.points.setdefault(net, []).append((snap(x), snap(y), layer))


def mos_finger(block: Block, kind: str, w: float, l: float, x0: float, y0: float):
    """A single-gate MOS rotated so that its gate runs along x: active x0..x0+w, y0..y0+l+0.68."""
    cell = block.pcells.get(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    block.place(cell, x0 + w, y0, rotate=True)
    xg = x0 - GATE_PAD_DX
    yg = y0 + 0.34 + min(l, 0.5) / 2
    block.rect("GatPoly", xg - 0.15, y0 + 0.34, x0 - 0.1, y0 + 0.34 + min(l, 0.5))
    block.via(xg, yg, "GatPoly", "Metal1", columns=1)
    return {"a": (x0 + w / 2, y0 + 0.15), "b": (x0 + w / 2, y0 + l + 0.53), "g": (xg, yg)}


def stub(block: Block, x, y_from, y_to):
    block.rect("Metal1", x - STUB_W / 2, y_from, x + STUB_W / 2, y_to)


def tie_strip(block: Block, kind: str, x1, y1, x2, y2):
    w, l = x2 - x1, y2 - y1
    block.place(block.pcells.get(kind, w=f"{snap(w):g}u", l=f"{snap(l):g}u"), x1, y1, device=False)


# ------------------------------------------------------------
# Rows and regions
# ------------------------------------------------------------
def parse_row(text: str):
    fingers = []
    for token in text.split():
        dummy = token.startswith("-")
        name = token.lstrip("-")
        kind, w, l, _, drain, gate, source = DEVICES[name]
        fingers.append((None if dummy else name, kind, w, l, drain, gate, source))
    return fingers


def row_rails(fingers, dummy_net):
    below, above = [], []
    for name, _, _, _, drain, gate, source in fingers:
        nets_below = [dummy_net] if name is None else [source, gate]
        for net in nets_below:
            if net not in below:
                below.append(net)
        if name is not None and drain not in above:
            above.append(drain)
    return interleave(below), interleave(above)


def interleave(nets):
    """Signal nets alternate with quiet ones, so no two signals run side by side where it can be avoided."""
    signals = [n for n in nets if n not in QUIET]
    quiet = [n for n in nets if n in QUIET]
    out = []
    while signals or quiet:
        if signals:
            out.append(signals.pop(0))
        if quiet:
            out.append(quiet.pop(0))
    return out


def rail_stack(nets, y_start):
    """Rail centres upwards from y_start (the first rail's lower edge)."""
    ys, y = {}, y_start
    for net in nets:
        width = SUPPLY_W if net in WIDE else RAIL_W
        ys[net] = (y + width / 2, width)
        y += width + RAIL_SPACE
    return ys, y - RAIL_SPACE


def draw_row(block: Block, fingers, x0, y_base, dummy_net, rails_below, rails_above, counts):
    """Fingers left to right; returns where each rail must start and end, by (side, net)."""
    x = x0
    starts, ends = {}, {}
    for name, kind, w, l, drain, gate, source in fingers:
        t = mos_finger(block, kind, w, l, x, y_base)
        if name is None:
            xg, yg = t["g"]
            top = t["b"][1]
            # one Metal1 block joins gate, source and drain: separate tabs leave notches on short gates
            block.rect("Metal1", xg - STUB_W / 2, rails_below[dummy_net][0], xg + STUB_W / 2, top + 0.08)
            block.rect("Metal1", xg - STUB_W / 2, t["a"][1] - 0.08, x + 0.2, top + 0.08)
            block.via(xg, rails_below[dummy_net][0], "Metal1", "Metal2")
            ends[("below", dummy_net)] = max(ends.get(("below", dummy_net), xg), xg)
            starts[("below", dummy_net)] = min(starts.get(("below", dummy_net), xg), xg)
        else:
            counts[name] = counts.get(name, 0) + 1
            for key, net, side in (("a", source, "below"), ("g", gate, "below"), ("b", drain, "above")):
                px, py = t[key]
                ry = (rails_below if side == "below" else rails_above)[net][0]
                stub(block, px, py, ry)
                block.via(px, ry, "Metal1", "Metal2")
                ends[(side, net)] = max(ends.get((side, net), px), px)
                starts[(side, net)] = min(starts.get((side, net), px), px)
        x += w + FINGER_GAP
    return starts, ends


def draw_region(block: Block, region, x_left, y_bottom):
    """A ring of ties with a rung between rows; returns the region's outer box."""
    name, tie, tie_net, rows = region
    parsed = [parse_row(r) for r in rows]
    x_dev = x_left + TIE_W + TIE_CLEAR + GATE_PAD_DX + 0.5
    widths = [sum(f[2] for f in p) + FINGER_GAP * (len(p) - 1) for p in parsed]
    x_right = x_dev + max(widths) + TIE_CLEAR
    rungs = [y_bottom]
    y = y_bottom + TIE_W + TIE_CLEAR
    counts: dict[str, int] = {}
    rails_all = []
    for fingers in parsed:
        below, above = row_rails(fingers, tie_net)
        ys_below, y = rail_stack(below, y - RAIL_W / 2)
        y_base = y + ROW_CLEAR
        height = max(f[3] for f in fingers) + 0.68
        ys_above, y = rail_stack(above, y_base + height + ROW_CLEAR - RAIL_W / 2)
        starts, ends = draw_row(block, fingers, x_dev, y_base, tie_net, ys_below, ys_above, counts)
        for side, ys in (("below", ys_below), ("above", ys_above)):
            for net, (ry, width) in ys.items():
                x1, x2 = starts[(side, net)] - 0.4, ends[(side, net)] + 0.4
                if net in LOCAL:
                    block.rect("Metal2", x1, ry - width / 2, x2, ry + width / 2)
                else:
                    rails_all.append((net, snap(ry), width, x2))
        y += TIE_CLEAR
        rungs.append(y)
        y += TIE_W + TIE_CLEAR
    y_top = rungs[-1] + TIE_W

    # tie ring: full-width strips, side pieces between them, bridged on Metal1
    for yr in rungs:
        tie_strip(block, tie, x_left, yr, x_right + TIE_W, yr + TIE_W)
    for y1, y2 in zip(rungs[:-1], rungs[1:]):
        for xs in (x_left, x_right):
            tie_strip(block, tie, xs, y1 + TIE_W + TIE_BREAK, xs + TIE_W, y2 - TIE_BREAK)
            block.rect("Metal1", xs + 0.1, y1 + 0.5, xs + TIE_W - 0.1, y2 + 0.5)
    block.via(x_left + TIE_W / 2, y_bottom + TIE_W / 2, "Metal1", "Metal2", rows=2)
    block.reach(tie_net, x_left + TIE_W / 2, y_bottom + TIE_W / 2)
    if name in PMOS_REGIONS:
        block.rect("NWell", x_left - 0.24, y_bottom - 0.24, x_right + TIE_W + 0.24, y_top + 0.24)

    for net, ry, width, x_end in rails_all:
        block.points.setdefault("_rails", []).append((net, ry, width, x_end))
        block.reach(net, x_left, ry)
    return counts, (x_left, y_bottom, x_right + TIE_W, y_top)


# ------------------------------------------------------------
# Passives
# ------------------------------------------------------------
def draw_cap(block: Block, w, l, top_net, bottom_net, x, y, tab_y_top, tab_y_bottom):
    """cap_cmim with its lower-left MIM corner at (x, y); terminals tabbed out on the left."""
    block.place(block.pcells.get("cmim", w=f"{w:g}u", l=f"{l:g}u"), x, y)
    # bottom plate: Metal5 tab
    block.rect("Metal5", x - 3.0, tab_y_bottom - 0.6, x - 0.6, tab_y_bottom + 0.6)
    block.via(x - 2.4, tab_y_bottom, "Metal4", "Metal5")
    block.reach(bottom_net, x - 2.4, tab_y_bottom, "Metal4")
    # top plate: TopMetal1 tab past the bottom plate
    if top_net is not None:
        block.rect("TopMetal1", x - 5.5, tab_y_top - 1.0, x + 2.0, tab_y_top + 1.0)
        block.via(x - 4.3, tab_y_top, "Metal4", "TopMetal1")
        block.reach(top_net, x - 4.3, tab_y_top, "Metal4")


def draw_ra(block: Block, x, y, y_plate):
    """Ra as one horizontal rppd bar: o2 at its left end, ra down onto Ca's top plate from its right end."""
    w, l, left, right = RA_SEGMENT
    block.place(block.pcells.get("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), x + l, y, rotate=True)
    block.rect("EXTBlock", x - 0.61, y - 0.2, x + l + 0.61, y + w + 0.2)
    yc = y + w / 2
    block.via(x - 0.28, yc, "Metal1", "Metal4", columns=1, rows=2)
    block.reach(left, x - 0.28, yc, "Metal4")
    block.via(x + l + 0.28, yc, "Metal1", "Metal3", columns=1, rows=2)
    block.rect("Metal3", x + l, yc - 0.4, x + l + 2.8, yc + 0.4)
    block.via(x + l + 2.5, yc, "Metal3", "TopMetal1", columns=1, rows=2)
    block.rect("TopMetal1", x + l + 1.6, y_plate - 2.0, x + l + 3.4, yc)


def draw_rb(block: Block, x, y):
    """Rb as horizontal rppd bars at 3 um pitch, linked end to end on Metal1."""
    pitch = 3.0
    ends = []
    for i, (w, l, left, right) in enumerate(RB_SEGMENTS):
        yb = y + i * pitch
        block.place(block.pcells.get("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0"), x + l, yb, rotate=True)
        # Magic writes rppd without EXTBlock, so it is drawn here over the whole body
        block.rect("EXTBlock", x - 0.61, yb - 0.2, x + l + 0.61, yb + w + 0.2)
        ends.append(((x - 0.28, yb + w / 2), (x + l + 0.28, yb + w / 2)))
    nets = {}
    for i, (w, l, a, b) in enumerate(RB_SEGMENTS):
        # odd bars run right to left, so each link joins the ends that share a net
        left_net, right_net = (a, b) if i % 2 == 0 else (b, a)
        for net, (ex, ey) in ((left_net, ends[i][0]), (right_net, ends[i][1])):
            nets.setdefault(net, []).append((ex, ey))
    for net, where in nets.items():
        if len(where) == 2:
            (x1, y1), (x2, y2) = where
            block.rect("Metal1", x1 - 0.15, y1, x2 + 0.15, y2)
        else:
            ex, ey = where[0]
            block.via(ex, ey, "Metal1", "Metal2", columns=1, rows=2)
            block.reach(net, ex, ey)
    return y + pitch * len(RB_SEGMENTS)


# ------------------------------------------------------------
# Trunks: one Metal3 column a net, left of every region
# ------------------------------------------------------------
def wire(block: Block, x_channel):
    nets = [n for n in block.points if not n.startswith("_")]
    order = interleave(sorted(nets, key=lambda n: (n not in EXPOSED, n not in PORTS,
                                                  PORTS.index(n) if n in PORTS else 0, n)))
    columns = {net: x_channel + i * TRUNK_PITCH for i, net in enumerate(n for n in order if n in nets)}
    rails = {}
    for net, ry, width, x_end in block.points.get("_rails", []):
        rails[(net, ry)] = (width, x_end)
    for net in columns:
        xc = columns[net]
        ys = []
        for x, y, layer in block.points[net]:
            ys.append(y)
            if layer == "Metal2":
                width, x_end = rails.get((net, y), (RAIL_W, x))
                block.rect("Metal2", min(xc, x) - 0.4, y - width / 2, max(x_end, x + 0.4, xc + 0.4), y + width / 2)
                block.via(xc, y, "Metal2", "Metal3", rows=2 if width >= SUPPLY_W else 1)
            else:
                block.rect("Metal4", min(xc, x) - 0.4, y - 0.25, max(xc, x) + 0.4, y + 0.25)
                block.via(xc, y, "Metal3", "Metal4")
        block.rect("Metal3", xc - TRUNK_W / 2, min(ys) - 0.3, xc + TRUNK_W / 2, max(ys) + 0.3)
        if net in PORTS:
            number, datatype = LAYERS["Metal3.label"]
            block.top.add(gdstk.Label(net, (xc, snap(min(ys))), layer=number, texttype=datatype))
    return columns


# ------------------------------------------------------------
# Block
# ------------------------------------------------------------
def build(out: Path) -> gdstk.Library:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("daeref_buffer")
    with tempfile.TemporaryDirectory() as folder:
        block = Block(PCells(library, Path(folder)), top)
        trunks = {n for d in DEVICES.values() for n in d[4:]} - LOCAL
        trunks |= {RB_SEGMENTS[0][2], RB_SEGMENTS[-1][3], RA_SEGMENT[2]}
        trunks |= {n for name, (_, _, top_net, bottom_net) in CAPS.items() for n in (top_net, bottom_net) if name != "CA"}
        trunks.add(CAPS["CA"][3])
        x_channel = 1.0
        x_left = x_channel + len(trunks) * TRUNK_PITCH + 0.5

        # Rb along the bottom, under the channel; the nmos, pair and load regions above it
        y = draw_rb(block, x_channel + 0.5, 1.0) + REGION_GAP
        counts, boxes = {}, {}
        for region in REGIONS[:LEFT_REGIONS]:
            c, box = draw_region(block, region, x_left, y)
            counts.update(c)
            boxes[region[0]] = box
            y = box[3] + REGION_GAP

        # caps in columns right of them; Ra in the gap above Ca, whose top plate it alone reaches
        x_caps = max(box[2] for box in boxes.values()) + 3.0
        y_caps = 0.0
        for column in CAP_COLUMNS:
            y_cap = 1.6
            for name in column:
                w, l, top_net, bottom_net = CAPS[name]
                if name == "CA":
                    draw_cap(block, w, l, None, bottom_net, x_caps, y_cap, None, y_cap + 4)
                    draw_ra(block, x_caps + 2.0, y_cap + l + 3.0, y_cap + l)
                    y_cap += l + CAP_GAP
                else:
                    draw_cap(block, w, l, top_net, bottom_net, x_caps, y_cap, y_cap + l - 4, y_cap + 4)
                    y_cap += l + 4.0
            y_caps = max(y_caps, y_cap)
            x_caps += max(CAPS[name][0] for name in column) + 7.0

        # bias sources and the hold above all
        y = max(y, y_caps + REGION_GAP)
        for region in REGIONS[LEFT_REGIONS:]:
            c, box = draw_region(block, region, x_left, y)
            counts.update(c)
            boxes[region[0]] = box
            y = box[3] + REGION_GAP

        for name, spec in DEVICES.items():
            if counts.get(name, 0) != spec[3]:
                sys.exit(f"error: {name} has {counts.get(name, 0)} fingers drawn, {spec[3]} listed")

        columns = wire(block, x_channel)
        if set(columns) != trunks:
            sys.exit(f"error: trunks drawn for {sorted(columns)}, room left for {sorted(trunks)}")
        footprint = block.footprint
        library.write_gds(str(out))
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"block_um = {x2 - x1:.2f} x {y2 - y1:.2f}")
    print(f"pcell_footprint_um2 = {footprint:.1f}")
    return library


def main(argv: list[str]) -> int:
    if not argv or argv[0].startswith("-"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    build(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
