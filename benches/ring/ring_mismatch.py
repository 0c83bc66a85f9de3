#!/usr/bin/env python3
"""Ring range ends under device mismatch: band 7 at the top of the window and band 0 at its foot."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches" / "spur"))

import tuning  # noqa: E402
from revel import ngspice, views  # noqa: E402
from spur import with_mismatch  # noqa: E402

SEEDS = range(1, 11)
# Band 7's top end is lowest at ss and band 0's foot highest at ff, so each of those corners runs
# only its own end; any other corner runs both.
ENDS_AT = {"ss": ("high",), "ff": ("low",)}
MISMATCH_CELLS = ("bias", "vi", "ring")
JOBS = 2
HIGH_BAND = 7
LOW_BAND = 0
COST_KEYS = ("accepted_points", "newton_iterations", "cpu_s", "retries")

# RUN LENGTH
# A seed's run is limited from the nominal frequency divided by SEED_SPREAD, so a slow seed still
# holds its cycles on the first run, and its largest step is sized from the nominal frequency
# times SEED_SPREAD. The nominal runs start from these guesses, at the shortest step.
NOMINAL_GUESS_HZ = {HIGH_BAND: 2.0e9, LOW_BAND: 0.6e9}
SEED_SPREAD = 1.25


class MismatchError(RuntimeError):
    """A mismatch run that can't give its figure."""


def vtsigma(header_text):
    value = os.environ.get("SIGNOFF_VTSIGMA")
    if value is not None:
        return float(value)
    found = re.findall(r"(?im)^\.param\s+vtsigma\s*=\s*([0-9.eE+-]+)\s*$", header_text)
    if not found:
        raise MismatchError("neither SIGNOFF_VTSIGMA nor the corner header gives vtsigma")
    return float(found[-1])


def ends(header, netlist, folder, vdd, guesses, which, bounds=None):
    """Band 7 at the window's top and band 0 at its foot (as which asks) for one netlist, with the run totals."""
    folder.mkdir(parents=True, exist_ok=True)
    low, high = tuning.window(vdd)
    bias_log = ngspice.run(tuning.bias_deck(header, netlist, [low, high]), folder / "bias", "bias")
    bias_low, bias_high = tuning.bias_points(bias_log, 2)
    totals = dict.fromkeys(COST_KEYS, 0.0)
    for key, value in ngspice.statistics(bias_log).items():
        totals[key] += value
    found = {}
    points = {"high": (HIGH_BAND, high, bias_high), "low": (LOW_BAND, low, bias_low)}
    for band, vctrl, bias in (points[end] for end in which):
        (frequency, _), cost = tuning.run_point(header, netlist, folder, band, vctrl, vdd, bias, None,
                                                guesses[band], (bounds or {}).get(band))
        found[band] = frequency
        for key in COST_KEYS:
            totals[key] += cost[key]
    return found, totals


def seed_run(header, netlist_text, folder, vdd, sigma, seed, guesses, which, bounds):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(with_mismatch(netlist_text, seed, sigma, MISMATCH_CELLS))
    return ends(header, netlist, folder, vdd, guesses, which, bounds)


def environment(args):
    if args.corner:
        from ring_bench import standalone

        folder = ROOT / "build" / "run" / "ring_mismatch" / "_".join([args.corner, *(s.replace("=", "") for s in args.set)])
        header, netlist = standalone(args.corner, args.set, folder)
        return pathlib.Path(header), pathlib.Path(netlist), folder, args.corner
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise SystemExit("ring_mismatch: run through signoff (SIGNOFF_HEADER and SIGNOFF_NETLIST unset) or give --corner")
    return (pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")),
            os.environ.get("SIGNOFF_CORNER", ""))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="design run outside signoff at this corner of the limits file")
    parser.add_argument("--set", action="append", default=[], help="header override for a design run, name=value")
    args = parser.parse_args()
    header, netlist, folder, corner = environment(args)
    which = ENDS_AT.get(corner, ("high", "low"))
    header_text = header.read_text()
    vdd = tuning.supply(header_text)
    sigma = vtsigma(header_text)
    # The seeds draw one delvtrand for each unit, so they run on the drawn view of the cells.
    netlist_text = views.drawn(netlist.read_text(), MISMATCH_CELLS)
    for cell in MISMATCH_CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist_text):
            raise MismatchError(f"the netlist holds no subcircuit {cell}")

    # NOMINAL
    nominal, total = ends(header, netlist, folder / "nominal", vdd, NOMINAL_GUESS_HZ, which)

    # SEEDS
    guesses = {band: frequency / SEED_SPREAD for band, frequency in nominal.items()}
    bounds = {band: frequency * SEED_SPREAD for band, frequency in nominal.items()}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {seed: pool.submit(seed_run, header, netlist_text, folder / f"seed{seed}", vdd, sigma, seed, guesses,
                                  which, bounds)
                for seed in SEEDS}
        results = {seed: job.result() for seed, job in jobs.items()}
    for _, cost in results.values():
        for key in COST_KEYS:
            total[key] += cost[key]

    # FIGURES
    print(f"# vdd {vdd} V, {tuning.temperature(header_text):g} C, vtsigma {sigma * 1e3:g} mV on every transistor of "
          f"{', '.join(MISMATCH_CELLS)}")
    for end, band, worst, target in (("high", HIGH_BAND, min, 3.25e9), ("low", LOW_BAND, max, 2.0e9)):
        if end not in which:
            continue
        found = np.array([results[seed][0][band] for seed in SEEDS])
        print("# seeds " + " ".join(f"{seed}:{frequency / 1e9:.4f}" for seed, frequency in zip(SEEDS, found)))
        spread = np.std(np.log(found), ddof=1)
        margin = abs(math.log(nominal[band] / target))
        print(f"f_{end}_nominal_ghz = {nominal[band] / 1e9:.4f}")
        print(f"f_{end}_worst_ghz = {worst(found) / 1e9:.4f}")
        print(f"sigma_ln_f_{end}_pct = {spread * 100:.3f}")
        print(f"# band {band}'s nominal end lies {margin * 100:.2f}% from {target / 1e9:g} GHz, "
              f"{margin / spread:.2f} sigma of the seeds")
    print(f"# runs repeated at a shorter time step: {total['retries']:.0f}")
    print(f"accepted_points = {total['accepted_points']:.0f}")
    print(f"newton_iterations = {total['newton_iterations']:.0f}")
    print(f"cpu_s = {total['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
