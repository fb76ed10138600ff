import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic" / "icarus"
SOURCES = ["rtl/calibration_tb.sv", "rtl/calibration.sv"]


def figure(name, text):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise SystemExit(f"the bench printed {len(values)} lines '{name} = N'")
    return int(values[0])


def finished(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return bool(lines) and lines[-1] in ("BENCH PASS", "BENCH FAIL")


# self-checking bench in verilator; a log left by an earlier run is removed first
log = ROOT / "build/logic/bench/run.log"
log.unlink(missing_ok=True)
verilator = subprocess.run(["make", "-s", "-f", "rtl/cosim.mk", "logic_bench"], cwd=ROOT, capture_output=True, text=True)
text = log.read_text() if log.is_file() else ""
if not finished(text):
    raise SystemExit("the verilator bench did not finish:\n" + verilator.stdout + verilator.stderr)
failures = figure("failures", text)
if verilator.returncode != 0 and failures == 0:
    raise SystemExit(f"make logic_bench exited {verilator.returncode} with no failed check:\n" + verilator.stdout + verilator.stderr)

# reset test in icarus
if shutil.which("iverilog") is None:
    raise SystemExit("iverilog is not installed")
BUILD.mkdir(parents=True, exist_ok=True)
binary = BUILD / "calibration_tb.vvp"
subprocess.run(["iverilog", "-g2012", "-Irtl", "-o", str(binary)] + SOURCES, cwd=ROOT, check=True)
icarus = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True)
if not finished(icarus.stdout):
    raise SystemExit("the icarus run did not finish:\n" + icarus.stdout + icarus.stderr)
unknown = figure("unknown_outputs", icarus.stdout)
failures += figure("failures", icarus.stdout)

print(f"failures = {failures}")
print(f"unknown_outputs = {unknown}")
