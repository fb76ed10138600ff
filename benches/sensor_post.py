import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cornerref import (
    code_for,
    corner,
    count_window,
    emit,
    read_raw,
    read_thresholds,
    require_transistors,
    run_folder,
)
from cornerref.search import COUNT_CYCLES

OSC_ON = 30e-6

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
require_transistors(folder, ["ref_core", "sensor"])
traces = read_raw(folder / "sensor.raw", ["v(clk_fast)", "v(clk_slow)", "v(xdut.xsensor.vb)"])
time, vb = traces["axis"], traces["v(xdut.xsensor.vb)"]

count, opens, closes = count_window(time, traces["v(clk_slow)"], traces["v(clk_fast)"], 0.5 * vdd, OSC_ON)
thresholds = read_thresholds(ROOT / "rtl" / "thresholds.svh")
code = code_for(count, thresholds)

emit("count", count)
emit("ratio", count / COUNT_CYCLES)
emit("slow_khz", COUNT_CYCLES / (closes - opens) * 1e-3)
emit("fast_khz", count / (closes - opens) * 1e-3)
emit("count_end_ms", (closes - OSC_ON) * 1e3)
emit("code", code)
if setting["replica"] is not None:
    emit("replica_ok", 1 if code == setting["replica"] else 0)

# vb when counting starts against its value at the end of the run
settled = float(np.interp(time[-1], time, vb))
emit("vb_count_start_mv", float(np.interp(opens, time, vb)) * 1e3)
emit("vb_count_end_mv", float(np.interp(closes, time, vb)) * 1e3)
emit("vb_settled_mv", settled * 1e3)
emit("vb_error_mv", (float(np.interp(opens, time, vb)) - settled) * 1e3)
