# ============================================================
# raw.py  ngspice raw file reader
# ============================================================
"""Reader of ngspice raw files, binary or ASCII, one or more plots a file."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


# ------------------------------------------------------------
# Plots
# ------------------------------------------------------------
class RawError(ValueError):
    """The file is not a complete ngspice raw file."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list[str]
    data: dict = field(default_factory=dict)

    def __getitem__(self, key: str) -> np.ndarray:
        k = key.lower()
        if k not in self.data:
            raise KeyError(f"{key!r} is not in plot {self.name!r}; it has {', '.join(self.names)}")
        return self.data[k]

    def __contains__(self, key: str) -> bool:
        return key.lower() in self.data

    @property
    def scale(self) -> np.ndarray:
        """The independent variable (time, frequency, the swept source)."""
        return self.data[self.names[0].lower()]


# ------------------------------------------------------------
# Parser
# ------------------------------------------------------------
_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def _readline(buf: bytes, pos: int) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawError("the header ends before its data")
    try:
        return buf[pos:end].decode("ascii"), end + 1
    except UnicodeDecodeError as e:
        raise RawError(f"garbled header: {e}") from None


def _parse(buf: bytes) -> list[Plot]:
    plots: list[Plot] = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        head: dict[str, str] = {}
        names: list[str] = []
        while True:
            line, pos = _readline(buf, pos)
            if not line.strip():
                continue
            key, _, value = line.partition(":")
            key_l = key.strip().lower()
            if key_l == "variables":
                try:
                    nvar = int(head["no. variables"])
                except (KeyError, ValueError):
                    raise RawError("'Variables:' before a valid 'No. Variables:'") from None
                for _ in range(nvar):
                    vline, pos = _readline(buf, pos)
                    parts = vline.split()
                    if len(parts) < 3:
                        raise RawError(f"garbled variable line {vline!r}")
                    names.append(parts[1])
                continue
            if key_l in ("binary", "values"):
                break
            if key_l not in _HEADER_KEYS:
                raise RawError(f"unknown header line {line!r}")
            head[key_l] = value.strip()
        try:
            npts = int(head["no. points"])
            nvar = int(head["no. variables"])
        except (KeyError, ValueError):
            raise RawError("a plot without valid 'No. Points' and 'No. Variables'") from None
        if len(names) != nvar or nvar == 0:
            raise RawError(f"{nvar} variables announced, {len(names)} listed")
        flags = head.get("flags", "").lower().split()
        is_complex = "complex" in flags
        width = 2 if is_complex else 1
        if key_l == "binary":
            count = npts * nvar * width
            nbytes = count * 8
            if pos + nbytes > len(buf):
                raise RawError(f"truncated: {npts} points announced, file holds {(len(buf) - pos) // (8 * nvar * width)}")
            arr = np.frombuffer(buf, dtype="<f8", count=count, offset=pos)
            pos += nbytes
            arr = arr.reshape(npts, nvar, width)
            cols = arr[..., 0] + 1j * arr[..., 1] if is_complex else arr[..., 0]
        else:
            cols = np.empty((npts, nvar), dtype=complex if is_complex else float)
            for p in range(npts):
                for v in range(nvar):
                    line, pos = _readline(buf, pos)
                    while not line.strip():
                        line, pos = _readline(buf, pos)
                    tok = line.split()
                    if v == 0:
                        if len(tok) != 2 or int(tok[0]) != p:
                            raise RawError(f"garbled value line {line!r} at point {p}")
                        tok = tok[1:]
                    if len(tok) != 1:
                        raise RawError(f"garbled value line {line!r}")
                    try:
                        if is_complex:
                            re_s, im_s = tok[0].split(",")
                            cols[p, v] = complex(float(re_s), float(im_s))
                        else:
                            cols[p, v] = float(tok[0])
                    except ValueError:
                        raise RawError(f"garbled value {tok[0]!r}") from None
        if not np.all(np.isfinite(cols)):
            raise RawError("the data holds NaN or infinite values")
        data = {n.lower(): np.array(cols[:, i]) for i, n in enumerate(names)}
        if not is_complex:
            pass
        else:
            # the scale of an AC plot is real (frequency)
            data[names[0].lower()] = np.real(data[names[0].lower()])
        plots.append(Plot(head.get("title", ""), head.get("plotname", ""), is_complex, names, data))
    if not plots:
        raise RawError("no plot in the file")
    return plots


# ------------------------------------------------------------
# Reading a file
# ------------------------------------------------------------
def read(path: str | Path) -> list[Plot]:
    """Every plot of a raw file. Raises RawError (or FileNotFoundError) on any fault."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"raw file missing: {p}")
    buf = p.read_bytes()
    if not buf:
        raise RawError(f"{p}: empty file")
    try:
        return _parse(buf)
    except RawError as e:
        raise RawError(f"{p}: {e}") from None


def plot(path: str | Path, name_contains: str = "") -> Plot:
    """The last plot whose name contains the text (e.g. 'AC', 'Transient', 'DC')."""
    plots = [pl for pl in read(path) if name_contains.lower() in pl.name.lower()]
    if not plots:
        raise RawError(f"{path}: no plot named like {name_contains!r}")
    return plots[-1]
