"""The tank's swing, common mode and frequency in one band, from a short oscillator run."""

import numpy as np

from model import blocks
from model import fit as model_fit
from pll.divider_measure import crossings
from pll.vco_measure import operating_point

BANDS = 64
VCTRL = 0.6
# 4 ns of start and 2 ns of settling, then a 2 ns window, as the model's oscillator fit
START = 4e-9
SETTLE = 2e-9
WINDOW = 2e-9
STEPS_PER_CYCLE = 40


class TankError(ValueError):
    """An oscillator run that cannot be measured."""


def nearest_band(f_first, f_last, target, bands=BANDS):
    """Band whose frequency at mid window lies nearest target, from the two end bands.

    The bank adds the same capacitance a step, so 1/f^2 is taken as linear in the band.
    Beyond either end the end band is the nearest.
    """
    if not (f_first > 0 and f_last > 0 and target > 0) or f_first <= f_last:
        raise TankError(f"end bands at {f_first:g} and {f_last:g} Hz do not fall with the band")
    position = (target ** -2 - f_first ** -2) / (f_last ** -2 - f_first ** -2) * (bands - 1)
    return int(min(max(round(position), 0), bands - 1))


def swing(time, tankp, tankn, t_from, t_to, step=0.0):
    """Differential amplitude, common mode and frequency of the tank over [t_from, t_to].

    The amplitude is half the differential peak to peak, the common mode the mean of the
    two sides, and the frequency comes from the rising zero crossings of the difference,
    corrected for a trapezoidal step.
    """
    time = np.asarray(time, dtype=float)
    tankp, tankn = np.asarray(tankp, dtype=float), np.asarray(tankn, dtype=float)
    if not (time.shape == tankp.shape == tankn.shape) or time.size < 2:
        raise TankError("tank waveforms of unequal length")
    if not (np.all(np.isfinite(tankp)) and np.all(np.isfinite(tankn))):
        raise TankError("non-finite tank voltage")
    inside = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(inside) < 20:
        raise TankError(f"fewer than 20 points from {t_from:g} to {t_to:g} s")
    diff = (tankp - tankn)[inside]
    rising = crossings(time[inside], diff, 0.0)
    if rising.size < 4:
        raise TankError("the oscillator does not run")
    f_sim = (rising.size - 1) / (rising[-1] - rising[0])
    frequency = model_fit.trap_corrected(f_sim, step) if step else f_sim
    amplitude = float(np.max(diff) - np.min(diff)) / 2
    common = float(np.mean((tankp + tankn)[inside] / 2))
    return amplitude, common, frequency


def run_band(runner, band):
    """(amplitude, common mode, frequency) of the core, bank and coil in band at vctrl 0.6 V.

    Bias and regulator sit at their own operating point in runner.bias, as the model's
    oscillator runs take them.
    """
    step = 1 / (4.1e9 * STEPS_PER_CYCLE)
    stop = START + SETTLE + WINDOW
    body = blocks.oscillator_body(runner, band, f"0 {VCTRL}")
    waves = runner.run(f"tank_b{band:02d}", f"Tank at band {band}", body,
                       ["save tankp tankn", f"tran 1p {stop:.4g} 0 {step:.4g}",
                        f"write tank_b{band:02d}.raw tankp tankn"])
    return swing(waves["time"], waves["tankp"], waves["tankn"], stop - WINDOW, stop, step)


def tank_drives(runner, targets, log=print):
    """{target: (band, amplitude, common, frequency of that band)} for each target frequency.

    The end bands are run first, and then the band that 1/f^2 places nearest each target.
    """
    runner.bias = blocks.bias_point(runner)
    measured = {0: run_band(runner, 0), BANDS - 1: run_band(runner, BANDS - 1)}
    drives = {}
    for target in targets:
        band = nearest_band(measured[0][2], measured[BANDS - 1][2], target)
        if band not in measured:
            measured[band] = run_band(runner, band)
        drives[target] = (band, *measured[band])
        amplitude, common, frequency = measured[band]
        log(f"# {target / 1e9:.2f} GHz: band {band} runs at {frequency / 1e9:.3f} GHz, "
            f"{amplitude * 1e3:.1f} mV differential amplitude about {common:.3f} V")
    return drives


BIAS_OUTPUTS = ("vbg", "vref", "vb1", "vb2", "vb3", "vpre_low", "vpre", "vpre_high")


def bias_nodesets(runner):
    """.nodeset lines that lead the solver to the bias block's own operating point.

    The bias block's 5 pF loop capacitors would take microseconds to start from a supply
    ramp, so it starts at its operating point while the other rails are still at zero.
    """
    body = blocks.supplies(runner.corner) + [
        "", "** bias block and its receivers",
        "Xbias vdd33 0 vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias",
        "XRl_cp ib_cp 0 0 rppd w=0.5u l=60u", "XRl_vco ib_vco 0 0 rppd w=0.5u l=15u"]
    body += [f"V{net} {net} 0 0.85" for net in ("ib_buf", "ib_div1", "ib_div2", "ib_c2c", "ib_out")]
    runner.run("bias_start", "Bias block operating point", body, ["op", "print all > bias_start.txt"], raw=False)
    nodes = operating_point((runner.folder / "bias_start.txt").read_text(errors="replace"))
    kept = {name: volts for name, volts in nodes.items() if name.startswith("xbias.") or name in BIAS_OUTPUTS}
    if not 0.9 < kept.get("vbg", 0) < 1.4:
        raise blocks.BlockError(f"bias block operating point with vbg at {kept.get('vbg')}")
    return [f".nodeset v({name})={volts:.6g}" for name, volts in kept.items()]
