import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pll.dtc_measure import analysis_seconds, figures, memory, rating_excesses, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_linear_table():
    result = figures(*read_table(CASES / "dtc_linear.txt"))
    assert result["range_ps"] == pytest.approx(409.2, abs=1e-3)
    assert result["lsb_ps"] == pytest.approx(0.4, abs=1e-5)
    assert result["delay0_ps"] == pytest.approx(200.0, abs=1e-3)
    assert result["inl_ps"] < 1e-3
    assert result["memory_ps"] < 1e-9


def test_falling_delay_gives_negative_range():
    codes, delays = read_table(CASES / "dtc_linear.txt")
    result = figures(codes, 609.2 - (delays - 200.0))
    assert result["range_ps"] == pytest.approx(-409.2, abs=1e-3)
    assert result["delay0_ps"] == pytest.approx(609.2, abs=1e-3)


def test_inl_known_bow():
    # The bow is orthogonal to the fitted line, so every residual is exactly 1.5 ps.
    result = figures(*read_table(CASES / "dtc_bow.txt"))
    assert result["inl_ps"] == pytest.approx(1.5, abs=1e-6)
    assert result["gain_ps"] == pytest.approx(0.4, abs=1e-9)
    assert result["memory_ps"] < 1e-9


@pytest.mark.parametrize("bumps", [(3.0, -5.0), (5.0, -3.0)])
def test_inl_picks_the_larger_deviation(bumps):
    codes, delays = read_table(CASES / "dtc_linear.txt")
    delays = delays.copy()
    delays[codes == 341] += bumps[0]
    delays[codes == 682] += bumps[1]
    assert figures(codes, delays)["inl_ps"] == pytest.approx(5.0, abs=0.8)


@pytest.mark.parametrize("which", [0, 1])
def test_memory_known_answer_either_repeat(which):
    codes, delays = read_table(CASES / "dtc_linear.txt")
    delays = delays.copy()
    repeats = np.flatnonzero(codes == 0)
    delays[repeats[which]] += 0.37
    assert figures(codes, delays)["memory_ps"] == pytest.approx(0.37, abs=1e-9)


@pytest.mark.parametrize("spreads", [(0.3, 0.7), (0.7, 0.3)])
def test_memory_picks_the_larger_spread(spreads):
    codes, delays = read_table(CASES / "dtc_bow.txt")
    delays = delays.copy()
    delays[np.flatnonzero(codes == 0)[1]] -= spreads[0]
    delays[np.flatnonzero(codes == 682)[1]] += spreads[1]
    spread, code = memory(codes, delays)
    assert spread == pytest.approx(0.7, abs=1e-9)
    assert code == (682 if spreads[1] > spreads[0] else 0)


def test_memory_needs_a_repeat():
    codes = np.array([0, 341, 682, 1023])
    with pytest.raises(ValueError):
        figures(codes, 200.0 + 0.4 * codes)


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


def test_analysis_time_from_log():
    assert analysis_seconds((CASES / "dtc_log.txt").read_text()) == pytest.approx(96.3)


@pytest.mark.parametrize("case", ["dtc_log_garbled.txt", "dtc_log_no_time.txt"])
def test_bad_analysis_time_raises(case):
    with pytest.raises(ValueError):
        analysis_seconds((CASES / case).read_text())


def test_rating_excesses_leave_out_the_probe_and_keep_the_worst():
    excesses = rating_excesses((CASES / "dtc_log.txt").read_text(), "xsoaprobe")
    assert excesses == {
        ("n.xdtc.xmsw9.nsg13_lv_nmos", "Vgd"): pytest.approx(1.71),
        ("n.xdtc.xmrst.nsg13_lv_nmos", "Vds"): pytest.approx(1.64),
    }


def test_clean_log_gives_no_excess():
    log = "\n".join(line for line in (CASES / "dtc_log.txt").read_text().splitlines()
                    if "xdtc" not in line)
    assert rating_excesses(log, "xsoaprobe") == {}


@pytest.mark.parametrize("case", ["dtc_log_no_probe.txt", "dtc_log_no_time.txt"])
def test_rating_check_without_probe_raises(case):
    with pytest.raises(ValueError):
        rating_excesses((CASES / case).read_text(), "xsoaprobe")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dtc_post.py")], env=env,
                          capture_output=True, text=True)


def test_post_script_prints_the_figures():
    done = run_post(CASES / "dtc_run")
    assert done.returncode == 0, done.stderr
    figures_out = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures_out["inl_ps"]) == pytest.approx(1.5, abs=1e-3)
    assert float(figures_out["memory_ps"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures_out["range_ps"]) == pytest.approx(409.2, abs=1e-2)
    assert figures_out["rating_excesses"] == "2"
    assert float(figures_out["cpu_min"]) == pytest.approx(96.3 / 60, abs=0.01)


def test_post_script_fails_without_its_table(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "dtc_log.txt").read_text())
    assert run_post(tmp_path).returncode != 0
