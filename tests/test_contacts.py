import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path("tests/cases/contacts")
TEMPLATE = Path("template/gird.toml")
ROW = re.compile(r"^  (diff|poly|mcon) +\((\S+), (\S+)\) +(\d+)  (yes|no) +(.+)$", re.M)
MESSAGE = re.compile(r"girdcheck: (.+):(\d+): (.+)")


def contacts(root, girdcheck, *files, extra=()):
    command = [girdcheck, "contacts", "--template", TEMPLATE, *extra, *files]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def rows(run):
    """Kind, first cut, cuts, two fit and verdict of every connection, in the printed order."""
    return [(kind, (float(x), float(y)), int(cuts), fit == "yes", verdict)
            for kind, x, y, cuts, fit, verdict in ROW.findall(run.stdout)]


def refusal(run):
    assert run.returncode == 2, run.stdout + run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    match = MESSAGE.fullmatch(lines[0])
    assert match, lines[0]
    assert "contacts: PASS" not in run.stdout
    return Path(match[1]), int(match[2]), match[3]


# a connection one step short of two cuts passes, the exact fit fails
@pytest.mark.parametrize("case, kind, first", [
    ("mcon", "mcon", (0.085, 0.085)),       # li1 overlap 0.525 and 0.53 long
    ("metal1", "mcon", (0.145, 0.115)),     # met1 0.645 and 0.65 long, m1.5 at its ends
    ("diff", "diff", (0.145, 0.125)),       # diffusion 0.585 and 0.59 high, two stacked
    ("poly", "poly", (0.135, 0.165)),       # poly 0.605 and 0.61 long, licon.8a above and below
])
def test_limit(root, girdcheck, case, kind, first):
    short = contacts(root, girdcheck, CASES / f"{case}_short.mag")
    assert short.returncode == 0, short.stdout + short.stderr
    assert rows(short) == [(kind, first, 1, False, "single, one fits")]
    assert short.stdout.splitlines()[-1] == "contacts: PASS"

    exact = contacts(root, girdcheck, CASES / f"{case}_exact.mag")
    assert exact.returncode == 1, exact.stdout + exact.stderr
    assert rows(exact) == [(kind, first, 1, True, "one cut where two fit")]
    assert f"{case}_exact: one cut where two fit: {kind} at ({first[0]:.3f}, {first[1]:.3f})" in exact.stdout
    assert exact.stdout.splitlines()[-1] == "contacts: FAIL"


# keep-outs one step inside and at their distance
@pytest.mark.parametrize("inside, at, kind", [
    ("diff_gate_short", "diff_gate_fit", "diff"),        # licon.11 0.055 from the gate
    ("poly_pdiff_46", "poly_pdiff_47", "poly"),          # licon.9 0.235 from p diffusion
    ("poly_ndiff_37", "poly_ndiff_38", "poly"),          # licon.14 0.19 from n diffusion
    ("mcon_neighbour_37", "mcon_neighbour_38", "mcon"),  # ct.2 0.19 from another connection's cut
    ("mcon_diagonal_94", "mcon_diagonal_95", "mcon"),    # two cuts side by side corner to corner
])
def test_keep_out(root, girdcheck, inside, at, kind):
    blocked = contacts(root, girdcheck, CASES / f"{inside}.mag")
    assert blocked.returncode == 0, blocked.stdout + blocked.stderr
    assert [row[3] for row in rows(blocked) if row[0] == kind][0] is False

    free = contacts(root, girdcheck, CASES / f"{at}.mag")
    assert free.returncode == 1, free.stdout + free.stderr
    assert [row[3] for row in rows(free) if row[0] == kind][0] is True


@pytest.mark.parametrize("case, expected", [
    ("unequal_ab", [("mcon", (0.085, 0.085), 1, False, "single, one fits"),
                    ("mcon", (2.085, 0.085), 2, True, "two or more")]),
    ("unequal_ba", [("mcon", (0.085, 0.085), 2, True, "two or more"),
                    ("mcon", (2.085, 0.085), 1, False, "single, one fits")]),
])
def test_unequal_counts(root, girdcheck, tmp_path, case, expected):
    out = tmp_path / "contacts.json"
    run = contacts(root, girdcheck, CASES / f"{case}.mag", extra=("--json", out))
    assert run.returncode == 0, run.stdout + run.stderr
    assert rows(run) == expected
    assert f"{case}: 2 connections, 1 with two or more cuts, 0 single where two fit " \
           "(diff 0/0, poly 0/0, mcon 1/2)" in run.stdout
    assert json.loads(out.read_text())[case]["mcon"] == {
        "connections": 2, "with_two": 1, "single_where_two_fit": 0, "single_where_one_fits": 1}


def test_no_gate(root, girdcheck):
    run = contacts(root, girdcheck, CASES / "mcon_exact.mag", extra=("--no-gate",))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "mcon_exact: one cut where two fit: mcon at (0.085, 0.085)" in run.stdout


@pytest.mark.parametrize("case, line, words", [
    ("garbled", 7, "expected rect"),
    ("hierarchical", 7, "flat layout"),
    ("nokit", 2, "not sky130A"),
    ("magscale", 3, "magscale must be 1 2"),
    ("unknown_layer", 7, "unknown layer metal9"),
    ("no_end", 10, "without << end >>"),
    ("small_cut", 8, "smaller than one cut"),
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
    # gird_tap_1: each tie is one diffusion to li1 connection with two contacts 0.20 apart on
    # track 1 or 14, and each rail is one li1 to met1 connection with an mcon in each site
    out = tmp_path / "contacts.json"
    run = contacts(root, girdcheck, Path("mag/gird_tap_1.mag"), extra=("--json", out))
    assert run.returncode == 0, run.stdout + run.stderr
    assert rows(run) == [
        ("diff", (0.275, 0.51), 2, True, "two or more"),
        ("diff", (0.275, 4.93), 2, True, "two or more"),
        ("mcon", (0.23, 0.0), 2, True, "two or more"),
        ("mcon", (0.23, 5.44), 2, True, "two or more"),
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
    # the comparison never gates, so a fit failure is reported and the script passes
    run, out = kit_report(root, girdcheck, tmp_path, {"gird_tap_1": "mag/gird_tap_1.mag",
                                                      "gird_exact_1": CASES / "mcon_exact.mag"})
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "<!-- written by scripts/contacts_kit.py; do not edit -->"
    table = [line for line in lines if line.startswith("| ")]
    assert len(table) == 1 + 8 + 2
    assert table[1].startswith("| sky130_fd_sc_hd__inv_2 | ")
    assert "| gird_exact_1 | 1 | 0 | 1 | 0 | 0% | 0% |" in table
    assert "| gird_tap_1 | 4 | 4 | 0 | 0 | 100% | 100% |" in table


@pytest.mark.parametrize("layouts", [{}, {"gird_bad_1": CASES / "garbled.mag"}])
def test_kit_report_bad_input(root, girdcheck, tmp_path, layouts):
    run, out = kit_report(root, girdcheck, tmp_path, layouts)
    assert run.returncode == 2, run.stdout + run.stderr
    assert not out.exists()
