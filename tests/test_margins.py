import json
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path("tests/cases/margins")
TEMPLATE = Path("template/gird.toml")
LAYERS = ("diffusion", "poly", "licon", "li1", "mcon", "metal1")
MESSAGE = re.compile(r"girdcheck: (.+):(\d+): (.+)")


def margins(root, girdcheck, tmp_path, *files):
    out = tmp_path / "margins.json"
    command = [girdcheck, "margins", "--template", TEMPLATE, "--json", out, *files]
    run = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return run, out


def counted(root, girdcheck, tmp_path, path):
    """Layer to (minimum, relaxed, below) of one cell, leaving out the layers with nothing counted."""
    run, out = margins(root, girdcheck, tmp_path, path)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = json.loads(out.read_text())[path.stem]
    assert set(figures) == set(LAYERS)
    return {layer: (f["minimum"], f["relaxed"], f["below"])
            for layer, f in figures.items() if any(f.values())}


# li1 rule 0.17 and margin 0.03: minimum from 0.17, relaxed from 0.20, nothing from 0.23
@pytest.mark.parametrize("gap, expected", [
    (33, {"li1": (0, 0, 1)}),
    (39, {"li1": (1, 0, 0)}),
    (40, {"li1": (0, 1, 0)}),
    (45, {"li1": (0, 1, 0)}),
    (46, {}),
])
def test_li1_gap(root, girdcheck, tmp_path, gap, expected):
    assert counted(root, girdcheck, tmp_path, CASES / f"li1_gap_{gap}.mag") == expected


@pytest.mark.parametrize("case, expected", [
    # the two li1 pieces 0.195 apart are one net through their mcons and a met1 bridge
    ("one_net", {}),
    # corner to corner, no overlap of projections
    ("corner", {}),
    # 0.17 and 0.20 from one polygon to the other over touching spans count once, at 0.17
    ("group_near_low", {"li1": (1, 0, 0)}),
    ("group_near_high", {"li1": (1, 0, 0)}),
    # one polygon on both sides of another, 0.20 across each gap: two spacings, as girdgen counts them
    ("two_gaps", {"li1": (0, 2, 0)}),
    # a third net in the gap hides the middle of a 0.225 pair and stands 0.05 from both
    ("shielded", {"li1": (0, 2, 2)}),
    # diffusion 0.295, poly 0.205, li1 0.20, mcon 0.20 and met1 0.17, each between two nets
    ("layers", {"diffusion": (1, 0, 0), "poly": (0, 0, 1), "li1": (0, 1, 0), "mcon": (1, 0, 0),
                "metal1": (0, 1, 0)}),
])
def test_cases(root, girdcheck, tmp_path, case, expected):
    assert counted(root, girdcheck, tmp_path, CASES / f"{case}.mag") == expected


def test_table(root, girdcheck, tmp_path):
    run, _ = margins(root, girdcheck, tmp_path, CASES / "shielded.mag")
    assert run.returncode == 0, run.stderr
    assert re.search(r"^  li1 +0\.170 +0 +2 +2$", run.stdout, re.M), run.stdout


@pytest.mark.parametrize("case, line, words", [
    ("garbled", 9, "garbled rlabel"),
    ("absent", 0, "cannot read"),
])
def test_bad_input(root, girdcheck, tmp_path, case, line, words):
    run, out = margins(root, girdcheck, tmp_path, CASES / "li1_gap_39.mag", CASES / f"{case}.mag")
    assert run.returncode == 2, run.stdout + run.stderr
    match = MESSAGE.fullmatch(run.stderr.strip())
    assert match, run.stderr
    assert (Path(match[1]), int(match[2])) == (CASES / f"{case}.mag", line)
    assert words in match[3]
    assert not out.exists()


def test_tap_hand_count(root, girdcheck, tmp_path):
    # gird_tap_1 holds two nets, VGND below and VPWR above:
    # diffusion: the two ties are separate polygons 4.01 apart, beyond difftap.3 + 0.06
    # poly: none
    # licon: the two contacts of a tie are 0.20 apart but share the tie's net
    # li1: one polygon per net, rail and tie together
    # mcon: the rail mcons are 0.29 apart and share their rail's net
    # metal1: the two rails, 4.82 apart
    assert counted(root, girdcheck, tmp_path, Path("mag/gird_tap_1.mag")) == {}


# a NAND2 drawn by girdgen, counted by hand from its li1 rectangles (5 nm units): the A pad
# (x 139..173) and the B pad (287..321) each stand 40 from the Y column (213..247) over the pad
# height; the Y bars on tracks 11 and 12 (x 139..321) stand 40 from the VPWR strips at x 99 and 361,
# one spacing for each bar at each end; everything else is 86 or more apart, past the window of 46
def test_nand2_hand_count(root, girdcheck, tmp_path):
    assert counted(root, girdcheck, tmp_path, CASES / "nand2_hand.mag") == {"li1": (0, 6, 0)}

