"""Decks of the whole synthesiser on transistors, with pll_sdm co-simulated."""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.netlist import NetlistError, subckt_ports
from pll import loop_measure as lm
from pll import vco_measure
from pll.waves import WaveError, read_raw, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells/pll_top.spice"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TREF = 8e-9
EDGE = 30e-12
VOSC = 2.4

# Top-level ports the bench drives through kit buffers, and those it only loads
DRIVEN = {"ref", "preset", "p0", "p1"} | {f"code{i}" for i in range(10)} | {
    f"band{i}" for i in range(6)} | {f"icp{i}" for i in range(5)} | {
    "restart", "vpre0", "vpre1"} | {f"fd{i}" for i in range(6)}
SUPPLIES = {"vdd", "vdd33", "vss"}
OUTPUTS = {"div", "early", "inwin", "outp", "outn"}
SAVED = ["tankp", "tankn", "refd", "div", "vctrl", "c1", "p0", "p1", "i_vdd", "i_vdd33", "vbg", "vosc",
         "i_cp"]


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no waveforms."""


@dataclass
class Setup:
    """Codes, edges and start state of one run."""
    band: int
    vctrl: float
    icp: int = 16
    frac: int = 10066330          # 0.6 * 2**24, N = 29.6
    nint: int = 1
    gain: int = 675
    ref_edges: list = field(default_factory=list)
    reset_release: float = 1e-9   # s; past the stop time keeps pll_sdm in reset
    icp_on: float = 0.0           # s; the pump's code is 0 before this time
    stop: float = 30e-9
    step: float = 5e-12           # fixed time step, also the oscillator fit's


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pwl_step(t_on, high):
    """A level from 0 that rises at t_on with a real edge."""
    if t_on <= 0:
        return f"dc {high}"
    if t_on >= 1e-3:
        return "dc 0"
    return f"pwl(0 0 {t_on:.9e} 0 {t_on + EDGE:.9e} {high})"


def pwl_clock(edges, high, stop):
    """Reference source: rising edges at the given times, half a period high."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, high), (edge + TREF / 2, high), (edge + TREF / 2 + EDGE, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-12), 0.0))
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"pwl({text})"


def top_ports(path=TOP):
    """Port names of pll_top, in order, from its .subckt line."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SimulationError(f"no top level: {err}") from err
    match = re.search(r"^\.subckt\s+pll_top\s+(.*?)(?=^(?!\+))", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"{path}: no .subckt pll_top line")
    ports = match.group(1).replace("\n+", " ").split()
    unknown = [port for port in ports if port not in DRIVEN | SUPPLIES | OUTPUTS]
    if unknown:
        raise SimulationError(f"pll_top has ports the bench does not know: {unknown}")
    return ports


METER = "vmeter_cp"


def metered_top(netlist, path=TOP):
    """pll_top with a 0 V source between the pump's output and vctrl.

    The source meters the charge that the pump delivers past its own output capacitance, as
    the pump run meters it, so that neither the bank's load nor the pump's own capacitance
    enters a charge per cycle.
    """
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SimulationError(f"no top level: {err}") from err
    try:
        ports = subckt_ports(Path(netlist).read_text(errors="replace"), "cp")
    except (OSError, NetlistError) as err:
        raise SimulationError(f"no pump ports: {err}") from err
    if "vctrl" not in ports:
        raise SimulationError("the pump has no vctrl port")
    slot = ports.index("vctrl")
    out, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xcp":
            nets = words[1:-1]
            if len(nets) != len(ports) or nets[slot] != "vctrl":
                raise SimulationError(f"the top level's pump does not drive vctrl on its port {slot + 1}")
            nets[slot] = "vctrl_cp"
            line = " ".join([words[0]] + nets + [words[-1]])
            out += [line, f"{METER} vctrl_cp vctrl 0"]
            found += 1
            continue
        out.append(line)
    if found != 1:
        raise SimulationError(f"the top level has {found} pump instances")
    return "\n".join(out) + "\n"


# Stand-ins used only to find a start state: the solver reaches no operating point for the
# divider's latch loops, nor for the regulator loaded by the oscillator core, nor (at slow)
# for the bandgap among the other blocks. A subcircuit defined ahead of the netlist wins over
# the netlist's own.
HINT_STANDINS = """\
.subckt ldo vdd33 vss vref vosc
vhold vosc vss dc {vosc}
.ends ldo
.subckt divider vdd33 vdd vss clkp clkn p0 p1 ref restart div ib_div1 ib_div2 ib_c2c
rp clkp vdd33 1k
rn clkn vdd33 1k
r1 ib_div1 vss 7k
r2 ib_div2 vss 7k
r3 ib_c2c vss 7k
vdiv div vss dc 0
.ends divider
"""


# Load on each bias current while the bias block is solved alone, about a receiver's diode
BIAS_LOAD = 7e3
BIAS_TAPS = ("vbg", "vref", "vb1", "vb2", "vb3", "vpre_low", "vpre", "vpre_high")
BIAS_CURRENTS = ("ib_cp", "ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_c2c", "ib_out")


def bias_standin(point):
    """Bias block held at its own operating point, taps as sources and outputs as currents.

    point holds the bias block's nets as solved alone, each current output into BIAS_LOAD.
    """
    missing = [net for net in BIAS_TAPS + BIAS_CURRENTS if net not in point]
    if missing:
        raise SimulationError(f"bias operating point lacks {', '.join(missing)}")
    lines = [f".subckt bias vdd33 vss {' '.join(BIAS_TAPS + BIAS_CURRENTS)}"]
    lines += [f"vhold_{net} {net} vss dc {point[net]:.9g}" for net in BIAS_TAPS]
    lines += [f"ihold_{net} vdd33 {net} dc {point[net] / BIAS_LOAD:.6g}" for net in BIAS_CURRENTS]
    return "\n".join(lines + [".ends bias", ""])


def check_supplies(volts):
    """Fails unless the bandgap and the regulator came up in an operating point.

    volts holds the bias block's and regulator's nets by their own names. vref is vbg through
    the reference filter, which feeds only gates, so the two must agree.
    """
    try:
        vco_measure.check_seed({net: volts[net] for net in ("vosc", "vbg", "vref") if net in volts})
    except ValueError as err:
        raise SimulationError(f"wrong operating point of bias and regulator: {err}") from err


def check_held(waves, names):
    """Fails unless the bandgap's and regulator's nets stay in their ranges through a run."""
    ranges = {"vbg": vco_measure.VBG_RANGE, "vref": vco_measure.VBG_RANGE,
              "vosc": vco_measure.VOSC_RANGE}
    for name in names:
        if name not in waves or len(waves[name]) == 0:
            raise SimulationError(f"the run has no {name}")
        values = np.asarray(waves[name], dtype=float)
        low, high = ranges[name]
        if not np.all(np.isfinite(values)) or values.min() <= low or values.max() >= high:
            raise SimulationError(f"{name} leaves {low} to {high} V in the run "
                                  f"({np.nanmin(values):.3f} to {np.nanmax(values):.3f} V)")


def cosim_path(vvp, workdir):
    """The accumulator's compiled logic as a d_cosim argument, relative to the run folder.

    ngspice lowercases a .model line, quoted sim_args included, so an absolute path with a
    capital letter (a temporary folder such as /tmp/ci.ss2N) names no file. Icarus then never
    starts, and the run either stalls with no CPU time used or goes on without an accumulator.
    The deck therefore names the file from ngspice's working folder, which must be lowercase.
    """
    relative = os.path.relpath(Path(vvp).resolve(), Path(workdir).resolve())
    if relative != relative.lower():
        raise SimulationError(f"co-simulation file {relative} has capitals, which ngspice lowercases")
    return relative


def _sources(setup, vvp, vdd, vdd33):
    """Supplies, reference, accumulator and the kit buffers on every digital input."""
    lines = [
        "** supplies",
        f"vdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vdd33 vdd33 0 {vdd33}",
        f"vlog vlog 0 {vdd}",
        "",
        "** reference",
        f"vrefsrc refsrc 0 {pwl_clock(setup.ref_edges, vdd, setup.stop)}",
        "rrefsrc refsrc refin 50",
        "xrefbuf ref refin vlog vss sg13g2_buf_2",
        "",
        "** accumulator",
        ".model sdm_cosim d_cosim simulation=\"ivlng\" delay=300p",
        f"+ sim_args=[\"{vvp}\" \"+frac={setup.frac}\" \"+nint={setup.nint}\" \"+gain={setup.gain}\"]",
        ".model sdm_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p",
        f".model sdm_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p",
        f"vrst rst_n 0 {pwl_step(setup.reset_release, vdd)}",
        "asdm_in [ref div rst_n] [ref_d div_d rst_n_d] sdm_in",
        "asdm [ref_d div_d rst_n_d] [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sdm_cosim",
        "asdm_out [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]"
        " [p1_a p0_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] sdm_out",
        "xbp1 p1 p1_a vlog vss sg13g2_buf_2",
        "xbp0 p0 p0_a vlog vss sg13g2_buf_2",
    ]
    lines += [f"xbc{index} code{index} c{index}_a vlog vss sg13g2_buf_2" for index in range(10)]
    lines += ["", "** static codes"]
    for index, bit in enumerate(bits(setup.icp, 5)):
        level = pwl_step(setup.icp_on, vdd) if bit else "dc 0"
        lines.append(f"vicp{index} icp{index}_a 0 {level}")
        lines.append(f"xbicp{index} icp{index} icp{index}_a vlog vss sg13g2_buf_2")
    lines += ["vpreset preset_a 0 dc 0", "xbpreset preset preset_a vlog vss sg13g2_buf_2"]
    # restart low, preset level 0.6 V, early-flag sampler at mid-range
    lines += ["vrestart restart_a 0 dc 0", "xbrestart restart restart_a vlog vss sg13g2_buf_2"]
    for name, bit in (("vpre0", 0), ("vpre1", 0)) + tuple((f"fd{i}", int(i == 5)) for i in range(6)):
        lines.append(f"v{name} {name}_a 0 dc {vdd * bit}")
        lines.append(f"xb{name} {name} {name}_a vlog vss sg13g2_buf_2")
    for index, bit in enumerate(bits(setup.band, 6)):
        lines.append(f"vband{index} band{index}_a 0 dc {vdd * bit}")
        lines.append(f"xbband{index} band{index} band{index}_a vlog vss sg13g2_buf_2")
    return lines


def deck(setup, header, netlist, vvp, vdd, vdd33, wave_file=None, op_file=None, initial=None,
         bias=None, nodeset=None):
    """Deck text of one run of the whole synthesiser, pll_top included as written.

    With op_file, the deck is the start-state hint: an operating point with the bias block,
    regulator and divider replaced by stand-ins and vctrl held, printed to op_file. bias holds
    the bias block's own operating point for its stand-in. Otherwise the deck is the transient
    from initial (node voltages), at a fixed step, written to wave_file. nodeset (node voltages)
    seeds the operating point's search.
    """
    ports = top_ports()
    lines = ["whole synthesiser on transistors", f".include {header}"]
    if op_file:
        if bias is None:
            raise SimulationError("the start-state hint needs the bias block's operating point")
        lines += [".param vosc=" + f"{VOSC}", HINT_STANDINS, bias_standin(bias)]
    lines += [f".include {netlist}", f".include {STDCELLS}", f".include {ROOT / 'cells/coil.spice'}"]
    if not op_file:
        lines.append(f".include {ROOT / 'cells/divider.spice'}")
    lines += [f".include {TOP}" if op_file else metered_top(netlist), ""]
    lines += _sources(setup, vvp, vdd, vdd33)
    lines += ["", "** synthesiser", f"xtop {' '.join(ports)} pll_top", "",
              "** converter input", "rload outp outn 100", "cpadp outp vss 80f", "cpadn outn vss 80f",
              "", ".options method=trap"]
    if op_file:
        # An operating point ignores .ic, so a source holds vctrl (and C1 through R1)
        seeds = {node: value for node, value in (nodeset or {}).items()
                 if node not in ("xtop.vctrl", "xtop.c1")}
        items = [f"v({node})={value:.9g}" for node, value in sorted(seeds.items())]
        for index in range(0, len(items), 8):
            lines.append(".nodeset " + " ".join(items[index:index + 8]))
        lines += [f"vop_ctrl xtop.vctrl vss dc {setup.vctrl}", ".control", "set num_threads=1", "op",
                  f"print all > {op_file}", "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    start = dict(initial or {})
    start.update({"xtop.vctrl": setup.vctrl, "xtop.c1": setup.vctrl})
    items = [f"v({node})={value:.9g}" for node, value in sorted(start.items())]
    for index in range(0, len(items), 8):
        lines.append(".ic " + " ".join(items[index:index + 8]))
    step = f"{setup.step:.4e}"
    lines += [
        "",
        "** start kick",
        # A current pulse into the tank starts the oscillator. An .ic across the tank
        # would drive tens of mA through the coil at t = 0. The pulse comes at 1 ns, so
        # that the first div edge falls after the earliest reference edge the bench places.
        "ikick xtop.tankp xtop.tankn pulse(0 1m 1n 10p 10p 50p 1)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {step} {setup.stop:.6e} 0 {step}",
        f"wrdata {wave_file} v(xtop.tankp) v(xtop.tankn) v(xtop.refd) v(div) v(xtop.vctrl)"
        " v(xtop.c1) v(p0) v(p1) i(vdd) i(vdd33) v(xtop.vbg) v(xtop.vosc)"
        f" i(v.xtop.{METER})",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def regulator_deck(header, netlist, vdd33, load, op_file, held=None):
    """Operating point of the bias block and the regulator with the core's current as load.

    Each current output goes into BIAS_LOAD, or with held into a source at held[net] volts.
    """
    lines = [
        "regulator operating point",
        f".include {header}",
        f".include {netlist}",
        f"vdd33 vdd33 0 {vdd33}",
        "vvss vss 0 0",
        f"xbias vdd33 vss {' '.join(BIAS_TAPS + BIAS_CURRENTS)} bias",
    ]
    if held:
        lines += [f"vop_{net} {net} vss dc {held[net]:.9g}" for net in BIAS_CURRENTS]
    else:
        lines += [f"rop_{net} {net} vss {BIAS_LOAD:g}" for net in BIAS_CURRENTS]
    lines += ["xldo vdd33 vss vref vosc ldo", f"iload vosc vss dc {load}"]
    return "\n".join(lines + [".control", "set num_threads=1", "op", f"print all > {op_file}",
                              "quit", ".endc", ".end"]) + "\n"


def divider_deck(header, netlist, vdd, vdd33, clock, raw_file):
    """Divider alone, supplies and bias ramped from zero, settled with a static clock.

    Its last point stands in for the divider's operating point.
    """
    lines = [
        "divider start state",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/divider.spice'}",
        "vvss vss 0 0",
        f"vdd33 vdd33 0 pwl(0 0 1n {vdd33})",
        f"vdd vdd 0 pwl(0 0 1n {vdd})",
        f"vdivp divp 0 pwl(0 0 1n {clock[0]})",
        f"vdivn divn 0 pwl(0 0 1n {clock[1]})",
        "vp0 p0 0 dc 0",
        "vp1 p1 0 dc 0",
        # restart low and one reference edge, so the divider's restart flop lets the chain run
        "vrestart restart 0 dc 0",
        f"vref ref 0 pwl(0 0 4n 0 4.05n {vdd})",
    ]
    lines += [f"i{net} 0 {net} pwl(0 0 1n 100u)" for net in ("ib_div1", "ib_div2", "ib_c2c")]
    lines += [
        "xdiv vdd33 vdd vss divp divn p0 p1 ref restart div ib_div1 ib_div2 ib_c2c divider",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "tran 1p 8n 0 5p uic",
        f"write {raw_file} all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_op(path, minimum=50):
    """Node voltages, and the regulator stand-in's current, from `print all`."""
    volts = {}
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise SimulationError(f"no operating point: {err}") from err
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        try:
            number = float(value)
        except ValueError as err:
            raise SimulationError(f"unreadable operating point line: {line}") from err
        if number != number:
            raise SimulationError(f"operating point has NaN at {name}")
        if name.endswith("#branch"):
            if name.endswith("xldo.vhold#branch"):
                volts["vosc#branch"] = number
            continue
        if "#" in name:
            continue
        volts[name] = number
    if len(volts) < minimum:
        raise SimulationError(f"operating point has only {len(volts)} nodes")
    return volts


def circuit_nodes(volts, prefix=""):
    """Nodes inside the top level, renamed as the main deck sees them."""
    out = {}
    for name, value in volts.items():
        if name.endswith("#branch"):
            continue
        full = prefix + name
        if full.startswith("xtop."):
            out[full] = value
    return out


def _ngspice(deck_text, name, workdir, product):
    deck_file = workdir / f"{name}.sp"
    deck_file.write_text(deck_text)
    log_file = workdir / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_file, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=os.environ.copy())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_file, "a") as log:
        log.write(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}\n")
    text = log_file.read_text(errors="replace")
    if result.returncode != 0 or log_errors(text) or not Path(product).exists():
        raise SimulationError(f"{name}: ngspice failed, see {log_file}")


# Load of the regulator while the bias block's own operating point is found, about the
# oscillator core's current. The regulator is solved again with the core's real current.
REGULATOR_LOAD = 4.4e-3


def bias_point(workdir, header, netlist, vdd33, name, load=REGULATOR_LOAD, held=None):
    """Operating point of the bias block and regulator alone, checked, by their own net names."""
    reg_file = Path(workdir) / f"{name}_regulator.txt"
    reg_file.unlink(missing_ok=True)
    _ngspice(regulator_deck(header, netlist, vdd33, load, reg_file, held), f"{name}_regulator",
             Path(workdir), reg_file)
    volts = read_op(reg_file, minimum=10)
    check_supplies(volts)
    return volts


def bias_nodes(volts, prefix=""):
    """The bias block's own nodes and its taps, which a deck can hold while it finds its start."""
    return {prefix + node: value for node, value in volts.items()
            if node.startswith("xbias.") or node in BIAS_TAPS}


class StartState:
    """Start state of the whole synthesiser at one corner, from four hint runs.

    The bias block and regulator are solved alone, the rest of the synthesiser less its
    divider with them held at that point, then bias and regulator again on the loads and the
    core's current found there. Both of their points are checked. The divider's settled state
    does not depend on the band, so it is found once, from ramped supplies.
    """

    def __init__(self, workdir, header, netlist, vvp, vdd, vdd33):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = header, netlist
        self.vvp = cosim_path(vvp, self.workdir)
        self.vdd, self.vdd33 = vdd, vdd33
        self.divider = None
        self.hint = None

    def _regulator(self, name, load, held=None):
        return bias_point(self.workdir, self.header, self.netlist, self.vdd33, name, load, held)

    def nodes(self, setup, name):
        # The bandgap's solver fails among the other blocks at slow, but not alone.
        bias = self._regulator(f"{name}_bias", REGULATOR_LOAD)
        op_file = self.workdir / f"{name}_op.txt"
        op_file.unlink(missing_ok=True)
        # A later hint starts from the last one found: from zero, the search at a second
        # vctrl can lose itself in the core's transistors where the first one did not.
        seeds = circuit_nodes(self.hint) if self.hint else None
        _ngspice(deck(setup, self.header, self.netlist, self.vvp, self.vdd, self.vdd33, op_file=op_file,
                      bias=bias, nodeset=seeds), f"{name}_op", self.workdir, op_file)
        hint = read_op(op_file)
        self.hint = hint
        start = {node: value for node, value in circuit_nodes(hint).items()
                 if not node.startswith(("xtop.xbias.", "xtop.xldo.", "xtop.xdiv."))}
        held = {net: hint[f"xtop.{net}"] for net in BIAS_CURRENTS}
        regulator = circuit_nodes(self._regulator(name, -hint["vosc#branch"], held), "xtop.")
        start.update({node: value for node, value in regulator.items()
                      if node.startswith(("xtop.xbias.", "xtop.xldo."))})
        start.update({f"xtop.{net}": regulator[f"xtop.{net}"] for net in BIAS_TAPS + ("vosc",)})
        if self.divider is None:
            raw_file = self.workdir / "divider.raw"
            _ngspice(divider_deck(self.header, self.netlist, self.vdd, self.vdd33,
                                  (hint["xtop.divp"], hint["xtop.divn"]), raw_file),
                     "divider", self.workdir, raw_file)
            try:
                state = read_raw(raw_file)
            except WaveError as err:
                raise SimulationError(str(err)) from err
            self.divider = {"xtop." + node: float(values[-1]) for node, values in state.items()
                            if node.startswith("xdiv.")}
            self.divider["div"] = float(state["div"][-1])
        start.update(self.divider)
        return start


def run(setup, name, state):
    """Runs one transient of the whole synthesiser from its start state.

    Returns the waveforms with supply currents as drawn, and the CPU seconds of ngspice.
    """
    start = state.nodes(setup, name)
    wave_file = state.workdir / f"{name}.txt"
    _ngspice(deck(setup, state.header, state.netlist, state.vvp, state.vdd, state.vdd33, wave_file,
                  initial=start), name, state.workdir, wave_file)
    waves = read_wrdata(wave_file, SAVED)
    check_held(waves, ("vbg", "vosc"))
    waves["i_vdd"] = -waves["i_vdd"]
    waves["i_vdd33"] = -waves["i_vdd33"]
    return waves


COSIM_FAILURES = ("unable to open input file", "mismatched xspice/co-simulator")


def log_errors(text):
    """Log lines that report an error, a failed analysis or a co-simulator that did not start."""
    keep = [line for line in text.splitlines()
            if line.lower().startswith("error") or "simulation(s) aborted" in line
            or any(failure in line.lower() for failure in COSIM_FAILURES)]
    return "\n".join(keep)


def unwarped(frequency, step):
    """Oscillator frequency that a fixed trapezoidal step shows as frequency.

    A step h turns the phase by 2 atan(w h / 2) instead of w h, which lowers an oscillator by
    about (pi f h)^2 / 3, 4.2 MHz at 3.7 GHz and 5 ps. That moves a preset found on the true
    tuning curve by a third of a volt.
    """
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))


def oscillator_edges(waves):
    """Rising zero crossings of the differential tank voltage."""
    return lm.crossings(waves["time"], waves["tankp"] - waves["tankn"], 0.0, rising=True, name="tank")


def frequency(waves, t_start, t_stop=None):
    """Mean oscillator frequency between t_start and t_stop."""
    edges = oscillator_edges(waves)
    edges = edges[edges > t_start]
    if t_stop is not None:
        edges = edges[edges < t_stop]
    if edges.size < 10:
        raise lm.MeasureError(f"{edges.size} oscillator cycles after {t_start:.3e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def rising(waves, name, vdd):
    return lm.crossings(waves["time"], waves[name], vdd / 2, rising=True, name=name)


def expected_moduli(waves, t_div, vdd):
    """Modulus of each divided period from the bits present at its opening div edge.

    The divider samples p1 and p0 about 2 ns after the div edge that opens a
    period, so the bits are read 1.5 ns after it.
    """
    t = waves["time"]
    out = []
    for edge in t_div[:-1]:
        p1 = np.interp(edge + 1.5e-9, t, waves["p1"]) > vdd / 2
        p0 = np.interp(edge + 1.5e-9, t, waves["p0"]) > vdd / 2
        out.append(lm.modulus(p1, p0))
    return np.array(out)

