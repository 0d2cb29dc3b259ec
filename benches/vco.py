#!/usr/bin/env python3
"""Oscillator bench: every band swept over the control window at one corner."""

import argparse
import csv
import functools
import multiprocessing
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pll import ratings, vco_measure  # noqa: E402
from pll.waves import WaveError, read_raw, read_wrdata  # noqa: E402

BANDS = 64
VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
TARGET_HZ = 3.70e9
CELLS = ("bias", "ldo", "vco_core", "vco_bank", "vco_buf")
RATED_CELLS = ("bias", "ldo", "vco_core", "vco_bank")
# every node saved in these bands for the device ratings: code all off, all on and alternating
RATED_BANDS = {0, 21, 42, 63}

# timing of one band, seconds
STARTUP = 2.5e-9
SETTLE = 1.3e-9
WINDOW = 1.3e-9
RAMP = 100e-12


def band_estimate(band):
    """Design frequency of a band at mid window, for the time step only."""
    return 4.0e9 - 9.5e6 * band


def point_end(index):
    """End of the window of the index-th control point in time."""
    return STARTUP + WINDOW + index * (SETTLE + WINDOW)


def sweep():
    """Control points in the order the transient visits them, from the top down.

    The varactors use the kit's NQS model (rfmode=1), whose channel charge does not carry
    over from the operating point into the first time point. Started low in the window,
    where the channels are inverted, vctrl jumps by about 0.5 V at the first step, and at
    the fast corner bands 40 to 63 fail there. Above 0.9 V the channels hold almost no charge.
    """
    return VCTRL[::-1]


def control_source():
    """vctrl from one step above the window, so every point settles from the same step.

    The first step falls within the start-up, which the oscillator needs anyway.
    """
    volts = sweep()
    volts = [2 * volts[0] - volts[1]] + volts
    points = [(0.0, volts[0])]
    for index in range(1, len(volts)):
        start = point_end(index - 1) - WINDOW - SETTLE
        points += [(start, volts[index - 1]), (start + RAMP, volts[index])]
    return " ".join(f"{t:.4g} {v:g}" for t, v in points)


def include_lines(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'coil.spice'}",
    ]


def supply_and_bias_lines():
    return [
        "** supplies",
        "Vvdd vdd 0 {vdd}",
        "Vvdd33 vdd33 0 {vdd33}",
        "",
        "** bias and regulator",
        "Xbias vdd33 0 vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias",
        "Xldo vdd33 0 vref vosc ldo",
        "* other receivers, as their diode voltage at the unit current",
        "XRl_cp ib_cp 0 0 rppd w=0.5u l=60u",
        "XRl_div1 ib_div1 0 0 rppd w=0.5u l=15u",
        "XRl_div2 ib_div2 0 0 rppd w=0.5u l=15u",
        "XRl_c2c ib_c2c 0 0 rppd w=0.5u l=15u",
        "XRl_out ib_out 0 0 rppd w=0.5u l=15u",
    ]


def core_and_buffer_lines(bank=True):
    lines = ["** oscillator", "Xcore vosc 0 tankp tankn ib_vco vco_core"]
    if bank:
        lines.append("Xbank vdd 0 tankp tankn vctrl band0 band1 band2 band3 band4 band5 vb1 vb2 vb3 vco_bank")
    lines += ["Xcoil tankp tankn vosc coil", ""]
    if bank:
        lines += [
            "** start-up kick",
            "* 11 mA for 60 ps puts the tank near its final swing, so swing and frequency settle",
            "* within the start-up.",
            "Ikick tankp tankn PWL(0 0 20p 11m 70p 11m 90p 0)",
            "",
        ]
    lines += [
        "** buffer and its loads",
        "Xbuf vdd33 0 tankp tankn ib_buf divp divn bufp bufn vco_buf",
    ]
    for net in ("divp", "divn", "bufp", "bufn"):
        lines += [
            f"XQ{net} vdd33 {net} {net}_emit 0 npn13G2 Nx=1",
            f"XR{net} {net}_emit 0 0 rppd w=0.5u l=7.6u",
        ]
    return lines


def write_seed_deck(folder, header, netlist):
    """Operating point of the bench without the bank, whose nodes seed every band's deck.

    The bank adds only gates and coupling capacitors to the nets it shares, so
    this operating point is the band decks' own on those nets.
    """
    lines = [
        "vco bench, operating point without the bank",
        *include_lines(header, netlist),
        "",
        *supply_and_bias_lines(),
        "",
        *core_and_buffer_lines(bank=False),
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print all > seed.txt",
        ".endc",
        ".end",
    ]
    deck = folder / "seed.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def write_deck(folder, band, header, netlist, steps_per_cycle, rated, seed, optran_step=200e-9):
    period = 1.0 / (band_estimate(band) * 1.03)
    step = period / steps_per_cycle
    stop = point_end(len(VCTRL) - 1) + 2 * step
    lines = [
        f"vco bench, band {band}",
        *include_lines(header, netlist),
        "",
        *supply_and_bias_lines(),
        "",
        "** band code",
        "* static bits, each from a kit inverter, the lightest kit cell that can drive them",
    ]
    for k in range(6):
        level = "0" if (band >> k) & 1 else "{vdd}"
        lines += [f"Vcode{k} code{k} 0 {level}", f"Xdrive{k} band{k} code{k} vdd 0 sg13g2_inv_1"]
    lines += [
        "",
        "** control voltage",
        f"Vctrl vsource 0 PWL({control_source()})",
        "XRctrl vsource vctrl 0 rppd w=1u l=3.8u",
        "",
        *core_and_buffer_lines(),
        "",
        "** operating point seed",
        "* From this corner's run without the bank. Started from zero, the whole deck's operating",
        "* point search loses itself in many bands at slow and fast, where the smaller deck does not.",
        *seed,
        "",
        ".options method=trap klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "* Newton, gmin and source stepping, then a power-up from the all-off state",
        f"optran 1 1 1 {optran_step:.3g} 150u 0",
        "save all" if rated else "save v(tankp) v(tankn) v(vosc) v(vbg)",
        f"tran 1p {stop:.4g} 0 {step:.4g}",
        f"write band{band:02d}.raw" if rated else "",
        "let tank = v(tankp) - v(tankn)",
        f"wrdata band{band:02d}.dat tank v(vosc) v(vbg)",
        ".endc",
        ".end",
    ]
    deck = folder / f"band{band:02d}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def seed_run(folder, header, netlist):
    """Runs the seed deck, returns (.nodeset lines or None, error, CPU seconds)."""
    deck = write_seed_deck(folder, header, netlist)
    failed, text, cpu = ngspice(folder, deck, folder / "seed.log")
    if failed:
        return None, f"ngspice failed on the seed, see {folder / 'seed.log'}", cpu
    try:
        nodes = vco_measure.operating_point((folder / "seed.txt").read_text(errors="replace"))
        vco_measure.check_seed(nodes)
    except (OSError, ValueError) as error:
        return None, f"seed: {error}", cpu
    return vco_measure.nodeset_lines(nodes), None, cpu


def ngspice(folder, deck, log):
    """Runs one deck, returns (failed, log text, CPU seconds)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    return code != 0 or "rror" in text or "aborted" in text, text, cpu


def band_frequencies(path):
    """Corrected frequency at every control point of one band's waveform."""
    wave = read_wrdata(path, ["tank", "vosc", "vbg"])
    vco_measure.check_operating_point(wave["vosc"][0], wave["vbg"][0])
    windows = [(point_end(index) - WINDOW, point_end(index)) for index in range(len(VCTRL))]
    freqs = dict(zip(sweep(), vco_measure.band_frequencies(wave["time"], wave["tank"], windows)))
    return [freqs[volts] for volts in VCTRL]


def band_stresses(folder, band, deck, netlist):
    """Rated voltages of every device of the bench's own cells in one band."""
    cells = ratings.subcircuits(Path(netlist).read_text(errors="replace"))
    waves = read_raw(folder / f"band{band:02d}.raw")
    devices = ratings.flatten(cells, ratings.instance_lines(deck.read_text(), RATED_CELLS))
    return ratings.stresses(devices, waves)


def run_band(job):
    folder, band, deck, netlist, rebuild = job
    log = folder / f"band{band:02d}.log"
    failed, text, cpu = ngspice(folder, deck, log)
    retried = False
    if failed and "operating point could not be simulated" in text:
        # the power-up that stands in for the operating point takes shorter steps once
        deck = rebuild(50e-9)
        failed, text, more = ngspice(folder, deck, log)
        cpu += more
        retried = True
    if failed:
        return band, None, cpu, f"ngspice failed on band {band}, see {log}", [], retried
    try:
        freqs = band_frequencies(folder / f"band{band:02d}.dat")
        stress = band_stresses(folder, band, deck, netlist) if band in RATED_BANDS else []
    except (OSError, ValueError, WaveError) as error:
        return band, None, cpu, f"band {band}: {error}", [], retried
    return band, freqs, cpu, None, stress, retried


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", help="comma-separated subset of bands, for design runs")
    parser.add_argument("--steps", type=int, default=50, help="time steps a cycle")
    parser.add_argument("--processes", type=int, default=int(os.environ.get("VCO_PROCESSES", "2")))
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    defined = Path(netlist).read_text(errors="replace").lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in defined]
    if missing:
        print(f"not in the netlist: {', '.join(missing)}", file=sys.stderr)
        return 1

    bands = list(range(BANDS)) if not args.bands else [int(b) for b in args.bands.split(",")]
    seed, error, cpu_total = seed_run(folder, header, netlist)
    if error:
        print(f"cpu_min = {cpu_total / 60:.1f}")
        print(error, file=sys.stderr)
        return 1
    jobs = []
    for band in bands:
        rebuild = functools.partial(write_deck, folder, band, header, netlist, args.steps, band in RATED_BANDS, seed)
        jobs.append((folder, band, rebuild(), netlist, rebuild))

    table, errors, found, retries = {}, [], [], 0
    with multiprocessing.Pool(args.processes) as pool:
        for band, freqs, cpu, error, stress, retried in pool.imap_unordered(run_band, jobs):
            cpu_total += cpu
            found += stress
            retries += retried
            if error:
                errors.append(error)
            else:
                table[band] = freqs

    simulated_ns = len(bands) * point_end(len(VCTRL) - 1) * 1e9
    print(f"cpu_min = {cpu_total / 60:.1f}")
    print(f"cpu_s_per_ns = {cpu_total / simulated_ns:.3f}")
    print(f"bands whose power-up was rerun with shorter steps: {retries}")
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
    if found:
        for model, quantity in [("npn13g2", "vce"), ("sg13_lv_nmos", "vgs"), ("sg13_lv_nmos", "vds"),
                                ("sg13_lv_nmos", "vgd"), ("sg13_hv_nmos", "vds"), ("sg13_hv_pmos", "vds")]:
            top = ratings.worst(found, model, quantity)
            if top:
                print(f"{model.replace('sg13_', '')}_{quantity}_max_v = {top[3]:.3f}")
                print(f"  ({top[0]}, rating {top[4]:g} V)")
        excess = ratings.over(found)
        print(f"rating_violations = {len(excess)}")
        for name, _, quantity, volts, limit in excess:
            print(f"  {name} {quantity} {volts:.3f} V over {limit:g} V")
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
