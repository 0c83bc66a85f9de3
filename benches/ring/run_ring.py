#!/usr/bin/env python3
"""Sweep vi and ring over band and vctrl at one corner and print the tuning table and range figures."""
import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCH = pathlib.Path(__file__).resolve().parent / "ring.sp"
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
from revel import measure as clock  # noqa: E402


def point_deck(template, corner_header, band, vctrl, data, tstop, tmax):
    bits = " ".join(f"bit{k}={band >> k & 1}" for k in range(3))
    netlist = ROOT / "build" / "netlist"
    lines = []
    for line in template.splitlines():
        if line.startswith(".include header.spice"):
            lines.append(corner_header.rstrip())
        elif line.startswith(".include ../../netlist/"):
            lines.append(f".include {netlist / line.rsplit('/', 1)[1]}")
        elif line.startswith(".param vctrl="):
            lines.append(f".param vctrl={vctrl} {bits}")
        elif line.startswith("tran "):
            lines.append(f"tran 1p {tstop}n 0 {tmax}p")
        elif line.startswith("wrdata "):
            lines += ["set wr_singlescale", "set wr_vecnames", re.sub(r"^wrdata \S+", f"wrdata {data}", line),
                      "rusage all"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def measure(data, vdd, settle):
    """Frequency (GHz), supply current (uA) and duty (%) of out over whole cycles after settle."""
    table = clock.read_wrdata(data, ["v(out)", "i(vring)"])
    time, vout, current = table["time"], table["v(out)"], table["i(vring)"]
    level = vdd / 2
    rising = clock.crossings(time, vout, level, "rise")
    cycles = np.count_nonzero(rising > settle) - 1
    if cycles < 4:
        return math.nan, math.nan, math.nan
    rising = rising[-(cycles + 1):]
    window = (time >= rising[0]) & (time <= rising[-1])
    charge = np.trapezoid(-current[window], time[window])
    try:
        duty = clock.duty(time, vout, level, cycles=cycles)
    except clock.MeasureError:
        duty = math.nan
    return 1e-9 * clock.frequency(time, vout, level, cycles), charge / (rising[-1] - rising[0]) * 1e6, duty


def run_point(args, template, corner_header, vdd, band, vctrl):
    decks = ROOT / "build" / "run" / args.run / "decks"
    stem = f"{args.tag}_b{band}_v{vctrl * 1000:.0f}"
    data = decks / f"{stem}.dat"
    data.unlink(missing_ok=True)
    try:
        log = common.simulate(decks, stem, point_deck(template, corner_header, band, vctrl, data, args.tstop,
                                                       args.tmax))
    except common.SimulationError:
        return band, vctrl, math.nan, math.nan, math.nan, math.nan
    return (band, vctrl, *measure(data, vdd, args.settle * 1e-9), common.cpu_seconds(log))


def crossing(vctrls, frequencies, target):
    """vctrl and slope (GHz/V) where one band's curve reaches target, or None."""
    for k in range(len(vctrls) - 1):
        f_a, f_b = frequencies[k], frequencies[k + 1]
        if f_a <= target <= f_b and f_b > f_a:
            slope = (f_b - f_a) / (vctrls[k + 1] - vctrls[k])
            return vctrls[k] + (target - f_a) / slope, slope
    return None


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("overrides", nargs="*", help="header overrides, name=value")
    parser.add_argument("--bands", default="0-7")
    parser.add_argument("--vctrl", help="comma list of control voltages (default 0.20, mid, vdd-0.20)")
    parser.add_argument("--step", type=float, help="even vctrl step over the window")
    parser.add_argument("--targets", default="2.0,3.25", help="frequencies (GHz) to locate in the bands")
    parser.add_argument("--tstop", type=float, default=7)
    parser.add_argument("--settle", type=float, default=1.5)
    parser.add_argument("--tmax", type=float, default=2)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", default="ring")
    parser.add_argument("--tag")
    parser.add_argument("--csv")
    args = parser.parse_args(argv)

    corner_header = common.corner_header(args.corner, args.overrides)
    vdd = common.supply(corner_header)
    args.tag = args.tag or "_".join([args.corner] + [item.replace("=", "") for item in args.overrides])
    low, high = 0.20, round(vdd - 0.20, 4)
    if args.vctrl:
        vctrls = [float(v) for v in args.vctrl.split(",")]
    elif args.step:
        count = int(round((high - low) / args.step))
        vctrls = [round(float(v), 4) for v in np.linspace(low, high, count + 1)]
    else:
        vctrls = [low, round((low + high) / 2, 4), high]
    bands = []
    for item in args.bands.split(","):
        first, _, last = item.partition("-")
        bands += range(int(first), int(last or first) + 1)

    # NETLIST
    common.netlist(["ring", "vi"])

    # SWEEP
    template = BENCH.read_text()
    points = [(band, vctrl) for band in bands for vctrl in vctrls]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(args, template, corner_header, vdd, *point), points))

    print(f"corner {args.tag}, vdd {vdd} V, vctrl window {low} to {high} V")
    print(f"{'band':>4} {'vctrl_v':>8} {'f_ghz':>7} {'i_ua':>7} {'duty':>6} {'cpu_s':>6}")
    for band, vctrl, frequency, current, duty, cpu in results:
        print(f"{band:>4} {vctrl:>8.3f} {frequency:>7.3f} {current:>7.1f} {duty:>6.1f} {cpu:>6.1f}")
    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vctrl_v", "f_ghz"])
            for band, vctrl, frequency, *_ in results:
                writer.writerow([band, f"{vctrl:.3f}", f"{frequency:.4f}"])

    # BAND ENDS
    table = {(band, vctrl): (frequency, current) for band, vctrl, frequency, current, _, _ in results}
    ends = {band: (table[(band, vctrls[0])][0], table[(band, vctrls[-1])][0]) for band in bands}
    print(f"{'band':>4} {'f_low':>7} {'f_high':>7} {'tune_pct':>8} {'step':>6} {'overlap_pct':>11}")
    overlaps, tunes = [], []
    for band in bands:
        f_low, f_high = ends[band]
        tunes.append((f_high / f_low - 1) * 100)
        step = overlap = ""
        if band + 1 in ends:
            step = f"{ends[band + 1][0] / f_low:.3f}"
            overlaps.append((f_high / ends[band + 1][0] - 1) * 100)
            overlap = f"{overlaps[-1]:.1f}"
        print(f"{band:>4} {f_low:>7.3f} {f_high:>7.3f} {tunes[-1]:>8.1f} {step:>6} {overlap:>11}")

    # TARGETS
    for target in (float(t) for t in args.targets.split(",")):
        found = []
        for band in bands:
            curve = [table[(band, v)] for v in vctrls]
            hit = crossing(vctrls, [f for f, _ in curve], target)
            if hit:
                f_low, f_high = ends[band]
                margin = min(math.log(target / f_low), math.log(f_high / target))
                current = np.interp(hit[0], vctrls, [i for _, i in curve])
                found.append((margin, band, hit[0], hit[1], current))
        for margin, band, vctrl, slope, current in sorted(found, reverse=True):
            print(f"target {target:.3f} GHz: band {band} at vctrl {vctrl:.3f} V, kvco {slope:.2f} GHz/V, "
                  f"supply {current:.0f} uA, {margin * 100:.1f}% inside")
        if not found:
            print(f"target {target:.3f} GHz: no band holds it")

    # FIGURES
    if bands[0] == 0 and bands[-1] == 7:
        print(f"f_low_ghz = {ends[0][0]:.4f}")
        print(f"f_high_ghz = {ends[7][1]:.4f}")
    if overlaps:
        print(f"overlap_min_pct = {min(overlaps):.2f}")
    print(f"tune_min_pct = {min(tunes):.2f}")
    print(f"cpu_max_s = {max(r[5] for r in results):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
