"""Phase noise and jitter budget"""

import math

import numpy as np

from strobe import loopcalc

BAND_START_HZ = 10e3
BAND_STOP_HZ = 25e6
GRID_POINTS = 400
PHASES = 8


class BudgetError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise BudgetError(f"{name} holds a value that is not a number")


def offset_grid(start=BAND_START_HZ, stop=BAND_STOP_HZ, points=GRID_POINTS):
    if not 0 < start < stop:
        raise BudgetError(f"the band {start:g} to {stop:g} Hz is empty")
    return np.logspace(math.log10(start), math.log10(stop), points)


# Impulse sensitivity

def kick_shifts(edges, kicks, settle_cycles):
    """Period, edge phase line and the timing shift that each kick leaves, from one run's rising edges.

    The edges between kicks share one period and each stretch has its own offset, so the shift of a kick is
    the step between the offsets on its two sides. The first settle_cycles edges after a kick are left out,
    because the kicked node's swing is still recovering. Returns the period, the time of edge zero before
    the first kick, and the shift of every kick (s, positive when the edges come later).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    _finite("the edge list", edges)
    _finite("the kick list", kicks)
    if edges.ndim != 1 or edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise BudgetError("the edges must be four or more rising times")
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("the kicks must be rising times")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise BudgetError("every kick must fall between the first and the last edge")

    # Label each edge with the stretch it lies in and drop the recovering ones
    stretch = np.searchsorted(kicks, edges)
    index = np.arange(edges.size)
    first_after = np.searchsorted(edges, kicks)
    keep = np.ones(edges.size, dtype=bool)
    for start in first_after:
        keep[start:start + settle_cycles] = False
    for k in range(kicks.size + 1):
        if np.count_nonzero(keep & (stretch == k)) < 2:
            raise BudgetError(f"stretch {k} between kicks keeps fewer than two settled edges")

    # Fit one period and an offset for each stretch
    rows = np.zeros((np.count_nonzero(keep), kicks.size + 2))
    rows[:, 0] = index[keep]
    rows[np.arange(rows.shape[0]), 1 + stretch[keep]] = 1.0
    solution, *_ = np.linalg.lstsq(rows, edges[keep], rcond=None)
    period = float(solution[0])
    if period <= 0:
        raise BudgetError("the fitted period is not positive")
    offsets = solution[1:]
    return period, float(offsets[0]), np.diff(offsets)


def kick_phases(kicks, period, first_edge, shifts):
    """Phase of each kick in the cycle (0 to 1), from the edge line moved by the shifts of earlier kicks."""
    kicks = np.asarray(kicks, dtype=float)
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    return np.mod((kicks - first_edge - earlier) / period, 1.0)


def sensitivity(shifts, period, charge):
    """Impulse sensitivity (rad/C) from the timing shifts: a later edge is a phase loss."""
    if charge == 0 or period <= 0:
        raise BudgetError("the kick charge must be nonzero and the period positive")
    return -2 * np.pi * np.asarray(shifts, dtype=float) / period / charge


def fourier_fit(phases, values, harmonics):
    """Mean, cosine and sine coefficients of a periodic function sampled at phases (0 to 1), least squares.

    Returns (mean, a, b) with value(x) = mean + sum a[n-1] cos(2 pi n x) + b[n-1] sin(2 pi n x).
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    _finite("the sensitivity samples", phases, values)
    if phases.shape != values.shape or phases.ndim != 1:
        raise BudgetError("phases and values must be equal one-dimensional lists")
    if harmonics < 0 or phases.size < 2 * harmonics + 2:
        raise BudgetError(f"{phases.size} samples cannot carry {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(solution[0]), solution[1::2].copy(), solution[2::2].copy()


def fourier_value(coefficients, phases):
    mean, a, b = coefficients
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, mean)
    for n in range(1, len(a) + 1):
        value += a[n - 1] * np.cos(2 * np.pi * n * phases) + b[n - 1] * np.sin(2 * np.pi * n * phases)
    return value


def fourier_rms(coefficients):
    mean, a, b = coefficients
    return math.sqrt(mean ** 2 + 0.5 * float(np.sum(np.square(a)) + np.sum(np.square(b))))


# Device noise at the bias points

def white_and_flicker(f, density):
    """White level (A^2/Hz) and flicker coefficient (A^2) of S(f) = white + flicker/f, fit in relative error."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite("the noise spectrum", f, density)
    if f.shape != density.shape or f.size < 3:
        raise BudgetError("a noise spectrum needs three or more points")
    if np.any(f <= 0) or np.any(density <= 0):
        raise BudgetError("noise frequencies and densities must be positive")
    rows = np.column_stack([np.ones_like(f), 1 / f]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def ring_coefficients(isf, bias_phases, white, flicker, delays=None):
    """White and flicker phase-noise coefficients of the ring.

    isf holds the Fourier coefficients of phase node 0's sensitivity. white and flicker hold, for every bias
    point and phase node, the noise current into that node. Node m runs delays[m] of a cycle behind node 0
    (m/8 when not given), so its sensitivity is node 0's shifted by that much. The white term is the mean of
    (h^2 S) over the cycle, the flicker term the square of the mean of (h sqrt(S)), summed over the nodes.
    Returns (W, F) with S_phi(f) = W/(2 pi f)^2 + F/(f (2 pi f)^2).
    """
    bias_phases = np.asarray(bias_phases, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    _finite("the bias-point noise", bias_phases, white, flicker)
    delays = np.arange(PHASES) / PHASES if delays is None else np.asarray(delays, dtype=float)
    _finite("the node delays", delays)
    if white.shape != (bias_phases.size, delays.size) or flicker.shape != white.shape:
        raise BudgetError(f"noise tables must be {bias_phases.size} bias points by {delays.size} nodes")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BudgetError("noise densities must not be negative")
    total_white, total_flicker = 0.0, 0.0
    for node, delay in enumerate(delays):
        h = fourier_value(isf, bias_phases - delay)
        total_white += float(np.mean(h ** 2 * white[:, node]))
        total_flicker += float(np.mean(h * np.sqrt(flicker[:, node]))) ** 2
    return total_white, total_flicker


def free_running(f, white_coefficient, flicker_coefficient):
    """One-sided phase noise S_phi (rad^2/Hz) of the free ring at offsets f."""
    f = np.asarray(f, dtype=float)
    omega = 2 * np.pi * f
    return white_coefficient / omega ** 2 + flicker_coefficient / (f * omega ** 2)


def dbc(s_phi):
    """Single-sideband phase noise L (dBc/Hz) from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# Loop shaping

def transfers(f, icp, kvco_hz_per_v, n, filter_elements, f_ref):
    """Closed-loop input transfer G/(1+G) and oscillator transfer 1/(1+G) at offsets f."""
    elements = [filter_elements[key] for key in ("r1", "c1", "c2", "r3", "c3")]
    gain = loopcalc.open_loop(f, icp, kvco_hz_per_v, n, *elements, f_ref)
    return gain / (1 + gain), 1 / (1 + gain)


def interpolate(f, f_table, density_table):
    """Density at f, interpolated in log-log between table points, held at the table's ends."""
    f_table = np.asarray(f_table, dtype=float)
    density_table = np.asarray(density_table, dtype=float)
    _finite("the density table", f_table, density_table)
    if f_table.shape != density_table.shape or f_table.size < 2:
        raise BudgetError("a density table needs two or more points")
    if np.any(f_table <= 0) or np.any(np.diff(f_table) <= 0) or np.any(density_table <= 0):
        raise BudgetError("table frequencies must be positive and rising, densities positive")
    return np.exp(np.interp(np.log(f), np.log(f_table), np.log(density_table)))


def oscillator_side(s_phi, oscillator_transfer):
    return np.asarray(s_phi, dtype=float) * np.abs(oscillator_transfer) ** 2


def control_voltage(f, voltage_density, gain_hz_per_v, oscillator_transfer):
    """S_phi from a voltage noise (V^2/Hz) on an input that tunes the ring by gain_hz_per_v."""
    f = np.asarray(f, dtype=float)
    return (gain_hz_per_v / f) ** 2 * np.asarray(voltage_density, dtype=float) * np.abs(oscillator_transfer) ** 2


def gated(f, white, flicker, duty):
    """Low-frequency density of a noise current that reaches the output only for a share duty of each cycle.

    White noise is uncorrelated from one pulse to the next, so its density scales with the duty. Flicker noise
    barely changes within a cycle, so its amplitude scales with the duty and its density with the square.
    """
    if not 0 < duty <= 1:
        raise BudgetError(f"a duty of {duty:g} lies outside 0 to 1")
    f = np.asarray(f, dtype=float)
    return duty * white + duty ** 2 * flicker / f


def pump_current(current_density, icp, n, input_transfer):
    """S_phi from a noise current (A^2/Hz) at the pump output, referred through the PFD gain Icp/(2 pi)."""
    if icp <= 0 or n <= 0:
        raise BudgetError("Icp and N must be positive")
    return np.asarray(current_density, dtype=float) * (2 * np.pi * n / icp) ** 2 * np.abs(input_transfer) ** 2


def edge_timing(sigma_s, f_ref, f_out, input_transfer):
    """S_phi from white timing noise of sigma_s on every reference-rate edge."""
    if f_ref <= 0 or f_out <= 0 or sigma_s < 0:
        raise BudgetError("rates must be positive and the timing noise not negative")
    timing_density = 2 * sigma_s ** 2 / f_ref
    return (2 * np.pi * f_out) ** 2 * timing_density * np.abs(input_transfer) ** 2


# Integration

def integrate(f, s_phi, start=BAND_START_HZ, stop=BAND_STOP_HZ):
    """Integral of S_phi over start to stop (rad^2), trapezoids in log frequency."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    _finite("the phase noise", f, s_phi)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("the phase noise needs rising frequencies and one density each")
    if np.any(s_phi < 0):
        raise BudgetError("a phase-noise density is negative")
    if f[0] > start * (1 + 1e-9) or f[-1] < stop * (1 - 1e-9):
        raise BudgetError(f"the grid {f[0]:g} to {f[-1]:g} Hz does not cover {start:g} to {stop:g} Hz")
    inside = (f >= start * (1 - 1e-9)) & (f <= stop * (1 + 1e-9))
    x = np.log(f[inside])
    y = s_phi[inside] * f[inside]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def rms_seconds(f, s_phi, f_out, start=BAND_START_HZ, stop=BAND_STOP_HZ):
    if f_out <= 0:
        raise BudgetError("the output frequency must be positive")
    return math.sqrt(integrate(f, s_phi, start, stop)) / (2 * np.pi * f_out)


def budget(f, sources, f_out):
    """rms jitter (s) of each source and of their sum, which are uncorrelated."""
    if not sources:
        raise BudgetError("the budget has no sources")
    shares = {name: rms_seconds(f, density, f_out) for name, density in sources.items()}
    total = np.sum([np.asarray(density, dtype=float) for density in sources.values()], axis=0)
    return rms_seconds(f, total, f_out), shares, total
