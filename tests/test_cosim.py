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


def test_reset_holds_every_replica_merged(figures):
    assert figures["enables_reset"] == 7
    assert figures["selects_reset"] == 7
    assert figures["osc_on_reset"] == 0
    assert figures["done_reset"] == 0


def test_first_search_latches_the_code_of_its_count(figures):
    # the deck's fast clock runs 20 times the slow one, so 320 cycles are counted
    expected = code_for(16 * 20, read_thresholds(ROOT / "rtl" / "thresholds.svh"))
    assert figures["done"] == 1
    assert figures["code"] == expected
    assert figures["enables"] == figures["selects"] == 4 >> expected
    assert figures["osc_off"] == 1
    assert figures["clocks_stopped"] == 1


def test_reset_after_done_restarts_the_search(figures):
    expected = code_for(16 * 30, read_thresholds(ROOT / "rtl" / "thresholds.svh"))
    assert figures["done_cleared"] == 1
    assert figures["enables_restart"] == 7
    assert figures["done_restart"] == 1
    assert figures["code_restart"] == expected
    assert figures["osc_off_restart"] == 1
    assert figures["clocks_stopped_restart"] == 1
