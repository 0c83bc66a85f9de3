"""Two-pass duty trim of the corrector as the logic runs it, and its Monte Carlo."""
import argparse
import json
import math
import pathlib
import sys

import numpy as np

PASS_BITS = 4
MID_CODE = 16
TOP_CODE = 31
DUTY_LIMIT_PCT = 1.5
SEEDS_PER_RUN = (10, 50)


class TrimError(ValueError):
    """An input that gives no trim figure."""


def _check(step_pct, *values):
    if not (math.isfinite(step_pct) and step_pct > 0):
        raise TrimError(f"DAC step {step_pct!r} % is not a positive number")
    for value in values:
        if not math.isfinite(value):
            raise TrimError(f"input {value!r} is not a finite number")


# Every figure is a duty error of the output in percent. A pass sees the half-rate trim clock
# instead of the output, and the clock's own duty error d moves the balance that the comparator
# finds to E = d in the first pass and to E = -d in the second, with the detector phases
# swapped, so the mean of the two codes cancels it.

def error_at(code, untrimmed_pct, step_pct):
    """Output duty error (%) with DAC code `code` loaded: E(D) = u - s (D - 16)."""
    return untrimmed_pct - step_pct * (code - MID_CODE)


def sar_pass(untrimmed_pct, step_pct, balance_pct, offset_pct=0.0):
    """One 4-bit pass: the pass code and whether its end compare asks to go beyond the DAC.

    The comparator asks for a higher code while the error at the trial DAC code 2c lies above
    the pass's balance point, as dcc_trim keeps a bit when cmp_out is 1.
    """
    def up(dac_code):
        return error_at(dac_code, untrimmed_pct, step_pct) > balance_pct + offset_pct

    code = 0
    for bit in reversed(range(PASS_BITS)):
        trial = code | (1 << bit)
        if up(2 * trial):
            code = trial
    top = (1 << PASS_BITS) - 1
    if code == top:
        return code, up(TOP_CODE)
    if code == 0:
        return code, not up(0)
    return code, False


def trim(untrimmed_pct, step_pct, clock_error_pct=0.0, offset_pct=0.0):
    """Both passes and the loaded code, with the residual error it leaves."""
    _check(step_pct, untrimmed_pct, clock_error_pct, offset_pct)
    first, first_beyond = sar_pass(untrimmed_pct, step_pct, clock_error_pct, offset_pct)
    second, second_beyond = sar_pass(untrimmed_pct, step_pct, -clock_error_pct, offset_pct)
    code = first + second + 1
    top = (1 << PASS_BITS) - 1
    return {
        "first": first,
        "second": second,
        "code": code,
        "fail": first_beyond or second_beyond,
        "end_code": first in (0, top) or second in (0, top),
        "residual_pct": error_at(code, untrimmed_pct, step_pct),
    }


def monte_carlo(step_pct, sigma_pct, clock_error_pct, samples=10000, seed=1, offset_sigma_pct=0.0):
    """Trim of normally drawn untrimmed errors, with the clock error of both signs.

    A sample misses when its residual lies outside 50 +-1.5%, when either pass ends at its end
    code, or when the trim asserts fail. Returns the shares and the chance that a run of 10 or 50
    seeds holds at least one miss.
    """
    _check(step_pct, sigma_pct, clock_error_pct, offset_sigma_pct)
    if sigma_pct < 0 or offset_sigma_pct < 0 or samples < 1:
        raise TrimError("sigmas must not be negative and samples must be at least one")
    generator = np.random.default_rng(seed)
    untrimmed = generator.normal(0.0, sigma_pct, samples)
    offsets = generator.normal(0.0, offset_sigma_pct, samples)
    signs = np.where(np.arange(samples) % 2 == 0, 1.0, -1.0)
    results = [trim(u, step_pct, sign * clock_error_pct, offset)
               for u, sign, offset in zip(untrimmed, signs, offsets)]
    residual = np.array([r["residual_pct"] for r in results])
    outside = np.abs(residual) > DUTY_LIMIT_PCT
    end_code = np.array([r["end_code"] for r in results])
    failed = np.array([r["fail"] for r in results])
    miss = outside | end_code | failed
    share = float(np.mean(miss))
    summary = {
        "samples": samples,
        "step_pct": step_pct,
        "sigma_pct": sigma_pct,
        "clock_error_pct": clock_error_pct,
        "offset_sigma_pct": offset_sigma_pct,
        "residual_worst_pct": float(np.max(np.abs(residual))),
        "residual_sigma_pct": float(np.std(residual, ddof=1)) if samples > 1 else 0.0,
        "outside_share": float(np.mean(outside)),
        "end_code_share": float(np.mean(end_code)),
        "fail_share": float(np.mean(failed)),
        "miss_share": share,
    }
    for seeds in SEEDS_PER_RUN:
        summary[f"run_of_{seeds}_miss_chance"] = 1.0 - (1.0 - share) ** seeds
    return summary


def step_from_parameters(path):
    """DAC step (% a code) that the model bench measured at the parameter file's corner."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        step = float(data["dcc"]["dac_step_pct"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimError(f"{path}: no dcc.dac_step_pct ({error})") from error
    _check(step)
    return step, data.get("corner", "unknown")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the corrector's two-pass trim")
    parser.add_argument("--params", required=True, help="model parameter file with dcc.dac_step_pct")
    parser.add_argument("--sigma-pct", type=float, required=True, help="untrimmed duty error, one sigma (%%)")
    parser.add_argument("--clock-error-pct", type=float, default=0.8, help="trim clock duty error (%%)")
    parser.add_argument("--offset-sigma-pct", type=float, default=0.0,
                        help="comparator decision offset referred to duty, one sigma (%%)")
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        step, corner = step_from_parameters(args.params)
        summary = monte_carlo(step, args.sigma_pct, args.clock_error_pct, args.samples, args.seed,
                              args.offset_sigma_pct)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"# corner {corner}, step from {args.params}, seed {args.seed} (model)")
    for key, value in summary.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
