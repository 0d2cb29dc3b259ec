#!/usr/bin/env python3
"""Oscillator bench: every band swept over the control window at one corner."""

import argparse
import csv
import multiprocessing
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pll import vco_measure  # noqa: E402

BANDS = 64
VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
RANGE_BANDS = {0, 1, 2, 3, 60, 61, 62, 63}
TARGET_HZ = 3.70e9

# timing of one band, seconds
STARTUP = 6e-9
SETTLE = 7e-9
WINDOW = 3e-9
RAMP = 100e-12

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def band_estimate(band):
    """Design frequency of a band at mid window, for the time step only."""
    return 4.0e9 - 9.5e6 * band


def point_end(index):
    return STARTUP + (index + 1) * (SETTLE + WINDOW)


def control_source():
    points = [(0.0, VCTRL[0])]
    for index, volts in enumerate(VCTRL[1:], start=1):
        start = point_end(index - 1)
        points += [(start, VCTRL[index - 1]), (start + RAMP, volts)]
    return " ".join(f"{t:.4g} {v:g}" for t, v in points)


def load_lines(with_buffer):
    if not with_buffer:
        return [
            "** buffer input replica",
            "XQinp vdd33 tankp in_tail 0 npn13G2 Nx=1",
            "XQinn vdd33 tankn in_tail 0 npn13G2 Nx=1",
            "XRin_tail in_tail 0 0 rppd w=2u l=6u",
            "Xw_tankp tankp 0 cparasitic c=20f",
            "Xw_tankn tankn 0 cparasitic c=20f",
        ]
    lines = [
        "** buffer",
        "Iib_buf vdd33 ib_buf 100u",
        "Xbuf vdd33 0 tankp tankn ib_buf divp divn bufp bufn vco_buf",
        "",
        "** divider and output buffer input replicas",
    ]
    for net in ("divp", "divn", "bufp", "bufn"):
        lines += [
            f"XQ{net} vdd33 {net} {net}_emit 0 npn13G2 Nx=1",
            f"XR{net} {net}_emit 0 0 rppd w=0.5u l=7.6u",
        ]
    return lines


def write_deck(folder, band, header, netlist, includes, steps_per_cycle, with_buffer, add_stdcells):
    period = 1.0 / (band_estimate(band) * 1.03)
    step = period / steps_per_cycle
    stop = point_end(len(VCTRL) - 1)
    bits = [(band >> k) & 1 for k in range(6)]
    lines = [
        f"vco bench, band {band}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'coil.spice'}",
    ]
    lines += [f".include {path}" for path in includes]
    if add_stdcells:
        lines.append(f".include {os.path.expandvars(STDCELLS)}")
    lines += [
        "",
        "** supplies",
        "Vvdd vdd 0 {vdd}",
        "Vvdd33 vdd33 0 {vdd33}",
        "Vvosc vosc 0 2.4",
        "",
        "** bias",
        "Iib_vco vdd33 ibias 100u",
        "Vvb1 vb1 0 0.55",
        "Vvb2 vb2 0 0.90",
        "Vvb3 vb3 0 1.25",
        "",
        "** band code",
    ]
    for k, bit in enumerate(bits):
        level = "{vdd}" if bit else "0"
        lines += [f"Vcode{k} code{k} 0 {level}", f"Xdrive{k} band{k} code{k} vdd 0 sg13g2_buf_2"]
    lines += [
        "",
        "** control voltage",
        f"Vctrl vsource 0 PWL({control_source()})",
        "XRctrl vsource vctrl 0 rppd w=1u l=3.8u",
        "",
        "** oscillator",
        "Xcore vosc 0 tankp tankn ibias vco_core",
        "Xbank vdd 0 tankp tankn vctrl band0 band1 band2 band3 band4 band5 vb1 vb2 vb3 vco_bank",
        "Xcoil tankp tankn vosc coil",
        "",
        "** start-up kick",
        "Ikick tankp tankn PWL(0 0 20p 1m 70p 1m 90p 0)",
        "",
    ]
    lines += load_lines(with_buffer)
    lines += [
        "",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "save v(tankp) v(tankn)",
        f"tran 1p {stop:.4g} 0 {step:.4g}",
        f"wrdata band{band:02d}.dat v(tankp)-v(tankn)",
        ".endc",
        ".end",
    ]
    deck = folder / f"band{band:02d}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_band(job):
    folder, band, deck = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / f"band{band:02d}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    failed = code != 0 or "rror" in text or "aborted" in text
    if failed:
        return band, None, cpu, f"ngspice failed on band {band}, see {log}"
    try:
        time, value = vco_measure.read_wrdata(folder / f"band{band:02d}.dat")
        freqs = []
        for index in range(len(VCTRL)):
            start, stop = point_end(index) - WINDOW, point_end(index)
            raw = vco_measure.frequency(time, value, start, stop)
            freqs.append(vco_measure.trap_corrected(raw, vco_measure.median_step(time, start, stop)))
    except (OSError, ValueError) as error:
        return band, None, cpu, f"band {band}: {error}"
    return band, freqs, cpu, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", help="comma-separated subset of bands, for design runs")
    parser.add_argument("--steps", type=int, help="time steps a cycle in every band")
    parser.add_argument("--processes", type=int, default=4)
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text(errors="replace")
    netlist_text = Path(netlist).read_text(errors="replace")
    add_stdcells = "sg13g2_stdcell" not in header_text and "sg13g2_stdcell" not in netlist_text

    # the bench's cells (vco_core, vco_bank, vco_buf) all come from the sign-off netlist
    includes = []
    defined = netlist_text.lower()
    for cell in ("vco_core", "vco_bank", "vco_buf"):
        if f".subckt {cell} " not in defined:
            print(f"{cell} is not in the netlist", file=sys.stderr)
            return 1
    with_buffer = True

    bands = list(range(BANDS)) if not args.bands else [int(b) for b in args.bands.split(",")]
    jobs = []
    for band in bands:
        steps = args.steps or (100 if band in RANGE_BANDS else 50)
        jobs.append((folder, band, write_deck(folder, band, header, netlist, includes, steps, with_buffer, add_stdcells)))
    # longest runs first, so the four processes finish together
    jobs.sort(key=lambda job: job[1] not in RANGE_BANDS)

    table, errors, cpu_total = {}, [], 0.0
    with multiprocessing.Pool(args.processes) as pool:
        for band, freqs, cpu, error in pool.imap_unordered(run_band, jobs):
            cpu_total += cpu
            if error:
                errors.append(error)
            else:
                table[band] = freqs

    print(f"load: {'vco_buf with replica loads' if with_buffer else 'replica of the buffer input'}")
    print(f"ngspice_cpu_s = {cpu_total:.0f}")
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1

    with open(folder / "vco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_hz"])
        for band in sorted(table):
            for volts, freq in zip(VCTRL, table[band]):
                writer.writerow([band, volts, f"{freq:.6e}"])

    for band in sorted(table):
        print(f"band {band:2d}: " + " ".join(f"{f / 1e9:.5f}" for f in table[band]))
    everything = [f for freqs in table.values() for f in freqs]
    print(f"f_low_ghz = {min(everything) / 1e9:.4f}")
    print(f"f_high_ghz = {max(everything) / 1e9:.4f}")
    if len(table) > 1 and sorted(table) == list(range(min(table), max(table) + 1)):
        print(f"overlap_min_pct = {vco_measure.overlap_min_pct(table):.1f}")
    try:
        print(f"kvco_ratio = {vco_measure.kvco_ratio(VCTRL, table):.3f}")
    except ValueError as error:
        print(f"kvco_ratio: {error}", file=sys.stderr)
        return 1
    print(f"kvco_mhz_per_v_mean = {vco_measure.kvco_mean(VCTRL, table) / 1e6:.2f}")
    try:
        band, volts = vco_measure.setting_for(TARGET_HZ, VCTRL, table)
        print(f"band_3p70 = {band}")
        print(f"vctrl_3p70 = {volts:.3f}")
    except ValueError as error:
        print(f"3.70 GHz: {error}", file=sys.stderr)
        if len(table) == BANDS:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
