#!/usr/bin/env python3
"""Liberty of one corner from the characteriser's record, built and written through liberty-parser."""
import argparse
import json
import sys
from pathlib import Path

import sympy
from liberty.boolean_functions import format_boolean_function
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group
from sympy.logic import boolalg

GENERATOR = "char/liberty_out.py"
DELAY_TEMPLATE = "delay_template"
POWER_TEMPLATE = "energy_template"
# liberty units: ns, pF, nW, pJ (pF times V squared)
NS, PF, NW, PJ = 1e-9, 1e-12, 1e-9, 1e-12


class LibertyError(Exception):
    pass


def library_name(record):
    conditions = next(iter(conditions_of(record)), None)
    if conditions is None:
        raise LibertyError(f"the record of corner {record.get('corner')} holds no logic cell")
    return (f"gird__{conditions['process']}_{round(conditions['temp']):03d}C_"
            f"{conditions['vdd']:.2f}".replace(".", "v"), conditions)


def conditions_of(record):
    for entry in record["cells"].values():
        for result in entry.get("pins", {}).values():
            yield result["conditions"]


def number(value):
    return float(f"{value:.6g}")


def row(values, scale):
    return EscapedString(", ".join(f"{value / scale:.6g}" for value in values))


def quoted(text):
    return EscapedString(text)


def literal(name, value):
    return sympy.Symbol(name) if value else ~sympy.Symbol(name)


def tidy(text):
    """format_boolean_function's text without the brackets that enclose the whole of it."""
    while text.startswith("(") and text.endswith(")"):
        depth = 0
        for index, char in enumerate(text):
            depth += {"(": 1, ")": -1}.get(char, 0)
            if depth == 0 and index < len(text) - 1:
                return text
        text = text[1:-1]
    return text


def expression(states, names):
    """The Liberty expression that holds in exactly these states of names, or None where it always holds."""
    terms = [boolalg.And(*[literal(name, state[name]) for name in names]) for state in states]
    found = sympy.simplify_logic(boolalg.Or(*terms), form="dnf")
    if found is sympy.true:
        return None
    return tidy(format_boolean_function(found))


def function_of(entry, output):
    inputs, outputs = entry["inputs"], entry["outputs"]
    index = outputs.index(output)
    states = [dict(zip(inputs, bits)) for bits, out in entry["table"] if out[index]]
    if not states:
        return "0"
    return expression(states, inputs) or "1"


def table(name, template, points, rows, columns, value, scale):
    values = [row([value(points[f"{i},{j}"]) for j in range(columns)], scale) for i in range(rows)]
    return Group(name, [template], attributes=[Attribute("values", values)])


def pg_pins(entry):
    groups = []
    for name in sorted(entry["power"] + entry["ground"]):
        well = name in ("VPB", "VNB")
        if name in entry["power"]:
            kind = "nwell" if well else "primary_power"
        else:
            kind = "pwell" if well else "primary_ground"
        attributes = [Attribute("pg_type", quoted(kind)), Attribute("voltage_name", quoted(name))]
        if well:
            attributes.append(Attribute("physical_connection", quoted("device_layer")))
        else:
            bias = "VPB" if name in entry["power"] else "VNB"
            if bias in entry["power"] + entry["ground"]:
                attributes.append(Attribute("related_bias_pin", quoted(bias)))
        groups.append(Group("pg_pin", [quoted(name)], attributes=attributes))
    return groups


def primary(entry, kind):
    names = [name for name in entry[kind] if name not in ("VPB", "VNB")]
    if len(names) != 1:
        raise LibertyError(f"a cell needs one primary {kind} pin, not {names}")
    return names[0]


def input_pin(entry, pin, result, settings):
    """Pin capacitance: the charge that the input draws over the swing, the greatest over its side states at
    the grid's centre, for the rising and the falling edge."""
    vdd = result["conditions"]["vdd"]
    middle = f"{len(settings['slews_ns']) // 2},{len(settings['loads_pf']) // 2}"
    charge = {"rise": [], "fall": []}
    for unit in result["units"]:
        charge[unit["edge"]].append(abs(unit["points"][middle]["input_charge_c"]) / vdd)
    rise, fall = max(charge["rise"]), max(charge["fall"])
    return Group("pin", [quoted(pin)], attributes=[
        Attribute("direction", quoted("input")),
        Attribute("capacitance", number((rise + fall) / 2 / PF)),
        Attribute("rise_capacitance", number(rise / PF)),
        Attribute("fall_capacitance", number(fall / PF)),
        Attribute("related_power_pin", quoted(primary(entry, "power"))),
        Attribute("related_ground_pin", quoted(primary(entry, "ground")))])


def arcs_of(entry, output):
    """Each timing group of output: (related pin, sense, the side states it holds in, unit of each edge)."""
    found = []
    for pin in entry["inputs"]:
        result = entry["pins"][pin]
        chosen = {(item["sense"], item["edge"]): item for item in result["chosen"] if item["output"] == output}
        senses = sorted({sense for sense, _ in chosen})
        for sense in senses:
            if (sense, "rise") not in chosen or (sense, "fall") not in chosen:
                raise LibertyError(f"{pin} to {output} ({sense}) lacks a rising or a falling table")
            states = [unit["side"] for unit in result["units"]
                      if any(moved["output"] == output and moved["sense"] == sense for moved in unit["outputs"])]
            unique = [dict(state) for state in {tuple(sorted(state.items())): 0 for state in states}]
            others = [name for name in entry["inputs"] if name != pin]
            when = expression(unique, others) if len(senses) > 1 and others else None
            found.append((pin, sense, when, {edge: result["units"][chosen[(sense, edge)]["unit"]]
                                             for edge in ("rise", "fall")}))
    return found


def output_pin(entry, output, settings):
    rows, columns = len(settings["slews_ns"]), len(settings["loads_pf"])
    attributes = [Attribute("direction", quoted("output")),
                  Attribute("function", quoted(function_of(entry, output))),
                  Attribute("max_capacitance", number(settings["loads_pf"][-1])),
                  Attribute("related_power_pin", quoted(primary(entry, "power"))),
                  Attribute("related_ground_pin", quoted(primary(entry, "ground")))]
    groups = []
    for pin, sense, when, edges in arcs_of(entry, output):
        rise, fall = edges["rise"], edges["fall"]
        condition = [Attribute("when", quoted(when))] if when else []

        def share(point, unit):
            return point["internal_j"] / len(unit["outputs"])

        groups.append(Group("internal_power", [], attributes=[Attribute("related_pin", quoted(pin)), *condition],
                            groups=[table("rise_power", POWER_TEMPLATE, rise["points"], rows, columns,
                                          lambda point: share(point, rise), PJ),
                                    table("fall_power", POWER_TEMPLATE, fall["points"], rows, columns,
                                          lambda point: share(point, fall), PJ)]))
        groups.append(Group("timing", [], attributes=[
            Attribute("related_pin", quoted(pin)), Attribute("timing_sense", quoted(sense)),
            Attribute("timing_type", quoted("combinational")), *condition], groups=[
            table("cell_rise", DELAY_TEMPLATE, rise["points"], rows, columns,
                  lambda point: point["outputs"][output]["delay_s"], NS),
            table("rise_transition", DELAY_TEMPLATE, rise["points"], rows, columns,
                  lambda point: point["outputs"][output]["transition_s"], NS),
            table("cell_fall", DELAY_TEMPLATE, fall["points"], rows, columns,
                  lambda point: point["outputs"][output]["delay_s"], NS),
            table("fall_transition", DELAY_TEMPLATE, fall["points"], rows, columns,
                  lambda point: point["outputs"][output]["transition_s"], NS)]))
    return Group("pin", [quoted(output)], attributes=attributes, groups=groups)


def leakage_of(entry):
    states = entry["pins"][entry["inputs"][0]]["leakage"]
    if not states or len(states) != 2 ** len(entry["inputs"]):
        raise LibertyError("the record lacks the leakage of some input states")
    groups = [Group("leakage_power", [], attributes=[
        Attribute("value", number(state["leakage_w"] / NW)),
        Attribute("when", quoted(expression([state["state"]], entry["inputs"])))]) for state in states]
    mean = sum(state["leakage_w"] for state in states) / len(states)
    return number(mean / NW), groups


def cell_group(name, entry, settings):
    attributes = [Attribute("area", number(entry["area_um2"]))]
    groups = []
    if "pins" in entry:
        mean, states = leakage_of(entry)
        attributes.append(Attribute("cell_leakage_power", mean))
        groups += states
    groups += pg_pins(entry)
    if "pins" in entry:
        groups += [input_pin(entry, pin, entry["pins"][pin], settings) for pin in entry["inputs"]]
        groups += [output_pin(entry, output, settings) for output in entry["outputs"]]
    return Group("cell", [quoted(name)], attributes=attributes, groups=groups)


def library(record):
    settings = record["settings"]
    name, conditions = library_name(record)
    vdd = conditions["vdd"]
    index_1 = row([value * NS for value in settings["slews_ns"]], NS)
    index_2 = row([value * PF for value in settings["loads_pf"]], PF)
    low, high, at = (round(settings[key] * 100, 6) for key in ("slew_low", "slew_high", "delay_at"))
    attributes = [
        Attribute("delay_model", "table_lookup"), Attribute("technology", quoted("cmos")),
        Attribute("time_unit", quoted("1ns")), Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1mA")), Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("leakage_power_unit", quoted("1nW")), Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1.0), Attribute("nom_voltage", number(vdd)),
        Attribute("nom_temperature", number(conditions["temp"])),
        Attribute("default_operating_conditions", quoted(name)),
        Attribute("input_threshold_pct_rise", at), Attribute("input_threshold_pct_fall", at),
        Attribute("output_threshold_pct_rise", at), Attribute("output_threshold_pct_fall", at),
        Attribute("slew_lower_threshold_pct_rise", low), Attribute("slew_lower_threshold_pct_fall", low),
        Attribute("slew_upper_threshold_pct_rise", high), Attribute("slew_upper_threshold_pct_fall", high),
        Attribute("slew_derate_from_library", 1.0),
        Attribute("default_max_transition", number(settings["slews_ns"][-1])),
        Attribute("default_cell_leakage_power", 0.0), Attribute("default_fanout_load", 1.0),
        Attribute("default_input_pin_cap", 0.0), Attribute("default_output_pin_cap", 0.0),
        Attribute("default_inout_pin_cap", 0.0),
        *[Attribute("voltage_map", [quoted(pin), number(vdd if pin in ("VPWR", "VPB") else 0.0)])
          for pin in ("VGND", "VNB", "VPB", "VPWR")]]
    groups = [
        Group("operating_conditions", [quoted(name)], attributes=[
            Attribute("process", 1.0), Attribute("voltage", number(vdd)),
            Attribute("temperature", number(conditions["temp"])), Attribute("tree_type", quoted("balanced_tree"))]),
        Group("lu_table_template", [DELAY_TEMPLATE], attributes=[
            Attribute("variable_1", "input_net_transition"), Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [index_1]), Attribute("index_2", [index_2])]),
        Group("power_lut_template", [POWER_TEMPLATE], attributes=[
            Attribute("variable_1", "input_transition_time"), Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [index_1]), Attribute("index_2", [index_2])])]
    groups += [cell_group(cell, entry, settings) for cell, entry in record["cells"].items()]
    return name, Group("library", [quoted(name)], attributes=attributes, groups=groups)


def write(record, out):
    name, group = library(record)
    text = (f"/* generated by {GENERATOR} from the runs of char/characterise.py on the netlists that signoff "
            f"extract writes */\n{group}\n")
    # what was written must read back
    parsed = parse_liberty(text)
    if parsed.args[0] != name:
        raise LibertyError(f"{out} reads back as library {parsed.args[0]}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of one corner from char/characterise.py's record")
    parser.add_argument("--record", type=Path, required=True, help="build/char/CORNER.json")
    parser.add_argument("--out", type=Path, help="default: build/lib/<library>.lib")
    args = parser.parse_args(argv)
    try:
        if not args.record.is_file():
            raise LibertyError(f"missing record {args.record}")
        record = json.loads(args.record.read_text())
        out = args.out or Path("build/lib") / f"{library_name(record)[0]}.lib"
        name = write(record, out)
    except (LibertyError, KeyError, ValueError, json.JSONDecodeError) as error:
        print(f"liberty: {args.record}: {error!r}" if isinstance(error, KeyError) else f"liberty: {error}",
              file=sys.stderr)
        return 1
    print(f"liberty: {name} written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
