import re
import subprocess
from pathlib import Path

import pytest

from cornerref import code_for, read_thresholds

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "calibration_cosim.so"


@pytest.fixture(scope="module")
def figures():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; run `make cosim` first")
    run = subprocess.run(["ngspice", "-b", "tests/cases/cosim_check.sp"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.M)}


# the deck's fast clock runs 2.5 times the slow one in the first search and 20 times
# in the second, so 40 and 320 cycles are counted
FIRST_COUNT = 40
SECOND_COUNT = 320


@pytest.fixture(scope="module")
def codes():
    thresholds = read_thresholds(ROOT / "rtl" / "thresholds.svh")
    first, second = code_for(FIRST_COUNT, thresholds), code_for(SECOND_COUNT, thresholds)
    assert first != second, "the deck's two counts give one code under these thresholds, so the restart proves nothing"
    return first, second


def test_power_on_reset_holds_every_replica_merged_with_the_precharge(figures):
    assert figures["enables_reset"] == 7
    assert figures["selects_reset"] == 7
    assert figures["precharge_reset"] == 1
    assert figures["osc_on_reset"] == 0
    assert figures["done_reset"] == 0


def test_first_search_latches_the_code_of_its_count(figures, codes):
    expected = codes[0]
    assert figures["precharge_search"] == 1
    assert figures["done"] == 1
    assert figures["code"] == expected
    assert figures["enables"] == figures["selects"] == 4 >> expected
    assert figures["precharge_done"] == 0
    assert figures["osc_off"] == 1
    assert figures["clocks_stopped"] == 1


def test_precharge_stays_on_through_select_and_stops_with_done(figures, codes):
    expected = codes[0]
    assert figures["precharge_select"] == 1
    assert figures["enables_select"] == 7
    assert figures["selects_select"] == 4 >> expected
    assert abs(figures["precharge_off_after_done_ns"]) < 10


def test_reset_after_done_keeps_the_latched_replica_alone_until_select(figures, codes):
    first, second = codes
    assert figures["done_cleared"] == 1
    assert figures["enables_restart"] == figures["selects_restart_search"] == 4 >> first
    assert figures["precharge_restart"] == 0


def test_search_after_done_latches_the_code_of_its_own_count(figures, codes):
    expected = codes[1]
    assert figures["done_restart"] == 1
    assert figures["code_restart"] == expected
    assert figures["enables_restart_done"] == figures["selects_restart_done"] == 4 >> expected
    assert figures["osc_off_restart"] == 1
    assert figures["clocks_stopped_restart"] == 1
