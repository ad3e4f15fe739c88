"""Jitter bench arithmetic tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import jitter as bench  # noqa: E402
from strobe import spice  # noqa: E402

LEVELS = [0.7125, 0.6412, 0.57, 0.4987, 0.4275]


def test_pump_code_matches_the_logic_rounding():
    print("pump code: round(833/D) - 1, clamped to 3..15")
    for difference in (40, 55, 100, 148, 200, 300):
        expected = min(max(round(833 / difference) - 1, 3), 15)
        assert bench.pump_code(difference) == expected
    assert bench.pump_code(148) == 5
    assert bench.pump_code(1000) == 3
    assert bench.pump_code(10) == 15


def test_lock_point_of_a_parabola():
    print("lock point: f = 600 MHz - 300 MHz/V (v - 0.55) + 400 MHz/V^2 (v - 0.55)^2")
    curve = [600e6 - 300e6 * (v - 0.55) + 400e6 * (v - 0.55) ** 2 for v in LEVELS]
    v_lock, gain = bench.lock_point(LEVELS, curve, 600e6)
    assert v_lock == pytest.approx(0.55, abs=2e-3)
    assert gain == pytest.approx(-300e6 + 800e6 * (v_lock - 0.55), rel=1e-6)


def test_lock_point_reads_levels_in_either_order():
    print("lock point: the same curve listed from the low end gives the same answer")
    curve = [650e6 - 350e6 * (v - 0.4275) for v in LEVELS]
    forward = bench.lock_point(LEVELS, curve, 600e6)
    backward = bench.lock_point(LEVELS[::-1], curve[::-1], 600e6)
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(-350e6)


def test_lock_point_refuses_a_rising_curve_and_a_target_outside():
    print("lock point: a rising curve and 700 MHz outside the band fail")
    rising = [700e6 - 50e6 * k for k in range(5)]
    with pytest.raises(spice.SimulationError, match="does not fall"):
        bench.lock_point(LEVELS, rising, 600e6)
    falling = [500e6 + 20e6 * k for k in range(5)]
    with pytest.raises(spice.SimulationError, match="outside"):
        bench.lock_point(LEVELS, falling, 700e6)


def test_kick_source_charge_and_spacing():
    print("kick source: every pulse carries the kick charge, 8 + 1/24 cycles apart")
    text, centres = bench.kick_source(50e-9, 1e-9 / 0.6)
    values = [float(word) for line in text.splitlines()[1:] for word in line.lstrip("+ ").split() if word != ")"]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    assert charge == pytest.approx(bench.KICKS * bench.KICK_CHARGE, rel=1e-3)
    assert np.diff(centres) == pytest.approx((bench.KICK_SPACING + 1 / bench.KICKS) * 1e-9 / 0.6)


@pytest.mark.parametrize("offset, expected", [(0.3, 20), (0.7, 21)])
def test_nearest_band_from_either_side(offset, expected):
    print(f"band search: 600 MHz lies {offset:.1f} of a step above band 20, band {expected} is nearest")
    calls = []

    def frequency(code):
        calls.append(code)
        return 600e6 * 1.04 ** (code - 20 - offset)

    band, seen = bench.nearest_band(frequency, 600e6)
    assert band == expected
    assert len(calls) == len(set(calls)) <= 7


def test_nearest_band_at_the_ends():
    print("band search: a target below every band picks code 0, above every band code 31")
    assert bench.nearest_band(lambda code: 700e6 + code * 1e6, 600e6)[0] == 0
    assert bench.nearest_band(lambda code: 300e6 + code * 1e6, 600e6)[0] == 31
