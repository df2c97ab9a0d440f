#!/usr/bin/env python3
import argparse
import os
import string
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
import ngspice  # noqa: E402
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}

# the first phase at A = B = 1 in the swing bench, which follows 00, is judged 50 ps before its end
PHASE = 5e-9
JUDGE = 4.95e-9
NODE = "nxn"
PASS_WIDTH = 0.65


class BenchError(Exception):
    pass


def capacitance(netlist, node):
    """The sum of the extracted capacitors on one node, in farads."""
    total, seen = 0.0, 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BenchError(f"{netlist}: not a capacitor: {line!r}")
        if node in (words[1].lower(), words[2].lower()):
            try:
                total += float(words[3])
            except ValueError:
                raise BenchError(f"{netlist}: not a value: {line!r}")
            seen += 1
    if not seen:
        raise BenchError(f"{netlist}: no capacitor on {node}")
    return total


def simulate(text, needed):
    try:
        return ngspice.run(text, needed)
    except ngspice.SpiceError as error:
        raise BenchError(str(error))


def swing_figures(corner, models, inv, xnx2):
    """The figures of the swing bench on the given netlists."""
    vdd, temp = CORNERS[corner]
    deck = (ROOT / "benches/xnx2_swing.sp").read_text().replace("{vdd}", str(vdd))
    title, rest = deck.split("\n", 1)
    text = f"{title}\n.lib {models} {corner}\n.include {inv}\n.include {xnx2}\n.temp {temp}\n{rest}"
    return simulate(text, ["high_min_frac", "low_max_frac", "nxn_ab11_frac"])


def one_nfet_level(corner, models, farads):
    vdd, temp = CORNERS[corner]
    text = string.Template((BENCH / "one_nfet.spice").read_text()).substitute(
        corner=corner, models=models, temp=temp, vdd=vdd, width=PASS_WIDTH, capacitance=farads, start=0,
        phase=PHASE, judge=JUDGE)
    return simulate(text, ["level"])["level"] / vdd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--xnx2", required=True, help="extracted gird_xnx2_1 without its feedback pair")
    parser.add_argument("--inv", default="build/extracted/gird_inv_2.spice")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("xnx2 hand check: PDK_ROOT is not set")
    models = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    paths = [models, ROOT / args.xnx2, ROOT / args.inv]
    for path in paths:
        if not path.is_file():
            sys.exit(f"xnx2 hand check: {path} is missing")
    try:
        farads = capacitance(ROOT / args.xnx2, NODE)
        bench = swing_figures(args.corner, models, ROOT / args.inv, ROOT / args.xnx2)["nxn_ab11_frac"]
        single = one_nfet_level(args.corner, models, farads)
    except BenchError as error:
        sys.exit(f"xnx2 hand check: {error}")
    print(f"nxn_extracted_ff = {farads * 1e15:.3f}")
    print(f"nxn_ab11_frac = {bench:.4f}")
    print(f"one_nfet_frac = {single:.4f}")
    print(f"ratio = {bench / single:.4f}")


if __name__ == "__main__":
    main()
