#!/usr/bin/env python3
import argparse
import os
import statistics
import string
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "char"))
import characterise  # noqa: E402
from arcs import ArcError  # noqa: E402

CELL = "sky130_fd_sc_hd__fa_1"
CORNER = {"corner": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
SLEW = 0.1e-9
LOAD = 5e-15

# nodes of the two adders; COUT1 is the carry into the second
FIRST = {"A": "p_a", "B": "p_b1", "CIN": "p_cin1", "COUT": "carry", "SUM": "p_sum1"}
SECOND = {"A": "p_a2", "B": "p_b2", "CIN": "carry", "COUT": "p_cout2", "SUM": "p_sum2"}
RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# outputs moved by a rising A, with their edges
MOVED = (("SUM1", "fall"), ("SUM2", "fall"), ("COUT2", "rise"))


class BenchError(Exception):
    pass


def instance(order, nodes, netlist):
    pins = {**nodes, **RAILS}
    if sorted(order) != sorted(pins):
        raise BenchError(f"{characterise.shown(netlist)}: {CELL} has pins {' '.join(order)}, "
                         f"the bench wants {' '.join(sorted(pins))}")
    return " ".join(pins[name] for name in order)


def devices(netlist):
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1].upper() in ("X", "M"))


def deck(netlist, models):
    order = characterise.arcs.subckt_pins(netlist, CELL)
    title, rest = (BENCH / "fa_chain.spice").read_text().split("\n", 1)
    text = string.Template(f"{title}, written by bench/fa_chain/run.py\n{rest}")
    return text.substitute(corner=CORNER["corner"], process=CORNER["process"], models=Path(models).resolve(),
                           netlist=Path(netlist).resolve(), temp=CORNER["temp"], vdd=CORNER["vdd"],
                           first=instance(order, FIRST, netlist),
                           second=instance(order, SECOND, netlist))


# A of the first adder rises with B1 = A2 = 1 and CIN1 = B2 = 0, so COUT1 follows A and carries the edge
# through the second adder's CIN to COUT2 and SUM2
CHAIN = characterise.Cell("fa_chain", 0.0, 0.0, characterise.arcs.Pins(["A", "B1", "CIN1", "A2", "B2"],
                                                                      ["SUM1", "SUM2", "COUT2"], [], []),
                          [], {}, Path("fa_chain"), 0)
UNIT = {"side": {"B1": 1, "CIN1": 0, "A2": 1, "B2": 0}, "edge": "rise",
        "outputs": [{"output": output, "sense": "", "edge": edge} for output, edge in MOVED]}


def grid_point(config):
    """The grid point of 0.1 ns and 5 fF, which the bench's settings must hold."""
    try:
        return (config["slews_ns"].index(SLEW * 1e9), config["loads_pf"].index(LOAD * 1e12))
    except ValueError:
        raise BenchError("the settings' grid has no point at 0.1 ns and 5 fF") from None


def measure(netlist, models, config, folder, ngspice, repeats):
    conditions = {**CORNER, "models": str(Path(models).resolve()), "lead_s": config["lead_ns"] * 1e-9}
    start = time.perf_counter()
    session = characterise.Session(ngspice, deck(netlist, models), folder)
    load = time.perf_counter() - start
    transients = []
    try:
        for _ in range(repeats):
            start = time.perf_counter()
            found = characterise.run_unit(session, CHAIN, "A", UNIT, grid_point(config), config, conditions)
            transients.append(time.perf_counter() - start)
    finally:
        session.close()
    return load, statistics.median(transients), found


def main():
    parser = argparse.ArgumentParser(description="time one transient of two chained extracted fa_1 at tt")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--models", type=Path, help="model library, by default the PDK's combined sky130 one")
    parser.add_argument("--settings", type=Path, default=characterise.SETTINGS)
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--repeats", type=int, default=5)
    parser.add_argument("--out", default="build/fa_chain")
    args = parser.parse_args()

    if args.repeats < 1:
        sys.exit("fa chain: --repeats must be at least 1")
    models = args.models
    if models is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            sys.exit("fa chain: PDK_ROOT is not set")
        models = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    netlist = ROOT / args.extracted / f"{CELL}.spice"
    for path in (netlist, models):
        if not Path(path).is_file():
            sys.exit(f"fa chain: {characterise.shown(path)} is missing")

    try:
        config = characterise.settings(args.settings)
        load, transient, found = measure(netlist, models, config, ROOT / args.out, args.ngspice, args.repeats)
    except (ArcError, BenchError) as error:
        sys.exit(f"fa chain: {error}")

    print(f"fa_chain_devices = {2 * devices(netlist)}")
    print(f"fa_chain_repeats = {args.repeats}")
    print(f"fa_chain_load_s = {load:.3f}")
    print(f"fa_chain_transient_s = {transient:.4f}")
    print(f"fa_chain_cout2_delay_ps = {found['outputs']['COUT2']['delay_s'] * 1e12:.1f}")
    print(f"fa_chain_end_ns = {found['end_s'] * 1e9:.3f}")


if __name__ == "__main__":
    main()
