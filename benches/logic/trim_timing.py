"""Trim of the logic bench's comparator in time, at several TRIM_SETTLE_CYCLES, without the simulator."""
import argparse
import resource
import sys
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(ROOT)]
import plant  # noqa: E402
from revel import trim  # noqa: E402

PERIOD_NS = 4.0


def run_trim(comparator, settle_cycles):
    """dcc_trim's compares on the comparator, one refclk edge at a time; returns trim.sequence's result."""
    edge = 0
    comparator.observe(0.0, 16.0, 0, 0, 0)

    def strobe(dac_value, swapped):
        nonlocal edge
        for _ in range(settle_cycles):
            edge += 1
            comparator.observe(edge * PERIOD_NS, dac_value, int(swapped), 1, 0)
        edge += 1
        decision = comparator.observe(edge * PERIOD_NS, dac_value, int(swapped), 1, 1)
        # the logic reads cmp_out inverted in the swapped pass
        return decision != swapped

    result = trim.sequence(strobe)
    comparator.observe((edge + 1) * PERIOD_NS, float(result["code"]), 0, 0, 0)
    return result


def half_code_distance(value):
    return abs(value - 0.5 - round(value - 0.5))


def sweep(settle_cycles, clock_errors):
    """Wrong loads over every code and half code; returns (cases, wrong, largest margin of a wrong one)."""
    cases = wrong = 0
    margin = 0.0
    for clock_error in clock_errors:
        for half_codes in range(63):
            balance = half_codes / 2
            first, second = balance + clock_error, balance - clock_error
            if min(first, second) < 0.05 or max(first, second) > 31.45:
                continue
            for tie_up in (True, False):
                comparator = plant.Comparator(imbalance_codes=balance, clock_error_codes=clock_error, tie_up=tie_up)
                result = run_trim(comparator, settle_cycles)
                cases += 1
                if result["fail"] or abs(result["code"] - balance) > 0.5:
                    wrong += 1
                    margin = max(margin, min(half_code_distance(first), half_code_distance(second)))
    return cases, wrong, margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=int, action="append", help="TRIM_SETTLE_CYCLES (repeatable)")
    parser.add_argument("--clock-step", type=float, default=0.05, help="step of the trim clock error (codes)")
    parser.add_argument("--clock-max", type=float, default=1.5, help="largest trim clock error (codes)")
    parser.add_argument("--detector-tau-ns", type=float, default=plant.DETECTOR_TAU_NS)
    args = parser.parse_args(argv)
    if args.clock_step <= 0 or args.clock_max < 0 or args.detector_tau_ns <= 0:
        parser.error("the clock step and the time constant must be positive")

    plant.DETECTOR_TAU_NS = args.detector_tau_ns
    steps = int(round(args.clock_max / args.clock_step))
    clock_errors = [index * args.clock_step for index in range(steps + 1)]
    print(f"# detector time constant {args.detector_tau_ns:g} ns, clock error 0 to {args.clock_max:g} codes "
          f"in steps of {args.clock_step:g} (model of the logic bench)")
    for settle in args.settle or [10]:
        cases, wrong, margin = sweep(settle, clock_errors)
        print(f"settle {settle}: cases = {cases}, wrong = {wrong}, largest_wrong_margin_codes = {margin:.2f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
