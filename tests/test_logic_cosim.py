"""pll_logic through ngspice d_cosim: the start of the sequence after reset."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "logic_cosim_full_smoke.cir"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def measures(text):
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_first_race_through_cosim(tmp_path):
    ngspice = tool("ngspice")
    tool("iverilog")
    subprocess.run(["sh", str(ROOT / "logic" / "build_cosim.sh"), str(tmp_path)],
                   check=True, capture_output=True)
    spice = subprocess.run([ngspice, "-b", str(DECK)], cwd=tmp_path, capture_output=True,
                           text=True, timeout=300)
    values = measures(spice.stdout)
    names = ["restart_50n", "restart_1u", "band_1u", "icp_1u", "preset_1u", "vpre_1u",
             "lock_1u", "delay_msb_1u", "restart_fall"]
    assert all(name in values for name in names), spice.stdout + spice.stderr

    # held in restart through reset and the register writes, then the first race of the
    # 1024-cycle search on band 32, in preset at 0.6 V with the pump at code 16
    assert values["restart_50n"] > 1.1
    assert values["restart_1u"] < 0.1
    assert values["band_1u"] == 32
    assert values["icp_1u"] == 16
    assert values["preset_1u"] > 1.1
    assert values["vpre_1u"] == 0
    assert values["lock_1u"] < 0.1
    assert values["delay_msb_1u"] > 1.1

    # enable written near 80 ns, 12 cycles of preset, 3 of restart hold
    assert 180e-9 < values["restart_fall"] < 240e-9
