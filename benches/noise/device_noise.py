"""Drain current noise of chosen devices at the bias points of a cycle, from .noise."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from revel import ngspice  # noqa: E402

# ANALYSIS
# Sparse, because KLU breaks .noise. Ten points a decade from 1 kHz to 20 GHz cover the
# integration band's offsets and the carrier.
FREQUENCY_START_HZ = 1e3
FREQUENCY_STOP_HZ = 20e9
POINTS_PER_DECADE = 10
FLICKER = "1overf"


class NoiseError(RuntimeError):
    """A noise run that can't give a device's spectrum."""


def subcircuit_devices(netlist_text, name):
    """Transistor lines of one subcircuit: {instance: (drain, gate, source, bulk, model, parameters)}."""
    lines = netlist_text.replace("\n+", " ").splitlines()
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            continue
        if words[0].lower().startswith(".ends"):
            if inside:
                break
            continue
        if inside and words[0][0] in "NnMm" and len(words) >= 6:
            devices[words[0]] = (*words[1:6], " ".join(words[6:]))
    if not devices:
        raise NoiseError(f"no transistors in subcircuit {name}")
    return devices


def deck(header, copies):
    """One .noise run over isolated copies of devices, each at its own terminal voltages.

    Every copy's drain is held by its own source, and a chain of unit current-controlled sources
    sums the drain currents into one output, so ngspice's contribution of each copy is its drain
    current noise in A^2/Hz.
    """
    lines = ["* device noise at bias points", f".include {header}", ""]
    previous = "0"
    for index, copy in enumerate(copies):
        drain, gate, source, bulk = (copy["voltages"][key] for key in ("d", "g", "s", "b"))
        stimulus = " ac 1" if index == 0 else ""
        lines += [
            f"vd{index} d{index} 0 dc {drain:.6g}{stimulus}",
            f"vg{index} g{index} 0 dc {gate:.6g}",
            f"vs{index} s{index} 0 dc {source:.6g}",
            f"vb{index} b{index} 0 dc {bulk:.6g}",
            f"N{copy['label']} d{index} g{index} s{index} b{index} {copy['model']} {copy['parameters']}",
            f"h{index} o{index} {previous} vd{index} 1",
        ]
        previous = f"o{index}"
    lines += ["", *noise_lines(f"v({previous})", "vd0")]
    return "\n".join(lines) + "\n"


def noise_lines(output, source, stop_hz=FREQUENCY_STOP_HZ):
    """Sparse-solver .noise of output against source, written as ASCII noise.raw, and the deck's end."""
    return [
        ".option sparse",
        ".control",
        "set sqrnoise",
        f"noise {output} {source} dec {POINTS_PER_DECADE} {FREQUENCY_START_HZ:g} {stop_hz:g} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write noise.raw",
        "rusage all",
        "echo run completed",
        "quit",
        ".endc",
        ".end",
    ]


def spectra(raw, labels):
    """Flicker and remaining (white) drain noise of each copy, A^2/Hz over the run's frequencies."""
    frequency = raw.get("frequency")
    if frequency is None:
        raise NoiseError("the noise run wrote no frequency vector")
    result = {"frequency": frequency.real}
    for label in labels:
        prefix = f"onoise_n{label}".lower()
        total = raw.get(prefix)
        if total is None:
            raise NoiseError(f"no noise contribution of copy {label}")
        flicker = raw.get(f"{prefix}_{FLICKER}")
        if flicker is None:
            raise NoiseError(f"copy {label} has no flicker contribution")
        total, flicker = total.real, flicker.real
        if not (np.all(np.isfinite(total)) and np.all(total >= 0)):
            raise NoiseError(f"copy {label}: noise that is not finite and positive")
        result[label] = {"flicker": flicker, "white": np.clip(total - flicker, 0.0, None)}
    return result


def run(header, copies, folder):
    """Run the noise deck over copies and return their spectra."""
    labels = [copy["label"] for copy in copies]
    if len(set(labels)) != len(labels) or not all(re.fullmatch(r"[a-z0-9_]+", label) for label in labels):
        raise NoiseError("copy labels must be distinct lower-case words")
    folder = pathlib.Path(folder)
    (folder / "noise.raw").unlink(missing_ok=True)
    log = ngspice.run(deck(header, copies), folder, "noise")
    raw = ngspice.read_raw(folder / "noise.raw")
    return spectra(raw, labels), log
