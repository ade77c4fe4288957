# ============================================================
# ngspice.py  batch runs of the command benches' decks
# ============================================================
from __future__ import annotations

import os
import subprocess
from pathlib import Path

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def spiceinit() -> str:
    """Start-up file of a run folder: one thread, the kit's compiled models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi / n}\n" for n in OSDI)


def run(d: Path, name: str, text: str, timeout: int = 1500) -> None:
    """Write a deck into the run folder and run it; any failure raises RuntimeError."""
    (d / name).write_text(text)
    r = subprocess.run(["ngspice", "-b", name], cwd=d, capture_output=True, text=True, timeout=timeout)
    (d / (name + ".log")).write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice exited {r.returncode} on {name}; see {d / (name + '.log')}")

    # ngspice can end a batch run with status 0 after an aborted analysis
    fatal = [ln for ln in (r.stdout + r.stderr).splitlines()
             if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()]
    if fatal:
        raise RuntimeError(f"{name}: {fatal[0]}")
