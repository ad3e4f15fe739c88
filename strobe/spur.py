"""Reference spur from VCTRL ripple"""

import math

import numpy as np

from strobe.measure import MeasurementError, crossings, mean

POINTS_PER_PERIOD = 512


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 4:
        raise MeasurementError("the waveform needs at least four samples")
    if v.shape != t.shape:
        raise MeasurementError(f"the waveform has {v.size} values for {t.size} times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("the waveform's time runs backwards")

    # Keep the last value at a repeated time point, which ngspice writes at a breakpoint
    unique = np.append(np.diff(t) > 0, True)
    if unique.sum() < 4:
        raise MeasurementError("the waveform needs at least four distinct times")
    return t[unique], v[unique]


def cycle_samples(t, v, first, period, count):
    """Values of v at first + k * period for k = 0 .. count - 1."""
    t, v = _waveform(t, v)
    if period <= 0 or count < 2:
        raise MeasurementError("cycle samples need a positive period and at least two cycles")
    times = first + period * np.arange(count)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError(f"cycles from {times[0]:.4g} to {times[-1]:.4g} s lie outside the record")
    return np.interp(times, t, v)


def clock_averaged_samples(t, v, clock, level, first, period, count):
    """Means of v over the clock cycle that ends at first + k * period, for k = 0 .. count - 1.

    Each window is as long as the clock's last whole cycle before its end, so a tone at the clock frequency and
    its harmonics average out while the sample keeps its place in the slower period.
    """
    clock = np.asarray(clock, dtype=float)
    if clock.shape != np.shape(t) or not np.all(np.isfinite(clock)):
        raise MeasurementError("the clock needs a finite value at each time of the waveform")
    rises = crossings(t, clock, level, "rise")
    t, v = _waveform(t, v)
    if period <= 0 or count < 2:
        raise MeasurementError("cycle samples need a positive period and at least two cycles")
    ends = first + period * np.arange(count)
    if ends[-1] > t[-1]:
        raise MeasurementError(f"cycles to {ends[-1]:.4g} s lie outside the record")
    values = []
    for end in ends:
        before = rises[rises <= end]
        if before.size < 2:
            raise MeasurementError(f"the clock has no whole cycle before {end:.4g} s")
        values.append(mean(t, v, end - (before[-1] - before[-2]), end))
    return np.array(values)


def drift_per_cycle(t, v, first, period, count, clock=None, level=None):
    """Slope (V per cycle) of a straight line through v taken once a cycle.

    With a clock, each value is the mean over the clock's last cycle (clock_averaged_samples), not a point sample.
    """
    if clock is None:
        samples = cycle_samples(t, v, first, period, count)
    else:
        samples = clock_averaged_samples(t, v, clock, level, first, period, count)
    slope, _ = np.polyfit(np.arange(count), samples, 1)
    return float(slope)


def _whole_periods(t, v, f_ref, start, periods):
    """v resampled evenly over whole periods of f_ref from start, less the line through the period boundaries.

    Taking that line out first keeps a small residual drift of the held loop out of the spectrum.
    """
    t, v = _waveform(t, v)
    if f_ref <= 0 or periods < 1:
        raise MeasurementError("a spectrum needs a positive frequency and a whole period")
    period = 1 / f_ref
    stop = start + periods * period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"{periods} periods from {start:.4g} s do not fit the record to {t[-1]:.4g} s")

    # Resample evenly and take out the drift
    grid = start + period * np.arange(periods * POINTS_PER_PERIOD + 1) / POINTS_PER_PERIOD
    values = np.interp(grid, t, v)
    boundaries = values[::POINTS_PER_PERIOD]
    slope, offset = np.polyfit(np.arange(periods + 1), boundaries, 1)
    values = values - (offset + slope * (grid - start) / period)
    return values[:-1]


def harmonic_amplitudes(t, v, f_ref, start, periods, harmonics):
    """Peak amplitude (V) of v at f_ref, 2 f_ref, ... over whole periods from start, with its drift removed."""
    if harmonics < 1:
        raise MeasurementError("harmonics need at least one harmonic")
    if harmonics >= POINTS_PER_PERIOD // 2:
        raise MeasurementError(f"at most {POINTS_PER_PERIOD // 2 - 1} harmonics")
    values = _whole_periods(t, v, f_ref, start, periods)
    spectrum = np.fft.rfft(values) / values.size
    return [float(2 * abs(spectrum[k * periods])) for k in range(1, harmonics + 1)]


def largest_line(t, v, f_ref, start, periods, above, below=None):
    """Frequency (Hz) and peak amplitude (V) of the largest spectral line of v above a frequency and below another.

    The record is taken over whole periods of f_ref from start, drift removed, through a Hann window, so a tone
    between two bins reads at most 15 percent low and its frequency is good to f_ref / periods.
    """
    values = _whole_periods(t, v, f_ref, start, periods)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(values.size) / values.size)
    spectrum = 2 * np.abs(np.fft.rfft(values * window)) / window.sum()
    resolution = f_ref / periods
    frequencies = np.arange(spectrum.size) * resolution

    # Search from two bins above the limit, because the window spreads a line at the limit into the next bin.
    # The bin at half the sampling rate is left out, since its amplitude is not doubled.
    inside = frequencies > above + 1.5 * resolution
    inside[-1] = False
    if below is not None:
        inside &= frequencies < below
    chosen = np.flatnonzero(inside)
    if chosen.size == 0:
        raise MeasurementError(f"no line above {above:.4g} Hz below {below or frequencies[-1]:.4g} Hz")
    index = chosen[np.argmax(spectrum[chosen])]
    return float(frequencies[index]), float(spectrum[index])


def sideband_dbc(kvco, amplitude, harmonic, f_ref):
    """Narrowband FM sideband (dBc) at harmonic * f_ref from a VCTRL tone of peak amplitude (V)."""
    if harmonic < 1 or f_ref <= 0 or kvco == 0:
        raise MeasurementError("a sideband needs harmonic 1 or above, positive f_ref and nonzero Kvco")
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise MeasurementError(f"ripple amplitude {amplitude!r} is not positive")
    deviation = abs(kvco) * amplitude
    return 20 * math.log10(deviation / (2 * harmonic * f_ref))


def reference_spur(kvco, amplitudes, f_ref):
    """Worst sideband (dBc) over the harmonics, its harmonic number, and every sideband."""
    if not amplitudes:
        raise MeasurementError("no ripple amplitudes")
    sidebands = [sideband_dbc(kvco, amplitude, k, f_ref) for k, amplitude in enumerate(amplitudes, start=1)]
    worst = int(np.argmax(sidebands))
    return sidebands[worst], worst + 1, sidebands


def leak_offset(idle, sinking, sourcing, period):
    """Change of FB offset (s) that cancels a steady pump current in the held loop.

    idle, sinking and sourcing are the currents (A) into VOUT with UP and DN off, UP on and DN on. A leak out of
    VOUT is made up by a longer DN pulse, FB earlier, and a leak into it by a longer UP pulse, FB later.
    """
    currents = (idle, sinking, sourcing, period)
    if not all(math.isfinite(value) for value in currents) or period <= 0:
        raise MeasurementError(f"pump currents {idle!r}, {sinking!r}, {sourcing!r} A over {period!r} s")
    step = sourcing - idle if idle < 0 else idle - sinking
    if step <= 0:
        raise MeasurementError(f"the pump's pulse current does not oppose an idle current of {idle:.3g} A")
    width = abs(idle) * period / step
    if width >= period / 2:
        raise MeasurementError(f"an idle current of {idle:.3g} A needs a pulse of {width:.3g} s, "
                               "over half the period")
    return -width if idle < 0 else width


def pulse_slope(idle, sinking, sourcing, offset, capacitance):
    """Drift (V a cycle) per second of FB offset from the pump pulse that the offset lengthens, on capacitance.

    The currents are into VOUT as for leak_offset. A later FB lengthens UP, which sinks, and an earlier one DN.
    """
    if not all(math.isfinite(value) for value in (idle, sinking, sourcing, offset, capacitance)) or capacitance <= 0:
        raise MeasurementError(f"pump currents {idle!r}, {sinking!r}, {sourcing!r} A on {capacitance!r} F")
    step = sourcing - idle if offset < 0 else idle - sinking
    if step <= 0:
        raise MeasurementError(f"the pump's {'DN' if offset < 0 else 'UP'} step of {step:.3g} A is not positive")
    return -step / capacitance


def _finite(offset, value):
    if not math.isfinite(value):
        raise MeasurementError(f"drift at offset {offset:.4g} is not a number")
    return value


def _secant(points):
    """Offset where the line through the last two (offset, drift) points crosses zero."""
    (x1, y1), (x2, y2) = points[-2], points[-1]
    if y1 == y2:
        raise MeasurementError(f"equal drift at offsets {x1:.4g} and {x2:.4g} gives no slope")
    return x2 - y2 * (x2 - x1) / (y2 - y1)


def null_offset(drift, first, slope, steps, tolerance, near, trusted=False):
    """Offset at which drift(offset, final) crosses zero, in at most steps calls.

    The second offset follows from slope, the drift per second of offset, and later ones from the secant. final
    tells drift that its run is expected to end the search, so that the caller can record that run at full length:
    the first run when the first offset is trusted, and any run after a drift within near. The answer is taken
    once a drift falls within tolerance, and a search that never gets there fails.
    """
    if steps < 2 or tolerance <= 0 or near < tolerance or not (math.isfinite(slope) and slope != 0):
        raise MeasurementError("the offset search needs a nonzero slope, two steps and a tolerance within near")
    points = []
    offset = first
    final = trusted
    for step in range(steps):
        value = _finite(offset, drift(offset, final))
        points.append((offset, value))
        if abs(value) <= tolerance:
            return offset, value, points
        final = abs(value) <= near
        if step == 0:
            offset = offset - value / slope
            continue
        offset = _secant(points)
    raise MeasurementError(f"drift still {points[-1][1]:.3g} after {steps} offsets, not within {tolerance:.3g}")


def paired_null_offset(pair, drift, first, second, steps, tolerance, near):
    """Offset at which drift(offset, final) crosses zero, in at most steps runs, the first two made at once.

    pair(first, second) gives the drifts at both offsets from runs that are not expected to end the search, and
    later offsets follow from the secant through the last two points. The first secant run is marked final when
    the nearer drift of the pair is within near, and later ones as in null_offset. The answer is taken once a
    drift falls within tolerance, at either offset of the pair too, and a search that never gets there fails.
    """
    if steps < 3 or tolerance <= 0 or near < tolerance:
        raise MeasurementError("the paired offset search needs three steps and a tolerance within near")
    if not (math.isfinite(first) and math.isfinite(second)) or first == second:
        raise MeasurementError(f"the paired offset search needs two offsets, not {first!r} and {second!r}")
    values = list(pair(first, second))
    if len(values) != 2:
        raise MeasurementError(f"the pair of runs gave {len(values)} drifts")
    points = []
    for offset, value in zip((first, second), values):
        points.append((offset, _finite(offset, value)))

    # Put the nearer drift of the pair last, so that the second secant goes through it
    points.sort(key=lambda point: -abs(point[1]))
    if abs(points[-1][1]) <= tolerance:
        return points[-1][0], points[-1][1], points
    final = abs(points[-1][1]) <= near

    # Secant from the pair on
    for _ in range(steps - 2):
        offset = _secant(points)
        value = _finite(offset, drift(offset, final))
        points.append((offset, value))
        if abs(value) <= tolerance:
            return offset, value, points
        final = abs(value) <= near
    raise MeasurementError(f"drift still {points[-1][1]:.3g} after {steps} offsets, not within {tolerance:.3g}")


def drift_slope(points):
    """Drift per second of offset through the last two points of a search, or None after a single point."""
    if len(points) < 2:
        return None
    (x1, y1), (x2, y2) = points[-2], points[-1]
    if x1 == x2 or y1 == y2:
        return None
    return (y2 - y1) / (x2 - x1)


def step_capacitance(t, current, edge, before, after, step_volts):
    """Capacitance (F) that a source charges across a voltage step at edge.

    current is the source's own branch current (negative while it charges the node), averaged over a window
    before the edge and one after it. Each window should span whole oscillator cycles, so the gate current that
    the running ring draws cancels.
    """
    if step_volts == 0 or before <= 0 or after <= 0:
        raise MeasurementError("a capacitance needs a nonzero step and two windows")
    t, current = _waveform(t, current)
    held = mean(t, current, edge - before, edge) * after
    charged = mean(t, current, edge, edge + after) * after
    return (held - charged) / step_volts
