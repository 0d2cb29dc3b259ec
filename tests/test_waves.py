from pathlib import Path

import numpy as np
import pytest

from pll.waves import WaveError, read_raw

CASES = Path(__file__).parent / "cases"


def test_raw_ascii_and_binary_agree_on_a_known_answer():
    ascii_raw = read_raw(CASES / "model_raw_ascii.txt")
    binary_raw = read_raw(CASES / "model_raw_binary.bin")
    assert set(ascii_raw) == {"time", "a", "b"}
    assert np.allclose(ascii_raw["b"], binary_raw["b"], atol=1e-15)
    # a 1 V, 1 ns ramp into 1 kohm and 1 pF ends at exp(-1)
    assert binary_raw["time"][-1] == pytest.approx(1e-9)
    assert binary_raw["b"][-1] == pytest.approx(np.exp(-1), rel=1e-4)


def test_raw_truncated_missing_or_garbled_raises(tmp_path):
    with pytest.raises(WaveError):
        read_raw(CASES / "model_raw_truncated.bin")
    with pytest.raises(WaveError):
        read_raw(tmp_path / "none.raw")
    text = (CASES / "model_raw_ascii.txt").read_text()
    (tmp_path / "bad.raw").write_text(text.replace("No. Points: 59", "No. Points: 60"))
    with pytest.raises(WaveError):
        read_raw(tmp_path / "bad.raw")
    (tmp_path / "count.raw").write_text(text.replace("No. Points: 59", "No. Points: many"))
    with pytest.raises(WaveError):
        read_raw(tmp_path / "count.raw")
