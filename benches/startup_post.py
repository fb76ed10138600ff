import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import (
    corner,
    count_rising,
    crossings,
    emit,
    final_from_operating_point,
    peak_average,
    read_raw,
    require_transistors,
    run_folder,
    settle_time,
)

RESET_RELEASE = 30e-6
AFTER_DONE = 4e-3
QUIET = 1e-3
AVERAGE = 1e-6
END_TOLERANCE = 0.1e-3
HELD = ("v(held_ss)", "v(held_tt)", "v(held_ff)")

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
require_transistors(folder, ["ref_core", "sensor", "precharge"])
names = ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(done)", "v(code1)", "v(code0)", "i(vmeter)", *HELD]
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
if code not in (0, 1, 2):
    raise SystemExit(f"code {code} names no replica")
if setting["replica"] is not None:
    emit("replica_ok", 1 if code == setting["replica"] else 0)

# peak supply current while the search runs, on the simulator's own time points
peak = peak_average(time, traces["i(vmeter)"], AVERAGE, RESET_RELEASE, done_time)
emit("peak_ua", peak * 1e6)
print("note: peak_ua is the transistors' current; the logic's own switching is not added yet")

# final value from the held copy of the chosen code, which sat at its operating point
# throughout; the transient must end on it before a settling time means anything
held = traces[HELD[code]]
operating_point = float(held[0])
if abs(float(held[-1]) - operating_point) > 1e-6:
    raise SystemExit("the held core moved during the run, so it is no operating point")
emit("vref_op_mv", operating_point * 1e3)
emit("vref_end_mv", float(vref[-1]) * 1e3)
emit("end_minus_op_mv", (float(vref[-1]) - operating_point) * 1e3)
try:
    final = final_from_operating_point(float(vref[-1]), operating_point, END_TOLERANCE)
except ValueError as error:
    raise SystemExit(f"no settling time: {error}, more than 0.1 mV")
emit("settle_ms", settle_time(time, vref, final, 0.01, start=0.0) * 1e3)
