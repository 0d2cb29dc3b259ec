"""Sampling windows of the divider chain: a delay swept on one cell's modulus input at a time."""

import argparse
import multiprocessing
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from model import blocks  # noqa: E402
from pll import tank  # noqa: E402
from pll.divider_measure import count_periods  # noqa: E402

# knob: (instance, its modulus pins, the same pins delayed, clock periods of the input a sampling period)
KNOBS = {
    "cell1": ("Xcell1", "mod2p mod2n", "mod2p_d mod2n_d", 1),
    "cell2": ("Xcell2", "mod3p mod3n", "mod3p_d mod3n_d", 2),
    "return": ("Xconv", "clk3 mod3 ", "clk3 mod3_d ", 2),
    "cell3": ("Xcell3", "mod4 high out3", "mod4_d high out3", 4),
}


def delayed_divider(knob, delay):
    """cells/divider.spice as the subcircuit divider_window, with one modulus input delayed.

    The delay is a matched lossless line between two ideal buffers, used here only to
    move the edge; it is no part of the design.
    """
    instance, pins, delayed_pins, _ = KNOBS[knob]
    text = (ROOT / "cells" / "divider.spice").read_text()
    text = re.sub(r"^\.subckt divider ", ".subckt divider_window ", text, flags=re.M)
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if line.startswith(instance + " ")]
    if len(hits) != 1 or pins not in lines[hits[0]]:
        raise ValueError(f"{instance} with pins {pins!r} not found once in cells/divider.spice")
    lines[hits[0]] = lines[hits[0]].replace(pins, delayed_pins, 1)
    element = []
    for net, out in zip(pins.split(), delayed_pins.split()):
        if net == out:
            continue
        if delay <= 0:
            element.append(f"Eout_{net} {out} vss {net} vss 1")
            continue
        element += [
            f"Ein_{net} {net}_src vss {net} vss 1",
            f"Rin_{net} {net}_src {net}_line 50",
            f"Tline_{net} {net}_line vss {net}_far vss z0=50 td={delay:.4g}",
            f"Rfar_{net} {net}_far vss 50",
            f"Eout_{net} {out} vss {net}_far vss 2",
        ]
    end = [k for k, line in enumerate(lines) if line.startswith(".ends")]
    lines[end[-1]:end[-1]] = ["** swept delay"] + element
    return "\n".join(lines) + "\n"


def run_point(job):
    """The divider bench's run with one modulus input delayed: (knob, delay, miscounts, CPU s, error)."""
    corner, drives, nodesets, knob, delay = job
    runner = blocks.Runner(corner)
    name = f"{knob}_{round(delay * 1e12):04d}ps"
    subckt = runner.folder / f"{name}.spice"
    subckt.write_text(delayed_divider(knob, delay))
    body, segments, stop = divider.deck(corner, drives, nodesets, subckt, cell="divider_window")
    try:
        waves = runner.run(name, f"Divider window, {knob} delayed {delay * 1e12:.0f} ps", body,
                           divider.control(stop, name, checks=False))
        time = waves["time"]
        wave = {key: (time, waves[key]) for key in ("div", "p0", "p1")}
        result = []
        for f_in, t_start, t_end, _ in segments:
            miscounts, _ = count_periods(wave["div"], wave["p0"], wave["p1"], f_in, corner.vdd,
                                         t_start, divider.JUDGED, t_stop=t_end)
            result.append(miscounts)
    except (blocks.BlockError, ValueError) as error:
        return knob, delay, None, runner.cpu, f"{name}: {error}"
    return knob, delay, result, runner.cpu, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--knobs", default="cell1,cell2,return,cell3")
    parser.add_argument("--points", type=int, default=4, help="delays from 0 to one sampling period at 3.2 GHz")
    parser.add_argument("--processes", type=int, default=2)
    args = parser.parse_args()

    corner = blocks.corner_from_env()
    runner = blocks.Runner(corner)
    drives = tank.tank_drives(runner, divider.FREQUENCIES)
    nodesets = tank.bias_nodesets(runner)

    jobs = []
    for knob in args.knobs.split(","):
        period = KNOBS[knob][3] / divider.FREQUENCIES[0]
        for index in range(args.points):
            jobs.append((corner, drives, nodesets, knob, period * index / args.points))

    results, errors, cpu_total = [], [], runner.cpu
    with multiprocessing.Pool(args.processes) as pool:
        for knob, delay, result, cpu, error in pool.imap_unordered(run_point, jobs):
            cpu_total += cpu
            if error:
                errors.append(error)
            else:
                results.append((knob, delay, result))

    # a row per point, delays also as a fraction of the sampling period at each frequency
    print("# knob delay_ps " + " ".join(f"miscounts_{f / 1e9:.1f}g frac_{f / 1e9:.1f}g" for f in divider.FREQUENCIES))
    for knob, delay, result in sorted(results):
        cells = " ".join(f"{m} {delay * f / KNOBS[knob][3]:.2f}" for m, f in zip(result, divider.FREQUENCIES))
        print(f"# {knob} {delay * 1e12:.0f} {cells}")
    failing = sum(1 for _, delay, result in results if delay == 0 and any(result))
    print(f"window_points = {len(results)}")
    print(f"miscounts_at_zero_delay = {failing}")
    print(f"cpu_min = {cpu_total / 60:.1f}")
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
