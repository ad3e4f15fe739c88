"""Waveform measurements."""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


class NotSettled(MeasurementError):
    def __init__(self, message, spread=None, final=None):
        super().__init__(message)
        self.spread = spread
        self.final = final


EDGES = ("rise", "fall")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_row(path, number, line):
    try:
        values = [float(field) for field in line.split()]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: non-numeric field") from None
    if not all(np.isfinite(values)):
        raise MeasurementError(f"{path}:{number}: non-finite value")
    return values


def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of vector name to array."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # Split into non-blank lines
    lines = [
        (number, line)
        for number, line in enumerate(path.read_text().splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Check header
    header_number, header = lines[0]
    names = header.split()
    if any(_is_number(name) for name in names):
        raise MeasurementError(
            f"{path}:{header_number}: header holds a number, "
            "so wr_vecnames was not set"
        )
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}:{header_number}: repeated vector name")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header without data")

    # Check field counts
    for number, line in rows:
        count = len(line.split())
        if count != len(names):
            raise MeasurementError(
                f"{path}:{number}: {count} fields, expected {len(names)}"
            )

    # Parse all rows at once, then rescan row by row to name a bad line
    try:
        data = np.array(" ".join(line for _, line in rows).split(), dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        data = np.array([_parse_row(path, number, line) for number, line in rows])
    data = data.reshape(len(rows), len(names))

    return {name: data[:, k].copy() for k, name in enumerate(names)}


def _trace(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError("time needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasurementError("time must be finite and non-decreasing")
    arrays = []
    for v in signals:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasurementError(
                f"signal has {v.size} samples, time has {t.size}"
            )
        if not np.all(np.isfinite(v)):
            raise MeasurementError("signal holds a non-finite value")
        arrays.append(v)
    return (t, *arrays)


def crossings(t, v, level, edge):
    """Times (s) where v crosses level on a 'rise' or 'fall' edge."""
    if edge not in EDGES:
        raise MeasurementError(f"unknown edge {edge!r}, use 'rise' or 'fall'")
    t, v = _trace(t, v)

    # Find sample pairs that straddle the level
    high = v >= level
    if edge == "rise":
        i = np.flatnonzero(~high[:-1] & high[1:])
    else:
        i = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate between the pair
    fraction = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + fraction * (t[i + 1] - t[i])


def _after(times, start, stop=None):
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency (Hz) from rising crossings between start and stop (s)."""
    rises = _after(crossings(t, v, level, "rise"), start, stop)
    if rises.size < 3:
        raise MeasurementError(
            f"{rises.size} rising crossings of {level} found, at least 3 needed"
        )
    span = rises[-1] - rises[0]
    if span <= 0:
        raise MeasurementError("rising crossings span no time")
    return (rises.size - 1) / span


def duty_cycle(t, v, level, start=None):
    """Mean high fraction (0 to 1) over whole periods at or after start (s)."""
    rises = _after(crossings(t, v, level, "rise"), start)
    falls = _after(crossings(t, v, level, "fall"), start)
    if rises.size < 3:
        raise MeasurementError(
            f"{rises.size} rising crossings of {level} found, at least 3 needed"
        )

    # Pair each whole period with its falling edge
    index = np.searchsorted(falls, rises[:-1], side="right")
    high = falls[index] - rises[:-1]

    return float(np.sum(high) / (rises[-1] - rises[0]))


def phase_errors(t, ref, fb, level):
    """REF edge times (s) and nearest FB edge minus REF edge (s), FB late positive."""
    t, ref, fb = _trace(t, ref, fb)
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    if fb_edges.size == 0:
        raise MeasurementError("FB has no rising edge")
    ref_edges = ref_edges[ref_edges >= fb_edges[0]]

    # Pick the nearer FB edge on either side
    after = np.searchsorted(fb_edges, ref_edges)
    before = np.maximum(after - 1, 0)
    after = np.minimum(after, fb_edges.size - 1)
    early = fb_edges[before] - ref_edges
    late = fb_edges[after] - ref_edges
    errors = np.where(np.abs(late) < np.abs(early), late, early)

    # Drop trailing REF edges whose FB partner may fall past the end of the
    # record, because an unseen edge would be nearer than the one found.
    certain = np.abs(errors) <= t[-1] - ref_edges
    ref_edges = ref_edges[certain]
    errors = errors[certain]
    if ref_edges.size == 0:
        raise MeasurementError("no REF edge has a certain FB partner")

    return ref_edges, errors


def cycles_between(t, clock, divided, level, start=0.0):
    """Rising clock edges in each whole period of the divided signal at or after start (s)."""
    t, clock, divided = _trace(t, clock, divided)
    marks = _after(crossings(t, divided, level, "rise"), start)
    if marks.size < 2:
        raise MeasurementError(f"{marks.size} rising edges of the divided signal, at least 2 needed")
    edges = crossings(t, clock, level, "rise")
    counts = np.diff(np.searchsorted(edges, marks))
    return [int(count) for count in counts]


def settling(times, errors, window, tolerance, expected, expected_tolerance):
    """Lock time (s) of an error series that settles within tolerance."""
    times, errors = _trace(times, errors)
    if window <= 0 or tolerance <= 0 or expected_tolerance < 0:
        raise MeasurementError("window and tolerances must be positive")

    # Check the run holds a full window
    window_start = times[-1] - window
    if times[0] >= window_start:
        raise MeasurementError(
            f"run spans {times[-1] - times[0]:.4g} s, "
            f"shorter than the {window:.4g} s window plus earlier samples"
        )
    in_window = times >= window_start

    # Check the final value
    final = float(np.mean(errors[in_window]))
    spread = float(np.max(np.abs(errors[in_window] - final)))
    if spread > tolerance:
        raise NotSettled(
            f"spread {spread:.4g} over the last {window:.4g} s "
            f"exceeds {tolerance:.4g}",
            spread=spread,
            final=final,
        )
    if abs(final - expected) > expected_tolerance:
        raise NotSettled(
            f"final value {final:.4g} is not within {expected_tolerance:.4g} "
            f"of {expected:.4g}",
            spread=spread,
            final=final,
        )

    # Find the last sample outside the band
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if outside.size == 0:
        return float(times[0])
    return float(times[outside[-1] + 1])


def mean(t, v, start, stop):
    """Time average of v over [start, stop] (s), with the trace taken as linear between samples."""
    t, v = _trace(t, v)
    if start >= stop:
        raise MeasurementError(f"start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(
            f"window {start}..{stop} s lies outside the data {t[0]}..{t[-1]} s"
        )

    # Integrate over the window
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(
        ([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)])
    )
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def average_power(t, current, voltage, start, stop):
    """Mean of voltage times current (W) over [start, stop] (s), supply current positive."""
    t = np.asarray(t, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(t.shape, float(voltage))
    t, current, voltage = _trace(t, current, voltage)
    mean_power = mean(t, voltage * current, start, stop)

    # A negative mean almost always means the supply current was passed with
    # the ngspice sign, so refuse it rather than report a tiny power.
    if mean_power < 0:
        raise MeasurementError(
            f"mean power {mean_power:.4g} W is negative, pass supply current positive"
        )
    return mean_power


def largest_difference_pct(first, second, scale):
    """Largest difference of two sequences of equal length, as a percentage of abs(scale)."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise MeasurementError(f"sequences of {first.size} and {second.size} values cannot be compared")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError("a sequence holds a non-finite value")
    if not np.isfinite(scale) or scale == 0:
        raise MeasurementError(f"scale {scale} is not a finite, non-zero value")
    return float(100 * np.max(np.abs(first - second)) / abs(scale))


def settled_value(first, second, third):
    """Limit of a settling quantity from three samples equally spaced in time, taken as one exponential."""
    samples = np.array([first, second, third], dtype=float)
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a settling sample is not finite")
    step_one, step_two = second - first, third - second
    if step_one == 0:
        if step_two != 0:
            raise MeasurementError("the samples stand still, then move")
        return float(third)
    ratio = step_two / step_one
    if not -1 < ratio < 1:
        raise MeasurementError(f"the samples do not settle (step ratio {ratio:.3g})")
    return float(third + step_two * ratio / (1 - ratio))
