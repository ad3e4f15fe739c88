"""Bench arithmetic tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from strobe import spice  # noqa: E402

SWEEP = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def falling_curve(f_at_03=700e6, slope=-250e6):
    return [f_at_03 + slope * (v - 0.3) for v in SWEEP]


def test_lock_point_of_a_straight_curve():
    v_lock, gain = loop.lock_point(SWEEP, falling_curve(), 600e6)
    print(f"lock at {v_lock:.4f} V, gain {gain / 1e6:.1f} MHz/V")
    assert v_lock == pytest.approx(0.3 + 100e6 / 250e6)
    assert gain == pytest.approx(-250e6)


def test_lock_point_uses_the_segment_around_the_target():
    curve = [720e6, 680e6, 640e6, 610e6, 590e6, 560e6, 540e6]
    v_lock, gain = loop.lock_point(SWEEP, curve, 600e6)
    assert v_lock == pytest.approx(0.65)
    assert gain == pytest.approx(-200e6)


@pytest.mark.parametrize("target", [500e6, 800e6])
def test_lock_point_rejects_a_target_outside_the_band(target):
    with pytest.raises(spice.SimulationError, match="outside the chosen band"):
        loop.lock_point(SWEEP, falling_curve(), target)


def test_lock_point_rejects_a_rising_curve():
    with pytest.raises(spice.SimulationError, match="not falling"):
        loop.lock_point(SWEEP, list(reversed(falling_curve())), 600e6)


def test_lock_point_rejects_a_dead_point():
    curve = falling_curve()
    curve[4] = 0.0
    with pytest.raises(spice.SimulationError):
        loop.lock_point(SWEEP, curve, 600e6)


def test_figures_read_name_value_lines():
    text = "band = 1.900000e+01\nvlock = 5.9586e-01\nnoise line\nmeas = 3 targ= 4\n"
    assert spice.figures(text) == {"band": 19.0, "vlock": 0.59586}


def test_figures_keep_the_last_value():
    assert spice.figures("x = 1\nx = 2\n") == {"x": 2.0}


def test_need_fails_on_a_missing_figure():
    with pytest.raises(spice.SimulationError, match="capacitance"):
        spice.need({"band": 19.0}, "band", "capacitance")


def test_corner_values_from_a_header():
    header = ".lib models mos_ss\n.temp 125\n.param vdd=1.14\n"
    assert spice.corner_vdd(header) == pytest.approx(1.14)
    assert spice.corner_temperature(header) == pytest.approx(125)
    with pytest.raises(spice.SimulationError):
        spice.corner_vdd(".temp 27\n")
