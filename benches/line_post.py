import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import box_line_pct_per_v, corner, emit, read_points, require_transistors, run_folder

folder = run_folder()
corner()
require_transistors(folder, ["ref_core", "sensor"])
supply, vref = read_points(folder / "line.txt", 17)
if supply.min() > 1.0 + 1e-9 or supply.max() < 1.8 - 1e-9:
    raise SystemExit(f"line sweep covers {supply.min()} to {supply.max()} V, not 1.0 to 1.8 V")

nominal = float(np.interp(1.2, supply, vref))
emit("vref_1v2_mv", nominal * 1e3)
emit("ls_pct_per_v", box_line_pct_per_v(supply, vref, nominal))
