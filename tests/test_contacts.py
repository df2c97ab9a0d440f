import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path("tests/cases/contacts")
TEMPLATE = Path("template/gird.toml")
ROW = re.compile(r"^  (diff|poly|mcon) +\((\S+), (\S+)\) +(\d+)  (side|stack|no) +(.+)$", re.M)
MESSAGE = re.compile(r"girdcheck: (.+):(\d+): (.+)")


def contacts(root, girdcheck, *files, extra=()):
    command = [girdcheck, "contacts", "--template", TEMPLATE, *extra, *files]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def rows(run):
    """Kind, first cut, cuts, the form of a second cut that fits and verdict of every connection."""
    return [(kind, (float(x), float(y)), int(cuts), form, verdict)
            for kind, x, y, cuts, form, verdict in ROW.findall(run.stdout)]


def refusal(run):
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    match = MESSAGE.fullmatch(lines[0])
    assert match, lines[0]
    assert "contacts: PASS" not in run.stdout
    return Path(match[1]), int(match[2]), match[3]


def test_room_beside_a_tight_pad(root, girdcheck):
    # li1 drawn on the cut and met1 at its enclosures, grown into the room to the right
    run = contacts(root, girdcheck, CASES / "mcon_room.mag")
    assert run.returncode == 1, run.stdout + run.stderr
    assert rows(run) == [("mcon", (0.5, 0.5), 1, "side", "one cut where two fit")]
    assert "mcon_room: one cut where two fit: mcon at (0.500, 0.500)" in run.stdout
    assert run.stdout.splitlines()[-1] == "contacts: FAIL"


# growth stopped 5 nm short of the room the form needs passes, the exact room fails
@pytest.mark.parametrize("case, kind, first, form", [
    ("mcon", "mcon", (0.5, 0.5), "side"),        # another net's li1 0.165 and 0.17 (li.3) from the second cut
    ("metal1", "mcon", (0.5, 0.5), "side"),      # another net's met1 0.135 and 0.14 (m1.2) past m1.4 of it
    ("mcon_top", "mcon", (0.5, 0.5), "stack"),   # cell top 1.36 and 1.365, met1 held 0.07 inside it
    ("diff", "diff", (0.645, 0.625), "stack"),   # diffusion 0.585 and 0.59 high, which never grows
    ("poly", "poly", (0.585, 0.3), "stack"),     # another net's poly 0.205 and 0.21 (poly.2) past licon.8
])
def test_limit(root, girdcheck, case, kind, first, form):
    short = contacts(root, girdcheck, CASES / f"{case}_short.mag")
    assert short.returncode == 0, short.stdout + short.stderr
    assert rows(short) == [(kind, first, 1, "no", "single, one fits")]
    assert short.stdout.splitlines()[-1] == "contacts: PASS"

    exact = contacts(root, girdcheck, CASES / f"{case}_exact.mag")
    assert exact.returncode == 1, exact.stdout + exact.stderr
    assert rows(exact) == [(kind, first, 1, form, "one cut where two fit")]
    assert f"{case}_exact: one cut where two fit: {kind} at ({first[0]:.3f}, {first[1]:.3f})" in exact.stdout
    assert exact.stdout.splitlines()[-1] == "contacts: FAIL"


# keep-outs of the second cut one step inside and at their distance
@pytest.mark.parametrize("inside, at, kind, form", [
    ("diff_gate_short", "diff_gate_fit", "diff", "side"),            # licon.11 0.055 from the gate
    ("poly_pdiff_short", "poly_pdiff_fit", "poly", "stack"),         # licon.9 0.235 from p diffusion
    ("poly_ndiff_short", "poly_ndiff_fit", "poly", "stack"),         # licon.14 0.19 from n diffusion
    ("mcon_neighbour_short", "mcon_neighbour_fit", "mcon", "side"),  # ct.2 0.19 from a cut of its own net
])
def test_keep_out(root, girdcheck, inside, at, kind, form):
    blocked = contacts(root, girdcheck, CASES / f"{inside}.mag")
    assert blocked.returncode == 0, blocked.stdout + blocked.stderr
    assert [row[3] for row in rows(blocked) if row[0] == kind][0] == "no"

    free = contacts(root, girdcheck, CASES / f"{at}.mag")
    assert free.returncode == 1, free.stdout + free.stderr
    assert [row[3] for row in rows(free) if row[0] == kind][0] == form


# only the template's forms count, and diffusion never grows
@pytest.mark.parametrize("case, expected", [
    ("mcon_diagonal", ("mcon", (0.5, 0.5), 1, "no", "single, one fits")),   # room diagonally or 0.36 up
    ("diff_narrow", ("diff", (0.645, 0.71), 1, "no", "single, one fits")),  # 0.42 high, a gate beside
    ("poly_room", ("poly", (0.585, 0.3), 1, "stack", "one cut where two fit")),
])
def test_forms(root, girdcheck, case, expected):
    run = contacts(root, girdcheck, CASES / f"{case}.mag")
    assert run.returncode == (1 if expected[3] != "no" else 0), run.stdout + run.stderr
    assert rows(run) == [expected]


@pytest.mark.parametrize("case, expected", [
    ("unequal_ab", [("mcon", (0.5, 0.5), 1, "side", "one cut where two fit"),
                    ("mcon", (3.0, 0.5), 1, "no", "single, one fits")]),
    ("unequal_ba", [("mcon", (1.0, 0.5), 1, "no", "single, one fits"),
                    ("mcon", (3.5, 0.5), 1, "side", "one cut where two fit")]),
])
def test_room_and_boxed_in(root, girdcheck, tmp_path, case, expected):
    out = tmp_path / "contacts.json"
    run = contacts(root, girdcheck, CASES / f"{case}.mag", extra=("--json", out))
    assert run.returncode == 1, run.stdout + run.stderr
    assert rows(run) == expected
    assert f"{case}: 2 connections, 0 with two or more cuts, 1 single where two fit " \
           "(diff 0/0, poly 0/0, mcon 0/2)" in run.stdout
    failed = [x for _, (x, _), _, form, _ in expected if form != "no"]
    assert re.findall(rf"^{case}: one cut where two fit: mcon at \((\S+), ", run.stdout, re.M) == \
           [f"{x:.3f}" for x in failed]
    assert json.loads(out.read_text())[case]["mcon"] == {
        "connections": 2, "with_two": 0, "single_where_two_fit": 1, "single_where_one_fits": 1}


# an overlap that reaches the bottom or top edge of the cell is a rail and is judged as drawn
@pytest.mark.parametrize("case, expected, code", [
    ("rail_edge", [("mcon", (0.5, 0.085), 1, "no", "single, one fits")], 0),
    ("rail_above", [("mcon", (0.5, 0.09), 1, "stack", "one cut where two fit")], 1),
])
def test_rail_edge(root, girdcheck, case, expected, code):
    run = contacts(root, girdcheck, CASES / f"{case}.mag")
    assert run.returncode == code, run.stdout + run.stderr
    assert rows(run) == expected


def test_fill_rails(root, girdcheck):
    run = contacts(root, girdcheck, Path("mag/gird_fill_1.mag"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert rows(run) == [("mcon", (0.23, 0.0), 1, "no", "single, one fits"),
                         ("mcon", (0.23, 5.44), 1, "no", "single, one fits")]
    assert run.stdout.splitlines()[-1] == "contacts: PASS"


def test_no_gate(root, girdcheck):
    run = contacts(root, girdcheck, CASES / "mcon_exact.mag", extra=("--no-gate",))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "mcon_exact: one cut where two fit: mcon at (0.500, 0.500)" in run.stdout


@pytest.mark.parametrize("case, line, words", [
    ("garbled", 7, "expected rect"),
    ("hierarchical", 7, "flat layout"),
    ("nokit", 2, "not sky130A"),
    ("magscale", 3, "magscale must be 1 2"),
    ("unknown_layer", 7, "unknown layer metal9"),
    ("no_end", 12, "without << end >>"),
    ("small_cut", 8, "smaller than one cut"),
    ("no_bbox", 0, "no FIXED_BBOX"),
    ("bbox_garbled", 0, "garbled FIXED_BBOX"),
    ("absent", 0, "cannot read"),
])
def test_bad_input(root, girdcheck, case, line, words):
    path, number, reason = refusal(contacts(root, girdcheck, CASES / f"{case}.mag"))
    assert path == CASES / f"{case}.mag"
    assert number == line
    assert words in reason


@pytest.mark.parametrize("extra", [(), ("--no-gate",)])
def test_bad_input_among_good(root, girdcheck, tmp_path, extra):
    out = tmp_path / "contacts.json"
    run = contacts(root, girdcheck, CASES / "mcon_short.mag", CASES / "garbled.mag",
                   extra=("--json", out, *extra))
    path, _, _ = refusal(run)
    assert path == CASES / "garbled.mag"
    assert not out.exists()


def test_tap_hand_count(root, girdcheck, tmp_path):
    # gird_tap_1: each tie is one diffusion to li1 connection with two contacts 0.37 apart on
    # track 2 or 13, and each rail is one li1 to met1 connection with an mcon in each site
    out = tmp_path / "contacts.json"
    run = contacts(root, girdcheck, Path("mag/gird_tap_1.mag"), extra=("--json", out))
    assert run.returncode == 0, run.stdout + run.stderr
    assert rows(run) == [
        ("diff", (0.275, 0.85), 2, "side", "two or more"),
        ("diff", (0.275, 4.59), 2, "side", "two or more"),
        ("mcon", (0.23, 0.0), 2, "side", "two or more"),
        ("mcon", (0.23, 5.44), 2, "side", "two or more"),
    ]
    tally = json.loads(out.read_text())["gird_tap_1"]
    assert tally == {
        "diff": {"connections": 2, "with_two": 2, "single_where_two_fit": 0, "single_where_one_fits": 0},
        "poly": {"connections": 0, "with_two": 0, "single_where_two_fit": 0, "single_where_one_fits": 0},
        "mcon": {"connections": 2, "with_two": 2, "single_where_two_fit": 0, "single_where_one_fits": 0},
    }
    assert run.stdout.splitlines()[-1] == "contacts: PASS"


def kit_report(root, girdcheck, tmp_path, layouts):
    mag = tmp_path / "mag"
    mag.mkdir()
    for name, source in layouts.items():
        shutil.copy(root / source, mag / f"{name}.mag")
    out = tmp_path / "contacts-kit.md"
    command = [sys.executable, "scripts/contacts_kit.py", "--girdcheck", girdcheck, "--template", TEMPLATE,
               "--mag", mag, "--out", out]
    run = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return run, out


def test_kit_report(root, girdcheck, tmp_path):
    # the comparison never gates, so a cut with room is reported and the script passes
    run, out = kit_report(root, girdcheck, tmp_path, {"gird_tap_1": "mag/gird_tap_1.mag",
                                                      "gird_room_1": CASES / "mcon_room.mag",
                                                      "gird_boxed_1": CASES / "mcon_short.mag"})
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "<!-- written by scripts/contacts_kit.py; do not edit -->"
    assert any("`make contacts-kit`" in line for line in lines)
    table = [line for line in lines if line.startswith("| ")]
    assert len(table) == 1 + 8 + 3 + 1 + 2
    assert table[1].startswith("| sky130_fd_sc_hd__inv_2 | ")
    assert table[9:12] == ["| gird_boxed_1 | 1 | 1 | 0 | 0 | 0 | 0 | 1 |",
                           "| gird_room_1 | 1 | 1 | 0 | 0 | 0 | 1 | 0 |",
                           "| gird_tap_1 | 4 | 8 | 4 | 0 | 0 | 0 | 0 |"]
    assert table[13].startswith("| sky130_fd_sc_hd, 8 cells | ")
    assert table[14] == "| GIRD, 3 cells | 6 | 10 | 4 | 0 | 0 | 1 | 1 |"


@pytest.mark.parametrize("layouts, tool", [
    ({}, None),
    ({"gird_bad_1": CASES / "garbled.mag"}, None),
    ({"gird_tap_1": "mag/gird_tap_1.mag"}, "build/girdgen/absent"),
])
def test_kit_report_bad_input(root, girdcheck, tmp_path, layouts, tool):
    run, out = kit_report(root, tool or girdcheck, tmp_path, layouts)
    assert run.returncode == 2, run.stdout + run.stderr
    assert "contacts_kit: " in run.stderr
    assert not out.exists()
