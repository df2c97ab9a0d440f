import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import kit_bench  # noqa: E402

DCALC = ROOT / "tests/fixtures/kit_bench/dcalc_tt.log"
XOR = "sky130_fd_sc_hd__xor2_1"


def block(text, cell, arc):
    """The delay table that report_dcalc printed for one arc of one cell."""
    start = text.index(f"arc {cell} {arc.split()[0]} {arc.split()[-2]}")
    body = text[text.index(arc, start):]
    rows = re.findall(r"^(\S+) \| (\S+)\s+(\S+)$", body, re.M)[:2]
    loads = re.search(r"^\|\s+(\S+)\s+(\S+)$", body, re.M)
    delay = re.search(r"^Delay = (\S+)$", body, re.M)
    return [float(loads[1]), float(loads[2])], [[float(value) for value in row] for row in rows], float(delay[1])


def test_liberty_delay_is_the_table_at_the_bench_point():
    # bilinear interpolation of the 2 by 2 grid that OpenSTA printed, at 0.1 ns and 5 fF
    text = DCALC.read_text()
    loads, rows, delay = block(text, XOR, "A v -> X ^")
    (slew_low, low_low, low_high), (slew_high, high_low, high_high) = rows
    across = (0.005 - loads[0]) / (loads[1] - loads[0])
    down = (0.1 - slew_low) / (slew_high - slew_low)
    low = low_low + across * (low_high - low_low)
    high = high_low + across * (high_high - high_low)
    hand = low + down * (high - low)
    assert hand == pytest.approx(0.19420, abs=5e-5)
    assert delay == pytest.approx(hand, abs=5e-5)
    assert kit_bench.worst_liberty(text, [XOR])[XOR] == pytest.approx(hand * 1e-9, rel=1e-3)


@pytest.mark.parametrize("delays", [("0.30000", "0.12000"), ("0.12000", "0.30000")])
def test_worst_liberty_in_both_orders(delays):
    text = "\n".join([f"arc {XOR} A X", "A ^ -> X v", f"Delay = {delays[0]}",
                      f"arc {XOR} B X", "B v -> X v", f"Delay = {delays[1]}"])
    assert kit_bench.worst_liberty(text, [XOR])[XOR] == pytest.approx(0.3e-9)


@pytest.mark.parametrize("text, message", [
    (f"arc {XOR} A X\nDelay = 0.1.2", "cannot read report_dcalc's line"),
    ("Delay = 0.1", "a delay before any arc"),
    (f"arc {XOR} A X\nA ^ -> X v", f"gave no delay for {XOR}"),
    ("", f"gave no delay for {XOR}"),
])
def test_unreadable_dcalc_fails(text, message):
    with pytest.raises(kit_bench.KitBenchError, match=message):
        kit_bench.worst_liberty(text, [XOR])


# the band is 15% at tt; ss is printed only
@pytest.mark.parametrize("ratio, inside", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_liberty_band(ratio, inside):
    rows, failures = kit_bench.liberty_check({(XOR, "tt"): ratio * 1e-10, (XOR, "ss"): 1.3e-10},
                                             {"tt": {XOR: 1e-10}, "ss": {XOR: 1e-10}})
    assert [row["corner"] for row in rows] == ["tt", "ss"]
    assert rows[0]["within_band"] is inside and not rows[1]["within_band"]
    assert len(failures) == (0 if inside else 1)


def test_energy_delay_product_takes_both_energies():
    summary = {"delay_worst_s": 1.2e-9, "energy_vpwr_j": 40e-15, "energy_inputs_j": 10e-15}
    assert kit_bench.edp(summary) == pytest.approx(1.2e-9 * 50e-15)


def test_library_pairs_every_logic_cell():
    if not (ROOT / "build/lef/gird_inv_2.lef").is_file():
        pytest.fail("build/lef is missing: run make views", pytrace=False)
    pairs = kit_bench.library(ROOT / "signoff/gird.toml")
    assert pairs == {"gird_inv_2": ["sky130_fd_sc_hd__inv_2"],
                     "gird_xnx2_1": [XOR, "sky130_fd_sc_hd__xnor2_1"],
                     "gird_mux2_1": ["sky130_fd_sc_hd__mux2_1"]}


def test_library_cell_without_views_fails(tmp_path):
    config = tmp_path / "gird.toml"
    config.write_text('[library]\ncells = ["gird_inv_2", "gird_nocell_1"]\n')
    with pytest.raises(kit_bench.KitBenchError, match="missing LEF build/lef/gird_nocell_1.lef"):
        kit_bench.library(config)
