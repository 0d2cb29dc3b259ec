"""Divider bench figures from the waveforms the deck leaves in its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pll.divider_measure import main  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = os.environ.get("SIGNOFF_VDD", "1.2")
main([str(run / "divider_waves.txt"), "4.2e9", vdd, "30e-9", "40"])
