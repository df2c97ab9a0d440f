#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["inv_2", "buf_4", "xor2_1", "xnor2_1", "mux2_1", "ha_1", "fa_1", "xor3_1"]
KIT_LIBRARY = "sky130_fd_sc_hd"
KINDS = ("diff", "poly", "mcon")
HEADER = "<!-- written by scripts/contacts_kit.py; do not edit -->"
ROW = re.compile(r"^  (?:diff|poly|mcon) +\(\S+, \S+\) +(\d+)  (?:side|stack|no) +.+$")

INTRODUCTION = """\
# Contacts against the kit

`girdcheck contacts` finds every connection from diffusion to li1, from poly to li1 and from li1 to
met1 in a flat layout. A connection is one connected piece of the overlap of its two layers that holds
at least one cut. Before a second cut is sought, the li1, met1 and poly of the connection's net are
grown into the free space around them. Growth keeps the kit spacing to other nets (li.3, m1.2 and
poly.2), stays half that spacing inside the cell boundary (FIXED_BBOX) and keeps poly 0.075 (poly.4)
off every diffusion. Diffusion never grows, and a connection that reaches the bottom or top edge of
the cell is a rail, judged as drawn. A second cut counts only in one of the template's forms
(`[second_contacts]` in `template/gird.toml`), either on the first cut's y at least `side` away or on
its x exactly `stack` away. It must also meet the enclosures of the template's rules and stay clear
of gates (licon.11), of diffusion (licon.9, licon.14) and of the cuts of other connections (licon.2,
ct.2). Spacing is kept as a square around each shape, so growth stops earlier around a corner than
the rule's distance would allow.

The counts come from one run of `girdcheck contacts --no-gate` on the GIRD template over eight
`sky130_fd_sc_hd` cells and the GIRD cells in `build/mag`, made by `make contacts-kit`
(`scripts/contacts_kit.py --girdcheck build/girdgen/girdcheck --template template/gird.toml --mag
build/mag --out reports/contacts-kit.md`). "Room" counts the connections with a single cut where a
second fits. The kit cells are 2.72 high and the GIRD cells 5.44. The template takes licon.11 as
0.055, where Magic's deck checks 0.050 against standard-cell gates, and the kit's diffusion contacts
stand 0.050 from their gates, so a contact stacked on one of them is held off by licon.11.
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


def cut_counts(text):
    """Cuts of every connection by cell, from the rows that girdcheck prints under each cell name."""
    cuts, cell = {}, None
    for line in text.splitlines():
        row = ROW.match(line)
        if row and cell is not None:
            cuts[cell].append(int(row[1]))
        elif re.fullmatch(r"\S+", line):
            cell = line
            cuts[cell] = []
    return cuts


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
    cuts = cut_counts(run.stdout)
    for path in layouts:
        cell = path.stem
        if cell not in counts or cell not in cuts:
            raise KitError(f"girdcheck gave no counts for {cell}")
        if len(cuts[cell]) != sum(counts[cell][kind]["connections"] for kind in KINDS):
            raise KitError(f"girdcheck printed {len(cuts[cell])} connections for {cell} against its counts")
        counts[cell]["cuts"] = sum(cuts[cell])
    return counts


def figures(tally):
    total = {key: sum(tally[kind][key] for kind in KINDS)
             for key in ("connections", "with_two", "single_where_two_fit", "single_where_one_fits")}
    total["cuts"] = tally["cuts"]
    total["room"] = [tally[kind]["single_where_two_fit"] for kind in KINDS]
    return total


def row(name, total):
    room = " | ".join(str(value) for value in total["room"])
    return (f"| {name} | {total['connections']} | {total['cuts']} | {total['with_two']} | {room} "
            f"| {total['single_where_one_fits']} |")


def report(counts, kit, own):
    columns = "| connections | cuts | two or more | room, diff | room, poly | room, mcon | single where one fits |"
    rule = "|---|---:|---:|---:|---:|---:|---:|---:|"
    lines = [HEADER, "", INTRODUCTION, "## Cells", "", "| cell " + columns, rule]
    lines += [row(path.stem, figures(counts[path.stem])) for path in kit + own]

    lines += ["", "## Libraries", "", "| library " + columns, rule]
    for name, layouts in ((f"{KIT_LIBRARY}, {len(kit)} cells", kit), (f"GIRD, {len(own)} cells", own)):
        cells = [figures(counts[path.stem]) for path in layouts]
        total = {key: sum(cell[key] for cell in cells)
                 for key in ("connections", "cuts", "with_two", "single_where_one_fits")}
        total["room"] = [sum(cell["room"][i] for cell in cells) for i in range(len(KINDS))]
        lines.append(row(name, total))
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
