#!/usr/bin/env python3
# ============================================================
# crossings.py  each block's shortest bench at the range crossings
# ============================================================
"""Run each block's shortest bench at the crossings of the ranges into doc/crossings.md.

Usage: python tools/crossings.py [--out build/crossings] [--doc doc/crossings.md] [-j 2]
"""
from __future__ import annotations

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
MAIN  = "signoff/daeref.toml"
MIXED = "crossings/daeref_crossings.toml"

# ------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------
# name, configuration, corner, supply, temperature, what it is
CROSSINGS = [
    ("slow_cold_low", MAIN,  "ss_cold", 1.14, 0,   "ss MOS, wcs passives"),
    ("fast_hot_low",  MAIN,  "ff_hot",  1.14, 100, "ff MOS, bcs passives"),
    ("ss_bcs",        MIXED, "ss_bcs",  1.14, 0,   "ss MOS, bcs passives"),
    ("ff_wcs",        MIXED, "ff_wcs",  1.32, 100, "ff MOS, wcs passives"),
]

# the shortest bench of each block
BENCHES = [
    ("idle", "macro: output at code 16, supply current"),
    ("startup", "start-up: time and peak"),
    ("startcross", "start-up against the core: crossings and release"),
    ("coreloop", "core loop"),
    ("psrr", "macro: supply rejection"),
    ("loop", "buffer loop with 10 pF"),
    ("step", "buffer settling"),
    ("offset", "buffer offset, one nominal sample"),
]

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?")


# ------------------------------------------------------------
# Runs
# ------------------------------------------------------------
@dataclass
class Run:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    error: str = ""


def rows() -> dict:
    """Figure -> list of (row, min, max) from every sign-off configuration's single-value rows."""
    out: dict = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            if spec.get("statistic"):
                continue
            out.setdefault(spec["figure"], []).append((spec["name"], spec.get("min"), spec.get("max")))
    return out


def run_one(crossing: tuple, bench: str, out: Path) -> Run:
    name, config, corner, vdd, temp, _ = crossing
    # supply and temperature set here, and no samples, so that each bench runs once whatever its rows ask
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}",
           "--samples", "0", "--out", str(out / f"{name}_{bench}"), "-j", "1"]
    r = Run(name, bench)
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        r.figures, r.error = parse(bench, p.stdout + p.stderr, p.returncode)
    except subprocess.TimeoutExpired:
        r.figures, r.error = {}, "timed out after 30 minutes"
    except (OSError, ValueError) as e:
        r.figures, r.error = {}, f"{type(e).__name__}: {e}"
    return r


def parse(bench: str, text: str, returncode: int) -> tuple[dict, str]:
    """Figures of one `signoff sim` run from its output, and an error text ('' when it ran clean)."""
    lines = [ln for ln in text.splitlines() if ln.startswith(f"{bench} ") and ": " in ln]
    if not lines:
        last = text.strip().splitlines()[-1:] or ["no output"]
        return {}, f"exit {returncode}: {last[0]}"
    body = lines[0].split(": ", 1)[1]
    figures = {}
    for name, low, high in FIGURE.findall(body):
        # a vector figure prints as low..high: both ends are kept, each judged
        if high and float(high) != float(low):
            figures[f"{name}_low"], figures[f"{name}_high"] = float(low), float(high)
        else:
            figures[name] = float(low)
    if not figures:
        return {}, body.strip()
    if returncode != 0:
        return figures, f"exit {returncode}"
    return figures, ""


# ------------------------------------------------------------
# Judgement and document
# ------------------------------------------------------------
def judge(figure: str, value: float, limits: dict) -> str:
    verdicts = []
    base = re.sub(r"_(low|high)$", "", figure)
    for row, lo, hi in limits.get(figure, limits.get(base, [])):
        ok = (lo is None or value >= lo) and (hi is None or value <= hi)
        verdicts.append(f"{row} {'met' if ok else 'MISSED'}")
    return ", ".join(verdicts)


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def write_doc(doc: Path, runs: list[Run], limits: dict, started: str) -> int:
    failures = 0
    lines = [
        "# Daeref crossings run",
        "",
        f"Generated file: written by tools/crossings.py (`make crossings`) on {started} from commit {commit()};",
        "do not edit. Every figure is from the schematic macro with the buffer extracted from its layout, one",
        "nominal sample a run.",
        "",
        "## 1. Crossings",
        "",
        "Each block's shortest bench ran once at each of the following crossings.",
        "",
        "| Crossing | Corner | Conditions |",
        "|---|---|---|",
    ]
    for name, config, corner, vdd, temp, what in CROSSINGS:
        lines.append(f"| {name} | {corner} ({config}) | {what}, {vdd:g} V, {temp:g} C |")
    lines += ["", "## 2. Figures", "",
              "The table holds every figure printed. Each is judged against the bounds of the rows on it, whatever",
              "corners a row names. A run that printed no figure counts as a failure.",
              "", "| Crossing | Bench | Figure | Value | Rows |", "|---|---|---|---|---|"]
    for r in runs:
        if r.error and not r.figures:
            lines.append(f"| {r.crossing} | {r.bench} | none | | FAILED: {r.error.replace('|', '/')} |")
            failures += 1
            continue
        if r.error:
            lines.append(f"| {r.crossing} | {r.bench} | exit status | | FAILED: {r.error} |")
            failures += 1
        for fig, value in r.figures.items():
            verdict = judge(f"{r.bench}.{fig}", value, limits)
            failures += verdict.count("MISSED")
            lines.append(f"| {r.crossing} | {r.bench} | {fig} | {value:.5g} | {verdict} |")
    lines += ["", f"Failures: {failures}.", ""]
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines))
    return failures


# ------------------------------------------------------------
# Command line
# ------------------------------------------------------------
def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--doc", default="doc/crossings.md")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args()
    if a.j > 2:
        ap.error("at most 2 simulations at once")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = ROOT / a.out
    jobs = [(c, b) for c in CROSSINGS for b, _ in BENCHES]
    with ThreadPoolExecutor(max_workers=a.j) as pool:
        runs = list(pool.map(lambda job: run_one(job[0], job[1], out), jobs))
    for r in runs:
        print(f"{r.crossing} {r.bench}: " + (r.error if r.error and not r.figures else
                                             ", ".join(f"{k}={v:.5g}" for k, v in r.figures.items())))
    failures = write_doc(ROOT / a.doc, runs, rows(), started)
    print(f"{a.doc}: {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
