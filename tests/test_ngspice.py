# ============================================================
# test_ngspice.py  batch runs of the command benches' decks
# ============================================================
import pytest

from daeref import ngspice

RC = """rc divider
V1 in 0 dc 1
R1 in out 1k
R2 out 0 1k
.control
op
print v(out)
.endc
.end
"""


def test_start_up_file_names_one_thread_and_the_models():
    text = ngspice.spiceinit()
    assert "set num_threads=1" in text
    assert all(f"osdi/{n}" in text for n in ngspice.OSDI)


def test_a_good_deck_runs_and_logs(tmp_path):
    ngspice.run(tmp_path, "rc.sp", RC)
    assert "v(out) = 5.000000e-01" in (tmp_path / "rc.sp.log").read_text()


def test_an_aborted_analysis_fails(tmp_path):
    deck = RC.replace("R2 out 0 1k", "V2 out 0 dc 2\nV3 out 0 dc 1")
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path, "bad.sp", deck)


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path, "missing.sp", RC.replace("V1 in", ".include /nonexistent/file.spice\nV1 in"))
