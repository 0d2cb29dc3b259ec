#!/usr/bin/env python3
# Model bench: block fits at the corner, loop bandwidth and margin over bands and N

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import fit as mf  # noqa: E402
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
        print(f"pump code {code} at {volts} V: {pump['icp'] * 1e6:.1f} uA, offset {pump['q0'] * 1e15:.2f} fC, "
              f"reset overlap {pump['treset'] * 1e12:.0f} ps, worst residual {pump['residual'] * 1e15:.2f} fC")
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


def main():
    corner = blocks.corner_from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    fit, details = blocks.fit_corner(corner, log=lambda text: print(text, flush=True), strict=False)
    print_fit(fit, details)
    bandwidth_rows(fit, details)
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
