#!/usr/bin/env python3
"""Closed-loop bench: corner fit, model and settling runs, then ten cycles on transistors.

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
from pll import model  # noqa: E402
from pll import transistor_loop as tl  # noqa: E402

N = 29.6
ICP = 16
STEP = 100e-12
SETTLE_CYCLES = 120
FIT_STOP = 11e-9
FIT_FROM = 5e-9
# Clock-to-div delay of the divider bench at each corner (div_delay_ps). The fit runs
# cannot tell which oscillator edge ended a count, so the model takes the bench's figure.
DIV_DELAY = {"tt": 1242e-12, "slow": 1603e-12, "fast": 984e-12}
MIN_ERROR = 5e-12
WARM_CYCLES = 8
OFFSETS = [0.0] * WARM_CYCLES + [40e-12] * 5 + [-40e-12] * 5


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


def transistor(setup, name, env, vvp):
    return tl.run(setup, name, env["work"] / "transistor", env["header"], env["netlist"], vvp,
                  env["vdd"], env["vdd33"])


# Oscillator and divider fit

def fit_point(args):
    band, vctrl, env, vvp = args
    setup = tl.Setup(band=band, vctrl=vctrl, icp=0, reset_release=1.0, stop=FIT_STOP)
    waves = transistor(setup, f"fit_b{band}_v{vctrl:.2f}", env, vvp)
    return band, vctrl, tl.frequency(waves, FIT_FROM)


def fit_oscillator(env, vvp, pool):
    """Band for N x 125 MHz near vctrl 0.6 V, and f(vctrl) in that band."""
    target = N * model.FREF
    ends = list(pool.map(fit_point, [(0, 0.6, env, vvp), (63, 0.6, env, vvp)]))
    f_first, f_last = ends[0][2], ends[1][2]
    guess = int(round(63 * (target - f_first) / (f_last - f_first)))
    guess = min(63, max(0, guess))
    near = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 63]
    points = list(pool.map(fit_point, [(b, 0.6, env, vvp) for b in near]))
    band = min(points, key=lambda p: abs(p[2] - target))[0]
    sweep = list(pool.map(fit_point, [(band, v, env, vvp) for v in (0.45, 0.75)]))
    sweep.append(next(p for p in points if p[0] == band))
    sweep.sort(key=lambda p: p[1])
    volts = np.array([p[1] for p in sweep])
    freqs = np.array([p[2] for p in sweep])
    k2, k1, f0 = np.polyfit(volts - 0.6, freqs, 2)
    return band, {"f0": f0, "k1": k1, "k2": k2, "v0": 0.6}, sweep


# DTC fit

def fit_dtc(env):
    """Delay at code 0 and step, from the DTC bench deck at this corner."""
    folder = env["work"] / "dtc"
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches/dtc.sp").read_text().splitlines()
    deck = [body[0], f".include {env['header']}", f".include {env['netlist']}",
            f".include {tl.STDCELLS}"] + body[1:]
    (folder / "dtc.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "dtc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "dtc.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                figures[parts[0]] = float(parts[2])
            except ValueError:
                pass
    if done.returncode != 0 or "delay0_ps" not in figures or "lsb_ps" not in figures:
        raise tl.SimulationError(f"DTC fit failed, see {folder / 'dtc.log'}")
    return figures["delay0_ps"] * 1e-12, figures["lsb_ps"] * 1e-12


# Ten cycles on transistors

def ten_cycles(env, vvp, band, vctrl, gain):
    """Whole synthesiser from the locked state, with the reference moved 40 ps either way.

    An open-loop run (pump code 0, pll_sdm in reset) finds where div and refd fall. The
    reference is then moved so that its edge meets a div edge, pll_sdm is released just
    before that edge and the pump is switched on just after it. The pump's charge is wrong
    for a few cycles after it is switched on, so the ten judged cycles follow WARM_CYCLES.
    """
    tref = 1.0 / model.FREF
    first = 2e-9
    edges = [first + k * tref for k in range(4)]
    pre = tl.Setup(band=band, vctrl=vctrl, icp=0, gain=gain, ref_edges=edges, reset_release=1.0,
                   stop=first + 3.5 * tref)
    waves = transistor(pre, "prerun", env, vvp)
    refd = tl.rising(waves, "refd", env["vdd"])
    div = tl.rising(waves, "div", env["vdd"])
    if refd.size < 3 or div.size < 3:
        raise lm.MeasureError("open-loop run gave too few edges")
    delay = refd[-1] - edges[len(refd) - 1]
    aligned = div[div > first + 2 * tref][0]
    start = aligned - delay
    ref_edges = [start + k * tref + OFFSETS[k] for k in range(len(OFFSETS))]
    main = tl.Setup(band=band, vctrl=vctrl, icp=ICP, gain=gain, ref_edges=ref_edges,
                    reset_release=start - 1e-9, icp_on=aligned + 0.5e-9,
                    stop=ref_edges[-1] + tref * 0.6)
    waves = transistor(main, "ten_cycles", env, vvp)
    vdd = env["vdd"]
    t_refd = tl.rising(waves, "refd", vdd)
    t_div = tl.rising(waves, "div", vdd)
    t_refd = t_refd[t_refd > aligned + (WARM_CYCLES - 0.5) * tref]
    errors = lm.phase_errors(t_refd, t_div, tref)
    paired = t_refd + errors
    bounds = np.concatenate(([t_refd[0] - tref / 2], t_refd + tref / 2))
    bounds = bounds[bounds <= waves["time"][-1]]
    charges = lm.cycle_charges(waves["time"], waves["vctrl"], waves["c1"], bounds, 9.5e-12, 0.74e-12)
    count = min(charges.size, errors.size)
    wrong, judged = lm.wrong_sign_cycles(errors[:count], charges[:count], MIN_ERROR)
    div_all = t_div[t_div > aligned - 1e-12]
    counted = lm.counts_per_period(div_all, tl.oscillator_edges(waves))
    expected = tl.expected_moduli(waves, div_all, vdd)
    miss = lm.miscounts(counted, expected)
    power = lm.average_power(waves["time"], [waves["i_vdd"], waves["i_vdd33"]], [vdd, env["vdd33"]],
                             paired[0], paired[-1])
    return {"errors": errors, "charges": charges[:count], "wrong": wrong, "judged": judged,
            "miscounts": miss, "periods": int(counted.size), "power": power}


def main():
    env = corner()
    env["work"].mkdir(parents=True, exist_ok=True)
    vvp = build_logic(env["work"])

    with ProcessPoolExecutor(max_workers=3) as pool:
        dtc_job = pool.submit(fit_dtc, env)
        band, osc, sweep = fit_oscillator(env, vvp, pool)
        dtc_t0, dtc_lsb = dtc_job.result()
    fit = model.Fit(f0=osc["f0"], k1=osc["k1"], k2=osc["k2"], v0=osc["v0"],
                    tdiv=DIV_DELAY[os.environ.get("SIGNOFF_CORNER", "tt")], dtc_t0=dtc_t0, dtc_lsb=dtc_lsb)
    vlock = model.locked_vctrl(fit, N)
    gain = model.dtc_gain(fit, N)
    for band_, volts, freq in sweep:
        print(f"fit_f_ghz_b{band_}_v{int(round(volts * 100))} = {freq / 1e9:.6f}")
    print(f"fit_band = {band}")
    print(f"fit_vctrl_lock_v = {vlock:.4f}")
    print(f"fit_kvco_mhz_per_v = {osc['k1'] / 1e6:.2f}")
    print(f"fit_dtc_lsb_ps = {dtc_lsb * 1e12:.4f}")
    print(f"dtc_gain_code = {gain}")

    with ProcessPoolExecutor(max_workers=3) as pool:
        jobs = {
            "behavioural": pool.submit(model.run_loop, "behavioural", fit, n=N, icp_code=ICP,
                                       phase_error=STEP, cycles=SETTLE_CYCLES,
                                       workdir=env["work"] / "behavioural"),
            "mixed": pool.submit(model.run_loop, "mixed", fit, n=N, icp_code=ICP,
                                 phase_error=STEP, cycles=SETTLE_CYCLES,
                                 workdir=env["work"] / "mixed", netlist=env["netlist"],
                                 header=env["header"]),
            "transistor": pool.submit(ten_cycles, env, vvp, band, vlock, gain),
        }
        behavioural = jobs["behavioural"].result()
        mixed = jobs["mixed"].result()
        ten = jobs["transistor"].result()

    # settling run (transistor pump path, behavioural oscillator and divider)
    print(f"lock_error_ps = {lm.lock_error(mixed.error) * 1e12:.3f}")
    print(f"agreement_pct = {lm.agreement_pct(behavioural.error, mixed.error, STEP):.2f}")
    print(f"model_lock_error_ps = {lm.lock_error(behavioural.error) * 1e12:.3f}")

    # ten cycles on transistors
    print(f"miscounts = {ten['miscounts']}")
    print(f"wrong_sign_cycles = {ten['wrong']}")
    print(f"power_mw = {ten['power'] * 1e3:.2f}")
    print(f"transistor_periods_counted = {ten['periods']}")
    print(f"transistor_cycles_judged = {ten['judged']}")
    for k, (err, charge) in enumerate(zip(ten["errors"], ten["charges"])):
        print(f"transistor cycle {k}: error {err * 1e12:.1f} ps, charge {charge * 1e15:.1f} fC")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (lm.MeasureError, tl.SimulationError, model.ModelError, subprocess.CalledProcessError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
