import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/inv2_kit"
RUNNER = ROOT / "bench/inv2_kit/run.py"

spec = importlib.util.spec_from_file_location("inv2_kit_run", RUNNER)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def runner(tmp_path, **overrides):
    options = {"ours": CASES / "case_inv.spice", "ours-cell": "case_inv", "ours-lef": CASES / "case.lef",
               "kit": CASES / "case_kit.spice", "kit-cell": "case_kit_inv", "kit-lef": CASES / "case.lef",
               "models": CASES / "models.lib", "ngspice": f"{sys.executable} {CASES / 'replay.py'}",
               "out": tmp_path / "out"}
    options.update(overrides)
    command = [sys.executable, RUNNER]
    for key, value in options.items():
        command += [f"--{key}", str(value)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


# ngspice output

def test_measures_from_recorded_output():
    text = (CASES / "good.log").read_text()
    values = bench.measures(text, bench.MEASURES, "good.log")
    assert values == {"tphl": 3.863223e-11, "tplh": 5.174245e-11, "charge": -1.64734e-14, "energy": 2.96522e-14}
    models = bench.showmod(text)
    assert sorted(models) == ["xdut.x0", "xdut.x1", "xdut.x2", "xdut.x3"]
    assert models["xdut.x1"]["cjd"] == 0.00135
    assert models["xdut.x0"]["cgdl"] == 9.54827e-12
    assert len(models["xdut.x3"]) == 23


def test_failed_measurement_is_missing():
    with pytest.raises(bench.BenchError, match="no measurement line for tphl"):
        bench.measures((CASES / "failed.log").read_text(), bench.MEASURES, "failed.log")


@pytest.mark.parametrize("line", ["energy              =", "energy              =  2.96.522e-14",
                                  "energy              =  nan"])
def test_garbled_measurement(line):
    text = (CASES / "good.log").read_text().replace("energy              =  2.96522e-14", line)
    with pytest.raises(bench.BenchError, match="energy"):
        bench.measures(text, bench.MEASURES, "garbled")


def test_repeated_measurement():
    text = (CASES / "good.log").read_text()
    text = text.replace("tplh ", "tphl ", 1)
    with pytest.raises(bench.BenchError, match="more than one measurement line for tphl"):
        bench.measures(text, bench.MEASURES, "repeated")


# netlists and LEF

@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("5f", 5e-15), ("2e-16", 2e-16), ("1meg", 1e6),
                                         ("0.15", 0.15), ("1e+06u", 1.0)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3", "x5"])
def test_spice_number_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_subckt_and_halves():
    subckt = bench.read_subckt(CASES / "case_inv.spice", "case_inv")
    assert subckt.pins == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    found = bench.devices(subckt)
    assert [device["name"] for device in found] == ["x0", "x1"]
    assert found[1]["values"]["w"] == 0.5
    pullup = bench.half(subckt, "pfet", "case_inv_pullup")
    assert "nfet" not in pullup and "pfet" in pullup and pullup.count("\nC") == 3
    kit = bench.read_subckt(CASES / "case_kit.spice", "case_kit_inv")
    assert bench.nodes(kit, bench.connections("a", "y")) == "a vgnd vgnd vpwr vpwr y"
    with pytest.raises(bench.BenchError, match="pfet half"):
        bench.half(bench.Subckt("one", ["A", "Y"], [kit.lines[0]]), "pfet", "one_pullup")
    with pytest.raises(bench.BenchError, match="no complete subckt"):
        bench.read_subckt(CASES / "case_kit.spice", "case_inv")


def test_lef_size():
    assert bench.lef_size(CASES / "case.lef", "case_kit_inv") == (0.92, 2.72)
    with pytest.raises(bench.BenchError, match="no SIZE for MACRO case_inv_2"):
        bench.lef_size(CASES / "case.lef", "case_inv_2")


# hand calculation and checks

def test_junction_charge():
    # with grading 0.5 and a potential of 1 V, 3 V reverse bias stores exactly 2 C0 x 1 V
    assert bench.junction_charge(1e-15, 0.5, 1.0, 3.0) == pytest.approx(2e-15)
    model = {"cjd": 1e-3, "mjd": 0.5, "pbd": 1.0, "cjswd": 1e-10, "mjswd": 0.5, "pbswd": 1.0,
             "cjswgd": 1e-9, "mjswgd": 0.5, "pbswgd": 1.0}
    # a perimeter shorter than the gate edge is sidewall alone
    assert bench.side_charge(model, "d", 0, 0.5e-6, 1e-6, 3.0) == pytest.approx(2 * 0.5e-16)
    assert bench.side_charge(model, "d", 0, 1.5e-6, 1e-6, 3.0) == pytest.approx(2 * (0.5e-16 + 1e-15))


def test_hand_energy_counts_the_input_coupling_twice():
    subckt = bench.read_subckt(CASES / "case_inv.spice", "case_inv")
    models = bench.showmod((CASES / "replay/tb_ours.log").read_text())
    hand = bench.hand_energy(subckt, models)
    assert hand["c_y_extracted_f"] == pytest.approx(1.2e-15)
    assert hand["parts_j"]["wiring"] == pytest.approx(1.4e-15 * 1.8 ** 2)
    assert hand["parts_j"]["load"] == pytest.approx(5e-15 * 1.8 ** 2)
    overlap = 2 * 1.8 ** 2 * ((5.24893e-11 + 9.54827e-12 + 1.2e-11) * 1e-6 + (2.44907e-10 + 1.4067e-12) * 0.5e-6)
    assert hand["parts_j"]["overlap"] == pytest.approx(overlap)
    with pytest.raises(bench.BenchError, match="nothing for xdut.x1"):
        bench.hand_energy(subckt, {"xdut.x0": models["xdut.x0"]})


@pytest.mark.parametrize("measured, passed", [(0.899, False), (0.901, True), (1.249, True), (1.251, False),
                                              (2.0, False), (0.5, False)])
def test_energy_band(measured, passed):
    assert bench.energy_check(measured, {"hand_j": 1.0})["passed"] is passed


@pytest.mark.parametrize("tplh, tphl, passed", [
    (51.7, 38.6, True),
    (38.6, 51.7, False),
    (47.7, 38.6, False),
    (47.9, 38.6, True),
    (62.1, 38.6, True),
    (62.2, 38.6, False),
    (51.7, 43.8, True),
    (51.7, 43.9, False),
])
def test_delay_band(tplh, tphl, passed):
    halves = {"rise_pullup": 47.8, "fall_pulldown": 33.7}
    assert bench.delay_check({"tplh": tplh, "tphl": tphl}, halves)["passed"] is passed


# the runner

def test_replayed_run(tmp_path):
    run = runner(tmp_path)
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "out/inv2_kit.json").read_text()
    assert text.startswith('{"generator": "bench/inv2_kit/run.py",')
    result = json.loads(text)
    assert result["cells"]["ours"]["tplh_s"] == 4e-11
    assert result["ratios"]["tplh_s"] == pytest.approx(0.8)
    assert result["ratios"]["area_um2"] == pytest.approx(2.0)
    assert result["cells"]["kit"]["energy_check"]["ratio"] == pytest.approx(1.1, abs=1e-5)
    assert result["failures"] == []
    assert "| tpLH (ps) | 40.0 | 50.0 | 0.80 |" in run.stdout
    deck = (tmp_path / "out/tb_kit.spice").read_text()
    assert "xdut a vgnd vgnd vpwr vpwr y case_kit_inv" in deck
    assert "showmod m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt" in deck


def test_swapped_halves_fail_the_run(tmp_path):
    swapped = tmp_path / "swapped"
    (swapped / "replay").mkdir(parents=True)
    for log in (CASES / "replay").iterdir():
        text = log.read_text()
        if log.name == "half_ours.log":
            text = text.replace("rise_pullup  ", "swap_pullup  ").replace("fall_pulldown", "rise_pullup  ")
            text = text.replace("swap_pullup  ", "fall_pulldown")
        (swapped / "replay" / log.name).write_text(text)
    (swapped / "replay.py").write_text((CASES / "replay.py").read_text())
    run = runner(tmp_path, ngspice=f"{sys.executable} {swapped / 'replay.py'}")
    assert run.returncode == 1
    assert "inv2_kit: case_inv: delay check outside its band" in run.stderr


def test_missing_netlist(tmp_path):
    run = runner(tmp_path, ours=CASES / "absent.spice")
    assert run.returncode == 1
    assert run.stderr.strip() == "inv2_kit: missing netlist tests/cases/inv2_kit/absent.spice: run make extract"
    assert not (tmp_path / "out").exists()


def test_missing_model_file(tmp_path):
    run = runner(tmp_path, models=CASES / "absent.lib")
    assert run.returncode == 1
    assert run.stderr.strip() == "inv2_kit: missing model file tests/cases/inv2_kit/absent.lib"


def test_ngspice_failure(tmp_path):
    run = runner(tmp_path, ngspice=f"{sys.executable} -c 'import sys; sys.exit(1)'")
    assert run.returncode == 1
    assert run.stderr.startswith("inv2_kit: ngspice failed on ")
    assert not (tmp_path / "out/inv2_kit.json").exists()
