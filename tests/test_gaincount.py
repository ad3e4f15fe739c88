"""Gain count placement tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import gaincount, loopcalc, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEVELS = [0.45, 0.525, 0.6, 0.675, 0.75]
FILTER = {"r1": 12.6e3, "c1": 25e-12, "c2": 0.4e-12, "r3": 17e3, "c3": 0.13e-12}
SLOPE = 0.452
CONTROL = {"START_CYCLES": 500, "BAND_CYCLES": 400, "TRIAL_CYCLES": 128, "PRESET_CYCLES": 100,
           "GAIN_CYCLES": 1024, "BAND_TOLERANCE": 8, "GAIN_TARGET": 833}


def straight_set(shape=lambda x: 1 - SLOPE * x, middle=lambda code: 50e6 * (6 + code / 4), creep=0.0):
    """Bands of one shape about VDD/2, band 4(N - 6) at N x 50 MHz there; a settled regulator unless creep is set."""
    bands = [{"vreg": 0.5 + 0.015 * code, "freq": [middle(code) * shape(v - 0.6) for v in LEVELS]}
             for code in range(32)]
    return {"corner": "typical", "vdd": 1.2, "temp": 27.0, "vctrl_levels": list(LEVELS), "bands": bands,
            "icp_sink": [6.4e-6 * (code + 1) for code in range(16)],
            "icp_source": [6.2e-6 * (code + 1) for code in range(16)],
            "leak_a": 1.5e-11, "pump_gain_up": 0.96, "pump_gain_dn": 0.98, "filter": dict(FILTER),
            "pfd_reset_s": 5.7e-10, "window_s": 1.57e-9, "vreg_delay_s": 3e-8, "vreg_tau_s": 3e-7,
            "vreg_fast_tau_s": 1.25e-7, "vreg_start_delay_s": 0.0, "vreg_start_tau_s": 1e-9,
            "vreg_creep_share": creep, "vreg_creep_tau_s": 2.5e-4, "preset_levels": [0.45, 0.6, 0.75],
            "preset_tau_s": 3.8e-7, "preset_kick_v": 7.6e-4, "preset_kick_s": 3e-9}


def loop_at(code, kvco, n):
    icp = (6.4e-6 + 6.2e-6) / 2 * (code + 1)
    return loopcalc.crossover_and_margin(icp, kvco, n, *FILTER.values(), 50e6)


# Known answers

@pytest.mark.parametrize("name", sorted(gaincount.PLACEMENTS))
def test_straight_curve_gives_one_code_and_no_spread(tmp_path, name):
    print(f"placement {name}: a straight curve whose slope scales with N keeps code 5 and spread 1")
    path = model.write_parameters(tmp_path / "straight.params", straight_set())
    table = gaincount.placement_table(path, {name: gaincount.PLACEMENTS[name]}, CONTROL)
    loops = table[name]["loops"]
    assert [loop["band"] for loop in loops] == [4 * (n - 6) for n in range(8, 13)]
    assert [loop["icp"] for loop in loops] == [5] * 5
    assert table[name]["summary"]["spread"] == pytest.approx(1.0, abs=1e-9)
    for loop in loops:
        crossover, margin = loop_at(5, SLOPE * loop["n"] * 50e6, loop["n"])
        assert loop["kvco"] == pytest.approx(-SLOPE * loop["n"] * 50e6)
        assert loop["vlock_v"] == pytest.approx(0.6)
        assert loop["bw_mhz"] == pytest.approx(crossover / 1e6, rel=1e-6)
        assert loop["pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_straight_curve_counts():
    print("counts of the straight curve: 1024 (1 + 0.452 x 0.15) and 1024 (1 - 0.452 x 0.15) at the outer presets")
    parameters = straight_set()
    loop = gaincount.calibrated_loop(parameters, 10, gaincount.PLACEMENTS["a"], CONTROL)
    assert loop["counts"] == [1093, 955]
    assert loop["difference"] == 138
    loop = gaincount.calibrated_loop(parameters, 10, gaincount.PLACEMENTS["c"], CONTROL)
    assert loop["counts"] == [2117, 1979]


def test_targets_scale_with_span_and_count():
    print("GAIN_TARGET: 833 for 3/8 to 5/8, 416.5 for half the span, 833 for half the span counted twice as long")
    targets = {name: placement.target(833) for name, placement in gaincount.PLACEMENTS.items()}
    assert targets["a"] == pytest.approx(833)
    assert targets["b"] == pytest.approx(416.5)
    assert targets["c"] == pytest.approx(833)
    assert targets["d"] == pytest.approx(833)
    assert targets["e"] == pytest.approx(416.5)
    assert targets["f"] == pytest.approx(1666)


def test_parabola_slope_at_the_lock():
    print("parabola: counts 1068, 1000 and 948 with 1030 at lock give the slope at x = -0.5, D = 136")
    curved = gaincount.Placement("curved", (3 / 8, 1 / 2, 5 / 8), method="curved")
    chord = gaincount.Placement("chord", (3 / 8, 5 / 8))
    assert gaincount.slope_count(curved, [1068, 1000, 948], 1030) == pytest.approx(136)
    assert gaincount.slope_count(curved, [1068, 1000, 948], 970) == pytest.approx(104)
    assert gaincount.slope_count(chord, [1068, 948], 1030) == 120


def test_curved_count_follows_the_slope_where_the_chord_does_not():
    print("parabolic curve locked 50 mV above VDD/2: the curved rule reads within 4% of the slope, the chord 29% off")
    shape = lambda x: 1 - 0.45 * x + x * x  # noqa: E731
    shift = 1 / shape(0.05)
    parameters = straight_set(shape, middle=lambda code: 500e6 * shift * 1.05 ** (code - 16))
    slope = 1024 * 0.3 * shift * 0.35
    curved = gaincount.calibrated_loop(parameters, 10, gaincount.PLACEMENTS["d"], CONTROL)
    chord = gaincount.calibrated_loop(parameters, 10, gaincount.PLACEMENTS["a"], CONTROL)
    assert curved["band"] == chord["band"] == 16
    assert curved["vlock_v"] == pytest.approx(0.65, abs=0.005)
    assert curved["difference"] / slope == pytest.approx(1.0, abs=0.04)
    assert chord["difference"] / slope == pytest.approx(0.45 / 0.35, abs=0.02)


# Logic rules

def test_pump_code_follows_the_logic_rounding():
    print("pump code: round(833 / D) - 1 clamped to 3..15, and round(416.5 / D) - 1")
    for difference in range(20, 400):
        assert gaincount.pump_code(difference, 833) == min(max(math.floor(833 / difference + 0.5) - 1, 3), 15)
    assert gaincount.pump_code(139, 833) == 5
    assert gaincount.pump_code(128, 833) == 6
    assert gaincount.pump_code(69, 416.5) == 5
    assert gaincount.pump_code(1000, 833) == 3
    assert gaincount.pump_code(10, 833) == 15


@pytest.mark.parametrize("difference", [0, -5])
def test_pump_code_rejects_a_count_that_does_not_fall(difference):
    with pytest.raises(gaincount.GainCountError, match="not positive"):
        gaincount.pump_code(difference, 833)


def test_band_choice_takes_the_lower_code_on_a_tie():
    print("band choice: counts 124 and 132 lie 4 from 128, the lower band is kept; 123 and 131 keep the upper")
    parameters = straight_set(middle=lambda code: 500e6 * 124 / 128 * (132 / 124) ** (code - 16))
    band, count, _, _ = gaincount.band_choice(parameters, 10, CONTROL)
    assert (band, count) == (16, 124)
    parameters = straight_set(middle=lambda code: 500e6 * 123 / 128 * (131 / 123) ** (code - 16))
    band, count, _, _ = gaincount.band_choice(parameters, 10, CONTROL)
    assert (band, count) == (17, 131)


def test_band_choice_fails_as_the_logic_does():
    print("band choice: every band 20% fast leaves the lowest band 25 counts off, the calibration fails")
    parameters = straight_set(middle=lambda code: 600e6 * 1.01 ** code)
    with pytest.raises(gaincount.GainCountError, match="calibration fails"):
        gaincount.band_choice(parameters, 10, CONTROL)


def test_side_rule_takes_the_half_towards_the_lock():
    print("side rule: a band slow at VDD/2 counts 3/8 to 1/2, a fast one 1/2 to 5/8")
    side = gaincount.PLACEMENTS["e"]
    slow = straight_set(middle=lambda code: 500e6 * 0.99 * 1.05 ** (code - 16))
    fast = straight_set(middle=lambda code: 500e6 * 1.01 * 1.05 ** (code - 16))
    assert gaincount.calibrated_loop(slow, 10, side, CONTROL)["presets"] == (3 / 8, 1 / 2)
    assert gaincount.calibrated_loop(fast, 10, side, CONTROL)["presets"] == (1 / 2, 5 / 8)


def test_control_parameters_are_read_from_the_logic():
    print("pll_ctrl parameters: the calibration's counts and GAIN_TARGET")
    assert gaincount.control_parameters() == CONTROL


def test_control_parameters_fail_without_the_logic(tmp_path):
    with pytest.raises(gaincount.GainCountError, match="cannot read"):
        gaincount.control_parameters(tmp_path / "missing.sv")
    source = tmp_path / "short.sv"
    source.write_text("module pll_ctrl #(parameter int GAIN_CYCLES = 1024) ();\nendmodule\n")
    with pytest.raises(gaincount.GainCountError, match="lacks parameters"):
        gaincount.control_parameters(source)


# Model equations

def test_ring_frequency_between_levels_and_bands():
    print("ring: halfway between two levels and a quarter of the way between two bands")
    parameters = straight_set()
    taps = [band["vreg"] for band in parameters["bands"]]
    low = parameters["bands"][10]["freq"]
    high = parameters["bands"][11]["freq"]
    vreg = taps[10] + 0.25 * (taps[11] - taps[10])
    expected = 0.75 * (low[1] + low[2]) / 2 + 0.25 * (high[1] + high[2]) / 2
    assert gaincount.ring_frequency(parameters, vreg, 0.5625) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(gaincount.GainCountError, match="stops"):
        gaincount.ring_frequency(parameters, 0.3, 0.6)


def test_regulator_creeps_after_enable_and_after_a_step():
    print("regulator: 1% of the level creeps in with 250 us, a step leaves 1% of itself to creep")
    parameters = straight_set(creep=0.01)
    regulator = gaincount.Regulator(parameters, 31)
    top, middle = parameters["bands"][31]["vreg"], parameters["bands"][16]["vreg"]
    assert regulator(250e-6) == pytest.approx(top * (1 - 0.01 * math.exp(-1)), rel=1e-9)
    regulator.step(100e-6, 16)
    slow = top * (1 - math.exp(-0.4))
    slow_later = middle + (slow - middle) * math.exp(-0.2)
    assert regulator(150e-6) == pytest.approx(0.99 * middle + 0.01 * slow_later, rel=1e-9)


def test_preset_levels_follow_the_measured_taps():
    print("presets: 7/16 of VDD halfway between the measured 3/8 and 1/2 taps")
    parameters = dict(straight_set(), preset_levels=[0.46, 0.61, 0.75])
    assert gaincount.preset_level(parameters, 3 / 8) == pytest.approx(0.46)
    assert gaincount.preset_level(parameters, 7 / 16) == pytest.approx(0.535)
    assert gaincount.preset_level(parameters, 9 / 16) == pytest.approx(0.68)
    with pytest.raises(gaincount.GainCountError, match="outside"):
        gaincount.preset_level(parameters, 3 / 4)


@pytest.mark.parametrize("placement", [
    gaincount.Placement("uneven", (3 / 8, 7 / 16, 5 / 8), method="curved"),
    gaincount.Placement("two for three", (3 / 8, 5 / 8), method="side"),
    gaincount.Placement("falling", (5 / 8, 3 / 8)),
    gaincount.Placement("unknown", (3 / 8, 5 / 8), method="mean"),
])
def test_placement_rejects_a_bad_preset_list(placement):
    with pytest.raises(gaincount.GainCountError):
        placement.span()


def test_creep_lowers_the_counts_and_can_be_taken_out(tmp_path):
    print("creep: 1% of VREG still to creep in lowers the gain counts, the what-if without it restores them")
    path = model.write_parameters(tmp_path / "creep.params", straight_set(creep=0.01))
    placement = {"a": gaincount.PLACEMENTS["a"]}
    crept = gaincount.placement_table(path, placement, CONTROL)["a"]["loops"][2]
    settled = gaincount.placement_table(path, placement, CONTROL, creep=False)["a"]["loops"][2]
    assert settled["counts"] == [1093, 955]
    assert crept["counts"][0] < 1093 and crept["counts"][1] < 955


# Worst picks

def loops(crossovers, margins, widths):
    return [{"n": n, "bw_mhz": c, "pm_deg": m, "bw_3db_mhz": w, "bw_low_mhz": c * 0.9, "bw_high_mhz": c * 1.1}
            for n, c, m, w in zip(range(8, 13), crossovers, margins, widths)]


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_picks_the_worst_in_either_order(reverse):
    print(f"summary, {'reversed' if reverse else 'forward'}: spread 2.4 / 1.5, least margin 55 at N = 10")
    found = loops([1.5, 2.0, 2.4, 1.8, 1.6], [60.0, 58.0, 55.0, 61.0, 59.0], [2.3, 3.1, 3.6, 3.9, 2.5])
    if reverse:
        found = found[::-1]
    row = gaincount.summary(found)
    assert row["spread"] == pytest.approx(1.6)
    assert row["spread_count_error"] == pytest.approx(2.4 * 1.1 / (1.5 * 0.9))
    assert (row["lowest_mhz"], row["lowest_n"]) == (1.5, 8)
    assert (row["highest_mhz"], row["highest_n"]) == (2.4, 10)
    assert (row["widest_3db_mhz"], row["widest_n"]) == (3.9, 11)
    assert (row["pm_deg"], row["pm_n"]) == (55.0, 10)
    assert not gaincount.meets(row)


def test_meets_checks_each_limit():
    print("meets: spread 1.3 or less, crossover 1 to 4 MHz, margin 50 degrees or more")
    row = {"spread": 1.2, "lowest_mhz": 1.5, "highest_mhz": 1.8, "pm_deg": 58.0}
    assert gaincount.meets(row)
    for key, value in (("spread", 1.31), ("lowest_mhz", 0.9), ("highest_mhz", 4.1), ("pm_deg", 49.0)):
        assert not gaincount.meets(dict(row, **{key: value}))


@pytest.mark.parametrize("crossovers", [[1.5], [1.5, 0.0, 1.7]])
def test_summary_needs_two_positive_crossovers(crossovers):
    with pytest.raises(gaincount.GainCountError):
        gaincount.summary(loops(crossovers, [60.0] * 3, [2.0] * 3))


# Inputs

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(gaincount.GainCountError, match="no parameter file"):
        gaincount.placement_table(tmp_path / "missing.params", control=CONTROL)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("r1 ", "r1 twelve ", 1),
    lambda text: text.replace("end\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band 7 ")) + "\n",
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = model.write_parameters(tmp_path / "set.params", straight_set())
    path.write_text(change(path.read_text()))
    with pytest.raises(gaincount.GainCountError):
        gaincount.placement_table(path, control=CONTROL)


def test_model_bench_choices_of_the_ci_run():
    print("typical set of the CI run of 2cfa204: today's count gives the model's bands, codes and crossovers")
    table = gaincount.placement_table(CASES / "model_typical_2cfa204.params", {"a": gaincount.PLACEMENTS["a"]})
    found = table["a"]["loops"]
    assert [loop["band"] for loop in found] == [14, 16, 17, 19, 21]
    assert [loop["icp"] for loop in found] == [5] * 5
    printed = [1.57349, 1.51807, 1.92402, 1.59002, 1.45241]
    for loop, crossover in zip(found, printed):
        assert loop["bw_mhz"] == pytest.approx(crossover, rel=0.01)
    assert table["a"]["summary"]["spread"] == pytest.approx(1.32471, rel=0.01)


# Script

def test_script_prints_the_table(tmp_path):
    print("tools/gain_count.py on two sets prints both and the worst")
    first = model.write_parameters(tmp_path / "first.params", straight_set())
    second = model.write_parameters(tmp_path / "second.params", straight_set(shape=lambda x: 1 - 0.4 * x))
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "gain_count.py"), str(first), str(second),
                          "--placement", "a", "--placement", "d", "--loops"],
                         capture_output=True, text=True, timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "| first | 1.000 (1.000) | 1.000 (1.000) |" in run.stdout
    assert "| second | 1.000" in run.stdout
    assert "| a | 3/8 to 5/8 | 1024 | 1.000 (" in run.stdout
    assert "| first | d | 12 | 24 | 128 | 1093 1024 955 | 138.0 | 5 |" in run.stdout


def test_script_fails_on_a_garbled_set(tmp_path):
    path = model.write_parameters(tmp_path / "set.params", straight_set())
    path.write_text(path.read_text().replace("c1 ", "c1 x", 1))
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "gain_count.py"), str(path)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "gain_count:" in run.stderr
