#!/usr/bin/env python3
import argparse
import os
import string
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent))
import ngspice  # noqa: E402

# the states 00 01 10 11 as 2A + B, visited so that each ordered change comes once
STATES = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]
PHASE_NS = 5.0
SIZES = [
    ("chosen", {"pass_p": 1.0, "pass_n": 0.65, "feedback_p": 0.65, "feedback_n": 0.65}),
    ("feedback 0.42", {"pass_p": 1.0, "pass_n": 0.65, "feedback_p": 0.42, "feedback_n": 0.42}),
    ("feedback 1.0", {"pass_p": 1.0, "pass_n": 0.65, "feedback_p": 1.0, "feedback_n": 1.0}),
    ("feedback 1.3", {"pass_p": 1.0, "pass_n": 0.65, "feedback_p": 1.3, "feedback_n": 1.3}),
    ("feedback 1.6", {"pass_p": 1.0, "pass_n": 0.65, "feedback_p": 1.6, "feedback_n": 1.6}),
    ("pass 0.65 / 0.42", {"pass_p": 0.65, "pass_n": 0.42, "feedback_p": 0.65, "feedback_n": 0.65}),
]
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}


def pwl(bits, vdd):
    points = []
    for k, bit in enumerate(bits):
        level = 0 if bit else vdd   # the driver inverts
        points.append(f"{k * PHASE_NS}n {level}" if k == 0 else f"{k * PHASE_NS + 0.05:.2f}n {level}")
        points.append(f"{(k + 1) * PHASE_NS}n {level}")
    return " ".join(points)


def measures(vdd):
    lines = []
    half = vdd / 2
    for k in range(1, len(STATES)):
        before, after = STATES[k - 1], STATES[k]
        start = k * PHASE_NS
        end = start + PHASE_NS - 0.05
        for node in ("nx", "nxn"):
            lines.append(f".meas tran {node}_{k} find v(xdut.{node}) at={end}n")
        if bin(before ^ after).count("1") != 1:
            continue
        pin = "a" if (before ^ after) & 2 else "b"
        for out in ("x", "xn"):
            lines.append(f".meas tran d{out}_{k} trig v({pin}) val={half} td={start}n cross=1 "
                         f"targ v({out}) val={half} td={start}n cross=1")
    return "\n".join(lines)


def run(label, sizes, corner, models):
    vdd, temp = CORNERS[corner]
    text = string.Template((BENCH / "sizing.spice").read_text()).substitute(
        label=label, models=models, corner=corner, temp=temp, vdd=vdd,
        pwl_a=pwl([s >> 1 for s in STATES], vdd), pwl_b=pwl([s & 1 for s in STATES], vdd),
        stop=f"{len(STATES) * PHASE_NS}n", measures=measures(vdd), **sizes)
    try:
        values = ngspice.run(text)
    except ngspice.SpiceError as error:
        sys.exit(f"xnx2 sizing: {label} at {corner}: {error}")
    try:
        return summarise(values, vdd)
    except KeyError as missing:
        sys.exit(f"xnx2 sizing: ngspice gave no {missing} on {label} at {corner}")


def summarise(values, vdd):
    """The least high and greatest low of the pass nodes after each change, as shares of vdd, NXN in the
    first A = B = 1 phase, and the slowest delay in ps, or how many outputs never switched."""
    high, low, delays = [], [], []
    for k in range(1, len(STATES)):
        xor = (STATES[k] >> 1) ^ (STATES[k] & 1)
        nx, nxn = values[f"nx_{k}"], values[f"nxn_{k}"]
        high.append(nx if xor else nxn)
        low.append(nxn if xor else nx)
        delays += [values[key] for key in (f"dx_{k}", f"dxn_{k}") if key in values]
    nxn_11 = values[f"nxn_{STATES.index(3)}"]
    # an output that never crosses half the supply leaves its delay unmeasured
    worst = f"{max(delays) * 1e12:.0f}" if len(delays) == 16 else f"{16 - len(delays)} of 16 outputs never switch"
    return min(high) / vdd, max(low) / vdd, nxn_11 / vdd, worst

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("xnx2 sizing: PDK_ROOT is not set")
    models = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        sys.exit(f"xnx2 sizing: no models at {models}")
    print(f"| sizes ({args.corner}) | pass p | pass n | feedback p | feedback n | high_min_frac | low_max_frac | nxn_ab11_frac | worst_delay_ps |")
    print("|---|---:|---:|---:|---:|---:|---:|---:|---:|")
    for label, sizes in SIZES:
        high, low, nxn_11, delay = run(label, sizes, args.corner, models)
        print(f"| {label} | {sizes['pass_p']} | {sizes['pass_n']} | {sizes['feedback_p']} | {sizes['feedback_n']} "
              f"| {high:.3f} | {low:.3f} | {nxn_11:.3f} | {delay} |")


if __name__ == "__main__":
    main()
