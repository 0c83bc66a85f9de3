#!/usr/bin/env python3
"""Run the divider testbench for every ratio and input frequency and tabulate the results."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import common  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
KEYS = ("ratio", "fout", "edge_rise", "edge_fall", "fb_high", "idd")


def measure(rundir, ratio, frequency):
    deck = common.bench_deck(BENCH / "divider_tb.spice", r"^\.param nratio=\S+ fclk=\S+",
                             f".param nratio={ratio} fclk={frequency}")
    try:
        log = common.simulate(rundir, f"divider_n{ratio}_{frequency}", deck)
    except common.SimulationError:
        return dict.fromkeys((*KEYS, "cpu"))
    values = common.measures(log, KEYS)
    values["cpu"] = common.cpu_seconds(log)
    return values


def main():
    parser = common.arguments("divider")
    parser.add_argument("--ratios", default="8,9,10,11,12,13")
    parser.add_argument("--freqs", default="2.0g,3.25g")
    args, rundir, vdd = common.start(parser, ["div23"], ["spice/divider.spice"])
    failures = 0
    print(common.title(args))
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
                  f"{show(v['fb_high'], 1e12, '11.1f')} {show(v['idd'], -vdd * 1e6, '9.1f')} "
                  f"{v['cpu'] if v['cpu'] is not None else 'fail':>6}  {'ok' if ok else 'WRONG'}")
    return common.finish(failures)


if __name__ == "__main__":
    sys.exit(main())
