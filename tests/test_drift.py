"""Drift tests"""

import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import drift  # noqa: E402
from strobe.model import read_parameters, write_parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CURVE = ([0.3, 0.6, 0.9], [700e6, 600e6, 540e6])


def scaled(parameters, scale, levels=None):
    moved = copy.deepcopy(parameters)
    for band in moved["bands"]:
        band["freq"] = [scale * value for value in band["freq"]]
    if levels is not None:
        moved["vctrl_levels"] = levels
    return moved


# Interpolation


def test_frequency_between_and_past_the_points():
    print("tuning curve read inside and beyond its points")
    assert drift.frequency_at(*CURVE, 0.45) == pytest.approx(650e6)
    assert drift.frequency_at(*CURVE, 0.75) == pytest.approx(570e6)
    assert drift.frequency_at(*CURVE, 0.2) == pytest.approx(700e6 + 0.1 / 0.3 * 100e6)
    assert drift.frequency_at(*CURVE, 1.0) == pytest.approx(540e6 - 0.1 / 0.3 * 60e6)


def test_frequency_takes_the_points_in_either_order():
    print("tuning curve given slowest first")
    levels, frequencies = CURVE
    assert drift.frequency_at(levels[::-1], frequencies[::-1], 0.45) == pytest.approx(650e6)


def test_resample_onto_another_grid():
    print("tuning curve read at another table's levels")
    moved = drift.resample(*CURVE, [0.3, 0.45, 0.75])
    assert moved == pytest.approx([700e6, 650e6, 570e6])


@pytest.mark.parametrize("levels", [[0.3], [0.3, 0.3, 0.6]])
def test_interpolation_refuses_a_short_or_repeated_curve(levels):
    print(f"tuning curve at {levels}")
    with pytest.raises(drift.DriftError):
        drift.frequency_at(levels, [600e6] * len(levels), 0.4)


# Lock voltage and fine range


def test_needed_vctrl_inside_and_past_the_window():
    print("VCTRL for a target inside and beyond the curve")
    assert drift.needed_vctrl(*CURVE, 650e6) == pytest.approx(0.45)
    assert drift.needed_vctrl(*CURVE, 750e6) == pytest.approx(0.15)
    assert drift.needed_vctrl(*CURVE, 510e6) == pytest.approx(1.05)


def test_needed_vctrl_refuses_a_rising_curve():
    print("rising tuning curve")
    with pytest.raises(drift.DriftError):
        drift.needed_vctrl([0.3, 0.6, 0.9], [540e6, 600e6, 700e6], 620e6)


def test_fine_range_on_each_side():
    print("fine range of a curve from 540 to 700 MHz at 600 MHz")
    slower, faster = drift.fine_range(*CURVE, 600e6)
    assert slower == pytest.approx(100 * (1 - 600 / 700))
    assert faster == pytest.approx(100 * (600 / 540 - 1))


def test_fine_range_sides_follow_the_curve_not_the_order():
    print("fine range with the points slowest first, and with a target near the fast end")
    levels, frequencies = CURVE
    assert drift.fine_range(levels[::-1], frequencies[::-1], 600e6) == pytest.approx(drift.fine_range(*CURVE, 600e6))
    slower, faster = drift.fine_range(*CURVE, 690e6)
    assert slower < 2 < faster


def test_fine_range_refuses_a_target_outside_the_band():
    print("target beyond the band")
    with pytest.raises(drift.DriftError):
        drift.fine_range(*CURVE, 720e6)


# Both ends of the table


def test_change_at_one_band_and_level():
    print("table slowed by 20 percent on another grid")
    start = read_parameters(CASES / "model_typical.params")
    end = scaled(start, 0.8)
    assert drift.change_pct(start, end, 12, 0.6) == pytest.approx(-20)
    assert drift.table_change(start, end) == pytest.approx((-20, -20))


def test_table_change_keeps_the_worst_of_each_side():
    print("one band faster and one slower than the rest")
    start = read_parameters(CASES / "model_typical.params")
    end = scaled(start, 0.9)
    end["bands"][3]["freq"] = [1.05 * value for value in start["bands"][3]["freq"]]
    end["bands"][29]["freq"] = [0.7 * value for value in start["bands"][29]["freq"]]
    assert drift.table_change(start, end) == pytest.approx((-30, 5))


def test_end_file_holds_the_table_on_the_first_levels(tmp_path):
    print("drift end written on the calibration grid")
    start = read_parameters(CASES / "model_typical.params")
    end = scaled(start, 0.8)
    end["leak_a"] = 3e-11
    written = drift.write_end(tmp_path / "end.txt", start, end)
    lines = written.read_text().splitlines()
    assert lines[1] == f"levels {len(start['vctrl_levels'])}"
    band = [float(word) for word in lines[2 + 7].split()[2:]]
    assert band == pytest.approx([0.8 * value for value in start["bands"][7]["freq"]])
    assert "leak_a 3e-11" in lines and lines[-1] == "end"


# Model run


def test_model_ramp_stops_where_vctrl_passes_the_rail(tmp_path):
    print("model calibrated on the typical set, then slowed by 30 percent over 20 us")
    start = read_parameters(CASES / "model_typical.params")
    end = scaled(start, 0.7)
    start_file = write_parameters(tmp_path / "start.params", start)
    end_file = drift.write_end(tmp_path / "end.txt", start, end)
    with pytest.raises(drift.DriftError, match="outside the rails"):
        drift.run(start_file, end_file, tmp_path, 12, 2, 20, 5)


def test_model_ramp_holds_lock_inside_the_fine_range(tmp_path):
    print("model calibrated on the typical set, then slowed by 5 percent over 20 us")
    start = read_parameters(CASES / "model_typical.params")
    start_file = write_parameters(tmp_path / "start.params", start)
    end_file = drift.write_end(tmp_path / "end.txt", start, scaled(start, 0.95))
    results, events, records = drift.read_output(drift.run(start_file, end_file, tmp_path, 12, 2, 20, 5))
    assert results["lock_held"] == 1 and results["final_lock"] == 1 and results["restarts"] == 0
    assert results["final_vctrl"] < results["calibrated_vctrl"] - 0.05
    assert not events and records


def test_model_refuses_a_garbled_end_file(tmp_path):
    print("drift end with a band missing")
    start = read_parameters(CASES / "model_typical.params")
    start_file = write_parameters(tmp_path / "start.params", start)
    end_file = drift.write_end(tmp_path / "end.txt", start, start)
    lines = [line for line in end_file.read_text().splitlines() if not line.startswith("band 5 ")]
    end_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(drift.DriftError, match="band 5 missing"):
        drift.run(start_file, end_file, tmp_path, 12, 2, 20, 5)


# Output reading


def test_output_needs_every_result():
    print("drift_tb output without its last result")
    lines = [f"result {name} 1" for name in drift.RESULTS[:-1]]
    with pytest.raises(drift.DriftError, match="calibration_fail"):
        drift.read_output(lines)


@pytest.mark.parametrize("line", ["result lock_us", "result lock_us 1 2", "result unknown 1", "record 1 2 3"])
def test_output_refuses_a_garbled_line(line):
    print(f"drift_tb output with '{line}'")
    lines = [f"result {name} 1" for name in drift.RESULTS if name != "lock_us"] + [line]
    with pytest.raises(drift.DriftError):
        drift.read_output(lines)


# VCTRL against the window


def record(fraction, vctrl):
    return {"time_s": 0.0, "vctrl": vctrl, "vreg": 0.7, "band": 17, "icp": 4, "lock": 1, "state": 8,
            "fraction": fraction, "f_ring": 600e6}


def test_window_use_follows_the_supply_along_the_ramp():
    print("VCTRL rising to 0.93 V while the supply falls from 1.26 to 1.14 V")
    records = [record(0.0, 0.10), record(0.25, 0.60), record(0.5, 0.80), record(1.0, 0.93)]
    use = drift.window_use(records, 1.26, 1.14)
    assert use["lowest"] == pytest.approx(0.60) and use["highest"] == pytest.approx(0.93)
    assert use["floor_margin"] == pytest.approx(0.30)
    assert use["ceiling_margin"] == pytest.approx(1.14 - 0.3 - 0.93)
    assert use["left_fraction"] == pytest.approx(1.0)


def test_window_use_takes_the_worst_margin_in_either_order():
    print("VCTRL low early and high late, then the same records reversed")
    records = [record(0.2, 0.28), record(0.6, 0.55), record(0.9, 0.70)]
    for ordered in (records, records[::-1]):
        use = drift.window_use(ordered, 1.14, 1.26)
        assert use["lowest"] == pytest.approx(0.28) and use["highest"] == pytest.approx(0.70)
        assert use["floor_margin"] == pytest.approx(-0.02)
        assert use["ceiling_margin"] == pytest.approx(1.14 + 0.9 * 0.12 - 0.3 - 0.70)
    assert drift.window_use(records, 1.14, 1.26)["left_fraction"] == pytest.approx(0.2)
    assert drift.window_use(records[1:], 1.14, 1.26)["left_fraction"] is None


@pytest.mark.parametrize("records", [[], [record(0.0, 0.5)], [record(0.5, 0.5), record(1.5, 0.5)]])
def test_window_use_refuses_records_without_a_ramp(records):
    print(f"{len(records)} records without a valid ramp")
    with pytest.raises(drift.DriftError):
        drift.window_use(records, 1.2, 1.2)


def test_window_use_finds_the_rail_at_each_point_supply():
    print("VCTRL passing 1.2 V while the supply rises from 1.14 to 1.26 V, then below 0 V")
    records = [record(0.5, 1.19), record(0.9, 1.21), record(1.0, 1.25)]
    assert drift.window_use(records, 1.14, 1.26)["rail_fraction"] is None
    assert drift.window_use(records, 1.26, 1.14)["rail_fraction"] == pytest.approx(0.9)
    falling = [record(0.3, 0.2), record(0.6, -0.05), record(0.9, -0.2)]
    assert drift.window_use(falling, 1.26, 1.14)["rail_fraction"] == pytest.approx(0.6)


def test_model_ramp_past_the_rail_keeps_its_output(tmp_path):
    print("model slowed by 30 percent over 20 us keeps its records when VCTRL passes the rail")
    start = read_parameters(CASES / "model_typical.params")
    start_file = write_parameters(tmp_path / "start.params", start)
    end_file = drift.write_end(tmp_path / "end.txt", start, scaled(start, 0.7))
    with pytest.raises(drift.RailError) as caught:
        drift.run(start_file, end_file, tmp_path, 12, 2, 20, 5)
    results, _, records = drift.read_output(caught.value.lines)
    assert drift.window_use(records, start["vdd"], start["vdd"])["rail_fraction"] is not None
    assert results["final_vctrl"] < 0


def test_model_refuses_an_end_file_without_its_supply(tmp_path):
    print("drift end without its vdd line")
    start = read_parameters(CASES / "model_typical.params")
    start_file = write_parameters(tmp_path / "start.params", start)
    end_file = drift.write_end(tmp_path / "end.txt", start, start)
    lines = [line for line in end_file.read_text().splitlines() if not line.startswith("vdd ")]
    end_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(drift.DriftError, match="vdd missing"):
        drift.run(start_file, end_file, tmp_path, 12, 2, 20, 5)
