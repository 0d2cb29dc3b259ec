"""CPU minutes of a plain deck, from the `rusage time` line in its run folder's log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.dtc_measure import analysis_seconds  # noqa: E402

log = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text(errors="replace")
print(f"cpu_min = {analysis_seconds(log) / 60:.2f}")
