"""Frequency, band overlap and fine-tuning gain from oscillator transients."""

import math

import numpy as np

from pll.loop_measure import crossings


def frequency(time, value, start, stop, min_cycles=3):
    """Mean frequency over whole cycles between start and stop."""
    if stop <= start:
        raise ValueError("empty window")
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    edges = crossings(time, value, 0.0, rising=True, name="tank")
    edges = edges[(edges >= start) & (edges <= stop)]
    cycles = len(edges) - 1
    if cycles < min_cycles:
        raise ValueError(f"only {max(cycles, 0)} cycles between {start:g} and {stop:g} s")
    return cycles / (edges[-1] - edges[0])


def median_step(time, start, stop):
    """Median simulator time step between start and stop."""
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if len(inside) < 3:
        raise ValueError(f"no time points between {start:g} and {stop:g} s")
    return float(np.median(np.diff(inside)))


def trap_corrected(freq, step):
    """Undo the frequency error of trapezoidal integration at a fixed step.

    Trapezoidal steps of h turn a true angular frequency w into
    (2/h) * atan(w h / 2), so f = tan(pi f_sim h) / (pi h).
    """
    phase = math.pi * freq * step
    if step <= 0 or not 0 < phase < 0.5:
        raise ValueError(f"step {step:g} s is too coarse for {freq:g} Hz")
    return math.tan(phase) / (math.pi * step)


def band_frequencies(time, value, windows):
    """Corrected frequency in each (start, stop) window of one transient."""
    result = []
    for start, stop in windows:
        raw = frequency(time, value, start, stop)
        result.append(trap_corrected(raw, median_step(time, start, stop)))
    return result


# Ranges of a running regulator and bandgap, and how far vref may sit from vbg
VOSC_RANGE = (2.2, 2.6)
VBG_RANGE = (1.1, 1.3)
VREF_TOLERANCE = 5e-3


def check_operating_point(vosc, vbg):
    """Fails unless the regulator and the bandgap came up in the operating point."""
    if not (np.isfinite(vosc) and np.isfinite(vbg)):
        raise ValueError("operating point is not finite")
    if not VOSC_RANGE[0] < vosc < VOSC_RANGE[1]:
        raise ValueError(f"operating point has vosc at {vosc:.3f} V")
    if not VBG_RANGE[0] < vbg < VBG_RANGE[1]:
        raise ValueError(f"operating point has vbg at {vbg:.3f} V")


def operating_point(text):
    """Node voltages of an operating point printed by ngspice as 'name = value' lines.

    Branch currents and device-internal nodes carry a '#' in their names and are
    left out, so the result holds only what a .nodeset line can name.
    """
    nodes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        try:
            volts = float(value)
        except ValueError:
            volts = None
        if not equals or not name or " " in name or volts is None:
            raise ValueError(f"line {number} is not 'name = value': {line.strip()!r}")
        if "#" in name:
            continue
        if not math.isfinite(volts):
            raise ValueError(f"node {name} is not finite in the operating point")
        nodes[name] = volts
    if not nodes:
        raise ValueError("no node voltages in the operating point")
    return nodes


def check_seed(nodes):
    """Fails unless a seed is a settled operating point with the regulator up.

    vref is vbg through the reference filter, which feeds only gates, so any
    difference between them means the filter had not settled.
    """
    missing = [name for name in ("vosc", "vbg", "vref") if name not in nodes]
    if missing:
        raise ValueError(f"seed lacks {', '.join(missing)}")
    check_operating_point(nodes["vosc"], nodes["vbg"])
    if abs(nodes["vref"] - nodes["vbg"]) > VREF_TOLERANCE:
        raise ValueError(f"seed has vref {nodes['vref']:.3f} V against vbg {nodes['vbg']:.3f} V")


def nodeset_lines(nodes):
    """One .nodeset line a node, in the order given."""
    return [f".nodeset v({name})={volts:.6g}" for name, volts in nodes.items()]


def band_ranges(table):
    """Lowest and highest frequency of every band: {band: (f_min, f_max)}."""
    return {band: (min(freqs), max(freqs)) for band, freqs in table.items()}


def overlap_min_pct(table):
    """Least overlap of adjacent bands, in percent of the larger span of the pair.

    Adjacent means band codes that differ by one. A gap between two bands gives
    a negative overlap.
    """
    ranges = band_ranges(table)
    bands = sorted(ranges)
    if len(bands) < 2:
        raise ValueError("need at least two bands")
    worst = math.inf
    for low, high in zip(bands[:-1], bands[1:]):
        if high != low + 1:
            raise ValueError(f"bands {low} and {high} are not adjacent")
        (a_min, a_max), (b_min, b_max) = ranges[low], ranges[high]
        span = max(a_max - a_min, b_max - b_min)
        if span <= 0:
            raise ValueError(f"band {low} or {high} does not tune")
        overlap = min(a_max, b_max) - max(a_min, b_min)
        worst = min(worst, 100.0 * overlap / span)
    return worst


def gains(vctrl, freqs):
    """Fine-tuning gain of each control step, Hz/V."""
    vctrl = np.asarray(vctrl, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vctrl.shape != freqs.shape or len(vctrl) < 2:
        raise ValueError("control and frequency lists differ or are too short")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltages must rise")
    return np.diff(freqs) / np.diff(vctrl)


def kvco_ratio(vctrl, table):
    """Largest over smallest gain over every band and every step.

    The gain must keep one sign everywhere, otherwise the ratio means nothing
    and the band is reported as not tuning monotonically.
    """
    every = np.concatenate([gains(vctrl, freqs) for freqs in table.values()])
    if np.all(every > 0) or np.all(every < 0):
        magnitude = np.abs(every)
        return magnitude.max() / magnitude.min()
    raise ValueError("tuning is not monotonic in at least one band")


def kvco_mean(vctrl, table):
    """Mean gain magnitude over every band and step, Hz/V."""
    every = np.concatenate([gains(vctrl, freqs) for freqs in table.values()])
    return float(np.mean(np.abs(every)))


def setting_for(target, vctrl, table, centre=None):
    """Band and control voltage that give target, nearest the window centre.

    Returns (band, vctrl) with vctrl interpolated linearly between points.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    if centre is None:
        centre = 0.5 * (vctrl[0] + vctrl[-1])
    best = None
    for band, freqs in table.items():
        freqs = np.asarray(freqs, dtype=float)
        for i in range(len(vctrl) - 1):
            f0, f1 = freqs[i], freqs[i + 1]
            if f0 == f1 or not min(f0, f1) <= target <= max(f0, f1):
                continue
            v = vctrl[i] + (target - f0) * (vctrl[i + 1] - vctrl[i]) / (f1 - f0)
            if best is None or abs(v - centre) < abs(best[1] - centre):
                best = (band, float(v))
    if best is None:
        raise ValueError(f"no band reaches {target:g} Hz")
    return best
