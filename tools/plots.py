#!/usr/bin/env python3
"""Draws the README's plots from a sign-off run's vectors (the run in build/signoff/daeref/spec).

Usage: python tools/plots.py RUN_SPEC_DIR "RUN"      writes doc/plots/*.png (generated files)
RUN names the sign-off run the vectors come from (date and commit); it is printed in each plot's title.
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

if len(sys.argv) != 3:
    sys.exit(__doc__)
spec = Path(sys.argv[1])
out = ROOT / "doc/plots"
out.mkdir(parents=True, exist_ok=True)
SRC = "schematic blocks, extracted buffer; signoff run " + sys.argv[2]

# buffer loop gain at the three corners
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
for c in ("tt", "ss_cold", "ff_hot"):
    p = raw.plot(spec / "loop" / c / "loop_ac.raw", "ac")
    lg = -p["v(vref)"] / p["v(inn)"]
    a1.semilogx(p.scale, 20 * np.log10(np.abs(lg)), label=c)
    a2.semilogx(p.scale, measure.unwrapped_phase_deg(lg), label=c)
a1.axhline(0, color="k", lw=0.5)
a2.axhline(-180, color="k", lw=0.5)
a1.set_ylabel("|L| (dB)")
a2.set_ylabel("phase (deg)")
a2.set_xlabel("frequency (Hz)")
a1.legend(fontsize=8)
a1.set_title(f"Buffer loop gain, 10 pF \n({SRC})", fontsize=9)
fig.tight_layout()
fig.savefig(out / "buffer_loop.png", dpi=90)

# start-up from a 10 us supply ramp
fig, ax = plt.subplots(figsize=(6, 3))
for d in ("tt_temp_0", "tt_temp_100", "ss_cold_temp_0", "ff_hot_temp_100"):
    p = raw.plot(spec / "startup" / d / "startup.raw", "tran")
    ax.plot(p.scale * 1e6, p["v(vref)"] * 1e3, label=d.replace("_temp_", ", ") + " C")
ax.set_xlabel("time (us)")
ax.set_ylabel("vref (mV)")
ax.set_title(f"Start-up, 10 us supply ramp \n({SRC})", fontsize=9)
ax.legend(fontsize=8)
fig.tight_layout()
fig.savefig(out / "startup.png", dpi=90)

# trimmed output against temperature, each tt sample at 1.2 V
fig, ax = plt.subplots(figsize=(6, 3))
samples = sorted((spec / "trim").glob("tt_sample_*"))
swept = [s for s in samples if (s / "up_1.2.txt").is_file()]
for s in swept:
    T, v = [], []
    for part in ("down_1.2.txt", "up_1.2.txt"):
        d = np.loadtxt(s / part, skiprows=1, ndmin=2)
        T += list(d[:, 0])
        v += list(d[:, 1])
    order = np.argsort(T)
    ax.plot(np.array(T)[order], (np.array(v)[order] / 0.4 - 1) * 100, lw=1)
ax.axhline(1, color="r", lw=0.5)
ax.axhline(-1, color="r", lw=0.5)
ax.set_xlabel("temperature (C)")
ax.set_ylabel("vref error (%)")
ax.set_title(f"Trimmed output, {len(swept)} of {len(samples)} mismatch samples swept, tt, 1.2 V \n({SRC})",
             fontsize=9)
fig.tight_layout()
fig.savefig(out / "trimmed_vref.png", dpi=90)
print("wrote", *sorted(p.name for p in out.glob("*.png")))
