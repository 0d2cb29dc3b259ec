#!/usr/bin/env python3
"""Writes the logic bench's corner files from the figures the block benches printed.

The figures are read from the run folders that `signoff run` or `signoff sim` leave under
build/signoff: the vco bench's command.log, the dtc bench's post.log and the pump bench's
command.log at each corner. Each figure is moved to its harder side by a margin, so that the
logic bench brackets what the benches measured.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]

# bench, log file, figures
SOURCES = {
    "vco": ("command.log", ["f_low_ghz", "f_high_ghz", "kvco_ratio", "kvco_mhz_per_v_mean"]),
    "dtc": ("post.log", ["range_ps", "inl_ps", "delay0_ps"]),
    "pump": ("command.log", ["inwin_lag_ps", "inwin_lead_ps", "preset_settle_ns",
                             "charge_slope_up_ua", "charge_slope_dn_ua", "icp_mismatch_pct"]),
}

# Figures printed once for each case of a run, of which the worst is taken
WORST_OF = {"preset_settle_ns": max}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# margins on the harder side; a narrower DTC takes LMS towards its top gain
KVCO_RATIO_MARGIN = 1.10
DTC_SPAN_MARGIN = 0.95
DTC_SPAN_FLOOR_PS = 278.0
DTC_INL_MARGIN = 2.0
WINDOW_NARROW = 0.8
WINDOW_WIDE = 1.2
PRESET_MARGIN = 1.5
PRESET_LIMIT_NS = 100.0
MISMATCH_MARGIN = 2.0

# What no block run gives here, typed per corner with the loop plan's corner scaling: the band
# step's ratio across the code range (tank plan), the filter, the detector's reset overlap, the
# divider's start and output delays, and the early-flag sampler's step and span (detector design).
FIXED = {
    "tt":   {"step_ratio": 1.35, "r1": 31e3, "c1": 9.5e-12, "c2": 0.74e-12, "t_reset": 300,
             "t_start": 250, "t_divout": 250, "flag_step": 1.0, "flag_span": 25.0},
    "slow": {"step_ratio": 1.35, "r1": 34.1e3, "c1": 10.45e-12, "c2": 0.814e-12, "t_reset": 400,
             "t_start": 350, "t_divout": 350, "flag_step": 1.0, "flag_span": 25.0},
    "fast": {"step_ratio": 1.35, "r1": 27.9e3, "c1": 8.55e-12, "c2": 0.666e-12, "t_reset": 200,
             "t_start": 170, "t_divout": 170, "flag_step": 1.0, "flag_span": 25.0},
}


class CaseError(Exception):
    pass


def read_figures(text, names, source):
    """The named figures of one log. A name that is missing, printed twice with different values
    (unless WORST_OF takes the worst of them) or not a finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise CaseError(f"{source}: {name} = {word!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise CaseError(f"{source}: {name} is not finite")
        if name in found and name in WORST_OF:
            value = WORST_OF[name](found[name], value)
        elif name in found and found[name] != value:
            raise CaseError(f"{source}: {name} printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CaseError(f"{source}: no {', '.join(missing)}")
    return found


def run_folder(build, bench, corner):
    """The newest run folder of a bench at a corner, from signoff run or signoff sim."""
    log_name = SOURCES[bench][0]
    candidates = [build / "pll" / "spec" / bench / corner / log_name,
                  build / f"pll.sim.{bench}" / "spec" / bench / corner / log_name]
    present = [path for path in candidates if path.is_file()]
    if not present:
        raise CaseError(f"no {log_name} of the {bench} bench at {corner} under {build}")
    return max(present, key=lambda path: path.stat().st_mtime)


def file_figures(path, corner):
    """Figures of one corner from a file of 'corner bench.name value' lines, for a clone with no
    run folders. Every figure the cases need must be there."""
    figures = {}
    wanted = {f"{bench}.{name}" for bench, (_, names) in SOURCES.items() for name in names}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in wanted:
            raise CaseError(f"{path}:{number}: expected 'corner bench.name value', got {line!r}")
        if fields[0] != corner:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise CaseError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if fields[1] in figures:
            raise CaseError(f"{path}:{number}: {fields[1]} given twice at {corner}")
        figures[fields[1]] = value
    missing = sorted(wanted - set(figures))
    if missing:
        raise CaseError(f"{path}: no {', '.join(missing)} at {corner}")
    return figures, {key: Path(path) for key in figures}


def corner_figures(build, corner):
    figures = {}
    sources = {}
    for bench, (_, names) in SOURCES.items():
        path = run_folder(build, bench, corner)
        for name, value in read_figures(path.read_text(errors="replace"), names, path).items():
            figures[f"{bench}.{name}"] = value
            sources[f"{bench}.{name}"] = path
    return figures, sources


def case_lines(corner, figures):
    """(name, value, comment) of one corner file from that corner's figures."""
    get = figures.__getitem__
    f_low, f_high = 1e9 * get("vco.f_low_ghz"), 1e9 * get("vco.f_high_ghz")
    if not f_low < f_high:
        raise CaseError(f"vco range {f_low} to {f_high} Hz is backwards")
    span = get("dtc.range_ps")
    lag, lead = get("pump.inwin_lag_ps"), get("pump.inwin_lead_ps")
    preset_ns = get("pump.preset_settle_ns")
    up, down = get("pump.charge_slope_up_ua"), get("pump.charge_slope_dn_ua")
    if min(span, lag, lead, preset_ns, up, down) <= 0:
        raise CaseError("a span, window, settling time or pump slope is not positive")
    mismatch = abs(get("pump.icp_mismatch_pct")) / 100
    lines = [
        ("f_high", f_high, f"vco.f_high_ghz {get('vco.f_high_ghz')}"),
        ("f_low", f_low, f"vco.f_low_ghz {get('vco.f_low_ghz')}"),
        ("kvco", 1e6 * get("vco.kvco_mhz_per_v_mean"), f"vco.kvco_mhz_per_v_mean {get('vco.kvco_mhz_per_v_mean')}"),
        ("kvco_ratio", get("vco.kvco_ratio") * KVCO_RATIO_MARGIN,
         f"vco.kvco_ratio {get('vco.kvco_ratio')}, {KVCO_RATIO_MARGIN} times"),
        ("dtc_span", max(span * DTC_SPAN_MARGIN, DTC_SPAN_FLOOR_PS),
         f"dtc.range_ps {span}, {DTC_SPAN_MARGIN} times, at least the {DTC_SPAN_FLOOR_PS} ps of the DTC span row"),
        ("dtc_inl", get("dtc.inl_ps") * DTC_INL_MARGIN, f"dtc.inl_ps {get('dtc.inl_ps')}, {DTC_INL_MARGIN} times"),
        ("t_dtc0", get("dtc.delay0_ps"), f"dtc.delay0_ps {get('dtc.delay0_ps')}"),
        ("window_lag", lag * WINDOW_NARROW, f"pump.inwin_lag_ps {lag}, {WINDOW_NARROW} times"),
        ("window_lead", lead * WINDOW_NARROW, f"pump.inwin_lead_ps {lead}, {WINDOW_NARROW} times"),
        ("wide_window_lag", lag * WINDOW_WIDE, f"pump.inwin_lag_ps {lag}, {WINDOW_WIDE} times, for the off-frequency cases"),
        ("wide_window_lead", lead * WINDOW_WIDE, f"pump.inwin_lead_ps {lead}, {WINDOW_WIDE} times, for the off-frequency cases"),
        ("t_preset", min(preset_ns * PRESET_MARGIN, PRESET_LIMIT_NS) * 1e-9,
         f"pump.preset_settle_ns, the worst step {preset_ns}, {PRESET_MARGIN} times, at most {PRESET_LIMIT_NS} ns"),
        ("icp_unit", (up + down) / 2 / 16 * 1e-6, f"pump.charge_slope_up_ua {up} and dn {down} at code 16"),
        ("pump_mismatch", mismatch * MISMATCH_MARGIN,
         f"pump.icp_mismatch_pct {get('pump.icp_mismatch_pct')}, {MISMATCH_MARGIN} times"),
    ]
    if corner not in FIXED:
        raise CaseError(f"no typed loop figures for corner {corner}")
    lines += [(name, value, "typed, no block run here") for name, value in FIXED[corner].items()]
    return lines


def render(corner, lines, sources):
    out = [f"# Generated by design/logic_cases.py from the block benches' figures at {corner}; "
           "do not edit",
           "# " + ", ".join(sorted({str(path) for path in sources.values()}))]
    for name, value, comment in lines:
        out.append(f"{name} {value:.6g}  # {comment}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--figures", type=Path, help="figures file in place of the run folders")
    args = parser.parse_args(argv)
    texts = {}
    record = ["# Generated by design/logic_cases.py: the block benches' figures it read from the run",
              "# folders named below, as 'corner bench.name value'; do not edit"]
    for corner in CORNERS:
        if args.figures:
            figures, sources = file_figures(args.figures, corner)
            relative = {key: args.figures.name for key in sources}
        else:
            figures, sources = corner_figures(args.build, corner)
            relative = {key: path.relative_to(args.build) if path.is_relative_to(args.build) else path
                        for key, path in sources.items()}
            record += [f"# {path}" for path in sorted({str(path) for path in relative.values()})]
            record += [f"{corner} {key} {value:g}" for key, value in figures.items()]
        texts[corner] = render(corner, case_lines(corner, figures), relative)
    if not args.figures:
        texts["figures"] = "\n".join(record) + "\n"
    # every corner is read before any file is written
    for corner, text in texts.items():
        (args.out / f"logic_{corner}.txt").write_text(text)
        print(f"wrote {args.out / f'logic_{corner}.txt'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CaseError as error:
        print(f"logic cases: {error}", file=sys.stderr)
        sys.exit(1)
