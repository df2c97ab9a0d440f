import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

FAULTS = [("gird_tap_1", "VGND")]
CONFIG = "tests/cases/faults/signoff.toml"
WORK = Path("build/test-fault")
MCON = "67/44"
LAMBDA_UM = 0.01

COUNT = """\
# written by tests/test_fault_dropped_contact.py: klayout -b -r THIS -rd gds=GDS -rd layer=67/44
import sys

import pya

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"{gds} has {len(tops)} top cells", file=sys.stderr)
    sys.exit(1)

number, datatype = (int(part) for part in layer.split("/"))
index = layout.find_layer(number, datatype)
shapes = 0
if index is not None:
    found = tops[0].begin_shapes_rec(index)
    while not found.at_end():
        if found.shape().is_box() or found.shape().is_polygon():
            shapes += 1
        found.next()
print(f"shapes {shapes}")
"""


@dataclass
class Planted:
    cell: str
    label: str
    clean: Path
    faulted: Path

    def gds(self, folder):
        return folder / "gds" / f"{self.cell}.gds"


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          **options)


def magicrc():
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk, "PDK_ROOT is not set"
    return Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"


def folders(work):
    return {"GIRD_MAG_DIR": str(work / "mag"), "GIRD_GDS_DIR": str(work / "gds"),
            "GIRD_LEF_DIR": str(work / "lef")}


def fresh(root, work):
    shutil.rmtree(root / work, ignore_errors=True)
    (root / work / "mag").mkdir(parents=True)
    return work


def drop(root, cell, label, work):
    return run(["tests/faults/drop_mcon.sh", cell, label], cwd=root,
               env={**os.environ, **folders(work)})


def mcon_count(root, gds):
    script = root / WORK / "count_shapes.py"
    script.write_text(COUNT)
    counted = run(["klayout", "-b", "-r", script, "-rd", f"gds={gds}", "-rd", f"layer={MCON}"],
                  cwd=root)
    assert counted.returncode == 0, counted.stdout + counted.stderr
    found = re.findall(r"^shapes (\d+)$", counted.stdout, re.M)
    assert len(found) == 1, counted.stdout + counted.stderr
    return int(found[0])


def girdcheck(root):
    path = root / "build/girdgen/girdcheck"
    if not os.access(path, os.X_OK):
        pytest.fail(f"{path} is missing: build it with cmake -S gen -B build/girdgen "
                    "and cmake --build build/girdgen", pytrace=False)
    return path


# magic saves a cell at the coarsest scale its shapes allow, so the file's own magscale is applied
def viali_um(mag):
    text = mag.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    numerator, denominator = (int(scale[1]), int(scale[2])) if scale else (1, 1)
    section = re.search(r"^<< viali >>\n((?:rect .*\n)*)", text, re.M)
    assert section, text
    return sorted(tuple(round(int(value) * numerator / denominator * LAMBDA_UM, 3)
                        for value in line.split()[1:])
                  for line in section[1].splitlines())


@pytest.fixture(scope="module", params=FAULTS, ids="-".join)
def planted(request, root):
    cell, label = request.param
    source = root / "build/mag" / f"{cell}.mag"
    if not source.is_file():
        pytest.fail(f"{source} is missing: build it with make gen", pytrace=False)

    # clean and faulted copies
    (root / WORK).mkdir(parents=True, exist_ok=True)
    clean = fresh(root, WORK / "clean")
    faulted = WORK
    for folder in ("mag", "gds", "lef"):
        shutil.rmtree(root / faulted / folder, ignore_errors=True)
    (root / faulted / "mag").mkdir()
    shutil.copy(source, root / clean / "mag")
    shutil.copy(source, root / faulted / "mag")

    views = run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), "scripts/magic/views.tcl"],
                cwd=root, env={**os.environ, "GIRD_CELL": cell, **folders(clean)})
    assert (root / clean / "gds" / f"{cell}.gds").is_file(), views.stdout + views.stderr

    fault = drop(root, cell, label, faulted)
    assert fault.returncode == 0, fault.stdout + fault.stderr
    return Planted(cell, label, root / clean, root / faulted)


def test_one_mcon_fewer(planted, root):
    clean = mcon_count(root, planted.gds(planted.clean))
    faulted = mcon_count(root, planted.gds(planted.faulted))
    assert clean >= 2, clean
    assert clean - faulted == 1, (clean, faulted)


def test_still_matches_schematic(planted, root, tmp_path):
    # signoff extract writes where make extract does, so the build's own netlist is put back after
    netlist = root / "build/extracted" / f"{planted.cell}.spice"
    kept = tmp_path / netlist.name
    if netlist.is_file():
        shutil.copy2(netlist, kept)
    try:
        netlist.unlink(missing_ok=True)
        extract = run(["signoff", "extract", CONFIG, planted.cell], cwd=root)
        assert extract.returncode == 0, extract.stdout + extract.stderr
        assert netlist.is_file(), extract.stdout + extract.stderr

        lvs = run(["signoff", "run", CONFIG, "--only", "lvs"], cwd=root)
        assert lvs.returncode == 0, lvs.stdout + lvs.stderr
        assert re.search(r"^PASS\s+lvs\b", lvs.stdout, re.M), lvs.stdout
    finally:
        netlist.unlink(missing_ok=True)
        if kept.is_file():
            shutil.copy2(kept, netlist)


def test_contact_report(planted, root, tmp_path):
    # CONFIG names the faulted GDS, the one that test_one_mcon_fewer counts
    layout = tomllib.loads((root / CONFIG).read_text())["library"]["layout"]
    assert root / layout.format(cell=planted.cell) == planted.gds(planted.faulted)
    clean_config = tmp_path / "clean.toml"
    clean_config.write_text(f'[library]\ncells = ["{planted.cell}"]\n'
                            f'layout = "{(WORK / "clean/gds").as_posix()}/{{cell}}.gds"\n')
    command = [sys.executable, "scripts/gds_check.py", "contacts", "--girdcheck", girdcheck(root), "--config"]

    clean = run([*command, clean_config, "--out", tmp_path / "clean"], cwd=root)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "contacts: PASS" in clean.stdout, clean.stdout

    faulted = run([*command, CONFIG, "--out", tmp_path / "faulted"], cwd=root)
    assert faulted.returncode == 1, faulted.stdout + faulted.stderr
    single = re.findall(rf"^{planted.cell}: one cut where two fit: (\w+) at ", faulted.stdout, re.M)
    assert single == ["mcon"], faulted.stdout
    assert "contacts: FAIL" in faulted.stdout, faulted.stdout


# the cut that goes is the leftmost, whichever order magic finds the cuts in
@pytest.mark.parametrize("cell, kept", [("gird_cuts_rising", (0.7, 0.28, 0.87, 0.45)),
                                        ("gird_cuts_falling", (0.7, 0.05, 0.87, 0.22))])
def test_leftmost_cut_goes(root, cell, kept):
    work = fresh(root, WORK / cell)
    shutil.copy(root / "tests/cases/faults" / f"{cell}.mag", root / work / "mag")

    fault = drop(root, cell, "RAIL", work)
    assert fault.returncode == 0, fault.stdout + fault.stderr
    assert viali_um(root / work / "mag" / f"{cell}.mag") == [kept]


@pytest.mark.parametrize("source, cell, label, message", [
    ("mag/gird_fill_1.mag", "gird_fill_1", "VGND", "holds 1 mcon, at least 2 are needed"),
    ("mag/gird_tap_1.mag", "gird_tap_1", "NOLABEL", "gird_tap_1 has no label NOLABEL"),
    ("mag/gird_fill_1.mag", "gird_fill_1", "VNB", "is on pwell, not metal1"),
    ("mag/gird_tap_1.mag", "gird_nocell_1", "VGND", "cannot read"),
])
def test_refused(root, source, cell, label, message):
    work = fresh(root, WORK / f"refused_{cell}_{label}")
    copy = root / work / "mag" / Path(source).name
    shutil.copy(root / source, copy)
    before = copy.read_text()

    fault = drop(root, cell, label, work)
    assert fault.returncode != 0, fault.stdout + fault.stderr
    assert message in fault.stderr, fault.stdout + fault.stderr
    assert copy.read_text() == before
    assert not (root / work / "gds").exists()
