#!/usr/bin/env python3
"""Run the div2 testbench and report frequency, duty of q and qb, and edge skew."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = pathlib.Path(__file__).resolve().parent


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def duty(time, wave, level, start):
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    rises = rises[rises > start]
    if len(rises) < 3:
        raise ValueError("too few edges")
    highs, periods = [], []
    for first, second in zip(rises, rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise ValueError("edges out of order")
        highs.append(fall[0] - first)
        periods.append(second - first)
    return float(np.mean(highs) / np.mean(periods)), float(np.mean(periods)), rises, falls


def measure(rundir, frequency, vdd):
    deck = (BENCH / "div2_tb.spice").read_text()
    deck = re.sub(r"^\.param fclk=\S+", f".param fclk={frequency}", deck, flags=re.M)
    name = f"div2_{frequency}"
    (rundir / f"{name}.spice").write_text(deck.replace("div2_wave.txt", f"{name}_wave.txt"))
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], capture_output=True, text=True, cwd=rundir)
    log = result.stdout + result.stderr
    (rundir / f"{name}.log").write_text(log)
    values = {}
    for key in ("ratio", "fout", "q_rise", "q_fall", "clk_rise", "idd"):
        match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
        values[key] = float(match.group(1)) if match else None
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    values["cpu"] = float(cpu.group(1)) if cpu else None
    data = np.loadtxt(rundir / f"{name}_wave.txt")
    time = data[:, 0]
    start = 12 / float(frequency.replace("g", "e9"))
    values["duty_q"], _, q_rises, q_falls = duty(time, data[:, 3], vdd / 2, start)
    values["duty_qb"], _, qb_rises, qb_falls = duty(time, data[:, 5], vdd / 2, start)
    # pair each q edge with the nearest opposite qb edge
    values["skew_rise"] = float(np.mean([qb_falls[np.argmin(abs(qb_falls - t))] - t for t in q_rises]))
    values["skew_fall"] = float(np.mean([qb_rises[np.argmin(abs(qb_rises - t))] - t for t in q_falls[q_falls > start]]))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="header override, name=value")
    parser.add_argument("--freqs", default="2.0g,3.25g")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "run" / "divider" / "div2"))
    args = parser.parse_args()
    rundir = pathlib.Path(args.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    header = subprocess.run([sys.executable, str(ROOT / "tools" / "header.py"), args.corner, *args.set],
                            capture_output=True, text=True, check=True).stdout
    (rundir / "header.spice").write_text(header)
    vdd = float(re.search(r"\.param vdd=(\S+)", header).group(1))
    subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), str(ROOT / "xschem" / "div2.sch")],
                   check=True, capture_output=True, cwd=ROOT)
    (rundir / "div2.spice").write_text((ROOT / "build" / "netlist" / "div2.spice").read_text())
    failures = 0
    print(f"corner {args.corner} {' '.join(args.set)}")
    print("fin      ratio   fout_MHz  duty_q_%  duty_qb_%  skew_r_ps  skew_f_ps  q_rise_ps  q_fall_ps  clk_rise_ps  power_uW  cpu_s")
    for frequency in args.freqs.split(","):
        try:
            v = measure(rundir, frequency, vdd)
        except (ValueError, OSError) as error:
            print(f"{frequency:<8} fail ({error})")
            failures += 1
            continue
        ok = v["ratio"] is not None and abs(v["ratio"] - 2) < 0.01
        failures += not ok
        print(f"{frequency:<8} {v['ratio']:7.4f} {v['fout'] * 1e-6:9.2f} {v['duty_q'] * 100:9.2f} {v['duty_qb'] * 100:10.2f} "
              f"{v['skew_rise'] * 1e12:10.2f} {v['skew_fall'] * 1e12:10.2f} {v['q_rise'] * 1e12:10.2f} "
              f"{v['q_fall'] * 1e12:10.2f} {v['clk_rise'] * 1e12:12.2f} {-v['idd'] * vdd * 1e6:9.1f} {v['cpu']:6.1f}  "
              f"{'ok' if ok else 'WRONG'}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
