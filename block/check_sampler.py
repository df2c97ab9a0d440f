"""The sampler block holds every row cell of the library, in chains with a driver on every input and a load on every output.

Exit 0 when it does, 1 when it does not, 2 when an input can't be read.
"""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import Counter, defaultdict
from pathlib import Path

import taps

LEAST_USES = 2


class BadInput(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BadInput(f"{path}: cannot read it ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise BadInput(f"{path}: {error}")


def library(config_path):
    """Row cells of the sign-off configuration, each with its Verilog model."""
    config = read_toml(config_path)
    section = config.get("library")
    if not isinstance(section, dict) or not isinstance(section.get("cells"), list):
        raise BadInput(f"{config_path}: no [library] cells list")
    verilog = section.get("verilog")
    if not verilog:
        raise BadInput(f"{config_path}: no [library] verilog path")
    row = section.get("row", True)

    cells = {name: {"verilog": verilog, "row": row} for name in section["cells"]}
    for entry in config.get("cell", []):
        name = entry.get("name")
        if not name:
            raise BadInput(f"{config_path}: a [[cell]] has no name")
        cells.setdefault(name, {"verilog": verilog, "row": row})
        cells[name].update({key: entry[key] for key in ("verilog", "row") if key in entry})

    return {name: Path(values["verilog"].replace("{cell}", name))
            for name, values in cells.items() if values["row"]}


def read_design(netlist, models):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise BadInput("yosys: not found on PATH")
    for path in [netlist, *models]:
        if not Path(path).is_file():
            raise BadInput(f"{path}: no such file")

    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / "design.json"
        script = (f"read_verilog -lib {' '.join(str(path) for path in models)}; "
                  f"read_verilog {netlist}; hierarchy -check -auto-top; write_json {out}")
        result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode != 0 or not out.is_file():
            lines = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
            raise BadInput(f"{netlist}: yosys could not read it: {lines[-1] if lines else 'no message'}")
        return json.loads(out.read_text())


def check_netlist(netlist, config_path):
    models = library(config_path)
    design = read_design(netlist, list(models.values()))
    modules = design["modules"]
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        raise BadInput(f"{netlist}: {len(tops)} top modules")
    top = modules[tops[0]]

    # cells with signal ports are the netlist's; the rest are placed by the script
    logic = {name for name in models
             if any(port["direction"] in ("input", "output") for port in modules[name]["ports"].values())}

    problems = []
    uses = Counter()
    drivers, loads = defaultdict(list), defaultdict(list)
    for name, port in top["ports"].items():
        side = drivers if port["direction"] == "input" else loads
        for bit in port["bits"]:
            side[bit].append(f"port {name}")

    for instance, cell in top.get("cells", {}).items():
        kind = cell["type"]
        if kind not in models:
            problems.append(f"{instance} is a {kind}, which is not a row cell of the library")
            continue
        uses[kind] += 1
        for pin, bits in cell["connections"].items():
            direction = cell.get("port_directions", {}).get(pin)
            for bit in bits:
                if isinstance(bit, str):
                    problems.append(f"{instance}.{pin} is tied to the constant {bit}")
                elif direction == "input":
                    loads[bit].append(f"{instance}.{pin}")
                elif direction == "output":
                    drivers[bit].append(f"{instance}.{pin}")

    for cell in sorted(logic):
        if uses[cell] < LEAST_USES:
            problems.append(f"{cell} has {uses[cell]} instances, fewer than {LEAST_USES}")
    for instance, cell in top.get("cells", {}).items():
        if cell["type"] not in models:
            continue
        for pin, bits in cell["connections"].items():
            direction = cell.get("port_directions", {}).get(pin)
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if direction == "input" and len(drivers[bit]) != 1:
                    problems.append(f"{instance}.{pin} has {len(drivers[bit])} drivers")
                if direction == "output" and not loads[bit]:
                    problems.append(f"{instance}.{pin} drives no load")
                if direction == "output" and len(drivers[bit]) > 1:
                    problems.append(f"{instance}.{pin} shares its net with {len(drivers[bit]) - 1} other drivers")
    for name, port in top["ports"].items():
        if port["direction"] == "output" and not all(drivers[bit] for bit in port["bits"] if not isinstance(bit, str)):
            problems.append(f"output {name} has no driver")

    print(f"{netlist}: {sum(uses.values())} instances of {len(uses)} cells; "
          f"placed by the script: {' '.join(sorted(set(models) - logic)) or 'none'}")
    return problems


def check_def(def_path, config_path):
    models = library(config_path)
    try:
        design = taps.Design(def_path)
    except taps.BadInput as error:
        raise BadInput(str(error))

    uses = Counter(cell.master for cell in design.components)
    problems = [f"{cell} is placed {uses[cell]} times, fewer than {LEAST_USES}"
                for cell in sorted(models) if uses[cell] < LEAST_USES]
    problems += [f"{cell} is placed but is not a row cell of the library" for cell in sorted(set(uses) - set(models))]
    print(f"{def_path}: " + ", ".join(f"{cell} {uses[cell]}" for cell in sorted(uses)))
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/gird.toml", help="sign-off configuration naming the row cells")
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--netlist", help="structural Verilog of the block")
    which.add_argument("--def", dest="def_path", help="routed DEF of the block")
    args = parser.parse_args()

    try:
        if args.netlist:
            problems = check_netlist(args.netlist, args.config)
        else:
            problems = check_def(args.def_path, args.config)
    except BadInput as error:
        print(f"check_sampler: {error}", file=sys.stderr)
        return 2

    for problem in problems:
        print(f"check_sampler: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
