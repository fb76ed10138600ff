import re
import subprocess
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
PINS = {0: "held 0 0 held 0 0 0", 1: "0 held 0 0 held 0 0", 2: "0 0 held 0 0 held 0"}

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
require_transistors(folder, ["ref_core", "sensor", "precharge"])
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
if code not in (0, 1, 2):
    raise SystemExit(f"code {code} names no replica")
if setting["replica"] is not None:
    emit("replica_ok", 1 if code == setting["replica"] else 0)

# peak supply current while the search runs, on the simulator's own time points
peak = peak_average(time, traces["i(vmeter)"], AVERAGE, RESET_RELEASE, done_time)
emit("peak_ua", peak * 1e6)
print("note: peak_ua is the transistors' current; the logic's own switching is not added yet")

# final value: an operating point of the same run's models and netlist, ref_core
# with the chosen code's pins held, solved from the start in a deck of its own
def operating_point(code):
    deck = (folder / "run.sp").read_text().splitlines()
    deck = [re.sub(r"^\.include\s+(?![/\"])(\S+)", lambda match: f".include {folder / match.group(1)}", line) for line in deck]
    start = next(i for i, line in enumerate(deck) if line.startswith("vsource source"))
    stop = next(i for i, line in enumerate(deck) if line.strip() == ".endc")
    body = [line for line in deck[start:stop + 1] if line.startswith(".model")]
    held = [
        "vheld held_source 0 {vdd}",
        "xheld_feed held_source held supply_feed",
        f"xheld held 0 vref_held {PINS[code]} ref_core",
        "xheld_load vref_held 0 vref_load",
        ".control",
        "op",
        "print v(vref_held)",
        ".endc",
    ]
    work = folder / "final_op"
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (work / "final_op.sp").write_text("\n".join(deck[:start] + body + held + deck[stop + 1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", "final_op.sp"], cwd=work, capture_output=True, text=True)
    (work / "final_op.log").write_text(run.stdout + run.stderr)
    values = re.findall(r"^v\(vref_held\)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if run.returncode != 0 or len(values) != 1 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise SystemExit(f"the held-pin operating point failed, see {work / 'final_op.log'}")
    return float(values[0])


operating_point = operating_point(code)
emit("vref_op_mv", operating_point * 1e3)
emit("vref_end_mv", float(vref[-1]) * 1e3)
emit("end_minus_op_mv", (float(vref[-1]) - operating_point) * 1e3)
try:
    final = final_from_operating_point(float(vref[-1]), operating_point, END_TOLERANCE)
except ValueError as error:
    raise SystemExit(f"no settling time: {error}, more than 0.1 mV")
emit("settle_ms", settle_time(time, vref, final, 0.01, start=0.0) * 1e3)
