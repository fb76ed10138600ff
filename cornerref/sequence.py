from dataclasses import dataclass, field

import numpy as np

from .measure import crossings

REPLICA_NAMES = ("ss", "tt", "ff")
CONTROL_PINS = tuple(f"{kind}_{name}" for kind in ("en", "sel") for name in REPLICA_NAMES) + ("pre_en",)


@dataclass
class Window:
    start: float
    end: float
    levels: dict
    edges: list = field(default_factory=list)

    @property
    def name(self):
        return state_name(self.levels)

    @property
    def length(self):
        return self.end - self.start


def state_name(levels):
    """merged with every replica enabled and selected, the replica's name with one selected
    and all enabled, alone with one enabled and selected; None for any other state."""
    selected = [name for name in REPLICA_NAMES if levels[f"sel_{name}"]]
    enabled = [name for name in REPLICA_NAMES if levels[f"en_{name}"]]
    if len(selected) == 3 and len(enabled) == 3:
        return "merged"
    if len(selected) == 1 and len(enabled) == 3:
        return selected[0]
    if len(selected) == 1 and enabled == selected:
        return "alone"
    return None


def levels_at(time, pins, moment, vdd):
    return {name: int(float(np.interp(moment, time, wave)) > 0.5 * vdd) for name, wave in pins.items()}


def pin_windows(time, pins, vdd, gap, lead):
    """The control pins' state before their first edge, and the windows between switch-overs.
    Edges closer than gap to the one before belong to one switch-over. A window runs from
    the first edge of its switch-over to the first edge of the next, or to the end of the
    run, and its levels are the pins' levels lead before it ends."""
    time = np.asarray(time, dtype=float)
    edges = []
    for wave in pins.values():
        edges += list(crossings(time, wave, 0.5 * vdd, +1)) + list(crossings(time, wave, 0.5 * vdd, -1))
    edges = sorted(edges)
    if not edges:
        raise ValueError("the control pins never switch")

    groups = [[edges[0]]]
    for moment in edges[1:]:
        if moment - groups[-1][-1] < gap:
            groups[-1].append(moment)
        else:
            groups.append([moment])
    before = levels_at(time, pins, groups[0][0] - lead, vdd)
    windows = []
    for index, group in enumerate(groups):
        end = groups[index + 1][0] if index + 1 < len(groups) else float(time[-1])
        if end - group[-1] <= lead:
            raise ValueError(f"the switch-over at {group[0]:.6g} s leaves no window")
        windows.append(Window(group[0], end, levels_at(time, pins, end - lead, vdd), group))
    return before, windows


def replica_pins(replica):
    """en and sel of one replica high, those of the other two and the precharge low"""
    pins = {f"{kind}_{name}": int(index == replica) for kind in ("en", "sel") for index, name in enumerate(REPLICA_NAMES)}
    pins["pre_en"] = 0
    return pins
