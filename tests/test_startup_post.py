import math

import numpy as np
import pytest

from benchposts import clock, load_post, pwl
from cornerref import Figures, MeasurementError

startup = load_post("startup_post")

VDD = 1.2
DONE = 0.30e-3
FINAL = 0.0896


def startup_run(precharge=0.0950, tau=0.3e-3, stop=8e-3, code=1, done=True, offset=0.0):
    pulse = [100e-6, 100e-6 + 1e-9, 101e-6, 101e-6 + 1e-9]
    time = np.unique(np.concatenate((np.arange(0, stop, 0.5e-6), [stop], pulse, DONE + np.linspace(0, 5e-6, 51))))
    vref = np.where(time < 0.1e-3, precharge * time / 0.1e-3, precharge)
    after = time >= DONE
    vref[after] = FINAL + offset + (precharge - FINAL - offset) * np.exp(-(time[after] - DONE) / tau)
    fast = clock(40e-6, DONE, 2e-6, 0.5e-9, VDD)
    slow = clock(41e-6, DONE, 10e-6, 0.5e-9, VDD)
    level = VDD if done else 0.0
    bits = [VDD * ((code >> 1) & 1), VDD * (code & 1)]
    return {
        "axis": time,
        "v(vref)": vref,
        "v(clk_fast)": pwl(time, fast),
        "v(clk_slow)": pwl(time, slow),
        "v(done)": pwl(time, [(0, 0), (DONE, 0), (DONE + 1e-9, level), (stop, level)]),
        "v(code1)": pwl(time, [(0, 0), (DONE, 0), (DONE + 1e-9, bits[0]), (stop, bits[0])]),
        "v(code0)": pwl(time, [(0, 0), (DONE, 0), (DONE + 1e-9, bits[1]), (stop, bits[1])]),
        "i(vmeter)": pwl(time, [(0, 1e-6), (100e-6, 1e-6), (100e-6 + 1e-9, 3e-6), (101e-6, 3e-6), (101e-6 + 1e-9, 1e-6), (stop, 1e-6)]),
    }


def measure(traces, replica=1):
    figures = Figures()
    startup.measure(traces, VDD, replica, lambda code: FINAL, figures)
    return figures


def expected_settle(precharge, tau):
    return DONE + tau * math.log(abs(precharge - FINAL) / (0.01 * FINAL))


def test_settling_of_a_known_start_up():
    figures = measure(startup_run())
    assert figures["settle_ms"] == pytest.approx(expected_settle(0.0950, 0.3e-3) * 1e3, rel=1e-3)
    assert figures["done"] == 1
    assert figures["code"] == 1
    assert figures["replica_ok"] == 1
    assert figures["peak_ua"] == pytest.approx(3.0, rel=1e-3)


def test_settling_tells_a_factor_of_two_and_not_the_sign():
    short = measure(startup_run(tau=0.3e-3))["settle_ms"] - DONE * 1e3
    long = measure(startup_run(tau=0.6e-3))["settle_ms"] - DONE * 1e3
    below = measure(startup_run(precharge=2 * FINAL - 0.0950))["settle_ms"] - DONE * 1e3
    assert long == pytest.approx(2 * short, rel=1e-3)
    assert below == pytest.approx(short, rel=1e-3)


def test_a_precharge_inside_the_band_settles_when_it_enters():
    figures = measure(startup_run(precharge=0.0900))
    # the ramp to the precharge level enters the band 1% below the final value
    assert figures["settle_ms"] == pytest.approx(0.1 * 0.99 * FINAL / 0.0900, rel=1e-3)


def test_a_cut_short_run_is_an_error():
    with pytest.raises(MeasurementError, match="short of 4 ms"):
        measure(startup_run(stop=3e-3))


def test_a_run_still_moving_at_its_end_is_an_error():
    # the run ends 0.16 mV from the operating point, inside 1% but outside 0.1 mV
    with pytest.raises(MeasurementError, match="0.1 mV"):
        measure(startup_run(tau=2.2e-3))


def test_a_run_that_settles_elsewhere_is_an_error():
    with pytest.raises(MeasurementError, match="0.1 mV"):
        measure(startup_run(offset=0.5e-3))


def test_a_search_that_never_completes_reports_done_0_and_stops():
    figures = Figures()
    with pytest.raises(MeasurementError, match="did not complete"):
        startup.measure(startup_run(done=False), VDD, 1, lambda code: FINAL, figures)
    assert figures["done"] == 0


@pytest.mark.parametrize("code,replica,ok", [(2, 1, 0), (1, 2, 0), (0, 0, 1)])
def test_the_code_against_the_corner_replica(code, replica, ok):
    assert measure(startup_run(code=code), replica=replica)["replica_ok"] == ok


def test_code_3_is_an_error():
    with pytest.raises(MeasurementError, match="names no replica"):
        measure(startup_run(code=3))


def test_the_operating_point_is_asked_for_the_latched_code():
    asked = []
    startup.measure(startup_run(code=2), VDD, 2, lambda code: asked.append(code) or FINAL, Figures())
    assert asked == [2]
