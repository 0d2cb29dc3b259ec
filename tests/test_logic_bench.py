"""Parsers of the logic bench and the reset test."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
reset = load("reset")

RUN = """case cold seed 1: bands 3.3917 to 4.0059 GHz at 0.6 V, KVCO 31.95 to 35.85 MHz/V
note cold cold start to run in 62066 cycles, band 29, icp 15, offset 64512
check cold run PASS run state after 62066 cycles
check cold band FAIL band 28, nearest 29
check cold lms_gain PASS DTC gain 576, ideal 579.2
done cold: 3 checks, 1 failed
"""


# logic bench

def test_run_known_answer():
    checks = logic.parse_run(RUN, "cold")
    assert [name for name, _, _ in checks] == ["run", "band", "lms_gain"]
    assert [passed for _, passed, _ in checks] == [True, False, True]
    assert checks[1][2] == "band 28, nearest 29"


def test_run_without_closing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(RUN.replace("done cold: 3 checks, 1 failed\n", ""), "cold")


def test_run_with_garbled_check_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(RUN.replace("FAIL band", "FAILED band"), "cold")


def test_closing_line_must_agree_both_ways():
    with pytest.raises(logic.BenchError):
        logic.parse_run(RUN.replace("1 failed", "0 failed"), "cold")
    with pytest.raises(logic.BenchError):
        logic.parse_run(RUN.replace("check cold band FAIL band 28, nearest 29\n", ""), "cold")


def test_run_of_another_case_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run(RUN, "hop")


def test_run_with_no_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_run("done cold: 0 checks, 0 failed\n", "cold")


def test_corner_files_read():
    for corner in logic.CORNERS:
        args = logic.read_corner(CASES / f"logic_{corner}.txt")
        assert any(arg.startswith("+kvco=") for arg in args)
    args = logic.read_corner(CASES / "logic_slow.txt")
    assert "+dtc_span=736.3" in args


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("kvco 33.9e6\nf_high four\n")
    with pytest.raises(logic.BenchError):
        logic.read_corner(path)
    path.write_text("# nothing\n")
    with pytest.raises(logic.BenchError):
        logic.read_corner(path)


def test_every_run_is_listed_once():
    labels = [label for label, _, _ in logic.runs()]
    assert len(labels) == len(set(labels))
    assert len(labels) == 3 * len(logic.CORNER_CASES) + len(logic.LMS_CORNERS) + 60


# reset test

RESET = """unknown code_o[3] during reset with no clock at 200
unknown lock_o during enabled at 900000
reset: 70 output bits, 6200 samples
done reset
"""


def test_reset_known_answer():
    assert reset.parse_reset(RESET) == ["code_o[3]", "lock_o"]


def test_reset_with_every_bit_known():
    text = "reset: 70 output bits, 6200 samples\ndone reset\n"
    assert reset.parse_reset(text) == []


def test_reset_cut_off_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_reset("unknown code_o[3] during reset with no clock at 200\n")


def test_reset_garbled_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_reset(RESET.replace("unknown code_o[3] during", "unknown code_o[3]"))


def test_reset_wrong_bit_count_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_reset(RESET.replace("70 output bits", "69 output bits"))


def test_reset_without_samples_fails():
    with pytest.raises(reset.BenchError):
        reset.parse_reset(RESET.replace("6200 samples", "0 samples"))
