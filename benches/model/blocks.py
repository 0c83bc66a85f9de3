"""Block measurements that feed the loop model, each taken from its owner's bench."""
import importlib.util
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

STATISTICS = ("accepted_points", "newton_iterations", "cpu_s")


class BlockError(RuntimeError):
    """A block bench that gave no usable figure."""


def load(path, function="measure"):
    """The module at path (from the project root), or None when it is missing or lacks function."""
    path = ROOT / path
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"{path.parent.name}_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module if hasattr(module, function) else None


def supply(header_text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
    if not found:
        raise BlockError("the corner header sets no vdd")
    return float(found[-1])


def temperature(header_text):
    found = re.findall(r"(?im)^\.temp\s+([0-9.eE+-]+)", header_text)
    if not found:
        raise BlockError("the corner header sets no temperature")
    return float(found[-1])


def _owner(path):
    module = load(path)
    if module is None:
        raise BlockError(f"{path} has no measure()")
    return module


# RING

def ring(header, netlist, folder, points=3):
    """Every band at `points` control voltages spread evenly over the ring's own window."""
    tuning = _owner("benches/ring/tuning.py")
    # One ngspice run at a time in this bench.
    if hasattr(tuning, "JOBS"):
        tuning.JOBS = 1
    low, high = tuning.window(supply(pathlib.Path(header).read_text()))
    vctrl = [round(low + (high - low) * k / (points - 1), 4) for k in range(points)]
    return {"source": "benches/ring/tuning.py",
            **tuning.measure(header, netlist, pathlib.Path(folder) / "ring", vctrl=vctrl)}


# PUMP

def pump(header, netlist, folder):
    currents = _owner("benches/cp/currents.py")
    return {"source": "benches/cp/currents.py", **currents.measure(header, netlist, pathlib.Path(folder) / "pump")}


# PFD

def pfd(header, netlist, folder):
    reset = _owner("benches/pfd/reset.py")
    return {"source": "benches/pfd/reset.py", **reset.measure(header, netlist, pathlib.Path(folder) / "pfd")}


# PRESET DRIVER

def preset(header, netlist, folder):
    module = _owner("benches/cp/preset.py")
    return {"source": "benches/cp/preset.py", **module.measure(header, netlist, pathlib.Path(folder) / "preset")}


# CORRECTOR

def corrector(header, netlist, folder):
    """DAC step and settling of the corrector, or None while its owner's function is not there."""
    module = load("benches/dcc/model_figures.py")
    if module is None:
        return None
    return {"source": "benches/dcc/model_figures.py",
            **module.measure(header, netlist, pathlib.Path(folder) / "dcc")}


# DIVIDER

def divider(header, netlist, folder):
    module = _owner("benches/divider/delay.py")
    folder = pathlib.Path(folder) / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    return {"source": "benches/divider/delay.py", **module.measure(header, netlist, folder)}


# LOOP FILTER

def _value(expression, parameters):
    """Value of a SPICE expression such as {8k*rfactor}, with the corner's parameters."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = expression.strip().strip("{}'")

    def number(match):
        return repr(float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0))

    text = re.sub(r"(?i)(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![a-z])", number, text)
    for name, value in parameters.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", text):
        raise BlockError(f"cannot evaluate {expression!r}")
    return float(eval(text, {"__builtins__": {}}))  # only digits and arithmetic remain


def loop_filter(header, netlist):
    """R1, C1 and C2 of the loop_filter subcircuit at the corner's rfactor and cfactor."""
    header_text = pathlib.Path(header).read_text()
    parameters = {name: float(value) for name, value in
                  re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", header_text)}
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+loop_filter\b(.*?)^\.ends", text)
    if not body:
        raise BlockError("the netlist has no loop_filter subcircuit")
    values = {}
    for name, key in (("R1", "r1_ohm"), ("C1", "c1_f"), ("C2", "c2_f")):
        found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\{{[^}}]*\}}|\S+)", body.group(1))
        if not found:
            raise BlockError(f"loop_filter has no {name}")
        values[key] = _value(found.group(1), parameters)
    return values
