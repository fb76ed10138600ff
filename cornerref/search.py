import re
from pathlib import Path

import numpy as np

from .measure import crossings

CODES = {"ss": 0, "tt": 1, "ff": 2}

# slow-clock rising edges after osc_en rises: two for the reset synchroniser,
# one to leave RESET and two in WARM, then sixteen counted cycles
COUNT_FIRST_EDGE = 5
COUNT_CYCLES = 16
COUNT_MAX = 1023


def read_thresholds(path):
    """COUNT_LOW, COUNT_HIGH and FF_COUNTS_HIGHER from the search's thresholds file."""
    text = Path(path).read_text()
    values = {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    missing = {"COUNT_LOW", "COUNT_HIGH", "FF_COUNTS_HIGHER"} - values.keys()
    if missing:
        raise ValueError(f"{path}: missing {', '.join(sorted(missing))}")
    if not 0 < values["COUNT_LOW"] < values["COUNT_HIGH"] <= COUNT_MAX:
        raise ValueError(f"{path}: thresholds out of order or range")
    return values


def code_for(count, thresholds):
    """The replica code that the search latches for a fast-cycle count."""
    low, high = ("ss", "ff") if thresholds["FF_COUNTS_HIGHER"] else ("ff", "ss")
    if count < thresholds["COUNT_LOW"]:
        return CODES[low]
    if count < thresholds["COUNT_HIGH"]:
        return CODES["tt"]
    return CODES[high]


def count_window(time, slow, fast, level, start):
    """Fast-clock cycles over the sixteen slow cycles that the search counts, after start,
    with the times at which the window opens and closes."""
    slow_edges = crossings(time, slow, level, +1)
    slow_edges = slow_edges[slow_edges > start]
    last = COUNT_FIRST_EDGE + COUNT_CYCLES
    if len(slow_edges) < last:
        raise ValueError(f"only {len(slow_edges)} slow edges, the search needs {last}")
    opens, closes = slow_edges[COUNT_FIRST_EDGE - 1], slow_edges[last - 1]
    fast_edges = crossings(time, fast, level, +1)
    count = int(np.count_nonzero((fast_edges >= opens) & (fast_edges < closes)))
    return min(count, COUNT_MAX), opens, closes
