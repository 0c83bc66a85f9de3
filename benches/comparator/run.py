#!/usr/bin/env python3
"""Run the comparator testbench at several common-mode levels and check every decision."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent
CLOCK_RISES = [1e-9 + 4e-9 * k for k in range(6)]
SIGNS = [1, -1, -1, 1, 1, -1]


def first_crossing(time, wave, level, start, stop):
    window = (time >= start) & (time <= stop)
    t, w = time[window], wave[window]
    above = w > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        return None
    i = index[0]
    return t[i] + (level - w[i]) / (w[i + 1] - w[i]) * (t[i + 1] - t[i])


def measure(rundir, cm, dv, vdd):
    deck = (BENCH / "comparator_tb.spice").read_text()
    deck = re.sub(r"^\.param cm=\S+ dv=\S+", f".param cm={cm} dv={dv}", deck, flags=re.M)
    name = f"comparator_cm{cm}_dv{dv}"
    (rundir / f"{name}.spice").write_text(deck.replace("comparator_wave.txt", f"{name}_wave.txt"))
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], capture_output=True, text=True, cwd=rundir)
    log = result.stdout + result.stderr
    (rundir / f"{name}.log").write_text(log)
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    data = np.loadtxt(rundir / f"{name}_wave.txt")
    time, clk, out, outp, outn = data[:, 0], data[:, 1], data[:, 3], data[:, 9], data[:, 11]
    rows = []
    for rise, sign in zip(CLOCK_RISES, SIGNS):
        edge = first_crossing(time, clk, vdd / 2, rise - 0.2e-9, rise + 0.5e-9)
        # the latch decision is the first internal output that crosses half supply
        latch = [first_crossing(time, node, vdd / 2, edge, edge + 1.9e-9) for node in (outp, outn)]
        resolved = [t for t in latch if t is not None]
        latch_delay = min(resolved) - edge if resolved else None
        settled = np.interp(edge + 1.0e-9, time, out) > vdd / 2
        held = np.interp(edge + 3.9e-9, time, out) > vdd / 2
        change = first_crossing(time, out, vdd / 2, edge, edge + 1.9e-9)
        rows.append(dict(sign=sign, decision=int(settled), held=int(held), latch_delay=latch_delay,
                         out_delay=(change - edge) if change is not None else None,
                         ok=(settled == (sign > 0)) and (held == settled)))
    return rows, float(cpu.group(1)) if cpu else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="header override, name=value")
    parser.add_argument("--cms", default="0.2,0.35,0.5")
    parser.add_argument("--dv", default="2m")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "divider" / "comparator"))
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    header = subprocess.run([sys.executable, str(ROOT / "tools" / "header.py"), args.corner, *args.set],
                            capture_output=True, text=True, check=True).stdout
    (rundir / "header.spice").write_text(header)
    vdd = float(re.search(r"\.param vdd=(\S+)", header).group(1))
    subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), str(ROOT / "xschem" / "dcc_comparator.sch")],
                   check=True, capture_output=True, cwd=ROOT)
    (rundir / "dcc_comparator.spice").write_text((ROOT / "build" / "netlist" / "dcc_comparator.spice").read_text())
    failures = 0
    print(f"corner {args.corner} {' '.join(args.set)}  input step +-{args.dv}V differential")
    print("cm_V  cycle sign decision held  latch_ps  out_ps")
    for cm in args.cms.split(","):
        rows, cpu = measure(rundir, cm, args.dv, vdd)
        for index, row in enumerate(rows):
            failures += not row["ok"]
            latch = f"{row['latch_delay'] * 1e12:8.1f}" if row["latch_delay"] is not None else "    none"
            change = f"{row['out_delay'] * 1e12:7.1f}" if row["out_delay"] is not None else "   hold"
            print(f"{cm:<5} {index:5d} {row['sign']:+4d} {row['decision']:8d} {row['held']:4d} {latch} {change}"
                  f"  {'ok' if row['ok'] else 'WRONG'}")
        print(f"cpu_s {cpu}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
