"""Loop model tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository on the path so that a bare `pytest` run finds strobe
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe.loopcalc import (  # noqa: E402
    LoopError,
    closed_loop_3db,
    closed_loop_3db_from_impedance,
    crossover_and_margin,
    filter_impedance,
    margin_from_impedance,
    open_loop,
)

ICP = 50e-6
KVCO = 240e6
N = 12
R1 = 12.6e3
C1 = 25e-12
C2 = 0.3e-12
R3 = 10e3
C3 = 0.25e-12
F_REF = 50e6

NOMINAL = (ICP, KVCO, N, R1, C1, C2, R3, C3, F_REF)
SECOND_ORDER = (ICP, KVCO, N, R1, C1, 0.0, 0.0, 0.0, None)


def second_order_answer():
    """Crossover (Hz), margin (deg) and closed-loop -3 dB (Hz) of Icp*Kvco*(1 + s*R1*C1)/(N*C1*s^2)."""
    gain = ICP * KVCO / (N * C1)
    tau = R1 * C1

    # Solve w^4 = K^2 * (1 + (w*tau)^2) for w^2
    a = (gain * tau) ** 2
    w_c = math.sqrt((a + math.sqrt(a * a + 4 * gain * gain)) / 2)
    margin = math.degrees(math.atan(w_c * tau))

    # Use the natural frequency and damping of the closed loop
    w_n = math.sqrt(gain)
    zeta = tau * w_n / 2
    b = 1 + 2 * zeta**2
    w_3db = w_n * math.sqrt(b + math.sqrt(b * b + 1))

    return w_c / (2 * math.pi), margin, w_3db / (2 * math.pi)


def nodal_impedance(f):
    """VCTRL per unit pump current from a nodal solve of VIN, the R1-C1 node and VCTRL."""
    s = 2j * math.pi * f
    g1 = 1 / R1
    g3 = 1 / R3
    admittance = np.array(
        [
            [g1 + s * C2 + g3, -g1, -g3],
            [-g1, g1 + s * C1, 0],
            [-g3, 0, g3 + s * C3],
        ]
    )
    voltages = np.linalg.solve(admittance, np.array([1, 0, 0], dtype=complex))
    return voltages[2]


# Filter

@pytest.mark.parametrize("f", [1e3, 2e5, 2e6, 5e7, 1e9])
def test_filter_matches_nodal_solve(f):
    z = filter_impedance(2j * math.pi * f, R1, C1, C2, R3, C3)
    assert z == pytest.approx(nodal_impedance(f), rel=1e-9)


def test_filter_without_poles():
    s = 2j * math.pi * 1e6
    z = filter_impedance(s, R1, C1, 0.0, 0.0, 0.0)
    assert z == pytest.approx(R1 + 1 / (s * C1), rel=1e-12)


@pytest.mark.parametrize("values", [(R1, 0.0, C2, R3, C3), (-R1, C1, C2, R3, C3), (R1, C1, C2, R3, -C3)])
def test_filter_rejects_bad_values(values):
    with pytest.raises(LoopError):
        filter_impedance(2j * math.pi * 1e6, *values)


# Open loop

def test_open_loop_low_frequency():
    f = 1e3
    gain = open_loop(f, *SECOND_ORDER)
    s = 2j * math.pi * f
    expected = ICP * KVCO * (1 + s * R1 * C1) / (N * C1 * s * s)
    assert gain == pytest.approx(expected, rel=1e-12)


def test_open_loop_ignores_kvco_sign():
    f = np.array([1e5, 2e6, 3e7])
    negative = (ICP, -KVCO) + NOMINAL[2:]
    np.testing.assert_allclose(open_loop(f, *negative), open_loop(f, *NOMINAL), rtol=1e-12)


def test_open_loop_delay_turns_phase_only():
    f = 2e6
    delayed = open_loop(f, *NOMINAL)
    plain = open_loop(f, *NOMINAL[:-1], None)
    assert abs(delayed) == pytest.approx(abs(plain), rel=1e-12)
    assert delayed / plain == pytest.approx(np.exp(-1j * math.pi * f / F_REF), rel=1e-12)


@pytest.mark.parametrize("index, value", [(0, 0.0), (0, -ICP), (1, 0.0), (2, 0), (8, 0.0), (8, -F_REF)])
def test_open_loop_rejects_bad_values(index, value):
    parameters = list(NOMINAL)
    parameters[index] = value
    with pytest.raises(LoopError):
        open_loop(1e6, *parameters)


# Crossover and margin

def test_second_order_crossover_and_margin():
    crossover, margin = crossover_and_margin(*SECOND_ORDER)
    expected_crossover, expected_margin, _ = second_order_answer()
    print(
        f"second order fc {crossover / 1e6:.4f} MHz (closed form {expected_crossover / 1e6:.4f}), "
        f"margin {margin:.2f} deg (closed form {expected_margin:.2f})"
    )
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, rel=0.01)


def test_second_order_closed_loop_3db():
    bandwidth = closed_loop_3db(*SECOND_ORDER)
    _, _, expected = second_order_answer()
    print(f"second order -3 dB {bandwidth / 1e6:.4f} MHz (closed form {expected / 1e6:.4f})")
    assert bandwidth == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("network", ["second order", "nominal"])
def test_delay_lowers_margin(network):
    plain = SECOND_ORDER if network == "second order" else NOMINAL[:-1] + (None,)
    delayed = plain[:-1] + (F_REF,)
    crossover, margin = crossover_and_margin(*plain)
    delayed_crossover, delayed_margin = crossover_and_margin(*delayed)
    expected_loss = 360 * crossover * (1 / F_REF) / 2
    print(f"{network}: delay costs {margin - delayed_margin:.3f} deg, expected {expected_loss:.3f}")

    assert delayed_crossover == pytest.approx(crossover, rel=1e-9)
    assert margin - delayed_margin == pytest.approx(expected_loss, abs=0.5)


def test_poles_lower_margin():
    _, second_order_margin = crossover_and_margin(*SECOND_ORDER)
    _, third_order_margin = crossover_and_margin(*NOMINAL[:-1], None)
    assert 0 < second_order_margin - third_order_margin < 15


def test_no_crossover_in_range():
    with pytest.raises(LoopError, match="0 unity-gain crossings"):
        crossover_and_margin(1e-12, *NOMINAL[1:])


def test_margin_keeps_large_delay_unwrapped():
    # A slow reference puts the delay past a full turn at the crossover
    crossover, margin = crossover_and_margin(*NOMINAL[:-1], 1e6)
    _, plain_margin = crossover_and_margin(*NOMINAL[:-1], None)
    assert margin == pytest.approx(plain_margin - 360 * crossover * 0.5e-6, abs=0.01)
    assert margin < -180


# Nominal loop

def test_nominal_loop():
    crossover, margin = crossover_and_margin(*NOMINAL)
    bandwidth = closed_loop_3db(*NOMINAL)
    print(
        f"nominal loop fc {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg, "
        f"closed-loop -3 dB {bandwidth / 1e6:.3f} MHz"
    )
    assert 1.5e6 < crossover < 2.5e6
    assert margin > 50
    assert crossover < bandwidth < 2.5 * crossover


# Margin from a tabled impedance

def tabled_nominal(points_per_decade=40):
    f = np.logspace(3, 9, 6 * points_per_decade + 1)
    return f, filter_impedance(2j * np.pi * f, R1, C1, C2, R3, C3)


def test_tabled_margin_matches_model():
    f, impedance = tabled_nominal()
    crossover, margin = margin_from_impedance(f, impedance, ICP, KVCO, N, F_REF)
    expected_crossover, expected_margin = crossover_and_margin(*NOMINAL)
    print(f"tabled fc {crossover / 1e6:.4f} MHz, margin {margin:.2f} deg")
    assert crossover == pytest.approx(expected_crossover, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_tabled_margin_follows_current():
    f, impedance = tabled_nominal()
    low, _ = margin_from_impedance(f, impedance, ICP, KVCO, N, F_REF)
    high, _ = margin_from_impedance(f, impedance, 2 * ICP, KVCO, N, F_REF)
    assert 1.6 < high / low < 2.4


def test_tabled_margin_counts_delay():
    f, impedance = tabled_nominal()
    crossover, delayed = margin_from_impedance(f, impedance, ICP, KVCO, N, F_REF)
    _, plain = margin_from_impedance(f, impedance, ICP, KVCO, N, None)
    assert plain - delayed == pytest.approx(180 * crossover / F_REF, abs=0.05)


@pytest.mark.parametrize("damage", ["reversed", "short", "nan", "mismatched"])
def test_tabled_margin_rejects_bad_tables(damage):
    f, impedance = tabled_nominal()
    if damage == "reversed":
        f = f[::-1]
    elif damage == "short":
        f, impedance = f[:2], impedance[:2]
    elif damage == "nan":
        impedance = impedance.copy()
        impedance[100] = np.nan
    else:
        impedance = impedance[:-1]
    with pytest.raises(LoopError):
        margin_from_impedance(f, impedance, ICP, KVCO, N, F_REF)


def test_tabled_margin_needs_a_crossing():
    f, impedance = tabled_nominal()
    with pytest.raises(LoopError, match="0 unity-gain crossings"):
        margin_from_impedance(f[:60], impedance[:60], ICP, KVCO, N, F_REF)


# Closed-loop bandwidth from a tabled impedance

def test_tabled_bandwidth_matches_model():
    f, impedance = tabled_nominal()
    bandwidth = closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, N, F_REF)
    expected = closed_loop_3db(*NOMINAL)
    print(f"tabled -3 dB {bandwidth / 1e6:.4f} MHz, model {expected / 1e6:.4f} MHz")
    assert bandwidth == pytest.approx(expected, rel=0.005)


def test_tabled_bandwidth_of_second_order_loop():
    f = np.logspace(3, 9, 241)
    impedance = filter_impedance(2j * np.pi * f, R1, C1, 0.0, 0.0, 0.0)
    bandwidth = closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, N, None)
    _, _, expected = second_order_answer()
    assert bandwidth == pytest.approx(expected, rel=0.01)


def test_tabled_bandwidth_follows_gain():
    f, impedance = tabled_nominal()
    low = closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, N, F_REF)
    high = closed_loop_3db_from_impedance(f, impedance, 2 * ICP, KVCO, N, F_REF)
    wide_n = closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, 2 * N, F_REF)
    print(f"-3 dB {low / 1e6:.3f} MHz, twice Icp {high / 1e6:.3f} MHz, twice N {wide_n / 1e6:.3f} MHz")
    assert 1.5 < high / low < 2.5
    assert 1.5 < low / wide_n < 2.5


def test_tabled_bandwidth_counts_delay():
    f, impedance = tabled_nominal()
    delayed = closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, N, F_REF)
    plain = closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, N, None)
    assert delayed == pytest.approx(closed_loop_3db(*NOMINAL), rel=0.005)
    assert plain == pytest.approx(closed_loop_3db(*NOMINAL[:-1], None), rel=0.005)
    assert delayed != pytest.approx(plain, rel=1e-3)


@pytest.mark.parametrize("damage", ["reversed", "short", "nan", "mismatched"])
def test_tabled_bandwidth_rejects_bad_tables(damage):
    f, impedance = tabled_nominal()
    if damage == "reversed":
        f = f[::-1]
    elif damage == "short":
        f, impedance = f[:2], impedance[:2]
    elif damage == "nan":
        impedance = impedance.copy()
        impedance[100] = np.nan
    else:
        impedance = impedance[:-1]
    with pytest.raises(LoopError):
        closed_loop_3db_from_impedance(f, impedance, ICP, KVCO, N, F_REF)


def test_tabled_bandwidth_needs_a_drop():
    f, impedance = tabled_nominal()
    with pytest.raises(LoopError, match="stays above -3 dB"):
        closed_loop_3db_from_impedance(f[:80], impedance[:80], ICP, KVCO, N, F_REF)
    with pytest.raises(LoopError, match="already below -3 dB"):
        closed_loop_3db_from_impedance(f[150:], impedance[150:], ICP, KVCO, N, F_REF)
