"""ngspice raw files, read with spicelib and checked before any figure is taken from them."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file that is missing, empty, truncated or lacks a wanted trace."""


def _header_points(path):
    text = path.read_bytes()[:8192].decode("latin-1")
    found = re.search(r"No\. Points:\s*(\d+)", text)
    if not found:
        raise RawError(f"{path}: no 'No. Points' line in the header")
    return int(found[1])


def read_raw(path, traces=None):
    """{trace name in lower case: numpy array} of the first plot. Complex plots keep complex values."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: the raw file is empty")
    points = _header_points(path)
    if points < 1:
        raise RawError(f"{path}: the raw file holds no points")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
    except Exception as error:  # spicelib raises several types on a broken file
        raise RawError(f"{path}: spicelib could not read it ({error})") from error

    # spicelib pads a cut binary file without complaint, so the size is checked here
    names = raw.get_trace_names()
    flags = str(raw.get_raw_property().get("Flags", "real")).lower()
    width = 16 if "complex" in flags else 8
    body = path.read_bytes()
    start = body.find(b"Binary:\n")
    if start >= 0:
        expected = points * len(names) * width
        if len(body) - start - len(b"Binary:\n") < expected:
            raise RawError(f"{path}: truncated, {len(body) - start - 8} bytes of data where {expected} are needed")
    elif b"Values:" not in body:
        raise RawError(f"{path}: neither binary nor ASCII data")

    wanted = [name.lower() for name in (traces or names)]
    lower = {name.lower(): name for name in names}
    missing = [name for name in wanted if name not in lower]
    if missing:
        raise RawError(f"{path}: no trace {', '.join(missing)} (it has {', '.join(names)})")
    data = {}
    for name in wanted:
        wave = np.asarray(raw.get_trace(lower[name]).get_wave(0))
        if wave.size != points:
            raise RawError(f"{path}: trace {name} has {wave.size} points where the header says {points}")
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: trace {name} holds a value that is not finite")
        data[name] = wave
    return data
