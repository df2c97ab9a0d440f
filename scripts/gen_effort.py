#!/usr/bin/env python3
import argparse
import hashlib
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/gen"
LIBRARY = ["gird_inv_2", "gird_tap_1", "gird_fill_1"]
MODELS = ("foundation", "new", "objectives")
OBJECTIVE_STAGES = ("placement", "contacts", "margin")
LEAST_HEADROOM = 2.0
PROVEN = "optimal"

# settings of the foundation girdgen, which refuses any other key
FOUNDATION_KEYS = {"mode", "sites", "extra_slots", "kit_cell"}
FOUNDATION_DROPPED = {"spare_columns"}


class EffortError(Exception):
    pass


def count_of(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def default_cells():
    cases = sorted(path for path in CASES.iterdir() if path.is_dir()) if CASES.is_dir() else []
    return cases + [ROOT / "cells" / name for name in LIBRARY]


def read_settings(path):
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise EffortError(f"{path}: cannot read it ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise EffortError(f"{path}: {error}")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, str)):
        return json.dumps(value)
    raise EffortError(f"cannot write {value!r} to a settings file")


def toml_text(settings):
    lines = [f"{key} = {toml_value(value)}" for key, value in settings.items() if not isinstance(value, dict)]
    for key, table in settings.items():
        if isinstance(table, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(value)}" for name, value in table.items()]
    return "\n".join(lines) + "\n"


def given_rlimits(settings, path):
    table = settings.get("rlimit", {})
    if not isinstance(table, dict) or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0
                                              for n in table.values()):
        raise EffortError(f"{path}: rlimit must be a table of positive counts")
    return dict(table)


def settings_for(model, settings, path, override):
    """Settings as the chosen girdgen reads them, with the rlimit of every stage set to override when given."""
    rlimit = given_rlimits(settings, path)
    flat = settings.get("mode") == "flat"
    if model == "foundation":
        unknown = set(settings) - FOUNDATION_KEYS - FOUNDATION_DROPPED - {"rlimit"}
        if unknown:
            raise EffortError(f"{path}: the foundation model has no setting {', '.join(sorted(unknown))}")
        settings = {key: value for key, value in settings.items() if key in FOUNDATION_KEYS}
        count = rlimit.get("width", rlimit.get("contacts"))
        rlimit = {"width": count} if count is not None else {}
        if flat and not rlimit:
            raise EffortError(f"{path}: a flat cell needs rlimit.width or rlimit.contacts")
    else:
        settings = {key: value for key, value in settings.items() if key != "rlimit"}

    # the joint problem, asked first by the contacts stage now, was the width stage of the new model
    if model == "new" and "width" not in rlimit:
        rlimit = {stage: rlimit[key] for stage, key in (("placement", "placement"), ("width", "contacts"))
                  if key in rlimit}
        if flat and "width" not in rlimit:
            raise EffortError(f"{path}: a flat cell needs rlimit.width or rlimit.contacts")
    if override is not None:
        rlimit = {stage: override for stage in rlimit}
    if rlimit:
        settings["rlimit"] = rlimit
    return settings, rlimit


def count_devices(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise EffortError(f"{path}: cannot read it ({error.strerror})")
    return sum(1 for line in lines if line.strip()[:1] in ("X", "x"))


def parse_time(text):
    """Wall seconds and peak resident megabytes from the output of /usr/bin/time -v."""
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)", text)
    peak = re.search(r"Maximum resident set size \(kbytes\): (\d+)", text)
    if not wall or not peak:
        missing = "wall clock time" if not wall else "maximum resident set size"
        raise EffortError(f"/usr/bin/time gave no {missing}")
    seconds = 0.0
    try:
        for part in wall.group(1).split(":"):
            seconds = seconds * 60 + float(part)
    except ValueError:
        raise EffortError(f"/usr/bin/time gave a garbled wall clock time {wall.group(1)!r}")
    return round(seconds, 2), round(int(peak.group(1)) / 1024, 1)


def refusal(returncode, stderr):
    """The outcome of a run without a layout, and the stage that gave up."""
    message = stderr.strip().splitlines()[-1] if stderr.strip() else ""
    if returncode == 3:
        reached = re.search(r"stage (\w+): rlimit (\d+) reached", message)
        if reached:
            asking = re.search(r"asking (\d+) sites", message)
            where = f" at {asking.group(1)} sites" if asking else ""
            return f"not proven within {reached.group(2)}{where}", reached.group(1)
        fits = re.search(r"stage (\w+): (no (?:layout|placement) fits in \d+ sites)", message)
        if fits:
            return fits.group(2), fits.group(1)
        within = re.search(r"stage (\w+): (no layout within \d+ sites .*)", message)
        if within:
            return within.group(2), within.group(1)
        return f"exit 3: {message}", None
    if returncode == 2:
        return f"bad input: {message}", None
    return f"exit {returncode}: {message}", None


def read_report(path, cell):
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise EffortError(f"{cell}: girdgen exited 0 but its report {path} is unreadable ({error.strerror})")
    except json.JSONDecodeError as error:
        raise EffortError(f"{cell}: girdgen report {path} is not JSON ({error})")
    stages = report.get("stages") if isinstance(report, dict) else None
    if not isinstance(stages, list) or not all(
            isinstance(stage, dict) and isinstance(stage.get("name"), str)
            and count_of(stage.get("rlimit")) and count_of(stage.get("rlimit_used"))
            and isinstance(stage.get("result"), str) for stage in stages):
        raise EffortError(f"{cell}: girdgen report {path} has no valid stages")
    # a stage at rlimit 0 has no solver call of its own, so it cannot have used any
    for stage in stages:
        if stage["rlimit"] == 0 and stage["rlimit_used"] != 0:
            raise EffortError(f"{cell}: girdgen report {path} gives stage {stage['name']} rlimit 0 but "
                              f"{stage['rlimit_used']} used")
    for key in ("sites", "transistors"):
        if not isinstance(report.get(key), int):
            raise EffortError(f"{cell}: girdgen report {path} has no {key}")
    return report


def stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def blank_record(cell, model):
    return {"cell": cell, "model": model, "transistors": None, "sites": None, "rlimit": {}, "used": {},
            "outcome": None, "proven": False, "exit_status": None, "wall_s": None, "peak_mb": None,
            "message": ""}


def run_cell(folder, girdgen, template, model, override, work_root, timeout, keep):
    cell = folder.name
    settings_path = folder / f"{cell}.toml"
    settings, rlimit = settings_for(model, read_settings(settings_path), settings_path, override)
    record = blank_record(cell, model)
    record.update(transistors=count_devices(folder / f"{cell}.spice"), rlimit=rlimit,
                  used={stage: None for stage in rlimit})

    work = Path(tempfile.mkdtemp(prefix=f"{cell}-", dir=work_root))
    try:
        cells = work / "cells"
        shutil.copytree(folder, cells / cell)
        if settings != read_settings(settings_path):
            (cells / cell / f"{cell}.toml").write_text(toml_text(settings))

        timing = work / "time.txt"
        command = ["/usr/bin/time", "-v", "-o", str(timing), str(girdgen), "--template", str(template),
                   "--cell", cell, "--cells", str(cells), "--out", str(work / "mag"),
                   "--report", str(work / "gen")]
        # own session, so the safety timeout can stop girdgen together with /usr/bin/time
        process = subprocess.Popen(command, cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, start_new_session=True)
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop(process)
            record.update(outcome=f"stopped by the safety timeout after {timeout:g} s", wall_s=timeout)
            return record

        record["exit_status"] = process.returncode
        lines = (stderr.strip() or stdout.strip()).splitlines()
        record["message"] = lines[-1] if lines else ""
        try:
            timing_text = timing.read_text()
        except OSError:
            raise EffortError(f"{cell}: /usr/bin/time wrote no {timing}")
        record["wall_s"], record["peak_mb"] = parse_time(timing_text)
        signalled = re.search(r"Command terminated by signal (\d+)", timing_text)
        if signalled:
            record["outcome"] = f"killed by signal {signalled.group(1)}"
            return record

        if process.returncode != 0:
            record["outcome"], stage = refusal(process.returncode, stderr)
            if stage in record["used"]:
                record["used"][stage] = record["outcome"]
            return record

        report = read_report(work / "gen" / f"{cell}.json", cell)
        record["transistors"] = report["transistors"]
        record["sites"] = report["sites"]
        record["z3_version"] = report.get("z3_version")
        for stage in report["stages"]:
            if stage["rlimit"] == 0 and record["rlimit"].get(stage["name"]):
                raise EffortError(f"{cell}: girdgen report gives stage {stage['name']} rlimit 0, "
                                  f"but the settings gave it {record['rlimit'][stage['name']]}")
            record["rlimit"][stage["name"]] = stage["rlimit"]
            record["used"][stage["name"]] = stage["rlimit_used"]
        unproven = [stage for stage in report["stages"] if stage["result"] != PROVEN]
        uncounted = [stage for stage, used in record["used"].items() if used is None]
        if unproven:
            record["outcome"] = ", ".join(f"{stage['name']} {stage['result']}" for stage in unproven)
        elif uncounted:
            record["outcome"] = f"no report of stage {', '.join(uncounted)}"
        else:
            record["outcome"] = PROVEN if report["stages"] else "fixed layout"
            record["proven"] = True
        return record
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)


def answered(record):
    """True when girdgen gave an answer, a layout or a refusal of its own."""
    return record.get("exit_status") in (0, 3) and not record["outcome"].startswith(("exit", "killed", "stopped"))


def parse_overrides(values, cells):
    everyone, per_cell = None, {}
    for value in values:
        name, _, count = value.rpartition("=")
        if not count.isdigit() or int(count) <= 0:
            raise EffortError(f"--rlimit {value}: the count must be a positive integer")
        if not name:
            everyone = int(count)
        elif name not in {folder.name for folder in cells}:
            raise EffortError(f"--rlimit {value}: {name} is not among the cells")
        else:
            per_cell[name] = int(count)
    return {folder.name: per_cell.get(folder.name, everyone) for folder in cells}


def measure(args):
    cells = [Path(path).resolve() for path in args.cells] if args.cells else default_cells()
    for folder in cells:
        if not (folder / f"{folder.name}.toml").is_file() or not (folder / f"{folder.name}.spice").is_file():
            raise EffortError(f"{folder}: not a cell folder (needs {folder.name}.spice and {folder.name}.toml)")
    overrides = parse_overrides(args.rlimit, cells)
    for folder in cells:
        path = folder / f"{folder.name}.toml"
        settings_for(args.model, read_settings(path), path, overrides[folder.name])
    girdgen = Path(args.girdgen).resolve()
    if not os.access(girdgen, os.X_OK):
        raise EffortError(f"{girdgen}: no girdgen there")
    template = Path(args.template).resolve()
    if not template.is_file():
        raise EffortError(f"{template}: no template there")
    # girdgen runs inside its work folder, so a relative --work would point elsewhere from there
    work_root = Path(args.work).resolve() if args.work else None
    if work_root:
        work_root.mkdir(parents=True, exist_ok=True)

    def one(folder):
        try:
            record = run_cell(folder, girdgen, template, args.model, overrides[folder.name], work_root,
                              args.timeout, args.keep)
        except EffortError as error:
            record = blank_record(folder.name, args.model)
            record["outcome"] = f"error: {error}"
        print(f"gen_effort: {record['cell']}: {record['outcome']} ({record['wall_s']} s)", file=sys.stderr,
              flush=True)
        return record

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(one, cells))

    result = {"generator": "scripts/gen_effort.py", "model": args.model,
              "command": shlex.join(["python3", sys.argv[0], *sys.argv[1:]]),
              "girdgen": str(girdgen), "template": str(template),
              "template_sha256": hashlib.sha256(template.read_bytes()).hexdigest(), "cells": records}
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    # the generator key goes on the first line, which marks the file as generated
    text = json.dumps(result, indent=2).replace("{\n  ", "{", 1)
    Path(args.json).write_text(text + "\n")

    failed = [record["cell"] for record in records if not answered(record)]
    if failed:
        print(f"gen_effort: no answer from girdgen for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


# markdown

RECORD_KEYS = {"cell": str, "model": str, "transistors": (int, type(None)), "rlimit": dict, "used": dict,
               "outcome": str, "proven": bool}
LEVER_MODELS = ("new", "objectives")


def load_run(path, models):
    try:
        run = json.loads(Path(path).read_text())
    except OSError as error:
        raise EffortError(f"{path}: cannot read it ({error.strerror})")
    except json.JSONDecodeError as error:
        raise EffortError(f"{path}: not JSON ({error})")
    if not isinstance(run, dict) or not isinstance(run.get("cells"), list) or not isinstance(run.get("command"), str):
        raise EffortError(f"{path}: not a gen_effort run (no cells list or command)")
    if run.get("model") not in models:
        raise EffortError(f"{path}: a run of the {run.get('model')} model, not of the {' or '.join(models)} model")
    for record in run["cells"]:
        if not isinstance(record, dict) or not all(isinstance(record.get(key), kind)
                                                   for key, kind in RECORD_KEYS.items()):
            raise EffortError(f"{path}: a cell record lacks one of {', '.join(RECORD_KEYS)}")
        cell = record["cell"]
        for stage, count in record["rlimit"].items():
            if not count_of(count):
                raise EffortError(f"{path}: {cell}: rlimit.{stage} is not a count")
            used = record["used"].get(stage)
            if count == 0 and not (count_of(used) and used == 0):
                raise EffortError(f"{path}: {cell}: stage {stage} has no rlimit of its own but used {used!r}")
            if record["proven"] and not count_of(used):
                raise EffortError(f"{path}: {cell}: proven without a count for stage {stage}")
        if record["rlimit"] and not budgeted(record):
            raise EffortError(f"{path}: {cell}: none of its stages has an rlimit of its own")
    return run


def load_objectives(path):
    run = load_run(path, ("objectives",))
    for record in run["cells"]:
        other = [stage for stage in budgeted(record) if stage not in OBJECTIVE_STAGES]
        if other:
            raise EffortError(f"{path}: {record['cell']}: stage {', '.join(other)} is not a stage of the "
                              f"objectives model")
    return run


def budgeted(record):
    """The stages with an rlimit of their own. The width stage of the objectives model has none."""
    return [stage for stage, given in record["rlimit"].items() if given > 0]


def headroom(record):
    """The least ratio of rlimit given to rlimit used over the budgeted stages of a proven cell, None without."""
    ratios = [record["rlimit"][stage] / max(record["used"][stage], 1) for stage in budgeted(record)]
    return min(ratios) if ratios else None


def judge(record):
    """The headroom column of a cell, and whether the cell fails the effort check."""
    if record is None:
        return "not run", True
    if not record["proven"]:
        return "not proven", True
    ratio = headroom(record)
    if ratio is None:
        return "no solver stage", False
    if ratio < LEAST_HEADROOM:
        return f"**{ratio:.1f}, below {LEAST_HEADROOM:g}**", True
    return f"{ratio:.1f}", False


def mega(count):
    return f"{count / 1e6:.2f}".rstrip("0").rstrip(".") + " M"


def stage_text(record, stage):
    if stage not in record["rlimit"]:
        return ""
    given, used = record["rlimit"][stage], record["used"].get(stage)
    if count_of(used):
        return f"{mega(used)} of {mega(given)}"
    if used is None:
        return f"unreported of {mega(given)}"
    return str(used)


def effort_text(record):
    stages = budgeted(record)
    if not stages:
        return "no solver stage"
    return ", ".join(f"{stage} {stage_text(record, stage)}" for stage in stages)


def total_used(record):
    if not record["proven"]:
        return record["outcome"]
    if not budgeted(record):
        return "no solver stage"
    return f"{sum(record['used'][stage] for stage in budgeted(record)):,}"


def figure(value):
    return "" if value is None else f"{value:g}"


def spent(record):
    """The rlimit used over the budgeted stages, and whether it is exact or only the least the cell would need."""
    if record["proven"]:
        return sum(record["used"][stage] for stage in budgeted(record)), True
    reached = re.match(r"not proven within (\d+)", record["outcome"])
    return (int(reached.group(1)), False) if reached else None


def lever_ratio(removed, baseline):
    if removed is None or baseline is None:
        return "not run"
    if (removed["proven"] and not budgeted(removed)) or (baseline["proven"] and not budgeted(baseline)):
        return "no solver stage"
    without, base = spent(removed), spent(baseline)
    if without is None or base is None:
        return "not comparable"
    (without_count, without_exact), (base_count, base_exact) = without, base
    if not without_exact and not base_exact:
        return "neither proven"
    # a run that reaches its rlimit gives a bound, because its cell needs at least that count
    ratio = f"{without_count / max(base_count, 1):.2f}"
    if without_exact and base_exact:
        return ratio
    return f"at most {ratio}" if without_exact else f"at least {ratio}"


def load_levers(values):
    paths = {}
    for value in values:
        name, _, path = value.partition("=")
        if not name or not path:
            raise EffortError(f"--lever {value}: give it as NAME=JSON")
        if name in paths:
            raise EffortError(f"--lever {value}: {name} is given twice")
        paths[name] = path
    if "baseline" not in paths:
        raise EffortError("--lever: no baseline among the levers (give --lever baseline=JSON)")
    if len(paths) < 2:
        raise EffortError("--lever: no lever beside the baseline")
    levers = {name: (path, load_run(path, LEVER_MODELS)) for name, path in paths.items()}
    models = sorted({run["model"] for _, run in levers.values()})
    if len(models) > 1:
        raise EffortError(f"--lever: the runs mix the {' and '.join(models)} models")
    return levers


def lever_model(levers):
    return levers["baseline"][1]["model"]


def unanswered_levers(levers):
    return [name for name, (_, run) in levers.items() if not all(map(answered, run["cells"]))]


def lever_section(levers):
    """The lever table and the command of every run."""
    runs = {name: {record["cell"]: record for record in run["cells"]} for name, (_, run) in levers.items()}
    base = runs["baseline"]

    rows = []
    for name, records in runs.items():
        if name == "baseline":
            continue
        for cell in list(base) + [cell for cell in records if cell not in base]:
            removed, baseline = records.get(cell), base.get(cell)
            figures = []
            for record in (removed, baseline):
                figures += (["not run", "", ""] if record is None else
                            [total_used(record), figure(record.get("sites")), figure(record.get("wall_s"))])
            rows.append(f"| {name} | {cell} | " + " | ".join(figures) + f" | {lever_ratio(removed, baseline)} |")

    text = [
        "## Levers",
        "",
        "A lever is a constraint or a solver choice of the flat model that is there to cut the solver's "
        f"effort and not to shape the layout. Each lever is measured on the {lever_model(levers)} model by a "
        "build of girdgen with that lever alone removed, on the same cells and rlimits as the baseline build. "
        "The rlimit used is summed over the stages of a cell that have an rlimit of their own. The ratio is "
        "that sum with the lever removed divided by the sum of the baseline, so a lever pays where its ratio "
        "is above 1. A run that reaches its rlimit gives a bound on the ratio.",
        "",
        "Note that z3's solvers count rlimit in steps of their own, so a lever that hands a problem to "
        "another solver is judged by its wall time as well as by its ratio.",
        "",
        "| Lever | Cell | Removed rlimit used | Removed sites | Removed wall (s) "
        "| Baseline rlimit used | Baseline sites | Baseline wall (s) | Ratio |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|",
        *rows,
    ]
    commands = [(name if name == "baseline" else f"{name} removed", run["command"])
                for name, (_, run) in levers.items()]
    return text, commands


def lever_markdown(levers):
    text, commands = lever_section(levers)
    sources = [path for path, _ in levers.values()]
    return "\n".join([
        f"<!-- generated by scripts/gen_effort.py from {', '.join(sources[:-1])} and {sources[-1]}, do not edit -->",
        "# Generator levers",
        "",
        "Each run has a work folder of its own, and z3 runs on one thread with fixed seeds, so the rlimit "
        "counts repeat from run to run for the same build of girdgen and z3.",
        "",
        *text[2:],
        "",
        "## Runs",
        "",
        "| Run | Command |",
        "|---|---|",
        *(f"| {run} | `{command}` |" for run, command in commands),
    ]) + "\n"


def objective_rows(current, fresh, names, transistors):
    """The rows of the objective stages table, with the sites of the new model beside."""
    rows = []
    for name in names:
        record = current.get(name)
        earlier = figure(fresh[name].get("sites")) if name in fresh else "not run"
        if record is None:
            cells = ["not run", "", earlier] + [""] * len(OBJECTIVE_STAGES) + ["", ""]
        else:
            cells = ([record["outcome"], figure(record.get("sites")), earlier]
                     + [stage_text(record, stage) for stage in OBJECTIVE_STAGES]
                     + [figure(record.get("wall_s")), figure(record.get("peak_mb"))])
        rows.append(f"| {name} | {figure(transistors(name))} | " + " | ".join(cells) + f" | {judge(record)[0]} |")
    return rows


def markdown(foundation, new, foundation_path, new_path, levers=None, objectives=None, objectives_path=None):
    """The report text, the model that the effort check judges and the cells that fail it."""
    old = {record["cell"]: record for record in foundation["cells"]}
    fresh = {record["cell"]: record for record in new["cells"]}
    current = {record["cell"]: record for record in objectives["cells"]} if objectives else {}
    names = list(dict.fromkeys([*current, *fresh, *old]))
    judged, judged_runs = ("objectives", current) if objectives else ("new", fresh)

    def transistors(name):
        counts = [run[name]["transistors"] for run in (current, fresh, old) if name in run]
        return next((count for count in counts if count is not None), None)

    failing = [name for name in names if judge(judged_runs.get(name))[1]]

    rows = []
    for name in names:
        cells = []
        for record in (old.get(name), fresh.get(name)):
            if record is None:
                cells += ["not run", "", "", "", ""]
            else:
                cells += [record["outcome"], figure(record.get("sites")), effort_text(record),
                          figure(record.get("wall_s")), figure(record.get("peak_mb"))]
        # with the objectives run present, the earlier models are a record and are not judged
        if not objectives:
            cells.append(judge(fresh.get(name))[0])
        rows.append(f"| {name} | {figure(transistors(name))} | " + " | ".join(cells) + " |")

    curve = []
    for name in sorted(names, key=lambda name: (transistors(name) is None, transistors(name) or 0, name)):
        used = [total_used(run[name]) if name in run else "not run"
                for run in (old, fresh, *([current] if objectives else []))]
        curve.append(f"| {figure(transistors(name))} | {name} | " + " | ".join(used) + " |")

    lever_text, lever_commands = lever_section(levers) if levers else ([], [])
    sources = ([foundation_path, new_path] + ([objectives_path] if objectives else [])
               + [path for path, _ in (levers or {}).values()])

    verdict = (f"Every cell is proven by the {judged} model and keeps the least headroom." if not failing else
               f"Cells that fail the effort check of the {judged} model: {', '.join(failing)}.")
    if objectives:
        design = [
            "Every cell is drawn by three builds of girdgen: the foundation model, the new model (the scaling "
            "repair) and the objectives model, which is girdgen as it is now. Each run has a work folder of its "
            "own, and z3 runs on one thread with fixed seeds, so the rlimit counts repeat from run to run for the "
            "same build of girdgen and z3. Wall time and peak resident memory are taken from /usr/bin/time -v and "
            "depend on the machine and its load.",
            "",
            "The objectives model searches the width upward from the placement bound in three stages, each with "
            "an rlimit of its own. The placement stage checks each width on placement alone until one fits. The "
            "contacts stage then asks for a layout in which every connection that can take two contacts has two, "
            "and the margin stage asks for one that also keeps every li1 and met1 spacing above the kit minimum. "
            "The width stage has no solver call and no rlimit of its own, because the least width is proven by "
            "the unsat answers of the earlier stages at narrower widths.",
            "",
        ]
    else:
        design = [
            "Every cell is drawn by two builds of girdgen, the foundation model and the new model. Each run has a "
            "work folder of its own, and z3 runs on one thread with fixed seeds, so the rlimit counts repeat "
            "from run to run for the same build of girdgen and z3. Wall time and peak resident memory are taken "
            "from /usr/bin/time -v and depend on the machine and its load.",
            "",
        ]
    check = [
        f"The headroom of a cell is the rlimit given to a stage divided by the rlimit that stage used, taken "
        f"at the stage with the least. A stage without an rlimit of its own is left out. Every cell proven by "
        f"the {judged} model must keep a headroom of at least {LEAST_HEADROOM:g}, and a cell below it is "
        f"marked. A cell that is not proven fails the check too."
        + (" The runs of the foundation and new models are the record of those builds and are not judged."
           if objectives else ""),
        "",
        verdict,
        "",
    ]
    objective_table = [
        "## Objective stages",
        "",
        "| Cell | Transistors | Outcome | Sites | New model sites | Placement rlimit used of given "
        "| Contacts rlimit used of given | Margin rlimit used of given | Wall (s) | Peak (MB) | Headroom |",
        "|---|---:|---|---:|---:|---|---|---|---:|---:|---:|",
        *objective_rows(current, fresh, names, transistors),
        "",
    ] if objectives else []
    cells_table = [
        "## Foundation and new models" if objectives else "## Cells",
        "",
        "| Cell | Transistors | Foundation | Sites | rlimit used of given | Wall (s) | Peak (MB) "
        "| New | Sites | rlimit used of given | Wall (s) | Peak (MB) |" + ("" if objectives else " Headroom |"),
        "|---|---:|---|---:|---|---:|---:|---|---:|---|---:|---:|" + ("" if objectives else "---:|"),
        *rows,
        "",
    ]
    curve_table = [
        "## Effort against transistor count",
        "",
        "The rlimit used is summed over the stages of a cell that have an rlimit of their own.",
        "",
        "| Transistors | Cell | Foundation rlimit used | New rlimit used |"
        + (" Objectives rlimit used |" if objectives else ""),
        "|---:|---|---:|---:|" + ("---:|" if objectives else ""),
        *curve,
        "",
    ]
    lever_label = lever_model(levers) if levers else ""
    text = [
        f"<!-- generated by scripts/gen_effort.py from {', '.join(sources[:-1])} and {sources[-1]}, do not edit -->",
        "# Generator effort",
        "",
        *design,
        *check,
        *objective_table,
        *cells_table,
        *curve_table,
        *lever_text,
        *([""] if lever_text else []),
        "## Runs",
        "",
        "| Model | Command |",
        "|---|---|",
        f"| foundation | `{foundation['command']}` |",
        f"| new | `{new['command']}` |",
        *([f"| objectives | `{objectives['command']}` |"] if objectives else []),
        *(f"| {lever_label}, {run} | `{command}` |" for run, command in lever_commands),
    ]
    return "\n".join(text) + "\n", judged, failing


def report(args):
    levers = load_levers(args.lever) if args.lever else None
    judged, failing = None, []
    if args.foundation:
        foundation = load_run(args.foundation, ("foundation",))
        new = load_run(args.new, ("new",))
        objectives = load_objectives(args.objectives) if args.objectives else None
        text, judged, failing = markdown(foundation, new, args.foundation, args.new, levers, objectives,
                                         args.objectives)
    else:
        text = lever_markdown(levers)
    unanswered = unanswered_levers(levers) if levers else []
    Path(args.markdown).parent.mkdir(parents=True, exist_ok=True)
    Path(args.markdown).write_text(text)
    status = 0
    if failing:
        print(f"gen_effort: the {judged} model fails the effort check for {', '.join(failing)}", file=sys.stderr)
        status = 1
    if unanswered:
        print(f"gen_effort: no answer from girdgen for a cell of {', '.join(unanswered)}", file=sys.stderr)
        status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure girdgen's solver effort on a set of cells, or compare such runs.")
    parser.add_argument("cells", nargs="*", help="cell folders (default: the gen cases and the library cells)")
    parser.add_argument("--girdgen", help="girdgen binary to measure")
    parser.add_argument("--model", choices=MODELS, help="settings format that binary reads")
    parser.add_argument("--template", default=str(ROOT / "template/gird.toml"))
    parser.add_argument("--rlimit", action="append", default=[], metavar="[CELL=]N",
                        help="rlimit of every stage, for one cell or for all")
    parser.add_argument("--jobs", type=int, default=1, help="cells run at once")
    parser.add_argument("--work", help="folder for the work folders (default: the system's)")
    parser.add_argument("--keep", action="store_true", help="keep the work folders")
    parser.add_argument("--timeout", type=float,
                        help="seconds after which a run is stopped and counted as failed")
    parser.add_argument("--json", help="measurement to write")
    parser.add_argument("--markdown", help="comparison to write")
    parser.add_argument("--foundation", help="measurement of the foundation model")
    parser.add_argument("--new", help="measurement of the new model")
    parser.add_argument("--objectives", help="measurement of the objectives model, which the effort check judges")
    parser.add_argument("--lever", action="append", default=[], metavar="NAME=JSON",
                        help="measurement with one lever removed, or the baseline")
    args = parser.parse_args(argv)

    if args.jobs < 1:
        parser.error("--jobs needs at least 1")
    measuring = args.json is not None
    if measuring == (args.markdown is not None):
        parser.error("give either --json (measure) or --markdown (compare)")
    if measuring and (not args.girdgen or not args.model):
        parser.error("--json needs --girdgen and --model")
    if measuring and (args.lever or args.objectives):
        parser.error("--lever and --objectives belong to --markdown")
    if not measuring and (bool(args.foundation) != bool(args.new) or not (args.new or args.lever) or args.cells):
        parser.error("--markdown needs --foundation and --new, or --lever, and no cells")
    if args.objectives and not args.new:
        parser.error("--objectives goes beside --foundation and --new")

    try:
        return measure(args) if measuring else report(args)
    except EffortError as error:
        print(f"gen_effort: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
