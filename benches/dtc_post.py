"""DTC bench figures from the table and log the deck leaves in its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.dtc_measure import analysis_seconds, figures, memory, rating_excesses, read_table  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
codes, delays = read_table(run / "dtc_table.txt")
log = (run / "run.log").read_text(errors="replace")

for name, value in figures(codes, delays).items():
    print(f"{name} = {value:.4g}")
spread, code = memory(codes, delays)
print(f"memory is worst for code {code}: " + ", ".join(f"{d:.3f}" for d in delays[codes == code]) + " ps")

excesses = rating_excesses(log, "xsoaprobe")
for (device, quantity), value in sorted(excesses.items()):
    print(f"over rating: {device} {quantity} reaches {value:.3f} V")
print(f"rating_excesses = {len(excesses)}")
print(f"cpu_min = {analysis_seconds(log) / 60:.2f}")
