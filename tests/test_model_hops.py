import numpy as np
import pytest

from model import hops
from model.loop import ModelError

TREF = 8e-9


def phase_of(t, f_of_t):
    """ph = integral of f - fnom, in cycles."""
    df = f_of_t(t) - hops.FNOM
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (df[1:] + df[:-1]) / 2)))


def test_settle_time_of_a_known_decay():
    t = np.arange(0, 12e-6, 0.5e-9)
    target = 3.78e9
    # 7 MHz off at the write (1 us), decaying with 0.5 us: 1 ppm after ln(7e6 / 3780) * 0.5 us
    f = lambda x: target + 7e6 * np.exp(-np.clip(x - 1e-6, 0, None) / 0.5e-6)  # noqa: E731
    settle = hops.settle_time(t, phase_of(t, f), 1e-6, 11e-6, target)
    assert settle == pytest.approx(0.5e-6 * np.log(7e6 / 3780), abs=TREF)
    slower = lambda x: target + 7e6 * np.exp(-np.clip(x - 1e-6, 0, None) / 1e-6)  # noqa: E731
    assert hops.settle_time(t, phase_of(t, slower), 1e-6, 11e-6, target) == pytest.approx(2 * settle, abs=2 * TREF)


def test_settle_time_fails_when_never_settled():
    t = np.arange(0, 4e-6, 0.5e-9)
    f = lambda x: 3.78e9 + 1e6 + 0 * x  # noqa: E731
    with pytest.raises(ModelError):
        hops.settle_time(t, phase_of(t, f), 1e-6, 3.9e-6, 3.78e9)


def test_settled_vctrl_and_its_missing_input():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.3, 0.71)
    assert hops.settled_vctrl(t, v, 2e-6) == pytest.approx(0.71)
    with pytest.raises(ModelError):
        hops.settled_vctrl(t, v, 5e-6)


def test_hop_writes_after_the_cold_start():
    log = ("pll_model_cosim: write 1 = 483183821 at 14023\n"
           "pll_model_cosim: start done at 500000000\n"
           "pll_model_cosim: write 1 = 507343503 at 501000000\n"
           "pll_model_cosim: write 1 = 483183821 at 509000000\n")
    assert hops.hop_writes(log, 2) == pytest.approx([501e-6, 509e-6])
    with pytest.raises(ModelError):
        hops.hop_writes(log, 3)
    with pytest.raises(ModelError):
        hops.hop_writes(log.replace("start done", "garbled"), 1)


def test_channel_code():
    assert hops.channel_code(28.8) == 483183821
    assert hops.channel_code(30.24) == 507343012


def test_loop_frequency_averages_c1_over_the_window():
    from model import fit
    tuning = fit.Tuning([0, 8], [3.9e9, 3.82e9], [35e6, 35e6], [0, 0])
    t = np.arange(0, 4e-6, 0.5e-9)
    # C1 at 0.7 V with a per-cycle ripple, band 4: 3.86 GHz + 3.5 MHz
    c1 = 0.7 + 1e-3 * np.sin(2 * np.pi * t / TREF)
    bandcode = np.full_like(t, 4.0)
    edges = 2e-9 + TREF * np.arange(0, 400)
    ends, freqs = hops.loop_frequency(t, c1, bandcode, tuning, edges)
    assert ends.size == edges.size - 32
    assert freqs == pytest.approx(3.8635e9, abs=2e3)
    # a step of C1 at 1 us reads as settled once the window has passed it
    stepped = np.where(t < 1e-6, 0.6, c1)
    settle = hops.settle_time_loop(t, stepped, bandcode, tuning, 1e-6, 3.9e-6, 3.8635e9, 1e-6)
    assert settle == pytest.approx(32 * TREF, abs=2 * TREF)


def test_phase_slope_reads_a_known_decay_through_a_fractional_ripple():
    t = np.arange(0, 12e-6, 0.5e-9)
    target = 3.78e9
    # 7 MHz off at the write (1 us), decaying with 0.5 us, under a 1 ps ripple at 25 MHz
    f = lambda x: target + 7e6 * np.exp(-np.clip(x - 1e-6, 0, None) / 0.5e-6)  # noqa: E731
    ripple = 1e-12 * target * np.sin(2 * np.pi * 25e6 * t)
    settle = hops.settle_time_phase(t, phase_of(t, f) + ripple, 1e-6, 11e-6, target)
    # the 64-cycle window ends up to half a microsecond after the decay reaches 1 ppm
    decay = 0.5e-6 * np.log(7e6 / 3780)
    assert decay < settle < decay + 64 * TREF
    slower = lambda x: target + 7e6 * np.exp(-np.clip(x - 1e-6, 0, None) / 1e-6)  # noqa: E731
    assert hops.settle_time_phase(t, phase_of(t, slower), 1e-6, 11e-6, target) > settle + 2.5e-6
    # a frequency 1 ppm low for good never settles
    low = lambda x: target * (1 - 2e-6) + 0 * x  # noqa: E731
    with pytest.raises(ModelError):
        hops.settle_time_phase(t, phase_of(t, low), 1e-6, 11e-6, target)
    with pytest.raises(ModelError):
        hops.settle_time_phase(t, phase_of(t, f), 1e-6, 1.2e-6, target)


def test_race_offset_follows_the_delays():
    class Delays:
        tdiv, dtc_t0 = 1.25e-9, 1.30e-9

    offset = hops.race_offset(Delays())
    assert offset == round((hops.RESTART_LATENCY + 1.25e-9 - 1.30e-9) * hops.FNOM / 32 * 2**24)
    Delays.dtc_t0 = 2.30e-9
    assert hops.race_offset(Delays()) < 0 < offset
    assert hops.OFFSET_ERROR == 2**24 // 64
