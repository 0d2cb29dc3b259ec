import math
from pathlib import Path

import numpy as np
import pytest

from model import fit
from model import loop


def test_trap_correction_undoes_the_trapezoidal_lag():
    f, h = 3.7e9, 5.4e-12
    simulated = math.atan(math.pi * f * h) / (math.pi * h)
    assert simulated < f - 4e6
    assert fit.trap_corrected(simulated, h) == pytest.approx(f, rel=1e-12)
    assert fit.trap_corrected(f, 0) == f
    with pytest.raises(fit.FitError):
        fit.trap_corrected(3.7e9, 200e-12)


def test_tuning_known_curve_and_interpolation():
    volts = [0.3, 0.6, 0.9]
    f_a = [3.69e9 - 32e6 * 0.3 - 5e6 * 0.09, 3.69e9, 3.69e9 + 32e6 * 0.3 - 5e6 * 0.09]
    f0, k1, k2 = fit.fit_tuning(volts, f_a)
    assert (f0, k1, k2) == pytest.approx((3.69e9, 32e6, -5e6), rel=1e-9)
    table = fit.Tuning([0, 8], [3.9e9, 3.82e9], [40e6, 30e6], [0, 0])
    assert table.frequency(4, 0.6) == pytest.approx(3.86e9)
    assert table.kvco(4, 0.9) == pytest.approx(35e6)
    with pytest.raises(fit.FitError):
        table.frequency(9, 0.6)


def test_tuning_garbled_input_fails():
    with pytest.raises(fit.FitError):
        fit.fit_tuning([0.3, 0.6], [3.6e9, 3.61e9])
    with pytest.raises(fit.FitError):
        fit.fit_tuning([0.3, 0.6, 0.9], [3.6e9, np.nan, 3.62e9])
    with pytest.raises(fit.FitError):
        fit.fit_tuning([0.3, 0.6, 0.9], [3.62e9, 3.61e9, 3.60e9])


def test_pump_known_line_and_a_factor_of_two():
    errors = np.array([100, -100, 50, -50, 0]) * 1e-12
    icp, q0, residual = fit.fit_pump(errors, 290e-6 * errors - 2e-15)
    assert icp == pytest.approx(290e-6, rel=1e-9)
    assert q0 == pytest.approx(-2e-15, abs=1e-20)
    assert residual < 1e-20
    half, _, _ = fit.fit_pump(errors, 145e-6 * errors)
    assert half == pytest.approx(icp / 2, rel=1e-9)


def test_pump_one_sided_swapped_or_missing_fails():
    with pytest.raises(fit.FitError):
        fit.fit_pump([50e-12, 100e-12, 20e-12], [10e-15, 20e-15, 4e-15])
    with pytest.raises(fit.FitError):
        fit.fit_pump([100e-12, -100e-12, 0], [-40e-15, 40e-15, 0])
    with pytest.raises(fit.FitError):
        fit.fit_pump([], [])
    with pytest.raises(fit.FitError):
        fit.fit_pump([100e-12, -100e-12, 0], [40e-15, -40e-15])


def test_pump_errors_taken_about_the_run_centre():
    # an offset of -120 ps puts every error of a run centred there below zero
    errors = -120e-12 + np.array([0.0, 80e-12, -80e-12, -40e-12, 40e-12])
    charges = 200e-6 * (errors + 120e-12)
    icp, q0, _ = fit.fit_pump(errors, charges, about=-120e-12)
    assert icp == pytest.approx(200e-6, rel=1e-9)
    assert -q0 / icp == pytest.approx(-120e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_pump(errors, charges)
    with pytest.raises(fit.FitError):
        fit.fit_pump(errors, charges, about=-200e-12)
    with pytest.raises(fit.FitError):
        fit.fit_pump(errors, charges, about=-40e-12)


def test_cycle_charges_of_a_known_current():
    t = np.linspace(0, 16e-9, 1601)
    current = np.where(t < 8e-9, 400e-6 * (np.abs(t - 4e-9) < 50e-12), -200e-6 * (np.abs(t - 12e-9) < 50e-12))
    charges = fit.cycle_charges(t, current, [0, 8e-9, 16e-9])
    assert charges == pytest.approx([40e-15, -20e-15], rel=0.03)
    with pytest.raises(fit.FitError):
        fit.cycle_charges(t, current, [0, 20e-9])


def test_filter_known_elements():
    freqs = np.logspace(4.5, 7.5, 16)
    s = 2j * np.pi * freqs
    r1, c1, c2 = 31e3, 9.5e-12, 0.74e-12
    y = s * c2 + s * c1 / (1 + s * r1 * c1)
    assert fit.fit_filter(freqs, y) == pytest.approx((r1, c1, c2), rel=2e-3)
    y2 = s * 2 * c2 + s * c1 / (1 + s * r1 * c1)
    assert fit.fit_filter(freqs, y2)[2] == pytest.approx(2 * c2, rel=2e-3)


def test_filter_garbled_input_fails():
    freqs = np.logspace(4.5, 7.5, 16)
    with pytest.raises(fit.FitError):
        fit.fit_filter(freqs, 1 / (1e3 + 0 * freqs))
    with pytest.raises(fit.FitError):
        fit.fit_filter(freqs[:3], 2j * np.pi * freqs[:3] * 1e-12)
    y = 2j * np.pi * freqs * 1e-12
    y[4] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_filter(freqs, y)


def test_dtc_known_line():
    codes = [0, 1023, 512, 256]
    assert fit.fit_dtc(codes, [300e-12 + 0.4e-12 * c for c in codes]) == pytest.approx((300e-12, 0.4e-12))
    with pytest.raises(fit.FitError):
        fit.fit_dtc([0, 0], [1e-10, 1e-10])
    with pytest.raises(fit.FitError):
        fit.fit_dtc([0, 1023], [400e-12, 300e-12])


def test_sampling_window_from_counts():
    # div every 8 ns; the bit is taken 2.4 ns after each div edge
    div = np.arange(8) * 8e-9
    times = np.array([0.0, 1.0e-9, 11.0e-9, 18.0e-9, 26.8e-9, 32.5e-9, 42.2e-9, 50.6e-9])
    levels = np.array([0, 1, 0, 1, 0, 1, 0, 1])

    def level(t):
        return levels[np.searchsorted(times, t, side="right") - 1]

    counts = np.array([28 + level(d + 2.4e-9) for d in div[:-1]])
    low, high = fit.sampling_window(div, counts, 28, times, levels, 1)
    assert low <= 2.4e-9 <= high
    assert high - low < 0.6e-9
    swapped = 57 - counts
    with pytest.raises(fit.FitError):
        fit.sampling_window(div, swapped, 28, times, levels, 1)


def read_edges(name):
    rows = {}
    for line in (Path(__file__).parent / "cases" / name).read_text().splitlines():
        if line and not line.startswith("#"):
            key, *values = line.split()
            rows[key] = np.array([float(v) for v in values]) * 1e-9
    return rows


def bit_steps(rows, bit):
    times = np.concatenate(([0.0], rows[f"p{bit}_rise"], rows[f"p{bit}_fall"]))
    levels = np.concatenate(([0], np.ones(rows[f"p{bit}_rise"].size, int), np.zeros(rows[f"p{bit}_fall"].size, int)))
    order = np.argsort(times)
    return times[order], levels[order]


def test_sampling_window_with_two_candidates_in_the_first_period():
    # the slow corner's divider run: p0 is high twice inside the first 31-cycle period
    rows = read_edges("divider_slow_edges.txt")
    div = rows["div"]
    counts = np.round(np.diff(div) * 3.7e9)
    assert list(counts) == [31, 31, 30, 30, 30, 28]
    low, high = fit.sampling_window(div, counts, 28, *bit_steps(rows, 0), 1)
    assert (low, high) == pytest.approx((2.2153e-9, 3.1945e-9), abs=2e-12)
    low, high = fit.sampling_window(div, counts, 28, *bit_steps(rows, 1), 2)
    assert (low, high) == pytest.approx((1.8925e-9, 2.3846e-9), abs=2e-12)
    # an inverted bit puts the moment elsewhere in the period
    times, levels = bit_steps(rows, 0)
    low, high = fit.sampling_window(div, counts, 28, times, 1 - levels, 1)
    assert not low < 2.7e-9 < high


def test_sampling_window_left_ambiguous_fails():
    # the bit is high early and late in every period, so two moments remain
    div = np.arange(5) * 8e-9
    times = np.concatenate(([0.0], np.sort(np.concatenate([div[:-1] + d for d in (1e-9, 2e-9, 5e-9, 6e-9)]))))
    levels = np.concatenate(([0], np.tile([1, 0], 8)))
    counts = np.array([29, 29, 29, 29])
    with pytest.raises(fit.FitError, match="more than one"):
        fit.sampling_window(div, counts, 28, times, levels, 1)


def test_loop_equations_known_answer():
    f = loop.Fit(f0=3.7e9, k1=32e6, k2=0, v0=0.6, tdiv=0.0, tsample=2e-9, dtc_t0=0, dtc_lsb=0.4e-12,
                 treset=1e-10, r1=31e3, c1=9.5e-12, c2=0.74e-12, c_vco=0.1e-12, icp_codes=(8, 16, 24),
                 icp_amps=(200e-6, 400e-6, 600e-6), q_offset=0)
    fc, margin = loop.crossover(f, 400e-6, 32e6, 29.6)
    # |G| = 1 at fc, and the margin is the zero's lead less the pole's lag
    assert abs(loop.open_loop_gain(f, fc, 400e-6, 32e6, 29.6)) == pytest.approx(1, rel=1e-6)
    fz = 1 / (2 * math.pi * 31e3 * 9.5e-12)
    fp = 1 / (2 * math.pi * 31e3 * 9.5e-12 * 0.74e-12 / (9.5e-12 + 0.74e-12))
    expected = math.degrees(math.atan(fc / fz) - math.atan(fc / fp))
    assert margin == pytest.approx(expected, abs=1e-6)
    assert 1.5e6 < fc < 2.5e6 and margin > 55
    fc_half, _ = loop.crossover(f, 200e-6, 32e6, 29.6)
    assert fc_half < 0.7 * fc
    assert f.icp(12) == pytest.approx(300e-6)
    with pytest.raises(loop.ModelError):
        f.icp(30)


def test_calibration_code():
    assert loop.icp_code(32e6, 29.6) == 16
    assert loop.icp_code(32e6 * 1.25, 29.6) == 13
    assert loop.icp_code(32e6, 29.6 * 1.25) == 20
    assert loop.icp_code(1e6, 29.6) == 31


def test_five_point_tuning_takes_the_edge_slopes():
    # a curve that flattens at both edges: a quadratic through 0.3, 0.6 and 0.9 V misses its
    # slope at 0.36 and 0.84 V, the quartic through five points does not
    def curve(v):
        return 3.69e9 + 32e6 * (v - 0.6) - 60e6 * (v - 0.6) ** 3

    volts = [0.3, 0.36, 0.6, 0.84, 0.9]
    coeffs = fit.fit_tuning(volts, [curve(v) for v in volts])
    assert len(coeffs) == 5
    table = fit.Tuning([0, 8], *zip(coeffs, coeffs))
    for v in (0.36, 0.6, 0.84):
        assert table.kvco(4, v) == pytest.approx(32e6 - 180e6 * (v - 0.6) ** 2, rel=1e-6)
    three = fit.Tuning([0, 8], *zip(fit.fit_tuning([0.3, 0.6, 0.9], [curve(v) for v in (0.3, 0.6, 0.9)]),
                                   fit.fit_tuning([0.3, 0.6, 0.9], [curve(v) for v in (0.3, 0.6, 0.9)])))
    assert abs(three.kvco(4, 0.84) / (32e6 - 180e6 * 0.24**2) - 1) > 0.2
    # beyond the window the curve goes on with its edge slope
    assert table.frequency(4, 1.0) == pytest.approx(curve(0.9) + 0.1 * table.kvco(4, 0.9), rel=1e-12)
    assert table.kvco(4, 0.1) == pytest.approx(table.kvco(4, 0.3))
    f0, k1, k2 = table.quadratic(4)
    assert k1 == pytest.approx(32e6 - 60e6 * 3 * 0.06 * 0.5, rel=0.2)
    with pytest.raises(fit.FitError):
        fit.fit_tuning([0.3, 0.36, 0.36, 0.84, 0.9], [curve(v) for v in volts])
    with pytest.raises(fit.FitError):
        fit.fit_tuning(volts, [curve(v) for v in volts][::-1])
