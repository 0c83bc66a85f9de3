"""Cell netlist for runs outside signoff: the project's leaf netlists and the kit cells they need."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT_LIBRARY = pathlib.Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp")


class CellError(RuntimeError):
    """A cell that has no netlist."""


def kit_cell(name, library=KIT_LIBRARY):
    """One kit cell and its parasitic subcircuits, with M devices renamed N for the OSDI model.

    The library carries layout coordinates after '$' and a W on every device, which BSIM-CMG
    does not take, so both are dropped.
    """
    text = library.read_text()
    wanted = re.compile(rf"(?i)^\.subckt\s+(PM_{re.escape(name)}%\S+|{re.escape(name)})\s")
    lines, keep = [], False
    for line in text.splitlines():
        if wanted.match(line):
            keep = True
        if keep:
            line = re.sub(r"\s\$\S*", "", line)
            if re.match(r"(?i)^m\S*\s", line):
                line = "N" + line[1:]
                line = re.sub(r"(?i)\sW=\S+", "", line)
            if line.strip() != "+":
                lines.append(line)
        if keep and re.match(r"(?i)^\.ends", line):
            keep = False
    if not any(re.match(rf"(?i)^\.subckt\s+{re.escape(name)}\s", line) for line in lines):
        raise CellError(f"the kit library has no cell {name}")
    return "\n".join(lines) + "\n"


def write(path, leaves, kit=()):
    """Write the leaf netlists from build/netlist and the named kit cells into one file."""
    parts = []
    for leaf in leaves:
        source = ROOT / "build" / "netlist" / f"{leaf}.spice"
        if not source.is_file():
            raise CellError(f"no netlist {source} (run make netlist)")
        parts.append(source.read_text())
    parts += [kit_cell(name) for name in kit]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path
