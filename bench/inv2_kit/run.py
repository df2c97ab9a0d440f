#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shlex
import string
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent

CORNER = "tt"
VDD = 1.8
TEMP = 25
LOAD = 5e-15
RAMP = 100e-12
PERIOD = 1e-9
DELAY = 0.2e-9
STEP = 1e-12

ENERGY_BAND = (0.9, 1.25)
DELAY_BAND = (1.0, 1.3)

MEASURES = ("tphl", "tplh", "charge", "energy")
HALF_MEASURES = ("rise_pullup", "fall_pulldown")
JUNCTION = ("cj", "cjsw", "cjswg", "mj", "mjsw", "mjswg", "pb", "pbsw", "pbswg")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)


class BenchError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    pins: list
    lines: list


@dataclass
class Cell:
    label: str
    name: str
    netlist: Path
    lef: Path


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    scale = SUFFIX[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def shown(path):
    """A path as the reports give it, relative to the repository or to $PDK_ROOT."""
    path = Path(path).resolve()
    pdk = os.environ.get("PDK_ROOT")
    for base, prefix in ((ROOT, ""), (Path(pdk).resolve() if pdk else None, "$PDK_ROOT/")):
        if base and path.is_relative_to(base):
            return prefix + str(path.relative_to(base))
    return str(path)


def require(path, what, hint=""):
    if not Path(path).is_file():
        raise BenchError(f"missing {what} {shown(path)}{hint}")


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_subckt(path, name):
    found = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found = Subckt(words[1], [pin for pin in words[2:] if "=" not in pin], [])
        elif found and head == ".ends":
            return found
        elif found:
            found.lines.append(line)
    raise BenchError(f"{shown(path)} holds no complete subckt {name}")


def parameters(words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        values[key.lower()] = spice_number(value)
    return values


def is_fet(words):
    return words[0][0] in "Xx" and len(words) >= 6 and "fet" in words[5].lower()


def devices(subckt):
    found = []
    for line in subckt.lines:
        words = line.split()
        if is_fet(words):
            values = parameters(words[6:])
            if values.get("nf", 1) != 1:
                raise BenchError(f"{subckt.name}: {words[0]} has nf other than 1")
            found.append({"name": words[0].lower(), "drain": words[1], "source": words[3],
                          "model": words[5].lower(), "values": values})
    if not found:
        raise BenchError(f"{subckt.name} holds no transistor")
    return found


def capacitors(subckt):
    found = []
    for line in subckt.lines:
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise BenchError(f"{subckt.name}: cannot read capacitor line {line!r}")
            found.append((words[1], words[2], spice_number(words[3])))
    return found


def nodes(subckt, connections):
    missing = [pin for pin in subckt.pins if pin.upper() not in connections]
    if missing:
        raise BenchError(f"{subckt.name}: no testbench node for pin {', '.join(missing)}")
    return " ".join(connections[pin.upper()] for pin in subckt.pins)


def half(subckt, keep, name):
    """The cell with the devices of one type only, `pfet` or `nfet`, and every capacitor."""
    kept, dropped = [], 0
    for line in subckt.lines:
        words = line.split()
        if is_fet(words) and keep not in words[5].lower():
            dropped += 1
        else:
            kept.append(line)
    if not dropped or not any(is_fet(line.split()) for line in kept):
        raise BenchError(f"{subckt.name}: cannot split into a {keep} half")
    return "\n".join([f".subckt {name} {' '.join(subckt.pins)}", *kept, f".ends {name}", ""])


def lef_size(path, macro):
    text = Path(path).read_text()
    body = re.search(rf"^MACRO {re.escape(macro)}\s*\n(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    size = body and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body[1], re.M)
    if not size:
        raise BenchError(f"{shown(path)} gives no SIZE for MACRO {macro}")
    return float(size[1]), float(size[2])


# ngspice

def run_ngspice(command, deck, log):
    try:
        result = subprocess.run([*shlex.split(command), "-b", str(deck)], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise BenchError(f"cannot start ngspice ({command}): {error}") from error
    text = result.stdout + result.stderr
    Path(log).write_text(f"* ngspice -b {shown(deck)}, run by bench/inv2_kit/run.py (make inv2-kit)\n" + text)
    if result.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise BenchError(f"ngspice failed on {shown(deck)} (exit {result.returncode}), see {shown(log)}:\n{tail}")
    return text


def measures(text, names, source):
    values = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=\s*(.*)$", text, re.M | re.I)
        if len(lines) != 1:
            raise BenchError(f"{source}: {'no' if not lines else 'more than one'} measurement line for {name}")
        value = lines[0].split()[0] if lines[0].split() else ""
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: cannot read measurement {name} = {lines[0].strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: measurement {name} is {value}")
        values[name] = number
    return values


def showmod(text):
    """Model parameters from showmod, by instance path (xdut.x0)."""
    models, current = {}, None
    for line in text.splitlines():
        head = re.match(r"^\s*model\s+(\S+?):", line)
        if head:
            current = models.setdefault(head[1].lower(), {})
            continue
        pair = re.match(r"^\s+(\w+)\s+(\S+)\s*$", line)
        if current is not None and pair:
            try:
                current[pair[1].lower()] = float(pair[2])
            except ValueError:
                current = None
        elif line.strip():
            current = None
    return models


def showmod_commands(found):
    wanted = [f"{kind}{side}" for side in "sd" for kind in JUNCTION]
    wanted += ["cgso", "cgdo", "cgsl", "cgdl", "cf"]
    return "\n".join(f"showmod m.xdut.{device['name']}.m{device['model']} : {' '.join(wanted)}"
                     for device in found)


# hand calculation

def junction_charge(capacitance, grading, potential, volts):
    """Charge of a graded junction taken from zero to `volts` reverse bias."""
    if capacitance == 0:
        return 0.0
    return capacitance * potential / (1 - grading) * ((1 + volts / potential) ** (1 - grading) - 1)


def side_charge(model, side, area, perimeter, width, volts):
    def get(name):
        key = f"{name}{side}"
        if key not in model:
            raise BenchError(f"showmod gave no {key}")
        return model[key]

    charge = junction_charge(get("cj") * area, get("mj"), get("pb"), volts)
    # a perimeter shorter than the gate edge is taken as sidewall alone, as BSIM4 does
    if perimeter < width:
        return charge + junction_charge(get("cjsw") * perimeter, get("mjsw"), get("pbsw"), volts)
    charge += junction_charge(get("cjsw") * (perimeter - width), get("mjsw"), get("pbsw"), volts)
    return charge + junction_charge(get("cjswg") * width, get("mjswg"), get("pbswg"), volts)


def hand_energy(subckt, models, output="Y", opposite="A", volts=VDD, load=LOAD):
    """(C_load + C_Y) VDD^2 with C_Y from the netlist's capacitors and its devices' drains."""
    wiring = 0.0
    on_output = 0.0
    for first, second, value in capacitors(subckt):
        if output not in (first.upper(), second.upper()) or first.upper() == second.upper():
            continue
        other = second if first.upper() == output else first
        on_output += value
        wiring += value * (2 if other.upper() == opposite else 1)

    # the model library sets scale=1u, so netlist sizes are in um
    junction = 0.0
    overlap = 0.0
    for device in devices(subckt):
        values = device["values"]
        multiplier = values.get("m", values.get("mult", 1.0))
        width = values["w"] * 1e-6 * multiplier
        for side, terminal in (("d", device["drain"]), ("s", device["source"])):
            if terminal.upper() != output:
                continue
            model = models.get(f"xdut.{device['name']}")
            if model is None:
                raise BenchError(f"showmod gave nothing for xdut.{device['name']}")
            area = values.get(f"a{side}", 0.0) * 1e-12 * multiplier
            perimeter = values.get(f"p{side}", 0.0) * 1e-6 * multiplier
            junction += side_charge(model, side, area, perimeter, width, volts) * volts
            missing = [key for key in (f"cg{side}o", f"cg{side}l", "cf") if key not in model]
            if missing:
                raise BenchError(f"showmod gave no {', '.join(missing)} for xdut.{device['name']}")
            overlap_per_width = model[f"cg{side}o"] + model[f"cg{side}l"] + model["cf"]
            overlap += 2 * overlap_per_width * width * volts ** 2

    parts = {"load": load * volts ** 2, "wiring": wiring * volts ** 2, "junction": junction, "overlap": overlap}
    return {"c_y_extracted_f": on_output, "parts_j": parts, "hand_j": sum(parts.values())}


def within(ratio, band):
    return band[0] <= ratio <= band[1]


def energy_check(measured, hand):
    ratio = measured / hand["hand_j"]
    return {**hand, "measured_j": measured, "ratio": ratio, "band": list(ENERGY_BAND),
            "passed": within(ratio, ENERGY_BAND)}


def delay_check(full, halves):
    rise = full["tplh"] / halves["rise_pullup"]
    fall = full["tphl"] / halves["fall_pulldown"]
    return {"rise_pullup_s": halves["rise_pullup"], "fall_pulldown_s": halves["fall_pulldown"],
            "tplh_over_rise": rise, "tphl_over_fall": fall, "band": list(DELAY_BAND),
            "passed": within(rise, DELAY_BAND) and within(fall, DELAY_BAND)}


# decks

def common(models, title):
    return {"title": title, "models": models, "corner": CORNER, "temp": TEMP, "vdd": VDD, "half": VDD / 2,
            "load": f"{LOAD:g}", "ramp": f"{RAMP:g}", "delay": f"{DELAY:g}", "step": f"{STEP:g}"}


def connections(input_node, output_node):
    return {"A": input_node, "Y": output_node, "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}


def measure_cell(cell, args, out):
    subckt = read_subckt(cell.netlist, cell.name)
    found = devices(subckt)
    title = f"written by bench/inv2_kit/run.py (make inv2-kit): {cell.name} at {CORNER}"

    deck = out / f"tb_{cell.label}.spice"
    text = string.Template((BENCH / "tb_inv2.spice").read_text()).substitute(
        common(args.models, title), netlist=Path(cell.netlist).resolve(), cell=subckt.name,
        nodes=nodes(subckt, connections("a", "y")), period=f"{PERIOD:g}", stop=f"{2 * PERIOD:g}",
        width=f"{PERIOD / 2 - RAMP:g}", showmod=showmod_commands(found))
    deck.write_text(text)
    log = run_ngspice(args.ngspice, deck, out / f"tb_{cell.label}.log")
    full = measures(log, MEASURES, shown(deck))
    models = showmod(log)

    fields = {}
    for keep, role, input_node, output_node in (("pfet", "pullup", "afall", "yup"),
                                                ("nfet", "pulldown", "arise", "ydown")):
        path = out / f"{cell.label}_{role}.spice"
        path.write_text(f"* {title}, {keep} devices only\n" + half(subckt, keep, f"{subckt.name}_{role}"))
        fields.update({f"{role}_netlist": path.resolve(), f"{role}_cell": f"{subckt.name}_{role}",
                       f"{role}_nodes": nodes(subckt, connections(input_node, output_node))})
    deck = out / f"half_{cell.label}.spice"
    text = string.Template((BENCH / "tb_half.spice").read_text()).substitute(
        common(args.models, title + ", one half at a time"), **fields,
        ramp_end=f"{DELAY + RAMP:g}", stop=f"{DELAY + PERIOD / 4:g}")
    deck.write_text(text)
    log = run_ngspice(args.ngspice, deck, out / f"half_{cell.label}.log")
    split = measures(log, HALF_MEASURES, shown(deck))

    width, height = lef_size(cell.lef, cell.name)
    return {"cell": cell.name, "netlist": shown(cell.netlist), "lef": shown(cell.lef),
            "tplh_s": full["tplh"], "tphl_s": full["tphl"], "energy_j": full["energy"],
            "width_um": width, "height_um": height, "area_um2": width * height,
            "energy_check": energy_check(full["energy"], hand_energy(subckt, models)),
            "delay_check": delay_check(full, split)}


# report

FIGURES = (("tpLH (ps)", "tplh_s", 1e12, 1), ("tpHL (ps)", "tphl_s", 1e12, 1),
           ("energy per cycle (fJ)", "energy_j", 1e15, 2), ("area (um2)", "area_um2", 1, 3))


def table(result):
    ours, kit = result["cells"]["ours"], result["cells"]["kit"]
    lines = [f"| figure | {ours['cell']} | {kit['cell']} | ratio |", "|---|---:|---:|---:|"]
    for label, key, scale, digits in FIGURES:
        lines.append(f"| {label} | {ours[key] * scale:.{digits}f} | {kit[key] * scale:.{digits}f} | "
                     f"{result['ratios'][key]:.2f} |")

    lines += ["", f"| check | {ours['cell']} | {kit['cell']} |", "|---|---:|---:|"]

    def row(label, pick):
        lines.append(f"| {label} | {pick(ours)} | {pick(kit)} |")

    def part(name):
        return lambda cell: f"{cell['energy_check']['parts_j'][name] * 1e15:.2f}"

    row("C_Y from the netlist's capacitors (fF)", lambda cell: f"{cell['energy_check']['c_y_extracted_f'] * 1e15:.3f}")
    row("C_load VDD^2 (fJ)", part("load"))
    row("wiring on Y, A-Y twice (fJ)", part("wiring"))
    row("drain junctions on Y (fJ)", part("junction"))
    row("gate-drain overlap, twice (fJ)", part("overlap"))
    row("energy by hand (fJ)", lambda cell: f"{cell['energy_check']['hand_j'] * 1e15:.2f}")
    row(f"measured / by hand, {ENERGY_BAND[0]} to {ENERGY_BAND[1]}",
        lambda cell: f"{cell['energy_check']['ratio']:.3f}")
    row("rise, pull-down removed (ps)", lambda cell: f"{cell['delay_check']['rise_pullup_s'] * 1e12:.1f}")
    row(f"tpLH / that rise, {DELAY_BAND[0]} to {DELAY_BAND[1]}",
        lambda cell: f"{cell['delay_check']['tplh_over_rise']:.3f}")
    row("fall, pull-up removed (ps)", lambda cell: f"{cell['delay_check']['fall_pulldown_s'] * 1e12:.1f}")
    row(f"tpHL / that fall, {DELAY_BAND[0]} to {DELAY_BAND[1]}",
        lambda cell: f"{cell['delay_check']['tphl_over_fall']:.3f}")
    return "\n".join(lines)


def failures(result):
    failed = []
    for cell in result["cells"].values():
        for check in ("energy_check", "delay_check"):
            if not cell[check]["passed"]:
                failed.append(f"{cell['cell']}: {check.replace('_', ' ')} outside its band")
    return failed


def parse_args(argv):
    pdk = os.environ.get("PDK_ROOT")

    def from_kit(relative):
        return Path(pdk) / "sky130A" / relative if pdk else None

    parser = argparse.ArgumentParser(description="gird_inv_2 against the kit's inv_2 at tt, 5 fF")
    parser.add_argument("--ours", type=Path, default=Path("build/extracted/gird_inv_2.spice"))
    parser.add_argument("--ours-cell", default="gird_inv_2")
    parser.add_argument("--ours-lef", type=Path, default=Path("build/lef/gird_inv_2.lef"))
    parser.add_argument("--kit", type=Path, default=from_kit("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--kit-cell", default="sky130_fd_sc_hd__inv_2")
    parser.add_argument("--kit-lef", type=Path, default=from_kit("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
    parser.add_argument("--models", type=Path, default=from_kit("libs.tech/combined/sky130.lib.spice"))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--out", type=Path, default=Path("build/inv2_kit"))
    return parser.parse_args(argv)


def run(args):
    require(args.ours, "netlist", ": run make extract")
    require(args.ours_lef, "LEF", ": run make views")
    for path, what in ((args.kit, "kit netlist"), (args.kit_lef, "kit LEF"), (args.models, "model file")):
        if path is None:
            raise BenchError(f"no {what}: PDK_ROOT is not set")
        require(path, what)
    args.models = Path(args.models).resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "inv2_kit.json").unlink(missing_ok=True)

    cells = {"ours": Cell("ours", args.ours_cell, args.ours, args.ours_lef),
             "kit": Cell("kit", args.kit_cell, args.kit, args.kit_lef)}
    measured = {label: measure_cell(cell, args, args.out) for label, cell in cells.items()}
    ratios = {key: measured["ours"][key] / measured["kit"][key] for _, key, _, _ in FIGURES}
    result = {"generator": "bench/inv2_kit/run.py", "command": "make inv2-kit",
              "conditions": {"corner": CORNER, "vdd_v": VDD, "temp_c": TEMP, "load_f": LOAD,
                             "input": {"shape": "ideal linear ramp", "ramp_0_100_s": RAMP,
                                       "ramp_10_90_s": round(0.8 * RAMP, 15), "period_s": PERIOD},
                             "energy_window_s": [PERIOD, 2 * PERIOD], "supply": "VPWR and VPB on one source"},
              "cells": measured, "ratios": ratios}
    result["failures"] = failures(result)
    return result


def main(argv=None):
    args = parse_args(argv)
    try:
        result = run(args)
    except BenchError as error:
        print(f"inv2_kit: {error}", file=sys.stderr)
        return 1

    # the generator key goes on the first line, which marks the file as generated
    text = json.dumps(result, indent=2).replace("{\n  ", "{", 1)
    (args.out / "inv2_kit.json").write_text(text + "\n")
    print(table(result))
    for failure in result["failures"]:
        print(f"inv2_kit: {failure}", file=sys.stderr)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
