"""Reference spur tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import spur  # noqa: E402
from strobe.measure import MeasurementError  # noqa: E402

F_REF = 50e6
PERIOD = 1 / F_REF
KVCO = -240e6


def ripple(tones, periods=8, drift=0.0, points=4000):
    """VCTRL at 0.6 V with tones {harmonic: peak volts} and a drift in volts a period."""
    t = np.linspace(0, periods * PERIOD, points * periods + 1)
    v = 0.6 + drift * t / PERIOD
    for harmonic, amplitude in tones.items():
        v = v + amplitude * np.sin(2 * np.pi * harmonic * F_REF * t + 0.3 * harmonic)
    return t, v


def test_known_tone_gives_known_sideband():
    print("1 mV at 50 MHz with 240 MHz/V")
    t, v = ripple({1: 1e-3})
    amplitudes = spur.harmonic_amplitudes(t, v, F_REF, PERIOD, 6, 4)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert max(amplitudes[1:]) < 1e-6

    # 240e6 * 1e-3 / (2 * 50e6) = 2.4e-3
    worst, harmonic, _ = spur.reference_spur(KVCO, amplitudes, F_REF)
    assert harmonic == 1
    assert worst == pytest.approx(20 * math.log10(2.4e-3), abs=0.02)
    assert worst == pytest.approx(-52.40, abs=0.02)


def test_harmonic_index_divides_the_deviation():
    print("the same tone at 100 MHz gives a sideband 6 dB lower")
    t, v = ripple({2: 1e-3})
    amplitudes = spur.harmonic_amplitudes(t, v, F_REF, 0.0, 6, 4)
    assert amplitudes[1] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[0] < 1e-6
    worst, harmonic, _ = spur.reference_spur(KVCO, amplitudes, F_REF)
    assert harmonic == 2
    assert worst == pytest.approx(20 * math.log10(1.2e-3), abs=0.02)


def test_drift_is_taken_out():
    print("a drift of 50 uV a period leaves the 200 uV tone alone")
    t, v = ripple({1: 200e-6}, drift=50e-6)
    amplitudes = spur.harmonic_amplitudes(t, v, F_REF, PERIOD, 5, 3)
    assert amplitudes[0] == pytest.approx(200e-6, rel=2e-3)
    assert max(amplitudes[1:]) < 1e-7


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_sideband_in_both_orders(order):
    print(f"unequal sidebands, larger at harmonic {order[1]}")
    small, large = order
    tones = {small: 100e-6, large: 3e-3}
    t, v = ripple(tones)
    amplitudes = spur.harmonic_amplitudes(t, v, F_REF, 0.0, 6, 4)
    worst, harmonic, sidebands = spur.reference_spur(KVCO, amplitudes, F_REF)
    assert harmonic == large
    assert worst == max(sidebands)
    assert worst == pytest.approx(20 * math.log10(240e6 * 3e-3 / (2 * large * F_REF)), abs=0.02)


def test_worst_picks_the_larger_list_entry_in_both_orders():
    print("sideband list in both orders")
    first, _, _ = spur.reference_spur(KVCO, [1e-3, 1e-4], F_REF)
    second, harmonic, _ = spur.reference_spur(KVCO, [1e-4, 4e-3], F_REF)
    assert first == pytest.approx(-52.40, abs=0.02)
    assert harmonic == 2
    assert second == pytest.approx(20 * math.log10(240e6 * 4e-3 / (4 * F_REF)), abs=0.02)


def test_sign_of_kvco_does_not_matter():
    assert spur.sideband_dbc(-240e6, 1e-3, 1, F_REF) == spur.sideband_dbc(240e6, 1e-3, 1, F_REF)


def test_drift_per_cycle():
    print("a ramp of 3 uV a cycle under the ripple")
    t, v = ripple({1: 1e-3, 2: 5e-4}, drift=3e-6)
    assert spur.drift_per_cycle(t, v, 0.3 * PERIOD, PERIOD, 6) == pytest.approx(3e-6, rel=1e-3)


def test_repeated_time_points_are_accepted():
    t, v = ripple({1: 1e-3})
    t = np.insert(t, 100, t[100])
    v = np.insert(v, 100, v[100])
    assert spur.harmonic_amplitudes(t, v, F_REF, 0.0, 6, 2)[0] == pytest.approx(1e-3, rel=1e-3)


def line_drift(root=12.5e-12, slope=-1.1e-6):
    """Drift in volts a cycle against the offset, nearly a line through root with slope volts per ps."""
    def drift(offset):
        picoseconds = (offset - root) / 1e-12
        return slope * picoseconds + 2e-9 * picoseconds ** 2
    return drift


def test_null_offset_finds_the_root():
    print("slope step and secant on a drift line through 12.5 ps")
    calls = []
    line = line_drift()

    def drift(offset, final):
        calls.append((offset, final))
        return line(offset)

    offset, residual, points = spur.null_offset(drift, 0.0, -1.5e-6 / 1e-12, 6, 1e-8, 5e-7)
    assert offset == pytest.approx(12.5e-12, abs=0.05e-12)
    assert abs(residual) <= 1e-8
    assert len(points) == len(calls) <= 6
    assert calls[1][0] == pytest.approx(0.0 - line(0.0) / (-1.5e-6 / 1e-12))
    assert not calls[0][1]


def test_null_offset_marks_the_runs_expected_to_end_it():
    print("runs after a drift within 0.5 uV are marked final, and a trusted start is final")
    seen = []
    line = line_drift()

    def drift(offset, final):
        seen.append((line(offset), final))
        return line(offset)

    spur.null_offset(drift, 0.0, -1.0e-6 / 1e-12, 6, 1e-8, 5e-7)
    for (before, _), (_, final) in zip(seen, seen[1:]):
        assert final == (abs(before) <= 5e-7)
    assert seen[-1][1]

    seen.clear()
    offset, _, points = spur.null_offset(drift, 12.5e-12, -1.0e-6 / 1e-12, 6, 1e-8, 5e-7, trusted=True)
    assert len(points) == 1 and seen[0][1]
    assert offset == 12.5e-12


def test_null_offset_takes_a_close_start_at_once():
    print("a start within the tolerance ends the search in one run")
    offset, residual, points = spur.null_offset(lambda offset, final: 3e-9, 7e-12, -1e6, 6, 1e-8, 5e-7)
    assert offset == 7e-12 and residual == 3e-9 and len(points) == 1


def test_null_offset_fails_without_a_root():
    with pytest.raises(MeasurementError):
        spur.null_offset(lambda offset, final: 1e-6 + 1e-12 * math.sin(offset * 1e11), 0.0, -1e6, 4, 1e-8, 5e-7)


def test_null_offset_fails_on_a_flat_drift():
    with pytest.raises(MeasurementError):
        spur.null_offset(lambda offset, final: 5e-6, 0.0, -1e6, 6, 1e-8, 5e-7)


@pytest.mark.parametrize("slope, steps, tolerance, near", [(0.0, 6, 1e-8, 5e-7), (math.nan, 6, 1e-8, 5e-7),
                                                           (-1e6, 1, 1e-8, 5e-7), (-1e6, 6, 0.0, 5e-7),
                                                           (-1e6, 6, 1e-8, 1e-9)])
def test_null_offset_refuses_bad_settings(slope, steps, tolerance, near):
    print(f"offset search with slope {slope}, {steps} steps, tolerance {tolerance}, near {near}")
    with pytest.raises(MeasurementError):
        spur.null_offset(lambda offset, final: 1e-6, 0.0, slope, steps, tolerance, near)


def fault_drift(root=-3643e-12, slope=-1.36e-6, curve=0.0):
    """Drift in volts a cycle under the pump fault: slope volts a cycle per ps through root, bent by curve."""
    def drift(offset):
        picoseconds = (offset - root) / 1e-12
        return slope * picoseconds + curve * picoseconds ** 2
    return drift


def paired_search(line, first, second, steps=6, tolerance=1e-6, near=100e-6):
    """Paired search on line, with every call to pair and drift in calls."""
    calls = []

    def pair(one, other):
        calls.append(("pair", one, other))
        return line(one), line(other)

    def drift(offset, final):
        calls.append(("drift", offset, final))
        return line(offset)

    return spur.paired_null_offset(pair, drift, first, second, steps, tolerance, near), calls


def test_paired_search_on_a_line_ends_with_its_secant():
    print("pair at -3335 and -3655 ps, line through -3643 ps: one secant run, marked final")
    line = fault_drift()
    (offset, residual, points), calls = paired_search(line, -3335e-12, -3655e-12)
    assert calls[0] == ("pair", -3335e-12, -3655e-12)
    assert [call[0] for call in calls] == ["pair", "drift"]
    assert calls[1][1] == pytest.approx(-3643e-12, abs=1e-18)
    assert calls[1][2]
    assert offset == calls[1][1]
    assert abs(residual) <= 1e-9
    assert [point[0] for point in points] == [-3335e-12, -3655e-12, offset]


def test_paired_search_on_a_curved_drift():
    print("drift bent by 0.2 uV a cycle over 100 ps squared: within 1 uV with one secant run")
    line = fault_drift(curve=2e-11)
    (offset, residual, points), calls = paired_search(line, -3335e-12, -3655e-12)
    assert abs(residual) <= 1e-6
    assert residual == line(offset)
    assert [call[0] for call in calls] == ["pair", "drift"]
    assert calls[1][2]
    assert len(points) == 3


def test_paired_search_without_a_bracket_goes_on_by_secant():
    print("both runs short of the null and the nearer 160 uV away: a search run, then the one marked final")
    line = fault_drift(root=-3780e-12, curve=5e-11)
    (offset, residual, points), calls = paired_search(line, -3335e-12, -3655e-12)
    assert line(-3335e-12) < line(-3655e-12) < -100e-6
    assert abs(residual) <= 1e-6
    assert offset == pytest.approx(-3780e-12, abs=1e-12)
    assert [call[0] for call in calls] == ["pair", "drift", "drift"]
    assert not calls[1][2]
    assert calls[2][2]


@pytest.mark.parametrize("order", ["start", "second"])
def test_paired_search_takes_a_run_within_tolerance(order):
    print(f"the {order} run of the pair lands within 1 uV: the search ends there")
    close, far = -3643e-12, -3335e-12
    first, second = (close, far) if order == "start" else (far, close)
    line = fault_drift(root=close + 0.3e-12)
    (offset, residual, points), calls = paired_search(line, first, second)
    assert offset == close
    assert residual == pytest.approx(line(close))
    assert len(calls) == 1 and len(points) == 2


def test_paired_search_puts_the_nearer_run_last():
    print("the later secants go through the nearer run of the pair")
    line = fault_drift(curve=5e-11)
    (_, _, points), _ = paired_search(line, -3700e-12, -3335e-12)
    assert points[1][0] == -3700e-12
    assert abs(points[1][1]) < abs(points[0][1])


@pytest.mark.parametrize("values", [(math.nan, -2e-6), (-400e-6, math.inf), (-400e-6,), (-400e-6, -1e-6, 0.0)])
def test_paired_search_fails_on_a_garbled_pair(values):
    print(f"pair reads {values}")
    with pytest.raises(MeasurementError):
        spur.paired_null_offset(lambda one, other: values, lambda offset, final: 0.0, -3335e-12, -3655e-12, 6,
                                1e-6, 100e-6)


def test_paired_search_fails_on_a_later_nan():
    with pytest.raises(MeasurementError, match="not a number"):
        spur.paired_null_offset(lambda one, other: (-400e-6, 20e-6), lambda offset, final: math.nan, -3335e-12,
                                -3655e-12, 6, 1e-6, 100e-6)


def test_paired_search_passes_on_a_failed_run():
    print("a run of the pair that fails ends the search")

    def pair(one, other):
        raise MeasurementError("the waveform needs at least four samples")

    with pytest.raises(MeasurementError, match="four samples"):
        spur.paired_null_offset(pair, lambda offset, final: 0.0, -3335e-12, -3655e-12, 6, 1e-6, 100e-6)


def test_paired_search_fails_without_a_root():
    with pytest.raises(MeasurementError, match="after 4 offsets"):
        paired_search(lambda offset: 5e-6 + 1e-6 * math.sin(offset * 1e11), -3335e-12, -3655e-12, steps=4)


def test_paired_search_fails_on_a_flat_pair():
    with pytest.raises(MeasurementError, match="no slope"):
        paired_search(lambda offset: 5e-6, -3335e-12, -3655e-12)


@pytest.mark.parametrize("first, second, steps, tolerance, near", [
    (-3335e-12, -3335e-12, 6, 1e-6, 100e-6), (math.nan, -3655e-12, 6, 1e-6, 100e-6),
    (-3335e-12, -3655e-12, 2, 1e-6, 100e-6), (-3335e-12, -3655e-12, 6, 0.0, 100e-6),
    (-3335e-12, -3655e-12, 6, 1e-6, 1e-7)])
def test_paired_search_refuses_bad_settings(first, second, steps, tolerance, near):
    print(f"paired search from {first} and {second}, {steps} steps, tolerance {tolerance}, near {near}")
    with pytest.raises(MeasurementError):
        paired_search(fault_drift(), first, second, steps, tolerance, near)


def test_leak_offset_for_a_sink_leak():
    print("6.25 uA out of VOUT against a 37.5 uA DN step moves FB 3.33 ns earlier")
    shift = spur.leak_offset(-6.25e-6, -43.75e-6, 31.25e-6, PERIOD)
    assert shift == pytest.approx(-6.25e-6 * PERIOD / 37.5e-6, rel=1e-9)
    assert shift == pytest.approx(-3.333e-9, abs=1e-12)


def test_leak_offset_for_a_source_leak():
    print("5 uA into VOUT against a 40 uA UP step moves FB 2.5 ns later")
    assert spur.leak_offset(5e-6, -35e-6, 45e-6, PERIOD) == pytest.approx(2.5e-9, abs=1e-12)


def test_leak_offset_without_a_leak():
    print("no idle current, no change")
    assert spur.leak_offset(0.0, -37.9e-6, 37.8e-6, PERIOD) == 0.0
    assert abs(spur.leak_offset(-1e-9, -37.9e-6, 37.8e-6, PERIOD)) < 1e-12


@pytest.mark.parametrize("idle, sinking, sourcing, period", [
    (math.nan, -37e-6, 37e-6, PERIOD), (-6e-6, -37e-6, math.inf, PERIOD), (-6e-6, -37e-6, 37e-6, 0.0),
    (-6e-6, -37e-6, -8e-6, PERIOD), (6e-6, 8e-6, 37e-6, PERIOD), (-30e-6, -37e-6, 20e-6, PERIOD)])
def test_leak_offset_refuses_bad_currents(idle, sinking, sourcing, period):
    print(f"idle {idle}, UP {sinking}, DN {sourcing} A over {period} s")
    with pytest.raises(MeasurementError):
        spur.leak_offset(idle, sinking, sourcing, period)


def test_pulse_slope_takes_the_lengthened_pulse():
    print("37.8 uA DN step before REF and 31.6 uA UP step after it, on 27.6 pF")
    currents = (-6.37e-6, -38.0e-6, 31.43e-6)
    early = spur.pulse_slope(*currents, -3.3e-9, 27.6e-12)
    late = spur.pulse_slope(*currents, 30e-12, 27.6e-12)
    assert early * 1e-12 == pytest.approx(-37.8e-6 / 27.6, rel=1e-9)
    assert early * 1e-12 == pytest.approx(-1.3696e-6, rel=1e-3)
    assert late * 1e-12 == pytest.approx(-31.63e-6 / 27.6, rel=1e-9)


@pytest.mark.parametrize("idle, sinking, sourcing, offset, capacitance", [
    (0.0, -37e-6, 37e-6, 1e-12, 0.0), (0.0, -37e-6, math.nan, -1e-12, 27e-12), (0.0, 2e-6, 37e-6, 1e-12, 27e-12),
    (0.0, -37e-6, -1e-6, -1e-12, 27e-12)])
def test_pulse_slope_refuses_bad_currents(idle, sinking, sourcing, offset, capacitance):
    print(f"idle {idle}, UP {sinking}, DN {sourcing} A at {offset} s on {capacitance} F")
    with pytest.raises(MeasurementError):
        spur.pulse_slope(idle, sinking, sourcing, offset, capacitance)


def test_drift_slope_through_the_last_two_points():
    print("slope of the last two search points")
    assert spur.drift_slope([(0.0, 60e-6), (20e-12, 40e-6), (56e-12, 1e-6)]) == pytest.approx(-39e-6 / 36e-12)
    assert spur.drift_slope([(0.0, 60e-6)]) is None
    assert spur.drift_slope([(1e-12, 60e-6), (1e-12, 50e-6)]) is None


def test_step_capacitance():
    print("120 fF charged by a 50 mV step over a periodic gate current")
    t = np.linspace(0, 40e-9, 40001)
    edge = 20e-9
    cycle = 1 / 600e6
    current = 2e-6 * np.sin(2 * np.pi * t / cycle)
    current = current - np.where(t >= edge, 120e-15 * 0.05 / 1e-9 * np.exp(-(t - edge) / 1e-9), 0.0)
    value = spur.step_capacitance(t, current, edge, 6 * cycle, 8 * cycle, 0.05)
    assert value == pytest.approx(120e-15, rel=0.02)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "backwards", "lengths", "outside"])
def test_garbled_waveforms_fail(case):
    print(f"garbled waveform: {case}")
    t, v = ripple({1: 1e-3})
    periods = 6
    if case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "nan":
        v = v.copy()
        v[500] = np.nan
    elif case == "short":
        t, v = t[:3], v[:3]
    elif case == "backwards":
        t = t.copy()
        t[500], t[501] = t[501], t[500]
    elif case == "lengths":
        v = v[:-10]
    elif case == "outside":
        periods = 9
    with pytest.raises(MeasurementError):
        spur.harmonic_amplitudes(t, v, F_REF, 0.0, periods, 4)


def test_missing_ripple_fails():
    with pytest.raises(MeasurementError):
        spur.reference_spur(KVCO, [], F_REF)
    with pytest.raises(MeasurementError):
        spur.reference_spur(KVCO, [0.0, 1e-3], F_REF)
    with pytest.raises(MeasurementError):
        spur.sideband_dbc(0.0, 1e-3, 1, F_REF)


def test_largest_line_finds_a_known_tone():
    print("30 uV at 600 MHz under 400 uV at 50 MHz")
    t, v = ripple({1: 400e-6, 12: 30e-6})
    frequency, amplitude = spur.largest_line(t, v, F_REF, PERIOD, 6, 6 * F_REF)
    assert frequency == pytest.approx(600e6)
    assert amplitude == pytest.approx(30e-6, rel=1e-3)


def test_largest_line_between_bins_reads_within_the_window_loss():
    print("a tone half a bin off 600 MHz")
    t = np.linspace(0, 8 * PERIOD, 32001)
    tone = 600e6 + F_REF / 12
    v = 0.6 + 400e-6 * np.sin(2 * np.pi * F_REF * t) + 30e-6 * np.sin(2 * np.pi * tone * t + 0.2)
    frequency, amplitude = spur.largest_line(t, v, F_REF, PERIOD, 6, 6 * F_REF)
    assert abs(frequency - tone) <= F_REF / 6
    assert 0.84 * 30e-6 < amplitude <= 1.01 * 30e-6


@pytest.mark.parametrize("order", [(7, 13), (13, 7)])
def test_largest_line_in_both_orders(order):
    print(f"two lines above 300 MHz, larger at harmonic {order[1]}")
    small, large = order
    t, v = ripple({1: 400e-6, small: 10e-6, large: 25e-6})
    frequency, amplitude = spur.largest_line(t, v, F_REF, 0.0, 6, 6 * F_REF)
    assert frequency == pytest.approx(large * F_REF)
    assert amplitude == pytest.approx(25e-6, rel=1e-3)


def test_largest_line_leaves_out_lines_at_or_below_the_limit():
    print("a large 300 MHz tone is not above 300 MHz")
    t, v = ripple({6: 1e-3, 9: 5e-6})
    frequency, amplitude = spur.largest_line(t, v, F_REF, 0.0, 6, 6 * F_REF)
    assert frequency == pytest.approx(450e6)
    assert amplitude == pytest.approx(5e-6, rel=1e-2)


@pytest.mark.parametrize("case", ["nan", "outside", "above", "lengths"])
def test_largest_line_fails_on_garbled_input(case):
    print(f"garbled line search: {case}")
    t, v = ripple({12: 30e-6})
    periods, above = 6, 6 * F_REF
    if case == "nan":
        v = v.copy()
        v[700] = np.inf
    elif case == "outside":
        periods = 9
    elif case == "above":
        above = 20e9
    elif case == "lengths":
        t = t[:-5]
    with pytest.raises(MeasurementError):
        spur.largest_line(t, v, F_REF, 0.0, periods, above)


def running_ring(drift, cycles=6, kick=1e-3, ring=604e6):
    """VCTRL with a 50 MHz ripple, a drift a period and a ring kick at eight times the ring, and PH0 of that ring."""
    t = np.linspace(0, cycles * PERIOD, 200 * 1000 * cycles // 8 + 1)
    v = 0.56 + drift * t / PERIOD + 400e-6 * np.sin(2 * np.pi * F_REF * t)
    v = v + kick * np.sin(2 * np.pi * 8 * ring * t + 0.4)
    clock = 0.6 + 0.6 * np.tanh(20 * np.sin(2 * np.pi * ring * t + 0.1))
    return t, v, clock


@pytest.mark.parametrize("drift", [3e-6, -3e-6])
def test_clock_averaged_drift_sees_through_the_ring_kick(drift):
    print(f"{drift * 1e6:+.0f} uV a period under a 1 mV kick at 4.83 GHz")
    t, v, clock = running_ring(drift)
    first = 3 * PERIOD - 1e-9
    averaged = spur.drift_per_cycle(t, v, first, PERIOD, 3, clock, 0.6)
    assert averaged == pytest.approx(drift, abs=0.1e-6)

    # A point sample lands on the kick
    sampled = spur.drift_per_cycle(t, v, first, PERIOD, 3)
    assert abs(sampled - drift) > 10e-6


def test_clock_averaged_samples_know_the_level():
    print("a flat 0.56 V under the kick reads 0.56 V in every cycle")
    t, v, clock = running_ring(0.0, kick=2e-3)
    v = v - 400e-6 * np.sin(2 * np.pi * F_REF * t)
    samples = spur.clock_averaged_samples(t, v, clock, 0.6, 2 * PERIOD, PERIOD, 4)
    assert samples == pytest.approx([0.56] * 4, abs=2e-6)


@pytest.mark.parametrize("case", ["stopped", "lengths", "nan", "outside", "first"])
def test_clock_averaged_samples_fail_on_garbled_input(case):
    print(f"garbled clock: {case}")
    t, v, clock = running_ring(1e-6)
    first, count = 2 * PERIOD, 3
    if case == "stopped":
        clock = np.full_like(t, 1.2)
    elif case == "lengths":
        clock = clock[:-3]
    elif case == "nan":
        clock = clock.copy()
        clock[800] = np.nan
    elif case == "outside":
        count = 6
    elif case == "first":
        first = 1e-10
    with pytest.raises(MeasurementError):
        spur.clock_averaged_samples(t, v, clock, 0.6, first, PERIOD, count)


def test_largest_line_keeps_below_its_upper_limit():
    print("lines at 350 MHz and 4.8 GHz, split at 1 GHz")
    t, v = ripple({1: 400e-6, 7: 50e-6, 96: 1e-3})
    low = spur.largest_line(t, v, F_REF, PERIOD, 6, 6 * F_REF, 1e9)
    high = spur.largest_line(t, v, F_REF, PERIOD, 6, 1e9)
    assert low[0] == pytest.approx(350e6)
    assert low[1] == pytest.approx(50e-6, rel=1e-2)
    assert high[0] == pytest.approx(4.8e9)
    assert high[1] == pytest.approx(1e-3, rel=1e-2)
    with pytest.raises(MeasurementError):
        spur.largest_line(t, v, F_REF, PERIOD, 6, 1e9, 1e9)
