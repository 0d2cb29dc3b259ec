# Loop equations and the behavioural and mixed ngspice runs of the closed loop

import math
import os
import resource
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.netlist import NetlistError, instance, subckt_ports
from pll.loop_measure import MeasureError, crossings
from pll.waves import WaveError, read_raw

ROOT = Path(__file__).resolve().parent.parent
FREF = 125e6
N_BASE = 28
ACC_BITS = 24
CLOSE_EDGE = 3
PRERUN_EXTRA = 3
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
VECTORS = ("refd", "div", "vctrl", "c1", "xvco.y")
# the bias block's outputs, which a mixed run is judged to have held
BIAS_VECTORS = ("vbg", "vref")


class ModelError(RuntimeError):
    """A loop run that could not be built, simulated or measured."""


@dataclass
class Fit:
    """Block parameters fitted to block runs at one corner (model/blocks.py).

    f(vctrl) = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2 is the oscillator in the run's band.
    tdiv is the divider's delay from the oscillator crossing that ends a count to div, and
    tsample the time after a div edge at which the divider takes p. dtc_t0 and dtc_lsb are
    the DTC's delay at code 0 and its step, treset the detector's up and dn overlap. The pump
    gives icp_amps[i] at code icp_codes[i] and q_offset per cycle at zero error. r1, c1 and
    c2 are the filter seen from vctrl (c2 counts every parasitic of vctrl, the bank's c_vco
    included), so a mixed run, whose filter is the transistor lpf, adds only c_vco.
    """

    f0: float
    k1: float
    k2: float
    v0: float
    tdiv: float
    tsample: float
    dtc_t0: float
    dtc_lsb: float
    treset: float
    r1: float
    c1: float
    c2: float
    c_vco: float
    icp_codes: tuple
    icp_amps: tuple
    q_offset: float

    def icp(self, code):
        """Pump current at a code, linear between the fitted codes."""
        codes = np.asarray(self.icp_codes, dtype=float)
        if not codes.min() <= code <= codes.max():
            raise ModelError(f"icp code {code} is outside the fitted codes {self.icp_codes}")
        return float(np.interp(code, codes, self.icp_amps))


@dataclass
class LoopResult:
    """Per-cycle arrays from the closing reference edge on, one entry per refd edge.

    t_refd, t_div: rising edges at the detector inputs (vdd/2), paired within half a
    reference period (NaN for a slip). error = t_div - t_refd (positive: div lags).
    charge: net charge into the filter between the midpoints around each refd edge,
    C1*dV(C1) + C2*dV(vctrl). vctrl: half a period after each refd edge. modulus:
    oscillator cycles in the divided period that ends at each div edge.
    """

    mode: str
    t_refd: np.ndarray
    t_div: np.ndarray
    error: np.ndarray
    charge: np.ndarray
    vctrl: np.ndarray
    modulus: np.ndarray
    cpu_seconds: float
    prerun_cpu_seconds: float
    deck: Path
    settings: dict = field(default_factory=dict)


# Model equations

CAL_CODE = 16
CAL_KVCO = 32e6
CAL_N = 29.6


def icp_code(kvco_measured, n):
    """The code pll_gain chooses: Icp KVCO / N held at its design value (code 16, 32 MHz/V, N 29.6).

    The three constants are the calibration's design target, a choice of the logic and not a
    block figure.
    """
    code = round(CAL_CODE * (CAL_KVCO / kvco_measured) * (n / CAL_N))
    return min(31, max(1, code))


def filter_impedance(fit, s):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
    ctot = fit.c1 + fit.c2
    return (1 + s * fit.r1 * fit.c1) / (s * ctot * (1 + s * fit.r1 * fit.c1 * fit.c2 / ctot))


def open_loop_gain(fit, f, icp, kvco, n):
    """G(s) = Icp Z(s) KVCO / (s N) exp(-s tdiv), with KVCO in Hz/V and Icp in A."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * filter_impedance(fit, s) * kvco / (s * n) * np.exp(-s * fit.tdiv)


def crossover(fit, icp, kvco, n):
    """Unity-gain frequency fc and phase margin 180 + arg G(j 2 pi fc) in degrees."""
    low, high = 1e3, 1e9
    if not abs(open_loop_gain(fit, low, icp, kvco, n)) > 1 > abs(open_loop_gain(fit, high, icp, kvco, n)):
        raise ModelError("open-loop gain does not cross unity between 1 kHz and 1 GHz")
    for _ in range(100):
        mid = math.sqrt(low * high)
        if abs(open_loop_gain(fit, mid, icp, kvco, n)) > 1:
            low = mid
        else:
            high = mid
    fc = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(open_loop_gain(fit, fc, icp, kvco, n)))
    return fc, margin


def frequency(fit, vctrl):
    dv = np.asarray(vctrl, dtype=float) - fit.v0
    return fit.f0 + fit.k1 * dv + fit.k2 * dv * dv


def locked_vctrl(fit, n, fref=FREF):
    """vctrl at which f(vctrl) = n * fref, the root nearest v0."""
    target = n * fref - fit.f0
    if fit.k2 == 0:
        if fit.k1 == 0:
            raise ModelError("oscillator has no tuning gain")
        return fit.v0 + target / fit.k1
    disc = fit.k1 * fit.k1 + 4 * fit.k2 * target
    if disc < 0:
        raise ModelError(f"{n * fref / 1e9:.4f} GHz is outside the fitted tuning curve")
    roots = [(-fit.k1 + sign * math.sqrt(disc)) / (2 * fit.k2) for sign in (1, -1)]
    return fit.v0 + min(roots, key=abs)


def split_n(n):
    """N = 28 + nint + frac with frac in [0, 1), frac as a 24-bit code."""
    nint = math.floor(n) - N_BASE
    frac = round((n - math.floor(n)) * 2**ACC_BITS)
    if frac == 2**ACC_BITS:
        nint, frac = nint + 1, 0
    if not (0 <= nint <= 2 or (nint == 3 and frac == 0)):
        raise ModelError(f"N = {n} is outside 28 to 31")
    return nint, frac


def dtc_gain(fit, n, fref=FREF):
    """DTC codes for one oscillator period at N: gain = 1 / (n * fref * lsb)."""
    gain = round(1.0 / (n * fref * fit.dtc_lsb))
    if not 0 < gain <= 1023:
        raise ModelError(f"DTC gain {gain} codes is outside 1 to 1023")
    return gain


# Build

def build(root=ROOT, div_latency=0, force=False, out=None):
    """Compiles the oscillator (OpenVAF) and the accumulator (Icarus), by default under build/model.

    openvaf model/vco_quad.va -o build/model/vco_quad.osdi
    DIV_LATENCY=0 sh logic/build_cosim.sh build/model/lat0
    A bench passes its own run folder as out, so that runs share no built file.
    """
    root = Path(root)
    out = Path(out) if out else root / "build" / "model"
    folder = out / f"lat{div_latency}"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = out / "vco_quad.osdi"
    vvp = folder / "pll_sdm_cosim.vvp"
    va = root / "model" / "vco_quad.va"
    rtl = [root / "rtl" / "pll_sdm.sv", root / "rtl" / "pll_sdm_cosim.sv",
           root / "logic" / "build_cosim.sh"]
    if force or _stale(osdi, [va]):
        _call(["openvaf", str(va), "-o", str(osdi)], root)
    if force or _stale(vvp, rtl):
        _call(["sh", str(root / "logic" / "build_cosim.sh"), str(folder)], root,
              env={"DIV_LATENCY": str(div_latency)})
    return {"osdi": osdi, "vvp": vvp}


def _stale(target, sources):
    if not target.exists():
        return True
    return any(src.stat().st_mtime > target.stat().st_mtime for src in sources)


def _call(command, cwd, env=None):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))
    if done.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")


# Deck

def _spice(value):
    return f"{value:.12g}"


def _first_div(t_crossing, f_start, modulus0):
    """Counter start and initial phase that put the counting crossing at t_crossing."""
    cycles = t_crossing * f_start
    count_crossing = math.floor(cycles) + 1
    phase0 = count_crossing - cycles
    count0 = modulus0 - count_crossing + 1
    if not 2 <= count0 <= modulus0:
        raise ModelError(f"first div edge at {t_crossing * 1e9:.3f} ns + tdiv cannot be reached "
                         f"from the counter's range (start {count0})")
    return count0, phase0


def write_deck(path, mode, fit, n, icp_code, vctrl0, t_crossing, stop, tstep, vvp, osdi,
               close_time, netlist=None, header=None, tref0=2e-9, fref=FREF, initial=None):
    """Writes the loop deck. close_time None keeps the pump at code 0 throughout.

    initial holds node voltages that the mixed deck starts from besides vctrl.
    """
    if mode not in ("behavioural", "mixed"):
        raise ModelError(f"unknown mode {mode!r}")
    if not 0 <= icp_code <= 31:
        raise ModelError(f"icp code {icp_code} is outside 0 to 31")
    nint, frac = split_n(n)
    gain = dtc_gain(fit, n, fref)
    modulus0 = N_BASE
    f_start = frequency(fit, vctrl0)
    count0, phase0 = _first_div(t_crossing, f_start, modulus0)
    tref = 1.0 / fref
    edge = 30e-12
    mixed = mode == "mixed"
    lines = [f"Fractional-N loop, {mode}"]
    ports = {}
    if mixed:
        text = Path(netlist).read_text(errors="replace")
        try:
            ports = {cell: subckt_ports(text, cell) for cell in ("dtc", "pfd", "cp", "lpf", "bias")}
        except NetlistError as err:
            raise ModelError(str(err)) from err

    def cell(name, kind, **nets):
        return instance(name, kind, {p: p for p in ports[kind]} | nets, ports[kind])

    lines.append(f".param tref={_spice(tref)} tedge={_spice(edge)} tref0={_spice(tref0)}")
    if mixed:
        lines.append(f".include {header}")
        if not _has_stdcells(header, netlist):
            lines.append(f".include {os.path.expandvars(STDCELLS)}")
        lines.append(f".include {netlist}")
    else:
        lines.append(".param vdd=1.2")
    lines.append(f".include {ROOT / 'model' / 'behavioural.spice'}")

    lines += ["", "** supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    if mixed:
        lines.append("Vdd33 vdd33 0 {vdd33}")

    lines += ["", "** reference"]
    if mixed:
        lines += ["Vref refsrc 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {tref/2-tedge} {tref})",
                  "Rref refsrc refin 50",
                  "Xrefbuf ref refin vdd vss sg13g2_buf_2"]
    else:
        lines.append("Vref ref 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {tref/2-tedge} {tref})")

    # The reset is released half a nanosecond before the first rising reference edge,
    # well before the first falling edge that steps the accumulator.
    trst = tref0 - 0.5e-9
    code_nets = [f"code{bit}" for bit in range(9, -1, -1)]
    code_drive = [f"codein{bit}" if mixed else f"code{bit}" for bit in range(9, -1, -1)]
    lines += ["", "** accumulator",
              f"Vrst rst_n 0 pwl(0 0 {_spice(trst)} 0 {_spice(trst + edge)} {{vdd}})",
              ".model sdm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              ".model sdm_cosim d_cosim simulation=\"ivlng\" delay=300p",
              f"+ sim_args=[\"{vvp}\" \"+frac={frac}\" \"+nint={nint}\" \"+gain={gain}\"]",
              ".model sdm_out dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}",
              "asdm_in [ref div rst_n] [ref_d div_d rst_d] sdm_in",
              "asdm [ref_d div_d rst_d] [p1_d p0_d " + " ".join(f"c{b}_d" for b in range(9, -1, -1))
              + "] sdm_cosim",
              "asdm_out [p1_d p0_d " + " ".join(f"c{b}_d" for b in range(9, -1, -1)) + "]",
              "+ [p1 p0 " + " ".join(code_drive) + "] sdm_out"]
    if mixed:
        for bit in range(10):
            lines.append(f"Xcodebuf{bit} code{bit} codein{bit} vdd vss sg13g2_buf_2")

    lines += ["", "** reference path"]
    codes = " ".join(code_nets[::-1])
    if mixed:
        lines.append(cell("Xdtc", "dtc"))
    else:
        lines.append(f"Xdtc vdd vss ref {codes} refd dtc_model t0={_spice(fit.dtc_t0)} "
                     f"lsb={_spice(fit.dtc_lsb)}")

    lines += ["", "** detector"]
    if mixed:
        lines.append(cell("Xpfd", "pfd"))
        # restart low and the early flag's sampler delay at mid-range (code 32)
        for net in ports["pfd"]:
            if net == "restart" or re.fullmatch(r"fd\d", net):
                level = "{vdd}" if net == "fd5" else "0"
                lines += [f"V{net} {net}src 0 {level}", f"X{net}buf {net} {net}src vdd vss sg13g2_buf_2"]
    else:
        lines.append(f"Xpfd vdd vss refd div up upb dn dnb early pfd_model "
                     f"treset={_spice(fit.treset)}")

    lines += ["", "** pump"]
    icp_nets = []
    for bit in range(5):
        high = (icp_code >> bit) & 1
        src = f"icpsrc{bit}" if mixed else f"icp{bit}"
        if high and close_time is not None:
            wave = (f"pwl(0 0 {_spice(close_time)} 0 {_spice(close_time + edge)} {{vdd}})")
        else:
            wave = "0"
        lines.append(f"Vicp{bit} {src} 0 {wave}")
        if mixed:
            lines.append(f"Xicpbuf{bit} icp{bit} {src} vdd vss sg13g2_buf_2")
        icp_nets.append(f"icp{bit}")
    if mixed:
        lines += ["Vpreset presetsrc 0 0", "Xpresetbuf preset presetsrc vdd vss sg13g2_buf_2"]
        for bit in range(2):
            lines += [f"Vvpre{bit} vpre{bit}src 0 0", f"Xvpre{bit}buf vpre{bit} vpre{bit}src vdd vss sg13g2_buf_2"]
        lines.append(cell("Xcp", "cp"))
        lines += ["", "** bias",
                  cell("Xbias", "bias")]
        # The oscillator, buffers and dividers are behavioural here, so their bias currents
        # end in resistors at about the diode voltage of the real receivers.
        for net in ("ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_c2c", "ib_out"):
            lines.append(f"R{net} {net} vss 7k")
    else:
        lines += ["Vpreset preset 0 0",
                  f"Vpre vpre 0 {_spice(vctrl0)}",
                  "Rbcp ib_cp 0 28k",
                  f"Xcp vdd vss up upb dn dnb {' '.join(icp_nets)} preset vpre ib_cp vctrl cp_model "
                  f"{pump_table(fit)} imis={_spice(fit.q_offset / fit.treset)}"]

    lines += ["", "** loop filter"]
    if mixed:
        lines.append(cell("Xlpf", "lpf"))
    else:
        lines.append(f"Xlpf vctrl c1 vss lpf_model r1={_spice(fit.r1)} cap1={_spice(fit.c1)} "
                     f"cap2={_spice(fit.c2)}")

    div_out = "divm" if mixed else "div"
    lines += ["", "** oscillator and divider",
              f"Xvco vdd vss vctrl p0 p1 {div_out} vco_div_model f0={_spice(fit.f0)} "
              f"k1={_spice(fit.k1)} k2={_spice(fit.k2)} v0={_spice(fit.v0)}",
              f"+ tdiv={_spice(fit.tdiv)} tsample={_spice(fit.tsample)} phase0={_spice(phase0)} "
              f"count0={count0} mod0={modulus0 - N_BASE} hstep={_spice(tstep)} "
              f"cin={_spice(fit.c_vco if mixed else 0.0)}"]
    if mixed:
        # the divider's own output stage and wire
        lines += ["Xdivbuf div divm vdd vss sg13g2_buf_4", "Xw_div div vss cparasitic c=10f"]

    # KLU takes a fifth off the mixed run, whose transistor cells dominate its matrix
    options = ".options method=trap klu" if mixed else ".options method=trap"
    vectors = VECTORS + (BIAS_VECTORS if mixed else ())
    start = [f"v(vctrl)={_spice(vctrl0)}"]
    start += [f"v({node})={volts:.9g}" for node, volts in sorted((initial or {}).items())]
    lines.append("")
    lines += [".ic " + " ".join(start[index:index + 8]) for index in range(0, len(start), 8)]
    lines += [options, "",
              ".control", f"pre_osdi {osdi}", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(f"v({name})" for name in vectors),
              f"tran {_spice(tstep)} {_spice(stop)} 0 {_spice(tstep)}",
              "write loop.raw " + " ".join(f"v({name})" for name in vectors),
              ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))
    return {"count0": count0, "phase0": phase0, "gain": gain, "nint": nint, "frac": frac}


def pump_table(fit):
    """The cp_model's three fitted codes and currents."""
    if len(fit.icp_codes) != 3 or list(fit.icp_codes) != sorted(set(fit.icp_codes)):
        raise ModelError(f"the pump model takes three rising codes, got {fit.icp_codes}")
    return " ".join(f"c{k}={code} i{k}={_spice(amps)}"
                    for k, (code, amps) in enumerate(zip(fit.icp_codes, fit.icp_amps), start=1))


def _has_stdcells(*paths):
    for path in paths:
        if path and "sg13g2_stdcell" in Path(path).read_text(errors="replace"):
            return True
    return False


# Simulation

def _spiceinit(workdir, mixed):
    """A .spiceinit for runs outside sign-off, which sets SPICE_USERINIT_DIR itself."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if mixed:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(deck, workdir, mixed):
    """Runs ngspice on deck in workdir. Returns (vectors, cpu seconds of the run)."""
    workdir = Path(workdir)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        _spiceinit(workdir, mixed)
        env["SPICE_USERINIT_DIR"] = str(workdir)
    raw = workdir / "loop.raw"
    if raw.exists():
        raw.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(workdir / (Path(deck).stem + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", str(Path(deck).name)], cwd=workdir, env=env,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0 or not raw.exists():
        raise ModelError(f"ngspice failed on {deck} (exit {done.returncode}), see its log")
    try:
        return read_raw(raw), cpu
    except WaveError as err:
        raise ModelError(str(err)) from err


# Measurement

def measure_cycles(t, refd, div, vctrl, vmid, y, fref=FREF, vdd=1.2, tdiv=0.0, c1=9.5e-12,
                   c2=0.74e-12, first=0.0):
    """Per-cycle figures from the waveforms, for refd edges at or after `first`.

    Each refd edge is paired with the div edge within half a reference period of it.
    The modulus of a div edge counts upward zero crossings of the oscillator's y between the
    previous div edge and this one, both moved back by tdiv and half an oscillator cycle so
    that no window edge sits on a crossing.
    """
    tref = 1.0 / fref
    t = np.asarray(t, dtype=float)
    t_refd = crossings(t, refd, vdd / 2, name="refd")
    t_div = crossings(t, div, vdd / 2, name="div")
    t_refd = t_refd[t_refd >= first]
    if t_refd.size == 0:
        raise MeasureError("no refd edge")
    if t_div.size == 0:
        raise MeasureError("no div edge")

    paired = np.full(t_refd.size, np.nan)
    for index, edge in enumerate(t_refd):
        near = t_div[np.abs(t_div - edge) < tref / 2]
        if near.size == 1:
            paired[index] = near[0]
    error = paired - t_refd

    # Cycle windows run from half a period before each refd edge to half a period after it.
    bounds = np.concatenate((t_refd - tref / 2, [t_refd[-1] + tref / 2]))
    inside = (bounds >= t[0]) & (bounds <= t[-1])
    vc_b = np.where(inside, np.interp(bounds, t, np.asarray(vctrl, dtype=float)), np.nan)
    vm_b = np.where(inside, np.interp(bounds, t, np.asarray(vmid, dtype=float)), np.nan)
    charge = c1 * np.diff(vm_b) + c2 * np.diff(vc_b)
    vctrl_k = vc_b[1:]

    t_osc = crossings(t, y, 0.0, name="y")
    y_period = np.median(np.diff(t_osc)) if t_osc.size > 1 else np.nan
    modulus = np.full(t_refd.size, np.nan)
    for index, edge in enumerate(paired):
        if not np.isfinite(edge):
            continue
        earlier = t_div[t_div < edge - tref / 2]
        if earlier.size == 0:
            continue
        start = earlier[-1] - tdiv - y_period / 2
        stop = edge - tdiv - y_period / 2
        if start < t_osc[0] - y_period:
            continue
        modulus[index] = np.count_nonzero((t_osc >= start) & (t_osc < stop))

    return {"t_refd": t_refd, "t_div": paired, "error": error, "charge": charge,
            "vctrl": vctrl_k, "modulus": modulus}


# Loop

def run_loop(mode, fit, n=29.6, icp_code=16, vctrl0=None, phase_error=100e-12, cycles=120,
             workdir="build/model/run", tstep=5e-12, netlist=None, header=None, fref=FREF,
             div_latency=0, keep_raw=False):
    """Runs the loop from a phase error and returns a LoopResult.

    mode: 'behavioural' or 'mixed'. fit: a Fit. n: division ratio (28.0 to 31.0).
    icp_code: pump code (Icp = code * 25 uA). vctrl0: initial vctrl and C1 voltage (None:
    the locked value). phase_error: t_div - t_refd at the closing edge. cycles: reference
    cycles measured from the closing edge. workdir: run folder. tstep: maximum time step,
    also the oscillator's prewarp step. netlist, header: mixed mode only, default from
    SIGNOFF_NETLIST and SIGNOFF_HEADER. div_latency: the accumulator's DivLatency, 0 for a
    divider that takes p launched at div edge k for the period that edge k opens
    (fit.tsample > 0), 1 for one that takes the value present at edge k for the next period.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    mixed = mode == "mixed"
    if mixed:
        netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
        for name, path in (("netlist", netlist), ("header", header)):
            if not path.is_file():
                raise ModelError(f"mixed mode needs a {name} file, got '{path}'")
    compiled = build(div_latency=div_latency, out=workdir / "compiled")
    if vctrl0 is None:
        vctrl0 = locked_vctrl(fit, n, fref)
    tref = 1.0 / fref
    tref0 = max(2e-9, fit.tdiv + 1.5e-9)
    close_time = tref0 + (CLOSE_EDGE - 0.5) * tref
    common = dict(mode=mode, fit=fit, n=n, icp_code=icp_code, vctrl0=vctrl0, tstep=tstep,
                  vvp=compiled["vvp"], osdi=compiled["osdi"], netlist=netlist, header=header,
                  tref0=tref0, fref=fref)

    # open loop, to place the closing edge
    guess = tref0 + fit.dtc_t0 - fit.tdiv
    pre_deck = workdir / "prerun.sp"
    write_deck(pre_deck, t_crossing=guess, close_time=None,
               stop=tref0 + (CLOSE_EDGE + PRERUN_EXTRA + 0.6) * tref, **common)
    waves, pre_cpu = simulate(pre_deck, workdir, mixed)
    pre = measure_cycles(waves["time"], waves["refd"], waves["div"], waves["vctrl"],
                         waves["c1"], waves["xvco.y"], fref=fref, tdiv=fit.tdiv,
                         c1=fit.c1, c2=fit.c2)
    open_errors = pre["error"][CLOSE_EDGE - 1:CLOSE_EDGE + PRERUN_EXTRA + 1]
    if open_errors.size < PRERUN_EXTRA + 2 or not np.all(np.isfinite(open_errors)):
        raise ModelError("open-loop run did not pair the edges around the closing edge")

    # A count paired with the wrong code moves the open-loop error by a whole oscillator
    # period at each change of carry. DTC gain error and nonlinearity move it by less.
    jump = np.max(np.abs(np.diff(open_errors)))
    if jump > 0.45 / frequency(fit, vctrl0):
        raise ModelError(f"open-loop phase error jumps by {jump * 1e12:.1f} ps between cycles: "
                         "the divider's modulus timing and the accumulator's latency disagree, "
                         "or the DTC gain is far off")
    shift = phase_error - pre["error"][CLOSE_EDGE]

    # closed loop
    deck = workdir / "loop.sp"
    settings = write_deck(deck, t_crossing=guess + shift, close_time=close_time,
                          stop=tref0 + (CLOSE_EDGE + cycles + 0.5) * tref, **common)
    waves, cpu = simulate(deck, workdir, mixed)
    first = tref0 + (CLOSE_EDGE - 0.5) * tref
    cyc = measure_cycles(waves["time"], waves["refd"], waves["div"], waves["vctrl"],
                         waves["c1"], waves["xvco.y"], fref=fref, tdiv=fit.tdiv,
                         c1=fit.c1, c2=fit.c2, first=first)
    if not keep_raw:
        (workdir / "loop.raw").unlink(missing_ok=True)
    settings.update(vctrl0=vctrl0, tref0=tref0, close_time=close_time,
                    open_loop_errors=open_errors.tolist())
    keep = slice(0, cycles)
    return LoopResult(mode=mode, t_refd=cyc["t_refd"][keep], t_div=cyc["t_div"][keep],
                      error=cyc["error"][keep], charge=cyc["charge"][keep],
                      vctrl=cyc["vctrl"][keep], modulus=cyc["modulus"][keep],
                      cpu_seconds=cpu, prerun_cpu_seconds=pre_cpu, deck=deck, settings=settings)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="closed-loop run of the synthesiser model")
    parser.add_argument("--mode", default="behavioural", choices=("behavioural", "mixed"))
    parser.add_argument("--n", type=float, default=29.6)
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--tstep", type=float, default=5e-12)
    parser.add_argument("--workdir", default="build/model/run")
    args = parser.parse_args()
    result = run_loop(args.mode, Fit(), n=args.n, cycles=args.cycles, tstep=args.tstep,
                      workdir=args.workdir)
    for k, (e, q, v, m) in enumerate(zip(result.error, result.charge, result.vctrl,
                                         result.modulus)):
        print(f"cycle {k:3d}  error {e * 1e12:8.2f} ps  charge {q * 1e15:8.2f} fC  "
              f"vctrl {v:.4f} V  modulus {m:.0f}")
    print(f"cpu_s = {result.cpu_seconds:.1f}")
