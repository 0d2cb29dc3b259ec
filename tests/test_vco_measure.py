from pathlib import Path

import numpy as np
import pytest

from pll import vco_measure
from pll.loop_measure import crossings
from pll.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def line(f0, gain):
    return [f0 + gain * (v - 0.3) for v in VCTRL]


def sine_case():
    wave = read_wrdata(CASES / "vco_sine_4ghz.dat", ["tank"])
    return wave["time"], wave["tank"]


def stepped_sine(freqs, span, steps_per_cycle=50):
    """Sine whose frequency changes every span seconds, with continuous phase."""
    step = 1 / (max(freqs) * steps_per_cycle)
    time = np.arange(0, span * len(freqs) + 2 * step, step)
    index = np.minimum((time // span).astype(int), len(freqs) - 1)
    rate = np.asarray(freqs)[index]
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rate[:-1] * step)])
    return time, np.sin(phase), step


# waveform

def test_frequency_of_known_sine():
    time, value = sine_case()
    assert vco_measure.frequency(time, value, 0.2e-9, 2.1e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_first_crossing_is_the_rising_one():
    time, value = sine_case()
    first = crossings(time, value, 0.0, rising=True)[0]
    # the file starts 30 degrees after a falling crossing, so the rising one is 150 degrees on
    assert first == pytest.approx(5 / 12 / 4.0e9, abs=0.1e-12)


def test_garbled_waveform_raises():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "vco_garbled.dat", ["tank"])


def test_missing_waveform_raises():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "vco_missing.dat", ["tank"])


def test_backwards_time_raises():
    wave = read_wrdata(CASES / "vco_backwards.dat", ["tank"])
    with pytest.raises(ValueError):
        vco_measure.frequency(wave["time"], wave["tank"], 0.0, 2.0e-9)


def test_window_outside_waveform_raises():
    time, value = sine_case()
    with pytest.raises(ValueError):
        vco_measure.frequency(time, value, 1.0e-9, 3.0e-9)


def test_too_few_cycles_raises():
    time = np.linspace(0, 1e-9, 200)
    value = np.sin(2 * np.pi * 1.5e9 * time)
    with pytest.raises(ValueError):
        vco_measure.frequency(time, value, 0.0, 1e-9)


# band figures

def test_overlap_of_known_bands():
    # spans 20 MHz, steps 10 and 15 MHz: overlaps 50% and 25%
    table = {0: line(4.000e9, 33.3e6), 1: line(3.990e9, 33.3e6), 2: line(3.975e9, 33.3e6)}
    assert vco_measure.overlap_min_pct(table) == pytest.approx(25.0, abs=0.1)


def test_overlap_picks_worst_in_either_order():
    wide_gap = {0: line(4.000e9, 33.3e6), 1: line(3.985e9, 33.3e6), 2: line(3.975e9, 33.3e6)}
    gap_last = {0: line(4.000e9, 33.3e6), 1: line(3.990e9, 33.3e6), 2: line(3.975e9, 33.3e6)}
    assert vco_measure.overlap_min_pct(wide_gap) == pytest.approx(25.0, abs=0.1)
    assert vco_measure.overlap_min_pct(gap_last) == pytest.approx(25.0, abs=0.1)


def test_gap_gives_negative_overlap():
    table = {0: line(4.000e9, 33.3e6), 1: line(3.970e9, 33.3e6)}
    assert vco_measure.overlap_min_pct(table) == pytest.approx(-50.0, abs=0.2)


def test_missing_band_raises():
    with pytest.raises(ValueError):
        vco_measure.overlap_min_pct({0: line(4.0e9, 30e6), 2: line(3.98e9, 30e6)})


def test_kvco_ratio_of_known_curve():
    freqs = [3.7e9, 3.703e9, 3.706e9, 3.709e9, 3.712e9, 3.716e9, 3.720e9]
    assert vco_measure.kvco_ratio(VCTRL, {5: freqs}) == pytest.approx(40 / 30, rel=1e-6)


def test_kvco_ratio_worst_in_either_order():
    steep_first = {0: line(3.7e9, 40e6), 1: line(3.69e9, 30e6)}
    steep_last = {0: line(3.7e9, 30e6), 1: line(3.69e9, 40e6)}
    assert vco_measure.kvco_ratio(VCTRL, steep_first) == pytest.approx(4 / 3, rel=1e-6)
    assert vco_measure.kvco_ratio(VCTRL, steep_last) == pytest.approx(4 / 3, rel=1e-6)


def test_kvco_mean_in_hz_per_volt():
    assert vco_measure.kvco_mean(VCTRL, {0: line(3.7e9, 32e6)}) == pytest.approx(32e6, rel=1e-6)


def test_non_monotonic_band_raises():
    freqs = line(3.7e9, 32e6)
    freqs[3] -= 10e6
    with pytest.raises(ValueError):
        vco_measure.kvco_ratio(VCTRL, {0: freqs})


def test_mismatched_lists_raise():
    with pytest.raises(ValueError):
        vco_measure.kvco_ratio(VCTRL, {0: [3.7e9, 3.71e9]})


def test_setting_nearest_centre():
    # both bands reach 3.70 GHz, band 1 does it at 0.6 V and band 0 at 0.3 V
    table = {0: line(3.700e9, 32e6), 1: line(3.6904e9, 32e6)}
    band, volts = vco_measure.setting_for(3.70e9, VCTRL, table)
    assert band == 1
    assert volts == pytest.approx(0.6, abs=1e-6)


def test_setting_out_of_range_raises():
    with pytest.raises(ValueError):
        vco_measure.setting_for(3.0e9, VCTRL, {0: line(3.7e9, 32e6)})


# trapezoidal correction

def test_trap_correction_of_known_step():
    # 50 steps a cycle: trapezoidal integration reads 0.131% low, tan(x)/x - 1 at x = pi/50
    corrected = vco_measure.trap_corrected(4.0e9, 1 / (50 * 4.0e9))
    assert corrected == pytest.approx(4.0e9 * 1.001318, rel=1e-6)
    assert corrected > 4.0e9


def test_trap_correction_rejects_coarse_step():
    with pytest.raises(ValueError):
        vco_measure.trap_corrected(4.0e9, 1 / (3 * 4.0e9))
    with pytest.raises(ValueError):
        vco_measure.trap_corrected(4.0e9, 0.0)


def test_median_step_of_case():
    time, _ = sine_case()
    assert vco_measure.median_step(time, 0.0, 2.2e-9) == pytest.approx(2.2e-9 / 352, rel=1e-4)


# one band's transient

def test_band_frequencies_of_stepped_sine():
    freqs = [3.70e9, 3.71e9, 3.69e9]
    span = 3e-9
    time, value, step = stepped_sine(freqs, span)
    windows = [(k * span + 1.4e-9, (k + 1) * span) for k in range(3)]
    found = vco_measure.band_frequencies(time, value, windows)
    for got, true in zip(found, freqs):
        x = np.pi * true * step
        assert got == pytest.approx(true * np.tan(x) / x, abs=20e3)
    # the falling step must read as a fall
    assert found[2] < found[0] < found[1]


def test_band_frequencies_short_window_raises():
    time, value, _ = stepped_sine([3.7e9], 3e-9)
    with pytest.raises(ValueError):
        vco_measure.band_frequencies(time, value, [(1.0e-9, 1.5e-9)])


def test_operating_point_accepts_running_supplies():
    vco_measure.check_operating_point(2.41, 1.198)


@pytest.mark.parametrize("vosc, vbg", [(0.003, 1.2), (2.41, 0.2), (2.41, float("nan")), (3.3, 1.2)])
def test_operating_point_off_raises(vosc, vbg):
    with pytest.raises(ValueError):
        vco_measure.check_operating_point(vosc, vbg)


# operating point seed

def test_seed_keeps_node_voltages():
    nodes = vco_measure.operating_point((CASES / "vco_seed_op.txt").read_text())
    assert nodes["vosc"] == pytest.approx(2.4063831244)
    assert nodes["xbias.core"] == pytest.approx(1.0304297524)
    assert nodes["xbias.xq1.t"] == pytest.approx(0.15573739758)
    assert len(nodes) == 10


def test_seed_leaves_out_branches_and_device_nodes():
    nodes = vco_measure.operating_point((CASES / "vco_seed_op.txt").read_text())
    assert not any("#" in name for name in nodes)


def test_nodeset_lines_name_each_node_once():
    lines = vco_measure.nodeset_lines({"vbg": 1.19750899, "xcore.vbase": 1.964996038})
    assert lines == [".nodeset v(vbg)=1.19751", ".nodeset v(xcore.vbase)=1.965"]


def test_seed_line_without_equals_raises():
    with pytest.raises(ValueError, match="line 13"):
        vco_measure.operating_point((CASES / "vco_seed_garbled.txt").read_text())


def test_seed_with_nan_raises():
    with pytest.raises(ValueError, match="vosc"):
        vco_measure.operating_point((CASES / "vco_seed_nan.txt").read_text())


def test_empty_seed_raises():
    with pytest.raises(ValueError):
        vco_measure.operating_point("")
    with pytest.raises(ValueError):
        vco_measure.operating_point("vvdd33#branch = -9.47e-03\n")


def test_seed_in_the_off_state_fails_the_check():
    # the state a short transient op leaves: regulator still off, reference half charged
    nodes = vco_measure.operating_point("vosc = 8.8714e-03\nvbg = 1.1982\nvref = 0.8520\n")
    with pytest.raises(ValueError, match="vosc"):
        vco_measure.check_operating_point(nodes["vosc"], nodes["vbg"])


def test_settled_seed_passes_its_check():
    vco_measure.check_seed(vco_measure.operating_point((CASES / "vco_seed_op.txt").read_text()))


def test_seed_with_unsettled_reference_fails():
    nodes = {"vosc": 2.40, "vbg": 1.198, "vref": 1.150}
    with pytest.raises(ValueError, match="vref"):
        vco_measure.check_seed(nodes)
    nodes = {"vosc": 2.40, "vbg": 1.150, "vref": 1.198}
    with pytest.raises(ValueError, match="vref"):
        vco_measure.check_seed(nodes)


def test_seed_without_vref_fails():
    with pytest.raises(ValueError, match="vref"):
        vco_measure.check_seed({"vosc": 2.40, "vbg": 1.198})
