import os
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = tomllib.loads((ROOT / "signoff/gird.toml").read_text())["library"]["cells"]


def convert(root, out, design="build/sampler/final.def", cells=CELLS):
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    lefs = [str(tech), "lef/gird_site.lef"] + [f"build/lef/{cell}.lef" for cell in CELLS]
    gds = [f"build/gds/{cell}.gds" for cell in cells]
    command = ["klayout", "-b", "-r", "block/def2gds.py", "-rd", f"def={design}",
               "-rd", "map=block/sky130.map", "-rd", f"lefs={' '.join(lefs)}",
               "-rd", f"gds={' '.join(gds)}", "-rd", f"out={out}"]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture
def routed(root):
    design = root / "build/sampler/final.def"
    assert design.is_file(), f"{design} is missing: run make"


def test_block_gds_holds_the_cells(root, tmp_path, routed):
    out = tmp_path / "block.gds"
    result = convert(root, out)
    assert result.returncode == 0, result.stderr
    assert "top cell gird_sampler" in result.stdout
    body = out.read_bytes()
    for cell in CELLS:
        assert cell.encode() in body


def test_cell_without_gds_fails(root, tmp_path, routed):
    out = tmp_path / "block.gds"
    result = convert(root, out, cells=[cell for cell in CELLS if cell != "gird_inv_2"])
    assert result.returncode == 1, result.stdout + result.stderr
    assert "gird_inv_2 is empty in the block" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("design, words", [
    ("tests/cases/sampler/garbled.def", "cannot read"),
    ("tests/cases/sampler/absent.def", "cannot read"),
])
def test_bad_def_fails(root, tmp_path, routed, design, words):
    out = tmp_path / "block.gds"
    result = convert(root, out, design=design)
    assert result.returncode == 1, result.stdout + result.stderr
    assert words in result.stderr
    assert not out.exists()
