import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CELL = "gird_dr1inv_1"
VDD = 1.8
NETS = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}

DECK = """\
{cell} output levels, written by tests/test_dr1_device.py
.lib "{models}" tt
.include "{netlist}"
VDD vpwr 0 {vdd}
VA a 0 0
XDUT {nodes} {cell}
.control
set num_threads=1
dc VA 0 {vdd} {vdd}
let y_at_a_low = v(y)[0]
let y_at_a_high = v(y)[1]
print y_at_a_low y_at_a_high
.endc
.end
"""


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          **options)


def special_widths(netlist):
    widths = []
    for line in netlist.splitlines():
        if "sky130_fd_pr__special_nfet_01v8" in line.split():
            width = re.search(r"\bw=(\S+)", line)
            assert width, line
            widths.append(float(width[1]))
    return widths


def test_dr1_device(generate, root, tmp_path):
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    assert pdk.name, "PDK_ROOT is not set"

    # layout
    generated = generate(root / "tests/cases/dr1" / CELL)
    assert generated.returncode == 0, generated.stderr
    assert re.search(r"^string FIXED_BBOX 0 0 \d+ \d+$", generated.mag.read_text(), re.M)

    # gds
    gds = root / "build/test-dr1/gds"
    lef = root / "build/test-dr1/lef"
    for folder in (gds, lef):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    views = run(["magic", "-dnull", "-noconsole", "-rcfile",
                 pdk / "sky130A/libs.tech/magic/sky130A.magicrc", "scripts/magic/views.tcl"],
                cwd=root, env={**os.environ, "GIRD_CELL": CELL,
                               "GIRD_MAG_DIR": str(generated.mag.parent),
                               "GIRD_GDS_DIR": str(gds), "GIRD_LEF_DIR": str(lef)})
    assert (gds / f"{CELL}.gds").is_file(), views.stdout + views.stderr

    # extraction
    netlist = root / "build/extracted" / f"{CELL}.spice"
    netlist.unlink(missing_ok=True)
    extract = run(["signoff", "extract", "tests/cases/dr1/signoff.toml"], cwd=root)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    text = netlist.read_text()
    assert special_widths(text) == [pytest.approx(0.36)], text

    # lvs of the same layout against its schematic
    lvs = run(["signoff", "run", "tests/cases/dr1/signoff.toml", "--only", "lvs"], cwd=root)
    assert lvs.returncode == 0, lvs.stdout + lvs.stderr
    assert re.search(r"^PASS\s+lvs\b", lvs.stdout, re.M), lvs.stdout

    # output levels
    subckt = re.search(rf"^\.subckt\s+{CELL}\s+(.+)$", text, re.M | re.I)
    assert subckt, text
    ports = subckt[1].split()
    deck = tmp_path / "levels.sp"
    deck.write_text(DECK.format(cell=CELL, vdd=VDD, netlist=netlist,
                                models=pdk / "sky130A/libs.tech/combined/sky130.lib.spice",
                                nodes=" ".join(NETS[port] for port in ports)))
    simulation = run(["ngspice", "-b", deck.name], cwd=tmp_path)
    output = simulation.stdout + simulation.stderr
    assert "could not find a valid modelname" not in output
    assert simulation.returncode == 0, output

    levels = {name: float(value)
              for name, value in re.findall(r"^(y_at_a_\w+) = (\S+)$", output, re.M)}
    assert levels.keys() == {"y_at_a_low", "y_at_a_high"}, output
    assert levels["y_at_a_low"] >= 0.9 * VDD
    assert levels["y_at_a_high"] <= 0.1 * VDD
