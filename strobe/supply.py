"""Supply step measurements"""

import numpy as np

from strobe.measure import MeasurementError


class SupplyError(MeasurementError):
    pass


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise SupplyError(f"{name} holds no edge")
    if not np.all(np.isfinite(edges)):
        raise SupplyError(f"{name} holds a non-finite edge")
    if np.any(np.diff(edges) <= 0):
        raise SupplyError(f"{name} edges do not rise in time")
    return edges


def _series(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise SupplyError(f"{times.size} times and {values.size} values do not make a series")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SupplyError("the series holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise SupplyError("the series times do not rise")
    return times, values


def output_errors(ref_edges, clock_edges, n):
    """Each reference edge and the error of its clock edge, clock late positive.

    The first reference edge that has clock edges on both sides takes its nearest clock edge, and each later one
    the clock edge n edges on from its predecessor's. Counting rather than taking the nearest edge follows an
    error of more than half a clock period. A counted edge more than half a reference period from its reference
    edge means the clock did not run n edges a reference cycle, and fails.
    """
    ref_edges = _edges(ref_edges, "the reference")
    clock_edges = _edges(clock_edges, "the clock")
    if int(n) != n or n < 1:
        raise SupplyError(f"the division {n} is not a positive whole number")
    n = int(n)
    if ref_edges.size < 2:
        raise SupplyError("one reference edge gives no reference period")
    half_period = 0.5 * float(np.median(np.diff(ref_edges)))

    # pair the first reference edge inside the clock record
    inside = np.flatnonzero((ref_edges > clock_edges[0]) & (ref_edges < clock_edges[-1]))
    if inside.size == 0:
        raise SupplyError("no reference edge lies inside the clock record")
    first = inside[0]
    nearest = int(np.argmin(np.abs(clock_edges - ref_edges[first])))

    # count n clock edges a reference cycle
    indices = nearest + n * np.arange(ref_edges.size - first)
    kept = indices < clock_edges.size
    times = ref_edges[first:][kept]
    errors = clock_edges[indices[kept]] - times
    lost = np.flatnonzero(np.abs(errors) > half_period)
    if lost.size:
        raise SupplyError(f"the clock edge counted for the reference edge at {times[lost[0]]:.6g} s lies "
                          f"{errors[lost[0]]:.4g} s from it, so the clock did not run {n} edges a reference cycle")
    return times, errors


def cycle_means(t, v, edges):
    """Mean of v over each interval between successive edges, timed at the interval's end."""
    t, v = _series(t, v)
    edges = _edges(edges, "the reference")
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if edges.size < 2:
        raise SupplyError("fewer than two reference edges lie inside the record")
    means = []
    for start, stop in zip(edges, edges[1:]):
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        samples = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
        means.append(float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start)))
    return edges[1:], np.array(means)


def excursion(times, values, step_time, pre_window):
    """Mean and spread of the values over pre_window before the step, and the largest move from that mean after it.

    Returns the mean, the spread (largest distance from the mean before the step), the signed peak move and the
    time of the peak after the step.
    """
    times, values = _series(times, values)
    if pre_window <= 0:
        raise SupplyError("the window before the step must be positive")
    before = (times >= step_time - pre_window) & (times < step_time)
    after = times >= step_time
    if np.count_nonzero(before) < 2:
        raise SupplyError(f"{np.count_nonzero(before)} values lie in the {pre_window:.4g} s before the step, "
                          "at least 2 needed")
    if times[0] > step_time - pre_window:
        raise SupplyError("the record starts inside the window before the step")
    if not np.any(after):
        raise SupplyError("no value lies after the step")
    mean = float(np.mean(values[before]))
    spread = float(np.max(np.abs(values[before] - mean)))
    moves = values[after] - mean
    peak = int(np.argmax(np.abs(moves)))
    return {"mean": mean, "spread": spread, "peak": float(moves[peak]),
            "peak_time": float(times[after][peak] - step_time)}


def settling_time(times, values, step_time, reference, band):
    """Time after the step from which every value stays within band of reference, None when the last lies outside."""
    times, values = _series(times, values)
    if band <= 0:
        raise SupplyError("the settling band must be positive")
    after = times >= step_time
    if not np.any(after):
        raise SupplyError("no value lies after the step")
    outside = np.flatnonzero(np.abs(values[after] - reference) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(after) - 1:
        return None
    return float(times[after][outside[-1] + 1] - step_time)


def final_value(times, values, tail):
    """Mean of the values over the last tail of the record, and their largest distance from it."""
    times, values = _series(times, values)
    if tail <= 0:
        raise SupplyError("the tail must be positive")
    last = times >= times[-1] - tail
    if times[0] >= times[-1] - tail or np.count_nonzero(last) < 2:
        raise SupplyError(f"the record is too short for a tail of {tail:.4g} s")
    mean = float(np.mean(values[last]))
    return mean, float(np.max(np.abs(values[last] - mean)))


def worst(peaks):
    """Name and signed value of the largest peak by size among named peaks."""
    if not peaks:
        raise SupplyError("no peak to compare")
    values = {name: float(value) for name, value in peaks.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise SupplyError("a peak is not finite")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]
