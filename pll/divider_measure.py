"""Period count and latency of the divider from a transient's waveforms."""

import sys

import numpy as np

from pll.waves import read_wrdata

BASE_MODULUS = 28
TOLERANCE = 0.25
# every modulus held for a period, and the widest changes either way
REQUIRED_PAIRS = ((28, 28), (29, 29), (30, 30), (31, 31), (28, 31), (31, 28))
# The first count runs from the first input edge after the chain lets go to the edge that
# launches the first div edge. A release close before an input edge can leave that edge to the
# next one, which reads one more; that is the start's random phase, not a miscount.
LATE_RELEASE = 0.5
# the chain's rise to rest high comes up to the release and the chain's delay after the stop edge
STOP_SETTLE = 4e-9


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def logic_level(time, value, at, vdd):
    """0 or 1 at time at, None where the level is neither."""
    sample = np.interp(at, time, value)
    if sample < 0.3 * vdd:
        return 0
    if sample > 0.7 * vdd:
        return 1
    return None


def count_periods(div, p0, p1, f_in, vdd, t_start, min_periods, guard=20e-12, t_stop=None):
    """Compare every div period after t_start with the modulus set by p1, p0.

    The bits launched at div edge k set the period from edge k to edge k+1, so we
    read them just before edge k+1. A period with an unreadable bit is a miscount,
    and so is each period short of min_periods. Only periods that start at or after
    t_start and end by t_stop are judged.
    """
    t_div, v_div = div
    if np.max(v_div) < 0.7 * vdd or np.min(v_div) > 0.3 * vdd:
        raise ValueError("div does not toggle")
    edges = crossings(t_div, v_div, vdd / 2)
    edges = edges[edges >= t_start]
    if t_stop is not None:
        edges = edges[edges <= t_stop]
    if len(edges) < 2:
        raise ValueError(f"no whole div period from {t_start:g} s")
    # periods that did not fit in the record are counted as wrong, never skipped
    miscounts = max(min_periods - (len(edges) - 1), 0)
    periods = []
    for start, end in zip(edges[:-1], edges[1:]):
        bit0 = logic_level(*p0, end - guard, vdd)
        bit1 = logic_level(*p1, end - guard, vdd)
        counted = (end - start) * f_in
        if bit0 is None or bit1 is None:
            miscounts += 1
            periods.append((start, counted, None))
            continue
        expected = BASE_MODULUS + 2 * bit1 + bit0
        if abs(counted - expected) > TOLERANCE:
            miscounts += 1
        periods.append((start, counted, expected))
    return miscounts, periods


def chain_delay(end_time, stages):
    """Latency from the input edge that launched end_time through the chain.

    stages lists (edge times, label) from the last stage back to the input; each
    step takes the latest edge of the stage before the later one.
    """
    t = end_time
    for times, label in stages:
        earlier = np.asarray(times)[np.asarray(times) < t]
        if len(earlier) == 0:
            raise ValueError(f"no {label} edge before {t:g} s")
        t = earlier[-1]
    return end_time - t


def taken_after(div, modout, vdd, t_start, t_stop):
    """Time from each div rising edge to the next falling edge of a cell's modout.

    A cell takes its modulus bit in the latch that closes one latch delay before its
    modout falls, so this is the moment p is taken, late by that delay. div is single-ended
    on vdd, modout differential around 0 V. Each div period in the window must hold one
    modout fall.
    """
    edges = crossings(*div, vdd / 2)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    falls = crossings(*modout, 0.0, rising=False)
    if len(edges) < 2:
        raise ValueError(f"no whole div period from {t_start:g} s")
    delays = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} modout falls in the div period from {start:g} s")
        delays.append(inside[0] - start)
    return np.array(delays)


def missing_pairs(periods, required=REQUIRED_PAIRS):
    """Required (previous, present) moduli that no two consecutive judged periods show.

    periods are (start, counted, expected) in time order; a period whose bits could not be
    read breaks the chain.
    """
    seen = set()
    for (_, _, before), (_, _, after) in zip(periods[:-1], periods[1:]):
        if before is not None and after is not None:
            seen.add((before, after))
    return [pair for pair in required if pair not in seen]


def first_count(div, p0, p1, release, t_start, f_in, stages, vdd, guard=20e-12):
    """(error, phase, modulus, first div edge) of the first count after a start.

    div rests high while stopped, so its first rising edge after t_start ends the first
    count; stages trace that edge back to the input edge that launched it, and stages[-1]
    holds the input's rising edges. The count runs from the first input edge after release,
    in input periods, and error is the count less the modulus presented. phase is the time
    from release to that first input edge, in input periods.
    """
    edges = crossings(*div, vdd / 2)
    edges = edges[edges > t_start]
    if len(edges) == 0:
        raise ValueError(f"no div edge after the start at {t_start:g} s")
    end = edges[0]
    bit0 = logic_level(*p0, end - guard, vdd)
    bit1 = logic_level(*p1, end - guard, vdd)
    if bit0 is None or bit1 is None:
        raise ValueError(f"modulus bits unreadable at the first div edge, {end:g} s")
    modulus = BASE_MODULUS + 2 * bit1 + bit0
    launch = end - chain_delay(end, stages)
    clock = np.asarray(stages[-1][0])
    first = clock[clock > release]
    if len(first) == 0 or first[0] > launch:
        raise ValueError(f"no input edge between the release at {release:g} s and the first count's end")
    periods = (launch - first[0]) * f_in
    if abs(periods - round(periods)) > TOLERANCE:
        raise ValueError(f"{periods:.2f} input periods between two input edges")
    count = round(periods) + 1
    return count - modulus, (first[0] - release) * f_in, modulus, end


def start_right(error, phase):
    """True for a first count of the modulus, or one more after a release just before an edge."""
    return error == 0 or (error == 1 and phase < LATE_RELEASE)


def judge_segments(waves, vdd, segments, judged):
    """Lines of figures for each segment of constant input frequency that a restart opens.

    segments are (f_in, start edge, end of the judged window, unused); waves holds div, p0,
    p1, the cell 1 stop gate xdiv.stop1 and the chain's nets. Every period from the first
    count's div edge to the window's end is judged, and a required pair of moduli that none
    shows counts as a miscount.
    """
    needed = ("time", "div", "p0", "p1", "clkp", "clkn", "xdiv.stop1", "xdiv.out1p", "xdiv.out1n",
              "xdiv.out2p", "xdiv.out2n", "xdiv.clk3", "xdiv.out3")
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"the run saved no {', '.join(missing)}")
    if not all(np.all(np.isfinite(waves[name])) for name in needed):
        raise ValueError("non-finite values in the run's waveforms")
    time = waves["time"]
    div, p0, p1 = (time, waves["div"]), (time, waves["p0"]), (time, waves["p1"])
    stages = [
        (crossings(time, waves["xdiv.out3"], vdd / 2, rising=False), "out3 falling"),
        (crossings(time, waves["xdiv.clk3"], vdd / 2), "clk3 rising"),
        (crossings(time, waves["xdiv.out2p"] - waves["xdiv.out2n"], 0.0), "out2 rising"),
        (crossings(time, waves["xdiv.out1p"] - waves["xdiv.out1n"], 0.0), "out1 rising"),
        (crossings(time, waves["clkp"] - waves["clkn"], 0.0), "clock rising"),
    ]
    releases = crossings(time, waves["xdiv.stop1"], vdd / 2, rising=False)
    lines, total, measured, start_misses, stray = [], 0, 0, 0, 0
    for index, (f_in, t_start, t_end, _) in enumerate(segments):
        label = f"{f_in / 1e9:.2f} GHz"
        edges = crossings(*div, vdd / 2)
        after = edges[edges > t_start]
        if len(after) == 0:
            raise ValueError(f"no div edge after the start at {t_start:g} s")
        miscounts, periods = count_periods(div, p0, p1, f_in, vdd, after[0] - 1e-12, judged, t_stop=t_end)
        delays = [chain_delay(end, stages) for _, end in zip(periods, after[1:len(periods) + 1])]
        latency = float(np.median(delays))
        if not 0 < latency < 30 / f_in:
            raise ValueError(f"implausible latency {latency:g} s at {label}")
        missing = missing_pairs(periods)
        for start, counted, expected in periods:
            lines.append(f"# {label} period at {start * 1e9:.3f} ns: {counted:.2f} cycles for {expected}")
        for before, present in missing:
            lines.append(f"# {label}: no period of {present} after {before}")
        total += miscounts + len(missing)
        measured += len(periods)
        lines.append(f"div_delay_ps = {latency * 1e12:.1f}")

        # the start: the cell 1 release between the start edge and the first div edge
        let_go = releases[(releases > t_start) & (releases < after[0])]
        if len(let_go) != 1:
            raise ValueError(f"{len(let_go)} releases of cell 1 after the start at {t_start:g} s")
        error, phase, modulus, end = first_count(div, p0, p1, let_go[0], t_start, f_in, stages, vdd)
        lines.append(f"# {label} start at {t_start * 1e9:.3f} ns: first count {modulus} ends at {end * 1e9:.3f} ns, "
                     f"first input edge {phase:.2f} periods after the release")
        lines.append(f"restart_first_count_error = {error}")
        lines.append(f"restart_release_ps = {(let_go[0] - t_start) * 1e12:.1f}")
        lines.append(f"restart_offset_ps = {(end - t_start - modulus / f_in) * 1e12:.1f}")
        if not start_right(error, phase):
            start_misses += 1

        # while stopped, div rests high: one rise as the chain stops and none after it
        if index + 1 < len(segments):
            t_next = segments[index + 1][1]
            held = edges[(edges > t_end + STOP_SETTLE) & (edges < t_next)]
            stray += len(held)

    lines.append(f"periods_measured = {measured}")
    lines.append(f"miscounts = {total}")
    lines.append(f"restart_miscounts = {start_misses}")
    lines.append(f"restart_stray_edges = {stray}")
    return lines


def parse_segment(text):
    """f_in:t_from:t_to:min_periods, one constant input frequency."""
    fields = text.split(":")
    if len(fields) != 4:
        raise ValueError(f"segment {text!r} is not f_in:t_from:t_to:min_periods")
    f_in, t_from, t_to, min_periods = float(fields[0]), float(fields[1]), float(fields[2]), int(fields[3])
    if not (f_in > 0 and 0 <= t_from < t_to and min_periods > 0):
        raise ValueError(f"segment {text!r} is out of range")
    return f_in, t_from, t_to, min_periods


def main(argv):
    """path vdd segment...; each segment is f_in:t_from:t_to:min_periods."""
    if len(argv) < 3:
        raise ValueError("usage: divider_measure.py waves.txt vdd f_in:t_from:t_to:min_periods ...")
    path, vdd = argv[0], float(argv[1])
    segments = [parse_segment(text) for text in argv[2:]]
    names = ["div", "p0", "p1", "clk", "out1", "out2", "clk3", "out3"]
    data = read_wrdata(path, names)
    waves = {name: (data["time"], data[name]) for name in names}

    # the edge that ends a count, traced back cell by cell
    stages = [
        (crossings(*waves["out3"], vdd / 2, rising=False), "out3 falling"),
        (crossings(*waves["clk3"], vdd / 2), "clk3 rising"),
        (crossings(*waves["out2"], 0.0), "out2 rising"),
        (crossings(*waves["out1"], 0.0), "out1 rising"),
        (crossings(*waves["clk"], 0.0), "clock rising"),
    ]
    total, measured, lines = 0, 0, []
    for f_in, t_from, t_to, min_periods in segments:
        miscounts, periods = count_periods(waves["div"], waves["p0"], waves["p1"], f_in, vdd,
                                           t_from, min_periods, t_stop=t_to)
        delay = chain_delay(periods[0][0], stages)
        if not 0 < delay < 30 / f_in:
            raise ValueError(f"implausible latency {delay:g} s at {f_in:g} Hz")
        total += miscounts
        measured += len(periods)
        for start, counted, expected in periods:
            lines.append(f"# {f_in / 1e9:.2f} GHz period at {start * 1e9:.3f} ns: "
                         f"{counted:.2f} cycles for {expected}")
        lines.append(f"div_delay_ps = {delay * 1e12:.1f}")

    for line in lines:
        print(line)
    print(f"periods_measured = {measured}")
    print(f"miscounts = {total}")


if __name__ == "__main__":
    main(sys.argv[1:])
