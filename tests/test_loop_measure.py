from pathlib import Path

import numpy as np
import pytest

from pll import loop_measure as lm
from pll.waves import WaveError, read_wrdata

PERIOD = 8e-9
CASES = Path(__file__).parent / "cases"


def square(times, edges, width, high=1.2, rise=30e-12):
    """A pulse train of given rising edges, built on a time grid."""
    v = np.zeros_like(times)
    for edge in edges:
        v += np.clip((times - edge) / rise + 0.5, 0, 1) * high
        v -= np.clip((times - edge - width) / rise + 0.5, 0, 1) * high
    return v


def test_crossings_rising_and_falling():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t, [2e-9, 6e-9], 1e-9)
    up = lm.crossings(t, v, 0.6, rising=True)
    down = lm.crossings(t, v, 0.6, rising=False)
    assert np.allclose(up, [2e-9, 6e-9], atol=1e-13)
    assert np.allclose(down, [3e-9, 7e-9], atol=1e-13)


def test_crossings_rejects_garbled():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, np.nan, 0], 0.5)


def test_phase_error_sign_and_size():
    ref = np.arange(5) * PERIOD + 1e-9
    div = ref + 40e-12
    assert np.allclose(lm.phase_errors(ref, div, PERIOD), 40e-12)
    assert np.allclose(lm.phase_errors(div, ref, PERIOD), -40e-12)


def test_phase_error_slip_raises():
    ref = np.arange(5) * PERIOD
    div = np.delete(ref, 2) + 10e-12
    with pytest.raises(lm.MeasureError):
        lm.phase_errors(ref, div, PERIOD)


def test_lock_error_takes_last_cycles_and_worst_magnitude():
    errors = np.array([100, 50, 1, -3, 2, 1, 0, -1, 2, 1, 1, -7]) * 1e-12
    assert lm.lock_error(errors, last=10) == pytest.approx(7e-12)
    assert lm.lock_error(errors[::-1][2:], last=10) == pytest.approx(100e-12)
    with pytest.raises(lm.MeasureError):
        lm.lock_error(errors[:5], last=10)


def test_counts_and_miscounts():
    t_osc = np.arange(0, 200) * 270e-12
    div = t_osc[[0, 29, 59, 87, 118]]
    counted = lm.counts_per_period(div, t_osc)
    assert list(counted) == [29, 30, 28, 31]
    assert lm.miscounts(counted, [29, 30, 28, 31]) == 0
    assert lm.miscounts(counted, [30, 29, 28, 31]) == 2
    with pytest.raises(lm.MeasureError):
        lm.miscounts(counted, [29, 30])
    with pytest.raises(lm.MeasureError):
        lm.counts_per_period(div, t_osc[:50])


def test_modulus_bits():
    assert lm.modulus(0, 0) == 28
    assert lm.modulus(0, 1) == 29
    assert lm.modulus(1, 0) == 30
    assert lm.modulus(1, 1) == 31


def test_cycle_charges():
    t = np.linspace(0, 4 * PERIOD, 4001)
    edges = np.arange(5) * PERIOD
    # vctrl steps up by 10 mV in the first cycle and down by 10 mV in the third
    vc = 0.6 + 0.01 * ((t > 0.5 * PERIOD) & (t < 2.5 * PERIOD))
    v1 = np.full_like(t, 0.6)
    q = lm.cycle_charges(t, vc, v1, edges, c1=9.5e-12, c2=1e-12)
    assert q == pytest.approx([1e-14, 0, -1e-14, 0], abs=1e-18)


SIGN_ERRORS = np.array([30, 28, 25, 2, -31, -29, -26, 40]) * 1e-12
SIGN_CHARGES = np.array([12, 11, -10, 0.5, -12, -11, -10, 16]) * 1e-15


def test_wrong_sign_known_answer_both_orders():
    # one wrong cycle (25 ps with -10 fC); 2 ps is below the threshold
    assert lm.wrong_sign_cycles(SIGN_ERRORS, SIGN_CHARGES, 5e-12) == (1, 7)
    assert lm.wrong_sign_cycles(SIGN_ERRORS[::-1], SIGN_CHARGES[::-1], 5e-12) == (1, 7)
    # a pump of the wrong polarity is wrong in every judged cycle
    assert lm.wrong_sign_cycles(SIGN_ERRORS, -SIGN_CHARGES, 5e-12) == (6, 7)


def test_wrong_sign_fails_one_sided():
    # the first loop's case: every error near -1.6 ns, a dead up source reads 0 wrong
    errors, charges = np.loadtxt(CASES / "loop_one_sided.txt", unpack=True)
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_cycles(errors, charges, 5e-12)
    # two of one sign are not enough
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_cycles(SIGN_ERRORS[[0, 1, 4, 5, 6]], SIGN_CHARGES[[0, 1, 4, 5, 6]], 5e-12)


def test_wrong_sign_fails_empty_and_unjudged():
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_cycles([], [], 5e-12)
    # no cycle passes the threshold
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_cycles([1e-12, -2e-12, 3e-12], [1e-16, -1e-16, 1e-16], 5e-12)


def test_wrong_sign_rejects_mismatch_and_nan():
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_cycles([1e-12, 2e-12], [1.0], 0)
    errors = SIGN_ERRORS.copy()
    errors[2] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.wrong_sign_cycles(errors, SIGN_CHARGES, 5e-12)


def test_charge_ratio_is_the_pump_current():
    errors = np.array([40, 35, 30, -40, -35, -30, 1]) * 1e-12
    charges = 400e-6 * errors - 2e-15
    charges[-1] = 5e-15  # below the threshold, not used
    assert lm.charge_ratio(errors, charges, 5e-12) == pytest.approx(400e-6, rel=1e-6)
    assert lm.charge_ratio(errors[::-1], charges[::-1], 5e-12) == pytest.approx(400e-6, rel=1e-6)
    assert lm.charge_ratio(errors, charges / 2, 5e-12) == pytest.approx(200e-6, rel=1e-6)
    with pytest.raises(lm.MeasureError):
        lm.charge_ratio(np.abs(errors), charges, 5e-12)
    with pytest.raises(lm.MeasureError):
        lm.charge_ratio(errors, charges[:3], 5e-12)


def test_outside_window():
    assert list(lm.outside_window([0.6, 0.31, 0.29, 0.9, 0.95])) == [2, 4]
    assert list(lm.outside_window([0.95, 0.9, 0.29, 0.31, 0.6])) == [0, 2]
    with pytest.raises(lm.MeasureError):
        lm.outside_window([])
    with pytest.raises(lm.MeasureError):
        lm.outside_window([0.6, np.nan])


def test_average_power():
    t = np.linspace(0, 1e-6, 1001)
    i12 = np.full_like(t, 10e-3)
    i33 = np.where(t < 0.5e-6, 0.0, 20e-3)
    p = lm.average_power(t, [i12, i33], [1.2, 3.3], 0.5e-6, 1e-6)
    assert p == pytest.approx(1.2 * 10e-3 + 3.3 * 20e-3, rel=1e-3)
    p_early = lm.average_power(t, [i12, i33], [1.2, 3.3], 0.0, 0.5e-6)
    assert p_early == pytest.approx(0.012, rel=1e-2)
    with pytest.raises(lm.MeasureError):
        lm.average_power(t, [i12], [1.2], 0.5e-6, 2e-6)


def test_agreement_pct_both_orders():
    a = np.array([100, 60, 20, 0]) * 1e-12
    b = np.array([100, 50, 25, 0]) * 1e-12
    assert lm.agreement_pct(a, b, 100e-12) == pytest.approx(10.0)
    assert lm.agreement_pct(b, a, 100e-12) == pytest.approx(10.0)
    with pytest.raises(lm.MeasureError):
        lm.agreement_pct(a, b[:2], 100e-12)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    w = read_wrdata(good, ["a", "b"])
    assert w["b"][1] == 2.5
    assert w["time"][1] == 1e-9
    with pytest.raises(WaveError):
        read_wrdata(good, ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0.0 x 1\n")
    with pytest.raises(WaveError):
        read_wrdata(bad, ["a", "b"])
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "missing.txt", ["a", "b"])


def test_settled_error_takes_the_larger_of_run_and_static_error():
    errors = np.array([100e-12] * 5 + [-11e-12, 12e-12, -10e-12] * 3 + [9e-12])
    # a static error beyond the run's last cycles wins, whatever its sign
    assert lm.settled_error(errors, -29e-12) == pytest.approx(29e-12)
    assert lm.settled_error(errors, 29e-12) == pytest.approx(29e-12)
    # a run still above its static error keeps its own figure
    assert lm.settled_error(errors, 5e-12) == pytest.approx(12e-12)
    assert lm.settled_error(-errors, -5e-12) == pytest.approx(12e-12)


def test_settled_error_fails_on_missing_static_or_short_run():
    errors = np.full(12, 3e-12)
    with pytest.raises(lm.MeasureError):
        lm.settled_error(errors, float("nan"))
    with pytest.raises(lm.MeasureError):
        lm.settled_error(errors[:4], 1e-12)


def test_settled_error_parts_known_answer():
    # the run settles about its own static point of -1 ps with a residue of -2 to +3 ps
    tail = np.array([0, 2, -3, 1, 0, -1, 2, 1, 0, 1]) * 1e-12
    errors = np.concatenate((np.full(5, 100e-12), tail))
    settled, residue, static = lm.settled_error_parts(errors, -1e-12, [-21e-12, 1.5e-12, 4e-12])
    # the worst point adds the residue of -2 ps (-3 about -1) to the -21 ps static error
    assert settled == pytest.approx(23e-12)
    assert residue == pytest.approx(-2e-12)
    assert static == pytest.approx(-21e-12)
    # a positive static error picks the largest positive residue instead
    settled, residue, static = lm.settled_error_parts(errors, -1e-12, [21e-12, -1.5e-12])
    assert settled == pytest.approx(24e-12)
    assert (residue, static) == pytest.approx((3e-12, 21e-12))


def test_settled_error_parts_both_orders():
    errors = np.array([5, -4, 3, -2, 1, 0, -1, 2, -3, 4]) * 1e-12
    one = lm.settled_error_parts(errors, 0.0, [-8e-12, 10e-12])
    other = lm.settled_error_parts(errors[::-1], 0.0, [10e-12, -8e-12])
    assert one == pytest.approx(other)
    assert one[0] == pytest.approx(15e-12)
    # only the last ten cycles count, so an earlier 100 ps leaves it alone
    longer = np.concatenate(([100e-12], errors))
    assert lm.settled_error_parts(longer, 0.0, [-8e-12, 10e-12]) == pytest.approx(one)


def test_settled_error_parts_fails_on_missing_input():
    errors = np.full(10, 1e-12)
    with pytest.raises(lm.MeasureError):
        lm.settled_error_parts(errors, 0.0, [])
    with pytest.raises(lm.MeasureError):
        lm.settled_error_parts(errors[:9], 0.0, [1e-12])
    with pytest.raises(lm.MeasureError):
        lm.settled_error_parts(errors, float("nan"), [1e-12])
    with pytest.raises(lm.MeasureError):
        lm.settled_error_parts(errors, 0.0, [1e-12, float("nan")])


def test_charge_zero_is_the_loop_static_error():
    errors = np.array([40, 35, 30, -40, -35, -30, 1]) * 1e-12
    # 2 fC of offset at 400 uA puts the zero at -5 ps; swapping the offset's sign moves it to +5
    charges = 400e-6 * errors + 2e-15
    assert lm.charge_zero(errors, charges, 5e-12) == pytest.approx(-5e-12, rel=1e-6)
    assert lm.charge_zero(errors[::-1], (400e-6 * errors - 2e-15)[::-1], 5e-12) == pytest.approx(5e-12, rel=1e-6)
    with pytest.raises(lm.MeasureError):
        lm.charge_zero(errors, -charges, 5e-12)
    with pytest.raises(lm.MeasureError):
        lm.charge_zero(np.abs(errors), charges, 5e-12)


def test_metered_charges():
    t = np.linspace(0, 3 * PERIOD, 24001)
    # 400 uA for 100 ps in the first cycle, -400 uA for 50 ps in the third
    current = np.where((t >= 1e-9) & (t < 1.1e-9), 400e-6, 0.0)
    current += np.where((t >= 2 * PERIOD + 1e-9) & (t < 2 * PERIOD + 1.05e-9), -400e-6, 0.0)
    q = lm.metered_charges(t, current, np.arange(4) * PERIOD)
    assert q == pytest.approx([40e-15, 0, -20e-15], abs=1e-15)
    with pytest.raises(lm.MeasureError):
        lm.metered_charges(t, current, [0, 4 * PERIOD])
    with pytest.raises(lm.MeasureError):
        lm.metered_charges(t, current, [PERIOD, 0])
    with pytest.raises(lm.MeasureError):
        lm.metered_charges(t, current[:-1], [0, PERIOD])
