"""Sampling windows of the divider chain: a delay swept on one cell's modulus input at a time."""

import argparse
import multiprocessing
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.divider_measure import count_periods  # noqa: E402
from pll.waves import read_wrdata  # noqa: E402

# knob: (instance, its modulus pins, the same pins delayed, clock periods of the input a sampling period)
KNOBS = {
    "cell1": ("Xcell1", "mod2p mod2n", "mod2p_d mod2n_d", 1),
    "cell2": ("Xcell2", "mod3p mod3n", "mod3p_d mod3n_d", 2),
    "return": ("Xconv", "clk3 mod3 ", "clk3 mod3_d ", 2),
    "cell3": ("Xcell3", "mod4 high out3", "mod4_d high out3", 4),
}

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the bench's tank steps, with five judged periods a frequency
STEPS = [(3.2e9, 0.0), (3.7e9, 62e-9), (4.3e9, 110e-9)]
T_STOP = 150e-9
SEGMENTS = [(3.2e9, 12e-9, 62e-9), (3.7e9, 70e-9, 110e-9), (4.3e9, 117e-9, 150e-9)]
MIN_PERIODS = 4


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


def bench_deck(header, netlist, subckt_path, waves):
    """benches/divider.sp with the delayed chain and a shorter record."""
    text = (ROOT / "benches" / "divider.sp").read_text()
    includes = [f".include {header}", f".include {netlist}"]
    known = Path(header).read_text(errors="replace") + Path(netlist).read_text(errors="replace")
    if "sg13g2_stdcell" not in known:
        includes.append(f".include {os.path.expandvars(STDCELLS)}")
    includes.append(f".include {subckt_path}")
    text = text.replace(".include ../cells/divider.spice", "\n".join(includes))
    (f1, _), (f2, t1), (f3, t2) = STEPS
    text = re.sub(r"^\.param f1=.*$", f".param f1={f1:g} f2={f2:g} f3={f3:g} t1={t1:g} t2={t2:g} tstop={T_STOP:g}",
                  text, count=1, flags=re.M)
    text = text.replace(" divider\n", " divider_window\n")
    text = text.replace("divider_waves.txt", waves)
    return text


def run_point(job):
    folder, header, netlist, vdd, knob, delay = job
    name = f"{knob}_{round(delay * 1e12):04d}ps"
    subckt = folder / f"{name}.spice"
    subckt.write_text(delayed_divider(knob, delay))
    deck = folder / f"{name}.sp"
    deck.write_text(bench_deck(header, netlist, subckt.name, f"{name}.txt"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if code != 0:
        return knob, delay, None, cpu, f"ngspice failed, see {name}.log"
    names = ["div", "p0", "p1", "clk", "out1", "out2", "clk3", "out3"]
    try:
        data = read_wrdata(folder / f"{name}.txt", names)
        waves = {key: (data["time"], data[key]) for key in names}
        result = []
        for f_in, t_from, t_to in SEGMENTS:
            miscounts, _ = count_periods(waves["div"], waves["p0"], waves["p1"], f_in, vdd,
                                         t_from, MIN_PERIODS, t_stop=t_to)
            result.append(miscounts)
    except ValueError as error:
        return knob, delay, None, cpu, f"{name}: {error}"
    return knob, delay, result, cpu, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--knobs", default="cell1,cell2,return,cell3")
    parser.add_argument("--points", type=int, default=4, help="delays from 0 to one sampling period at 3.2 GHz")
    parser.add_argument("--processes", type=int, default=2)
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    jobs = []
    for knob in args.knobs.split(","):
        period = KNOBS[knob][3] / STEPS[0][0]
        for index in range(args.points):
            jobs.append((folder, header, netlist, vdd, knob, period * index / args.points))

    results, errors, cpu_total = [], [], 0.0
    with multiprocessing.Pool(args.processes) as pool:
        for knob, delay, result, cpu, error in pool.imap_unordered(run_point, jobs):
            cpu_total += cpu
            if error:
                errors.append(error)
            else:
                results.append((knob, delay, result))

    # a row per point, delays also as a fraction of the sampling period at each frequency
    print("# knob delay_ps " + " ".join(f"miscounts_{f / 1e9:.1f}g frac_{f / 1e9:.1f}g" for f, _, _ in SEGMENTS))
    for knob, delay, result in sorted(results):
        cells = " ".join(f"{m} {delay * f / KNOBS[knob][3]:.2f}" for m, (f, _, _) in zip(result, SEGMENTS))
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
