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
# swapped. The comparator's inputs are exchanged in the second pass and its decision inverted,
# so its offset o enters as +o and -o. The load counts the half codes under the mean of the
# two balances, which holds neither d nor o.

def error_at(code, untrimmed_pct, step_pct):
    """Output duty error (%) at DAC value `code`: E(D) = u - s (D - 16). D may hold the half step."""
    return untrimmed_pct - step_pct * (code - MID_CODE)


def trial_dac(code, swapped):
    """DAC value of pass code `code` with the half step: 2c + 0.5 in pass 1, 2c - 0.5 in pass 2."""
    return 2 * code - 0.5 if swapped else 2 * code + 0.5


def sequence(strobe):
    """The compares of dcc_trim in order, and what it loads.

    strobe(dac_value, swapped) answers one compare with True when the code must rise. It is
    called for the discarded strobe as well, whose answer is ignored. Pass 1 counts its
    thresholds 0.5, 2.5 .. 30.5 under its balance (the SAR gives those from 2.5, one more
    compare the one at 0.5) and pass 2 its thresholds 1.5 .. 29.5. A pass that ends on code 15
    compares at DAC 31.5 and one that ends on code 0 at DAC 0, and fails when its balance lies
    beyond.
    """
    strobe(trial_dac(1 << (PASS_BITS - 1), False), False)
    compares = 1
    passes = []
    top = (1 << PASS_BITS) - 1
    for swapped in (False, True):
        code = 0
        for bit in reversed(range(PASS_BITS)):
            trial = code | (1 << bit)
            compares += 1
            if strobe(trial_dac(trial, swapped), swapped):
                code = trial
        half = int(not swapped and code != 0)
        end, beyond = False, False
        if code == top:
            compares += 1
            end, beyond = True, strobe(TOP_CODE + 0.5, swapped)
        elif code == 0 and not swapped:
            compares += 1
            if strobe(0.5, swapped):
                half = 1
            else:
                compares += 1
                end, beyond = True, not strobe(0, swapped)
        elif code == 0:
            compares += 1
            end, beyond = True, not strobe(0, swapped)
        passes.append((code, half, end, beyond))
    (first, half, first_end, first_beyond), (second, _, second_end, second_beyond) = passes
    return {
        "first": first,
        "second": second,
        "code": first + half + second,
        "fail": first_beyond or second_beyond,
        "end_code": first_end or second_end,
        "compares": compares,
    }


def trim(untrimmed_pct, step_pct, clock_error_pct=0.0, offset_pct=0.0):
    """Both passes and the loaded code, with the residual error it leaves.

    The comparator asks for a higher code while the error at the trial DAC value lies above the
    pass's balance point.
    """
    _check(step_pct, untrimmed_pct, clock_error_pct, offset_pct)

    def strobe(dac_value, swapped):
        balance = -(clock_error_pct + offset_pct) if swapped else clock_error_pct + offset_pct
        return error_at(dac_value, untrimmed_pct, step_pct) > balance

    result = sequence(strobe)
    result["residual_pct"] = error_at(result["code"], untrimmed_pct, step_pct)
    return result


def monte_carlo(step_pct, sigma_pct, clock_error_pct, samples=10000, seed=1, offset_sigma_pct=0.0):
    """Trim of normally drawn untrimmed errors, with the clock error of both signs.

    A sample misses when its residual lies outside 50 +-1.5%, when either pass ends with an end
    compare, or when the trim asserts fail. Returns the shares and the chance that a run of 10 or 50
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
                        help="comparator offset referred to duty, one sigma (%%)")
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
