"""Readers for ngspice wrdata and raw files."""

import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that cannot be read as asked."""


def read_wrdata(path, names):
    """Reads a file written by `wrdata path v1 v2 ...` with `set wr_singlescale`.

    The first column is time and each name has one column after it, in order.
    Returns a dict with 'time' and each name.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise WaveError(f"{path}: {err}") from err
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two rows")
    if data.shape[1] != len(names) + 1:
        raise WaveError(f"{path}: {data.shape[1]} columns for {len(names)} names and time")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, index + 1]
    return out


def _count(path, line):
    try:
        return int(line.split(":", 1)[1])
    except ValueError as err:
        raise WaveError(f"{path}: garbled line '{line}'") from err


def read_raw(path):
    """Reads a real ngspice raw file, binary or ASCII, into a dict of vectors by name."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as err:
        raise WaveError(f"{path}: {err}") from err
    names, count, points, body, binary = [], None, None, None, None
    offset = 0
    while offset < len(blob):
        end = blob.find(b"\n", offset)
        if end < 0:
            break
        line = blob[offset:end].decode("latin-1").strip()
        offset = end + 1
        key = line.split(":", 1)[0].lower()
        if key == "flags" and "complex" in line.lower():
            raise WaveError(f"{path}: complex data")
        elif key == "no. variables":
            count = _count(path, line)
        elif key == "no. points":
            points = _count(path, line)
        elif key == "variables":
            if count is None:
                raise WaveError(f"{path}: variables before their count")
            for _ in range(count):
                end = blob.find(b"\n", offset)
                fields = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise WaveError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = blob[offset:]
            break
    if body is None or count is None or points is None or len(names) != count:
        raise WaveError(f"{path}: not a raw file")
    if binary:
        if len(body) < 8 * count * points:
            raise WaveError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
        data = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        try:
            numbers = [float(tok) for line in body.decode("latin-1").split("\n")
                       for tok in line.split()[-1:] if tok]
        except ValueError as err:
            raise WaveError(f"{path}: garbled value ({err})") from err
        if len(numbers) != count * points:
            raise WaveError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
        data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    return {_bare(name): data[:, index].copy() for index, name in enumerate(names)}


def _bare(name):
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name
