#!/usr/bin/env python3
"""Sweep the ring and its V-to-I over band and vctrl at one corner and print the tuning table."""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import header  # noqa: E402

DECK = """ring tuning point: corner {corner} band {band} vctrl {vctrl:.3f} V
{header}
.include {netlist}/vi.spice
.include {netlist}/ring.spice
.param vctrl={vctrl}

* SUPPLIES
vring vdd_ring 0 {{vdd}}
vaux vdd_aux 0 {{vdd}}

* BIAS: 5 uA into the reference diode
ibias vdd_aux vbn 5u
Nref vbn vbn 0 0 nmos_lvt l=60n nfin=4

* CONTROL AND BAND
vctl vctrl 0 {{vctrl}}
vb0 band0 0 {b0}
vb1 band1 0 {b1}
vb2 band2 0 {b2}

* DEVICE UNDER TEST
xvi vctrl vbn vpr vnr vdd_ring 0 vi
xring vpr vnr band0 band1 band2 out vdd_ring 0 ring
cw_vpr vpr 0 {{cwire}}
cw_vnr vnr 0 {{cwire}}
cw_out out 0 {{cwire}}

* LOAD: first divider cell and corrector input, with their route
cw_route out 0 0.5f
Nlp1 l1 out vdd_aux vdd_aux pmos_lvt l=20n nfin=4
Nln1 l1 out 0 0 nmos_lvt l=20n nfin=4
Nlp2 l2 out vdd_aux vdd_aux pmos_lvt l=20n nfin=4
Nln2 l2 out 0 0 nmos_lvt l=20n nfin=4
cl1 l1 0 1f
cl2 l2 0 1f

* START
.ic v(xring.n1)=0
.option method=trap
.control
tran 1p {tstop}n 0 {tmax}p
wrdata {data} v(out) i(vring)
quit
.endc
.end
"""


def bits(band, vdd):
    return [f"{vdd}" if band >> k & 1 else "0" for k in range(3)]


def measure(data, vdd, settle):
    table = np.loadtxt(data)
    time, vout, current = table[:, 0], table[:, 1], table[:, 3]
    level = vdd / 2
    rising = np.nonzero((vout[:-1] < level) & (vout[1:] >= level))[0]
    edges = time[rising] + (level - vout[rising]) * (time[rising + 1] - time[rising]) / (vout[rising + 1] - vout[rising])
    edges = edges[edges > settle]
    if len(edges) < 5:
        return float("nan"), float("nan"), len(edges)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    window = (time >= edges[0]) & (time <= edges[-1])
    charge = np.trapezoid(-current[window], time[window])
    return 1e-9 / period, charge / (edges[-1] - edges[0]) * 1e6, len(edges)


def run_point(args, corner_header, vdd, band, vctrl):
    rundir = ROOT / "build" / "run" / args.run
    decks = rundir / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    stem = f"{args.tag}_b{band}_v{vctrl * 1000:.0f}"
    deck = decks / f"{stem}.sp"
    data = decks / f"{stem}.dat"
    b0, b1, b2 = bits(band, vdd)
    deck.write_text(DECK.format(corner=args.tag, band=band, vctrl=vctrl, header=corner_header,
                                netlist=ROOT / "build" / "netlist", b0=b0, b1=b1, b2=b2, tstop=args.tstop,
                                tmax=args.tmax, data=data))
    if data.exists():
        data.unlink()
    log = decks / f"{stem}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=rundir, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    if status != 0 or not data.exists():
        return band, vctrl, float("nan"), float("nan"), cpu
    frequency, current, _ = measure(data, vdd, args.settle * 1e-9)
    return band, vctrl, frequency, current, cpu


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("overrides", nargs="*", help="header overrides, name=value")
    parser.add_argument("--bands", default="0-7")
    parser.add_argument("--vctrl", help="comma list of control voltages (default 0.20, mid, vdd-0.20)")
    parser.add_argument("--step", type=float, help="even vctrl step over the window")
    parser.add_argument("--tstop", type=float, default=8)
    parser.add_argument("--settle", type=float, default=2)
    parser.add_argument("--tmax", type=float, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run", default="ring")
    parser.add_argument("--tag")
    parser.add_argument("--csv")
    args = parser.parse_args(argv)

    overrides = dict(item.split("=", 1) for item in args.overrides)
    corner_header = header.header(args.corner, overrides)
    vdd = float(next(line.split("=")[1] for line in corner_header.splitlines() if line.startswith(".param vdd=")))
    args.tag = args.tag or "_".join([args.corner] + [item.replace("=", "") for item in args.overrides])
    low, high = 0.20, round(vdd - 0.20, 4)
    if args.vctrl:
        vctrls = [float(v) for v in args.vctrl.split(",")]
    elif args.step:
        count = int(round((high - low) / args.step))
        vctrls = list(np.round(np.linspace(low, high, count + 1), 4))
    else:
        vctrls = [low, round((low + high) / 2, 4), high]
    bands = []
    for item in args.bands.split(","):
        first, _, last = item.partition("-")
        bands += range(int(first), int(last or first) + 1)

    points = [(band, vctrl) for band in bands for vctrl in vctrls]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: run_point(args, corner_header, vdd, *point), points))

    print(f"corner {args.tag}  vdd {vdd} V")
    print(f"{'band':>4} {'vctrl_v':>8} {'f_ghz':>7} {'i_ua':>7} {'cpu_s':>6}")
    for band, vctrl, frequency, current, cpu in results:
        print(f"{band:>4} {vctrl:>8.3f} {frequency:>7.3f} {current:>7.1f} {cpu:>6.1f}")
    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vctrl_v", "f_ghz", "i_ua"])
            for band, vctrl, frequency, current, _ in results:
                writer.writerow([band, f"{vctrl:.3f}", f"{frequency:.4f}", f"{current:.1f}"])

    table = {(band, vctrl): frequency for band, vctrl, frequency, _, _ in results}
    ends = {band: (table[(band, vctrls[0])], table[(band, vctrls[-1])]) for band in bands}
    print(f"{'band':>4} {'f_low':>7} {'f_high':>7} {'tune_pct':>8} {'overlap_pct':>11}")
    for band in bands:
        f_low, f_high = ends[band]
        overlap = ""
        if band + 1 in ends and band + 1 in bands:
            overlap = f"{(f_high / ends[band + 1][0] - 1) * 100:.1f}"
        print(f"{band:>4} {f_low:>7.3f} {f_high:>7.3f} {(f_high / f_low - 1) * 100:>8.1f} {overlap:>11}")
    print(f"cpu_max_s = {max(r[4] for r in results):.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
