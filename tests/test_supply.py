"""Supply step tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import supply_step  # noqa: E402
from strobe import supply  # noqa: E402

N = 12
REF_PERIOD = 20e-9
CLOCK_PERIOD = REF_PERIOD / N


def reference(count, start=100e-9):
    return start + REF_PERIOD * np.arange(count)


def clock(ref_edges, errors, n=N, lead=3):
    """Clock edges n a reference cycle, edge n*k at ref_edges[k] + errors[k], evenly spaced between."""
    marks = ref_edges + np.asarray(errors)
    edges = [marks[0] - CLOCK_PERIOD * j for j in range(lead, 0, -1)]
    for first, second in zip(marks, marks[1:]):
        edges += list(first + (second - first) * np.arange(n) / n)
    edges.append(marks[-1])
    return np.array(edges)


# Output phase error


def test_output_errors_follow_a_known_error_past_half_a_clock_period():
    print("clock 200 ps late, then 1.2 ns late, then back")
    errors = np.array([200, 200, 500, 1200, -300, 200]) * 1e-12
    ref_edges = reference(len(errors))
    times, found = supply.output_errors(ref_edges, clock(ref_edges, errors), N)
    assert times == pytest.approx(ref_edges)
    assert found == pytest.approx(errors, abs=1e-15)


def test_output_errors_sign_is_clock_late_positive():
    print("clock 150 ps early")
    ref_edges = reference(4)
    _, found = supply.output_errors(ref_edges, clock(ref_edges, [-150e-12] * 4), N)
    assert found == pytest.approx([-150e-12] * 4, abs=1e-15)


@pytest.mark.parametrize("n", [N // 2, 2 * N, N - 1])
def test_output_errors_fail_on_a_wrong_count(n):
    print(f"clock of {N} edges a cycle counted as {n}")
    ref_edges = reference(12)
    with pytest.raises(supply.SupplyError, match="did not run"):
        supply.output_errors(ref_edges, clock(ref_edges, [100e-12] * 12), n)


def test_output_errors_drop_reference_edges_past_the_clock_record():
    print("clock record ending two cycles before the reference")
    ref_edges = reference(6)
    edges = clock(ref_edges, [0.0] * 6)
    times, _ = supply.output_errors(ref_edges, edges[edges < ref_edges[3] + 1e-12], N)
    assert times == pytest.approx(ref_edges[:4])


@pytest.mark.parametrize("ref_edges, clock_edges, n", [
    ([], [1e-9, 2e-9], N),
    ([1e-9], [0.5e-9, 2e-9], N),
    ([1e-9, 2e-9], [], N),
    ([1e-9, math.nan], [0.5e-9, 2e-9], N),
    ([2e-9, 1e-9], [0.5e-9, 2e-9], N),
    ([1e-9, 21e-9], [0.5e-9, 0.5e-9, 2e-9], N),
    ([1e-9, 21e-9], [0.5e-9, 2e-9], 0),
    ([1e-9, 21e-9], [0.5e-9, 2e-9], 2.5),
    ([1e-9, 21e-9], [30e-9, 31e-9], N),
])
def test_output_errors_refuse_garbled_edges(ref_edges, clock_edges, n):
    print(f"reference {ref_edges}, clock {clock_edges}, n {n}")
    with pytest.raises(supply.SupplyError):
        supply.output_errors(ref_edges, clock_edges, n)


# Excursion and settling


STEP = 1e-6
TIMES = STEP + REF_PERIOD * np.arange(-20, 40)


def stepped(before, after):
    values = np.full(TIMES.size, before, dtype=float)
    values[TIMES >= STEP] = after
    return values


def test_excursion_of_a_known_step_response():
    print("10 ps before the step, a peak of 75 ps 60 ns after it")
    values = stepped(10e-12, 10e-12)
    window = np.flatnonzero((TIMES >= STEP - 280e-9) & (TIMES < STEP))
    values[window[::2]] += 2e-12
    values[np.searchsorted(TIMES, STEP + 60e-9)] = 85e-12
    figures = supply.excursion(TIMES, values, STEP, 280e-9)
    assert figures["mean"] == pytest.approx(11e-12)
    assert figures["spread"] == pytest.approx(1e-12)
    assert figures["peak"] == pytest.approx(74e-12)
    assert figures["peak_time"] == pytest.approx(60e-9)


@pytest.mark.parametrize("first, second, peak, when", [(60e-12, -80e-12, -80e-12, 200e-9),
                                                       (-80e-12, 60e-12, -80e-12, 40e-9),
                                                       (80e-12, -60e-12, 80e-12, 40e-9),
                                                       (-60e-12, 80e-12, 80e-12, 200e-9)])
def test_excursion_keeps_the_larger_move_in_either_order(first, second, peak, when):
    print(f"moves of {first * 1e12:.0f} ps 40 ns after the step and {second * 1e12:.0f} ps 200 ns after it")
    values = stepped(0.0, 0.0)
    values[np.searchsorted(TIMES, STEP + 40e-9)] = first
    values[np.searchsorted(TIMES, STEP + 200e-9)] = second
    figures = supply.excursion(TIMES, values, STEP, 300e-9)
    assert figures["peak"] == pytest.approx(peak)
    assert figures["peak_time"] == pytest.approx(when)


@pytest.mark.parametrize("step_time, window", [(TIMES[0] + 100e-9, 300e-9), (TIMES[-1] + 1e-9, 300e-9),
                                               (STEP, 0.0), (STEP, 10e-9)])
def test_excursion_refuses_a_record_without_its_windows(step_time, window):
    print(f"step at {step_time:.3g} s, window {window:.3g} s")
    with pytest.raises(supply.SupplyError):
        supply.excursion(TIMES, stepped(0.0, 1.0), step_time, window)


def test_excursion_refuses_a_garbled_series():
    print("series with a value missing and with a non-finite value")
    with pytest.raises(supply.SupplyError):
        supply.excursion(TIMES, stepped(0.0, 1.0)[1:], STEP, 300e-9)
    values = stepped(0.0, 1.0)
    values[3] = math.inf
    with pytest.raises(supply.SupplyError):
        supply.excursion(TIMES, values, STEP, 300e-9)


def test_settling_time_of_a_decaying_error():
    print("error of 100 ps halving every cycle after the step")
    values = stepped(0.0, 0.0)
    after = TIMES >= STEP
    values[after] = 100e-12 * 0.5 ** np.arange(np.count_nonzero(after))
    assert supply.settling_time(TIMES, values, STEP, 0.0, 20e-12) == pytest.approx(3 * REF_PERIOD)
    assert supply.settling_time(TIMES, values, STEP, 0.0, 200e-12) == 0.0


def test_settling_time_is_none_when_the_last_value_lies_outside():
    print("error that ends 30 ps from its reference")
    values = stepped(0.0, 0.0)
    values[-1] = 30e-12
    assert supply.settling_time(TIMES, values, STEP, 0.0, 20e-12) is None
    with pytest.raises(supply.SupplyError):
        supply.settling_time(TIMES, values, STEP, 0.0, 0.0)


def test_final_value_over_the_tail():
    print("VREG ending at 6 mV with 0.5 mV of ripple")
    values = stepped(0.0, 6e-3)
    values[-10::2] += 0.5e-3
    mean, spread = supply.final_value(TIMES, values, 9 * REF_PERIOD)
    assert mean == pytest.approx(6.25e-3)
    assert spread == pytest.approx(0.25e-3)
    with pytest.raises(supply.SupplyError):
        supply.final_value(TIMES, values, 2e-6)


# Cycle means


def test_cycle_means_of_a_ramp_and_a_square():
    print("ramp of 1 V/us and a square wave averaged over each reference cycle")
    t = np.linspace(0, 100e-9, 1001)
    edges = [10e-9, 30e-9, 50e-9]
    times, means = supply.cycle_means(t, 1e6 * t, edges)
    assert times == pytest.approx([30e-9, 50e-9])
    assert means == pytest.approx([20e-3, 40e-3])
    square = np.where((t % 10e-9) < 5e-9, 1.0, 0.0)
    _, means = supply.cycle_means(t, square, edges)
    assert means == pytest.approx([0.5, 0.5], abs=2e-3)


def test_cycle_means_need_two_edges_inside_the_record():
    print("one reference edge inside the record")
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(supply.SupplyError):
        supply.cycle_means(t, t, [50e-9, 150e-9])


# Worst output


@pytest.mark.parametrize("peaks, name, value", [({0: 30e-12, 1: -45e-12, 2: 40e-12}, 1, -45e-12),
                                                ({0: -30e-12, 1: 45e-12, 2: -40e-12}, 1, 45e-12),
                                                ({2: 40e-12, 1: -45e-12, 0: 30e-12}, 1, -45e-12)])
def test_worst_output_by_size_in_any_order(peaks, name, value):
    print(f"peaks {peaks}")
    assert supply.worst(peaks) == (name, pytest.approx(value))


@pytest.mark.parametrize("peaks", [{}, {0: math.nan}])
def test_worst_output_refuses_no_peak_or_a_garbled_one(peaks):
    print(f"peaks {peaks}")
    with pytest.raises(supply.SupplyError):
        supply.worst(peaks)


# Bench deck pieces


def test_supply_source_steps_by_ten_millivolts_over_one_nanosecond():
    print("VDD source of the supply step bench")
    source, resistor = supply_step.supply_lines(1.2, 1e-6)
    assert source == "Vdd vdd_source 0 pwl(0 1.2 1e-06 1.2 1.001e-06 1.21)"
    assert resistor == f"Rdd vdd_source VDD {supply_step.SOURCE_OHMS}"
    assert 0 < supply_step.SOURCE_OHMS <= 1


def test_closing_in_lock_keeps_the_preset_open_and_meets_fb():
    print("closing control of the loop bench and of the supply step bench")
    preset = loop.closing_control(1.2, 1e-6, "v(REF)", "closed.txt", 50e-12)
    in_lock = loop.closing_control(1.2, 1e-6, "v(REF)", "supply.txt", 50e-12, phase_step=0.0, preset=False)
    assert f"let ref_delay = fb_a + fb_period - {loop.PHASE_STEP}" in preset
    assert "alter @vpreset[pwl] = [ 0 1.2 $&release 1.2 $&release_end 0 ]" in preset
    assert "let ref_delay = fb_a + fb_period - 0.0" in in_lock
    assert "alter @vpreset[pwl] = [ 0 0 $&release 0 $&release_end 0 ]" in in_lock
    assert "alter @ven_cp[pwl]" in in_lock


def supply_deck(monkeypatch):
    monkeypatch.setattr(loop.decks, "standard_cells", lambda: "stdcells.spice")
    netlist = (".subckt loop_filter VIN VCTRL VSS\nXR1 VIN mid VSS rppd w=1u l=10u\n"
               "XC1 mid VSS cap_cmim w=10u l=10u\n.ends loop_filter\n")
    regulator = {"VREG": 0.8461, "gate": 0.3102, "feedback_half": 0.4230}
    initial = {"filter": loop.filter_state(netlist, 0.6602), "regulator": loop.regulator_state(regulator),
               "vreg": regulator["VREG"]}
    return loop.loop_deck("header.spice", "cells.spice", 1.2, 21, 6, initial, 2.5e-6, in_lock=True, phase_step=0.0,
                          supply=supply_step.supply_lines(1.2, 1e-6), saved=supply_step.SAVED,
                          data_file="supply.txt")


def test_supply_deck_closes_in_lock_on_the_stepped_supply(monkeypatch):
    deck = supply_deck(monkeypatch)
    print("\n".join(deck.splitlines()[:6]))
    assert deck.startswith("* closed loop on transistors\n")
    assert "{{" not in deck and "}}" not in deck
    assert deck.count("Vdd ") == 1
    assert "Vdd vdd_source 0 pwl(0 1.2 1e-06 1.2 1.001e-06 1.21)" in deck
    assert f"Rdd vdd_source VDD {supply_step.SOURCE_OHMS}" in deck
    assert "v(xpll.xfilter.mid)=0.6602 v(xpll.PUMP)=0.6602 v(VCTRL)=0.6602" in deck
    assert "v(xpll.VREG)=0.8461" in deck and ".param vclamp=0.8461" in deck
    assert "Vpreset preset_drive 0 pwl(0 0 1 0)" in deck
    assert "let ref_delay = fb_a + fb_period - 0.0" in deck
    assert re.search(r"^tran 5e-11 2\.5e-06$", deck, re.M)
    assert f"wrdata supply.txt {supply_step.SAVED}" in deck
    assert deck.rstrip().endswith(".end")


def test_saved_columns_keep_the_loop_bench_order():
    print("columns of supply.txt")
    names = ["time"] + supply_step.SAVED.split()
    assert names[1:7] == loop.LOOP_SAVED.split()
    for key, index in supply_step.COLUMNS.items():
        expected = "v(xpll.VREG)" if key == "VREG" else f"v({key})"
        assert names[index] == expected



def test_closing_stops_when_fb_has_no_period(tmp_path):
    print("closing control's search for the first reference edge, run with a zero FB period")
    control = loop.closing_control(1.2, 200e-9, "v(REF)", "closed.txt", 1e-10).splitlines()
    first = control.index("let steps = 0")
    last = first + control[first:].index("quit 1") + 3
    deck = ["* zero FB period", "R1 a 0 1k", "V1 a 0 1", ".control", "let ref_delay = 0", "let fb_period = 0",
            *control[first:last], 'echo "search ended"', ".endc", ".end"]
    (tmp_path / "search.sp").write_text("\n".join(deck))
    finished = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=60)
    print(finished.stdout[-300:])
    assert finished.returncode != 0
    assert "closing: no FB period in the pre-roll" in finished.stdout
    assert "search ended" not in finished.stdout
