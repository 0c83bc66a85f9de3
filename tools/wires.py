#!/usr/bin/env python3
"""Every wire load doubled: the runs of make wires and the margin table that compares them with the
last whole signoff run."""
import argparse
import csv
import datetime
import json
import math
import os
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
    ("locked", "lock_typical", "Locked and held for ten reference cycles"),
    ("lock_time_ns", None, "Lock reached"),
    ("worst_phase_error_ps", None, "Worst phase error of the last ten reference cycles"),
    ("freq_error_pct", None, "Output frequency error in lock"),
    ("duty_pct", None, "Output duty in lock"),
    ("core_power_mw", "power", "Core supply power in lock"),
    ("agreement_error_pct", "model_agreement", "Model against transistors on the same start"),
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
    return run.stdout.strip()


def record(folder, command, keep_going=False):
    """Run command, copying its output into folder/output.log, and write folder/record.json.

    Returns the command's exit status, or 0 with keep_going, since the report judges the figures.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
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
        "dirty": dirty,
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
        return {key: data[key] for key in ("command", "commit", "dirty", "started", "wall_s", "cpu_s", "status")}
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
    if "spec" not in data.get("checks", {}) or data.get("not_run"):
        raise WiresError(f"{report} is not the report of a whole signoff run (spec check missing or runs left out)")
    return data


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
    except WiresError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
