import json
import subprocess
import tomllib
from pathlib import Path

import pytest

TEMPLATE = Path("template/gird.toml")
KINDS = ("diff", "poly", "mcon")
COUNTS = ("connections", "with_two", "single_where_two_fit", "single_where_one_fits")
ROOT = Path(__file__).resolve().parent.parent
LIBRARY = sorted(path.name for path in ROOT.glob("cells/gird_*"))
MODULES = sorted(path.name for path in ROOT.glob("modules/gird_*"))
CASES = sorted(path.name for path in (ROOT / "tests/cases/gen").iterdir() if path.is_dir())
# cases that girdgen does not prove within their rlimit draw no layout to count; they are listed
# misses, and `make cases` skips them because each spends minutes before it stops
UNPROVEN = tomllib.loads((ROOT / "tests/cases/gen/unproven.toml").read_text())
FIXED = sorted(str(path.relative_to(ROOT / "tests/cases/gen")) for path in ROOT.glob("tests/cases/gen/*/placement_*.toml"))
# girdgen counts every single mcon as one where two fit, which the netlist bound of objective 1 holds
# at some width; in a fixed placement that misses objective 1 the report finds some of them boxed in
MCON_BOXED_IN = "girdgen takes every single mcon as one with room; the report finds two boxed in"


def measured(root, girdcheck, tmp_path, mag, gate=True):
    """The contact report and the margin figures of one layout, as girdcheck writes them."""
    figures = {}
    for check in ("contacts", "margins"):
        out = tmp_path / f"{check}.json"
        extra = [] if gate or check == "margins" else ["--no-gate"]
        run = subprocess.run([girdcheck, check, "--template", TEMPLATE, "--json", out, *extra, mag], cwd=root,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert run.returncode == 0, run.stdout + run.stderr
        figures[check] = json.loads(out.read_text())[mag.stem]
    return figures


def agree(report, figures):
    for kind in KINDS:
        for count in COUNTS:
            assert report["contacts"][kind][count] == figures["contacts"][kind][count], (kind, count)
    for layer, name in (("li1", "li1"), ("met1", "metal1")):
        for bucket in ("minimum", "relaxed"):
            assert report["spacings"][layer][bucket] == figures["margins"][name][bucket], (layer, bucket)

    # along x the template holds every other layer at the rule plus the margin
    for name, counts in figures["margins"].items():
        assert counts["below"] == 0, name
        if name not in ("li1", "metal1"):
            assert counts["minimum"] == 0, name


def reached(report):
    """Objective 1 at its bound: every connection that can take two contacts has two."""
    for kind in KINDS:
        counts = report["contacts"][kind]
        assert counts["single_where_two_fit"] == 0, kind
        assert counts["could_take_two"] == counts["with_two"], kind
        assert counts["with_two"] + counts["single_where_one_fits"] == counts["connections"], kind
    assert report["spacings"]["li1"]["minimum"] == 0 and report["spacings"]["met1"]["minimum"] == 0


def built(root, folder, cell, target):
    """girdgen's report and layout of a cell that make wrote under build/FOLDER."""
    report, mag = root / folder / "gen" / f"{cell}.json", root / folder / "mag" / f"{cell}.mag"
    if not report.is_file() or not mag.is_file():
        pytest.fail(f"{cell} is not built: run make {target}", pytrace=False)
    return json.loads(report.read_text()), mag


@pytest.mark.parametrize("cell", LIBRARY)
def test_library_cell_figures_agree(root, girdcheck, tmp_path, cell):
    report, mag = built(root, "build", cell, "gen")
    agree(report, measured(root, girdcheck, tmp_path, mag))
    reached(report)
    if report["stages"]:
        contacts = next(stage for stage in report["stages"] if stage["name"] == "contacts")
        assert contacts["value"] == sum(report["contacts"][kind]["with_two"] for kind in KINDS)


@pytest.mark.parametrize("module", MODULES)
def test_module_figures_agree(root, girdcheck, tmp_path, module):
    report, mag = built(root, "build/modules", module, "modules")
    agree(report, measured(root, girdcheck, tmp_path, mag))
    reached(report)


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(run=False, reason=UNPROVEN[case])) if case in UNPROVEN else case
    for case in CASES])
def test_case_figures_agree(root, girdcheck, tmp_path, case):
    report, mag = built(root, "build/cases", case, "cases")
    agree(report, measured(root, girdcheck, tmp_path, mag))
    reached(report)


@pytest.mark.parametrize("settings", [pytest.param(settings, marks=pytest.mark.xfail(strict=True, reason=MCON_BOXED_IN))
                                      for settings in FIXED])
def test_fixed_placement_figures_agree(generate, root, girdcheck, tmp_path, settings):
    # a fixed placement draws the layout with the most objectives it reaches, so only the counts agree
    case = root / "tests/cases/gen" / Path(settings).parent
    run = generate(case, settings=root / "tests/cases/gen" / settings)
    assert run.returncode == 0, run.stderr
    agree(json.loads(run.report.read_text()), measured(root, girdcheck, tmp_path, run.mag, gate=False))


def test_split_gate_counts(root, girdcheck, tmp_path):
    # the tristate case's enable pair stands in one split column: two gate connections of one cut
    # each, with no room for a second, beside the doubled pad of A
    report, mag = built(root, "build/cases", "gird_case_einv", "cases")
    assert report["contacts"]["poly"] == {"connections": 3, "could_take_two": 1, "with_two": 1,
                                          "single_where_two_fit": 0, "single_where_one_fits": 2}
    assert measured(root, girdcheck, tmp_path, mag)["contacts"]["poly"]["single_where_one_fits"] == 2
