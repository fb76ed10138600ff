import math

import numpy as np


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise ValueError("empty or non-finite input")


def worst(values, sense):
    """Worst of a set of figures: the largest for 'max', the smallest for 'min', the largest magnitude for 'abs'."""
    values = np.asarray(list(values), dtype=float)
    _finite(values)
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    if sense == "abs":
        return float(values[np.argmax(np.abs(values))])
    raise ValueError(f"unknown sense {sense!r}")


def _box(axis, value, nominal):
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(axis, value)
    span = axis.max() - axis.min()
    if span <= 0 or nominal <= 0 or len(value) != len(axis):
        raise ValueError("box method needs a span and a positive nominal")
    return (value.max() - value.min()) / (nominal * span)


def box_tc_ppm(temperature, value, nominal):
    """Box-method temperature coefficient: (max - min) / (nominal x temperature span), in ppm/C."""
    return float(_box(temperature, value, nominal) * 1e6)


def box_line_pct_per_v(supply, value, nominal):
    """Box-method line sensitivity: (max - min) / (nominal x supply span), in %/V."""
    return float(_box(supply, value, nominal) * 100)


def window_mean(time, value, start, stop):
    """Time average of a waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settle_time(time, value, final, tolerance=0.01, start=0.0):
    """Last time after start that value lies more than tolerance x |final| from final, counted from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    band = tolerance * abs(final)
    if band <= 0:
        raise ValueError("settling needs a non-zero final value")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return math.inf
    # interpolate the return into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    above = value >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def count_rising(time, value, level, start, stop):
    """Rising crossings of level between start and stop."""
    edges = crossings(time, value, level, +1)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def edge_times(time, value, low, high, direction):
    """Transition times between the levels low and high for every edge in the given direction.
    A runt, which turns back before it reaches the far level, counts as an infinite edge."""
    if direction > 0:
        starts, ends, turns = crossings(time, value, low, +1), crossings(time, value, high, +1), crossings(time, value, low, -1)
    else:
        starts, ends, turns = crossings(time, value, high, -1), crossings(time, value, low, -1), crossings(time, value, high, +1)
    durations = []
    for begin in starts:
        later = ends[ends > begin]
        back = turns[turns > begin]
        if len(later) == 0:
            if len(back):
                durations.append(math.inf)
            break
        if len(back) and back[0] < later[0]:
            durations.append(math.inf)
        else:
            durations.append(later[0] - begin)
    return np.asarray(durations)


def fit_tau(time, value, start, final, upper=0.8, lower=0.1):
    """Time constant of an exponential approach to final after start, fitted where the error
    lies between upper and lower times the error at start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    after = time >= start
    error = np.abs(value[after] - final)
    span = time[after]
    if len(error) < 3 or error[0] <= 0:
        raise ValueError("no step to fit")
    keep = (error <= upper * error[0]) & (error >= lower * error[0])
    if np.count_nonzero(keep) < 3:
        raise ValueError("too few points in the fit window")
    slope, _ = np.polyfit(span[keep], np.log(error[keep]), 1)
    if slope >= 0:
        raise ValueError("the error does not decay")
    return float(-1.0 / slope)


def band_excursion(value, low, high):
    """Largest distance by which value leaves the band low..high (0 when it stays inside)."""
    value = np.asarray(value, dtype=float)
    _finite(value)
    low, high = min(low, high), max(low, high)
    return float(max(0.0, np.max(value - high), np.max(low - value)))


def excursion(time, value, before, start, stop):
    """Deviation of largest magnitude from the value at time before, over start..stop, with its sign,
    and that reference value. The window must lie inside the run and hold simulated points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    if len(time) != len(value) or np.any(np.diff(time) < 0):
        raise ValueError("time must rise and match the values")
    if not (time[0] <= before <= start < stop <= time[-1]):
        raise ValueError(f"reference {before} and window {start}..{stop} do not fit in the run {time[0]}..{time[-1]}")
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise ValueError(f"no simulated point in {start}..{stop}")
    reference = float(np.interp(before, time, value))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)])) - reference
    return float(samples[np.argmax(np.abs(samples))]), reference


def peak_average(time, value, window, start=None, stop=None):
    """Largest average of value over any window of the given length between start and stop.
    The waveform is taken as piecewise linear between the simulator's own points and
    integrated exactly, so a narrow spike counts once with its true area."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    if len(time) != len(value) or len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise and match the values")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if window <= 0 or not (time[0] <= start and start + window <= stop <= time[-1]):
        raise ValueError(f"window of {window} does not fit in {start}..{stop}")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))

    def integral(t):
        # exact integral of the linear pieces up to each t
        index = np.clip(np.searchsorted(time, t, side="right") - 1, 0, len(time) - 2)
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        span = np.where(t1 > t0, t1 - t0, 1.0)
        dt = t - t0
        slope = np.where(t1 > t0, (v1 - v0) / span, 0.0)
        return charge[index] + v0 * dt + 0.5 * slope * dt * dt

    # the average is piecewise quadratic in the window start, so its peak lies where
    # one edge sits on a time point or where the two edge values are equal
    inside = time[(time >= start) & (time <= stop)]
    begins = np.concatenate((inside, inside - window, [start, stop - window]))
    begins = begins[(begins >= start) & (begins <= stop - window)]
    ends = begins + window
    edge_start = np.interp(begins, time, value)
    edge_end = np.interp(ends, time, value)
    order = np.argsort(begins)
    begins, edge_start, edge_end = begins[order], edge_start[order], edge_end[order]
    difference = edge_end - edge_start
    turn = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    fraction = difference[turn] / (difference[turn] - difference[turn + 1])
    begins = np.concatenate((begins, begins[turn] + fraction * (begins[turn + 1] - begins[turn])))
    averages = (integral(begins + window) - integral(begins)) / window
    return float(averages.max())


def final_from_operating_point(end, operating_point, tolerance):
    """The final value for settling: the held-pin operating point, provided the transient ends
    within tolerance of it. A run that ends farther away has not settled and gives no figure."""
    if not (math.isfinite(end) and math.isfinite(operating_point)):
        raise ValueError("end or operating point is not a number")
    if abs(end - operating_point) > tolerance:
        raise ValueError(f"the run ends {1e3 * (end - operating_point):+.3f} mV from the operating point")
    return float(operating_point)
