"""Charge-pump loop model."""

import math

import numpy as np

SWEEP_START_HZ = 1e3
SWEEP_STOP_HZ = 1e9
SWEEP_POINTS = 20001
REFINE_STEPS = 80


class LoopError(ValueError):
    pass


def _check_filter(r1, c1, c2, r3, c3):
    if c1 <= 0:
        raise LoopError("C1 must be positive")
    if min(r1, c2, r3, c3) < 0:
        raise LoopError("filter values must not be negative")


def _sampling_delay(f_ref):
    if f_ref is None:
        return 0.0
    if f_ref <= 0:
        raise LoopError("f_ref must be positive")
    return 0.5 / f_ref


def filter_impedance(s, r1, c1, c2, r3, c3):
    """VCTRL voltage per pump current (ohm) at complex frequency s (rad/s)."""
    _check_filter(r1, c1, c2, r3, c3)
    s = np.asarray(s, dtype=complex)

    # Sum the admittances at the pump node
    zero_branch = s * c1 / (1 + s * r1 * c1)
    output_branch = s * c3 / (1 + s * r3 * c3)
    admittance = zero_branch + s * c2 + output_branch

    # Divide down through R3 and C3
    return 1 / (admittance * (1 + s * r3 * c3))


def open_loop(f, icp, kvco_hz_per_v, n, r1, c1, c2, r3, c3, f_ref):
    """Loop gain G at frequency f (Hz), with Icp in A and f_ref in Hz.

    Pass f_ref=None to leave out the PFD sampling delay of half a reference
    period.
    """
    if icp <= 0 or n <= 0 or kvco_hz_per_v == 0:
        raise LoopError("Icp, N and Kvco must be nonzero and Icp, N positive")
    delay = _sampling_delay(f_ref)
    s = 2j * np.pi * np.asarray(f, dtype=float)

    impedance = filter_impedance(s, r1, c1, c2, r3, c3)
    oscillator = 2 * np.pi * abs(kvco_hz_per_v) / (s * n)
    return icp / (2 * np.pi) * impedance * oscillator * np.exp(-s * delay)


def _sweep():
    return np.logspace(
        math.log10(SWEEP_START_HZ), math.log10(SWEEP_STOP_HZ), SWEEP_POINTS
    )


def _bisect(function, low, high):
    # Halve the bracket in log frequency
    low_sign = function(low) > 0
    for _ in range(REFINE_STEPS):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == low_sign:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_and_margin(icp, kvco_hz_per_v, n, r1, c1, c2, r3, c3, f_ref):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the loop."""
    parameters = (icp, kvco_hz_per_v, n, r1, c1, c2, r3, c3)
    delay = _sampling_delay(f_ref)

    # Sweep the loop without its delay, which only turns the phase
    f = _sweep()
    gain = open_loop(f, *parameters, None)
    log_magnitude = np.log(np.abs(gain))

    # Find exactly one unity crossing
    above = log_magnitude > 0
    steps = np.flatnonzero(above[:-1] != above[1:])
    if steps.size != 1:
        raise LoopError(
            f"{steps.size} unity-gain crossings between "
            f"{SWEEP_START_HZ:g} and {SWEEP_STOP_HZ:g} Hz, expected one"
        )
    k = int(steps[0])
    crossover = _bisect(
        lambda x: np.log(np.abs(open_loop(x, *parameters, None))), f[k], f[k + 1]
    )

    # Unwrap the phase from near -180 degrees at the low end, where the two
    # integrators dominate, because np.angle alone folds it back to +180.
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * round((phase[0] + np.pi) / (2 * np.pi))
    estimate = np.interp(math.log(crossover), np.log(f), phase)
    exact = np.angle(open_loop(crossover, *parameters, None))
    exact += 2 * np.pi * round((estimate - exact) / (2 * np.pi))

    # Add the sampling delay
    exact -= 2 * np.pi * crossover * delay
    return crossover, 180.0 + math.degrees(exact)


def closed_loop_3db(icp, kvco_hz_per_v, n, r1, c1, c2, r3, c3, f_ref):
    """Frequency (Hz) where |G/(1+G)| first falls 3 dB below its low-frequency value of 1."""
    parameters = (icp, kvco_hz_per_v, n, r1, c1, c2, r3, c3, f_ref)
    target = 1 / math.sqrt(2)

    def closed(x):
        gain = open_loop(x, *parameters)
        return np.abs(gain / (1 + gain))

    # Find the first drop below the target
    f = _sweep()
    magnitude = closed(f)
    if magnitude[0] < target:
        raise LoopError(
            f"closed-loop gain is already below -3 dB at {SWEEP_START_HZ:g} Hz"
        )
    falling = np.flatnonzero((magnitude[:-1] >= target) & (magnitude[1:] < target))
    if falling.size == 0:
        raise LoopError(f"closed-loop gain stays above -3 dB up to {SWEEP_STOP_HZ:g} Hz")
    k = int(falling[0])

    return _bisect(lambda x: closed(x) - target, f[k], f[k + 1])


def _tabled_gain(f, impedance, icp, kvco_hz_per_v, n):
    """Loop gain without the sampling delay, from a filter transimpedance tabled against f."""
    f = np.asarray(f, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if f.ndim != 1 or f.shape != impedance.shape or f.size < 3:
        raise LoopError("frequency and impedance must be equal one-dimensional tables")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(impedance)):
        raise LoopError("the impedance table holds a value that is not a number")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError("frequencies must be positive and rising")
    if icp <= 0 or n <= 0 or kvco_hz_per_v == 0:
        raise LoopError("Icp, N and Kvco must be nonzero and Icp, N positive")
    s = 2j * np.pi * f
    return f, icp / (2 * np.pi) * impedance * 2 * np.pi * abs(kvco_hz_per_v) / (s * n)


def margin_from_impedance(f, impedance, icp, kvco_hz_per_v, n, f_ref):
    """Crossover (Hz) and phase margin (degrees) from a filter transimpedance tabled against f."""
    f, gain = _tabled_gain(f, impedance, icp, kvco_hz_per_v, n)
    log_magnitude = np.log(np.abs(gain))

    # Find exactly one unity crossing, then interpolate in log frequency
    above = log_magnitude > 0
    steps = np.flatnonzero(above[:-1] != above[1:])
    if steps.size != 1:
        raise LoopError(f"{steps.size} unity-gain crossings in the table, expected one")
    k = int(steps[0])
    share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
    log_f = math.log(f[k]) + share * (math.log(f[k + 1]) - math.log(f[k]))
    crossover = math.exp(log_f)

    # Unwrap the phase from the two-integrator end, as above
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * round((phase[0] + np.pi) / (2 * np.pi))
    at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
    at_crossover -= 2 * np.pi * crossover * _sampling_delay(f_ref)
    return crossover, 180.0 + math.degrees(at_crossover)


def closed_loop_3db_from_impedance(f, impedance, icp, kvco_hz_per_v, n, f_ref):
    """Frequency (Hz) where |G/(1+G)| first falls 3 dB below 1, from a tabled filter transimpedance.

    The magnitude is interpolated in log frequency between the two table points around the drop.
    """
    f, gain = _tabled_gain(f, impedance, icp, kvco_hz_per_v, n)
    gain = gain * np.exp(-2j * np.pi * f * _sampling_delay(f_ref))
    magnitude = np.abs(gain / (1 + gain))
    target = 1 / math.sqrt(2)
    if magnitude[0] < target:
        raise LoopError(f"closed-loop gain is already below -3 dB at {f[0]:g} Hz")

    # Find the first drop below the target
    falling = np.flatnonzero((magnitude[:-1] >= target) & (magnitude[1:] < target))
    if falling.size == 0:
        raise LoopError(f"closed-loop gain stays above -3 dB up to {f[-1]:g} Hz")
    k = int(falling[0])
    share = (magnitude[k] - target) / (magnitude[k] - magnitude[k + 1])
    return math.exp(math.log(f[k]) + share * (math.log(f[k + 1]) - math.log(f[k])))
