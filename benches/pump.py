#!/usr/bin/env python3
"""Pump bench: detector, pump and filter at one corner."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from pll import pump_measure  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VCTRL = [0.3, 0.45, 0.6, 0.75, 0.9]
FULL_CODE = 31

# reference timing, s
TREF = 8e-9
FIRST_EDGE = 4e-9
EDGE = 30e-12

# main transient: preset from the 0.9 V tap to the 0.6 V tap, release, charge staircase, icp change
TAPS = ("vpre_low", "vpre", "vpre_high")
TAP_VOLTS = (0.3, 0.6, 0.9)
PRESET_ON = 10e-9
PRESET_EDGE = 98e-9
RELEASE_CYCLE = 2
RELEASE_ERROR = 50e-12
STAIRCASE = [0, 0, 100, 100, 0, -100, -100, 0, 50, 50, -50, -50, 10, 10, -10, -10, 0, 0]
CODE_BEFORE, CODE_AFTER = 16, 22
HOP_ERROR = 50e-12
SIX = 6

# preset run: each vpre code entered from the one before (0.6 to 0.3, 0.3 to 0.9, 0.9 to 0.6 V)
PRESET_CODES = (0, 1, 2, 0)
CODE_TAP = {0: "vpre", 1: "vpre_low", 2: "vpre_high", 3: "vpre_high"}
PRESET_START = 20e-9
PRESET_HOLD = 150e-9
PRESET_TAIL = 5e-9
# 1% of the 0.6 V span of the KVCO races
PRESET_TOLERANCE = 5e-3

# in-window sweep: a shorter period, since only the detector runs
WINDOW_PERIOD = 4e-9
WINDOW_STEP = 20
WINDOW_MAX = 700


def deck_head(title, header, netlist, add_stdcells, bias=True):
    lines = [title, f".include {header}", f".include {netlist}"]
    if add_stdcells:
        lines.append(f".include {os.path.expandvars(STDCELLS)}")
    lines += [
        "",
        "** supply and bias",
        "Vdd vdd 0 {vdd}",
    ]
    if bias:
        lines.append("Iib vdd ib_cp 25u  $ the bias block's pump current")
    return lines


def preset_taps():
    """The bias block's preset levels, as sources behind 10 kohm."""
    lines = []
    for tap, volts in zip(TAPS, TAP_VOLTS):
        lines += [f"V{tap} {tap}_src 0 {volts}", f"R{tap} {tap}_src {tap} 10k"]
    return lines


def logic_input(name, level_or_pwl):
    """A bench logic level through 50 ohm and a kit buffer, as the logic drives it."""
    return [
        f"V{name} {name}_src 0 {level_or_pwl}",
        f"R{name} {name}_src {name}_in 50",
        f"X{name}buf {name} {name}_in vdd 0 sg13g2_buf_2",
    ]


def detector_controls(flag_code=32):
    """restart low and the early flag's sampler delay code, through kit buffers."""
    lines = logic_input("restart", "0")
    for bit in range(6):
        lines += logic_input(f"fd{bit}", "{vdd}" if (flag_code >> bit) & 1 else "0")
    return lines


def code_inputs(code_of_time):
    """icp bit drivers; code_of_time is a list of (time, code) steps."""
    lines = []
    for bit in range(5):
        levels = ["{vdd}" if pump_measure.code_bits(code)[bit] else "0" for _, code in code_of_time]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(code_of_time)):
            time = code_of_time[index][0]
            points.append(f"{time:.6g} {levels[index - 1]} {time + EDGE:.6g} {levels[index]}")
        lines += logic_input(f"icp{bit}", f"pwl({' '.join(points)})")
    return lines


def dc_deck(folder, header, netlist, add_stdcells, codes):
    lines = deck_head("pump bench, currents against code and vctrl", header, netlist, add_stdcells)
    lines += preset_taps() + ["Vctrl vctrl 0 0.6", ""]
    lines += ["** controls"]
    for name in ("up", "upb", "dn", "dnb", "preset", "vpre0", "vpre1"):
        lines += logic_input(name, "0")
    for bit in range(5):
        lines += logic_input(f"icp{bit}", "0")
    lines += [
        "",
        "** pump and filter",
        f"Xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre0 vpre1 {' '.join(TAPS)} ib_cp vctrl c1 cp",
        "Xlpf vctrl c1 0 lpf",
        "",
        ".control",
        "set num_threads=1",
    ]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    step = VCTRL[1] - VCTRL[0]
    for code in codes:
        for bit, level in enumerate(pump_measure.code_bits(code)):
            lines.append(f"alter Vicp{bit} dc = {vdd if level else 0}")
        # The matching loop holds dump at vctrl, which needs both sides to idle there,
        # so the down current is taken as the up current less the both-on current.
        for state, (up, dn) in (("up", (1, 0)), ("both", (1, 1))):
            lines += [
                f"alter Vup dc = {vdd * up}", f"alter Vupb dc = {vdd * (1 - up)}",
                f"alter Vdn dc = {vdd * dn}", f"alter Vdnb dc = {vdd * (1 - dn)}",
                f"dc Vctrl {VCTRL[0]} {VCTRL[-1] + step / 2:.4g} {step:.4g}",
                f"wrdata dc_{code}_{state}.dat i(Vctrl) v(xcp.src)",
            ]
    lines += [".endc", ".end"]
    path = folder / "pump_dc.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def edge_times(errors, first=FIRST_EDGE, period=TREF):
    """Reference and div rising edges for a list of per-cycle errors (s)."""
    ref = first + period * np.arange(len(errors))
    return ref, ref + np.asarray(errors)


def clock_pwl(rising, period=TREF, vdd_token="{vdd}"):
    points = ["0 0"]
    for edge in rising:
        fall = edge + period / 2
        points.append(f"{edge:.6g} 0 {edge + EDGE:.6g} {vdd_token} {fall:.6g} {vdd_token} {fall + EDGE:.6g} 0")
    return f"pwl({' '.join(points)})"


def main_errors():
    errors = [0.0] * RELEASE_CYCLE + [RELEASE_ERROR] * SIX
    errors += [step * 1e-12 for step in STAIRCASE]
    errors += [HOP_ERROR] * SIX
    return errors


def main_deck(folder, header, netlist, add_stdcells):
    errors = main_errors()
    ref, div = edge_times(errors, PRESET_EDGE)
    release = ref[RELEASE_CYCLE] - TREF / 2
    hop_cycle = RELEASE_CYCLE + SIX + len(STAIRCASE)
    hop = ref[hop_cycle] - TREF / 2
    stop = ref[-1] + TREF - 1e-9
    lines = deck_head("pump bench, preset, charge per cycle and icp change", header, netlist, add_stdcells)
    lines += preset_taps() + ["", "** reference and divider"]
    lines += [f"Vrefd refd_src 0 {clock_pwl(ref)}", "Rrefd refd_src refd_in 50",
              "Xrefdbuf refd refd_in vdd 0 sg13g2_buf_2"]
    lines += [f"Vdiv div_src 0 {clock_pwl(div)}", "Rdiv div_src div_in 50",
              "Xdivbuf div div_in vdd 0 sg13g2_buf_2", ""]
    lines += ["** controls"]
    lines += logic_input("preset", f"pwl(0 {{vdd}} 2n {{vdd}} {2e-9 + EDGE:.4g} 0 {PRESET_ON:.4g} 0 "
                                   f"{PRESET_ON + EDGE:.4g} {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)")
    lines += code_inputs([(0.0, CODE_BEFORE), (hop, CODE_AFTER)])
    lines += logic_input("vpre0", "0")
    lines += logic_input("vpre1", f"pwl(0 {{vdd}} 4n {{vdd}} {4e-9 + EDGE:.4g} 0)")
    lines += [
        "",
        "** detector, pump and filter",
        "Xpfd vdd 0 refd div up upb dn dnb early inwin restart fd0 fd1 fd2 fd3 fd4 fd5 pfd",
        *detector_controls(),
        f"Xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre0 vpre1 {' '.join(TAPS)} ib_cp vctrl_cp c1 cp",
        "Vmeas vctrl_cp vctrl 0",
        "Xlpf vctrl c1 0 lpf",
        "XCvco vctrl 0 cap_cmim w=7.5u l=7.5u  $ varactor bias network of vco_bank, estimated",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save i(Vmeas) vctrl c1 refd div",
        f"tran 10p {stop:.6g} 0 50p",
        "wrdata pump_main.dat i(Vmeas) v(vctrl) v(c1) v(refd) v(div)",
        ".endc",
        ".end",
    ]
    path = folder / "pump_main.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, errors, release, hop, hop_cycle


def preset_deck(folder, header, netlist, add_stdcells):
    """The preset select stepped through its codes with the bias block's own taps."""
    switches = PRESET_START + PRESET_HOLD * np.arange(len(PRESET_CODES) - 1)
    stop = switches[-1] + PRESET_HOLD
    lines = deck_head("pump bench, preset levels and settling", header, netlist, add_stdcells, bias=False)
    lines += [
        "Vdd33 vdd33 0 {vdd33}",
        "Xbias vdd33 0 vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c"
        " ib_out bias",
        "",
        "** receivers of the other bias outputs",
    ]
    lines += [f"V{net} {net} 0 0.8" for net in ("ib_vco", "ib_buf", "ib_div1", "ib_div2", "ib_c2c", "ib_out")]
    lines += ["", "** controls"]
    for name in ("up", "dn"):
        lines += logic_input(name, "0")
    for name in ("upb", "dnb", "preset"):
        lines += logic_input(name, "{vdd}")
    lines += code_inputs([(0.0, CODE_BEFORE)])
    for bit in range(2):
        points, level = [f"0 {{vdd}}" if (PRESET_CODES[0] >> bit) & 1 else "0 0"], (PRESET_CODES[0] >> bit) & 1
        for time, code in zip(switches, PRESET_CODES[1:]):
            new = (code >> bit) & 1
            points.append(f"{time:.6g} {'{vdd}' if level else 0} {time + EDGE:.6g} {'{vdd}' if new else 0}")
            level = new
        lines += logic_input(f"vpre{bit}", f"pwl({' '.join(points)})")
    lines += [
        "",
        "** pump and filter",
        f"Xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre0 vpre1 {' '.join(TAPS)} ib_cp vctrl c1 cp",
        "Xlpf vctrl c1 0 lpf",
        "XCvco vctrl 0 cap_cmim w=7.5u l=7.5u  $ varactor bias network of vco_bank, estimated",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save vctrl c1 vpre_low vpre vpre_high",
        f"tran 10p {stop:.6g} 0 100p",
        "wrdata pump_preset.dat v(vctrl) v(c1) v(vpre_low) v(vpre) v(vpre_high)",
        ".endc",
        ".end",
    ]
    path = folder / "pump_preset.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, switches


def window_errors():
    """Errors of both signs in turn, fine near zero for the early flag's offset."""
    errors = [0.0]
    for step in [5, 10, 15, 20, 30, 40] + list(range(60, WINDOW_MAX + 1, WINDOW_STEP)):
        errors += [step * 1e-12, -step * 1e-12]
    return errors


def window_deck(folder, header, netlist, add_stdcells):
    errors = window_errors()
    ref, div = edge_times(errors, period=WINDOW_PERIOD)
    stop = ref[-1] + WINDOW_PERIOD + 0.5e-9
    lines = deck_head("pump bench, early and in-window flags", header, netlist, add_stdcells, bias=False)
    # The flip-flops have no operating point of their own at every corner, so the
    # supply ramps from zero before the first edge.
    lines = [line.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 pwl(0 0 2n {vdd})") for line in lines]
    lines += [""]
    lines += [f"Vrefd refd_src 0 {clock_pwl(ref, WINDOW_PERIOD)}", "Rrefd refd_src refd_in 50",
              "Xrefdbuf refd refd_in vdd 0 sg13g2_buf_2"]
    lines += [f"Vdiv div_src 0 {clock_pwl(div, WINDOW_PERIOD)}", "Rdiv div_src div_in 50",
              "Xdivbuf div div_in vdd 0 sg13g2_buf_2", ""]
    lines += [
        "",
        "** detector, loaded by the pump's input gates and the logic",
        "Xpfd vdd 0 refd div up upb dn dnb early inwin restart fd0 fd1 fd2 fd3 fd4 fd5 pfd",
        *detector_controls(),
        "Xupload upload up vdd vdd 0 sg13g2_nand2_1",
        "Xupbload upbload upb 0 vdd 0 sg13g2_nor2_2",
        "Xdnload dnload dn vdd vdd 0 sg13g2_nand2_1",
        "Xdnbload dnbload dnb 0 vdd 0 sg13g2_nor2_2",
        "Xearlyload earlyq early vdd 0 sg13g2_buf_1",
        "Xinwinload inwinq inwin vdd 0 sg13g2_buf_1",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save refd div early inwin",
        f"tran 10p {stop:.6g} 0 10p uic",
        "wrdata pump_window.dat v(refd) v(div) v(early) v(inwin)",
        ".endc",
        ".end",
    ]
    path = folder / "pump_window.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, errors


def ngspice(deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log, notes = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as out, open(notes, "w") as err:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    both = text + notes.read_text(errors="replace")
    if code != 0 or "rror" in both or "aborted" in both:
        raise RuntimeError(f"ngspice failed on {deck.name}, see {log} and {notes}")
    return text, cpu


def read_dc(folder, codes):
    rows, drops = [], {}
    for code in codes:
        sides = {}
        for state in ("up", "both"):
            waves = pump_measure.read_columns(folder / f"dc_{code}_{state}.dat", ["i", "src"])
            if not np.allclose(waves["time"], VCTRL, atol=1e-6):
                raise ValueError(f"code {code}: the sweep is not at {VCTRL}")
            sides[state] = waves
        for index, volts in enumerate(VCTRL):
            up = sides["up"]["i"][index]
            down = up - sides["both"]["i"][index]
            drops[(code, volts)] = sides["up"]["src"][index] - volts
            rows.append((code, volts, up, down))
    return rows, drops


def crossings(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def check_edges(waves, ref, vdd):
    """Every planned edge must reach the detector, within one time step."""
    for name, planned in (("refd", ref), ("div", None)):
        found = crossings(waves["time"], waves[name], vdd / 2)
        if len(found) != len(ref):
            raise ValueError(f"{len(found)} {name} edges at the detector, {len(ref)} planned")
        if planned is not None and np.max(np.abs(found - planned - np.median(found - planned))) > 60e-12:
            raise ValueError(f"{name} edges do not follow the planned reference")
    return np.median(crossings(waves["time"], waves["refd"], vdd / 2) - ref)


def early_offset(errors, early):
    """Error at which the early flag changes from low to high; it must change once."""
    order = np.argsort(errors)
    errors, early = np.asarray(errors)[order], np.asarray(early)[order]
    changes = np.nonzero(early[1:] != early[:-1])[0]
    if changes.size != 1 or early[0] or not early[-1]:
        raise ValueError("early flag does not change once from low to high across the sweep")
    return 0.5 * (errors[changes[0]] + errors[changes[0] + 1])


# every carry of the sampler code
SWEEP_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 31, 32, 33, 39, 40, 47, 48, 55, 56, 62, 63)


def flag_sweep():
    """Sampler delay at every carry, then the early flag's threshold found by sweeping the
    error at code 32 coarsely and at codes 0, 31, 32 and 63 finely."""
    corner = blocks.corner_from_env()
    cpu = 0.0
    delays = blocks.detector_run(corner, codes=SWEEP_CODES, name="flag_delays")
    cpu += delays["cpu_s"]
    rise, steps = delays["rise_ps"], delays["steps_ps"]
    print("sampler threshold from code 32's, ps: " + ", ".join(f"{c} {v:+.2f}" for c, v in rise.items()))
    print("steps, ps: " + ", ".join(f"{c - 1}-{c} {v:.2f}" for c, v in steps.items()))
    print(f"flag_delay_span_ps = {rise[63] - rise[0]:.2f}")
    print(f"flag_delay_step_min_ps = {min(steps.values()):.2f}")
    print(f"flag_delay_step_max_ps = {max(steps.values()):.2f}")
    print(f"flag_delay_monotonic = {int(delays['monotonic'])}")

    coarse = list(np.arange(-20, 81, 4) * 1e-12)
    found = blocks.detector_run(corner, codes=(31, 32), sweep={32: coarse}, name="flag_coarse")
    cpu += found["cpu_s"]
    centre = found["thresholds_ps"][32]
    fine = {}
    for code in (0, 31, 32, 63):
        guess = centre + rise[code]
        fine[code] = list((np.round(guess) + np.arange(-5, 6)) * 1e-12)
    found = blocks.detector_run(corner, codes=(31, 32), sweep=fine, name="flag_fine")
    cpu += found["cpu_s"]
    thresholds = found["thresholds_ps"]
    for code, value in thresholds.items():
        print(f"flag_threshold_code{code}_ps = {value:.1f}")
    print(f"flag_span_ps = {thresholds[63] - thresholds[0]:.1f}")
    print(f"flag_below_32_ps = {thresholds[32] - thresholds[0]:.1f}")
    print(f"flag_above_32_ps = {thresholds[63] - thresholds[32]:.1f}")
    print(f"flag_step_31_32_ps = {thresholds[32] - thresholds[31]:.1f}")
    return cpu


def main():
    start = resource.getrusage(resource.RUSAGE_SELF)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text(errors="replace") + Path(netlist).read_text(errors="replace")
    add_stdcells = "sg13g2_stdcell" not in text
    for cell in ("pfd", "cp", "lpf", "bias"):
        if f".subckt {cell} " not in text.lower():
            print(f"{cell} is not in the netlist", file=sys.stderr)
            return 1

    codes = pump_measure.calibration_codes()
    cpu_total = 0.0
    failed = False
    print(f"corner {corner}: schematic, pump bench; codes {codes[0]} to {codes[-1]} from the gain calibration")

    # currents against code and vctrl
    try:
        _, cpu = ngspice(dc_deck(folder, header, netlist, add_stdcells, codes + [FULL_CODE]))
        cpu_total += cpu
        rows, drops = read_dc(folder, codes + [FULL_CODE])
        judged = [row for row in rows if row[0] in codes]
        error, mismatch = pump_measure.current_errors(judged)
        for code in codes + [FULL_CODE]:
            cells = [f"{volts:.2f} V {100 * (up / (code * 25e-6) - 1):+.1f}/{100 * (down / (code * 25e-6) - 1):+.1f}"
                     for c, volts, up, down in rows if c == code]
            print(f"code {code:2d}, up/dn error %: " + ", ".join(cells))
        print(f"icp_error_pct = {error:.2f}")
        print(f"icp_mismatch_pct = {mismatch:.2f}")
        print(f"switch_drop_code31_mv = {1e3 * drops[(FULL_CODE, VCTRL[-1])]:.1f}")
    except (RuntimeError, ValueError) as problem:
        print(f"currents: {problem}", file=sys.stderr)
        failed = True

    # preset, charge per cycle, icp change
    try:
        deck, errors, release, hop, hop_cycle = main_deck(folder, header, netlist, add_stdcells)
        _, cpu = ngspice(deck)
        cpu_total += cpu
        waves = pump_measure.read_columns(folder / "pump_main.dat", ["i", "vctrl", "c1", "refd", "div"])
        ref, _ = edge_times(errors, PRESET_EDGE)
        ref = ref + check_edges(waves, ref, vdd)
        windows = np.append(ref - 2e-9, ref[-1] + TREF - 2e-9)
        charges = pump_measure.cycle_charges(waves["time"], waves["i"], windows)

        # the release must find vctrl and C1 at the 0.6 V tap, entered from 0.9 V
        [(settle, level)] = pump_measure.preset_steps(waves["time"], [waves["vctrl"], waves["c1"]], [PRESET_ON],
                                                      [release], PRESET_TOLERANCE, PRESET_TAIL)
        print(f"preset before release: {1e9 * settle:.1f} ns to {level:.4f} V")

        stair = slice(RELEASE_CYCLE + SIX, RELEASE_CYCLE + SIX + len(STAIRCASE))
        stair_errors = np.array(STAIRCASE) * 1e-12
        # each error is held for two cycles and the second one is fitted
        steady = np.array([k > 0 and STAIRCASE[k] == STAIRCASE[k - 1] for k in range(len(STAIRCASE))])
        i_up, i_down, offset = pump_measure.fit_charge(stair_errors[steady], charges[stair][steady])
        for step, charge in zip(STAIRCASE, charges[stair]):
            print(f"  error {step:+4d} ps: {1e15 * charge:+8.2f} fC")
        print(f"charge_slope_up_ua = {1e6 * i_up:.1f}")
        print(f"charge_slope_dn_ua = {1e6 * i_down:.1f}")
        print(f"charge_offset_fc = {1e15 * offset:.2f}")

        release_q = charges[RELEASE_CYCLE:RELEASE_CYCLE + SIX]
        hop_q = charges[hop_cycle:hop_cycle + SIX]
        print("release charges fC: " + " ".join(f"{1e15 * q:.1f}" for q in release_q)
              + f" (code {CODE_BEFORE}, {1e12 * RELEASE_ERROR:.0f} ps)")
        print("icp change charges fC: " + " ".join(f"{1e15 * q:.1f}" for q in hop_q)
              + f" (code {CODE_BEFORE} to {CODE_AFTER}, {1e12 * HOP_ERROR:.0f} ps)")
        print(f"turn_on_release_fc = {1e15 * (release_q[0] - release_q[3:].mean()):.2f}")
        print(f"turn_on_icp_fc = {1e15 * (hop_q[0] - hop_q[3:].mean()):.2f}")
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"charge: {problem}", file=sys.stderr)
        failed = True

    # preset levels and settling
    try:
        deck, switches = preset_deck(folder, header, netlist, add_stdcells)
        _, cpu = ngspice(deck)
        cpu_total += cpu
        waves = pump_measure.read_columns(folder / "pump_preset.dat", ["vctrl", "c1"] + list(TAPS))
        steps = pump_measure.preset_steps(waves["time"], [waves["vctrl"], waves["c1"]], switches,
                                          switches + PRESET_HOLD, PRESET_TOLERANCE, PRESET_TAIL)
        for before, code, switch, (settle, level) in zip(PRESET_CODES, PRESET_CODES[1:], switches, steps):
            tap = CODE_TAP[code]
            tap_volts = np.interp(switch + PRESET_HOLD, waves["time"], waves[tap])
            print(f"preset code {code} from code {before}: vctrl and C1 within {1e3 * PRESET_TOLERANCE:.0f} mV "
                  f"in {1e9 * settle:.1f} ns, at {level:.4f} V, {1e3 * (level - tap_volts):+.1f} mV from {tap}")
            print(f"preset_settle_ns = {1e9 * settle:.1f}")
            print(f"preset_level_v = {level:.4f}")
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"preset: {problem}", file=sys.stderr)
        failed = True

    # early and in-window flags
    try:
        deck, errors = window_deck(folder, header, netlist, add_stdcells)
        _, cpu = ngspice(deck)
        cpu_total += cpu
        waves = pump_measure.read_columns(folder / "pump_window.dat", ["refd", "div", "early", "inwin"])
        ref, _ = edge_times(errors, period=WINDOW_PERIOD)
        ref = ref + check_edges(waves, ref, vdd)
        sample = ref + WINDOW_PERIOD - 0.5e-9
        inwin, undecided_inwin = pump_measure.logic_at(waves["time"], waves["inwin"], sample, vdd, True)
        early, undecided_early = pump_measure.logic_at(waves["time"], waves["early"], sample, vdd, True)
        print(f"undecided samples: inwin {undecided_inwin}, early {undecided_early}")
        lag, lead = pump_measure.window_sides(np.array(errors), inwin)
        print(f"inwin_lag_ps = {1e12 * lag:.0f}")
        print(f"inwin_lead_ps = {1e12 * lead:.0f}")
        print(f"early_offset_ps = {1e12 * early_offset(errors, early):.1f}")
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"flags: {problem}", file=sys.stderr)
        failed = True

    # early flag against its sampler code, a design run (FLAG_SWEEP=1, about 8 CPU minutes)
    if os.environ.get("FLAG_SWEEP") == "1":
        try:
            cpu_total += flag_sweep()
        except (blocks.BlockError, OSError) as problem:
            print(f"flag sweep: {problem}", file=sys.stderr)
            failed = True

    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_total += (own.ru_utime - start.ru_utime) + (own.ru_stime - start.ru_stime)
    print(f"cpu_min = {cpu_total / 60:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
