#!/usr/bin/env python3
"""Run the div2 testbench and report frequency, duty of q and qb, and edge skew."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import common  # noqa: E402
from revel import measure as clock  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent


def edges(time, wave, level, start):
    """Duty (%) over the whole cycles after start, with every rising and falling crossing."""
    rises = clock.crossings(time, wave, level, "rise")
    falls = clock.crossings(time, wave, level, "fall")
    cycles = np.count_nonzero(rises > start) - 1
    if cycles < 2:
        raise ValueError("too few edges")
    return clock.duty(time, wave, level, cycles=cycles), rises[rises > start], falls


def measure(rundir, frequency, vdd):
    deck = common.bench_deck(BENCH / "div2_tb.spice", r"^\.param fclk=\S+", f".param fclk={frequency}")
    name = f"div2_{frequency}"
    log = common.simulate(rundir, name, deck.replace("div2_wave.txt", f"{name}_wave.txt"))
    values = common.measures(log, ("ratio", "fout", "q_rise", "q_fall", "clk_rise", "idd"))
    if None in values.values():
        raise ValueError("a .meas result failed")
    values["cpu"] = common.cpu_seconds(log)
    data = np.loadtxt(rundir / f"{name}_wave.txt")
    time = data[:, 0]
    start = 12 / float(frequency.replace("g", "e9"))
    values["duty_q"], q_rises, q_falls = edges(time, data[:, 3], vdd / 2, start)
    values["duty_qb"], qb_rises, qb_falls = edges(time, data[:, 5], vdd / 2, start)

    # pair each q edge with the nearest opposite qb edge
    values["skew_rise"] = float(np.mean([qb_falls[np.argmin(abs(qb_falls - t))] - t for t in q_rises]))
    values["skew_fall"] = float(np.mean([qb_rises[np.argmin(abs(qb_rises - t))] - t for t in q_falls[q_falls > start]]))
    return values


def main():
    parser = common.arguments("divider/div2")
    parser.add_argument("--freqs", default="2.0g,3.25g")
    args, rundir, vdd = common.start(parser, ["div2"])
    failures = 0
    print(common.title(args))
    print("fin      ratio   fout_MHz  duty_q_%  duty_qb_%  skew_r_ps  skew_f_ps  q_rise_ps  q_fall_ps  clk_rise_ps  power_uW  cpu_s")
    for frequency in args.freqs.split(","):
        try:
            v = measure(rundir, frequency, vdd)
        except (ValueError, OSError, common.SimulationError) as error:
            print(f"{frequency:<8} fail ({error})")
            failures += 1
            continue
        ok = abs(v["ratio"] - 2) < 0.01
        failures += not ok
        print(f"{frequency:<8} {v['ratio']:7.4f} {v['fout'] * 1e-6:9.2f} {v['duty_q']:9.2f} {v['duty_qb']:10.2f} "
              f"{v['skew_rise'] * 1e12:10.2f} {v['skew_fall'] * 1e12:10.2f} {v['q_rise'] * 1e12:10.2f} "
              f"{v['q_fall'] * 1e12:10.2f} {v['clk_rise'] * 1e12:12.2f} {-v['idd'] * vdd * 1e6:9.1f} {v['cpu']:6.1f}  "
              f"{'ok' if ok else 'WRONG'}")
    return common.finish(failures)


if __name__ == "__main__":
    sys.exit(main())
