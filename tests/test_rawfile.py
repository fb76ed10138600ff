import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cornerref import RawError, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_reads_a_known_rc_step(raw):
    traces = read_raw(raw, ["v(out)"])
    time, out = traces["axis"], traces["v(out)"]
    tau = 1e3 * 1e-9
    later = time > 2e-6
    expected = 1 - np.exp(-(time[later] - 1e-6) / tau)
    assert np.max(np.abs(out[later] - expected)) < 5e-3


def test_missing_trace_fails(raw):
    with pytest.raises(RawError):
        read_raw(raw, ["v(nowhere)"])


def test_truncated_file_fails(raw, tmp_path):
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(RawError):
        read_raw(cut, ["v(out)"])


def test_garbled_file_fails(raw, tmp_path):
    data = bytearray(raw.read_bytes())
    header_end = data.index(b"Binary:") + len(b"Binary:\n")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(data[:header_end]) + b"\xff" * (len(data) - header_end))
    with pytest.raises(RawError):
        read_raw(garbled, ["v(out)"])


def test_garbled_header_fails(raw, tmp_path):
    garbled = tmp_path / "header.raw"
    garbled.write_bytes(b"not a raw file\n" * 40)
    with pytest.raises(RawError):
        read_raw(garbled, ["v(out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw", ["v(out)"])


def test_points_file_reads_its_columns(tmp_path):
    from cornerref import read_points

    path = tmp_path / "points.txt"
    path.write_text(" 1.2 0.0 0.0891\n 1.2 5.0 0.0893\n")
    axis, value = read_points(path, 2)
    assert list(axis) == [0.0, 5.0]
    assert list(value) == [0.0891, 0.0893]


def test_points_file_short_or_garbled_fails(tmp_path):
    from cornerref import read_points

    path = tmp_path / "points.txt"
    path.write_text(" 1.2 0.0 0.0891\n")
    with pytest.raises(RawError):
        read_points(path, 2)
    path.write_text(" 1.2 0.0 0.0891\n 1.2 five 0.0893\n")
    with pytest.raises(RawError):
        read_points(path, 2)
    with pytest.raises(RawError):
        read_points(tmp_path / "absent.txt", 2)
