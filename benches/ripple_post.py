import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import corner, emit, read_raw, require_transistors, run_folder, window_mean

RIPPLE_START = 20e-6

folder = run_folder()
corner()
require_transistors(folder, ["ref_core", "sensor"])
traces = read_raw(folder / "ripple.raw", ["v(vref)", "v(vdd)", "v(xdut.xcore.vddf)"])
time, vref, vdd, vddf = traces["axis"], traces["v(vref)"], traces["v(vdd)"], traces["v(xdut.xcore.vddf)"]
if time[-1] < RIPPLE_START + 1e-3 - 1e-9:
    raise SystemExit(f"ripple run ends at {time[-1]} s, short of 1 ms of ripple")

before = window_mean(time, vref, 1e-6, RIPPLE_START)
during = time > RIPPLE_START
emit("vref_before_mv", before * 1e3)
emit("ripple_mv", np.max(np.abs(vref[during] - before)) * 1e3)

# vddf against vdd over the last 100 us, once the filter has reached its average
tail = time > time[-1] - 100e-6
vdd_pp = np.ptp(vdd[tail])
vddf_pp = np.ptp(vddf[tail])
emit("vdd_ripple_mv", vdd_pp * 1e3)
emit("vddf_ripple_mv", vddf_pp * 1e3)
emit("vddf_rejection_db", 20 * math.log10(vdd_pp / vddf_pp))
