#!/usr/bin/env python3
import argparse
import itertools
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/gird.limits.toml"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?$", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)(.*)$")

# the settled output must lie within this share of VDD from its rail at the end of its slot
SETTLED = 0.1
LEAD = 50e-12
DRIVERS = ("none", "weak", "gird_inv_2")
WEAK_DRIVER = """.subckt arc_driver_weak a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends arc_driver_weak
"""


class ArcError(Exception):
    pass


@dataclass
class Pins:
    inputs: list
    outputs: list
    power: list
    ground: list


@dataclass
class Event:
    kind: str
    start: float
    pin: str = ""
    side: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)
    after: dict = field(default_factory=dict)


def seconds(text):
    match = NUMBER.match(str(text).strip())
    if not match:
        raise ArcError(f"not a time or capacitance: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def shown(path):
    path = Path(path).resolve()
    pdk = os.environ.get("PDK_ROOT")
    for base, prefix in ((ROOT, ""), (Path(pdk).resolve() if pdk else None, "$PDK_ROOT/")):
        if base and path.is_relative_to(base):
            return prefix + str(path.relative_to(base))
    return str(path)


def require(path, what):
    if not Path(path).is_file():
        raise ArcError(f"missing {what} {shown(path)}")


# views of the cell

def lef_macro(path, cell):
    require(path, "LEF")
    text = Path(path).read_text()
    body = re.search(rf"^\s*MACRO {re.escape(cell)}\s*\n(.*?)^\s*END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not body:
        raise ArcError(f"{shown(path)} holds no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body[1], re.M)
    if not size:
        raise ArcError(f"{shown(path)} gives no SIZE for {cell}")

    pins = Pins([], [], [], [])
    for name, pin in re.findall(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\s*$", body[1], re.M | re.S):
        direction = re.search(r"^\s*DIRECTION (\w+)", pin, re.M)
        use = re.search(r"^\s*USE (\w+)", pin, re.M)
        use = use[1] if use else "SIGNAL"
        if use == "POWER":
            pins.power.append(name)
        elif use == "GROUND":
            pins.ground.append(name)
        elif direction and direction[1] == "INPUT":
            pins.inputs.append(name)
        elif direction and direction[1] == "OUTPUT":
            pins.outputs.append(name)
        else:
            raise ArcError(f"{shown(path)}: pin {name} of {cell} is neither an input, an output nor a supply")
    return float(size[1]), float(size[2]), pins


def subckt_pins(path, cell):
    require(path, "netlist")
    joined = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ArcError(f"{shown(path)} holds no subckt {cell}")


def truth_table(cell, pins, verilog, defines, work):
    """Output values for every input vector, from the cell's Verilog model under Icarus."""
    for path in verilog:
        require(path, "Verilog model")
    count = len(pins.inputs)
    ports = ", ".join(f".{name}({name})" for name in pins.inputs + pins.outputs)
    bench = work / "truth.v"
    bench.write_text(
        "module arc_truth;\n"
        f"  reg {', '.join(pins.inputs)};\n"
        f"  wire {', '.join(pins.outputs)};\n"
        f"  integer vector;\n"
        f"  {cell} dut ({ports});\n"
        "  initial begin\n"
        f"    for (vector = 0; vector < {2 ** count}; vector = vector + 1) begin\n"
        f"      {{{', '.join(pins.inputs)}}} = vector;\n"
        f"      #1 $display(\"row %b %b\", {{{', '.join(pins.inputs)}}}, {{{', '.join(pins.outputs)}}});\n"
        "    end\n"
        "  end\n"
        "endmodule\n")
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-s", "arc_truth",
               "-o", str(work / "truth.vvp"), str(bench), *map(str, verilog)]
    for step in (command, ["vvp", "-n", str(work / "truth.vvp")]):
        try:
            done = subprocess.run(step, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ArcError(f"cannot run {step[0]}: {error}") from None
        if done.returncode:
            raise ArcError(f"{step[0]} failed on the model of {cell}:\n{done.stdout}{done.stderr}".rstrip())

    table = {}
    for inputs, outputs in re.findall(r"^row (\S+) (\S+)$", done.stdout, re.M):
        if not re.fullmatch(r"[01]+", outputs) or len(outputs) != len(pins.outputs):
            raise ArcError(f"the model of {cell} gives {outputs} for inputs {inputs}")
        table[tuple(int(bit) for bit in inputs)] = tuple(int(bit) for bit in outputs)
    if len(table) != 2 ** count:
        raise ArcError(f"the model of {cell} gave {len(table)} of {2 ** count} rows")
    return table


# the sequence of input events

def gray(count):
    return [tuple((code ^ (code >> 1)) >> shift & 1 for shift in reversed(range(count))) for code in range(2 ** count)]


def plan(inputs, outputs, table, slot):
    """Every arc as a rise and a fall of one input under one side state, each in a slot of its own."""
    pairs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for bits in gray(len(others)):
            side = dict(zip(others, bits))
            low = tuple(0 if name == pin else side[name] for name in inputs)
            high = tuple(1 if name == pin else side[name] for name in inputs)
            toggled = [(name, table[high][index]) for index, name in enumerate(outputs)
                       if table[low][index] != table[high][index]]
            if toggled:
                pairs.append((pin, side, low, toggled))
    if not pairs:
        raise ArcError("no input change toggles an output")

    events = []
    start = slot / 4
    state = dict(zip(inputs, pairs[0][2]))
    for pin, side, low, toggled in pairs:
        wanted = dict(zip(inputs, low))
        if wanted != state:
            events.append(Event("set", start, after=dict(wanted)))
            start += slot
            state = wanted
        for level, kind in ((1, "rise"), (0, "fall")):
            state = {**state, pin: level}
            edges = [(name, "rise" if value == level else "fall") for name, value in toggled]
            events.append(Event(kind, start, pin, side, edges, dict(state)))
            start += slot
    return dict(zip(inputs, pairs[0][2])), events, start


def waveform(name, first, events, ramp, vdd, invert=False):
    level = first[name]
    points = [(0.0, level)]
    for event in events:
        if event.after[name] != level:
            points += [(event.start + LEAD, level), (event.start + LEAD + ramp, event.after[name])]
            level = event.after[name]
    volts = [(time, vdd * (1 - value if invert else value)) for time, value in points]
    return " ".join(f"{time:.6g} {value:g}" for time, value in volts)


# the deck

def deck(cell, netlist, pins, order, first, events, stop, conditions, driver, driver_netlist):
    vdd, half = conditions["vdd"], conditions["vdd"] / 2
    slot, ramp = conditions["slot_s"], conditions["ramp_s"]
    node = {name: f"p_{name.lower()}" for name in pins.inputs + pins.outputs}
    node.update({name: "vpwr" for name in pins.power})
    node.update({name: "vgnd" for name in pins.ground})
    if sorted(order) != sorted(node):
        raise ArcError(f"the netlist's pins {' '.join(order)} differ from the LEF's {' '.join(sorted(node))}")

    lines = [f"* arc bench: {cell} at {conditions['corner']}, written by char/arcs.py",
             f".lib \"{conditions['models']}\" {conditions['process']}",
             f".include \"{netlist}\"", f".temp {conditions['temp']}",
             f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
    if driver != "none":
        lines.append(f"vdrv vdrv 0 {vdd}")
        if driver == "weak":
            lines.append(WEAK_DRIVER)
        else:
            if Path(driver_netlist).resolve() != Path(netlist).resolve():
                lines.append(f".include \"{driver_netlist}\"")
            driver_order = subckt_pins(driver_netlist, driver)
            supplies = {"VPWR": "vdrv", "VPB": "vdrv", "VGND": "vgnd", "VNB": "vgnd"}
            if sorted(driver_order) != sorted(["A", "Y", *supplies]):
                raise ArcError(f"{shown(driver_netlist)}: {driver} has pins {' '.join(driver_order)}")

    for name in pins.inputs:
        source_node = node[name] if driver == "none" else f"d_{name.lower()}"
        invert = driver != "none"
        level = vdd * (1 - first[name] if invert else first[name])
        lines.append(f"vin_{name.lower()} {source_node} 0 dc {level:g} "
                     f"pwl({waveform(name, first, events, ramp, vdd, invert)})")
        if driver == "weak":
            lines.append(f"xdrv_{name.lower()} {source_node} {node[name]} vdrv vgnd arc_driver_weak")
        elif driver != "none":
            ends = {**supplies, "A": source_node, "Y": node[name]}
            lines.append(f"xdrv_{name.lower()} {' '.join(ends[pin] for pin in driver_order)} {driver}")
    lines.append(f"xdut {' '.join(node[name] for name in order)} {cell}")
    for name in pins.outputs:
        lines.append(f"cload_{name.lower()} {node[name]} 0 {conditions['load_f']:g}")

    sources = [f"vin_{name.lower()}" for name in pins.inputs]
    control = [".control", "set num_threads=1",
               f"tran {conditions['step_s']:g} {stop:g} 0 {conditions['max_step_s']:g}"]
    if driver != "none":
        control.append("let inputs_in = -i(vdrv)")
    for index, event in enumerate(events):
        if event.kind == "set":
            continue
        begin, end = event.start, event.start + slot
        control.append(f"meas tran qv{index} integ i(vpwr) from={begin:g} to={end:g}")
        if driver == "none":
            # a source's current rings in sign after an edge under trapezoidal integration, so each
            # source is measured by its net charge over the slot and never by its positive half
            control += [f"meas tran qi{index}_{number} integ i({source}) from={begin:g} to={end:g}"
                        for number, source in enumerate(sources)]
        else:
            control.append(f"meas tran qi{index} integ inputs_in from={begin:g} to={end:g}")
        edge = "rise" if event.kind == "rise" else "fall"
        for number, (output, out_edge) in enumerate(event.outputs):
            low, high = 0.2 * vdd, 0.8 * vdd
            first_level, last_level = (low, high) if out_edge == "rise" else (high, low)
            control += [
                f"meas tran d{index}_{number} trig v({node[event.pin]}) val={half:g} {edge}=1 td={begin:g} "
                f"targ v({node[output]}) val={half:g} {out_edge}=1 td={begin:g}",
                f"meas tran s{index}_{number} trig v({node[output]}) val={first_level:g} {out_edge}=1 td={begin:g} "
                f"targ v({node[output]}) val={last_level:g} {out_edge}=1 td={begin:g}",
                f"meas tran e{index}_{number} find v({node[output]}) at={end:g}"]

    # leakage of every input state, each from a dc operating point
    for index, bits in enumerate(itertools.product((0, 1), repeat=len(pins.inputs))):
        for name, value in zip(pins.inputs, bits):
            level = vdd * (1 - value if driver != "none" else value)
            control.append(f"alter vin_{name.lower()} dc = {level:g}")
        control += ["op", f"let lv{index} = -i(vpwr)"]
        if driver == "none":
            delivered = " + ".join(f"v({node[name]})*(-i(vin_{name.lower()}))" for name in pins.inputs)
            control.append(f"let li{index} = {delivered}")
        control.append(f"print lv{index}" + (f" li{index}" if driver == "none" else ""))
    control += ["echo arcs_done = 1", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ngspice output

def figures(text):
    """name = value lines, with the targ time of a trig-targ measurement where it is given."""
    values, targets = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() in ("temp", "tnom"):
            continue
        name = match[1].lower()
        if name in values:
            raise ArcError(f"ngspice printed {name} twice")
        try:
            values[name] = float(match[2])
        except ValueError:
            raise ArcError(f"cannot read ngspice's line {line.strip()!r}") from None
        if not math.isfinite(values[name]):
            raise ArcError(f"ngspice gave {name} = {match[2]}")
        target = re.search(r"targ=\s*(\S+)", match[3])
        if target:
            targets[name] = float(target[1])
    return values, targets


def side_text(side):
    return " ".join(f"{name}={value}" for name, value in side.items()) or "no side inputs"


def collect(text, pins, events, conditions):
    values, targets = figures(text)
    if values.get("arcs_done") != 1:
        raise ArcError("ngspice stopped before the end of the bench")
    vdd, slot = conditions["vdd"], conditions["slot_s"]

    def get(name, what):
        if name not in values:
            raise ArcError(f"{what}: ngspice gave no {name}")
        return values[name]

    arcs, energies = [], []
    for index, event in enumerate(events):
        if event.kind == "set":
            continue
        where = f"{event.pin} {event.kind}, {side_text(event.side)}"
        for number, (output, edge) in enumerate(event.outputs):
            label = f"{where}: {output} {edge}"
            name = f"d{index}_{number}"
            if name not in values or targets.get(name, math.inf) > event.start + slot:
                raise ArcError(f"{label}: the output never crossed 50% within its slot of {slot * 1e9:g} ns")
            level = get(f"e{index}_{number}", label)
            rail = vdd if edge == "rise" else 0.0
            if abs(level - rail) > SETTLED * vdd:
                raise ArcError(f"{label}: the output stood at {level:.3f} V at the end of its slot, "
                               f"not within {SETTLED:.0%} of {rail:g} V")
            arcs.append({"pin": event.pin, "edge": event.kind, "side": event.side, "output": output,
                         "output_edge": edge, "delay_s": values[name],
                         "transition_s": get(f"s{index}_{number}", label), "arc": label})
        if conditions["driver"] == "none":
            # a source that takes back more than it gives, as a falling input does, counts as none
            delivered = sum(max(0.0, -get(f"qi{index}_{number}", where)) for number in range(len(pins.inputs)))
        else:
            delivered = get(f"qi{index}", where)
        energies.append({"pin": event.pin, "edge": event.kind, "side": event.side,
                         "vpwr_j": -vdd * get(f"qv{index}", where), "inputs_j": vdd * delivered})

    leakage = []
    for index, bits in enumerate(itertools.product((0, 1), repeat=len(pins.inputs))):
        state = dict(zip(pins.inputs, bits))
        where = f"leakage at {side_text(state)}"
        leakage.append({"state": state, "vpwr_w": vdd * get(f"lv{index}", where),
                        "inputs_w": get(f"li{index}", where) if conditions["driver"] == "none" else None})
    return arcs, energies, leakage


# results

def worst(arcs):
    """The arc of the greatest delay; of equal delays, the first."""
    if not arcs:
        raise ArcError("no arcs to judge")
    found = arcs[0]
    for arc in arcs[1:]:
        if arc["delay_s"] > found["delay_s"]:
            found = arc
    return found


def mean(values):
    values = list(values)
    if not values:
        raise ArcError("nothing to average")
    return sum(values) / len(values)


def summary(arcs, energies, leakage, width, height):
    slowest = worst(arcs)
    return {"arcs": len(arcs), "delay_worst_s": slowest["delay_s"], "worst_arc": slowest["arc"],
            "delay_mean_s": mean(arc["delay_s"] for arc in arcs),
            "transition_worst_s": max(arc["transition_s"] for arc in arcs),
            "transition_mean_s": mean(arc["transition_s"] for arc in arcs),
            "energy_vpwr_j": mean(event["vpwr_j"] for event in energies),
            "energy_inputs_j": mean(event["inputs_j"] for event in energies),
            "leakage_mean_w": mean(state["vpwr_w"] for state in leakage),
            "leakage_max_w": max(state["vpwr_w"] for state in leakage),
            "leakage_inputs_mean_w": (None if any(state["inputs_w"] is None for state in leakage)
                                      else mean(state["inputs_w"] for state in leakage)),
            "width_um": width, "height_um": height, "area_um2": width * height}


PRINTED = (("arcs", "arcs", 1, "d"), ("delay_worst_ps", "delay_worst_s", 1e12, ".1f"),
           ("delay_mean_ps", "delay_mean_s", 1e12, ".1f"), ("transition_worst_ps", "transition_worst_s", 1e12, ".1f"),
           ("transition_mean_ps", "transition_mean_s", 1e12, ".1f"), ("energy_vpwr_fj", "energy_vpwr_j", 1e15, ".2f"),
           ("energy_inputs_fj", "energy_inputs_j", 1e15, ".2f"), ("leakage_mean_nw", "leakage_mean_w", 1e9, ".3f"),
           ("leakage_max_nw", "leakage_max_w", 1e9, ".3f"), ("area_um2", "area_um2", 1, ".2f"))


def printed(result):
    lines = [f"{name} = {result['summary'][key] * scale:{form}}" for name, key, scale, form in PRINTED]
    for state in result["leakage"]:
        bits = "_".join(f"{pin.lower()}_{value}" for pin, value in state["state"].items())
        lines.append(f"leakage_{bits}_nw = {state['vpwr_w'] * 1e9:.3f}")
    return "\n".join(lines + [f"worst_arc = {result['summary']['worst_arc']}"])


# running

def corner(name, limits, process=None, vdd=None, temp=None):
    found = {}
    if limits and Path(limits).is_file():
        for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
            if entry.get("name") == name:
                found = {"process": entry.get("process", name), "vdd": entry["vdd"], "temp": entry["temp"]}
    found.update({key: value for key, value in (("process", process), ("vdd", vdd), ("temp", temp))
                  if value is not None})
    missing = [key for key in ("process", "vdd", "temp") if key not in found]
    if missing:
        raise ArcError(f"corner {name} is not in {shown(limits)}: give --{' and --'.join(missing)}")
    return found


def run_ngspice(command, text, folder):
    (folder / "arcs.spice").write_text(text)
    try:
        done = subprocess.run([*shlex.split(command), "-b", "arcs.spice"], capture_output=True, text=True,
                              cwd=folder, stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise ArcError(f"cannot start ngspice ({command}): {error}") from None
    log = done.stdout + done.stderr
    (folder / "arcs.log").write_text(log)
    if done.returncode:
        tail = "\n".join(log.strip().splitlines()[-6:])
        raise ArcError(f"ngspice exited with status {done.returncode}:\n{tail}")
    return done.stdout


def measure(args):
    for path, what in ((args.netlist, "netlist"), (args.lef, "LEF"), (args.models, "model file")):
        require(path, what)
    conditions = {"corner": args.corner, **corner(args.corner, args.limits, args.process, args.vdd, args.temp),
                  "ramp_s": seconds(args.ramp), "load_f": seconds(args.load), "slot_s": seconds(args.slot),
                  "driver": args.driver, "models": str(Path(args.models).resolve())}
    conditions["step_s"] = 1e-12
    conditions["max_step_s"] = min(10e-12, conditions["ramp_s"] / 10)
    if conditions["slot_s"] <= LEAD + conditions["ramp_s"]:
        raise ArcError("the slot must be longer than the input ramp")
    driver_netlist = Path(args.driver_netlist).resolve()
    if args.driver == "gird_inv_2":
        require(driver_netlist, "driver netlist")

    width, height, pins = lef_macro(args.lef, args.cell)
    if not pins.inputs or not pins.outputs or not pins.power or not pins.ground:
        raise ArcError(f"{shown(args.lef)}: {args.cell} needs inputs, outputs, power and ground pins")
    order = subckt_pins(args.netlist, args.cell)
    with tempfile.TemporaryDirectory() as scratch:
        table = truth_table(args.cell, pins, args.verilog, args.define, Path(scratch))
    first, events, stop = plan(pins.inputs, pins.outputs, table, conditions["slot_s"])
    text = deck(args.cell, Path(args.netlist).resolve(), pins, order, first, events, stop, conditions,
                args.driver, driver_netlist)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "arcs.json").unlink(missing_ok=True)
    log = run_ngspice(args.ngspice, text, folder)
    arcs, energies, leakage = collect(log, pins, events, conditions)
    conditions["models"] = shown(conditions["models"])
    return {"generator": "char/arcs.py", "cell": args.cell, "netlist": shown(args.netlist),
            "lef": shown(args.lef), "conditions": conditions,
            "definitions": {
                "delay": "input 50% to output 50%",
                "transition": "output 20% to 80%",
                "energy_vpwr": "VDD times the charge drawn from VPWR in the event's slot, mean over input edges",
                "energy_inputs": ("VDD times the net charge that each input source delivers into the cell, where it delivers more "
                                  "than it takes back," if args.driver == "none"
                                  else "VDD times the charge drawn from the drivers' supply") +
                                 " in the event's slot, mean over input edges",
                "leakage": "VDD times the VPWR current at the dc operating point of each input state",
                "leakage_inputs": "the power the ideal input sources deliver at that point, with no driver"},
            "summary": summary(arcs, energies, leakage, width, height),
            "arcs": arcs, "events": energies, "leakage": leakage}


def parse_args(argv):
    pdk = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="delay, transition, energy and leakage of every arc of one cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--lef", type=Path)
    parser.add_argument("--verilog", type=Path, nargs="+")
    parser.add_argument("--define", nargs="*", default=[], help="Verilog defines for the model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--ramp", default="100p", help="input ramp, 0% to 100%")
    parser.add_argument("--load", default="5f", help="capacitance on every output")
    parser.add_argument("--slot", default="4n", help="time given to each input edge")
    parser.add_argument("--driver", choices=DRIVERS, default="none")
    parser.add_argument("--driver-netlist", type=Path, default=Path("build/extracted/gird_inv_2.spice"))
    parser.add_argument("--models", type=Path, default=Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    cell = args.cell
    args.netlist = args.netlist or Path(f"build/extracted/{cell}.spice")
    args.lef = args.lef or Path(f"build/lef/{cell}.lef")
    args.verilog = args.verilog or [Path(f"cells/{cell}/{cell}.v")]
    args.out = args.out or Path(f"build/arcs/{cell}_{args.corner}")
    return args


def main(argv=None):
    args = parse_args(argv)
    try:
        result = measure(args)
    except ArcError as error:
        print(f"arcs: {args.cell}: {error}", file=sys.stderr)
        return 1
    text = json.dumps(result, indent=1).replace("{\n ", "{", 1)
    (args.out / "arcs.json").write_text(text + "\n")
    print(printed(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
