import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/char"
ARC_CASES = ROOT / "tests/cases/arcs"
sys.path.insert(0, str(ROOT / "char"))
import characterise  # noqa: E402
import liberty_out  # noqa: E402
import verilog_out  # noqa: E402
from liberty.parser import parse_liberty  # noqa: E402

VDD = 1.8
GRID = tomllib.loads((CASES / "grid.toml").read_text())
# transients of every cell at each corner, with the grid of char/char.toml
HELD_COUNTS = {"gird_inv_2": 50, "gird_xnx2_1": 200, "gird_mux2_1": 220}


def characterise_stub(tmp_path, cell, netlist, lef, verilog, *extra):
    command = [sys.executable, ROOT / "char/characterise.py", "--cells", cell, "--corners", "tt",
               "--extracted", netlist, "--lef", lef, "--verilog", verilog,
               "--models", CASES / "stub_models.lib", "--settings", CASES / "grid.toml",
               "--out", tmp_path / "char", "--jobs", "2", *extra]
    return subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def xor_run(tmp_path, *extra):
    return characterise_stub(tmp_path, "stub_xor", CASES / "stubs.spice", CASES / "stubs.lef",
                             CASES / "stubs.v", *extra)


@pytest.fixture(scope="module")
def xor_record(tmp_path_factory):
    work = tmp_path_factory.mktemp("xor")
    run = xor_run(work)
    assert run.returncode == 0, run.stdout + run.stderr
    return work, json.loads((work / "char/tt.json").read_text()), run.stdout


def table(group, name):
    return [[float(value) for value in str(row.value).split(",")] for row in group.get_group(name)["values"]]


# picking the slowest side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_of_two_unequal_states(order):
    states = [("B=0", [100e-12, 300e-12]), ("B=1", [110e-12, 320e-12])]
    assert characterise.slowest([states[index] for index in order]) == "B=1"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_states_within_five_percent_of_the_slowest(order):
    delays = [("fast", 94.9), ("close", 95.1), ("slow", 100.0)]
    centre = dict(delays[index] for index in order)
    assert sorted(characterise.within(centre, 0.05)) == ["close", "slow"]


@pytest.mark.xfail(strict=True, reason="a table holds one side state over the whole grid, so where two states cross "
                                      "between the points that were compared, the table is not the slowest at every point")
def test_crossing_states_leave_the_slowest_at_every_point():
    states = [("B=0", [100e-12, 1000e-12]), ("B=1", [150e-12, 900e-12])]
    chosen = dict(states)[characterise.slowest(states)]
    assert all(chosen[point] == max(delays[point] for _, delays in states) for point in range(2))


def test_no_state_is_no_pick():
    with pytest.raises(characterise.CharError, match="no side state"):
        characterise.slowest([])


# table points

def test_grid_point_on_the_table_is_found():
    assert verilog_out.index([0.01, 0.04, 0.1, 0.4, 1.5], 0.1, "slew") == 2


@pytest.mark.parametrize("wanted, message", [(1.5 * 1.001, "outside the table's range"),
                                             (0.01 * 0.999, "outside the table's range"),
                                             (0.2, "not a point of the index")])
def test_point_off_the_table_is_refused(wanted, message):
    with pytest.raises(verilog_out.VerilogError, match=message):
        verilog_out.index([0.01, 0.04, 0.1, 0.4, 1.5], wanted, "slew")


# the stub xor against hand figures

def test_stub_xor_against_hand_figures(xor_record):
    """A's rise turns X to the switch of 20 kohm, fed from the 10 kohm inverter of B, so 30 kohm drive X; A's fall
    turns X to B through 10 kohm. Each starts when A reaches 1.2 V or 0.6 V, a sixth of the ramp past its middle,
    and X then moves as an RC step. The ideal switch changes within one time step, so delays hold to 1.5 ps."""
    _, record, _ = xor_record
    units = record["cells"]["stub_xor"]["pins"]["A"]["units"]
    assert len(units) == 4
    for unit in units:
        resistance = 30e3 if unit["edge"] == "rise" else 10e3
        for key, point in unit["points"].items():
            row, column = map(int, key.split(","))
            slew, load = GRID["slews_ns"][row] * 1e-9, GRID["loads_pf"][column] * 1e-12
            ramp = slew / 0.6
            measured = point["outputs"]["X"]
            assert measured["delay_s"] == pytest.approx(ramp / 6 + resistance * load * math.log(2), rel=0.01,
                                                        abs=1.5e-12)
            assert measured["transition_s"] == pytest.approx(resistance * load * math.log(4), rel=0.015)


def test_stub_xor_energy_is_the_supplies_beyond_the_load(xor_record):
    _, record, _ = xor_record
    units = record["cells"]["stub_xor"]["pins"]["A"]["units"]
    for unit in units:
        point = unit["points"]["1,1"]
        load = GRID["loads_pf"][1] * 1e-12
        charge = load * VDD * VDD
        if unit["edge"] == "rise" and unit["side"] == {"B": 0}:
            # the supply charges X through the inverter of B, and nothing else draws from it
            assert point["internal_j"] == pytest.approx(0, abs=0.01 * charge)
        if unit["edge"] == "fall" and unit["side"] == {"B": 1}:
            # B's own source charges X, so the supply gives nothing and the raised load is subtracted
            assert point["internal_j"] == pytest.approx(-charge, rel=0.03)


def test_stub_xor_tables_are_split_by_sense(xor_record):
    _, record, _ = xor_record
    chosen = record["cells"]["stub_xor"]["pins"]["A"]["chosen"]
    assert sorted((item["sense"], item["edge"]) for item in chosen) == [
        ("negative_unate", "fall"), ("negative_unate", "rise"), ("positive_unate", "fall"), ("positive_unate", "rise")]


def test_transient_count_is_printed(xor_record):
    _, record, printed = xor_record
    # four units a pin, one table each, swept over the nine points
    assert "transients_stub_xor_tt = 72" in printed
    assert record["cells"]["stub_xor"]["transients"] == 72


def test_liberty_reads_back_the_runs(xor_record, tmp_path):
    _, record, _ = xor_record
    out = tmp_path / "stub.lib"
    liberty_out.write(record, out)
    library = parse_liberty(out.read_text())
    cell = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "stub_xor"][0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert str(pins["X"]["function"]).strip('"') in ("(A & !B) + (B & !A)", "(B & !A) + (A & !B)")
    entry = record["cells"]["stub_xor"]
    timings = pins["X"].get_groups("timing")
    assert len(timings) == 4
    for timing in timings:
        pin = str(timing["related_pin"]).strip('"')
        sense = str(timing["timing_sense"]).strip('"')
        assert str(timing["when"]).strip('"') in ("A", "!A", "B", "!B")
        result = entry["pins"][pin]
        for edge, delay, transition in (("rise", "cell_rise", "rise_transition"),
                                        ("fall", "cell_fall", "fall_transition")):
            item = [item for item in result["chosen"] if item["sense"] == sense and item["edge"] == edge][0]
            points = result["units"][item["unit"]]["points"]
            for name, field in ((delay, "delay_s"), (transition, "transition_s")):
                values = table(timing, name)
                for key, point in points.items():
                    row, column = map(int, key.split(","))
                    assert values[row][column] == pytest.approx(point["outputs"]["X"][field] * 1e9, rel=1e-5)
    leakage = cell.get_groups("leakage_power")
    assert len(leakage) == 4
    assert float(cell["area"]) == pytest.approx(1.38 * 5.44)


# failures

def test_missing_extracted_netlist_fails(tmp_path):
    run = xor_run(tmp_path / "missing", "--extracted", str(tmp_path / "none.spice"))
    assert run.returncode == 1
    assert "missing netlist" in run.stderr


def test_output_that_never_crosses_fails(tmp_path):
    run = characterise_stub(tmp_path, "stub_stuck", ARC_CASES / "stubs.spice", ARC_CASES / "stubs.lef",
                            ARC_CASES / "stubs.v")
    assert run.returncode == 1
    assert "Y never crossed 50% of VDD" in run.stderr


def test_garbled_ngspice_output_fails(tmp_path):
    run = xor_run(tmp_path, "--ngspice", f"{sys.executable} {CASES / 'garbling_ngspice.py'}")
    assert run.returncode == 1
    assert "cannot read ngspice's line 'd0" in run.stderr


@pytest.mark.parametrize("text, message", [
    ("d0 = 1.2e-1O\n", "cannot read ngspice's line"),
    ("d0 = 1e-10\nd0 = 2e-10\n", "printed d0 twice"),
    ("d0 = nan\n", "cannot read|gave d0"),
    ("e0 = 1.0\n", "ngspice gave no d0"),
])
def test_garbled_values_fail(text, message):
    with pytest.raises(characterise.CharError, match=message):
        characterise.values(text, ["d0"], "stub")


def test_ngspice_that_exits_fails(tmp_path):
    run = xor_run(tmp_path, "--ngspice", "false")
    assert run.returncode == 1
    assert "ngspice" in run.stderr


# the library as built

def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make characterise", pytrace=False)
    return path


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_transient_counts_are_held(corner):
    record = json.loads(built(ROOT / f"build/char/{corner}.json").read_text())
    counts = {name: entry["transients"] for name, entry in record["cells"].items() if "transients" in entry}
    assert counts == HELD_COUNTS


@pytest.mark.parametrize("corner, name", [("tt", "gird__tt_025C_1v80"), ("ss", "gird__ss_100C_1v60")])
def test_built_liberty_matches_its_runs(corner, name):
    record = json.loads(built(ROOT / f"build/char/{corner}.json").read_text())
    library = parse_liberty(built(ROOT / f"build/lib/{name}.lib").read_text())
    cells = {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}
    assert sorted(cells) == sorted(record["cells"])
    compared = 0
    for cell_name, entry in record["cells"].items():
        if "pins" not in entry:
            assert not cells[cell_name].get_groups("pin")
            continue
        for pin in cells[cell_name].get_groups("pin"):
            output = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                sense = str(timing["timing_sense"]).strip('"')
                result = entry["pins"][related]
                for edge, name_of in (("rise", "cell_rise"), ("fall", "cell_fall")):
                    item = [item for item in result["chosen"]
                            if (item["output"], item["sense"], item["edge"]) == (output, sense, edge)][0]
                    points = result["units"][item["unit"]]["points"]
                    values = table(timing, name_of)
                    for key, point in points.items():
                        row, column = map(int, key.split(","))
                        assert values[row][column] == pytest.approx(point["outputs"][output]["delay_s"] * 1e9,
                                                                    rel=1e-5)
                        compared += 1
    assert compared > 500


def test_specify_delays_are_table_entries():
    """gird_inv_2's A to Y path in the committed Verilog is the tt tables' entry at 0.1 ns and 5 fF, the third
    slew and the third load of each index."""
    library = parse_liberty((ROOT / "lib/gird__tt_025C_1v80.lib").read_text())
    cell = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == "gird_inv_2"][0]
    timing = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"][0].get_group("timing")
    template = [group for group in library.get_groups("lu_table_template")][0]
    slews = [float(value) for value in str(template["index_1"][0].value).split(",")]
    loads = [float(value) for value in str(template["index_2"][0].value).split(",")]
    assert (slews[2], loads[2]) == (0.1, 0.005)
    rise, fall = table(timing, "cell_rise")[2][2], table(timing, "cell_fall")[2][2]
    verilog = (ROOT / "verilog/gird.v").read_text()
    path = re.search(r"^\s*\(A => Y\) = \(([^,]+), ([^)]+)\);", verilog.split("module gird_inv_2")[1], re.M)
    assert path, "gird_inv_2 has no A to Y path"
    assert (float(path[1]), float(path[2])) == pytest.approx((rise, fall), rel=1e-5)
    assert "at an input slew of 0.1 ns and a load of 0.005 pF" in verilog.splitlines()[0]
