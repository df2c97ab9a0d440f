import os
import re
import subprocess
from pathlib import Path

import pytest

CELL = "gird_ptpass_1"
CASE = Path("tests/cases/port_directions") / CELL
MAG_CLASS = {"A": "input", "S": "input", "Y": "output", "VGND": "bidirectional",
             "VNB": "bidirectional", "VPB": "bidirectional", "VPWR": "bidirectional"}
LEF_DIRECTION = {"A": "INPUT", "S": "INPUT", "Y": "OUTPUT", "VGND": "INOUT", "VNB": "INOUT",
                 "VPB": "INOUT", "VPWR": "INOUT"}


def gate_nets(spice):
    nets = set()
    for line in spice.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nets.add(words[2])
    return nets


def mag_classes(text):
    classes = {}
    lines = text.splitlines()
    for label, port in zip(lines, lines[1:]):
        if label.startswith("flabel ") and port.startswith("port "):
            classes[label.split()[-1]] = port.split()[4]
    return classes


def lef_directions(text):
    directions = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        direction = re.search(r"^    DIRECTION (\S+) ;$", body, re.M)
        assert direction, f"PIN {name} has no DIRECTION"
        directions[name] = direction[1]
    return directions


def test_pass_gate_input(generate, root, tmp_path):
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    assert pdk.name, "PDK_ROOT is not set"

    # A must reach diffusion only, or the case proves nothing
    assert "A" not in gate_nets((root / CASE / f"{CELL}.spice").read_text())

    # layout
    generated = generate(root / CASE)
    assert generated.returncode == 0, generated.stderr
    assert mag_classes(generated.mag.read_text()) == MAG_CLASS

    # lef, as the Makefile writes it
    work = tmp_path / "views"
    (work / "build/mag").mkdir(parents=True)
    (work / "build/mag" / f"{CELL}.mag").write_bytes(generated.mag.read_bytes())
    env = {key: value for key, value in os.environ.items() if not key.startswith("GIRD_")}
    views = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                            pdk / "sky130A/libs.tech/magic/sky130A.magicrc",
                            root / "scripts/magic/views.tcl"],
                           cwd=work, env={**env, "GIRD_CELL": CELL}, capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
    lef = work / "build/lef" / f"{CELL}.lef"
    assert lef.is_file(), views.stdout + views.stderr
    assert (work / "build/gds" / f"{CELL}.gds").is_file(), views.stdout + views.stderr
    assert lef_directions(lef.read_text()) == LEF_DIRECTION


# every input of the pass-device cells touches diffusion, and each must still be an INPUT
@pytest.mark.parametrize("cell, inputs, outputs", [("gird_xnx2_1", ["A", "B"], ["X", "XN"]),
                                                   ("gird_mux2_1", ["A0", "A1", "S"], ["Y"])])
def test_library_pass_inputs(root, cell, inputs, outputs):
    lef = root / "build/lef" / f"{cell}.lef"
    if not lef.is_file():
        pytest.fail(f"{lef} is missing: run make views", pytrace=False)
    spice = (root / "cells" / cell / f"{cell}.spice").read_text()
    diffusion = {word for line in spice.splitlines() if line.startswith("X") for word in (line.split()[1], line.split()[3])}
    assert set(inputs) & diffusion
    supplies = {"VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
    expected = {**{pin: "INPUT" for pin in inputs}, **{pin: "OUTPUT" for pin in outputs}, **supplies}
    assert lef_directions(lef.read_text()) == expected
