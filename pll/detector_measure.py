"""Detector measurements: the early flag's threshold against its sampler code, and pulse widths."""

import numpy as np

BITS = 6
CODES = 2 ** BITS


class DetectorError(ValueError):
    """A detector run that cannot be measured."""


def threshold(errors, flags):
    """Error at which the early flag turns from low to high; it must turn exactly once."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if errors.size < 2 or errors.size != flags.size or not np.all(np.isfinite(errors)):
        raise DetectorError("threshold: errors and flags do not pair up")
    order = np.argsort(errors)
    errors, flags = errors[order], flags[order]
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size != 1 or flags[0] or not flags[-1]:
        raise DetectorError("early flag does not turn once from low to high across the sweep")
    return 0.5 * (errors[changes[0]] + errors[changes[0] + 1])


def code_thresholds(delays):
    """Threshold of each measured code against code 32's, from the sampler clock's delay
    after dnq ({code: seconds}). A longer delay reads more lag as early, so the threshold
    rises as the delay falls."""
    if 32 not in delays:
        raise DetectorError("no sampler delay at code 32")
    if not all(np.isfinite(d) for d in delays.values()):
        raise DetectorError("non-finite sampler delay")
    bad = [code for code in delays if not 0 <= code < CODES]
    if bad:
        raise DetectorError(f"codes {bad} outside 0 to {CODES - 1}")
    return {code: delays[32] - delays[code] for code in sorted(delays)}


def code_steps(thresholds):
    """Steps between measured neighbouring codes: {code: step from code - 1 to code}."""
    steps = {code: thresholds[code] - thresholds[code - 1] for code in thresholds if code - 1 in thresholds}
    if not steps:
        raise DetectorError("no two neighbouring codes measured")
    return steps


def monotonic(thresholds):
    """True when the threshold rises with every measured code."""
    values = [thresholds[code] for code in sorted(thresholds)]
    return bool(np.all(np.diff(values) > 0))


def high_time(time, wave, level, start, stop):
    """Time that wave spends above level between start and stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or stop <= start:
        raise DetectorError("high_time: garbled waveform or window")
    if start < time[0] or stop > time[-1]:
        raise DetectorError("high_time: window outside the run")
    grid = np.linspace(start, stop, max(int((stop - start) / 0.5e-12), 2) + 1)
    above = np.interp(grid, time, wave) > level
    return float(np.count_nonzero(above[:-1]) * (grid[1] - grid[0]))
