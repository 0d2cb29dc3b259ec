"""Icarus benches of pll_sdm and its d_cosim smoke deck."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "logic"
SMOKE_DECK = ROOT / "tests" / "cases" / "logic_cosim_smoke.cir"
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def build(out, top, sources, parameters=()):
    vvp = out / f"{top}.vvp"
    command = [tool("iverilog"), *IVERILOG_FLAGS, "-o", str(vvp)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(source) for source in sources]
    for model in CELL_MODELS:
        if not model.is_file():
            pytest.fail(f"no kit cell model {model}")
        command += ["-l", str(model)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    # the kit's own models raise notes of their own, so only our sources are held to no warning
    own = [line for line in result.stderr.splitlines() if str(CELLS) not in line]
    assert not any("warning" in line.lower() for line in own), result.stderr
    return vvp


def run(vvp, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", str(vvp), *plusargs],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def tally(output):
    match = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert match, "no final tally in:\n" + output
    return int(match.group(1)), int(match.group(2))


@pytest.mark.parametrize("latency", [0, 1])
def test_count_and_code_pairing(tmp_path, latency):
    vvp = build(tmp_path, "pll_sdm_tb", [BENCHES / "pll_sdm_tb.sv", RTL / "pll_sdm.sv"],
                [("DivLatency", latency)])
    output = run(vvp)
    passed, failed = tally(output)
    assert failed == 0, output
    assert passed == 189, output


@pytest.mark.parametrize("latency", [0, 1])
def test_reset(tmp_path, latency):
    vvp = build(tmp_path, "pll_sdm_reset_tb",
                [BENCHES / "pll_sdm_reset_tb.sv", RTL / "pll_sdm.sv"],
                [("DivLatency", latency)])
    output = run(vvp)
    passed, failed = tally(output)
    assert failed == 0, output
    assert passed == 9, output


def cycles(text):
    rows = re.findall(r"^cycle (\d+) p (\d+) code (\d+)\s*$", text, re.MULTILINE)
    return [tuple(int(value) for value in row) for row in rows]


def test_cosim_matches_icarus(tmp_path):
    ngspice = tool("ngspice")
    tool("iverilog")
    subprocess.run(["sh", str(ROOT / "logic" / "build_cosim.sh"), str(tmp_path)],
                   check=True, capture_output=True)
    spice = subprocess.run([ngspice, "-b", str(SMOKE_DECK)], cwd=tmp_path,
                           capture_output=True, text=True)
    cosim = cycles(spice.stdout)
    assert len(cosim) == 80, spice.stdout + spice.stderr

    plusargs = re.findall(r'"(\+\w+=\d+)"', SMOKE_DECK.read_text())
    assert len(plusargs) == 3
    vvp = build(tmp_path, "pll_sdm_trace_tb",
                [BENCHES / "pll_sdm_trace_tb.sv", RTL / "pll_sdm_cosim.sv", RTL / "pll_sdm.sv"])
    icarus = cycles(run(vvp, *plusargs))
    assert cosim == icarus

    # N = 29.6 after reset: counts of 29 and 30, codes of gain * (1 - residue)
    assert {p for _, p, _ in cosim[4:]} == {1, 2}
    assert [code for _, _, code in cosim[3:8]] == [338, 608, 203, 473, 68]
