"""Range, step and integral nonlinearity of the DTC from its code/delay table."""

import sys

import numpy as np

FULL_SCALE = 1023


def read_table(path):
    """Return codes and delays (ps) from the table the dtc bench writes."""
    codes, delays = [], []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0] == "code":
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected code and delay, got {line.strip()!r}")
            code, delay = float(fields[0]), float(fields[1])
            if code != int(code) or not 0 <= code <= FULL_SCALE:
                raise ValueError(f"{path}:{number}: code {fields[0]} is not a 10-bit code")
            if not np.isfinite(delay) or delay <= 0:
                raise ValueError(f"{path}:{number}: delay {fields[1]} is not a positive time")
            codes.append(int(code))
            delays.append(delay)
    return np.array(codes), np.array(delays)


def figures(codes, delays):
    """Range, LSB, INL against the least-squares line, and the code-0 delay, all in ps.

    As in the bench, range and delay0 take a repeated code's first measurement and
    the line is fitted through every row, so a code's history shows up in the INL.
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
    return {
        "range_ps": span,
        "lsb_ps": span / FULL_SCALE,
        "inl_ps": float(np.max(np.abs(delays - (intercept + slope * codes)))),
        "delay0_ps": first[0],
        "gain_ps": slope,
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m pll.dtc_measure TABLE")
    for name, value in figures(*read_table(argv[1])).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
