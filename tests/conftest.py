import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def built(name):
    path = ROOT / "build/girdgen" / name
    if not os.access(path, os.X_OK):
        pytest.fail(f"{path} is missing: build it with cmake -S gen -B build/girdgen "
                    "and cmake --build build/girdgen", pytrace=False)
    return path


@dataclass
class Generated:
    cell: str
    work: Path
    result: subprocess.CompletedProcess

    @property
    def returncode(self):
        return self.result.returncode

    @property
    def stderr(self):
        return self.result.stderr

    @property
    def mag(self):
        return self.work / "mag" / f"{self.cell}.mag"

    @property
    def report(self):
        return self.work / "gen" / f"{self.cell}.json"

    @property
    def written(self):
        return sorted(path for folder in ("mag", "gen")
                      for path in (self.work / folder).rglob("*") if path.is_file())


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def girdgen():
    return built("girdgen")


@pytest.fixture(scope="session")
def girdgen_tests():
    return built("girdgen_tests")


@pytest.fixture(scope="session")
def girdcheck():
    return built("girdcheck")


@pytest.fixture(scope="session")
def generate(girdgen, tmp_path_factory):
    """Copy a cell folder into a fresh folder and run girdgen on it there."""

    def run(case, settings=None, template=ROOT / "template/gird.toml"):
        work = tmp_path_factory.mktemp(case.name)
        cell = work / "cells" / case.name
        shutil.copytree(case, cell)
        if settings is not None:
            shutil.copy(settings, cell / f"{case.name}.toml")

        command = [girdgen, "--template", template, "--cell", case.name,
                   "--cells", "cells", "--out", "mag", "--report", "gen"]
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        return Generated(case.name, work, result)

    return run
