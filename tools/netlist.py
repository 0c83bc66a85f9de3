#!/usr/bin/env python3
"""Netlist the xschem leaf cells, add the estimated wire load to every local net, and write both views."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from revel import junction, views  # noqa: E402

GLOBAL_NETS = {"0", "VDD", "VSS", "GND"}
DEVICE_NODES = {"n": 4, "r": 2, "c": 2, "x": None, "v": 2, "i": 2}


def device_nodes(line):
    fields = line.split()
    kind = fields[0][0].lower()
    if kind == "x":
        nodes = [f for f in fields[1:-1] if "=" not in f]
        return nodes
    count = DEVICE_NODES.get(kind)
    return fields[1:1 + count] if count else []


def add_junctions(text, source="netlist"):
    """Every transistor line with its junction areas and perimeters from revel.junction."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] in ("n", "N"):
            try:
                line = junction.annotate(line)
            except ValueError as error:
                raise SystemExit(f"netlist: {source} line {number}: {error}")
        out.append(line)
    return "\n".join(out) + "\n"


def add_wire_load(text):
    out = []
    ports = []
    nets = []
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            ports = stripped.split()[2:]
            nets = []
        elif lower.startswith(".ends"):
            local = [n for n in nets if n not in ports and n.upper() not in GLOBAL_NETS]
            if local:
                out.append("* wire load of each local net, added by tools/netlist.py")
            for index, net in enumerate(local):
                out.append(f"Cwire{index} {net} 0 {{cwire}}")
        elif stripped and stripped[0].lower() in DEVICE_NODES:
            for net in device_nodes(stripped):
                if net not in nets:
                    nets.append(net)
        out.append(line)
    return "\n".join(out) + "\n"


def netlist(schematic, outdir):
    cell = schematic.stem
    home = pathlib.Path(os.environ.get("HOME", tempfile.gettempdir()))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                   "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", scratch, str(schematic)]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT / "xschem")
        produced = pathlib.Path(scratch) / f"{cell}.spice"
        if result.returncode != 0 or not produced.exists():
            sys.stderr.write(result.stdout + result.stderr)
            raise SystemExit(f"netlist: xschem failed on {schematic}")
        text = produced.read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.M):
        raise SystemExit(f"netlist: {schematic} gave no .subckt {cell}")
    if re.search(r"^\s*[xX]\S*\s.*\bm\s*=", text, re.M):
        raise SystemExit(f"netlist: {schematic} puts m= on a subcircuit instance")
    header = f"* {cell}: generated from xschem/{schematic.name} by tools/netlist.py"
    text = add_wire_load(add_junctions(text, schematic.name))
    try:
        merged = views.merge(text)
    except views.ViewError as error:
        raise SystemExit(f"netlist: {schematic.name}: {error}")

    # VIEWS
    # signoff simulates the merged view. The mismatch benches draw one delvtrand for each unit of the
    # drawn view.
    (outdir / f"{cell}.spice").write_text(f"{header}, parallel units merged\n{merged}")
    (outdir / "drawn").mkdir(exist_ok=True)
    (outdir / "drawn" / f"{cell}.spice").write_text(f"{header}, as drawn\n{text}")


def main(argv):
    outdir = ROOT / "build" / "netlist"
    outdir.mkdir(parents=True, exist_ok=True)
    schematics = [pathlib.Path(a).resolve() for a in argv] or sorted((ROOT / "xschem").glob("*.sch"))
    if not schematics:
        raise SystemExit("netlist: no schematics found")
    for schematic in schematics:
        netlist(schematic, outdir)
    print(f"netlist: {len(schematics)} cells in {outdir.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
