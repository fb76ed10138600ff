import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import box_line_pct_per_v, corner, emit, read_raw, require_transistors, run_folder

# the deck's staircase: 1.0 V held 30 ms, then 16 steps of 50 mV, each held 20 ms
FIRST = 30e-3
HOLD = 20e-3
LEVELS = 17
STEP = 0.05
# vref at the end of a step must have stopped moving: its change over the last 2 ms
# of the step, about 2% of the 45 uV that a 50 mV step moves vref at 1 %/V
LOOK_BACK = 2e-3
MAX_DRIFT = 1e-6
SAMPLE_LEAD = 20e-6

folder = run_folder()
corner()
require_transistors(folder, ["ref_core", "sensor"])
traces = read_raw(folder / "line.raw", ["v(vref)", "v(source)"])
time, vref, source = traces["axis"], traces["v(vref)"], traces["v(source)"]

ends = FIRST + HOLD * np.arange(LEVELS) - SAMPLE_LEAD
if time[-1] < ends[-1]:
    raise SystemExit(f"the run stops at {time[-1]} s, before the last step ends at {ends[-1]} s")
supply = np.interp(ends, time, source)
expected = 1.0 + STEP * np.arange(LEVELS)
if np.max(np.abs(supply - expected)) > 1e-6:
    raise SystemExit(f"the staircase is not where the post reads it: {supply}")
value = np.interp(ends, time, vref)
drift = np.abs(value - np.interp(ends - LOOK_BACK, time, vref))
emit("step_drift_uv", float(drift.max()) * 1e6)
if drift.max() > MAX_DRIFT:
    raise SystemExit(f"vref still moves {drift.max() * 1e6:.2f} uV in the last 2 ms of the step to "
                     f"{supply[int(np.argmax(drift))]:.2f} V")

nominal = float(np.interp(1.2, supply, value))
emit("vref_1v2_mv", nominal * 1e3)
emit("ls_pct_per_v", box_line_pct_per_v(supply, value, nominal))
