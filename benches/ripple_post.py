import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import (
    BenchError,
    MeasurementError,
    RawError,
    corner,
    emit,
    held_operating_points,
    held_responses,
    read_raw,
    require_transistors,
    run_folder,
    window_mean,
)
from cornerref.sequence import replica_pins

RIPPLE_START = 20e-6
RIPPLE_LENGTH = 1e-3
TAIL = 100e-6
START_TOLERANCE = 0.1e-3
FILTER_SETTLED = 100e-6
MIN_RELAXED = 0.05
MIN_SPAN = 1e-6
TRACES = ["v(vref)", "v(vdd)", "v(xdut.xcore.vddf)"]


def measure(traces, supply, operating_points, step_response, report):
    """Figures of a ripple run. The run holds 1 ms of ripple, far shorter than the slowest
    time constants of VREF at ss, 0 C, so its mean is still moving at the end. The shift
    that the ripple leaves is the operating point at the ripple's mean, plus what the
    ripple adds beyond a plain supply step to that mean: the held-pin response to the
    step shares every linear part of the run (the kick through the coupling capacitance
    and both time constants), and the difference of the two means is scaled by the
    fraction of its relaxation that the step has made by the end. operating_points maps
    {label: supply} to {label: vref}, and step_response(before, after, start, stop)
    gives (time, vref) of that step."""
    time, vref, vdd, vddf = traces["axis"], traces["v(vref)"], traces["v(vdd)"], traces["v(xdut.xcore.vddf)"]
    if time[-1] < RIPPLE_START + RIPPLE_LENGTH - 1e-9:
        raise MeasurementError(f"ripple run ends at {time[-1]:.6g} s, short of 1 ms of ripple")
    end = float(time[-1])
    tail = time >= end - TAIL

    # supply levels before and during the ripple, at the ip's pin
    before_supply = window_mean(time, vdd, 1e-6, RIPPLE_START)
    mean_supply = window_mean(time, vdd, end - TAIL, end)
    if not abs(before_supply - supply) < 0.01 * supply:
        raise MeasurementError(f"the supply sits at {before_supply:.4f} V before the ripple, not {supply} V")
    ripple_supply = np.ptp(vdd[tail])
    if not ripple_supply > 0.5 * 0.1:
        raise MeasurementError(f"the supply ripples by {1e3 * ripple_supply:.1f} mV, not 100 mV")

    # the transient: peak distance from the level before the ripple
    before = window_mean(time, vref, 1e-6, RIPPLE_START)
    during = time > RIPPLE_START
    transient_peak = float(np.max(np.abs(vref[during] - before)))

    # the shift at the ripple's mean, and the step's relaxation towards it within the run
    levels = operating_points({"before": before_supply, "ripple": mean_supply})
    if abs(levels["before"] - before) > START_TOLERANCE:
        raise MeasurementError(f"vref starts {1e3 * (before - levels['before']):+.3f} mV from its held-pin operating point")
    shift_op = levels["ripple"] - levels["before"]
    step_time, step_vref = step_response(before_supply, mean_supply, RIPPLE_START, end)
    if step_time[-1] < end * (1 - 1e-6):
        raise MeasurementError("the held-pin supply step ends before the ripple run")
    early = (RIPPLE_START + FILTER_SETTLED, RIPPLE_START + FILTER_SETTLED + TAIL)
    late = (end - TAIL, end)
    step_early = window_mean(step_time, step_vref, *early) - levels["before"]
    step_late = window_mean(step_time, step_vref, *late) - levels["before"]
    if not abs(step_early - shift_op) > MIN_SPAN or not (step_early - step_late) / (step_early - shift_op) > MIN_RELAXED:
        raise MeasurementError("the held-pin supply step barely relaxes within the run, so the ripple's own shift cannot be scaled")
    relaxed = (step_early - step_late) / (step_early - shift_op)

    # what the ripple adds beyond the step, carried to its end
    seen = window_mean(time, vref, *late) - before
    rectified = (seen - step_late) / min(relaxed, 1.0)
    shift = shift_op + rectified

    # ripple about its own mean over the tail, with the whole shift added
    settled_peak = float(np.max(np.abs(vref[tail] - window_mean(time, vref, *late)))) + abs(shift)

    report("vref_before_mv", before * 1e3)
    report("supply_mean_v", mean_supply)
    report("shift_op_mv", shift_op * 1e3)
    report("shift_seen_mv", seen * 1e3)
    report("step_seen_mv", step_late * 1e3)
    report("step_relaxed", relaxed)
    report("rectified_mv", rectified * 1e3)
    report("shift_mv", shift * 1e3)
    report("transient_peak_mv", transient_peak * 1e3)
    report("settled_peak_mv", settled_peak * 1e3)
    report("ripple_mv", max(transient_peak, settled_peak) * 1e3)

    # vddf against vdd over the tail, once the filter has reached its average
    vddf_pp = np.ptp(vddf[tail])
    if not vddf_pp > 0:
        raise MeasurementError("vddf does not move under the ripple")
    report("vdd_ripple_mv", ripple_supply * 1e3)
    report("vddf_ripple_mv", vddf_pp * 1e3)
    report("vddf_rejection_db", 20 * math.log10(ripple_supply / vddf_pp))


def main():
    folder = run_folder()
    setting = corner()
    require_transistors(folder, ["ref_core", "sensor"])
    traces = read_raw(folder / "ripple.raw", TRACES)
    pins = replica_pins(setting["replica"])

    def operating_points(supplies):
        cases = {label: {"supply": f"{level:.6g}", "pins": pins} for label, level in supplies.items()}
        return held_operating_points(folder, cases)

    def step_response(before, after, start, stop):
        source = f"pwl(0 {before:.6g} {start:.6g} {before:.6g} {start + 1e-9:.6g} {after:.6g})"
        case = {"supply": f"{before:.6g}", "source": source, "pins": pins}
        return held_responses(folder, {"step": case}, stop, 1e-6)["step"]

    measure(traces, setting["vdd"], operating_points, step_response, emit)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, ValueError) as error:
        raise SystemExit(f"ripple: {error}")
