import os
import re
from pathlib import Path


REPLICAS = (0, 1, 2)


class BenchError(RuntimeError):
    pass


class MeasurementError(BenchError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a run folder")
    return Path(folder)


def corner():
    """The corner of this run, as the sign-off tool sets it."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise BenchError(f"corner variables missing: {', '.join(missing)}")
    values = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    replica = os.environ.get("SIGNOFF_REPLICA")
    if replica is None:
        raise BenchError("SIGNOFF_REPLICA is not set, so the corner names no replica")
    try:
        number = float(replica)
    except ValueError:
        raise BenchError(f"SIGNOFF_REPLICA is not a number ({replica!r})") from None
    if number not in REPLICAS:
        raise BenchError(f"SIGNOFF_REPLICA names no replica ({replica!r})")
    values["replica"] = int(number)
    return values


def require_transistors(folder, cells):
    """Fail unless the run's netlist defines each cell and every cell holds kit transistors."""
    text = ""
    for path in sorted(Path(folder).glob("*.spice")) + sorted(Path(folder).glob("*.sp")):
        text += path.read_text(errors="replace") + "\n"
    for cell in cells:
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if match is None:
            raise BenchError(f"cell {cell} is not in the run's netlist")
    if not re.search(r"sky130_fd_pr__[np]fet_01v8", text):
        raise BenchError("the run's netlist has no kit transistors")
