"""Jitter budget tests"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from strobe import jitter, spice  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("jitter_bench", "benches/jitter.py")
phase_noise_plot = load("phase_noise_plot", "tools/phase_noise_plot.py")

FILTER = {"r1": 12.6e3, "c1": 25e-12, "c2": 0.3e-12, "r3": 10e3, "c3": 0.25e-12}
ICP = 37.5e-6
KVCO = -300e6
N = 12
F_REF = 50e6


def edge_train(period, count, kicks, shifts, start=1e-9):
    """Rising edges of a clean clock that each kick moves later by its shift from then on."""
    edges = start + period * np.arange(count)
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


# Kick shifts

def test_kick_shifts_recover_known_steps():
    print("kick shifts: three kicks of +2, -1 and +0.5 ps on a 1.6 ns clock")
    period = 1.6e-9
    kicks = np.array([8.3, 16.7, 25.1]) * period + 1e-9
    shifts = [2e-12, -1e-12, 0.5e-12]
    edges = edge_train(period, 34, kicks, shifts)
    fitted_period, first, found = jitter.kick_shifts(edges, kicks, settle_cycles=2)
    assert fitted_period == pytest.approx(period, rel=1e-9)
    assert first == pytest.approx(1e-9, abs=1e-15)
    assert np.allclose(found, shifts, atol=1e-16)


def test_kick_shifts_ignore_recovering_edges():
    print("kick shifts: a transient on the two edges after each kick is left out")
    period = 1e-9
    kicks = np.array([6.5, 13.5]) * period
    edges = edge_train(period, 22, kicks, [1e-12, 1e-12], start=0.0)
    disturbed = edges.copy()
    for kick in kicks:
        after = np.flatnonzero(edges > kick)[:2]
        disturbed[after] += 5e-12
    _, _, found = jitter.kick_shifts(disturbed, kicks, settle_cycles=2)
    assert np.allclose(found, [1e-12, 1e-12], atol=1e-16)


def test_kick_phases_follow_the_moved_edges():
    print("kick phases: a kick at 0.25 of a cycle after a 0.1-cycle shift")
    period = 1e-9
    kicks = np.array([3.5, 7.25]) * period
    shifts = np.array([0.1 * period, 0.0])
    phases = jitter.kick_phases(kicks, period, 0.0, shifts)
    assert phases == pytest.approx([0.5, 0.15])


def test_kick_shifts_refuse_bad_input():
    print("kick shifts: falling edges, kicks outside the run and a stretch without edges fail")
    edges = np.arange(10) * 1e-9
    with pytest.raises(jitter.BudgetError):
        jitter.kick_shifts(edges[::-1], [4.5e-9], 1)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_shifts(edges, [12e-9], 1)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_shifts(edges, [4.5e-9, 5.5e-9], 1)
    with pytest.raises(jitter.BudgetError):
        jitter.kick_shifts(np.array([0, 1e-9, np.nan, 3e-9, 4e-9]), [2.5e-9], 0)


def test_sensitivity_sign_and_scale():
    print("sensitivity: a 1 ps delay from 1 fC on a 1 ns cycle is -2 pi mrad/fC")
    isf = jitter.sensitivity([1e-12, -2e-12], 1e-9, 1e-15)
    assert isf == pytest.approx([-2 * math.pi * 1e-3 / 1e-15, 4 * math.pi * 1e-3 / 1e-15])
    with pytest.raises(jitter.BudgetError):
        jitter.sensitivity([1e-12], 1e-9, 0.0)


# Fourier coefficients

def test_fourier_fit_of_a_known_sine():
    print("Fourier fit: 0.2 + 0.5 sin(2 pi x) - 0.3 cos(4 pi x) on 24 spread phases")
    phases = np.mod(np.arange(24) * (1 + 1 / 24) + 0.013, 1.0)
    values = 0.2 + 0.5 * np.sin(2 * np.pi * phases) - 0.3 * np.cos(4 * np.pi * phases)
    mean, a, b = jitter.fourier_fit(phases, values, 4)
    assert mean == pytest.approx(0.2, abs=1e-12)
    assert a == pytest.approx([0, -0.3, 0, 0], abs=1e-12)
    assert b == pytest.approx([0.5, 0, 0, 0], abs=1e-12)
    assert jitter.fourier_rms((mean, a, b)) == pytest.approx(math.sqrt(0.04 + 0.125 + 0.045))
    assert jitter.fourier_value((mean, a, b), [0.25]) == pytest.approx([0.2 + 0.5 + 0.3])


def test_fourier_fit_refuses_too_few_samples():
    print("Fourier fit: five samples cannot carry three harmonics, and a NaN fails")
    with pytest.raises(jitter.BudgetError):
        jitter.fourier_fit(np.linspace(0, 0.8, 5), np.ones(5), 3)
    with pytest.raises(jitter.BudgetError):
        jitter.fourier_fit([0.0, 0.5, 0.7], [1.0, np.nan, 2.0], 0)


# Device noise

def test_white_and_flicker_split():
    print("noise fit: 4e-24 A^2/Hz white with a 2 MHz flicker corner")
    f = np.logspace(3, 8, 26)
    density = 4e-24 * (1 + 2e6 / f)
    white, flicker = jitter.white_and_flicker(f, density)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(8e-18, rel=1e-6)


def test_white_and_flicker_refuse_garbled_spectra():
    print("noise fit: a negative density and unequal lengths fail")
    with pytest.raises(jitter.BudgetError):
        jitter.white_and_flicker([1e3, 1e4, 1e5], [1e-24, -1e-24, 1e-24])
    with pytest.raises(jitter.BudgetError):
        jitter.white_and_flicker([1e3, 1e4, 1e5], [1e-24, 1e-24])


def test_ring_coefficients_of_a_constant_sensitivity():
    print("ring: a flat 1e12 rad/C sensitivity on eight nodes of 1e-24 A^2/Hz")
    isf = (1e12, np.zeros(2), np.zeros(2))
    phases = np.arange(8) / 8
    white = np.full((8, 8), 1e-24)
    flicker = np.full((8, 8), 4e-18)
    w, f = jitter.ring_coefficients(isf, phases, white, flicker)
    assert w == pytest.approx(8 * 1e24 * 1e-24)
    assert f == pytest.approx(8 * 1e24 * 4e-18)


def test_ring_coefficients_follow_the_node_delay():
    print("ring: noise only at phase 0.25 of node 2, seen through node 0's sensitivity at phase 0")
    isf = (0.0, np.array([1.0]), np.array([0.0]))
    phases = np.arange(4) / 4
    white = np.zeros((4, 8))
    white[1, 2] = 4.0
    delays = np.arange(8) / 8
    w, _ = jitter.ring_coefficients(isf, phases, white, np.zeros((4, 8)), delays)
    assert w == pytest.approx(math.cos(2 * math.pi * 0.0) ** 2 * 4.0 / 4)
    delays[2] = 0.0
    w, _ = jitter.ring_coefficients(isf, phases, white, np.zeros((4, 8)), delays)
    assert w == pytest.approx(math.cos(2 * math.pi * 0.25) ** 2 * 4.0 / 4, abs=1e-12)


def test_ring_coefficients_refuse_a_short_table():
    print("ring: a noise table with seven nodes fails")
    with pytest.raises(jitter.BudgetError):
        jitter.ring_coefficients((1.0, np.zeros(1), np.zeros(1)), [0.0, 0.5], np.ones((2, 7)), np.ones((2, 7)))


def test_free_running_slopes():
    print("free ring: -20 dB a decade above the flicker corner, -30 below")
    w, f_corner = 1e6, 1e5
    s = jitter.free_running(np.array([1e4, 1e5, 1e7, 1e8]), w, w * f_corner)
    assert s[2] / s[3] == pytest.approx(100 * (1 + 1e5 / 1e7) / (1 + 1e5 / 1e8))
    assert s[1] == pytest.approx(2 * w / (2 * math.pi * 1e5) ** 2)
    assert jitter.dbc(2e-10) == pytest.approx(-100.0)


# Loop shaping

def test_loop_transfers_add_to_one_and_track_inside_the_band():
    print("loop: G/(1+G) + 1/(1+G) = 1, near 1 and 0 well inside the band, and the reverse far outside")
    f = np.array([1e3, 1e4, 1e8])
    closed, oscillator = jitter.transfers(f, ICP, KVCO, N, FILTER, F_REF)
    assert np.allclose(closed + oscillator, 1.0)
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(oscillator[0]) < 1e-3
    assert abs(closed[-1]) < 0.01
    assert abs(oscillator[-1]) == pytest.approx(1.0, abs=0.01)


def test_loop_suppression_scales_with_pump_current():
    print("loop: doubling Icp halves 1/(1+G) where the loop gain is large")
    f = np.array([2e4])
    _, single = jitter.transfers(f, ICP, KVCO, N, FILTER, F_REF)
    _, double = jitter.transfers(f, 2 * ICP, KVCO, N, FILTER, F_REF)
    assert abs(double[0]) / abs(single[0]) == pytest.approx(0.5, rel=0.02)


def test_loop_transfer_refuses_a_sign_error():
    print("loop: a wrong-signed gain (1 - G) changes the suppression, so the sign is caught")
    f = np.array([1e6])
    closed, oscillator = jitter.transfers(f, ICP, KVCO, N, FILTER, F_REF)
    from strobe import loopcalc
    gain = loopcalc.open_loop(f, ICP, KVCO, N, *FILTER.values(), F_REF)
    assert oscillator == pytest.approx(1 / (1 + gain))
    assert abs(oscillator[0] - 1 / (1 - gain[0])) > 0.1


def test_pump_current_referral():
    print("pump: 1e-22 A^2/Hz at 37.5 uA and N = 12 with a unit transfer")
    s = jitter.pump_current(np.array([1e-22]), ICP, N, np.array([1.0]))
    assert s[0] == pytest.approx(1e-22 * (2 * math.pi * N / ICP) ** 2)
    with pytest.raises(jitter.BudgetError):
        jitter.pump_current(np.array([1e-22]), -ICP, N, np.array([1.0]))


def test_control_voltage_referral():
    print("control input: 10 nV/rtHz at 1 MHz on 1 GHz/V is 1e-10 rad^2/Hz")
    s = jitter.control_voltage(np.array([1e6]), np.array([1e-16]), 1e9, np.array([1.0]))
    assert s[0] == pytest.approx(1e-10)
    halved = jitter.control_voltage(np.array([1e6]), np.array([1e-16]), 0.5e9, np.array([1.0]))
    assert halved[0] == pytest.approx(0.25e-10)


def test_edge_timing_referral():
    print("edges: 1 ps rms on each 50 MHz edge at 600 MHz")
    s = jitter.edge_timing(1e-12, F_REF, 600e6, np.array([1.0, 1.0]))
    f = np.array([10e3, 25e6])
    rms = jitter.rms_seconds(f, s, 600e6)
    assert rms == pytest.approx(1e-12 * math.sqrt(2 * (25e6 - 10e3) / F_REF), rel=1e-6)


# Integration

def test_white_phase_noise_integrates_to_known_rms():
    print("integration: -110 dBc/Hz flat from 10 kHz to 25 MHz at 600 MHz")
    f = jitter.offset_grid()
    s_phi = np.full_like(f, 2e-11)
    expected = math.sqrt(2e-11 * (25e6 - 10e3)) / (2 * math.pi * 600e6)
    assert jitter.rms_seconds(f, s_phi, 600e6) == pytest.approx(expected, rel=1e-4)


def test_integration_of_a_one_over_f_squared_slope():
    print("integration: S = 1e2/f^2 integrates to 1e2 (1/10k - 1/25M)")
    f = jitter.offset_grid(points=4000)
    value = jitter.integrate(f, 1e2 / f ** 2)
    assert value == pytest.approx(1e2 * (1 / 10e3 - 1 / 25e6), rel=1e-4)


def test_integration_refuses_a_short_grid_and_bad_values():
    print("integration: a grid that stops at 1 MHz, a negative and a NaN density fail")
    f = np.logspace(4, 6, 50)
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(f, np.ones_like(f))
    f = jitter.offset_grid()
    bad = np.ones_like(f)
    bad[10] = -1
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(f, bad)
    bad[10] = np.nan
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(f, bad)


def test_budget_adds_sources_in_power():
    print("budget: 3 ps and 4 ps sources give 5 ps, each share kept under its name")
    f = jitter.offset_grid()
    unit = jitter.rms_seconds(f, np.ones_like(f), 600e6)
    sources = {"first": np.full_like(f, (3e-12 / unit) ** 2), "second": np.full_like(f, (4e-12 / unit) ** 2)}
    total, shares, _ = jitter.budget(f, sources, 600e6)
    assert total == pytest.approx(5e-12, rel=1e-6)
    assert shares["first"] == pytest.approx(3e-12, rel=1e-6)
    assert shares["second"] == pytest.approx(4e-12, rel=1e-6)
    with pytest.raises(jitter.BudgetError):
        jitter.budget(f, {}, 600e6)


def test_interpolate_in_log_log():
    print("interpolation: a 1/f table read between its points")
    table_f = np.array([1e3, 1e5, 1e7])
    value = jitter.interpolate(np.array([1e4, 1e6]), table_f, 1 / table_f)
    assert value == pytest.approx([1e-4, 1e-6])
    with pytest.raises(jitter.BudgetError):
        jitter.interpolate(np.array([1e4]), table_f[::-1], 1 / table_f)


def test_gated_pump_noise():
    print("gating: a 4% duty keeps 4% of the white density and 0.16% of the flicker")
    f = np.array([1e4, 1e8])
    density = jitter.gated(f, 1e-24, 1e-18, 0.04)
    assert density[0] == pytest.approx(0.04 * 1e-24 + 0.0016 * 1e-18 / 1e4)
    assert density[1] == pytest.approx(0.04 * 1e-24 + 0.0016 * 1e-18 / 1e8)
    with pytest.raises(jitter.BudgetError):
        jitter.gated(f, 1e-24, 1e-18, 1.5)


# Bench arithmetic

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


# Plot table

TABLE = "offset_hz,ring,regulator,total\n1e4,-120.5,-115.0,-113.8\n1e5,-112.0,-101.0,-100.7\n1e6,-106.0,-97.0,-96.5\n"


def test_table_reads_back(tmp_path):
    print("plot table: three offsets, two sources and the total")
    path = tmp_path / "phase_noise.csv"
    path.write_text(TABLE)
    offsets, columns = phase_noise_plot.read_table(path)
    assert offsets == [1e4, 1e5, 1e6]
    assert list(columns) == ["ring", "regulator", "total"]
    assert columns["regulator"] == [-115.0, -101.0, -97.0]


@pytest.mark.parametrize("text", [TABLE.replace("-101.0", "x"), TABLE.replace(",-97.0", ""),
                                  TABLE.replace("total", "sum"), "offset_hz,total\n"])
def test_table_refuses_garbled_input(tmp_path, text):
    print("plot table: a word, a short row, no total and no rows each fail")
    path = tmp_path / "phase_noise.csv"
    path.write_text(text)
    with pytest.raises(SystemExit):
        phase_noise_plot.read_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    print("plot table: a missing file fails")
    with pytest.raises(SystemExit):
        phase_noise_plot.read_table(tmp_path / "absent.csv")


# Both output frequencies

def chain_figures(mhz, rms_ps, band=20):
    return [(f"band_{mhz}", float(band)), (f"regulator_{mhz}_ps", 0.9 * rms_ps), (f"rms_{mhz}_ps", rms_ps)]


@pytest.mark.parametrize("rms_400, rms_600, worst", [(17.2, 12.0, 400), (12.0, 17.2, 600)])
def test_worst_output_takes_the_larger_rms(rms_400, rms_600, worst):
    print(f"worst of: {rms_400} ps at 400 MHz and {rms_600} ps at 600 MHz gives {worst} MHz")
    assert bench.worst_output({400: rms_400, 600: rms_600}) == (worst, max(rms_400, rms_600))
    figures = dict(bench.summary({600: chain_figures(600, rms_600), 400: chain_figures(400, rms_400)}))
    assert figures["rms_ps"] == max(rms_400, rms_600)
    assert figures["worst_mhz"] == worst
    assert figures["rms_400_ps"] == rms_400 and figures["rms_600_ps"] == rms_600


@pytest.mark.parametrize("values", [{600: 12.0}, {400: 17.0, 600: 12.0, 500: 13.0}, {400: float("nan"), 600: 12.0},
                                    {400: -1.0, 600: 12.0}, {400: 0.0, 600: 12.0}, {400: "17", 600: 12.0},
                                    {400: None, 600: 12.0}])
def test_worst_output_refuses_a_missing_or_garbled_rms(values):
    print(f"worst of: {values} fails")
    with pytest.raises(jitter.BudgetError):
        bench.worst_output(values)


@pytest.mark.parametrize("case", ["no 400 chain", "no rms", "rms not a number", "band not a number", "rms renamed"])
def test_summary_refuses_a_missing_or_garbled_chain(case):
    print(f"summary: {case} fails")
    results = {400: chain_figures(400, 17.0), 600: chain_figures(600, 12.0)}
    if case == "no 400 chain":
        del results[400]
    elif case == "no rms":
        results[400] = results[400][:-1]
    elif case == "rms not a number":
        results[400][-1] = ("rms_400_ps", float("inf"))
    elif case == "band not a number":
        results[600][0] = ("band_600", float("nan"))
    else:
        results[400][-1] = ("rms_600_ps", 17.0)
    with pytest.raises(jitter.BudgetError):
        bench.summary(results)


def test_figure_names_carry_the_output_frequency():
    print("figure names: the frequency stands ahead of the unit")
    assert bench.figure_name("band", 400) == "band_400"
    assert bench.figure_name("kvco", 400, "mhz_per_v") == "kvco_400_mhz_per_v"
    assert bench.figure_name("divider_pfd", 600, "ps") == "divider_pfd_600_ps"
    assert bench.OUTPUTS_MHZ == (600, 400)


class StandInBench:
    def __init__(self, run_dir):
        self.run_dir = run_dir
        self.header = "header.spice"
        self.cells = "cells.spice"
        self.vdd = 1.14
        self.corner = "slow"


def test_chains_name_their_runs_and_files_apart(tmp_path):
    print("chains: runs and ring noise files of N = 8 and N = 12 never share a name, holds stretch with the period")
    halt = bench.threading.Event()
    chains = [bench.Chain(StandInBench(tmp_path), n, halt) for n in (12, 8)]
    assert [chain.mhz for chain in chains] == [600, 400]
    assert [chain.name("tuning") for chain in chains] == ["tuning_600", "tuning_400"]
    assert [chain.data("kicks") for chain in chains] == ["kicks_600.txt", "kicks_400.txt"]
    assert [chain.hold(10e-9) for chain in chains] == pytest.approx([10e-9, 15e-9])
    voltages = np.full((2, 8), 0.3)
    written = [set(spice.outputs(bench.ring_noise_deck("h", "c", 0.6, 0.5, voltages, chain.name("ring_noise"))))
               for chain in chains]
    assert len(written[0]) == len(written[1]) == 16
    assert not written[0] & written[1]
    assert all(name.startswith("ring_noise_400_") for name in written[1])


def test_halted_chain_runs_nothing(tmp_path, monkeypatch):
    print("chains: after the other chain fails, the next run stops and only the first failure is named")
    monkeypatch.setattr(spice, "run", lambda *arguments: pytest.fail("ngspice started after the halt"))
    halt = bench.threading.Event()
    chain = bench.Chain(StandInBench(tmp_path), 12, halt)
    halt.set()
    with pytest.raises(bench.Stopped):
        chain.run("* deck", "tuning")
    text = bench.chain_failures({600: bench.Stopped("stopped"), 400: spice.SimulationError("no band reaches")})
    assert text == "400 MHz: no band reaches"


def run_main(monkeypatch, tmp_path, outcomes):
    """The bench's main with stand-in measurements, each chain ending as outcomes gives for its frequency."""
    monkeypatch.setattr(bench.decks, "Bench", lambda name: StandInBench(tmp_path))
    monkeypatch.setattr(bench, "regulator_levels", lambda stand_in: [0.5] * bench.CODES)
    monkeypatch.setattr(bench, "edge_noise", lambda stand_in: (1e-13, 0.02, [("pfd_reset_ps", 400.0)]))

    def estimate(chain, levels, path_sigma, duty):
        outcome = outcomes[chain.mhz]
        if outcome == "wait":
            assert chain.halt.wait(10)
            chain.check()
        if isinstance(outcome, Exception):
            raise outcome
        for name, value in chain_figures(chain.mhz, outcome):
            chain.figures.append((name, value))
        return chain.figures

    monkeypatch.setattr(bench, "estimate", estimate)
    bench.main()


def test_main_reports_both_chains_and_the_worse(monkeypatch, tmp_path, capsys):
    print("main: 17.2 ps at 400 MHz and 12.0 ps at 600 MHz report rms_ps 17.2 from 400 MHz")
    run_main(monkeypatch, tmp_path, {600: 12.0, 400: 17.2})
    found = spice.figures(capsys.readouterr().out)
    assert found["rms_ps"] == 17.2 and found["worst_mhz"] == 400
    assert found["rms_600_ps"] == 12.0 and found["band_400"] == 20
    assert "pfd_reset_ps" in found and "cpu_minutes" in found


def test_main_prints_no_figure_when_a_chain_fails(monkeypatch, tmp_path, capsys):
    print("main: the 400 MHz chain fails while the 600 MHz chain waits, so no figure is printed")
    with pytest.raises(spice.SimulationError, match="400 MHz: no band reaches 400 MHz"):
        run_main(monkeypatch, tmp_path, {600: "wait", 400: spice.SimulationError("no band reaches 400 MHz")})
    assert spice.figures(capsys.readouterr().out) == {}


# Deck templates

def test_every_deck_fills_without_a_slot_left(monkeypatch):
    print("decks: each jitter deck under benches/decks fills from its builder, every slot used and none left")
    monkeypatch.setattr(bench.decks, "standard_cells", lambda: "stdcells.spice")
    filled = {}
    template = bench.decks.template

    def recording(name, **values):
        filled[name] = template(name, **values)
        return filled[name]

    monkeypatch.setattr(bench.decks, "template", recording)
    voltages = np.full((2, 8), 0.3)
    kicks, _ = bench.kick_source(50e-9, 1e-9 / 0.6)
    bench.regulator_deck("h", "c", 1.14, [1e3] * bench.CODES)
    bench.oscillator_deck("h", "c", 1.14, "dc 0.6", 0.6, "dc 0.57", "v(PH0)", 4e-11, 24e-9, "search5_400.txt",
                          (kicks, "Isteady 0 N0 dc 0"))
    bench.ring_noise_deck("h", "c", 0.6, 0.5, voltages, "ring_noise_400")
    bench.regulator_noise_deck("h", "c", 1.14, 17, 1e-3, 500, 0.6, "regulator_noise_400.txt")
    bench.pump_noise_deck("h", "c", 1.14, 4, 0.55, "pump_on_400.txt")
    bench.filter_noise_deck("h", "c", 1.14, 4, 0.55, 150e-15, "filter_noise_400.txt")
    bench.gate_noise_deck("h", "c", 1.14, 1)
    bench.gate_delay_deck("h", "c", 1.14)
    committed = {path.stem for path in bench.decks.DECKS.glob("jitter_*.sp")}
    assert set(filled) == committed and len(committed) == 8
    for name, text in filled.items():
        assert "{{" not in text, name
        assert text.startswith("* "), name
    assert "wrdata search5_400.txt v(PH0)" in filled["jitter_oscillator"]
    assert "Ikick 0 N0 pwl(" in filled["jitter_oscillator"]
    assert "wrdata pump_on_400.txt onoise_spectrum" in filled["jitter_pump_noise"]


# Plot choice

@pytest.mark.parametrize("figures, chosen, expected", [({"worst_mhz": 400.0}, None, 400),
                                                       ({"worst_mhz": 600.0}, None, 600),
                                                       ({"worst_mhz": 400.0}, 600, 600), ({}, 400, 400)])
def test_plot_draws_the_worse_output_unless_told(figures, chosen, expected):
    print(f"plot: log {figures}, --mhz {chosen} draws {expected} MHz")
    assert phase_noise_plot.pick_output(figures, chosen) == expected


@pytest.mark.parametrize("figures", [{}, {"rms_ps": 12.0}, {"worst_mhz": 500.0}])
def test_plot_refuses_a_log_without_a_worse_output(figures):
    print(f"plot: log {figures} without --mhz fails")
    with pytest.raises(SystemExit):
        phase_noise_plot.pick_output(figures)
