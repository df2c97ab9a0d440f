#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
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
BUILT = ROOT / "build/girdgen/girdgen"
HISTORY = ("foundation", "new", "objectives")
CURRENT = ("style", "general")
MODELS = HISTORY + CURRENT
JUDGED_STAGES = ("placement", "contacts", "margin")
FIXED_STAGES = ("route", "contacts", "margin")
PROBE = "general"
LEAST_HEADROOM = 2.0
PROVEN = "optimal"
OUTSIDE = "GIRDGEN"

# settings of the foundation girdgen, which refuses any other key
FOUNDATION_KEYS = {"mode", "sites", "extra_slots", "kit_cell"}
FOUNDATION_DROPPED = {"spare_columns"}

CHECK_LINE = re.compile(r"girdgen: (\w+) (\d+) sites, (\w+): (sat|unsat|unknown) \(rlimit (\d+)\)$")


class EffortError(Exception):
    pass


def count_of(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def relative(path):
    """The path from the repository root, or None for a path outside it."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return None


def default_cells():
    cases = sorted(path for path in CASES.iterdir() if path.is_dir()) if CASES.is_dir() else []
    return [(folder, None) for folder in cases + [ROOT / "cells" / name for name in LIBRARY]]


def parse_cell(value):
    """A cell folder, with the settings file that replaces its own when given as FOLDER:SETTINGS."""
    folder, settings = Path(value), None
    if not folder.is_dir() and ":" in value:
        name, _, path = value.rpartition(":")
        folder, settings = Path(name), Path(path).resolve()
        if not settings.is_file():
            raise EffortError(f"{value}: no settings file {path}")
    folder = folder.resolve()
    cell = folder.name
    if not (folder / f"{cell}.toml").is_file() or not (folder / f"{cell}.spice").is_file():
        raise EffortError(f"{folder}: not a cell folder (needs {cell}.spice and {cell}.toml)")
    return folder, settings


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


def toml_text(settings, prefix=""):
    lines = [f"{key} = {toml_value(value)}" for key, value in settings.items() if not isinstance(value, dict)]
    for key, table in settings.items():
        if isinstance(table, dict):
            lines += ["", f"[{prefix}{key}]", *toml_text(table, f"{prefix}{key}.").splitlines()]
    return "\n".join(lines) + "\n"


def given_rlimits(settings, path):
    table = settings.get("rlimit", {})
    if not isinstance(table, dict) or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0
                                              for n in table.values()):
        raise EffortError(f"{path}: rlimit must be a table of positive counts")
    return dict(table)


def settings_for(model, settings, path, override):
    """Settings as the chosen girdgen reads them and the rlimit of each stage, every one set to override if given."""
    rlimit = given_rlimits(settings, path)
    flat = settings.get("mode") == "flat"
    fixed = "fixed" in settings
    if fixed and model not in CURRENT:
        raise EffortError(f"{path}: the {model} model has no fixed placement")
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
    # the objectives build refuses the probe's rlimit, which came after it
    if model == "objectives":
        rlimit = {stage: count for stage, count in rlimit.items() if stage != PROBE}
    if override is not None:
        rlimit = {stage: override for stage in rlimit}
    if rlimit:
        settings["rlimit"] = rlimit
    return settings, rlimit


def stages_run(model, rlimit, fixed):
    """The stages girdgen runs with a budget: the general model and a fixed placement ask no probe."""
    if model == "general" or fixed:
        return {stage: count for stage, count in rlimit.items() if stage != PROBE}
    return dict(rlimit)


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
        unrouted = re.search(r"stage (\w+): (the fixed placement has no route in \d+ sites)", message)
        if unrouted:
            return unrouted.group(2), unrouted.group(1)
        return f"exit 3: {message}", None
    if returncode == 2:
        return f"bad input: {message}", None
    return f"exit {returncode}: {message}", None


def logged_checks(stderr):
    """The solver calls that girdgen --verbose names, without their seconds."""
    checks = []
    for line in stderr.splitlines():
        found = CHECK_LINE.match(line.strip())
        if found:
            stage, sites, model, answer, used = found.groups()
            checks.append({"stage": stage, "sites": int(sites), "model": model, "answer": answer,
                           "rlimit_used": int(used), "seconds": None})
    return checks


def logged_widths(checks):
    """The widths a log shows refuted: every width below the last one asked, decided by its last call."""
    last = {}
    for check in checks:
        last[check["sites"]] = check
    widths = []
    for sites in sorted(last)[:-1]:
        check = last[sites]
        if check["stage"] == "placement" and check["answer"] == "unsat":
            widths.append({"sites": sites, "outcome": "no placement", "decided_by": "placement"})
        else:
            # a probe that runs out leaves the width to the style's own refutation
            decided = check["model"] if check["answer"] == "unsat" else "style"
            widths.append({"sites": sites, "outcome": "refuted", "decided_by": decided})
    return widths


def logged_results(checks, stages):
    """The answer of each fixed-placement stage that a log shows."""
    words = {"sat": "routed", "unsat": "refuted", "unknown": "undecided"}
    return {check["stage"]: words[check["answer"]] for check in checks if check["stage"] in stages}


REPORT_CHECK = {"stage": str, "sites": int, "model": str, "answer": str, "rlimit_used": int,
                "seconds": (int, float)}
REPORT_WIDTH = {"sites": int, "outcome": str, "decided_by": str}


def read_report(path, cell, model):
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise EffortError(f"{cell}: girdgen exited 0 but its report {path.name} is unreadable ({error.strerror})")
    except json.JSONDecodeError as error:
        raise EffortError(f"{cell}: girdgen report {path.name} is not JSON ({error})")
    stages = report.get("stages") if isinstance(report, dict) else None
    if not isinstance(stages, list) or not all(
            isinstance(stage, dict) and isinstance(stage.get("name"), str)
            and count_of(stage.get("rlimit")) and count_of(stage.get("rlimit_used"))
            and isinstance(stage.get("result"), str) for stage in stages):
        raise EffortError(f"{cell}: girdgen report {path.name} has no valid stages")
    # a stage at rlimit 0 has no solver call of its own, so it cannot have used any
    for stage in stages:
        if stage["rlimit"] == 0 and stage["rlimit_used"] != 0:
            raise EffortError(f"{cell}: girdgen report {path.name} gives stage {stage['name']} rlimit 0 but "
                              f"{stage['rlimit_used']} used")
    for key in ("sites", "transistors"):
        if not isinstance(report.get(key), int):
            raise EffortError(f"{cell}: girdgen report {path.name} has no {key}")
    if model in CURRENT and report.get("mode") == "flat":
        if report.get("routing") not in CURRENT or not isinstance(report.get("fixed_placement"), bool):
            raise EffortError(f"{cell}: girdgen report {path.name} has no routing or fixed_placement")
        if model == "general" and report["routing"] != "general":
            raise EffortError(f"{cell}: girdgen --routing general drew the layout in the {report['routing']} model")
        for key, fields in (("checks", REPORT_CHECK), ("widths", REPORT_WIDTH)):
            items = report.get(key)
            if not isinstance(items, list) or not all(
                    isinstance(item, dict) and all(isinstance(item.get(name), kind) for name, kind in fields.items())
                    for item in items):
                raise EffortError(f"{cell}: girdgen report {path.name} has no valid {key}")
    return report


def stop(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def blank_record(cell, model, settings):
    record = {"cell": cell, "model": model, "transistors": None, "sites": None, "rlimit": {}, "used": {},
              "outcome": None, "proven": False, "exit_status": None, "wall_s": None, "peak_mb": None,
              "message": ""}
    if model in CURRENT:
        record.update(settings=relative(settings) or settings.name, fixed_placement=False, routing=None,
                      results={}, widths=[], checks=[])
    return record


def run_cell(folder, settings_file, girdgen, template, model, override, work_root, timeout, keep):
    cell = folder.name
    source = settings_file or folder / f"{cell}.toml"
    original = read_settings(source)
    settings, rlimit = settings_for(model, original, source, override)
    fixed = "fixed" in original
    record = blank_record(cell, model, source)
    rlimit = stages_run(model, rlimit, fixed)
    record.update(transistors=count_devices(folder / f"{cell}.spice"), rlimit=rlimit,
                  used={stage: None for stage in rlimit})
    if fixed and isinstance(original["fixed"], dict):
        record["sites"] = original["fixed"].get("sites")
    if model in CURRENT:
        record["fixed_placement"] = fixed

    work = Path(tempfile.mkdtemp(prefix=f"{cell}-", dir=work_root))
    try:
        cells = work / "cells"
        shutil.copytree(folder, cells / cell)
        own = cells / cell / f"{cell}.toml"
        options = []
        if settings_file:
            own = work / settings_file.name
            shutil.copyfile(settings_file, own)
            options += ["--settings", str(own)]
        if settings != original:
            own.write_text(toml_text(settings))
        if model == "general":
            options += ["--routing", "general"]
        if model in CURRENT:
            options.append("--verbose")

        timing = work / "time.txt"
        command = ["/usr/bin/time", "-v", "-o", str(timing), str(girdgen), "--template", str(template),
                   "--cell", cell, "--cells", str(cells), "--out", str(work / "mag"),
                   "--report", str(work / "gen"), *options]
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
        lines = [line for line in stderr.splitlines() if line.strip() and not CHECK_LINE.match(line.strip())]
        lines = lines or stdout.strip().splitlines()
        record["message"] = lines[-1] if lines else ""
        try:
            timing_text = timing.read_text()
        except OSError:
            raise EffortError(f"{cell}: /usr/bin/time wrote no timing")
        record["wall_s"], record["peak_mb"] = parse_time(timing_text)
        signalled = re.search(r"Command terminated by signal (\d+)", timing_text)
        if signalled:
            record["outcome"] = f"killed by signal {signalled.group(1)}"
            return record

        if process.returncode != 0:
            record["outcome"], stage = refusal(process.returncode, stderr)
            checks = logged_checks(stderr) if model in CURRENT else []
            if checks:
                record.update(routing=model, checks=checks)
                for name in record["used"]:
                    record["used"][name] = sum(check["rlimit_used"] for check in checks if check["stage"] == name)
                if fixed:
                    record["results"] = logged_results(checks, FIXED_STAGES)
                    record["outcome"] = fixed_outcome(record)
                else:
                    record["widths"] = logged_widths(checks)
            elif stage in record["used"]:
                record["used"][stage] = record["outcome"]
            return record

        report = read_report(work / "gen" / f"{cell}.json", cell, model)
        record["transistors"] = report["transistors"]
        record["sites"] = report["sites"]
        record["z3_version"] = report.get("z3_version")
        for stage in report["stages"]:
            if stage["rlimit"] == 0 and record["rlimit"].get(stage["name"]):
                raise EffortError(f"{cell}: girdgen report gives stage {stage['name']} rlimit 0, "
                                  f"but the settings gave it {record['rlimit'][stage['name']]}")
            record["rlimit"][stage["name"]] = stage["rlimit"]
            record["used"][stage["name"]] = stage["rlimit_used"]
        if model in CURRENT and "routing" in report:
            if report["fixed_placement"] != fixed:
                raise EffortError(f"{cell}: girdgen report says fixed_placement {report['fixed_placement']}, "
                                  f"but the settings say {fixed}")
            record.update(routing=report["routing"], checks=report["checks"], widths=report["widths"],
                          results={stage["name"]: stage["result"] for stage in report["stages"]})

        uncounted = [stage for stage, used in record["used"].items() if used is None]
        if fixed:
            record["outcome"] = fixed_outcome(record)
            return record
        unproven = [stage for stage in report["stages"] if stage["result"] not in (PROVEN, "probe")]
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


def fixed_outcome(record):
    """Routed when every stage of a fixed placement routed, else the first stage that did not."""
    for stage in FIXED_STAGES:
        result = record["results"].get(stage, "not asked")
        if result == "undecided":
            return f"{stage} undecided within {record['rlimit'].get(stage)}"
        if result != "routed":
            return f"{stage} {result}"
    return "routed"


def answered(record):
    """True when girdgen gave an answer, a layout or a refusal of its own."""
    return record.get("exit_status") in (0, 3) and not record["outcome"].startswith(
        ("exit", "killed", "stopped", "error", "bad input"))


def parse_overrides(values, cells):
    names = {folder.name for folder, _ in cells}
    everyone, per_cell = None, {}
    for value in values:
        name, _, count = value.rpartition("=")
        if not count.isdigit() or int(count) <= 0:
            raise EffortError(f"--rlimit {value}: the count must be a positive integer")
        if not name:
            everyone = int(count)
        elif name not in names:
            raise EffortError(f"--rlimit {value}: {name} is not among the cells")
        else:
            per_cell[name] = int(count)
    return {name: per_cell.get(name, everyone) for name in names}


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def checkout():
    """The commit of the repository at the time of the run, None where git cannot tell."""
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def named(path):
    """A path for a committed file: from the repository root, or by its name alone when outside it."""
    return relative(path) or Path(path).name


def command_of(args, cells_given):
    """The command of the run with repository paths. The work folder does not change a result, so it is left out."""
    girdgen = relative(args.girdgen) or OUTSIDE
    words = ["python3", "scripts/gen_effort.py", "--girdgen", girdgen, "--model", args.model]
    if Path(args.template).resolve() != (ROOT / "template/gird.toml"):
        words += ["--template", named(args.template)]
    for value in args.rlimit:
        words += ["--rlimit", value]
    if args.jobs != 1:
        words += ["--jobs", str(args.jobs)]
    if args.timeout is not None:
        words += ["--timeout", f"{args.timeout:g}"]
    words += ["--json", named(args.json)]
    for value in cells_given:
        if Path(value).is_dir() or ":" not in value:
            words.append(named(value))
        else:
            folder, _, settings = value.rpartition(":")
            words.append(f"{named(folder)}:{named(settings)}")
    return shlex.join(words)


def girdgen_fields(girdgen):
    """The girdgen of a run, named from the repository root or described when it lies outside."""
    inside = relative(girdgen)
    digest = sha256(girdgen)
    fields = {"girdgen": inside or "outside the repository", "girdgen_sha256": digest}
    if not inside:
        same = BUILT.is_file() and sha256(BUILT) == digest
        fields["girdgen_build"] = ("a copy of build/girdgen/girdgen, identical to it when the run started" if same
                                   else "a build outside the repository")
    return fields


def measure(args):
    cells = [parse_cell(value) for value in args.cells] if args.cells else default_cells()
    overrides = parse_overrides(args.rlimit, cells)
    for folder, settings_file in cells:
        path = settings_file or folder / f"{folder.name}.toml"
        settings_for(args.model, read_settings(path), path, overrides[folder.name])
    girdgen = Path(args.girdgen).resolve()
    if not os.access(girdgen, os.X_OK):
        raise EffortError(f"{args.girdgen}: no girdgen there")
    template = Path(args.template).resolve()
    if not template.is_file():
        raise EffortError(f"{args.template}: no template there")
    # girdgen runs inside its work folder, so a relative --work would point elsewhere from there
    work_root = Path(args.work).resolve() if args.work else None
    if work_root:
        work_root.mkdir(parents=True, exist_ok=True)

    def one(cell):
        folder, settings_file = cell
        try:
            record = run_cell(folder, settings_file, girdgen, template, args.model, overrides[folder.name],
                              work_root, args.timeout, args.keep)
        except EffortError as error:
            record = blank_record(folder.name, args.model, settings_file or folder / f"{folder.name}.toml")
            record["outcome"] = f"error: {error}"
        label = folder.name + (f" ({settings_file.name})" if settings_file else "")
        print(f"gen_effort: {label}: {record['outcome']} ({record['wall_s']} s)", file=sys.stderr, flush=True)
        return record

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        records = list(pool.map(one, cells))

    result = {"generator": "scripts/gen_effort.py", "model": args.model, "command": command_of(args, args.cells),
              **girdgen_fields(girdgen), "commit": checkout(), "template": named(template),
              "template_sha256": sha256(template), "cells": records}
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    # the generator key goes on the first line, which marks the file as generated
    text = json.dumps(result, indent=2).replace("{\n  ", "{", 1)
    Path(args.json).write_text(text + "\n")

    failed = [record["cell"] for record in records if not answered(record)]
    if failed:
        print(f"gen_effort: no answer from girdgen for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


# report

RECORD_KEYS = {"cell": str, "model": str, "transistors": (int, type(None)), "rlimit": dict, "used": dict,
               "outcome": str, "proven": bool}
CURRENT_KEYS = {"settings": str, "fixed_placement": bool, "routing": (str, type(None)), "results": dict,
                "widths": list, "checks": list}
LOGGED_CHECK = {**REPORT_CHECK, "seconds": (int, float, type(None))}
LEVER_MODELS = ("new", "objectives", "style")


def shaped(items, fields):
    return all(isinstance(item, dict) and all(isinstance(item.get(name), kind) for name, kind in fields.items())
               for item in items)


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
        if record["model"] != run["model"]:
            raise EffortError(f"{path}: {cell}: a record of the {record['model']} model in a {run['model']} run")
        if run["model"] in CURRENT:
            if not all(isinstance(record.get(key), kind) for key, kind in CURRENT_KEYS.items()):
                raise EffortError(f"{path}: {cell}: the record lacks one of {', '.join(CURRENT_KEYS)}")
            if not shaped(record["checks"], LOGGED_CHECK) or not shaped(record["widths"], REPORT_WIDTH):
                raise EffortError(f"{path}: {cell}: garbled checks or widths")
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


def load_current(path, model, fixed):
    """A run of the style or general model, on fixed placements only or on none."""
    run = load_run(path, (model,) if model else CURRENT)
    for record in run["cells"]:
        if record["fixed_placement"] != fixed:
            kind = "a fixed placement" if record["fixed_placement"] else "a width search"
            raise EffortError(f"{path}: {record['cell']}: {kind} does not belong in this run")
        if run["model"] == "general" and record["routing"] not in (None, "general"):
            raise EffortError(f"{path}: {record['cell']}: drawn in the {record['routing']} model in a general run")

        # a width search on settings other than the cell's own is a row of its own
        settings = Path(record["settings"]).name
        if not fixed and settings != f"{record['cell']}.toml":
            record["cell"] = f"{record['cell']} ({settings})"
    return run


def pairs(values, option, names=None):
    """NAME=JSON options, each name once."""
    paths = {}
    for value in values:
        name, _, path = value.partition("=")
        if not name or not path:
            raise EffortError(f"--{option} {value}: give it as NAME=JSON")
        if name in paths:
            raise EffortError(f"--{option} {value}: {name} is given twice")
        if names and name not in names:
            raise EffortError(f"--{option} {value}: {name} is not one of {', '.join(names)}")
        paths[name] = path
    return paths


def load_history(values):
    paths = pairs(values, "history", HISTORY)
    return {name: (paths[name], load_run(paths[name], (name,))) for name in HISTORY if name in paths}


def budgeted(record):
    """The stages with an rlimit of their own. The width stage has none."""
    return [stage for stage, given in record["rlimit"].items() if given > 0]


def summed(record):
    """The budgeted stages whose counts add up to the cell's effort. A probe's rlimit caps each call, not the stage."""
    return [stage for stage in budgeted(record) if stage != PROBE]


def headroom(record):
    """The least ratio of rlimit given to rlimit used over the judged stages of a proven cell, None without."""
    ratios = [record["rlimit"][stage] / max(record["used"][stage], 1)
              for stage in budgeted(record) if stage in JUDGED_STAGES]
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
    # rounded down, so that a cell just below the least never shows it
    shown = f"{math.floor(ratio * 100) / 100:.2f}"
    if ratio < LEAST_HEADROOM:
        return f"**{shown}, below {LEAST_HEADROOM:g}**", True
    return shown, False


def mega(count):
    if 0 < count < 5000:
        return "< 0.01 M"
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


def total_used(record):
    if not record["proven"]:
        return record["outcome"]
    if not summed(record):
        return "no solver stage"
    return f"{sum(record['used'][stage] for stage in summed(record)):,}"


def figure(value):
    return "" if value is None else f"{value:g}"


def transistor_order(records):
    return sorted(records, key=lambda record: (record["transistors"] is None, record["transistors"] or 0,
                                               record["cell"]))


def refuted_text(record):
    """The refuted widths and the model that decided each, with neighbours of one model as a range."""
    groups = []
    for width in record["widths"]:
        if width["outcome"] == "layout":
            continue
        if groups and groups[-1][2] == width["decided_by"] and groups[-1][1] == width["sites"] - 1:
            groups[-1][1] = width["sites"]
        else:
            groups.append([width["sites"], width["sites"], width["decided_by"]])
    return "; ".join(f"{first} {model}" if first == last else f"{first} to {last} {model}"
                     for first, last, model in groups)


def probe_text(record):
    used = record["used"].get(PROBE)
    return mega(used) if count_of(used) else ""


def cell_rows(run):
    rows = []
    for record in transistor_order(run["cells"]):
        cells = [record["cell"], figure(record["transistors"]), record["outcome"], figure(record["sites"]),
                 *(stage_text(record, stage) for stage in JUDGED_STAGES), probe_text(record), refuted_text(record),
                 figure(record.get("wall_s")), figure(record.get("peak_mb")), judge(record)[0]]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def comparison_rows(style, general):
    runs = [{record["cell"]: record for record in run["cells"]} for run in (style, general)]
    records = {**runs[1], **runs[0]}
    rows = []
    for name in [record["cell"] for record in transistor_order(records.values())
                 if record["transistors"] and record["transistors"] <= 6]:
        cells = [name, figure(records[name]["transistors"])]
        for run in runs:
            record = run.get(name)
            cells += (["not run", "", ""] if record is None else
                      [figure(record["sites"]), total_used(record), figure(record.get("wall_s"))])
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def fixed_stage_text(record, stage):
    result = record["results"].get(stage)
    if result is None:
        return ""
    checks = [check for check in record["checks"] if check["stage"] == stage]
    used = record["used"].get(stage)
    parts = [result] + ([mega(used)] if count_of(used) else [])
    seconds = [check["seconds"] for check in checks]
    if checks and None not in seconds:
        parts.append(f"{sum(seconds):.1f} s")
    return ", ".join(parts)


def fixed_rows(fixed):
    rows = []
    for _, run in fixed:
        for record in run["cells"]:
            given = sorted({count for count in record["rlimit"].values()})
            # a run that stops on an undecided stage writes no report, so its width comes from the log
            sites = record["sites"] or next((check["sites"] for check in record["checks"]), None)
            cells = [f"`{record['settings']}`", run["model"], figure(sites),
                     " / ".join(mega(count) for count in given),
                     *(fixed_stage_text(record, stage) for stage in FIXED_STAGES)]
            rows.append("| " + " | ".join(cells) + " |")
    return rows


def curve_rows(history, style):
    runs = [{record["cell"]: record for record in run["cells"]} for _, run in history.values()]
    runs.append({record["cell"]: record for record in style["cells"]})
    every = {}
    for run in runs:
        for name, record in run.items():
            every.setdefault(name, record)
            if every[name]["transistors"] is None:
                every[name] = record
    rows = []
    for record in transistor_order(every.values()):
        name = record["cell"]
        used = [total_used(run[name]) if name in run else "not run" for run in runs]
        rows.append(f"| {figure(record['transistors'])} | {name} | " + " | ".join(used) + " |")
    return rows


def spent(record):
    """The rlimit used over the summed stages, and whether it is exact or only the least the cell would need."""
    if record["proven"]:
        return sum(record["used"][stage] for stage in summed(record)), True
    reached = re.match(r"not proven within (\d+)", record["outcome"])
    return (int(reached.group(1)), False) if reached else None


def lever_ratio(removed, baseline):
    if removed is None or baseline is None:
        return "not run"
    if (removed["proven"] and not summed(removed)) or (baseline["proven"] and not summed(baseline)):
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
    paths = pairs(values, "lever")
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


def unanswered(runs):
    return [name for name, run in runs if not all(map(answered, run["cells"]))]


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
        "The rlimit used is summed over the stages of a cell that have an rlimit of their own, general probes "
        "excluded. The ratio is that sum with the lever removed divided by the sum of the baseline, so a lever "
        "pays where its ratio is above 1. A run that reaches its rlimit gives a bound on the ratio.",
        "",
        "Note that z3's solvers count rlimit in steps of their own, so a lever that hands a problem to "
        "another solver is judged by its wall time as well as by its ratio.",
        "",
        "| Lever | Cell | Removed rlimit used | Removed sites | Removed wall (s) "
        "| Baseline rlimit used | Baseline sites | Baseline wall (s) | Ratio |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|",
        *rows,
    ]
    commands = [(f"{lever_model(levers)}, " + (name if name == "baseline" else f"{name} removed"), run["command"])
                for name, (_, run) in levers.items()]
    return text, commands


def generated_line(sources):
    sources = [named(path) for path in sources]
    return (f"<!-- generated by scripts/gen_effort.py from {', '.join(sources[:-1])} and {sources[-1]}, "
            "do not edit -->")


def runs_section(commands, notes=()):
    return ["## Runs", "", *notes, *([""] if notes else []), "| Run | Command |", "|---|---|",
            *(f"| {run} | `{command}` |" for run, command in commands)]


def lever_markdown(levers):
    text, commands = lever_section(levers)
    return "\n".join([
        generated_line([path for path, _ in levers.values()]),
        "# Generator levers",
        "",
        "Each run has a work folder of its own, and z3 runs on one thread with fixed seeds, so the rlimit "
        "counts repeat from run to run for the same build of girdgen and z3.",
        "",
        *text[2:],
        "",
        *runs_section(commands),
    ]) + "\n"


def overrides_of(command):
    """The --rlimit counts that a recorded command gives every cell."""
    words = shlex.split(command)
    return [word for option, word in zip(words, words[1:]) if option == "--rlimit" and word.isdigit()]


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def run_notes(runs):
    """GIRDGEN described, the records rewritten after their run and the fixed placements given another rlimit."""
    builds, rewrites = {}, {}
    for name, run in runs:
        if run.get("girdgen") == "outside the repository":
            builds.setdefault(run.get("girdgen_build", "a build outside the repository"), []).append(name)
        if isinstance(run.get("rewritten"), str):
            rewrites.setdefault(run["rewritten"], []).append(name)
    notes = []
    if builds:
        notes.append("GIRDGEN stands for a girdgen outside the repository. " + ", and ".join(
            f"{'I' if not index else 'i'}n the {listed(names)} run{'s' if len(names) > 1 else ''} it is {build}"
            for index, (build, names) in enumerate(builds.items())) + ".")
    for text, names in rewrites.items():
        plural = len(names) > 1
        notes.append(f"The record{'s' if plural else ''} of the {listed(names)} run{'s' if plural else ''} "
                     f"{'were' if plural else 'was'} rewritten after the run: {text}")
    for name, run in runs:
        counts = overrides_of(run["command"])
        if counts and run["cells"] and all(record.get("fixed_placement") for record in run["cells"]):
            notes.append(f"The {name} run gives every stage {mega(int(counts[-1]))} with --rlimit in place of the "
                         f"settings file's own rlimit, to measure the {run['model']} model beyond that cap.")
    return notes


def markdown(style, general, fixed, history, levers, sources):
    """The report text and the cells that fail the effort check of the style run."""
    failing = [record["cell"] for record in style["cells"] if judge(record)[1]]
    verdict = ("Every cell is proven in the style and keeps the least headroom." if not failing else
               f"Cells that fail the effort check: {', '.join(failing)}.")
    placed = {}
    for _, run in fixed:
        placed.setdefault(run["model"], set()).update(Path(record["settings"]).parent.name for record in run["cells"])
    placements = "; ".join(f"{'the style' if model == 'style' else 'the general model'} routes those of "
                           f"{', '.join(sorted(names))}" for model, names in sorted(placed.items(), reverse=True))
    histories = [name.capitalize() for name in history]

    lever_text, lever_commands = lever_section(levers) if levers else ([], [])
    runs = [("style", style), ("general", general),
            *((f"fixed {run['model']}", run) for _, run in fixed),
            *((name, run) for name, (_, run) in history.items())]
    commands = [(name, run["command"]) for name, run in runs] + lever_commands

    text = [
        generated_line(sources),
        "# Generator effort",
        "",
        "The style run draws every cell with girdgen as it is, in the routing style with general probes, and "
        "the general run draws the cases of up to 6 transistors with the general routing model alone "
        f"(`--routing general`). Of the fixed placements, {placements or 'none is routed'}. z3 runs on one thread with fixed seeds, so the rlimit counts repeat for the same build of "
        "girdgen and z3, while wall time and peak resident memory come from /usr/bin/time -v and depend on the "
        "machine's load.",
        "",
        "## Cells",
        "",
        "The headroom of a cell is the least ratio of rlimit given to rlimit used over its placement, contacts "
        f"and margin stages, and every cell must be proven with a headroom of at least {LEAST_HEADROOM:g}. The "
        "general probes are shown but never judged, because their rlimit caps each probe call and is no budget "
        "for the stage. A refuted width names the model that decided it.",
        "",
        "| Cell | Transistors | Outcome | Sites | Placement rlimit used of given | Contacts rlimit used of given "
        "| Margin rlimit used of given | General probes used | Widths refuted | Wall (s) | Peak (MB) | Headroom |",
        "|---|---:|---|---:|---|---|---|---:|---|---:|---:|---:|",
        *cell_rows(style),
        "",
        verdict,
        "",
        "## Style and general",
        "",
        "The rlimit used is the sum of the placement, contacts and margin stages. The style's width is the least "
        "within the style, so it can exceed the least width of the general model.",
        "",
        "| Cell | Transistors | Style sites | Style rlimit used | Style wall (s) | General sites "
        "| General rlimit used | General wall (s) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|",
        *comparison_rows(style, general),
        "",
        "## Fixed placements",
        "",
        "Each stage is a solve of its own on the fixed placement: route without objectives, contacts with "
        "objective 1 and margin with objectives 1 and 2. A stage after a refuted one is not asked. The seconds "
        "come from girdgen's report, which a run that stops on an undecided stage does not write, so such a run "
        "gives its rlimit counts alone.",
        "",
        "| Settings | Model | Sites | rlimit per stage | Route | Contacts | Margin |",
        "|---|---|---:|---:|---|---|---|",
        *fixed_rows(fixed),
        "",
        "## Effort against transistor count",
        "",
        "The rlimit used is summed over the stages of a cell that have an rlimit of their own, general probes "
        "excluded.",
        "",
        "| Transistors | Cell | " + " | ".join(f"{name} rlimit used" for name in histories + ["Style"]) + " |",
        "|---:|---|" + "---:|" * (len(histories) + 1),
        *curve_rows(history, style),
        "",
        *lever_text,
        *([""] if lever_text else []),
        *runs_section(commands, run_notes(runs)),
    ]
    return "\n".join(text) + "\n", failing


def report(args):
    levers = load_levers(args.lever) if args.lever else None
    failing, runs = [], []
    if args.style:
        style = load_current(args.style, "style", False)
        general = load_current(args.general, "general", False)
        fixed = [(path, load_current(path, None, True)) for path in args.fixed]
        history = load_history(args.history)
        sources = [args.style, args.general, *args.fixed, *(path for path, _ in history.values()),
                   *(path for path, _ in (levers or {}).values())]
        text, failing = markdown(style, general, fixed, history, levers, sources)
        runs = [("style", style), ("general", general), *((path, run) for path, run in fixed),
                *((name, run) for name, (_, run) in history.items())]
    else:
        text = lever_markdown(levers)
    runs += [(name, run) for name, (_, run) in (levers or {}).items()]
    Path(args.markdown).parent.mkdir(parents=True, exist_ok=True)
    Path(args.markdown).write_text(text)
    status = 0
    if failing:
        print(f"gen_effort: the style run fails the effort check for {', '.join(failing)}", file=sys.stderr)
        status = 1
    silent = unanswered(runs)
    if silent:
        print(f"gen_effort: no answer from girdgen for a cell of {', '.join(silent)}", file=sys.stderr)
        status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure girdgen's solver effort on a set of cells, or report such runs.")
    parser.add_argument("cells", nargs="*", metavar="FOLDER[:SETTINGS]",
                        help="cell folders, each with a settings file of its own when given (default: the gen "
                             "cases and the library cells)")
    parser.add_argument("--girdgen", help="girdgen binary to measure")
    parser.add_argument("--model", choices=MODELS, help="the girdgen model and the settings format it reads")
    parser.add_argument("--template", default=str(ROOT / "template/gird.toml"))
    parser.add_argument("--rlimit", action="append", default=[], metavar="[CELL=]N",
                        help="rlimit of every stage, for one cell or for all")
    parser.add_argument("--jobs", type=int, default=1, help="cells run at once")
    parser.add_argument("--work", help="folder for the work folders (default: the system's)")
    parser.add_argument("--keep", action="store_true", help="keep the work folders")
    parser.add_argument("--timeout", type=float,
                        help="seconds after which a run is stopped and counted as failed")
    parser.add_argument("--json", help="measurement to write")
    parser.add_argument("--markdown", help="report to write")
    parser.add_argument("--style", help="run of the style model, which the effort check judges")
    parser.add_argument("--general", help="run of the general model")
    parser.add_argument("--fixed", action="append", default=[], metavar="JSON", help="run on fixed placements")
    parser.add_argument("--history", action="append", default=[], metavar="MODEL=JSON",
                        help="run of an earlier model (foundation, new, objectives)")
    parser.add_argument("--lever", action="append", default=[], metavar="NAME=JSON",
                        help="run with one lever removed, or the baseline")
    args = parser.parse_args(argv)

    if args.jobs < 1:
        parser.error("--jobs needs at least 1")
    measuring = args.json is not None
    if measuring == (args.markdown is not None):
        parser.error("give either --json (measure) or --markdown (report)")
    inputs = args.style or args.general or args.fixed or args.history
    if measuring and (not args.girdgen or not args.model):
        parser.error("--json needs --girdgen and --model")
    if measuring and (inputs or args.lever):
        parser.error("--style, --general, --fixed, --history and --lever belong to --markdown")
    if not measuring and args.cells:
        parser.error("--markdown takes no cells")
    if not measuring and inputs and not (args.style and args.general and args.fixed and args.history):
        parser.error("--markdown needs --style, --general, --fixed and --history together, or --lever alone")
    if not measuring and not inputs and not args.lever:
        parser.error("--markdown needs the runs to report")

    try:
        return measure(args) if measuring else report(args)
    except EffortError as error:
        print(f"gen_effort: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
