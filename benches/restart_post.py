import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import corner, count_rising, crossings, emit, excursion, read_raw, require_transistors, run_folder

PULSE = 4e-3
RELEASE = 4.01e-3
QUIET = 0.5e-3
# the window runs on past the second done to take in the switch edges of its last slow cycle
AFTER_DONE = 20e-6

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
require_transistors(folder, ["ref_core", "sensor", "precharge"])
names = ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(done)", "v(code1)", "v(code0)"]
traces = read_raw(folder / "restart.raw", names)
time = traces["axis"]
end = time[-1]
half = 0.5 * vdd


def code_at(moment):
    bits = [float(np.interp(moment, time, traces[name])) > half for name in ("v(code1)", "v(code0)")]
    return 2 * bits[0] + bits[1]


rising = crossings(time, traces["v(done)"], half, +1)
falling = crossings(time, traces["v(done)"], half, -1)
first = rising[rising < PULSE]
second = rising[rising > RELEASE]
if len(first) == 0:
    raise SystemExit("the first search did not complete before the second reset")
emit("first_done_ms", first[0] * 1e3)
cleared = len(falling[(falling >= PULSE) & (falling < RELEASE + 10e-6)]) > 0
emit("done_cleared", 1 if cleared else 0)
quiet = all(count_rising(time, traces[f"v({clock})"], half, end - QUIET, end) == 0 for clock in ("clk_fast", "clk_slow"))
finished = len(second) > 0 and traces["v(done)"][-1] > half and quiet
emit("done", 1 if finished and cleared else 0)
if not finished:
    raise SystemExit("the search did not complete after the second reset")
emit("second_done_ms", (second[0] - RELEASE) * 1e3)

# vref from just before the pulse through the second search
try:
    deviation, before = excursion(time, traces["v(vref)"], PULSE, PULSE, second[0] + AFTER_DONE)
except ValueError as error:
    raise SystemExit(f"no excursion figure: {error}")
if before <= 0:
    raise SystemExit(f"vref is {1e3 * before:.3f} mV before the pulse, so the excursion has no scale")
emit("vref_before_mv", before * 1e3)
emit("excursion_mv", abs(deviation) * 1e3)
emit("excursion_pct", 100 * abs(deviation) / before)

before, after = code_at(PULSE - 10e-6), code_at(end)
emit("code", after)
emit("same_code", 1 if after == before else 0)
if setting["replica"] is not None:
    emit("replica_ok", 1 if after == setting["replica"] else 0)
