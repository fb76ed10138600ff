import math

import numpy as np
import pytest

from cornerref import (
    band_excursion,
    box_line_pct_per_v,
    box_tc_ppm,
    count_rising,
    edge_times,
    final_from_operating_point,
    fit_tau,
    peak_average,
    settle_time,
    window_mean,
    worst,
)


def test_box_tc_returns_the_ramp_coefficient():
    temperature = np.arange(0, 75, 5.0)
    nominal = 0.040
    for coefficient in (180e-6, -180e-6):
        value = nominal * (1 + coefficient * (temperature - 27))
        assert box_tc_ppm(temperature, value, nominal) == pytest.approx(180, rel=1e-6)


def test_box_tc_tells_a_factor_of_two():
    temperature = np.arange(0, 75, 5.0)
    slow = 0.040 * (1 + 100e-6 * temperature)
    fast = 0.040 * (1 + 200e-6 * temperature)
    assert box_tc_ppm(temperature, fast, 0.040) == pytest.approx(2 * box_tc_ppm(temperature, slow, 0.040), rel=1e-6)


def test_box_tc_of_a_bow_is_its_height():
    temperature = np.arange(0, 75, 5.0)
    value = 0.040 + 1e-3 * ((temperature - 35) / 35) ** 2
    assert box_tc_ppm(temperature, value, 0.040) == pytest.approx(1e-3 / (0.040 * 70) * 1e6, rel=1e-6)


def test_box_line_returns_the_ramp_slope():
    supply = np.linspace(1.0, 1.8, 17)
    value = 0.040 + 0.2e-3 * (supply - 1.2)
    assert box_line_pct_per_v(supply, value, 0.040) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_picks_by_sense_in_either_order(values):
    assert worst(values, "max") == 7.0
    assert worst(values, "min") == 3.0


@pytest.mark.parametrize("values", [(-5.0, 2.0), (2.0, -5.0)])
def test_worst_magnitude_keeps_its_sign(values):
    assert worst(values, "abs") == -5.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError):
        worst([1.0, math.nan], "max")


def test_settling_on_a_known_exponential():
    tau = 0.4e-3
    time = np.linspace(0, 5e-3, 50001)
    value = 0.040 - 0.010 * np.exp(-time / tau)
    expected = tau * math.log(0.010 / (0.01 * 0.040))
    assert settle_time(time, value, 0.040, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_its_start():
    tau = 0.4e-3
    time = np.linspace(0, 5e-3, 50001)
    start = 1e-3
    value = np.where(time < start, 0.0, 0.040 - 0.040 * np.exp(-(time - start) / tau))
    assert settle_time(time, value, 0.040, 0.01, start=start) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_never_reached_is_infinite():
    time = np.linspace(0, 1e-3, 101)
    value = np.linspace(0, 0.030, 101)
    assert settle_time(time, value, 0.040) == math.inf


def test_fit_tau_on_a_known_exponential():
    for tau in (0.2e-3, 0.6e-3):
        time = np.linspace(0, 6e-3, 6001)
        value = 0.045 + 0.008 * np.exp(-time / tau)
        assert fit_tau(time, value, 0.0, 0.045) == pytest.approx(tau, rel=1e-3)


def test_edges_and_counts_of_a_known_square_wave():
    period, rise, fall = 1e-6, 1e-9, 2e-9
    time = np.arange(0, 20e-6, 0.05e-9)
    phase = np.mod(time, period)
    value = np.clip(np.where(phase < period / 2, phase / rise, 1 - (phase - period / 2) / fall), 0, 1)
    rising = edge_times(time, value, 0.1, 0.9, +1)
    falling = edge_times(time, value, 0.1, 0.9, -1)
    assert np.allclose(rising, 0.8 * rise, rtol=1e-3)
    assert np.allclose(falling, 0.8 * fall, rtol=1e-3)
    assert count_rising(time, value, 0.5, 0, 20e-6) == 20


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1.0, 11)
    assert window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        window_mean(time, time, 0.5, 1.5)


def test_band_excursion_in_either_order():
    value = np.array([0.040, 0.0415, 0.045, 0.0445])
    assert band_excursion(value, 0.041, 0.044) == pytest.approx(1e-3)
    assert band_excursion(value, 0.044, 0.041) == pytest.approx(1e-3)
    assert band_excursion(value, 0.039, 0.046) == 0.0


def test_thresholds_map_counts_in_both_directions(tmp_path):
    from cornerref import code_for, read_thresholds

    path = tmp_path / "thresholds.svh"
    path.write_text("localparam int COUNT_LOW = 240;\nlocalparam int COUNT_HIGH = 400;\nlocalparam int FF_COUNTS_HIGHER = 1;\n")
    thresholds = read_thresholds(path)
    assert [code_for(count, thresholds) for count in (100, 239, 240, 399, 400, 1023)] == [0, 0, 1, 1, 2, 2]
    thresholds["FF_COUNTS_HIGHER"] = 0
    assert [code_for(count, thresholds) for count in (100, 300, 500)] == [2, 1, 0]


def test_thresholds_out_of_order_fail(tmp_path):
    from cornerref import read_thresholds

    path = tmp_path / "thresholds.svh"
    path.write_text("localparam int COUNT_LOW = 400;\nlocalparam int COUNT_HIGH = 240;\nlocalparam int FF_COUNTS_HIGHER = 1;\n")
    with pytest.raises(ValueError):
        read_thresholds(path)
    path.write_text("localparam int COUNT_LOW = 240;\n")
    with pytest.raises(ValueError):
        read_thresholds(path)


def test_count_window_on_known_clocks():
    from cornerref import count_window

    time = np.arange(0, 2e-3, 5e-9)
    slow = (np.mod(time - 10e-6, 50e-6) < 25e-6).astype(float) * (time > 10e-6)
    fast = (np.mod(time - 0.3e-6, 2e-6) < 1e-6).astype(float)
    count, opens, closes = count_window(time, slow, fast, 0.5, 0.0)
    assert closes - opens == pytest.approx(16 * 50e-6, rel=1e-4)
    assert count == 16 * 25


def test_a_runt_is_an_infinite_edge():
    time = np.linspace(0, 4e-6, 40001)
    # a full pulse, then a runt that stops at half swing
    value = np.interp(time, [0, 1e-6, 1.001e-6, 2e-6, 2.001e-6, 3e-6, 3.001e-6, 4e-6], [0, 0, 1, 1, 0, 0, 0.5, 0])
    rising = edge_times(time, value, 0.1, 0.9, +1)
    assert len(rising) == 2
    assert rising[0] == pytest.approx(0.8e-9, rel=1e-2)
    assert rising[1] == math.inf


def spike_train(height, start=5e-6, count=20, spacing=50e-9, width=0.1e-9, base=1e-6, stop=20e-6):
    # triangular spikes with points only at their feet and tip, as the simulator leaves them
    points = [(0.0, base)]
    for k in range(count):
        t = start + k * spacing
        points += [(t, base), (t + width / 2, base + height), (t + width, base)]
    points.append((stop, base))
    time, value = np.array(points).T
    return time, value


def test_peak_average_counts_each_spike_once():
    time, value = spike_train(200e-6)
    # 20 spikes of 10 fC inside one microsecond add 0.2 uA to the 1 uA base
    assert peak_average(time, value, 1e-6) == pytest.approx(1.2e-6, rel=1e-6)


def test_peak_average_tells_a_factor_of_two():
    low = peak_average(*spike_train(200e-6), 1e-6) - 1e-6
    high = peak_average(*spike_train(400e-6), 1e-6) - 1e-6
    assert high == pytest.approx(2 * low, rel=1e-6)


def test_peak_average_beats_a_resampled_grid():
    time, value = spike_train(200e-6, start=5e-6 - 0.05e-9)
    grid = 5e-6 + 50e-9 * np.arange(20)
    resampled = np.interp(grid, time, value)
    # a grid point on every spike tip counts each 0.1 ns spike as 50 ns wide
    assert np.mean(resampled) > 1e-4
    assert peak_average(time, value, 1e-6) == pytest.approx(1.2e-6, rel=1e-6)


@pytest.mark.parametrize("first,second", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_peak_average_picks_the_larger_pulse_in_either_order(first, second):
    time = np.array([0, 2e-6, 2e-6, 2.5e-6, 2.5e-6, 6e-6, 6e-6, 6.5e-6, 6.5e-6, 10e-6])
    value = np.array([0, 0, first, first, 0, 0, second, second, 0, 0])
    # each pulse lasts half the window
    assert peak_average(time, value, 1e-6) == pytest.approx(0.5 * max(first, second), rel=1e-9)


def test_peak_average_keeps_the_sign():
    time = np.linspace(0, 10e-6, 101)
    assert peak_average(time, -np.ones_like(time) * 1e-6, 1e-6) == pytest.approx(-1e-6)


def test_peak_average_refuses_bad_input():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        peak_average(time, np.ones_like(time), 20e-6)
    with pytest.raises(ValueError):
        peak_average(time[::-1], np.ones_like(time), 1e-6)
    with pytest.raises(ValueError):
        peak_average(time, np.ones(50), 1e-6)
    with pytest.raises(ValueError):
        peak_average(time, np.full_like(time, math.nan), 1e-6)


def slow_exponential(stop):
    tau, final = 4.8e-3, 0.090
    true_settle = 6.05e-3
    error = 0.01 * final * math.exp(true_settle / tau)
    time = np.linspace(0, stop, int(stop / 1e-6) + 1)
    return time, final - error * np.exp(-time / tau), final, true_settle


def test_settling_against_the_operating_point_finds_the_true_time():
    time, value, final, true_settle = slow_exponential(40e-3)
    settled = final_from_operating_point(value[-1], final, 0.1e-3)
    assert settle_time(time, value, settled, 0.01) == pytest.approx(true_settle, rel=1e-3)


def test_settling_shortcuts_understate_a_slow_tail():
    time, value, final, true_settle = slow_exponential(6e-3)
    # the last value of a 6 ms run as the final value
    assert settle_time(time, value, value[-1], 0.01) < 0.8 * true_settle

    # a stop rule: the run is called settled once it moves less than 1% in the last millisecond
    last_ms = time >= time[-1] - 1e-3
    movement = value[last_ms].max() - value[last_ms].min()
    assert movement < 0.01 * final
    assert settle_time(time, value, value[-1], 0.01) < 5e-3

    with pytest.raises(ValueError):
        final_from_operating_point(value[-1], final, 0.1e-3)


def test_operating_point_check_refuses_garbage():
    with pytest.raises(ValueError):
        final_from_operating_point(math.nan, 0.09, 0.1e-3)
    with pytest.raises(ValueError):
        final_from_operating_point(0.0899, 0.0901, 0.1e-3)
    assert final_from_operating_point(0.09005, 0.0900, 0.1e-3) == 0.0900
