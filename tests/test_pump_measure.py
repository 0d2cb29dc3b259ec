import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll import pump_measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_pulses_give_their_charge():
    waves = pump_measure.read_columns(CASES / "pump_pulses.dat", ["i", "v"])
    charges = pump_measure.cycle_charges(waves["time"], waves["i"], [0, 8e-9, 16e-9, 24e-9])
    # 400 uA for 100, 200 and 300 ps
    assert charges == pytest.approx([40e-15, 80e-15, 120e-15], rel=0.03)


def test_garbled_and_missing_tables_fail():
    with pytest.raises(ValueError):
        pump_measure.read_columns(CASES / "pump_garbled.dat", ["i", "v"])
    with pytest.raises(ValueError):
        pump_measure.read_columns(CASES / "pump_pulses.dat", ["i", "v", "w"])
    with pytest.raises(OSError):
        pump_measure.read_columns(CASES / "no_such_table.dat", ["i", "v"])


def test_windows_outside_the_wave_fail():
    with pytest.raises(ValueError):
        pump_measure.cycle_charges([0, 1e-9], [0, 0], [0, 2e-9])


def test_calibration_codes():
    # 16 * 0.975 / (1.14 * 1.10 * 1.02) = 12.2 and 16 * 1.025 / (0.86 * 0.90 * 0.98) = 21.6
    assert pump_measure.calibration_codes() == list(range(12, 23))


def test_code_bits():
    assert pump_measure.code_bits(22) == [0, 1, 1, 0, 1]
    with pytest.raises(ValueError):
        pump_measure.code_bits(32)


def test_fit_separates_up_down_and_offset():
    errors = np.array([0, 100, -100, 50, -50, 0]) * 1e-12
    up, down, offset = 410e-6, 390e-6, -5e-15
    charges = offset + np.where(errors > 0, up * errors, down * errors)
    i_up, i_down, q0 = pump_measure.fit_charge(errors, charges)
    assert i_up == pytest.approx(up, rel=1e-6)
    assert i_down == pytest.approx(down, rel=1e-6)
    assert q0 == pytest.approx(offset, abs=1e-18)


def test_fit_swapped_sign_shows_negative_current():
    errors = np.array([0, 100, -100]) * 1e-12
    i_up, i_down, _ = pump_measure.fit_charge(errors, -400e-6 * errors)
    assert i_up < 0 and i_down < 0


@pytest.mark.parametrize("errors", [[0, 100e-12, 50e-12], [0, -100e-12], [100e-12, -100e-12]])
def test_fit_needs_both_signs_and_zero(errors):
    with pytest.raises(ValueError):
        pump_measure.fit_charge(errors, np.zeros(len(errors)))


@pytest.mark.parametrize("order", [1, -1])
def test_current_errors_pick_the_worst_in_either_order(order):
    rows = [(16, 0.3, 416e-6, 400e-6), (16, 0.9, 380e-6, 392e-6)][::order]
    error, mismatch = pump_measure.current_errors(rows)
    assert error == pytest.approx(-5.0)
    assert mismatch == pytest.approx(100 * 16 / 408)


def test_current_errors_refuse_bad_rows():
    with pytest.raises(ValueError):
        pump_measure.current_errors([])
    with pytest.raises(ValueError):
        pump_measure.current_errors([(16, 0.6, 400e-6, -400e-6)])
    with pytest.raises(ValueError):
        pump_measure.current_errors([(16, 0.6, float("nan"), 400e-6)])


def test_window_sides_are_told_apart():
    errors = np.array([0, 20, -20, 40, -40, 60, -60, 80, -80]) * 1e-12
    flags = np.abs(errors) <= np.where(errors > 0, 60e-12, 20e-12)
    lag, lead = pump_measure.window_sides(errors, flags)
    assert lag == pytest.approx(60e-12)
    assert lead == pytest.approx(20e-12)


def test_window_that_never_closes_fails():
    errors = np.array([0, 20, -20, 40, -40]) * 1e-12
    with pytest.raises(ValueError):
        pump_measure.window_sides(errors, np.ones(5, dtype=bool))
    with pytest.raises(ValueError):
        pump_measure.window_sides(errors, np.zeros(5, dtype=bool))


def test_settle_time():
    time = np.linspace(0, 100e-9, 1001)
    value = 0.6 + 0.3 * np.exp(-time / 10e-9)
    # 0.3 exp(-t / 10 ns) falls to 5 mV at 10 ns * ln(60) = 40.9 ns
    assert pump_measure.settle_time(time, value, 0.6, 5e-3, 0) == pytest.approx(40.9e-9, abs=0.2e-9)
    with pytest.raises(ValueError):
        pump_measure.settle_time(time, value, 0.3, 5e-3, 0)


def test_logic_between_rails_fails():
    time = np.array([0, 1e-9, 2e-9])
    assert list(pump_measure.logic_at(time, np.array([0, 1.2, 1.2]), [0.1e-9, 1.5e-9], 1.2)) == [False, True]
    with pytest.raises(ValueError):
        pump_measure.logic_at(time, np.array([0, 1.2, 1.2]), [0.5e-9], 1.2)


def test_undecided_samples_are_counted_when_allowed():
    time = np.array([0, 1e-9, 2e-9])
    levels, undecided = pump_measure.logic_at(time, np.array([0, 0.6, 1.2]), [0.1e-9, 1e-9, 1.9e-9], 1.2, True)
    assert list(levels) == [False, False, True]
    assert undecided == 1


def preset_waves(tau_vctrl, tau_c1):
    """0.6 to 0.3 V at 10 ns and 0.3 to 0.9 V at 160 ns, first-order with the given constants."""
    time = np.linspace(0, 310e-9, 31001)
    levels = [(0.0, 0.6), (10e-9, 0.3), (160e-9, 0.9)]
    waves = []
    for tau in (tau_vctrl, tau_c1):
        value = np.full_like(time, 0.6)
        for (start, level), (_, before) in zip(levels[1:], levels[:-1]):
            after = time >= start
            previous = value[np.argmax(after) - 1]
            value[after] = level + (previous - level) * np.exp(-(time[after] - start) / tau)
        waves.append(value)
    return time, waves


@pytest.mark.parametrize("order", [1, -1])
def test_preset_steps_take_the_slower_node_in_either_order(order):
    time, waves = preset_waves(10e-9, 20e-9)
    steps = pump_measure.preset_steps(time, waves[::order], [10e-9, 160e-9], [160e-9, 310e-9], 5e-3, 5e-9)
    # 20 ns * ln(0.3 / 5 mV) = 81.9 ns and 20 ns * ln(0.6 / 5 mV) = 95.7 ns
    assert steps[0][0] == pytest.approx(20e-9 * np.log(0.3 / 5e-3), rel=0.01)
    assert steps[1][0] == pytest.approx(20e-9 * np.log(0.6 / 5e-3), rel=0.02)
    assert [level for _, level in steps] == pytest.approx([0.3, 0.9], abs=1e-3)


def test_preset_steps_that_never_settle_or_lie_outside_fail():
    time, waves = preset_waves(200e-9, 200e-9)
    with pytest.raises(ValueError):
        pump_measure.preset_steps(time, waves, [10e-9], [160e-9], 5e-3, 5e-9)
    time, waves = preset_waves(10e-9, 10e-9)
    with pytest.raises(ValueError):
        pump_measure.preset_steps(time, waves, [10e-9], [400e-9], 5e-3, 5e-9)
    with pytest.raises(ValueError):
        pump_measure.preset_steps(time, waves, [10e-9, 160e-9], [160e-9], 5e-3, 5e-9)
