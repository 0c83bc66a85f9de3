"""Features of a loop's phase-error response and the difference between two responses."""
import math

import numpy as np

SETTLE_SHARE = 0.05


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


def features(times, errors, settle_share=SETTLE_SHARE):
    """Peak, first zero crossing, overshoot and settling of one phase-error response.

    The peak is the largest error of either sign. The first zero crossing is where the error
    first passes through zero after the peak (linearly interpolated). The overshoot is the
    largest error of the opposite sign after that crossing, as a percentage of the peak. The
    settling time is the first time after which the error stays within settle_share of the
    peak, or None when the record ends outside that band. Times run from the first sample.
    """
    times, errors = _record(times, errors)
    peak_index = int(np.argmax(np.abs(errors)))
    peak = errors[peak_index]
    if peak == 0:
        raise ResponseError("the response has no error to follow")
    sign = math.copysign(1.0, peak)
    after = sign * errors[peak_index:]
    below = np.nonzero(after <= 0)[0]
    if below.size == 0:
        raise ResponseError("the error never crosses zero after its peak")
    index = peak_index + int(below[0])
    v0, v1 = sign * errors[index - 1], sign * errors[index]
    crossing = times[index - 1] + v0 / (v0 - v1) * (times[index] - times[index - 1])
    overshoot = 100.0 * max(0.0, float(np.max(-sign * errors[index:]))) / abs(peak)
    outside = np.nonzero(np.abs(errors) > settle_share * abs(peak))[0]
    settle = None if outside[-1] == errors.size - 1 else float(times[outside[-1] + 1])
    return {"peak_s": float(peak), "peak_time_s": float(times[peak_index]), "zero_crossing_s": float(crossing),
            "overshoot_pct": overshoot, "settle_s": settle}


def differences(reference, candidate):
    """Differences (%) of candidate's features from reference's.

    Times differ as a share of the reference's time; the overshoot differs in percentage
    points of the peak. Settling is compared only when both records reach it.
    """
    result = {
        "zero_crossing": 100.0 * abs(candidate["zero_crossing_s"] - reference["zero_crossing_s"])
        / reference["zero_crossing_s"],
        "overshoot": abs(candidate["overshoot_pct"] - reference["overshoot_pct"]),
    }
    if reference["settle_s"] is not None and candidate["settle_s"] is not None:
        result["settle"] = 100.0 * abs(candidate["settle_s"] - reference["settle_s"]) / reference["settle_s"]
    return result


def worst(differences_pct):
    """The largest difference and its name."""
    if not differences_pct:
        raise ResponseError("no difference to judge")
    name = max(differences_pct, key=lambda key: differences_pct[key])
    return differences_pct[name], name
