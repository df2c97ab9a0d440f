import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/fa_chain"


def load_bench():
    spec = importlib.util.spec_from_file_location("fa_chain_run", ROOT / "bench/fa_chain/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


@pytest.fixture(scope="module")
def config():
    return bench.characterise.settings()


def run(*arguments):
    return subprocess.run([sys.executable, "bench/fa_chain/run.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_grid_needs_the_point_of_the_bench(config):
    assert bench.grid_point(config) == (2, 2)
    with pytest.raises(bench.BenchError, match="no point at 0.1 ns and 5 fF"):
        bench.grid_point({**config, "loads_pf": [0.0005, 0.002, 0.006, 0.015, 0.05]})


def test_pin_order_is_checked(config, tmp_path):
    with pytest.raises(bench.BenchError, match="has pins"):
        bench.deck(CASES / "short_pins/sky130_fd_sc_hd__fa_1.spice", tmp_path / "models.spice")


def test_deck_chains_the_carry(config, tmp_path):
    text = bench.deck(CASES / "sky130_fd_sc_hd__fa_1.spice", tmp_path / "models.spice")
    assert "x1 p_a p_b1 p_cin1 vgnd vgnd vpwr vpwr carry p_sum1 sky130_fd_sc_hd__fa_1" in text
    assert "x2 p_a2 p_b2 carry vgnd vgnd vpwr vpwr p_cout2 p_sum2 sky130_fd_sc_hd__fa_1" in text


def test_missing_netlist(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* no models\n")
    done = run("--extracted", tmp_path, "--models", models)
    assert done.returncode != 0
    assert "sky130_fd_sc_hd__fa_1.spice is missing" in done.stderr


def test_ngspice_failure(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* no models\n")
    done = run("--extracted", CASES, "--models", models, "--ngspice", "false", "--out", tmp_path / "out")
    assert done.returncode != 0
    assert "fa chain: ngspice" in done.stderr
    assert "fa_chain_transient_s" not in done.stdout
