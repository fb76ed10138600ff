import re
import subprocess
from pathlib import Path

from .bench import BenchError
from .rawfile import RawError, read_raw

ANALYSES = (".tran", ".op", ".dc", ".ac", ".noise", ".tf", ".pz", ".disto", ".sens",
            ".ic", ".nodeset", ".save", ".print", ".plot", ".probe", ".meas", ".measure", ".four", ".end")
SUPPLY, GROUND, OUTPUT = "vdd", "vss", "vref"


class OperatingPointError(BenchError):
    pass


def _logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _absolute_includes(line, folder):
    match = re.match(r"^(\.include|\.lib)\s+(\"?)([^\s\"]+)(\"?)(.*)$", line, re.I)
    if match is None or match.group(3).startswith("/"):
        return line
    return f"{match.group(1)} {folder / match.group(3)}{match.group(5)}"


def netlist_definitions(folder):
    """The run's deck with every top-level instance, source, analysis and control block
    removed: models, parameters, options and subcircuits, with includes made absolute."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise OperatingPointError(f"{path}: the run's deck is missing")
    lines = _logical_lines(path.read_text())
    kept = [lines[0]]
    depth, control = 0, False
    for line in lines[1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue
        if word == ".subckt":
            depth += 1
        if depth:
            kept.append(line)
            depth -= word == ".ends"
            continue
        if not word or word.startswith("*"):
            continue
        if word.startswith(".") and word not in ANALYSES:
            kept.append(_absolute_includes(line, Path(folder)))
    return kept


def subcircuit_ports(folder, cell):
    """Port names of a subcircuit from the run's deck and the netlists beside it."""
    for path in sorted(Path(folder).glob("*.sp")) + sorted(Path(folder).glob("*.spice")):
        for line in _logical_lines(path.read_text(errors="replace")):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return [word.lower() for word in words[2:] if "=" not in word]
    raise OperatingPointError(f"subcircuit {cell} is not in the run's netlist")


def held_instances(ports, cases, cell):
    """One instance of the cell a case, fed through the bench's supply feed and loaded as
    in the bench, with each control pin tied to its held supply (1) or to ground (0)."""
    for name in (SUPPLY, GROUND, OUTPUT):
        if name not in ports:
            raise OperatingPointError(f"{cell} has no pin {name}")
    controls = [port for port in ports if port not in (SUPPLY, GROUND, OUTPUT)]
    lines, nodesets = [], []
    for index, (label, case) in enumerate(cases.items()):
        levels = {pin.lower(): level for pin, level in case["pins"].items()}
        unknown = sorted(set(levels) - set(controls))
        unheld = [pin for pin in controls if pin not in levels]
        if unknown or unheld:
            raise OperatingPointError(
                f"case {label}: pins {', '.join(unknown + unheld)} of {cell} are "
                + ("not its pins" if unknown else "given no level"))
        held = f"held{index}"
        nodes = {SUPPLY: held, GROUND: "0", OUTPUT: f"vref_held{index}"}
        nodes.update({pin: held if levels[pin] else "0" for pin in controls})
        lines += [
            f"vheld{index} held_source{index} 0 {case.get('source', case['supply'])}",
            f"xheld_feed{index} held_source{index} {held} supply_feed",
            f"xheld{index} {' '.join(nodes[port] for port in ports)} {cell}",
            f"xheld_load{index} vref_held{index} 0 vref_load",
        ]
        # the rail filter's resistor string can solve far above the rail from a cold start
        nodesets.append(f"v(xheld{index}.vddf)={case['supply']}")
    return lines + [".nodeset " + " ".join(nodesets)]


def _simulate(folder, cases, cell, name, control):
    if not cases:
        raise OperatingPointError("no held-pin case")
    folder = Path(folder)
    definitions = netlist_definitions(folder)
    ports = subcircuit_ports(folder, cell)
    deck = definitions + held_instances(ports, cases, cell) + [".control"] + control + [".endc", ".end"]

    work = folder / name
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (work / f"{name}.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    log = work / f"{name}.log"
    log.write_text(output)
    if run.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise OperatingPointError(f"the held-pin run failed, see {log}")
    return work, output, log


def held_operating_points(folder, cases, cell="ref_core", name="held_op"):
    """VREF of the cell with its pins held, one value a case, from one operating point of
    the run's own models and netlist. cases maps a label to {"supply": volts or a
    parameter expression, "pins": {pin: 0 or 1}}; every control pin must be given."""
    prints = " ".join(f"v(vref_held{index})" for index in range(len(cases)))
    _, output, log = _simulate(folder, cases, cell, name, ["op", f"print {prints}"])
    values = {}
    for index, label in enumerate(cases):
        found = re.findall(rf"^v\(vref_held{index}\)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
        if len(found) != 1:
            raise OperatingPointError(f"case {label} printed {len(found)} values, see {log}")
        values[label] = float(found[0])
    return values


def held_responses(folder, cases, stop, step, cell="ref_core", name="held_tran"):
    """VREF of the cell with its pins held, against time, from one transient that starts at
    the operating point. Each case may give a "source" (a source's value, such as a pwl)
    in place of a constant supply, and its "supply" is then the level it starts from.
    Returns {label: (time, vref)}."""
    vectors = " ".join(f"v(vref_held{index})" for index in range(len(cases)))
    work, _, log = _simulate(folder, cases, cell, name, [
        f"save {vectors}", f"tran {step} {stop} 0 {step}", f"write {name}.raw {vectors}"])
    try:
        traces = read_raw(work / f"{name}.raw", [f"v(vref_held{index})" for index in range(len(cases))])
    except RawError as error:
        raise OperatingPointError(f"{error}, see {log}") from None
    if traces["axis"][-1] < stop * (1 - 1e-6):
        raise OperatingPointError(f"the held-pin transient ends at {traces['axis'][-1]:.6g} s, see {log}")
    return {label: (traces["axis"], traces[f"v(vref_held{index})"]) for index, label in enumerate(cases)}
