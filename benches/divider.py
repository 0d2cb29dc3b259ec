#!/usr/bin/env python3
"""Divider bench: vco_buf and the divider from the tank at 3.2, 3.7 and 4.3 GHz, with restarts."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.loop import read_raw  # noqa: E402
from pll import divider_measure, tank  # noqa: E402

FREQUENCIES = (3.2e9, 3.7e9, 4.3e9)
# Nine periods that hold every modulus twice in a row and change 28 to 31 and 31 to 28. The
# rings go back to the first entry while the divider is stopped, so the periods after each
# first count run through the sequence once in order.
SEQUENCE = (28, 28, 31, 31, 28, 29, 29, 30, 30)
JUDGED = len(SEQUENCE)
RING_RESET = 2e-9   # before each start, well after the chain's rest-high edge

# reference and restart
TREF = 8e-9
REF0 = 2e-9
REF_EDGE = 50e-12
LAUNCH = 0.3e-9     # restart changes this long after a reference edge, as from the logic's flop
HOLD = 2            # reference periods with restart high
LATENCY = 2e-9      # from the tank's edge to div, with room to spare
# A late first count must not cut the periods judged after it, so each segment has room for a
# first count this many input periods long beyond 31; the start itself is judged on its own.
START_SPARE = 5

# Over the first 40 ns at tt, 10 ps moved the chain's edges by at most 1.4 ps against 7 ps with
# trtol at 1. 10 ps once stopped at the end of the ramp with a time step too small in vco_buf,
# and 12 ps at the first start in cell 1, so the step is kept below both.
MAX_STEP = 9e-12
RAMP = 2e-9
RTANK = 100         # half of the tank's 232 ohm parallel loss


def ref_edge(k):
    return REF0 + k * TREF


def timeline():
    """Segments of (f, start edge time, judged window end, tank switch time) and the stop time.

    Each segment starts on a reference edge after restart falls and stops on the first
    reference edge after its periods. restart rises after the edge before the stop, the tank
    moves to the next frequency half a reference period after the stop, and restart falls
    HOLD periods after it rose.
    """
    periods = max(SEQUENCE) + sum(SEQUENCE) + START_SPARE
    segments, k_start = [], 1
    for index, f in enumerate(FREQUENCIES):
        t_start = ref_edge(k_start)
        t_run = t_start + periods / f + LATENCY
        if index == len(FREQUENCIES) - 1:
            segments.append((f, t_start, t_run, None))
            return segments, t_run
        k_stop = math.ceil((t_run - REF0) / TREF)
        t_stop = ref_edge(k_stop)
        segments.append((f, t_start, t_stop, t_stop + TREF / 2))
        k_start = k_stop + HOLD
    raise AssertionError("unreachable")


def restart_source(segments, vdd):
    """restart high with the rails, falling after edge 0 and rising and falling around each later stop."""
    points = [(0.0, 0.0), (RAMP, vdd), (ref_edge(0) + LAUNCH, vdd), (ref_edge(0) + LAUNCH + REF_EDGE, 0.0)]
    for _, _, t_stop, switch in segments:
        if switch is None:
            continue
        k_rise = round((t_stop - REF0) / TREF) - 1
        rise, fall = ref_edge(k_rise) + LAUNCH, ref_edge(k_rise + HOLD) + LAUNCH
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def tank_expression(segments, drives, side):
    """Tank-like drive on one side: each segment's frequency, swing and common mode, phase continuous."""
    pieces, start, cycles = [], 0.0, 0.0
    for f, _, _, switch in segments:
        _, amplitude, common, _ = drives[f]
        pieces.append((start, switch, f, cycles, amplitude / 2, common))
        if switch is not None:
            cycles += f * (switch - start)
            start = switch
    phase = amplitude = common = None
    for start, switch, f, cycles, half, mode in reversed(pieces):
        here = f"({cycles:.9g} + {f:.9g} * (time - {start:.9g}))"
        if phase is None:
            phase, amplitude, common = here, f"{half:.6g}", f"{mode:.6g}"
        else:
            phase = f"(time < {switch:.9g} ? {here} : {phase})"
            amplitude = f"(time < {switch:.9g} ? {half:.6g} : {amplitude})"
            common = f"(time < {switch:.9g} ? {mode:.6g} : {common})"
    sign = "+" if side > 0 else "-"
    return f"min(time / {RAMP:.3g}, 1) * ({common} {sign} {amplitude} * sin(2 * pi * {phase}))"


def ring_reset_source(segments, vdd):
    """seqinit high at the start and for 0.5 ns RING_RESET before each segment's start edge."""
    points = [(0.0, vdd), (1e-9, vdd), (1.05e-9, 0.0)]
    for _, t_start, _, _ in segments:
        rise = t_start - RING_RESET
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (rise + 0.5e-9, vdd), (rise + 0.5e-9 + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def sequence_lines(segments, vdd):
    lines = [
        "** modulus sequence",
        "* Two nine-stage rings of event-driven flops hold p0 and p1 of the sequence and step on",
        "* each buffered div edge. Kit flops on the same clock buffer launch the bits, as the logic",
        "* does; the rings only set what they take.",
        ".model seq_in adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p",
        f".model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        ".model seq_flop d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p",
        f"Vseqinit seqinit 0 pwl({ring_reset_source(segments, vdd)})",
        "Aseqin [divclk seqinit] [divclk_d seqinit_d] seq_in",
    ]
    for bit in (0, 1):
        values = [((m - 28) >> bit) & 1 for m in SEQUENCE]
        n = len(values)
        for k, value in enumerate(values):
            data = f"s{bit}_{(k + 1) % n}"
            preset = "seqinit_d null" if value else "null seqinit_d"
            lines.append(f"As{bit}_{k} {data} divclk_d {preset} s{bit}_{k} null seq_flop")
        lines += [
            f"Aseqout{bit} [s{bit}_0] [d{bit}_a] seq_out",
            f"Xdbuf{bit} d{bit} d{bit}_a vdd 0 sg13g2_buf_2",
            f"Xpflop{bit} p{bit} divclk d{bit} vdd vdd 0 sg13g2_dfrbpq_1",
            f"Xw_p{bit} p{bit} 0 cparasitic c=10f",
        ]
    return lines


def deck_body(corner, segments, drives, cell="divider"):
    vdd = corner.vdd
    body = [
        "** supplies",
        "* The bias block runs from its own source, at its operating point from the start. The",
        "* other blocks' rails ramp up over 2 ns, so that the chain of latches, which has no",
        "* operating point the solver can find, starts from zero.",
        f"Vdd33_bias vdd33_bias 0 {corner.vdd33}",
        f"Vdd33 vdd33 0 pwl(0 0 {RAMP:.3g} {corner.vdd33})",
        f"Vdd vdd 0 pwl(0 0 {RAMP:.3g} {vdd})",
        "",
        "** bias block",
        "Xbias vdd33_bias 0 vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias",
        "* receivers outside the bench, as their diode voltage at the unit current",
        "XRl_cp ib_cp 0 0 rppd w=0.5u l=60u",
        "XRl_vco ib_vco 0 0 rppd w=0.5u l=15u",
        "",
        "** tank",
        "* Each segment's swing and common mode come from this corner's core in the band nearest",
        "* its frequency; the frequency moves while the divider is stopped.",
        f"Btankp tank_srcp 0 v = {tank_expression(segments, drives, +1)}",
        f"Btankn tank_srcn 0 v = {tank_expression(segments, drives, -1)}",
        f"Rtankp tank_srcp tankp {RTANK}",
        f"Rtankn tank_srcn tankn {RTANK}",
        "",
        "** oscillator buffer and its output-buffer load",
        "Xbuf vdd33 0 tankp tankn ib_buf clkp clkn bufp bufn vco_buf",
        "Xout vdd33 0 bufp bufn ib_out outp outn outbuf",
        "Rload outp outn 100",
        "Xw_bufp bufp 0 cparasitic c=15f",
        "Xw_bufn bufn 0 cparasitic c=15f",
        "Xw_clkp clkp 0 cparasitic c=20f",
        "Xw_clkn clkn 0 cparasitic c=20f",
        "",
        "** reference",
        f"Vref refsrc 0 pulse(0 {vdd} {REF0 - REF_EDGE / 2:.6e} {REF_EDGE:.3g} {REF_EDGE:.3g} "
        f"{TREF / 2 - REF_EDGE:.6e} {TREF:.6e})",
        "Rref refsrc refin 50",
        "Xrefbuf ref refin vdd 0 sg13g2_buf_4",
        "Xw_ref ref 0 cparasitic c=20f",
        "",
        "** restart",
        f"Vrestart restartsrc 0 pwl({restart_source(segments, vdd)})",
        "Rrestart restartsrc restartin 50",
        "Xrestartbuf restart restartin vdd 0 sg13g2_buf_2",
        "",
        "** divider",
        f"Xdiv vdd33 vdd 0 clkp clkn p0 p1 ref restart div ib_div1 ib_div2 ib_c2c {cell}",
        "",
        "** detector and logic load",
        "Xpfdref pfdup pfdupb div vdd vdd vdd 0 sg13g2_dfrbp_1",
        "Xpfddiv pfddn pfddnb div vdd vdd vdd 0 sg13g2_dfrbp_1",
        "Xdivclk divclk div vdd 0 sg13g2_buf_4",
        "Xw_divclk divclk 0 cparasitic c=10f",
        "",
        *sequence_lines(segments, vdd),
    ]
    return body


MOS_CHECKS = [
    ("hv_c2c_dump_vds", "v(vdd33) - v(xdiv.xconv.dump)"),
    ("hv_c2c_sense_vds", "v(vdd33) - v(xdiv.xconv.sense)"),
    ("hv_c2c_copy_vds", "v(vdd33) - v(xdiv.xconv.foldtop)"),
    ("hv_buf_tail_vds", "v(xbuf.tail)"),
    ("hv_buf_base_vds", "v(xbuf.basesink)"),
    ("hv_buf_followp_vds", "v(bufp)"),
    ("hv_buf_follown_vds", "v(bufn)"),
    ("lv_c2c_fold_vds", "v(xdiv.xconv.fold)"),
    ("lv_c2c_down_vds", "v(xdiv.xconv.y)"),
    ("lv_c2c_up_vds", "v(vdd) - v(xdiv.xconv.y)"),
    ("lv_c2c_pbias_vgs", "v(vdd) - v(xdiv.xconv.pbias)"),
    ("lv_cell1_stop_vds", "v(xdiv.xcell1.sf)"),
    ("lv_cell2_stop_vds", "v(xdiv.xcell2.sf)"),
    ("lv_c2c_stop_vds", "v(xdiv.xconv.sfh)"),
]

WAVES = ["div", "p0", "p1", "ref", "restart", "xdiv.stop1", "clkp", "clkn", "xdiv.out1p", "xdiv.out1n",
         "xdiv.out2p", "xdiv.out2n", "xdiv.clk3", "xdiv.out3"]


def control(stop, name="divider", checks=True):
    saves = " ".join(WAVES)
    lines = []
    if checks:
        lines.append(f"save {saves} vdd33 vdd xdiv.xconv.dump xdiv.xconv.sense xdiv.xconv.foldtop xbuf.tail "
                     "xbuf.basesink bufp bufn xdiv.xconv.fold xdiv.xconv.y xdiv.xconv.pbias xdiv.xcell1.sf "
                     "xdiv.xcell2.sf xdiv.xconv.sfh")
    else:
        lines.append(f"save {saves}")
    # ngspice lowers trtol to 1 for a deck with XSPICE devices, here only the stimulus rings
    lines += ["set xtrtol=7", f"tran 2p {stop:.6e} 0 {MAX_STEP:.3g}", "rusage time"]
    if checks:
        for check, expression in MOS_CHECKS:
            lines += [f"let {check} = vecmax(abs({expression}))",
                      f"echo \"vmax_{check} = $&{check}\" >> ratings.txt"]
    return lines + [f"write {name}.raw {saves}"]


def deck(corner, drives, nodesets, include, cell="divider"):
    """(body, segments, stop time) of the bench's deck around the divider subcircuit cell."""
    segments, stop = timeline()
    body = [f".include {include}", ".options warn=1 maxwarns=1000000", ""]
    body += deck_body(corner, segments, drives, cell)
    return body + ["", "** start", *nodesets], segments, stop


def npn_ratings(log, running):
    """npn13G2 devices over their rating, from ngspice's own check at every step.

    Start-up is everything before running, the first start.
    """
    exceeded = re.findall(r"Instance: (\S+) .*?Time: (\S+) \|(V\w+)\|=(\S+) has exceeded", log)
    worst = {}
    for instance, time, kind, value in exceeded:
        phase = "start-up" if float(time) < running else "running"
        key = (instance, kind, phase)
        if key not in worst or float(value) > worst[key][0]:
            worst[key] = (float(value), float(time))
    for (instance, kind, phase), (value, time) in sorted(worst.items()):
        print(f"# {phase} {instance}: {kind} {value:.3f} V at {time * 1e9:.2f} ns")
    for phase in ("start-up", "running"):
        count = len({key[0] for key in worst if key[2] == phase})
        print(f"npn_over_rating_{phase.replace('-', '')} = {count}")
    if len(exceeded) >= 1000000:
        raise RuntimeError("rating warnings hit maxwarns, the check is incomplete")


def main():
    corner = blocks.corner_from_env()
    runner = blocks.Runner(corner, klu=True)
    drives = tank.tank_drives(runner, FREQUENCIES)
    print(f"tank_cpu_min = {runner.cpu / 60:.2f}")
    for f, (band, amplitude, common, frequency) in drives.items():
        label = f"{round(f / 1e8):02d}"
        print(f"tank_band_{label} = {band}")
        print(f"tank_swing_mvpd_{label} = {amplitude * 1e3:.1f}")
        print(f"tank_common_v_{label} = {common:.4f}")

    body, segments, stop = deck(corner, drives, tank.bias_nodesets(runner), ROOT / "cells" / "divider.spice")
    before = runner.cpu
    waves = runner.run("divider", "Divider from vco_buf with restarts", body, control(stop))
    print(f"divider_run_cpu_min = {(runner.cpu - before) / 60:.2f}")

    vdd = corner.vdd
    log = (runner.folder / "divider.log").read_text(errors="replace")
    for line in divider_measure.judge_segments(waves, vdd, segments, JUDGED):
        print(line)
    ratings = (runner.folder / "ratings.txt").read_text()
    print(ratings.strip())
    npn_ratings(log, segments[0][1])
    print(f"cpu_min = {runner.cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, tank.TankError, ValueError, OSError, RuntimeError) as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
