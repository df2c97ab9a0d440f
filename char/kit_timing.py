#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arcs  # noqa: E402
import kit_bench  # noqa: E402
from arcs import shown  # noqa: E402

ROOT = arcs.ROOT
KIT = kit_bench.KIT
PAIRS = {"gird_inv_2": [f"{KIT}__inv_2"],
         "gird_xnx2_1": [f"{KIT}__xor2_1", f"{KIT}__xnor2_1"],
         "gird_mux2_1": [f"{KIT}__mux2_1"]}
CORNERS = kit_bench.CORNERS
SLEW = kit_bench.LIBERTY_SLEW
RAMP = kit_bench.LIBERTY_RAMP
LOAD = kit_bench.LOAD
# the Liberty and the arc bench may part by this share before the report must explain it
BAND = 0.10
# the table entry that report_dcalc is checked against on every run
CHECKED_CELL = "gird_inv_2"
CHECKED_CORNER = "tt"
EDGES = {"^": "rise", "v": "fall"}
SENSES = ("positive_unate", "negative_unate", "non_unate")


class KitTimingError(Exception):
    pass


def our_liberty(folder, corner):
    return Path(folder) / f"gird__{kit_bench.LIBERTY[corner]}.lib"


def kit_liberty(corner):
    return kit_bench.kit_root() / "lib" / f"{KIT}__{kit_bench.LIBERTY[corner]}.lib"


def require(path, what):
    if not Path(path).is_file():
        raise KitTimingError(f"missing {what} {shown(path)}")


def tcl_path(path):
    return shown(path).replace("$PDK_ROOT/", "$::env(PDK_ROOT)/", 1)


# the OpenSTA session

def cell_pins(cells, our_lef, kit_lef):
    """Inputs and outputs of every cell, from its LEF."""
    found = {}
    for cell in cells:
        lef = kit_lef if cell.startswith(KIT) else Path(our_lef) / f"{cell}.lef"
        _, _, pins = arcs.lef_macro(lef, cell)
        if not pins.inputs or not pins.outputs:
            raise KitTimingError(f"{shown(lef)}: {cell} has no input or no output")
        found[cell] = pins
    return found


def expected_arcs(pins):
    return [(cell, source, sink) for cell, found in pins.items() for source in found.inputs for sink in found.outputs]


def netlist(pins):
    ports, body = [], []
    for index, (cell, found) in enumerate(pins.items()):
        wires = {name: f"c{index}_{name}" for name in found.inputs + found.outputs}
        ports += [f"  input {wires[name]};" for name in found.inputs]
        ports += [f"  output {wires[name]};" for name in found.outputs]
        body.append(f"  {cell} u{index} ({', '.join(f'.{pin}({wire})' for pin, wire in wires.items())});")
    names = [line.split()[-1].rstrip(";") for line in ports]
    return "module kit_timing (" + ", ".join(names) + ");\n" + "\n".join(ports + body) + "\nendmodule\n"


def script(libraries, verilog, pins):
    lines = [f"read_liberty {tcl_path(path)}" for path in libraries]
    lines += [f"read_verilog {tcl_path(verilog)}", "link_design kit_timing",
              "set_cmd_units -time ns -capacitance pF",
              f"set_input_transition {SLEW * 1e9:g} [all_inputs]", f"set_load {LOAD * 1e12:g} [all_outputs]", "",
              "# each edge's sense and when condition, in the order report_dcalc takes the edges",
              "proc arc {cell instance source sink} {",
              "  puts \"arc $cell $source $sink\"",
              "  foreach edge [get_timing_edges -from $instance/$source -to $instance/$sink] {",
              "    puts \"edge [get_property $edge sense] when=[$edge cond]\"",
              "  }",
              "  report_dcalc -from $instance/$source -to $instance/$sink -digits 5",
              "}", ""]
    for index, (cell, found) in enumerate(pins.items()):
        lines += [f"arc {cell} u{index} {source} {sink}" for source in found.inputs for sink in found.outputs]
    return "\n".join(lines) + "\n"


def run_sta(corner, libraries, pins, folder, sta):
    for path in libraries:
        require(path, "Liberty")
    folder.mkdir(parents=True, exist_ok=True)
    verilog, tcl, log = folder / "cells.v", folder / "dcalc.tcl", folder / "dcalc.log"
    log.unlink(missing_ok=True)
    verilog.write_text(netlist(pins))
    tcl.write_text(script(libraries, verilog, pins))
    command = [sta, "-no_init", "-no_splash", "-exit", shown(tcl)]
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise KitTimingError(f"cannot run {sta}: {error}") from None
    text = done.stdout
    log.write_text(text)
    if done.returncode:
        raise KitTimingError(f"OpenSTA exited with status {done.returncode} at {corner}, see {shown(log)}")
    try:
        return read_dcalc(text, expected_arcs(pins))
    except KitTimingError as error:
        raise KitTimingError(f"{shown(log)}: {error}") from None


# reading report_dcalc

HEAD = re.compile(r"^arc (\S+) (\S+) (\S+)$")
DECLARED = re.compile(r"^edge (\S+) when=(.*)$")
ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
FIGURE = re.compile(r"^(Delay|Slew|Table value|Driver waveform slew|PVT scale factor|Annotated value) = (\S+)$")
AXIS = re.compile(r"^(?:-+|\|)\s+(\w+) = (\S+)$")
TABLE = re.compile(r"^(?:\|(?:\s+\S+)+|v\s+-+|\S+ \|(?:\s+\S+)+)$")
PVT = re.compile(r"^P = \S+ V = \S+ T = \S+$")
AXES = {"input_net_transition": SLEW * 1e9, "total_output_net_capacitance": LOAD * 1e12}


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise KitTimingError(f"cannot read report_dcalc's line {line!r}") from None


def read_dcalc(text, expected):
    """Every timing arc of every cell in the log, each with its delay in seconds."""
    problem = re.search(r"^\s*(Error|Warning)\b.*$", text, re.M)
    if problem:
        raise KitTimingError(f"OpenSTA said {problem[0].strip()!r}")

    pairs, pair, block, arc = {}, None, None, None
    for number_line, line in enumerate(text.splitlines(), 1):
        where = f"line {number_line}"
        line = line.rstrip()
        head, declared, found, figure, axis = (pattern.match(line) for pattern in (HEAD, DECLARED, ARC, FIGURE, AXIS))
        if head:
            key = (head[1], head[2], head[3])
            if key in pairs:
                raise KitTimingError(f"{where}: {' '.join(key)} is reported twice")
            pair = pairs[key] = {"edges": [], "blocks": []}
            block = arc = None
        elif declared:
            if pair is None or pair["blocks"]:
                raise KitTimingError(f"{where}: an edge declared out of place")
            if declared[1] not in SENSES:
                raise KitTimingError(f"{where}: unknown sense {declared[1]!r}")
            pair["edges"].append({"sense": declared[1], "when": declared[2].strip()})
        elif line.startswith("Library: "):
            if pair is None:
                raise KitTimingError(f"{where}: report_dcalc printed an edge before any arc")
            block = {"cell": None, "sense": None, "type": None, "arcs": []}
            pair["blocks"].append(block)
            arc = None
        elif line.startswith(("Cell: ", "Arc sense: ", "Arc type: ")):
            if block is None or block["arcs"]:
                raise KitTimingError(f"{where}: {line!r} out of place")
            name, value = line.split(": ", 1)
            block[{"Cell": "cell", "Arc sense": "sense", "Arc type": "type"}[name]] = value.strip()
        elif found:
            if block is None:
                raise KitTimingError(f"{where}: an arc outside any edge")
            arc = {"source": found[1], "input_edge": EDGES[found[2]], "sink": found[3],
                   "output_edge": EDGES[found[4]], "delay": None}
            block["arcs"].append(arc)
        elif figure:
            value = number(figure[2], line)
            if arc is None:
                raise KitTimingError(f"{where}: {figure[1]} outside any arc")
            if figure[1] == "Delay":
                if arc["delay"] is not None:
                    raise KitTimingError(f"{where}: a second delay for one arc")
                arc["delay"] = value
            elif figure[1] == "PVT scale factor" and value != 1.0:
                raise KitTimingError(f"{where}: the delay was scaled by {value}")
            elif figure[1] == "Annotated value":
                raise KitTimingError(f"{where}: a delay was annotated")
        elif axis:
            if axis[1] not in AXES:
                raise KitTimingError(f"{where}: unexpected table axis {axis[1]}")
            if abs(number(axis[2], line) - AXES[axis[1]]) > 5e-6:
                raise KitTimingError(f"{where}: {axis[1]} is {axis[2]}, not {AXES[axis[1]]:g}")
        elif not (line == "" or set(line) == {"."} or PVT.match(line) or TABLE.match(line)):
            raise KitTimingError(f"cannot read report_dcalc's line {number_line} {line!r}")

    found = {}
    for cell, source, sink in expected:
        if not any(key[0] == cell for key in pairs):
            raise KitTimingError(f"report_dcalc gave nothing for {cell}")
        if (cell, source, sink) not in pairs:
            raise KitTimingError(f"report_dcalc gave no arc of {cell} from {source} to {sink}")
        found.setdefault(cell, []).extend(pair_arcs(cell, source, sink, pairs[(cell, source, sink)]))
    unexpected = sorted(set(pairs) - set(expected))
    if unexpected:
        raise KitTimingError(f"report_dcalc reported {' '.join(unexpected[0])}, which was not asked for")
    return found


def pair_arcs(cell, source, sink, pair):
    where = f"{cell} {source} to {sink}"
    if not pair["blocks"]:
        raise KitTimingError(f"the Liberty has no timing arc of {where}")
    if len(pair["edges"]) != len(pair["blocks"]):
        raise KitTimingError(f"{where}: {len(pair['edges'])} edges declared, {len(pair['blocks'])} reported")

    found = []
    for edge, block in zip(pair["edges"], pair["blocks"]):
        if block["cell"] != cell:
            raise KitTimingError(f"{where}: report_dcalc printed cell {block['cell']}")
        if block["type"] != "combinational":
            raise KitTimingError(f"{where}: an arc of type {block['type']}")
        if block["sense"] != edge["sense"]:
            raise KitTimingError(f"{where}: sense {block['sense']} reported where {edge['sense']} was declared")
        wanted = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
                  "negative_unate": {("rise", "fall"), ("fall", "rise")}}.get(edge["sense"])
        wanted = wanted or {(first, second) for first in ("rise", "fall") for second in ("rise", "fall")}
        seen = [(arc["input_edge"], arc["output_edge"]) for arc in block["arcs"]]
        if sorted(seen) != sorted(wanted):
            raise KitTimingError(f"{where}: the {edge['sense']} edge gave arcs {seen}")
        for arc in block["arcs"]:
            if (arc["source"], arc["sink"]) != (source, sink):
                raise KitTimingError(f"{where}: report_dcalc printed an arc from {arc['source']} to {arc['sink']}")
            if arc["delay"] is None:
                raise KitTimingError(f"{where}: no delay for {arc['input_edge']} to {arc['output_edge']}")
            when = edge["when"].replace("*", " & ").replace("+", " | ")
            found.append({"input": source, "input_edge": arc["input_edge"], "output": sink,
                          "output_edge": arc["output_edge"], "when": when, "sense": edge["sense"],
                          "delay_s": arc["delay"] * 1e-9})
    return found


def arc_name(arc):
    state = f", when {arc['when']}" if arc["when"] else ""
    return f"{arc['input']} {arc['input_edge']}{state}: {arc['output']} {arc['output_edge']}"


def worst(found):
    try:
        return arcs.worst(found)
    except arcs.ArcError as error:
        raise KitTimingError(str(error)) from None


def over_band(ratio):
    return round(abs(ratio - 1), 9) > BAND


# the table entry behind one figure

def table_check(liberty, found):
    """gird_inv_2's cell_rise and cell_fall at the grid point against report_dcalc's figures."""
    require(liberty, "Liberty")
    library = parse_liberty(Path(liberty).read_text())
    cell = library.get_group("cell", CHECKED_CELL)
    if cell is None:
        raise KitTimingError(f"{shown(liberty)} holds no cell {CHECKED_CELL}")
    timings = [timing for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")]
    if len(timings) != 1:
        raise KitTimingError(f"{CHECKED_CELL} has {len(timings)} timing groups, the check reads one")

    entries = {}
    for table, output_edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
        group = timings[0].get_group(table)
        template = library.get_group("lu_table_template", group.args[0])
        axes = [group.get_array(name)[0] if name in group else template.get_array(name)[0]
                for name in ("index_1", "index_2")]
        places = []
        for axis, value in zip(axes, (SLEW * 1e9, LOAD * 1e12)):
            hits = [index for index, point in enumerate(axis) if abs(point - value) < 1e-9]
            if not hits:
                raise KitTimingError(f"{CHECKED_CELL} {table}: {value:g} is not a grid point")
            places.append(hits[0])
        value = float(group.get_array("values")[places[0]][places[1]])
        reported = [arc["delay_s"] for arc in found if arc["output_edge"] == output_edge]
        if len(reported) != 1 or f"{reported[0] * 1e9:.5f}" != f"{value:.5f}":
            raise KitTimingError(f"{CHECKED_CELL} {table}[{places[0]}][{places[1]}] is {value} ns, "
                                 f"report_dcalc gave {[f'{delay * 1e9:.5f}' for delay in reported]}")
        entries[table] = {"row": places[0] + 1, "column": places[1] + 1, "table_ns": value,
                          "reported_ns": reported[0] * 1e9}
    return entries


# the arc bench

def bench_command(cell, corner, out):
    return ["python3", "char/arcs.py", "--cell", cell, "--corner", corner, "--ramp", f"{RAMP:.6g}",
            "--load", f"{LOAD * 1e15:g}f", "--out", shown(Path(out) / "arcs" / f"{cell}_{corner}")]


def run_bench(cell, corner, out):
    command = bench_command(cell, corner, out)
    result = ROOT / command[-1]
    (result / "arcs.json").unlink(missing_ok=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise KitTimingError(f"cannot run {command[0]}: {error}") from None
    if done.returncode:
        raise KitTimingError(f"{' '.join(command)} failed:\n{done.stderr.strip()}")
    return bench_result(result / "arcs.json", cell, corner)


def bench_result(path, cell, corner):
    require(path, "arc bench result")
    try:
        found = json.loads(Path(path).read_text())
        conditions, summary = found["conditions"], found["summary"]
        ramp, load = float(conditions["ramp_s"]), float(conditions["load_f"])
        float(summary["delay_worst_s"])
        if not summary["worst_arc"] or not found["arcs"]:
            raise ValueError("no worst arc or no arcs")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise KitTimingError(f"cannot read {shown(path)}: {error!r}") from None
    if found.get("cell") != cell or conditions.get("corner") != corner:
        raise KitTimingError(f"{shown(path)} holds {found.get('cell')} at {conditions.get('corner')}")
    if abs(ramp - RAMP) > 1e-15 or abs(load - LOAD) > 1e-20:
        raise KitTimingError(f"{shown(path)} ran at a ramp of {ramp} s and a load of {load} F")
    return found


def holds(when, side):
    """Whether a side state satisfies a when condition such as "A0 & !A1", a sum of products."""
    if not when:
        return True
    terms = []
    for term in when.split("|"):
        values = []
        for literal in term.split("&"):
            match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", literal)
            if not match or match[2] not in side:
                raise KitTimingError(f"cannot read the condition {when!r} under the side state {side}")
            values.append(side[match[2]] == (0 if match[1] else 1))
        terms.append(all(values))
    return any(terms)


def bench_on(arc, bench):
    """The bench's slowest arc with the Liberty arc's pins, edges and condition."""
    same = [entry for entry in bench["arcs"]
            if (entry["pin"], entry["edge"], entry["output"], entry["output_edge"]) ==
            (arc["input"], arc["input_edge"], arc["output"], arc["output_edge"]) and holds(arc["when"], entry["side"])]
    if not same:
        raise KitTimingError(f"the arc bench has no arc {arc_name(arc)} of {bench['cell']}")
    return max(same, key=lambda entry: entry["delay_s"])


# report

def ps(value):
    return f"{value * 1e12:.1f}"


def comparison(liberty, benches):
    rows = []
    for cell in PAIRS:
        for corner in CORNERS:
            ours = worst(liberty[corner][cell])
            bench = benches[(cell, corner)]
            same = bench_on(ours, bench)
            ratio = ours["delay_s"] / bench["summary"]["delay_worst_s"]
            rows.append({"cell": cell, "corner": corner, "liberty": ours, "bench": bench, "same_arc": same,
                         "ratio": ratio, "same_ratio": ours["delay_s"] / same["delay_s"], "over": over_band(ratio)})
    return rows


def explanation(row):
    ours, bench, same = row["liberty"], row["bench"], row["same_arc"]
    summary = bench["summary"]
    text = (f"{row['cell']} at {row['corner']}: the Liberty's worst delay is {row['ratio']:.3f} of the arc bench's. "
            f"The Liberty's worst arc is {arc_name(ours)} at {ps(ours['delay_s'])} ps, and the bench's is "
            f"{summary['worst_arc']} at {ps(summary['delay_worst_s'])} ps. ")
    if same["arc"] == summary["worst_arc"]:
        text += ("Both name the same input, edge, side state and output, so the difference lies in the delay of "
                 "that one arc")
    else:
        text += (f"The bench gives {ps(same['delay_s'])} ps for the Liberty's arc ({same['arc']}), "
                 f"{row['same_ratio']:.3f} of the Liberty, so ")
        text += ("the two runs rank the arcs differently but agree on the Liberty's arc"
                 if not over_band(row["same_ratio"]) else "the two runs differ on that arc as well")
    return text + "."


def kit_section(liberty):
    lines = ["| GIRD cell | kit cell | corner | GIRD worst (ps) | GIRD worst arc | kit worst (ps) | kit worst arc | "
             "GIRD / kit |", "|---|---|---|---:|---|---:|---|---:|"]
    for cell, kit_cells in PAIRS.items():
        for kit_cell in kit_cells:
            for corner in CORNERS:
                ours, theirs = worst(liberty[corner][cell]), worst(liberty[corner][kit_cell])
                lines.append(f"| {cell} | {kit_cell} | {corner} | {ps(ours['delay_s'])} | {arc_name(ours)} | "
                             f"{ps(theirs['delay_s'])} | {arc_name(theirs)} | "
                             f"{ours['delay_s'] / theirs['delay_s']:.2f} |")
    return lines


def bench_section(rows):
    lines = ["| GIRD cell | corner | Liberty worst (ps) | Liberty worst arc | bench worst (ps) | bench worst arc | "
             "Liberty / bench | bench on the Liberty's arc (ps) | Liberty / that |",
             "|---|---|---:|---|---:|---|---:|---:|---:|"]
    for row in rows:
        summary = row["bench"]["summary"]
        lines.append(f"| {row['cell']} | {row['corner']} | {ps(row['liberty']['delay_s'])} | "
                     f"{arc_name(row['liberty'])} | {ps(summary['delay_worst_s'])} | {summary['worst_arc']} | "
                     f"{row['ratio']:.3f} | {ps(row['same_arc']['delay_s'])} | {row['same_ratio']:.3f} |")

    over = [row for row in rows if row["over"]]
    if not over:
        largest = max(rows, key=lambda row: abs(row["ratio"] - 1))
        return lines + ["", f"No cell and corner parts by more than {BAND:.0%} between the two sources. The largest "
                        f"difference is {abs(largest['ratio'] - 1):.2%}, for {largest['cell']} at "
                        f"{largest['corner']} (Liberty / bench {largest['ratio']:.4f})."]
    lines += ["", f"The two sources part by more than {BAND:.0%} in {len(over)} of {len(rows)} cases."]
    for row in over:
        lines += ["", explanation(row)]
    return lines


def report(result):
    check = result["check"]
    rise, fall = check["cell_rise"], check["cell_fall"]
    lines = [f"<!-- written by char/kit_timing.py ({result['command']}); edits are overwritten -->",
             "# Liberty timing beside the kit's", "",
             "GIRD's Liberty at each corner is read by OpenSTA together with the kit's, and `report_dcalc` gives "
             f"the delay of every timing arc of each cell with an input slew of {SLEW * 1e9:g} ns (20% to 80%) on "
             f"every input and {LOAD * 1e15:.0f} fF on every output. That point is a grid point of GIRD's tables, "
             "and the kit's figures are interpolated between its own. The worst arc is the greatest delay over "
             "every timing arc of the cell, named by its input and edge, the `when` condition of its timing group "
             "where the Liberty gives one, and its output and edge. gird_xnx2_1 drives both X and XN, and its "
             "worst arc is taken over both outputs against either kit cell. tt is 1.80 V and 25 C, ss is 1.60 V "
             "and 100 C. Each GIRD / kit ratio comes from the OpenSTA session of its corner, named under Runs.", "",
             *kit_section(result["liberty"]),
             "", "## GIRD's Liberty against the arc bench", "",
             "Each GIRD cell is measured again by `char/arcs.py` on its extracted netlist at the same corner, with "
             f"an ideal input ramp of {RAMP * 1e12:.1f} ps from 0% to 100% (the same {SLEW * 1e9:g} ns slew from "
             f"20% to 80%) and {LOAD * 1e15:.0f} fF on every output. The bench runs every input edge under every "
             "side state. The last two columns give the bench's delay for the Liberty's worst arc, in the slowest "
             "side state that satisfies its condition. Each Liberty / bench ratio comes from the OpenSTA session "
             "of its corner and the arcs.py command of its cell and corner, both named under Runs.", "",
             *bench_section(result["rows"]),
             "", "## Table check", "",
             f"For {CHECKED_CELL} at {CHECKED_CORNER}, {SLEW * 1e9:g} ns is entry {rise['row']} of index_1 and "
             f"{LOAD * 1e12:g} pF is entry {rise['column']} of index_2. `report_dcalc` must therefore read row "
             f"{rise['row']}, column {rise['column']} of cell_rise ({rise['table_ns']:g} ns) and row {fall['row']}, "
             f"column {fall['column']} of cell_fall ({fall['table_ns']:g} ns). It printed "
             f"{rise['reported_ns']:.5f} ns for A fall to Y rise and {fall['reported_ns']:.5f} ns for A rise to Y "
             "fall. Both are compared on every run, and a difference in the fifth digit stops the report.",
             "", "## Runs", "",
             "One OpenSTA session a corner reads both Liberty files and reports every input-to-output pair of "
             "every cell. " + " ".join(f"At {corner} it reads {ours} and {theirs}." for corner, (ours, theirs)
                                       in result["libraries"].items()) +
             " The scripts are run from the repository as:", "",
             "```", *[f"sta -no_init -no_splash -exit {path}" for path in result["scripts"]], "```", "",
             "The bench figures come from these commands, one a cell and corner:", "",
             "```", *[" ".join(command) for command in result["bench_commands"]], "```"]
    return "\n".join(lines) + "\n"


def run(args):
    out = Path(args.out)
    kit = kit_bench.kit_root()
    libraries = {corner: [our_liberty(args.lib, corner), kit_liberty(corner)] for corner in CORNERS}
    for corner in CORNERS:
        for path in libraries[corner]:
            require(path, "Liberty")
    cells = [name for cell, kit_cells in PAIRS.items() for name in (cell, *kit_cells)]
    pins = cell_pins(cells, args.lef, kit / "lef" / f"{KIT}.lef")

    liberty, scripts = {}, []
    for corner in CORNERS:
        folder = out / "sta" / corner
        liberty[corner] = run_sta(corner, libraries[corner], pins, folder, args.sta)
        scripts.append(shown(folder / "dcalc.tcl"))
    check = table_check(libraries[CHECKED_CORNER][0], liberty[CHECKED_CORNER][CHECKED_CELL])

    jobs = [(cell, corner) for cell in PAIRS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: run_bench(*job, out), jobs))
    benches = dict(zip(jobs, done))
    return {"generator": "char/kit_timing.py", "command": "make kit-timing", "liberty": liberty, "check": check,
            "rows": comparison(liberty, benches), "scripts": scripts,
            "libraries": {corner: [shown(path) for path in paths] for corner, paths in libraries.items()},
            "bench_commands": [bench_command(cell, corner, out) for cell, corner in jobs]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst Liberty arcs of GIRD's cells beside the kit's")
    parser.add_argument("--lib", type=Path, default=ROOT / "build/lib")
    parser.add_argument("--lef", type=Path, default=ROOT / "build/lef")
    parser.add_argument("--out", type=Path, default=ROOT / "build/kit-timing")
    parser.add_argument("--report", type=Path, default=ROOT / "build/kit-timing/kit-timing.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--sta", default="sta")
    args = parser.parse_args(argv)
    try:
        result = run(args)
    except (KitTimingError, kit_bench.KitBenchError, arcs.ArcError) as error:
        print(f"kit_timing: {error}", file=sys.stderr)
        return 1
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(result))
    for row in result["rows"]:
        print(f"liberty_over_bench_{row['cell']}_{row['corner']} = {row['ratio']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
