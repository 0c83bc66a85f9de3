#!/usr/bin/env python3
"""Design run: untrimmed duty error per mismatch seed from operating points of the detectors and the OTA.

The loop nulls detect_a - detect_b at the OTA's own balance voltage, so the duty at mid-code is
I_B / (I_A + I_B) plus that balance voltage over the detector gain. Switch charge and gate skew
are left out, so the transient mismatch run stays the figure of record.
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
from revel import ngspice, views  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--sigma", type=float, default=0.015)
    parser.add_argument("--seeds", type=int, default=50)
    parser.add_argument("--folder", default=str(ROOT / "build" / "run" / "dcc" / "offset"))
    args = parser.parse_args()

    text = views.drawn(pathlib.Path(args.netlist).read_text(), corrector.CORRECTOR_CELLS)
    header = pathlib.Path(args.header).resolve()
    errors, detector_part, ota_part = [], [], []
    cpu = 0.0
    for seed in range(1, args.seeds + 1):
        folder = pathlib.Path(args.folder).resolve() / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        mismatched, _ = dcc_mismatch.with_mismatch(text, corrector.CORRECTOR_CELLS, args.sigma, seed)
        netlist = folder / "cells.spice"
        netlist.write_text(mismatched)

        log = ngspice.run(model_figures.detector_deck(header, netlist, args.vdd), folder, "detector")
        cpu += ngspice.statistics(log)["cpu_s"]
        current_a, current_b = model_figures.detector_currents(log, 16)

        differential = 2e-3
        log = ngspice.run(model_figures.ota_deck(header, netlist, args.vdd, differential), folder, "ota")
        cpu += ngspice.statistics(log)["cpu_s"]
        plus, minus = model_figures.echoed(log, "held_plus"), model_figures.echoed(log, "held_minus")
        slope = (plus - minus) / (2 * differential)
        balance = -(plus + minus) / 2 / slope

        detector_part.append(100.0 * current_b / (current_a + current_b) - 50.0)
        ota_part.append(100.0 * balance / (4 * model_figures.OUTPUT_V))
        errors.append(detector_part[-1] + ota_part[-1])
        print(f"seed {seed}: detectors {detector_part[-1]:+.3f}%, OTA {ota_part[-1]:+.3f}%"
              f" ({balance * 1e3:+.2f} mV), untrimmed {errors[-1]:+.3f}%")
    print(f"detector_sigma_pct = {np.std(detector_part, ddof=1):.4g}")
    print(f"ota_sigma_pct = {np.std(ota_part, ddof=1):.4g}")
    print(f"untrimmed_sigma_pct = {np.std(errors, ddof=1):.4g}")
    print(f"untrimmed_worst_pct = {np.max(np.abs(errors)):.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
