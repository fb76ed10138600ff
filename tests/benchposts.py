import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def load_post(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl(time, points):
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def clock(start, stop, period, edge, vdd):
    points = [(0.0, 0.0)]
    moment = start
    while moment + period <= stop:
        points += [(moment, 0.0), (moment + edge, vdd), (moment + period / 2, vdd), (moment + period / 2 + edge, 0.0)]
        moment += period
    return points


def divider(clock_points, vdd, delay=1e-9):
    points, level = [(0.0, 0.0)], 0.0
    rising = [moment for (moment, value), (_, before) in zip(clock_points[1:], clock_points[:-1]) if value > before]
    for moment in rising:
        points += [(moment + delay, level), (moment + 2 * delay, vdd - level)]
        level = vdd - level
    return points


class WholeRun:
    """A whole-bench run of known answers at tt: levels in volts, time constants in seconds."""

    vdd = 1.2
    osc_on, osc_off = 50e-6, 290e-6
    first = 340e-6
    window = 3e-3
    overlap = 10e-6
    levels = {"precharge": 0.10334, "tt": 0.08959, "ss": 0.10000, "ff": 0.08122, "merged": 0.10334, "alone": 0.08957}

    def __init__(self, taus=None, spikes=(), stop=None, fast_period=2e-6, slow_period=10e-6):
        self.taus = {"tt": 0.3e-3, "ss": 0.3e-3, "ff": 0.3e-3, "merged": 0.05e-3, "alone": 0.3e-3}
        self.taus.update(taus or {})
        self.spikes = list(spikes)
        self.fast_period, self.slow_period = fast_period, slow_period
        self.starts = [self.first + index * self.window for index in range(5)]
        self.stop = self.first + 5 * self.window if stop is None else stop

    def pin_points(self):
        w1, w2, w3, w4, w5 = self.starts
        high, low, edge, overlap = self.vdd, 0.0, 1e-9, self.overlap

        def steps(changes):
            points, level = [(0.0, high)], high
            for moment, target in changes:
                points += [(moment, level), (moment + edge, target)]
                level = target
            return points

        return {
            "sel_tt": steps([(w2 + overlap, low), (w4, high)]),
            "sel_ss": steps([(w1, low), (w2, high), (w3 + overlap, low), (w4, high), (w5, low)]),
            "sel_ff": steps([(w1, low), (w3, high), (w5, low)]),
            "en_tt": [(0.0, high)],
            "en_ss": steps([(w5 + 2 * overlap, low)]),
            "en_ff": steps([(w5 + 2 * overlap, low)]),
            "pre_en": steps([(w1, low)]),
        }

    def traces(self):
        fast = clock(self.osc_on + 5e-6, self.osc_off, self.fast_period, 0.5e-9, self.vdd)
        slow = clock(self.osc_on + 7e-6, self.osc_off, self.slow_period, 0.5e-9, self.vdd)
        pins = self.pin_points()
        moments = [np.arange(0, self.stop, 1e-6), [self.stop]]
        for points in [fast, slow] + list(pins.values()):
            moments.append([moment for moment, _ in points if moment <= self.stop])
        for start in self.starts:
            moments.append(start + np.linspace(0, 30e-6, 601))
        for moment, height, width in self.spikes:
            moments.append([moment, moment + width / 2, moment + width])
        time = np.unique(np.concatenate([np.asarray(group, dtype=float) for group in moments]))
        time = time[time <= self.stop]

        vref = np.full_like(time, self.levels["precharge"])
        level = self.levels["precharge"]
        for start, name in zip(self.starts, ["tt", "ss", "ff", "merged", "alone"]):
            after = time >= start
            final = self.levels[name]
            vref[after] = final + (level - final) * np.exp(-(time[after] - start) / self.taus[name])
            level = final + (level - final) * np.exp(-self.window / self.taus[name])
        for moment, height, width in self.spikes:
            vref += pwl(time, [(moment - 1e-12, 0.0), (moment, 0.0), (moment + width / 2, height), (moment + width, 0.0), (moment + width + 1e-12, 0.0)])

        traces = {
            "axis": time,
            "v(vref)": vref,
            "v(clk_fast)": pwl(time, fast),
            "v(clk_slow)": pwl(time, slow),
            "v(div_fast)": pwl(time, divider(fast, self.vdd)),
            "v(div_slow)": pwl(time, divider(slow, self.vdd)),
            "v(osc_en)": pwl(time, [(0, 0), (self.osc_on, 0), (self.osc_on + 1e-9, self.vdd), (self.osc_off, self.vdd), (self.osc_off + 1e-9, 0)]),
        }
        for pin, points in pins.items():
            traces[f"v({pin})"] = pwl(time, points)
        return traces

    def final_values(self, states):
        return {name: self.levels[name] for name in states}
