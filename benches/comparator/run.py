#!/usr/bin/env python3
"""Run the comparator testbench at several common-mode levels and check every decision."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import common  # noqa: E402
from revel import measure as clock  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
CLOCK_RISES = [1e-9 + 4e-9 * k for k in range(6)]
SIGNS = [1, -1, -1, 1, 1, -1]


def first_crossing(time, wave, level, start, stop):
    found = clock.crossings(*clock.window(time, wave, start, stop), level, "both")
    return found[0] if found.size else None


def measure(rundir, cm, dv, vdd, exchange=0):
    deck = common.bench_deck(BENCH / "comparator_tb.spice", r"^\.param cm=\S+ dv=\S+", f".param cm={cm} dv={dv}")
    # while the inputs are exchanged the logic reads the decision inverted
    deck = deck.replace(".param exchange=0", f".param exchange={exchange}")
    name = f"comparator_cm{cm}_dv{dv}_swap{exchange}"
    log = common.simulate(rundir, name, deck.replace("comparator_wave.txt", f"{name}_wave.txt"))
    data = np.loadtxt(rundir / f"{name}_wave.txt")
    time, clk, out, outp, outn = data[:, 0], data[:, 1], data[:, 3], data[:, 9], data[:, 11]
    rows = []
    for rise, sign in zip(CLOCK_RISES, SIGNS):
        edge = first_crossing(time, clk, vdd / 2, rise - 0.2e-9, rise + 0.5e-9)
        # the latch decision is the first internal output that crosses half supply
        latch = [first_crossing(time, node, vdd / 2, edge, edge + 1.9e-9) for node in (outp, outn)]
        resolved = [t for t in latch if t is not None]
        latch_delay = min(resolved) - edge if resolved else None
        settled = (np.interp(edge + 1.0e-9, time, out) > vdd / 2) != bool(exchange)
        held = (np.interp(edge + 3.9e-9, time, out) > vdd / 2) != bool(exchange)
        change = first_crossing(time, out, vdd / 2, edge, edge + 1.9e-9)
        rows.append(dict(sign=sign, decision=int(settled), held=int(held), latch_delay=latch_delay,
                         out_delay=(change - edge) if change is not None else None,
                         ok=(settled == (sign > 0)) and (held == settled)))
    return rows, common.cpu_seconds(log)


def main():
    parser = common.arguments("divider/comparator")
    parser.add_argument("--cms", default="0.2,0.35,0.5")
    parser.add_argument("--dv", default="2m")
    parser.add_argument("--exchange", type=int, choices=(0, 1), default=0, help="level of swap")
    args, rundir, vdd = common.start(parser, ["dcc_comparator"])
    failures = 0
    print(f"{common.title(args)}  input step +-{args.dv}V differential, swap {args.exchange}")
    print("cm_V  cycle sign decision held  latch_ps  out_ps")
    for cm in args.cms.split(","):
        try:
            rows, cpu = measure(rundir, cm, args.dv, vdd, args.exchange)
        except common.SimulationError as error:
            print(f"{cm:<5} fail ({error})")
            failures += 1
            continue
        for index, row in enumerate(rows):
            failures += not row["ok"]
            latch = f"{row['latch_delay'] * 1e12:8.1f}" if row["latch_delay"] is not None else "    none"
            change = f"{row['out_delay'] * 1e12:7.1f}" if row["out_delay"] is not None else "   hold"
            print(f"{cm:<5} {index:5d} {row['sign']:+4d} {row['decision']:8d} {row['held']:4d} {latch} {change}"
                  f"  {'ok' if row['ok'] else 'WRONG'}")
        print(f"cpu_s {cpu}")
    return common.finish(failures)


if __name__ == "__main__":
    sys.exit(main())
