import math

import numpy as np
import pytest

from benchposts import load_post
from cornerref import Figures, MeasurementError

ripple = load_post("ripple_post")

VDD = 1.2
BEFORE = 0.0896
START = 20e-6
TAU = 5.4e-3
KICK = 0.5e-3
LINEAR = 0.04e-3


def square(time, start, period=1e-6, edge=1e-9):
    phase = np.mod(time - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(time >= start, rising - falling, 0.0)


def relaxation(time, tau):
    # the supply's mean steps at the first edge, kicks vref through its coupling and then
    # relaxes to the linear shift
    return np.where(time >= START, LINEAR + (KICK - LINEAR) * np.exp(-(time - START) / tau), 0.0)


def rectified(time, value, tau):
    return np.where(time >= START, value * (1 - np.exp(-(time - START) / tau)), 0.0)


def ripple_run(amplitude=0.6e-3, added=0.0, tau=TAU, stop=1.02e-3, supply_step=0.1, vddf_step=2e-3):
    cycles = START + np.arange(0, stop, 1e-6)
    edges = np.concatenate([cycles + offset for offset in (0, 1e-9, 0.5e-6, 0.5e-6 + 1e-9)])
    time = np.unique(np.concatenate((np.arange(0, stop, 50e-9), [stop], edges)))
    time = time[time <= stop]
    wave = square(time, START)
    ac = np.where(time >= START, amplitude * (wave - 0.5), 0.0)
    return {
        "axis": time,
        "v(vref)": BEFORE + ac + relaxation(time, tau) + rectified(time, added, tau),
        "v(vdd)": VDD + supply_step * wave,
        "v(xdut.xcore.vddf)": VDD + vddf_step * wave,
    }


def held(tau=TAU, start=BEFORE, kick=KICK, asked=None):
    def operating_points(supplies):
        if asked is not None:
            asked.update(supplies)
        return {"before": start, "ripple": start + LINEAR}

    def step_response(before, after, moment, stop):
        time = np.linspace(0, stop, int(stop / 1e-6) + 1)
        shift = np.where(time >= moment, LINEAR + (kick - LINEAR) * np.exp(-(time - moment) / tau), 0.0)
        return time, start + shift

    return operating_points, step_response


def measure(traces, model):
    figures = Figures()
    ripple.measure(traces, VDD, *model, figures)
    return figures


def test_a_run_that_only_follows_the_supply_step_leaves_the_linear_shift():
    figures = measure(ripple_run(), held())
    # the run shows mostly the kick, which relaxes over 5.4 ms to the 0.04 mV shift
    assert figures["shift_seen_mv"] > 0.4
    assert figures["rectified_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(LINEAR * 1e3, rel=1e-6)
    assert figures["ripple_mv"] == pytest.approx(0.3 + KICK * 1e3, rel=1e-3)
    assert figures["vddf_rejection_db"] == pytest.approx(20 * math.log10(0.1 / 2e-3), abs=1e-6)


def test_a_rectified_shift_counts_in_full_though_the_run_shows_a_sixth():
    figures = measure(ripple_run(added=1.5e-3), held())
    # the step relaxes over 0.8 ms while the ripple's own part grows from the first edge,
    # so the scaled figure lies up to a fifth high at this time constant
    assert 1.5 <= figures["rectified_mv"] <= 1.25 * 1.5
    assert figures["ripple_mv"] == pytest.approx(0.3 + 1e3 * LINEAR + figures["rectified_mv"], rel=1e-2)
    assert figures["ripple_mv"] > 2


def test_the_rectified_shift_tells_a_factor_of_two_and_its_sign():
    single = measure(ripple_run(added=1.0e-3), held())["rectified_mv"]
    double = measure(ripple_run(added=2.0e-3), held())["rectified_mv"]
    negative = measure(ripple_run(added=-1.0e-3), held())["rectified_mv"]
    assert double == pytest.approx(2 * single, rel=1e-6)
    assert negative == pytest.approx(-single, rel=1e-6)


def test_a_fast_corner_needs_no_scaling():
    figures = measure(ripple_run(added=1.5e-3, tau=36e-6), held(tau=36e-6))
    assert figures["step_relaxed"] == pytest.approx(1.0, abs=1e-6)
    assert figures["shift_mv"] == pytest.approx(1e3 * LINEAR + 1.5, rel=1e-3)


def test_the_operating_points_are_asked_at_the_supply_and_the_ripple_mean():
    asked = {}
    measure(ripple_run(), held(asked=asked))
    assert asked["before"] == pytest.approx(VDD, abs=1e-9)
    assert asked["ripple"] == pytest.approx(VDD + 0.05, abs=1e-4)


def test_a_cut_short_run_is_an_error():
    with pytest.raises(MeasurementError, match="short of 1 ms"):
        measure(ripple_run(stop=0.6e-3), held())


def test_a_start_away_from_the_operating_point_is_an_error():
    with pytest.raises(MeasurementError, match="held-pin operating point"):
        measure(ripple_run(), held(start=BEFORE + 0.5e-3))


def test_a_supply_without_ripple_is_an_error():
    with pytest.raises(MeasurementError, match="ripples by"):
        measure(ripple_run(supply_step=0.0), held())


def test_a_step_that_does_not_relax_is_an_error():
    with pytest.raises(MeasurementError, match="barely relaxes"):
        measure(ripple_run(), held(kick=LINEAR))
    with pytest.raises(MeasurementError, match="barely relaxes"):
        measure(ripple_run(), held(tau=100e-3))
