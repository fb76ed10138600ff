import os
import subprocess
import sys

import numpy as np
import pytest

from benchposts import ROOT, pwl
from cornerref import BenchError, corner
from cornerref.sequence import pin_windows, replica_pins, state_name

CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
NETLIST = """.subckt ref_core vdd vss vref en_ss en_tt en_ff sel_ss sel_tt sel_ff
xm1 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt sensor vdd vss osc_en clk_fast clk_slow
.ends
.subckt precharge vdd vss
.ends
"""


def test_corner_reads_the_replica(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_REPLICA", "2")
    assert corner()["replica"] == 2


@pytest.mark.parametrize("value", [None, "", "1.5", "3", "tt"])
def test_a_missing_or_garbled_replica_is_an_error(monkeypatch, value):
    for name, setting in CORNER.items():
        monkeypatch.setenv(name, setting)
    if value is None:
        monkeypatch.delenv("SIGNOFF_REPLICA", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_REPLICA", value)
    with pytest.raises(BenchError, match="SIGNOFF_REPLICA"):
        corner()


def test_replica_pins_hold_one_replica():
    assert replica_pins(1) == {"en_ss": 0, "en_tt": 1, "en_ff": 0, "sel_ss": 0, "sel_tt": 1, "sel_ff": 0, "pre_en": 0}


def test_state_names():
    every = {pin: 1 for pin in replica_pins(0)}
    assert state_name(every) == "merged"
    assert state_name(dict(every, sel_ss=0, sel_tt=0)) == "ff"
    assert state_name(replica_pins(2)) == "alone"
    assert state_name(dict(replica_pins(2), en_ss=1)) is None


def test_pin_windows_group_the_edges_of_one_switch_over():
    time = np.linspace(0, 10e-3, 100001)
    high = 1.2
    pins = {name: np.full_like(time, high) for name in replica_pins(0)}
    # make before break: sel_ss rises at 4 ms, sel_tt falls 10 us later
    pins["sel_ss"] = pwl(time, [(0, high), (1e-3, high), (1.0001e-3, 0), (4e-3, 0), (4.0001e-3, high)])
    pins["sel_ff"] = pwl(time, [(0, high), (1e-3, high), (1.0001e-3, 0)])
    pins["sel_tt"] = pwl(time, [(0, high), (4.01e-3, high), (4.0101e-3, 0)])
    before, windows = pin_windows(time, pins, high, 100e-6, 50e-9)
    assert all(before.values())
    assert [window.name for window in windows] == ["tt", "ss"]
    assert windows[0].start == pytest.approx(1.00005e-3, rel=1e-6)
    assert windows[1].length == pytest.approx(10e-3 - 4.00005e-3, rel=1e-6)
    assert len(windows[1].edges) == 2


@pytest.mark.parametrize("post,raw", [("whole_post", "whole.raw"), ("startup_post", "startup.raw"), ("ripple_post", "ripple.raw")])
@pytest.mark.parametrize("fault", ["missing", "garbled", "no_replica"])
def test_a_post_fails_on_missing_or_garbled_input(tmp_path, post, raw, fault):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* run\n.end\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_REPLICA="1", **CORNER)
    if fault == "garbled":
        (tmp_path / raw).write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 5\nBinary:\n" + b"\x01" * 33)
    if fault == "no_replica":
        del environment["SIGNOFF_REPLICA"]
    run = subprocess.run([sys.executable, str(ROOT / "benches" / f"{post}.py")], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout
    expected = {"missing": "no such raw file", "garbled": "unreadable raw file", "no_replica": "SIGNOFF_REPLICA"}[fault]
    assert expected in run.stderr
