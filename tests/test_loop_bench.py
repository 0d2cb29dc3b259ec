
import numpy as np
import pytest
from bench_module import load

from model import loop as model



def bench():
    return load("loop", alias="loop_bench")


def fit(**changes):
    """The loop at the architecture's values with a tt-like DTC and pump, for tests only."""
    values = dict(f0=3.7e9, k1=32e6, k2=0.0, v0=0.6, tdiv=1.25e-9, tsample=2.5e-9, dtc_t0=1.23e-9,
                  dtc_lsb=0.43e-12, treset=0.49e-9, r1=31e3, c1=9.5e-12, c2=0.74e-12, c_vco=0.1e-12,
                  icp_codes=(15, 16, 17), icp_amps=(375e-6, 400e-6, 425e-6), q_offset=0.0)
    values.update(changes)
    return model.Fit(**values)


def test_step_run_from_a_folder_with_capitals(tmp_path):
    # ngspice lowercases the co-simulator's path, so a run folder with capitals once left
    # the accumulator unloaded and the run stalled; needs ngspice, openvaf and iverilog
    loop = bench()
    offsets = [0.0] * (loop.ALIGNED + loop.STEP_EDGE) + [loop.STEP_SIZE] * 30
    cycles = loop.step_run("behavioural", fit(), 16, offsets, loop.ALIGNED, tmp_path / "Model_Step",
                           {"vdd": 1.2, "netlist": None, "header": None}, loop.SETTLE_STEP)
    start = loop.ALIGNED + loop.STEP_EDGE
    error = cycles["error"]
    assert error.size >= start + 30
    assert np.all(np.abs(error[loop.ALIGNED:start]) < 10e-12)
    # the reference comes 100 ps late, so div leads by the step and the loop pulls it back
    assert error[start] == pytest.approx(-100e-12, abs=10e-12)
    assert np.all(np.diff(error[start:start + 8]) > 0)
    assert np.max(np.abs(error[start + 10:start + 30])) < 50e-12


def test_step_is_off_the_picosecond_grid():
    loop = bench()
    for step in (loop.STEP, loop.SETTLE_STEP):
        multiples = np.arange(1, 10000) * step / 1e-12
        assert np.min(np.abs(multiples - np.round(multiples))) > 1e-5


def test_next_band_follows_the_line_through_the_nearest_bands():
    loop = bench()
    # 9.5 MHz a band, falling with the band code: 3.70 GHz lies at band 30
    line = {band: 3.985e9 - 9.5e6 * band for band in range(64)}
    assert loop.next_band({16: line[16], 48: line[48]}, 3.70e9) == 30
    assert loop.next_band({48: line[48], 16: line[16]}, 3.70e9) == 30
    # past the fitted bands the line reaches on, and is held to 0 to 63
    assert loop.next_band({16: line[16], 20: line[20]}, 3.60e9) == 41
    assert loop.next_band({16: line[16], 48: line[48]}, 3.20e9) == 63
    assert loop.next_band({16: line[16], 48: line[48]}, 4.20e9) == 0
    # a fitted band nearer the target takes over from the seeds
    bent = {16: line[16], 48: line[48], 30: line[30] + 4e6}
    assert loop.next_band(bent, 3.70e9) in (30, 31)


def test_next_band_fails_on_bad_fits():
    loop = bench()
    with pytest.raises(loop.lm.MeasureError):
        loop.next_band({16: 3.8e9}, 3.7e9)
    with pytest.raises(loop.lm.MeasureError):
        loop.next_band({16: 3.8e9, 48: 3.8e9}, 3.7e9)
    with pytest.raises(loop.lm.MeasureError):
        loop.next_band({16: 3.8e9, 48: float("nan")}, 3.7e9)
