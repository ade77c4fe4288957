# ============================================================
# make_model_cases.py  known-answer run folders of the model
# ============================================================
"""Writes tests/cases/model_known, model_budget, model_spread and model_spread_slow: ASCII raw files of chosen
curves, in the layout the model and spread benches leave in a run folder. Run it after a change."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
NOTE  = "written by tests/make_model_cases.py"

# ------------------------------------------------------------
# temperature curves
# ------------------------------------------------------------
T_UP   = 27.0 + 7.3 * np.arange(11)        # the bench's walks: dc temp 27 100 7.3
T_DOWN = 27.0 - 3.0 * np.arange(10)        # and dc temp 27 0 -3
T      = np.concatenate([T_DOWN[::-1][:-1], T_UP])
I27    = len(T_DOWN) - 1
DT     = T - 27.0
ALPHA  = 1.5e-4                            # R1, R1a, R0 and R_tap: one coefficient, so R_tap/R1 is flat
R1_0   = 500e3
R1A_0  = 480e3                             # unlike R1 (node B's), so taking the wrong one shows
R0_0   = 50e3
R3_0   = 500e3                             # R3 of node B; R3/R1 = 1
R3A_0  = 520e3                             # R3 of node A, unlike node B's
VOS    = 0.5e-3                            # V_B - V_A
K_COPY = 1.001
CURVE  = 1.1055e-7                         # V/K^2 left in V_BE1
VBE1   = 0.6 - 2e-3 * DT + CURVE * DT ** 2
DVBE   = 0.05 + 2e-4 * DT                  # R1/R0 = 10 cancels V_BE1's slope
R1     = R1_0 * (1 + ALPHA * DT)
R1A    = R1A_0 * (1 + ALPHA * DT)
R0     = R0_0 * (1 + ALPHA * DT)
R3     = R3_0 * (1 + ALPHA * DT)
R3A    = R3A_0 * (1 + ALPHA * DT)
# Q3 sits 40 mV above node B at 27 C, and the difference takes half the curvature out
VBE3   = VBE1 + VOS + 0.04 + 0.5 * CURVE * DT ** 2
# I R1 = V_BE1 + V_os + 10 (dV_BE + V_os) + (V_BE1 + V_os - V_BE3) = 1.0655 + CURVE dT^2 / 2
R_TAP0 = 0.4 * R1_0 / (1.0655 * K_COPY)
R_TAP  = R_TAP0 * (1 + ALPHA * DT)
VOS_BUF = 1e-4 + 1e-7 * DT

I_R1B  = (VBE1 + VOS) / R1
I_R0   = (DVBE + VOS) / R0
I_R3B  = (VBE1 + VOS - VBE3) / R3          # from node B into Q3's node: negative
I_R3A  = (VBE1 - VBE3) / R3A
I_MODEL = I_R1B + I_R0 + I_R3B
VREF   = 0.4 * (1 + 0.5 * CURVE * DT ** 2 / 1.0655) + VOS_BUF   # the model's own curve
VREF_MACRO = VREF + 5e-5 + 2e-7 * DT                        # the transistors': 50 uV high, 20 uV more at 100 C

# the core deck's own figures, a little off the parts' so that taking the wrong one shows
VA_CORE = VBE1 + 0.2e-3
I_CORE  = I_MODEL * (1 + 5e-4)
I_R0_CORE = I_CORE * I_R0 / I_MODEL
I_R3B_CORE = I_CORE * I_R3B / I_MODEL
I_R1B_CORE = I_CORE - I_R0_CORE - I_R3B_CORE
I_TOP  = K_COPY * I_CORE
I_Q1   = 0.8e-6 * (1 + 3e-3 * DT)
I_Q3   = 1.7e-6 * (1 - 1e-4 * DT)
VQ3_CORE = VBE3 + 0.1e-3

# ------------------------------------------------------------
# transfers and densities
# ------------------------------------------------------------
F_AC    = 10 ** (-1 + np.arange(46) / 5)     # dec 5, 0.1 Hz to 100 MHz
F_NOISE = F_AC[:36]                          # dec 5, 0.1 Hz to 1 MHz
H_TAP   = 1e-3 * np.exp(1j * math.radians(30))
G_CL    = 0.8 * np.exp(-1j * math.radians(20))
H_BUF   = 0.5e-3 * np.exp(1j * math.radians(150))
H_MACRO = 0.6e-3 * np.exp(1j * math.radians(40))
K_TAP   = 1e-12                              # V^2: every density is K/f, which the log-f trapezoid sums exactly
K_BUF   = 0.25e-12                           # the buffer's own devices at its output
K_RTAP  = 0.09e-12
K_RIB   = 0.01e-12
K_MACRO = 0.9e-12
R_UNIT  = 2125.0
BOLTZMANN = 1.380649e-23

CODE_RATIO = (0.96 + 0.0025 * np.arange(32)) / 1.0375   # vtap/vtop at each code


# ------------------------------------------------------------
# raw files
# ------------------------------------------------------------
def plot_text(name: str, columns: dict, title: str) -> str:
    """One ASCII plot; the first column is the scale. Complex columns make a complex plot."""
    names = list(columns)
    data = [np.atleast_1d(np.asarray(columns[n])) for n in names]
    npts = len(data[0])
    cplx = any(np.iscomplexobj(c) for c in data)
    out = [f"Title: {title}, {NOTE}", "Date: Fri Dec 25 20:00:00  2026", f"Plotname: {name}",
           f"Flags: {'complex' if cplx else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {npts}",
           "Variables:"]
    out += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    out.append("Values:")
    for p in range(npts):
        for i, c in enumerate(data):
            v = c[p]
            s = f"{v.real:.12e},{v.imag:.12e}" if cplx else f"{float(v):.12e}"
            out.append(f" {p}\t{s}" if i == 0 else f"\t{s}")
    return "\n".join(out) + "\n"


def write(folder: Path, file: str, *plots: str) -> None:
    """A raw file is kept as NAME.raw.txt, since the project commits no .raw file; tests copy it back to NAME.raw."""
    (folder / (file + ".txt" if file.endswith(".raw") else file)).write_text("".join(plots))


def walk(folder: Path, name: str, columns: dict, title: str) -> None:
    """Two DC sweeps as the bench walks them, from 27 C to each end."""
    up, down = slice(I27, None), slice(I27, None, -1)
    for part, sel in (("up", up), ("down", down)):
        cols = {"temp-sweep": T[sel]} | {k: np.asarray(v)[sel] for k, v in columns.items()}
        write(folder, f"{name}_{part}.raw", plot_text("DC transfer characteristic", cols, f"{name} walk"))


def op(folder: Path, file: str, values: dict, title: str) -> None:
    write(folder, file, plot_text("Operating Point", {k: [v] for k, v in values.items()}, title))


FLOW = "v(n.{}.nr1#flow(b_re1))"


def known(folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    i27 = I27
    vb_core = VA_CORE + VOS
    q2_core = vb_core - I_R0_CORE * R0 * (1 + 1e-3)
    core = {"v(va)": VA_CORE, "v(xcore.vb)": vb_core, "v(xcore.q2)": q2_core, "v(vtop)": I_TOP * R_TAP * 1.0375,
            "v(vtap)": I_TOP * R_TAP, "v(vref)": VREF_MACRO,
            FLOW.format("xcore.xr0_0"): I_R0_CORE, FLOW.format("xcore.xr1b_0"): I_R1B_CORE,
            FLOW.format("xcore.xr1a_0"): VA_CORE / R1A, FLOW.format("xtrim.xrb0"): I_TOP, "i_q1": I_Q1,
            "v(xcore.q3)": VQ3_CORE, FLOW.format("xcore.xr3a_0"): (VA_CORE - VQ3_CORE) / R3A,
            FLOW.format("xcore.xr3b_0"): I_R3B_CORE, "i_q3": I_Q3}
    walk(folder, "core", core, "core")
    op(folder, "core_op.raw", {k: float(np.asarray(v)[i27]) for k, v in core.items() if k not in ("i_q1", "i_q3")}
       | {"ib_a": 2.5e-6}, "core operating point")

    # diode arrays and resistors alone
    parts = {"v(d1)": VBE1, "v(d2)": VBE1 - DVBE, "v(ra)": VBE1 / R1A * R1A, "v(rb)": I_R1B * R1,
             "v(rq2)": I_R1B * R1 - I_R0 * R0, "i(vmq1)": I_Q1, "i(vmq2)": I_R0, "i(vmra)": VBE1 / R1A + I_R3A,
             "i(vmrb)": I_R1B + I_R0 + I_R3B, "i(vmr0)": I_R0,
             "v(d3)": VBE3, "v(rq3a)": VBE1 - I_R3A * R3A, "v(rq3b)": I_R1B * R1 - I_R3B * R3, "i(vmq3)": I_Q3,
             "i(vmr3a)": -I_R3A, "i(vmr3b)": -I_R3B}
    walk(folder, "parts", parts, "parts")

    # ladder
    i_feed = float(I_TOP[i27])
    for code in range(32):
        op(folder, f"ladder_code{code}.raw", {"v(vtap)": 0.415 * CODE_RATIO[code], "v(vtop)": 0.415},
           f"ladder code {code}")
    walk(folder, "ladder", {"v(vtap)": i_feed * R_TAP, "v(vtop)": i_feed * R_TAP * 1.0375}, "ladder")

    # buffer and macro
    walk(folder, "buffer", {"v(vref)": 0.4 + VOS_BUF, "v(inp)": np.full(len(T), 0.4)}, "buffer")
    op(folder, "buffer_op.raw", {"v(vref)": 0.4001, "v(inp)": 0.4, "i(vib)": 2.5e-6}, "buffer operating point")
    walk(folder, "macro", {"v(vref)": VREF_MACRO, "v(xdut.va)": VA_CORE,
                           "v(xdut.vtop)": np.full(len(T), 0.415), "v(xdut.vtap)": np.full(len(T), 0.4)}, "macro")
    op(folder, "macro_op.raw", {"v(vref)": float(VREF_MACRO[i27]), "v(xdut.va)": float(VA_CORE[i27]),
                                "v(xdut.vtop)": 0.415, "v(xdut.vtap)": 0.4}, "macro operating point")

    # transfers
    ones = np.ones(len(F_AC), dtype=complex)
    write(folder, "core_ac.raw", plot_text("AC Analysis", {"frequency": F_AC + 0j, "v(vtap)": H_TAP * ones,
                                                           "v(vdd)": ones}, "core ac"))
    write(folder, "buffer_input.raw", plot_text("AC Analysis", {"frequency": F_AC + 0j, "v(vref)": G_CL * ones,
                                                                "v(inp)": ones}, "buffer input"))
    write(folder, "buffer_supply.raw", plot_text("AC Analysis", {"frequency": F_AC + 0j, "v(vref)": H_BUF * ones,
                                                                 "v(vdd)": ones}, "buffer supply"))
    write(folder, "macro_ac.raw", plot_text("AC Analysis", {"frequency": F_AC + 0j, "v(vref)": H_MACRO * ones,
                                                            "v(vdd)": ones}, "macro ac"))

    # noise densities
    def density(k):
        return np.sqrt(k / F_NOISE)
    noise = "Noise Spectral Density Curves"
    write(folder, "core_noise.raw", plot_text(noise, {"frequency": F_NOISE, "onoise_spectrum": density(K_TAP)},
                                              "core noise"))
    write(folder, "buffer_noise.raw", plot_text(noise, {"frequency": F_NOISE,
                                                        "onoise_spectrum": density(K_BUF + K_RTAP + K_RIB),
                                                        "onoise_rtap": density(K_RTAP), "onoise_rib": density(K_RIB)},
                                                "buffer noise"))
    write(folder, "macro_noise.raw", plot_text(noise, {"frequency": F_NOISE, "onoise_spectrum": density(K_MACRO)},
                                               "macro noise"))

    # one rppd unit, 4kTR at 27 C
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * R_UNIT)
    write(folder, "resistor_ac.raw", plot_text("AC Analysis", {"frequency": F_NOISE + 0j,
                                                               "v(r)": np.full(len(F_NOISE), R_UNIT + 0j)},
                                               "resistor ac"))
    write(folder, "resistor_noise.raw", plot_text(noise, {"frequency": F_NOISE,
                                                          "onoise_spectrum": np.full(len(F_NOISE), thermal)},
                                                  "resistor noise"))


# ------------------------------------------------------------
# mismatch budget
# ------------------------------------------------------------
BUDGET_NOMINAL = {0: 0.3995, 27: 0.4000, 100: 0.4010}
BUDGET_SHIFTS = {                           # key: (group, count, shift at 0, 27, 100 C)
    "XMB":         ("mirror_units", 1,   (1.9e-3, 2.0e-3, 2.2e-3)),
    "XMA":         ("mirror_units", 1,   (-0.70e-3, -0.72e-3, -0.75e-3)),
    "XQ1_8":       ("q1",           16,  (-0.55e-3, -0.62e-3, -0.80e-3)),
    "XR0_15":      ("r0",           31,  (-30e-6, -31e-6, -33e-6)),
}


def budget_file(folder: Path, key: str, points: dict) -> None:
    plots = []
    for temps in ((27, 100), (27, 0)):
        cols = {"temp-sweep": np.array(temps, dtype=float),
                "v(vtap)": np.array([points[t] for t in temps]),
                "v(va)": np.array([0.59, 0.60]), "v(vtop)": np.array([0.415, 0.416])}
        plots.append(plot_text("DC transfer characteristic", cols, f"budget {key}"))
    write(folder, f"budget_{key.replace(':', '_').lower()}.raw", *plots)


def budget(folder: Path) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    budget_file(folder, "nominal", BUDGET_NOMINAL)
    rows = ["key,group,count"]
    for key, (group, count, shift) in BUDGET_SHIFTS.items():
        budget_file(folder, key, {t: BUDGET_NOMINAL[t] + s for t, s in zip((0, 27, 100), shift)})
        rows.append(f"{key},{group},{count}")
    (folder / "budget_plan.csv").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------
# spread bench
# ------------------------------------------------------------
SPREAD_FINAL = 0.40321


def spread(folder: Path, tau: float) -> None:
    """A power-up: nothing until the ramp ends at 10 us, then a rise to SPREAD_FINAL with time constant tau."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.linspace(0.0, 30e-6, 601)
    rise = np.where(t > 10e-6, 1 - np.exp(-(t - 10e-6) / tau), 0.0)
    write(folder, "spread.raw", plot_text("Transient Analysis",
                                          {"time": t, "v(vref)": SPREAD_FINAL * rise, "v(xdut.va)": 0.587 * rise,
                                           "v(xdut.vtop)": 0.4155 * rise, "v(xdut.vtap)": 0.4005 * rise},
                                          "spread"))


if __name__ == "__main__":
    known(CASES / "model_known")
    budget(CASES / "model_budget")
    spread(CASES / "model_spread", 0.5e-6)
    spread(CASES / "model_spread_slow", 5e-6)      # still rising across the reading window
