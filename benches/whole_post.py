import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import (
    band_excursion,
    corner,
    count_rising,
    crossings,
    edge_times,
    emit,
    fit_tau,
    read_raw,
    require_transistors,
    run_folder,
    settle_time,
    worst,
)

CLAMP_DELAY = 20e-6
# ring stop and replica window by the corner's replica, as in whole.sp
RING_STOP = {0: 0.5e-3, 1: 0.35e-3, 2: 0.75e-3}
WINDOW = {0: 30e-3, 1: 12e-3, 2: 8e-3}
WINDOW_NAMES = ("ss", "tt", "ff", "merged", "alone")
SETTLED_BEFORE_END = 1.0e-3
TAUS_PER_WINDOW = 5
MIN_CYCLES = 20
MAX_EDGE = 1.5e-9
MAX_EXCURSION = 1e-3

# dfrtp_1 minimum clock pulse widths (high, low) from the kit's slowest Liberty,
# ss at -40 C and 1.28 V; no Liberty is given at 1.0 V
MIN_HIGH_PULSE = 1.158e-9
MIN_LOW_PULSE = 2.117e-9

folder = run_folder()
setting = corner()
vdd, replica = setting["vdd"], setting["replica"]
if replica not in WINDOW:
    raise SystemExit(f"no whole-bench windows for replica {replica}")
first = RING_STOP[replica] + 50e-6
WINDOWS = [(name, first + index * WINDOW[replica], first + (index + 1) * WINDOW[replica])
           for index, name in enumerate(WINDOW_NAMES)]
require_transistors(folder, ["ref_core", "sensor"])
names = ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(osc_en)", "v(div_fast)", "v(div_slow)"]
traces = read_raw(folder / "whole.raw", names)
time, vref = traces["axis"], traces["v(vref)"]

# sensor window from the osc_en pin
enable_rising = crossings(time, traces["v(osc_en)"], 0.5 * vdd, +1)
enable_falling = crossings(time, traces["v(osc_en)"], 0.5 * vdd, -1)
if len(enable_rising) != 1 or len(enable_falling) != 1 or enable_falling[0] <= enable_rising[0]:
    raise SystemExit("osc_en does not rise and fall once")
OSC_ON, OSC_OFF = float(enable_rising[0]), float(enable_falling[0])
if time[-1] < WINDOWS[-1][2] - 1e-9:
    raise SystemExit(f"whole run ends at {time[-1]} s")
checks = {}

# replica windows
previous = float(np.interp(WINDOWS[0][1], time, vref))
for name, start, end in WINDOWS:
    inside = (time >= start) & (time <= end)
    final = float(np.interp(end, time, vref))
    settle = settle_time(time[inside], vref[inside], final, 0.01, start=start)
    excursion = band_excursion(vref[inside], previous, final)
    emit(f"vref_{name}_mv", final * 1e3)
    emit(f"settle_{name}_ms", min(settle, end - start) * 1e3)
    emit(f"excursion_{name}_mv", excursion * 1e3)
    # the merge closes two switches in turn, so only single steps give a time constant
    if name in ("ss", "tt", "ff"):
        tau = fit_tau(time[inside], vref[inside], start, final)
        emit(f"tau_{name}_ms", tau * 1e3)
        checks[f"window_{name}"] = end - start >= TAUS_PER_WINDOW * tau
    checks[f"settle_{name}"] = settle <= (end - start) - SETTLED_BEFORE_END
    checks[f"band_{name}"] = excursion <= MAX_EXCURSION
    previous = final

# rings: full-swing cycles and edges while enabled, low while disabled
for clock in ("clk_fast", "clk_slow"):
    wave = traces[f"v({clock})"]
    cycles = count_rising(time, wave, 0.5 * vdd, OSC_ON, OSC_OFF)
    rising = edge_times(time, wave, 0.1 * vdd, 0.9 * vdd, +1)
    falling = edge_times(time, wave, 0.1 * vdd, 0.9 * vdd, -1)
    edges = np.concatenate((rising, falling))
    edge = worst(edges, "max") if len(edges) else float("inf")
    off = (time < OSC_ON) | (time > OSC_OFF + CLAMP_DELAY)
    high_while_off = float(np.max(wave[off]))
    late = count_rising(time, wave, 0.5 * vdd, OSC_OFF + CLAMP_DELAY, time[-1])
    emit(f"{clock}_cycles", cycles)
    emit(f"{clock}_edge_ns", edge * 1e9 if np.isfinite(edge) else 1e9)
    emit(f"{clock}_off_max_v", high_while_off)
    if cycles > 1:
        period = (OSC_OFF - OSC_ON) / cycles
        emit(f"{clock}_khz", 1e-3 / period)
    checks[f"{clock}_cycles"] = cycles >= MIN_CYCLES
    checks[f"{clock}_edges"] = len(edges) >= 2 * MIN_CYCLES - 2 and edge <= MAX_EDGE
    checks[f"{clock}_low_off"] = high_while_off < 0.1 * vdd and late == 0

    # pulse widths at half supply against the flop's minimum
    up = crossings(time, wave, 0.5 * vdd, +1)
    down = crossings(time, wave, 0.5 * vdd, -1)
    high = [d - u for u, d in zip(up, down[down > up[0]])] if len(up) and len(down) else []
    low = [u - d for d, u in zip(down, up[up > down[0]])] if len(up) and len(down) else []
    if not high or not low:
        raise SystemExit(f"{clock} has no whole pulse")
    emit(f"{clock}_high_min_ns", worst(high, "min") * 1e9)
    emit(f"{clock}_low_min_ns", worst(low, "min") * 1e9)
    checks[f"{clock}_pulse"] = worst(high, "min") >= MIN_HIGH_PULSE and worst(low, "min") >= MIN_LOW_PULSE

    # one divider toggle for each rising clock edge, and none once the ring is off
    divider = traces[f"v({clock.replace('clk', 'div')})"]
    toggles = len(crossings(time, divider, 0.5 * vdd, +1)) + len(crossings(time, divider, 0.5 * vdd, -1))
    clock_edges = len(up)
    emit(f"{clock}_toggle_mismatch", abs(toggles - clock_edges))
    checks[f"{clock}_divider"] = toggles == clock_edges

for name, passed in checks.items():
    if not passed:
        print(f"note: whole check {name} failed")
emit("works", 1 if all(checks.values()) else 0)
