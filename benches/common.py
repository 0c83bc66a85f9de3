"""Run folders, netlists and ngspice calls shared by the block design benches."""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import header  # noqa: E402
from revel import ngspice  # noqa: E402

SimulationError = ngspice.SimulationError


# COMMAND LINE

def arguments(run_folder):
    """Parser with the corner, header overrides and run folder that every block bench takes."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="header override, name=value")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / run_folder))
    return parser


def title(args):
    return f"corner {args.corner} {' '.join(args.set)}"


def finish(failures):
    """Print the failure count and return the exit status."""
    print(f"failures = {failures}")
    return 1 if failures else 0


def start(parser, cells, files=()):
    """Parse the command line and stage its run folder; returns the arguments, run folder and vdd."""
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir)
    return args, rundir, supply(stage(rundir, args.corner, args.set, cells, files))


# RUN FOLDER

def corner_header(corner, overrides):
    return header.header(corner, dict(item.split("=", 1) for item in overrides))


def supply(header_text):
    return float(re.search(r"^\.param vdd=(\S+)", header_text, re.M).group(1))


def netlist(cells):
    subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"),
                    *(str(ROOT / "xschem" / f"{cell}.sch") for cell in cells)],
                   check=True, stdout=subprocess.DEVNULL, cwd=ROOT)


def stage(rundir, corner, overrides, cells, files=()):
    """Write .spiceinit and header.spice in rundir and copy in the cell netlists and files.

    Returns the header text.
    """
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(ngspice.SPICEINIT)
    text = corner_header(corner, overrides)
    (rundir / "header.spice").write_text(text)
    netlist(cells)
    for cell in cells:
        (rundir / f"{cell}.spice").write_text((NETLIST / f"{cell}.spice").read_text())
    for path in files:
        (rundir / pathlib.Path(path).name).write_text((ROOT / path).read_text())
    return text


# NGSPICE

def bench_deck(path, line, replacement):
    """Bench deck text with the line that matches the pattern `line` replaced."""
    return re.sub(line, replacement, pathlib.Path(path).read_text(), flags=re.M)


def with_marker(deck):
    """Deck text that echoes 'run completed' once its control block has run.

    A deck without a control block gets one that ends in quit, because batch mode would
    otherwise simulate the circuit a second time after the control block.
    """
    lines = deck.rstrip().splitlines()
    stripped = [line.strip().lower() for line in lines]
    if ".control" in stripped:
        end = next(index for index, line in enumerate(stripped) if line in ("quit", "exit", ".endc"))
        lines.insert(end, "echo run completed")
    else:
        end = len(stripped) - 1 - stripped[::-1].index(".end") if ".end" in stripped else len(lines)
        lines[end:end] = [".control", "run", "rusage all", "echo run completed", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def simulate(rundir, name, deck):
    """Run deck as rundir/name.sp and return the log; SimulationError if it did not finish."""
    return ngspice.run(with_marker(deck), rundir, name)


def measures(log, keys):
    """The first printed value of each .meas result, or None where it is missing or failed."""
    values = {}
    for key in keys:
        match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
        try:
            values[key] = float(match.group(1)) if match else None
        except ValueError:
            values[key] = None
    return values


def cpu_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    return float(match.group(1)) if match else None
