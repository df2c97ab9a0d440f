import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/gen_effort.py"
CASES = ROOT / "tests/cases/gen_effort"
NAND2 = ROOT / "tests/cases/gen/gird_case_nand2"

spec = importlib.util.spec_from_file_location("gen_effort", SCRIPT)
gen_effort = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_effort)

TIME_OUTPUT = """\
\tCommand being timed: "girdgen --template template/gird.toml --cell gird_inv_2"
\tUser time (seconds): 3.14
\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:03.22
\tMaximum resident set size (kbytes): 48296
\tExit status: 0
"""

# a fake girdgen that saves the settings it was given and then acts out BEHAVIOUR
FAKE = """\
import json, sys, time
from pathlib import Path
args = dict(zip(sys.argv[1::2], sys.argv[2::2]))
cell = args["--cell"]
settings = Path(args["--cells"]) / cell / (cell + ".toml")
Path(sys.argv[0]).with_name("settings.toml").write_text(settings.read_text())
BEHAVIOUR
"""

REPORT = """\
report = {"cell": cell, "transistors": 4, "sites": 4, "stages": [
    {"name": "width", "rlimit": 50000000, "rlimit_used": 5000000, "result": "optimal", "value": 4}]}
Path(args["--report"]).mkdir(parents=True)
Path(args["--report"], cell + ".json").write_text(json.dumps(report))
"""


def fake_girdgen(tmp_path, behaviour):
    path = tmp_path / "fake" / "girdgen"
    path.parent.mkdir()
    path.write_text(f"#!{sys.executable}\n" + FAKE.replace("BEHAVIOUR", behaviour))
    path.chmod(0o755)
    return path


def measure(tmp_path, girdgen, *options, model="foundation"):
    out = tmp_path / "run.json"
    result = subprocess.run([sys.executable, SCRIPT, "--girdgen", girdgen, "--model", model, "--json", out,
                             "--work", tmp_path / "work", *options, NAND2],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    run = json.loads(out.read_text()) if out.exists() else None
    return result, run


OBJECTIVES_REPORT = """\
report = {"cell": cell, "transistors": 4, "sites": 5, "stages": [
    {"name": "placement", "rlimit": 50000000, "rlimit_used": 3503, "result": "optimal", "value": 4},
    {"name": "contacts", "rlimit": 50000000, "rlimit_used": 5017097, "result": "optimal", "value": 10},
    {"name": "margin", "rlimit": 50000000, "rlimit_used": 85411, "result": "optimal", "value": 0},
    {"name": "width", "rlimit": 0, "rlimit_used": WIDTH_USED, "result": "optimal", "value": 5}]}
Path(args["--report"]).mkdir(parents=True)
Path(args["--report"], cell + ".json").write_text(json.dumps(report))
"""


def compare(tmp_path, foundation, new, *options):
    out = tmp_path / "gen-effort.md"
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", out, "--foundation", foundation, "--new", new,
                             *options], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result, out.read_text() if out.exists() else None


def row_of(text, cell, heading):
    section = text[text.index(heading):]
    return next(line for line in section.splitlines() if line.startswith(f"| {cell} |"))


def curve_row(text, cell):
    section = text[text.index("## Effort against"):]
    return next(line for line in section.splitlines() if f"| {cell} |" in line)


# /usr/bin/time output

def test_time_output_gives_wall_and_peak():
    assert gen_effort.parse_time(TIME_OUTPUT) == (3.22, 47.2)


def test_time_output_in_hours():
    text = TIME_OUTPUT.replace("0:03.22", "1:02:03")
    assert gen_effort.parse_time(text)[0] == 3723.0


@pytest.mark.parametrize("line", ["Maximum resident set size", "Elapsed (wall clock)"])
def test_time_output_without_a_figure_fails(line):
    text = "".join(row for row in TIME_OUTPUT.splitlines(True) if line not in row)
    with pytest.raises(gen_effort.EffortError):
        gen_effort.parse_time(text)


# settings for the foundation model

def test_foundation_settings_keep_the_width_rlimit():
    settings = {"mode": "flat", "spare_columns": 1, "rlimit": {"placement": 7, "width": 9}}
    old, rlimit = gen_effort.settings_for("foundation", settings, NAND2, None)
    assert old == {"mode": "flat", "rlimit": {"width": 9}}
    assert rlimit == {"width": 9}


def test_foundation_settings_take_the_width_from_contacts():
    settings = {"mode": "flat", "rlimit": {"placement": 7, "contacts": 8, "margin": 9}}
    assert gen_effort.settings_for("foundation", settings, NAND2, None) == (
        {"mode": "flat", "rlimit": {"width": 8}}, {"width": 8})


def test_foundation_settings_prefer_width_to_contacts():
    settings = {"mode": "flat", "rlimit": {"width": 6, "contacts": 8}}
    assert gen_effort.settings_for("foundation", settings, NAND2, None)[1] == {"width": 6}


def test_foundation_settings_refuse_an_unknown_key():
    with pytest.raises(gen_effort.EffortError, match="no setting corner"):
        gen_effort.settings_for("foundation", {"mode": "flat", "corner": "tt", "rlimit": {"width": 9}}, NAND2, None)


# settings for the new and objectives models

CURRENT = {"mode": "flat", "kit_cell": "sky130_fd_sc_hd__inv_2",
           "rlimit": {"placement": 7, "contacts": 8, "margin": 9}}


def test_new_settings_take_the_width_from_contacts():
    settings, rlimit = gen_effort.settings_for("new", CURRENT, NAND2, None)
    assert settings == {"mode": "flat", "kit_cell": "sky130_fd_sc_hd__inv_2",
                        "rlimit": {"placement": 7, "width": 8}}
    assert list(rlimit) == ["placement", "width"]


def test_new_settings_of_an_old_file_pass_unchanged():
    old = {"mode": "flat", "rlimit": {"placement": 7, "width": 9}}
    assert gen_effort.settings_for("new", old, NAND2, None) == (old, {"placement": 7, "width": 9})


def test_new_settings_refuse_a_flat_cell_without_contacts():
    with pytest.raises(gen_effort.EffortError, match="rlimit.width or rlimit.contacts"):
        gen_effort.settings_for("new", {"mode": "flat", "rlimit": {"placement": 7, "margin": 9}}, NAND2, None)


def test_objectives_settings_pass_unchanged():
    assert gen_effort.settings_for("objectives", CURRENT, NAND2, None) == (CURRENT, CURRENT["rlimit"])


def test_objectives_settings_take_the_override_on_every_stage():
    rlimit = gen_effort.settings_for("objectives", CURRENT, NAND2, 5)[1]
    assert rlimit == {"placement": 5, "contacts": 5, "margin": 5}


# runs with a fake girdgen

def test_proven_run_is_recorded(tmp_path):
    girdgen = fake_girdgen(tmp_path, REPORT)
    result, run = measure(tmp_path, girdgen, "--rlimit", "gird_case_nand2=200000000")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "run.json").read_text().startswith('{"generator": "scripts/gen_effort.py",')
    record = run["cells"][0]
    assert record["outcome"] == "optimal" and record["proven"]
    assert record["used"] == {"width": 5000000}
    assert record["wall_s"] is not None and record["peak_mb"] > 0
    assert (girdgen.parent / "settings.toml").read_text() == 'mode = "flat"\n\n[rlimit]\nwidth = 200000000\n'


def test_objectives_run_passes_the_settings_file_as_it_is(tmp_path):
    girdgen = fake_girdgen(tmp_path, OBJECTIVES_REPORT.replace("WIDTH_USED", "0"))
    result, run = measure(tmp_path, girdgen, model="objectives")
    assert result.returncode == 0, result.stderr
    assert (girdgen.parent / "settings.toml").read_text() == (NAND2 / "gird_case_nand2.toml").read_text()
    record = run["cells"][0]
    assert record["proven"] and record["sites"] == 5
    assert record["rlimit"]["width"] == 0 and record["used"]["width"] == 0
    assert gen_effort.headroom(record) == pytest.approx(50000000 / 5017097)


def test_new_run_gets_the_width_from_contacts(tmp_path):
    girdgen = fake_girdgen(tmp_path, REPORT)
    result, run = measure(tmp_path, girdgen, model="new")
    assert (girdgen.parent / "settings.toml").read_text() == \
        'mode = "flat"\n\n[rlimit]\nplacement = 50000000\nwidth = 50000000\n'


def test_width_stage_that_used_rlimit_fails_the_run(tmp_path):
    girdgen = fake_girdgen(tmp_path, OBJECTIVES_REPORT.replace("WIDTH_USED", "12"))
    result, run = measure(tmp_path, girdgen, model="objectives")
    assert result.returncode == 1
    assert run["cells"][0]["outcome"].startswith("error:")
    assert "stage width rlimit 0 but 12 used" in run["cells"][0]["outcome"]


def test_objective_refusal_is_an_answer(tmp_path):
    girdgen = fake_girdgen(tmp_path, "sys.stderr.write('girdgen: ' + cell + ': stage contacts: no layout within "
                                     "62 sites gives every connection two contacts where two fit\\n'); sys.exit(3)")
    result, run = measure(tmp_path, girdgen, model="objectives")
    assert result.returncode == 0, result.stderr
    record = run["cells"][0]
    assert record["outcome"] == "no layout within 62 sites gives every connection two contacts where two fit"
    assert record["used"]["contacts"] == record["outcome"] and not record["proven"]


def test_relative_work_folder(tmp_path):
    girdgen = fake_girdgen(tmp_path, REPORT)
    result = subprocess.run([sys.executable, SCRIPT, "--girdgen", girdgen, "--model", "foundation", "--json",
                             "run.json", "--work", "work", NAND2], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    assert json.loads((tmp_path / "run.json").read_text())["cells"][0]["proven"]


def test_rlimit_reached_is_not_proven_within(tmp_path):
    girdgen = fake_girdgen(tmp_path, "sys.stderr.write('girdgen: ' + cell + ': stage width: rlimit 50000000 "
                                     "reached before the optimum was proven\\n'); sys.exit(3)")
    result, run = measure(tmp_path, girdgen)
    assert result.returncode == 0, result.stderr
    record = run["cells"][0]
    assert record["outcome"] == "not proven within 50000000"
    assert record["used"] == {"width": "not proven within 50000000"}
    assert not record["proven"] and record["sites"] is None


def test_no_layout_is_an_answer(tmp_path):
    girdgen = fake_girdgen(tmp_path, "sys.stderr.write('girdgen: ' + cell + ': stage width: no layout fits "
                                     "in 40 sites\\n'); sys.exit(3)")
    result, run = measure(tmp_path, girdgen)
    assert result.returncode == 0, result.stderr
    assert run["cells"][0]["outcome"] == "no layout fits in 40 sites"


@pytest.mark.parametrize("behaviour, outcome", [
    ("import os, signal; os.kill(os.getpid(), signal.SIGSEGV)", "killed by signal 11"),
    ("sys.exit(1)", "exit 1"),
    ("sys.exit(0)", "error"),
])
def test_crash_fails_the_run(tmp_path, behaviour, outcome):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, behaviour))
    assert result.returncode == 1
    assert run["cells"][0]["outcome"].startswith(outcome)
    assert not run["cells"][0]["proven"]


def test_safety_timeout_fails_the_run(tmp_path):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, "time.sleep(60)"), "--timeout", "1")
    assert result.returncode == 1
    assert run["cells"][0]["outcome"] == "stopped by the safety timeout after 1 s"


# comparison

def test_headroom_below_two_is_marked(tmp_path):
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_tight.json")
    assert result.returncode == 1
    assert "gird_case_aoi21" in result.stderr
    row = next(line for line in text.splitlines() if line.startswith("| gird_case_aoi21 |"))
    assert row.endswith("| **1.7, below 2** |")
    assert "| gird_case_nand2 |" in text and "below 2" not in next(
        line for line in text.splitlines() if line.startswith("| gird_case_nand2 |"))


def test_enough_headroom_passes(tmp_path):
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_roomy.json")
    assert result.returncode == 0, result.stderr
    assert text.startswith("<!-- generated by scripts/gen_effort.py")
    assert "not proven within 200000000" in text
    assert "`python3 scripts/gen_effort.py --girdgen foundation/girdgen" in text


def test_unproven_new_cell_fails(tmp_path):
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_unproven.json")
    assert result.returncode == 1
    row = next(line for line in text.splitlines() if line.startswith("| gird_case_aoi21 |"))
    assert row.endswith("| not proven |")


@pytest.mark.parametrize("new", ["missing.json", "garbled.json", "foundation.json"])
def test_bad_input_fails(tmp_path, new):
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / new)
    assert result.returncode == 2
    assert text is None


# levers

def levers(tmp_path, *runs):
    out = tmp_path / "levers.md"
    options = [option for name, path in runs for option in ("--lever", f"{name}={path}")]
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", out, *options],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result, out.read_text() if out.exists() else None


def lever_row(text, lever, cell):
    return next(line for line in text.splitlines() if line.startswith(f"| {lever} | {cell} |"))


def test_lever_that_pays_costs_more_when_removed(tmp_path):
    result, text = levers(tmp_path, ("baseline", CASES / "new_roomy.json"), ("mirror", CASES / "new_tight.json"))
    assert result.returncode == 0, result.stderr
    assert text.startswith("<!-- generated by scripts/gen_effort.py")
    assert lever_row(text, "mirror", "gird_case_aoi21") == \
        "| mirror | gird_case_aoi21 | 40,000,000 | 5 | 20 | 30,000,000 | 5 | 20 | 1.33 |"
    assert lever_row(text, "mirror", "gird_case_nand2").endswith("| 1.00 |")


def test_lever_that_costs_less_when_removed(tmp_path):
    result, text = levers(tmp_path, ("baseline", CASES / "new_tight.json"), ("mirror", CASES / "new_roomy.json"))
    assert result.returncode == 0, result.stderr
    assert lever_row(text, "mirror", "gird_case_aoi21").endswith("| 0.75 |")


def test_unproven_lever_shows_its_rlimit(tmp_path):
    result, text = levers(tmp_path, ("baseline", CASES / "new_roomy.json"), ("fingers", CASES / "new_unproven.json"))
    assert result.returncode == 0, result.stderr
    row = lever_row(text, "fingers", "gird_case_aoi21")
    assert "| not proven within 50000000 |" in row and row.endswith("| at least 1.67 |")


def test_levers_join_the_effort_report(tmp_path):
    out = tmp_path / "gen-effort.md"
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", out, "--foundation", CASES / "foundation.json",
                             "--new", CASES / "new_roomy.json", "--lever", f"baseline={CASES / 'new_roomy.json'}",
                             "--lever", f"mirror={CASES / 'new_tight.json'}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.index("## Levers") < text.index("## Runs")
    assert "| new, mirror removed |" in text


@pytest.mark.parametrize("runs", [
    [("baseline", CASES / "new_roomy.json"), ("mirror", CASES / "missing.json")],
    [("baseline", CASES / "new_roomy.json"), ("mirror", CASES / "garbled.json")],
    [("baseline", CASES / "garbled.json"), ("mirror", CASES / "new_roomy.json")],
    [("mirror", CASES / "new_tight.json"), ("fingers", CASES / "new_roomy.json")],
    [("baseline", CASES / "new_roomy.json")],
    [("baseline", CASES / "new_roomy.json"), ("mirror", CASES / "foundation.json")],
], ids=["missing", "garbled", "garbled baseline", "no baseline", "no lever", "other model"])
def test_bad_lever_input_fails(tmp_path, runs):
    result, text = levers(tmp_path, *runs)
    assert result.returncode == 2
    assert text is None


def test_lever_crash_fails_the_report(tmp_path):
    run = json.loads((CASES / "new_roomy.json").read_text())
    run["cells"][0].update(outcome="killed by signal 11", proven=False, exit_status=None, sites=None)
    crashed = tmp_path / "crashed.json"
    crashed.write_text(json.dumps(run))
    result, text = levers(tmp_path, ("baseline", CASES / "new_roomy.json"), ("mirror", crashed))
    assert result.returncode == 1
    assert "mirror" in result.stderr
    assert lever_row(text, "mirror", "gird_case_nand2").endswith(
        "| killed by signal 11 |  | 1.5 | 6,000,000 | 4 | 1.5 | not comparable |")


def test_rlimit_reached_names_the_width_asked(tmp_path):
    girdgen = fake_girdgen(tmp_path, "sys.stderr.write('girdgen: ' + cell + ': stage width: rlimit 200000000 "
                                     "reached asking 11 sites (z3: sat.canceled)\\n'); sys.exit(3)")
    result, run = measure(tmp_path, girdgen)
    assert result.returncode == 0, result.stderr
    record = run["cells"][0]
    assert record["outcome"] == "not proven within 200000000 at 11 sites"
    assert not record["proven"]


# headroom over the stages with an rlimit of their own

def stages_record(rlimit, used):
    return {"cell": "gird_case_nand2", "model": "objectives", "transistors": 4, "rlimit": rlimit, "used": used,
            "outcome": "optimal", "proven": True}


@pytest.mark.parametrize("order", [("placement", "contacts", "margin", "width"),
                                   ("width", "margin", "contacts", "placement")])
def test_headroom_is_the_least_over_the_budgeted_stages(order):
    given = {"placement": 50, "contacts": 50, "margin": 40, "width": 0}
    used = {"placement": 5, "contacts": 10, "margin": 20, "width": 0}
    record = stages_record({stage: given[stage] for stage in order}, {stage: used[stage] for stage in order})
    assert gen_effort.headroom(record) == 2.0
    assert gen_effort.effort_text(record).count(" of ") == 3


def test_headroom_of_a_cell_without_a_solver_stage_is_none():
    assert gen_effort.headroom(stages_record({}, {})) is None


def write_run(tmp_path, cells, model="objectives"):
    path = tmp_path / f"{model}.json"
    path.write_text(json.dumps({"generator": "scripts/gen_effort.py", "model": model, "command": "python3 x",
                                "cells": cells}))
    return path


def test_loader_takes_the_width_stage_at_zero(tmp_path):
    record = stages_record({"placement": 50, "width": 0}, {"placement": 5, "width": 0})
    run = gen_effort.load_run(write_run(tmp_path, [record]), ("objectives",))
    assert run["cells"][0]["rlimit"]["width"] == 0


@pytest.mark.parametrize("rlimit, used", [
    ({"placement": 50, "width": 0}, {"placement": 5, "width": 3}),
    ({"placement": 50, "width": -1}, {"placement": 5, "width": 0}),
    ({"width": 0}, {"width": 0}),
], ids=["zero used", "negative", "no budget at all"])
def test_loader_refuses_a_garbled_stage(tmp_path, rlimit, used):
    with pytest.raises(gen_effort.EffortError):
        gen_effort.load_run(write_run(tmp_path, [stages_record(rlimit, used)]), ("objectives",))


# comparison judged on the objectives model

def objectives_variant(tmp_path, change):
    run = json.loads((CASES / "objectives.json").read_text())
    change(run["cells"])
    path = tmp_path / "objectives-variant.json"
    path.write_text(json.dumps(run))
    return path


def test_proven_objectives_pass_and_judge_the_report(tmp_path):
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_tight.json",
                           "--objectives", CASES / "objectives.json")
    assert result.returncode == 0, result.stderr
    assert "Every cell is proven by the objectives model and keeps the least headroom." in text
    assert row_of(text, "gird_case_nand2", "## Objective stages") == (
        "| gird_case_nand2 | 4 | optimal | 5 | 4 | 0 M of 50 M | 5.02 M of 50 M | 0.09 M of 50 M "
        "| 1.8 | 75 | 10.0 |")
    assert row_of(text, "gird_case_aoi21", "## Objective stages").endswith("| 2.0 |")
    assert row_of(text, "gird_fill_1", "## Objective stages").endswith("| no solver stage |")
    # the new model's own headroom of 1.7 is the record and no longer judged
    assert "below 2**" not in text
    assert curve_row(text, "gird_case_nand2") == "| 4 | gird_case_nand2 | 9,745,138 | 6,000,000 | 5,106,011 |"
    assert "| objectives | `python3 scripts/gen_effort.py --girdgen build/girdgen/girdgen --model objectives" in text


def test_objectives_below_the_headroom_fail(tmp_path):
    def tight(cells):
        cells[1]["used"]["margin"] = 26000000
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_roomy.json",
                           "--objectives", objectives_variant(tmp_path, tight))
    assert result.returncode == 1
    assert "the objectives model fails the effort check for gird_case_aoi21" in result.stderr
    assert row_of(text, "gird_case_aoi21", "## Objective stages").endswith("| **1.9, below 2** |")
    assert "Cells that fail the effort check of the objectives model: gird_case_aoi21." in text


def test_unproven_objectives_fail(tmp_path):
    def unproven(cells):
        cells[1].update(outcome="not proven within 50000000 at 7 sites", proven=False, exit_status=3, sites=None,
                        rlimit={"placement": 50000000, "contacts": 50000000, "margin": 50000000},
                        used={"placement": 10046, "contacts": 30000000,
                              "margin": "not proven within 50000000 at 7 sites"})
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_roomy.json",
                           "--objectives", objectives_variant(tmp_path, unproven))
    assert result.returncode == 1
    row = row_of(text, "gird_case_aoi21", "## Objective stages")
    assert "| 30 M of 50 M | not proven within 50000000 at 7 sites |" in row and row.endswith("| not proven |")


def test_cell_missing_from_the_objectives_run_fails(tmp_path):
    def missing(cells):
        del cells[1]
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_roomy.json",
                           "--objectives", objectives_variant(tmp_path, missing))
    assert result.returncode == 1
    assert row_of(text, "gird_case_aoi21", "## Objective stages") == \
        "| gird_case_aoi21 | 6 | not run |  | 5 |  |  |  |  |  | not run |"
    assert curve_row(text, "gird_case_aoi21").endswith("| not run |")


@pytest.mark.parametrize("objectives", ["missing.json", "garbled.json", "new_roomy.json"])
def test_bad_objectives_input_fails(tmp_path, objectives):
    result, text = compare(tmp_path, CASES / "foundation.json", CASES / "new_roomy.json",
                           "--objectives", CASES / objectives)
    assert result.returncode == 2
    assert text is None


def test_objectives_need_the_earlier_runs(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", tmp_path / "out.md", "--objectives",
                             CASES / "objectives.json"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 2
    assert not (tmp_path / "out.md").exists()


def test_levers_on_the_objectives_model(tmp_path):
    def slower(cells):
        cells[0]["used"]["contacts"] *= 2
    result, text = levers(tmp_path, ("baseline", CASES / "objectives.json"),
                          ("mirror", objectives_variant(tmp_path, slower)))
    assert result.returncode == 0, result.stderr
    assert "measured on the objectives model" in text
    assert lever_row(text, "mirror", "gird_case_nand2").endswith("| 1.98 |")


def test_levers_of_two_models_fail(tmp_path):
    result, text = levers(tmp_path, ("baseline", CASES / "objectives.json"), ("mirror", CASES / "new_roomy.json"))
    assert result.returncode == 2
    assert text is None
