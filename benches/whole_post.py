import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import (
    BenchError,
    MeasurementError,
    RawError,
    band_excursion,
    corner,
    count_rising,
    crossings,
    edge_times,
    emit,
    fit_tau,
    held_operating_points,
    read_raw,
    require_transistors,
    run_folder,
    settle_time,
    worst,
)
from cornerref.sequence import CONTROL_PINS, REPLICA_NAMES, pin_windows

CLAMP_DELAY = 20e-6
SWITCH_GAP = 100e-6
EDGE_LEAD = 50e-9
EDGE_SPAN = 20e-6
SETTLE_BAND = 0.01
SETTLED_BEFORE_END = 1.0e-3
TAUS_PER_WINDOW = 5
MIN_CYCLES = 20
MAX_EDGE = 1.5e-9
MAX_EXCURSION = 1e-3

# dfrtp_1 minimum clock pulse widths (high, low) from the kit's slowest Liberty,
# ss at -40 C and 1.28 V; no Liberty is given at 1.0 V
MIN_HIGH_PULSE = 1.158e-9
MIN_LOW_PULSE = 2.117e-9

TRACES = ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(osc_en)", "v(div_fast)", "v(div_slow)"] + [f"v({pin})" for pin in CONTROL_PINS]


def expected_sequence(replica):
    """the corner's own replica straight from the precharge, the other two in turn, all
    three merged, and the corner's replica left alone"""
    own = REPLICA_NAMES[replica]
    return [own] + [name for name in REPLICA_NAMES if name != own] + ["merged", "alone"]


def ring_checks(time, traces, vdd, osc_on, osc_off, report, checks):
    for clock in ("clk_fast", "clk_slow"):
        wave = traces[f"v({clock})"]
        cycles = count_rising(time, wave, 0.5 * vdd, osc_on, osc_off)
        edges = np.concatenate((edge_times(time, wave, 0.1 * vdd, 0.9 * vdd, +1),
                                edge_times(time, wave, 0.1 * vdd, 0.9 * vdd, -1)))
        whole = edges[np.isfinite(edges)]
        if len(whole) < 2:
            raise MeasurementError(f"{clock} has no whole edge")
        edge, runts = worst(whole, "max"), len(edges) - len(whole)
        off = (time < osc_on) | (time > osc_off + CLAMP_DELAY)
        high_while_off = float(np.max(wave[off]))
        late = count_rising(time, wave, 0.5 * vdd, osc_off + CLAMP_DELAY, time[-1])
        report(f"{clock}_cycles", cycles)
        report(f"{clock}_edges", len(edges))
        report(f"{clock}_runts", runts)
        report(f"{clock}_edge_ns", edge * 1e9)
        report(f"{clock}_off_max_v", high_while_off)
        checks[f"{clock}_cycles"] = cycles >= MIN_CYCLES
        checks[f"{clock}_edges"] = len(edges) >= 2 * MIN_CYCLES - 2 and runts == 0 and edge <= MAX_EDGE
        checks[f"{clock}_low_off"] = high_while_off < 0.1 * vdd and late == 0

        # pulse widths at half supply against the flop's minimum
        up = crossings(time, wave, 0.5 * vdd, +1)
        down = crossings(time, wave, 0.5 * vdd, -1)
        if len(up) < 2 or len(down) < 2:
            raise MeasurementError(f"{clock} has no whole pulse")
        high = [d - u for u, d in zip(up, down[down > up[0]])]
        low = [u - d for d, u in zip(down, up[up > down[0]])]
        report(f"{clock}_khz", 1e-3 * (len(up) - 1) / (up[-1] - up[0]))
        report(f"{clock}_high_min_ns", worst(high, "min") * 1e9)
        report(f"{clock}_low_min_ns", worst(low, "min") * 1e9)
        checks[f"{clock}_pulse"] = worst(high, "min") >= MIN_HIGH_PULSE and worst(low, "min") >= MIN_LOW_PULSE

        # one divider toggle for each rising clock edge, and none once the ring is off
        divider = traces[f"v({clock.replace('clk', 'div')})"]
        toggles = len(crossings(time, divider, 0.5 * vdd, +1)) + len(crossings(time, divider, 0.5 * vdd, -1))
        report(f"{clock}_toggle_mismatch", abs(toggles - len(up)))
        checks[f"{clock}_divider"] = toggles == len(up)


def window_checks(time, vref, windows, finals, report, checks):
    """Settling, band and switch edges of each window against its held-pin final value.
    Returns the measurements that could not be made."""
    unmeasured = []
    taus = {}
    for window in windows:
        name, final = window.name, finals[window.name]
        inside = (time >= window.start) & (time <= window.end)
        old = float(np.interp(window.start - EDGE_LEAD, time, vref))
        end = float(np.interp(window.end, time, vref))
        report(f"vref_{name}_mv", final * 1e3)
        report(f"end_minus_op_{name}_mv", (end - final) * 1e3)

        settle = settle_time(time[inside], vref[inside], final, SETTLE_BAND, start=window.start)
        if np.isfinite(settle):
            report(f"settle_{name}_ms", settle * 1e3)
            checks[f"settle_{name}"] = settle <= window.length - SETTLED_BEFORE_END
        else:
            unmeasured.append(f"window {name} ends {1e3 * (end - final):+.3f} mV from its held-pin operating point, outside the 1% band")

        excursion = band_excursion(vref[inside], old, final)
        report(f"excursion_{name}_mv", excursion * 1e3)
        checks[f"band_{name}"] = excursion <= MAX_EXCURSION

        # every pin edge of the switch-over against vref just before it
        edge_excursions = []
        for moment in window.edges:
            span = (time >= moment) & (time <= moment + EDGE_SPAN)
            before = float(np.interp(moment - EDGE_LEAD, time, vref))
            edge_excursions.append(band_excursion(vref[span], before, final))
        report(f"edge_{name}_mv", worst(edge_excursions, "max") * 1e3)
        checks[f"edges_{name}"] = worst(edge_excursions, "max") <= MAX_EXCURSION

        # single steps give a time constant; the merge closes the precharge after a delay
        if name != "merged" and abs(old - final) > SETTLE_BAND * abs(final):
            try:
                taus[name] = fit_tau(time[inside], vref[inside], window.start, final)
            except ValueError as error:
                unmeasured.append(f"window {name}: no time constant ({error})")
                continue
            report(f"tau_{name}_ms", taus[name] * 1e3)

    if not taus:
        unmeasured.append("no window holds a step large enough for a time constant")
        return unmeasured
    tau = worst(taus.values(), "max")
    report("tau_ms", tau * 1e3)
    for window in windows:
        checks[f"window_{window.name}"] = window.length >= TAUS_PER_WINDOW * tau
    return unmeasured


def measure(traces, vdd, replica, final_values, report):
    """Figures of a whole-bench run. final_values maps {window: {pin: level}} to
    {window: vref} from held-pin operating points. Returns works; raises
    MeasurementError where a figure cannot be made."""
    time, vref = traces["axis"], traces["v(vref)"]
    checks = {}

    # sensor window from the osc_en pin
    enable_rising = crossings(time, traces["v(osc_en)"], 0.5 * vdd, +1)
    enable_falling = crossings(time, traces["v(osc_en)"], 0.5 * vdd, -1)
    if len(enable_rising) != 1 or len(enable_falling) != 1 or enable_falling[0] <= enable_rising[0]:
        raise MeasurementError("osc_en does not rise and fall once")
    osc_on, osc_off = float(enable_rising[0]), float(enable_falling[0])

    # replica windows from the control pins
    pins = {pin: traces[f"v({pin})"] for pin in CONTROL_PINS}
    try:
        before, windows = pin_windows(time, pins, vdd, SWITCH_GAP, EDGE_LEAD)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    names = [window.name for window in windows]
    if not all(before.values()):
        raise MeasurementError("the pins do not start with every replica enabled and selected, so nothing is precharged")
    if names != expected_sequence(replica):
        raise MeasurementError(f"windows {names}, expected {expected_sequence(replica)}")
    if windows[0].start < osc_off + CLAMP_DELAY:
        raise MeasurementError("the first switch-over comes before the sensor is off")
    # every window of the deck has one length, so a shorter last one was cut short
    if windows[-1].length < 0.99 * min(window.length for window in windows[:-1]):
        raise MeasurementError(f"the run ends {1e3 * windows[-1].length:.3f} ms into its last window")
    report("ring_window_ms", (osc_off - osc_on) * 1e3)
    report("window_ms", worst([window.length for window in windows], "min") * 1e3)

    ring_checks(time, traces, vdd, osc_on, osc_off, report, checks)
    finals = final_values({window.name: window.levels for window in windows})
    unmeasured = window_checks(time, vref, windows, finals, report, checks)
    if unmeasured:
        raise MeasurementError("; ".join(unmeasured))

    for name, passed in checks.items():
        if not passed:
            print(f"note: whole check {name} failed")
    return 1 if all(checks.values()) else 0


def main():
    folder = run_folder()
    setting = corner()
    require_transistors(folder, ["ref_core", "sensor"])
    traces = read_raw(folder / "whole.raw", TRACES)

    def final_values(states):
        cases = {name: {"supply": "{vdd}", "pins": levels} for name, levels in states.items()}
        return held_operating_points(folder, cases)

    works = measure(traces, setting["vdd"], setting["replica"], final_values, emit)
    emit("works", works)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, ValueError) as error:
        raise SystemExit(f"whole: {error}")
