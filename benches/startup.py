#!/usr/bin/env python3
"""Bias, regulator and oscillator core: operating point, power-up and power-down, device ratings."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from pll import ratings  # noqa: E402
from pll.waves import WaveError, read_raw  # noqa: E402

CELLS = ("bias", "ldo", "vco_core")
RAMP = 100e-6
HOLD = 60e-6

CIRCUIT = """
** device under test
Xbias vdd33 0 vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias
Xldo vdd33 0 vref vosc ldo
Xcore vosc 0 tankp tankn ib_vco vco_core
Xcoil tankp tankn vosc coil

** other receivers
* Each current output runs into a resistor at about its receiver's diode voltage.
XRl_cp ib_cp 0 0 rppd w=0.5u l=60u
XRl_buf ib_buf 0 0 rppd w=0.5u l=15u
XRl_div1 ib_div1 0 0 rppd w=0.5u l=15u
XRl_div2 ib_div2 0 0 rppd w=0.5u l=15u
XRl_c2c ib_c2c 0 0 rppd w=0.5u l=15u
XRl_out ib_out 0 0 rppd w=0.5u l=15u
"""


def deck(header, netlist):
    ramp, hold = RAMP, HOLD
    return f"""bias, regulator and core start-up
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'coil.spice'}

** supply
* The operating point takes the dc value, and the transient starts from zero with uic.
Vsup vdd33 0 dc {{vdd33}} pwl(0 0 {ramp:g} {{vdd33}} {ramp + hold:g} {{vdd33}} {2 * ramp + hold:g} 0)
{CIRCUIT}
.options method=gear

.control
set num_threads=1

* operating point by the simulator's own sequence
op
let vosc_op_v = v(vosc)
let vbg_op_v = v(vbg)
let vb1_op_v = v(vb1)
let vb2_op_v = v(vb2)
let vb3_op_v = v(vb3)
echo "vosc_op_v = $&vosc_op_v"
echo "vbg_op_v = $&vbg_op_v"
echo "vb1_op_v = $&vb1_op_v"
echo "vb2_op_v = $&vb2_op_v"
echo "vb3_op_v = $&vb3_op_v"

* power-up from zero, then power-down
save all
tran 10n {2 * ramp + hold + 6e-6:g} 0 50n uic
meas tran vbg_up_v find v(vbg) at={ramp + hold:g}
meas tran vosc_up_v find v(vosc) at={ramp + hold:g}
meas tran t_vosc_s when v(vosc)=2.3 rise=1
let t_vosc_us = t_vosc_s * 1e6
echo "t_vosc_us = $&t_vosc_us"
write startup.raw
.endc
.end
"""


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(netlist).read_text(errors="replace")
    cells = ratings.subcircuits(netlist_text)
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        print(f"not in the netlist: {', '.join(missing)}", file=sys.stderr)
        return 1

    text = deck(header, netlist)
    (folder / "startup.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    (folder / "startup.log").write_text(log)
    print(f"cpu_min = {cpu / 60:.2f}")
    if run.returncode != 0 or "rror" in log or "failed" in log.lower():
        print("ngspice failed, see startup.log", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if "=" in line and line.split("=")[0].strip().endswith(("_v", "_us")):
            print(" ".join(line.split()[:3]))

    try:
        waves = read_raw(folder / "startup.raw")
        devices = ratings.flatten(cells, ratings.instance_lines(text, CELLS))
        found = ratings.stresses(devices, waves)
        lines = ratings.report(found, ratings.hv_supply_from_env())
    except (WaveError, ratings.RatingError) as error:
        print(f"ratings: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
