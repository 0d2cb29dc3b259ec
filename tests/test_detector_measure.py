import numpy as np
import pytest

from pll import detector_measure as dm


def test_threshold_known_answer():
    errors = np.arange(20, 41) * 1e-12
    flags = errors > 30.5e-12
    assert dm.threshold(errors, flags) == pytest.approx(30.5e-12)


def test_threshold_in_either_order():
    errors = np.arange(20, 41) * 1e-12
    flags = errors > 30.5e-12
    assert dm.threshold(errors[::-1], flags[::-1]) == pytest.approx(30.5e-12)


@pytest.mark.parametrize("flags", [
    [False] * 5,                          # never turns
    [True] * 5,                           # always early
    [True, True, False, False, False],    # turns the wrong way
    [False, True, False, True, True],     # turns three times
])
def test_threshold_garbled_flags_fail(flags):
    with pytest.raises(dm.DetectorError):
        dm.threshold(np.arange(5) * 1e-12, flags)


def test_threshold_mismatched_input_fails():
    with pytest.raises(dm.DetectorError):
        dm.threshold([1e-12, 2e-12, 3e-12], [False, True])
    with pytest.raises(dm.DetectorError):
        dm.threshold([1e-12, np.nan], [False, True])


def delays_from(step_ps, base=300e-12, codes=(0, 1, 31, 32, 62, 63)):
    """A sampler whose delay falls by step_ps every code."""
    return {code: base - code * step_ps * 1e-12 for code in codes}


def test_code_thresholds_rise_as_the_delay_falls():
    rise = dm.code_thresholds(delays_from(1.1))
    assert rise[32] == 0.0
    assert rise[0] == pytest.approx(-32 * 1.1e-12)
    assert rise[63] == pytest.approx(31 * 1.1e-12)
    assert dm.monotonic(rise)


def test_code_steps_known_answer():
    delays = delays_from(1.0)
    delays[32] += 0.4e-12  # code 32 slow by 0.4 ps: its step is 0.6 ps and the next 1.4 ps
    delays[33] = 300e-12 - 33e-12
    steps = dm.code_steps(dm.code_thresholds(delays))
    assert steps[1] == pytest.approx(1.0e-12)
    assert steps[32] == pytest.approx(0.6e-12)
    assert steps[33] == pytest.approx(1.4e-12)
    assert set(steps) == {1, 32, 33, 63}


def test_reversed_step_is_not_monotonic():
    delays = delays_from(1.0)
    delays[32] = delays[31] + 0.5e-12
    rise = dm.code_thresholds(delays)
    assert not dm.monotonic(rise)
    assert dm.code_steps(rise)[32] == pytest.approx(-0.5e-12)


def test_code_thresholds_bad_input_fails():
    with pytest.raises(dm.DetectorError):
        dm.code_thresholds({0: 300e-12, 63: 250e-12})
    with pytest.raises(dm.DetectorError):
        dm.code_thresholds({32: 280e-12, 64: 250e-12})
    with pytest.raises(dm.DetectorError):
        dm.code_thresholds({32: 280e-12, 0: float("nan")})
    with pytest.raises(dm.DetectorError):
        dm.code_steps({0: 0.0, 32: 1e-12})


def test_high_time_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 2e-9) & (time < 2.1e-9), 1.2, 0.0)
    assert dm.high_time(time, wave, 0.6, 1e-9, 5e-9) == pytest.approx(100e-12, abs=12e-12)
    assert dm.high_time(time, wave, 0.6, 3e-9, 5e-9) == 0.0


def test_high_time_bad_window_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(dm.DetectorError):
        dm.high_time(time, np.zeros(11), 0.6, 5e-9, 11e-9)
    with pytest.raises(dm.DetectorError):
        dm.high_time(time, np.zeros(10), 0.6, 1e-9, 2e-9)
