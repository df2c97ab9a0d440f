import json
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

CONFIG = Path("signoff/gird.toml")
COPIED = (CONFIG, Path("signoff/gird.limits.toml"), Path("template/gird.toml"))
CASES = Path("tests/cases/gds_check")
FAULT = ("gird_tap_1", "VGND")
# the klayout module is installed for $PYTHON_EXE and python3, not in the venv that runs pytest
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"

COUNT = """\
import sys

import klayout.db as db

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(67, 44)
    print(0 if index is None else sum(cell.shapes(index).size() for cell in layout.each_cell()))
"""


@dataclass
class Checked:
    run: subprocess.CompletedProcess
    report: dict

    @property
    def output(self):
        return self.run.stdout + self.run.stderr


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, **options)


def project(root, folder, cells, config=CONFIG):
    """A project folder with the sign-off configuration, the template and the built GDS of the cells."""
    for path in (*COPIED, config):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / path, folder / path)
    (folder / "build/gds").mkdir(parents=True)
    for cell in cells:
        gds = root / "build/gds" / f"{cell}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} is missing: build it with make views", pytrace=False)
        shutil.copy(gds, folder / "build/gds")
    return folder


def gds_check(root, girdcheck, folder, check="contacts", config=CONFIG, env=None):
    command = [sys.executable, root / "scripts/gds_check.py", check, "--config", config,
               "--girdcheck", girdcheck, "--out", "out"]
    result = run(command, cwd=folder, env=env)
    report = folder / "out" / f"{check}.json"
    return Checked(result, json.loads(report.read_text()) if report.is_file() else None)


def refused(checked, status=1):
    assert checked.run.returncode == status, checked.output
    assert "PASS" not in checked.output
    assert checked.report is None
    return checked.run.stderr


def mcons(root, *gds):
    counted = run([KLAYOUT_PYTHON, "-c", COUNT, *gds], cwd=root)
    assert counted.returncode == 0, counted.stdout + counted.stderr
    return [int(line) for line in counted.stdout.split()]


@pytest.fixture(scope="module")
def cells(root):
    return tomllib.loads((root / CONFIG).read_text())["library"]["cells"]


@pytest.fixture(scope="module")
def built(root, girdcheck, cells, tmp_path_factory):
    folder = project(root, tmp_path_factory.mktemp("built"), cells)
    return {check: gds_check(root, girdcheck, folder, check) for check in ("contacts", "margins")}


@dataclass
class Faulted:
    folder: Path
    drop: subprocess.CompletedProcess
    contacts: Checked

    @property
    def gds(self):
        return self.folder / "build/gds" / f"{FAULT[0]}.gds"

    @property
    def mag(self):
        return self.folder / "build/mag" / f"{FAULT[0]}.mag"


@pytest.fixture(scope="module")
def faulted(root, girdcheck, cells, tmp_path_factory):
    folder = project(root, tmp_path_factory.mktemp("faulted"), cells)
    cell, label = FAULT
    (folder / "build/mag").mkdir()
    shutil.copy(root / "build/mag" / f"{cell}.mag", folder / "build/mag")

    drop = run([KLAYOUT_PYTHON, root / "tests/faults/drop_gds_mcon.py", f"build/gds/{cell}.gds", cell, label],
               cwd=folder)
    return Faulted(folder, drop, gds_check(root, girdcheck, folder))


def test_built_library_passes(built):
    for check, checked in built.items():
        assert checked.run.returncode == 0, checked.output
        assert checked.report is not None, check
    assert built["contacts"].run.stdout.splitlines()[-1] == "contacts: PASS"


# the readback of every cell gives girdgen's own layout's figures, so its counts hold on what signoff judges
@pytest.mark.parametrize("check", ["contacts", "margins"])
def test_readback_equals_mag(root, girdcheck, built, cells, tmp_path, check):
    mags = [root / "build/mag" / f"{cell}.mag" for cell in cells]
    for mag in mags:
        if not mag.is_file():
            pytest.fail(f"{mag} is missing: build it with make gen", pytrace=False)
    out = tmp_path / f"{check}.json"
    direct = run([girdcheck, check, "--template", "template/gird.toml", "--json", out, *mags], cwd=root)
    assert direct.returncode == 0, direct.stdout + direct.stderr

    assert sorted(built[check].report) == sorted(cells)
    assert built[check].report == json.loads(out.read_text())


def test_cut_dropped_from_gds(root, girdcheck, faulted):
    cell = FAULT[0]
    assert faulted.drop.returncode == 0, faulted.drop.stdout + faulted.drop.stderr
    clean, left = mcons(root, root / "build/gds" / f"{cell}.gds", faulted.gds)
    assert clean - left == 1, (clean, left)

    # the .mag keeps both cuts, so a report of the .mag alone still passes
    assert faulted.mag.read_bytes() == (root / "build/mag" / f"{cell}.mag").read_bytes()
    mag = run([girdcheck, "contacts", "--template", "template/gird.toml", faulted.mag], cwd=root)
    assert mag.returncode == 0, mag.stdout + mag.stderr

    checked = faulted.contacts
    assert checked.run.returncode == 1, checked.output
    failed = [line for line in checked.run.stdout.splitlines() if ": one cut where two fit: " in line]
    assert [line.split(":")[0] for line in failed] == [cell], checked.run.stdout
    assert failed[0].startswith(f"{cell}: one cut where two fit: mcon at "), failed
    assert checked.report[cell]["mcon"]["single_where_two_fit"] == 1
    assert checked.run.stdout.splitlines()[-1] == "contacts: FAIL"


@pytest.mark.parametrize("removed", [["gird_tap_1"], ["gird_inv_2", "gird_fill_1"]], ids=["one", "two"])
def test_missing_layouts(root, girdcheck, cells, tmp_path, removed):
    folder = project(root, tmp_path, [cell for cell in cells if cell not in removed])
    stderr = refused(gds_check(root, girdcheck, folder))
    for cell in removed:
        assert f"{cell}: layout build/gds/{cell}.gds is missing" in stderr
    assert f"{len(removed)} of {len(cells)} cells have no layout" in stderr


def garbled(gds):
    gds.write_text("not a GDS stream\n")


def other_name(gds):
    shutil.copy(gds.with_name("gird_fill_1.gds"), gds)


def cut_short(gds):
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])


@pytest.mark.parametrize("damage, message", [
    pytest.param(garbled, "readback.tcl: build/gds/gird_inv_2.gds defines no cell\n", id="garbled"),
    pytest.param(other_name, "readback.tcl: build/gds/gird_inv_2.gds defines no cell gird_inv_2, only gird_fill_1",
                 id="other_name"),
    pytest.param(cut_short, 'Magic: Error while reading cell "gird_inv_2"', id="cut_short"),
])
def test_bad_gds(root, girdcheck, cells, tmp_path, damage, message):
    folder = project(root, tmp_path, cells)
    damage(folder / "build/gds/gird_inv_2.gds")
    assert message in refused(gds_check(root, girdcheck, folder))


def test_cell_entries(root, girdcheck, tmp_path):
    config = CASES / "cell_entries.toml"
    folder = project(root, tmp_path, ["gird_inv_2", "gird_tap_1"], config)
    (folder / "build/other").mkdir()
    shutil.copy(root / "build/gds/gird_fill_1.gds", folder / "build/other")
    checked = gds_check(root, girdcheck, folder, config=config)
    assert checked.run.returncode == 0, checked.output
    assert sorted(checked.report) == ["gird_fill_1", "gird_inv_2", "gird_tap_1"]

    (folder / "build/gds/gird_tap_1.gds").unlink()
    stderr = refused(gds_check(root, girdcheck, folder, config=config))
    assert "gird_tap_1: layout build/gds/gird_tap_1.gds is missing" in stderr


def test_layout_not_gds(root, girdcheck, tmp_path):
    config = CASES / "not_gds.toml"
    folder = project(root, tmp_path, ["gird_inv_2", "gird_tap_1"], config)
    stderr = refused(gds_check(root, girdcheck, folder, config=config))
    assert "gird_tap_1: layout build/mag/gird_tap_1.mag is not a .gds" in stderr


@pytest.mark.parametrize("tool, message", [
    ("girdcheck", "build/girdgen/absent is missing"),
    ("magic", "magic is not on PATH"),
], ids=["girdcheck", "magic"])
def test_missing_tool(root, girdcheck, cells, tmp_path, tool, message):
    folder = project(root, tmp_path / "project", cells)
    if tool == "girdcheck":
        checked = gds_check(root, folder / "build/girdgen/absent", folder)
    else:
        (tmp_path / "bin").mkdir()
        checked = gds_check(root, girdcheck, folder, env={**os.environ, "PATH": str(tmp_path / "bin")})
    assert message in refused(checked, status=2)


def test_magic_writes_nothing(root, girdcheck, cells, tmp_path):
    # a magic that exits 0 at once, beside the views of an earlier run
    folder = project(root, tmp_path / "project", cells)
    (folder / "out/contacts").mkdir(parents=True)
    for cell in cells:
        shutil.copy(root / "build/mag" / f"{cell}.mag", folder / "out/contacts")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\nexit 0\n")
    (tools / "magic").chmod(0o755)

    path = f"{tools}{os.pathsep}{os.environ['PATH']}"
    checked = gds_check(root, girdcheck, folder, env={**os.environ, "PATH": path})
    stderr = refused(checked)
    for cell in cells:
        assert f"Magic wrote no out/contacts/{cell}.mag" in stderr
