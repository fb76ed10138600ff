import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import box_tc_ppm, corner, emit, read_points, require_transistors, run_folder

folder = run_folder()
corner()
require_transistors(folder, ["ref_core", "sensor"])
temperature, vref = read_points(folder / "tc.txt", 15)
if temperature.min() > 0 or temperature.max() < 70:
    raise SystemExit(f"tc sweep covers {temperature.min()} to {temperature.max()} C, not 0 to 70 C")

nominal = float(np.interp(27.0, temperature, vref))
emit("vref27_mv", nominal * 1e3)
emit("vref_box_mv", (vref.max() - vref.min()) * 1e3)
emit("tc_ppm", box_tc_ppm(temperature, vref, nominal))
