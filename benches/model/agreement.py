"""Features of a loop's phase-error response and the difference between two responses."""
import math

import numpy as np

SETTLE_SHARE = 0.05
RECOVERY_SHARE = 0.5


class ResponseError(ValueError):
    """A phase-error record that can't give the asked feature."""


def _record(times, errors):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or errors.shape != times.shape or times.size < 4:
        raise ResponseError("times and errors must be 1-D and of equal length, four or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ResponseError("the record holds a missing (NaN) or infinite value")
    if np.any(np.diff(times) <= 0):
        raise ResponseError("times must increase strictly")
    return times - times[0], errors


def _first_at_or_below(times, values, level, start):
    """First time from index start at which values fall to level, linearly interpolated, or None."""
    below = np.nonzero(values[start:] <= level)[0]
    if below.size == 0:
        return None, None
    index = start + int(below[0])
    if index == 0:
        return float(times[0]), index
    v0, v1 = values[index - 1], values[index]
    return float(times[index - 1] + (v0 - level) / (v0 - v1) * (times[index] - times[index - 1])), index


def features(times, errors, settle_share=SETTLE_SHARE, recovery_share=RECOVERY_SHARE):
    """Peak, recovery, first zero crossing, overshoot and settling of one phase-error response.

    The peak is the largest error of either sign, and the recovery the time after it at which the
    error has fallen to recovery_share of it. A phase step peaks at once, a frequency step
    later. The first zero crossing is where the error first passes through zero after the peak,
    and the overshoot the largest error of the opposite sign after that crossing, as a percentage
    of the peak. The settling time is the first time after which the error stays within
    settle_share of the peak. Recovery, crossing, overshoot and settling are None when the record
    ends before them. Times run from the first sample, and end_s is the last sample's time.
    """
    times, errors = _record(times, errors)
    peak_index = int(np.argmax(np.abs(errors)))
    peak = errors[peak_index]
    if peak == 0:
        raise ResponseError("the response has no error to follow")
    sign = math.copysign(1.0, peak)
    signed = sign * errors
    recovery, _ = _first_at_or_below(times, signed, recovery_share * abs(peak), peak_index)
    crossing, index = _first_at_or_below(times, signed, 0.0, peak_index)
    overshoot = None
    if crossing is not None:
        overshoot = 100.0 * max(0.0, float(np.max(-signed[index:]))) / abs(peak)
    outside = np.nonzero(np.abs(errors) > settle_share * abs(peak))[0]
    settle = None if outside[-1] == errors.size - 1 else float(times[outside[-1] + 1])
    return {"peak_s": float(peak), "peak_time_s": float(times[peak_index]), "recovery_s": recovery,
            "zero_crossing_s": crossing, "overshoot_pct": overshoot, "settle_s": settle,
            "end_s": float(times[-1])}


def _time_difference(reference, candidate, reference_end, candidate_end):
    """Difference (%) of two feature times as a share of the reference's.

    A time that the record ends before counts as that record's end, which makes the figure a
    lower bound of the true difference. None when neither record reaches the feature.
    """
    if reference is None and candidate is None:
        return None
    if reference is None:
        return 100.0 * max(0.0, reference_end - candidate) / reference_end
    if candidate is None:
        return 100.0 * max(0.0, candidate_end - reference) / reference
    return 100.0 * abs(candidate - reference) / reference


def differences(reference, candidate):
    """Differences (%) of candidate's features from reference's.

    The peak differs as a share of the reference's peak, its sign included, and times as a
    share of the reference's time (see _time_difference). The overshoot differs in percentage
    points of the peak, and only where both records cross zero.
    """
    result = {"peak": 100.0 * abs(candidate["peak_s"] - reference["peak_s"]) / abs(reference["peak_s"])}
    for name in ("recovery", "zero_crossing", "settle"):
        found = _time_difference(reference[f"{name}_s"], candidate[f"{name}_s"], reference["end_s"],
                                 candidate["end_s"])
        if found is not None:
            result[name] = found
    if reference["overshoot_pct"] is not None and candidate["overshoot_pct"] is not None:
        result["overshoot"] = abs(candidate["overshoot_pct"] - reference["overshoot_pct"])
    return result


def worst(differences_pct):
    """The largest difference and its name."""
    if not differences_pct:
        raise ResponseError("no difference to judge")
    name = max(differences_pct, key=lambda key: differences_pct[key])
    return differences_pct[name], name
