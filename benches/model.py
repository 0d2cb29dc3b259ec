#!/usr/bin/env python3
# Model bench: block fits at the corner, loop bandwidth and margin over bands and N, hops from a warm start

import argparse
import dataclasses
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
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
        slopes = " ".join(f"{tuning.kvco(band, v) / 1e6:.1f}" for v in SETTLED_VCTRL)
        print(f"band {band:2d}: {freqs} GHz at {blocks.KVCO_VCTRL} V, "
              f"KVCO {slopes} MHz/V at {SETTLED_VCTRL} V")
    for (code, volts), pump in sorted(details["pump"].items()):
        low, high = pump["window"]
        print(f"pump code {code} at {volts} V: {pump['icp'] * 1e6:.1f} uA, offset {pump['q0'] * 1e15:.2f} fC, "
              f"reset overlap {pump['treset'] * 1e12:.0f} ps, worst residual {pump['residual'] * 1e15:.2f} fC, "
              f"in window at {low * 1e12:.0f} ps, out at {high * 1e12:.0f} ps")
    for (band, volts), (r1, c1, c2, c_vco) in sorted(details["filters"].items()):
        print(f"filter at band {band} and {volts} V: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.3f} pF, "
              f"C2 {c2 * 1e12:.3f} pF, bank {c_vco * 1e15:.1f} fF")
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
                    r1, c1, c2, _ = blocks.filter_at(details["filters"], band, volts)
                    here = dataclasses.replace(fit, r1=r1, c1=c1, c2=c2)
                    fc, margin = loop.crossover(here, icp, kvco, n)
                    print(f"band {band} N {n} calibration {error:+.0%} vctrl {volts} V: code {code}, "
                          f"Icp {icp * 1e6:.0f} uA, KVCO {kvco / 1e6:.1f} MHz/V, C2 {c2 * 1e12:.3f} pF")
                    print(f"bandwidth_mhz = {fc / 1e6:.3f}")
                    print(f"phase_margin_deg = {margin:.2f}")


HOP_START = 28.8
HOP_END = 30.24
HOP_SPACING = 7e-6
HOP_FIRST = 0.5e-6
# simulated time allowed for the warm start's search and lock, and for a cold start
WARM_START = 6e-6
COLD_START = 600e-6
# ends of the warm start's errors: the KVCO races (the bandwidth rows' calibration error), the
# restart phase of the race offset's 32-cycle races, and the DTC gain that LMS leaves (the
# jitter budget's 1%)
KVCO_ERROR = blocks.CAL_ERRORS[1]
GAIN_ERROR = 0.01
KVCO_STEP = 0.15625e6


def boundary_target(tuning, side):
    """N beside the band boundary nearest 3.69 GHz that an early race decides, 0.5 MHz to one side.

    Bands b and b + 1 with b + 1 a multiple of 4 differ in band bit 2 or above, which the
    32-cycle races set.
    """
    centre = blocks.band_for(tuning, 3.69e9)
    lower = min((b for b in range(3, 63, 4)), key=lambda b: abs(b + 0.5 - centre))
    boundary = (tuning.frequency(lower, 0.6) + tuning.frequency(lower + 1, 0.6)) / 2
    return (boundary + side * 0.5e6) / loop.FREF, lower


def warm_values(fit, tuning, end):
    """KVCO and OFFSET register values from the fits, at one end (-1 or +1) of their errors."""
    spans = []
    for target in blocks.SEGMENT_TARGETS:
        band = blocks.band_for(tuning, target)
        span = (tuning.frequency(band, 0.9) - tuning.frequency(band, 0.3)) * (1 + end * KVCO_ERROR)
        spans.append(int(round(span / KVCO_STEP)))
    if not all(0 < s < 256 for s in spans):
        raise loop.ModelError(f"KVCO spans {spans} do not fit the register's bytes")
    offset = hops.race_offset(fit) + end * hops.OFFSET_ERROR
    return {"kvco": spans[0] | spans[1] << 8 | spans[2] << 16, "offset": offset & 0xFFFFFF,
            "spans": spans, "signed_offset": offset}


def hop_rows(fit, details, corner, cold=False, invert_early=False, pool=None):
    """Hops 3.60 to 3.78 GHz and back and to a channel beside a band boundary, from a warm start
    at both ends of its values' errors side by side, or once from the logic's cold start."""
    tuning = details["tuning"]
    centre = blocks.band_for(tuning, 3.69e9)
    step = tuning.frequency(centre, 0.6) - tuning.frequency(centre + 1, 0.6)
    half_step = int(round(step / 2 / loop.FREF * 2**hops.FRAC_BITS))
    window = hops.window_from(details["pump"][(16, 0.6)]["window"])
    ends = (None,) if cold else (-1, 1)
    plans = []
    for end in ends:
        side = 1 if end is None else end
        boundary, lower = boundary_target(tuning, side)
        targets = [HOP_END, HOP_START, boundary]
        gain = loop.dtc_gain(fit, HOP_START)
        warm = None
        if end is not None:
            gain = int(round(gain * (1 + end * GAIN_ERROR)))
            warm = warm_values(fit, tuning, end)
        stop = (COLD_START if cold else WARM_START) + HOP_FIRST + len(targets) * HOP_SPACING
        name = "cold" if cold else f"warm_{'low' if end < 0 else 'high'}"
        plans.append((end, lower, targets, gain, warm, stop, name))

    def attempt(plan):
        end, lower, targets, gain, warm, stop, name = plan
        try:
            return hops.run(fit, tuning, targets, HOP_START, stop, corner.workdir / name, gain, half_step,
                            first=HOP_FIRST, spacing=HOP_SPACING, window=window, invert_early=invert_early,
                            warm=warm)
        except hops.ModelError as err:
            return err

    cpu = 0.0
    for plan, result in zip(plans, blocks.side_by_side([lambda p=p: attempt(p) for p in plans], pool)):
        end, lower, targets, gain, warm, stop, name = plan
        if isinstance(result, hops.ModelError):
            err = result
            # A start that never locks writes no hop: the whole run stands as the lock time, which
            # is over the row's limit, so the bandwidth rows above are still judged.
            print(f"hop run {name} failed: {err}")
            print(f"lock_time_us = {stop * 1e6:.3f}")
            continue
        waves, run_cpu, writes = result
        cpu += run_cpu
        start_note = "cold start" if warm is None else (
            f"warm start at the {'low' if end < 0 else 'high'} end: segment spans {warm['spans']} "
            f"x 0.15625 MHz, race offset {warm['signed_offset']}, DTC gain {gain}")
        print(f"hop run {name}: {run_cpu / 60:.2f} CPU minutes, {start_note}, half band step "
              f"{step / 2e6:.2f} MHz, in-window flag {window * 1e12:.0f} ps, boundary between bands "
              f"{lower} and {lower + 1}" + (", early flag inverted at the logic" if invert_early else ""))
        t, vctrl = waves["time"], waves["vctrl"]
        if np.any(waves["band_fail"] > 0.6) or np.any(waves["cal_fail"] > 0.6):
            raise hops.ModelError(f"{name}: the logic flagged a band or calibration failure")
        for k, (n, start, finish) in enumerate(zip(targets, writes, writes[1:] + [stop])):
            target = n * loop.FREF
            try:
                settle = hops.settle_time_phase(t, waves["ph"], start, finish, target)
                note = ""
            except hops.ModelError as err:
                # never settled: the whole hop, which is longer than the row allows, stands
                if finish - start < HOP_SPACING * 0.999:
                    raise hops.ModelError(f"{name}: hop {k} was cut short by the run's end") from err
                settle, note = finish - start, f" (not settled before the next write: {err})"
            volts = hops.settled_vctrl(t, vctrl, finish)
            band = int(round(np.interp(finish, t, waves["bandcode"])))
            print(f"hop {k} to {target / 1e9:.6f} GHz written at {start * 1e6:.2f} us: band {band}, "
                  f"1 ppm on the phase after {settle * 1e6:.2f} us{note}, vctrl {volts:.3f} V")
            # a diagnostic run with the flag inverted is not the design, so it prints other names
            prefix = "inverted_early_" if invert_early else ""
            print(f"{prefix}lock_time_us = {settle * 1e6:.3f}")
            # an unsettled hop has no settled vctrl (the logic may be back in preset at 0.6 V),
            # and its lock time above already fails the bench
            if not note:
                print(f"{prefix}vctrl_margin_mv = {min(volts - 0.3, 0.9 - volts) * 1e3:.1f}")
    print(f"hop_cpu_min = {cpu / 60:.2f}")


# a 100 ps step as the loop brings it back, about 5 ps a cycle, down and then up
STEP_ERRORS = [0.0] + [-100e-12 + 5e-12 * k for k in range(6)] + [100e-12 - 5e-12 * k for k in range(6)]


def step_pump_rows(fit, details, corner):
    """Same-sign pulses as a phase step gives them, against the pump fitted with alternating
    errors at C1's voltage, to show whether the drop across R1 moves the pump's charge."""
    runner = blocks.Runner(corner, klu=True)
    runner.bias = details["bias"]
    static = -fit.q_offset / fit.icp(16)
    run = blocks.pump_step_run(runner, 16, 0.6, static, STEP_ERRORS)
    pump = details["pump"]
    volts = sorted(v for c, v in pump if c == 16)
    amps = [pump[(16, v)]["icp"] for v in volts]
    offsets = [pump[(16, v)]["q0"] for v in volts]
    for error, charge, vctrl, c1 in zip(run["error"], run["charge"], run["vctrl"], run["c1"]):
        fitted = np.interp(c1, volts, amps) * error + np.interp(c1, volts, offsets)
        print(f"step pump: error {error * 1e12:6.1f} ps, vctrl {vctrl:.3f} V, C1 {c1:.3f} V, "
              f"drop {(vctrl - c1) * 1e3:6.1f} mV, charge {charge * 1e15:7.2f} fC, fitted pump "
              f"{fitted * 1e15:7.2f} fC, {(charge - fitted) / abs(fitted):+.1%}")
    print(f"step_pump_cpu_min = {runner.cpu / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-pump", action="store_true",
                        help="run the pump with same-sign errors after the fits, outside CI")
    parser.add_argument("--cold-hops", action="store_true",
                        help="run the hops from the logic's cold start instead of the warm start")
    parser.add_argument("--invert-early", action="store_true",
                        help="diagnostic: invert the detector's early flag at the logic's input")
    args = parser.parse_args()
    corner = blocks.corner_from_env()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(blocks.THREADS) as pool:
        return bench(corner, args, pool)


def bench(corner, args, pool):
    # the preset and the detector alone go first, beside the fits
    preset_run = pool.submit(blocks.preset_settling, corner)
    detector = pool.submit(blocks.detector_run, corner)
    fit, details = blocks.fit_corner(corner, log=lambda text: print(text, flush=True), strict=False, pool=pool)
    print_fit(fit, details)
    bandwidth_rows(fit, details)
    preset, preset_cpu = preset_run.result()
    print(f"preset run: {preset_cpu / 60:.2f} CPU minutes")
    for code, settle, level in preset:
        print(f"preset code {code}: within {blocks.PRESET_TOLERANCE * 1e3:.0f} mV in {settle * 1e9:.1f} ns, "
              f"at {level:.4f} V")
        print(f"preset_settle_ns = {settle * 1e9:.1f}")
        print(f"preset_level_v = {level:.4f}")
    # detector alone: restart hold and the early flag's sampler code (thresholds from the
    # sampler clock's delay after dnq, against code 32's)
    pfd = detector.result()
    rise, steps = pfd["rise_ps"], pfd["steps_ps"]
    print("early flag threshold from code 32's, ps: " + ", ".join(f"{c} {v:+.2f}" for c, v in rise.items()))
    for name, value in [("flag_span_ps", rise[63] - rise[0]), ("flag_below_32_ps", -rise[0]),
                        ("flag_above_32_ps", rise[63]), ("flag_step_min_ps", min(steps.values())),
                        ("flag_step_max_ps", max(steps.values())), ("flag_monotonic", pfd["monotonic"]),
                        *((f"hold_{key}", value) for key, value in pfd.items() if key.startswith(("hold", "pair"))),
                        ("detector_cpu_min", pfd["cpu_s"] / 60)]:
        print(f"{name.replace('hold_hold', 'hold')} = {float(value):.2f}")
    if args.step_pump:
        step_pump_rows(fit, details, corner)
    if not details["divider_error"]:
        hop_rows(fit, details, corner, args.cold_hops, args.invert_early, pool)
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
