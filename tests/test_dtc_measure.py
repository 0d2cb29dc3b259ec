import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.dtc_measure import figures, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_linear_table():
    result = figures(*read_table(CASES / "dtc_linear.txt"))
    assert result["range_ps"] == pytest.approx(409.2, abs=1e-3)
    assert result["lsb_ps"] == pytest.approx(0.4, abs=1e-5)
    assert result["delay0_ps"] == pytest.approx(200.0, abs=1e-3)
    assert result["inl_ps"] < 1e-3


def test_falling_delay_gives_negative_range():
    codes, delays = read_table(CASES / "dtc_linear.txt")
    result = figures(codes, 609.2 - (delays - 200.0))
    assert result["range_ps"] == pytest.approx(-409.2, abs=1e-3)
    assert result["delay0_ps"] == pytest.approx(609.2, abs=1e-3)


@pytest.mark.parametrize("bumps", [(3.0, -5.0), (5.0, -3.0)])
def test_inl_picks_the_larger_deviation(bumps):
    codes, delays = read_table(CASES / "dtc_linear.txt")
    delays = delays.copy()
    delays[codes == 341] += bumps[0]
    delays[codes == 682] += bumps[1]
    assert figures(codes, delays)["inl_ps"] == pytest.approx(5.0, abs=0.8)


def test_garbled_delay_raises():
    with pytest.raises(ValueError):
        read_table(CASES / "dtc_garbled.txt")


def test_missing_full_scale_raises():
    with pytest.raises(ValueError):
        figures(*read_table(CASES / "dtc_no_full_scale.txt"))


def test_missing_file_raises():
    with pytest.raises(OSError):
        read_table(CASES / "dtc_absent.txt")


def test_short_input_raises():
    with pytest.raises(ValueError):
        figures(np.array([0, 1023]), np.array([200.0, 600.0]))
