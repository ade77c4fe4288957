# ============================================================
# post_drawn.py  figures of the drawn buffer's own benches
# ============================================================
"""Figures of the drawn buffer's benches, from the raw files each deck writes.

Usage: python -m daeref.post_drawn buffer_loop [RUN_DIR]      (RUN_DIR defaults to $SIGNOFF_DIR)
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import raw
from . import post
from .post import check_state as _check_state

# ------------------------------------------------------------
# Working state of the buffer alone
# ------------------------------------------------------------
# Output within 10% of its 400 mV input, the bench's 2.5 uA sink, and a supply current near 23.5 Ib
WORKING = {
    "vout_mv": (360.0, 440.0),
    "ib_ua":   (2.0,   3.0),
    "idd_ua":  (20.0,  120.0),
}


# ------------------------------------------------------------
# Benches
# ------------------------------------------------------------
def buffer_loop(d: Path) -> None:
    op = raw.plot(d / "buffer_loop_op.raw", "")
    _check_state({
        "vout_mv": float(op["v(out)"][0]) * 1e3,
        "ib_ua":   float(op["i(vib)"][0]) * 1e6,  # ib flows from the buffer into the sink
        "idd_ua":  -float(op["i(vsup)"][0]) * 1e6,
    }, WORKING)

    p = raw.plot(d / "buffer_loop_ac.raw", "ac")
    post.loop_figures(p.scale, post.loop_gain(p, "out"))


BENCHES = {"buffer_loop": buffer_loop}


def main(argv: list[str]) -> int:
    return post.main(argv, BENCHES, "daeref.post_drawn")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
