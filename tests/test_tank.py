import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.tank import TankError, nearest_band, swing  # noqa: E402


def band_frequency(band, f_first=4.0e9, f_last=3.4e9):
    """Frequency of a band whose capacitance grows by the same step each band."""
    c_first, c_last = f_first ** -2, f_last ** -2
    return (c_first + (c_last - c_first) * band / 63) ** -0.5


@pytest.mark.parametrize("band", [0, 1, 17, 40, 62, 63])
def test_nearest_band_known_answer(band):
    assert nearest_band(4.0e9, 3.4e9, band_frequency(band)) == band


def test_nearest_band_beyond_either_end():
    assert nearest_band(4.0e9, 3.4e9, 3.2e9) == 63
    assert nearest_band(4.0e9, 3.4e9, 4.3e9) == 0


def test_nearest_band_ends_swapped_raise():
    with pytest.raises(TankError):
        nearest_band(3.4e9, 4.0e9, 3.7e9)
    with pytest.raises(TankError):
        nearest_band(float("nan"), 3.4e9, 3.7e9)


def tank_waves(f=3.7e9, amplitude=0.5, common=2.4, t_end=8e-9, step=1e-12):
    time = np.arange(0, t_end, step)
    half = amplitude / 2 * np.sin(2 * np.pi * f * time)
    return time, common + half, common - half


def test_swing_known_answer():
    time, tankp, tankn = tank_waves(amplitude=0.5)
    amplitude, common, frequency = swing(time, tankp, tankn, 6e-9, 8e-9)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert common == pytest.approx(2.4, abs=1e-3)
    assert frequency == pytest.approx(3.7e9, rel=1e-4)


def test_swing_sides_swapped_keep_the_amplitude():
    time, tankp, tankn = tank_waves(amplitude=0.3)
    assert swing(time, tankn, tankp, 6e-9, 8e-9)[0] == pytest.approx(0.3, rel=1e-3)


def test_swing_trapezoidal_correction_raises_the_frequency():
    time, tankp, tankn = tank_waves()
    plain = swing(time, tankp, tankn, 6e-9, 8e-9)[2]
    corrected = swing(time, tankp, tankn, 6e-9, 8e-9, step=6e-12)[2]
    assert corrected > plain * 1.001


def test_swing_dead_tank_raises():
    time, tankp, _ = tank_waves()
    with pytest.raises(TankError):
        swing(time, np.full_like(time, 2.4), np.full_like(time, 2.4), 6e-9, 8e-9)
    with pytest.raises(TankError):
        swing(time, tankp, tankp[:-1], 6e-9, 8e-9)
    broken = tankp.copy()
    broken[100] = np.nan
    with pytest.raises(TankError):
        swing(time, broken, tankp, 6e-9, 8e-9)
    with pytest.raises(TankError):
        swing(time, tankp, tankp, 9e-9, 10e-9)
