import math

import pytest

from benchposts import WholeRun, load_post
from cornerref import Figures, MeasurementError

whole = load_post("whole_post")


def run(case, replica=1):
    figures = Figures()
    works = whole.measure(case.traces(), case.vdd, replica, case.final_values, figures)
    return works, figures


def test_a_clean_run_works_and_gives_the_known_figures():
    case = WholeRun()
    works, figures = run(case)
    assert works == 1
    tau = case.taus["tt"]
    step = case.levels["precharge"] - case.levels["tt"]
    expected = tau * math.log(step / (0.01 * case.levels["tt"]))
    assert figures["settle_tt_ms"] == pytest.approx(expected * 1e3, rel=1e-3)
    assert figures["tau_tt_ms"] == pytest.approx(tau * 1e3, rel=1e-2)
    assert figures["vref_ss_mv"] == pytest.approx(100.0)
    assert figures["clk_fast_cycles"] == 117
    assert figures["clk_slow_cycles"] == 23
    assert figures["clk_fast_khz"] == pytest.approx(500, rel=1e-6)
    assert figures["clk_fast_toggle_mismatch"] == 0
    assert figures["excursion_tt_mv"] == pytest.approx(0, abs=1e-9)


def test_settling_tells_a_factor_of_two():
    short = run(WholeRun())[1]["settle_ss_ms"]
    long = run(WholeRun(taus={"ss": 0.6e-3}))[1]["settle_ss_ms"]
    assert long == pytest.approx(2 * short, rel=1e-3)


@pytest.mark.parametrize("taus", [{"ss": 0.35e-3, "ff": 0.30e-3}, {"ss": 0.30e-3, "ff": 0.35e-3}])
def test_the_corner_time_constant_is_the_largest_in_either_order(taus):
    figures = run(WholeRun(taus=taus))[1]
    assert figures["tau_ms"] == pytest.approx(0.35, rel=1e-2)


def test_a_window_under_five_time_constants_fails():
    # 0.62 ms makes 3 ms 4.8 time constants, though the window still settles 1 ms before its end
    works, figures = run(WholeRun(taus={"ff": 0.62e-3}))
    assert figures["settle_ff_ms"] < 2.0
    assert works == 0


def test_a_still_moving_window_is_an_error():
    with pytest.raises(MeasurementError, match="outside the 1% band"):
        run(WholeRun(taus={"ss": 2e-3}))


def test_a_cut_short_run_is_an_error():
    case = WholeRun()
    case.stop = case.starts[4] + 1.0e-3
    with pytest.raises(MeasurementError, match="cut short|into its last window"):
        run(case)


def test_a_run_that_stops_before_its_last_window_is_an_error():
    case = WholeRun()
    case.stop = case.starts[4] - 0.5e-3
    with pytest.raises(MeasurementError, match="windows"):
        run(case)


def test_an_edge_dip_away_from_the_new_level_fails_and_one_towards_it_passes():
    case = WholeRun()
    # sel_tt opens 10 us into the window towards the higher ss-sized level
    edge = case.starts[1] + case.overlap
    away = run(WholeRun(spikes=[(edge, -1.5e-3, 40e-9)]))
    towards = run(WholeRun(spikes=[(edge, +1.5e-3, 40e-9)]))
    assert away[1]["edge_ss_mv"] == pytest.approx(1.5, rel=1e-2)
    assert away[0] == 0
    assert towards[1]["edge_ss_mv"] == pytest.approx(0, abs=1e-6)
    assert towards[0] == 1


@pytest.mark.parametrize("heights", [(-0.4e-3, -0.8e-3), (-0.8e-3, -0.4e-3)])
def test_the_worst_edge_of_a_switch_over_in_either_order(heights):
    case = WholeRun()
    first, second = case.starts[1], case.starts[1] + case.overlap
    figures = run(WholeRun(spikes=[(first, heights[0], 40e-9), (second, heights[1], 40e-9)]))[1]
    assert figures["edge_ss_mv"] == pytest.approx(0.8, rel=1e-2)


def test_an_edge_is_judged_against_vref_just_before_it():
    # a dip 30 us after the edge lies outside its 20 us span, but inside the window
    case = WholeRun()
    delay, height = 30e-6, 2e-3
    figures = run(WholeRun(spikes=[(case.starts[1] + delay, -height, 40e-9)]))[1]
    step = case.levels["ss"] - case.levels["tt"]
    risen = step * (1 - math.exp(-(delay + 20e-9) / case.taus["ss"]))
    assert figures["edge_ss_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["excursion_ss_mv"] == pytest.approx((height - risen) * 1e3, rel=1e-3)


def test_a_false_divider_toggle_fails():
    case = WholeRun()
    traces = case.traces()
    divider = traces["v(div_slow)"]
    late = traces["axis"] > case.osc_off + 10e-6
    divider[late] = case.vdd - divider[late]
    figures = Figures()
    assert whole.measure(traces, case.vdd, 1, case.final_values, figures) == 0
    assert figures["clk_slow_toggle_mismatch"] == 1


def test_too_few_slow_cycles_fail():
    works, figures = run(WholeRun(slow_period=12.5e-6))
    assert figures["clk_slow_cycles"] == 18
    assert works == 0


def test_the_sequence_must_start_from_the_precharge_with_the_corner_replica():
    with pytest.raises(MeasurementError, match="expected"):
        run(WholeRun(), replica=0)


def test_a_window_held_at_the_wrong_level_is_an_error():
    case = WholeRun()
    traces = case.traces()

    def wrong(states):
        values = case.final_values(states)
        values["ff"] += 2e-3
        return values

    with pytest.raises(MeasurementError, match="window ff"):
        whole.measure(traces, case.vdd, 1, wrong, Figures())
