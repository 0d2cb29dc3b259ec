#!/usr/bin/env python3
"""Flow bench: the logic through OpenROAD-flow-scripts on ihp-sg13g2, timed at slow and fast, power at typical."""

import os
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll.flow_measure import (ReportError, read_report, router_violations, total_power_mw,  # noqa: E402
                              worst_over_corners, worst_slacks)

FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_logic"
LIBERTY_VARIABLES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TYP_LIB_FILES"}


class BenchError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        (ROOT / "build").mkdir(exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="flow_", dir=ROOT / "build"))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def make_command(home, folder, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={folder}", *targets]


def run_logged(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise BenchError(f"{' '.join(command[:2])} ... exited with {result.returncode}, see {log}:\n{tail}")


def liberty_files(home, folder, env):
    """The flow's own Liberty lists for each corner, as its make variables give them."""
    files = {}
    for corner, variable in LIBERTY_VARIABLES.items():
        result = subprocess.run(make_command(home, folder, f"print-{variable}"), capture_output=True,
                                text=True, env=env, cwd=folder)
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{variable}: ")]
        if result.returncode != 0 or len(lines) != 1:
            raise BenchError(f"could not read {variable} from the flow:\n{result.stdout}{result.stderr}")
        paths = lines[0].split(": ", 1)[1].split()
        if not paths or not all(Path(path).is_file() for path in paths):
            raise BenchError(f"{variable} names no Liberty file that exists: {paths}")
        files[corner] = paths
    return files


def main():
    home = flow_home()
    folder = work_folder()
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # stock flow up to its final report
    final_log = folder / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    run_logged(make_command(home, folder, str(final_log)), folder / "flow.log", env, folder)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")

    # one corner a session
    reports = folder / "figures"
    reports.mkdir()
    for corner, paths in liberty_files(home, folder, env).items():
        corner_env = dict(env, FLOW_RESULTS=str(results), FLOW_CORNER=corner, FLOW_REPORTS=str(reports),
                          FLOW_LIBERTY=" ".join(paths), FLOW_SDC=str(FLOW / "constraint.sdc"))
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                   reports / f"report_{corner}.log", corner_env, folder)

    slacks = {corner: worst_slacks(read_report(reports / f"slack_{corner}.rpt")) for corner in ("slow", "fast")}
    setup, hold = worst_over_corners(slacks)
    violations = router_violations(read_report(reports / "drc_final.rpt"))
    power = total_power_mw(read_report(reports / "power_typical.rpt"))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.3f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ReportError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
