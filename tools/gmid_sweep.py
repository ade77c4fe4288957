#!/usr/bin/env python3
# ============================================================
# gmid_sweep.py  gm/ID tables into data/gmid
# ============================================================
"""Write data/gmid/sg13_lv_{nmos,pmos}.csv (generated files) from ngspice sweeps.

Usage: python tools/gmid_sweep.py [OUTDIR]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from daeref import gmid  # noqa: E402

out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "data" / "gmid"
for dev, sub in gmid.DEVICES.items():
    rows = gmid.sweep(dev)
    gmid.write_table(rows, out / f"{sub}.csv", dev)
    print(f"{sub}: {len(rows)} rows -> {out / (sub + '.csv')}")
