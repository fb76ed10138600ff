import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cornerref import (
    band_excursion,
    corner,
    count_rising,
    edge_times,
    emit,
    fit_tau,
    read_raw,
    require_transistors,
    run_folder,
    settle_time,
    worst,
)

OSC_ON, OSC_OFF = 50e-6, 1.05e-3
CLAMP_DELAY = 20e-6
# window name, switch time, end of window
WINDOWS = [
    ("ss", 1.6e-3, 4.0e-3),
    ("tt", 4.0e-3, 7.0e-3),
    ("ff", 7.0e-3, 10.0e-3),
    ("merged", 10.0e-3, 13.0e-3),
    ("alone", 13.0e-3, 16.0e-3),
]
SETTLED_BEFORE_END = 1.0e-3
MIN_CYCLES = 20
MAX_EDGE = 1.5e-9
MAX_EXCURSION = 1e-3

folder = run_folder()
vdd = corner()["vdd"]
require_transistors(folder, ["ref_core", "sensor"])
traces = read_raw(folder / "whole.raw", ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(osc_en)"])
time, vref = traces["axis"], traces["v(vref)"]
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
        emit(f"tau_{name}_ms", fit_tau(time[inside], vref[inside], start, final) * 1e3)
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

for name, passed in checks.items():
    if not passed:
        print(f"note: whole check {name} failed")
emit("works", 1 if all(checks.values()) else 0)
