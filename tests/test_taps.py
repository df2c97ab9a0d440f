import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path("tests/cases/taps")
SCRIPT = Path("block/taps.py")
ROW = re.compile(r"^\| (n diffusion to substrate tie|p diffusion to well tie) \| (\S+) \| (\S+) \| "
                 r"\((\S+), (\S+)\) \| \((\S+), (\S+)\) \|", re.M)
MESSAGE = re.compile(r"taps: (\S+): (.+)")


def taps(root, out, design, mag=CASES / "mag", template=CASES / "template.toml", tap="tiny_tap"):
    command = [sys.executable, SCRIPT, "--def", design, "--mag", mag, "--template", template,
               "--tap", tap, "--out", out]
    return subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def figures(run):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def worst(out):
    """Instance, farthest point and nearest tie of each path, from the report."""
    rows = ROW.findall(out.read_text())
    assert len(rows) == 2, out.read_text()
    return {path: (instance, tuple(map(float, numbers[1:3])), tuple(map(float, numbers[3:5])))
            for path, instance, *numbers in rows}


def measured(root, tmp_path, design):
    out = tmp_path / "report.md"
    run = taps(root, out, CASES / design)
    assert run.returncode == 0, run.stderr
    return figures(run), worst(out)


def test_hand_case(root, tmp_path):
    values, found = measured(root, tmp_path, "hand/hand.def")
    assert values["ndiff_to_substrate_tie_um"] == pytest.approx(math.sqrt(69.5385), abs=1e-3)
    assert values["pdiff_to_well_tie_um"] == pytest.approx(math.sqrt(69.7465), abs=1e-3)
    assert found["n diffusion to substrate tie"][1] == (8.74, 1.5)
    assert found["p diffusion to well tie"][1] == (8.74, 3.84)


@pytest.mark.parametrize("design, code, ndiff", [
    ("limit/over.def", 1, math.hypot(14.97, 0.99)),
    ("limit/under.def", 0, math.hypot(14.965, 0.99)),
])
def test_limit(root, tmp_path, design, code, ndiff):
    out = tmp_path / "report.md"
    run = taps(root, out, CASES / design)
    assert run.returncode == code, run.stderr
    assert figures(run)["ndiff_to_substrate_tie_um"] == pytest.approx(ndiff, abs=1e-3)
    assert out.exists()
    if code:
        assert run.stderr.strip().splitlines() == [
            "taps: inv (tiny_inv) has ndiff 15.003 um from the nearest substrate tie, "
            "over the 15.0 um of LU.2"]


@pytest.mark.parametrize("design", ["order/far_first.def", "order/far_second.def"])
def test_farther_instance_is_reported(root, tmp_path, design):
    values, found = measured(root, tmp_path, design)
    assert values["ndiff_to_substrate_tie_um"] == pytest.approx(math.hypot(7.72, 0.99), abs=1e-3)
    assert values["pdiff_to_well_tie_um"] == pytest.approx(math.hypot(7.62, 1.09), abs=1e-3)
    assert {instance for instance, _, _ in found.values()} == {"far"}


@pytest.mark.parametrize("design, tie_x", [("side/left.def", 0.46), ("side/right.def", 17.02)])
def test_nearest_tap_side(root, tmp_path, design, tie_x):
    values, found = measured(root, tmp_path, design)
    assert values["ndiff_to_substrate_tie_um"] == pytest.approx(math.hypot(3.12, 0.99), abs=1e-3)
    assert [tie[0] for _, _, tie in found.values()] == [tie_x, tie_x]


def test_flipped_row(root, tmp_path):
    upright, _ = measured(root, tmp_path, "side/left.def")
    values, found = measured(root, tmp_path, "flipped/flipped.def")
    assert values == upright

    # FS row at y = 5.44: the substrate tie goes from 0.51 to 5.44 + 4.93, the well tie
    # from 4.93 to 5.44 + 0.51, and the diffusion follows
    assert found["n diffusion to substrate tie"][1:] == ((3.58, 9.38), (0.46, 10.37))
    assert found["p diffusion to well tie"][1:] == ((3.48, 7.04), (0.46, 5.95))


@pytest.mark.parametrize("design, file, reason", [
    ("absent.def", "absent.def", "no such file"),
    ("bad/cut_off.def", "cut_off.def", "no END DESIGN"),
    ("bad/missing_mag.def", "tiny_nand2.mag", "no such file"),
    ("bad/garbled.def", "tiny_garbled.mag", "garbled rect on line 6"),
    ("bad/no_tap.def", "no_tap.def", "ROW_1 holds inv_1 but no tiny_tap"),
    ("bad/rotated.def", "rotated.def", "orientation E"),
    ("bad/unplaced.def", "unplaced.def", "inv is not placed"),
])
def test_bad_input(root, tmp_path, design, file, reason):
    out = tmp_path / "report.md"
    out.write_text("earlier report\n")
    run = taps(root, out, CASES / design)
    assert run.returncode == 2, run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    match = MESSAGE.fullmatch(lines[0])
    assert match and Path(match[1]).name == file and reason in match[2], lines[0]
    assert run.stdout == ""
    assert out.read_text() == "earlier report\n"
    assert list(tmp_path.iterdir()) == [out]


def test_sampler_block(root, tmp_path):
    design = Path("build/sampler/final.def")
    for path in (design, Path("build/mag/gird_tap_1.mag")):
        if not (root / path).exists():
            pytest.fail(f"{path} is missing: run make sampler", pytrace=False)

    outs = [tmp_path / "first.md", tmp_path / "second.md"]
    runs = [taps(root, out, design, Path("build/mag"), Path("template/gird.toml"), "gird_tap_1")
            for out in outs]
    for run in runs:
        assert run.returncode == 0, run.stderr
    values = figures(runs[0])
    assert values.keys() == {"ndiff_to_substrate_tie_um", "pdiff_to_well_tie_um"}
    assert all(0 < value <= 15.0 for value in values.values()), values

    text = outs[0].read_text()
    assert text.splitlines()[0] == f"Made by block/taps.py (make sampler) from {design}."
    assert "# Sampler block" in text.splitlines()
    assert "## Tap distances" in text
    assert outs[1].read_text() == text
