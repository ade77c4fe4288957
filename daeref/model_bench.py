# ============================================================
# model_bench.py  block simulations and the model's figures
# ============================================================
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model, ngspice, raw
from .model import read_plot
from .post import WORKING, StateError, check_state, say
from .trim import _pins

AC_SWEEP    = "dec 20 10 100meg"
NOISE_SWEEP = "dec 20 10 1meg"
F_POINTS    = (1e3, 1e6)
CODE        = 16

# probes: nodes of the core deck's own top level
# Currents come from each resistor's own flow vector (r3_cmc), so R0 and R1 are V/I of the netlist as built.
CORE_DC = ["v(va)", "v(xcore.vb)", "v(xcore.q2)", "v(vtop)", "v(vtap)", "v(vref)",
           "n.xcore.xr0_0.nr1#flow(b_re1)", "n.xcore.xr1b_0.nr1#flow(b_re1)",
           "n.xcore.xr1a_0.nr1#flow(b_re1)", "n.xtrim.xrb0.nr1#flow(b_re1)"]
R0_FLOW  = "v(n.xcore.xr0_0.nr1#flow(b_re1))"
R1B_FLOW = "v(n.xcore.xr1b_0.nr1#flow(b_re1))"
R1A_FLOW = "v(n.xcore.xr1a_0.nr1#flow(b_re1))"
TOP_FLOW = "v(n.xtrim.xrb0.nr1#flow(b_re1))"
IB_PROBE = "@n.xbias.xmn2.nsg13_lv_nmos[ids]"


# ------------------------------------------------------------
# decks
# ------------------------------------------------------------

def _supply(suffix: str, vdd: float, ac: bool) -> list[str]:
    """Supply source through 10 ohm and 1 nH; the trim pins' include names its source node vsrc."""
    return [f"Vsup{suffix} vsrc{suffix} 0 dc {vdd}" + (" ac 1" if ac else ""),
            f"Rsup{suffix} vsrc{suffix} vl{suffix} 10",
            f"Lsup{suffix} vl{suffix} vdd{suffix} 1n"]


def _head(title: str, header: str, netlist: str) -> list[str]:
    return [title, f".include {header}", f".include {netlist}"]


# Every deck walks its temperature sweeps before its .ac and .noise, then solves its operating point again at
# the corner's temperature. After a .noise run ngspice no longer finds the rppd's flow vectors for write.
# A .noise run leaves its integrated plot current: its spectrum is the plot before.
def _walk(name: str, vectors: list[str]) -> list[str]:
    probes = " ".join(vectors)
    return ["dc temp 27 100 1", f"write {name}_up.raw {probes}",
            "dc temp 27 0 -1", f"write {name}_down.raw {probes}"]


def core_deck(root: Path, header: str, netlist: str, vdd: float) -> str:
    """Start-up, core, bias and ladder on the supply under test; the buffer, on its own clean supply, loads vtap."""
    lines = _head("Daeref model: core, start-up, bias and ladder; the buffer on a clean supply as vtap's load",
                  header, netlist)
    lines += ["", "* supply under test"] + _supply("", vdd, ac=True)
    lines += ["", "* buffer supply, clean"] + _supply("b", vdd, ac=False)
    lines += ["", "* trim pins at code 16", f".include {root / 'benches/inc/trim16.inc'}"]
    lines += ["", "* blocks",
              "xsu   vdd  0 vbp va                             daeref_startup",
              "xcore vdd  0 vbp vbp va vtop                    daeref_core",
              "xbias vdd  0 vbp ib                             daeref_bias",
              "xtrim vdd  0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim",
              "xbuf  vtap vref vref vddb 0 ib                  daeref_buffer",
              "Cload vref 0 10p"]
    lines += ["", ".control", "op"] + _walk("core", CORE_DC)
    lines += ["op", f"let ib_a = {IB_PROBE}", "write core_op.raw " + " ".join(CORE_DC) + " ib_a",
              f"ac {AC_SWEEP}", "write core_ac.raw v(vtap) v(vdd)",
              f"noise v(vtap) vsup {NOISE_SWEEP}", "setplot previous", "write core_noise.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(header: str, netlist: str, vdd: float, i_top: float) -> str:
    """The ladder alone, vtop fed by a current source of the core's size: a measure of its resistances."""
    lines = _head("Daeref model: the trim ladder alone, fed at vtop with the core's current", header, netlist)
    lines += ["", "* supply"] + _supply("", vdd, ac=False)
    lines += ["", "* trim pins through 1 kohm"]
    lines += [f"Vb{b} b{b} 0 dc 0\nRt{b} b{b} trim{b} 1k" for b in range(5)]
    lines += ["", "* ladder and its feed",
              f"Itop  0 vtop dc {i_top:.6e}",
              "xtrim vdd 0 vtop vtap trim0 trim1 trim2 trim3 trim4 daeref_trim"]
    lines += ["", ".control"]
    for code in range(32):
        lines += _pins(code, vdd) + ["op", f"write ladder_code{code}.raw v(vtap) v(vtop)"]
    lines += _pins(CODE, vdd) + _walk("ladder", ["v(vtap)", "v(vtop)"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_deck(header: str, netlist: str, vdd: float, r_tap: float, v_in: float) -> str:
    """The buffer alone in unity gain with 10 pF, inp through the tap's source resistance."""
    lines = _head("Daeref model: the buffer alone, inp through the tap's source resistance", header, netlist)
    lines += ["", "* supply"] + _supply("", vdd, ac=True)
    lines += ["", "* bias: 2.5 uA out of ib through 20 Mohm, as the buffer's loop bench",
              "Vib   ib   ibs 0",
              "Iib   ibs  0   2.5u",
              "Rib   ibs  0   20Meg"]
    lines += ["", "* input: the tap's voltage through its source resistance",
              f"Vin   vs   0   dc {v_in:.6f} ac 0",
              f"Rtap  vs   inp {r_tap:.6e}"]
    lines += ["", "* buffer and load",
              "xbuf  inp  vref vref vdd 0 ib daeref_buffer",
              "Cload vref 0   10p"]
    lines += ["", ".control", "op"] + _walk("buffer", ["v(vref)", "v(inp)"])
    lines += ["op", "write buffer_op.raw v(vref) v(inp) i(vib)",
              f"ac {AC_SWEEP}", "write buffer_supply.raw v(vref) v(vdd)",
              "alter @vsup[acmag] = 0", "alter @vin[acmag] = 1",
              f"ac {AC_SWEEP}", "write buffer_input.raw v(vref) v(inp)",
              f"noise v(vref) vin {NOISE_SWEEP} 1", "setplot previous",
              "write buffer_noise.raw onoise_spectrum onoise_rtap onoise_rib"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def macro_deck(root: Path, header: str, netlist: str, vdd: float) -> str:
    """The whole macro as the psrr and noise benches hold it, for the model's comparison."""
    lines = _head("Daeref model: the whole macro, its own DC, AC and noise", header, netlist)
    lines += [f".include {root / 'netlist/daeref.spice'}"]
    lines += ["", "* supply"] + _supply("", vdd, ac=True)
    lines += ["", f".include {root / 'benches/inc/trim16.inc'}",
              "xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref daeref",
              "Cload vref 0 10p"]
    probes = ["v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(xdut.vtap)"]
    lines += ["", ".control", "op"] + _walk("macro", probes)
    lines += ["op", "write macro_op.raw " + " ".join(probes),
              f"ac {AC_SWEEP}", "write macro_ac.raw v(vref) v(vdd)",
              f"noise v(vref) vsup {NOISE_SWEEP}", "setplot previous", "write macro_noise.raw onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(header: str) -> str:
    """One rppd unit fed by a current source: its noise density against 4kTR."""
    lines = ["Daeref model: noise of one rppd unit", f".include {header}",
             "Iin   0    r 0 ac 1",
             "XR    r    0 0 rppd w=1u l=8u b=0",
             ".control", "op", f"ac {NOISE_SWEEP}", "write resistor_ac.raw v(r)",
             f"noise v(r) iin {NOISE_SWEEP}", "setplot previous", "write resistor_noise.raw onoise_spectrum",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------
# runs
# ------------------------------------------------------------

def _corner() -> tuple[float, float]:
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as e:
        raise RuntimeError(f"{e.args[0]} is not set: the bench runs under signoff") from None


def _scalar(p: raw.Plot, vec: str) -> float:
    v = p[vec]
    if len(v) != 1:
        raise raw.RawError(f"{vec}: {len(v)} points where an operating point has one")
    return float(np.real(v[0]))


def _bad_points(sweep: dict, probes: dict) -> list[str]:
    bad = []
    for key, vec in probes.items():
        lo, hi = WORKING[key]
        v = sweep[vec] * 1e3
        if np.any((v < lo) | (v > hi)):
            bad.append(f"{key} {v.min():.1f}..{v.max():.1f} outside {lo:g}..{hi:g}")
    return bad


def _same_grid(*fs) -> np.ndarray:
    for f in fs[1:]:
        if len(f) != len(fs[0]) or not np.allclose(f, fs[0], rtol=1e-9):
            raise measure.MeasureError("the block sweeps are not on one frequency grid")
    return fs[0]


def _write_csv(path: Path, columns: dict) -> None:
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    np.savetxt(path, rows, delimiter=",", header=",".join(names), comments="", fmt="%.6g")


# ------------------------------------------------------------
# figures
# ------------------------------------------------------------

def simulate(root: Path, d: Path, header: str, netlist: str, vdd: float) -> None:
    """Every deck of the model, in order: the ladder takes the core's current, the buffer the ladder's tap."""
    ngspice.run(d, "model_core.sp", core_deck(root, header, netlist, vdd))
    op = read_plot(d / "core_op.raw", [TOP_FLOW, "v(vtap)"])
    i_top = _scalar(op, TOP_FLOW)
    ngspice.run(d, "model_ladder.sp", ladder_deck(header, netlist, vdd, i_top))
    tap = read_plot(d / f"ladder_code{CODE}.raw", ["v(vtap)"])
    r_tap = _scalar(tap, "v(vtap)") / i_top
    ngspice.run(d, "model_buffer.sp", buffer_deck(header, netlist, vdd, r_tap, _scalar(op, "v(vtap)")))
    ngspice.run(d, "model_macro.sp", macro_deck(root, header, netlist, vdd))
    ngspice.run(d, "model_resistor.sp", resistor_deck(header))


def _sweep(d: Path, name: str, vectors: list[str]) -> dict:
    return model.walked_sweep(read_plot(d / f"{name}_up.raw", vectors), read_plot(d / f"{name}_down.raw", vectors),
                              vectors)


def evaluate(d: Path, temp: float) -> None:
    """The model's parameters, figures and plot tables, from the raw files of one run folder."""

    # state of every block
    core_op = read_plot(d / "core_op.raw", ["v(va)", "v(vtop)", "v(vtap)", "v(vref)", "ib_a", R0_FLOW, R1B_FLOW])
    buffer_op = read_plot(d / "buffer_op.raw", ["v(vref)", "i(vib)"])
    macro_op = read_plot(d / "macro_op.raw", ["v(vref)", "v(xdut.va)", "v(xdut.vtop)", "v(xdut.vtap)"])
    say("core_i_ua", (_scalar(core_op, R0_FLOW) + _scalar(core_op, R1B_FLOW)) * 1e6)
    check_state({"va_mv":   _scalar(core_op, "v(va)") * 1e3,
                 "vtop_mv": _scalar(core_op, "v(vtop)") * 1e3,
                 "vtap_mv": _scalar(core_op, "v(vtap)") * 1e3,
                 "vref_mv": _scalar(core_op, "v(vref)") * 1e3,
                 "ib_ua":   _scalar(core_op, "ib_a") * 1e6}, block="core")
    ladder_op = read_plot(d / f"ladder_code{CODE}.raw", ["v(vtap)", "v(vtop)"])
    check_state({"vtop_mv": _scalar(ladder_op, "v(vtop)") * 1e3,
                 "vtap_mv": _scalar(ladder_op, "v(vtap)") * 1e3}, block="ladder")
    check_state({"ib_ua":   _scalar(buffer_op, "i(vib)") * 1e6,
                 "vref_mv": _scalar(buffer_op, "v(vref)") * 1e3}, block="buffer")
    check_state({"va_mv":   _scalar(macro_op, "v(xdut.va)") * 1e3,
                 "vtop_mv": _scalar(macro_op, "v(xdut.vtop)") * 1e3,
                 "vtap_mv": _scalar(macro_op, "v(xdut.vtap)") * 1e3,
                 "vref_mv": _scalar(macro_op, "v(vref)") * 1e3}, block="macro")

    # core over temperature
    core_vectors = ["v(va)", "v(xcore.vb)", "v(xcore.q2)", "v(vtop)", R0_FLOW, R1B_FLOW, R1A_FLOW, TOP_FLOW]
    core = _sweep(d, "core", core_vectors)
    bad = _bad_points(core, {"va_mv": "v(va)", "vtop_mv": "v(vtop)"})
    if bad:
        raise StateError("core sweep left the working state: " + "; ".join(bad))
    T = core["temp"]
    vbe1 = core["v(va)"]
    vbe2 = core["v(xcore.q2)"]
    vos_ota = core["v(va)"] - core["v(xcore.vb)"]
    r0 = (core["v(xcore.vb)"] - vbe2) / core[R0_FLOW]
    r1 = core["v(xcore.vb)"] / core[R1B_FLOW]
    r1a = core["v(va)"] / core[R1A_FLOW]
    i_branch = model.branch_current(vbe1, vbe2, vos_ota, r1, r0)
    k_copy = core[TOP_FLOW] / i_branch

    # ladder: tap ratios at 27 C and R_tap over temperature
    ratios = []
    for code in range(32):
        p = read_plot(d / f"ladder_code{code}.raw", ["v(vtap)", "v(vtop)"])
        ratios.append(_scalar(p, "v(vtap)") / _scalar(p, "v(vtop)"))
    ratios = np.array(ratios)
    if not np.all(np.diff(ratios) > 0):
        raise measure.MeasureError("the ladder's tap ratios do not rise with the code")
    i_feed = float(core_op[TOP_FLOW][0])
    ladder = _sweep(d, "ladder", ["v(vtap)", "v(vtop)"])
    bad = _bad_points(ladder, {"vtap_mv": "v(vtap)", "vtop_mv": "v(vtop)"})
    if bad:
        raise StateError("ladder sweep left the working state: " + "; ".join(bad))
    r_tap = ladder["v(vtap)"] / i_feed
    r2 = ladder["v(vtop)"] / i_feed

    # buffer offset over temperature
    buffer = _sweep(d, "buffer", ["v(vref)", "v(inp)"])
    bad = _bad_points(buffer, {"vref_mv": "v(vref)"})
    if bad:
        raise StateError("buffer sweep left the working state: " + "; ".join(bad))
    vos_buf = buffer["v(vref)"] - buffer["v(inp)"]

    # model output, code 16 and the one-point trim
    vref = model.output(i_branch, k_copy, r_tap, vos_buf)
    i27 = int(np.nonzero(T == model.T_TRIM)[0][0])
    per_code_27 = (vref[i27] - vos_buf[i27]) * ratios / ratios[CODE] + vos_buf[i27]
    code = model.trim_code(per_code_27)
    vref_trim = (vref - vos_buf) * ratios[code] / ratios[CODE] + vos_buf

    macro = _sweep(d, "macro", ["v(vref)", "v(xdut.va)", "v(xdut.vtop)"])
    bad = _bad_points(macro, {"va_mv": "v(xdut.va)", "vtop_mv": "v(xdut.vtop)"})
    if bad:
        raise StateError("macro sweep left the working state: " + "; ".join(bad))

    say("vbe1_mv", vbe1[i27] * 1e3)
    say("vbe2_mv", vbe2[i27] * 1e3)
    say("dvbe_mv", (vbe1[i27] - vbe2[i27]) * 1e3)
    say("vos_ota_mv", vos_ota[i27] * 1e3)
    say("r1_kohm", r1[i27] / 1e3)
    say("r1a_kohm", r1a[i27] / 1e3)
    say("r0_kohm", r0[i27] / 1e3)
    say("r1_over_r0", r1[i27] / r0[i27])
    say("i_ua", i_branch[i27] * 1e6)
    say("k_copy", k_copy[i27])
    say("rtap16_kohm", r_tap[i27] / 1e3)
    say("r2_kohm", r2[i27] / 1e3)
    say("r0_tc_ppm_k", (r0[-1] - r0[0]) / (r0[i27] * 100) * 1e6)
    say("r1_tc_ppm_k", (r1[-1] - r1[0]) / (r1[i27] * 100) * 1e6)
    say("rtap_tc_ppm_k", (r_tap[-1] - r_tap[0]) / (r_tap[i27] * 100) * 1e6)
    say("k_copy_0c", k_copy[0])
    say("k_copy_100c", k_copy[-1])
    say("vos_buf_mv", vos_buf[i27] * 1e3)
    say("vos_buf_drift_uv", (vos_buf.max() - vos_buf.min()) * 1e6)
    say("vref_mv", vref[i27] * 1e3)
    say("vref_macro_mv", macro["v(vref)"][i27] * 1e3)
    say("vref_error_mv", (vref[i27] - macro["v(vref)"][i27]) * 1e3)
    say("drift_pct", model.drift_pct(T, vref, vref[i27]))
    say("drift_macro_pct", model.drift_pct(T, macro["v(vref)"], macro["v(vref)"][i27]))
    say("trim_code", code)
    say("vref_trim27_mv", vref_trim[i27] * 1e3)
    say("drift_trimmed_pct", model.drift_pct(T, vref_trim, vref_trim[i27]))

    # supply rejection
    core_ac = read_plot(d / "core_ac.raw", ["v(vtap)", "v(vdd)"], "ac")
    supply_ac = read_plot(d / "buffer_supply.raw", ["v(vref)", "v(vdd)"], "ac")
    input_ac = read_plot(d / "buffer_input.raw", ["v(vref)", "v(inp)"], "ac")
    macro_ac = read_plot(d / "macro_ac.raw", ["v(vref)", "v(vdd)"], "ac")
    f = _same_grid(core_ac.scale, supply_ac.scale, input_ac.scale, macro_ac.scale)
    h_tap = core_ac["v(vtap)"] / core_ac["v(vdd)"]
    g_cl = input_ac["v(vref)"] / input_ac["v(inp)"]
    h_buf = supply_ac["v(vref)"] / supply_ac["v(vdd)"]
    h_macro = macro_ac["v(vref)"] / macro_ac["v(vdd)"]
    h_model = model.supply_transfer(h_tap, g_cl, h_buf)

    terms = {"h_tap": h_tap, "g_cl": g_cl, "h_buf": h_buf, "h_tap_g_cl": h_tap * g_cl}
    for name, h in terms.items():
        h0 = model.value_at(f, h, 1e3)
        say(f"{name}_1k_db", 20 * np.log10(abs(h0)))
        say(f"{name}_1k_deg", model.phase_deg(h0))
    psrr = {}
    for f0, tag in zip(F_POINTS, ("1k", "1meg")):
        psrr[tag] = (measure.psrr_db(f, h_model, f0), measure.psrr_db(f, h_macro, f0))
        magnitude_sum = abs(model.value_at(f, h_tap * g_cl, f0)) + abs(model.value_at(f, h_buf, f0))
        say(f"psrr_{tag}_model_db", psrr[tag][0])
        say(f"psrr_{tag}_macro_db", psrr[tag][1])
        say(f"psrr_{tag}_magnitude_sum_db", float(model.rejection_db(magnitude_sum)))
    say("psrr_1k_error_db", model.agreement_db(*psrr["1k"]))

    # noise
    core_noise = read_plot(d / "core_noise.raw", ["onoise_spectrum"], "noise")
    buffer_noise = read_plot(d / "buffer_noise.raw", ["onoise_spectrum", "onoise_rtap", "onoise_rib"], "noise")
    macro_noise = read_plot(d / "macro_noise.raw", ["onoise_spectrum"], "noise")
    f_noise = _same_grid(core_noise.scale, buffer_noise.scale, macro_noise.scale)
    on_grid = np.isin(np.round(np.log10(f), 9), np.round(np.log10(f_noise), 9))
    if np.count_nonzero(on_grid) != len(f_noise):
        raise measure.MeasureError("the noise grid is not a part of the AC grid")
    g_noise = g_cl[on_grid]
    s_tap = np.abs(core_noise["onoise_spectrum"])
    s_buf_out = model.own_density(*(np.abs(buffer_noise[v]) for v in ("onoise_spectrum", "onoise_rtap", "onoise_rib")))
    s_buf_in = s_buf_out / np.abs(g_noise)
    s_out = model.output_density(g_noise, s_tap, s_buf_in)
    s_core = model.output_density(g_noise, s_tap, 0.0)
    s_macro = np.abs(macro_noise["onoise_spectrum"])
    noise = model.rms(f_noise, s_out) * 1e6
    noise_macro = model.rms(f_noise, s_macro) * 1e6
    say("noise_uvrms", noise)
    say("noise_core_uvrms", model.rms(f_noise, s_core) * 1e6)
    say("noise_buffer_uvrms", model.rms(f_noise, s_buf_out) * 1e6)
    say("noise_macro_uvrms", noise_macro)
    say("noise_error_pct", (noise / noise_macro - 1) * 100)
    for f0, tag in ((10.0, "10"), (1e3, "1k"), (1e5, "100k")):
        say(f"noise_{tag}_model_nv", measure.noise_density(f_noise, s_out, f0) * 1e9)
        say(f"noise_{tag}_macro_nv", measure.noise_density(f_noise, s_macro, f0) * 1e9)

    # rppd noise against 4kTR
    resistor_ac = read_plot(d / "resistor_ac.raw", ["v(r)"], "ac")
    resistor_noise = read_plot(d / "resistor_noise.raw", ["onoise_spectrum"], "noise")
    r_unit = np.abs(resistor_ac["v(r)"])
    thermal = np.array([model.thermal_density(r, temp) for r in r_unit])
    ratio = (np.abs(resistor_noise["onoise_spectrum"]) / thermal) ** 2
    say("rppd_unit_ohm", float(np.median(r_unit)))
    say("rppd_noise_ratio", float(np.median(ratio)))
    if not (0.98 <= ratio.min() and ratio.max() <= 1.02):
        raise measure.MeasureError(f"one rppd unit's noise is {ratio.min():.3g}..{ratio.max():.3g} of 4kTR")

    # plot tables
    _write_csv(d / "model_psrr.csv", {"f_hz": f, "model_db": model.rejection_db(h_model),
                                      "macro_db": model.rejection_db(h_macro),
                                      "tap_db": model.rejection_db(h_tap * g_cl),
                                      "buf_db": model.rejection_db(h_buf)})
    _write_csv(d / "model_noise.csv", {"f_hz": f_noise, "model_nv_rthz": s_out * 1e9,
                                       "macro_nv_rthz": s_macro * 1e9, "core_nv_rthz": s_core * 1e9,
                                       "buffer_nv_rthz": s_buf_out * 1e9})
    _write_csv(d / "model_vref.csv", {"temp_c": T, "model_mv": vref * 1e3, "macro_mv": macro["v(vref)"] * 1e3})


def main() -> int:
    root = Path.cwd()
    try:
        d = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = _corner()
        for path in (header, netlist, root / "netlist/daeref.spice", root / "benches/inc/trim16.inc"):
            if not Path(path).is_file():
                raise FileNotFoundError(f"{path} is missing")
        say("vdd_v", vdd)
        say("temp_c", temp)
        (d / ".spiceinit").write_text(ngspice.spiceinit())
        simulate(root, d, header, netlist, vdd)
        evaluate(d, temp)
    except KeyError as e:
        print(f"error: model: {e} is missing")
        return 1
    except (RuntimeError, FileNotFoundError, raw.RawError, measure.MeasureError,
            subprocess.TimeoutExpired) as e:
        print(f"error: model: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
