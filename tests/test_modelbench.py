"""Model bench tests"""

import sys
import threading
import time
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import characterise, loopcalc, modelbench, spice  # noqa: E402
from strobe.characterise import CharacterisationError  # noqa: E402

LEVELS = [0.3, 0.6, 0.9]
ELEMENTS = {"r1": 12.6e3, "c1": 25e-12, "c2": 0.4e-12, "r3": 15e3, "c3": 0.16e-12}


def band(f_at_03, slope, vreg=0.8):
    return {"vreg": vreg, "freq": [f_at_03 + slope * (v - 0.3) for v in LEVELS]}


def parameter_set():
    bands = [band(400e6 * 1.04 ** code, -0.4 * 400e6 * 1.04 ** code, 0.5 + 0.01 * code) for code in range(32)]
    sink = [6.25e-6 * (code + 1) * 1.02 for code in range(16)]
    source = [6.25e-6 * (code + 1) * 0.98 for code in range(16)]
    return {"corner": "typical", "vdd": 1.2, "temp": 27.0, "vctrl_levels": LEVELS, "bands": bands,
            "icp_sink": sink, "icp_source": source, "leak_a": 2e-11, "filter": ELEMENTS, "pfd_reset_s": 5.7e-10,
            "window_s": 1.3e-9, "vreg_delay_s": 3e-8, "vreg_tau_s": 3e-7, "vreg_fast_tau_s": 1.2e-7,
            "vreg_start_delay_s": 5e-7, "vreg_start_tau_s": 2.9e-6, "vreg_creep_share": 0.009,
            "vreg_creep_tau_s": 2.5e-4, "preset_levels": [0.45, 0.6, 0.75], "preset_tau_s": 3.7e-7,
            "preset_kick_v": 0.04, "preset_kick_s": 3e-9, "pump_gain_up": 0.96, "pump_gain_dn": 0.97}


def network():
    f = np.logspace(3, 9, 241)
    return f, characterise.network_impedances(f, **ELEMENTS)[1]


# Lock point

def test_lock_point_of_a_straight_curve():
    v_lock, slope = modelbench.lock_point(LEVELS, [700e6, 625e6, 550e6], 600e6)
    assert v_lock == pytest.approx(0.7)
    assert slope == pytest.approx(-250e6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_lock_point_uses_the_segment_around_the_target(order):
    levels, curve = LEVELS, [700e6, 640e6, 520e6]
    if order == "falling":
        levels, curve = levels[::-1], curve[::-1]
    v_lock, slope = modelbench.lock_point(levels, curve, 600e6)
    assert v_lock == pytest.approx(0.6 + 40e6 / 120e6 * 0.3)
    assert slope == pytest.approx(-400e6)
    v_lock, slope = modelbench.lock_point(levels, curve, 660e6)
    assert v_lock == pytest.approx(0.3 + 40e6 / 60e6 * 0.3)
    assert slope == pytest.approx(-200e6)


@pytest.mark.parametrize("target", [500e6, 800e6])
def test_lock_point_rejects_a_target_outside_the_band(target):
    with pytest.raises(CharacterisationError, match="outside the band"):
        modelbench.lock_point(LEVELS, [700e6, 640e6, 520e6], target)


@pytest.mark.parametrize("curve", [[520e6, 640e6, 700e6], [700e6, 710e6, 520e6], [700e6, 0.0, 520e6]])
def test_lock_point_rejects_a_curve_that_does_not_fall(curve):
    with pytest.raises(CharacterisationError):
        modelbench.lock_point(LEVELS, curve, 600e6)


# Loop figures

def test_loop_figures_match_the_loop_model():
    parameters = parameter_set()
    figures = modelbench.loop_figures(parameters, network(), 11, 7, 12)
    entry = parameters["bands"][11]
    _, kvco = modelbench.lock_point(LEVELS, entry["freq"], 600e6)
    icp = 0.5 * (parameters["icp_sink"][7] + parameters["icp_source"][7])
    crossover, margin = loopcalc.crossover_and_margin(icp, kvco, 12, *ELEMENTS.values(), 50e6)
    bandwidth = loopcalc.closed_loop_3db(icp, kvco, 12, *ELEMENTS.values(), 50e6)
    print(f"fc {figures['bw_mhz']:.3f} MHz, -3 dB {figures['bw_3db_mhz']:.3f} MHz, margin {figures['pm_deg']:.2f} deg")
    assert figures["icp_a"] == pytest.approx(50e-6)
    assert figures["kvco"] == pytest.approx(kvco)
    assert figures["bw_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert figures["bw_3db_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_loop_figures_take_the_chosen_code_and_n():
    parameters = parameter_set()
    base = modelbench.loop_figures(parameters, network(), 11, 7, 12)
    double = modelbench.loop_figures(parameters, network(), 11, 15, 12)
    assert double["icp_a"] == pytest.approx(2 * base["icp_a"])
    assert 1.6 < double["bw_mhz"] / base["bw_mhz"] < 2.4
    other = modelbench.loop_figures(parameters, network(), 3, 7, 8)
    assert other["band"] == 3 and other["icp"] == 7
    assert other["kvco"] != pytest.approx(base["kvco"], rel=0.01)


def test_loop_figures_average_sink_and_source_in_either_order():
    parameters = parameter_set()
    swapped = dict(parameters, icp_sink=parameters["icp_source"], icp_source=parameters["icp_sink"])
    first = modelbench.loop_figures(parameters, network(), 11, 7, 12)
    second = modelbench.loop_figures(swapped, network(), 11, 7, 12)
    assert first["icp_a"] == pytest.approx(second["icp_a"])
    assert first["bw_mhz"] == pytest.approx(second["bw_mhz"])


# The bench around stand-in measurements and cold starts

class StandInBench:
    corner = "typical"

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir)


def stand_in_model(results, written):
    """A module with the model's two entry points, the cold starts answered from a table."""
    stand_in = types.ModuleType("strobe.model")

    def write_parameters(path, parameters):
        written.append(Path(path))
        Path(path).write_text("# stand-in\n")
        return Path(path)

    def cold_start(parameters, n, run_dir, standby_us=100.0):
        answer = results[n]
        if isinstance(answer, Exception):
            raise answer
        return dict(answer)

    stand_in.write_parameters = write_parameters
    stand_in.cold_start = cold_start
    return stand_in


def run_bench(monkeypatch, tmp_path, results, parameter_path=None):
    written = []
    monkeypatch.setattr(modelbench, "measure_parameters", lambda bench: (parameter_set(), network(), {"code": 11}))
    monkeypatch.setitem(sys.modules, "strobe.model", stand_in_model(results, written))
    import strobe
    monkeypatch.setattr(strobe, "model", sys.modules["strobe.model"], raising=False)
    outcome = modelbench.model_bench(StandInBench(tmp_path), parameter_path)
    return outcome, written


def good_runs():
    return {n: {"band": 4 + 2 * (n - 8), "icp": 7, "lock_us": 80.0, "relock_us": 2.5, "calibration_fail": False}
            for n in modelbench.DIVIDES}


def test_bench_reports_every_n(monkeypatch, tmp_path, capsys):
    (parameters, results), written = run_bench(monkeypatch, tmp_path, good_runs(), tmp_path / "copy.params")
    out = capsys.readouterr().out
    assert sorted(results) == list(modelbench.DIVIDES)
    for n in modelbench.DIVIDES:
        assert f"n{n}_band = {4 + 2 * (n - 8)}" in out
        assert f"n{n}_kvco_mhz_per_v = " in out
    for name in ("bw_mhz", "bw_3db_mhz", "pm_deg", "relock_us"):
        assert out.count(f"\n{name} = ") == len(modelbench.DIVIDES)
    assert written == [tmp_path / "model.params", tmp_path / "copy.params"]
    crossovers = [results[n]["bw_mhz"] for n in modelbench.DIVIDES]
    assert f"bw_spread = {max(crossovers) / min(crossovers):.6g}" in out


def test_cold_starts_run_side_by_side_and_report_in_n_order(monkeypatch, tmp_path, capsys):
    print("cold starts that each wait for all the others, the highest N finishing first")
    runs = good_runs()
    started = threading.Barrier(len(modelbench.DIVIDES), timeout=10)
    folders = []

    def cold_start(parameters, n, run_dir, standby_us=100.0):
        folders.append(Path(run_dir))
        started.wait()
        time.sleep(0.02 * (12 - n))
        return dict(runs[n])

    monkeypatch.setattr(modelbench, "measure_parameters", lambda bench: (parameter_set(), network(), {"code": 11}))
    stand_in = stand_in_model(runs, [])
    stand_in.cold_start = cold_start
    monkeypatch.setitem(sys.modules, "strobe.model", stand_in)
    import strobe
    monkeypatch.setattr(strobe, "model", stand_in, raising=False)
    modelbench.model_bench(StandInBench(tmp_path), None)
    out = capsys.readouterr().out
    print(out)
    assert sorted(folders) == sorted(tmp_path / f"cold_start_{n}" for n in modelbench.DIVIDES)
    places = [out.index(f"\nn{n}_band = ") for n in modelbench.DIVIDES]
    assert places == sorted(places)
    assert out.index("\nn12_lock_us = ") < out.index("\nbw_spread = ")


def test_first_failed_cold_start_in_n_order_fails_the_bench(monkeypatch, tmp_path):
    runs = good_runs()
    runs[9] = RuntimeError("vvp stopped at N = 9")
    runs[11] = RuntimeError("vvp stopped at N = 11")
    with pytest.raises(RuntimeError, match="N = 9"):
        run_bench(monkeypatch, tmp_path, runs)


@pytest.mark.parametrize("order", [(1.5, 2.25, 1.8), (2.25, 1.8, 1.5)])
def test_crossover_spread_is_highest_over_lowest(order):
    results = {n: {"bw_mhz": bw} for n, bw in zip((8, 10, 12), order)}
    assert modelbench.crossover_spread(results) == pytest.approx(1.5)


@pytest.mark.parametrize("results", [{}, {12: {"bw_mhz": 1.9}}, {8: {"bw_mhz": 0.0}, 12: {"bw_mhz": 1.9}}])
def test_crossover_spread_needs_two_positive_crossovers(results):
    with pytest.raises(modelbench.characterise.CharacterisationError):
        modelbench.crossover_spread(results)


def test_bench_fails_on_a_calibration_failure(monkeypatch, tmp_path):
    runs = good_runs()
    runs[10] = dict(runs[10], calibration_fail=True)
    with pytest.raises(spice.SimulationError, match="N = 10"):
        run_bench(monkeypatch, tmp_path, runs)


def test_bench_fails_when_a_cold_start_fails(monkeypatch, tmp_path):
    runs = good_runs()
    runs[12] = RuntimeError("vvp stopped")
    with pytest.raises(RuntimeError, match="vvp"):
        run_bench(monkeypatch, tmp_path, runs)


def test_bench_fails_when_the_band_misses_the_target(monkeypatch, tmp_path):
    runs = good_runs()
    runs[8] = dict(runs[8], band=31)
    with pytest.raises(CharacterisationError, match="outside the band"):
        run_bench(monkeypatch, tmp_path, runs)


@pytest.mark.parametrize("missing", ["lock_us", "relock_us"])
def test_bench_fails_without_a_lock(monkeypatch, tmp_path, capsys, missing):
    runs = good_runs()
    runs[9] = dict(runs[9], **{missing: None})
    with pytest.raises(spice.SimulationError, match="N = 9: no"):
        run_bench(monkeypatch, tmp_path, runs)
    assert capsys.readouterr().out.count("\nrelock_us = ") == len(modelbench.DIVIDES) - 1


# Block runs after the band table

class MeasureBench:
    corner = "typical"
    vdd = 1.2
    netlist = "cells.spice"
    cells = "cells.spice"

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir)
        self.header = self.run_dir / "header.spice"
        self.header.write_text(".temp 27\n.param vdd=1.2\n")


def stand_in_table():
    levels = [1.2 - 0.3, 0.75, 0.675, 0.6, 0.525, 0.45, 0.3]
    raw = [[(level, 300e6 * 1.06 ** code * (1 + 0.1 * k)) for k, level in enumerate(levels)] for code in range(32)]
    curves = [[(level, 0.985 * f) for level, f in points] for points in raw]
    states = [{"VREG": 0.67 + 0.01 * code, "gate": 0.71, "feedback_half": 0.335 + 0.005 * code, "load": 1e-3}
              for code in range(32)]
    readings = [{"f": [f for _, f in points], "vreg": [0.8] * 3 + [0.675 + 0.01 * code] + [0.8] * 3,
                 "pass": [1.3e-3] * 7, "gate": [0.705] * 7, "feedback": [0.3975] * 7} for code, points in enumerate(raw)]
    return {"levels": levels, "curves": curves, "raw": raw, "vreg": [0.5 + 0.01 * code for code in range(32)],
            "tap": [0.25] * 32, "states": states, "readings": readings, "charge_code": 12, "c_vctrl": 122e-15}


def stand_in_blocks(monkeypatch, together=4, failures=()):
    """Block measurements that answer at once, the longest four only when all four run at the same time."""
    meeting = threading.Barrier(together, timeout=10)
    answers = {
        "pump_currents": ([1e-6] * 16, [1e-6] * 16),
        "pump_charge": {"errors": [-2e-9, 5e-10], "charges": [7.4e-14, -1.8e-14], "gain_up": 0.96, "gain_dn": 0.97,
                        "fit_error": 0.012},
        "leakage": 2e-11,
        "filter_network": (np.array([1e3, 1e4]), np.array([1e4, 1e3]), ELEMENTS, 0.009),
        "pfd_reset": 5.7e-10,
        "preset": ([0.45, 0.6, 0.75], 3.7e-7, 0.041, 0.0013),
        "vreg_settling": ({"vreg_delay_s": 3.2e-8, "vreg_tau_s": 3e-7, "vreg_fast_tau_s": 1.2e-7,
                           "vreg_start_delay_s": 4.9e-7, "vreg_start_tau_s": 2.9e-6, "vreg_creep_share": 0.009,
                           "vreg_creep_tau_s": 2.5e-4},
                          {"fit_error": 0.011, "load_amps": 8.6e-4, "load_volts": 0.74, "load_power": 4.5}),
        "lock_window": (1e-9, 1e-9),
    }
    longest = ("pfd_reset", "vreg_settling", "lock_window", "preset")

    def stand_in(name):
        def measure(*arguments):
            print(f"stand-in {name}")
            if name in longest:
                meeting.wait()
            if name in failures:
                raise CharacterisationError(f"{name} failed")
            return answers[name]
        return measure

    monkeypatch.setattr(characterise, "band_table", lambda *arguments, **options: stand_in_table())
    monkeypatch.setattr(characterise, "charge_node", lambda netlist: "xring.vctrl")
    for name in answers:
        monkeypatch.setattr(characterise, name, stand_in(name))


def test_block_runs_go_side_by_side_and_report_in_order(monkeypatch, tmp_path, capsys):
    stand_in_blocks(monkeypatch)
    parameters, _, settle = modelbench.measure_parameters(MeasureBench(tmp_path))
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines() if " = " in line]
    smoothness = [f"table_smoothness_{level}mv_pct" for level in (450, 525, 600, 675, 750)]
    assert names == ["c_vctrl_ff", "c_vctrl_code", "leak_na", "pump_charge_early_2000ps_fc",
                     "pump_charge_late_500ps_fc", "pump_gain_up", "pump_gain_dn", "pump_charge_fit_error_pct",
                     "filter_r1_kohm", "filter_c1_pf", "filter_c2_pf",
                     "filter_r3_kohm", "filter_c3_pf", "filter_fit_error_pct", "pfd_reset_ps", "preset_low_v",
                     "preset_mid_v", "preset_high_v", "preset_tau_ns", "preset_kick_mv", "preset_kick_settled_mv",
                     "vreg_load_ma", "vreg_load_power", "vreg_delay_ns", "vreg_tau_ns", "vreg_fast_tau_ns",
                     "vreg_fit_error_pct", "vreg_start_delay_ns", "vreg_start_tau_us", "vreg_creep_pct",
                     "vreg_creep_tau_us", "window_late_ps",
                     "window_early_ps", "window_ps", "settle_correction_pct", "settle_vreg_shift_mv",
                     *smoothness, "table_smoothness_pct"]
    assert "window_ps = 1570" in out
    assert "settle_correction_pct = -1.5" in out and "settle_vreg_shift_mv = -5" in out
    worst = [line for line in out.splitlines() if line.startswith("table_smoothness_pct = ")]
    assert len(worst) == 1 and float(worst[0].split(" = ")[1]) < 1e-9
    assert parameters["window_s"] == pytest.approx(1.57e-9)
    assert parameters["vreg_delay_s"] == pytest.approx(3.2e-8)
    assert parameters["preset_kick_v"] == pytest.approx(0.041)

    # Each band as the table settled it, from preset to preset, levels upwards
    assert parameters["vctrl_levels"] == pytest.approx([0.45, 0.525, 0.6, 0.675, 0.75])
    assert parameters["bands"][12]["freq"][0] == pytest.approx(0.985 * 300e6 * 1.06 ** 12 * 1.5)
    assert parameters["bands"][12]["freq"][-1] == pytest.approx(0.985 * 300e6 * 1.06 ** 12 * 1.1)

    # Every code's settled state and its reading at the middle level
    assert settle["level"] == 0.6 and settle["charge_code"] == 12
    assert sorted(settle["bands"]) == list(range(32))
    for code in (0, 12, 21, 31):
        assert settle["bands"][code] == {
            "state": {"VREG": pytest.approx(0.67 + 0.01 * code), "gate": 0.71,
                      "feedback_half": pytest.approx(0.335 + 0.005 * code)},
            "read": {"VREG": pytest.approx(0.675 + 0.01 * code), "gate": 0.705, "feedback_half": 0.3975}}


def test_settle_record_reads_the_middle_of_the_cut_table():
    table = characterise.table_at(stand_in_table(), [0.75, 0.675, 0.6, 0.525, 0.45])
    record = modelbench.settle_record(table)
    print(f"level {record['level']} V, code 21: {record['bands'][21]}")
    assert record["level"] == 0.6
    assert record["bands"][21]["read"]["VREG"] == pytest.approx(0.885)
    assert record["bands"][21]["state"]["VREG"] == pytest.approx(0.88)
    assert "load" not in record["bands"][21]["state"]


@pytest.mark.parametrize("case", ["short states", "no charge code", "no gate"])
def test_settle_record_of_a_garbled_table_fails(case):
    table = stand_in_table()
    if case == "short states":
        table["states"] = table["states"][:31]
    elif case == "no charge code":
        del table["charge_code"]
    else:
        del table["states"][5]["gate"]
    print(f"garbled table: {case}")
    with pytest.raises((CharacterisationError, KeyError)):
        modelbench.settle_record(table)


@pytest.mark.parametrize("corner, temperature, shared", [
    ("typical", 27, True), ("fast", -40, True), ("slow", 125, True), ("slow_bcs", 125, True),
    ("typical", 125, False), ("fast", 125, False), ("slow", -40, False)])
def test_range_bench_shares_the_table_at_its_own_temperature(corner, temperature, shared):
    assert modelbench.range_shares_table(corner, temperature) is shared


@pytest.mark.parametrize("corner, temperature, count", [
    ("typical", 27, 7), ("slow", 125, 7), ("typical", 125, 6), ("fast", 125, 6)])
def test_unshared_corner_reads_the_model_levels_after_the_top(monkeypatch, tmp_path, corner, temperature, count):
    stand_in_blocks(monkeypatch)
    asked = []

    def band_table(header, cells, vdd, run_dir, charge_target=None, levels=None):
        asked.append(list(levels))
        return characterise.table_at(stand_in_table(), levels)

    monkeypatch.setattr(characterise, "band_table", band_table)
    bench = MeasureBench(tmp_path)
    bench.corner = corner
    bench.header.write_text(f".temp {temperature}\n.param vdd=1.2\n")
    parameters, _, settle = modelbench.measure_parameters(bench)
    print(f"{corner} at {temperature} C: table read at {len(asked[0])} levels")
    assert len(asked) == 1 and len(asked[0]) == count
    assert asked[0][0] == pytest.approx(0.9) and asked[0][len(asked[0]) // 2] == pytest.approx(0.6)
    assert asked[0][-1] == pytest.approx(0.45 if count == 6 else 0.3)

    # The model's levels, the middle level and the charge code are the same either way
    assert parameters["vctrl_levels"] == pytest.approx([0.45, 0.525, 0.6, 0.675, 0.75])
    assert parameters["bands"][12]["freq"][0] == pytest.approx(0.985 * 300e6 * 1.06 ** 12 * 1.5)
    assert settle["charge_code"] == 12 and settle["level"] == pytest.approx(0.6)
    assert settle["bands"][12]["read"]["VREG"] == pytest.approx(0.795)


def test_first_failing_block_in_order_is_raised(monkeypatch, tmp_path, capsys):
    stand_in_blocks(monkeypatch, failures=("pfd_reset", "lock_window"))
    with pytest.raises(CharacterisationError, match="pfd_reset failed"):
        modelbench.measure_parameters(MeasureBench(tmp_path))
    out = capsys.readouterr().out
    assert "filter_fit_error_pct = 0.9" in out
    assert "pfd_reset_ps" not in out and "preset_tau_ns" not in out


# Table smoothness

def geometric_curves(codes=32, levels=(0.3, 0.6, 0.9)):
    return [[(level, 200e6 * 1.05 ** code * (1.2 - 0.3 * level)) for level in levels] for code in range(codes)]


def test_smoothness_of_a_geometric_table_is_zero():
    assert modelbench.smoothness(geometric_curves()) == pytest.approx([0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("code", [2, 15, 29])
def test_smoothness_of_one_bumped_code(code):
    curves = geometric_curves()
    curves[code][1] = (0.6, curves[code][1][1] * 1.01)
    values = modelbench.smoothness(curves)
    expected = 100 * np.log(1.01) * np.sqrt(6 / 30)
    print(f"code {code} 1% high: {values[1]:.4f}% at the bumped level, {expected:.4f}% expected")
    assert values[1] == pytest.approx(expected, rel=1e-6)
    assert values[1] == pytest.approx(0.445, abs=0.001)
    assert values[0] == pytest.approx(0, abs=1e-9) and values[2] == pytest.approx(0, abs=1e-9)


def test_smoothness_of_an_end_code_counts_once():
    curves = geometric_curves()
    curves[0][0] = (0.3, curves[0][0][1] * 1.01)
    assert modelbench.smoothness(curves)[0] == pytest.approx(100 * np.log(1.01) / np.sqrt(30), rel=1e-6)


def test_worst_smoothness_is_reported_whichever_level_holds_it(capsys):
    for bumped in (0, 2):
        curves = geometric_curves()
        curves[10][bumped] = (curves[10][bumped][0], curves[10][bumped][1] * 1.02)
        curves[20][2 - bumped] = (curves[20][2 - bumped][0], curves[20][2 - bumped][1] * 1.01)
        modelbench.report_smoothness({"levels": [0.3, 0.6, 0.9], "curves": curves})
        out = capsys.readouterr().out
        assert f"table_smoothness_pct = {100 * np.log(1.02) * np.sqrt(6 / 30):.6g}" in out
        middle = [line for line in out.splitlines() if line.startswith("table_smoothness_600mv_pct = ")]
        assert len(middle) == 1 and float(middle[0].split(" = ")[1]) < 1e-9


@pytest.mark.parametrize("damage", ["zero", "negative", "nan", "ragged", "two codes"])
def test_smoothness_rejects_a_garbled_table(damage):
    curves = geometric_curves()
    if damage == "zero":
        curves[4][1] = (0.6, 0.0)
    elif damage == "negative":
        curves[4][1] = (0.6, -1e8)
    elif damage == "nan":
        curves[4][1] = (0.6, float("nan"))
    elif damage == "ragged":
        curves[4] = curves[4][:2]
    else:
        curves = curves[:2]
    with pytest.raises(CharacterisationError):
        modelbench.smoothness(curves)
