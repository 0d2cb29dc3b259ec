"""Decks of the whole synthesiser on transistors, with pll_sdm co-simulated."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pll import loop_measure as lm
from pll.model import read_raw
from pll.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TREF = 8e-9
EDGE = 30e-12
BENCH_NODES = {"vdd", "vdd33", "vss", "vlog", "refsrc", "refin", "ref", "rst_n", "div", "p0", "p1",
               "preset"} | {f"code{i}" for i in range(10)} | {f"band{i}" for i in range(6)} | {
               f"icp{i}" for i in range(5)}
VOSC = 2.4
SAVED = ["tankp", "tankn", "refd", "div", "vctrl", "c1", "p0", "p1", "i_vdd", "i_vdd33"]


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
    reset_release: float = 1.0    # s; past the stop time keeps pll_sdm in reset
    icp_on: float = 0.0           # s; the pump's code is 0 before this time
    stop: float = 30e-9
    max_step: float = 4e-12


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


# Orders in which the top level's instances are written. The solver's search for the
# operating point depends on the element order: the first order converged where that of
# cells/pll_top.spice failed, and an operating point that fails is tried in the next one.
ORDERS = [
    ["xdtc", "xpfd", "xcp", "xbias", "xlpf", "xldo", "xcoil", "xcore", "xbank", "xvbuf", "xdiv", "xout"],
    ["xbias", "xldo", "xcoil", "xcore", "xbank", "xvbuf", "xdiv", "xout", "xdtc", "xpfd", "xcp", "xlpf"],
    ["xcoil", "xcore", "xbank", "xvbuf", "xdiv", "xout", "xdtc", "xpfd", "xcp", "xlpf", "xldo", "xbias"],
]
ORDER = ORDERS[0]


def top_instances(with_divider, vosc=None, order=ORDER):
    """Instance lines of pll_top, flattened into the deck with the top level's net names.

    Without the divider (for the operating point) its inputs get stand-in loads: the
    divider's latch loops have no operating point that the solver reaches. With vosc,
    the regulator is replaced by a source of that voltage, because the solver does not
    find the operating point of the regulator loaded by the oscillator core either.
    """
    text = (ROOT / "cells/pll_top.spice").read_text()
    body, wires = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        name = words[0].lower()
        if name.startswith("xw_"):
            wires.append(line)
        else:
            body[name] = line
    missing = set(order) ^ set(body)
    if missing:
        raise SimulationError(f"pll_top instances differ from the deck's list: {sorted(missing)}")
    lines = []
    for name in order:
        if name == "xldo" and vosc is not None:
            lines.append(f"vldoop vosc vss dc {vosc}")
            continue
        if name == "xdiv" and not with_divider:
            lines += ["vdivop div 0 dc 0", "rop_divp divp vdd33 1k", "rop_divn divn vdd33 1k",
                      "rop_div1 ib_div1 vss 7k", "rop_div2 ib_div2 vss 7k", "rop_c2c ib_c2c vss 7k"]
            continue
        lines.append(body[name])
    return lines + wires


def operating_point(op_file):
    """Control lines that print every node of an operating point to op_file."""
    return [".control", "set num_threads=1", "op", f"print all > {op_file}", "quit", ".endc", ".end"]


def regulator_deck(header, netlist, vdd33, load, op_file):
    """Operating point of the bias block and the regulator with the core's current as load."""
    lines = [
        "regulator operating point",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f"vdd33 vdd33 0 {vdd33}",
        "vvss vss 0 0",
        "xbias vdd33 vss vbg vref vb1 vb2 vb3 vpre ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias",
    ]
    lines += [f"rop_{net} {net} vss 7k" for net in ("ib_cp", "ib_vco", "ib_buf", "ib_div1", "ib_div2",
                                                      "ib_c2c", "ib_out")]
    lines += ["xldo vdd33 vss vref vosc ldo", f"iload vosc vss dc {load}"]
    return "\n".join(lines + operating_point(op_file)) + "\n"


def divider_deck(header, netlist, vdd, vdd33, clock, raw_file):
    """Divider alone, supplies and bias ramped from zero, settled with a static clock.

    Its last point stands in for the divider's operating point.
    """
    lines = [
        "divider start state",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'cells/divider.spice'}",
        "vvss vss 0 0",
        f"vdd33 vdd33 0 pwl(0 0 1n {vdd33})",
        f"vdd vdd 0 pwl(0 0 1n {vdd})",
        f"vdivp divp 0 pwl(0 0 1n {clock[0]})",
        f"vdivn divn 0 pwl(0 0 1n {clock[1]})",
        "vp0 p0 0 dc 0",
        "vp1 p1 0 dc 0",
    ]
    lines += [f"i{net} 0 {net} pwl(0 0 1n 100u)" for net in ("ib_div1", "ib_div2", "ib_c2c")]
    lines += [
        "xdiv vdd33 vdd vss divp divn p0 p1 div ib_div1 ib_div2 ib_c2c divider",
        ".options method=trap",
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


def deck(setup, header, netlist, vvp, vdd, vdd33, wave_file, op_file=None, initial=None, order=ORDER):
    """Deck text of one transistor run of the whole synthesiser.

    With op_file, the deck is the operating point of everything but the divider, printed
    to op_file. With initial (a dict of node voltages from such a run), the transient
    starts from those voltages without an operating point of its own.
    """
    lines = [
        "whole synthesiser on transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'cells/coil.spice'}",
        f".include {ROOT / 'cells/divider.spice'}",
        "",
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
    for index, bit in enumerate(bits(setup.band, 6)):
        lines.append(f"vband{index} band{index}_a 0 dc {vdd * bit}")
        lines.append(f"xbband{index} band{index} band{index}_a vlog vss sg13g2_buf_2")
    lines += ["", "** synthesiser"]
    lines += top_instances(with_divider=op_file is None, vosc=VOSC if op_file else None, order=order)
    lines += [
        "",
        "** converter input",
        "rload outp outn 100",
        "cpadp outp vss 80f",
        "cpadn outn vss 80f",
        "",
        "** start state",
        ".options method=trap",
    ]
    if op_file:
        # An operating point ignores .ic, so a source holds vctrl (and C1 through R1)
        lines.append(f"vop_ctrl vctrl vss dc {setup.vctrl}")
        return "\n".join(lines + operating_point(op_file)) + "\n"
    start = dict(initial or {})
    start.update({"vctrl": setup.vctrl, "xlpf.mid": setup.vctrl})
    items = [f"v({node})={value:.9g}" for node, value in sorted(start.items())]
    for index in range(0, len(items), 8):
        lines.append(".ic " + " ".join(items[index:index + 8]))
    lines += [
        "",
        "** start kick",
        # A current pulse into the tank starts the oscillator. An .ic across the tank
        # would drive tens of mA through the coil at t = 0.
        "ikick tankp tankn pulse(0 1m 10p 10p 10p 50p 1)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {setup.stop:.6e} 0 {setup.max_step:.3e}",
        f"wrdata {wave_file} v(tankp) v(tankn) v(refd) v(div) v(vctrl)"
        " v(xlpf.mid) v(p0) v(p1) i(vdd) i(vdd33)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_op(path, minimum=50):
    """Node voltages of the circuit, and the regulator stand-in's current, from `print all`."""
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
        if name != "vldoop#branch" and ("#" in name or name in BENCH_NODES or name.endswith(("_a", "_d"))):
            continue
        try:
            volts[name] = float(value)
        except ValueError as err:
            raise SimulationError(f"unreadable operating point line: {line}") from err
    if len(volts) < minimum:
        raise SimulationError(f"operating point has only {len(volts)} nodes")
    if any(value != value for value in volts.values()):
        raise SimulationError("operating point has NaN nodes")
    return volts


def _ngspice(deck_text, name, workdir, product):
    deck_file = workdir / f"{name}.sp"
    deck_file.write_text(deck_text)
    log_file = workdir / f"{name}.log"
    with open(log_file, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=os.environ.copy())
    text = log_file.read_text(errors="replace")
    if result.returncode != 0 or _errors_only(text) or not product.exists():
        raise SimulationError(f"{name}: ngspice failed, see {log_file}")


def run(setup, name, workdir, header, netlist, vvp, vdd, vdd33):
    """Runs one deck from the operating point of all but the divider.

    Returns the waveforms with supply currents as drawn.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    op_file = workdir / f"{name}_op.txt"
    for attempt, order in enumerate(ORDERS):
        op_file.unlink(missing_ok=True)
        try:
            _ngspice(deck(setup, header, netlist, vvp, vdd, vdd33, None, op_file=op_file, order=order),
                     f"{name}_op{attempt}", workdir, op_file)
            break
        except SimulationError:
            if attempt == len(ORDERS) - 1:
                raise
    start = read_op(op_file)
    load = -start.pop("vldoop#branch")
    reg_file = workdir / f"{name}_regulator.txt"
    _ngspice(regulator_deck(header, netlist, vdd33, load, reg_file), f"{name}_regulator", workdir,
             reg_file)
    regulator = read_op(reg_file, minimum=10)
    start.update({node: value for node, value in regulator.items() if node.startswith("xldo.")})
    start["vosc"] = regulator["vosc"]
    raw_file = workdir / f"{name}_divider.raw"
    _ngspice(divider_deck(header, netlist, vdd, vdd33, (start["divp"], start["divn"]), raw_file),
             f"{name}_divider", workdir, raw_file)
    divider = read_raw(raw_file)
    start.update({node: float(values[-1]) for node, values in divider.items()
                  if node.startswith("xdiv.")})
    wave_file = workdir / f"{name}.txt"
    _ngspice(deck(setup, header, netlist, vvp, vdd, vdd33, wave_file, initial=start),
             name, workdir, wave_file)
    waves = read_wrdata(wave_file, SAVED)
    waves["i_vdd"] = -waves["i_vdd"]
    waves["i_vdd33"] = -waves["i_vdd33"]
    return waves


def _errors_only(text):
    """Log lines that report an error or a failed analysis."""
    keep = [line for line in text.splitlines()
            if line.lower().startswith("error") or "simulation(s) aborted" in line]
    return "\n".join(keep)


def oscillator_edges(waves):
    """Rising zero crossings of the differential tank voltage."""
    return lm.crossings(waves["time"], waves["tankp"] - waves["tankn"], 0.0, rising=True, name="tank")


def frequency(waves, t_start):
    """Mean oscillator frequency after t_start."""
    edges = oscillator_edges(waves)
    edges = edges[edges > t_start]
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
