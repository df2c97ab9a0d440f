#!/usr/bin/env python3
"""Liberty tables of every logic cell of the library, from ngspice on the extracted netlists."""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arcs  # noqa: E402
from arcs import ArcError, shown  # noqa: E402

ROOT = arcs.ROOT
SETTINGS = ROOT / "char/char.toml"
CONFIG = ROOT / "signoff/gird.toml"
SENTINEL = "char_sentinel"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharError(ArcError):
    pass


# settings and configuration

def settings(path=SETTINGS):
    arcs.require(path, "characteriser settings")
    try:
        found = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{shown(path)}: {error}") from None
    needed = ("slews_ns", "loads_pf", "slew_low", "slew_high", "delay_at", "lead_ns", "settled", "longest_ns",
              "within", "specify")
    missing = [key for key in needed if key not in found]
    if missing:
        raise CharError(f"{shown(path)} lacks {', '.join(missing)}")
    for key in ("slews_ns", "loads_pf"):
        values = found[key]
        if len(values) < 3 or len(values) % 2 == 0:
            raise CharError(f"{shown(path)}: {key} needs an odd number of points, at least 3, for a centre")
        if any(value <= 0 for value in values) or any(b <= a for a, b in zip(values, values[1:])):
            raise CharError(f"{shown(path)}: {key} must be positive and rising")
    if not 0 < found["slew_low"] < found["delay_at"] < found["slew_high"] < 1:
        raise CharError(f"{shown(path)}: thresholds must rise within (0, 1)")
    return found


def library_cells(config=CONFIG):
    arcs.require(config, "sign-off configuration")
    library = tomllib.loads(Path(config).read_text()).get("library", {})
    if not library.get("cells"):
        raise CharError(f"{shown(config)} names no [library] cells")
    return library["cells"]


# the cell and its arcs

@dataclass
class Cell:
    name: str
    width: float
    height: float
    pins: arcs.Pins
    order: list
    table: dict
    netlist: Path
    devices: int

    @property
    def logic(self):
        return bool(self.pins.inputs)


def load_cell(name, lef, netlist, verilog):
    width, height, pins = arcs.lef_macro(lef, name)
    if not pins.inputs and not pins.outputs:
        return Cell(name, width, height, pins, sorted(pins.power + pins.ground), {}, Path(netlist), 0)
    if not pins.inputs or not pins.outputs:
        raise CharError(f"{shown(lef)}: {name} needs both inputs and outputs")
    order = arcs.subckt_pins(netlist, name)
    devices = sum(1 for line in Path(netlist).read_text().splitlines() if line[:1].upper() in ("X", "M"))
    with tempfile.TemporaryDirectory() as scratch:
        table = arcs.truth_table(name, pins, verilog, [], Path(scratch))
    return Cell(name, width, height, pins, order, table, Path(netlist), devices)


def units(cell, pin):
    """Every input edge of pin, under every side state, that moves an output: (side, edge, moved outputs)."""
    others = [name for name in cell.pins.inputs if name != pin]
    found = []
    for bits in arcs.gray(len(others)):
        side = dict(zip(others, bits))
        low = tuple(0 if name == pin else side[name] for name in cell.pins.inputs)
        high = tuple(1 if name == pin else side[name] for name in cell.pins.inputs)
        moved = []
        for index, output in enumerate(cell.pins.outputs):
            before, after = cell.table[low][index], cell.table[high][index]
            if before != after:
                moved.append((output, "positive_unate" if after == 1 else "negative_unate"))
        if not moved:
            continue
        for edge in ("rise", "fall"):
            outputs = []
            for output, sense in moved:
                rises = (edge == "rise") == (sense == "positive_unate")
                outputs.append({"output": output, "sense": sense, "edge": "rise" if rises else "fall"})
            found.append({"side": side, "edge": edge, "outputs": outputs})
    if not found:
        raise CharError(f"{cell.name}: no edge of {pin} moves an output")
    return found


def table_keys(found):
    """The tables of one pin, (output, sense, output edge), each with the units that could fill it."""
    keys = {}
    for index, unit in enumerate(found):
        for moved in unit["outputs"]:
            keys.setdefault((moved["output"], moved["sense"], moved["edge"]), []).append(index)
    return keys


def slowest(candidates):
    """Of (unit, delays at the same points), the unit whose delays add up to the most; of equals, the first."""
    if not candidates:
        raise CharError("no side state to pick from")
    best, best_sum = None, -math.inf
    for unit, delays in candidates:
        total = sum(delays)
        if total > best_sum:
            best, best_sum = unit, total
    return best


def within(centre, share):
    """Units whose centre delay is within share of the slowest there."""
    if not centre:
        raise CharError("no delays at the grid's centre")
    top = max(centre.values())
    return [unit for unit, delay in centre.items() if delay >= (1 - share) * top]


# grid

def grid_points(config):
    rows, columns = len(config["slews_ns"]), len(config["loads_pf"])
    return [(i, j) for i in range(rows) for j in range(columns)]


def centre(config):
    return (len(config["slews_ns"]) // 2, len(config["loads_pf"]) // 2)


def corners(config):
    last_i, last_j = len(config["slews_ns"]) - 1, len(config["loads_pf"]) - 1
    return [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j)]


# the deck and the session

def node(name):
    return f"p_{name.lower()}"


def deck(cell, conditions):
    supplies = {name: "vpwr" for name in cell.pins.power}
    supplies.update({name: "vgnd" for name in cell.pins.ground})
    nodes = {name: node(name) for name in cell.pins.inputs + cell.pins.outputs}
    nodes.update(supplies)
    if sorted(cell.order) != sorted(nodes):
        raise CharError(f"{shown(cell.netlist)}: {cell.name} has pins {' '.join(cell.order)}, "
                        f"the LEF {' '.join(sorted(nodes))}")
    lines = [f"* char: {cell.name} at {conditions['corner']}, written by char/characterise.py",
             f".lib \"{conditions['models']}\" {conditions['process']}",
             f".include \"{cell.netlist.resolve()}\"", f".temp {conditions['temp']}",
             f"vpwr vpwr 0 {conditions['vdd']}", "vgnd vgnd 0 0"]
    lines += [f"vin_{name.lower()} {node(name)} 0 pwl(0 0 1n 0)" for name in cell.pins.inputs]
    lines.append(f"xdut {' '.join(nodes[name] for name in cell.order)} {cell.name}")
    lines += [f"cload_{name.lower()} {node(name)} 0 5f" for name in cell.pins.outputs]
    return "\n".join(lines + [".end"]) + "\n"


def set_point(levels, outputs, lead, ramp, load):
    """The commands that set every input's ramp, from its first to its last level in volts, and every load.
    alterparam would need a reset, which parses the circuit again and costs more than a transient."""
    lines = []
    for name, (first, last) in levels.items():
        lines.append(f"alter vin_{name.lower()} pwl = [ 0 {first:g} {lead:.6g} {first:g} {lead + ramp:.6g} {last:g} ]")
    lines += [f"alter cload_{name.lower()} = {load:.6g}" for name in outputs]
    return lines


class Session:
    """ngspice in pipe mode: commands in, output read back up to a sentinel that is echoed after them."""

    def __init__(self, command, text, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "char.spice").write_text(text)
        self.log = open(self.folder / "char.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                [*shlex.split(command), "-n", "-p", "char.spice"], cwd=self.folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                env={**os.environ, "OMP_NUM_THREADS": "1"})
        except OSError as error:
            self.log.close()
            raise CharError(f"cannot start ngspice ({command}): {error}") from None
        self.send(["set num_threads=1"])

    def send(self, lines):
        self.count += 1
        tag = f"{SENTINEL}_{self.count}"
        text = "\n".join([*lines, f"echo {tag}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharError(f"ngspice stopped: {self.tail()}") from None
        out = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == tag:
                return "".join(out)
            out.append(line)
        raise CharError(f"ngspice ended before it answered: {self.tail(out)}")

    def tail(self, out=()):
        self.log.flush()
        lines = [line.rstrip() for line in out][-8:]
        return "\n".join(lines) or f"see {shown(self.folder / 'char.log')}"

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.process.stdout.read()
        self.process.wait()
        self.log.close()


def values(text, names, where, crossings=None):
    """The values printed for names and crossings; a name printed twice or unreadable fails, as does a name
    missing, and a crossing missing is an output that never crossed its level."""
    errors = [line.strip() for line in text.splitlines() if re.match(r"^\s*(error|fatal)", line, re.I)]
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or (match[1].lower() not in names and match[1].lower() not in (crossings or {})):
            continue
        name = match[1].lower()
        if name in found:
            raise CharError(f"{where}: ngspice printed {name} twice")
        if not re.fullmatch(NUMBER, match[2]):
            raise CharError(f"{where}: cannot read ngspice's line {line.strip()!r}")
        found[name] = float(match[2])
        if not math.isfinite(found[name]):
            raise CharError(f"{where}: ngspice gave {name} = {match[2]}")
    crossings = crossings or {}
    for name, text_of in crossings.items():
        if name not in found:
            raise CharError(f"{where}: {text_of}")
    missing = [name for name in names if name not in found]
    if missing:
        said = f" ({errors[0]})" if errors else ""
        raise CharError(f"{where}: ngspice gave no {', '.join(missing)}{said}")
    return found


# one transient

def run_unit(session, cell, pin, unit, point, config, conditions):
    vdd = conditions["vdd"]
    slew = config["slews_ns"][point[0]] * 1e-9
    load = config["loads_pf"][point[1]] * 1e-12
    ramp = slew / (config["slew_high"] - config["slew_low"])
    lead = conditions["lead_s"]
    settled, half = config["settled"] * vdd, config["delay_at"] * vdd
    low, high = config["slew_low"] * vdd, config["slew_high"] * vdd
    step = min(ramp / 10, 5e-12)
    stop = lead + ramp + config["longest_ns"] * 1e-9

    levels = {}
    for name in cell.pins.inputs:
        if name == pin:
            start = 0 if unit["edge"] == "rise" else 1
            end = 1 - start
        else:
            start = end = unit["side"][name]
        levels[name] = (start * vdd, end * vdd)
    lines = set_point(levels, cell.pins.outputs, lead, ramp, load)
    condition = [f"when time > {lead + ramp:.6g}"]
    for moved in unit["outputs"]:
        out = node(moved["output"])
        condition.append(f"when v({out}) > {vdd - settled:.6g}" if moved["edge"] == "rise"
                         else f"when v({out}) < {settled:.6g}")
    lines += ["stop " + " ".join(condition), f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"]
    names = ["t_end", "q_vpwr", "q_in", "p_start"]
    crossings = {}
    for number, moved in enumerate(unit["outputs"]):
        out, edge = node(moved["output"]), moved["edge"]
        first, last = (low, high) if edge == "rise" else (high, low)
        lines += [f"meas tran d{number} trig v({node(pin)}) val={half:.6g} {unit['edge']}=1 "
                  f"targ v({out}) val={half:.6g} {edge}=1",
                  f"meas tran s{number} trig v({out}) val={first:.6g} {edge}=1 targ v({out}) val={last:.6g} {edge}=1",
                  f"let e{number} = v({out})[length(time) - 1]", f"print e{number}"]
        names.append(f"e{number}")
        crossings[f"d{number}"] = f"{moved['output']} never crossed {config['delay_at']:.0%} of VDD"
        crossings[f"s{number}"] = (f"{moved['output']} never crossed {config['slew_low']:.0%} and "
                                   f"{config['slew_high']:.0%} of VDD")
    lines += ["let last = length(time) - 1", "let t_end = time[last]", "let qv = integ(-i(vpwr))",
              f"let qi = integ(-i(vin_{pin.lower()}))", "let q_vpwr = qv[last]", "let q_in = qi[last]",
              "let p_start = -i(vpwr)[0]",
              "print t_end q_vpwr q_in p_start", "delete all", "destroy all"]

    where = (f"{cell.name} {pin} {unit['edge']}, {arcs.side_text(unit['side'])}, "
             f"slew {slew * 1e9:g} ns, load {load * 1e12:g} pF")
    found = values(session.send(lines), names, where, crossings)
    if found["t_end"] >= stop * (1 - 1e-6):
        raise CharError(f"{where}: the outputs had not settled within {config['settled']:.0%} of their rails "
                        f"{config['longest_ns']:g} ns after the input ramp")
    result = {"slew_s": slew, "load_f": load, "end_s": found["t_end"],
              "supply_j": vdd * found["q_vpwr"], "leakage_w": vdd * found["p_start"],
              "input_charge_c": found["q_in"], "outputs": {}}
    for number, moved in enumerate(unit["outputs"]):
        rail = vdd if moved["edge"] == "rise" else 0.0
        if abs(found[f"e{number}"] - rail) > config["settled"] * vdd * 1.5:
            raise CharError(f"{where}: {moved['output']} stood at {found[f'e{number}']:.3f} V at the end")
        if found[f"d{number}"] <= 0 or found[f"s{number}"] <= 0:
            raise CharError(f"{where}: {moved['output']} gave delay {found[f'd{number}']:g} s and "
                            f"transition {found[f's{number}']:g} s")
        result["outputs"][moved["output"]] = {"delay_s": found[f"d{number}"], "transition_s": found[f"s{number}"]}
    # the energy the cell draws for this edge: from the supply, less leakage over the run and the charge that
    # the supply has left on every load it raised; the run stops short of the rail, so the charge is taken at
    # the level the load reached
    raised = sum(found[f"e{number}"] for number, moved in enumerate(unit["outputs"]) if moved["edge"] == "rise")
    result["internal_j"] = result["supply_j"] - result["leakage_w"] * result["end_s"] - load * vdd * raised
    return result


def leakage(session, cell, conditions):
    vdd = conditions["vdd"]
    states = []
    for index, bits in enumerate(arcs.gray(len(cell.pins.inputs))):
        state = dict(zip(cell.pins.inputs, bits))
        levels = {name: (value * vdd, value * vdd) for name, value in state.items()}
        lines = set_point(levels, cell.pins.outputs, conditions["lead_s"], 1e-10, 5e-15)
        lines += ["op", f"let leak{index} = -i(vpwr)", f"print leak{index}", "destroy all"]
        found = values(session.send(lines), [f"leak{index}"], f"{cell.name} leakage at {arcs.side_text(state)}")
        states.append({"state": state, "leakage_w": vdd * found[f"leak{index}"]})
    return states


# one worker: a cell, a corner, an input pin

def work(cell, pin, config, conditions, folder, ngspice, with_leakage):
    found = units(cell, pin)
    keys = table_keys(found)
    points = {index: {} for index in range(len(found))}
    counts = {"centre": 0, "corners": 0, "sweep": 0}
    middle = centre(config)
    session = Session(ngspice, deck(cell, conditions), folder)
    try:
        def run(index, point, stage):
            if point not in points[index]:
                points[index][point] = run_unit(session, cell, pin, found[index], point, config, conditions)
                counts[stage] += 1
            return points[index][point]

        # first pass: every side state at the grid's centre
        for index in range(len(found)):
            run(index, middle, "centre")
        chosen = {}
        for key, candidates in keys.items():
            output = key[0]
            at_centre = {index: points[index][middle]["outputs"][output]["delay_s"] for index in candidates}
            close = within(at_centre, config["within"])
            if len(close) > 1:
                # second pass: the close states at the grid's corners
                shared = [middle, *corners(config)]
                for index in close:
                    for point in corners(config):
                        run(index, point, "corners")
                chosen[key] = slowest([(index, [points[index][point]["outputs"][output]["delay_s"]
                                                for point in shared]) for index in close])
            else:
                chosen[key] = close[0]
        # third pass: the slowest state of each table over the whole grid
        for index in sorted(set(chosen.values())):
            for point in grid_points(config):
                run(index, point, "sweep")
        leaks = leakage(session, cell, conditions) if with_leakage else None
    finally:
        session.close()

    return {"generator": "char/characterise.py", "cell": cell.name, "pin": pin, "corner": conditions["corner"],
            "units": [{**unit, "points": {f"{i},{j}": value for (i, j), value in sorted(points[index].items())}}
                      for index, unit in enumerate(found)],
            "chosen": [{"output": key[0], "sense": key[1], "edge": key[2], "unit": index,
                        "candidates": keys[key]} for key, index in chosen.items()],
            "transients": counts, "leakage": leaks}


def projection(inputs, outputs, states, config):
    """Least and most transients at one corner for a cell whose every input has this many side states, half of
    them of each sense, with every output moving under each."""
    grid = len(grid_points(config))
    units_per_pin = 2 * states
    tables = 4 * outputs
    least = units_per_pin + 4 * (grid - 1)
    most = units_per_pin + 4 * units_per_pin + min(units_per_pin, tables) * (grid - 5)
    return inputs * least, inputs * most


# the whole run

def conditions_for(corner, limits, models, lead_s):
    found = arcs.corner(corner, limits)
    return {"corner": corner, **found, "models": str(Path(models).resolve()), "lead_s": lead_s}


def plan_jobs(cells, corners_wanted, config):
    jobs = []
    for cell in cells:
        if not cell.logic:
            continue
        for corner in corners_wanted:
            for index, pin in enumerate(cell.pins.inputs):
                cost = len(units(cell, pin)) * len(grid_points(config)) * max(cell.devices, 1)
                jobs.append({"cell": cell, "pin": pin, "corner": corner, "leakage": index == 0, "cost": cost})
    # longest first
    return sorted(jobs, key=lambda job: -job["cost"])


def run_all(cells, corners_wanted, config, args):
    jobs = plan_jobs(cells, corners_wanted, config)
    conditions = {corner: conditions_for(corner, args.limits, args.models, config["lead_ns"] * 1e-9)
                  for corner in corners_wanted}
    results, failures = {}, []

    def one(job):
        folder = args.out / job["corner"] / f"{job['cell'].name}_{job['pin']}"
        result = work(job["cell"], job["pin"], config, conditions[job["corner"]], folder, args.ngspice,
                      job["leakage"])
        result["conditions"] = {**conditions[job["corner"]], "models": shown(conditions[job["corner"]]["models"])}
        result["netlist"] = shown(job["cell"].netlist)
        (folder / "char.json").write_text(json.dumps(result, indent=1) + "\n")
        return result

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[(job["cell"].name, job["corner"], job["pin"])] = future.result()
            except ArcError as error:
                failures.append(f"{job['cell'].name} {job['pin']} at {job['corner']}: {error}")
    if failures:
        raise CharError("\n".join(sorted(failures)))
    return results


def gather(cells, corners_wanted, results, config):
    """One record a corner: every cell's pins, with their workers' results, as the Liberty writer reads it."""
    records = {}
    for corner in corners_wanted:
        record = {"generator": "char/characterise.py", "corner": corner, "settings": config, "cells": {}}
        for cell in cells:
            entry = {"area_um2": round(cell.width * cell.height, 6), "width_um": cell.width,
                     "height_um": cell.height, "inputs": cell.pins.inputs, "outputs": cell.pins.outputs,
                     "power": cell.pins.power, "ground": cell.pins.ground, "order": cell.order,
                     "table": [[list(bits), list(out)] for bits, out in sorted(cell.table.items())]}
            if cell.logic:
                entry["pins"] = {pin: results[(cell.name, corner, pin)] for pin in cell.pins.inputs}
                entry["transients"] = sum(sum(result["transients"].values()) for result in entry["pins"].values())
            record["cells"][cell.name] = entry
        records[corner] = record
    return records


def parse_args(argv):
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="characterise every logic cell of the library at each corner")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration naming the cells")
    parser.add_argument("--cells", nargs="*", help="only these cells")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--settings", type=Path, default=SETTINGS)
    parser.add_argument("--limits", type=Path, default=arcs.LIMITS)
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--verilog", default="cells/{cell}/{cell}.v")
    parser.add_argument("--models", type=Path, default=Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", type=Path, default=Path("build/char"))
    parser.add_argument("--project", type=int, nargs=3, metavar=("INPUTS", "OUTPUTS", "STATES"),
                        help="print the least and most transients a corner for a cell of this size, and run nothing")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    try:
        config = settings(args.settings)
        if args.project:
            least, most = projection(*args.project, config)
            print(f"projected_transients_least = {least}\nprojected_transients_most = {most}")
            return 0
        names = args.cells or library_cells(args.config)
        arcs.require(args.models, "model file")
        cells = []
        for name in names:
            netlist = Path(args.extracted.format(cell=name))
            lef = Path(args.lef.format(cell=name))
            cells.append(load_cell(name, lef, netlist, [Path(args.verilog.format(cell=name))]))
        for corner in args.corners:
            (args.out / f"{corner}.json").unlink(missing_ok=True)
        results = run_all(cells, args.corners, config, args)
        records = gather(cells, args.corners, results, config)
    except ArcError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner, record in records.items():
        (args.out / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
        for name, entry in record["cells"].items():
            if "transients" in entry:
                print(f"transients_{name}_{corner} = {entry['transients']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
