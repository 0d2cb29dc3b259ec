#!/usr/bin/env python3
"""Closed-loop bench: fits at the corner, the settling run and ten cycles on transistors.

A whole transistor loop settling from a 100 ps phase error takes far over 30 minutes of one
core, so the loop is judged by the specification's two runs: the settling run (transistor
DTC, detector, pump, filter and bias with the oscillator and divider as behavioural blocks
fitted here at this corner) and ten reference cycles of the whole synthesiser on transistors,
started in lock. Each figure below names its run.
"""

import os
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import loop_measure as lm  # noqa: E402
from pll import transistor_loop as tl  # noqa: E402

N = 29.6
FREF = 125e6
TREF = 1 / FREF
ICP = 16
STEP = 5e-12
MIN_ERROR = 5e-12
FIT_STOP = 5e-9
FIT_FROM = 2.0e-9
FIT_VOLTS = (0.45, 0.75)

# Ten-cycle run: the pump is switched on after reference edge 0, runs through edges 1 to 3,
# and edge 4 meets its div edge. The reference then moves late and early by OFFSET.
FIRST_EDGE = 1.5e-9
PUMP_EDGES = 3
ALIGNED = 1 + PUMP_EDGES
OFFSET = 40e-12
OFFSETS = [0.0] * (ALIGNED + 1) + [OFFSET] * 3 + [-OFFSET] * 3
PRE_EDGES = 2
WINDOW = (0.3, 0.9)
FIRST_LIMIT = 100e-12
RATIO_LIMIT = 0.10


def corner():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD33")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"loop bench: {', '.join(missing)} not set")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "work": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdd33": float(os.environ["SIGNOFF_VDD33"]),
    }


def build_logic(work):
    folder = work / "logic"
    subprocess.run(["sh", str(ROOT / "logic/build_cosim.sh"), str(folder)], check=True,
                   env=dict(os.environ, DIV_LATENCY="0"), stdout=subprocess.DEVNULL)
    return folder / "pll_sdm_cosim.vvp"


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60


# Oscillator fit, at the ten-cycle run's own step

def fit_point(args):
    band, vctrl, state = args
    setup = tl.Setup(band=band, vctrl=vctrl, icp=0, reset_release=1.0, stop=FIT_STOP, step=STEP)
    waves = tl.run(setup, f"fit_b{band}_v{int(round(vctrl * 100))}", state)
    return band, vctrl, tl.frequency(waves, FIT_FROM)


def fit_oscillator(state, pool):
    """Band that reaches N x fref inside the window, and its f(vctrl) by two points."""
    target = N * FREF
    ends = list(pool.map(fit_point, [(0, 0.6, state), (63, 0.6, state)]))
    for band, volts, freq in ends:
        print(f"fit_f_ghz_b{band}_v60 = {freq / 1e9:.6f}")
    f_first, f_last = ends[0][2], ends[1][2]
    band = int(round(63 * (target - f_first) / (f_last - f_first)))
    band = min(63, max(0, band))
    tried = set()
    while True:
        tried.add(band)
        pair = list(pool.map(fit_point, [(band, volts, state) for volts in FIT_VOLTS]))
        for _, volts, freq in pair:
            print(f"fit_f_ghz_b{band}_v{int(round(volts * 100))} = {freq / 1e9:.6f}")
        (_, v_low, f_low), (_, v_high, f_high) = pair
        kvco = (f_high - f_low) / (v_high - v_low)
        if kvco <= 0:
            raise lm.MeasureError(f"band {band}: no tuning gain ({kvco / 1e6:.1f} MHz/V)")
        vlock = v_low + (target - f_low) / kvco
        step = (f_last - f_first) / 63
        move = 0 if 0.4 <= vlock <= 0.8 else int(np.sign((target - (f_low + f_high) / 2) * step))
        if move == 0 or band + move in tried or not 0 <= band + move <= 63:
            return band, vlock, kvco
        band += move


# Ten cycles on transistors

def prerun(state, band, vctrl, gain):
    """Open-loop run with the accumulator running, to place the reference on div."""
    edges = [FIRST_EDGE + k * TREF for k in range(PRE_EDGES + 1)]
    setup = tl.Setup(band=band, vctrl=vctrl, icp=0, gain=gain, ref_edges=edges, reset_release=1e-9,
                     stop=edges[-1] + 1.5e-9, step=STEP)
    waves = tl.run(setup, "prerun", state)
    vdd = state.vdd
    refd = tl.rising(waves, "refd", vdd)
    div = tl.rising(waves, "div", vdd)
    errors = lm.phase_errors(refd, div, TREF)
    if errors.size < PRE_EDGES + 1:
        raise lm.MeasureError(f"open-loop run paired {errors.size} edges")
    freq = tl.frequency(waves, FIT_FROM)
    return {"errors": errors, "refd": refd, "freq": freq, "div": div}


def ten_cycles(state, band, vctrl, gain, shift):
    """Whole synthesiser in lock, the reference moved late and then early."""
    ref_edges = [FIRST_EDGE + shift + k * TREF + OFFSETS[k] for k in range(len(OFFSETS))]
    # The pump's code rises after the first falling reference edge, when the detector
    # has paired edge 0 and the accumulator has launched its first modulus.
    setup = tl.Setup(band=band, vctrl=vctrl, icp=ICP, gain=gain, ref_edges=ref_edges, reset_release=1e-9,
                     icp_on=ref_edges[0] + TREF / 2 + 0.5e-9, stop=ref_edges[-1] + 0.6 * TREF, step=STEP)
    return tl.run(setup, "ten_cycles", state), ref_edges


def judge_ten(waves, vdd, vdd33, filt):
    """Figures of the ten-cycle run from its waveforms."""
    t_refd = tl.rising(waves, "refd", vdd)
    t_div = tl.rising(waves, "div", vdd)
    errors_all = lm.phase_errors(t_refd, t_div, TREF)
    t = waves["time"]
    bounds = np.concatenate((t_refd - TREF / 2, [t_refd[-1] + TREF / 2]))
    inside = bounds[-1] <= t[-1]
    if not inside:
        t_refd, errors_all, bounds = t_refd[:-1], errors_all[:-1], bounds[:-1]
    vc, v1 = waves["vctrl"], waves["c1"]

    # vctrl's capacitance, pump junctions and varactor network included, from the quiet part
    # of each cycle where only R1 carries current: C2 dV(vctrl) = -(vctrl - c1) / R1 dt.
    r1 = filt["r1"]
    drops, flows = [], []
    for edge in t_refd[ALIGNED - 2:]:
        a, b = edge + 1.5e-9, edge + TREF - 1.0e-9
        m = (t >= a) & (t <= b)
        if np.count_nonzero(m) < 10:
            continue
        drops.append(np.interp(b, t, vc) - np.interp(a, t, vc))
        flows.append(-np.trapezoid((vc[m] - v1[m]) / r1, t[m]))
    drops, flows = np.array(drops), np.array(flows)
    if drops.size < 3 or np.max(np.abs(drops)) < 1e-4:
        raise lm.MeasureError("too little relaxation to fit vctrl's capacitance")
    c2 = float(np.dot(drops, flows) / np.dot(drops, drops))

    charges = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        m = (t >= a) & (t <= b)
        grid = np.concatenate(([a], t[m], [b]))
        current = np.interp(grid, t, (vc - v1) / r1)
        charges.append(c2 * (np.interp(b, t, vc) - np.interp(a, t, vc)) + np.trapezoid(current, grid))
    charges = np.array(charges)
    vctrl_edges = np.interp(t_refd, t, vc)

    judged = slice(ALIGNED, None)
    counted_div = t_div[t_div > t_refd[0] - TREF / 2]
    counted = lm.counts_per_period(counted_div, tl.oscillator_edges(waves))
    expected = tl.expected_moduli(waves, counted_div, vdd)
    power = lm.average_power(t, [waves["i_vdd"], waves["i_vdd33"]], [vdd, vdd33],
                             t_refd[ALIGNED], t_refd[-1])
    return {"errors": errors_all, "charges": charges, "vctrl": vctrl_edges, "judged": judged,
            "counted": counted, "expected": expected, "power": power, "c2": c2}


def main():
    env = corner()
    env["work"].mkdir(parents=True, exist_ok=True)
    vvp = build_logic(env["work"])
    failures = []
    state = tl.StartState(env["work"] / "transistor", env["header"], env["netlist"], vvp,
                          env["vdd"], env["vdd33"])
    state.nodes(tl.Setup(band=32, vctrl=0.6, icp=0), "first")

    with ProcessPoolExecutor(max_workers=2) as pool:
        filt_job = pool.submit(tl.fit_filter, env["work"] / "lpf", env["header"], env["netlist"])
        dtc_job = pool.submit(tl.fit_dtc, env["work"] / "dtc", env["header"], env["netlist"], env["vdd"])
        band, vlock, kvco = fit_oscillator(state, pool)
        filt = filt_job.result()
        lsb, _ = dtc_job.result()
        gain = int(round(1 / (N * FREF * lsb)))
        if not 0 < gain <= 1023:
            raise lm.MeasureError(f"DTC gain of {gain} codes is outside 1 to 1023")
        pump_job = pool.submit(tl.pump_current, env["work"] / "pump", env["header"], env["netlist"],
                               env["vdd"], env["vdd33"], vlock, ICP)
        pre = prerun(state, band, vlock, gain)

        # preset from the oscillator's frequency at this step, and the reference placed so
        # that edge ALIGNED meets its div edge
        target = N * FREF
        vpreset = vlock + (target - pre["freq"]) / kvco
        walk = TREF * (target / pre["freq"] - 1)
        moved = (pre["freq"] - target) / target
        t_aligned = pre["refd"][PRE_EDGES] + (ALIGNED - PRE_EDGES) * TREF
        shift = pre["errors"][PRE_EDGES] + (ALIGNED - PRE_EDGES) * walk + moved * t_aligned
        waves, ref_edges = ten_cycles(state, band, vpreset, gain, shift)
        pump, pump_errors, pump_charges = pump_job.result()

    print(f"fit_band = {band}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"fit_dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"dtc_gain_code = {gain}")
    print(f"fit_r1_kohm = {filt['r1'] / 1e3:.3f}")
    print(f"fit_c1_pf = {filt['c1'] * 1e12:.3f}")
    print(f"prerun_f_ghz = {pre['freq'] / 1e9:.6f}")
    for k, err in enumerate(pre["errors"]):
        print(f"prerun cycle {k}: error {err * 1e12:.1f} ps")
    print(f"preset_vctrl_v = {vpreset:.4f}")
    print(f"pump_current_ua = {pump * 1e6:.1f}")

    ten = judge_ten(waves, env["vdd"], env["vdd33"], filt)
    errors, charges, vctrl = ten["errors"], ten["charges"], ten["vctrl"]
    count = min(errors.size, charges.size)
    for k in range(count):
        mark = "judged" if k >= ALIGNED else "before alignment"
        print(f"transistor cycle {k}: error {errors[k] * 1e12:.1f} ps, charge {charges[k] * 1e15:.1f} fC, "
              f"vctrl {vctrl[k]:.4f} V, {mark}")
    print(f"transistor_c2_pf = {ten['c2'] * 1e12:.3f}")
    j_err, j_charge, j_vctrl = errors[ALIGNED:count], charges[ALIGNED:count], vctrl[ALIGNED:count]

    first = j_err[0] if j_err.size else float("nan")
    print(f"aligned_error_ps = {first * 1e12:.1f}")
    if not abs(first) <= FIRST_LIMIT:
        failures.append(f"first judged error {first * 1e12:.1f} ps is outside +-100 ps")
    outside = lm.outside_window(j_vctrl, *WINDOW)
    print(f"vctrl_outside_window = {outside.size}")
    if outside.size:
        failures.append(f"vctrl leaves {WINDOW[0]} to {WINDOW[1]} V in {outside.size} judged cycles")

    print(f"miscounts = {lm.miscounts(ten['counted'], ten['expected'])}")
    print(f"transistor_periods_counted = {ten['counted'].size}")
    for k, (got, want) in enumerate(zip(ten["counted"], ten["expected"])):
        print(f"transistor period {k}: counted {got}, modulus {want}")
    try:
        wrong, judged = lm.wrong_sign_cycles(j_err, j_charge, MIN_ERROR)
        print(f"wrong_sign_cycles = {wrong}")
        print(f"transistor_cycles_judged = {judged}")
        ratio = lm.charge_ratio(j_err, j_charge, MIN_ERROR)
        print(f"charge_ratio_ua = {ratio * 1e6:.1f}")
        print(f"charge_ratio_vs_pump_pct = {100 * (ratio / pump - 1):.1f}")
        if abs(ratio / pump - 1) > RATIO_LIMIT:
            failures.append(f"charge per error {ratio * 1e6:.1f} uA is not within 10% of the pump's "
                            f"{pump * 1e6:.1f} uA")
    except lm.MeasureError as err:
        failures.append(str(err))
    print(f"power_mw = {ten['power'] * 1e3:.2f}")
    print(f"cpu_min = {cpu_minutes():.1f}")
    if failures:
        for text in failures:
            print(f"ten-cycle run fails: {text}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (lm.MeasureError, tl.SimulationError, subprocess.CalledProcessError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
