#!/usr/bin/env python3
"""Run the divider testbench for every ratio and input frequency and tabulate the results."""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent


def stage(rundir, corner, overrides):
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    header = subprocess.run([sys.executable, str(ROOT / "tools" / "header.py"), corner, *overrides],
                            capture_output=True, text=True, check=True).stdout
    (rundir / "header.spice").write_text(header)
    subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), str(ROOT / "xschem" / "div23.sch")],
                   check=True, capture_output=True, cwd=ROOT)
    (rundir / "div23.spice").write_text((ROOT / "build" / "netlist" / "div23.spice").read_text())
    (rundir / "divider.spice").write_text((ROOT / "spice" / "divider.spice").read_text())


def measure(rundir, ratio, frequency):
    deck = (BENCH / "divider_tb.spice").read_text()
    deck = re.sub(r"^\.param nratio=\S+ fclk=\S+", f".param nratio={ratio} fclk={frequency}", deck, flags=re.M)
    name = f"divider_n{ratio}_{frequency}"
    (rundir / f"{name}.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], capture_output=True, text=True, cwd=rundir)
    log = result.stdout + result.stderr
    (rundir / f"{name}.log").write_text(log)
    values = {}
    for key in ("ratio", "fout", "edge_rise", "edge_fall", "fb_high", "idd"):
        match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
        values[key] = float(match.group(1)) if match else None
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    values["cpu"] = float(cpu.group(1)) if cpu else None
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="header override, name=value")
    parser.add_argument("--ratios", default="8,9,10,11,12,13")
    parser.add_argument("--freqs", default="2.0g,3.25g")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "divider"))
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir)
    stage(rundir, args.corner, args.set)
    failures = 0
    print(f"corner {args.corner} {' '.join(args.set)}")
    print("N   fin      ratio    fout_MHz  fin_rise_ps fin_fall_ps  fb_high_ps  power_uW  cpu_s")
    for frequency in args.freqs.split(","):
        for ratio in (int(r) for r in args.ratios.split(",")):
            v = measure(rundir, ratio, frequency)
            ok = v["ratio"] is not None and abs(v["ratio"] - ratio) < 0.01
            failures += not ok
            def show(x, scale, fmt):
                return format(x * scale, fmt) if x is not None else "fail"
            print(f"{ratio:<3} {frequency:<8} {show(v['ratio'], 1, '8.4f')} {show(v['fout'], 1e-6, '9.2f')} "
                  f"{show(v['edge_rise'], 1e12, '11.1f')} {show(v['edge_fall'], 1e12, '11.1f')} "
                  f"{show(v['fb_high'], 1e12, '11.1f')} {show(v['idd'], -0.7e6, '9.1f')} "
                  f"{v['cpu'] if v['cpu'] is not None else 'fail':>6}  {'ok' if ok else 'WRONG'}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
