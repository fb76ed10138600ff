import re
import shutil
import subprocess
import sys

import pytest

from benchposts import ROOT


def test_each_synthesis_writes_into_its_own_folder(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    folders = [tmp_path / "first", tmp_path / "second"]
    runs = [subprocess.Popen([sys.executable, str(ROOT / "flow" / "leakage.py"), str(folder)], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for folder in folders]
    outputs = [run.communicate(timeout=300) for run in runs]
    assert [run.returncode for run in runs] == [0, 0], outputs
    leakages = [re.findall(r"^logic_leak_na = ([0-9.]+)$", stdout, re.M) for stdout, _ in outputs]
    assert leakages[0] == leakages[1] and len(leakages[0]) == 1
    for folder in folders:
        assert (folder / "calibration_synth.json").is_file()
        cells = folder / "cells.spice"
        typed = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_spice.py"), str(cells), str(folder)], cwd=ROOT, capture_output=True, text=True)
        assert typed.returncode == 0, typed.stderr
        assert ".subckt calibration_cells" in cells.read_text()


def test_typing_out_without_a_synthesis_fails(tmp_path):
    typed = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_spice.py"), str(tmp_path / "cells.spice"), str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert typed.returncode != 0
    assert not (tmp_path / "cells.spice").exists()
