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
MEASURES = ("stage_fall", "stage_rise", "chain_fall", "chain_rise")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("mux chain: PDK_ROOT is not set")
    models = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    netlists = {cell: ROOT / args.extracted / f"{cell}.spice" for cell in ("gird_inv_2", "gird_mux2_1")}
    for path in [models, *netlists.values()]:
        if not path.is_file():
            sys.exit(f"mux chain: {path} is missing")

    vdd, temp = CORNERS[args.corner]
    text = string.Template((BENCH / "mux_chain.spice").read_text()).substitute(
        corner=args.corner, models=models, inv=netlists["gird_inv_2"], mux=netlists["gird_mux2_1"],
        temp=temp, vdd=vdd, half=vdd / 2)
    try:
        values = ngspice.run(text, MEASURES)
    except ngspice.SpiceError as error:
        sys.exit(f"mux chain: {error}")

    for edge in ("fall", "rise"):
        stage, chain = values[f"stage_{edge}"], values[f"chain_{edge}"]
        print(f"stage_{edge}_ps = {stage * 1e12:.2f}")
        print(f"chain_{edge}_ps = {chain * 1e12:.2f}")
        print(f"chain_{edge}_ratio = {chain / (4 * stage):.4f}")


if __name__ == "__main__":
    main()
