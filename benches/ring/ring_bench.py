#!/usr/bin/env python3
"""Ring range and band overlap at one corner: every band at both ends of the control-voltage window."""
import argparse
import csv
import math
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "tools"))

import tuning  # noqa: E402

TARGET_HZ = 3.25e9


def standalone(corner, overrides, folder):
    """Header and cell netlist for a design run outside signoff, written into folder."""
    import header as corner_header

    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header.header(corner, dict(item.split("=", 1) for item in overrides)))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in tuning.LOADS))
    return header, netlist


def write_table(path, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_ghz", "i_ua"])
        for band, curve in result["freq_hz"].items():
            for vctrl, frequency, current in zip(result["vctrl"], curve, result["current_a"][band]):
                writer.writerow([band, f"{vctrl:.4f}", f"{frequency / 1e9:.5f}", f"{current * 1e6:.2f}"])


def target_band(result, ends, target_hz):
    """Band that holds target_hz with the largest end margin, and its gain there (Hz/V)."""
    found = []
    for band, (f_low, f_high) in ends.items():
        if f_low <= target_hz <= f_high:
            margin = min(math.log(target_hz / f_low), math.log(f_high / target_hz))
            found.append((margin, band))
    if not found:
        return None, math.nan
    _, band = max(found)
    return band, tuning.kvco(result["vctrl"], result["freq_hz"][band], target_hz)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside signoff at this corner of the limits file")
    parser.add_argument("--set", action="append", default=[], help="header override for a design run, name=value")
    parser.add_argument("--points", type=int, default=2, help="control voltages over the window (2: its ends)")
    parser.add_argument("--table", help="also write the tuning table to this CSV file")
    args = parser.parse_args()

    if args.corner:
        folder = ROOT / "build" / "run" / "ring" / "_".join([args.corner, *(s.replace("=", "") for s in args.set)])
        header, netlist = standalone(args.corner, args.set, folder)
    else:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist):
            raise SystemExit("ring_bench: run through signoff (SIGNOFF_HEADER and SIGNOFF_NETLIST unset) or give --corner")
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if args.points < 2:
        raise SystemExit("ring_bench: --points must be 2 or more")

    vdd = tuning.supply(pathlib.Path(header).read_text())
    low, high = tuning.window(vdd)
    vctrls = [round(float(v), 4) for v in np.linspace(low, high, args.points)]
    result = tuning.measure(header, netlist, folder, bands=tuning.BANDS, vctrl=vctrls)
    if args.table:
        write_table(args.table, result)

    # BAND TABLE
    ends = tuning.band_ends(result)
    print(f"# vdd {vdd} V, {result['temp']:g} C, control-voltage window {low} to {high} V")
    print(f"# {'band':>4} {'f_low_ghz':>9} {'f_high_ghz':>10} {'tune_pct':>8} {'i_low_ua':>8} {'i_high_ua':>9}")
    for band, (f_low, f_high) in ends.items():
        currents = result["current_a"][band]
        print(f"# {band:>4} {f_low / 1e9:>9.4f} {f_high / 1e9:>10.4f} {(f_high / f_low - 1) * 100:>8.1f} "
              f"{currents[0] * 1e6:>8.1f} {currents[-1] * 1e6:>9.1f}")

    # STEPS
    steps = tuning.steps(ends)
    for band, ratio, overlap in steps:
        print(f"step{band}{band + 1}_ratio = {ratio:.4f}")
        print(f"overlap{band}{band + 1}_pct = {overlap:.2f}")

    # FIGURES
    band, gain = target_band(result, ends, TARGET_HZ)
    ratios = [ratio for _, ratio, _ in steps]
    print(f"f_low_ghz = {ends[0][0] / 1e9:.4f}")
    print(f"f_high_ghz = {ends[7][1] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(overlap for _, _, overlap in steps):.2f}")
    print(f"tune_min_pct = {min((f_high / f_low - 1) * 100 for f_low, f_high in ends.values()):.2f}")
    print(f"step_ratio_spread = {max(ratios) / min(ratios):.4f}")
    if band is None:
        print("# no band holds 3.25 GHz")
    else:
        print(f"# 3.25 GHz sits in band {band}")
        print(f"kvco_3g25_ghz_per_v = {gain / 1e9:.3f}")
    print(f"# runs repeated at a shorter time step: {result['retries']}")
    print(f"accepted_points = {result['accepted_points']:.0f}")
    print(f"newton_iterations = {result['newton_iterations']:.0f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
