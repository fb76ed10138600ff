import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cornerref import (
    code_for,
    corner,
    count_window,
    crossings,
    edge_times,
    emit,
    read_raw,
    read_thresholds,
    require_transistors,
    run_folder,
)
from cornerref.search import COUNT_CYCLES

OSC_ON = 30e-6
STAGES = 9
BIAS = "xdut.xsensor.xbias"

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
if setting["replica"] is None:
    raise SystemExit("the corner carries no replica parameter")
require_transistors(folder, ["ref_core", "sensor"])
names = ["v(clk_fast)", "v(clk_slow)", "v(xdut.xsensor.vb)", "v(xdut.xsensor.vc)",
         "v(xdut.xsensor.xfast.a1)", "v(xdut.xsensor.xslow.a1)", f"v({BIAS}.nb)", f"v({BIAS}.vbc)"]
traces = read_raw(folder / "sensor.raw", names)
time, vb = traces["axis"], traces["v(xdut.xsensor.vb)"]

count, opens, closes = count_window(time, traces["v(clk_slow)"], traces["v(clk_fast)"], 0.5 * vdd, OSC_ON)
thresholds = read_thresholds(ROOT / "rtl" / "thresholds.svh")
code = code_for(count, thresholds)

emit("count", count)
emit("slow_khz", COUNT_CYCLES / (closes - opens) * 1e-3)
emit("fast_khz", count / (closes - opens) * 1e-3)
emit("count_end_ms", (closes - OSC_ON) * 1e3)
emit("code", code)
emit("replica_ok", 1 if code == setting["replica"] else 0)

# clock phases in the count window, and the rising share of a ring node's period
periods = {}
for ring in ("fast", "slow"):
    clock = traces[f"v(clk_{ring})"]
    up = crossings(time, clock, 0.5 * vdd, +1)
    down = crossings(time, clock, 0.5 * vdd, -1)
    up = up[(up >= opens) & (up < closes)]
    down = down[(down > up[0]) & (down < closes)]
    if len(up) < 3 or len(down) < 2:
        raise SystemExit(f"clk_{ring} has too few whole cycles in the count window")
    period = float(np.mean(np.diff(up)))
    periods[ring] = period
    high = float(np.mean([d - u for u, d in zip(up, down)]))
    emit(f"{ring}_high_ns", high * 1e9)
    emit(f"{ring}_low_ns", (period - high) * 1e9)
    node = traces[f"v(xdut.xsensor.x{ring}.a1)"]
    rises = edge_times(time, node, 0.1 * vdd, 0.9 * vdd, +1)
    if len(rises) < 3:
        raise SystemExit(f"the {ring} ring's node a1 has too few whole rising edges")
    emit(f"{ring}_rise_share_pct", 100 * STAGES * float(np.median(rises)) / period)

# the ratio of whole periods, free of the count's quantisation
emit("ratio", periods["slow"] / periods["fast"])
emit("count_exact", COUNT_CYCLES * periods["slow"] / periods["fast"])


STAGE_VDS = {}
for ring in ("fast", "slow"):
    node = f"xdut.xsensor.x{ring}"
    STAGE_VDS[f"{ring}_vds_pullup_mv"] = f"v(vdd)-v({node}.a1)"
    STAGE_VDS[f"{ring}_vds_cascode_mv"] = f"v({node}.a1)-v({node}.d1)"
    STAGE_VDS[f"{ring}_vds_starving_mv"] = f"v({node}.d1)-v({node}.s1)"
    STAGE_VDS[f"{ring}_vds_switch_mv"] = f"v({node}.s1)"


# vb settled: an operating point of the same netlist with osc_en held high, started
# from the bias's state at the end of the run so that it does not land on the off state
def settled_vb():
    deck = (folder / "run.sp").read_text().splitlines()
    deck = [re.sub(r"^\.include\s+(?![/\"])(\S+)", lambda match: f".include {folder / match.group(1)}", line) for line in deck]
    start = next(i for i, line in enumerate(deck) if line.startswith("vsource source"))
    stop = next(i for i, line in enumerate(deck) if line.strip() == ".endc")
    body = []
    for line in deck[start:stop + 1]:
        if line.startswith("vsource source") or line.startswith("vosc_en "):
            body.append(line.split(" 0 ")[0] + " 0 {vdd}")
        elif line.startswith((".tran", ".control", "save", "+", "run", "write", ".endc")):
            continue
        else:
            body.append(line)
    seeds = {"xdut.xsensor.vb": vb[-1], "xdut.xsensor.vc": traces["v(xdut.xsensor.vc)"][-1],
             f"{BIAS}.nb": traces[f"v({BIAS}.nb)"][-1], f"{BIAS}.vbc": traces[f"v({BIAS}.vbc)"][-1],
             # the rail filter's res_xhigh_po can solve to hundreds of volts from a cold start
             "xdut.xcore.vddf": vdd}
    body.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in seeds.items()))
    # the stage's VDS at the ring's DC point, where every node sits at its trip level
    # mid-fall: pull-up, cascode, starving device and switch of stage 1 of each ring
    body += [".control", "op", "print v(xdut.xsensor.vb)"]
    body += [f"print {expression}" for expression in STAGE_VDS.values()]
    body += [".endc"]
    work = folder / "vb_op"
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (work / "vb_op.sp").write_text("\n".join(deck[:start] + body + deck[stop + 1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", "vb_op.sp"], cwd=work, capture_output=True, text=True)
    (work / "vb_op.log").write_text(run.stdout + run.stderr)
    values = re.findall(r"^v\(xdut\.xsensor\.vb\)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if run.returncode != 0 or len(values) != 1 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise SystemExit(f"the held osc_en operating point failed, see {work / 'vb_op.log'}")
    stage = {}
    for name, expression in STAGE_VDS.items():
        found = re.findall(rf"^{re.escape(expression)}\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
        if len(found) != 1:
            raise SystemExit(f"no {expression} in the held osc_en operating point, see {work / 'vb_op.log'}")
        stage[name] = float(found[0])
    return float(values[0]), stage


settled, stage_vds = settled_vb()
at_open, at_close = (float(np.interp(moment, time, vb)) for moment in (opens, closes))
emit("vb_settled_mv", settled * 1e3)
emit("vb_count_start_mv", at_open * 1e3)
emit("vb_error_mv", (at_open - settled) * 1e3)
emit("vb_drift_mv", (at_close - at_open) * 1e3)
for name, value in stage_vds.items():
    emit(name, value * 1e3)
