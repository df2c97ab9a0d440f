#!/usr/bin/env python3
"""Contact report or margin figures of the GDS that signoff judges, read back into Magic."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

READBACK = Path(__file__).resolve().parent / "magic/readback.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
TIMEOUT_S = 600
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")


class Refused(Exception):
    def __init__(self, message, status):
        super().__init__(message)
        self.status = status


def bad_input(message):
    return Refused(message, 2)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise bad_input(f"{path}: cannot read it ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise bad_input(f"{path}: {error}")


def sections(config_path, seen=()):
    """The [library] table and the [[cell]] entries of a configuration and the files it includes."""
    if config_path in seen:
        raise bad_input(f"{config_path}: includes itself")
    config = read_toml(config_path)
    library, cells = config.get("library", {}), config.get("cell", [])
    if not isinstance(library, dict):
        raise bad_input(f"{config_path}: library is not a table")
    if not isinstance(cells, list) or not all(isinstance(entry, dict) for entry in cells):
        raise bad_input(f"{config_path}: cell is not a list of tables")
    library, cells = dict(library), list(cells)

    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(path, str) for path in included):
        raise bad_input(f"{config_path}: include is not a path or a list of paths")
    for path in included:
        more_library, more_cells = sections(path, (*seen, config_path))
        for key in set(library) & set(more_library):
            raise bad_input(f"{config_path}: [library] {key} is set in {path} as well")
        library.update(more_library)
        cells += more_cells
    return library, cells


def layouts(config_path):
    """Every cell of the configuration with its layout path, or None where it has none."""
    library, entries = sections(config_path)
    names = library.get("cells", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise bad_input(f"{config_path}: [library] cells is not a list of names")
    names = list(names)

    own = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise bad_input(f"{config_path}: a [[cell]] has no name")
        own.setdefault(name, {}).update(entry)
        if name not in names:
            names.append(name)
    if not names:
        raise bad_input(f"{config_path}: names no cells")

    found = {}
    for name in names:
        if not CELL_NAME.fullmatch(name):
            raise bad_input(f"{config_path}: cell name {name!r} is not a plain name")
        layout = own.get(name, {}).get("layout", library.get("layout"))
        if not isinstance(layout, str) and layout is not None:
            raise bad_input(f"{config_path}: layout of {name} is not a path")
        # signoff expands these too; reading them unexpanded would judge the wrong file
        if layout and ("$" in layout or "*" in layout):
            raise bad_input(f"{config_path}: layout {layout} of {name} holds $ or *, "
                            "which this script does not expand")
        found[name] = Path(layout.replace("{cell}", name)) if layout else None
    return found


def missing_layouts(found):
    problems = []
    for cell, layout in found.items():
        if layout is None:
            problems.append(f"{cell}: no layout in the configuration")
        elif layout.suffix != ".gds":
            problems.append(f"{cell}: layout {layout} is not a .gds")
        elif not layout.is_file():
            problems.append(f"{cell}: layout {layout} is missing")
        elif layout.stat().st_size == 0:
            problems.append(f"{cell}: layout {layout} is empty")
    return problems


def tool(path):
    found = shutil.which(str(path))
    if found is None:
        raise bad_input(f"{path} is missing" if os.sep in str(path) else f"{path} is not on PATH")
    return found


def read_back(found, folder):
    """Flat .mag of every cell under folder, read from its GDS by Magic."""
    magic = tool("magic")
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise bad_input("PDK_ROOT is not set")
    magicrc = Path(pdk) / MAGICRC
    if not magicrc.is_file():
        raise bad_input(f"{magicrc} is missing")
    for layout in found.values():
        if "\n" in str(layout):
            raise bad_input(f"layout {layout!r} holds a line break")

    # magic can exit 0 without running the script, so no view of an earlier run may stand
    mags = [folder / f"{cell}.mag" for cell in found]
    folder.mkdir(parents=True, exist_ok=True)
    for mag in mags:
        mag.unlink(missing_ok=True)
    log = folder / "readback.log"
    environment = {**os.environ, "GIRD_CELLS": "\n".join(found),
                   "GIRD_LAYOUTS": "\n".join(str(layout) for layout in found.values()),
                   "GIRD_OUT_DIR": str(folder)}
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(READBACK)]
    try:
        run = subprocess.run(command, env=environment, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise Refused(f"Magic did not finish the readback within {TIMEOUT_S} s", 2)
    log.write_text(run.stdout + run.stderr)

    # magic reports a damaged GDS on stderr and still defines the part it read, so every error line fails
    lines = run.stderr.splitlines()
    problems = [line for line in lines if line.startswith("readback.tcl: ")]
    problems += [f"Magic: {line.strip()}" for line in lines if line.lstrip().startswith("Error")]
    if run.returncode != 0 and not problems:
        problems.append(f"Magic exited with status {run.returncode}")

    if not problems:
        problems = [f"Magic wrote no {mag}" for mag in mags if not mag.is_file() or mag.stat().st_size == 0]
    if problems:
        raise Refused("readback failed:\n  " + "\n  ".join(problems) + f"\n  (Magic's log: {log})", 1)
    return mags


def check(name, girdcheck, template, mags, out):
    report = out / f"{name}.json"
    command = [tool(girdcheck), name, "--template", str(template), "--json", str(report),
               *map(str, mags)]
    try:
        run = subprocess.run(command, stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise Refused(f"girdcheck {name} did not finish within {TIMEOUT_S} s", 2)
    if run.returncode not in (0, 1, 2):
        raise Refused(f"girdcheck {name} ended with status {run.returncode}", 2)
    if run.returncode != 2 and not report.is_file():
        raise Refused(f"girdcheck {name} wrote no {report}", 2)
    return run.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("check", choices=("contacts", "margins"))
    parser.add_argument("--config", required=True, help="sign-off configuration, e.g. signoff/gird.toml")
    parser.add_argument("--girdcheck", default="build/girdgen/girdcheck")
    parser.add_argument("--template", default="template/gird.toml")
    parser.add_argument("--out", default="build/check", type=Path)
    args = parser.parse_args()

    try:
        found = layouts(args.config)
        report = args.out / f"{args.check}.json"
        report.unlink(missing_ok=True)

        missing = missing_layouts(found)
        if missing:
            raise Refused(f"{len(missing)} of {len(found)} cells have no layout to judge:\n  "
                          + "\n  ".join(missing), 1)
        if not Path(args.template).is_file():
            raise bad_input(f"{args.template} is missing")
        tool(args.girdcheck)

        mags = read_back(found, args.out / args.check)
        return check(args.check, args.girdcheck, args.template, mags, args.out)
    except Refused as refusal:
        print(f"gds_check: {args.check}: {refusal}", file=sys.stderr)
        print(f"{args.check}: FAIL", file=sys.stderr)
        return refusal.status


if __name__ == "__main__":
    sys.exit(main())
