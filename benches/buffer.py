#!/usr/bin/env python3
"""Buffer bench: vco_buf and the output buffer from the tank at 3.78 GHz, with the bias block."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from pll import tank  # noqa: E402

FOSC = 3.78e9
SETTLE = 250        # cycles before the window
CYCLES = 12         # cycles measured
STEPS = 100         # steps a cycle
RAMP = 2e-9
RTANK = 100         # half of the tank's 232 ohm parallel loss


def deck_body(corner, drive):
    band, amplitude, common, _ = drive
    half = amplitude / 2
    ramp = f"min(time / {RAMP:.3g}, 1)"
    return [
        "** supplies",
        "* The bias block runs from its own source, at its operating point from the start, while",
        "* the other rails ramp up over 2 ns.",
        f"Vdd33_bias vdd33_bias 0 {corner.vdd33}",
        f"Vdd33 vdd33 0 pwl(0 0 {RAMP:.3g} {corner.vdd33})",
        f"Vdd vdd 0 pwl(0 0 {RAMP:.3g} {corner.vdd})",
        "Vsense_buf vdd33 vdd33_buf 0",
        "Vsense_out vdd33 vdd33_out 0",
        "",
        "** bias block",
        "Xbias vdd33_bias 0 vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias",
        "* receivers outside the bench, as their diode voltage at the unit current",
        "XRl_cp ib_cp 0 0 rppd w=0.5u l=60u",
        "XRl_vco ib_vco 0 0 rppd w=0.5u l=15u",
        "XRl_div2 ib_div2 0 0 rppd w=0.5u l=15u",
        "XRl_c2c ib_c2c 0 0 rppd w=0.5u l=15u",
        "",
        "** tank drive",
        f"* band {band}, the nearest to {FOSC / 1e9:.2f} GHz, sets the swing and common mode",
        f"Btankp tank_srcp 0 v = {ramp} * ({common:.6g} + {half:.6g} * sin(2 * pi * {FOSC:.6g} * time))",
        f"Btankn tank_srcn 0 v = {ramp} * ({common:.6g} - {half:.6g} * sin(2 * pi * {FOSC:.6g} * time))",
        f"Rtankp tank_srcp tankp {RTANK}",
        f"Rtankn tank_srcn tankn {RTANK}",
        "",
        "** oscillator buffer",
        "Xbuf vdd33_buf 0 tankp tankn ib_buf divp divn bufp bufn vco_buf",
        "",
        "** first divider cell",
        "* modin is tied high and p and stop low, so the cell divides by two.",
        "Vp_src p_src 0 0",
        "Xp_buf p p_src vdd 0 sg13g2_buf_2",
        "Xdiv vdd33 0 divp divn vdd33 vdd33 p div_outp div_outn div_modp div_modn ib_div1 p div23_cml",
        "Xw_divp divp 0 cparasitic c=20f",
        "Xw_divn divn 0 cparasitic c=20f",
        "Xw_div_outp div_outp 0 cparasitic c=10f",
        "Xw_div_outn div_outn 0 cparasitic c=10f",
        "Xw_div_modp div_modp 0 cparasitic c=10f",
        "Xw_div_modn div_modn 0 cparasitic c=10f",
        "",
        "** output buffer",
        "Xw_bufp bufp 0 cparasitic c=15f",
        "Xw_bufn bufn 0 cparasitic c=15f",
        "Xout vdd33_out 0 bufp bufn ib_out outp outn outbuf",
        "",
        "** pad load",
        "* The kit's bondpad model is empty, so the pad is 80 fF.",
        "Cpadp outp 0 80f",
        "Cpadn outn 0 80f",
        "Xesd_vddp vdd33 outp 0 diodevdd_2kv",
        "Xesd_vssp vdd33 outp 0 diodevss_2kv",
        "Xesd_vddn vdd33 outn 0 diodevdd_2kv",
        "Xesd_vssn vdd33 outn 0 diodevss_2kv",
        "",
        "** converter input",
        "Rload outp outn 100",
    ]


def control():
    period = 1 / FOSC
    step = period / STEPS
    t_from, t_stop = SETTLE * period, (SETTLE + CYCLES) * period
    return [
        "save outp outn divp divn i(Vsense_buf) i(Vsense_out)",
        f"tran {step:.4g} {t_stop:.6e} 0 {step:.4g}",
        "rusage time",
        "let vout = v(outp) - v(outn)",
        "let vdiv = v(divp) - v(divn)",
        f"meas tran out_pp pp vout from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran div_pp pp vdiv from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran ibuf_avg avg i(Vsense_buf) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran iout_avg avg i(Vsense_out) from={t_from:.6e} to={t_stop:.6e}",
        "echo \"swing_mvppd = $&out_pp\" > buffer.txt",
        "echo \"div_swing_mvppd = $&div_pp\" >> buffer.txt",
        "echo \"idd33_buf_ma = $&ibuf_avg\" >> buffer.txt",
        "echo \"idd33_out_ma = $&iout_avg\" >> buffer.txt",
    ]


def main():
    corner = blocks.corner_from_env()
    runner = blocks.Runner(corner)
    drive = tank.tank_drives(runner, [FOSC])[FOSC]
    band, amplitude, common, frequency = drive
    print(f"tank_band = {band}")
    print(f"tank_swing_mvpd = {amplitude * 1e3:.1f}")
    print(f"tank_common_v = {common:.4f}")

    body = deck_body(corner, drive) + ["", "** start", *tank.bias_nodesets(runner)]
    runner.run("buffer", "Oscillator buffer and output buffer", body, control(), raw=False)
    text = (runner.folder / "buffer.txt").read_text()
    scale = {"swing_mvppd": 1e3, "div_swing_mvppd": 1e3, "idd33_buf_ma": 1e3, "idd33_out_ma": 1e3}
    for name, factor in scale.items():
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"no {name} in buffer.txt")
        print(f"{name} = {float(match.group(1)) * factor:.2f}")
    print(f"cpu_min = {runner.cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, tank.TankError, ValueError, OSError) as error:
        print(f"buffer bench: {error}", file=sys.stderr)
        sys.exit(1)
