import numpy as np
import pytest

from cornerref import excursion

BEFORE = 90e-3


def restart_wave(dip, bump):
    """vref at 90 mV, a dip of depth dip at 1.6 ms and a bump of height bump at 1.8 ms"""
    time = np.linspace(0, 3e-3, 3001)
    value = BEFORE - dip * np.exp(-(((time - 1.6e-3) / 20e-6) ** 2)) + bump * np.exp(-(((time - 1.8e-3) / 20e-6) ** 2))
    return time, value


def test_the_larger_deviation_wins_with_its_sign():
    time, value = restart_wave(3.0e-3, 1.2e-3)
    deviation, before = excursion(time, value, 1.5e-3, 1.5e-3, 2.0e-3)
    assert before == pytest.approx(BEFORE, abs=1e-9)
    assert deviation == pytest.approx(-3.0e-3, rel=1e-3)
    assert 100 * abs(deviation) / before == pytest.approx(3.333, rel=1e-3)


def test_a_bump_larger_than_the_dip_is_positive():
    time, value = restart_wave(1.2e-3, 3.0e-3)
    deviation, _ = excursion(time, value, 1.5e-3, 1.5e-3, 2.0e-3)
    assert deviation == pytest.approx(3.0e-3, rel=1e-3)


def test_only_the_window_counts():
    time, value = restart_wave(3.0e-3, 1.2e-3)
    deviation, _ = excursion(time, value, 1.5e-3, 1.7e-3, 2.0e-3)
    assert deviation == pytest.approx(1.2e-3, rel=1e-3)


def test_the_reference_is_taken_before_the_window():
    time, value = restart_wave(0.0, 0.0)
    value = value + np.where(time > 1.55e-3, 2e-3, 0.0)
    deviation, before = excursion(time, value, 1.5e-3, 1.5e-3, 2.0e-3)
    assert before == pytest.approx(BEFORE, abs=1e-9)
    assert deviation == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("window", [(1.5e-3, 3.5e-3), (1.4e-3, 2.0e-3), (2.0e-3, 1.9e-3)])
def test_a_window_outside_the_run_fails(window):
    time, value = restart_wave(3.0e-3, 1.2e-3)
    with pytest.raises(ValueError):
        excursion(time, value, 1.5e-3, *window)


def test_a_cut_short_or_garbled_trace_fails():
    time, value = restart_wave(3.0e-3, 1.2e-3)
    with pytest.raises(ValueError):
        excursion(time[:1800], value[:1800], 1.5e-3, 1.5e-3, 2.0e-3)
    value[1700] = np.nan
    with pytest.raises(ValueError):
        excursion(time, value, 1.5e-3, 1.5e-3, 2.0e-3)
