import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import (
    BenchError,
    MeasurementError,
    RawError,
    corner,
    count_rising,
    crossings,
    emit,
    final_from_operating_point,
    held_operating_points,
    peak_average,
    read_raw,
    require_transistors,
    run_folder,
    settle_time,
)
from cornerref.sequence import replica_pins

RESET_RELEASE = 30e-6
AFTER_DONE = 4e-3
QUIET = 1e-3
AVERAGE = 1e-6
END_TOLERANCE = 0.1e-3
TRACES = ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(done)", "v(code1)", "v(code0)", "i(vmeter)"]


def measure(traces, vdd, replica, final_value, report):
    """Figures of a start-up run. final_value(code) gives VREF from the held-pin operating
    point of that code; raises MeasurementError where a figure cannot be made."""
    time, vref = traces["axis"], traces["v(vref)"]
    end = time[-1]

    # done: the logic says so and both rings have been still for the last millisecond
    done_edges = crossings(time, traces["v(done)"], 0.5 * vdd, +1)
    done_high = traces["v(done)"][-1] > 0.5 * vdd and len(done_edges) > 0
    quiet = all(count_rising(time, traces[f"v({clock})"], 0.5 * vdd, end - QUIET, end) == 0 for clock in ("clk_fast", "clk_slow"))
    report("done", 1 if done_high and quiet else 0)
    if not done_high:
        raise MeasurementError("the search did not complete, so code and settling have no meaning")
    done_time = float(done_edges[0])
    report("done_ms", done_time * 1e3)
    if end - done_time < AFTER_DONE:
        raise MeasurementError(f"the run ends {1e3 * (end - done_time):.2f} ms after done, short of 4 ms")

    code = 2 * int(traces["v(code1)"][-1] > 0.5 * vdd) + int(traces["v(code0)"][-1] > 0.5 * vdd)
    report("code", code)
    if code not in (0, 1, 2):
        raise MeasurementError(f"code {code} names no replica")
    report("replica_ok", 1 if code == replica else 0)

    # peak supply current while the search runs, on the simulator's own time points
    peak = peak_average(time, traces["i(vmeter)"], AVERAGE, RESET_RELEASE, done_time)
    report("peak_ua", peak * 1e6)
    print("note: peak_ua is the transistors' current; the logic's own switching is not added yet")

    # final value from the held-pin operating point, which the run must end close to
    operating_point = final_value(code)
    report("vref_op_mv", operating_point * 1e3)
    report("vref_end_mv", float(vref[-1]) * 1e3)
    report("end_minus_op_mv", (float(vref[-1]) - operating_point) * 1e3)
    try:
        final = final_from_operating_point(float(vref[-1]), operating_point, END_TOLERANCE)
    except ValueError as error:
        raise MeasurementError(f"no settling time: {error}, more than 0.1 mV") from None
    settle = settle_time(time, vref, final, 0.01, start=0.0)
    if not np.isfinite(settle):
        raise MeasurementError("vref ends outside the 1% band")
    report("settle_ms", settle * 1e3)


def main():
    folder = run_folder()
    setting = corner()
    require_transistors(folder, ["ref_core", "sensor", "precharge"])
    traces = read_raw(folder / "startup.raw", TRACES)

    def final_value(code):
        return held_operating_points(folder, {"final": {"supply": "{vdd}", "pins": replica_pins(code)}})["final"]

    measure(traces, setting["vdd"], setting["replica"], final_value, emit)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, ValueError) as error:
        raise SystemExit(f"startup: {error}")
