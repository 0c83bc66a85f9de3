import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from revel import ngspice  # noqa: E402

SimulationError = ngspice.SimulationError
COST_KEYS = ("cpu_s", "accepted_points", "newton_iterations")


class BenchError(RuntimeError):
    """A bench input or result that can't give the asked figure."""


# CORNER HEADER

def parameter(header_text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", header_text)
    if not found:
        raise BenchError(f"the corner header sets no {name}")
    return float(found[-1])


def temperature(header_text):
    found = re.findall(r"(?im)^\.temp\s+([0-9.eE+-]+)", header_text)
    if not found:
        raise BenchError("the corner header sets no temperature")
    return float(found[-1])


def corner(header):
    text = pathlib.Path(header).read_text()
    return {"vdd": parameter(text, "vdd"), "rfactor": parameter(text, "rfactor"),
            "cfactor": parameter(text, "cfactor"), "temp": temperature(text)}


# DECK PARTS

def deck_head(title, header, netlist, ties=True):
    """Title, corner header, cells, supply and bias, with the kit's tie cells on hi and lo."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", "",
             "* SUPPLY AND BIAS", "vsupply VDD 0 {vdd}", "vground VSS 0 0", "xbias vbn vbp VDD VSS bias"]
    if ties:
        lines += ["xtiehi VSS VDD hi TIEHIx1_ASAP7_75t_R", "xtielo VSS VDD lo TIELOx1_ASAP7_75t_R"]
    return lines + [""]


def buffered_clocks(reference, feedback):
    """Reference and feedback sources, each through two kit inverters onto ref and fb."""
    return ["* REFERENCE AND FEEDBACK THROUGH KIT INVERTERS",
            f"vref refsrc 0 {reference}", f"vfb fbsrc 0 {feedback}",
            "xrefa VSS VDD refsrc refb INVx2_ASAP7_75t_R", "xrefb VSS VDD refb ref INVx2_ASAP7_75t_R",
            "xfba VSS VDD fbsrc fbb INVx2_ASAP7_75t_R", "xfbb VSS VDD fbb fb INVx2_ASAP7_75t_R", ""]


def detector_pump(code_bits):
    """Detector, pump at the given code bits with its enable tied high, and loop filter."""
    return ["xpfd ref fb up upb dn dnb VDD VSS pfd",
            "xcp up upb dn dnb " + " ".join(code_bits) + " hi vbn vbp vctrl VDD VSS cp",
            "xfilter vctrl vc1 VSS loop_filter"]


def transient_tail(stop_s, max_step_s, data_file, vectors):
    """Trap transient that writes the vectors to data_file and reports its cost."""
    return [".option method=trap", ".save " + " ".join(vectors), ".control",
            f"tran 1p {stop_s:.6g} 0 {max_step_s:.4g}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data_file} " + " ".join(vectors), "rusage all", "echo run completed", ".endc", ".end"]


# RUNS

def cost(log_text, cpu_s):
    """Accepted points and Newton iterations of a log, with the CPU seconds of its process.

    Total iterations counts the operating points and DC sweeps as well as the transient, and
    the process time covers every analysis of a deck that runs several.
    """
    points = re.findall(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    iterations = re.findall(r"Total iterations\s*=\s*(\d+)", log_text)
    if not points or not iterations:
        raise SimulationError("log has no run statistics (rusage all missing?)")
    return {"cpu_s": cpu_s, "accepted_points": int(points[-1]), "newton_iterations": int(iterations[-1])}


def run(deck, folder, name):
    """Run one deck in its own folder; returns the log text and the run's cost."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cost(log, cpu_s)


def add_cost(total, part):
    for key in COST_KEYS:
        total[key] = total.get(key, 0) + part[key]
    return total


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) keyed by name, with 'time'.

    ngspice can write a time point twice where a source breakpoint falls, so only the first
    row of each time is kept.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise BenchError(f"{path.name}: first line is not a vector header")
        columns = {name.lower(): index for index, name in enumerate(header)}
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise BenchError(f"{path.name}: no vector {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path.name}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {len(header)} finite columns and two rows or more")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise BenchError(f"{path.name}: time runs backwards")
    keep = np.concatenate([[True], step > 0])
    table = {"time": data[keep, 0]}
    for name in names:
        table[name] = data[keep, columns[name.lower()]]
    return table


def blocks(path, count, columns):
    """Split a wrdata file written with appendwrite into count equal blocks of rows."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise BenchError(f"{path.name}: unreadable line {line!r}") from error
        if len(values) != columns:
            raise BenchError(f"{path.name}: {len(values)} columns where {columns} were written")
        rows.append(values)
    if not rows or len(rows) % count:
        raise BenchError(f"{path.name}: {len(rows)} rows do not split into {count} runs")
    size = len(rows) // count
    return [rows[k * size:(k + 1) * size] for k in range(count)]


# DESIGN RUNS OUTSIDE SIGNOFF

KIT_NETLIST = pathlib.Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp")


def kit_cells(names):
    """The kit's SPICE subcircuits of the named standard cells, in the form that signoff gives.

    Each cell comes with its parasitic subcircuits (PM_NAME%PIN). Devices are renamed from M
    to N for the OSDI models and their W, which BSIM-CMG does not take, is dropped.
    """
    text = KIT_NETLIST.read_text(errors="replace")
    out = []
    for name in names:
        found = re.findall(rf"(?ims)^\.subckt (?:PM_{name}%\S+|{name})\s.*?^\.ends", text)
        if not any(re.match(rf"(?i)\.subckt {name}\s", block) for block in found):
            raise BenchError(f"the kit netlist has no {name}")
        for block in found:
            block = re.sub(r"(?m)^M(\S+)", r"NM\1", block)
            out.append(re.sub(r"\s+W=\S+", "", block).replace(" L=", " l="))
    return "\n".join(out) + "\n"


def stage(corner_name, folder, cells, kit=()):
    """Header and cell netlist for a design run at one corner; returns their paths."""
    sys.path.insert(0, str(ROOT / "tools"))
    import header as corner_header
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(corner_header.header(corner_name))
    netlist_path = folder / "cells.spice"
    text = "".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in cells)
    netlist_path.write_text(text + kit_cells(kit))
    return header_path, netlist_path
