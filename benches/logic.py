#!/usr/bin/env python3
"""Logic bench: pll_logic closed around an event model of the analog loop in Icarus.

Each run is one case of tests/logic/pll_logic_tb.sv with the loop model of one corner
(tests/cases/logic_CORNER.txt). The bench prints every failed check and the number of failed
checks, where a run that crashes or stops without its closing line counts as a failure.
"""

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tests" / "logic" / "pll_logic_tb.sv"
SOURCES = ["pll_logic.sv", "pll_regs.sv", "pll_seq.sv", "pll_band.sv", "pll_gain.sv",
           "pll_sdm.sv", "pll_lms.sv", "pll_lock.sv"]

CORNERS = ["tt", "slow", "fast"]
CORNER_CASES = [
    ("cold", []),
    ("hop", []),
    ("warm", []),
    ("integer", []),
    ("boundary", []),
    ("relock", []),
    ("pullin", []),
    ("stuck", []),
    ("divsweep", ["+n=29.6"]),
    ("divsweep", ["+n=29.001"]),
    ("beyond", []),
    ("icprange", ["+kvco=14e6"]),
    ("dtcshort", ["+dtc_span=250"]),
]
# LMS near an integer channel starts from the typical gain, which is already right at tt
LMS_CORNERS = ["slow", "fast"]
KVCO_VALUES = [24e6, 32e6, 40e6]
KVCO_SEEDS = range(1, 21)

CHECK = re.compile(r"^check (\S+) (\S+) (PASS|FAIL)(?: (.*))?$")
DONE = re.compile(r"^done (\S+): (\d+) checks, (\d+) failed$")


class BenchError(Exception):
    pass


def read_corner(path):
    """Plusargs from a corner file of 'name value' lines."""
    args = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path}:{number}: expected 'name value', got {line!r}")
        name, value = fields
        try:
            float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: {value!r} is not a number") from None
        args.append(f"+{name}={value}")
    if not args:
        raise BenchError(f"{path}: no parameters")
    return args


def parse_run(text, case):
    """Checks of one run as (name, passed, detail), and whether it reached its closing line.

    The closing line must agree with the checks printed before it, and every line that
    starts with 'check' must parse, so a garbled or cut-off run never passes.
    """
    checks = []
    closing = None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("check"):
            match = CHECK.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"unparsed check line: {line!r}")
            checks.append((match.group(2), match.group(3) == "PASS", match.group(4) or ""))
        elif line.startswith("done"):
            match = DONE.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"unparsed closing line: {line!r}")
            closing = (int(match.group(2)), int(match.group(3)))
    if closing is None:
        raise BenchError(f"case {case} stopped before its closing line")
    failed = sum(1 for _, passed, _ in checks if not passed)
    if closing != (len(checks), failed):
        raise BenchError(f"case {case}: closing line says {closing[0]} checks and {closing[1]} "
                         f"failed, but {len(checks)} and {failed} were printed")
    if not checks:
        raise BenchError(f"case {case} made no checks")
    return checks


def build(folder):
    vvp = Path(folder) / "pll_logic_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp), str(BENCH)]
    command += [str(RTL / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def runs():
    """Every run as (label, case, plusargs)."""
    for corner in CORNERS:
        params = read_corner(CASES / f"logic_{corner}.txt")
        for case, extra in CORNER_CASES:
            label = f"{corner} {case} {' '.join(a.lstrip('+') for a in extra)}".strip()
            # Icarus takes the first of two equal plusargs, so the case's own go first
            yield label, case, extra + params + [f"+case={case}"]
    for corner in LMS_CORNERS:
        params = read_corner(CASES / f"logic_{corner}.txt")
        yield f"{corner} lms n=29.001", "lms", ["+n=29.001"] + params + ["+case=lms"]
    params = read_corner(CASES / "logic_tt.txt")
    for kvco in KVCO_VALUES:
        for seed in KVCO_SEEDS:
            label = f"tt kvco {kvco / 1e6:.0f} MHz/V seed {seed}"
            yield label, "kvco", [f"+kvco={kvco:g}", f"+seed={seed}", "+case=kvco"] + params


def run(vvp, case, args, log):
    result = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)
    log.write(f"$ vvp -n {vvp.name} {' '.join(args)}\n{result.stdout}{result.stderr}\n")
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}")
    return parse_run(result.stdout, case)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    vvp = build(folder)
    failures = 0
    broken = 0
    total = 0
    with open(folder / "logic_runs.log", "w") as log:
        for label, case, args in runs():
            try:
                checks = run(vvp, case, args, log)
            except BenchError as error:
                print(f"{label}: {error}")
                failures += 1
                broken += 1
                continue
            total += len(checks)
            missed = [(name, detail) for name, passed, detail in checks if not passed]
            failures += len(missed)
            print(f"{label}: {len(checks) - len(missed)} of {len(checks)} checks pass")
            for name, detail in missed:
                print(f"  FAIL {name}: {detail}")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"checks = {total}")
    print(f"failures = {failures}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
