"""Clock measurements on simulated waveforms: crossings, frequency, duty, phase error and lock."""
import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A waveform or data file that can't give the asked figure."""


# INPUT CHECKS

def _as_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasureError("time and value must be 1-D arrays of the same length")
    if time.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


def _as_edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges must be a 1-D finite array")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges must increase strictly")
    return edges


# CROSSINGS

def crossings(time, value, level, edge="rise"):
    """Times where the trace crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    time, value = _as_trace(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, value, start=None, stop=None):
    """The part of a trace between start and stop."""
    time, value = _as_trace(time, value)
    keep = np.ones(time.size, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasureError("window holds fewer than two points")
    return time[keep], value[keep]


def mean(time, value):
    """Time average of a trace, by the trapezoid rule.

    The simulator's steps are short at clock edges and long between them, so a plain mean of
    the samples weights the edges; this weights each sample by the time it stands for.
    """
    time, value = _as_trace(time, value)
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2) / (time[-1] - time[0]))


# FREQUENCY AND DUTY

def frequency(time, value, level, cycles=None):
    """Mean frequency over whole cycles between rising crossings (the last `cycles` if given)."""
    rises = crossings(time, value, level, "rise")
    if cycles is not None:
        rises = rises[-(cycles + 1):]
    if rises.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty(time, value, level, polarity="high", cycles=None):
    """Share of each period spent high (or low), in percent, averaged over whole cycles.

    Each cycle runs from one rising crossing to the next, so a train of either polarity is
    measured on its own edges.
    """
    if polarity not in ("high", "low"):
        raise MeasureError(f"polarity must be high or low, not {polarity!r}")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("fewer than one whole cycle")
    start, stop = rises[:-1], rises[1:]
    if cycles is not None:
        start, stop = start[-cycles:], stop[-cycles:]
    position = np.searchsorted(falls, start, side="right")
    if np.any(position >= falls.size):
        raise MeasureError("a cycle has no falling crossing")
    fall = falls[position]
    if np.any(fall >= stop):
        raise MeasureError("a cycle has no falling crossing before the next rise")
    high = np.sum(fall - start)
    period = np.sum(stop - start)
    share = 100.0 * high / period
    return share if polarity == "high" else 100.0 - share


# PHASE AND LOCK

def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge's time less the reference edge's.

    Positive means that feedback lags. Reference edges further than half a reference period
    from every feedback edge are returned as NaN.
    """
    reference = _as_edges(reference, "reference")
    feedback = _as_edges(feedback, "feedback")
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("need two reference edges and one feedback edge")
    half = 0.5 * np.median(np.diff(reference))
    position = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 \
        else np.zeros(reference.size, dtype=int)
    before = feedback[np.maximum(position - 1, 0)]
    after = feedback[position]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    error[np.abs(error) > half] = np.nan
    return error


def slips(reference, feedback):
    """For each reference cycle, whether it holds other than exactly one feedback edge.

    A cycle runs from half a period before its reference edge to half a period after it.
    """
    reference = _as_edges(reference, "reference")
    feedback = _as_edges(feedback, "feedback")
    if reference.size < 2:
        raise MeasureError("need two reference edges")
    half = 0.5 * np.median(np.diff(reference))
    low = np.searchsorted(feedback, reference - half)
    high = np.searchsorted(feedback, reference + half)
    return (high - low) != 1


def lock(reference, feedback, tolerance=20e-12, cycles=10):
    """Lock over the last `cycles` reference cycles, and when it was reached.

    Locked means that every one of the last cycles holds exactly one feedback edge whose phase
    error is within tolerance. The lock time is the first reference edge from which that holds
    up to the end; it is None when the loop is not locked.
    """
    if cycles < 1:
        raise MeasureError("cycles must be at least one")
    reference = _as_edges(reference, "reference")
    if reference.size < cycles:
        raise MeasureError(f"fewer than {cycles} reference edges")
    error = phase_errors(reference, feedback)
    good = ~slips(reference, feedback) & (np.abs(np.nan_to_num(error, nan=math.inf)) <= tolerance)
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    held = reference.size - first
    locked = held >= cycles
    return {
        "locked": bool(locked),
        "lock_time": float(reference[first]) if locked else None,
        "held_cycles": int(held),
        "phase_error": float(error[-1]),
        "worst_error": float(np.nanmax(np.abs(error[-cycles:]))) if np.any(np.isfinite(error[-cycles:]))
        else math.inf,
    }


# WORST CASES

def worst(values, against=None):
    """The value furthest from `against` (or the largest, when against is None), with its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst needs a non-empty finite list")
    score = values if against is None else np.abs(values - against)
    index = int(np.argmax(score))
    return float(values[index]), index


# NGSPICE DATA FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by `names`, with 'time' too. A missing file, a header that
    lacks a name, a short row or a value that is not a number raises MeasureError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path}: first line is not a vector header")
        columns = {name.lower(): index for index, name in enumerate(header)}
        missing = [name for name in names if name.lower() not in columns]
        if missing:
            raise MeasureError(f"{path}: no vector {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns and two rows or more")
    result = {"time": data[:, 0]}
    for name in names:
        result[name] = data[:, columns[name.lower()]]
    _as_trace(result["time"], result["time"])
    return result
