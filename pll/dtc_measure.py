"""Range, linearity and memory of the DTC from its code/delay table, and the run's log figures."""

import re
import sys

import numpy as np

FULL_SCALE = 1023

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
RATING = re.compile(r"^OSDI\(debug\) (\S+): \S+: (\w+)=(\S+) has exceeded (\w+)=(\S+)\s*$", re.M)


def read_table(path):
    """Return codes and delays (ps) in the order the dtc bench measured them."""
    codes, delays = [], []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0] == "code":
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected code and delay, got {line.strip()!r}")
            try:
                code, delay = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if code != int(code) or not 0 <= code <= FULL_SCALE:
                raise ValueError(f"{path}:{number}: code {fields[0]} is not a 10-bit code")
            if not np.isfinite(delay) or delay <= 0:
                raise ValueError(f"{path}:{number}: delay {fields[1]} is not a positive time")
            codes.append(int(code))
            delays.append(delay)
    return np.array(codes), np.array(delays)


def memory(codes, delays):
    """Largest spread of one code's delay over its repeats, with that code.

    Each repeat follows a different code, so the spread is how far a delay depends on
    the code before it.
    """
    worst, worst_code = None, None
    for code in np.unique(codes):
        repeats = delays[codes == code]
        if repeats.size > 1:
            spread = float(repeats.max() - repeats.min())
            if worst is None or spread > worst:
                worst, worst_code = spread, int(code)
    if worst is None:
        raise ValueError("no code was measured twice, so memory can't be judged")
    return worst, worst_code


def figures(codes, delays):
    """Range, LSB, INL against the least-squares line, memory and the code-0 delay, in ps.

    Range and delay0 take a repeated code's first measurement, and the line is fitted
    through every row, so a code's history also shows up in the INL.
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 3:
        raise ValueError("need matching code and delay lists of at least three points")
    first = {}
    for code, delay in zip(codes, delays):
        first.setdefault(int(code), delay)
    for needed in (0, FULL_SCALE):
        if needed not in first:
            raise ValueError(f"code {needed} was not measured")
    slope, intercept = np.polyfit(codes, delays, 1)
    span = first[FULL_SCALE] - first[0]
    spread, _ = memory(codes, delays)
    return {
        "range_ps": span,
        "lsb_ps": span / FULL_SCALE,
        "inl_ps": float(np.max(np.abs(delays - (intercept + slope * codes)))),
        "memory_ps": spread,
        "delay0_ps": first[0],
        "gain_ps": slope,
    }


def analysis_seconds(log):
    """CPU seconds of the analysis, from ngspice's `rusage time` line."""
    found = ANALYSIS_TIME.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one analysis time line in the log, found {len(found)}")
    seconds = float(found[0])
    if not np.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"analysis time {found[0]} is not a positive time")
    return seconds


def rating_excesses(log, probe):
    """Devices and quantities over the model cards' ratings, leaving out the probe.

    The probe is a device the bench holds over its rating, so a log without it means
    the model cards' checks were off and the run can't be judged.
    """
    seen, probe_seen = {}, False
    for device, quantity, value, _, _ in RATING.findall(log):
        if probe in device.lower():
            probe_seen = True
            continue
        key = (device, quantity)
        seen[key] = max(seen.get(key, 0.0), abs(float(value)))
    if not probe_seen:
        raise ValueError(f"the rating probe {probe} is not in the log, so the ratings were not checked")
    return seen


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m pll.dtc_measure TABLE")
    for name, value in figures(*read_table(argv[1])).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
