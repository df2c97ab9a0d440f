import json
import subprocess
from pathlib import Path

import pytest

TEMPLATE = Path("template/gird.toml")
KINDS = ("diff", "poly", "mcon")
COUNTS = ("connections", "with_two", "single_where_two_fit", "single_where_one_fits")
LIBRARY = sorted(path.name for path in Path(__file__).resolve().parent.parent.glob("cells/gird_*"))
# the aoi21 case doubles its mcons both side by side and stacked; whether a case's layout faces li1
# of another net across a column is a property of its drawn layout
CASES = {"gird_case_nand2": False, "gird_case_oai21": True, "gird_case_aoi21": True}


def measured(root, girdcheck, tmp_path, mag):
    """The contact report and the margin figures of one layout, as girdcheck writes them."""
    figures = {}
    for check in ("contacts", "margins"):
        out = tmp_path / f"{check}.json"
        run = subprocess.run([girdcheck, check, "--template", TEMPLATE, "--json", out, mag], cwd=root,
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
        assert counts["minimum"] == 0 and counts["below"] == 0, name


def reached(report):
    """Objective 1 at its bound: every connection that can take two contacts has two."""
    for kind in KINDS:
        counts = report["contacts"][kind]
        assert counts["single_where_two_fit"] == 0, kind
        assert counts["could_take_two"] == counts["with_two"], kind
        assert counts["with_two"] + counts["single_where_one_fits"] == counts["connections"], kind
    assert report["spacings"]["li1"]["minimum"] == 0 and report["spacings"]["met1"]["minimum"] == 0


@pytest.mark.parametrize("cell", LIBRARY)
def test_library_cell_figures_agree(root, girdcheck, tmp_path, cell):
    report_path, mag = root / "build/gen" / f"{cell}.json", root / "build/mag" / f"{cell}.mag"
    if not report_path.is_file() or not mag.is_file():
        pytest.fail(f"{cell} is not built: run make gen", pytrace=False)
    report = json.loads(report_path.read_text())
    agree(report, measured(root, girdcheck, tmp_path, mag))
    reached(report)
    if report["stages"]:
        contacts = next(stage for stage in report["stages"] if stage["name"] == "contacts")
        assert contacts["value"] == sum(report["contacts"][kind]["with_two"] for kind in KINDS)


@pytest.mark.parametrize("case", sorted(CASES))
def test_case_figures_agree(generate, root, girdcheck, tmp_path, case):
    run = generate(root / "tests/cases/gen" / case)
    assert run.returncode == 0, run.stderr
    report = json.loads(run.report.read_text())
    figures = measured(root, girdcheck, tmp_path, run.mag)
    agree(report, figures)
    reached(report)

    # where the layout faces li1 of other nets across columns, the relaxed count is not empty
    assert (report["spacings"]["li1"]["relaxed"] > 0) == CASES[case]
