"""Delay from the oscillator edge to the feedback edge of the divider chain, for the loop model."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from revel import measure as clock  # noqa: E402
from revel import ngspice  # noqa: E402

RATIO = 8
INPUT_HZ = 3.25e9
OUTPUT_CYCLES = 3
SKIPPED_CYCLES = 1
MAX_STEP_S = 2e-12


def supply(header_text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text)
    if not found:
        raise clock.MeasureError("the corner header sets no vdd")
    return float(found[-1])


def deck(header, netlist, ratio=RATIO, input_hz=INPUT_HZ):
    select = [((ratio - 8) >> k) & 1 for k in range(3)]
    period = 1 / input_hz
    stop = (OUTPUT_CYCLES + SKIPPED_CYCLES) * ratio * period
    lines = [
        f"* divider delay, N = {ratio}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'divider.spice'}",
        "",
        "* SUPPLIES AND SELECT",
        "vsupply VDD 0 {vdd}",
        "vground VSS 0 0",
        *(f"vsel{k} sel{k} 0 {'{vdd}' if bit else 0}" for k, bit in enumerate(select)),
        "",
        "* OSCILLATOR EDGES THROUGH KIT INVERTERS",
        f"vclk src 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
        "xdrva VSS VDD src srcb INVx2_ASAP7_75t_R",
        "xdrvb VSS VDD srcb fin INVx4_ASAP7_75t_R",
        "",
        "* DIVIDER INTO THE PFD",
        "xdiv fin sel0 sel1 sel2 fbclk VDD VSS divider",
        "xpfd refclk fbclk up upb dn dnb VDD VSS pfd",
        "vref refclk 0 0",
        "cw_fin fin 0 {cwire}",
        "cw_fbclk fbclk 0 {cwire}",
        "",
        ".option method=trap",
        ".save v(fin) v(fbclk)",
        f".tran 1p {stop:.6g} 0 {MAX_STEP_S:.4g} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata divider.dat v(fin) v(fbclk)",
        "rusage all",
        "echo run completed",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_delay(time, fin, fbclk, level, ratio, input_hz, skipped=SKIPPED_CYCLES):
    """Mean delay from each rising feedback edge back to the last rising input edge before it.

    The first `skipped` output cycles are left out, because the chain starts from uic.
    The output period must be exactly ratio input periods.
    """
    inputs = clock.crossings(time, fin, level, "rise")
    outputs = clock.crossings(time, fbclk, level, "rise")
    outputs = outputs[outputs > skipped * ratio / input_hz]
    if outputs.size < 3:
        raise clock.MeasureError(f"only {outputs.size} feedback edges after the start-up cycles")
    counts = np.round(np.diff(outputs) * input_hz)
    if np.any(counts != ratio):
        raise clock.MeasureError(f"feedback periods of {sorted(set(counts.astype(int)))} input cycles, not {ratio}")
    position = np.searchsorted(inputs, outputs) - 1
    if np.any(position < 0):
        raise clock.MeasureError("a feedback edge comes before every input edge")
    return float(np.mean(outputs - inputs[position]))


def measure(header, netlist, folder, ratio=RATIO, input_hz=INPUT_HZ):
    """Divider delay (s) at one ratio and input frequency, with the run's statistics."""
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    folder = pathlib.Path(folder)
    vdd = supply(header.read_text())
    (folder / "divider.dat").unlink(missing_ok=True)
    log = ngspice.run(deck(header, netlist, ratio, input_hz), folder, "divider")
    data = clock.read_wrdata(folder / "divider.dat", ["v(fin)", "v(fbclk)"])
    delay = edge_delay(data["time"], data["v(fin)"], data["v(fbclk)"], vdd / 2, ratio, input_hz)
    return {"delay_s": delay, "ratio": ratio, "input_hz": input_hz, **ngspice.statistics(log)}
