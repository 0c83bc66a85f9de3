#!/usr/bin/env python3
"""Design run: the OTA's slew currents for each mismatch seed, from operating points.

verr can rise no faster than the smaller of two currents over the Miller capacitor: the second-stage
source, and the sink that the stage1 load mirrors from the tail. Where the source is the smaller, a
release with the detectors far apart pulls stage1 and verr down together before verr can rise.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "dcc"))
import corrector  # noqa: E402
import dcc_mismatch  # noqa: E402
import model_figures  # noqa: E402
from revel import ngspice  # noqa: E402

LOW_INPUT_V = 0.15    # detector B with the output duty far above 50%
HIGH_INPUT_V = 0.45   # detector A at the same time
STAGE1_V = 0.15       # stage1 low, its load still saturated
VERR_V = 0.45


def ota_deck(header, netlist, vdd):
    """Sink of the stage1 load with the pair fully switched, then the second-stage source with stage1 off."""
    lines = ["* OTA slew currents"] + model_figures.header_lines(header, netlist) + [
        f"vina ina 0 {LOW_INPUT_V}", f"vinb inb 0 {HIGH_INPUT_V}",
        "ven en 0 {vdd}", "vcal cal 0 0", "vcalb calb 0 {vdd}", "vpreset preset 0 0", "vstrobe strobe 0 0",
        f"vstage1 stage1 0 {STAGE1_V}", f"vverr verr 0 {VERR_V}",
        "xota ina inb en cal calb preset strobe vbp verr stage1 mirror VDD VSS dcc_ota",
        ".control",
        "op", "echo \"sink = $&i(vstage1)\"",
        "alter vstage1 dc = 0",
        "op", "echo \"source = $&i(vverr)\"",
        "rusage all", "echo run completed", "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def slew_figures(sink, source, miller):
    """Slew rates in mV/ns from the currents that ngspice reports through the holding sources.

    A source's current is positive from its positive node through it, so the sink that the OTA draws
    from stage1 reads negative and the current it drives into verr positive.
    """
    sink_a, source_a = -sink, source
    if sink_a <= 0 or source_a <= 0:
        raise model_figures.clock.MeasureError("the held pins carry no slew current")
    return {
        "sink_ua": sink_a * 1e6,
        "source_ua": source_a * 1e6,
        "source_over_sink": source_a / sink_a,
        "rise_mv_ns": min(sink_a, source_a) / miller * 1e-6,
        "fall_mv_ns": sink_a / miller * 1e-6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--sigma", type=float, default=0.015)
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--folder", default=str(ROOT / "build" / "run" / "dcc" / "ota_slew"))
    args = parser.parse_args()

    text = pathlib.Path(args.netlist).read_text()
    header = pathlib.Path(args.header).resolve()
    cfactor = model_figures.parameter(header.read_text(), "cfactor")
    miller = model_figures.miller_capacitance(text, cfactor)
    ratios = []
    cpu = 0.0
    for seed in range(0, args.seeds + 1):
        folder = pathlib.Path(args.folder) / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = text
        if seed:
            cells, _ = dcc_mismatch.with_mismatch(text, corrector.CORRECTOR_CELLS, args.sigma, seed)
        netlist = folder / "cells.spice"
        netlist.write_text(cells)
        log = ngspice.run(ota_deck(header, netlist.resolve(), args.vdd), folder, "ota")
        cpu += ngspice.statistics(log)["cpu_s"]
        figures = slew_figures(model_figures.echoed(log, "sink"), model_figures.echoed(log, "source"), miller)
        if seed:
            ratios.append(figures["source_over_sink"])
        name = f"seed {seed}" if seed else "no mismatch"
        print(f"{name}: sink {figures['sink_ua']:.2f} uA, source {figures['source_ua']:.2f} uA, "
              f"ratio {figures['source_over_sink']:.2f}, rise {figures['rise_mv_ns']:.2f} mV/ns, "
              f"fall {figures['fall_mv_ns']:.2f} mV/ns")
    print(f"ratio_min = {min(ratios):.4g}")
    print(f"ratio_log_sigma = {np.std(np.log(ratios), ddof=1):.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
