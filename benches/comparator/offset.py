#!/usr/bin/env python3
"""Comparator trip point in both swap states, with and without a threshold shift on its input pair."""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import common  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
PERIOD_NS = 2.0
FIRST_RISE_NS = 1.0
SETTLE_NS = 0.7      # input steps this long before each rising clock edge
READ_NS = 0.8        # decision read this long after each rising clock edge
COARSE_MV = (-96.0, 3.0, 65)
FINE_STEP_MV = 0.1
PAIR = ("N4", "N5")
CASES = {"nominal": (0.0, 0.0), "plus": (2.0, -2.0), "minus": (-2.0, 2.0)}   # pair shifts in sigma


def with_shifts(netlist, shifts):
    """Comparator netlist with a delvtrand on each input-pair device."""
    out = []
    for line in netlist.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in shifts and shifts[name]:
            line = f"{line} delvtrand={shifts[name]:.6g}"
        out.append(line)
    return "\n".join(out) + "\n"


def staircase(cm, levels_mv):
    """PWL points of inp and inn, one differential level a clock cycle."""
    plus, minus = [f"0 {cm + levels_mv[0] / 2e3:.7g}"], [f"0 {cm - levels_mv[0] / 2e3:.7g}"]
    for index in range(1, len(levels_mv)):
        change = FIRST_RISE_NS + index * PERIOD_NS - SETTLE_NS
        before, after = levels_mv[index - 1], levels_mv[index]
        plus += [f"{change:.4f}n {cm + before / 2e3:.7g}", f"{change + 0.05:.4f}n {cm + after / 2e3:.7g}"]
        minus += [f"{change:.4f}n {cm - before / 2e3:.7g}", f"{change + 0.05:.4f}n {cm - after / 2e3:.7g}"]
    return " ".join(plus), " ".join(minus)


def decisions(rundir, name, cm, exchange, levels_mv, vdd):
    """Decision the logic reads at each level (the raw output inverted while the inputs are exchanged)."""
    plus, minus = staircase(cm, levels_mv)
    stop = FIRST_RISE_NS + len(levels_mv) * PERIOD_NS
    deck = pathlib.Path(BENCH / "offset_tb.spice").read_text()
    deck = re.sub(r"^\.param cm=\S+ exchange=\S+", f".param cm={cm} exchange={exchange}", deck, flags=re.M)
    deck = deck.replace("STAIRCASE_P", plus).replace("STAIRCASE_N", minus).replace("STOP_TIME", f"{stop:g}n")
    deck = deck.replace("offset_wave.txt", f"{name}_wave.txt")
    log = common.simulate(rundir, name, deck)
    data = np.loadtxt(rundir / f"{name}_wave.txt")
    time, out = data[:, 0], data[:, 3]
    reads = [(FIRST_RISE_NS + index * PERIOD_NS + READ_NS) * 1e-9 for index in range(len(levels_mv))]
    raw = np.interp(reads, time, out) > vdd / 2
    return [int(bit) ^ exchange for bit in raw], common.cpu_seconds(log) or 0.0


def crossing(levels_mv, bits):
    """Level of the single low-to-high step of the decisions, halfway between its two levels."""
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(changes) != 1 or bits[changes[0]] != 1:
        raise common.SimulationError(f"decisions are not one low-to-high step: {''.join(map(str, bits))}")
    index = changes[0]
    return (levels_mv[index - 1] + levels_mv[index]) / 2, index


def trip_point(rundir, name, cm, exchange, vdd):
    start, step, count = COARSE_MV
    coarse = [start + step * index for index in range(count)]
    bits, cpu = decisions(rundir, f"{name}_coarse", cm, exchange, coarse, vdd)
    _, index = crossing(coarse, bits)
    count = int(round(step / FINE_STEP_MV)) + 1
    fine = [coarse[index - 1] + FINE_STEP_MV * k for k in range(count)]
    bits, more = decisions(rundir, f"{name}_fine", cm, exchange, fine, vdd)
    trip, _ = crossing(fine, bits)
    return trip, cpu + more


def main():
    parser = common.arguments("comparator_offset")
    parser.add_argument("--cm", type=float, default=0.25)
    parser.add_argument("--code-mv", type=float, required=True,
                        help="one trim code in mV at the detector outputs at this corner")
    args, rundir, vdd = common.start(parser, ["dcc_comparator"])
    sigma = float(re.search(r"^\.param .*vtsigma=(\S+)", (rundir / "header.spice").read_text(), re.M).group(1))
    netlist = (rundir / "dcc_comparator.spice").read_text()
    failures = 0
    cpu = 0.0
    trips = {}
    print(f"{common.title(args)}  common mode {args.cm} V, pair shifts in units of vtsigma {sigma * 1e3:g} mV")
    print("case      swap  trip_mV")
    for case, (first, second) in CASES.items():
        (rundir / "dcc_comparator.spice").write_text(
            with_shifts(netlist, {PAIR[0]: first * sigma, PAIR[1]: second * sigma}))
        for exchange in (0, 1):
            try:
                trips[case, exchange], seconds = trip_point(rundir, f"{case}_swap{exchange}", args.cm, exchange, vdd)
            except common.SimulationError as error:
                print(f"{case:<9} {exchange:4d}  fail ({error})")
                failures += 1
                continue
            cpu += seconds
            print(f"{case:<9} {exchange:4d}  {trips[case, exchange]:+8.2f}")
    (rundir / "dcc_comparator.spice").write_text(netlist)
    if failures:
        return common.finish(failures)

    limit = args.code_mv / 5
    mean = (trips["nominal", 0] + trips["nominal", 1]) / 2
    print(f"exchange_offset_mv = {mean:.4g}")
    print(f"exchange_limit_mv = {limit:.4g}")
    failures += abs(mean) > limit
    for case in ("plus", "minus"):
        moves = [trips[case, exchange] - trips["nominal", exchange] for exchange in (0, 1)]
        residual = (moves[0] + moves[1]) / 2
        print(f"{case}_move_swap0_mv = {moves[0]:.4g}")
        print(f"{case}_move_swap1_mv = {moves[1]:.4g}")
        print(f"{case}_residual_mv = {residual:.4g}")
        failures += abs(residual) > limit or moves[0] * moves[1] >= 0
    print(f"cpu_s = {cpu:.4g}")
    return common.finish(failures)


if __name__ == "__main__":
    sys.exit(main())
