import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/xnx2_hand"
spec = importlib.util.spec_from_file_location("xnx2_hand", ROOT / "bench/xnx2_hand/run.py")
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

# A xor B in each 5 ns phase of benches/xnx2_swing.sp
XOR = [0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
VDD = 1.8


def pwl(levels):
    points = []
    for phase, level in enumerate(levels):
        start = f"{phase * 5}.05n" if phase else "0"
        points += [f"{start} {level * VDD}", f"{phase * 5 + 5}n {level * VDD}"]
    return " ".join(points)


def stub(folder, nx=None, nxn=None):
    """gird_xnx2_1 as two sources on NX and NXN, ideal unless a phase's level is given."""
    nx_levels = [float(value) for value in XOR]
    nxn_levels = [1.0 - value for value in nx_levels]
    for phase, level in (nx or {}).items():
        nx_levels[phase] = level
    for phase, level in (nxn or {}).items():
        nxn_levels[phase] = level
    path = folder / "stub.spice"
    path.write_text(f"""* gird_xnx2_1 stub: NX and NXN follow the phases of the swing bench
.subckt gird_xnx2_1 A B X XN VGND VNB VPB VPWR
vnx nx 0 pwl({pwl(nx_levels)})
vnxn nxn 0 pwl({pwl(nxn_levels)})
rx X VGND 1meg
rxn XN VGND 1meg
.ends
""")
    return path


def figures(tmp_path, **levels):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return hand.swing_figures("tt", models, ROOT / "cells/gird_inv_2/gird_inv_2.spice", stub(tmp_path, **levels))


def test_ideal(tmp_path):
    found = figures(tmp_path)
    assert found["high_min_frac"] == pytest.approx(1, abs=1e-3)
    assert found["low_max_frac"] == pytest.approx(0, abs=1e-3)
    assert found["nxn_ab11_frac"] == pytest.approx(1, abs=1e-3)


# NX should be high in phases 1, 3 and 10, and NXN low there
@pytest.mark.parametrize("nx, lowest", [({1: 0.85, 3: 0.95}, 0.85), ({1: 0.95, 10: 0.85}, 0.85)])
def test_lowest_high(tmp_path, nx, lowest):
    assert figures(tmp_path, nx=nx)["high_min_frac"] == pytest.approx(lowest, abs=1e-3)


@pytest.mark.parametrize("nxn, highest", [({1: 0.12, 3: 0.05}, 0.12), ({1: 0.05, 10: 0.12}, 0.12)])
def test_highest_low(tmp_path, nxn, highest):
    assert figures(tmp_path, nxn=nxn)["low_max_frac"] == pytest.approx(highest, abs=1e-3)


def test_stuck_node_is_a_failed_high(tmp_path):
    # NX held low in every phase counts where it should be high, never as a clean low
    found = figures(tmp_path, nx={phase: 0.0 for phase in range(13)})
    assert found["high_min_frac"] == pytest.approx(0, abs=1e-3)
    assert found["low_max_frac"] == pytest.approx(0, abs=1e-3)


def test_power_up_phase_is_judged(tmp_path):
    assert figures(tmp_path, nx={0: 0.2})["low_max_frac"] == pytest.approx(0.2, abs=1e-3)


def test_level_at_ab11(tmp_path):
    # phase 5 is the first at A = B = 1, where NXN should be high
    found = figures(tmp_path, nxn={5: 0.7, 11: 0.8})
    assert found["nxn_ab11_frac"] == pytest.approx(0.7, abs=1e-3)
    assert found["high_min_frac"] == pytest.approx(0.7, abs=1e-3)


def test_missing_netlist(tmp_path):
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    with pytest.raises(hand.BenchError):
        hand.swing_figures("tt", models, ROOT / "cells/gird_inv_2/gird_inv_2.spice", tmp_path / "absent.spice")


def test_capacitance_sums_both_sides():
    assert hand.capacitance(CASES / "two_caps.spice", "nxn") == pytest.approx(1.5e-15)


@pytest.mark.parametrize("case", ["garbled.spice", "no_node.spice"])
def test_capacitance_refused(case):
    with pytest.raises(hand.BenchError):
        hand.capacitance(CASES / case, "nxn")


def test_levels_beyond_the_rails_are_kept(tmp_path):
    # every low a little under ground and every high a little over the supply
    nx = {phase: (1.02 if XOR[phase] else -0.03) for phase in range(13)}
    nxn = {phase: (-0.03 if XOR[phase] else 1.02) for phase in range(13)}
    found = figures(tmp_path, nx=nx, nxn=nxn)
    assert found["low_max_frac"] == pytest.approx(-0.03, abs=1e-3)
    assert found["high_min_frac"] == pytest.approx(1.02, abs=1e-3)
