"""The two views of a leaf netlist: merged parallel units for nominal runs, drawn units for mismatch runs."""
import pathlib
import re

from revel import junction

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAWN = ROOT / "build" / "netlist" / "drawn"

JUNCTION_FIELDS = ("asej", "adej", "psej", "pdej")
FIELD = re.compile(r"^(?P<key>[A-Za-z_]\w*)=(?P<value>\S+)$")


class ViewError(ValueError):
    """A netlist line or block that the views can't read."""


def parse_device(line):
    """Name, nodes, model and the ordered key=value fields of a transistor line."""
    match = junction.DEVICE.match(line.strip())
    if not match:
        raise ViewError(f"not a transistor line: {line.strip()!r}")
    fields = []
    for word in match.group("rest").split():
        found = FIELD.match(word)
        if not found:
            raise ViewError(f"garbled field {word!r} in {line.strip()!r}")
        fields.append((found.group("key").lower(), found.group("value")))
    keys = [key for key, _ in fields]
    if len(set(keys)) != len(keys):
        raise ViewError(f"repeated field in {line.strip()!r}")
    missing = [key for key in JUNCTION_FIELDS if key not in keys]
    if missing:
        raise ViewError(f"device has no {', '.join(missing)}: {line.strip()!r}")
    if "delvtrand" in keys:
        raise ViewError(f"a device with its own delvtrand is no unit to merge: {line.strip()!r}")
    return match.group("name"), tuple(match.group("nodes").split()), match.group("model"), fields


def number(text):
    try:
        return float(text)
    except ValueError:
        raise ViewError(f"{text!r} is not a number") from None


def merge_block(lines):
    """The device lines of one subcircuit with parallel identical units joined into one device each.

    Units are identical when their four nodes, model and every field but nf and the junction fields
    agree. The joined device keeps the first unit's name and place, with nf the sum of the units' nf
    and each junction field the sum of theirs, because BSIM-CMG scales the channel by NF x NFIN and
    takes the junction fields as the device's totals.
    """
    groups = {}
    order = []
    for index, line in enumerate(lines):
        if not line[:1] in ("n", "N"):
            order.append(("line", line))
            continue
        name, nodes, model, fields = parse_device(line)
        others = tuple((key, value) for key, value in fields if key not in JUNCTION_FIELDS + ("nf",))
        key = (nodes, model, others)
        if key not in groups:
            groups[key] = {"name": name, "units": []}
            order.append(("group", key))
        groups[key]["units"].append(dict(fields))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        nodes, model, others = item
        units = group["units"]
        if len(units) == 1:
            fields = [f"{key}={value}" for key, value in others]
            if "nf" in units[0]:
                fields.append(f"nf={units[0]['nf']}")
            fields += [f"{key}={units[0][key]}" for key in JUNCTION_FIELDS]
        else:
            fingers = sum(int(number(unit.get("nf", "1"))) for unit in units)
            fields = [f"{key}={value}" for key, value in others] + [f"nf={fingers}"]
            fields += [f"{key}={sum(number(unit[key]) for unit in units):.6g}" for key in JUNCTION_FIELDS]
        out.append(f"{group['name']} {' '.join(nodes)} {model} {' '.join(fields)}")
    return out


def merge(text):
    """Netlist text with the units of every subcircuit merged; lines outside devices are kept as they are."""
    out, block, inside = [], [], False
    for line in text.splitlines():
        head = line.strip().lower()
        if head.startswith(".subckt"):
            if inside:
                raise ViewError("a .subckt inside a .subckt")
            inside, block = True, []
            out.append(line)
        elif head.startswith(".ends"):
            if not inside:
                raise ViewError(".ends with no .subckt")
            out += merge_block(block)
            out.append(line)
            inside = False
        elif inside:
            block.append(line)
        else:
            out.append(line)
    if inside:
        raise ViewError("a .subckt with no .ends")
    return "\n".join(out) + "\n"


def subcircuits(text):
    """{name: block text} of every .subckt in text, from its .subckt line to its .ends line."""
    return {found.group(1): found.group(0)
            for found in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", text)}


def drawn(text, cells, folder=DRAWN):
    """Netlist text with the named cells' merged subcircuits replaced by their drawn view.

    The mismatch benches draw one delvtrand for each unit from this text. A named cell whose drawn
    view is missing, or that the text does not hold, is an error.
    """
    blocks = subcircuits(text)
    for cell in cells:
        if cell not in blocks:
            raise ViewError(f"the netlist holds no .subckt {cell}")
        path = pathlib.Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise ViewError(f"no drawn view {path} (make netlist writes it)")
        found = subcircuits(path.read_text()).get(cell)
        if found is None:
            raise ViewError(f"{path} holds no .subckt {cell}")
        text = text.replace(blocks[cell], found)
    return text
