import importlib.util
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/gen_effort.py"
CASES = ROOT / "tests/cases/gen_effort"
NAND2 = ROOT / "tests/cases/gen/gird_case_nand2"
XNX2CORE = ROOT / "tests/cases/gen/gird_case_xnx2core"
FOUND16 = XNX2CORE / "placement_found16.toml"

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

# a fake girdgen that saves its arguments and the settings it was given, then acts out BEHAVIOUR
FAKE = """\
import json, sys, time
from pathlib import Path
flags = {"--verbose"}
words, args = sys.argv[1:], {}
while words:
    word = words.pop(0)
    args[word] = True if word in flags else words.pop(0)
cell = args["--cell"]
settings = Path(args.get("--settings") or Path(args["--cells"]) / cell / (cell + ".toml"))
here = Path(sys.argv[0]).parent
here.joinpath("settings.toml").write_text(settings.read_text())
here.joinpath("args.json").write_text(json.dumps(args))
def write(report):
    Path(args["--report"]).mkdir(parents=True)
    Path(args["--report"], cell + ".json").write_text(json.dumps(report))
BEHAVIOUR
"""

REPORT = """\
write({"cell": cell, "transistors": 4, "sites": 4, "stages": [
    {"name": "width", "rlimit": 50000000, "rlimit_used": 5000000, "result": "optimal", "value": 4}]})
"""

OBJECTIVES_REPORT = """\
write({"cell": cell, "transistors": 4, "sites": 5, "stages": [
    {"name": "placement", "rlimit": 50000000, "rlimit_used": 3503, "result": "optimal", "value": 4},
    {"name": "contacts", "rlimit": 50000000, "rlimit_used": 5017097, "result": "optimal", "value": 10},
    {"name": "margin", "rlimit": 50000000, "rlimit_used": 85411, "result": "optimal", "value": 0},
    {"name": "width", "rlimit": 0, "rlimit_used": WIDTH_USED, "result": "optimal", "value": 5}]})
"""

STYLE_REPORT = """\
write({"cell": cell, "mode": "flat", "routing": ROUTING, "fixed_placement": False, "transistors": 4, "sites": 5,
       "stages": [
    {"name": "placement", "rlimit": 50000000, "rlimit_used": 3503, "result": "optimal", "value": 4},
    {"name": "contacts", "rlimit": 50000000, "rlimit_used": 5017097, "result": "optimal", "value": 10},
    {"name": "margin", "rlimit": 50000000, "rlimit_used": 85411, "result": "optimal", "value": 0},
    {"name": "general", "rlimit": 20000000, "rlimit_used": 2275678, "result": "probe", "value": 0},
    {"name": "width", "rlimit": 0, "rlimit_used": 0, "result": "optimal", "value": 5}],
    "checks": [{"stage": "general", "sites": 4, "model": "general", "answer": "unsat", "rlimit_used": 2275678,
                "seconds": 0.5}],
    "widths": [{"sites": 4, "outcome": "refuted", "decided_by": "general"},
               {"sites": 5, "outcome": "layout", "decided_by": "style"}]})
"""

FIXED_REPORT = """\
write({"cell": cell, "mode": "flat", "routing": "style", "fixed_placement": True, "transistors": 10, "sites": 16,
       "stages": [
    {"name": "route", "rlimit": 40000000, "rlimit_used": 7113850, "result": "routed", "value": 0},
    {"name": "contacts", "rlimit": 40000000, "rlimit_used": 7117350, "result": "refuted", "value": 0}],
    "checks": [{"stage": "route", "sites": 16, "model": "style", "answer": "sat", "rlimit_used": 7113850,
                "seconds": 1.176},
               {"stage": "contacts", "sites": 16, "model": "style", "answer": "unsat", "rlimit_used": 7117350,
                "seconds": 1.123}],
    "widths": [{"sites": 16, "outcome": "layout", "decided_by": "style"}]})
"""

# the --verbose lines of a style run that runs out of contacts rlimit at 7 sites
UNPROVEN_LOG = """\
for line in ["placement 5 sites, style: unsat (rlimit 900)", "placement 6 sites, style: sat (rlimit 1200)",
             "contacts 6 sites, style: unsat (rlimit 3000000)", "general 6 sites, general: unknown (rlimit 5000000)",
             "contacts 7 sites, style: unknown (rlimit 47000000)"]:
    sys.stderr.write("girdgen: " + line + "\\n")
sys.stderr.write("girdgen: " + cell + ": stage contacts: rlimit 50000000 reached asking 7 sites (z3: canceled)\\n")
sys.exit(3)
"""


def fake_girdgen(tmp_path, behaviour):
    path = tmp_path / "fake" / "girdgen"
    path.parent.mkdir()
    path.write_text(f"#!{sys.executable}\n" + FAKE.replace("BEHAVIOUR", behaviour))
    path.chmod(0o755)
    return path


def measure(tmp_path, girdgen, *options, model="foundation", cell=NAND2):
    out = tmp_path / "run.json"
    result = subprocess.run([sys.executable, SCRIPT, "--girdgen", girdgen, "--model", model, "--json", out,
                             "--work", tmp_path / "work", *options, cell],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    run = json.loads(out.read_text()) if out.exists() else None
    return result, run


def given_args(girdgen):
    return json.loads((girdgen.parent / "args.json").read_text())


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


# settings for each model

CURRENT = {"mode": "flat", "kit_cell": "sky130_fd_sc_hd__inv_2",
           "rlimit": {"placement": 7, "contacts": 8, "margin": 9, "general": 6}}


def test_foundation_settings_take_the_width_from_contacts():
    settings = {"mode": "flat", "spare_columns": 1, "rlimit": {"placement": 7, "contacts": 8, "margin": 9}}
    assert gen_effort.settings_for("foundation", settings, NAND2, None) == (
        {"mode": "flat", "rlimit": {"width": 8}}, {"width": 8})


def test_foundation_settings_prefer_width_to_contacts():
    settings = {"mode": "flat", "rlimit": {"width": 6, "contacts": 8}}
    assert gen_effort.settings_for("foundation", settings, NAND2, None)[1] == {"width": 6}


def test_foundation_settings_refuse_an_unknown_key():
    with pytest.raises(gen_effort.EffortError, match="no setting corner"):
        gen_effort.settings_for("foundation", {"mode": "flat", "corner": "tt", "rlimit": {"width": 9}}, NAND2, None)


def test_new_settings_take_the_width_from_contacts():
    settings, rlimit = gen_effort.settings_for("new", CURRENT, NAND2, None)
    assert settings["rlimit"] == rlimit == {"placement": 7, "width": 8}


def test_new_settings_refuse_a_flat_cell_without_contacts():
    with pytest.raises(gen_effort.EffortError, match="rlimit.width or rlimit.contacts"):
        gen_effort.settings_for("new", {"mode": "flat", "rlimit": {"placement": 7, "margin": 9}}, NAND2, None)


def test_objectives_settings_drop_the_probe():
    settings, rlimit = gen_effort.settings_for("objectives", CURRENT, NAND2, None)
    assert rlimit == {"placement": 7, "contacts": 8, "margin": 9} and settings["kit_cell"] == CURRENT["kit_cell"]


@pytest.mark.parametrize("model", ["style", "general"])
def test_current_settings_pass_unchanged(model):
    assert gen_effort.settings_for(model, CURRENT, NAND2, None) == (CURRENT, CURRENT["rlimit"])


def test_override_goes_on_every_stage():
    assert gen_effort.settings_for("style", CURRENT, NAND2, 5)[1] == {"placement": 5, "contacts": 5, "margin": 5,
                                                                      "general": 5}


def test_fixed_placement_is_refused_by_an_earlier_model():
    with pytest.raises(gen_effort.EffortError, match="no fixed placement"):
        gen_effort.settings_for("objectives", tomllib.loads(FOUND16.read_text()), FOUND16, None)


def test_rewritten_fixed_placement_reads_back():
    settings = tomllib.loads(FOUND16.read_text())
    changed = gen_effort.settings_for("general", settings, FOUND16, 300000000)[0]
    assert tomllib.loads(gen_effort.toml_text(changed)) == changed
    assert changed["fixed"] == settings["fixed"]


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
    assert "--verbose" not in given_args(girdgen)


def test_written_run_names_no_machine_folder(tmp_path):
    girdgen = fake_girdgen(tmp_path, STYLE_REPORT.replace("ROUTING", '"style"'))
    result, run = measure(tmp_path, girdgen, "--timeout", "600", model="style")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "run.json").read_text()
    assert str(tmp_path) not in text and str(ROOT) not in text
    assert run["command"] == ("python3 scripts/gen_effort.py --girdgen GIRDGEN --model style --timeout 600 "
                              "--json run.json tests/cases/gen/gird_case_nand2")
    assert run["girdgen"] == "outside the repository" and run["girdgen_build"] == "a build outside the repository"
    assert run["template"] == "template/gird.toml"
    assert run["cells"][0]["settings"] == "tests/cases/gen/gird_case_nand2/gird_case_nand2.toml"


def test_style_run_keeps_routing_widths_and_checks(tmp_path):
    girdgen = fake_girdgen(tmp_path, STYLE_REPORT.replace("ROUTING", '"style"'))
    result, run = measure(tmp_path, girdgen, model="style")
    assert result.returncode == 0, result.stderr
    assert given_args(girdgen)["--verbose"] and "--routing" not in given_args(girdgen)
    assert (girdgen.parent / "settings.toml").read_text() == (NAND2 / "gird_case_nand2.toml").read_text()
    record = run["cells"][0]
    assert record["proven"] and record["routing"] == "style" and not record["fixed_placement"]
    assert record["used"]["general"] == 2275678 and record["results"]["general"] == "probe"
    assert record["widths"][0] == {"sites": 4, "outcome": "refuted", "decided_by": "general"}
    assert record["checks"][0]["seconds"] == 0.5


def test_general_run_asks_no_probe(tmp_path):
    girdgen = fake_girdgen(tmp_path, STYLE_REPORT.replace("ROUTING", '"general"'))
    result, run = measure(tmp_path, girdgen, model="general")
    assert result.returncode == 0, result.stderr
    assert given_args(girdgen)["--routing"] == "general"
    assert run["cells"][0]["routing"] == "general"


def test_general_run_drawn_in_the_style_fails(tmp_path):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, STYLE_REPORT.replace("ROUTING", '"style"')),
                          model="general")
    assert result.returncode == 1
    assert "drew the layout in the style model" in run["cells"][0]["outcome"]


def test_fixed_placement_run(tmp_path):
    girdgen = fake_girdgen(tmp_path, FIXED_REPORT)
    result, run = measure(tmp_path, girdgen, model="style", cell=f"{XNX2CORE}:{FOUND16}")
    assert result.returncode == 0, result.stderr
    assert Path(given_args(girdgen)["--settings"]).name == FOUND16.name
    assert (girdgen.parent / "settings.toml").read_text() == FOUND16.read_text()
    assert run["command"].endswith(" tests/cases/gen/gird_case_xnx2core:"
                                   "tests/cases/gen/gird_case_xnx2core/placement_found16.toml")
    record = run["cells"][0]
    assert record["settings"] == "tests/cases/gen/gird_case_xnx2core/placement_found16.toml"
    assert record["fixed_placement"] and record["rlimit"] == {"route": 40000000, "contacts": 40000000,
                                                              "margin": 40000000}
    assert record["results"] == {"route": "routed", "contacts": "refuted"}
    assert record["outcome"] == "contacts refuted" and not record["proven"]
    assert [check["seconds"] for check in record["checks"]] == [1.176, 1.123]


def test_missing_settings_file_fails(tmp_path):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, FIXED_REPORT), model="style",
                          cell=f"{XNX2CORE}:{XNX2CORE}/placement_none.toml")
    assert result.returncode == 2 and run is None
    assert "no settings file" in result.stderr


def test_unproven_style_run_is_read_from_the_log(tmp_path):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, UNPROVEN_LOG), model="style")
    assert result.returncode == 0, result.stderr
    record = run["cells"][0]
    assert record["outcome"] == "not proven within 50000000 at 7 sites" and not record["proven"]
    assert record["used"] == {"placement": 2100, "contacts": 50000000, "margin": 0, "general": 5000000}
    assert record["widths"] == [{"sites": 5, "outcome": "no placement", "decided_by": "placement"},
                                {"sites": 6, "outcome": "refuted", "decided_by": "style"}]
    assert record["message"].endswith("rlimit 50000000 reached asking 7 sites (z3: canceled)")


def test_fixed_route_undecided_is_read_from_the_log(tmp_path):
    log = ("sys.stderr.write('girdgen: route 18 sites, general: unknown (rlimit 300000000)\\n'); "
           "sys.stderr.write('girdgen: ' + cell + ': stage route: rlimit 300000000 reached asking 18 sites\\n'); "
           "sys.exit(3)")
    result, run = measure(tmp_path, fake_girdgen(tmp_path, log), "--rlimit", "300000000", model="general",
                          cell=f"{XNX2CORE}:{FOUND16}")
    assert result.returncode == 0, result.stderr
    record = run["cells"][0]
    assert record["outcome"] == "route undecided within 300000000"
    assert record["results"] == {"route": "undecided"} and record["used"]["route"] == 300000000
    assert record["sites"] == 16


def test_width_stage_that_used_rlimit_fails_the_run(tmp_path):
    girdgen = fake_girdgen(tmp_path, OBJECTIVES_REPORT.replace("WIDTH_USED", "12"))
    result, run = measure(tmp_path, girdgen, model="objectives")
    assert result.returncode == 1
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


@pytest.mark.parametrize("behaviour, outcome", [
    ("import os, signal; os.kill(os.getpid(), signal.SIGSEGV)", "killed by signal 11"),
    ("sys.exit(1)", "exit 1"),
    ("sys.exit(0)", "error"),
    ("Path(args['--report']).mkdir(parents=True); Path(args['--report'], cell + '.json').write_text('{')", "error"),
], ids=["signal", "exit 1", "no report", "garbled report"])
def test_crash_fails_the_run(tmp_path, behaviour, outcome):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, behaviour))
    assert result.returncode == 1
    assert run["cells"][0]["outcome"].startswith(outcome)
    assert not run["cells"][0]["proven"]


def test_safety_timeout_fails_the_run(tmp_path):
    result, run = measure(tmp_path, fake_girdgen(tmp_path, "time.sleep(60)"), "--timeout", "1")
    assert result.returncode == 1
    assert run["cells"][0]["outcome"] == "stopped by the safety timeout after 1 s"


# headroom over the judged stages

def stages_record(rlimit, used):
    return {"cell": "gird_case_nand2", "model": "style", "transistors": 4, "rlimit": rlimit, "used": used,
            "outcome": "optimal", "proven": True}


@pytest.mark.parametrize("order", [("placement", "contacts", "margin", "general", "width"),
                                   ("width", "general", "margin", "contacts", "placement")])
def test_headroom_is_the_least_over_the_judged_stages(order):
    given = {"placement": 50, "contacts": 50, "margin": 40, "general": 10, "width": 0}
    used = {"placement": 5, "contacts": 10, "margin": 20, "general": 30, "width": 0}
    record = stages_record({stage: given[stage] for stage in order}, {stage: used[stage] for stage in order})
    assert gen_effort.headroom(record) == 2.0
    assert gen_effort.total_used(record) == "35"


def test_widths_of_a_log_take_the_last_call_of_each_width():
    checks = [{"stage": "contacts", "sites": 6, "model": "style", "answer": "unsat"},
              {"stage": "general", "sites": 6, "model": "general", "answer": "unsat"},
              {"stage": "contacts", "sites": 7, "model": "style", "answer": "unknown"}]
    assert gen_effort.logged_widths(checks) == [{"sites": 6, "outcome": "refuted", "decided_by": "general"}]


def test_refuted_widths_of_one_model_join_in_a_range():
    widths = [{"sites": sites, "outcome": outcome, "decided_by": model} for sites, outcome, model in [
        (5, "no placement", "placement"), (6, "refuted", "general"), (7, "refuted", "style"),
        (8, "refuted", "style"), (9, "refuted", "style"), (10, "layout", "style")]]
    assert gen_effort.refuted_text({"widths": widths}) == "5 placement; 6 general; 7 to 9 style"


# the report

def variant(tmp_path, name, change):
    run = json.loads((CASES / name).read_text())
    change(run)
    path = tmp_path / f"variant-{name}"
    path.write_text(json.dumps(run))
    return path


def report(tmp_path, style=CASES / "style.json", general=CASES / "general.json", fixed=CASES / "fixed.json",
           history=("foundation=foundation.json", "new=new_roomy.json", "objectives=objectives.json"), extra=()):
    out = tmp_path / "gen-effort.md"
    options = [word for item in history for word in ("--history", item.replace("=", f"={CASES}/", 1))]
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", out, "--style", style, "--general", general,
                             "--fixed", fixed, *options, *extra],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result, out.read_text() if out.exists() else None


def row_of(text, cell, heading):
    section = text[text.index(heading):]
    return next(line for line in section.splitlines() if line.startswith(f"| {cell} |") or f"| {cell} |" in line)


def test_report_of_the_style_run(tmp_path):
    result, text = report(tmp_path)
    assert result.returncode == 0, result.stderr
    assert text.startswith("<!-- generated by scripts/gen_effort.py from tests/cases/gen_effort/style.json")
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## Cells", "## Style and general", "## Fixed placements", "## Effort against transistor count", "## Runs"]
    assert row_of(text, "gird_case_aoi21", "## Cells") == (
        "| gird_case_aoi21 | 6 | optimal | 7 | 0.01 M of 50 M | 20 M of 50 M | 1 M of 50 M | 4 M "
        "| 5 placement; 6 general | 12 | 130 | 2.50 |")
    assert "Every cell is proven in the style and keeps the least headroom." in text
    assert row_of(text, "gird_case_nand2", "## Style and general") == \
        "| gird_case_nand2 | 4 | 5 | 5,106,011 | 1.8 | 4 | 10,003,503 | 6.5 |"
    assert row_of(text, "gird_case_aoi21", "## Style and general").endswith("| not run |  |  |")
    assert row_of(text, "gird_case_nand2", "## Effort against") == \
        "| 4 | gird_case_nand2 | 9,745,138 | 6,000,000 | 5,106,011 | 5,106,011 |"
    assert "In the style run it is a copy of build/girdgen/girdgen" in text


def test_probe_stage_is_never_judged(tmp_path):
    result, text = report(tmp_path)
    # nand2's probes used 30 M against a cap of 20 M a call
    assert row_of(text, "gird_case_nand2", "## Cells").endswith("| 30 M | 4 style | 1.8 | 75 | 9.96 |")


@pytest.mark.parametrize("used, status, headroom", [
    (25100000, 1, "**1.99, below 2**"), (24800000, 0, "2.01")])
def test_headroom_either_side_of_two(tmp_path, used, status, headroom):
    def change(run):
        run["cells"][0]["used"]["contacts"] = used
    result, text = report(tmp_path, style=variant(tmp_path, "style.json", change))
    assert result.returncode == status
    assert row_of(text, "gird_case_aoi21", "## Cells").endswith(f"| {headroom} |")
    assert ("Cells that fail the effort check: gird_case_aoi21." in text) == bool(status)


def test_unproven_style_cell_fails(tmp_path):
    def change(run):
        run["cells"][0].update(outcome="not proven within 50000000 at 7 sites", proven=False, exit_status=3,
                               sites=None, used={"placement": 10046, "contacts": 50000000, "margin": 0,
                                                 "general": 4000000, "width": 0})
    result, text = report(tmp_path, style=variant(tmp_path, "style.json", change))
    assert result.returncode == 1
    assert "the style run fails the effort check for gird_case_aoi21" in result.stderr
    row = row_of(text, "gird_case_aoi21", "## Cells")
    assert "| 50 M of 50 M |" in row and row.endswith("| not proven |")
    assert row_of(text, "gird_case_aoi21", "## Effort against").endswith("| not proven within 50000000 at 7 sites |")


def test_fixed_placement_rows(tmp_path):
    result, text = report(tmp_path)
    assert row_of(text, "`tests/cases/gen/gird_case_xnx2core/placement_found16.toml`", "## Fixed") == (
        "| `tests/cases/gen/gird_case_xnx2core/placement_found16.toml` | general | 16 | 300 M "
        "| routed, 7.11 M, 1.2 s | refuted, 9 M, 2.5 s |  |")
    assert row_of(text, "`tests/cases/gen/gird_case_xnx2core/placement_hand18.toml`", "## Fixed").endswith(
        "| general | 18 | 300 M | undecided, 300 M |  |  |")
    assert "The fixed general run gives every stage 300 M with --rlimit" in text


def drop_checks(run):
    del run["cells"][0]["checks"]


def wrong_model(run):
    run["model"] = "objectives"


def width_search(run):
    run["cells"][0]["fixed_placement"] = False


@pytest.mark.parametrize("option, name, change", [
    ("style", "missing.json", None),
    ("style", "garbled.json", None),
    ("general", "style.json", None),
    ("style", "style.json", drop_checks),
    ("style", "style.json", wrong_model),
    ("fixed", "fixed.json", width_search),
    ("fixed", "style.json", None),
    ("history", "objectives=new_roomy.json", None),
    ("history", "corner=objectives.json", None),
], ids=["missing", "garbled", "style as general", "no checks", "wrong model", "search as fixed",
        "search among fixed", "history of another model", "unknown history"])
def test_bad_report_input_fails(tmp_path, option, name, change):
    if option == "history":
        result, text = report(tmp_path, history=("foundation=foundation.json", name))
    else:
        path = variant(tmp_path, name, change) if change else CASES / name
        result, text = report(tmp_path, **{option: path})
    assert result.returncode == 2
    assert result.stderr.startswith("gen_effort: ")
    assert text is None


def test_report_needs_every_run(tmp_path):
    out = tmp_path / "out.md"
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", out, "--style", CASES / "style.json"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 2 and not out.exists()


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


def test_levers_on_the_style_model_leave_out_the_probes(tmp_path):
    def slower(run):
        run["cells"][1]["used"].update(contacts=10034194, general=1)
    result, text = levers(tmp_path, ("baseline", CASES / "style.json"),
                          ("mirror", variant(tmp_path, "style.json", slower)))
    assert result.returncode == 0, result.stderr
    assert "measured on the style model" in text
    assert lever_row(text, "mirror", "gird_case_nand2").endswith("| 1.98 |")
    assert "| style, mirror removed |" in text


def test_levers_join_the_effort_report(tmp_path):
    result, text = report(tmp_path, extra=("--lever", f"baseline={CASES / 'style.json'}",
                                           "--lever", f"mirror={CASES / 'style.json'}"))
    assert result.returncode == 0, result.stderr
    assert text.index("## Levers") < text.index("## Runs")


@pytest.mark.parametrize("runs", [
    [("baseline", CASES / "new_roomy.json"), ("mirror", CASES / "missing.json")],
    [("baseline", CASES / "garbled.json"), ("mirror", CASES / "new_roomy.json")],
    [("mirror", CASES / "new_tight.json"), ("fingers", CASES / "new_roomy.json")],
    [("baseline", CASES / "new_roomy.json")],
    [("baseline", CASES / "new_roomy.json"), ("mirror", CASES / "foundation.json")],
    [("baseline", CASES / "style.json"), ("mirror", CASES / "new_roomy.json")],
], ids=["missing", "garbled baseline", "no baseline", "no lever", "other model", "two models"])
def test_bad_lever_input_fails(tmp_path, runs):
    result, text = levers(tmp_path, *runs)
    assert result.returncode == 2
    assert text is None


def test_lever_crash_fails_the_report(tmp_path):
    def crashed(run):
        run["cells"][0].update(outcome="killed by signal 11", proven=False, exit_status=None, sites=None)
    result, text = levers(tmp_path, ("baseline", CASES / "new_roomy.json"),
                          ("mirror", variant(tmp_path, "new_roomy.json", crashed)))
    assert result.returncode == 1
    assert "mirror" in result.stderr
    assert lever_row(text, "mirror", "gird_case_nand2").endswith(
        "| killed by signal 11 |  | 1.5 | 6,000,000 | 4 | 1.5 | not comparable |")
