"""Waveform measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository on the path so that a bare `pytest` run finds strobe
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe.measure import (  # noqa: E402
    MeasurementError,
    NotSettled,
    average_power,
    crossings,
    cycles_between,
    duty_cycle,
    frequency,
    largest_difference_pct,
    mean,
    phase_errors,
    settled_value,
    read_wrdata,
    settling,
)

CASES = Path(__file__).resolve().parent / "cases"
F_OUT = 600e6
PERIOD = 1 / F_OUT
STEP = PERIOD / 200
REF_PERIOD = 20e-9
EDGE = 40e-12
VDD = 1.2
MID = VDD / 2
PS = 1e-12


def pulse_train(t, rises, high_time, edge=EDGE):
    """Trapezoid pulses whose mid-rail crossings sit exactly at rises and rises + high_time."""
    points_t = [t[0]]
    points_v = [0.0]
    for rise in rises:
        points_t += [
            rise - edge / 2,
            rise + edge / 2,
            rise + high_time - edge / 2,
            rise + high_time + edge / 2,
        ]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(t[-1])
    points_v.append(0.0)
    return np.interp(t, points_t, points_v)


def clock(cycles, period=PERIOD, duty=0.5, delay=0.0, step=STEP):
    t = np.arange(0, (cycles + 1) * period, step)
    rises = period / 2 + delay + period * np.arange(cycles)
    return t, pulse_train(t, rises, duty * period)


def write(path, text):
    path.write_text(text)
    return path


# Reader

def test_read_wrdata_round_trip(tmp_path):
    path = write(
        tmp_path / "wave.txt",
        " time            v(ref)          v(fb)           \n"
        " 0.00000000e+00  1.20000000e+00 -1.00000000e-03 \n"
        " 1.00000000e-12  6.00000000e-01  2.50000000e-01 \n"
        " 2.00000000e-12  0.00000000e+00  1.20000000e+00 \n",
    )
    data = read_wrdata(path)
    assert list(data) == ["time", "v(ref)", "v(fb)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_array_equal(data["v(ref)"], [1.2, 0.6, 0.0])
    np.testing.assert_array_equal(data["v(fb)"], [-1e-3, 0.25, 1.2])


def test_read_wrdata_ngspice_case():
    data = read_wrdata(CASES / "pulse_600mhz.txt")
    t = data["time"]
    print(f"case rows {t.size}, span {t[-1] * 1e9:.2f} ns")

    assert frequency(t, data["v(a)"], MID) == pytest.approx(F_OUT, rel=1e-3)
    assert duty_cycle(t, data["v(a)"], MID) == pytest.approx(0.40, abs=0.005)
    _, errors = phase_errors(t, data["v(a)"], data["v(b)"], MID)
    assert errors.size == 5
    np.testing.assert_allclose(errors, 300 * PS, atol=1 * PS)


GARBLED = {
    "empty": "",
    "blank lines": "\n   \n\n",
    "header only": " time  v(a)  v(b)\n",
    "no vector names": " 0.0  1.2\n 1e-12  1.1\n",
    "truncated row": " time  v(a)\n 0.0  1.2\n 1e-12\n 2e-12  1.0\n",
    "extra field": " time  v(a)\n 0.0  1.2\n 1e-12  1.1  0.3\n",
    "text field": " time  v(a)\n 0.0  1.2\n 1e-12  high\n",
    "not a number": " time  v(a)\n 0.0  1.2\n 1e-12  nan\n",
    "repeated name": " time  v(a)  v(a)\n 0.0  1.2  1.2\n",
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_read_wrdata_rejects_garbled(tmp_path, name):
    path = write(tmp_path / "wave.txt", GARBLED[name])
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_names_bad_line(tmp_path):
    path = write(tmp_path / "wave.txt", " time  v(a)\n 0.0  1.2\n 1e-12\n")
    with pytest.raises(MeasurementError, match=r"wave\.txt:3"):
        read_wrdata(path)


# Crossings

def test_crossings_rise_and_fall_of_sine():
    t = np.arange(0, 10 * PERIOD, STEP)
    v = np.sin(2 * np.pi * F_OUT * t + 0.1)
    offset = -0.1 / (2 * np.pi * F_OUT)

    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    expected_rises = offset + PERIOD * np.arange(1, 11)
    expected_falls = offset + PERIOD * (np.arange(10) + 0.5)
    np.testing.assert_allclose(rises, expected_rises[expected_rises < t[-1]], atol=0.01 * PS)
    np.testing.assert_allclose(falls, expected_falls, atol=0.01 * PS)


def test_crossings_follow_level():
    t = np.arange(0, 3 * PERIOD, STEP)
    v = np.sin(2 * np.pi * F_OUT * t)
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rises[0], PERIOD / 12, atol=0.05 * PS)
    np.testing.assert_allclose(falls[0], PERIOD * 5 / 12, atol=0.05 * PS)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.4, 1.2])
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [1.25e-9])
    assert crossings(t, v, 0.6, "fall").size == 0


@pytest.mark.parametrize("edge", ["rising", "RISE", "up", "both", ""])
def test_crossings_reject_unknown_edge(edge):
    t, v = clock(4)
    with pytest.raises(MeasurementError, match="unknown edge"):
        crossings(t, v, MID, edge)


def test_crossings_reject_mismatched_lengths():
    with pytest.raises(MeasurementError):
        crossings(np.arange(10.0), np.zeros(9), 0.5, "rise")


# Frequency

def test_frequency_of_square_wave():
    t, v = clock(20)
    measured = frequency(t, v, MID)
    print(f"square wave {measured / 1e6:.4f} MHz")
    assert measured == pytest.approx(F_OUT, rel=1e-3)


def test_frequency_of_sine_wave():
    t = np.arange(0, 20 * PERIOD, STEP)
    v = MID + MID * np.sin(2 * np.pi * F_OUT * t)
    assert frequency(t, v, MID) == pytest.approx(F_OUT, rel=1e-3)


def test_frequency_honours_start():
    slow_t, slow_v = clock(10, period=2 * PERIOD)
    fast_t, fast_v = clock(20)
    t = np.concatenate((slow_t, slow_t[-1] + STEP + fast_t))
    v = np.concatenate((slow_v, fast_v))
    boundary = slow_t[-1]

    assert frequency(t, v, MID, start=boundary) == pytest.approx(F_OUT, rel=1e-3)
    assert frequency(t, v, MID, start=None) < 0.8 * F_OUT


def test_frequency_honours_stop():
    fast_t, fast_v = clock(20)
    slow_t, slow_v = clock(10, period=2 * PERIOD)
    t = np.concatenate((fast_t, fast_t[-1] + STEP + slow_t))
    v = np.concatenate((fast_v, slow_v))
    boundary = fast_t[-1]

    assert frequency(t, v, MID, stop=boundary) == pytest.approx(F_OUT, rel=1e-3)
    assert frequency(t, v, MID, start=boundary) == pytest.approx(F_OUT / 2, rel=1e-3)
    with pytest.raises(MeasurementError, match="at least 3"):
        frequency(t, v, MID, start=boundary, stop=boundary + 2 * PERIOD)


def test_frequency_needs_three_crossings():
    t, v = clock(2)
    with pytest.raises(MeasurementError, match="at least 3"):
        frequency(t, v, MID)


def test_frequency_fails_on_flat_signal():
    t = np.arange(0, 10 * PERIOD, STEP)
    with pytest.raises(MeasurementError):
        frequency(t, np.full(t.size, VDD), MID)


# Duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.60, 0.25])
def test_duty_cycle(duty):
    t, v = clock(20, duty=duty)
    measured = duty_cycle(t, v, MID)
    print(f"duty {duty:.2f} measured {measured:.4f}")
    assert measured == pytest.approx(duty, abs=0.002)


def test_duty_cycle_honours_start():
    wide_t, wide_v = clock(10, duty=0.7)
    narrow_t, narrow_v = clock(10, duty=0.3)
    t = np.concatenate((wide_t, wide_t[-1] + STEP + narrow_t))
    v = np.concatenate((wide_v, narrow_v))
    assert duty_cycle(t, v, MID, start=wide_t[-1]) == pytest.approx(0.3, abs=0.002)


# Phase errors

def reference_and_feedback(fb_offsets, cycles=10, step=STEP):
    t = np.arange(0, (cycles + 1) * REF_PERIOD, step)
    ref_rises = REF_PERIOD / 2 + REF_PERIOD * np.arange(cycles)
    fb_rises = np.sort(np.concatenate([ref_rises + offset for offset in fb_offsets]))
    ref = pulse_train(t, ref_rises, REF_PERIOD / 2)
    fb = pulse_train(t, fb_rises, 100 * PS)
    return t, ref, fb, ref_rises


@pytest.mark.parametrize("delay_ps", [300, -300])
def test_phase_errors_sign(delay_ps):
    t, ref, fb, ref_rises = reference_and_feedback([delay_ps * PS])
    times, errors = phase_errors(t, ref, fb, MID)
    print(f"FB shifted {delay_ps:+d} ps, errors {errors.mean() / PS:+.2f} ps")

    # A late FB misses the first REF edge, which has no FB edge before it
    expected_times = ref_rises[1:] if delay_ps > 0 else ref_rises
    np.testing.assert_allclose(times, expected_times, atol=0.5 * PS)
    np.testing.assert_allclose(errors, delay_ps * PS, atol=0.5 * PS)


@pytest.mark.parametrize("offsets_ps, nearest_ps", [((-300, 500), -300), ((-500, 300), 300)])
def test_phase_errors_pick_nearest(offsets_ps, nearest_ps):
    t, ref, fb, _ = reference_and_feedback([x * PS for x in offsets_ps])
    _, errors = phase_errors(t, ref, fb, MID)
    np.testing.assert_allclose(errors, nearest_ps * PS, atol=0.5 * PS)


def test_phase_errors_skip_reference_before_first_feedback():
    t, ref, fb, ref_rises = reference_and_feedback([300 * PS])
    fb[t < 3 * REF_PERIOD] = 0.0
    times, _ = phase_errors(t, ref, fb, MID)
    assert times[0] == pytest.approx(ref_rises[4], abs=0.5 * PS)


def test_phase_errors_drop_unfinished_last_edge():
    t, ref, fb, ref_rises = reference_and_feedback([300 * PS])
    kept = t <= ref_rises[-1] + 200 * PS
    times, errors = phase_errors(t[kept], ref[kept], fb[kept], MID)
    assert times[-1] == pytest.approx(ref_rises[-2], abs=0.5 * PS)
    np.testing.assert_allclose(errors, 300 * PS, atol=0.5 * PS)


def test_phase_errors_fail_without_feedback():
    t, ref, _, _ = reference_and_feedback([0.0])
    with pytest.raises(MeasurementError, match="FB"):
        phase_errors(t, ref, np.zeros(t.size), MID)


# Settling

SAMPLE_TIMES = REF_PERIOD * np.arange(250)
WINDOW = 1e-6
TOLERANCE = 50 * PS


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_exponential(sign):
    errors = sign * 1e-9 * np.exp(-SAMPLE_TIMES / 0.4e-6)
    lock = settling(SAMPLE_TIMES, errors, WINDOW, TOLERANCE, 0.0, 20 * PS)
    print(f"decay sign {sign:+d}, lock {lock * 1e6:.3f} us")

    # The decay crosses 50 ps at 0.4 us * ln(20) = 1.198 us
    assert lock == pytest.approx(1.20e-6, abs=1e-12)


@pytest.mark.parametrize("last_excursion_ps", [55, -55])
def test_settling_ringing(last_excursion_ps):
    errors = np.zeros(SAMPLE_TIMES.size)
    errors[:8] = np.array([800, -400, 200, -120, 60, last_excursion_ps, 30, -20]) * PS
    lock = settling(SAMPLE_TIMES, errors, WINDOW, TOLERANCE, 0.0, 20 * PS)
    assert lock == pytest.approx(SAMPLE_TIMES[6])


def test_settling_with_offset_mean():
    errors = 300 * PS + 1e-9 * np.exp(-SAMPLE_TIMES / 0.4e-6)
    lock = settling(SAMPLE_TIMES, errors, WINDOW, TOLERANCE, 300 * PS, 20 * PS)
    assert lock == pytest.approx(1.20e-6, abs=1e-12)


def test_settling_never_settles():
    errors = 200 * PS * np.sin(2 * np.pi * 2e6 * SAMPLE_TIMES)
    with pytest.raises(NotSettled) as failure:
        settling(SAMPLE_TIMES, errors, WINDOW, TOLERANCE, 0.0, 20 * PS)
    print(f"ringing spread {failure.value.spread / PS:.1f} ps")
    assert failure.value.spread == pytest.approx(200 * PS, rel=0.05)


@pytest.mark.parametrize("spike_ps", [60, -60])
def test_settling_spike_in_window(spike_ps):
    errors = np.zeros(SAMPLE_TIMES.size)
    errors[-10] = spike_ps * PS
    with pytest.raises(NotSettled):
        settling(SAMPLE_TIMES, errors, WINDOW, TOLERANCE, 0.0, 20 * PS)


@pytest.mark.parametrize("final_ps", [300, -300])
def test_settling_wrong_mean(final_ps):
    errors = np.full(SAMPLE_TIMES.size, final_ps * PS)
    with pytest.raises(NotSettled, match="final value"):
        settling(SAMPLE_TIMES, errors, WINDOW, TOLERANCE, 0.0, 100 * PS)


@pytest.mark.parametrize("span", [0.8e-6, 1.0e-6])
def test_settling_run_too_short(span):
    times = np.arange(0, span + REF_PERIOD / 2, REF_PERIOD)
    errors = np.zeros(times.size)
    with pytest.raises(MeasurementError, match="shorter than"):
        settling(times, errors, WINDOW, TOLERANCE, 0.0, 20 * PS)


# Window mean

def test_mean_of_a_ramp_off_grid():
    t = np.linspace(0, 100e-9, 101)
    v = 0.5 + 1e7 * t
    assert mean(t, v, 12.3e-9, 67.8e-9) == pytest.approx(0.5 + 1e7 * (12.3e-9 + 67.8e-9) / 2, rel=1e-12)


def test_mean_weights_by_time():
    t = np.array([0.0, 1e-9, 1.001e-9, 10e-9])
    v = np.array([1.0, 1.0, 0.0, 0.0])
    assert mean(t, v, 0.0, 10e-9) == pytest.approx(0.10005, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(50e-9, 50e-9), (60e-9, 40e-9), (-1e-9, 40e-9), (10e-9, 101e-9)])
def test_mean_rejects_window(start, stop):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        mean(t, np.ones(t.size), start, stop)


# Power

def test_average_power_constant():
    t = np.linspace(0, 100e-9, 1001)
    current = np.full(t.size, 10e-3)
    assert average_power(t, current, VDD, 10e-9, 90e-9) == pytest.approx(12e-3, rel=1e-12)


@pytest.mark.parametrize("as_array", [False, True])
def test_average_power_ramp_off_grid(as_array):
    t = np.linspace(0, 100e-9, 101)
    slope = 1e5
    current = 1e-3 + slope * t
    voltage = np.full(t.size, VDD) if as_array else VDD
    start, stop = 12.3e-9, 67.8e-9
    expected = VDD * (1e-3 + slope * (start + stop) / 2)
    assert average_power(t, current, voltage, start, stop) == pytest.approx(expected, rel=1e-12)


def test_average_power_pulsed():
    t, shape = clock(20, duty=0.2)
    current = 10e-3 * shape / VDD
    start, stop = PERIOD / 4, 20.25 * PERIOD
    measured = average_power(t, current, VDD, start, stop)
    print(f"pulsed current power {measured * 1e3:.4f} mW")
    assert measured == pytest.approx(0.2 * 10e-3 * VDD, rel=0.01)


@pytest.mark.parametrize("start, stop", [(50e-9, 50e-9), (60e-9, 40e-9), (-1e-9, 40e-9), (10e-9, 101e-9)])
def test_average_power_rejects_window(start, stop):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        average_power(t, np.full(t.size, 1e-3), VDD, start, stop)


def test_average_power_rejects_source_sign():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError, match="negative"):
        average_power(t, np.full(t.size, -1e-3), VDD, 0.0, 100e-9)


# Clock cycles in each divided period

def divided_clock(ratios, period=PERIOD):
    """A clock and a divided signal whose successive periods hold the given numbers of clock cycles."""
    cycles = sum(ratios) + 2
    t, fast = clock(cycles, period=period)
    rises = [period / 2 + period * (sum(ratios[:k]) + 0.25) for k in range(len(ratios) + 1)]
    return t, fast, pulse_train(t, rises, period / 2)


@pytest.mark.parametrize("ratios", [[12, 12, 12], [8, 8], [11, 13, 12]])
def test_cycles_between_counts(ratios):
    t, fast, divided = divided_clock(ratios)
    counts = cycles_between(t, fast, divided, MID)
    print(f"expected {ratios}, counted {counts}")
    assert counts == ratios


def test_cycles_between_honours_start():
    t, fast, divided = divided_clock([10, 12, 12])
    assert cycles_between(t, fast, divided, MID, start=PERIOD * 5) == [12, 12]


def test_cycles_between_needs_two_divided_edges():
    t, fast, divided = divided_clock([12])
    with pytest.raises(MeasurementError):
        cycles_between(t, fast, divided, MID, start=PERIOD * 5)


# Sequence agreement

@pytest.mark.parametrize("worst", [0, 4])
def test_largest_difference_pct_finds_the_worst_in_either_place(worst):
    transistor = np.array([2000, 1500, 1100, 800, 600]) * PS
    model = transistor.copy()
    model[worst] -= 300 * PS
    model[4 - worst] += 100 * PS
    found = largest_difference_pct(transistor, model, 2000 * PS)
    print(f"worst at {worst}: {found:.2f} %")
    assert found == pytest.approx(15.0)


def test_largest_difference_pct_keeps_the_sign_out():
    transistor = np.array([2000, 400]) * PS
    assert largest_difference_pct(transistor, transistor + 80 * PS, -2000 * PS) == pytest.approx(4.0)
    assert largest_difference_pct(transistor + 80 * PS, transistor, 2000 * PS) == pytest.approx(4.0)


@pytest.mark.parametrize("first, second, scale", [([1.0, 2.0], [1.0], 1.0), ([], [], 1.0), ([1.0], [np.nan], 1.0),
                                                  ([1.0], [2.0], 0.0), ([1.0], [2.0], np.inf)])
def test_largest_difference_pct_rejects_bad_input(first, second, scale):
    with pytest.raises(MeasurementError):
        largest_difference_pct(first, second, scale)


# Settled value of a slow tail

@pytest.mark.parametrize("sign", [1, -1])
def test_settled_value_of_an_exponential(sign):
    tau = 340e-9
    final = 0.8853
    samples = [final + sign * 6e-3 * np.exp(-t / tau) for t in (200e-9, 400e-9, 600e-9)]
    found = settled_value(*samples)
    print(f"samples {samples}, limit {found:.6f}")
    assert found == pytest.approx(final, abs=1e-9)


def test_settled_value_of_a_ringing_tail():
    samples = [1.0 + 0.4 * (-0.5) ** k for k in range(3)]
    assert settled_value(*samples) == pytest.approx(1.0)


def test_settled_value_of_a_flat_trace():
    assert settled_value(0.7, 0.7, 0.7) == 0.7


@pytest.mark.parametrize("samples", [(1.0, 1.1, 1.3), (1.0, 1.1, 0.9), (1.0, 1.0, 1.1), (1.0, np.nan, 1.1)])
def test_settled_value_rejects_a_trace_that_does_not_settle(samples):
    with pytest.raises(MeasurementError):
        settled_value(*samples)
