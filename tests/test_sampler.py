import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path("tests/cases/sampler")


def check(root, *arguments):
    return subprocess.run([sys.executable, "block/check_sampler.py", *map(str, arguments)], cwd=root,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_sampler_netlist_uses_every_row_cell(root):
    result = check(root, "--netlist", "block/sampler.v")
    assert result.returncode == 0, result.stderr


def test_routed_sampler_places_every_row_cell(root):
    routed = root / "build/sampler/final.def"
    assert routed.is_file(), f"{routed} is missing: run make"
    result = check(root, "--def", routed)
    assert result.returncode == 0, result.stderr
    for cell in ("gird_tap_1", "gird_fill_1"):
        assert cell in result.stdout


def test_twice_is_enough(root):
    result = check(root, "--netlist", CASES / "twice.v")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("case, words", [
    ("missing_cell.v", "gird_inv_2 has 0 instances"),
    ("once.v", "gird_inv_2 has 1 instances, fewer than 2"),
    ("defined_cell.v", "buf0 is a gird_buf_local, which is not a row cell"),
    ("undriven.v", "inv1.A has 0 drivers"),
    ("unloaded.v", "inv0.Y drives no load"),
    ("two_drivers.v", "inv0.Y shares its net"),
    ("constant.v", "inv0.A is tied to the constant 0"),
])
def test_netlist_falls_short(root, case, words):
    result = check(root, "--netlist", CASES / case)
    assert result.returncode == 1, result.stdout + result.stderr
    assert words in result.stderr


def test_row_cell_missing_from_sampler(root):
    result = check(root, "--netlist", "block/sampler.v", "--config", CASES / "config_spare.toml")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "gird_spare_1 has 0 instances" in result.stderr


@pytest.mark.parametrize("arguments, words", [
    (["--netlist", CASES / "unknown_cell.v"], "gird_nand2_1"),
    (["--netlist", CASES / "garbled.v"], "yosys could not read it"),
    (["--netlist", CASES / "absent.v"], "no such file"),
    (["--netlist", "block/sampler.v", "--config", CASES / "config_no_model.toml"], "gird_absent_1.v: no such file"),
    (["--netlist", "block/sampler.v", "--config", CASES / "absent.toml"], "cannot read it"),
    (["--def", CASES / "garbled.def"], "cut off"),
])
def test_bad_input(root, arguments, words):
    result = check(root, *arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert words in result.stderr


def test_routed_with_too_few_taps(root):
    result = check(root, "--def", CASES / "few_taps.def")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "gird_tap_1 is placed 1 times, fewer than 2" in result.stderr
