#!/usr/bin/env python3
"""Closed-loop bench: fits at the corner, the settling run and ten cycles on transistors.

A whole transistor loop settling from a 100 ps phase error takes far over 30 minutes of one
core, so the loop is judged by the specification's two runs: the settling run (transistor
DTC, detector, pump, filter and bias with the oscillator and divider as behavioural blocks
fitted here at this corner) and ten reference cycles of the whole synthesiser on transistors,
started in lock. Each figure below names its run. lock_error_ps is the larger of the settling
run's last ten cycles and the static error that the pump's offset sets at this code and vctrl.
settled_error_ps adds the run's residue about its own static point to the worst static error
over the control window, so it holds for a channel that locks anywhere in the window.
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

from model import blocks  # noqa: E402
from model import fit as model_fit  # noqa: E402
from model import loop as model_loop  # noqa: E402
from pll import loop_measure as lm  # noqa: E402
from pll import transistor_loop as tl  # noqa: E402

N = 29.6
FREF = 125e6
TREF = 1 / FREF
# The step is off the picosecond grid of every fixed delay (gate, bridge and co-simulator
# delays, reference corners). An event launched from a time point by those delays then never
# lands within rounding of a later time point, where ngspice would stall with no CPU time
# spent on progress, whatever the fitted delays are. 5 ps + 0.0618 ps has small partial
# quotients, so no run of fewer than 1e4 steps comes within 1e-17 s of the grid.
STEP = 5.0618034e-12
MIN_ERROR = 5e-12
FIT_FROM = 3.0e-9
SEED_BANDS = (16, 48)
BAND_TRIES = 4
BANDS = 64

# Ten-cycle run: the pump is switched on after reference edge 0, runs through edges 1 to 3,
# and edge 4 meets its div edge. The reference then moves late and early by OFFSET.
FIRST_EDGE = 1.5e-9
RESET_RELEASE = 0.3e-9
PUMP_EDGES = 3
ALIGNED = 1 + PUMP_EDGES
OFFSET = 40e-12
OFFSETS = [0.0] * (ALIGNED + 1) + [OFFSET] * 3 + [-OFFSET] * 3
PRE_EDGES = 2

# Settling run and model: one reference edge, STEP_EDGE edges after the alignment, and every
# edge after it come STEP_SIZE late. The step is well clear of the pump's turn-on.
STEP_EDGE = 4
STEP_SIZE = 100e-12
# The filter's zero (R1 C1, about 37 cycles) sets the tail of the step response, which the
# model puts at about 8 ps after 90 cycles, so the settling run goes on for 100 cycles after
# the step, at about 17 CPU s a cycle.
SETTLE_CYCLES = 100
# The settling run's oscillator is the fitted quadrature model, prewarped for this step. Twice
# the transistor run's step halves the run's CPU time and moves its phase by about 2 ps in
# 20 cycles against a 5 ps step.
SETTLE_STEP = 2 * STEP
STEP_OFFSETS = [0.0] * (ALIGNED + STEP_EDGE) + [STEP_SIZE] * SETTLE_CYCLES
WINDOW = (0.3, 0.9)
# pump runs for the static error over the window the rows judge
STATIC_VOLTS = (0.36, 0.6, 0.84)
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


def transistor_cpu(folder, name):
    """CPU seconds of one transistor transient, from the cpu_s line its run appends to the log."""
    text = (folder / f"{name}.log").read_text(errors="replace")
    found = [line for line in text.splitlines() if line.startswith("cpu_s = ")]
    if not found:
        raise lm.MeasureError(f"{name}.log has no cpu_s line")
    return float(found[-1].split("=")[1])


# Block fits at the corner

def fit_blocks(env):
    """The model's fits at this corner, in the loop's own band and at its own code.

    Two bands find the band by the secant on their frequencies at 0.6 V, and each band picked
    is fitted until the pick settles. The pump runs at the code that the gain calibration would
    choose for that band, at the control voltage nearest the locked one. Returns the Fit, the
    band, the code, the pump's control voltage and static error, the pump's own output
    capacitance and the runner, which holds the CPU seconds of the block runs.
    """
    runner = blocks.Runner(blocks.Corner(env["header"], env["netlist"], env["work"], env["vdd"],
                                         env["vdd33"]))
    target = tl.unwarped(N * FREF, STEP)
    runner.bias = blocks.bias_point(runner)
    table = {}
    swings = {}
    for band in SEED_BANDS:
        table[band], swings[band] = blocks.oscillator_band(runner, band)
    for _ in range(BAND_TRIES):
        band = next_band({b: f[1] for b, f in table.items()}, target)
        if band in table:
            break
        table[band], swings[band] = blocks.oscillator_band(runner, band)
    else:
        raise lm.MeasureError(f"no band settles for {target / 1e9:.3f} GHz")
    f0, k1, k2 = model_fit.fit_tuning(blocks.FIT_VCTRL, table[band])
    v0 = 0.6
    # The calibration races its segment's entry band, a band or two from this one at 3.70 GHz;
    # the band's own gain stands in for it, so no other band is fitted.
    freqs = table[band]
    code = model_loop.icp_code((freqs[2] - freqs[0]) / (blocks.FIT_VCTRL[2] - blocks.FIT_VCTRL[0]), N)
    print(f"fit_oscillator_cpu_min = {runner.cpu / 60:.1f}")
    print(f"fit_oscillator_bands = {len(table)}")
    mark = runner.cpu

    dtc_t0, dtc_lsb = blocks.fit_dtc(runner)
    r1, c1, c2, c_vco, c_pump = blocks.fit_filter(runner)
    partial = model_loop.Fit(f0=f0, k1=k1, k2=k2, v0=v0, tdiv=0.0, tsample=0.0, dtc_t0=dtc_t0,
                             dtc_lsb=dtc_lsb, treset=0.0, r1=r1, c1=c1, c2=c2, c_vco=c_vco,
                             icp_codes=(code,), icp_amps=(code * 25e-6,), q_offset=0.0)
    vlock = model_loop.locked_vctrl(partial, N)
    pump_volts = round(min(max(vlock, WINDOW[0]), WINDOW[1]), 2)
    # Errors are taken about the pump's static error, as in lock.
    static = blocks.pump_static_error(runner, code, pump_volts)
    pump = blocks.pump_run(runner, code, pump_volts, static)
    print(f"fit_dtc_filter_pump_cpu_min = {(runner.cpu - mark) / 60:.1f}")
    mark = runner.cpu
    tdiv, windows, _ = blocks.fit_divider(runner, N * FREF, swings[band]["amplitude"], swings[band]["common"])
    # the later bit decides when p must be stable, as in the model bench
    tsample = max((a + b) / 2 for a, b in windows)
    print(f"fit_divider_cpu_min = {(runner.cpu - mark) / 60:.1f}")
    # Every run holds the code fixed, so the pump model's two neighbouring codes never carry
    # current; they scale the fitted one by code only to fill the model's table.
    codes = (code - 1, code, code + 1)
    fit = model_loop.Fit(f0=f0, k1=k1, k2=k2, v0=v0, tdiv=tdiv, tsample=tsample, dtc_t0=dtc_t0,
                         dtc_lsb=dtc_lsb, treset=pump["treset"], r1=r1, c1=c1, c2=c2, c_vco=c_vco,
                         icp_codes=codes, icp_amps=tuple(pump["icp"] * each / code for each in codes),
                         q_offset=pump["q0"])
    return fit, band, code, pump_volts, static, c_pump, runner


def next_band(freqs, target):
    """The band nearest target, on the line through the two fitted bands nearest it.

    freqs holds each fitted band's frequency at 0.6 V. The line may reach past the fitted
    bands, and the band is held to 0 to 63.
    """
    if len(freqs) < 2:
        raise lm.MeasureError("the band search needs two fitted bands")
    values = {band: float(f) for band, f in freqs.items()}
    if not all(np.isfinite(list(values.values()))):
        raise lm.MeasureError("non-finite band frequency")
    (b1, f1), (b2, f2) = sorted(values.items(), key=lambda item: abs(item[1] - target))[:2]
    if f1 == f2:
        raise lm.MeasureError(f"bands {b1} and {b2} run at the same frequency")
    band = b1 + (target - f1) * (b2 - b1) / (f2 - f1)
    return int(min(max(round(band), 0), BANDS - 1))


# Ten cycles on transistors

def prerun(state, band, vctrl, gain):
    """Open-loop run with the accumulator running, to place the reference on div."""
    edges = [FIRST_EDGE + k * TREF for k in range(PRE_EDGES + 1)]
    setup = tl.Setup(band=band, vctrl=vctrl, icp=0, gain=gain, ref_edges=edges,
                     reset_release=RESET_RELEASE, stop=edges[-1] + 0.75 * TREF, step=STEP)
    waves = tl.run(setup, "prerun", state)
    vdd = state.vdd
    refd = tl.rising(waves, "refd", vdd)
    div = tl.rising(waves, "div", vdd)
    errors = lm.phase_errors(refd, div, TREF)
    if errors.size < PRE_EDGES + 1:
        raise lm.MeasureError(f"open-loop run paired {errors.size} edges")
    freq = tl.frequency(waves, FIT_FROM)
    span = waves["time"] >= FIT_FROM
    held = waves["vctrl"][span]
    return {"errors": errors, "refd": refd, "freq": freq, "div": div, "stop": float(waves["time"][-1]),
            "vctrl": float(np.mean(held)), "drift": float(held[-1] - held[0])}


def ten_cycles(state, band, code, vctrl, gain, shift, delay):
    """Whole synthesiser in lock, the reference moved late and then early.

    delay is the longest reference to refd delay of the open-loop run, so that the run
    covers half a period after the last refd edge.
    """
    ref_edges = [FIRST_EDGE + shift + k * TREF + OFFSETS[k] for k in range(len(OFFSETS))]
    if ref_edges[0] < RESET_RELEASE + 0.2e-9:
        raise lm.MeasureError(f"the placed reference edge 0 at {ref_edges[0] * 1e9:.2f} ns comes "
                              "before the accumulator's reset is released")
    # The pump's code rises after the first falling reference edge, when the detector
    # has paired edge 0 and the accumulator has launched its first modulus.
    setup = tl.Setup(band=band, vctrl=vctrl, icp=code, gain=gain, ref_edges=ref_edges,
                     reset_release=RESET_RELEASE, icp_on=ref_edges[0] + TREF / 2 + 0.5e-9,
                     stop=ref_edges[-1] + 0.5 * TREF + delay + 0.3e-9, step=STEP)
    return tl.run(setup, "ten_cycles", state), ref_edges


def judge_ten(waves, vdd, vdd33):
    """Figures of the ten-cycle run from its waveforms."""
    t_refd = tl.rising(waves, "refd", vdd)
    t_div = tl.rising(waves, "div", vdd)
    errors_all = lm.phase_errors(t_refd, t_div, TREF)
    t = waves["time"]
    bounds = np.concatenate((t_refd - TREF / 2, [t_refd[-1] + TREF / 2]))
    inside = bounds[-1] <= t[-1]
    if not inside:
        t_refd, errors_all, bounds = t_refd[:-1], errors_all[:-1], bounds[:-1]
    vc = waves["vctrl"]

    # The first cycle opens before the run starts; it comes before the alignment and is not
    # judged, so it is counted from the run's start.
    bounds[0] = max(bounds[0], t[0])

    # the pump's charge through the meter at its output, as the pump run counts it
    charges = lm.metered_charges(t, waves["i_cp"], bounds)
    vctrl_edges = np.interp(t_refd, t, vc)

    counted_div = t_div[t_div > t_refd[0] - TREF / 2]
    counted = lm.counts_per_period(counted_div, tl.oscillator_edges(waves))
    expected = tl.expected_moduli(waves, counted_div, vdd)
    power = lm.average_power(t, [waves["i_vdd"], waves["i_vdd33"]], [vdd, vdd33],
                             t_refd[ALIGNED], t_refd[-1])
    return {"errors": errors_all, "charges": charges, "vctrl": vctrl_edges,
            "counted": counted, "expected": expected, "power": power}


# Model and settling runs

def step_run(mode, fit, code, offsets, aligned, workdir, env, tstep=STEP):
    """Loop of the fitted blocks from lock, with the reference edges moved by offsets.

    An open-loop run first finds where div meets edge `aligned`, and the oscillator's start
    phase is moved to put it there. The pump's code rises after reference edge 0, so the
    loop runs for `aligned` - 1 edges before the alignment. mode is 'behavioural' (every
    block fitted) or 'mixed' (transistor DTC, detector, pump, filter and bias with the
    oscillator and divider fitted). Returns the per-cycle arrays from edge 0 on.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    mixed = mode == "mixed"
    compiled = model_loop.build(out=workdir / "compiled")
    vctrl0 = model_loop.locked_vctrl(fit, N)
    tref0 = max(2e-9, fit.tdiv + 1.5e-9)
    # The bandgap's solver fails among the pump and DTC at fast, so the mixed run holds the
    # bias block at its own operating point while it finds its start.
    bias = None
    if mixed:
        volts = tl.bias_point(workdir, env["header"], env["netlist"], env["vdd33"], "bias")
        bias = tl.bias_nodes(volts)
    common = dict(mode=mode, fit=fit, n=N, icp_code=code, vctrl0=vctrl0, tstep=tstep,
                  vvp=tl.cosim_path(compiled["vvp"], workdir), osdi=compiled["osdi"], netlist=env["netlist"] if mixed else None,
                  header=env["header"] if mixed else None, tref0=tref0, initial=bias)
    guess = tref0 + fit.dtc_t0 - fit.tdiv

    def simulate(name, t_crossing, close_time, edges):
        deck = workdir / f"{name}.sp"
        model_loop.write_deck(deck, t_crossing=t_crossing, close_time=close_time,
                              stop=edges[-1] + 0.6 * TREF, **common)
        text = deck.read_text()
        node = "refsrc" if mixed else "ref"
        old = next(line for line in text.splitlines() if line.startswith(f"Vref {node} 0 pulse("))
        high = env["vdd"] if mixed else 1.2
        text = text.replace(old, f"Vref {node} 0 {tl.pwl_clock(edges, high, edges[-1] + TREF)}")
        deck.write_text(text)
        waves, cpu = model_loop.simulate(deck, workdir, mixed)
        log = (workdir / f"{name}.log").read_text(errors="replace")
        if tl.log_errors(log):
            raise tl.SimulationError(f"{mode} {name} run: {tl.log_errors(log)}")
        if mixed:
            tl.check_held(waves, model_loop.BIAS_VECTORS)
        (workdir / "loop.raw").unlink(missing_ok=True)
        cycles = model_loop.measure_cycles(waves["time"], waves["refd"], waves["div"], waves["vctrl"],
                                           waves["c1"], waves["xvco.y"], tdiv=fit.tdiv,
                                           c1=fit.c1, c2=fit.c2, first=tref0 - TREF / 2,
                                           vdd=env["vdd"] if mixed else 1.2)
        return cycles, cpu

    plain = [tref0 + k * TREF for k in range(aligned + 2)]
    pre, pre_cpu = simulate("prerun", guess, None, plain)
    if not np.isfinite(pre["error"][aligned]):
        raise lm.MeasureError(f"{mode} open-loop run did not pair edge {aligned}")
    shift = -pre["error"][aligned]
    edges = [tref0 + k * TREF + offset for k, offset in enumerate(offsets)]
    cycles, cpu = simulate("loop", guess + shift, tref0 + TREF / 2 + 0.5e-9, edges)
    cycles["cpu_s"] = cpu + pre_cpu
    return cycles


def transistor_runs(state, band, code, vguess, kvco, gain):
    """Open-loop run, then the ten-cycle run placed and preset from it."""
    pre = prerun(state, band, vguess, gain)
    target = N * FREF
    vpreset = vguess + (target - pre["freq"]) / kvco
    walk = TREF * (target / pre["freq"] - 1)
    moved = (pre["freq"] - target) / target
    t_aligned = pre["refd"][PRE_EDGES] + (ALIGNED - PRE_EDGES) * TREF
    shift = pre["errors"][PRE_EDGES] + (ALIGNED - PRE_EDGES) * walk + moved * t_aligned
    delay = float(np.max(pre["refd"] - (FIRST_EDGE + np.arange(pre["refd"].size) * TREF)))
    waves, _ = ten_cycles(state, band, code, vpreset, gain, shift, delay)
    return pre, vpreset, waves


def main():
    env = corner()
    env["work"].mkdir(parents=True, exist_ok=True)
    vvp = build_logic(env["work"])
    failures = []

    # block fits at this corner
    fit, band, code, pump_volts, static, c_pump, runner = fit_blocks(env)
    kvco = fit.k1
    gain = model_loop.dtc_gain(fit, N)
    vlock = model_loop.locked_vctrl(fit, N)
    # The band and the preset are picked for the frequency the transistor run's step shows as
    # N x fref.
    vguess = model_loop.locked_vctrl(fit, N, tl.unwarped(N * FREF, STEP) / N)
    print(f"fit_band = {band}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"fit_vctrl_lock_v = {vlock:.4f}")
    print(f"fit_vctrl_at_step_v = {vguess:.4f}")
    print(f"fit_dtc_lsb_ps = {fit.dtc_lsb * 1e12:.4f}")
    print(f"dtc_gain_code = {gain}")
    print(f"fit_r1_kohm = {fit.r1 / 1e3:.3f}")
    print(f"fit_c1_pf = {fit.c1 * 1e12:.3f}")
    print(f"fit_c2_pf = {fit.c2 * 1e12:.3f}")
    print(f"fit_c_pump_ff = {c_pump * 1e15:.1f}")
    print(f"fit_tdiv_ns = {fit.tdiv * 1e9:.3f}")
    print(f"fit_tsample_ns = {fit.tsample * 1e9:.3f}")
    print(f"icp_code = {code}")
    print(f"fit_icp_ua = {fit.icp(code) * 1e6:.1f}")
    print(f"fit_icp_vctrl_v = {pump_volts:.2f}")
    print(f"fit_q_offset_fc = {fit.q_offset * 1e15:.2f}")
    print(f"fit_cpu_min = {runner.cpu / 60:.1f}", flush=True)

    # The settling run is the longest, so it starts first; the transistor runs, the model
    # runs and the remaining pump runs go beside it.
    state = tl.StartState(env["work"] / "transistor", env["header"], env["netlist"], vvp,
                          env["vdd"], env["vdd33"])
    with ProcessPoolExecutor(max_workers=2) as pool:
        mixed_job = pool.submit(step_run, "mixed", fit, code, STEP_OFFSETS, ALIGNED, env["work"] / "settling",
                                env, SETTLE_STEP)
        transistor_job = pool.submit(transistor_runs, state, band, code, vguess, kvco, gain)
        model = step_run("behavioural", fit, code, STEP_OFFSETS, ALIGNED, env["work"] / "model_step", env,
                         SETTLE_STEP)
        replay = step_run("behavioural", fit, code, OFFSETS, ALIGNED, env["work"] / "model_ten", env)
        window = {}
        for volts in STATIC_VOLTS:
            if volts != pump_volts:
                window[volts] = blocks.pump_static_error(runner, code, volts)
        pre, vpreset, waves = transistor_job.result()
        # The step lowers the transistor oscillator, so the ten-cycle run sits at a vctrl of
        # its own, and its charge per error is judged against the pump run there.
        check_volts = round(min(max(vpreset, WINDOW[0]), WINDOW[1]), 2)
        check = blocks.pump_run(runner, code, check_volts, static)
        mixed = mixed_job.result()
    pre_span, ten_span = pre["stop"], float(waves["time"][-1])

    # settling run and model
    start = ALIGNED + STEP_EDGE
    last = min(mixed["error"].size, model["error"].size)
    settled = mixed["error"][start:last]
    print(f"settling_step_ps = {SETTLE_STEP * 1e12:.4f}")
    print(f"settling_cycles_after_step = {last - start}")
    static_error = -fit.q_offset / fit.icp(code)
    print(f"settling_error_ps = {lm.lock_error(settled) * 1e12:.3f}")
    print(f"static_error_ps = {static_error * 1e12:.3f}")
    print(f"lock_error_ps = {lm.settled_error(settled, static_error) * 1e12:.3f}")
    print(f"model_lock_error_ps = {lm.lock_error(model['error'][start:last]) * 1e12:.3f}")
    # the model against the settling run, which shares its oscillator and divider
    print(f"agreement_pct = {lm.agreement_pct(model['error'][start:last], settled, STEP_SIZE):.2f}")
    for k in range(start, last):
        print(f"step cycle {k - start}: settling run {mixed['error'][k] * 1e12:.1f} ps, "
              f"model {model['error'][k] * 1e12:.1f} ps")

    # ten cycles on transistors
    print(f"prerun_f_ghz = {pre['freq'] / 1e9:.6f}")
    for k, err in enumerate(pre["errors"]):
        print(f"prerun cycle {k}: error {err * 1e12:.1f} ps")
    print(f"prerun_vctrl_v = {pre['vctrl']:.4f}")
    print(f"prerun_vctrl_drift_mv = {pre['drift'] * 1e3:.1f}")
    print(f"preset_vctrl_v = {vpreset:.4f}")
    pump = check["icp"]
    print(f"pump_current_ua = {pump * 1e6:.1f}")
    print(f"pump_current_vctrl_v = {check_volts:.2f}")

    ten = judge_ten(waves, env["vdd"], env["vdd33"])
    errors, charges, vctrl = ten["errors"], ten["charges"], ten["vctrl"]
    count = min(errors.size, charges.size)
    for k in range(count):
        mark = "judged" if k >= ALIGNED else "before alignment"
        model_error = replay["error"][k] if k < replay["error"].size else float("nan")
        print(f"transistor cycle {k}: error {errors[k] * 1e12:.1f} ps, charge {charges[k] * 1e15:.1f} fC, "
              f"vctrl {vctrl[k]:.4f} V, model {model_error * 1e12:.1f} ps, {mark}")
    j_err, j_charge, j_vctrl = errors[ALIGNED:count], charges[ALIGNED:count], vctrl[ALIGNED:count]
    both = min(count, replay["error"].size)
    # the model against the whole synthesiser on transistors, cycle by cycle
    print(f"agreement_pct = "
          f"{lm.agreement_pct(replay['error'][ALIGNED:both], errors[ALIGNED:both], OFFSET):.2f}")

    # the fitted oscillator's vctrl in lock against the transistor loop's
    loop_vctrl = float(np.mean(j_vctrl)) if j_vctrl.size else float("nan")
    print(f"transistor_vctrl_lock_v = {loop_vctrl:.4f}")
    print(f"vctrl_gap_mv = {1e3 * (loop_vctrl - vguess):.1f}")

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
    zero = float("nan")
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
        zero = lm.charge_zero(j_err, j_charge, MIN_ERROR)
    except lm.MeasureError as err:
        failures.append(str(err))
    print(f"power_mw = {ten['power'] * 1e3:.2f}")

    # settled error over the window: the run's residue about its own static point, with its
    # sign, on the worst static error of the pump runs and the ten-cycle run's own zero
    window[pump_volts] = static_error
    window[check_volts] = -check["q0"] / check["icp"]
    for volts in sorted(window):
        print(f"pump static error at {volts:.2f} V: {window[volts] * 1e12:.3f} ps")
    print(f"ten_cycle_zero_ps = {zero * 1e12:.3f}")
    try:
        total, residue, worst = lm.settled_error_parts(settled, static_error, list(window.values()) + [zero])
        print(f"settled_residue_ps = {residue * 1e12:.3f}")
        print(f"settled_static_ps = {worst * 1e12:.3f}")
        print(f"settled_error_ps = {total * 1e12:.3f}")
    except lm.MeasureError as err:
        failures.append(f"settled error: {err}")

    # CPU by run
    print(f"fit_and_pump_cpu_min = {runner.cpu / 60:.1f}")
    print(f"settling_cpu_min = {mixed['cpu_s'] / 60:.1f}")
    print(f"model_cpu_min = {(model['cpu_s'] + replay['cpu_s']) / 60:.1f}")
    for name, simulated in (("prerun", pre_span), ("ten_cycles", ten_span)):
        seconds = transistor_cpu(env["work"] / "transistor", name)
        print(f"{name}_cpu_min = {seconds / 60:.1f}")
        print(f"{name}_cpu_s_per_ns = {seconds / (simulated * 1e9):.2f}")
    print(f"cpu_min = {cpu_minutes():.1f}")
    if failures:
        for text in failures:
            print(f"loop bench fails: {text}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (lm.MeasureError, tl.SimulationError, model_loop.ModelError, blocks.BlockError,
            subprocess.CalledProcessError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
