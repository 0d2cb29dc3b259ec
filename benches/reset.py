#!/usr/bin/env python3
"""Reset test of the whole logic in Icarus: every output bit known from reset on."""

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "pll_logic_reset_tb.sv"
SOURCES = ["pll_logic.sv", "pll_regs.sv", "pll_seq.sv", "pll_band.sv", "pll_gain.sv",
           "pll_sdm.sv", "pll_lms.sv", "pll_lock.sv"]
# the kit's clock gate, read as library modules
CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
OUTPUT_BITS = 70

UNKNOWN = re.compile(r"^unknown (\S+) during (.+) at (\d+)$")
SUMMARY = re.compile(r"^reset: (\d+) output bits, (\d+) samples$")


class BenchError(Exception):
    pass


def parse_reset(text, bits=OUTPUT_BITS):
    """Names of the output bits seen unknown. A run without its summary and closing line, with
    the wrong number of bits, with no samples or with an unparsed line fails."""
    unknown = []
    summary = None
    done = False
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("unknown"):
            match = UNKNOWN.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            unknown.append(match.group(1))
        elif line.startswith("reset:"):
            match = SUMMARY.match(line)
            if not match:
                raise BenchError(f"unparsed line: {line!r}")
            summary = (int(match.group(1)), int(match.group(2)))
        elif line == "done reset":
            done = True
    if summary is None or not done:
        raise BenchError("the reset run stopped before its summary")
    if summary[0] != bits:
        raise BenchError(f"the run tested {summary[0]} output bits, not {bits}")
    if summary[1] == 0:
        raise BenchError("the run took no samples")
    if len(set(unknown)) != len(unknown):
        raise BenchError("an output bit was reported twice")
    return unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    vvp = folder / "pll_logic_reset_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp), str(BENCH)]
    command += [str(RTL / name) for name in SOURCES]
    for name in CELL_MODELS:
        if not (CELLS / name).is_file():
            raise BenchError(f"no kit cell model {CELLS / name}")
        command += ["-l", str(CELLS / name)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    (folder / "reset_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}")

    unknown = parse_reset(result.stdout)
    for name in unknown:
        print(f"unknown after reset: {name}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"output_bits = {OUTPUT_BITS}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"reset test: {error}", file=sys.stderr)
        sys.exit(1)
