#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arcs  # noqa: E402

ROOT = arcs.ROOT
KIT = "sky130_fd_sc_hd"
CONFIG = ROOT / "signoff/gird.toml"
# kit cells measured beside the cell's own kit_cell, and kit cells that the compressors will be set against
SECOND_KIT_CELLS = {"gird_xnx2_1": [f"{KIT}__xnor2_1"]}
REFERENCE_KIT_CELLS = [f"{KIT}__fa_1"]
LIBERTY = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
CORNERS = ("tt", "ss")
RAMP = 100e-12
LOAD = 5e-15
# a 0.1 ns slew between 20% and 80% is a straight ramp of 0.1 / 0.6 ns from 0% to 100%
LIBERTY_SLEW = 0.1e-9
LIBERTY_RAMP = LIBERTY_SLEW / 0.6
# the bench stands within this share of the kit's Liberty at tt, or it is wrong
LIBERTY_BAND = 0.15


class KitBenchError(Exception):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitBenchError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A/libs.ref" / KIT


def library(config):
    """The logic cells of the sign-off configuration, each with its nearest kit cell."""
    text = tomllib.loads(Path(config).read_text())
    cells = list(text.get("library", {}).get("cells", []))
    cells += [entry["name"] for entry in text.get("cell", []) if entry.get("name") not in cells]
    pairs = {}
    for cell in cells:
        settings = ROOT / "cells" / cell / f"{cell}.toml"
        lef = ROOT / "build/lef" / f"{cell}.lef"
        if not lef.is_file():
            raise KitBenchError(f"missing LEF {arcs.shown(lef)}: run make views")
        if not arcs.lef_macro(lef, cell)[2].inputs:
            continue
        kit_cell = tomllib.loads(settings.read_text()).get("kit_cell") if settings.is_file() else None
        if not kit_cell:
            raise KitBenchError(f"{cell} names no kit_cell in {arcs.shown(settings)}")
        pairs[cell] = [kit_cell, *SECOND_KIT_CELLS.get(cell, [])]
    if not pairs:
        raise KitBenchError(f"{arcs.shown(config)} names no logic cell")
    return pairs


def jobs_for(pairs, kit):
    ours = {"define": [], "kind": "gird", "driver": "none"}
    kit_views = {"lef": kit / "lef" / f"{KIT}.lef", "verilog": [kit / "verilog/primitives.v", kit / f"verilog/{KIT}.v"],
                 "define": ["FUNCTIONAL", "UNIT_DELAY="], "driver": "none"}
    kit_cells = sorted({name for names in pairs.values() for name in names} | set(REFERENCE_KIT_CELLS))
    jobs = []
    for corner in CORNERS:
        for cell in pairs:
            views = {"netlist": ROOT / "build/extracted" / f"{cell}.spice", "lef": ROOT / "build/lef" / f"{cell}.lef",
                     "verilog": [ROOT / "cells" / cell / f"{cell}.v"]}
            jobs.append({**ours, **views, "cell": cell, "corner": corner, "view": "extracted", "ramp": RAMP})
            jobs.append({**ours, **views, "cell": cell, "corner": corner, "view": "weak_driver", "ramp": RAMP,
                         "driver": "weak"})
        for cell in sorted({name for names in pairs.values() for name in names}):
            jobs.append({**kit_views, "kind": "kit", "cell": cell, "corner": corner, "view": "weak_driver",
                         "ramp": RAMP, "driver": "weak", "netlist": ROOT / "build/extracted" / f"{cell}.spice"})
        for cell in kit_cells:
            for view, netlist in (("extracted", ROOT / "build/extracted" / f"{cell}.spice"),
                                  ("schematic", kit / "spice" / f"{KIT}.spice")):
                jobs.append({**kit_views, "kind": "kit", "cell": cell, "corner": corner, "view": view,
                             "ramp": RAMP, "netlist": netlist})
            jobs.append({**kit_views, "kind": "kit", "cell": cell, "corner": corner, "view": "liberty_ramp",
                         "ramp": LIBERTY_RAMP, "netlist": ROOT / "build/extracted" / f"{cell}.spice"})
    return jobs


def measure(job, out, ngspice):
    folder = out / "runs" / f"{job['cell']}_{job['corner']}_{job['view']}"
    argv = ["--cell", job["cell"], "--corner", job["corner"], "--netlist", str(job["netlist"]),
            "--lef", str(job["lef"]), "--ramp", f"{job['ramp']:.6g}", "--load", f"{LOAD:g}",
            "--driver", job["driver"], "--ngspice", ngspice, "--out", str(folder),
            "--verilog", *map(str, job["verilog"])]
    if job["define"]:
        argv += ["--define", *job["define"]]
    try:
        return arcs.measure(arcs.parse_args(argv))
    except arcs.ArcError as error:
        raise KitBenchError(f"{job['cell']} ({job['view']}, {job['corner']}): {error}") from None


# the kit's Liberty in OpenSTA

def liberty_delays(kit, cells, corner, out, sta):
    lib = kit / "lib" / f"{KIT}__{LIBERTY[corner]}.lib"
    arcs.require(lib, "kit Liberty")
    lef = kit / "lef" / f"{KIT}.lef"
    ports, body, reports = [], [], []
    for index, cell in enumerate(cells):
        _, _, pins = arcs.lef_macro(lef, cell)
        wires = {name: f"c{index}_{name}" for name in pins.inputs + pins.outputs}
        ports += [f"  input {wires[name]};" for name in pins.inputs]
        ports += [f"  output {wires[name]};" for name in pins.outputs]
        body.append(f"  {cell} u{index} ({', '.join(f'.{pin}({wire})' for pin, wire in wires.items())});")
        reports += [f"puts \"arc {cell} {source} {sink}\"\nreport_dcalc -from u{index}/{source} -to u{index}/{sink} -digits 5"
                    for source in pins.inputs for sink in pins.outputs]
    names = [line.split()[-1].rstrip(";") for line in ports]
    folder = out / "sta" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.v").write_text("module kit_cells (" + ", ".join(names) + ");\n" + "\n".join(ports + body) +
                                    "\nendmodule\n")
    (folder / "dcalc.tcl").write_text(
        f"read_liberty {lib}\nread_verilog cells.v\nlink_design kit_cells\n"
        f"set_input_transition {LIBERTY_SLEW * 1e9:g} [all_inputs]\nset_load {LOAD * 1e12:g} [all_outputs]\n" +
        "\n".join(reports) + "\n")
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise KitBenchError(f"cannot run {sta}: {error}") from None
    (folder / "dcalc.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^(Error|Warning)", done.stdout + done.stderr, re.M):
        raise KitBenchError(f"OpenSTA failed on the {corner} Liberty, see {arcs.shown(folder / 'dcalc.log')}")
    return worst_liberty(done.stdout, cells)


def worst_liberty(text, cells):
    """The greatest delay of each cell over all its timing arcs in report_dcalc's output."""
    found, cell, seen = {}, None, set()
    for line in text.splitlines():
        head = re.match(r"^arc (\S+) (\S+) (\S+)$", line)
        if head:
            cell = head[1]
            seen.add(cell)
            continue
        delay = re.match(r"^Delay = (\S+)$", line)
        if delay:
            if cell is None:
                raise KitBenchError("report_dcalc gave a delay before any arc")
            try:
                value = float(delay[1]) * 1e-9
            except ValueError:
                raise KitBenchError(f"cannot read report_dcalc's line {line!r}") from None
            found[cell] = max(found.get(cell, value), value)
    missing = [name for name in cells if name not in found]
    if missing:
        raise KitBenchError(f"report_dcalc gave no delay for {', '.join(missing)}")
    return found


def liberty_check(bench, liberty):
    """Ratio of the bench's worst delay to the Liberty's for each kit cell and corner; at tt it must lie in the band."""
    rows, failures = [], []
    for (cell, corner), measured in sorted(bench.items(), key=lambda item: (item[0][0], CORNERS.index(item[0][1]))):
        ratio = measured / liberty[corner][cell]
        inside = abs(ratio - 1) <= LIBERTY_BAND
        rows.append({"cell": cell, "corner": corner, "bench_s": measured, "liberty_s": liberty[corner][cell],
                     "ratio": ratio, "within_band": inside})
        if corner == "tt" and not inside:
            failures.append(f"{cell}: the bench's worst delay is {ratio:.3f} of the kit's Liberty at tt, "
                            f"outside 1 +/- {LIBERTY_BAND}")
    return rows, failures


# report

def ps(value):
    return f"{value * 1e12:.1f}"


def nw(value):
    return f"{round(value * 1e9, 3) + 0.0:.3f}"


def fj(value):
    return f"{value * 1e15:.2f}"


def report(result):
    runs = result["runs"]

    def get(cell, corner, view="extracted"):
        return runs[f"{cell}/{corner}/{view}"]["summary"]

    lines = [f"<!-- written by char/kit_bench.py ({result['command']}); edits are overwritten -->",
             "# Cells on the arc bench beside the kit's", "",
             "Every cell below was measured by `char/arcs.py` on the netlist that `signoff extract` writes (C only), "
             "GIRD's cells and the kit's alike, so both sides of every ratio come from one extractor. Each input "
             f"is an ideal ramp of {RAMP * 1e12:.0f} ps from 0% to 100%, every output carries {LOAD * 1e15:.0f} fF, "
             "and every arc is measured: each input rising and falling in every state of the other inputs in which "
             "an output toggles. Delay runs from the input's 50% to the output's 50%, transition is the output's "
             "20% to 80%. Energy is the mean over input edges of VDD times the charge drawn from VPWR, and from the "
             f"input sources where they deliver it, in the edge's {result['slot_s'] * 1e9:g} ns slot, load included. Leakage is the mean "
             "over every input state of the VPWR current at the dc operating point, times VDD, and the inputs' "
             "share is the power that the input sources deliver there. tt is 1.80 V and "
             "25 C, ss is 1.60 V and 100 C.", "",
             "| cell | corner | worst delay (ps) | worst arc | mean delay (ps) | worst transition (ps) | "
             "energy from VPWR (fJ) | energy from inputs (fJ) | leakage (nW) | leakage from inputs (nW) | area (um^2) |",
             "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---:|"]
    for ours, kit_cells in result["pairs"].items():
        for cell in [ours, *kit_cells]:
            for corner in CORNERS:
                figure = get(cell, corner)
                lines.append(f"| {cell} | {corner} | {ps(figure['delay_worst_s'])} | {figure['worst_arc']} | "
                             f"{ps(figure['delay_mean_s'])} | {ps(figure['transition_worst_s'])} | "
                             f"{fj(figure['energy_vpwr_j'])} | {fj(figure['energy_inputs_j'])} | "
                             f"{nw(figure['leakage_mean_w'])} | {nw(figure['leakage_inputs_mean_w'])} | "
                             f"{figure['area_um2']:.2f} |")

    lines += ["", "## Ratios", "",
              "Each ratio is the GIRD cell's figure over the kit cell's. The energy-delay product at ss is the "
              "worst delay at ss times the energy per edge at ss, from VPWR and from the inputs.", "",
              "| GIRD cell | kit cell | worst delay tt | worst delay ss | energy tt | energy-delay product ss (ps fJ) | "
              "energy-delay ss | leakage tt | area |", "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for ours, kit_cells in result["pairs"].items():
        for kit_cell in kit_cells:
            mine, theirs = {c: get(ours, c) for c in CORNERS}, {c: get(kit_cell, c) for c in CORNERS}
            products = [edp(figures["ss"]) for figures in (mine, theirs)]
            lines.append(
                f"| {ours} | {kit_cell} | "
                f"{mine['tt']['delay_worst_s'] / theirs['tt']['delay_worst_s']:.2f} | "
                f"{mine['ss']['delay_worst_s'] / theirs['ss']['delay_worst_s']:.2f} | "
                f"{total_energy(mine['tt']) / total_energy(theirs['tt']):.2f} | "
                f"{products[0] * 1e27:.0f} against {products[1] * 1e27:.0f} | {products[0] / products[1]:.2f} | "
                f"{mine['tt']['leakage_mean_w'] / theirs['tt']['leakage_mean_w']:.1f} | "
                f"{mine['tt']['area_um2'] / theirs['tt']['area_um2']:.2f} |")

    lines += ["", "## Under the weakest driver", "",
              "The same cells with each input driven through the weakest inverter that drives a pin of the "
              "library (p 1.0 um, n 0.65 um, the output stage of gird_mux2_1, drawn as a schematic with its "
              "supply apart), its input ramped as above. Delay runs from the cell's own input pin, so a pass "
              "device that loads its driver shows here. The energy from the inputs is the drivers' supply.", "",
              "| cell | corner | worst delay (ps) | worst arc | ideal ramp (ps) | weak / ideal | energy from VPWR (fJ) | "
              "energy from the drivers (fJ) |", "|---|---|---:|---|---:|---:|---:|---:|"]
    for ours, kit_cells in result["pairs"].items():
        for cell in [ours, *kit_cells]:
            for corner in CORNERS:
                weak, ideal = get(cell, corner, "weak_driver"), get(cell, corner)
                lines.append(f"| {cell} | {corner} | {ps(weak['delay_worst_s'])} | {weak['worst_arc']} | "
                             f"{ps(ideal['delay_worst_s'])} | {weak['delay_worst_s'] / ideal['delay_worst_s']:.2f} | "
                             f"{fj(weak['energy_vpwr_j'])} | {fj(weak['energy_inputs_j'])} |")

    lines += ["", "## The kit's cells, extracted and as drawn in its schematic", "",
              "| kit cell | corner | worst delay extracted (ps) | worst delay schematic (ps) | extracted / schematic | "
              "energy extracted (fJ) | energy schematic (fJ) |", "|---|---|---:|---:|---:|---:|---:|"]
    for cell in result["kit_cells"]:
        for corner in CORNERS:
            extracted, schematic = get(cell, corner), get(cell, corner, "schematic")
            lines.append(f"| {cell} | {corner} | {ps(extracted['delay_worst_s'])} | {ps(schematic['delay_worst_s'])} | "
                         f"{extracted['delay_worst_s'] / schematic['delay_worst_s']:.2f} | "
                         f"{fj(total_energy(extracted))} | {fj(total_energy(schematic))} |")

    lines += ["", "## The bench against the kit's Liberty", "",
              f"The kit's Liberty gives delays at an input slew of {LIBERTY_SLEW * 1e9:g} ns between 20% and 80% "
              f"(OpenSTA, `report_dcalc`, {LOAD * 1e15:.0f} fF on each output). A straight ramp with that slew "
              f"takes {LIBERTY_RAMP * 1e12:.1f} ps from 0% to 100%, and the bench is run on the extracted kit cell "
              f"with that ramp. The bench must stand within {LIBERTY_BAND:.0%} of the Liberty at tt; ss is shown "
              "for reference.", "",
              "| kit cell | corner | Liberty worst (ps) | bench worst (ps) | bench / Liberty | bench at "
              f"{RAMP * 1e12:.0f} ps (ps) | that / Liberty |", "|---|---|---:|---:|---:|---:|---:|"]
    for row in result["liberty"]:
        plain = get(row["cell"], row["corner"])["delay_worst_s"]
        lines.append(f"| {row['cell']} | {row['corner']} | {ps(row['liberty_s'])} | {ps(row['bench_s'])} | "
                     f"{row['ratio']:.3f} | {ps(plain)} | {plain / row['liberty_s']:.3f} |")
    return "\n".join(lines) + "\n"


def total_energy(summary):
    return summary["energy_vpwr_j"] + summary["energy_inputs_j"]


def edp(summary):
    return summary["delay_worst_s"] * total_energy(summary)


def extract(config, cells):
    """The kit's cells through signoff's own extraction, as the library's cells are."""
    netlists = [ROOT / "build/extracted" / f"{cell}.spice" for cell in cells]
    for netlist in netlists:
        netlist.unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "extract", str(config), *cells], cwd=ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise KitBenchError(f"cannot run signoff extract: {error}") from None
    missing = [arcs.shown(netlist) for netlist in netlists if not netlist.is_file()]
    if done.returncode or missing:
        raise KitBenchError(f"signoff extract failed (exit {done.returncode}), no {', '.join(missing) or 'clean exit'}:\n"
                            f"{done.stdout[-1500:]}{done.stderr[-1500:]}")


def run(args):
    kit = kit_root()
    pairs = library(args.config)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs_for(pairs, kit)
    extract(args.config, sorted({job["cell"] for job in jobs if job["kind"] == "kit"}))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: measure(job, out, args.ngspice), jobs))
    runs = {f"{job['cell']}/{job['corner']}/{job['view']}": result for job, result in zip(jobs, done)}

    kit_cells = sorted({job["cell"] for job in jobs if job["kind"] == "kit"})
    liberty = {corner: liberty_delays(kit, kit_cells, corner, out, args.sta) for corner in CORNERS}
    bench = {(cell, corner): runs[f"{cell}/{corner}/liberty_ramp"]["summary"]["delay_worst_s"]
             for cell in kit_cells for corner in CORNERS}
    rows, failures = liberty_check(bench, liberty)
    slots = {result["conditions"]["slot_s"] for result in runs.values()}
    if len(slots) != 1:
        raise KitBenchError(f"the runs took different slots: {sorted(slots)}")
    return {"generator": "char/kit_bench.py", "command": "make kit-bench", "pairs": pairs, "kit_cells": kit_cells,
            "slot_s": slots.pop(),
            "liberty": rows, "failures": failures,
            "runs": runs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="GIRD's logic cells beside the kit's on the arc bench")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=Path("build/kit-bench"))
    parser.add_argument("--report", type=Path, default=Path("reports/kit-bench.md"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--sta", default="sta")
    args = parser.parse_args(argv)
    try:
        result = run(args)
    except (KitBenchError, arcs.ArcError) as error:
        print(f"kit_bench: {error}", file=sys.stderr)
        return 1
    (args.out / "kit-bench.json").write_text(json.dumps(result, indent=1).replace("{\n ", "{", 1) + "\n")
    args.report.write_text(report(result))
    for row in result["liberty"]:
        print(f"liberty_ratio_{row['cell'].removeprefix(KIT + '__')}_{row['corner']} = {row['ratio']:.3f}")
    for failure in result["failures"]:
        print(f"kit_bench: {failure}", file=sys.stderr)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
