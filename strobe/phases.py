"""Phase spacing, duty cycle and core phase"""

import math

import numpy as np

from strobe.measure import MeasurementError, crossings, duty_cycle

PHASES = 8


def _rising(t, v, level, start):
    edges = crossings(t, v, level, "rise")
    return edges[edges >= start]


def period(edges):
    """Mean period (s) of a train of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising edges, at least 3 needed for a period")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasurementError("the rising edges span no time")
    return span / (edges.size - 1)


def _nearest(edges, when):
    index = int(np.argmin(np.abs(edges - when)))
    return edges[index]


def spacings(t, phases, level, start):
    """Mean spacing (s) from each phase's rising edge to the next phase's, and the period of the first.

    Phase k is expected k/8 of a period after phase 0, and the last spacing runs from phase 7 to the next edge of
    phase 0. Each cycle's edges are the ones nearest those expected times, so a swapped or missing phase shows up as
    a large spacing error of the right sign instead of a shifted pairing.
    """
    if len(phases) != PHASES:
        raise MeasurementError(f"{len(phases)} phase waveforms, {PHASES} needed")
    edges = [_rising(t, v, level, start) for v in phases]
    for k, train in enumerate(edges):
        if train.size < 3:
            raise MeasurementError(f"phase {k} has {train.size} rising edges after {start:.4g} s, at least 3 needed")
    cycle = period(edges[0])

    # Use only PH0 edges whose whole cycle of later phases lies inside the record
    last = min(train[-1] for train in edges)
    firsts = [r for r in edges[0][:-1] if r + cycle * (1 + 0.5 / PHASES) <= last + cycle / PHASES]
    if not firsts:
        raise MeasurementError("no whole cycle of the eight phases after the start")
    gaps = np.zeros((len(firsts), PHASES))
    for row, first in enumerate(firsts):
        times = [_nearest(edges[k], first + k * cycle / PHASES) for k in range(PHASES)]
        times.append(_nearest(edges[0], first + cycle))
        gaps[row] = np.diff(times)
    return gaps.mean(axis=0), cycle, gaps


def spacing_error(t, phases, level, start):
    """Worst deviation (s) of an adjacent spacing from a period/8, signed, and the index k of spacing PHk to PHk+1."""
    gaps, cycle, _ = spacings(t, phases, level, start)
    errors = gaps - cycle / PHASES
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), worst, cycle


def duties(t, phases, level, start):
    """High fraction (0 to 1) of every phase after start."""
    if len(phases) != PHASES:
        raise MeasurementError(f"{len(phases)} phase waveforms, {PHASES} needed")
    return [duty_cycle(t, v, level, start) for v in phases]


def core_phase(t, a_plus, a_minus, b_plus, b_minus, start):
    """Mean phase (degrees) by which core B's differential pair crosses upward after core A's."""
    a = _rising(t, np.asarray(a_plus, dtype=float) - np.asarray(a_minus, dtype=float), 0.0, start)
    b = _rising(t, np.asarray(b_plus, dtype=float) - np.asarray(b_minus, dtype=float), 0.0, start)
    if b.size < 3:
        raise MeasurementError(f"core B has {b.size} rising crossings, at least 3 needed")
    cycle = period(a)
    angles = []
    for edge in a[:-1]:
        later = b[b >= edge]
        if later.size == 0:
            break
        angles.append(360 * (later[0] - edge) / cycle)
    if not angles:
        raise MeasurementError("no core B crossing follows a core A crossing")

    # Fold to -180 to 180 so that a lead reads negative
    mean = float(np.mean(angles))
    return (mean + 180) % 360 - 180


def band_step(frequency, target, ratio):
    """Whole band steps that move frequency to target, for bands a constant ratio apart."""
    if frequency <= 0 or target <= 0 or ratio <= 1:
        raise MeasurementError("band step needs positive frequencies and a ratio above 1")
    return int(round(math.log(target / frequency) / math.log(ratio)))


def secant(first, second, target):
    """Next control level from two (level, frequency) points, aiming at target."""
    (v1, f1), (v2, f2) = first, second
    if f1 == f2 or v1 == v2:
        raise MeasurementError("two equal points give no slope")
    return v2 + (target - f2) * (v2 - v1) / (f2 - f1)
