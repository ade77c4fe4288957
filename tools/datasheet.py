#!/usr/bin/env python3
# ============================================================
# datasheet.py  datasheet tables from a sign-off run
# ============================================================
"""Fill the generated tables of doc/datasheet.md from the runs of `signoff run`."""
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from daeref import measure, trim  # noqa: E402

DATASHEET        = ROOT / "doc/datasheet.md"
VALUES_HEADER    = ["row", "where", "value", "unit", "netlist"]
STATUS           = {"pass": "met", "fail": "unmet", "error": "not measured"}
GEOMETRY_BENCHES = {"layout_rules"}   # figures measured on the GDS, not simulated
MODEL_BENCHES    = {"model"}
CORNER_ORDER     = ["tt", "ss_cold", "ff_hot"]


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------
# Rows of a configuration
# ------------------------------------------------------------
@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    corners: list[str] = field(default_factory=list)
    temps: list[float] = field(default_factory=list)
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    corners: dict[str, dict]
    rows: list[Row]


def load_config(path: Path) -> Config:
    """A sign-off configuration with its included limits file; rows of the included file are the locked ones."""
    try:
        own = tomllib.loads(path.read_text())
        locked = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise DatasheetError(f"{path}: {e}") from e
    corners = {c["name"]: c for c in locked.get("corner", []) + own.get("corner", [])}
    rows = []
    for table, is_locked in ((locked, True), (own, False)):
        for s in table.get("spec", []):
            at = s.get("at", {})
            rows.append(Row(name=s["name"], about=s.get("about", s["name"]), figure=s["figure"],
                            unit=s.get("unit", ""), low=s.get("min"), high=s.get("max"),
                            corners=s.get("corners", list(corners)), temps=at.get("temp", []),
                            samples=s.get("samples", 0), statistic=s.get("statistic", ""),
                            stretch=s.get("stretch", False), locked=is_locked))
    return Config(path.stem, corners, rows)


# ------------------------------------------------------------
# A run's figures
# ------------------------------------------------------------
@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path: Path) -> list[Value]:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: no sign-off run there")
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, {len(VALUES_HEADER)} expected")
        try:
            value = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {cells[2]!r} is not a number") from None
        if not math.isfinite(value) or not cells[0]:
            raise DatasheetError(f"{path}:{number}: no row name or a non-finite value")
        values.append(Value(cells[0], cells[1], value, cells[3], cells[4]))
    return values


def read_report(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: no sign-off run there")
    try:
        report = json.loads(path.read_text())
        items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise DatasheetError(f"{path}: not a sign-off report ({e})") from e
    for note in report["checks"]["spec"].get("notes", []):
        m = re.match(r"stretch row (\w+), ([^:]+): (.*)$", note)
        if m:
            met = m.group(2).startswith("met")
            status = "pass" if met else "error" if m.group(2).startswith("not measured") else "fail"
            items[m.group(1)] = {"name": m.group(1), "status": status, "text": m.group(3)}
    report["spec_items"] = items
    return report


def worst(row: Row, values: list[Value]) -> Value:
    """The value nearest its limit (for a two-sided row, the smaller of its two margins)."""
    if not values:
        raise DatasheetError(f"{row.name}: no values")

    def margin(v: Value) -> float:
        m = math.inf
        if row.low is not None:
            m = min(m, v.value - row.low)
        if row.high is not None:
            m = min(m, row.high - v.value)
        return m
    return min(values, key=margin)


def fmt(x: float) -> str:
    if x == 0:
        return "0"
    if abs(x) < 1e-3:
        return f"{x:.2g}"
    return f"{x:.5g}" if abs(x) < 1e4 else f"{x:,.0f}"


def limit_text(row: Row, words: bool = False) -> str:
    if words:
        parts = ([f"at least {fmt(row.low)}"] if row.low is not None else []) + \
                ([f"at most {fmt(row.high)}"] if row.high is not None else [])
        return ", ".join(parts)
    if row.low is not None and row.high is not None:
        return f"{fmt(row.low)} to {fmt(row.high)}"
    return f"≥ {fmt(row.low)}" if row.low is not None else f"≤ {fmt(row.high)}"


def conditions(row: Row, values: list[Value]) -> str:
    if row.bench in GEOMETRY_BENCHES:
        return "layout"
    seen = {re.split(r"[ ,]", v.where)[0] for v in values}
    text = ", ".join(c for c in row.corners if c in seen or not seen)
    if row.temps:
        text += "; " + " and ".join(f"{t:g}" for t in row.temps) + " C"
    if row.samples:
        text += f"; {row.samples} samples" + (f" ({row.statistic})" if row.statistic else "")
    return text


def source(run: Path, bench: str) -> str:
    """What the bench simulated, from the cells signoff gave it in that run."""
    if bench in MODEL_BENCHES:
        return "model"
    if bench in GEOMETRY_BENCHES:
        return "drawn layout (GDS)"
    found = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not found:
        return ""
    cells = {}
    for line in found[0].read_text().splitlines()[:2000]:
        m = re.match(r"\* (daeref_\w+)(, extracted)?", line)
        if m:
            cells[m.group(1)] = bool(m.group(2))
    extracted = sorted(c.removeprefix("daeref_") for c, e in cells.items() if e)
    if not extracted:
        return "schematic"
    if len(cells) == len(extracted):
        return "extracted " + ", ".join(extracted) + " alone"
    return "schematic blocks, extracted " + ", ".join(extracted)


# ------------------------------------------------------------
# Results tables
# ------------------------------------------------------------
@dataclass
class Result:
    row: Row
    status: str
    text: str
    values: list[Value]
    source: str

    @property
    def worst(self) -> Value | None:
        return worst(self.row, self.values) if self.values else None

    @property
    def where(self) -> str:
        """Where the worst value was found: a corner and sample, or the layout for a geometry figure."""
        if self.row.bench in GEOMETRY_BENCHES:
            return "layout"
        return self.worst.where if self.values else ""

    @property
    def typical(self) -> Value | None:
        at_tt = [v for v in self.values if v.where == "tt"]
        return at_tt[0] if len(at_tt) == 1 else None


def results(config: Config, run: Path) -> list[Result]:
    values = read_values(run / "spec/values.csv")
    report = read_report(run / "report.json")
    out = []
    for row in config.rows:
        item = report["spec_items"].get(row.name)
        if item is None:
            status, text = "not run", "the run has no such row"
        else:
            status = STATUS.get(item["status"], item["status"])
            text = item.get("text", "")
            if "pending" in item:
                status += ", on the pending list"
        if row.stretch:
            status += " (stretch)"
        mine = [v for v in values if v.row == row.name]
        if item is not None and item["status"] == "pass" and not mine:
            raise DatasheetError(f"{row.name} is met in the report but has no value in values.csv")
        out.append(Result(row, status, text, mine, source(run, row.bench)))
    return out


def datasheet_table(res: list[Result], tag: str) -> str:
    lines = ["| Parameter | Conditions | Limit | Typ (tt) | Worst | Worst at | Unit | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        w, t = r.worst, r.typical
        lines.append(f"| {r.row.about} | {conditions(r.row, r.values)} | {limit_text(r.row)} | "
                     f"{fmt(t.value) if t else ''} | "
                     f"{fmt(w.value) if w else ''} | {r.where} | {r.row.unit} | {r.status} | "
                     f"{r.source} | {tag} |")
    return "\n".join(lines)


def readme_table(res: list[Result]) -> str:
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        w = r.worst
        vs = [v.value for v in r.values]
        lines.append(f"| {r.row.about} | {limit_text(r.row, words=True)} | {fmt(w.value) if w else ''} | "
                     f"{r.row.unit} | {r.where} | {fmt(min(vs)) if vs else ''} | "
                     f"{fmt(max(vs)) if vs else ''} | {r.status} | {r.source} |")
    return "\n".join(lines)


def bullet(text: str, width: int = 115) -> str:
    """One list item of the datasheet, wrapped to its text width."""
    return "\n".join(textwrap.wrap(f"- {text}", width=width, subsequent_indent="  ", break_on_hyphens=False))


def notes(res: list[Result], extra: dict[str, str] | None = None) -> str:
    extra = extra or {}
    out = []
    for r in res:
        if r.status.startswith("met"):
            continue
        text = r.text if r.text.endswith(".") else r.text + "."
        out.append(bullet(f"{r.row.name}: {text}" + (f" {extra[r.row.name]}" if r.row.name in extra else "")))
    return "\n".join(out) if out else "- none"


def corner_table(config: Config) -> str:
    lines = ["| Corner | MOS | Resistors, capacitors, HBT | Supply (V) | Temperature (C) |", "|---|---|---|---|---|"]
    for name, c in config.corners.items():
        passives = ", ".join(c.get(k, "typical") for k in ("res", "cap", "hbt"))
        lines.append(f"| {name} | {c['process']} | {passives} | {c['vdd']:g} | {c['temp']:g} |")
    return "\n".join(lines)


# ------------------------------------------------------------
# Trimmed error, split by cause
# ------------------------------------------------------------
def read_log(path: Path) -> dict[str, float]:
    figures = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^(\w[\w.]*) = (\S+)$", line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} is not a figure") from None
    return figures


def sweep(folder: Path, vdd: float) -> dict[int, float]:
    """vref (V) by temperature (C) at one supply, both half sweeps of one trim run."""
    points = {}
    for part in ("down", "up"):
        t = trim._table(folder / f"{part}_{vdd}.txt")
        for temp, v in zip(np.rint(t["temp-sweep"]).astype(int), t["v(vref)"]):
            points[int(temp)] = float(v)
    missing = [T for T in trim.GRID if T not in points]
    if missing:
        raise DatasheetError(f"{folder}: no point at {missing} C at {vdd} V")
    return points


@dataclass
class TrimSplit:
    run: str
    code: int
    total: float       # largest |error| over the grid at the three supplies, %
    residual: float    # trimmed point against 400 mV, 27 C, 1.2 V, %
    drift: float       # largest |v(T) - v(27 C)| at 1.2 V over the 5 C grid, % of 400 mV
    line: float        # largest |v(1.14 or 1.32 V) - v(1.2 V)| at one temperature, % of 400 mV
    corner: str = ""
    log: dict = field(default_factory=dict, repr=False)


def trim_split(folder: Path) -> TrimSplit:
    log = read_log(folder / "command.log")
    curves = {vdd: sweep(folder, vdd) for vdd in trim.SUPPLIES}
    nominal = curves[1.2]
    scale = 100 / trim.TARGET_V
    # the trimmed point at 27 C, 1.2 V is the search's own read; the walks cover the 5 C grid only
    if "vref_trim27_mv" not in log:
        raise DatasheetError(f"{folder}/command.log has no vref_trim27_mv")
    trimmed = log["vref_trim27_mv"] / 1e3
    errors = [e for c in curves.values() for e in measure.error_pct([c[T] for T in trim.GRID], trim.TARGET_V)]
    total = abs(measure.worst_abs(errors))
    if "vref_error_pct" in log and abs(total - log["vref_error_pct"]) > 5e-4:
        raise DatasheetError(f"{folder}: {total:.4f}% from the sweeps, {log['vref_error_pct']}% in its log")
    return TrimSplit(
        run=folder.name.replace("_sample_", " sample "), code=int(log["code"]), total=total,
        residual=abs(trimmed - trim.TARGET_V) * scale,
        drift=max(abs(nominal[T] - trimmed) for T in trim.GRID) * scale,
        line=max(abs(curves[v][T] - nominal[T]) for v in trim.SUPPLIES for T in trim.GRID) * scale,
        corner=folder.name.split("_sample_")[0], log=log)


def trim_splits(run: Path) -> tuple[list[TrimSplit], list[str]]:
    """Every trim run that gave a figure, and the names of those that did not."""
    done, failed = [], []
    for folder in sorted((run / "spec/trim").glob("*_sample_*")):
        if (folder / "up_1.2.txt").is_file() and "vref_error_pct" in read_log(folder / "command.log"):
            done.append(trim_split(folder))
        else:
            failed.append(folder.name.replace("_sample_", " sample "))
    if not done:
        raise DatasheetError(f"{run}/spec/trim holds no finished trim run")
    return done, failed


def trim_table(splits: list[TrimSplit]) -> str:
    """Untrimmed output, step size and chosen code of every finished trim run, by corner."""
    lines = ["| Corner | Runs | Output at code 16, untrimmed (mV) | Step (% of code 16) | Chosen code |",
             "|---|---|---|---|---|"]
    corners = [c for c in CORNER_ORDER if any(s.corner == c for s in splits)]
    for corner in corners:
        logs = [s.log for s in splits if s.corner == corner]
        v16 = [g["vref_code16_mv"] for g in logs]
        codes = [int(g["code"]) for g in logs]
        lines.append(f"| {corner} | {len(logs)} | {min(v16):.1f} to {max(v16):.1f} | "
                     f"{min(g['step_min_pct'] for g in logs):.4f} to {max(g['step_max_pct'] for g in logs):.4f} | "
                     f"{min(codes)} to {max(codes)} |")
    return "\n".join(lines)


# Tap k sits at 96 + k/4 ladder units from vss, tap 16 at 100, so the output at code k is v16 (0.96 + 0.0025 k)
# and a sample can be trimmed to 400 mV while its output at code 16 lies inside this span.
SPAN_MV = (trim.TARGET_V * 1e3 / (0.96 + 0.0025 * 31), trim.TARGET_V * 1e3 / 0.96)


def outside_fraction(mean: float, sigma: float, span: tuple[float, float] = SPAN_MV) -> float:
    """Fraction of a normal spread of the untrimmed output that falls outside the trim span."""
    low, high = span
    tail = lambda z: 0.5 * math.erfc(z / math.sqrt(2))  # noqa: E731
    return tail((mean - low) / sigma) + tail((high - mean) / sigma)


def trim_range(groups: list[tuple[str, list[float]]]) -> str:
    """Mean, sigma and the estimated fraction outside the span of each group of untrimmed outputs (mV)."""
    lines = [f"| Runs | Samples | Mean (mV) | Sigma (mV) | Sigma (%) | Span (sigma below, above) | "
             f"Estimated outside span |", "|---|---|---|---|---|---|---|"]
    low, high = SPAN_MV
    for label, v in groups:
        if len(v) < 3:
            raise DatasheetError(f"{label}: {len(v)} untrimmed outputs, too few for a sigma")
        x = np.array(v)
        mean, sigma = float(x.mean()), float(x.std(ddof=1))
        lines.append(f"| {label} | {len(x)} | {mean:.1f} | {sigma:.2f} | {sigma / mean * 100:.2f} | "
                     f"{(mean - low) / sigma:.1f}, {(high - mean) / sigma:.1f} | "
                     f"{outside_fraction(mean, sigma) * 100:.2g}% |")
    return "\n".join(lines)


def spread_outputs(run: Path) -> list[float]:
    """The spread bench's untrimmed output of every tt sample of a run."""
    folders = sorted((run / "spec/spread").glob("tt_sample_*"))
    if not folders:
        raise DatasheetError(f"{run}/spec/spread holds no tt sample")
    out = []
    for folder in folders:
        if not (folder / "post.log").is_file():
            raise DatasheetError(f"{folder} holds no post.log: the spread run did not finish")
        log = read_log(folder / "post.log")
        if "vref_mv" not in log:
            raise DatasheetError(f"{folder}/post.log has no vref_mv")
        out.append(log["vref_mv"])
    return out


# Budgeted trimmed-error shares in %, by the causes the mismatch run can separate
# drift: curvature, emitter area, mirror V_SD, resistor heads, buffer offset
PLAN = {"residual": 0.125, "drift": 0.1 + 0.38 + 0.05 + 0.1 + 0.05, "line": 0.05}


def budget_table(splits: list[TrimSplit], failed: list[str], model: str) -> str:
    def column(key: str) -> str:
        xs = np.array([getattr(s, key) for s in splits])
        w = max(splits, key=lambda s: getattr(s, key))
        return f"{xs.mean():.3f} | {xs.max():.3f} | {w.run}"
    lines = [f"Contributions of {len(splits)} trim runs" + (f" ({len(failed)} gave no figure: {', '.join(failed)})"
                                                              if failed else "") + ".", "",
             "| Contribution | Budget (%) | Mean (%) | Worst (%) | Worst at | Model |",
             "|---|---|---|---|---|---|",
             f"| Trim quantisation, 27 C, 1.2 V | {PLAN['residual']:.3f} | {column('residual')} | |",
             f"| Temperature drift at 1.2 V (curvature, emitter area, mirror, heads, buffer offset) | "
             f"{PLAN['drift']:.3f} | {column('drift')} | {model} |",
             f"| Line, 1.14 and 1.32 V against 1.2 V | {PLAN['line']:.3f} | {column('line')} | |",
             f"| Trimmed error (limit ±1) | {sum(PLAN.values()):.3f} | {column('total')} | |"]
    return "\n".join(lines)


# Groups of the model bench's mismatch budget, as it prints them
BUDGET_GROUPS = (("mirror_units", "Core mirror units (XMA, XMB, XMQ)"), ("output_copy", "Ladder copy (XMT)"),
                 ("q1", "Q1 array (16 instances)"), ("q2", "Q2 array (128 instances)"),
                 ("q3", "Q3 array (8 instances)"),
                 ("ota_pair", "OTA input pair (XM1, XM2)"), ("ota_loads", "OTA loads (XM3, XM4)"),
                 ("r0", "R0 units"), ("r1b", "R1 units, branch B"), ("r1a", "R1 units, branch A"),
                 ("r3", "R3 units, both branches"),
                 ("ladder", "Ladder units"), ("other", "Cascodes, tail, start-up and bias devices"))


def mismatch_budget(run: Path) -> str:
    """The model bench's mismatch budget at tt by group, beside the spread bench's sigma of the same output."""
    log = bench_figures(run, "model", "tt")
    need = ["budget_sigma_pct", "budget_drift_pct", "vref_mv"] + [
        f"budget_{g}_{k}_pct" for g, _ in BUDGET_GROUPS for k in ("sigma", "drift")]
    missing = [n for n in need if n not in log]
    if missing:
        raise DatasheetError(f"{run}/spec/model/tt: no {', '.join(missing)}: the model bench printed no budget")
    spread = np.array(spread_outputs(run))
    sigma = float(spread.std(ddof=1))
    lines = ["| Group | Untrimmed sigma at 27 C (%) | Trimmed drift, 1 sigma (%) |", "|---|---|---|"]
    for g, label in BUDGET_GROUPS:
        lines.append(f"| {label} | {log[f'budget_{g}_sigma_pct']:.3f} | {log[f'budget_{g}_drift_pct']:.3f} |")
    lines.append(f"| Total, root sum of squares (model bench) | {log['budget_sigma_pct']:.3f} | "
                 f"{log['budget_drift_pct']:.3f} |")
    lines.append(f"| Spread bench, {len(spread)} samples (sigma {sigma:.2f} mV of {spread.mean():.1f} mV) | "
                 f"{sigma / spread.mean() * 100:.3f} | |")
    return "\n".join(lines)


# ------------------------------------------------------------
# Bench figures by corner, for the integrator's tables
# ------------------------------------------------------------
def bench_figures(run: Path, bench: str, where: str) -> dict[str, float]:
    """The figures one run of a bench printed: its post script's log, or a command bench's own log."""
    folder = run / "spec" / bench / where
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return read_log(folder / name)
    raise DatasheetError(f"{folder} holds no post.log or command.log: the bench did not run there")


def figure_table(run: Path, bench: str, figures: list[tuple[str, str, str]], corners: list[str],
                 digits: int = 4) -> str:
    """One line a figure (name, label, unit) and one column a corner, each value from that corner's run."""
    logs = {c: bench_figures(run, bench, c) for c in corners}
    lines = ["| Parameter | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, label, unit in figures:
        cells = []
        for c in corners:
            if name not in logs[c]:
                raise DatasheetError(f"{run}/spec/{bench}/{c} printed no {name}")
            cells.append(f"{logs[c][name]:.{digits}g}")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def row_by_corner(values: list[Value], rows: list[str], corners: list[str]) -> str:
    """A figure held by several rows (one corner each), one column a corner."""
    found = {v.where: v for v in values if v.row in rows}
    missing = [c for c in corners if c not in found]
    if missing:
        raise DatasheetError(f"rows {', '.join(rows)} have no value at {', '.join(missing)}")
    unit = found[corners[0]].unit
    return ("| Corner | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners) + "\n"
            f"| Supply current ({unit}) | " + " | ".join(fmt(found[c].value) for c in corners) + " |")


PSRR_POINTS = [("psrr_100_db", "Supply rejection at 100 Hz", "dB"),
               ("psrr_1k_db", "Supply rejection at 1 kHz", "dB"),
               ("psrr_10k_db", "Supply rejection at 10 kHz", "dB"),
               ("psrr_100k_db", "Supply rejection at 100 kHz", "dB"),
               ("psrr_1meg_db", "Supply rejection at 1 MHz", "dB"),
               ("psrr_10meg_db", "Supply rejection at 10 MHz", "dB"),
               ("psrr_min_db", "Least rejection, 1 Hz to 100 MHz", "dB"),
               ("psrr_min_hz", "Frequency of the least rejection", "Hz"),
               ("zout_1k_ohm", "Output impedance at 1 kHz, 10 pF on vref", "ohm"),
               ("zout_1meg_ohm", "Output impedance at 1 MHz, 10 pF on vref", "ohm"),
               ("trim0_pin_ff", "Trim pin capacitance at 1 MHz, pin held low (trim0)", "fF"),
               ("trim4_pin_ff", "Trim pin capacitance at 1 MHz, pin held high (trim4)", "fF")]

NOISE_POINTS = [(f"noise_{tag}_{src}_nv", f"Density at {label}, {what}", "nV/√Hz")
                for tag, label in (("10", "10 Hz"), ("100", "100 Hz"), ("1k", "1 kHz"), ("10k", "10 kHz"),
                                   ("100k", "100 kHz"), ("1meg", "1 MHz"))
                for src, what in (("model", "model"), ("macro", "transistors"))] + [
               ("noise_uvrms", "Integrated, 10 Hz to 1 MHz, model", "uVrms"),
               ("noise_macro_uvrms", "Integrated, 10 Hz to 1 MHz, transistors", "uVrms"),
               ("noise_0p1_10_uvrms", "Integrated, 0.1 Hz to 10 Hz, model", "uVrms")]

def buffer_checks(report: dict, tag: str) -> str:
    """The drawn buffer's DRC and LVS checks as the report gives them."""
    lines = ["| Check | Status | Run |", "|---|---|---|"]
    for name in ("drc", "lvs"):
        check = report.get("checks", {}).get(name)
        if check is None or "status" not in check:
            raise DatasheetError(f"the buffer run's report has no {name} check")
        status = {"pass": "passed", "fail": "failed"}.get(check["status"], check["status"])
        lines.append(f"| {name.upper()} | {status} | {tag} |")
    return "\n".join(lines)


STEP_POINTS = [("supply_step_mv", "Largest excursion of vref, 50 mV supply steps up and down, 10 ns edges", "mV")]


# ------------------------------------------------------------
# Area from the kit's PCell footprints
# ------------------------------------------------------------
DEVICE_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "cap_cmim"}


def netlist_devices(path: Path) -> list[tuple[str, dict[str, str]]]:
    """The kit devices of one subcircuit file: (model, parameters), one entry an instance."""
    devices = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        model = [w for w in words[1:] if "=" not in w][-1]
        if model in DEVICE_MODELS:
            devices.append((model, params))
        elif not model.startswith("daeref_"):
            raise DatasheetError(f"{path}: no footprint rule for {model}")
    return devices


def um(text: str) -> float:
    if not text.endswith("u"):
        raise DatasheetError(f"size {text!r} is not in um")
    return float(text[:-1])


def pcell_request(model: str, p: dict[str, str]) -> tuple[str, dict, int]:
    """The PCell, its parameters and the count that the layout script would place for one instance."""
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        ng = int(p.get("ng", "1"))
        finger = round(um(p["w"]) / ng, 3)
        return model[-4:], {"w": f"{finger:g}u", "l": p["l"], "ng": "1"}, ng
    if model == "rppd":
        return "rppd", {"w": p["w"], "l": p["l"], "b": p.get("b", "0")}, 1
    if model == "cap_cmim":
        return "cmim", {"w": p["w"], "l": p["l"]}, 1
    return "npn13G2", {"Nx": int(p.get("Nx", "1"))}, 1


def footprints(blocks: list[str]) -> dict[str, tuple[int, float]]:
    """Devices and summed PCell bounding-box area (um2) of each block, each PCell made through KLayout."""
    import tempfile
    import gdstk
    sys.path.insert(0, str(ROOT / "layout"))
    import daeref_buffer as layout

    out = {}
    library = gdstk.Library()
    areas: dict[str, float] = {}
    with tempfile.TemporaryDirectory() as folder:
        pcells = layout.PCells(library, Path(folder))
        for block in blocks:
            devices = netlist_devices(ROOT / f"netlist/{block}.spice")
            total = 0.0
            for model, params in devices:
                name, pcell_params, count = pcell_request(model, params)
                key = name + json.dumps(pcell_params, sort_keys=True)
                if key not in areas:
                    (x1, y1), (x2, y2) = pcells.get(name, **pcell_params).bounding_box()
                    areas[key] = (x2 - x1) * (y2 - y1)
                total += count * areas[key]
            out[block] = (len(devices), total)
    return out


def area_table(blocks: dict[str, tuple[int, float]], drawn: str, drawn_area: float) -> str:
    factor = drawn_area / blocks[drawn][1]
    lines = ["| Block | Devices | PCell footprint (um²) | Area (um²) | Basis |", "|---|---|---|---|---|"]
    total = 0.0
    for block, (count, foot) in blocks.items():
        if block == drawn:
            area, basis = drawn_area, "drawn (signoff area_um2)"
        else:
            area, basis = foot * factor, f"estimate: footprint × {factor:.2f}"
        total += area
        lines.append(f"| {block} | {count} | {foot:,.0f} | {area:,.0f} | {basis} |")
    lines.append(f"| macro | {sum(c for c, _ in blocks.values())} | {sum(f for _, f in blocks.values()):,.0f} | "
                 f"{total:,.0f} | sum, about {total / 1e6:.3f} mm² before top-level wiring |")
    return "\n".join(lines)


# ------------------------------------------------------------
# Filling the document
# ------------------------------------------------------------
def fill(text: str, name: str, body: str) -> str:
    begin, end = f"<!-- begin {name}: generated by tools/datasheet.py -->", f"<!-- end {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError(f"doc/datasheet.md must hold exactly one '{begin}' ... '{end}'")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


CURVES = [
    ("trimmed_vref.png", "Trimmed output over temperature at 1.14, 1.2 and 1.32 V, every finished trim run"),
    ("psrr.png", "Supply rejection from the vdd pin to vref, transistors at the three corners"),
    ("psrr_model.png", "Supply rejection from the model against the transistors, tt"),
    ("buffer_loop.png", "Buffer loop gain with 10 pF at the three corners"),
    ("startup.png", "Start-up from a 10 us supply ramp"),
    ("noise.png", "Output noise density from the model and the transistors, tt"),
    ("buffer_layout.png", "The drawn buffer"),
]


def curves(plots: Path) -> str:
    shown = [f"![{caption}](plots/{name})" for name, caption in CURVES if (plots / name).is_file()]
    missing = [name for name, _ in CURVES if not (plots / name).is_file()]
    if missing:
        shown.append(f"Not drawn yet: {', '.join(missing)} (tools/plots.py draws them from the model bench's "
                     "run folder, which the quoted run does not hold).")
    return "\n\n".join(shown)


def model_drift(res: list[Result]) -> str:
    for r in res:
        if r.row.figure == "model.drift_pct" and r.values:
            return f"{fmt(worst(r.row, r.values).value)} ({r.row.name})"
    return "model bench not run"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Fill the generated tables of doc/datasheet.md.")
    parser.add_argument("macro", type=Path, help="run folder of signoff/daeref.toml (build/signoff/daeref)")
    parser.add_argument("buffer", type=Path, help="run folder of signoff/daeref_buffer.toml")
    parser.add_argument("--run", required=True, help="the macro run: command, commit, date")
    parser.add_argument("--buffer-run", help="the buffer run, if not the same label")
    parser.add_argument("--readme", type=Path, help="also write the README's results tables here")
    parser.add_argument("--area", action="store_true", help="remake the area table from the kit's PCells")
    args = parser.parse_args(argv)

    macro_cfg = load_config(ROOT / "signoff/daeref.toml")
    buffer_cfg = load_config(ROOT / "signoff/daeref_buffer.toml")
    macro = results(macro_cfg, args.macro)
    buffer = results(buffer_cfg, args.buffer)
    buffer_report = read_report(args.buffer / "report.json")
    splits, failed = trim_splits(args.macro)

    text = DATASHEET.read_text()
    text = fill(text, "runs", bullet(f"M: {args.run}, `signoff run signoff/daeref.toml`") + "\n"
                + bullet(f"B: {args.buffer_run or args.run}, `signoff run signoff/daeref_buffer.toml`"))
    text = fill(text, "corners", corner_table(macro_cfg))
    text = fill(text, "specification rows", datasheet_table([r for r in macro if r.row.locked], "M"))
    text = fill(text, "project rows", datasheet_table([r for r in macro if not r.row.locked
                                                       and r.row.bench != "startup"], "M"))
    text = fill(text, "buffer rows", datasheet_table(buffer, "B"))
    w = max(splits, key=lambda x: x.total)
    codes = [x.code for x in splits]
    extra = {"vref_trimmed": f"The {len(splits)} trim runs that finished give at most {w.total:.3f}% ({w.run}).",
             "trim_code_inside": f"The {len(splits)} trim runs that finished chose codes {min(codes)} to "
                                 f"{max(codes)}."}
    text = fill(text, "rows not met", notes(macro + buffer, extra))
    text = fill(text, "buffer checks", buffer_checks(buffer_report, "B"))
    values = read_values(args.macro / "spec/values.csv")
    text = fill(text, "supply current", row_by_corner(values, ["supply_current", "supply_current_corners"],
                                                      CORNER_ORDER))
    text = fill(text, "supply rejection", figure_table(args.macro, "psrr", PSRR_POINTS, CORNER_ORDER))
    text = fill(text, "noise", figure_table(args.macro, "model", NOISE_POINTS, CORNER_ORDER))
    text = fill(text, "supply step", figure_table(args.macro, "supply_step", STEP_POINTS, CORNER_ORDER))
    text = fill(text, "start-up", datasheet_table([r for r in macro if r.row.bench == "startup"], "M"))
    text = fill(text, "curves", curves(DATASHEET.parent / "plots"))
    text = fill(text, "trim codes", trim_table(splits))
    untrimmed = [("spread bench, tt", spread_outputs(args.macro))] + [
        (f"trim bench, {c}", [x.log["vref_code16_mv"] for x in splits if x.corner == c])
        for c in CORNER_ORDER if any(x.corner == c for x in splits)]
    text = fill(text, "trim range", trim_range(untrimmed))
    text = fill(text, "error budget", budget_table(splits, failed, model_drift(macro)))
    text = fill(text, "mismatch budget", mismatch_budget(args.macro))
    if args.area:
        drawn_area = buffer_report["figures"].get("daeref_buffer.area_um2")
        if drawn_area is None:
            raise DatasheetError(f"{args.buffer}/report.json has no daeref_buffer.area_um2")
        blocks = footprints(["daeref_startup", "daeref_core", "daeref_bias", "daeref_trim", "daeref_buffer"])
        text = fill(text, "area", area_table(blocks, "daeref_buffer", drawn_area))
    DATASHEET.write_text(text)
    print(f"wrote {DATASHEET.relative_to(ROOT)}")

    if args.readme:
        args.readme.write_text(f"Macro ({args.run}):\n\n{readme_table(macro)}\n\n"
                               f"Drawn buffer ({args.buffer_run or args.run}):\n\n{readme_table(buffer)}\n")
        print(f"wrote {args.readme}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
