"""Reader for ngspice wrdata files."""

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
