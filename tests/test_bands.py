"""Band plan tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe.bands import BandError, gain, plan  # noqa: E402


def geometric_plan(count=32, step=1.04, width=0.10, bottom=300e6):
    """Bands 4% apart, each 10% wide, with f falling as VCTRL rises."""
    curves = []
    for code in range(count):
        low = bottom * step ** code
        curves.append([(0.3, low * (1 + width)), (0.6, low * (1 + width / 2)), (0.9, low)])
    return curves


def test_plan_of_known_bands():
    low, high, overlap, overlaps = plan(geometric_plan())
    print(f"plan: {low / 1e6:.1f} to {high / 1e6:.1f} MHz, least overlap {overlap:.2f}%")
    assert low == pytest.approx(300e6)
    assert high == pytest.approx(300e6 * 1.04 ** 31 * 1.10)
    assert overlap == pytest.approx(100 * (1.10 / 1.04 - 1))
    assert len(overlaps) == 31


def test_plan_finds_the_worst_pair_in_either_order():
    curves = geometric_plan(count=4)
    curves[2] = [(v, f * 1.03) for v, f in curves[2]]
    _, _, overlap, overlaps = plan(curves)
    assert overlap == pytest.approx(min(overlaps))
    assert overlaps.index(overlap) == 1

    curves = geometric_plan(count=4)
    curves[1] = [(v, f * 1.03) for v, f in curves[1]]
    _, _, overlap, overlaps = plan(curves)
    assert overlaps.index(overlap) == 0
    assert overlap == pytest.approx(100 * (1.10 / (1.04 * 1.03) - 1))


def test_plan_reports_a_gap_as_negative():
    curves = geometric_plan(count=3, step=1.20)
    _, _, overlap, _ = plan(curves)
    assert overlap == pytest.approx(100 * (1.10 / 1.20 - 1))
    assert overlap < 0


@pytest.mark.parametrize("falling", [True, False])
def test_plan_picks_lowest_and_highest_in_either_point_order(falling):
    curves = [[(0.3, 330e6), (0.6, 310e6), (0.9, 290e6)],
              [(0.3, 350e6), (0.6, 325e6), (0.9, 305e6)],
              [(0.3, 372e6), (0.6, 345e6), (0.9, 320e6)]]
    if not falling:
        curves = [list(reversed(points)) for points in curves]
    low, high, overlap, overlaps = plan(curves)
    print(f"falling {falling}: {low / 1e6:.1f} to {high / 1e6:.1f} MHz, overlaps {overlaps}")
    assert low == pytest.approx(290e6)
    assert high == pytest.approx(372e6)
    assert overlaps == pytest.approx([100 * (330 / 305 - 1), 100 * (350 / 320 - 1)])
    assert overlap == pytest.approx(100 * (330 / 305 - 1))


def test_plan_rejects_a_reversed_plan():
    curves = list(reversed(geometric_plan(count=4, step=1.20)))
    with pytest.raises(BandError, match="does not lie above"):
        plan(curves)


@pytest.mark.parametrize("swapped", [0, 2])
def test_plan_rejects_neighbours_out_of_order(swapped):
    curves = geometric_plan(count=4)
    curves[swapped], curves[swapped + 1] = curves[swapped + 1], curves[swapped]
    with pytest.raises(BandError, match=f"band {swapped + 1} "):
        plan(curves)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_plan_rejects_one_edge_out_of_order(edge):
    curves = [[(0.3, 330e6), (0.9, 300e6)], [(0.3, 345e6), (0.9, 312e6)], [(0.3, 360e6), (0.9, 325e6)]]
    if edge == "low":
        curves[1] = [(0.3, 345e6), (0.9, 298e6)]
    else:
        curves[1] = [(0.3, 328e6), (0.9, 312e6)]
    with pytest.raises(BandError, match="does not lie above"):
        plan(curves)


def test_plan_ignores_the_order_of_points():
    curves = geometric_plan(count=3)
    reversed_curves = [list(reversed(points)) for points in curves]
    assert plan(curves)[:3] == plan(reversed_curves)[:3]


@pytest.mark.parametrize("damage", ["one band", "one point", "zero", "nan"])
def test_plan_rejects_bad_input(damage):
    curves = geometric_plan(count=3)
    if damage == "one band":
        curves = curves[:1]
    elif damage == "one point":
        curves[1] = curves[1][:1]
    elif damage == "zero":
        curves[1][1] = (0.6, 0.0)
    else:
        curves[2][0] = (0.3, math.nan)
    with pytest.raises(BandError):
        plan(curves)


def test_gain_sign_and_size():
    points = [(0.3, 660e6), (0.6, 600e6), (0.9, 540e6)]
    assert gain(points) == pytest.approx(-200e6)
    assert gain(list(reversed(points))) == pytest.approx(-200e6)
    with pytest.raises(BandError):
        gain([(0.6, 600e6), (0.6, 610e6)])
