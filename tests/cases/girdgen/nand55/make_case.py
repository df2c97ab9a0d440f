"""Writes the nand55 case: 55 series nfets and 55 parallel pfets, one column each."""
from pathlib import Path

here = Path(__file__).parent
inputs = [f"A{k}" for k in range(55)]
lines = ["* nand55: a 55-input NAND, written by make_case.py beside it",
         f".subckt nand55 {' '.join(inputs)} Y VGND VNB VPB VPWR"]
for k, name in enumerate(inputs):
    drain = "Y" if k == 0 else f"N{k}"
    source = "VGND" if k == 54 else f"N{k + 1}"
    lines.append(f"XN{k} {drain} {name} {source} VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    lines.append(f"XP{k} Y {name} VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15")
lines.append(".ends")
(here / "nand55.spice").write_text("\n".join(lines) + "\n")
(here / "nand55.v").write_text(
    "// nand55: written by make_case.py beside it\n"
    f"module nand55 ({', '.join(inputs)}, Y, VGND, VNB, VPB, VPWR);\n"
    f"  input {', '.join(inputs)};\n  output Y;\n  inout VGND, VNB, VPB, VPWR;\n\n"
    f"  assign Y = ~({' & '.join(inputs)});\nendmodule\n")
(here / "nand55.toml").write_text(
    "# nand55: written by make_case.py beside it\n"
    'mode = "flat"\n\n[rlimit]\nplacement = 1000000\ncontacts = 1000000\nmargin = 1000000\ngeneral = 1000000\n')
