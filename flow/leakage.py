#!/usr/bin/env python3
"""Synthesise the calibration logic onto sky130_fd_sc_hd and sum its leakage.

python3 flow/leakage.py [FOLDER]

The netlists go to FOLDER (build/logic by default), so runs that synthesise at the
same time each name their own. The figure is taken from the typical Liberty at its
own 1.80 V, so it bounds the leakage at the 1.2 V operating point from above.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "calibration"
LIBERTY_VOLTAGE = 1.80
DEFAULT_FOLDER = ROOT / "build" / "logic"

# probes, and the low-power cells with their extra supply pins
DONT_USE = ["sky130_fd_sc_hd__probe_p_8", "sky130_fd_sc_hd__probec_p_8",
            "sky130_fd_sc_hd__lpflow_*"]


def liberty_path():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / "sky130_fd_sc_hd__tt_025C_1v80.lib")


def yosys_script(liberty, netlist, netlist_json):
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -I {ROOT / 'rtl'} {ROOT / 'rtl' / 'calibration.sv'} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "check -assert -mapped",
        f"write_verilog -noattr -noexpr {netlist}",
        f"write_json {netlist_json}",
    ]) + "\n"


def cell_leakage(liberty):
    """Map each cell name to its cell_leakage_power in the Liberty's unit."""
    text = liberty.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?1(\w+)"?', text)
    if not unit or unit.group(1) != "nW":
        raise ValueError(f"unexpected leakage_power_unit in {liberty}")
    leakage = {}
    cells = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, re.M))
    for index, match in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(text)
        value = re.search(r'cell_leakage_power\s*:\s*([-+0-9.eE]+)',
                          text[match.end():end])
        if value:
            leakage[match.group(1)] = float(value.group(1))
    if not leakage:
        raise ValueError(f"no cell_leakage_power read from {liberty}")
    return leakage


def netlist_cells(path):
    design = json.loads(path.read_text())
    module = design["modules"][TOP]
    counts = {}
    for cell in module["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def main():
    if len(sys.argv) > 2:
        print("usage: leakage.py [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1]).resolve() if len(sys.argv) == 2 else DEFAULT_FOLDER
    netlist, netlist_json = folder / "calibration_synth.v", folder / "calibration_synth.json"
    liberty = liberty_path()
    if not liberty.is_file():
        print(f"error: Liberty not found: {liberty}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (netlist, netlist_json):
        stale.unlink(missing_ok=True)

    script = folder / "leakage.ys"
    script.write_text(yosys_script(liberty, netlist, netlist_json))
    log = folder / "leakage_yosys.log"
    environment = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as handle:
        result = subprocess.run(["yosys", "-q", "-s", str(script)], cwd=ROOT,
                                env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not netlist_json.is_file():
        print(log.read_text(), file=sys.stderr)
        print(f"error: yosys failed with status {result.returncode}", file=sys.stderr)
        return 1

    try:
        leakage = cell_leakage(liberty)
        counts = netlist_cells(netlist_json)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    missing = sorted(name for name in counts if name not in leakage)
    if missing or not counts:
        print(f"error: no leakage for cells {missing}" if missing
              else "error: the netlist has no cells", file=sys.stderr)
        return 1

    total_nw = sum(leakage[name] * number for name, number in counts.items())
    flops = sum(number for name, number in counts.items()
                if re.match(r"sky130_fd_sc_hd__(df|ed|sdf)", name))
    for name in sorted(counts):
        print(f"# {counts[name]:3d} {name} {leakage[name]:.6f} nW")
    print(f"logic_leak_na = {total_nw / LIBERTY_VOLTAGE:.4f}")
    print(f"logic_cells = {sum(counts.values())}")
    print(f"logic_flops = {flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
