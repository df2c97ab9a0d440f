#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["inv_2", "buf_4", "xor2_1", "xnor2_1", "mux2_1", "ha_1", "fa_1", "xor3_1"]
KIT_LIBRARY = "sky130_fd_sc_hd"
KINDS = ("diff", "poly", "mcon")
HEADER = "<!-- written by scripts/contacts_kit.py; do not edit -->"

INTRODUCTION = """\
# Contacts against the kit

Every connection from diffusion to li1, from poly to li1 and from li1 to met1 is counted in the flat
layouts below. A connection is one connected piece of the overlap of its two layers that holds at least
one cut. For a connection with a single cut the report also asks whether a second would fit, that is
whether the overlap, shrunk by the enclosures of the template's rules and kept clear of gates, of
diffusion and of the cuts of other connections, holds two cut positions at the cut spacing. The kit
cells and the GIRD cells are counted in one run of `girdcheck contacts --no-gate` on the GIRD template.
The column "where two fit" is the share of connections with two or more cuts among the connections
where two cuts fit, and a connection that holds two or more cuts is taken as one where two fit. The kit
draws its pads and straps tight around one cut, so that share says little about it. The last column is
the share of all connections that hold two or more cuts, which is where the libraries differ.

The kit cells are 2.72 high and the GIRD cells 5.44. The template takes licon.11 as 0.055, where
Magic's deck checks 0.050 against standard-cell gates. The kit's diffusion contacts stand 0.050 from
their gates, so none of them is counted as having room for a second cut.
"""


class KitError(Exception):
    pass


def kit_layouts():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A/libs.ref" / KIT_LIBRARY / "mag"
    layouts = [folder / f"{KIT_LIBRARY}__{cell}.mag" for cell in KIT_CELLS]
    missing = [str(path) for path in layouts if not path.is_file()]
    if missing:
        raise KitError(f"kit layouts missing: {', '.join(missing)}")
    return layouts


def own_layouts(folder):
    layouts = sorted(folder.glob("gird_*.mag"))
    if not layouts:
        raise KitError(f"{folder} holds no gird_*.mag: run make gen")
    return layouts


def count(girdcheck, template, layouts):
    if not os.access(girdcheck, os.X_OK):
        raise KitError(f"{girdcheck} is missing: run make girdgen")
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch) / "contacts.json"
        command = [girdcheck, "contacts", "--no-gate", "--template", template, "--json", out, *layouts]
        run = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if run.returncode != 0:
            sys.stderr.write(run.stderr)
            raise KitError(f"girdcheck stopped with exit status {run.returncode}")
        if not out.is_file():
            raise KitError("girdcheck wrote no counts")
        counts = json.loads(out.read_text())
    absent = [path.stem for path in layouts if path.stem not in counts]
    if absent:
        raise KitError(f"girdcheck gave no counts for {', '.join(absent)}")
    return counts


def row(cell, tally):
    total = {key: sum(tally[kind][key] for kind in KINDS)
             for key in ("connections", "with_two", "single_where_two_fit", "single_where_one_fits")}
    room = total["with_two"] + total["single_where_two_fit"]
    share = f"{100 * total['with_two'] / room:.0f}%" if room else "n/a"
    overall = f"{100 * total['with_two'] / total['connections']:.0f}%" if total["connections"] else "n/a"
    return (f"| {cell} | {total['connections']} | {total['with_two']} | {total['single_where_two_fit']} "
            f"| {total['single_where_one_fits']} | {share} | {overall} |")


def report(counts, kit, own):
    lines = [HEADER, "", INTRODUCTION,
             "| cell | connections | two or more cuts | single where two fit | single where one fits "
             "| two or more where two fit | two or more of all |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    lines += [row(path.stem, counts[path.stem]) for path in kit + own]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="contact counts of kit cells and GIRD cells")
    parser.add_argument("--girdcheck", type=Path, default=ROOT / "build/girdgen/girdcheck")
    parser.add_argument("--template", type=Path, default=ROOT / "template/gird.toml")
    parser.add_argument("--mag", type=Path, default=ROOT / "build/mag")
    parser.add_argument("--out", type=Path, default=ROOT / "reports/contacts-kit.md")
    args = parser.parse_args()

    try:
        kit = kit_layouts()
        own = own_layouts(args.mag)
        counts = count(args.girdcheck, args.template, kit + own)
    except KitError as error:
        print(f"contacts_kit: {error}", file=sys.stderr)
        return 2

    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_name(args.out.name + ".partial")
    partial.write_text(report(counts, kit, own))
    partial.replace(args.out)
    print(f"contacts_kit: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
