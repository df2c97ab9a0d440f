import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = Path("tests/faults/xnx2_no_feedback.patch")
CONFIG = "tests/cases/faults/xnx2.toml"
WORK = Path("build/test-fault-xnx2")
CELL = "gird_xnx2_1"
DEVICE = re.compile(r"^X\w+ ", re.M)


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, **options)


@pytest.fixture(scope="module")
def patched(root, girdgen):
    """gird_xnx2_1 drawn without its feedback pair, with its GDS, LEF and extracted netlist."""
    work = root / WORK
    shutil.rmtree(work, ignore_errors=True)
    (work / "cells").mkdir(parents=True)
    shutil.copytree(root / "cells" / CELL, work / "cells" / CELL)
    applied = run(["patch", "-p1", "-d", work, "-i", root / PATCH])
    assert applied.returncode == 0, applied.stdout + applied.stderr

    drawn = run([girdgen, "--template", "template/gird.toml", "--cell", CELL, "--cells", work / "cells",
                 "--out", work / "mag", "--report", work / "gen"], cwd=root)
    assert drawn.returncode == 0, drawn.stderr
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    views = run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "scripts/magic/views.tcl"], cwd=root,
                env={**os.environ, "GIRD_CELL": CELL, "GIRD_MAG_DIR": str(WORK / "mag"),
                     "GIRD_GDS_DIR": str(WORK / "gds"), "GIRD_LEF_DIR": str(WORK / "lef")})
    assert (work / "gds" / f"{CELL}.gds").is_file(), views.stdout + views.stderr

    # signoff extract writes where make extract does, so the build's own netlist is put back after
    netlist = root / "build/extracted" / f"{CELL}.spice"
    kept = work / "kept.spice"
    if netlist.is_file():
        shutil.copy2(netlist, kept)
    try:
        netlist.unlink(missing_ok=True)
        extract = run(["signoff", "extract", CONFIG, CELL], cwd=root)
        assert extract.returncode == 0, extract.stdout + extract.stderr
        (work / "extracted").mkdir()
        shutil.copy2(netlist, work / "extracted" / f"{CELL}.spice")
    finally:
        netlist.unlink(missing_ok=True)
        if kept.is_file():
            shutil.copy2(kept, netlist)
    return work


def test_patch_says_so(root):
    assert root.joinpath(PATCH).read_text().startswith("deliberate test bug:")


def test_pair_gone(root, patched):
    clean = DEVICE.findall((root / "cells" / CELL / f"{CELL}.spice").read_text())
    schematic = (patched / "cells" / CELL / f"{CELL}.spice").read_text()
    assert len(clean) == 10
    assert len(DEVICE.findall(schematic)) == 8
    assert not re.search(r"^X[PN]3 ", schematic, re.M)
    extracted = (patched / "extracted" / f"{CELL}.spice").read_text()
    assert len(re.findall(r"^X\d+ ", extracted, re.M)) == 8


def test_still_lvs_clean(root, patched):
    lvs = run(["signoff", "run", CONFIG, "--only", "lvs"], cwd=root)
    assert lvs.returncode == 0, lvs.stdout + lvs.stderr
    assert re.search(r"^PASS\s+lvs\b", lvs.stdout, re.M), lvs.stdout


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_hand_check(root, patched, corner):
    # the bench's A = B = 1 level of NXN without feedback against one pass nfet charging the
    # node's extracted capacitance for the same phase
    check = run([sys.executable, "bench/xnx2_hand/run.py", "--corner", corner,
                 "--xnx2", patched / "extracted" / f"{CELL}.spice"], cwd=root)
    assert check.returncode == 0, check.stdout + check.stderr
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e]+)$", check.stdout, re.M))
    assert set(figures) == {"nxn_extracted_ff", "nxn_ab11_frac", "one_nfet_frac", "ratio"}, check.stdout
    assert 0.9 <= float(figures["ratio"]) <= 1.1, check.stdout
    # a threshold drop below the rail, not the rail itself
    assert 0.4 < float(figures["nxn_ab11_frac"]) < 0.8, check.stdout
