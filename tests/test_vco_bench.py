"""Control sweep of the oscillator bench and its reading of one band's waveform."""

from bench_module import load

import numpy as np
import pytest

from pll import vco_measure
from pll.waves import WaveError


vco = load("vco", alias="vco_bench")


def band_file(path, freqs_in_time, vosc=2.4, vbg=1.2):
    """Tank sine that holds each frequency over one control point, with continuous phase."""
    step = 1 / (max(freqs_in_time) * 50)
    stop = vco.point_end(len(freqs_in_time) - 1) + 2 * step
    time = np.arange(0, stop, step)
    edges = [vco.point_end(index) for index in range(len(freqs_in_time) - 1)]
    rate = np.asarray(freqs_in_time)[np.searchsorted(edges, time)]
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rate[:-1] * step)])
    columns = [time, np.sin(phase), np.full_like(time, vosc), np.full_like(time, vbg)]
    np.savetxt(path, np.column_stack(columns))
    return step


# sweep
def test_sweep_starts_at_the_top_and_visits_every_point_once():
    assert vco.sweep()[0] == max(vco.VCTRL)
    assert sorted(vco.sweep()) == sorted(vco.VCTRL)


def test_every_point_settles_from_the_same_step():
    values = [float(word) for word in vco.control_source().split()]
    times, volts_at = np.array(values[0::2]), np.array(values[1::2])
    assert volts_at[0] > max(vco.VCTRL)
    for index, volts in enumerate(vco.sweep()):
        start = vco.point_end(index) - vco.WINDOW
        step = start - vco.SETTLE
        assert np.interp(step - 1e-12, times, volts_at) == pytest.approx(volts + 0.1)
        held = np.interp(np.linspace(step + 1.01 * vco.RAMP, start + vco.WINDOW, 50), times, volts_at)
        assert held == pytest.approx(volts)


# reading a band
@pytest.mark.parametrize("order", [1, -1])
def test_band_frequencies_come_back_in_control_order(tmp_path, order):
    by_volts = {volts: 3.7e9 + 40e6 * (volts - 0.3) * order for volts in vco.VCTRL}
    path = tmp_path / "band.dat"
    step = band_file(path, [by_volts[volts] for volts in vco.sweep()])
    measured = vco.band_frequencies(path)
    expected = [vco_measure.trap_corrected(by_volts[volts], step) for volts in vco.VCTRL]
    assert measured == pytest.approx(expected, abs=50e3)


def test_band_frequencies_refuse_a_dead_regulator(tmp_path):
    path = tmp_path / "band.dat"
    band_file(path, [3.7e9] * len(vco.VCTRL), vosc=1.0)
    with pytest.raises(ValueError, match="vosc"):
        vco.band_frequencies(path)


def test_band_frequencies_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "band.dat"
    path.write_text("0 0.1 2.4\n1e-12 0.2 2.4 1.2\n")
    with pytest.raises(WaveError):
        vco.band_frequencies(path)
