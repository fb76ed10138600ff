import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import corner, count_rising, crossings, emit, read_raw, require_transistors, run_folder, settle_time

RESET_RELEASE = 30e-6
AFTER_DONE = 4e-3
QUIET = 1e-3
AVERAGE = 1e-6

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
require_transistors(folder, ["ref_core", "sensor"])
names = ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(done)", "v(code1)", "v(code0)", "i(vmeter)"]
traces = read_raw(folder / "startup.raw", names)
time, vref = traces["axis"], traces["v(vref)"]
end = time[-1]

# done: the logic says so and both rings have been still for the last millisecond
done_edges = crossings(time, traces["v(done)"], 0.5 * vdd, +1)
done_high = traces["v(done)"][-1] > 0.5 * vdd and len(done_edges) > 0
quiet = all(count_rising(time, traces[f"v({clock})"], 0.5 * vdd, end - QUIET, end) == 0 for clock in ("clk_fast", "clk_slow"))
emit("done", 1 if done_high and quiet else 0)
if not done_high:
    raise SystemExit("the search did not complete, so code and settling have no meaning")
done_time = done_edges[0]
emit("done_ms", done_time * 1e3)
if end - done_time < AFTER_DONE:
    raise SystemExit(f"the run ends {1e3 * (end - done_time):.2f} ms after done, short of 4 ms")

code = 2 * int(traces["v(code1)"][-1] > 0.5 * vdd) + int(traces["v(code0)"][-1] > 0.5 * vdd)
emit("code", code)
if setting["replica"] is not None:
    emit("replica_ok", 1 if code == setting["replica"] else 0)

final = float(vref[-1])
emit("vref_final_mv", final * 1e3)
emit("settle_ms", settle_time(time, vref, final, 0.01, start=0.0) * 1e3)

# largest 1 us average of the ip's supply current while the search runs
grid = np.arange(RESET_RELEASE, done_time, AVERAGE / 20)
current = np.interp(grid, time, traces["i(vmeter)"])
charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(grid))))
steps = 20
averages = (charge[steps:] - charge[:-steps]) / AVERAGE
emit("peak_ua", averages.max() * 1e6)
print("note: peak_ua is the transistors' current; the logic's own switching is not added yet")
