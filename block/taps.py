"""Well-tap distances of a placed block, against the kit's latch-up rules LU.2 and LU.3."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

N_DIFFUSION = {"ndiff", "ndiffc", "scnfet", "nfet"}
P_DIFFUSION = {"pdiff", "pdiffc", "scpfet", "pfet"}

# diffusion kind, the tie that serves it, its contact layer, kit rule, stdout name
WELLS = [
    ("ndiff", "substrate tie", "psubdiffcont", "LU.2", "ndiff_to_substrate_tie_um"),
    ("pdiff", "well tie", "nsubdiffcont", "LU.3", "pdiff_to_well_tie_um"),
]
WELL_NAMES = {"ndiff": "n diffusion to substrate tie", "pdiff": "p diffusion to well tie"}

ORIENTATIONS = {"N", "S", "FN", "FS"}
ROTATED = {"W", "E", "FW", "FE"}
PLACEMENTS = {"PLACED", "FIXED", "FIRM"}
COMPONENT_KEYWORDS = {"SOURCE", "WEIGHT", "REGION", "HALO", "ROUTEHALO", "PROPERTY",
                      "EEQMASTER", "GENERATE", "MASKSHIFT"}

RECT = re.compile(r"rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)")
BBOX = re.compile(r"string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)")
ROW = re.compile(r"ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)"
                 r"\s+STEP\s+(\d+)\s+(\d+)\s*(\+[^;]*)?;")
POINT = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)")


class BadInput(Exception):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BadInput(path, "no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(path, f"cannot read it ({getattr(error, 'strerror', None) or error})")


def read_template(path):
    try:
        template = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise BadInput(path, str(error))
    grid = template.get("grid")
    limit = template.get("tap", {}).get("latchup_distance")
    for name, value in (("grid", grid), ("[tap] latchup_distance", limit)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise BadInput(path, f"no positive {name}")
    return grid, limit


# layouts
class Layout:
    def __init__(self, path, grid):
        self.path = path
        self.rects = {}
        bbox = scale = None
        layer = None
        for number, line in enumerate(read_text(path).splitlines(), 1):
            line = line.strip()
            words = line.split()
            if not words:
                continue
            if line.startswith("<<"):
                match = re.fullmatch(r"<<\s*(\S+)\s*>>", line)
                if not match:
                    raise BadInput(path, f"garbled section line {number}")
                layer = match[1]
            elif words[0] == "rect":
                match = RECT.fullmatch(line)
                if not match or layer is None:
                    raise BadInput(path, f"garbled rect on line {number}")
                x1, y1, x2, y2 = (int(value) for value in match.groups())
                if x1 >= x2 or y1 >= y2:
                    raise BadInput(path, f"empty rect on line {number}")
                self.rects.setdefault(layer, []).append((x1, y1, x2, y2))
            elif words[0] == "magscale":
                scale = words[1:]
            elif words[0] == "use":
                # diffusion inside subcells would go unmeasured
                raise BadInput(path, f"subcell on line {number}; only flat layouts are read")
            elif words[:2] == ["string", "FIXED_BBOX"]:
                match = BBOX.fullmatch(line)
                if not match:
                    raise BadInput(path, f"garbled FIXED_BBOX on line {number}")
                bbox = tuple(int(value) for value in match.groups())

        if scale is None:
            raise BadInput(path, "no magscale line")
        if scale != ["1", "2"]:
            raise BadInput(path, f"magscale {' '.join(scale)}, expected magscale 1 2")
        if bbox is None:
            raise BadInput(path, "no FIXED_BBOX")
        if bbox[0] >= bbox[2] or bbox[1] >= bbox[3]:
            raise BadInput(path, "empty FIXED_BBOX")
        self.bbox = bbox
        self.grid = grid

    def layers(self, names):
        return [rect for name in sorted(names) for rect in self.rects.get(name, [])]

    def diffusion(self, kind):
        return self.layers(N_DIFFUSION if kind == "ndiff" else P_DIFFUSION)

    @property
    def is_logic(self):
        return bool(self.diffusion("ndiff") or self.diffusion("pdiff"))


# placed design
class Component:
    def __init__(self, name, master, x, y, orientation):
        self.name = name
        self.master = master
        self.x = x
        self.y = y
        self.orientation = orientation
        self.layout = None

    def place(self, point, units):
        """Layout point in internal units to block um."""
        x0, y0, x1, y1 = self.layout.bbox
        x, y = point
        if self.orientation in ("S", "FN"):
            x = x1 - x
        else:
            x = x - x0
        if self.orientation in ("S", "FS"):
            y = y1 - y
        else:
            y = y - y0
        return (self.x / units + x * self.layout.grid, self.y / units + y * self.layout.grid)

    def place_rect(self, rect, units):
        xa, ya = self.place(rect[:2], units)
        xb, yb = self.place(rect[2:], units)
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def width(self):
        return (self.layout.bbox[2] - self.layout.bbox[0]) * self.layout.grid


def component(path, entry):
    words = entry.split()
    shown = " ".join(words)
    if len(words) < 3 or words[0] != "-":
        raise BadInput(path, f"unparsed COMPONENTS entry '{shown}'")
    name, master = words[1], words[2]

    groups = []
    for word in words[3:]:
        if word == "+":
            groups.append([])
        elif groups:
            groups[-1].append(word)
        else:
            raise BadInput(path, f"unparsed COMPONENTS entry '{shown}'")

    placement = None
    for group in groups:
        keyword = group[0] if group else ""
        if keyword in PLACEMENTS:
            if placement is not None or len(group) != 6 or group[1] != "(" or group[4] != ")":
                raise BadInput(path, f"unparsed COMPONENTS entry '{shown}'")
            try:
                x, y = int(group[2]), int(group[3])
            except ValueError:
                raise BadInput(path, f"unparsed COMPONENTS entry '{shown}'")
            orientation = group[5]
            if orientation in ROTATED:
                raise BadInput(path, f"{name} has orientation {orientation}; only N, S, FN and FS "
                                     "are used on this site")
            if orientation not in ORIENTATIONS:
                raise BadInput(path, f"unparsed COMPONENTS entry '{shown}'")
            placement = (x, y, orientation)
        elif keyword == "UNPLACED":
            raise BadInput(path, f"{name} is not placed")
        elif keyword not in COMPONENT_KEYWORDS:
            raise BadInput(path, f"unparsed COMPONENTS entry '{shown}'")
    if placement is None:
        raise BadInput(path, f"{name} is not placed")
    return Component(name, master, *placement)


class Design:
    def __init__(self, path):
        self.path = path
        text = read_text(path)
        text = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
        if not re.search(r"^\s*END\s+DESIGN\s*$", text, re.M):
            raise BadInput(path, "no END DESIGN; the file is cut off")

        match = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
        self.name = match[1] if match else "design"

        match = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
        if not match or int(match[1]) == 0:
            raise BadInput(path, "no UNITS DISTANCE MICRONS")
        self.units = int(match[1])

        match = re.search(r"^\s*DIEAREA\b([^;]*);", text, re.M)
        points = [(int(x), int(y)) for x, y in POINT.findall(match[1])] if match else []
        if len(points) < 2:
            raise BadInput(path, "no DIEAREA")
        self.die = (max(x for x, _ in points) - min(x for x, _ in points),
                    max(y for _, y in points) - min(y for _, y in points))

        # rows: name, x, y, sites, step
        self.rows = []
        for statement in re.findall(r"^\s*ROW\b[^;]*;", text, re.M):
            match = ROW.fullmatch(" ".join(statement.split()))
            if not match or match[7] != "1" or match[9] != "0" or int(match[8]) == 0:
                raise BadInput(path, f"unparsed ROW '{' '.join(statement.split())}'")
            self.rows.append((match[1], int(match[3]), int(match[4]), int(match[6]), int(match[8])))
        if not self.rows:
            raise BadInput(path, "no ROW")
        steps = {row[4] for row in self.rows}
        if len(steps) != 1:
            raise BadInput(path, f"rows differ in STEP ({', '.join(map(str, sorted(steps)))})")
        self.step = steps.pop()

        match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.M | re.S)
        if not match:
            raise BadInput(path, "no COMPONENTS section")
        *entries, rest = match[2].split(";")
        if rest.strip():
            raise BadInput(path, f"unparsed COMPONENTS entry '{' '.join(rest.split())}'")
        self.components = [component(path, entry) for entry in entries]
        if len(self.components) != int(match[1]):
            raise BadInput(path, f"COMPONENTS {match[1]} but {len(self.components)} entries")

        row_ys = {row[2] for row in self.rows}
        for cell in self.components:
            if cell.y not in row_ys:
                raise BadInput(path, f"{cell.name} at y = {cell.y / self.units:.3f} um is on no ROW")

    def row_name(self, y):
        return next(row[0] for row in self.rows if row[2] == y)


# farthest point of a rectangle from a set of ties
def nearest(point, ties):
    best = None
    for tie in ties:
        distance = math.dist(point, tie)
        if best is None or distance < best[0]:
            best = (distance, tie)
    return best


def bisector_hits(rect, a, b):
    x1, y1, x2, y2 = rect
    nx, ny = b[0] - a[0], b[1] - a[1]
    c = (b[0] ** 2 + b[1] ** 2 - a[0] ** 2 - a[1] ** 2) / 2
    hits = []
    if nx:
        for y in (y1, y2):
            x = (c - ny * y) / nx
            if x1 <= x <= x2:
                hits.append((x, y))
    if ny:
        for x in (x1, x2):
            y = (c - nx * x) / ny
            if y1 <= y <= y2:
                hits.append((x, y))
    return hits


def circumcentre(a, b, c):
    d = 2 * (a[0] * (b[1] - c[1]) + b[0] * (c[1] - a[1]) + c[0] * (a[1] - b[1]))
    if abs(d) < 1e-12:
        return None
    sa, sb, sc = (p[0] ** 2 + p[1] ** 2 for p in (a, b, c))
    return ((sa * (b[1] - c[1]) + sb * (c[1] - a[1]) + sc * (a[1] - b[1])) / d,
            (sa * (c[0] - b[0]) + sb * (a[0] - c[0]) + sc * (b[0] - a[0])) / d)


def farthest(rect, ties):
    """Largest distance over the rectangle to the nearest tie: (distance, point, tie).

    The maximum lies at a vertex of the ties' Voronoi diagram clipped to the rectangle, so only
    corners, bisector crossings of the edges and circumcentres inside are evaluated."""
    x1, y1, x2, y2 = rect
    corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]

    # a tie farther from the rectangle than the bound can be nearest to none of its points
    bound = min(max(math.dist(corner, tie) for corner in corners) for tie in ties)
    near = [tie for tie in ties
            if math.hypot(max(x1 - tie[0], 0, tie[0] - x2), max(y1 - tie[1], 0, tie[1] - y2))
            <= bound + 1e-9]

    candidates = list(corners)
    for i, a in enumerate(near):
        for j in range(i + 1, len(near)):
            candidates += bisector_hits(rect, a, near[j])
            for k in range(j + 1, len(near)):
                centre = circumcentre(a, near[j], near[k])
                if centre and x1 <= centre[0] <= x2 and y1 <= centre[1] <= y2:
                    candidates.append(centre)

    best = None
    for point in candidates:
        distance, tie = nearest(point, near)
        if best is None or distance > best[0]:
            best = (distance, point, tie)
    return best


# measurement
def measure(design, tap):
    units = design.units
    taps = [cell for cell in design.components if cell.master == tap]
    logic = [cell for cell in design.components if cell.layout.is_logic]
    if not logic:
        raise BadInput(design.path, "no logic cell placed; there is nothing to measure")

    ties = {}
    for well, _, contact, _, _ in WELLS:
        rows = {}
        for cell in taps:
            for rect in cell.layout.layers({contact}):
                x1, y1, x2, y2 = cell.place_rect(rect, units)
                rows.setdefault(cell.y, []).append(((x1 + x2) / 2, (y1 + y2) / 2))
        ties[well] = {y: sorted(points) for y, points in rows.items()}

    worst = {}
    for cell in logic:
        if cell.y not in ties["ndiff"]:
            raise BadInput(design.path, f"{design.row_name(cell.y)} holds {cell.name} "
                                        f"but no {tap}")
        for well, *_ in WELLS:
            for rect in cell.layout.diffusion(well):
                distance, point, tie = farthest(cell.place_rect(rect, units), ties[well][cell.y])
                if well not in worst or distance > worst[well][0]:
                    worst[well] = (distance, point, tie, cell)
    return worst


def row_spacing(design, tap):
    """Largest tap spacing and largest row end to tap, in sites, with where they are, and
    the set of spacings and the count of rows that hold a tap."""
    step = design.step
    centres = {}
    for cell in design.components:
        if cell.master == tap:
            centre = cell.x + cell.width() * design.units / 2
            centres.setdefault(cell.y, []).append((centre, cell.name))

    spacing = end = None
    gaps = set()
    tapped = 0
    for name, x, y, sites, _ in design.rows:
        row = sorted((c, tap_name) for c, tap_name in centres.get(y, []) if x <= c <= x + sites * step)
        if not row:
            continue
        tapped += 1
        for (left, left_name), (right, right_name) in zip(row, row[1:]):
            gap = (right - left) / step
            gaps.add(round(gap, 3))
            if spacing is None or gap > spacing[0]:
                spacing = (gap, f"{name}, {left_name} to {right_name}")
        for gap, where in (((row[0][0] - x) / step, f"{name}, start to {row[0][1]}"),
                           ((x + sites * step - row[-1][0]) / step, f"{name}, {row[-1][1]} to end")):
            if end is None or gap > end[0]:
                end = (gap, where)
    return spacing, end, gaps, tapped


def occupied_sites(design):
    total = sum(row[3] for row in design.rows)
    used = 0.0
    for _, x, y, sites, step in design.rows:
        for cell in design.components:
            if cell.y == y and x <= cell.x < x + sites * step:
                used += cell.width() * design.units / step
    return total, used


# report
def sites(value):
    return f"{round(value, 3):g}"


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def um(value):
    return f"{value:.3f}"


def point(value):
    return f"({um(value[0])}, {um(value[1])})"


def report(design, def_path, tap, limit, worst, counts, roles):
    spacing, end, gaps, tapped = row_spacing(design, tap)
    total, used = occupied_sites(design)
    die = f"{um(design.die[0] / design.units)} um by {um(design.die[1] / design.units)} um"
    site_width = design.step / design.units
    row_sites = sorted({row[3] for row in design.rows})
    row_span = (f"{row_sites[0]}" if len(row_sites) == 1 else f"{row_sites[0]} to {row_sites[-1]}")
    logic = sorted(master for master, role in roles.items() if role == "logic")
    fill = sorted(master for master, role in roles.items() if role == "fill")
    n_logic = sum(counts[master] for master in logic)
    n_taps = counts.get(tap, 0)

    lines = [f"Made by block/taps.py (make sampler) from {def_path}.", "", "# Sampler block", ""]

    where = "every row" if tapped == len(design.rows) else f"{tapped} of {len(design.rows)} rows"
    if spacing is None:
        pitch = ""
    else:
        pitch = (f" at a pitch of {sites(spacing[0])} sites" if len(gaps) == 1
                 else f" at spacings of up to {sites(spacing[0])} sites")
    text = (f"The block {design.name} is {die} with {counted(len(design.rows), 'row')} of "
            f"{row_span} sites. It contains {counted(n_logic, 'logic cell')} ({', '.join(logic)}), "
            f"and {counted(n_taps, 'tap')} ({tap}) are placed along {where}{pitch}.")
    if fill:
        if round(used, 3) >= total:
            text += f" The remaining sites are filled with {' and '.join(fill)}."
        else:
            text += (f" Fill ({' and '.join(fill)}) is placed, and {sites(total - used)} of "
                     f"{total} sites are left empty.")
    lines += [text, "", "## Block", "",
              "| Figure | Value |", "|---|---|",
              f"| Die | {die} |",
              f"| Rows | {len(design.rows)} of {row_span} sites, {um(site_width)} um per site |",
              f"| Placed cells | {sum(counts.values())} |",
              f"| Taps | {n_taps} |"]
    if spacing is not None:
        lines.append(f"| Largest tap spacing | {sites(spacing[0])} sites ({spacing[1]}) |")
    lines += [f"| Largest row end to tap | {sites(end[0])} sites ({end[1]}) |", "",
              "| Master | Role | Placed |", "|---|---|---|"]
    lines += [f"| {master} | {roles[master]} | {counts[master]} |" for master in sorted(counts)]

    lines += ["", "## Tap distances", "",
              "Each figure is the largest distance from a point of a logic cell's diffusion to the "
              "contact centre of the nearest tie of its own well, found exactly at the vertices of "
              "the ties' Voronoi diagram clipped to each diffusion rectangle. Only taps in the "
              "cell's own row are counted, so a figure can be larger than the true distance where a "
              "tap in a neighbouring row is nearer.", "",
              "| Path | Rule | Limit (um) | Distance (um) | Result |", "|---|---|---|---|---|"]
    for well, _, _, rule, _ in WELLS:
        distance = worst[well][0]
        result = "met" if within(distance, limit) else "exceeded"
        lines.append(f"| {WELL_NAMES[well]} | {rule} | {limit} | {um(distance)} | {result} |")

    lines += ["", "The worst cell of each path, with the farthest point of its diffusion and the "
              "nearest tie, in block coordinates:", "",
              "| Path | Instance | Master | Farthest point (um) | Nearest tie (um) | dx (um) "
              "| dy (um) | Distance (um) |", "|---|---|---|---|---|---|---|---|"]
    for well, *_ in WELLS:
        distance, far, tie, cell = worst[well]
        lines.append(f"| {WELL_NAMES[well]} | {cell.name} | {cell.master} | {point(far)} | "
                     f"{point(tie)} | {um(abs(far[0] - tie[0]))} | {um(abs(far[1] - tie[1]))} | "
                     f"{um(distance)} |")
    return "\n".join(lines) + "\n"


def within(distance, limit):
    # the geometry is on a 5 nm grid, so a figure equal to the limit must not fail on rounding
    return round(distance, 6) <= limit


def write(path, text):
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        temporary.replace(path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise BadInput(path, f"cannot write it ({error.strerror})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True, help="placed and routed DEF")
    parser.add_argument("--mag", required=True, help="folder of the masters' .mag layouts")
    parser.add_argument("--template", required=True, help="GIRD template TOML")
    parser.add_argument("--tap", required=True, help="tap master")
    parser.add_argument("--out", required=True, help="Markdown report")
    args = parser.parse_args()

    try:
        grid, limit = read_template(args.template)
        design = Design(args.def_path)

        layouts = {}
        for master in sorted({cell.master for cell in design.components} | {args.tap}):
            layouts[master] = Layout(f"{args.mag.rstrip('/')}/{master}.mag", grid)
        for cell in design.components:
            cell.layout = layouts[cell.master]

        tap_layout = layouts[args.tap]
        for _, tie, contact, _, _ in WELLS:
            if not tap_layout.layers({contact}):
                raise BadInput(tap_layout.path, f"no {contact}, so {args.tap} has no {tie}")
        if tap_layout.is_logic:
            raise BadInput(tap_layout.path, f"{args.tap} holds transistor diffusion")

        worst = measure(design, args.tap)
        for well, *_ in WELLS:
            if well not in worst:
                raise BadInput(args.def_path, f"no logic cell holds {well}; there is nothing to measure")

        counts = {}
        for cell in design.components:
            counts[cell.master] = counts.get(cell.master, 0) + 1
        roles = {master: "tap" if master == args.tap else "logic" if layouts[master].is_logic
                 else "fill" for master in counts}

        write(args.out, report(design, args.def_path, args.tap, limit, worst, counts, roles))
    except BadInput as error:
        print(f"taps: {error}", file=sys.stderr)
        return 2

    failed = False
    for well, tie, _, rule, name in WELLS:
        distance, _, _, cell = worst[well]
        print(f"{name} = {um(distance)}")
        if not within(distance, limit):
            failed = True
            print(f"taps: {cell.name} ({cell.master}) has {well} {um(distance)} um from the nearest "
                  f"{tie}, over the {limit} um of {rule}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
