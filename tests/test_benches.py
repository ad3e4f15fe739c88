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


# Transient end checks

DECK = "* rc\n.control\nstop when time > 20n\ntran 0.1n 90n\ndelete all\nresume\nwrdata out.txt v(b)\ntran 0.1n 1.5u\n.endc\n.end"


def test_transient_prints_follow_resume_and_tran():
    watched, count = spice.watch_transients(DECK)
    lines = watched.splitlines()
    print(watched)
    assert count == 2
    assert lines[lines.index("resume") + 2] == "let transient_stop_0 = 90n"
    assert lines[lines.index("tran 0.1n 1.5u") + 2] == "let transient_stop_1 = 1.5u"
    assert lines.index("print transient_end_0 transient_stop_0") < lines.index("wrdata out.txt v(b)")


def test_measure_tran_is_not_a_transient():
    _, count = spice.watch_transients(".control\nmeas tran x avg v(a) from=0 to=1n\n.endc")
    assert count == 0


def finished_log(ends, stops):
    lines = ["Circuit: * rc"]
    for index, (end, stop) in enumerate(zip(ends, stops)):
        lines += [f"transient_end_{index} = {end:e}", f"transient_stop_{index} = {stop:e}"]
    return "\n".join(lines) + "\n"


def test_judge_passes_whole_transients():
    found, _ = spice.judge("rc", 0, finished_log([90e-9, 1.5e-6], [90e-9, 1.5e-6]), 2)
    assert found["transient_end_1"] == pytest.approx(1.5e-6)


@pytest.mark.parametrize("ends", [[20.03e-9, 1.5e-6], [90e-9, 0.75e-6]])
def test_judge_fails_a_short_transient(ends):
    with pytest.raises(spice.SimulationError, match="short of its stop"):
        spice.judge("rc", 0, finished_log(ends, [90e-9, 1.5e-6]), 2)


def test_judge_fails_an_aborted_transient():
    text = finished_log([90e-9], [90e-9]) + "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.judge("rc", 0, text, 1)
    text = finished_log([90e-9], [90e-9]) + "tran simulation(s) aborted\n"
    with pytest.raises(spice.SimulationError, match="aborted"):
        spice.judge("rc", 0, text, 1)


@pytest.mark.parametrize("text", ["", "Circuit: * rc\ntransient_stop_0 = 9.0e-08\n", "transient_end_0 = 9.0e-08\n"])
def test_judge_fails_a_missing_end(text):
    with pytest.raises(spice.SimulationError, match="no end time"):
        spice.judge("rc", 0, text, 1)


def test_judge_fails_on_exit_status():
    with pytest.raises(spice.SimulationError, match="exit 1"):
        spice.judge("rc", 1, finished_log([90e-9], [90e-9]), 1)


# Deck pieces of the loop bench

def test_tuning_levels_move_the_middle_point_beside_the_preset():
    levels = loop.tuning_levels(1.2, 0.597)
    print("levels", levels)
    assert levels == pytest.approx([0.3, 0.4, 0.5, 0.547, 0.647, 0.7, 0.8, 0.9])
    assert levels == sorted(levels)


def test_tuning_levels_follow_the_supply():
    levels = loop.tuning_levels(1.14, 0.57)
    assert levels[0] == pytest.approx(0.3)
    assert levels[-1] == pytest.approx(0.84)
    assert 0.57 not in levels
    assert 0.52 == pytest.approx(levels[3])


def test_replace_source_swaps_one_pin():
    text = loop.held_sources({"PRESET": 0, "EN_CP": 1}, 1.2)
    assert "Ven_cp en_cp_drive 0 pwl(0 0 1 0)" in text
    assert "Vpreset preset_drive 0 pwl(0 1.2 1 1.2)" in text
    assert "Vpsel0 psel0_drive 0 dc 0" in text


def test_replace_source_fails_on_a_missing_pin():
    with pytest.raises(spice.SimulationError, match="EN_CP"):
        loop.replace_source("Vpreset preset_drive 0 dc 0\n", "EN_CP", "pwl(0 0 1 0)")


def test_regulator_state_names_the_top_level_nets():
    text = loop.regulator_state({"VREG": 0.80012, "gate": 0.41234, "feedback_half": 0.40006})
    assert text == "v(xpll.VREG)=0.80012 v(xpll.xregulator.gate)=0.41234 v(xpll.xregulator.feedback_half)=0.40006"


def test_filter_state_sets_every_capacitor_node():
    netlist = (".subckt loop_filter VIN VCTRL VSS\nXR1 VIN mid VSS rppd w=1u l=10u\n"
               "XC1 mid VSS cap_cmim w=10u l=10u\nXC2 VIN VSS cap_cmim w=5u l=5u\n"
               "XR3 VIN VCTRL VSS rppd w=1u l=5u\nXC3 VCTRL VSS cap_cmim w=5u l=5u\n.ends loop_filter\n")
    top = loop.filter_state(netlist, 0.6)
    bare = loop.filter_state(netlist, 0.6, "")
    print(top)
    assert sorted(top.split()) == ["v(VCTRL)=0.6000", "v(xpll.PUMP)=0.6000", "v(xpll.xfilter.mid)=0.6000"]
    assert sorted(bare.split()) == ["v(PUMP)=0.6000", "v(VCTRL)=0.6000", "v(xfilter.mid)=0.6000"]


def test_series_file_reads_back(tmp_path):
    from strobe import measure
    path = tmp_path / "errors.txt"
    loop.write_series(path, [0.0, 20e-9, 40e-9], [2e-9, 1.5e-9, -0.25e-9])
    table = measure.read_wrdata(path)
    assert list(table) == ["time", "phase_error"]
    assert table["phase_error"] == pytest.approx([2e-9, 1.5e-9, -0.25e-9])


def pre_roll_waves(frequency, vreg):
    import numpy as np
    t = np.arange(0, loop.PRE_ROLL + 20e-9, 10e-12)
    ph0 = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * t)
    names = ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(ph0)", "i(vdd)", "v(xpll.vreg)"]
    columns = [t, 0 * t, 0 * t, 0 * t + 0.6, ph0, 0 * t, 0 * t + vreg]
    return dict(zip(names, columns)), names


@pytest.mark.parametrize("frequency, vreg, problems", [(600e6, 0.8125, 0), (600.3e6, 0.8125, 0),
                                                        (601.2e6, 0.8125, 1), (598.8e6, 0.8125, 1),
                                                        (600e6, 0.8140, 1), (600e6, 0.8110, 1),
                                                        (598.8e6, 0.8140, 2)])
def test_pre_roll_checks_bound_vreg_and_frequency(frequency, vreg, problems):
    waves, names = pre_roll_waves(frequency, vreg)
    found = loop.pre_roll_checks(waves, names, 1.2, {"VREG": 0.8125}, 600e6)
    print(f"{frequency / 1e6:.1f} MHz, VREG {vreg:.4f} V: {found}")
    assert len(found) == problems


@pytest.mark.parametrize("f_preset, first, second, drift_ps, correction_ps", [
    (613.046e6, 2034.64e-12, 1366.47e-12, -425.6, -242.6),
    (590.381e6, 2130.90e-12, 2223.49e-12, 325.9, -233.3),
    (590.381e6, 2130.90e-12, 2700.00e-12, 325.9, 243.2),
])
def test_first_correction_against_the_free_ring(f_preset, first, second, drift_ps, correction_ps):
    drift, correction = loop.first_correction([first, second], f_preset)
    print(f"{f_preset / 1e6:.3f} MHz: free drift {drift * 1e12:.1f} ps, correction {correction * 1e12:.1f} ps")
    assert drift * 1e12 == pytest.approx(drift_ps, abs=0.1)
    assert correction * 1e12 == pytest.approx(correction_ps, abs=0.1)


# In lock the free drift is the pre-roll ring's small offset from 600 MHz
@pytest.mark.parametrize("f_free, first, second, drift_ps, correction_ps", [
    (600.12e6, 1998.40e-12, 1741.20e-12, -4.0, -253.2),
    (599.88e6, 1998.40e-12, 1741.20e-12, 4.0, -261.2),
    (600.00e6, 1998.40e-12, 2010.00e-12, 0.0, 11.6),
])
def test_first_correction_in_lock(f_free, first, second, drift_ps, correction_ps):
    drift, correction = loop.first_correction([first, second], f_free)
    print(f"{f_free / 1e6:.2f} MHz: free drift {drift * 1e12:.2f} ps, correction {correction * 1e12:.2f} ps")
    assert drift * 1e12 == pytest.approx(drift_ps, abs=0.02)
    assert correction * 1e12 == pytest.approx(correction_ps, abs=0.02)


@pytest.mark.parametrize("errors, f_free", [([2e-9], 600e6), ([], 600e6), ([2e-9, 1.7e-9], 0.0),
                                             ([2e-9, 1.7e-9], float("nan"))])
def test_first_correction_needs_two_edges_and_a_running_ring(errors, f_free):
    print(f"{len(errors)} errors, free ring at {f_free} Hz")
    with pytest.raises(spice.SimulationError):
        loop.first_correction(errors, f_free)


def band_record(codes=(19, 20, 21), level=0.6):
    """Band table record whose settled VREG is 0.80 V plus 10 mV a code, each read 0.9 mV high."""
    bands = {}
    for code in codes:
        vreg = 0.80 + 0.01 * code
        bands[code] = {"state": {"VREG": vreg, "gate": 0.31 - 0.001 * code, "feedback_half": vreg / 2},
                       "read": {"VREG": vreg + 0.0009, "gate": 0.31, "feedback_half": vreg / 2 + 0.0005}}
    return {"level": level, "charge_code": codes[0], "bands": bands}


@pytest.mark.parametrize("band", [19, 21, 20])
def test_reused_estimate_takes_the_state_of_the_calibrated_band(band, capsys):
    record = band_record()
    estimate = loop.reused_estimate(record, band, 0.6021)
    print(f"band {band}: {estimate}")
    assert estimate == pytest.approx(record["bands"][band]["state"])
    assert estimate["VREG"] == pytest.approx(0.80 + 0.01 * band)
    assert estimate is not record["bands"][band]["state"]
    assert "start_vreg_move_mv = -0.9" in capsys.readouterr().out


@pytest.mark.parametrize("v_preset, taken", [(0.6199, True), (0.5801, True), (0.6210, False), (0.5790, False)])
def test_reused_estimate_refuses_a_level_too_far_away(v_preset, taken, capsys):
    estimate = loop.reused_estimate(band_record(), 20, v_preset)
    print(f"preset {v_preset} V: {estimate}")
    assert (estimate is not None) == taken
    assert ("start_vreg_move_mv" in capsys.readouterr().out) == taken


@pytest.mark.parametrize("band", [18, 22, 32, -1])
def test_reused_estimate_without_the_band(band, capsys):
    assert loop.reused_estimate(band_record(), band, 0.6) is None
    assert f"no settled state for band {band}" in capsys.readouterr().out


def test_reused_estimate_without_a_record():
    assert loop.reused_estimate({}, 19, 0.6) is None
    assert loop.reused_estimate(None, 19, 0.6) is None


def garbled(case):
    record = band_record()
    entry = record["bands"][20]
    if case == "no bands":
        del record["bands"]
    elif case == "bands as a list":
        record["bands"] = list(record["bands"].values())
    elif case == "no level":
        del record["level"]
    elif case == "level nan":
        record["level"] = float("nan")
    elif case == "no state":
        del entry["state"]
    elif case == "no gate":
        del entry["state"]["gate"]
    elif case == "vreg nan":
        entry["state"]["VREG"] = float("nan")
    elif case == "vreg zero":
        entry["state"]["VREG"] = 0.0
    elif case == "no reading":
        del entry["read"]["feedback_half"]
    return record


@pytest.mark.parametrize("case", ["no bands", "bands as a list", "no level", "level nan", "no state", "no gate",
                                  "vreg nan", "vreg zero", "no reading"])
def test_reused_estimate_fails_on_a_garbled_record(case):
    print(f"garbled record: {case}")
    with pytest.raises(spice.SimulationError, match="garbled"):
        loop.reused_estimate(garbled(case), 20, 0.6)


def drifting_oscillator(drift_hz, drift_v, settle=400e-9):
    import numpy as np
    t = np.arange(0, settle + 1e-9, 5e-12)
    frequency = 600e6 + drift_hz * t / settle
    phase = np.cumsum(frequency) * 5e-12
    return t, 0.6 + 0.6 * np.sin(2 * np.pi * phase), 0.8461 + drift_v * t / settle


@pytest.mark.parametrize("drift_hz, drift_v", [(0.0, 0.0), (1.2e6, 0.4e-3), (-1.2e6, -0.4e-3)])
def test_oscillator_drift_sign_and_size(drift_hz, drift_v):
    settle = 400e-9
    t, ph0, vreg = drifting_oscillator(drift_hz, drift_v, settle)
    vreg_mv, frequency_pct, f_late = loop.oscillator_drift(t, ph0, vreg, 0.6, settle)
    share = loop.DRIFT_WINDOW / settle
    print(f"drift {vreg_mv:.4f} mV, {frequency_pct:.4f} %, last window {f_late / 1e6:.3f} MHz")
    assert vreg_mv == pytest.approx(1e3 * drift_v * share, abs=2e-3)
    assert frequency_pct == pytest.approx(100 * drift_hz * share / 600e6, abs=2e-3)
    assert f_late == pytest.approx(600e6 + drift_hz * (1 - share / 2), rel=2e-5)
