#!/usr/bin/env python3
# ============================================================
# plots.py  datasheet curves from one sign-off run
# ============================================================
"""Draw doc/plots/*.png (generated files) from the vectors of one sign-off run.

Usage: python tools/plots.py RUN_SPEC_DIR "RUN"   (RUN names the run: command, commit, date)
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from daeref import measure, raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MACRO   = "schematic blocks, extracted buffer"
SIZE    = (6, 4)
DPI     = 100


def finish(fig, name: str) -> None:
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=DPI)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def title(ax, what: str, source: str) -> None:
    ax.set_title(f"{what}\n{source}\n{RUN}", fontsize=8)


def read_csv(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with open(path) as f:
        head = [h.strip() for h in f.readline().split(",")]
    if head != columns:
        raise ValueError(f"{path}: columns {head}, expected {columns}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled or non-finite data")
    return {c: data[:, i] for i, c in enumerate(columns)}


# ------------------------------------------------------------
# Transistor curves
# ------------------------------------------------------------
def trimmed_vref() -> None:
    fig, axes = plt.subplots(1, 3, figsize=SIZE, sharey=True)
    runs = sorted((SPEC / "trim").glob("*_sample_*"))
    swept = [r for r in runs if all((r / f"{p}_{v}.txt").is_file() for p in ("up", "down") for v in (1.14, 1.2, 1.32))]
    for ax, vdd in zip(axes, (1.14, 1.2, 1.32)):
        for r in swept:
            corner = r.name.split("_sample_")[0]
            parts = [np.loadtxt(r / f"{p}_{vdd}.txt", skiprows=1, ndmin=2) for p in ("down", "up")]
            d = np.vstack(parts)
            d = d[np.argsort(d[:, 0])]
            ax.plot(d[:, 0], (d[:, 1] / 0.4 - 1) * 100, lw=0.7, color=COLOURS[corner])
        for limit in (-1, 1):
            ax.axhline(limit, color="k", lw=0.5, ls="--")
        ax.set_xlabel("temperature (C)")
        ax.set_title(f"{vdd:g} V", fontsize=8)
    axes[0].set_ylabel("error against 400 mV (%)")
    for c in CORNERS:
        axes[0].plot([], [], color=COLOURS[c], label=c)
    axes[0].legend(fontsize=7)
    fig.suptitle(f"Trimmed output, {len(swept)} of {len(runs)} trim runs\n{MACRO}\n{RUN}", fontsize=8)
    finish(fig, "trimmed_vref.png")


def psrr() -> None:
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        p = raw.plot(SPEC / "psrr" / c / "psrr_ac.raw", "ac")
        h = p["v(vref)"] / p["v(vdd)"]
        ax.semilogx(p.scale, -20 * np.log10(np.abs(h)), label=c, color=COLOURS[c])
    ax.axhline(40, color="k", lw=0.5, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.legend(fontsize=8)
    title(ax, "Supply rejection, vdd pin to vref, 10 pF", MACRO)
    finish(fig, "psrr.png")


def buffer_loop() -> None:
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for c in CORNERS:
        p = raw.plot(SPEC / "loop" / c / "loop_ac.raw", "ac")
        lg = -p["v(vref)"] / p["v(inn)"]
        a1.semilogx(p.scale, 20 * np.log10(np.abs(lg)), label=c, color=COLOURS[c])
        a2.semilogx(p.scale, measure.unwrapped_phase_deg(lg), label=c, color=COLOURS[c])
    a1.axhline(0, color="k", lw=0.5)
    a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|L| (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a1.legend(fontsize=8)
    title(a1, "Buffer loop gain, unity gain, 10 pF", MACRO)
    finish(fig, "buffer_loop.png")


def startup() -> None:
    fig, ax = plt.subplots(figsize=SIZE)
    for d in ("tt_temp_0", "tt_temp_100", "ss_cold_temp_0", "ff_hot_temp_100"):
        p = raw.plot(SPEC / "startup" / d / "startup.raw", "tran")
        line, = ax.plot(p.scale * 1e6, p["v(vref)"] * 1e3, label=d.replace("_temp_", ", ") + " C")
        # the ladder's tap, the buffer's input, dashed in the same colour
        ax.plot(p.scale * 1e6, p["v(xdut.vtap)"] * 1e3, linestyle="--", linewidth=0.8, color=line.get_color())
    ax.set_xlabel("time (us)")
    ax.set_ylabel("vref, vtap dashed (mV)")
    ax.legend(fontsize=8)
    title(ax, "Start-up from a 10 us supply ramp", MACRO)
    finish(fig, "startup.png")


def layout() -> None:
    import gdstk
    from matplotlib.collections import PolyCollection

    gds = SPEC.parent / "cells/daeref_buffer/flat.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing")
    colours = {(31, 0): "#e8e0a0", (1, 0): "#40a040", (5, 0): "#d03030", (8, 0): "#3060d0",
               (10, 0): "#a040c0", (30, 0): "#20a0a0", (50, 0): "#c08020", (67, 0): "#808080",
               (126, 0): "#c0a000"}
    top = gdstk.read_gds(str(gds)).top_level()[0]
    fig, ax = plt.subplots(figsize=SIZE)
    for (layer, datatype), colour in colours.items():
        polys = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=0.45))
    (x1, y1), (x2, y2) = top.bounding_box()
    ax.set_xlim(x1, x2)
    ax.set_ylim(y1, y2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    title(ax, f"daeref_buffer, {x2 - x1:.0f} x {y2 - y1:.0f} um", "drawn layout (GDS) as extracted")
    finish(fig, "buffer_layout.png")


# ------------------------------------------------------------
# Model curves
# ------------------------------------------------------------
def model_psrr() -> None:
    d = read_csv(MODEL / "model_psrr.csv", ["f_hz", "model_db", "macro_db", "tap_db", "buf_db"])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(d["f_hz"], d["macro_db"], label="transistors (whole macro)", color="k")
    ax.semilogx(d["f_hz"], d["model_db"], label="model", color="tab:orange", ls="--")
    ax.semilogx(d["f_hz"], d["tap_db"], label="model: core and ladder term", color="tab:blue", lw=0.7)
    ax.semilogx(d["f_hz"], d["buf_db"], label="model: buffer term", color="tab:green", lw=0.7)
    ax.axvline(1e3, color="k", lw=0.5, ls=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.legend(fontsize=7)
    title(ax, "Supply rejection, model against transistors, tt", "model and " + MACRO)
    finish(fig, "psrr_model.png")


def noise() -> None:
    d = read_csv(MODEL / "model_noise.csv",
                 ["f_hz", "model_nv_rthz", "macro_nv_rthz", "core_nv_rthz", "buffer_nv_rthz"])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(d["f_hz"], d["macro_nv_rthz"], label="transistors (whole macro)", color="k")
    ax.loglog(d["f_hz"], d["model_nv_rthz"], label="model", color="tab:orange", ls="--")
    ax.loglog(d["f_hz"], d["core_nv_rthz"], label="model: core and ladder", color="tab:blue", lw=0.7)
    ax.loglog(d["f_hz"], d["buffer_nv_rthz"], label="model: buffer", color="tab:green", lw=0.7)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.legend(fontsize=7)
    title(ax, "Output noise density at vref, tt", "model from .noise and " + MACRO)
    finish(fig, "noise.png")


# ------------------------------------------------------------
# Main
# ------------------------------------------------------------
if len(sys.argv) != 3:
    sys.exit(__doc__)
SPEC  = Path(sys.argv[1])
RUN   = sys.argv[2]
MODEL = SPEC / "model" / "tt"
OUT   = ROOT / "doc/plots"
OUT.mkdir(parents=True, exist_ok=True)

failed = []
for draw in (trimmed_vref, psrr, buffer_loop, startup, layout, model_psrr, noise):
    try:
        draw()
    except (FileNotFoundError, ValueError, KeyError, raw.RawError) as e:
        failed.append(f"{draw.__name__}: {e}")
for line in failed:
    print(f"error: plot {line}", file=sys.stderr)
sys.exit(1 if failed else 0)
