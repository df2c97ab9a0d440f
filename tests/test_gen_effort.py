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


def compare(tmp_path, foundation, new):
    out = tmp_path / "gen-effort.md"
    result = subprocess.run([sys.executable, SCRIPT, "--markdown", out, "--foundation", foundation, "--new", new],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result, out.read_text() if out.exists() else None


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


def test_foundation_settings_refuse_an_unknown_key():
    with pytest.raises(gen_effort.EffortError, match="no setting corner"):
        gen_effort.settings_for("foundation", {"mode": "flat", "corner": "tt", "rlimit": {"width": 9}}, NAND2, None)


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
