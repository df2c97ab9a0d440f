import json
import math
import os
import string
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/arcs"
sys.path.insert(0, str(ROOT / "char"))
import arcs  # noqa: E402

VDD = 1.8
LOAD = 5e-15
# the stub's switches: 10 kohm, the pull-down on above 1.2 V and the pull-up below 0.6 V
TAU = 10e3 * LOAD
XOR = {(0, 0): (0, 1), (0, 1): (1, 0), (1, 0): (1, 0), (1, 1): (0, 1)}
MUX = {(a0, a1, s): ((a1 if s else a0),) for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)}


def bench(tmp_path, cell="stub_inv", **options):
    arguments = {"cell": cell, "netlist": CASES / "stubs.spice", "lef": CASES / "stubs.lef",
                 "verilog": CASES / "stubs.v", "models": CASES / "stub_models.lib", "out": tmp_path / "out",
                 **options}
    command = [sys.executable, ROOT / "char/arcs.py"]
    for key, value in arguments.items():
        command += [f"--{key.replace('_', '-')}", str(value)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def result(run, tmp_path):
    assert run.returncode == 0, run.stdout + run.stderr
    return json.loads((tmp_path / "out/arcs.json").read_text())


def arc(delay, name):
    return {"delay_s": delay, "arc": name}


# picking the worst

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_unequal_arcs(order):
    pair = [arc(120e-12, "A rise"), arc(180e-12, "B fall")]
    assert arcs.worst([pair[index] for index in order])["arc"] == "B fall"


def test_no_arcs_is_no_worst():
    with pytest.raises(arcs.ArcError, match="no arcs"):
        arcs.worst([])


# the plan of input edges

def test_plan_of_a_two_output_xor():
    first, events, stop = arcs.plan(["A", "B"], ["X", "XN"], XOR, 4e-9)
    measured = [event for event in events if event.kind != "set"]
    assert len(measured) == 8 and sum(len(event.outputs) for event in measured) == 16
    assert first == {"A": 0, "B": 0}
    assert [(event.kind, event.pin, event.side) for event in events[:3]] == [
        ("rise", "A", {"B": 0}), ("fall", "A", {"B": 0}), ("set", "", {})]
    assert measured[0].outputs == [("X", "rise"), ("XN", "fall")]
    assert stop == pytest.approx(1e-9 + 4e-9 * len(events))


def test_plan_skips_states_that_toggle_nothing():
    _, events, _ = arcs.plan(["A0", "A1", "S"], ["Y"], MUX, 4e-9)
    pairs = {(event.pin, tuple(sorted(event.side.items()))) for event in events if event.kind == "rise"}
    assert len(pairs) == 6
    assert ("S", (("A0", 0), ("A1", 0))) not in pairs


def test_plan_without_a_toggle_fails():
    with pytest.raises(arcs.ArcError, match="no input change toggles an output"):
        arcs.plan(["A"], ["Y"], {(0,): (1,), (1,): (1,)}, 4e-9)


# the deck

def test_weak_driver_inverts_its_source(tmp_path):
    pins = arcs.Pins(["A"], ["Y"], ["VPWR", "VPB"], ["VGND", "VNB"])
    first, events, stop = arcs.plan(["A"], ["Y"], {(0,): (1,), (1,): (0,)}, 4e-9)
    conditions = {"corner": "tt", "process": "tt", "vdd": VDD, "temp": 25, "slot_s": 4e-9, "ramp_s": 1e-10,
                  "load_f": LOAD, "models": "models.lib", "step_s": 1e-12, "max_step_s": 1e-11}
    text = arcs.deck("stub_inv", "stubs.spice", pins, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], first, events,
                     stop, conditions, "weak", tmp_path / "unused.spice")
    assert "xdrv_a d_a p_a vdrv vgnd arc_driver_weak" in text
    assert "vin_a d_a 0 dc 1.8 pwl(0 1.8 1.05e-09 1.8 1.15e-09 0 5.05e-09 0 5.15e-09 1.8)" in text
    assert "let inputs_in = -i(vdrv)" in text
    assert "alter vin_a dc = 1.8\nop" in text and "alter vin_a dc = 0\nop" in text


# figures against hand values

def test_stub_against_hand_figures(tmp_path):
    run = bench(tmp_path)
    figures = result(run, tmp_path)

    # Y swings from a rail to half through 10 kohm into 5 fF, from the moment the input reaches its
    # switch's threshold, 16.7 ps after its 50% point; the ideal switches are located to within the
    # bench's 10 ps step, so the delay is held loosely and the transition, which they do not touch, tightly
    for item in figures["arcs"]:
        assert item["delay_s"] == pytest.approx(100e-12 / 6 + TAU * math.log(2), rel=0.1)
        assert item["transition_s"] == pytest.approx(TAU * math.log(4), rel=0.01)

    # VPWR gives C V^2 when Y rises, which is on the input's fall, and nothing on its rise; the input
    # gives VDD times C_in V on its rise, into the stub's 2 fF
    energy = {event["edge"]: event for event in figures["events"]}
    assert energy["fall"]["vpwr_j"] == pytest.approx(LOAD * VDD ** 2, rel=0.01)
    assert abs(energy["rise"]["vpwr_j"]) < 1e-17
    assert energy["rise"]["inputs_j"] == pytest.approx(2e-15 * VDD ** 2, rel=0.01)
    assert abs(energy["fall"]["inputs_j"]) < 1e-17
    assert figures["summary"]["energy_vpwr_j"] == pytest.approx(LOAD * VDD ** 2 / 2, rel=0.01)

    # the switch that is off is 1e12 ohm
    for state in figures["leakage"]:
        assert state["vpwr_w"] == pytest.approx(VDD ** 2 / 1e12, rel=0.01)
    assert "energy_vpwr_fj = 8.08" in run.stdout.splitlines()


@pytest.fixture(scope="module")
def inv2(tmp_path_factory):
    """The extracted gird_inv_2 on the bench and on a deck written apart from it."""
    netlist = ROOT / "build/extracted/gird_inv_2.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract", pytrace=False)
    work = tmp_path_factory.mktemp("inv2")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = work / "apart.spice"
    deck.write_text(string.Template((CASES / "inv2_apart.spice").read_text()).substitute(
        models=models, netlist=netlist))
    done = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    values, _ = arcs.figures(done.stdout)
    wanted = {"fall_delay", "rise_delay", "rise_charge", "fall_charge"}
    assert done.returncode == 0 and wanted <= set(values), done.stdout[-2000:]

    run = bench(work, cell="gird_inv_2", netlist=netlist, lef=ROOT / "build/lef/gird_inv_2.lef",
                verilog=ROOT / "cells/gird_inv_2/gird_inv_2.v", models=models)
    return values, result(run, work)


def test_inv2_against_a_deck_written_apart(inv2):
    values, figures = inv2
    measured = {item["output_edge"]: item["delay_s"] for item in figures["arcs"]}
    assert measured["fall"] == pytest.approx(values["fall_delay"], rel=0.01)
    assert measured["rise"] == pytest.approx(values["rise_delay"], rel=0.01)
    assert abs(measured["rise"] - measured["fall"]) > 0.05 * measured["rise"]

    # five sites of 0.46 um by the 5.44 um row
    assert figures["summary"]["area_um2"] == pytest.approx(5 * 0.46 * 5.44)


def test_inv2_input_energy_is_the_net_charge(inv2):
    values, figures = inv2
    energy = {event["edge"]: event["inputs_j"] for event in figures["events"]}
    assert abs(energy["fall"]) < 0.01 * energy["rise"]
    assert energy["rise"] == pytest.approx(-VDD * values["rise_charge"], rel=0.01)
    assert values["fall_charge"] == pytest.approx(-values["rise_charge"], rel=0.01)


# failures

@pytest.mark.parametrize("cell, message", [
    ("stub_stuck", "A rise, no side inputs: Y fall: the output never crossed 50% within its slot of 4 ns"),
    ("stub_unsettled", "A rise, no side inputs: Y fall: the output stood at 0.19"),
])
def test_output_that_misses_fails(tmp_path, cell, message):
    run = bench(tmp_path, cell=cell)
    assert run.returncode == 1 and message in run.stderr, run.stdout + run.stderr
    assert not (tmp_path / "out/arcs.json").exists() and "delay_worst_ps" not in run.stdout


def test_output_just_settled_passes(tmp_path):
    # 329 kohm leaves Y 0.170 V from its rail at the end of the slot, 346 kohm leaves it 0.191 V,
    # either side of 10% of VDD
    run = bench(tmp_path, cell="stub_settled")
    assert result(run, tmp_path)["summary"]["arcs"] == 2


@pytest.mark.parametrize("option, message", [
    ({"netlist": CASES / "absent.spice"}, "missing netlist tests/cases/arcs/absent.spice"),
    ({"lef": CASES / "absent.lef"}, "missing LEF tests/cases/arcs/absent.lef"),
    ({"cell": "stub_nocell"}, "holds no MACRO stub_nocell"),
    ({"corner": "nokit"}, "corner nokit is not in signoff/gird.limits.toml"),
    ({"verilog": CASES / "stubs.lef"}, "iverilog failed on the model of stub_inv"),
])
def test_bad_input_fails(tmp_path, option, message):
    run = bench(tmp_path, **option)
    assert run.returncode == 1 and message in run.stderr, run.stderr
    assert not (tmp_path / "out/arcs.json").exists()


def recorded(tmp_path, edit):
    """A bench run on a copy of a recorded ngspice log, edited."""
    good = bench(tmp_path / "good")
    assert good.returncode == 0, good.stderr
    log = tmp_path / "recorded.log"
    log.write_text(edit((tmp_path / "good/out/arcs.log").read_text()))
    return bench(tmp_path, ngspice=f"{sys.executable} {CASES / 'fake_ngspice.py'} {log}")


def test_recorded_log_replays(tmp_path):
    run = recorded(tmp_path, lambda text: text)
    assert result(run, tmp_path)["summary"]["arcs"] == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("d0_0                =  ", "d0_0                =  4.7.8"), "cannot read ngspice's line"),
    (lambda text: text.replace("arcs_done = 1", ""), "ngspice stopped before the end of the bench"),
    (lambda text: text.replace("qv0", "qx0"), "ngspice gave no qv0"),
    (lambda text: text.replace("qi0_0", "qx0_0"), "ngspice gave no qi0_0"),
    (lambda text: text + "lv0 = 1e-12\n", "ngspice printed lv0 twice"),
    (lambda text: text.replace("li1 = ", "lx1 = "), "leakage at A=1: ngspice gave no li1"),
])
def test_garbled_log_fails(tmp_path, edit, message):
    run = recorded(tmp_path, edit)
    assert run.returncode == 1 and message in run.stderr, run.stderr


def test_driver_netlist_pins(tmp_path):
    pins = arcs.Pins(["A"], ["Y"], ["VPWR", "VPB"], ["VGND", "VNB"])
    first, events, stop = arcs.plan(["A"], ["Y"], {(0,): (1,), (1,): (0,)}, 4e-9)
    conditions = {"corner": "tt", "process": "tt", "vdd": VDD, "temp": 25, "slot_s": 4e-9, "ramp_s": 1e-10,
                  "load_f": LOAD, "models": "models.lib", "step_s": 1e-12, "max_step_s": 1e-11}
    driver = tmp_path / "driver.spice"
    driver.write_text(".subckt gird_inv_2 A Y VGND VNB VPB VPWR\n.ends\n")
    text = arcs.deck("stub_inv", CASES / "stubs.spice", pins, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], first,
                     events, stop, conditions, "gird_inv_2", driver)
    assert "xdrv_a d_a p_a vgnd vgnd vdrv vdrv gird_inv_2" in text

    driver.write_text(".subckt gird_inv_2 A Y VGND VPWR\n.ends\n")
    with pytest.raises(arcs.ArcError, match="gird_inv_2 has pins A Y VGND VPWR"):
        arcs.deck("stub_inv", CASES / "stubs.spice", pins, ["A", "Y", "VGND", "VNB", "VPB", "VPWR"], first,
                  events, stop, conditions, "gird_inv_2", driver)
