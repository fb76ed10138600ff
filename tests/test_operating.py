import shutil

import pytest

from cornerref import OperatingPointError, held_operating_points, held_responses
from cornerref.operating import netlist_definitions, subcircuit_ports

# a divider whose output moves with its one control pin: vdd x 2/3 held high, vdd / 3 low
RUN = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
.subckt supply_feed source vdd
rfeed source vdd 10
.ends
.subckt vref_load vref vss
cload vref vss 1p
.ends
vsource source 0 pwl(0 0 1u {vdd}
+ 2u {vdd})
xfeed source vdd supply_feed
xdut vdd 0 vref sel ref_core
.nodeset v(xdut.vddf)={vdd}
.tran 1n 10u
.control
run
write bench.raw v(vref)
.endc
.end
"""

CELLS = """.subckt ref_core vdd vss vref
+ sel_ss
rtop vdd vref 1meg
rbottom vref vss 1meg
rsel sel_ss vref 1meg
rfilter vdd vddf 1k
rload vddf vss 1g
.ends
"""


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "run.sp").write_text(RUN)
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def test_held_levels_of_a_known_divider(folder):
    values = held_operating_points(folder, {
        "high": {"supply": "{vdd}", "pins": {"sel_ss": 1}},
        "low": {"supply": "{vdd}", "pins": {"sel_ss": 0}},
        "raised": {"supply": 1.5, "pins": {"sel_ss": 1}},
    })
    assert values["high"] == pytest.approx(1.2 * 2 / 3, rel=1e-4)
    assert values["low"] == pytest.approx(1.2 / 3, rel=1e-4)
    assert values["raised"] == pytest.approx(1.5 * 2 / 3, rel=1e-4)


def test_the_bench_itself_is_left_out(folder):
    text = "\n".join(netlist_definitions(folder))
    for gone in ("vsource", "2u {vdd}", "xdut", ".tran", ".control", "write", ".nodeset", ".end\n"):
        assert gone not in text
    assert ".subckt supply_feed" in text and "rfeed source vdd 10" in text
    assert f".include {folder / 'cells.spice'}" in text


def test_ports_across_a_continuation(folder):
    assert subcircuit_ports(folder, "ref_core") == ["vdd", "vss", "vref", "sel_ss"]


def test_a_pin_without_a_level_is_an_error(folder):
    with pytest.raises(OperatingPointError, match="sel_ss"):
        held_operating_points(folder, {"final": {"supply": "{vdd}", "pins": {}}})


def test_a_level_for_a_pin_the_cell_lacks_is_an_error(folder):
    with pytest.raises(OperatingPointError, match="pre_en"):
        held_operating_points(folder, {"final": {"supply": "{vdd}", "pins": {"sel_ss": 1, "pre_en": 0}}})


def test_a_missing_deck_or_cell_is_an_error(folder, tmp_path_factory):
    with pytest.raises(OperatingPointError, match="run's deck"):
        held_operating_points(tmp_path_factory.mktemp("empty"), {"final": {"supply": 1.2, "pins": {}}})
    with pytest.raises(OperatingPointError, match="sensor"):
        held_operating_points(folder, {"final": {"supply": 1.2, "pins": {}}}, cell="sensor")


def test_a_failing_simulation_is_an_error(folder):
    (folder / "cells.spice").write_text(CELLS.replace("rtop vdd vref 1meg", "rtop vdd vref nowhere"))
    with pytest.raises(OperatingPointError, match="failed"):
        held_operating_points(folder, {"final": {"supply": "{vdd}", "pins": {"sel_ss": 1}}})


def test_held_response_of_a_supply_step(folder):
    source = "pwl(0 1.2 10u 1.2 10.001u 1.5)"
    responses = held_operating_points(folder, {"high": {"supply": 1.2, "pins": {"sel_ss": 1}}})
    time, vref = held_responses(folder, {"step": {"supply": 1.2, "source": source, "pins": {"sel_ss": 1}}}, 40e-6, 0.5e-6)["step"]
    assert vref[0] == pytest.approx(responses["high"], rel=1e-4)
    assert vref[-1] == pytest.approx(1.5 * 2 / 3, rel=1e-4)
    assert time[-1] == pytest.approx(40e-6)
