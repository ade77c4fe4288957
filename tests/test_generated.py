# ============================================================
# test_generated.py  generated netlists match their generators
# ============================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("gen,net,how", [
    ("tools/gen_core.py", "netlist/daeref_core.spice", "arg"),
    ("tools/gen_trim.py", "netlist/daeref_trim.spice", "env"),
])
def test_generator_reproduces_netlist(tmp_path, gen, net, how):
    out = tmp_path / "out.spice"
    env = dict(os.environ)
    args = [sys.executable, str(ROOT / gen)]
    if how == "arg":
        args += ["--out", str(out)]
    else:
        env["TRIM_OUT"] = str(out)
    subprocess.run(args, check=True, env=env, capture_output=True)
    assert out.read_text() == (ROOT / net).read_text()
