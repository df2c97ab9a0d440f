import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import kit_timing  # noqa: E402

CASES = ROOT / "tests/cases/kit_timing"
FIXTURES = ROOT / "tests/fixtures/kit_timing"
DCALC = FIXTURES / "dcalc_tt.log"
KIT = "sky130_fd_sc_hd"
# the cells and pins of the saved session
PINS = {"gird_inv_2": (["A"], ["Y"]), f"{KIT}__inv_2": (["A"], ["Y"]),
        "gird_xnx2_1": (["A", "B"], ["X", "XN"]), f"{KIT}__xor2_1": (["A", "B"], ["X"]),
        f"{KIT}__xnor2_1": (["A", "B"], ["Y"]), "gird_mux2_1": (["A0", "A1", "S"], ["Y"]),
        f"{KIT}__mux2_1": (["A0", "A1", "S"], ["X"])}
EXPECTED = [(cell, source, sink) for cell, (inputs, outputs) in PINS.items() for source in inputs for sink in outputs]


def without(text, cell, sink=None, source=None):
    """The log with the report of one cell, or of one of its pin pairs, taken out."""
    kept, dropping = [], False
    for line in text.splitlines():
        head = re.match(r"^arc (\S+) (\S+) (\S+)$", line)
        if head:
            dropping = head[1] == cell and source in (None, head[2]) and sink in (None, head[3])
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


# worst arc

@pytest.mark.parametrize("case", ["slow_first.log", "slow_last.log"])
def test_worst_arc_in_both_orders(case):
    found = kit_timing.read_dcalc((CASES / case).read_text(), [("gird_inv_2", "A", "Y")])
    slowest = kit_timing.worst(found["gird_inv_2"])
    assert slowest["delay_s"] == pytest.approx(80e-12)
    assert kit_timing.arc_name(slowest) == "A rise: Y fall"


@pytest.mark.parametrize("case", ["two_edges.log", "two_edges_swapped.log"])
def test_when_follows_its_edge_in_both_orders(case):
    found = kit_timing.read_dcalc((CASES / case).read_text(), [("gird_xnx2_1", "A", "X")])
    slowest = kit_timing.worst(found["gird_xnx2_1"])
    assert slowest["delay_s"] == pytest.approx(700e-12)
    assert kit_timing.arc_name(slowest) == "A rise, when B: X fall"


@pytest.mark.parametrize("delays", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_worst_takes_the_greater(delays):
    found = [{"delay_s": delay, "name": index} for index, delay in enumerate(delays)]
    assert kit_timing.worst(found)["delay_s"] == 2e-10


def test_worst_of_nothing_fails():
    with pytest.raises(kit_timing.KitTimingError, match="no arcs"):
        kit_timing.worst([])


# the saved session

def test_saved_session_reads_rise_and_fall():
    found = kit_timing.read_dcalc(DCALC.read_text(), EXPECTED)
    assert sorted(found) == sorted(PINS)
    inverter = {arc["output_edge"]: arc["delay_s"] for arc in found["gird_inv_2"]}
    assert inverter == {"fall": pytest.approx(47.32e-12), "rise": pytest.approx(65.33e-12)}
    assert len(found["gird_xnx2_1"]) == 16
    slowest = kit_timing.worst(found["gird_xnx2_1"])
    assert kit_timing.arc_name(slowest) == "A fall, when !B: X fall"
    assert slowest["delay_s"] == pytest.approx(767.88e-12)
    assert kit_timing.worst(found[f"{KIT}__xor2_1"])["delay_s"] == pytest.approx(194.20e-12)


def test_table_entries_match_the_saved_session():
    found = kit_timing.read_dcalc(DCALC.read_text(), EXPECTED)
    entries = kit_timing.table_check(FIXTURES / "gird__tt_025C_1v80.lib", found["gird_inv_2"])
    assert entries["cell_rise"] == {"row": 3, "column": 3, "table_ns": 0.0653298, "reported_ns": pytest.approx(0.06533)}
    assert entries["cell_fall"] == {"row": 3, "column": 3, "table_ns": 0.0473193, "reported_ns": pytest.approx(0.04732)}


def test_table_entry_that_differs_fails():
    text = DCALC.read_text().replace("Delay = 0.06533", "Delay = 0.06534", 1)
    found = kit_timing.read_dcalc(text, EXPECTED)
    with pytest.raises(kit_timing.KitTimingError, match=r"cell_rise\[2\]\[2\] is 0.0653298"):
        kit_timing.table_check(FIXTURES / "gird__tt_025C_1v80.lib", found["gird_inv_2"])


# unreadable sessions

@pytest.mark.parametrize("old, new, message", [
    ("Delay = 0.04732", "Delay = 0.04x732", "cannot read report_dcalc's line 'Delay = 0.04x732'"),
    ("Delay = 0.04732", "Delay: 0.04732", "cannot read report_dcalc's line"),
    ("Delay = 0.04732", "Table value = 0.04732", "no delay for rise to fall"),
    ("A ^ -> Y v", "A ^ -> Y", "cannot read report_dcalc's line"),
    ("A v -> Y ^", "A v -> Y v", "the negative_unate edge gave arcs"),
    ("Arc sense: negative_unate", "Arc sense: positive_unate", "sense positive_unate reported"),
    ("edge negative_unate when=", "edge negative_unate when=\nedge positive_unate when=", "2 edges declared"),
    ("PVT scale factor = 1.00000", "PVT scale factor = 1.10000", "scaled by 1.1"),
    ("input_net_transition = 0.10000", "input_net_transition = 0.20000", "input_net_transition is 0.20000"),
    ("arc gird_inv_2 A Y", "Warning: gird__tt_025C_1v80.lib line 3, unsupported attribute\narc gird_inv_2 A Y",
     "OpenSTA said 'Warning: "),
    ("arc gird_inv_2 A Y", "Error: cells.v, 2 module gird_inv_2 not found\narc gird_inv_2 A Y",
     "OpenSTA said 'Error: "),
])
def test_garbled_session_fails(old, new, message):
    text = DCALC.read_text()
    assert old in text
    with pytest.raises(kit_timing.KitTimingError, match=re.escape(message)):
        kit_timing.read_dcalc(text.replace(old, new, 1), EXPECTED)


@pytest.mark.parametrize("cell", ["gird_mux2_1", f"{KIT}__xnor2_1"])
def test_missing_cell_fails(cell):
    with pytest.raises(kit_timing.KitTimingError, match=f"report_dcalc gave nothing for {cell}$"):
        kit_timing.read_dcalc(without(DCALC.read_text(), cell), EXPECTED)


def test_missing_pin_pair_fails():
    text = without(DCALC.read_text(), "gird_xnx2_1", source="B", sink="XN")
    with pytest.raises(kit_timing.KitTimingError, match="no arc of gird_xnx2_1 from B to XN"):
        kit_timing.read_dcalc(text, EXPECTED)


def test_pin_pair_without_timing_fails():
    text = DCALC.read_text()
    start = text.index("arc gird_inv_2 A Y\n")
    end = text.index("arc sky130_fd_sc_hd__inv_2 A Y\n")
    with pytest.raises(kit_timing.KitTimingError, match="the Liberty has no timing arc of gird_inv_2 A to Y"):
        kit_timing.read_dcalc(text[:start] + "arc gird_inv_2 A Y\n" + text[end:], EXPECTED)


def test_empty_session_fails():
    with pytest.raises(kit_timing.KitTimingError, match="gave nothing for gird_inv_2"):
        kit_timing.read_dcalc("", EXPECTED)


# missing Liberty

def run_main(capsys, argv):
    status = kit_timing.main(argv)
    return status, capsys.readouterr().err


def test_missing_own_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    status, err = run_main(capsys, ["--lib", str(tmp_path), "--out", str(tmp_path / "out"),
                                    "--report", str(tmp_path / "kit-timing.md")])
    assert status == 1
    assert "missing Liberty" in err and "gird__tt_025C_1v80.lib" in err
    assert not (tmp_path / "kit-timing.md").exists()


def test_missing_kit_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        (tmp_path / f"gird__{corner}.lib").write_text("library (x) { }\n")
    status, err = run_main(capsys, ["--lib", str(tmp_path), "--out", str(tmp_path / "out"),
                                    "--report", str(tmp_path / "kit-timing.md")])
    assert status == 1
    assert "missing Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" in err


def test_unset_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, err = run_main(capsys, ["--lib", str(tmp_path), "--out", str(tmp_path / "out"),
                                    "--report", str(tmp_path / "kit-timing.md")])
    assert status == 1 and "PDK_ROOT is not set" in err


def test_table_check_without_liberty_fails(tmp_path):
    with pytest.raises(kit_timing.KitTimingError, match="missing Liberty"):
        kit_timing.table_check(tmp_path / "gird__tt_025C_1v80.lib", [])


# the arc bench

def bench(tmp_path, **changes):
    found = json.loads((FIXTURES / "arcs_gird_mux2_1_tt.json").read_text())
    found["conditions"].update(changes)
    path = tmp_path / "arcs.json"
    path.write_text(json.dumps(found))
    return path


def test_bench_on_the_liberty_arc(tmp_path):
    found = kit_timing.bench_result(bench(tmp_path), "gird_mux2_1", "tt")
    arc = {"input": "S", "input_edge": "fall", "output": "Y", "output_edge": "fall", "when": "A1 & !A0"}
    assert kit_timing.bench_on(arc, found)["arc"] == "S fall, A0=0 A1=1: Y fall"
    free = {**arc, "input": "A0", "when": ""}
    slowest = max((entry for entry in found["arcs"] if entry["arc"].startswith("A0 fall")),
                  key=lambda entry: entry["delay_s"])
    assert kit_timing.bench_on(free, found) is slowest


def test_bench_without_the_liberty_arc_fails(tmp_path):
    found = kit_timing.bench_result(bench(tmp_path), "gird_mux2_1", "tt")
    arc = {"input": "S", "input_edge": "fall", "output": "Y", "output_edge": "rise", "when": "A1 & !A0"}
    with pytest.raises(kit_timing.KitTimingError, match="the arc bench has no arc"):
        kit_timing.bench_on(arc, found)


@pytest.mark.parametrize("changes, message", [
    ({"ramp_s": 1e-10}, "ran at a ramp of 1e-10 s"),
    ({"load_f": 6e-15}, "a load of 6e-15 F"),
    ({"corner": "ss"}, "holds gird_mux2_1 at ss"),
])
def test_bench_at_other_conditions_fails(tmp_path, changes, message):
    with pytest.raises(kit_timing.KitTimingError, match=re.escape(message)):
        kit_timing.bench_result(bench(tmp_path, **changes), "gird_mux2_1", "tt")


@pytest.mark.parametrize("text", ["", '{"cell": "gird_mux2_1"}', "{not json"])
def test_unreadable_bench_fails(tmp_path, text):
    path = tmp_path / "arcs.json"
    path.write_text(text)
    with pytest.raises(kit_timing.KitTimingError, match="cannot read"):
        kit_timing.bench_result(path, "gird_mux2_1", "tt")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(kit_timing.KitTimingError, match="missing arc bench result"):
        kit_timing.bench_result(tmp_path / "arcs.json", "gird_mux2_1", "tt")


def test_bench_command_spells_the_liberty_ramp():
    command = kit_timing.bench_command("gird_inv_2", "tt", ROOT / "build/kit-timing")
    assert command == ["python3", "char/arcs.py", "--cell", "gird_inv_2", "--corner", "tt", "--ramp", "1.66667e-10",
                       "--load", "5f", "--out", "build/kit-timing/arcs/gird_inv_2_tt"]


@pytest.mark.parametrize("when, side, holds", [
    ("A1 & !A0", {"A0": 0, "A1": 1}, True),
    ("A1 & !A0", {"A0": 1, "A1": 1}, False),
    ("!B", {"B": 0}, True),
    ("A | B", {"A": 0, "B": 1}, True),
    ("", {"A": 1}, True),
])
def test_condition(when, side, holds):
    assert kit_timing.holds(when, side) is holds


@pytest.mark.parametrize("when", ["C", "(A & B)", "A & & B"])
def test_unreadable_condition_fails(when):
    with pytest.raises(kit_timing.KitTimingError, match="cannot read the condition"):
        kit_timing.holds(when, {"A": 1, "B": 0})


# the 10% band

@pytest.mark.parametrize("ratio, over", [(1.10, False), (1.1001, True), (0.90, False), (0.8999, True), (1.0, False)])
def test_band(ratio, over):
    assert kit_timing.over_band(ratio) is over


def rows(ratio):
    liberty = {"input": "A", "input_edge": "fall", "output": "Y", "output_edge": "rise", "when": "",
               "delay_s": 65e-12 * ratio}
    summary = {"delay_worst_s": 65e-12, "worst_arc": "A fall, no side inputs: Y rise"}
    same = {"delay_s": 65e-12, "arc": "A fall, no side inputs: Y rise"}
    return [{"cell": "gird_inv_2", "corner": "tt", "liberty": liberty, "bench": {"summary": summary},
             "same_arc": same, "ratio": ratio, "same_ratio": ratio, "over": kit_timing.over_band(ratio)}]


def test_gap_past_the_band_is_explained():
    text = "\n".join(kit_timing.bench_section(rows(1.2)))
    assert "part by more than 10% in 1 of 1 cases" in text
    assert "gird_inv_2 at tt: the Liberty's worst delay is 1.200 of the arc bench's" in text
    assert "same input, edge, side state and output" in text


def test_gap_inside_the_band_is_given():
    text = "\n".join(kit_timing.bench_section(rows(1.05)))
    assert "No cell and corner parts by more than 10%" in text
    assert "The largest difference is 5.00%, for gird_inv_2 at tt" in text
