#!/usr/bin/env python3
"""Logic bench: pll_logic closed around an event model of the analog loop in Icarus.

Each run is one case of tests/logic/pll_logic_tb.sv with the loop model of one corner
(tests/cases/logic_CORNER.txt, written by design/logic_cases.py). The bench prints every failed
check and the number of failed checks, where a run that crashes or stops without its closing line
counts as a failure. Cases named in tests/cases/logic_misses.txt are listed misses: their failed
checks are printed and counted apart. The runs go side by side in a pool of LOGIC_PROCESSES
processes (3 by default), and their reports come out in the order of the plan.
"""

import os
import re
import resource
import subprocess
import sys
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tests" / "logic" / "pll_logic_tb.sv"
MISSES = CASES / "logic_misses.txt"
SOURCES = ["pll_logic.sv", "pll_regs.sv", "pll_seq.sv", "pll_band.sv", "pll_gain.sv",
           "pll_sdm.sv", "pll_lms.sv", "pll_lock.sv"]

CORNERS = ["tt", "slow", "fast"]

# Every corner case after the first starts warm from the calibration that the cold case leaves.
# The off-frequency cases take the detector's window at its wide bracket.
CORNER_CASES = [
    ("cold", []),
    ("cold", ["+flag_fixed=1"]),
    ("hop", []),
    ("hoptime", []),
    ("warm", []),
    ("integer", []),
    ("boundary", []),
    ("relock", []),
    ("pullin", []),
    ("stuck", ["wide"]),
    ("nolock", ["wide"]),
    ("divsweep", ["+n=29.6"]),
    ("divsweep", ["+n=29.001"]),
    ("beyond", []),
    ("icprange", ["+kvco=14e6"]),
    ("dtcshort", ["+dtc_span=250"]),
]
WARM_CASES = {"hop", "hoptime", "integer", "boundary", "relock", "pullin", "stuck", "nolock", "divsweep", "lms"}
TT_CASES = [("calwrite", [])]
# LMS near an integer channel starts from the typical gain, which is already right at tt
LMS_CORNERS = ["slow", "fast"]
LMS_SEEDS = range(1, 9)
KVCO_VALUES = [24e6, 32e6, 40e6]
KVCO_SEEDS = range(1, 21)

# Runs at a time, at most three in CI
DEFAULT_PROCESSES = 3
# Rough seconds a run of each case takes, so that the pool starts the long ones first
CASE_WEIGHT = {"icprange": 9, "dtcshort": 9, "calwrite": 8, "cold": 7, "kvco": 7, "warm": 7,
               "lms": 5, "divsweep": 3, "beyond": 3, "hoptime": 2, "stuck": 2, "integer": 2}

CHECK = re.compile(r"^check (\S+) (\S+) (PASS|FAIL)(?: (.*))?$")
DONE = re.compile(r"^done (\S+): (\d+) checks, (\d+) failed$")
VALUE = re.compile(r"^value (\S+) (\w+) (-?[0-9.]+(?:e[-+]?\d+)?)$")
CALIBRATION = re.compile(r"^note \S+ cold start to run in -?\d+ cycles, .*calibration kvco (\d+) offset (-?\d+)$")


class BenchError(Exception):
    pass


def read_corner(path):
    """Parameters of a corner file of 'name value' lines, in file order."""
    params = {}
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
        if name in params:
            raise BenchError(f"{path}:{number}: {name} given twice")
        params[name] = value
    if not params:
        raise BenchError(f"{path}: no parameters")
    return params


def corner_args(params, wide=False):
    """Plusargs of a corner; the wide bracket of the detector's window where asked."""
    params = dict(params)
    if wide:
        for side in ("lag", "lead"):
            key = f"wide_window_{side}"
            if key not in params:
                raise BenchError(f"the corner file has no {key}")
            params[f"window_{side}"] = params[key]
    return [f"+{name}={value}" for name, value in params.items() if not name.startswith("wide_")]


def read_misses(path):
    """Listed misses as {label: reason} from 'label: reason' lines."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        label, colon, reason = line.partition(": ")
        if not colon or not label.strip() or not reason.strip():
            raise BenchError(f"{path}:{number}: expected 'label: reason', got {line!r}")
        if label.strip() in misses:
            raise BenchError(f"{path}:{number}: {label.strip()} listed twice")
        misses[label.strip()] = reason.strip()
    return misses


def parse_run(text, case):
    """Checks of one run as (name, passed, detail), and its values as (name, number).

    The closing line must agree with the checks printed before it, and every line that
    starts with 'check' or 'value' must parse, so a garbled or cut-off run never passes.
    """
    checks = []
    values = []
    closing = None
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("check"):
            match = CHECK.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"unparsed check line: {line!r}")
            checks.append((match.group(2), match.group(3) == "PASS", match.group(4) or ""))
        elif line.startswith("value"):
            match = VALUE.match(line)
            if not match or match.group(1) != case:
                raise BenchError(f"unparsed value line: {line!r}")
            values.append((match.group(2), float(match.group(3))))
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
    return checks, values


def calibration(text):
    """KVCO word and race offset that a cold case leaves, for the warm starts of its corner."""
    for line in text.splitlines():
        match = CALIBRATION.match(line.rstrip())
        if match:
            return int(match.group(1)), int(match.group(2))
    raise BenchError("the cold case printed no calibration")


def build(folder):
    vvp = Path(folder) / "pll_logic_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp), str(BENCH)]
    command += [str(RTL / name) for name in SOURCES]
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    for model in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        if not (cells / model).is_file():
            raise BenchError(f"no kit cell model {cells / model}")
        command += ["-l", str(cells / model)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def label_of(corner, case, extra):
    words = [a.lstrip("+") for a in extra if a != "wide"]
    return " ".join([corner, case, *words])


def runs():
    """Every run as (label, case, corner, plusargs, warm). Icarus takes the first of two equal
    plusargs, so the case's own go first."""
    for corner in CORNERS:
        params = read_corner(CASES / f"logic_{corner}.txt")
        cases = CORNER_CASES + (TT_CASES if corner == "tt" else [])
        for case, extra in cases:
            args = [a for a in extra if a != "wide"] + corner_args(params, "wide" in extra)
            yield label_of(corner, case, extra), case, corner, args + [f"+case={case}"], case in WARM_CASES
        if corner in LMS_CORNERS:
            for seed in LMS_SEEDS:
                extra = ["+n=29.001", f"+seed={seed}"]
                yield (label_of(corner, "lms", extra), "lms", corner,
                       extra + corner_args(params) + ["+case=lms"], True)
    params = read_corner(CASES / "logic_tt.txt")
    for kvco in KVCO_VALUES:
        for seed in KVCO_SEEDS:
            label = f"tt kvco {kvco / 1e6:.0f} MHz/V seed {seed}"
            yield (label, "kvco", "tt",
                   [f"+kvco={kvco:g}", f"+seed={seed}", "+case=kvco"] + corner_args(params), False)


def processes():
    """Size of the run pool, from LOGIC_PROCESSES."""
    text = os.environ.get("LOGIC_PROCESSES", str(DEFAULT_PROCESSES))
    try:
        count = int(text)
    except ValueError:
        raise BenchError(f"LOGIC_PROCESSES={text!r} is not a whole number") from None
    if count < 1:
        raise BenchError(f"LOGIC_PROCESSES={count} runs nothing")
    return count


def run(vvp, args):
    """One vvp run as (stdout, log text, seconds); a run that exits non-zero raises."""
    start = time.monotonic()
    result = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = f"$ vvp -n {vvp.name} {' '.join(args)}\n{result.stdout}{result.stderr}\n"
    if result.returncode != 0:
        raise RunError(f"vvp exited with {result.returncode}", log, seconds)
    return result.stdout, log, seconds


class RunError(BenchError):
    def __init__(self, message, log="", seconds=0.0):
        super().__init__(message)
        self.log = log
        self.seconds = seconds


def order(plan):
    """Indices of the plan in the order the pool takes them: the cold cases that the warm starts
    wait for, then the rest by their usual length, longest first."""
    def rank(index):
        label, case, corner, args, warm_start = plan[index]
        if case == "cold" and "+flag_fixed=1" not in args:
            return (0, 0)
        return (1, -CASE_WEIGHT.get(case, 1))
    return sorted(range(len(plan)), key=rank)


def run_all(plan, vvp, count, report):
    """Runs the plan in a pool of count processes and hands each run's outcome to report in plan
    order. A warm case starts once its corner's cold case has left its calibration."""
    outcomes = {}
    warm = {}
    queue = order(plan)
    running = {}
    reported = 0
    with ThreadPoolExecutor(max_workers=count) as pool:
        while queue or running:
            for index in list(queue):
                if len(running) >= count:
                    break
                label, case, corner, args, warm_start = plan[index]
                if warm_start:
                    if corner not in warm:
                        continue
                    if warm[corner] is None:
                        queue.remove(index)
                        outcomes[index] = BenchError(f"no calibration of the cold case at {corner}")
                        continue
                    kvco, offset = warm[corner]
                    args = [f"+warm_kvco={kvco}", f"+warm_offset={offset}"] + args
                queue.remove(index)
                running[pool.submit(run, vvp, args)] = index
            if running:
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    index = running.pop(future)
                    label, case, corner, args, warm_start = plan[index]
                    try:
                        outcomes[index] = future.result()
                    except BenchError as error:
                        outcomes[index] = error
                    if case == "cold" and "+flag_fixed=1" not in args:
                        warm[corner] = None
                        if not isinstance(outcomes[index], BenchError):
                            try:
                                parse_run(outcomes[index][0], case)
                                warm[corner] = calibration(outcomes[index][0])
                            except BenchError:
                                pass
            elif queue:
                label = plan[queue[0]][0]
                raise BenchError(f"{label} waits for a cold case that never ran")
            while reported in outcomes:
                report(reported, outcomes.pop(reported))
                reported += 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    misses = read_misses(MISSES)
    plan = list(runs())
    unknown = sorted(set(misses) - {label for label, *_ in plan})
    if unknown:
        raise BenchError(f"listed misses that are no case of the bench: {', '.join(unknown)}")
    count = processes()

    vvp = build(folder)
    tally = {"failures": 0, "listed": 0, "broken": 0, "total": 0}
    hop_times = []

    with open(folder / "logic_runs.log", "w") as log:
        def report(index, outcome):
            label, case, corner, args, warm_start = plan[index]
            if isinstance(outcome, RunError):
                log.write(outcome.log + f"# {outcome.seconds:.1f} s\n\n")
            if isinstance(outcome, BenchError):
                print(f"{label}: {outcome}", flush=True)
                tally["failures"] += 1
                tally["broken"] += 1
                return
            text, run_log, seconds = outcome
            log.write(run_log + f"# {seconds:.1f} s\n\n")
            try:
                checks, values = parse_run(text, case)
                if case == "cold" and "+flag_fixed=1" not in args:
                    calibration(text)
            except BenchError as error:
                print(f"{label}: {error}", flush=True)
                tally["failures"] += 1
                tally["broken"] += 1
                return
            tally["total"] += len(checks)
            hop_times.extend(value for name, value in values if name == "hop_us")
            missed = [(name, detail) for name, passed, detail in checks if not passed]
            where = "listed miss" if label in misses else "checks"
            print(f"{label}: {len(checks) - len(missed)} of {len(checks)} checks pass"
                  + (f" ({where}: {misses[label]})" if label in misses else ""))
            for name, detail in missed:
                print(f"  FAIL {name}: {detail}")
            if label in misses:
                tally["listed"] += len(missed)
                if not missed:
                    print(f"  note: listed miss {label!r} passes now")
            else:
                tally["failures"] += len(missed)
            sys.stdout.flush()

        run_all(plan, vvp, count, report)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for value in hop_times:
        print(f"hop_us = {value:.3f}")
    if hop_times:
        print(f"hop_us_worst = {max(hop_times):.3f}")
    print(f"checks = {tally['total']}")
    print(f"listed_misses = {tally['listed']}")
    print(f"failures = {tally['failures']}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 1 if tally["broken"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
