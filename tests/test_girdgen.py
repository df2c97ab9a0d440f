import json
import re
import tomllib
from pathlib import Path

import pytest

CASES = Path("tests/cases/girdgen")
FLAT = CASES / "flat.toml"
MESSAGE = re.compile(r"girdgen: (.+):(\d+): (.+)")
BBOX = re.compile(r"^string FIXED_BBOX 0 0 (\d+) (\d+)$", re.M)
REPORT_KEYS = {"cell", "sites", "width_um", "area_um2", "transistors", "kit_cell",
               "kit_sites", "z3_version", "stages"}


def refusal(run):
    assert run.returncode == 2, run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    match = MESSAGE.fullmatch(lines[0])
    assert match, lines[0]
    assert run.written == []
    return Path(match[1]), int(match[2]), match[3]


def check_written(run, root):
    assert run.returncode == 0, run.stderr
    template = tomllib.loads((root / "template/gird.toml").read_text())
    units = round(1 / template["grid"])
    report = json.loads(run.report.read_text())
    assert REPORT_KEYS <= report.keys()
    assert report["cell"] == run.cell
    for stage in report["stages"]:
        assert {"name", "rlimit", "rlimit_used", "result"} <= stage.keys()
        assert stage["result"] == ("probe" if stage["name"] == "general" else "optimal"), stage

    text = run.mag.read_text()
    assert text.splitlines()[0] == "magic"
    assert "string LEFsite gird" in text.splitlines()
    bbox = BBOX.search(text)
    assert bbox, f"{run.mag} has no FIXED_BBOX"
    width, height = (int(value) for value in bbox.groups())
    assert width == round(report["sites"] * template["site_size"]["width"] * units)
    assert height == round(template["site_size"]["height"] * units)
    return report


# bad schematics
@pytest.mark.parametrize("case, line, words", [
    ("bad_model", 4, "unknown device"),
    ("bad_m", 4, "m= is not supported"),
    ("bad_nf", 4, "nf= is not supported"),
    ("no_vpb", 2, "missing"),
    ("port_twice", 2, "twice"),
    ("bad_number", 4, "bad number"),
    ("bad_length", 4, "l must be 0.15"),
    ("m_after_continued", 5, "m= is not supported"),
])
def test_bad_schematic(generate, root, case, line, words):
    path, number, reason = refusal(generate(root / CASES / case, settings=root / FLAT))
    assert path.parts[-2:] == (case, f"{case}.spice")
    assert number == line
    assert words in reason


@pytest.mark.parametrize("case, line", [("unknown_key", 2), ("unknown_rlimit_key", 7)])
def test_unknown_settings_key(generate, root, case, line):
    path, number, reason = refusal(generate(root / CASES / case))
    assert path.parts[-2:] == (case, f"{case}.toml")
    assert number == line
    assert "unknown key" in reason


# fixed placements, asked of gird_inv_2
@pytest.mark.parametrize("case, line, words", [
    ("unknown_device", 16, "names XP9, which the schematic does not hold"),
    ("beyond", 13, "column 3 of XP1 lies beyond the 3 columns of 5 sites"),
    ("no_column", 13, "fixed.devices.XP1 has no column"),
    ("first_empty", 8, "leaves column 0 empty"),
    ("missing_device", 8, "has no place for XN1"),
])
def test_bad_fixed_placement(generate, root, case, line, words):
    settings = root / CASES / "fixed" / f"{case}.toml"
    path, number, reason = refusal(generate(root / "cells/gird_inv_2", settings=settings))
    assert path.name == "gird_inv_2.toml"
    assert number == line
    assert words in reason


def test_unknown_kit_cell(generate, root):
    path, number, reason = refusal(generate(root / CASES / "unknown_kit_cell"))
    assert path.name == "sky130_fd_sc_hd.lef"
    assert "not in the kit's LEF" in reason


@pytest.mark.parametrize("case, missing", [("no_toml", "no_toml.toml"),
                                           ("no_spice", "no_spice.spice"),
                                           ("no_verilog", "no_verilog.v")])
def test_missing_cell_file(generate, root, case, missing):
    path, number, reason = refusal(generate(root / CASES / case))
    assert path.parts[-2:] == (case, missing)
    assert number == 0
    assert "cannot read" in reason


def test_undeclared_port(generate, root):
    path, number, reason = refusal(generate(root / CASES / "undeclared_port"))
    assert path.parts[-2:] == ("undeclared_port", "undeclared_port.v")
    assert number == 2
    assert reason == "port VNB of the schematic has no direction in the Verilog model"


def test_missing_template(generate, root, tmp_path):
    absent = tmp_path / "absent.toml"
    path, number, reason = refusal(generate(root / "cells/gird_inv_2", template=absent))
    assert path.name == "absent.toml"
    assert number == 0
    assert "cannot read" in reason


# model and width pairing
@pytest.mark.parametrize("case, line", [
    ("pair_special_0355", 4),
    ("pair_nfet_036", 4),
    ("pair_nfet_0415", 4),
    ("pair_special_042", 4),
    ("pair_pfet_0415", 3),
])
def test_pairing_refused(generate, root, case, line):
    path, number, reason = refusal(generate(root / CASES / case, settings=root / FLAT))
    assert path.parts[-2:] == (case, f"{case}.spice")
    assert number == line
    assert "needs w" in reason


@pytest.mark.parametrize("case", ["pair_special_036", "pair_special_0415", "pair_nfet_042",
                                  "continued"])
def test_accepted(generate, root, case):
    report = check_written(generate(root / CASES / case, settings=root / FLAT), root)
    assert report["transistors"] == 2


# solver limits
# the margin stage's rlimit holds its proof but not the preference among equal layouts that follows,
# so the layout of the proof is drawn
def test_preference_out_of_rlimit(generate, root):
    run = generate(root / CASES / "short_preference")
    report = check_written(run, root)
    answers = [(check["stage"], check["answer"]) for check in report["checks"]]
    assert answers[-2:] == [("margin", "sat"), ("margin", "unknown")], answers
    assert report["sites"] == 5


@pytest.mark.parametrize("case, stage", [("tiny_rlimit", "contacts"), ("tiny_margin", "margin")])
def test_rlimit_reached(generate, root, case, stage):
    run = generate(root / CASES / case)
    assert run.returncode == 3, run.stderr
    assert f"girdgen: {case}: stage {stage}: rlimit 1000 reached" in run.stderr
    assert run.written == []


def test_no_room(generate, root, tmp_path):
    text, count = re.subn(r"(?m)^max_sites = \d+$", "max_sites = 2",
                          (root / "template/gird.toml").read_text())
    assert count == 1
    template = tmp_path / "gird.toml"
    template.write_text(text)

    run = generate(root / "cells/gird_inv_2", template=template)
    assert run.returncode == 3, run.stderr
    assert "girdgen: gird_inv_2: stage placement:" in run.stderr
    assert "at least 4 sites, beyond the cell limit of 2 sites" in run.stderr
    assert run.written == []


def test_placement_rlimit_reached(generate, root):
    run = generate(root / CASES / "tiny_placement")
    assert run.returncode == 3, run.stderr
    assert "girdgen: tiny_placement: stage placement: rlimit 100 reached" in run.stderr
    assert run.written == []


def test_flat_cell_one_site_past_the_limit(generate, root):
    # 55 columns need 2 x 0.31 + 55 x 0.49 + 54 x 0.02 = 28.65 um, 62.3 sites
    run = generate(root / CASES / "nand55")
    assert run.returncode == 3, run.stderr
    assert run.stderr.strip() == ("girdgen: nand55: stage placement: the devices need at least 63 sites, "
                                  "beyond the cell limit of 62 sites")
    assert run.written == []


# cell limit of 62 sites
def test_tap_at_cell_limit(generate, root):
    report = check_written(generate(root / CASES / "tap_62"), root)
    assert report["sites"] == 62


def test_tap_over_cell_limit(generate, root):
    run = generate(root / CASES / "tap_63")
    assert run.returncode == 3, run.stderr
    assert run.stderr.strip() == "girdgen: tap_63: stage width: 63 sites exceed the cell limit of 62 sites"
    assert run.written == []


# library cells
@pytest.fixture(scope="module")
def inv2(generate, root):
    return generate(root / "cells/gird_inv_2")


def test_inv2_width(inv2, root):
    report = check_written(inv2, root)
    # the general model's rlimit caps each probe on its own, so it is no budget to keep headroom in
    for stage in report["stages"]:
        if stage["name"] != "general":
            assert stage["rlimit"] >= 2 * stage["rlimit_used"], stage
    hand = tomllib.loads((root / "tests/cases/inv2_width.toml").read_text())
    # the objectives only add constraints, so the width alone is a lower bound
    assert report["sites"] >= hand["sites"]
    assert report["sites"] == hand["sites_with_objectives"]
    assert report["transistors"] == 4
    # the kit's inverter is 1.38 um wide in its LEF, three sites of 0.46
    assert report["kit_sites"] == 3
    assert report["area_um2"] == pytest.approx(5 * 0.46 * 5.44)


def test_inv2_repeatable(inv2, generate, root):
    again = generate(root / "cells/gird_inv_2")
    assert again.returncode == 0, again.stderr
    assert again.mag.read_bytes() == inv2.mag.read_bytes()


@pytest.mark.parametrize("cell", ["gird_tap_1", "gird_fill_1"])
def test_tap_and_fill(generate, root, cell):
    report = check_written(generate(root / "cells" / cell), root)
    settings = tomllib.loads((root / "cells" / cell / f"{cell}.toml").read_text())
    assert report["sites"] == settings["sites"]


# least widths worked by hand in tests/cases/gen/hand_widths.toml
HAND = tomllib.loads((Path(__file__).parent / "cases/gen/hand_widths.toml").read_text())


@pytest.mark.parametrize("case", sorted(HAND))
def test_hand_width(root, case):
    # the hand counts are of the width model alone, which the Catch2 tests hold exactly; the
    # objectives only add constraints, so they can only widen the cell, drawn here by make cases
    path = root / "build/cases/gen" / f"{case}.json"
    if not path.is_file():
        pytest.fail(f"{case} is not built: run make cases", pytrace=False)
    report = json.loads(path.read_text())
    assert report["transistors"] == HAND[case]["transistors"]
    assert report["sites"] >= HAND[case]["sites"]
