# Block runs at one corner through the sign-off header and netlist, and the fits they give

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import fit as mf
from pll import divider_measure
from pll.waves import WaveError, read_raw
from model.loop import Fit, FREF, icp_code
from model.netlist import NetlistError, instance, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
EDGE = 30e-12
TREF = 1 / FREF

# oscillator runs
# Between them these bands set each band bit, and band 0 and 63 carry the fewest and most
# unit varactors on vctrl. The model bench reads KVCO at five points, the loop bench at three.
FIT_BANDS = (0, 9, 18, 28, 37, 46, 56, 63)
FIT_VCTRL = (0.3, 0.6, 0.9)
KVCO_VCTRL = (0.3, 0.36, 0.6, 0.84, 0.9)
# Against 6 ns of start, 4 ns of settling and 50 steps a cycle, these move KVCO by 0.3% at
# bands 0 and 32 and 0.8% at band 63 (tt), for half the CPU time.
OSC_START = 4e-9
OSC_SETTLE = 2e-9
OSC_WINDOW = 2e-9
STEPS_PER_CYCLE = 40

# pump runs: div edge behind refd in each cycle, the first cycle is left out. A 20 ps step
# reads the charge slope 1% high and 30 ps 10% high against 5 ps, while 10 ps is within 0.1%.
PUMP_ERRORS = (0.0, 80e-12, -80e-12, -40e-12, 40e-12)
PUMP_STEP = 10e-12

# divider run
DIV_START = 8e-9
DIV_PERIODS = 7
P_STEPS = (3.7e-9, 4.3e-9)
# 30 steps a cycle moves the delay by 1 ps and the windows by 1 ps against 50; 20 stops the
# run with a time step too small in cml2cmos
DIV_STEPS_PER_CYCLE = 30


class BlockError(RuntimeError):
    """A block run that failed, or whose output could not be measured."""


def _ports(text, cell):
    try:
        return subckt_ports(text, cell)
    except NetlistError as err:
        raise BlockError(str(err)) from err


class DividerError(BlockError):
    """A divider whose count does not follow its modulus; its delay was still measured."""

    def __init__(self, delay, message):
        super().__init__(message)
        self.delay = delay


@dataclass
class Corner:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    vdd33: float


def corner_from_env():
    """The corner of a command bench, from the variables that signoff sets."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD33")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set: not a known corner")
    return Corner(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_VDD33"]))


class Runner:
    """Writes and runs the block decks of one corner, one ngspice at a time."""

    def __init__(self, corner, klu=False):
        self.corner = corner
        self.options = ".options method=trap klu" if klu else ".options method=trap"
        self.folder = Path(corner.workdir) / "blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.text = Path(corner.netlist).read_text(errors="replace")
        header = Path(corner.header).read_text(errors="replace")
        self.stdcells = "sg13g2_stdcell" not in header + self.text
        self.cpu = 0.0
        self.bias = None
        self.lock = threading.Lock()
        self.env = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in self.env:
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
            lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / n}" for n in KIT_OSDI]
            (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")
            self.env["SPICE_USERINIT_DIR"] = str(self.folder)

    def cell(self, name, cell, **nets):
        """Every port on the net of its own name unless nets says otherwise."""
        ports = _ports(self.text, cell)
        try:
            return instance(name, cell, {p: p for p in ports} | DEFAULT_NETS | nets, ports)
        except NetlistError as err:
            raise BlockError(str(err)) from err

    def run(self, name, title, body, control, raw=True):
        deck = self.folder / f"{name}.sp"
        lines = [title, f".include {self.corner.header}"]
        if self.stdcells:
            lines.append(f".include {os.path.expandvars(STDCELLS)}")
        lines += [f".include {self.corner.netlist}", f".include {ROOT / 'cells' / 'coil.spice'}", ""]
        lines += body + ["", self.options, ".control", "set num_threads=1",
                         "set filetype=binary"] + control + [".endc", ".end", ""]
        deck.write_text("\n".join(lines))
        log = self.folder / f"{name}.log"
        code, cpu = call(["ngspice", "-b", deck.name], self.folder, self.env, log)
        with self.lock:
            self.cpu += cpu
        text = log.read_text(errors="replace")
        if code != 0 or re.search(r"^Error|aborted|simulation interrupted|doAnalyses", text,
                                  re.IGNORECASE | re.MULTILINE):
            raise BlockError(f"{name}: ngspice failed (exit {code}), see {log}")
        if not raw:
            return None
        try:
            return read_raw(self.folder / f"{name}.raw")
        except WaveError as err:
            raise BlockError(str(err)) from err


DEFAULT_NETS = {"vss": "0"}


def call(command, folder, env, log):
    """Runs command in folder with its output in log. Returns its exit code and CPU seconds.

    The CPU time is the child's own, so that runs side by side are not counted twice.
    """
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


# Two block runs go side by side, one ngspice thread each.
THREADS = 2


def side_by_side(jobs, pool=None):
    """Results of the callables in jobs, run on pool or on a pool of THREADS of its own."""
    if pool is None:
        with ThreadPoolExecutor(THREADS) as own:
            return side_by_side(jobs, own)
    futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def supplies(corner):
    return ["** supplies", f"Vdd vdd 0 {corner.vdd}", f"Vdd33 vdd33 0 {corner.vdd33}"]


def driven(net, level):
    """A static logic level on net through a kit buffer."""
    src = f"{net}_src"
    return [f"V{net} {src} 0 {level}", f"X{net}_buf {net} {src} vdd 0 sg13g2_buf_2"]


def crossings(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    hit = (v[:-1] < 0) & (v[1:] >= 0) if rising else (v[:-1] > 0) & (v[1:] <= 0)
    idx = np.nonzero(hit)[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


# Oscillator

def band_lines(band):
    lines = []
    for bit in range(6):
        lines += driven(f"band{bit}", "{vdd}" if (band >> bit) & 1 else 0)
    return lines


# The solver finds no operating point of the regulator loaded by the running core, nor a
# first step of the core with the bias block's taps in the deck. The bias block and the
# regulator therefore get their own operating point, with the core's current from the power
# budget as the regulator's load and each bias current into 0.8 V (about a receiver's diode),
# and the oscillator runs from the voltages and currents found there.
CORE_LOAD = 4.3e-3
PRESET_TAPS = ("vpre_low", "vpre", "vpre_high")
BIAS_NETS = ("ib_cp", "ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_c2c", "ib_out")


def bias_point(runner, name="bias"):
    """Operating point of the bias block and regulator, in decks of the given name.

    Runs side by side in one folder need names of their own.
    """
    body = supplies(runner.corner) + [
        "", "** bias and regulator", runner.cell("Xbias", "bias", vss="0"),
        runner.cell("Xldo", "ldo", vss="0"), f"Iload vosc 0 {CORE_LOAD}", "", "** receivers"]
    body += [f"V{net} {net} 0 0.8" for net in BIAS_NETS]
    names = ["vosc", "vb1", "vb2", "vb3", "vpre_low", "vpre", "vpre_high"]
    lets = [f"let {n}_op = v({n})" for n in names] + [f"let {n}_op = i(v{n})" for n in BIAS_NETS]
    echo = " ".join(f"{n} = $&{n}_op" for n in names + list(BIAS_NETS))
    runner.run(name, "Bias and regulator operating point", body,
               ["op", *lets, f"echo {echo} > {name}.txt"], raw=False)
    text = (runner.folder / f"{name}.txt").read_text()
    point = {}
    for name in names + list(BIAS_NETS):
        match = re.search(rf"\b{name} = ([-+0-9.eE]+)", text)
        if not match:
            raise BlockError(f"bias: no {name} in the operating point")
        point[name] = float(match.group(1))
    if not 1.5 < point["vosc"] < runner.corner.vdd33 or not 10e-6 < point["ib_vco"] < 1e-3:
        raise BlockError(f"bias: implausible operating point {point}")
    return point


def oscillator_body(runner, band, control_pwl):
    c, bias = runner.corner, runner.bias
    body = supplies(c) + [
        "", "** bias and regulated supply, from their own operating point",
        f"Vosc vosc 0 {bias['vosc']:.6g}", f"Vvb1 vb1 0 {bias['vb1']:.6g}",
        f"Vvb2 vb2 0 {bias['vb2']:.6g}", f"Vvb3 vb3 0 {bias['vb3']:.6g}",
        f"Iib_vco vdd33 ib_vco {bias['ib_vco']:.6g}", f"Iib_buf vdd33 ib_buf {bias['ib_buf']:.6g}",
        "", "** band", *band_lines(band),
        "", "** control", f"Vctrl vctrlsrc 0 pwl({control_pwl})",
        "XRctrl vctrlsrc vctrl 0 rppd w=1u l=3.8u",
        "", "** oscillator",
        runner.cell("Xcore", "vco_core", vss="0", ibias="ib_vco"),
        runner.cell("Xbank", "vco_bank", vss="0"),
        "Xcoil tankp tankn vosc coil",
        "Ikick tankp tankn pwl(0 0 20p 1m 70p 1m 90p 0)",
        "", "** buffer",
        runner.cell("Xbuf", "vco_buf", vss="0", ibias="ib_buf"),
        "", "** divider and output buffer input replicas"]
    for net in ("divp", "divn", "bufp", "bufn"):
        body += [f"XQ{net} vdd33 {net} {net}_e 0 npn13G2 Nx=1",
                 f"XR{net} {net}_e 0 0 rppd w=0.5u l=7.6u"]
    # The top level's wires load the tank, 8 fF a side or about 4 MHz at 3.7 GHz.
    body += ["", "** top-level wires"] + [top_wire(net) for net in TANK_WIRES]
    return body


TANK_WIRES = ("tankp", "tankn", "divp", "divn", "bufp", "bufn")


def oscillator_band(runner, band, volts_list=FIT_VCTRL):
    """f at each control voltage in one band, corrected for the trapezoidal step."""
    points, t = [(0.0, volts_list[0])], OSC_START + OSC_SETTLE + OSC_WINDOW
    ends = [t]
    for volts in volts_list[1:]:
        points += [(t, points[-1][1]), (t + 100e-12, volts)]
        t += OSC_SETTLE + OSC_WINDOW
        ends.append(t)
    pwl = " ".join(f"{a:.4g} {b:g}" for a, b in points)
    step = 1 / (4.1e9 * STEPS_PER_CYCLE)
    body = oscillator_body(runner, band, pwl)
    waves = runner.run(f"osc_b{band:02d}", f"Oscillator at band {band}", body,
                       ["save tankp tankn", f"tran 1p {t:.4g} 0 {step:.4g}",
                        f"write osc_b{band:02d}.raw tankp tankn"])
    time, diff = waves["time"], waves["tankp"] - waves["tankn"]
    middle = (time > ends[1] - OSC_WINDOW) & (time <= ends[1])
    swing = {"amplitude": float(np.max(np.abs(diff[middle]))),
             "common": float(np.mean((waves["tankp"] + waves["tankn"])[middle] / 2))}
    freqs = []
    for end in ends:
        up = crossings(time, diff, 0.0)
        up = up[(up > end - OSC_WINDOW) & (up <= end)]
        if up.size < 4:
            raise BlockError(f"band {band}: the oscillator does not run")
        inside = (time > end - OSC_WINDOW) & (time <= end)
        h = float(np.median(np.diff(time[inside])))
        freqs.append(mf.trap_corrected((up.size - 1) / (up[-1] - up[0]), h))
    return freqs, swing


def fit_oscillator(runner, bands=FIT_BANDS, volts_list=FIT_VCTRL, pool=None):
    if runner.bias is None:
        runner.bias = bias_point(runner)
    runs = side_by_side([lambda b=b: oscillator_band(runner, b, volts_list) for b in bands], pool)
    table = {b: run[0] for b, run in zip(bands, runs)}
    swings = {b: run[1] for b, run in zip(bands, runs)}
    return tuning_from(bands, volts_list, table, swings)


def tuning_from(bands, volts_list, table, swings):
    coeffs = [mf.fit_tuning(volts_list, table[b]) for b in bands]
    tuning = mf.Tuning(bands, *zip(*coeffs), span=(min(volts_list), max(volts_list)))
    return tuning, table, swings


# Pump

def pump_waves(runner, code, vctrl, static, errors, name):
    """The detector and pump into the loop's own filter, the bank's control network and the
    top-level wire, with div behind refd by each of errors (about static) in turn.

    vctrl and C1 start at vctrl from an initial condition and move with the charge, as in
    the loop. Returns the waves and the charge of each cycle through the pump's meter, so the
    pump's own output capacitance is not counted as delivered charge.
    """
    pts = ["0 0"]
    for k, error in enumerate(errors):
        t = 2e-9 + k * TREF + static + error
        pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {{vdd}}", f"{t + TREF / 2:.6e} {{vdd}}",
                f"{t + TREF / 2 + EDGE:.6e} 0"]
    stop = 2e-9 + (len(errors) - 0.5) * TREF
    bias = runner.bias
    body = supplies(runner.corner) + [
        "", "** bias, from its own operating point", f"Iib vdd ib_cp {bias['ib_cp']:.6g}",
        *(f"V{tap} {tap}src 0 {bias[tap]:.6g}" for tap in PRESET_TAPS), *(f"R{tap} {tap}src {tap} 10k" for tap in PRESET_TAPS),
        f"Vosc vosc 0 {bias['vosc']:.6g}", *(f"V{tap} {tap} 0 {bias[tap]:.6g}" for tap in ("vb1", "vb2", "vb3")),
        "", "** reference and divider",
        f"Vrefd refdsrc 0 pulse(0 {{vdd}} 2n {EDGE} {EDGE} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
        "Rrefd refdsrc refdin 50", "Xrefdbuf refd refdin vdd 0 sg13g2_buf_2",
        f"Vdiv divsrc 0 pwl({' '.join(pts)})", "Rdiv divsrc divin 50",
        "Xdivbuf div divin vdd 0 sg13g2_buf_2",
        "", "** pump code"]
    for bit in range(5):
        body += driven(f"icp{bit}", "{vdd}" if (code >> bit) & 1 else 0)
    body += driven("preset", 0) + driven("vpre0", 0) + driven("vpre1", 0)
    body += band_lines(32)
    body += ["", "** detector, pump and meter",
             runner.cell("Xpfd", "pfd", vss="0"), *pfd_controls(),
             runner.cell("Xcp", "cp", vss="0", vctrl="vctrl_cp"),
             "Vmeter vctrl_cp vctrl 0",
             "", "** loads on vctrl", runner.cell("Xlpf", "lpf", vss="0"),
             runner.cell("Xbank", "vco_bank", vss="0"), "Xcoil tankp tankn vosc coil", top_wire("vctrl"),
             f".ic v(vctrl)={vctrl} v(c1)={vctrl}"]
    waves = runner.run(name, f"Detector and pump into the loop filter, code {code}, vctrl {vctrl} V", body,
                       ["save i(vmeter) up inwin vctrl c1", f"tran {PUMP_STEP:.3g} {stop:.4g} 0 {PUMP_STEP:.3g}",
                        f"write {name}.raw i(vmeter) up inwin vctrl c1"])
    bounds = 2e-9 + (np.arange(len(errors) + 1) - 0.5) * TREF
    bounds[0], bounds[-1] = waves["time"][0], min(bounds[-1], waves["time"][-1])
    # the meter's current flows from the pump into vctrl
    return waves, mf.cycle_charges(waves["time"], waves["i(vmeter)"], bounds)


def pump_run(runner, code, vctrl, static=0.0, plan=PUMP_ERRORS):
    """Charge per reference cycle against the error, with div behind refd by plan.

    Every error is taken about static, the error at which the pump's offset is cancelled as
    in lock; otherwise the offset lifts vctrl about 40 mV above C1 and the run sits off its
    vctrl.
    """
    name = f"pump_c{code}_v{int(round(vctrl * 100))}"
    waves, charges = pump_waves(runner, code, vctrl, static, plan, name)
    errors = static + np.array(plan)[1:]
    icp, q0, residual = mf.fit_pump(errors, charges[1:], about=static)
    # up's width in the first cycle, at zero error, is the detector's reset overlap
    half = runner.corner.vdd / 2
    rise = crossings(waves["time"], waves["up"], half)
    fall = crossings(waves["time"], waves["up"], half, rising=False)
    start = 1e-9
    rise, fall = rise[rise > start], fall[fall > start]
    if rise.size == 0 or fall.size == 0 or fall[0] < rise[0]:
        raise BlockError(f"{name}: no up pulse at zero error")
    # the in-window flag late in each cycle, judged on that cycle's edges
    late = 2e-9 + np.arange(1, len(plan)) * TREF + 0.45 * TREF
    flags = np.interp(late, waves["time"], waves["inwin"]) > half
    inside = [abs(e) for e, f in zip(errors, flags) if f]
    outside = [abs(e) for e, f in zip(errors, flags) if not f]
    window = (max(inside) if inside else 0.0, min(outside) if outside else float("inf"))
    return {"icp": icp, "q0": q0, "residual": residual, "treset": float(fall[0] - rise[0]),
            "window": window}


def pump_static_error(runner, code=16, vctrl=0.6):
    """The error at which the pump's charge per cycle is zero, from a first run about zero."""
    first = pump_run(runner, code, vctrl)
    return -first["q0"] / first["icp"]


def pump_step_run(runner, code, vctrl, static, errors):
    """Charge, vctrl and C1 of each cycle for errors of one sign, as a phase step gives them.

    The pump runs above alternate the error's sign, so the drop across R1 that a step builds
    between vctrl and C1 never appears there. Returns arrays of error, charge, and vctrl and
    C1 at each refd edge, from the second cycle on.
    """
    errors = np.asarray(errors, dtype=float)
    waves, charges = pump_waves(runner, code, vctrl, static, errors, f"pump_step_c{code}")
    edges = 2e-9 + np.arange(1, len(errors)) * TREF
    return {"error": static + errors[1:], "charge": charges[1:],
            "vctrl": np.interp(edges, waves["time"], waves["vctrl"]),
            "c1": np.interp(edges, waves["time"], waves["c1"])}


# Filter

def filter_admittance(runner, band=32, vctrl=0.6):
    """Y(f) of vctrl with the filter, the idle pump, the bank and the top-level wire; of the
    bank alone; and of the same network without the pump, at a band and a bias on vctrl."""
    return filter_admittances(runner, band, (vctrl,))[vctrl]


def filter_admittances(runner, band, volts_list):
    """filter_admittance at each bias in volts_list, from one ngspice session, so that the
    deck is read once and only the probes' levels change between the AC runs."""
    vctrl = volts_list[0]
    body = supplies(runner.corner) + [
        "", "** bias, from its own operating point", f"Iib vdd ib_cp {runner.bias['ib_cp']:.6g}",
        *(f"V{tap} {tap} 0 {runner.bias[tap]:.6g}" for tap in PRESET_TAPS), f"Vosc vosc 0 {runner.bias['vosc']:.6g}",
        *(f"V{tap} {tap} 0 {runner.bias[tap]:.6g}" for tap in ("vb1", "vb2", "vb3")),
        "", "** idle detector", *driven("refd", 0), *driven("div", 0)]
    for bit in range(5):
        body += driven(f"icp{bit}", "{vdd}" if bit == 4 else 0)
    body += driven("preset", 0) + driven("vpre0", 0) + driven("vpre1", 0)
    body += [*band_lines(band),
             "", "** blocks on vctrl",
             runner.cell("Xpfd", "pfd", vss="0"), *pfd_controls(), runner.cell("Xcp", "cp", vss="0"),
             runner.cell("Xlpf", "lpf", vss="0"), runner.cell("Xbank", "vco_bank", vss="0"),
             "Xcoil tankp tankn vosc coil", top_wire("vctrl"),
             "", "** bank alone",
             runner.cell("Xbankb", "vco_bank", vss="0", vctrl="vctrlb", tankp="tankpb", tankn="tanknb"),
             "Xcoilb tankpb tanknb vosc coil",
             "", "** the same network without the pump",
             runner.cell("Xlpff", "lpf", vss="0", vctrl="vctrlf", c1="c1f"),
             runner.cell("Xbankf", "vco_bank", vss="0", vctrl="vctrlf", tankp="tankpf", tankn="tanknf"),
             "Xcoilf tankpf tanknf vosc coil", top_wire("vctrl").replace("Xw_vctrl vctrl ", "Xw_vctrlf vctrlf ", 1),
             "", "** probes", f"Vprobe vctrl 0 dc {vctrl:g} ac 1", f"Vprobeb vctrlb 0 dc {vctrl:g} ac 1",
             f"Vprobef vctrlf 0 dc {vctrl:g} ac 1"]
    def label(volts):
        return "filter" if (band, volts) == (32, 0.6) else f"filter_b{band:02d}_v{int(round(volts * 100))}"

    control = ["save i(vprobe) i(vprobeb) i(vprobef)", "set wr_singlescale"]
    for volts in volts_list:
        control += [f"alter {probe} dc={volts:g}" for probe in ("vprobe", "vprobeb", "vprobef")]
        control += ["ac dec 5 30k 30meg",
                    f"wrdata {label(volts)}.txt real(i(vprobe)) imag(i(vprobe)) real(i(vprobeb))"
                    " imag(i(vprobeb)) real(i(vprobef)) imag(i(vprobef))", "destroy all"]
    runner.run(label(vctrl), f"Loop filter admittance at vctrl, band {band}", body, control, raw=False)
    found = {}
    for volts in volts_list:
        try:
            data = np.loadtxt(runner.folder / f"{label(volts)}.txt", ndmin=2)
        except (OSError, ValueError) as err:
            raise BlockError(f"filter: garbled AC output ({err})") from err
        if data.ndim != 2 or data.shape[1] != 7 or data.shape[0] < 6:
            raise BlockError("filter: garbled AC output")
        # each probe's current flows out of its node into the source, so Y = -I / V
        found[volts] = (data[:, 0], -(data[:, 1] + 1j * data[:, 2]), -(data[:, 3] + 1j * data[:, 4]),
                        -(data[:, 5] + 1j * data[:, 6]))
    return found


def fit_filter(runner, band=32, vctrl=0.6):
    """R1, C1 and C2 at vctrl (C2 with every parasitic), the bank's own part of C2, and the
    idle pump's own output capacitance, which the pump's charge through its meter leaves out."""
    return filter_from(*filter_admittance(runner, band, vctrl))


def fit_filters(runner, band, volts_list):
    """fit_filter at each bias in volts_list, from one session: {vctrl: fit}."""
    return {volts: filter_from(*data) for volts, data in filter_admittances(runner, band, volts_list).items()}


def filter_from(freqs, admittance, bank, without_pump):
    r1, c1, c2 = mf.fit_filter(freqs, admittance)
    c_vco = float(np.median(bank.imag / (2 * np.pi * freqs)))
    if not 0 < c_vco < c2:
        raise BlockError(f"filter: bank load of {c_vco * 1e15:.1f} fF on vctrl")
    c_pump = c2 - mf.fit_filter(freqs, without_pump)[2]
    if not 0 < c_pump < c2:
        raise BlockError(f"filter: pump output capacitance of {c_pump * 1e15:.1f} fF on vctrl")
    return r1, c1, c2, c_vco, c_pump


def top_wire(net):
    """The top level's estimated wire load on net, from the top-level netlist."""
    text = (ROOT / "cells" / "pll_top.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[1] == net and words[3] == "cparasitic":
            return f"Xw_{net} {' '.join(words[1:])}".replace(f" vss ", " 0 ")
    raise BlockError(f"no wire load on {net} in the top level")


# DTC

DTC_CODES = (0, 0, 1023, 512, 256, 768)
# The model takes only the straight line through the code range, so it runs three codes.
LINE_CODES = (0, 0, 1023, 512)
# 10 ps moves the fitted step by 0.02% and the delay by 0.1 ps against 5 ps, at half the time
DTC_STEP = 10e-12


def fit_dtc(runner, codes=DTC_CODES):
    """Delay from ref to refd at each code, one code a reference period, launched after the fall.

    At the fast corner the solver finds no operating point of the converter with the detector
    as its load, so the supply ramps up from zero before the first edge; the first period,
    which this settles, is left out.
    """
    body = ["** supplies", f"Vdd vdd 0 pwl(0 0 1n {runner.corner.vdd})", f"Vdd33 vdd33 0 {runner.corner.vdd33}",
        "", "** reference",
        f"Vref refsrc 0 pulse(0 {{vdd}} 2n {EDGE} {EDGE} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
        "Rref refsrc refin 50", "Xrefbuf ref refin vdd 0 sg13g2_buf_2", "", "** code"]
    for bit in range(10):
        pts, level = ["0 0"], 0
        for k, code in enumerate(codes):
            new = (code >> bit) & 1
            if new != level:
                t = 2e-9 + (k - 0.5) * TREF + 0.2e-9
                pts += [f"{t:.6e} {level * runner.corner.vdd}", f"{t + EDGE:.6e} {new * runner.corner.vdd}"]
                level = new
        body += [f"Vcode{bit} code{bit}_src 0 pwl({' '.join(pts)})",
                 f"Xcode{bit}_buf code{bit} code{bit}_src vdd 0 sg13g2_buf_2"]
    body += ["", "** converter and detector load", runner.cell("Xdtc", "dtc", vss="0"),
             *driven("div", 0), runner.cell("Xpfd", "pfd", vss="0"), *pfd_controls()]
    stop = 2e-9 + (len(codes) - 0.4) * TREF
    waves = runner.run("dtc", "DTC delay against code", body,
                       ["save ref refd", f"tran {DTC_STEP:.3g} {stop:.4g} 0 {DTC_STEP:.3g} uic",
                        "write dtc.raw ref refd"])
    half = runner.corner.vdd / 2
    t_ref = crossings(waves["time"], waves["ref"], half)
    t_refd = crossings(waves["time"], waves["refd"], half)
    if t_ref.size < len(codes) or t_refd.size < len(codes):
        raise BlockError("dtc: too few edges")
    delays = t_refd[:len(codes)] - t_ref[:len(codes)]
    return mf.fit_dtc(codes[1:], delays[1:])


# Divider

def divider_run(runner, f_clock, amplitude, vosc):
    """vco_buf and the divider from a tank-like clock, with p0 and p1 stepped at walking offsets.

    The clock stands in for the tank at f_clock with the fitted oscillator's swing, through
    50 ohm a side. p0 and p1 step every P_STEPS, so their steps walk through the div period
    and the counts bound the moment each bit is taken.
    """
    period = 1 / f_clock
    stop = DIV_START + DIV_PERIODS * 29.5 * period
    body = [
        "** supplies", f"Vdd vdd 0 pwl(0 0 2n {runner.corner.vdd})",
        f"Vdd33 vdd33 0 pwl(0 0 2n {runner.corner.vdd33})",
        "", "** bias currents"]
    for net in ("ib_buf", "ib_div1", "ib_div2", "ib_c2c"):
        body.append(f"I{net} vdd33 {net} pwl(0 0 2n {runner.bias[net]:.6g})")
    body += [
        "", "** tank-like clock",
        f"Vcm tankcm 0 pwl(0 0 2n {vosc})",
        f"Vclkp tankps tankcm sin(0 {amplitude / 2} {f_clock} 3n)",
        f"Vclkn tankns tankcm sin(0 {-amplitude / 2} {f_clock} 3n)",
        "Rclkp tankps tankp 50", "Rclkn tankns tankn 50",
        "", "** buffer and divider",
        runner.cell("Xbuf", "vco_buf", vss="0", ibias="ib_buf"),
        "XQbufp vdd33 bufp bufp_e 0 npn13G2 Nx=1", "XRbufp bufp_e 0 0 rppd w=0.5u l=7.6u",
        "XQbufn vdd33 bufn bufn_e 0 npn13G2 Nx=1", "XRbufn bufn_e 0 0 rppd w=0.5u l=7.6u",
        f"Xdiv vdd33 vdd 0 divp divn p0 p1 ref restart div ib_div1 ib_div2 ib_c2c divider",
        "", "** reference edges that let the divider's restart flop run the chain; restart is held low",
        "** with the detector's controls below",
        f"Vref ref_src 0 pulse(0 {runner.corner.vdd} 4n {EDGE} {EDGE} {TREF / 2:.6e} {TREF:.6e})",
        "Xref_buf ref ref_src vdd 0 sg13g2_buf_2",
        "", "** detector load", *driven("refd", 0), runner.cell("Xpfd", "pfd", vss="0"), *pfd_controls(),
        "", "** modulus bits"]
    for bit, step in enumerate(P_STEPS):
        pts, level, t = ["0 0"], 0, DIV_START
        while t < stop:
            level ^= 1
            pts += [f"{t:.6e} {(1 - level) * runner.corner.vdd}", f"{t + EDGE:.6e} {level * runner.corner.vdd}"]
            t += step
        body += [f"Vp{bit} p{bit}_src 0 pwl({' '.join(pts)})",
                 f"Xp{bit}_buf p{bit} p{bit}_src vdd 0 sg13g2_buf_2"]
    step_max = period / DIV_STEPS_PER_CYCLE
    waves = runner.run("divider", "Divider from vco_buf", [f".include {ROOT / 'cells' / 'divider.spice'}"] + body,
                       ["save div p0 p1 divp divn " + " ".join(f"xdiv.{n}" for n in CHAIN_NETS),
                        f"tran {step_max:.4g} {stop:.4g} 0 {step_max:.4g} uic",
                        "write divider.raw div p0 p1 divp divn " + " ".join(f"xdiv.{n}" for n in CHAIN_NETS)])
    return waves


# nets of cells/divider.spice on the path from the clock to div
CHAIN_NETS = ("out1p", "out1n", "out2p", "out2n", "clk3", "out3")


def chain_cycles(waves, t_div, vdd, period):
    """Whole clock periods in the divider's delay, from the edge traced back cell by cell.

    Each cell's output edge is taken from the latest edge of its clock before it, as the
    divider bench traces it; the clock's known phase then gives the fraction.
    """
    time = waves["time"]
    stages = [
        (crossings(time, waves["xdiv.out3"], vdd / 2, rising=False), "out3 falling"),
        (crossings(time, waves["xdiv.clk3"], vdd / 2), "clk3 rising"),
        (crossings(time, waves["xdiv.out2p"] - waves["xdiv.out2n"], 0.0), "out2 rising"),
        (crossings(time, waves["xdiv.out1p"] - waves["xdiv.out1n"], 0.0), "out1 rising"),
        (crossings(time, waves["divp"] - waves["divn"], 0.0), "clock rising"),
    ]
    try:
        delays = [divider_measure.chain_delay(edge, stages) for edge in t_div[1:]]
    except ValueError as err:
        raise BlockError(f"divider: {err}") from err
    return float(np.median(delays))


def fit_divider(runner, f_clock, amplitude, vosc):
    """Delay from the tank's crossing to div, and the moment after div each modulus bit is taken.

    The clock's known phase gives the delay's fraction of a period, and the edge traced back
    through the cells (to vco_buf's output, plus at most a period in the buffer) its whole
    periods.
    """
    waves = divider_run(runner, f_clock, amplitude, vosc)
    vdd = runner.corner.vdd
    period = 1 / f_clock
    t_div = crossings(waves["time"], waves["div"], vdd / 2)
    t_div = t_div[t_div > DIV_START - 2e-9]
    if t_div.size < 6:
        raise BlockError(f"divider: {t_div.size} div edges")
    counts = np.round(np.diff(t_div) * f_clock)
    if np.any(np.abs(np.diff(t_div) * f_clock - counts) > 0.05) or np.any((counts < 28) | (counts > 31)):
        raise BlockError(f"divider: periods of {np.round(np.diff(t_div) * f_clock, 2)} clock cycles")
    # sin() source rises through zero at 3 ns + k periods
    lag = ((t_div - 3e-9) / period) % 1.0
    spread = np.max(np.abs(np.angle(np.exp(2j * np.pi * (lag - lag[0]))))) / (2 * np.pi)
    if spread > 0.1:
        raise BlockError(f"divider: div edges wander by {spread:.2f} of a clock period")
    delay = float(np.angle(np.mean(np.exp(2j * np.pi * lag))) / (2 * np.pi) % 1.0) * period
    traced = chain_cycles(waves, t_div, vdd, period)
    # vco_buf adds less than a period, so the tank's edge is the one before the traced clock edge
    while delay < traced:
        delay += period
    if np.unique(counts).size < 2:
        raise DividerError(delay, f"divider: every period counts {counts[0]:.0f} while p0 and p1 step, "
                         f"so the count does not follow the modulus")
    windows = []
    for bit, weight in ((0, 1), (1, 2)):
        t_p = crossings(waves["time"], waves[f"p{bit}"], vdd / 2, rising=True)
        t_n = crossings(waves["time"], waves[f"p{bit}"], vdd / 2, rising=False)
        times = np.concatenate(([0.0], t_p, t_n))
        levels = np.concatenate(([0], np.ones(t_p.size, int), np.zeros(t_n.size, int)))
        order = np.argsort(times)
        windows.append(mf.sampling_window(t_div, counts, 28, times[order], levels[order], weight))
    return delay, windows, counts


# Whole corner

def fit_corner(corner, band=None, n=29.6, log=print, strict=True, pool=None):
    """Runs every block at the corner and returns (Fit for the band nearest N at 0.6 V, details).

    details holds the tuning table (model.fit.Tuning), the pump fit per code and vctrl, the
    divider's sampling windows and the CPU seconds of the block runs. With strict False a
    divider whose count does not follow p leaves tsample NaN and its reason in
    details['divider_error'], for a bench whose equations need only the divider's delay.
    Runs that need nothing from each other go side by side on pool.
    """
    if pool is None:
        with ThreadPoolExecutor(THREADS) as own:
            return fit_corner(corner, band, n, log, strict, own)
    runner = Runner(corner, klu=True)
    runner.bias = bias_point(runner)

    # oscillator bands, the pump about zero error, the filter at both loads and the DTC
    jobs = [lambda b=b: oscillator_band(runner, b, KVCO_VCTRL) for b in FIT_BANDS]
    jobs += [lambda: pump_run(runner, 16, 0.6)]
    jobs += [lambda b=b: fit_filters(runner, b, PUMP_VCTRL) for b in LOAD_BANDS]
    jobs += [lambda: fit_dtc(runner, LINE_CODES)]
    runs = side_by_side(jobs, pool)
    oscillator, centre, loads, (dtc_t0, dtc_lsb) = (runs[:len(FIT_BANDS)], runs[len(FIT_BANDS)],
                                                    runs[len(FIT_BANDS) + 1:-1], runs[-1])
    table = {b: run[0] for b, run in zip(FIT_BANDS, oscillator)}
    swings = {b: run[1] for b, run in zip(FIT_BANDS, oscillator)}
    tuning, table, swings = tuning_from(FIT_BANDS, KVCO_VCTRL, table, swings)
    filters = {(b, volts): fit[:4] for b, fits in zip(LOAD_BANDS, loads) for volts, fit in fits.items()}
    log(f"oscillator fitted in {len(table)} bands, filter and DTC fitted, {runner.cpu:.0f} CPU s")

    # band nearest N at 0.6 V
    target = n * FREF
    if band is None:
        band = band_for(tuning, target)
    f0, k1, k2 = tuning.quadratic(band)
    r1, c1, c2, c_vco = filter_at(filters, band, 0.6)

    # pump at the codes the calibration can choose and across the window at code 16, each
    # about the static error of the run at code 16 and 0.6 V; the divider beside them
    codes = set()
    for b in FIT_BANDS:
        for n_edge in N_EDGES:
            for error in CAL_ERRORS:
                codes.add(icp_code(calibration_kvco(tuning, b) * (1 + error), n_edge))
    low, high = min(codes | {16}), max(codes | {16})
    fitted_codes = sorted({low if low < 16 else 15, 16, high if high > 16 else 17})
    static = -centre["q0"] / centre["icp"]
    points = [(code, 0.6) for code in fitted_codes if code != 16] + [(16, v) for v in PUMP_VCTRL if v != 0.6]
    nearest = min(swings, key=lambda b: abs(tuning.frequency(b, 0.6) - target))

    def divider():
        try:
            return fit_divider(runner, target, swings[nearest]["amplitude"], swings[nearest]["common"]), None
        except DividerError as err:
            if strict:
                raise
            return (err.delay, [], []), str(err)

    jobs = [divider] + [lambda c=c, v=v: pump_run(runner, c, v, static) for c, v in points]
    runs = side_by_side(jobs, pool)
    (tdiv, windows, counts), divider_error = runs[0]
    pump = {(16, 0.6): centre} | dict(zip(points, runs[1:]))
    log(f"pump fitted at codes {fitted_codes} about a static error of {static * 1e12:.1f} ps, "
        f"divider run done, {runner.cpu:.0f} CPU s")
    # the later bit decides when p must be stable, so the model takes p at the middle of its window
    tsample = max((a + b) / 2 for a, b in windows) if windows else float("nan")

    fit = Fit(f0=f0, k1=k1, k2=k2, v0=tuning.v0, tdiv=tdiv, tsample=tsample, dtc_t0=dtc_t0,
              dtc_lsb=dtc_lsb, treset=centre["treset"], r1=r1, c1=c1, c2=c2, c_vco=c_vco,
              icp_codes=tuple(fitted_codes), icp_amps=tuple(pump[(c, 0.6)]["icp"] for c in fitted_codes),
              q_offset=centre["q0"])
    details = {"band": band, "tuning": tuning, "table": table, "swings": swings, "pump": pump, "bias": runner.bias,
               "filters": filters, "windows": windows, "counts": counts, "cpu_s": runner.cpu,
               "divider_error": divider_error}
    return fit, details


N_EDGES = (28.8, 30.24)
CAL_ERRORS = (-0.02, 0.02)
PUMP_VCTRL = (0.36, 0.6, 0.84)
# fewest and most unit varactors on vctrl
LOAD_BANDS = (0, 63)


def units(band):
    """Unit varactors on vctrl, set by the top three band bits."""
    return int(band) >> 3


def filter_at(filters, band, vctrl):
    """(R1, C1, C2, C_vco) at a band, linear in its unit varactors between the fits at LOAD_BANDS.

    Each unit adds the same varactor to vctrl, so the bank's load moves in equal steps with
    the unit count at a given vctrl.
    """
    fewest, most = LOAD_BANDS
    if (fewest, vctrl) not in filters or (most, vctrl) not in filters:
        raise BlockError(f"no filter fit at {vctrl} V")
    share = (units(band) - units(fewest)) / (units(most) - units(fewest))
    return tuple((1 - share) * a + share * b for a, b in zip(filters[(fewest, vctrl)], filters[(most, vctrl)]))


SEGMENT_TARGETS = (3.60e9, 3.69e9, 3.78e9)


def band_for(tuning, target, vctrl=0.6):
    """The band whose frequency at vctrl is nearest target, over the fitted range."""
    bands = np.arange(int(tuning.bands[0]), int(tuning.bands[-1]) + 1)
    return int(bands[np.argmin([abs(tuning.frequency(b, vctrl) - target) for b in bands])])


def calibration_kvco(tuning, band):
    """KVCO as pll_gain measures it, (f(0.9) - f(0.3)) / 0.6 V, in the segment nearest the band.

    The segments are the bands that searches to 3.60, 3.69 and 3.78 GHz select.
    """
    segments = [band_for(tuning, target) for target in SEGMENT_TARGETS]
    entry = min(segments, key=lambda s: abs(s - band))
    return float((tuning.frequency(entry, 0.9) - tuning.frequency(entry, 0.3)) / 0.6)


# Preset

# vpre codes in the order run, each entered from the one before: 0.6 to 0.3, 0.3 to 0.9, 0.9 to 0.6
PRESET_CODES = (0, 1, 2, 0)
PRESET_START = 20e-9
PRESET_HOLD = 150e-9
PRESET_TAIL = 5e-9
# 1% of the 0.6 V span of the KVCO races
PRESET_TOLERANCE = 5e-3
PRESET_BAND = 63
# Against 0.1 ns, a 1 ns step moves each settling time by under 1 ns and no level by 0.1 mV
# (tt), for a third of the CPU time.
PRESET_STEP = 1e-9


def preset_settling(corner):
    """Settling time and settled level of the pump's preset for each vpre code.

    The bias block runs in the deck, so the levels and their filters are its own, and the
    pump's preset buffer drives vctrl and C1 through the loop filter, the bank at its band
    with the most varactor units on vctrl, and the top-level wire. Returns a list of
    (code, settling time, settled vctrl) and the run's CPU seconds.
    """
    from pll import pump_measure

    runner = Runner(corner)
    runner.bias = bias_point(runner, "preset_bias")
    switches = PRESET_START + PRESET_HOLD * np.arange(len(PRESET_CODES) - 1)
    stop = PRESET_START + PRESET_HOLD * (len(PRESET_CODES) - 1)
    vdd = corner.vdd
    body = supplies(corner) + ["", "** bias block, the rest of its outputs into receivers at 0.8 V",
                               runner.cell("Xbias", "bias", vss="0"), f"Vosc vosc 0 {runner.bias['vosc']:.6g}"]
    body += [f"V{net} {net} 0 0.8" for net in BIAS_NETS if net != "ib_cp"]
    body += ["", "** idle detector", *driven("refd", 0), *driven("div", 0), "", "** pump code and preset"]
    for bit in range(5):
        body += driven(f"icp{bit}", "{vdd}" if bit == 4 else 0)
    body += driven("preset", "{vdd}")
    for bit in range(2):
        points, level = [f"0 {vdd * ((PRESET_CODES[0] >> bit) & 1)}"], (PRESET_CODES[0] >> bit) & 1
        for time, code in zip(switches, PRESET_CODES[1:]):
            new = (code >> bit) & 1
            points += [f"{time:.6e} {vdd * level}", f"{time + EDGE:.6e} {vdd * new}"]
            level = new
        body += [f"Vvpre{bit} vpre{bit}_src 0 pwl({' '.join(points)})",
                 f"Xvpre{bit}_buf vpre{bit} vpre{bit}_src vdd 0 sg13g2_buf_2"]
    body += [*band_lines(PRESET_BAND), "", "** detector, pump and loads on vctrl",
             runner.cell("Xpfd", "pfd", vss="0"), *pfd_controls(), runner.cell("Xcp", "cp", vss="0"),
             runner.cell("Xlpf", "lpf", vss="0"), runner.cell("Xbank", "vco_bank", vss="0"),
             "Xcoil tankp tankn vosc coil", top_wire("vctrl")]
    before = runner.cpu
    waves = runner.run("preset", "Preset select through the loop filter", body,
                       ["save vctrl c1", f"tran 10p {stop:.4g} 0 {PRESET_STEP:.3g}", "write preset.raw vctrl c1"])
    # the buffers' edges reach the pump about 0.1 ns after the sources'
    try:
        steps = pump_measure.preset_steps(waves["time"], [waves["vctrl"], waves["c1"]], switches,
                                          switches + PRESET_HOLD, PRESET_TOLERANCE, PRESET_TAIL)
    except ValueError as err:
        raise BlockError(f"preset: {err}") from err
    return [(code, settle, level) for code, (settle, level) in zip(PRESET_CODES[1:], steps)], runner.cpu - before

# Detector alone

def pfd_controls(restart=0, flag_code=32):
    """restart and the early flag's sampler delay code, static, through kit buffers."""
    lines = driven("restart", "{vdd}" if restart else 0)
    for bit in range(6):
        lines += driven(f"fd{bit}", "{vdd}" if (flag_code >> bit) & 1 else 0)
    return lines


# restart is held over two refd edges and a stray div edge, falls 0.5 ns before the next
# refd edge (the DTC's least delay less the logic's), the refd edge after that must find no
# partner, and the two pairs after it are judged; then one pair at each sampler code
FLAG_CODES = (0, 1, 31, 32, 62, 63)
DETECTOR_PERIOD = 3e-9
HOLD_ERROR = 100e-12
DELAY_ERROR = 60e-12
# Against a 2 ps step, 10 ps moves a code's sampler delay by up to 0.15 ps and 4 ps by 0.04 ps
# (tt); 50 ps moves it by 14 ps.
DETECTOR_STEP = 10e-12


def detector_run(corner, codes=FLAG_CODES, sweep=None, step=DETECTOR_STEP, name="detector"):
    """pfd alone through its restart hold, then the sampler clock's delay at each code.

    refd and div come through the buf_4 that drives each of them in the chip, and the
    outputs drive the pump's input gates and the logic's flag inputs. sweep, for design
    runs, adds {code: errors} pairs whose early flags give each code's threshold.
    Returns the figures as a dict.
    """
    from pll import detector_measure as dm

    runner = Runner(corner)
    vdd, period = corner.vdd, DETECTOR_PERIOD
    first = 2e-9
    # (error or None, code) a cycle
    plan = [(None, 32)] * 4 + [(HOLD_ERROR, 32), (-HOLD_ERROR, 32)]
    plan += [(DELAY_ERROR, code) for code in codes]
    for code, errors in (sweep or {}).items():
        plan += [(error, code) for error in errors]
    refd = first + period * np.arange(len(plan))
    div = [t + e for t, (e, _) in zip(refd, plan) if e is not None]
    div.insert(0, refd[1] + 0.5e-9)  # a stray div edge while restart is high
    restart_fall = refd[2] - 0.5e-9

    def clock(edges):
        pts = ["0 0"]
        for t in sorted(edges):
            pts += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + 1e-9:.6e} {vdd}", f"{t + 1e-9 + EDGE:.6e} 0"]
        return f"pwl({' '.join(pts)})"

    body = ["** supply, ramped so the flip-flops start from a state of their own",
            f"Vdd vdd 0 pwl(0 0 1n {vdd})",
            "", "** refd and div through the chip's own output stages",
            f"Vrefd refdsrc 0 {clock(refd)}", "Rrefd refdsrc refdin 50", "Xrefdbuf refd refdin vdd 0 sg13g2_buf_4",
            f"Vdiv divsrc 0 {clock(div)}", "Rdiv divsrc divin 50", "Xdivbuf div divin vdd 0 sg13g2_buf_4",
            "", "** restart and sampler code",
            f"Vrestart restartsrc 0 pwl(0 {vdd} {restart_fall:.6e} {vdd} {restart_fall + EDGE:.6e} 0)",
            "Xrestartbuf restart restartsrc vdd 0 sg13g2_buf_2"]
    for bit in range(6):
        level = (plan[0][1] >> bit) & 1
        pts = [f"0 {vdd * level}"]
        for t, (_, code) in zip(refd, plan):
            new = (code >> bit) & 1
            if new != level:
                change = t - period / 2
                pts += [f"{change:.6e} {vdd * level}", f"{change + EDGE:.6e} {vdd * new}"]
                level = new
        body += [f"Vfd{bit} fd{bit}src 0 pwl({' '.join(pts)})", f"Xfd{bit}buf fd{bit} fd{bit}src vdd 0 sg13g2_buf_2"]
    body += ["", "** detector", runner.cell("Xpfd", "pfd", vss="0"),
             "", "** the pump's input gates, preset off, and the logic's flag inputs",
             "Xgup0 gup0 up vdd vdd 0 sg13g2_nand2_1", "Xgup1 gup1 gup0 vdd 0 sg13g2_inv_8",
             "Xgud0 gud0 upb 0 vdd 0 sg13g2_nor2_2", "Xgud1 gud1 gud0 vdd 0 sg13g2_inv_8",
             "Xgdn0 gdn0 dnb 0 vdd 0 sg13g2_nor2_2", "Xgdn1 gdn1 gdn0 vdd 0 sg13g2_inv_4",
             "Xgdd0 gdd0 dn vdd vdd 0 sg13g2_nand2_1", "Xgdd1 gdd1 gdd0 vdd 0 sg13g2_inv_2",
             "Xearlyin earlyq early vdd 0 sg13g2_buf_1", "Xinwinin inwinq inwin vdd 0 sg13g2_buf_1"]
    nets = "refd div up dn early xpfd.dnq xpfd.fdc xpfd.resetb"
    stop = refd[-1] + period
    waves = runner.run(name, "Detector alone: restart hold and early-flag sampler delay", body,
                       [f"save {nets}", f"tran {step:.3g} {stop:.6e} 0 {step:.3g} uic",
                        f"write {name}.raw {nets}"])
    time, half = waves["time"], vdd / 2
    t_refd = crossings(time, waves["refd"], half)
    t_div = crossings(time, waves["div"], half)
    if t_refd.size != len(refd) or t_div.size != len(div):
        raise BlockError(f"detector: {t_refd.size} refd and {t_div.size} div edges, "
                         f"{len(refd)} and {len(div)} planned")
    figures = {}

    # hold: nothing from the edges under restart nor from the refd edge after it falls
    try:
        held = (refd[0] - 0.5e-9, t_refd[4] - 0.3e-9)
        figures["hold_up_ps"] = 1e12 * dm.high_time(time, waves["up"], half, *held)
        figures["hold_dn_ps"] = 1e12 * dm.high_time(time, waves["dn"], half, *held)
        release = crossings(time, waves["xpfd.resetb"], half)
        release = release[(release > t_refd[3]) & (release < t_refd[4])]
        if release.size != 1:
            raise dm.DetectorError(f"{release.size} releases of the flip-flops' reset after the unpaired edge")
        figures["hold_release_ps"] = 1e12 * (release[0] - t_refd[3])
        for k in (4, 5):
            window = (t_refd[k] - 0.5e-9, t_refd[k] + 1.5e-9)
            width = dm.high_time(time, waves["up"], half, *window) - dm.high_time(time, waves["dn"], half, *window)
            figures[f"pair{k - 3}_up_less_dn_ps"] = 1e12 * width
            figures[f"pair{k - 3}_early"] = int(np.interp(t_refd[k] + 2.5e-9, time, waves["early"]) > half)
    except dm.DetectorError as err:
        raise BlockError(f"detector hold: {err}") from err

    # sampler clock's delay after dnq at each code
    t_dnq = crossings(time, waves["xpfd.dnq"], half)
    t_clk = crossings(time, waves["xpfd.fdc"], half)
    delays = {}
    for k, (_, code) in enumerate(plan[6:6 + len(codes)], start=6):
        rise = t_dnq[(t_dnq > t_refd[k] - 0.3e-9) & (t_dnq < t_refd[k] + 1e-9)]
        clk = t_clk[(t_clk > t_refd[k] - 0.3e-9) & (t_clk < t_refd[k] + 1.5e-9)]
        if rise.size != 1 or clk.size != 1:
            raise BlockError(f"detector: no single sampler clock edge at code {code}")
        delays[code] = float(clk[0] - rise[0])
    try:
        rise = dm.code_thresholds(delays)
        steps = dm.code_steps(rise)
    except dm.DetectorError as err:
        raise BlockError(f"detector codes: {err}") from err
    figures["delays_ps"] = {code: 1e12 * delay for code, delay in delays.items()}
    figures["rise_ps"] = {code: 1e12 * value for code, value in rise.items()}
    figures["steps_ps"] = {code: 1e12 * value for code, value in steps.items()}
    figures["monotonic"] = dm.monotonic(rise)

    # thresholds of the design sweep
    if sweep:
        early = np.interp(t_refd + 2.5e-9, time, waves["early"]) > half
        start = 6 + len(codes)
        found = {}
        for code, errors in sweep.items():
            try:
                found[code] = dm.threshold(errors, early[start:start + len(errors)])
            except dm.DetectorError as err:
                raise BlockError(f"detector sweep at code {code}: {err}") from err
            start += len(errors)
        figures["thresholds_ps"] = {code: 1e12 * value for code, value in found.items()}
    figures["cpu_s"] = runner.cpu
    return figures
