"""Cycle-by-cycle duty of a clock and the time it takes to settle into a band."""
import numpy as np

from revel import measure


def cycle_duties(time, value, level):
    """Start time and high share (percent) of every whole cycle, rising crossing to rising crossing."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if rises.size < 2 or falls.size < 1:
        raise measure.MeasureError("fewer than one whole cycle")
    start, stop = rises[:-1], rises[1:]
    position = np.searchsorted(falls, start, side="right")
    if np.any(position >= falls.size) or np.any(falls[np.minimum(position, falls.size - 1)] >= stop):
        raise measure.MeasureError("a cycle has no falling crossing before the next rise")
    fall = falls[position]
    return start, 100.0 * (fall - start) / (stop - start)


def settle_time(starts, duties, origin, target, tolerance):
    """Time from origin to the start of the first cycle after which every cycle stays within the band.

    A train whose last cycle is still outside the band has not settled, which is an error.
    """
    starts = np.asarray(starts, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if starts.ndim != 1 or starts.size != duties.size or starts.size == 0:
        raise measure.MeasureError("starts and duties must be equal, non-empty 1-D lists")
    outside = np.nonzero(np.abs(duties - target) > tolerance)[0]
    if outside.size and outside[-1] == duties.size - 1:
        raise measure.MeasureError("the last cycle is still outside the band")
    first = outside[-1] + 1 if outside.size else 0
    return max(starts[first] - origin, 0.0)


def window_duty(time, value, level, swing):
    """Duty over a window in percent, where a clock held at one rail counts as 0 or 100%.

    A window with no whole cycle must stay within 10% of the swing of one rail, else it is an error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if measure.crossings(time, value, level, "rise").size >= 2:
        return measure.duty(time, value, level)
    if np.all(value > 0.9 * swing):
        return 100.0
    if np.all(value < 0.1 * swing):
        return 0.0
    raise measure.MeasureError("no whole cycle, and the clock is not held at a rail")
