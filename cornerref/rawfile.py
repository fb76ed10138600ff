import os

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class RawError(RuntimeError):
    pass


def read_raw(path, names):
    """Return {name: array} for the named traces of an ngspice raw file, and the axis under 'axis'."""
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        points = int(raw.get_raw_property("No. Points"))
        axis_name = raw.get_trace_names()[0]
        traces = {"axis": np.real(raw.get_trace(axis_name).get_wave())}
        for name in names:
            key = available.get(name.lower())
            if key is None:
                raise RawError(f"{path}: trace {name} missing (has {', '.join(available)})")
            traces[name] = np.real(raw.get_trace(key).get_wave())
    except (SpiceReadException, ValueError, IndexError, KeyError, OSError) as error:
        raise RawError(f"{path}: unreadable raw file ({error})") from error

    for name, wave in traces.items():
        if len(wave) != points or points < 2:
            raise RawError(f"{path}: trace {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: trace {name} is not finite")
    if axis_name.lower() == "time" and np.any(np.diff(traces["axis"]) < 0):
        raise RawError(f"{path}: time axis runs backwards")
    return traces


def read_points(path, expected):
    """Rows of an ngspice wrdata file of operating points, as (axis, value) arrays.
    wrdata writes the plot's scale first, then each vector's value."""
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such data file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RawError(f"{path}: unreadable data file ({error})") from error
    if table.shape != (expected, 3) or not np.all(np.isfinite(table)):
        raise RawError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {expected} of 3")
    return table[:, 1], table[:, 2]
