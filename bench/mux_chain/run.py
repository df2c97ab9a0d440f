#!/usr/bin/env python3
import argparse
import os
import re
import string
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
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
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "mux_chain.spice"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [name for name in MEASURES if name not in values]
    if done.returncode or missing:
        sys.exit(f"mux chain: ngspice gave no {', '.join(missing) or 'clean exit'}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    for edge in ("fall", "rise"):
        stage, chain = values[f"stage_{edge}"], values[f"chain_{edge}"]
        print(f"stage_{edge}_ps = {stage * 1e12:.2f}")
        print(f"chain_{edge}_ps = {chain * 1e12:.2f}")
        print(f"chain_{edge}_ratio = {chain / (4 * stage):.4f}")


if __name__ == "__main__":
    main()
