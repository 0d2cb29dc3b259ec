"""Divider bench figures from the waveforms and log the deck leaves in its run folder."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.divider_measure import main  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = os.environ.get("SIGNOFF_VDD", "1.2")

# judged periods: the LFSR starts at 10 ns, and a period is judged once it starts 2 ns (the
# chain's latency) after the tank's step
main([str(run / "divider_waves.txt"), vdd,
      "3.2e9:12e-9:48e-9:3", "3.7e9:50e-9:82e-9:3", "4.3e9:84e-9:114e-9:3"])

log = (run / "run.log").read_text(errors="replace")
cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
if not cpu:
    sys.exit("no analysis time in run.log")
print(f"cpu_min = {float(cpu[-1]) / 60:.2f}")

# npn13G2 ratings, from ngspice's own check at every time step; start-up is the first 10 ns
exceeded = re.findall(r"Instance: (\S+) .*?Time: (\S+) \|(V\w+)\|=(\S+) has exceeded", log)
worst = {}
for instance, time, kind, value in exceeded:
    phase = "start-up" if float(time) < 10e-9 else "running"
    key = (instance, kind, phase)
    if key not in worst or float(value) > worst[key][0]:
        worst[key] = (float(value), float(time))
for (instance, kind, phase), (value, time) in sorted(worst.items()):
    print(f"# {phase} {instance}: {kind} {value:.3f} V at {time * 1e9:.2f} ns")
print(f"npn_over_rating_startup = {len({k[0] for k in worst if k[2] == 'start-up'})}")
print(f"npn_over_rating_running = {len({k[0] for k in worst if k[2] == 'running'})}")
if len(exceeded) >= 1000000:
    sys.exit("rating warnings hit maxwarns, the check is incomplete")
