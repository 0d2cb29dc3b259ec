"""Charge pump and detector figures from the pump bench's tables and waves."""

import numpy as np

UNIT_A = 25e-6


def read_columns(path, names):
    """Read an ngspice wrdata file into the named columns (time and value pairs)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != 2 * len(names):
                raise ValueError(f"{path}:{number}: expected {2 * len(names)} columns, got {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite sample")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return waves


def code_bits(code):
    if not 0 <= code <= 31 or code != int(code):
        raise ValueError(f"icp code {code} is not a 5-bit code")
    return [(int(code) >> bit) & 1 for bit in range(5)]


def calibration_codes(nominal=16, kvco_bands=0.14, kvco_corners=0.10, n_spread=0.025, fit_error=0.02):
    """icp codes that holding Icp*KVCO/N constant can ask for, rounded outwards.

    The code scales as N/KVCO from the nominal one, so the lowest code pairs the
    highest KVCO with the lowest N, and the highest code the reverse.
    """
    high_kvco = (1 + kvco_bands) * (1 + kvco_corners) * (1 + fit_error)
    low_kvco = (1 - kvco_bands) * (1 - kvco_corners) * (1 - fit_error)
    lowest = nominal * (1 - n_spread) / high_kvco
    highest = nominal * (1 + n_spread) / low_kvco
    return list(range(int(np.floor(lowest)), int(np.ceil(highest)) + 1))


def current_errors(rows):
    """Worst current error against the code and worst up/down mismatch, both in %.

    rows holds (code, vctrl, i_up, i_down) in amperes, both currents positive. Each
    figure is the signed value of largest magnitude.
    """
    if not rows:
        raise ValueError("no pump current rows")
    worst_error, worst_mismatch = 0.0, 0.0
    for code, _vctrl, up, down in rows:
        if code <= 0:
            raise ValueError(f"code {code} has no nominal current")
        if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
            raise ValueError(f"code {code}: currents {up}, {down} are not both positive")
        nominal = code * UNIT_A
        for current in (up, down):
            error = 100 * (current / nominal - 1)
            if abs(error) > abs(worst_error):
                worst_error = error
        mismatch = 100 * (up - down) / (0.5 * (up + down))
        if abs(mismatch) > abs(worst_mismatch):
            worst_mismatch = mismatch
    return worst_error, worst_mismatch


def cycle_charges(time, current, edges):
    """Charge (C) delivered in each window between consecutive edge times."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("need at least two window edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("window edges lie outside the waveform")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    at_edges = np.interp(edges, time, cumulative)
    return np.diff(at_edges)


def fit_charge(errors, charges):
    """Fit charge = offset + i_up*e for e > 0 and offset + i_down*e for e < 0.

    errors in s (positive: div late, so up pulses), charges in C. Returns i_up and
    i_down in A and the offset in C. Both signs and a zero error are needed.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape:
        raise ValueError("errors and charges differ in length")
    if not np.any(errors > 0) or not np.any(errors < 0):
        raise ValueError("charge fit needs errors of both signs")
    if not np.any(errors == 0):
        raise ValueError("charge fit needs cycles at zero error")
    design = np.column_stack([np.ones_like(errors), np.where(errors > 0, errors, 0), np.where(errors < 0, errors, 0)])
    (offset, i_up, i_down), *_ = np.linalg.lstsq(design, charges, rcond=None)
    return i_up, i_down, offset


def window_sides(errors, flags):
    """Half-widths (s) of the in-window flag on the lag (e > 0) and lead (e < 0) side.

    Each side is the largest |e| below the first error, counted out from zero, at
    which the flag drops. A side whose flag never drops is an error, since its width
    is not known.
    """
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if errors.shape != flags.shape or errors.size == 0:
        raise ValueError("errors and flags differ in length or are empty")
    sides = []
    for sign in (1, -1):
        chosen = errors * sign >= 0
        magnitude = np.abs(errors[chosen])
        order = np.argsort(magnitude)
        magnitude, flag = magnitude[order], flags[chosen][order]
        if magnitude.size == 0:
            raise ValueError("no errors on one side")
        if not flag[0]:
            raise ValueError("flag is low at the smallest error")
        drops = np.nonzero(~flag)[0]
        if drops.size == 0:
            raise ValueError("flag never drops on one side")
        sides.append(magnitude[drops[0] - 1])
    return sides[0], sides[1]


def settle_time(time, value, target, tolerance, start):
    """Time from start until value stays within tolerance of target."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    target = np.broadcast_to(np.asarray(target, dtype=float), value.shape)
    after = time >= start
    if not np.any(after):
        raise ValueError("start lies after the waveform")
    outside = after & (np.abs(value - target) > tolerance)
    if abs(value[-1] - target[-1]) > tolerance:
        raise ValueError("never settles within the waveform")
    if not np.any(outside):
        return 0.0
    return time[np.nonzero(outside)[0][-1] + 1] - start


def logic_at(time, value, at, vdd, undecided_ok=False):
    """Logic level of a wave at the given times.

    A level near mid-supply is an error, unless undecided_ok, when the count of such
    samples is returned beside the levels (a flop left metastable by an edge pair
    that lands on its decision point).
    """
    levels = np.interp(at, time, value)
    undecided = int(np.sum(np.abs(levels - vdd / 2) < 0.2 * vdd))
    if undecided_ok:
        return levels > vdd / 2, undecided
    if undecided:
        raise ValueError("logic level between the rails at a sampling time")
    return levels > vdd / 2


def preset_steps(time, nodes, switches, ends, tolerance, average):
    """Settling time and settled level of each preset step.

    nodes holds the waves that must settle (vctrl and C1). Step k starts at switches[k] and
    is judged up to ends[k]; its level is the mean of the first node over the last average
    seconds of the step, and its settling time the latest that any node enters and stays
    within tolerance of its own mean there. A step that has not settled before that last
    stretch, or moves by over a fifth of the tolerance within it, fails.
    """
    time = np.asarray(time, dtype=float)
    if len(switches) != len(ends) or not len(switches):
        raise ValueError("preset steps need one end for each switch")
    results = []
    for start, end in zip(switches, ends):
        if not time[0] <= start < end - average or end > time[-1]:
            raise ValueError(f"preset step {start:.3g} to {end:.3g} s lies outside the waveform")
        inside = (time >= start) & (time <= end)
        tail = inside & (time >= end - average)
        worst, level = 0.0, None
        for wave in nodes:
            wave = np.asarray(wave, dtype=float)
            final = float(np.mean(wave[tail]))
            if np.ptp(wave[tail]) > tolerance / 5:
                raise ValueError(f"preset step at {start:.3g} s still moves in its last {average:.3g} s")
            level = final if level is None else level
            worst = max(worst, settle_time(time[inside], wave[inside], final, tolerance, start))
        if worst > end - average - start:
            raise ValueError(f"preset step at {start:.3g} s still moves in its last {average:.3g} s")
        results.append((worst, level))
    return results
