# ============================================================
# test_raw.py  ngspice raw reader
# ============================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from daeref import measure, raw

CASES = Path(__file__).parent / "cases"


def test_ascii_hand_written():
    p = raw.plot(CASES / "ascii_two_points.txt", "transient")
    assert p.names == ["time", "v(out)"]
    assert p.scale == pytest.approx([0, 1e-6, 2e-6])
    assert p["V(OUT)"] == pytest.approx([0.1, 0.25, 0.4])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "e.raw")


@pytest.mark.parametrize("name", ["garbled_values.txt", "garbled_header.txt"])
def test_garbled_fails(name):
    with pytest.raises(raw.RawError):
        raw.read(CASES / name)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the reader's run test cannot run")
    d = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_lowpass.sp", d)
    run = subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=d, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return d / "rc_lowpass.raw"


def test_ngspice_binary_ac(rc_raw):
    p = raw.plot(rc_raw, "ac")
    assert p.complex
    f, h = p.scale, p["v(b)"]
    db = 20 * np.log10(np.abs(h))
    f3 = np.interp(-3.0103, db[::-1], f[::-1])
    assert f3 == pytest.approx(1 / (2 * np.pi * 10e3 * 1.5915e-9), rel=0.01)
    # as a 'supply rejection' of the RC, 20 dB at ten times the corner
    assert measure.psrr_db(f, h, 100e3) == pytest.approx(20.04, abs=0.05)


def test_truncated_binary_fails(rc_raw, tmp_path):
    buf = rc_raw.read_bytes()
    (tmp_path / "cut.raw").write_bytes(buf[: len(buf) - 100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(tmp_path / "cut.raw")


def test_nan_in_data_fails(rc_raw, tmp_path):
    buf = bytearray(rc_raw.read_bytes())
    start = buf.index(b"Binary:\n") + len(b"Binary:\n")
    buf[start + 8:start + 16] = np.array([np.nan]).tobytes()
    (tmp_path / "nan.raw").write_bytes(bytes(buf))
    with pytest.raises(raw.RawError, match="NaN"):
        raw.read(tmp_path / "nan.raw")
