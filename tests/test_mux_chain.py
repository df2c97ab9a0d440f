import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

EDGES = ("fall", "rise")


def chain(root, extracted):
    run = subprocess.run([sys.executable, "bench/mux_chain/run.py", "--extracted", extracted], cwd=root,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.e]+)$", run.stdout, re.M)}


def test_restored_chain(root):
    for cell in ("gird_inv_2", "gird_mux2_1"):
        if not (root / "build/extracted" / f"{cell}.spice").is_file():
            pytest.fail(f"{cell} is not extracted: run make extract", pytrace=False)
    figures = chain(root, "build/extracted")
    for edge in EDGES:
        assert figures[f"stage_{edge}_ps"] > 0
        assert 0.85 <= figures[f"chain_{edge}_ratio"] <= 1.15, figures


def test_bare_chain_is_caught(root, tmp_path):
    # the bare transmission-gate core in the mux's place: each stage drives the next one's pass
    # devices, so four stages take far more than four times one
    shutil.copy(root / "build/extracted/gird_inv_2.spice", tmp_path)
    core = (root / "modules/gird_mux2core/gird_mux2core.spice").read_text()
    (tmp_path / "gird_mux2_1.spice").write_text(core.replace("gird_mux2core", "gird_mux2_1"))
    figures = chain(root, tmp_path)
    for edge in EDGES:
        assert figures[f"chain_{edge}_ratio"] > 1.15, figures


def test_missing_netlist(root, tmp_path):
    run = subprocess.run([sys.executable, "bench/mux_chain/run.py", "--extracted", tmp_path], cwd=root,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode != 0
    assert "is missing" in run.stderr
