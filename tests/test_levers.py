import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "bench/levers").glob("*.patch"))


def test_there_are_levers():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_lever_patch_applies_to_gen(patch):
    assert patch.read_text().startswith("# removes the ")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-d", ROOT, "-i", patch],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    # a hunk placed with fuzz may land beside the lever it is meant to remove
    assert "fuzz" not in result.stdout, result.stdout


def test_levers_are_measured_on_the_style_model():
    script = (ROOT / "scripts/gen_levers.sh").read_text()
    assert "--model style" in script and "--model objectives" not in script and "--model new" not in script


def test_a_patch_that_does_not_apply_stops_the_run(tmp_path):
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts/gen_levers.sh", tmp_path / "scripts")
    shutil.copytree(ROOT / "gen/src", tmp_path / "gen/src")
    (tmp_path / "bench/levers").mkdir(parents=True)
    (tmp_path / "bench/levers/stale.patch").write_text(
        "# removes the stale lever\n\n--- a/gen/src/flat_solve.cpp\n+++ b/gen/src/flat_solve.cpp\n"
        "@@ -1,1 +1,1 @@\n-no such line\n+another line\n")
    result = subprocess.run(["bash", tmp_path / "scripts/gen_levers.sh"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 1
    assert "gen_levers: stale: bench/levers/stale.patch does not apply" in result.stderr
    assert not (tmp_path / "build/levers/baseline").exists()
