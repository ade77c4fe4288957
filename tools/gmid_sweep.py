#!/usr/bin/env python3
"""Builds data/gmid/sg13_lv_{nmos,pmos}.csv from ngspice sweeps of the kit's devices (tt, 27 C).

Usage: python tools/gmid_sweep.py [OUTDIR]
The tables are generated files, committed with this generator; `make gmid` remakes them.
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
