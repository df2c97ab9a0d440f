import json
import re
import tomllib
from pathlib import Path

import pytest

from test_girdgen import CASES, refusal

ROOT = Path(__file__).resolve().parent.parent
MODULES = sorted(path.name for path in (ROOT / "modules").iterdir() if path.is_dir())
BAND = 3
TEMPLATE = tomllib.loads((ROOT / "template/gird.toml").read_text())


class BadLayout(Exception):
    pass


def metal1_um(mag):
    """The metal1 boxes of a flat .mag, in um, as (bottom, top, left, right)."""
    text = mag.read_text()
    if not text.startswith("magic\n"):
        raise BadLayout(f"{mag} is not a Magic layout")
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    unit = 0.01 * (int(scale[1]) / int(scale[2]) if scale else 1)
    section = re.search(r"^<< metal1 >>\n((?:.*\n)*?)(?=<< )", text, re.M)
    if not section:
        raise BadLayout(f"{mag} has no metal1")
    boxes = []
    for line in section[1].splitlines():
        words = line.split()
        if len(words) != 5 or words[0] != "rect":
            raise BadLayout(f"{mag}: not a rect: {line!r}")
        left, bottom, right, top = (int(value) * unit for value in words[1:])
        boxes.append((bottom, top, left, right))
    return boxes


def blocked(boxes, track):
    """metal1 boxes that a minimum line on the track would come within m1.2 of."""
    rules = TEMPLATE["rules"]
    y = TEMPLATE["tracks"]["offset"] + TEMPLATE["tracks"]["pitch"] * track
    reach = rules["m1.1"] / 2 + rules["m1.2"]
    return [box for box in boxes if box[0] < y + reach - 1e-6 and box[1] > y - reach + 1e-6]


@pytest.mark.parametrize("module", MODULES)
def test_band_free(root, module):
    report = root / "build/modules/gen" / f"{module}.json"
    mag = root / "build/modules/mag" / f"{module}.mag"
    if not report.is_file() or not mag.is_file():
        pytest.fail(f"{module} is not built: run make modules", pytrace=False)
    low, high = json.loads(report.read_text())["free_met1_tracks"]
    assert high - low + 1 >= BAND
    boxes = metal1_um(mag)
    assert len(boxes) > 2, "only the rails"
    for track in range(low, high + 1):
        assert blocked(boxes, track) == [], track


# a line on track 5 (y = 1.87) keeps m1.2 from a box that starts 0.21 above its centre
@pytest.mark.parametrize("case, free", [("band_clear.mag", True), ("band_into.mag", False)])
def test_band_cases(root, case, free):
    boxes = metal1_um(root / "tests/cases/modules" / case)
    assert (blocked(boxes, 5) == []) == free


@pytest.mark.parametrize("case", ["garbled.mag", "no_metal1.mag"])
def test_band_bad_layout(root, case):
    with pytest.raises(BadLayout):
        metal1_um(root / "tests/cases/modules" / case)


def test_band_past_the_template(generate, root):
    path, number, reason = refusal(generate(root / CASES / "band_13"))
    assert path.name == "band_13.toml"
    assert number == 3
    assert "more than the template's 12 met1 tracks" in reason


def test_band_of_every_track(generate, root):
    run = generate(root / CASES / "band_12")
    assert run.returncode == 0, run.stderr
    assert json.loads(run.report.read_text())["free_met1_tracks"] == [2, 13]
    assert len(metal1_um(run.mag)) == 2
