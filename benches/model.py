#!/usr/bin/env python3
# Model bench: block fits at the corner, loop bandwidth and margin over bands and N

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import fit as mf  # noqa: E402
from model import hops  # noqa: E402
from model import loop  # noqa: E402

SETTLED_VCTRL = (0.36, 0.6, 0.84)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60


def print_fit(fit, details):
    tuning = details["tuning"]
    for band in blocks.FIT_BANDS:
        freqs = " ".join(f"{f / 1e9:.5f}" for f in details["table"][band])
        print(f"band {band:2d}: {freqs} GHz at {blocks.FIT_VCTRL} V, "
              f"KVCO {tuning.kvco(band, 0.6) / 1e6:.1f} MHz/V at 0.6 V")
    for (code, volts), pump in sorted(details["pump"].items()):
        low, high = pump["window"]
        print(f"pump code {code} at {volts} V: {pump['icp'] * 1e6:.1f} uA, offset {pump['q0'] * 1e15:.2f} fC, "
              f"reset overlap {pump['treset'] * 1e12:.0f} ps, worst residual {pump['residual'] * 1e15:.2f} fC, "
              f"in window at {low * 1e12:.0f} ps, out at {high * 1e12:.0f} ps")
    if details["divider_error"]:
        print(f"divider: {details['divider_error']}")
    for bit, (low, high) in enumerate(details["windows"]):
        print(f"divider takes p{bit} between {low * 1e9:.2f} and {high * 1e9:.2f} ns after div")
    print(f"fit_r1_kohm = {fit.r1 / 1e3:.2f}")
    print(f"fit_c1_pf = {fit.c1 * 1e12:.3f}")
    print(f"fit_c2_pf = {fit.c2 * 1e12:.3f}")
    print(f"fit_c_vco_ff = {fit.c_vco * 1e15:.1f}")
    print(f"fit_icp16_ua = {fit.icp(16) * 1e6:.1f}")
    print(f"fit_pump_offset_fc = {fit.q_offset * 1e15:.2f}")
    print(f"fit_div_delay_ps = {fit.tdiv * 1e12:.1f}")
    if details["windows"]:
        print(f"fit_div_sample_ns = {fit.tsample * 1e9:.2f}")
    print(f"fit_dtc_lsb_ps = {fit.dtc_lsb * 1e12:.4f}")
    print(f"fit_dtc_delay0_ps = {fit.dtc_t0 * 1e12:.1f}")


def bandwidth_rows(fit, details):
    """fc and phase margin in every fitted band at both ends of N and of the calibration's error."""
    tuning, pump = details["tuning"], details["pump"]
    centre = pump[(16, 0.6)]["icp"]
    for band in blocks.FIT_BANDS:
        measured = blocks.calibration_kvco(tuning, band)
        for n in blocks.N_EDGES:
            for error in blocks.CAL_ERRORS:
                code = loop.icp_code(measured * (1 + error), n)
                for volts in SETTLED_VCTRL:
                    # the pump's sag across the window, from its runs at code 16
                    icp = fit.icp(code) * pump[(16, volts)]["icp"] / centre
                    kvco = tuning.kvco(band, volts)
                    fc, margin = loop.crossover(fit, icp, kvco, n)
                    print(f"band {band} N {n} calibration {error:+.0%} vctrl {volts} V: code {code}, "
                          f"Icp {icp * 1e6:.0f} uA, KVCO {kvco / 1e6:.1f} MHz/V")
                    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
                    print(f"phase_margin_deg = {margin:.2f}")


HOP_START = 28.8
HOP_END = 30.24
HOP_SPACING = 8e-6
HOP_FIRST = 1e-6
# simulated time allowed for the cold start (band search, lock, race offset and gain calibration)
COLD_START = 600e-6


def hop_targets(tuning):
    """3.60 to 3.78 GHz and back, then 0.5 MHz either side of the band boundaries nearest 3.62,
    3.69 and 3.76 GHz."""
    targets = [HOP_END, HOP_START]
    for centre in (3.62e9, 3.69e9, 3.76e9):
        band = blocks.band_for(tuning, centre)
        boundary = (tuning.frequency(band, 0.6) + tuning.frequency(band + 1, 0.6)) / 2
        targets += [(boundary - 0.5e6) / loop.FREF, (boundary + 0.5e6) / loop.FREF]
    return targets


def hop_rows(fit, details, corner, invert_early=False):
    tuning = details["tuning"]
    targets = hop_targets(tuning)
    centre = blocks.band_for(tuning, 3.69e9)
    step = tuning.frequency(centre, 0.6) - tuning.frequency(centre + 1, 0.6)
    half_step = int(round(step / 2 / loop.FREF * 2**hops.FRAC_BITS))
    gain = loop.dtc_gain(fit, HOP_START)
    stop = COLD_START + HOP_FIRST + len(targets) * HOP_SPACING
    window = hops.window_from(details["pump"][(16, 0.6)]["window"])
    waves, cpu, writes = hops.run(fit, tuning, targets, HOP_START, stop, corner.workdir / "hops", gain,
                                  half_step, first=HOP_FIRST, spacing=HOP_SPACING, window=window,
                                  invert_early=invert_early)
    print(f"hop run: {cpu / 60:.2f} CPU minutes, half band step {step / 2e6:.2f} MHz, DTC gain {gain}, "
          f"in-window flag {window * 1e12:.0f} ps" + (", early flag inverted at the logic" if invert_early else ""))
    t, vctrl = waves["time"], waves["vctrl"]
    if np.any(waves["band_fail"] > 0.6) or np.any(waves["cal_fail"] > 0.6):
        raise hops.ModelError("the logic flagged a band or calibration failure")
    ends = writes[1:] + [stop]
    for k, (n, start, end) in enumerate(zip(targets, writes, ends)):
        target = n * loop.FREF
        try:
            settle = hops.settle_time_loop(t, waves["c1"], waves["bandcode"], tuning, start, end, target)
            note = ""
        except hops.ModelError as err:
            settle, note = end - start, f" (not settled before the next write: {err})"
        volts = hops.settled_vctrl(t, vctrl, end)
        print(f"hop {k} to {target / 1e9:.6f} GHz written at {start * 1e6:.2f} us: settled in "
              f"{settle * 1e6:.2f} us{note}, vctrl {volts:.3f} V")
        # a diagnostic run with the flag inverted is not the design, so it prints other names
        prefix = "inverted_early_" if invert_early else ""
        if k < 2:
            print(f"{prefix}lock_time_us = {settle * 1e6:.3f}")
        print(f"{prefix}vctrl_margin_mv = {min(volts - 0.3, 0.9 - volts) * 1e3:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--hops", action="store_true", help="run the hops after the fits")
    parser.add_argument("--invert-early", action="store_true",
                        help="diagnostic: invert the detector's early flag at the logic's input")
    args = parser.parse_args()
    corner = blocks.corner_from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    fit, details = blocks.fit_corner(corner, log=lambda text: print(text, flush=True), strict=False)
    print_fit(fit, details)
    bandwidth_rows(fit, details)
    # detector alone: restart hold and the early flag's sampler code (thresholds from the
    # sampler clock's delay after dnq, against code 32's)
    pfd = blocks.detector_run(corner)
    rise, steps = pfd["rise_ps"], pfd["steps_ps"]
    print("early flag threshold from code 32's, ps: " + ", ".join(f"{c} {v:+.2f}" for c, v in rise.items()))
    for name, value in [("flag_span_ps", rise[63] - rise[0]), ("flag_below_32_ps", -rise[0]),
                        ("flag_above_32_ps", rise[63]), ("flag_step_min_ps", min(steps.values())),
                        ("flag_step_max_ps", max(steps.values())), ("flag_monotonic", pfd["monotonic"]),
                        *((f"hold_{key}", value) for key, value in pfd.items() if key.startswith(("hold", "pair"))),
                        ("detector_cpu_min", pfd["cpu_s"] / 60)]:
        print(f"{name.replace('hold_hold', 'hold')} = {float(value):.2f}")
    if args.hops and not details["divider_error"]:
        hop_rows(fit, details, corner, args.invert_early)
    print(f"block_cpu_min = {details['cpu_s'] / 60:.2f}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    # The hops need the divider's sampling moment, so a divider that ignores p fails the bench
    # after the rows that need only its delay.
    if details["divider_error"]:
        print(f"model bench failed: {details['divider_error']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, mf.FitError, loop.ModelError, OSError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
