#!/usr/bin/env python3
"""Type out the synthesised search (calibration_synth.json in the folder that
flow/leakage.py wrote, build/logic by default) as a SPICE subcircuit of
sky130_fd_sc_hd cells.

python3 flow/logic_spice.py OUTPUT.spice [FOLDER]
"""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FOLDER = ROOT / "build" / "logic"
TOP = "calibration"
PORTS = ["por_n", "rst_n", "clk_slow", "clk_fast", "osc_en", "en_ss", "en_tt", "en_ff",
         "sel_ss", "sel_tt", "sel_ff", "pre_en", "code[1]", "code[0]", "done"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def cell_ports(library):
    """Port order of every cell in the kit's SPICE library."""
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", library.read_text(), re.M):
        ports[match.group(1)] = match.group(2).split()
    return ports


def net_names(module):
    """Bit number to a SPICE-safe net name; ports keep their own names."""
    names = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    return names


def subcircuit(design, library):
    module = design["modules"][TOP]
    ports = cell_ports(library)
    names = net_names(module)

    def net(bit):
        return names.get(bit, f"n{bit}").replace("[", "_").replace("]", "")

    lines = [".subckt calibration_cells " + " ".join(net_bit.replace("[", "_").replace("]", "")
                                                     for net_bit in PORTS) + " vdd vss"]
    for index, cell in enumerate(module["cells"].values()):
        order = ports.get(cell["type"])
        if order is None:
            raise ValueError(f"cell {cell['type']} is not in {library}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{cell['type']} pin {pin} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                # yosys checked every input connected (check -assert), so this is an
                # output left unused, such as conb_1's LO
                nodes.append(f"unused{index}_{pin.lower()}")
        lines.append(f"x{index} {' '.join(nodes)} {cell['type']}")
    lines.append(".ends calibration_cells")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: logic_spice.py OUTPUT.spice [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(sys.argv[2]) if len(sys.argv) == 3 else DEFAULT_FOLDER
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
               / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
    try:
        design = json.loads((folder / "calibration_synth.json").read_text())
        text = subcircuit(design, library)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(sys.argv[1]).write_text("* written by flow/logic_spice.py from the synthesised search\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
