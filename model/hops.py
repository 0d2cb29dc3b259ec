# Hops of the behavioural loop with the logic co-simulated, and what they settle to

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.loop import FREF, ModelError
from pll.waves import WaveError, read_raw

ROOT = Path(__file__).resolve().parent.parent
TREF = 1 / FREF
EDGE = 30e-12
FNOM = 3.69e9
FRAC_BITS = 24

# Levels of the preset for vpre codes 0, 1 and 2. The bias block gives 0.6 V only, so the
# calibration's 0.3 and 0.9 V are the architecture's values.
VPRE_LEVELS = (0.6, 0.3, 0.9)

# The model's in-window flag judges both edges within a window. The detector's run bounds its
# window only between its tested errors, so the model takes the midpoint of those bounds, or
# this width when the flag was set at every tested error.
INWIN = 200e-12


# Latency from a rising reference edge to the deck's hold of the divider's phase: the logic's
# co-simulation delay and the bridges. It stands for the divider's restart flop, which has no
# block run yet.
RESTART_LATENCY = 319e-12
# The divider starts at a random phase of the oscillator, so a race's start moves by up to half
# an oscillator period either way.
RACE_CYCLES = 32
OFFSET_ERROR = 2**FRAC_BITS // (2 * RACE_CYCLES)


def race_offset(fit, frequency=FNOM):
    """The OFFSET register's value for the model: a 32-cycle race's fixed start error in N.

    A race's first div edge comes the restart latency and the divider's delay after the start
    edge, and is paired with the next refd edge, the DTC's delay after the next reference edge.
    A race of M cycles then reads the oscillator f * delta / M high in N.
    """
    delta = RESTART_LATENCY + fit.tdiv - fit.dtc_t0
    return int(round(delta * frequency / RACE_CYCLES * 2**FRAC_BITS))


def window_from(bounds):
    low, high = bounds
    return (low + high) / 2 if math.isfinite(high) else max(INWIN, low)


def channel_code(n):
    """N in units of 2^-24, as the channel register takes it."""
    return int(round(n * 2**FRAC_BITS))


def build(out):
    """Compiles the logic and the model's wrapper into out/pll_model_cosim.vvp."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "pll_model_cosim.vvp"
    rtl = ROOT / "rtl"
    sources = [ROOT / "model" / "pll_model_cosim.sv"] + sorted(
        p for p in rtl.glob("pll_*.sv") if not p.name.endswith("_cosim.sv"))
    # the logic's clock gates are the kit's cells
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    libraries = [arg for name in ("sg13g2_stdcell.v", "sg13g2_udp.v") for arg in ("-l", str(cells / name))]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "pll_model_cosim",
                           "-o", str(vvp)] + [str(s) for s in sources] + libraries,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return vvp


def _pwl_over_bands(tuning, values):
    pairs = ", ".join(f"{b:g}, {v:.9g}" for b, v in zip(tuning.bands, values))
    return f"pwl(v(bandcode), {pairs})"


def write_deck(path, fit, tuning, hops, n0, stop, vvp, gain, half_step, first=1e-6, spacing=8e-6,
               tstep=0.5e-9, vdd=1.2, invert_early=False, window=INWIN, warm=None):
    """The hop deck: reference, DTC, detector, pump, filter, phase oscillator and the logic.

    warm holds the KVCO and OFFSET register values of a warm start; None runs the cold start.
    """
    coeffs = [(tuning.coeffs[0] - FNOM) / 1e6] + [c / 1e6 for c in tuning.coeffs[1:]]
    low, high = tuning.span
    # ngspice's ^ takes the magnitude of its base, so odd powers are written as products
    x = f"(v(vclamp)-{tuning.v0})"
    curve = " + ".join(["v(k0)"] + [f"v(k{i})" + f"*{x}" * i for i in range(1, len(coeffs))])
    slope = " + ".join(["v(k1)"] + [f"{i}*v(k{i})" + f"*{x}" * (i - 1) for i in range(2, len(coeffs))])
    args = [f'"{vvp}"', f'"+channel={channel_code(n0)}"', f'"+half_step={half_step}"', f'"+gain={gain}"',
            f'"+tsample_ps={int(round(fit.tsample * 1e12))}"', f'"+first_ps={int(round(first * 1e12))}"',
            f'"+spacing_ps={int(round(spacing * 1e12))}"']
    args += [f'"+hop{k}={channel_code(n)}"' for k, n in enumerate(hops)]
    if warm is not None:
        args += ['"+warm=1"', f'"+kvco={warm["kvco"]}"', f'"+offset={warm["offset"]}"']
    loop_bits = (["p1", "p0"] + [f"code{b}" for b in range(9, -1, -1)] + ["restart"]
                 + [f"band{b}" for b in range(5, -1, -1)] + [f"icp{b}" for b in range(4, -1, -1)]
                 + ["preset", "vpre1", "vpre0"])
    count_bits = ["pfdhold", "track"] + [f"s{b}" for b in range(23, -1, -1)]
    status_bits = ["lock", "band_fail", "cal_fail", "loss"]
    digital = lambda names: " ".join(f"{n}_d" for n in names)  # noqa: E731
    analog = lambda names: " ".join(names)  # noqa: E731
    target = " + ".join(f"{2**b}*v(s{b})" for b in range(24))
    lines = [
        "Synthesiser hops, behavioural loop with the logic co-simulated",
        f".param vdd={vdd} tref={TREF:.6g} tedge={EDGE:.6g} fnom={FNOM:.10g} tdiv={fit.tdiv:.6g}",
        f".include {ROOT / 'model' / 'behavioural.spice'}",
        "",
        "** supplies", "Vdd vdd 0 {vdd}",
        "",
        "** reference", "Vref ref 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})",
        "Vrst rst_n 0 pwl(0 0 1.5n 0 1.53n {vdd})",
        "",
        "** logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}",
        ".model logic d_cosim simulation=\"ivlng\" delay=300p",
        f"+ sim_args=[{' '.join(args)}]",
        "alogic_in [ref div early inwin rst_n] [ref_d div_d early_in_d inwin_d rst_d] to_logic",
        # The detector's early flag is high when refd led (div late); pll_band reads it as the
        # oscillator having beaten the race. invert_early is a diagnostic of that polarity.
        "aearly early_in_d early_d " + ("early_invert" if invert_early else "early_keep"),
        ".model early_invert d_inverter rise_delay=1p fall_delay=1p",
        ".model early_keep d_buffer rise_delay=1p fall_delay=1p",
        "* d_cosim takes one input and one output vector, the module's ports in order",
        f"alogic [ref_d div_d early_d inwin_d rst_d] [{digital(loop_bits + count_bits + status_bits)}] logic",
        f"aloop_out [{digital(loop_bits)}] [{analog(loop_bits)}] from_logic",
        f"acount_out [{digital(count_bits)}] [{analog(count_bits)}] count_bridge",
        ".model count_bridge dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}",
        f"astatus_out [{digital(status_bits)}] [{analog(status_bits)}] from_logic",
        "",
        "** reference path and detector",
        f"Xdtc vdd 0 ref {' '.join(f'code{b}' for b in range(10))} refd dtc_model "
        f"t0={fit.dtc_t0:.6g} lsb={fit.dtc_lsb:.6g}",
        "* the detector is held through a restart and its start edge, which leaves that refd unpaired",
        "Brefdheld refdheld 0 v=v(refd)*(1 - v(pfdhold))",
        f"Xpfd vdd 0 refdheld div up upb dn dnb early pfd_model treset={fit.treset:.6g}",
        f"Xwin vdd 0 refdheld div up dn inwin inwin_model window={window:.6g}",
        "",
        "** pump",
        "Bvpre vpre 0 v=" + f"{VPRE_LEVELS[0]} + ({VPRE_LEVELS[1] - VPRE_LEVELS[0]:.6g})*u(v(vpre0)-{vdd / 2})"
        + f" + ({VPRE_LEVELS[2] - VPRE_LEVELS[0]:.6g})*u(v(vpre1)-{vdd / 2})",
        "Rbcp ib_cp 0 28k",
        "Xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre ib_cp vctrl cp_model "
        + " ".join(f"c{k}={c} i{k}={a:.6g}" for k, (c, a) in enumerate(zip(fit.icp_codes, fit.icp_amps), 1))
        + f" imis={fit.q_offset / fit.treset:.6g}",
        "* preset also drives C1 through the pump's own port, as the architecture plans",
        f"Bprec1 0 c1 i=1m*u(v(preset)-{vdd / 2})*(v(vpre) - v(c1))",
        "",
        "** loop filter",
        f"R1 vctrl c1 {fit.r1:.6g}", f"C1 c1 0 {fit.c1:.6g}", f"C2 vctrl 0 {fit.c2:.6g}",
        "",
        "** oscillator phase",
        f"Bbandcode bandcode 0 v=" + " + ".join(f"{2**b}*u(v(band{b})-{vdd / 2})" for b in range(6)),
        "* df = f(band, vctrl) - fnom, in MHz, the fitted curve over its span and its edge slope",
        "* beyond; ph = integral of df, in cycles",
        *(f"Bk{i} k{i} 0 v={_pwl_over_bands(tuning, c)}" for i, c in enumerate(coeffs)),
        f"Bvclamp vclamp 0 v=min(max(v(vctrl), {low}), {high})",
        f"Bdf df 0 v={curve} + ({slope})*(v(vctrl)-v(vclamp))",
        "Bph 0 ph i=v(df)*1e-3",
        "Cph ph 0 1n",
        "",
        "** divider",
        "* the count target (cycles) and the offset held at the last restart; u is the phase past",
        "* the target less the divider's delay, and div rises as u crosses zero",
        f"Btarget target 0 v={target}",
        "Bphase phase 0 v=fnom*time + v(ph) - (fnom + v(df)*1e6)*tdiv - v(target)",
        "Btrack htrack 0 v=v(phase) + 28 + (fnom + v(df)*1e6)*tdiv",
        ".model hold_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e15",
        "Shold htrack hold track 0 hold_switch",
        "Chold hold 0 1p",
        "Bdiv div 0 v={vdd}*min(max(0.5 + (v(phase) - v(hold))/(fnom*tedge), 0), 1)",
        "",
        ".ic v(ph)=0 v(vctrl)=0.6 v(c1)=0.6 v(hold)=28",
        ".options method=trap reltol=1e-5 interp",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(ph) v(vctrl) v(c1) v(bandcode) v(lock) v(band_fail) v(cal_fail) v(preset) v(restart) v(inwin) v(early) v(phase) v(hold) "
        + " ".join(f"v(code{b})" for b in range(10)) + " "
        + " ".join(f"v(band{b})" for b in range(6)),
        f"tran {tstep:.4g} {stop:.6g} 0 {tstep:.4g} uic",
        "write hops.raw",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def simulate(deck, workdir):
    from model.blocks import call

    workdir = Path(workdir)
    log = workdir / "hops.log"
    code, cpu = call(["ngspice", "-b", Path(deck).name], workdir, None, log)
    raw = workdir / "hops.raw"
    text = log.read_text(errors="replace")
    if code != 0 or not raw.exists() or "ERROR" in text or "fatal" in text.lower():
        raise ModelError(f"hop run failed (exit {code}), see {log}")
    try:
        return read_raw(raw), cpu
    except WaveError as err:
        raise ModelError(str(err)) from err


# Measurement

def cycle_frequency(t, ph, edges):
    """Mean frequency over each reference cycle, fnom + d(ph)/dt between edges."""
    values = np.interp(edges, t, ph)
    return FNOM + np.diff(values) / np.diff(edges)


def _edges(start, stop):
    return 2e-9 + TREF * np.arange(math.ceil((start - 2e-9) / TREF), math.floor((stop - 2e-9) / TREF) + 1)


def _settled(edges, freqs, start, stop, target, tolerance):
    outside = np.nonzero(np.abs(freqs / target - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last > freqs.size - 21:
        raise ModelError(f"not within {tolerance * 1e6:g} ppm of {target / 1e9:.6f} GHz by "
                         f"{stop * 1e6:.2f} us (last at {freqs[-1] / 1e9:.6f} GHz)")
    return edges[last + 1] - start


def settle_time(t, ph, start, stop, target, tolerance=1e-6):
    """Time from start until every later cycle's mean frequency is within tolerance of target.

    Fails when the run ends before the frequency has held for 20 cycles.
    """
    edges = _edges(start, stop)
    return _settled(edges, cycle_frequency(t, ph, edges), start, stop, target, tolerance)


def phase_frequency(t, ph, edges, window=64):
    """The oscillator's frequency from its phase: the least-squares slope of ph at the edges over
    each run of window edges. Returns the last edge of each window and its frequency.

    A fit over half a microsecond averages the per-cycle ripple and most of the accumulator's
    pattern, where a difference of two phases would read them as frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < window + 1:
        raise ModelError(f"{edges.size} reference edges, fewer than the {window}-cycle window")
    cycles = np.interp(edges, t, ph)
    x = np.arange(window) - (window - 1) / 2
    slopes = np.correlate(cycles, x, mode="valid") / np.dot(x, x)
    return edges[window - 1:], FNOM + slopes / TREF


def settle_time_phase(t, ph, start, stop, target, tolerance=1e-6, window=64):
    """Register write to the end of the last window whose phase slope is outside tolerance.

    The first window ends at the write. Fails when the run ends before the frequency has held
    for 20 cycles.
    """
    ends, freqs = phase_frequency(t, ph, _edges(start - (window - 1) * TREF, stop), window)
    return _settled(ends, freqs, start, stop, target, tolerance)


def loop_frequency(t, c1, bandcode, tuning, edges, window=32):
    """f(band, v(C1)) with v(C1) averaged over the window cycles before each edge.

    In lock no current flows through R1 on average, so vctrl's mean is C1's voltage and this
    is the loop's frequency without the per-cycle ripple of the detector's residue.
    """
    t = np.asarray(t, dtype=float)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (c1[1:] + c1[:-1]) / 2)))
    ends = edges[window:]
    means = (np.interp(ends, t, cumulative) - np.interp(edges[:-window], t, cumulative)) / (window * TREF)
    bands = np.round(np.interp(ends, t, bandcode)).astype(int)
    return ends, np.array([tuning.frequency(b, v) for b, v in zip(bands, means)])


def settle_time_loop(t, c1, bandcode, tuning, start, stop, target, tolerance=1e-6, window=32):
    """Register write to the last cycle whose loop frequency is outside tolerance of target.

    The first judged window ends at the write, so the write's own cycles are judged too.
    """
    ends, freqs = loop_frequency(t, c1, bandcode, tuning, _edges(start - window * TREF, stop), window)
    return _settled(ends, freqs, start, stop, target, tolerance)


def settled_vctrl(t, vctrl, stop, cycles=20):
    """Mean vctrl over the last cycles before stop."""
    inside = (t > stop - cycles * TREF) & (t <= stop)
    if not np.any(inside):
        raise ModelError("no vctrl samples before the hop's end")
    return float(np.mean(vctrl[inside]))


def run(fit, tuning, hops, n0, stop, workdir, gain, half_step, first=1e-6, spacing=8e-6, tstep=0.5e-9,
        invert_early=False, window=INWIN, warm=None):
    """Builds and runs the hop deck. Returns (waves, cpu seconds, write times of the hops)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = build(workdir)
    deck = workdir / "hops.sp"
    write_deck(deck, fit, tuning, hops, n0, stop, vvp, gain, half_step, first, spacing, tstep,
               invert_early=invert_early, window=window, warm=warm)
    waves, cpu = simulate(deck, workdir)
    return waves, cpu, hop_writes((workdir / "hops.log").read_text(errors="replace"), len(hops))


def hop_writes(log, count):
    """Times of the channel writes after the start, from the wrapper's messages."""
    done = re.search(r"pll_model_cosim: start done at (\d+)", log)
    if not done:
        raise ModelError("the start did not end in lock within the run")
    writes = [int(t) * 1e-12 for t in re.findall(r"pll_model_cosim: write 1 = \d+ at (\d+)", log)]
    writes = [t for t in writes if t > int(done.group(1)) * 1e-12]
    if len(writes) < count:
        raise ModelError(f"{len(writes)} of {count} hops were written within the run")
    return writes[:count]
