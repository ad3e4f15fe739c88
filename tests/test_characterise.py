"""Block measurement tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import characterise, decks, spice  # noqa: E402
from strobe.characterise import CharacterisationError  # noqa: E402

ELEMENTS = {"r1": 12.6e3, "c1": 25e-12, "c2": 0.4e-12, "r3": 15e3, "c3": 0.16e-12}
VDD = 1.2


def frequencies(stop=1e9):
    return np.logspace(4, np.log10(stop), int(20 * (np.log10(stop) - 4)) + 1)


def write_table(path, f, z_in, z_out, bias_ohms=characterise.FILTER_BIAS_OHMS):
    """An AC table as the filter deck writes it, with the bias resistor across the input."""
    loaded_in = 1 / (1 / z_in + 1 / bias_ohms)
    loaded_out = z_out * loaded_in / z_in
    rows = ["frequency real(v(vin)) imag(v(vin)) real(v(vctrl)) imag(v(vctrl))"]
    rows += [f"{x:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
             for x, a, b in zip(f, loaded_in, loaded_out)]
    path.write_text("\n".join(rows) + "\n")
    return path


# Five-element fit

def test_fit_recovers_known_network():
    f = frequencies()
    z_in, z_out = characterise.network_impedances(f, **ELEMENTS)
    fitted, error = characterise.fit_filter(f, z_in, z_out)
    print("fitted " + ", ".join(f"{name} {value:.4g}" for name, value in fitted.items()) + f", error {error:.2e}")
    for name, value in ELEMENTS.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3)
    assert error < 1e-4


@pytest.mark.parametrize("name", sorted(ELEMENTS))
def test_fit_follows_each_element(name):
    changed = dict(ELEMENTS, **{name: 2 * ELEMENTS[name]})
    f = frequencies()
    fitted, error = characterise.fit_filter(f, *characterise.network_impedances(f, **changed))
    assert fitted[name] == pytest.approx(changed[name], rel=1e-3)
    assert error < 1e-4


def test_fit_reports_a_network_it_cannot_match():
    f = frequencies()
    z_in, z_out = characterise.network_impedances(f, **ELEMENTS)
    s = 2j * np.pi * f

    # Add a series inductance at the input, which no five-element network holds
    _, error = characterise.fit_filter(f, z_in + s * 2e-6, z_out)
    print(f"error with a stray inductance: {100 * error:.2f}%")
    assert error > characterise.FIT_TOLERANCE


@pytest.mark.parametrize("damage", ["nan", "mismatched", "few"])
def test_fit_rejects_bad_tables(damage):
    f = frequencies()
    z_in, z_out = characterise.network_impedances(f, **ELEMENTS)
    if damage == "nan":
        z_out = z_out.copy()
        z_out[30] = np.nan
    elif damage == "mismatched":
        z_in = z_in[:-1]
    else:
        f, z_in, z_out = f[:5], z_in[:5], z_out[:5]
    with pytest.raises(CharacterisationError):
        characterise.fit_filter(f, z_in, z_out)


# Filter table

def test_table_takes_out_the_bias_resistor(tmp_path):
    f = frequencies()
    z_in, z_out = characterise.network_impedances(f, **ELEMENTS)
    path = write_table(tmp_path / "filter.txt", f, z_in, z_out)
    read_f, read_in, read_out = characterise.read_filter_table(path)
    np.testing.assert_allclose(read_f, f, rtol=1e-12)
    np.testing.assert_allclose(read_in, z_in, rtol=1e-9)
    np.testing.assert_allclose(read_out, z_out, rtol=1e-9)

    # Read without the correction, the lowest point is off by far more than the fit allows
    _, plain_in, _ = characterise.read_filter_table(path, bias_ohms=np.inf)
    assert abs(plain_in[0] / z_in[0] - 1) > 0.05


def test_table_needs_four_parts(tmp_path):
    path = tmp_path / "filter.txt"
    path.write_text("frequency real(v(vctrl)) imag(v(vctrl))\n1e4 1 2\n2e4 1 2\n")
    with pytest.raises(CharacterisationError, match="columns"):
        characterise.read_filter_table(path)


def test_table_rejects_garbled_rows(tmp_path):
    f = frequencies()
    path = write_table(tmp_path / "filter.txt", f, *characterise.network_impedances(f, **ELEMENTS))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        characterise.read_filter_table(path)


def test_table_rejects_falling_frequencies(tmp_path):
    f = frequencies()[::-1]
    path = write_table(tmp_path / "filter.txt", f, *characterise.network_impedances(f, **ELEMENTS))
    with pytest.raises(CharacterisationError, match="rising"):
        characterise.read_filter_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        characterise.read_filter_table(tmp_path / "filter.txt")


# VREG start, creep and band steps

SHAPE = {"vreg_start_delay_s": 0.4e-6, "vreg_start_tau_s": 2.9e-6, "vreg_creep_share": 0.009,
         "vreg_creep_tau_s": 250e-6, "vreg_delay_s": 35e-9, "vreg_tau_s": 300e-9, "vreg_fast_tau_s": 120e-9}
KNOWN = {name: SHAPE[name] for name in ("vreg_start_delay_s", "vreg_start_tau_s", "vreg_creep_share",
                                        "vreg_creep_tau_s")}
EVENTS = [(20e-9, 0.714), (20e-6, 0.601), (25e-6, 0.714)]


def stepped_record(shape=SHAPE, events=EVENTS, stop=30e-6):
    t = np.arange(0, stop, 2e-9)
    return t, characterise.regulator_model(t, events, 20e-9, shape)


def test_two_pole_step_holds_for_its_delay_and_settles():
    x = np.array([0.0, 35e-9, 5e-6])
    assert list(characterise.two_pole_step(x, 35e-9, 300e-9, 120e-9)) == pytest.approx([0.0, 0.0, 1.0], abs=1e-6)

    # The area over the response is the delay and both time constants
    x = np.linspace(0, 10e-6, 200001)
    area = np.trapezoid(1 - characterise.two_pole_step(x, 35e-9, 300e-9, 120e-9), x)
    assert area == pytest.approx(455e-9, rel=1e-4)


def test_two_pole_step_of_equal_poles_is_continuous():
    x = np.array([100e-9, 400e-9])
    equal = characterise.two_pole_step(x, 0.0, 200e-9, 200e-9)
    near = characterise.two_pole_step(x, 0.0, 200e-9, 199.9e-9)
    assert list(equal) == pytest.approx(list(near), rel=1e-3)


def test_regulator_model_of_a_settled_start():
    shape = dict(SHAPE, vreg_creep_share=0.0)
    t = np.array([0.2e-6, 0.4e-6 + 2.9e-6 + 20e-9])
    found = characterise.regulator_model(t, [(20e-9, 0.7)], 20e-9, shape)
    assert found[0] == 0.0
    assert found[1] == pytest.approx(0.7 * (1 - np.exp(-1.0)), rel=1e-9)


def test_regulator_model_creeps_up_to_its_level():
    t = np.array([100e-6, 1e-3])
    found = characterise.regulator_model(t, [(0.0, 0.7)], 0.0, SHAPE)
    assert found[0] == pytest.approx(0.7 * (1 - 0.009 * np.exp(-100e-6 / 250e-6)), rel=1e-6)
    assert found[1] == pytest.approx(0.7 * (1 - 0.009 * np.exp(-4.0)), rel=1e-6)


@pytest.mark.parametrize("slow, fast", [(300e-9, 120e-9), (120e-9, 300e-9), (450e-9, 60e-9)])
def test_step_shape_recovers_known_steps(slow, fast):
    shape = dict(SHAPE, vreg_tau_s=slow, vreg_fast_tau_s=fast)
    t, v = stepped_record(shape)
    delay, found_slow, found_fast, error = characterise.step_shape(t, v, EVENTS, 20e-9, KNOWN)
    print(f"delay {delay * 1e9:.2f} ns, time constants {found_slow * 1e9:.1f} and {found_fast * 1e9:.1f} ns")
    assert delay == pytest.approx(35e-9, rel=0.02)
    assert found_slow == pytest.approx(max(slow, fast), rel=0.01)
    assert found_fast == pytest.approx(min(slow, fast), rel=0.02)
    assert error < 1e-3


def test_step_shape_tells_a_factor_of_two():
    t, v = stepped_record(dict(SHAPE, vreg_tau_s=600e-9, vreg_delay_s=70e-9))
    delay, slow, _, _ = characterise.step_shape(t, v, EVENTS, 20e-9, KNOWN)
    assert delay == pytest.approx(70e-9, rel=0.02)
    assert slow == pytest.approx(600e-9, rel=0.01)


def test_step_shape_rejects_a_record_it_cannot_follow():
    t, v = stepped_record()
    wrong = [(20e-9, 0.714), (20e-6, 0.65), (25e-6, 0.714)]
    with pytest.raises(CharacterisationError, match="fit the band steps"):
        characterise.step_shape(t, v, wrong, 20e-9, KNOWN)


def test_step_shape_rejects_a_short_record():
    t, v = stepped_record(stop=26e-6)
    with pytest.raises(CharacterisationError, match="does not cover"):
        characterise.step_shape(t, v, EVENTS, 20e-9, KNOWN)


def test_step_shape_rejects_a_garbled_record():
    t, v = stepped_record()
    v[5000] = np.nan
    with pytest.raises(CharacterisationError, match="garbled"):
        characterise.step_shape(t, v, EVENTS, 20e-9, KNOWN)


def test_step_shape_rejects_a_step_that_does_not_move():
    t, v = stepped_record(events=[(20e-9, 0.714), (20e-6, 0.7142), (25e-6, 0.714)])
    with pytest.raises(CharacterisationError, match="under 1 mV"):
        characterise.step_shape(t, v, [(20e-9, 0.714), (20e-6, 0.7142), (25e-6, 0.714)], 20e-9, KNOWN)


@pytest.mark.parametrize("delay, tau", [(0.4e-6, 2.9e-6), (0.8e-6, 1.4e-6)])
def test_start_shape_of_a_delayed_first_order_rise(delay, tau):
    shape = dict(SHAPE, vreg_start_delay_s=delay, vreg_start_tau_s=tau)
    t, v = stepped_record(shape, events=[(20e-9, 0.714)], stop=20e-6)
    found_delay, found_tau = characterise.start_shape(t, v, 20e-9, 0.714, 0.009, 250e-6)
    assert found_delay == pytest.approx(delay, rel=1e-3)
    assert found_tau == pytest.approx(tau, rel=1e-3)


def test_start_shape_needs_the_creep_taken_out():
    t, v = stepped_record(events=[(20e-9, 0.714)], stop=20e-6)
    _, tau = characterise.start_shape(t, v, 20e-9, 0.714, 0.0, 250e-6)
    assert tau != pytest.approx(2.9e-6, rel=0.01)


def test_start_shape_rejects_a_record_that_stops_short():
    t, v = stepped_record(events=[(20e-9, 0.714)], stop=4e-6)
    with pytest.raises(CharacterisationError, match="does not rise"):
        characterise.start_shape(t, v, 20e-9, 0.714, 0.009, 250e-6)


@pytest.mark.parametrize("settled", [0.0, np.nan])
def test_start_shape_rejects_a_garbled_level(settled):
    t, v = stepped_record(events=[(20e-9, 0.714)], stop=20e-6)
    with pytest.raises(CharacterisationError, match="garbled"):
        characterise.start_shape(t, v, 20e-9, settled, 0.009, 250e-6)


@pytest.mark.parametrize("share", [0.009, -0.004])
def test_creep_shape_of_a_known_deficit(share):
    t = np.arange(0, 600e-6, 100e-9)
    v = 0.714 * (1 - share * np.exp(-t / 250e-6))
    found_share, tau = characterise.creep_shape(t, v, 0.0, 0.714)
    assert found_share == pytest.approx(share, rel=1e-6)
    assert tau == pytest.approx(250e-6, rel=1e-6)


def test_creep_shape_reads_no_creep_as_zero():
    t = np.arange(0, 600e-6, 100e-9)
    share, tau = characterise.creep_shape(t, np.full_like(t, 0.714), 0.0, 0.714)
    assert share == 0.0 and tau > 0


def test_creep_shape_rejects_a_crossing():
    t = np.arange(0, 600e-6, 100e-9)
    v = 0.714 + 0.005 * np.cos(t / 100e-6)
    with pytest.raises(CharacterisationError, match="crosses"):
        characterise.creep_shape(t, v, 0.0, 0.714)


def test_creep_shape_rejects_a_short_record():
    t = np.arange(0, 40e-6, 100e-9)
    with pytest.raises(CharacterisationError, match="too soon"):
        characterise.creep_shape(t, 0.7 + 0 * t, 0.0, 0.714)


@pytest.mark.parametrize("order", [1, -1])
def test_load_law_through_two_points(order):
    points = [(0.62, 0.38e-3), (0.74, 0.38e-3 * (0.74 / 0.62) ** 4.5)][::order]
    amps, volts, power = characterise.load_law(*points)
    assert power == pytest.approx(4.5, rel=1e-9)
    assert amps * (0.7 / volts) ** power == pytest.approx(0.38e-3 * (0.7 / 0.62) ** 4.5, rel=1e-9)


@pytest.mark.parametrize("points", [[(0.62, 0.5e-3), (0.74, 0.4e-3)], [(0.62, 0.0), (0.74, 0.4e-3)],
                                    [(0.74, 0.4e-3), (0.74, 0.5e-3)], [(0.62, np.nan), (0.74, 0.4e-3)]])
def test_load_law_rejects_bad_points(points):
    with pytest.raises(CharacterisationError):
        characterise.load_law(*points)


# Preset release

def release_record(kick, settled, stop=230e-9):
    t = np.arange(0, stop, 20e-12)
    after = np.clip(t - 20e-9, 0, None)
    bump = (kick - settled) * (after / 3e-9) * np.exp(1 - after / 3e-9)
    return t, 0.6 + np.where(t > 20e-9, settled * (1 - np.exp(-after / 1e-9)) + bump, 0.0)


@pytest.mark.parametrize("kick, settled", [(0.041, 0.0013), (-0.005, -0.0002)])
def test_preset_kick_of_known_size_and_sign(kick, settled):
    t, v = release_record(kick, settled)
    found_kick, found_settled = characterise.preset_kick(t, v, 20e-9)
    assert found_kick == pytest.approx(kick, rel=0.01)
    assert found_settled == pytest.approx(settled, rel=0.01)


def test_preset_kick_rejects_a_short_record():
    t, v = release_record(0.041, 0.0013, stop=100e-9)
    with pytest.raises(CharacterisationError, match="covers"):
        characterise.preset_kick(t, v, 20e-9)


def test_preset_kick_rejects_a_garbled_record():
    t, v = release_record(0.041, 0.0013)
    v[100] = np.inf
    with pytest.raises(CharacterisationError, match="garbled"):
        characterise.preset_kick(t, v, 20e-9)


# Decks from templates

def test_vreg_deck_enables_and_steps_the_code():
    deck = characterise.vreg_deck("header.spice", "cells.spice", VDD, (0.86e-3, 0.74, 4.5))
    assert "{{" not in deck
    assert "Ven_reg en_reg_drive 0 pwl(0 0 2e-08 0 2.005e-08 1.2)" in deck
    assert "Vb3 b3_drive 0 pwl(0 0 2e-05 0 2.000005e-05 1.2 2.5e-05 1.2 2.500005e-05 0)" in deck
    assert "Vb4 b4_drive 0 pwl(0 1.2 2e-05 1.2 2.000005e-05 0 2.5e-05 0 2.500005e-05 1.2)" in deck
    assert ".ic v(IREF_STRING)=0" in deck
    assert "i = 0.00086*pow(max(v(VREG), 0)/0.74, 4.5)" in deck

    # Stop 200 ns after the fit span of the step back
    assert "tran 2e-09 2.82e-05" in deck


def test_ring_load_deck_reads_both_levels():
    deck = characterise.ring_load_deck("header.spice", "cells.spice", VDD, (0.743, 0.619), 280e6, 520e6)
    assert "{{" not in deck
    assert ".param vclamp=0.7430" in deck and "alterparam vclamp = 0.6190" in deck
    assert deck.count("meas tran amps avg i(Vsupply)") == 2
    assert "xregulator" not in deck


def test_preset_deck_releases_on_one_edge():
    deck = characterise.preset_deck("header.spice", "cells.spice", VDD, 122e-15, "xfilter.zero_node")
    assert "{{" not in deck
    assert "alter @vpreset[pwl] = [ 0 1.2 2e-08 1.2 2.005e-08 0 ]" in deck
    assert "alter @ven[pwl] = [ 0 0 2e-08 0 2.005e-08 1.2 ]" in deck
    assert "wrdata preset_release.txt v(vctrl)" in deck
    assert "tran 1e-10 2.2e-07 0 1.7e-11" in deck


# Band table deck

def test_band_table_levels_fall_from_the_slowest():
    levels = characterise.window_levels(VDD)
    print(f"levels {levels}")
    assert levels == sorted(levels, reverse=True)
    assert levels[0] == pytest.approx(VDD - 0.3)
    assert levels[len(levels) // 2] == pytest.approx(VDD / 2)
    assert levels[-1] == pytest.approx(0.3)
    assert 3 * VDD / 8 in levels and 5 * VDD / 8 in levels
    assert levels == pytest.approx([0.9, 0.75, 0.675, 0.6, 0.525, 0.45, 0.3])


def test_gain_levels_run_from_preset_to_preset():
    assert characterise.gain_levels(VDD) == pytest.approx([0.75, 0.675, 0.6, 0.525, 0.45])
    assert characterise.gain_levels(1.26)[0] == pytest.approx(0.7875)
    assert characterise.gain_levels(1.14)[-1] == pytest.approx(0.4275)


def test_table_runs_share_out_every_code_once():
    spans = characterise.table_runs()
    costs = [characterise.run_cost(first, stop) for first, stop in spans]
    print(f"band table runs {spans}, expected CPU " + " ".join(f"{cost:.2f}" for cost in costs))
    assert spans == [(0, 6), (6, 13), (13, 21), (21, 32)]
    assert [code for first, stop in spans for code in range(first, stop)] == list(range(32))
    assert max(costs) < 1.15 * min(costs)
    assert characterise.table_runs(32, 3) == [(0, 8), (8, 18), (18, 32)]
    assert characterise.table_runs(5, 1) == [(0, 5)]
    assert characterise.table_runs(3, 3) == [(0, 1), (1, 2), (2, 3)]


def test_code_cost_falls_to_one_at_the_high_codes():
    assert characterise.code_cost(0) == pytest.approx(1 + characterise.LOW_CODE_EXTRA)
    assert characterise.code_cost(characterise.LOW_CODE_SPAN // 2) == pytest.approx(1 + characterise.LOW_CODE_EXTRA / 2)
    assert characterise.code_cost(characterise.LOW_CODE_SPAN) == characterise.code_cost(31) == 1
    assert characterise.run_cost(0, 2) == pytest.approx(characterise.SESSION_FIRST_COST + 2 * characterise.LOW_CODE_EXTRA
                                                        + 2 - characterise.LOW_CODE_EXTRA / characterise.LOW_CODE_SPAN)
    assert characterise.run_cost(30, 32) == pytest.approx(2 + characterise.WARM_UP_COST + characterise.RUN_FIRST_COST)


def test_table_runs_follow_the_expected_cost(monkeypatch):
    # Give every code and every start the same cost, so that the runs hold equal counts
    monkeypatch.setattr(characterise, "LOW_CODE_EXTRA", 0.0)
    monkeypatch.setattr(characterise, "SESSION_FIRST_COST", 1.0)
    monkeypatch.setattr(characterise, "WARM_UP_COST", 0.5)
    monkeypatch.setattr(characterise, "RUN_FIRST_COST", 0.5)
    assert characterise.table_runs() == [(0, 8), (8, 16), (16, 24), (24, 32)]

    # Move codes out of whichever run starts dearer
    monkeypatch.setattr(characterise, "SESSION_FIRST_COST", 5.0)
    assert characterise.table_runs() == [(0, 5), (5, 14), (14, 23), (23, 32)]
    monkeypatch.setattr(characterise, "SESSION_FIRST_COST", 1.0)
    monkeypatch.setattr(characterise, "WARM_UP_COST", 2.0)
    spans = characterise.table_runs()
    print(f"dearer warm-up: {spans}")
    assert spans == [(0, 9), (9, 16), (16, 24), (24, 32)]
    assert max(characterise.run_cost(first, stop) for first, stop in spans) == pytest.approx(10.5)


@pytest.mark.parametrize("runs", [0, 33])
def test_table_runs_refuse_a_count_that_does_not_divide(runs):
    with pytest.raises(CharacterisationError, match="do not fill"):
        characterise.table_runs(32, runs)


def code_block(deck, code):
    """The control lines of one code, from its heading to the next code's or the run's last print."""
    lines = deck.splitlines()
    start = lines.index(f"* band code {code}")
    later = [k for k in range(start + 1, len(lines)) if lines[k].startswith("* band code ")]
    return lines[start:later[0] if later else lines.index("print failures")]


def test_band_run_deck_reads_its_codes_at_every_level():
    levels = characterise.window_levels(VDD)
    deck = characterise.band_run_deck("header.spice", "cells.spice", VDD, levels, 8, 16)
    for code in range(8, 16):
        block = code_block(deck, code)
        printed = [line for line in block if line.startswith("print ")]
        assert len(printed) == 1
        for k in range(len(levels)):
            for name in ("f", "vreg", "pass", "gate", "feedback"):
                assert f"{name}{code}_{k}" in printed[0].split()
        assert f"tap{code}" in printed[0].split()

        # Print after the transient's plot is gone, so that ngspice names each figure without its plot
        assert block.index("destroy all") < block.index(printed[0])
    assert deck.count("\ntran $&max_step $&stop_time") == 9
    assert "print failures" in deck


def test_band_run_deck_saves_after_each_reset():
    deck = characterise.band_run_deck("header.spice", "cells.spice", VDD, characterise.window_levels(VDD), 16, 24)
    for code in range(15, 24):
        block = code_block(deck, code)
        saved = [line for line in block if line.startswith("save ")]
        assert len(saved) == 1
        assert block.index("reset") < block.index(saved[0]) < block.index("tran $&max_step $&stop_time")
        assert characterise.PASS_CURRENT in saved[0] and f"v(xregulator.tap{code})" in saved[0]
        assert "v(N0)" in saved[0] and "v(N4)" in saved[0]


def test_warm_up_code_is_read_at_the_middle_level_only():
    levels = characterise.window_levels(VDD)
    deck = characterise.band_run_deck("header.spice", "cells.spice", VDD, levels, 8, 16)
    block = code_block(deck, 7)
    measured = [line for line in block if line.startswith("meas tran t_first")]
    assert measured == ["meas tran t_first when ring_phase=0 cross=1 from=$&window_start3 to=$&window_end3"]
    assert f"meas tran t_last when ring_phase=0 cross={2 * characterise.WARM_UP_PERIODS + 1} " in "\n".join(block)
    assert "alter @vforce[pwl] = [ 0 0.6000 ]" in block
    assert "let code = 6" not in deck
    assert "print f7_3 vreg7_3 pass7_3 gate7_3 feedback7_3 tap7" in block


def test_band_run_deck_predicts_each_code_from_the_codes_before_it():
    deck = characterise.band_run_deck("header.spice", "cells.spice", VDD, characterise.window_levels(VDD), 8, 16)
    slowest = characterise.FIRST_SLOWEST_HZ * characterise.SLOWEST_GROWTH ** 7
    fastest = characterise.FIRST_FASTEST_HZ * characterise.FASTEST_GROWTH ** 7
    assert f"let expect0 = {slowest:g}" in code_block(deck, 7)
    assert f"let max_step = 1/({fastest:g}*{characterise.STEPS_PER_CYCLE})" in code_block(deck, 7)
    ratio = f"{characterise.FIRST_RATIO}*{characterise.LOWEST_LEVEL_RATIO}"
    assert f"let expect0 = f7_3*{ratio}" in code_block(deck, 8)
    assert f"let expect6 = f7_3*{ratio}" in code_block(deck, 8)
    assert (f"let max_step = 1/(f7_3*{characterise.FASTEST_GROWTH}*{characterise.HIGHEST_LEVEL_RATIO}"
            f"*{characterise.STEPS_PER_CYCLE})") in code_block(deck, 8)
    assert f"let expect2 = f8_2*{characterise.FIRST_RATIO}" in code_block(deck, 9)
    assert "let expect2 = f9_2*f9_2/f8_2" in code_block(deck, 10)
    assert f"let max_step = 1/(expect6*{characterise.STEPS_PER_CYCLE})" in code_block(deck, 10)


def test_first_band_run_starts_from_code_0_on_the_bounds():
    deck = characterise.band_run_deck("header.spice", "cells.spice", VDD, characterise.window_levels(VDD), 0, 8)
    assert "let expect0 = 1e+08" in code_block(deck, 0)
    assert f"let max_step = 1/(3e+08*{characterise.STEPS_PER_CYCLE})" in code_block(deck, 0)
    assert "let expect1 = f0_1*1.04" in code_block(deck, 1)
    assert "let expect1 = f1_1*f1_1/f0_1" in code_block(deck, 2)
    assert len([line for line in code_block(deck, 0) if line.startswith("meas tran t_first")]) == 7


def test_band_run_windows_hold_whole_periods_and_end_at_the_next_step():
    levels = characterise.window_levels(VDD)
    block = code_block(characterise.band_run_deck("header.spice", "cells.spice", VDD, levels, 0, 8), 2)
    window = (characterise.PERIODS + 0.5) * characterise.WINDOW_MARGIN
    end = (characterise.END_PERIODS + 0.5) * characterise.WINDOW_MARGIN
    assert f"let window_start0 = {characterise.START_CYCLES}/expect0" in block
    assert f"let window_end0 = window_start0 + {end:g}/expect0" in block
    assert f"let window_end3 = window_start3 + {window:g}/expect3" in block
    assert f"let window_end6 = window_start6 + {end:g}/expect6" in block
    for k in range(1, len(levels)):
        assert f"let edge{k} = window_end{k - 1}" in block
        assert f"let window_start{k} = edge{k} + {characterise.LEVEL_SETTLE_CYCLES}/expect{k}" in block
    assert f"let stop_time = window_end{len(levels) - 1}" in block
    assert ("alter @vforce[pwl] = [ 0 0.9000 $&edge1 0.9000 $&edge1b 0.7500 $&edge2 0.7500 $&edge2b 0.6750 "
            "$&edge3 0.6750 $&edge3b 0.6000 $&edge4 0.6000 $&edge4b 0.5250 $&edge5 0.5250 $&edge5b 0.4500 "
            "$&edge6 0.4500 $&edge6b 0.3000 ]") in block
    for k in range(len(levels)):
        periods = characterise.END_PERIODS if k in (0, len(levels) - 1) else characterise.PERIODS
        assert (f"meas tran t_last when ring_phase=0 cross={2 * periods + 1} from=$&window_start{k} "
                f"to=$&window_end{k}" in block)
        assert f"    let f2_{k} = {periods}/(t_last - t_first)" in block


def test_levels_from_preset_to_preset_are_read_over_several_periods():
    assert characterise.level_periods(characterise.window_levels(VDD), VDD) == [1, 2, 2, 2, 2, 2, 1]
    assert characterise.level_periods(characterise.window_levels(1.14), 1.14) == [1, 2, 2, 2, 2, 2, 1]
    assert characterise.level_periods([0.75, 0.6, 0.45], VDD) == [2, 2, 2]


def test_regulator_deck_loads_each_code_with_its_read_current():
    reading = {code: (0.5 + 0.01 * code, 1e-3 + 1e-5 * code) for code in range(8, 16)}
    deck = characterise.regulator_deck("header.spice", "cells.spice", VDD, reading, 8, 16, exponent=3.0)
    lines = deck.splitlines()
    assert "Iload VREG 0 dc 0" in lines
    assert ".options klu" not in lines
    assert "xregulator VDD VSS EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator" in lines
    assert "xring" not in deck
    for code in range(8, 16):
        assert f"print settled_vreg{code} settled_gate{code} settled_feedback{code} settled_load{code}" in lines
    start = lines.index("* band code 11")
    block = lines[start:lines.index("* band code 12")]
    assert block[1:6] == ["alter vb0 dc = 1.2", "alter vb1 dc = 1.2", "alter vb2 dc = 0", "alter vb3 dc = 1.2",
                          "alter vb4 dc = 0"]
    assert f"alter iload dc = {0.8 * 1.11e-3:.6e}" in block
    assert ("let load = (1.110000e-03 - other*0.610000/v(VREG))*(v(VREG)/0.610000)^3.0" in block)
    assert block.count("op") == 2


def test_charge_deck_starts_its_code_on_the_settled_regulator():
    state = {"VREG": 0.7784, "gate": 0.7067, "feedback_half": 0.3896}
    deck = characterise.charge_deck("header.spice", "cells.spice", VDD, characterise.window_levels(VDD), 20, 600e6,
                                    state)
    lines = deck.splitlines()
    assert ".ic v(VREG)=0.778400 v(xregulator.gate)=0.706700 v(xregulator.feedback_half)=0.389600" in lines
    assert f".param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1 vclamp={decks.expected_vreg(20):.4f}" in lines
    assert "let period = 1.666666667e-09" in lines
    assert "alter @vforce[pwl] = [ 0 0.6000 $&edge 0.6000 $&edgeb 0.6500 ]" in lines
    assert lines.count("tran $&max_step $&stop_time") == 1
    assert lines.index("destroy all") < lines.index("print c_vctrl")


# Joining the runs

def power_frequency(code, k, vreg):
    """A ring whose frequency at level k follows VREG with a sensitivity that falls as VREG rises."""
    x = np.log(vreg)
    return 1e9 * (1 + 0.05 * k) * np.exp(2.2 * x - 0.4 * x * x)


def settled_vreg(code):
    return 0.508 * 1.0218 ** code


def read_vreg(code, k):
    return settled_vreg(code) + 0.004 + 0.0002 * k


def run_figures(first, stop, count=7, failures=0):
    found = {"failures": float(failures)}
    for code in range(first, stop):
        for k in range(count):
            vreg = read_vreg(code, k)
            found.update({f"f{code}_{k}": power_frequency(code, k, vreg), f"vreg{code}_{k}": vreg,
                          f"pass{code}_{k}": 1e-3 + 1e-5 * code, f"gate{code}_{k}": 0.7,
                          f"feedback{code}_{k}": vreg / 2})
        found[f"tap{code}"] = 0.25 + 0.005 * code
    return found


def regulator_figures(first, stop):
    found = {}
    for code in range(first, stop):
        found.update({f"settled_vreg{code}": settled_vreg(code), f"settled_gate{code}": 0.71,
                      f"settled_feedback{code}": settled_vreg(code) / 2, f"settled_load{code}": 8e-4})
    return found


def test_join_runs_puts_the_codes_back_in_order():
    spans = characterise.table_runs()
    found = [run_figures(first, stop) for first, stop in spans]
    readings, taps = characterise.join_runs(found, spans, 7)
    assert len(readings) == len(taps) == characterise.CODES
    assert readings[9]["f"][3] == pytest.approx(power_frequency(9, 3, read_vreg(9, 3)))
    assert readings[31]["vreg"][0] == pytest.approx(read_vreg(31, 0))
    assert readings[17]["pass"][6] == pytest.approx(1.17e-3)
    assert taps[24] == pytest.approx(0.37)


def test_failed_level_in_one_run_fails_the_table():
    spans = characterise.table_runs()
    found = [run_figures(first, stop, failures=2 if first <= 19 < stop else 0) for first, stop in spans]
    del found[2]["f19_4"]
    with pytest.raises(CharacterisationError, match="2 band table frequencies were not measured"):
        characterise.join_runs(found, spans, 7)


@pytest.mark.parametrize("name", ["f19_4", "gate19_4", "tap19", "failures"])
def test_missing_figure_of_one_run_fails_the_table(name):
    spans = characterise.table_runs()
    found = [run_figures(first, stop) for first, stop in spans]
    del found[2][name]
    with pytest.raises(spice.SimulationError, match=name):
        characterise.join_runs(found, spans, 7)


@pytest.mark.parametrize("spans", [[(0, 8), (8, 16), (16, 24)], [(0, 8), (8, 16), (15, 24), (24, 32)]])
def test_runs_that_miss_or_repeat_a_code_fail(spans):
    found = [run_figures(first, stop) for first, stop in spans]
    with pytest.raises(CharacterisationError, match="every code exactly once"):
        characterise.join_runs(found, spans, 7)


def test_join_needs_one_output_for_each_run():
    spans = characterise.table_runs()
    with pytest.raises(CharacterisationError, match="3 band table runs printed, 4 expected"):
        characterise.join_runs([run_figures(first, stop) for first, stop in spans[:3]], spans, 7)


def test_join_regulator_puts_the_codes_back_in_order():
    spans = characterise.table_runs()
    states = characterise.join_regulator([regulator_figures(first, stop) for first, stop in reversed(spans)],
                                         list(reversed(spans)))
    assert [state["VREG"] for state in states] == pytest.approx([settled_vreg(code) for code in range(32)])
    assert states[5] == pytest.approx({"VREG": settled_vreg(5), "gate": 0.71, "feedback_half": settled_vreg(5) / 2,
                                       "load": 8e-4})


@pytest.mark.parametrize("name, value", [("settled_vreg12", -0.1), ("settled_load12", 0.0), ("settled_vreg12", None)])
def test_join_regulator_rejects_a_bad_state(name, value):
    spans = characterise.table_runs()
    found = [regulator_figures(first, stop) for first, stop in spans]
    if value is None:
        del found[1][name]
    else:
        found[1][name] = value
    with pytest.raises(spice.SimulationError, match="settled_vreg12|code 12"):
        characterise.join_regulator(found, spans)


def test_nearest_code_takes_the_lower_of_a_tie():
    assert characterise.nearest_code([100, 200, 300, 400], 260) == 2
    assert characterise.nearest_code([100, 200, 300, 400], 250) == 1


# Moving the readings to the settled regulator

def test_sensitivity_of_a_power_law_is_its_exponent():
    vregs = [[settled_vreg(code)] * 2 for code in range(8)]
    frequencies = [[1e9 * v ** 2.6 for v in row] for row in vregs]
    assert characterise.vreg_sensitivity(frequencies, vregs) == pytest.approx(np.full((8, 2), 2.6))


def test_sensitivity_uses_the_neighbours_on_both_sides():
    vregs = [[settled_vreg(code)] for code in range(5)]
    frequencies = [[power_frequency(0, 0, row[0])] for row in vregs]
    logs = np.log([row[0] for row in vregs]), np.log([row[0] for row in frequencies])
    sensitivity = characterise.vreg_sensitivity(frequencies, vregs)
    assert sensitivity[2, 0] == pytest.approx((logs[1][3] - logs[1][1]) / (logs[0][3] - logs[0][1]))
    assert sensitivity[0, 0] == pytest.approx((logs[1][1] - logs[1][0]) / (logs[0][1] - logs[0][0]))
    assert sensitivity[4, 0] == pytest.approx((logs[1][4] - logs[1][3]) / (logs[0][4] - logs[0][3]))


@pytest.mark.parametrize("damage", ["falling vreg", "flat ring", "steep ring", "one code", "ragged"])
def test_sensitivity_rejects_a_garbled_table(damage):
    vregs = [[settled_vreg(code)] * 2 for code in range(6)]
    frequencies = [[1e9 * v ** 2.6 for v in row] for row in vregs]
    if damage == "falling vreg":
        vregs = vregs[::-1]
    elif damage == "flat ring":
        frequencies = [[1e9, 1e9] for _ in vregs]
    elif damage == "steep ring":
        frequencies = [[1e9 * v ** 9 for v in row] for row in vregs]
    elif damage == "one code":
        vregs, frequencies = vregs[:1], frequencies[:1]
    else:
        frequencies[3] = frequencies[3][:1]
    with pytest.raises((CharacterisationError, ValueError)):
        characterise.vreg_sensitivity(frequencies, vregs)


def test_settled_frequencies_follow_the_ring_to_the_settled_vreg():
    codes = range(32)
    vregs = [[read_vreg(code, k) for k in range(7)] for code in codes]
    frequencies = [[power_frequency(code, k, read_vreg(code, k)) for k in range(7)] for code in codes]
    settled = characterise.settled_frequencies(frequencies, vregs, [settled_vreg(code) for code in codes])
    for code in (0, 13, 31):
        exact = [power_frequency(code, k, settled_vreg(code)) for k in range(7)]
        print(f"code {code}: read {frequencies[code][3] / 1e6:.2f} MHz, settled {settled[code][3] / 1e6:.2f} MHz")
        assert settled[code] == pytest.approx(exact, rel=2e-4)
        assert settled[code][3] < frequencies[code][3]


def fake_table_runs(decks, broken=None, capacitance=122e-15):
    def run(deck_text, run_dir, name):
        decks[name] = deck_text
        print(f"fake ngspice {name}")
        if name == broken:
            raise spice.SimulationError(f"ngspice {name} failed (exit 1)")
        if name == "band_charge":
            return {"c_vctrl": capacitance}, ""
        first, stop = characterise.table_runs()[int(name.rsplit("_", 1)[1])]
        if name.startswith("band_regulator"):
            return regulator_figures(first, stop), ""
        return run_figures(first, stop), ""
    return run


def test_band_table_joins_the_runs_and_steps_the_nearest_code(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(spice, "run", fake_table_runs(decks))
    table = characterise.band_table("header.spice", "cells.spice", VDD, tmp_path, charge_target=600e6)
    assert sorted(decks) == ["band_charge"] + [f"band_{kind}_{k}" for kind in ("regulator", "table") for k in range(4)]
    assert table["levels"] == characterise.window_levels(VDD)
    assert [point[1] for point in table["curves"][5]] == pytest.approx(
        [power_frequency(5, k, settled_vreg(5)) for k in range(7)], rel=2e-4)
    assert [point[1] for point in table["raw"][5]] == pytest.approx(
        [power_frequency(5, k, read_vreg(5, k)) for k in range(7)])
    assert table["vreg"] == pytest.approx([settled_vreg(code) for code in range(32)])
    assert table["readings"][5]["vreg"][3] == pytest.approx(read_vreg(5, 3))

    # The regulator run of codes 8 to 15 takes the current and VREG read at the middle level
    assert f"let load = ({1.11e-3:.6e} - other*{read_vreg(11, 3):.6f}/v(VREG))" in decks["band_regulator_1"]

    # The settled middle level passes 600 MHz between codes 18 and 19, code 18 the nearer
    middle = [points[3][1] for points in table["curves"]]
    print(f"codes 18 and 19 at the middle level: {middle[18] / 1e6:.1f} and {middle[19] / 1e6:.1f} MHz")
    assert middle[18] < 600e6 < middle[19] and 600e6 - middle[18] < middle[19] - 600e6
    code = 18
    assert table["charge_code"] == code
    assert table["c_vctrl"] == pytest.approx(122e-15)
    assert f"let period = {1 / middle[code]:.9e}" in decks["band_charge"].splitlines()
    assert f".ic v(VREG)={settled_vreg(code):.6f}" in decks["band_charge"]


def test_band_table_without_a_target_runs_no_charge_step(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(spice, "run", fake_table_runs(decks))
    table = characterise.band_table("header.spice", "cells.spice", VDD, tmp_path)
    assert "band_charge" not in decks and "c_vctrl" not in table


@pytest.mark.parametrize("broken", ["band_table_2", "band_regulator_3", "band_charge"])
def test_failed_run_fails_the_band_table(tmp_path, monkeypatch, broken):
    monkeypatch.setattr(spice, "run", fake_table_runs({}, broken=broken))
    with pytest.raises(spice.SimulationError, match=f"ngspice {broken} failed"):
        characterise.band_table("header.spice", "cells.spice", VDD, tmp_path, charge_target=600e6)


def test_implausible_capacitance_fails_the_band_table(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_table_runs({}, capacitance=-3e-15))
    with pytest.raises(CharacterisationError, match="implausible VCTRL capacitance"):
        characterise.band_table("header.spice", "cells.spice", VDD, tmp_path, charge_target=600e6)


def test_garbled_run_output_fails_the_band_table(tmp_path, monkeypatch):
    def simulate(run_dir, deck, log):
        ends = re.findall(r"^print (transient_end_\d+) (transient_stop_\d+)$", deck.read_text(), re.M)
        log.write_text("".join(f"{end} = 1e-08\n{stop} = 1e-08\n" for end, stop in ends) +
                       "f0_0 = 1.4e+08x\nfailures = \n")
        return 0, 0.1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / spice.KIT / "libs.tech/ngspice").mkdir(parents=True)
    (tmp_path / spice.KIT / "libs.tech/ngspice/.spiceinit").write_text("* kit\n")
    (tmp_path / spice.KIT / "libs.ref/sg13g2_stdcell/spice").mkdir(parents=True)
    (tmp_path / spice.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(spice, "_simulate", simulate)
    with pytest.raises(spice.SimulationError, match="no value printed for"):
        characterise.band_table("header.spice", "cells.spice", VDD, tmp_path / "run")


@pytest.mark.parametrize("levels", [[0.75, 0.6], [0.45, 0.6, 0.75], [0.75, 0.6, 0.6]])
def test_band_table_refuses_bad_levels(tmp_path, levels):
    with pytest.raises(CharacterisationError, match="three or more VCTRL levels"):
        characterise.band_table("header.spice", "cells.spice", VDD, tmp_path, levels=levels)


def test_table_at_cuts_curves_and_readings_alike():
    table = {"levels": [0.9, 0.6, 0.3], "curves": [[(0.9, 1.0), (0.6, 2.0), (0.3, 3.0)]],
             "raw": [[(0.9, 1.1), (0.6, 2.1), (0.3, 3.1)]], "readings": [{"vreg": [0.79, 0.78, 0.77]}],
             "vreg": [0.5]}
    cut = characterise.table_at(table, [0.3, 0.9])
    assert cut["levels"] == [0.3, 0.9]
    assert cut["curves"] == [[(0.3, 3.0), (0.9, 1.0)]] and cut["raw"] == [[(0.3, 3.1), (0.9, 1.1)]]
    assert cut["readings"] == [{"vreg": [0.77, 0.79]}] and cut["vreg"] == [0.5]
    with pytest.raises(CharacterisationError, match="no level 0.4500"):
        characterise.table_at(table, [0.45])


def test_charge_node_is_the_zero_capacitor():
    netlist = (Path(__file__).resolve().parents[1] / "circuits" / "loop_filter.sp").read_text()
    assert characterise.charge_node(netlist) == "xfilter.zero_node"


def test_charge_node_needs_one_inner_capacitor():
    netlist = ".subckt loop_filter VIN VCTRL VSS\nXR1 VIN VCTRL VSS rppd w=1u l=1u\n.ends\n"
    with pytest.raises(CharacterisationError, match="0 inner"):
        characterise.charge_node(netlist)


# Lock window ladder

LADDER = tuple(0.45e-9 + 100e-12 * k for k in range(17))
READING = re.compile(r"^meas tran (\w+) find v\(phase_ok\) at=")


class StandInWindow:
    """A circuit whose PHASE_OK holds while FB is late or early by less than its window on each side, answering
    each deck's readings as ngspice would print them."""

    def __init__(self, late, early, ladder=LADDER, changes=None):
        self.windows = {"late": late, "early": early}
        self.ladder = ladder
        self.changes = changes or {}
        self.runs = []

    def __call__(self, deck, folder, name):
        names = [match.group(1) for match in map(READING.match, deck.splitlines()) if match]
        self.runs.append((name, names))
        found = {}
        for reading in names:
            if reading in ("before", "after"):
                found[reading] = VDD
            else:
                side, index = reading.split("_rung")
                found[reading] = VDD if self.ladder[int(index)] < self.windows[side] else 1e-6
        for reading, value in self.changes.get(len(self.runs), {}).items():
            if value is None:
                del found[reading]
            else:
                found[reading] = value
        return found, ""


def search(monkeypatch, stand_in, ladder=LADDER):
    monkeypatch.setattr(spice, "run", stand_in)
    return characterise.lock_window("header.spice", "cells.spice", VDD, Path("run"), 0.12e-12, ladder)


def whole_ladder(window, ladder=LADDER):
    levels = [VDD if error < window else 0.0 for error in ladder]
    return characterise.ladder_window(list(ladder), levels, VDD)


@pytest.mark.parametrize("late, early", [(1.0e-9, 0.8e-9), (0.8e-9, 1.0e-9), (1.4e-9, 0.7e-9)])
def test_lock_window_of_known_sides(monkeypatch, late, early):
    stand_in = StandInWindow(late + 1e-12, early + 1e-12)
    read_late, read_early = search(monkeypatch, stand_in)
    print(f"late {read_late * 1e12:.0f} ps, early {read_early * 1e12:.0f} ps in {len(stand_in.runs)} runs")
    assert read_late == pytest.approx(late, abs=1e-15)
    assert read_early == pytest.approx(early, abs=1e-15)
    assert [name for name, _ in stand_in.runs] == ["lock_window", "lock_window_fine"]


@pytest.mark.parametrize("ladder", [LADDER, characterise.WINDOW_LADDER])
def test_lock_window_matches_the_whole_ladder(monkeypatch, ladder):
    for first_low in range(1, len(ladder)):
        window = ladder[first_low] - 1e-12
        found = search(monkeypatch, StandInWindow(window, window, ladder), ladder)
        assert found == pytest.approx((whole_ladder(window, ladder),) * 2, abs=1e-15), f"first drop {first_low}"
    print(f"{len(ladder) - 1} windows on a ladder of {len(ladder)} rungs as the whole ladder gives them")


def test_lock_window_runs_fewer_rungs(monkeypatch):
    stand_in = StandInWindow(1.0e-9, 1.0e-9, characterise.WINDOW_LADDER)
    search(monkeypatch, stand_in, characterise.WINDOW_LADDER)
    coarse, fine = (names for _, names in stand_in.runs)
    assert coarse == ["before", "after"] + [f"{side}_rung{n}" for side in ("late", "early") for n in (3, 7, 11, 15)]
    assert fine == ["before", "after"] + [f"{side}_rung{n}" for side in ("late", "early") for n in (4, 5, 6)]


def test_coarse_rungs_end_on_the_top_rung():
    assert characterise.coarse_rungs(16, 4) == [3, 7, 11, 15]
    assert characterise.coarse_rungs(17, 4) == [0, 4, 8, 12, 16]


def test_fine_rungs_fill_the_gap_below_the_first_drop():
    assert characterise.fine_rungs({3: VDD, 7: 0.0, 11: 0.0, 15: 0.0}, VDD) == [4, 5, 6]
    assert characterise.fine_rungs({3: 0.0, 7: 0.0, 11: 0.0, 15: 0.0}, VDD) == [0, 1, 2]
    assert characterise.fine_rungs({3: VDD, 7: VDD, 11: VDD, 15: VDD}, VDD) == []


@pytest.mark.parametrize("late, early, message", [
    (3e-9, 1e-9, "never drops"),
    (1e-9, 0.2e-9, "never holds"),
])
def test_lock_window_fails_a_side_off_the_ladder(monkeypatch, late, early, message):
    stand_in = StandInWindow(late, early)
    with pytest.raises(CharacterisationError, match=message):
        search(monkeypatch, stand_in)
    assert len(stand_in.runs) == 1


@pytest.mark.parametrize("run, name", [(1, "late_rung12"), (1, "early_rung12"), (2, "late_rung7"), (2, "early_rung7")])
def test_lock_window_fails_a_second_hold(monkeypatch, run, name):
    stand_in = StandInWindow(1.0e-9, 1.0e-9, changes={run: {name: VDD}})
    with pytest.raises(CharacterisationError, match="holds again"):
        search(monkeypatch, stand_in)


@pytest.mark.parametrize("run, name", [(1, "late_rung8"), (1, "before"), (2, "early_rung6"), (2, "after")])
def test_lock_window_needs_every_reading(monkeypatch, run, name):
    stand_in = StandInWindow(1.0e-9, 1.0e-9, changes={run: {name: None}})
    with pytest.raises(spice.SimulationError, match=name):
        search(monkeypatch, stand_in)


@pytest.mark.parametrize("run, name", [(1, "early_rung4"), (2, "late_rung7")])
def test_failed_measure_reads_as_garbled(monkeypatch, run, name):
    stand_in = StandInWindow(1.0e-9, 1.0e-9, changes={run: {name: VDD / 2}})
    with pytest.raises(CharacterisationError, match="reads 0.6"):
        search(monkeypatch, stand_in)


@pytest.mark.parametrize("run, name", [(1, "before"), (1, "after"), (2, "after")])
def test_lock_window_needs_lock_around_the_ladder(monkeypatch, run, name):
    stand_in = StandInWindow(1.0e-9, 1.0e-9, changes={run: {name: 0.0}})
    with pytest.raises(CharacterisationError, match="PHASE_OK"):
        search(monkeypatch, stand_in)


def test_ladder_window_is_the_midpoint():
    errors = [0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9]
    window = characterise.ladder_window(errors, [VDD, VDD, 0.0, 0.0], VDD)
    print(f"window {window * 1e12:.0f} ps")
    assert window == pytest.approx(0.7e-9, abs=1e-15)


@pytest.mark.parametrize("levels, message", [
    ([VDD, VDD, VDD, VDD], "never drops"),
    ([0.0, 0.0, 0.0, 0.0], "never holds"),
    ([VDD, 0.0, VDD, 0.0], "holds again"),
    ([VDD, VDD, 0.6, 0.0], "reads 0.6"),
    ([VDD, float("nan"), 0.0, 0.0], "reads nan"),
    ([VDD, VDD, 0.0], "readings"),
])
def test_ladder_window_rejects_bad_records(levels, message):
    print(f"levels {levels}")
    with pytest.raises(CharacterisationError, match=message):
        characterise.ladder_window([0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9], levels, VDD)


def test_ladder_window_needs_rising_errors():
    with pytest.raises(CharacterisationError, match="do not rise"):
        characterise.ladder_window([0.4e-9, 0.8e-9, 0.6e-9, 1.0e-9], [VDD, VDD, 0.0, 0.0], VDD)


def test_window_schedule_alternates_sides():
    late, early = [0.75e-9, 1.15e-9], [0.85e-9, 1.25e-9]
    offsets, cycles = characterise.window_schedule(late, early)
    assert [offsets[cycle] for cycle in cycles["late"]] == pytest.approx(late)
    assert [offsets[cycle] for cycle in cycles["early"]] == pytest.approx([-error for error in early])
    assert all(b - a == 1 for a, b in zip(cycles["late"], cycles["early"]))
    assert offsets[:characterise.WINDOW_WARM_CYCLES] == [0.0] * characterise.WINDOW_WARM_CYCLES
    assert offsets[-2:] == [0.0, 0.0]


def test_window_schedule_rests_the_shorter_side():
    offsets, cycles = characterise.window_schedule([0.5e-9], [0.5e-9, 0.6e-9])
    warm = characterise.WINDOW_WARM_CYCLES
    assert offsets[warm:] == pytest.approx([0.5e-9, -0.5e-9, 0.0, -0.6e-9, 0.0, 0.0])
    assert cycles == {"late": [warm], "early": [warm + 1, warm + 3]}


def test_lock_window_deck_reads_its_rungs(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    rungs = {"late": [4, 5, 6], "early": [8, 9, 10]}
    deck = characterise.lock_window_deck(header, cells, VDD, 0.5e-12, rungs, LADDER)
    read = [match.group(1) for match in map(READING.match, deck.splitlines()) if match]
    assert read == ["before", "after", "late_rung4", "late_rung5", "late_rung6", "early_rung8", "early_rung9",
                    "early_rung10"]
    assert "xlock ref fb up dn rstb phase_ok VDD 0 lock_window" in deck
    assert deck.count("Rref ref_drive ref 200") == 1 and deck.count("Rfb fb_drive fb 200") == 1

    # FB rises 850 ps late on the second cycle and 1250 ps early on the third
    assert "2.58500e-08 0 " in deck and "4.37500e-08 0 " in deck


# Pump charge ladder

SINK = 38e-6
SOURCE = 36e-6


def ladder(gain_up, gain_dn, errors=characterise.PULSE_LADDER):
    return [-gain_up * SINK * e if e > 0 else -gain_dn * SOURCE * e for e in errors]


@pytest.mark.parametrize("gain_up, gain_dn", [(0.96, 0.98), (0.98, 0.96), (1.0, 0.9)])
def test_charge_fit_recovers_each_direction(gain_up, gain_dn):
    up, down, error = characterise.fit_pump_gain(characterise.PULSE_LADDER, ladder(gain_up, gain_dn), SINK, SOURCE)
    assert up == pytest.approx(gain_up, rel=1e-9)
    assert down == pytest.approx(gain_dn, rel=1e-9)
    assert error < 1e-9


def test_charge_fit_takes_either_order():
    errors = list(reversed(characterise.PULSE_LADDER))
    up, down, _ = characterise.fit_pump_gain(errors, ladder(0.9, 0.97, errors), SINK, SOURCE)
    assert (up, down) == (pytest.approx(0.9), pytest.approx(0.97))


def test_charge_fit_reports_a_pulse_loss():
    # A fixed 100 ps loss per pulse misses a gain fit at the short pulses
    errors = (-2e-9, -0.5e-9, 0.5e-9, 2e-9)
    charges = [-SINK * (e - 100e-12) if e > 0 else -SOURCE * (e + 100e-12) for e in errors]
    _, _, error = characterise.fit_pump_gain(errors, charges, SINK, SOURCE)
    assert 0.1 < error < 0.2


@pytest.mark.parametrize("damage", ["short", "nan", "sign", "one_side", "zero", "no_current"])
def test_charge_fit_rejects_bad_ladders(damage):
    errors = list(characterise.PULSE_LADDER)
    charges = ladder(0.96, 0.97)
    sink = SINK
    if damage == "short":
        charges = charges[:-1]
    elif damage == "nan":
        charges[1] = float("nan")
    elif damage == "sign":
        charges = [-q for q in charges]
    elif damage == "one_side":
        errors, charges = errors[:3], charges[:3]
    elif damage == "zero":
        errors, charges = errors + [0.0], charges + [1e-16]
    else:
        sink = 0.0
    with pytest.raises(CharacterisationError):
        characterise.fit_pump_gain(errors, charges, sink, SOURCE)


def test_charge_deck_counts_each_error_once():
    deck = characterise.pump_charge_deck("header.spice", "cells.spice", 1.2, errors=(-1e-9, 2e-9), code=5)
    measures = [line for line in deck.splitlines() if line.startswith("meas tran charge")]
    assert len(measures) == 2
    assert "from=2e-08 to=4e-08" in measures[0] and "from=6e-08 to=8e-08" in measures[1]

    # Run to the end of the last count, keeping the pump current alone
    control = deck[deck.index(".control"):].splitlines()
    assert control[1:3] == ["save i(Vout)", "tran 1e-11 8e-08 0 1e-11"]

    # FB rises 2 ns after the fourth REF edge and 1 ns before the second
    assert "6.7e-08 0 " in deck and "2.4e-08 0 " in deck
    assert "xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 " in deck
    assert "Vi0 i0_drive 0 dc 1.2" in deck and "Vi1 i1_drive 0 dc 0" in deck and "Vi2 i2_drive 0 dc 1.2" in deck


def test_charge_needs_every_printed_charge(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ({"charge0": 1e-15}, ""))
    with pytest.raises(spice.SimulationError, match="charge1"):
        characterise.pump_charge("header.spice", "cells.spice", 1.2, tmp_path, [SINK] * 16, [SOURCE] * 16)


# Band runs whose operating point fell to ngspice's transient start

def band_log(found, fallback_before=None, missed=()):
    """A band run's log: each code's figures in order, a failed source stepping ahead of one code."""
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    codes = sorted({int(name[1:].split("_")[0]) for name in found if re.match(r"^f\d+_\d+$", name)})
    for code in codes:
        if code == fallback_before:
            lines += ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                      "Note: Transient op started", "Note: Transient op finished successfully"]
        lines += [f"code {code} level 0: no frequency" for missed_code in missed if missed_code == code]
        lines += [f"{name} = {value:.6e}" for name, value in found.items()
                  if re.match(rf"^[a-z]+{code}(_\d+)?$", name)]
    lines.append(f"failures = {found['failures']:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, stop, fallback, expected", [(6, 13, 6, 6), (6, 13, 9, 9), (13, 21, 14, 14)])
def test_fallback_code_is_the_code_after_the_failed_stepping(first, stop, fallback, expected):
    print(f"codes {first} to {stop - 1}, source stepping failed ahead of code {fallback}")
    text = band_log(run_figures(first - 1, stop, failures=3), fallback_before=fallback)
    assert characterise.fallback_code(text, first, stop) == expected


def test_fallback_code_is_none_without_a_fallback_or_with_an_earlier_miss():
    print("a run with no failed stepping, and one whose miss lies below the fallback")
    found = run_figures(5, 13, failures=2)
    assert characterise.fallback_code(band_log(found), 6, 13) is None
    assert characterise.fallback_code(band_log(found, fallback_before=9, missed=(7,)), 6, 13) is None
    assert characterise.fallback_code(band_log(found, fallback_before=9, missed=(10,)), 6, 13) == 9
    assert characterise.fallback_code("", 6, 13) is None


def fallback_runs(decks, run_dir, fallback, again_fails=False):
    """A band run that falls through at one code and reads garbage from there, and its second session."""
    def run(deck_text, folder, name):
        decks[name] = deck_text
        print(f"fake ngspice {name}")
        if name.startswith("band_regulator"):
            first, stop = characterise.table_runs()[int(name.rsplit("_", 1)[1])]
            return regulator_figures(first, stop), ""
        if "_from" in name:
            first = int(name.rsplit("_from", 1)[1])
            stop = next(stop for start, stop in characterise.table_runs() if start <= first < stop)
            if again_fails:
                raise spice.SimulationError(f"ngspice {name} failed (exit 1)")
            return run_figures(first, stop), ""
        first, stop = characterise.table_runs()[int(name.rsplit("_", 1)[1])]
        found = run_figures(max(0, first - characterise.WARM_UP_CODES), stop)
        if first <= fallback < stop:
            for key in list(found):
                match = re.match(r"^f(\d+)_(\d+)$", key)
                if match and int(match.group(1)) > fallback:
                    found[key] = 1.0
            found["failures"] = 5.0
            (Path(folder) / f"{name}.log").write_text(band_log(found, fallback_before=fallback))
            raise spice.SimulationError(f"ngspice {name} failed (exit 0)")
        return found, ""
    return run


def test_band_table_runs_again_from_the_code_that_fell_through(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(spice, "run", fallback_runs(decks, tmp_path, fallback=6))
    table = characterise.band_table("header.spice", "cells.spice", VDD, tmp_path)
    index = next(k for k, (start, stop) in enumerate(characterise.table_runs()) if start <= 6 < stop)
    again = decks[f"band_table_{index}_from6"]
    assert "* band code 5" not in again and "* band code 6" in again and "* band code 4" not in again
    for code in (5, 6, 7):
        print(f"code {code}: {table['raw'][code][3][1] / 1e6:.2f} MHz")
        assert table["raw"][code][3][1] == pytest.approx(power_frequency(code, 3, read_vreg(code, 3)))


def test_band_table_fails_when_the_second_session_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fallback_runs({}, tmp_path, fallback=6, again_fails=True))
    with pytest.raises(spice.SimulationError, match=r"band_table_\d_from6 failed"):
        characterise.band_table("header.spice", "cells.spice", VDD, tmp_path)


def test_band_table_fails_on_a_failure_without_a_fallback(tmp_path, monkeypatch):
    def run(deck_text, folder, name):
        if name == "band_table_1":
            (Path(folder) / f"{name}.log").write_text("failures = 2\n")
            raise spice.SimulationError(f"ngspice {name} failed (exit 0)")
        return fake_table_runs({})(deck_text, folder, name)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="band_table_1 failed"):
        characterise.band_table("header.spice", "cells.spice", VDD, tmp_path)
