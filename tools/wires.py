#!/usr/bin/env python3
"""Every wire load doubled: the runs of make wires and the margin table that compares them with the
last whole signoff run."""
import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = ROOT / "signoff" / "revel_duty.toml"
PENDING = ROOT / "signoff" / "pending"
BASELINE = ROOT / "build" / "signoff" / "revel_duty"
OUT = ROOT / "doc" / "wires.md"
GENERATOR = "tools/wires.py"
LOAD_FACTOR = 2.0

# Figures of the whole loop from the product's start, with the spec row whose limit each shares
LOOP_FIGURES = [
    ("locked", "lock_typical", "", "Locked and held for ten reference cycles"),
    ("lock_time_ns", None, "ns", "Lock reached"),
    ("worst_phase_error_ps", None, "ps", "Worst phase error of the last ten reference cycles"),
    ("freq_error_pct", None, "%", "Output frequency error in lock"),
    ("duty_pct", None, "%", "Output duty in lock"),
    ("core_power_mw", "power", "mW", "Core supply power in lock"),
    ("agreement_error_pct", "model_agreement", "%", "Model against transistors on the same start"),
]
LOOP_WHERE = "tt n=13, product start"


class WiresError(RuntimeError):
    """A run, report or figure that is missing or can't be read."""


# CONFIGURATION

def configuration(path=CONFIG):
    """The spec rows, benches and corners of a configuration with its included files."""
    path = pathlib.Path(path)
    data = tomllib.loads(path.read_text())
    merged = {"spec": [], "bench": [], "corner": []}
    for name in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        included = configuration(ROOT / name)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def spec_benches(config):
    """Names of the configuration's benches that some spec row reads, in the configuration's order."""
    read = {row["figure"].split(".", 1)[0] for row in config["spec"]}
    return [bench["name"] for bench in config["bench"] if bench["name"] in read]


def corner_load(config):
    """The wire load that every corner of the configuration gives (F)."""
    loads = {float(corner["params"]["cwire"]) for corner in config["corner"]}
    if len(loads) != 1:
        raise WiresError(f"the corners give different wire loads ({', '.join(map(str, sorted(loads)))}), "
                         "so no single doubled load stands for them")
    return loads.pop()


def pending_keys(path=PENDING):
    if not pathlib.Path(path).is_file():
        raise WiresError(f"{path} is missing")
    keys = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


# RECORDED RUNS

def git(*args):
    run = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise WiresError(f"git {' '.join(args)} failed: {run.stderr.strip()}")
    return run.stdout


def changed_files(porcelain):
    """Paths that git status --porcelain lists, after their two status letters."""
    return [line[3:] for line in porcelain.splitlines() if line.strip()]


def record(folder, command, keep_going=False):
    """Run command, copying its output into folder/output.log, and write folder/record.json.

    Returns the command's exit status, or 0 with keep_going, since the report judges the figures.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").unlink(missing_ok=True)
    commit = git("rev-parse", "HEAD").strip()
    changed = changed_files(git("status", "--porcelain", "--untracked-files=no"))
    started = datetime.datetime.now(datetime.timezone.utc)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.monotonic()
    with open(folder / "output.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            log.write(line)
        status = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = {
        "command": command,
        "commit": commit,
        "dirty": bool(changed),
        "changed": changed,
        "started": started.isoformat(timespec="seconds"),
        "wall_s": round(time.monotonic() - clock, 1),
        "cpu_s": round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1),
        "status": status,
    }
    (folder / "record.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wires: {' '.join(command)} exited {status} after {summary['wall_s']:.0f} s, "
          f"{summary['cpu_s']:.0f} CPU s", file=sys.stderr)
    return 0 if keep_going else status


def read_record(folder):
    path = pathlib.Path(folder) / "record.json"
    if not path.is_file():
        raise WiresError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        found = {key: data[key] for key in ("command", "commit", "dirty", "started", "wall_s", "cpu_s", "status")}
        found["changed"] = data.get("changed")
        return found
    except (ValueError, KeyError, TypeError) as error:
        raise WiresError(f"{path} can't be read ({error})")


def check_baseline(folder):
    """The report and per-corner values of the last whole signoff run in folder."""
    folder = pathlib.Path(folder)
    report, values = folder / "report.json", folder / "spec" / "values.csv"
    if not report.is_file() or not values.is_file():
        raise WiresError(f"no report of a whole signoff run in {folder}; run make signoff or bash .ci/run first")
    try:
        data = json.loads(report.read_text())
    except ValueError as error:
        raise WiresError(f"{report} can't be read ({error})")
    if "spec" not in data.get("checks", {}) or data.get("not_run") or data.get("verdict") == "PARTIAL":
        raise WiresError(f"{report} is not the report of a whole signoff run (spec check missing or runs left out)")
    return data


# FIGURES

def split_where(where):
    """Where a figure was taken, without its cwire setting, and that setting (F, or None)."""
    tokens = where.split()
    if not tokens:
        raise WiresError("a figure with no corner")
    kept, load = [tokens[0]], None
    for token in tokens[1:]:
        name, _, value = token.partition("=")
        if name == "cwire":
            try:
                load = float(value)
            except ValueError:
                raise WiresError(f"unreadable wire load {token!r}")
        else:
            kept.append(token)
    return " ".join(kept), load


def read_values(path):
    """Figures of a signoff values.csv keyed by (row, where), with each one's wire load.

    A value that is not a number is kept as None, so that its row shows as unparsed.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiresError(f"{path} is missing")
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WiresError(f"{path} has no row, where and value columns")
        for line in reader:
            where, load = split_where(line["where"])
            try:
                value = float(line["value"])
                if not math.isfinite(value):
                    value = None
            except (TypeError, ValueError):
                value = None
            figures[line["row"], where] = {"value": value, "text": line["value"], "load": load}
    return figures


def printed_figures(path):
    """The last value printed as 'name = number' in a log, None where it is not a number."""
    figures = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)\s*$", pathlib.Path(path).read_text(errors="replace")):
        try:
            figures[name] = float(text)
        except ValueError:
            figures[name] = None
    return figures


def header_load(path):
    found = re.findall(r"(?im)^\.param\s+cwire\s*=\s*(\S+)", pathlib.Path(path).read_text())
    if not found:
        raise WiresError(f"{path} sets no cwire")
    return float(found[-1])


def same_load(first, second):
    return first is not None and second is not None and math.isclose(first, second, rel_tol=1e-6)


def check_headers(folder, load):
    """Count of the run folders under folder/spec whose corner header sets cwire, and the problems found."""
    headers = sorted(pathlib.Path(folder).glob("spec/*/*/header.spice"))
    if not headers:
        return 0, [f"{folder} holds no run folder with a corner header"]
    problems = []
    for path in headers:
        try:
            found = header_load(path)
        except WiresError as error:
            problems.append(str(error))
            continue
        if not same_load(found, load):
            problems.append(f"{path.parent} ran with cwire {found:g}, not {load:g}")
    return len(headers), problems


def compare_netlists(baseline, run):
    """Leaf netlists of a wires run that differ from, or are missing in, the baseline's."""
    folder = pathlib.Path(run) / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice")) if folder.is_dir() else []
    if not names:
        return [f"{folder} holds no netlists"]
    problems = []
    for name in names:
        other = pathlib.Path(baseline) / "netlists" / name
        if not other.is_file():
            problems.append(f"{name} is not in the baseline's netlists")
        elif other.read_bytes() != (folder / name).read_bytes():
            problems.append(f"{name} differs from the baseline's")
    return problems


# MARGINS

def margin(value, low=None, high=None):
    """Distance inside the limit in the row's unit (negative outside), or None without a limit."""
    if value is None or (low is None and high is None):
        return None
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    return min(sides)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "no limit"
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def judge(row, before, after):
    """Status, margins and move of one figure at the two loads."""
    low, high = row.get("min"), row.get("max")
    entry = {"margin_before": margin(before, low, high), "margin_after": margin(after, low, high)}
    if entry["margin_before"] is not None and entry["margin_after"] is not None:
        entry["move"] = entry["margin_after"] - entry["margin_before"]
    else:
        entry["move"] = None
    if after is None:
        entry["status"] = "missing"
    elif low is None and high is None:
        entry["status"] = "printed only"
    else:
        met = entry["margin_after"] >= 0
        entry["status"] = ("met" if met else "missed") + (" (stretch)" if row.get("stretch") else "")
    if before is None:
        entry["status"] += ", no baseline figure"
    return entry


def number(value):
    if value is None:
        return "missing"
    return f"{value:.5g}"


def signed(value):
    if value is None:
        return ""
    text = f"{value:+.4g}"
    return "0" if re.fullmatch(r"[+-]0(\.0*)?", text) else text


def where_text(where):
    def frequency(match):
        return f"f_out {float(match.group(1)) / 1e9:g} GHz"
    return re.sub(r"f_out=(\S+)", frequency, where)


# REPORT

class Report:
    """Everything that doc/wires.md shows, gathered and checked."""

    def __init__(self, config, baseline, baseline_commit, runs, loop, loop_baseline, params, table, pending):
        self.config = config
        self.rows = {row["name"]: row for row in config["spec"]}
        self.benches = {bench["name"]: bench for bench in config["bench"]}
        self.corner_load = corner_load(config)
        self.load = LOAD_FACTOR * self.corner_load
        self.pending = pending
        self.problems = []
        self.runs = []

        check_baseline(baseline)
        baseline = pathlib.Path(baseline)
        self.baseline = baseline
        report = baseline / "report.json"
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        spec_seconds = json.loads(report.read_text())["checks"]["spec"].get("seconds")
        self.add_run("baseline", "last whole signoff run (spec check)", baseline, baseline_commit, False,
                     stamp.isoformat(timespec="seconds"), spec_seconds, None, 0, self.corner_load)
        self.before = read_values(baseline / "spec" / "values.csv")
        count, problems = check_headers(baseline, self.corner_load)
        self.headers = {"baseline": count}
        self.problems += problems
        for (name, where), figure in self.before.items():
            if figure["load"] is not None and not same_load(figure["load"], self.corner_load):
                self.problems.append(f"baseline {name} at {where} ran with cwire {figure['load']:g}")

        self.after, self.after_label = {}, {}
        self.netlists_same = True
        for folder in runs:
            label = self.add_record(folder, "benches with the doubled load", self.load)
            signoff = pathlib.Path(folder) / "signoff"
            differ = compare_netlists(baseline, signoff)
            self.netlists_same = self.netlists_same and not differ
            self.problems += [f"{label}: {problem}" for problem in differ]
            count, problems = check_headers(signoff, self.load)
            self.headers[label] = count
            self.problems += [f"{label}: {problem}" for problem in problems]
            for key, figure in read_values(signoff / "spec" / "values.csv").items():
                if key in self.after:
                    self.problems.append(f"{key[0]} at {key[1]} is in two runs")
                bench = self.rows[key[0]]["figure"].split(".", 1)[0] if key[0] in self.rows else None
                corners = bench is None or "no_corners" not in self.benches.get(bench, {})
                if corners and not same_load(figure["load"], self.load):
                    self.problems.append(f"{label}: {key[0]} at {key[1]} ran with cwire "
                                         f"{'of its corner' if figure['load'] is None else figure['load']}, "
                                         f"not {self.load:g}")
                self.after[key] = figure
                self.after_label[key] = label

        self.table_path = pathlib.Path(table)
        self.add_record(params, "model bench at tt, parameters for the cp_code table", self.load,
                        header=pathlib.Path(params) / "run" / "header.spice")
        self.loop_after = self.loop_figures(loop, self.load, "whole loop from the product's start, doubled load",
                                            self.table_path)
        self.loop_before = self.loop_figures(loop_baseline, self.corner_load,
                                             "whole loop from the product's start, corner load",
                                             ROOT / "rtl" / "cp_table_pkg.sv")
        self.entries = self.gather()
        self.tables = self.cp_tables()

    # runs

    def add_run(self, label, what, folder, commit, dirty, started, wall, cpu, status, load):
        self.runs.append({"label": label, "what": what, "folder": folder, "commit": commit, "dirty": dirty,
                          "started": started, "wall_s": wall, "cpu_s": cpu, "status": status, "load": load})

    def add_record(self, folder, what, load, header=None):
        label = chr(ord("A") + len(self.runs) - 1) if self.runs else "baseline"
        try:
            found = read_record(folder)
        except WiresError as error:
            self.problems.append(str(error))
            self.add_run(label, what, folder, None, False, None, None, None, None, load)
            return label
        if found["status"] != 0:
            self.problems.append(f"run {label} ({' '.join(found['command'])}) exited {found['status']}")
        if header is not None:
            try:
                if not same_load(header_load(header), load):
                    self.problems.append(f"run {label} ran with cwire {header_load(header):g}, not {load:g}")
            except (WiresError, OSError) as error:
                self.problems.append(f"run {label}: {error}")
        dirty = found["dirty"] and (", ".join(found["changed"]) if found["changed"] else True)
        self.add_run(label, what, folder, found["commit"][:7], dirty, found["started"], found["wall_s"],
                     found["cpu_s"], found["status"], load)
        self.runs[-1]["command"] = found["command"]
        return label

    def loop_figures(self, folder, load, what, table):
        log = pathlib.Path(folder) / "output.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        header = re.findall(r"(?m)^# corner header (\S+)", text)
        label = self.add_record(folder, what, load, header=header[-1] if header else None)
        if not header:
            self.problems.append(f"run {label} names no corner header in {log}")
        start = re.findall(r"(?m)^# start: band (\d+), pump code (\d+) \(([^)]+)\)", text)
        if not start:
            self.problems.append(f"run {label} names no start state in {log}")
        elif (ROOT / start[-1][2]).resolve() != pathlib.Path(ROOT / table).resolve():
            self.problems.append(f"run {label} read the cp_code table {start[-1][2]}, not {table}")
        figures = printed_figures(log) if text else {}
        return {"label": label, "figures": figures,
                "start": {"band": int(start[-1][0]), "code": int(start[-1][1]), "table": start[-1][2]} if start else None}

    # rows

    def gather(self):
        entries = []
        for row in self.config["spec"]:
            bench = row["figure"].split(".", 1)[0]
            name = row["name"]
            if bench not in self.benches:
                entries.append({"row": row, "where": "", "before": None, "after": None, "status": "no bench",
                                "margin_before": None, "margin_after": None, "move": None, "runs": ""})
                continue
            wheres = sorted({w for (r, w) in self.before if r == name} | {w for (r, w) in self.after if r == name},
                            key=self.where_order)
            if not wheres:
                wheres = [""]
            for where in wheres:
                before = self.before.get((name, where))
                after = self.after.get((name, where))
                entry = {"row": row, "where": where, "before": before["value"] if before else None,
                         "after": after["value"] if after else None}
                entry.update(judge(row, entry["before"], entry["after"]))
                for figure, load in ((before, self.corner_load), (after, self.load)):
                    if figure is not None and figure["value"] is None:
                        entry["status"] = f"unparsed at {femto(load)} ({figure['text']!r})"
                if after is None and before is None:
                    entry["status"] = "missing at both loads"
                entry["runs"] = ", ".join(label for label in ("baseline" if before else "",
                                                              self.after_label.get((name, where), "")) if label)
                entries.append(entry)
        for figure, row_name, unit, about in LOOP_FIGURES:
            row = dict(self.rows[row_name]) if row_name else {}
            row.update({"name": f"loop_product.{figure}", "about": about, "unit": unit})
            row.pop("stretch", None)
            before = self.loop_before["figures"].get(figure)
            after = self.loop_after["figures"].get(figure)
            entry = {"row": row, "where": LOOP_WHERE, "before": before, "after": after,
                     "runs": f"{self.loop_before['label']}, {self.loop_after['label']}"}
            entry.update(judge(row, before, after))
            if before is None and after is None:
                entry["status"] = "missing at both loads"
            entries.append(entry)
        for entry in entries:
            self.annotate(entry)
        return entries

    def where_order(self, where):
        corners = [corner["name"] for corner in self.config["corner"]]
        tokens = where.split()
        first = corners.index(tokens[0]) if tokens and tokens[0] in corners else len(corners)
        rest = []
        for token in tokens[1:]:
            name, _, value = token.partition("=")
            try:
                rest.append((name, float(value), ""))
            except ValueError:
                rest.append((name, math.inf, value))
        return first, rest

    def annotate(self, entry):
        """Flag an entry that is missing or misses its limit, with its signoff/pending key if any."""
        status = entry["status"]
        missed = status.startswith("missed") and "stretch" not in status
        missing = status.startswith(("missing", "no bench", "unparsed")) or status.endswith("no baseline figure")
        entry["failed"] = missed or missing
        name = entry["row"]["name"]
        keys = [key for key in self.pending if key in (f"revel_duty:spec:{name}", name)
                or (":" not in key and key.startswith(f"wires_{name.replace('.', '_')}"))]
        entry["pending"] = keys
        # A missed row listed under a wires_ key is open; a missing figure is never open.
        entry["open"] = missed and not missing and any(key.startswith("wires_") for key in keys)

    # cp_code table

    def cp_tables(self):
        from revel import cp_table, model
        tables = {"rtl": model.read_cp_table(ROOT / "rtl" / "cp_table_pkg.sv")}
        try:
            tables["after"] = model.read_cp_table(self.table_path)
            first = self.table_path.read_text().splitlines()[0]
            if "params_tt.json" not in first:
                self.problems.append(f"{self.table_path} does not name the doubled-load parameter file on its first line")
        except (OSError, model.ParameterError) as error:
            self.problems.append(f"cp_code table: {error}")
        sources = sorted(self.baseline.glob("spec/model/tt/params.json"))
        if sources:
            tables["before"] = cp_table.table(model.load_parameters(sources[0]))
            tables["before_source"] = sources[0]
        else:
            self.problems.append(f"the baseline holds no model run at tt ({self.baseline}/spec/model/tt/params.json)")
        return tables

    # verdict

    def verdict(self):
        failed = [entry for entry in self.entries if entry["failed"] and not entry["open"]]
        if self.problems or failed:
            return "FAIL"
        return "OPEN" if any(entry["failed"] for entry in self.entries) else "PASS"


# DOCUMENT

def relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def femto(value):
    return f"{value * 1e15:.2f} fF"


def run_table(report):
    lines = ["| Run | What | Folder | Commit | Started (UTC) | Wall | CPU | Exit |", "|---|---|---|---|---|---|---|---|"]
    for run in report.runs:
        folder = relative(run["folder"])
        commit = run["commit"] or "not recorded"
        if run["dirty"]:
            commit += " with uncommitted changes" + (f" to {run['dirty']}" if isinstance(run["dirty"], str) else "")
        wall = f"{run['wall_s'] / 60:.1f} min" if run["wall_s"] is not None else "not recorded"
        cpu = f"{run['cpu_s']:,.0f} s" if run["cpu_s"] is not None else "not recorded"
        status = "missing" if run["status"] is None else str(run["status"])
        what = f"{run['what']}, cwire {femto(run['load'])}"
        lines.append(f"| {run['label']} | {what} | {folder} | {commit} | {run['started'] or 'missing'} | {wall} "
                     f"| {cpu} | {status} |")
    return lines


def row_table(report):
    before, after = femto(report.corner_load), femto(report.load)
    lines = [f"| Row | Where | Limit | Unit | At {before} | At {after} | Margin at {before} | Margin at {after} | Move "
             "| Status | Runs |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in report.entries:
        row = entry["row"]
        status = entry["status"]
        if entry["pending"]:
            status += " (signoff/pending " + ", ".join(entry["pending"]) + ")"
        if entry["failed"] and not entry["open"]:
            status = f"**{status}**"
        lines.append(" | ".join([
            f"| {row['name']}", where_text(entry["where"]), limit_text(row), row.get("unit", ""),
            number(entry["before"]) if entry["status"] != "no bench" else "no bench",
            number(entry["after"]) if entry["status"] != "no bench" else "no bench",
            number(entry["margin_before"]) if entry["margin_before"] is not None else "",
            number(entry["margin_after"]) if entry["margin_after"] is not None else "",
            signed(entry["move"]), status, entry["runs"]]) + " |")
    return lines


def cp_table_lines(report):
    from revel import model
    tables = report.tables
    if "after" not in tables:
        return ["The doubled-load table could not be read, so it is not shown."]
    after, rtl = tables["after"], tables["rtl"]
    lines = ["| N | " + " | ".join(f"band {band}" for band in model.BANDS) + " |",
             "|---|" + "---|" * len(model.BANDS)]
    for row, n in enumerate(model.DIVIDER_RATIOS):
        cells = []
        for band in model.BANDS:
            index = row * len(model.BANDS) + band
            cells.append(str(after[index]) if after[index] == rtl[index] else f"**{after[index]}** ({rtl[index]})")
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    differ = sum(a != r for a, r in zip(after, rtl))
    text = [f"The table chosen from the doubled-load run at tt is below, with the code of rtl/cp_table_pkg.sv in "
            f"parentheses where it differs ({differ} of 48 entries)."]
    if "before" in tables:
        before = tables["before"]
        source = relative(tables["before_source"])
        origin = re.search(r"from (\S+);", (ROOT / "rtl" / "cp_table_pkg.sv").read_text().splitlines()[0])
        text.append(f"The same generator on the baseline's own model run at tt ({source}) gives a table that differs "
                    f"from rtl/cp_table_pkg.sv in {sum(b != r for b, r in zip(before, rtl))} entries and from the "
                    f"doubled-load table in {sum(b != a for b, a in zip(before, after))}."
                    + (f" The committed table was generated from {origin.group(1)}." if origin else ""))
    for name, loop in (("corner-load", report.loop_before), ("doubled-load", report.loop_after)):
        if loop["start"]:
            text.append(f"The {name} whole loop at N = 13 kept band {loop['start']['band']} and loaded code "
                        f"{loop['start']['code']} from {loop['start']['table']} (run {loop['label']}).")
    return [" ".join(text), "", *lines]


def verdict_text(report, verdict, failed):
    if not failed:
        return f"Verdict: **{verdict}**. Every entry has both figures and meets its limit at the doubled load."
    groups = {}
    for entry in failed:
        status = entry["status"].split(" (")[0].split(",")[0]
        groups.setdefault(status, [])
        if entry["row"]["name"] not in groups[status]:
            groups[status].append(entry["row"]["name"])
    parts = [f"{status}: {', '.join(names)}" for status, names in groups.items()]
    return (f"Verdict: **{verdict}**. {len(failed)} of {len(report.entries)} entries are missing or miss their "
            f"limit at the doubled load ({'; '.join(parts)}).")


def document(report, sources):
    verdict = report.verdict()
    failed = [entry for entry in report.entries if entry["failed"]]
    lines = [
        f"<!-- Generated by {GENERATOR} (make wires) from {', '.join(sources)}; do not edit. -->",
        "# Wire load doubled",
        "",
        "Nothing analog is drawn on ASAP7, so the layout step of revel-duty doubles every wire load and reports "
        "how each margin moves. Every bench that a spec row reads was run at its rows' own corners and "
        f"settings with cwire {femto(report.load)} in place of the corners' {femto(report.corner_load)}, the load "
        "that tools/netlist.py puts on every local net of the leaf cells and that the SPICE levels and benches put "
        "on the nets between blocks that carry one. "
        "The figures at the corners' load are those of the last whole signoff run, whose commit is the one "
        "given to make wires (BASELINE_COMMIT, by default the checkout's). The doubled-load benches "
        "read a cp_code table that revel/cp_table.py chose from the ring and pump measured at tt with the "
        "doubled load, and the whole loop from the product's start at tt and N = 13 was run at both loads. "
        "Every figure comes from the schematics, or from the sampled loop model with blocks measured on the "
        "schematics at the same load.",
        "",
        "The corner header of every run folder was read: "
        + ", ".join(f"{count} of {label}" for label, count in report.headers.items() if label != "baseline")
        + f" set cwire to {femto(report.load)} and {report.headers.get('baseline', 0)} of the baseline to "
        f"{femto(report.corner_load)}. "
        + ("The leaf netlists that signoff handed to the doubled-load runs are the baseline's, byte for byte."
           if report.netlists_same else "The leaf netlists of the two runs differ (see Problems)."),
        "",
        "A margin is the distance inside the limit in the row's unit, negative outside, and the move is the "
        f"margin at {femto(report.load)} less the margin at {femto(report.corner_load)}, so a negative move is "
        "margin lost. The baseline ran on rtl/cp_table_pkg.sv, so the rows that rest on the pump code (the "
        "model's bandwidth, margin and cold start, the spur and the transistor loops) move with the table as well "
        "as with the load. Rows of the loop_product group are figures of the whole-loop runs, and carry the limit of the spec row named in "
        "their description where one applies.",
        "",
        verdict_text(report, verdict, failed),
        "",
        "## Runs",
        "",
        *run_table(report),
        "",
        "## Rows",
        "",
        *row_table(report),
        "",
        "## cp_code table",
        "",
        *cp_table_lines(report),
        "",
    ]
    descriptions = [f"- loop_product.{figure}: {about}" + (f" (limit of {row})" if row else "")
                    for figure, row, _, about in LOOP_FIGURES]
    lines[lines.index("## cp_code table"):lines.index("## cp_code table")] = [
        "The loop_product rows are:", "", *descriptions, ""]
    if report.problems:
        lines += ["## Problems", "", *(f"- {problem}" for problem in report.problems), ""]
    return "\n".join(lines)


def write_report(args):
    report = Report(configuration(args.config), args.baseline, args.baseline_commit, args.run, args.loop,
                    args.loop_baseline, args.params, args.table, pending_keys(args.pending))
    sources = [args.baseline] + args.run + [args.params, args.loop, args.loop_baseline]
    sources = [relative(source) for source in sources]
    pathlib.Path(args.out).write_text(document(report, sources))
    verdict = report.verdict()
    for problem in report.problems:
        print(f"wires: {problem}", file=sys.stderr)
    for entry in report.entries:
        if entry["failed"]:
            print(f"wires: {entry['row']['name']} {entry['where']}: {entry['status']}"
                  + (f" (signoff/pending {', '.join(entry['pending'])})" if entry["pending"] else ""), file=sys.stderr)
    print(f"wires: {verdict}, {args.out}")
    return 1 if verdict == "FAIL" else 0


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("benches", help="print the benches that spec rows read")
    commands.add_parser("load", help="print the doubled wire load (F)")
    check = commands.add_parser("check", help="fail unless the last whole signoff run's report is there")
    check.add_argument("baseline", nargs="?", default=str(BASELINE))
    recorder = commands.add_parser("record", help="run a command and record its output, commit, time and cost")
    recorder.add_argument("folder")
    recorder.add_argument("--keep-going", action="store_true", help="exit 0 whatever the command's status")
    recorder.add_argument("run", nargs=argparse.REMAINDER)
    writer = commands.add_parser("report", help="write the margin table")
    writer.add_argument("--baseline", default=str(BASELINE), help="folder of the last whole signoff run")
    writer.add_argument("--baseline-commit", required=True)
    writer.add_argument("--run", action="append", required=True, help="recorded signoff sim run (repeatable)")
    writer.add_argument("--params", required=True, help="recorded model bench run that chose the table")
    writer.add_argument("--table", required=True, help="cp_code table of the doubled-load runs")
    writer.add_argument("--loop", required=True, help="recorded whole loop at the doubled load")
    writer.add_argument("--loop-baseline", required=True, help="recorded whole loop at the corners' load")
    writer.add_argument("--config", default=str(CONFIG))
    writer.add_argument("--pending", default=str(PENDING))
    writer.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        if args.command == "benches":
            print(" ".join(spec_benches(configuration())))
        elif args.command == "load":
            print(f"{LOAD_FACTOR * corner_load(configuration()):.3g}")
        elif args.command == "check":
            check_baseline(args.baseline)
        elif args.command == "record":
            run = args.run[1:] if args.run[:1] == ["--"] else args.run
            if not run:
                raise WiresError("record needs a command after --")
            return record(args.folder, run, args.keep_going)
        elif args.command == "report":
            return write_report(args)
    except WiresError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
