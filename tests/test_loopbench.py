"""Loop bench run order tests"""

import re
import subprocess
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from strobe import decks  # noqa: E402

FILTER = (".subckt loop_filter VIN VCTRL VSS\nXR1 VIN mid VSS rppd w=1u l=10u\n"
          "XC1 mid VSS cap_cmim w=10u l=10u\n.ends loop_filter\n")
ESTIMATE = {"VREG": 0.77831, "gate": 0.70695, "feedback_half": 0.38955}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "standard_cells", lambda: "stdcells.spice")
    return SimpleNamespace(header="header.spice", cells="cells.spice", vdd=1.2, netlist=FILTER, run_dir=tmp_path)


def tran_stop(deck):
    return float(re.search(r"^tran \S+ (\S+)$", deck, re.M).group(1))


# Transistor run

def test_transistor_deck_starts_in_lock_from_the_given_regulator_state(bench):
    deck = loop.transistor_deck(bench, 20, 4, 0.5645, ESTIMATE)
    print("checking the initial conditions of the transistor deck")
    assert "v(xpll.VREG)=0.77831 v(xpll.xregulator.gate)=0.70695" in deck
    assert "v(xpll.xfilter.mid)=0.5645 v(xpll.PUMP)=0.5645 v(VCTRL)=0.5645" in deck
    assert ".param vclamp=0.7783" in deck


def test_transistor_deck_keeps_the_preset_open_and_steps_the_reference(bench):
    deck = loop.transistor_deck(bench, 20, 4, 0.5645, ESTIMATE)
    print("checking the closing of the transistor deck")
    assert "Vpreset preset_drive 0 pwl(0 0 1 0)" in deck
    assert "alter @vpreset[pwl] = [ 0 0 $&release 0 $&release_end 0 ]" in deck
    assert "Ven_cp en_cp_drive 0 pwl(0 0 1 0)" in deck
    assert f"let ref_delay = fb_a + fb_period - {loop.PHASE_STEP}" in deck
    assert f"let release = ref_delay + {loop.PHASE_STEP} - fb_period/2" in deck
    assert "{{" not in deck


def test_transistor_deck_covers_ten_cycles(bench):
    deck = loop.transistor_deck(bench, 20, 4, 0.5645, ESTIMATE)
    stop = tran_stop(deck)
    print(f"transistor run stops at {stop * 1e9:.1f} ns")
    assert stop > loop.PRE_ROLL + 10e-9 + 1.1 / loop.F_REF + loop.TEN_CYCLES / loop.F_REF + loop.CYCLE_TAIL
    assert stop == pytest.approx(268e-9)
    assert "let fb_period = 12 * ring_span / 10" in deck
    assert "wrdata closed.txt" in deck


def test_preset_deck_holds_the_preset_until_closing(bench):
    initial = {"filter": loop.filter_state(bench.netlist, 0.6018), "regulator": loop.regulator_state(ESTIMATE),
               "vreg": ESTIMATE["VREG"]}
    deck = loop.loop_deck(bench.header, bench.cells, 1.2, 20, 4, initial, 3e-6)
    print("checking the preset start of the whole transistor run")
    assert "Vpreset preset_drive 0 pwl(0 1.2 1 1.2)" in deck
    assert "alter @vpreset[pwl] = [ 0 1.2 $&release 1.2 $&release_end 0 ]" in deck
    assert "v(VCTRL)=0.6018" in deck


def test_settling_deck_fits_the_oscillator_to_the_curve(bench):
    initial = {"settling_filter": loop.filter_state(bench.netlist, 0.6018, "")}
    deck = loop.settling_deck(bench.header, bench.cells, 1.2, 5, initial, [0.3, 0.6018, 0.9],
                              [668.87e6, 588.434e6, 524.791e6], 117.7e-15, loop.CLOSED_RUN)
    print("\n".join(line for line in deck.splitlines() if line.startswith(".model")))
    assert deck.startswith("* settling run")
    assert "cntl_array=[0.3000 0.6018 0.9000] freq_array=[6.6887e+08 5.88434e+08 5.24791e+08]" in deck
    assert f"d_fdiv(div_factor={loop.N_TARGET} high_cycles={loop.N_TARGET // 2} " in deck
    assert "Cring VCTRL 0 1.177e-13" in deck
    assert ".ic v(xfilter.mid)=0.6018 v(PUMP)=0.6018 v(VCTRL)=0.6018" in deck
    assert "alter @vpreset[pwl] = [ 0 1.2 $&release 1.2 $&release_end 0 ]" in deck
    assert tran_stop(deck) == pytest.approx(loop.SETTLING_PRE_ROLL + loop.CLOSED_RUN)
    assert f"stop when time > {loop.SETTLING_PRE_ROLL}" in deck
    assert "meas tran fb_b when v(FB)=$&half rise=LAST to=$&fb_to" in deck and "ring_span" not in deck
    assert "{{" not in deck


def closing_run(tmp_path, pre_roll, ring, fb_period=20e-9, first_fb=21e-9):
    """fb_period, ref_delay and release printed by the closing control around a pulse ring and FB."""
    ring_period = fb_period / loop.N_TARGET
    control = loop.closing_control(1.2, pre_roll + 40e-9, "v(REF) v(FB) v(PH0)", "closed.txt", 50e-12,
                                   preset=False, pre_roll=pre_roll, ring=ring)
    deck = ["* closing on a pulse ring",
            f"Vph0 PH0 0 pulse(0 1.2 0.3n 20p 20p {ring_period / 2 - 20e-12:.6g} {ring_period:.6g})",
            f"Vfb FB 0 pulse(0 1.2 {first_fb:.6g} 20p 20p 1.6n {fb_period:.6g})",
            "Vref REF 0 pulse(0 1.2 1 50p 50p 9.95n 20n)", "Ven_cp en_cp 0 pwl(0 0 1 0)",
            "Vpreset preset 0 pwl(0 0 1 0)", "Rph0 PH0 0 1k", "Rfb FB 0 1k", "Rref REF 0 1k", "Ren en_cp 0 1k",
            "Rpreset preset 0 1k", control]
    (tmp_path / "closing.sp").write_text("\n".join(deck))
    finished = subprocess.run(["ngspice", "-b", "closing.sp"], cwd=tmp_path, capture_output=True, text=True,
                              timeout=120)
    assert finished.returncode == 0, finished.stdout[-500:] + finished.stderr[-500:]
    found = {}
    for line in finished.stdout.splitlines():
        match = loop.spice.FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    print(f"pre-roll {pre_roll * 1e9:.0f} ns, ring {ring}: " + ", ".join(f"{name} {found.get(name, 0) * 1e9:.4f} ns"
                                                                      for name in ("fb_period", "ref_delay", "release")))
    return found


@pytest.mark.parametrize("fb_period", [20e-9, 20.3e-9])
def test_short_pre_roll_takes_the_fb_period_from_the_ring(tmp_path, fb_period):
    found = closing_run(tmp_path, loop.PRE_ROLL, "PH0", fb_period)
    assert found["fb_period"] == pytest.approx(fb_period, rel=1e-4)
    assert found["ref_delay"] == pytest.approx(21.01e-9 + 2 * fb_period - loop.PHASE_STEP, abs=2e-12)
    assert found["release"] > loop.PRE_ROLL


def test_settling_pre_roll_takes_the_fb_period_from_two_fb_edges(tmp_path):
    found = closing_run(tmp_path, loop.SETTLING_PRE_ROLL, None, 20.3e-9)
    assert found["fb_period"] == pytest.approx(20.3e-9, rel=1e-4)
    assert found["ref_delay"] == pytest.approx(21.01e-9 + 3 * 20.3e-9 - loop.PHASE_STEP, abs=2e-12)


def test_short_pre_roll_holds_one_fb_edge_and_ten_ring_cycles():
    print(f"pre-roll {loop.PRE_ROLL * 1e9:.0f} ns, window {loop.PRE_ROLL_WINDOW * 1e9:.0f} ns, "
          f"{loop.PRE_ROLL_RING_CYCLES} ring cycles of {1e9 / loop.N_TARGET / loop.F_REF:.3f} ns")
    assert loop.PRE_ROLL - loop.PRE_ROLL_WINDOW == pytest.approx(10e-9)
    ring_end = loop.PRE_ROLL - loop.PRE_ROLL_WINDOW + (loop.PRE_ROLL_RING_CYCLES + 1) / (loop.N_TARGET * loop.F_REF)
    assert ring_end < loop.PRE_ROLL
    assert 41e-9 < loop.SETTLING_PRE_ROLL


def test_transistor_run_goes_beside_the_caller(bench, monkeypatch):
    released = threading.Event()
    calls = []

    # hold the fake ngspice until the caller has moved on
    def held_run(deck, run_dir, name):
        calls.append((Path(run_dir), name))
        assert released.wait(timeout=10)
        return {"ref_delay": 1.2e-7}, ""

    monkeypatch.setattr(loop.spice, "run", held_run)
    with loop.ThreadPoolExecutor(max_workers=1) as pool:
        future = loop.start_transistor_run(pool, bench, 20, 4, 0.5645, ESTIMATE)
        print("caller goes on while the transistor run is held")
        assert not future.done()
        released.set()
        found, _ = future.result()
    assert found["ref_delay"] == 1.2e-7
    assert calls == [(bench.run_dir / loop.CLOSED_FOLDER, "closed")]


def starting_ring(fast_until, stop, excess=0.011):
    """PH0 of a 600 MHz ring that runs excess fast until fast_until, with VREG steady at 0.7784 V."""
    import numpy as np
    t = np.arange(0, stop, 5e-12)
    frequency = np.where(t < fast_until, 600e6 * (1 + excess), 600e6)
    phase = np.cumsum(frequency) * 5e-12
    names = ["time", "v(REF)", "v(FB)", "v(VCTRL)", "v(PH0)", "i(Vdd)", "v(xpll.VREG)"]
    columns = [t, 0 * t, 0 * t, 0 * t + 0.6, 0.6 + 0.6 * np.sin(2 * np.pi * phase), 0 * t, 0 * t + 0.7784]
    return dict(zip(names, columns)), names


# The transistor run's ring ran 1.0 to 1.4% fast for its first 10 ns in the records of 52324dd.
@pytest.mark.parametrize("fast_until, problems", [(10e-9, 0), (20e-9, 1)])
def test_pre_roll_checks_leave_out_the_ring_start(fast_until, problems):
    waves, names = starting_ring(fast_until, loop.PRE_ROLL + 20e-9)
    found = loop.pre_roll_checks(waves, names, 1.2, {"VREG": 0.7784}, 600e6)
    print(f"ring fast until {fast_until * 1e9:.0f} ns, pre-roll of {loop.PRE_ROLL * 1e9:.0f} ns: {found}")
    assert len(found) == problems
    assert not found or found[0].startswith("the ring before closing")


# Oscillator sweep

def test_oscillator_visits_each_level_once(bench):
    levels = loop.tuning_levels(1.2, 0.6018)
    deck, visits = loop.oscillator_deck("header.spice", "cells.spice", 1.2, 20, 0.6018, loop.REGULATOR_SETTLE,
                                        levels, ESTIMATE)
    force = re.search(r"^Vforce force 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    points = list(zip(map(float, force[0::2]), map(float, force[1::2])))
    print(f"{len(levels)} levels, first step at {visits[0][0] * 1e9:.0f} ns, stop at {tran_stop(deck) * 1e9:.0f} ns")
    assert sorted(level for _, level, _ in visits) == levels
    for edge, level, hold in visits:
        assert (pytest.approx(edge + 50e-12), pytest.approx(level, abs=1e-4)) in points
        assert (pytest.approx(edge + hold), pytest.approx(level, abs=1e-4)) in points
        assert (pytest.approx(edge + hold + 50e-12), pytest.approx(0.6018, abs=1e-4)) in points
    assert loop.POINT_WAIT < loop.POINT_HOLD <= loop.POINT_PERIOD - 50e-12
    last_edge, _, last_hold = visits[-1]
    assert tran_stop(deck) == pytest.approx(last_edge + last_hold + loop.STOP_MARGIN, rel=1e-5)


def test_first_visit_steps_up_beside_the_preset_and_holds_for_the_capacitance():
    levels = loop.tuning_levels(1.2, 0.6018)
    visits = loop.sweep_visits(loop.REGULATOR_SETTLE, 0.6018, levels)
    edges = [edge for edge, _, _ in visits]
    print("visits at " + ", ".join(f"{edge * 1e9:.0f} ns" for edge in edges))
    assert visits[0] == (loop.REGULATOR_SETTLE, pytest.approx(0.6018 + loop.NEAR_STEP), loop.CAP_WINDOW)
    assert edges[1] == pytest.approx(loop.REGULATOR_SETTLE + loop.CAP_WINDOW + loop.POINT_PERIOD - loop.POINT_HOLD)
    assert [b - a for a, b in zip(edges[1:], edges[2:])] == pytest.approx([loop.POINT_PERIOD] * (len(levels) - 2))
    assert all(hold == loop.POINT_HOLD for _, _, hold in visits[1:])
    assert loop.sweep_visits(loop.REGULATOR_SETTLE, 0.6018, []) == []


def forced_charge(c_vctrl, step, edge, stop=400e-9, ripple=20e-6):
    """Current of the forcing source as VCTRL takes c_vctrl * step in 0.2 ns, under a 600 MHz gate ripple."""
    import numpy as np
    t = np.arange(0, stop, 5e-12)
    tau = 0.2e-9
    charging = np.where(t >= edge, np.exp(-np.clip(t - edge, 0, None) / tau), 0.0) * c_vctrl * step / tau
    return t, ripple * np.sin(2 * np.pi * 600e6 * t) - charging


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_vctrl_capacitance_from_the_charge_across_the_step(step):
    edge = loop.REGULATOR_SETTLE
    t, current = forced_charge(120e-15, step, edge)
    c_vctrl = loop.vctrl_capacitance(t, current, 0.6, (edge, 0.6 + step, loop.CAP_WINDOW))
    print(f"step {step * 1e3:+.0f} mV: {c_vctrl * 1e15:.2f} fF")
    assert c_vctrl == pytest.approx(120e-15, rel=0.02)


def test_vctrl_capacitance_rejects_a_charge_of_the_wrong_sign():
    edge = loop.REGULATOR_SETTLE
    t, current = forced_charge(120e-15, -0.05, edge)
    with pytest.raises(loop.spice.SimulationError, match="implausible VCTRL capacitance"):
        loop.vctrl_capacitance(t, current, 0.6, (edge, 0.65, loop.CAP_WINDOW))


# The oscillator run's ring ran 0.4 to 0.6% fast over its first 20 ns in the records of 52324dd.
@pytest.mark.parametrize("settle, settled", [(loop.REGULATOR_SETTLE, True), (2 * loop.DRIFT_WINDOW, False)])
def test_drift_windows_leave_out_the_ring_start(settle, settled):
    waves, names = starting_ring(20e-9, settle + 1e-9, excess=0.004)
    t, ph0, vreg = waves["time"], waves["v(PH0)"], waves["v(xpll.VREG)"]
    vreg_mv, frequency_pct, _ = loop.oscillator_drift(t, ph0, vreg, 0.6, settle)
    print(f"settle {settle * 1e9:.0f} ns: VREG moved {vreg_mv:.4f} mV, the ring {frequency_pct:.4f} %")
    assert abs(vreg_mv) < 1e-6
    assert (abs(frequency_pct) <= loop.FREQUENCY_DRIFT_LIMIT) == settled


def table_record(codes=(20, 21, 22)):
    """Band table record at 0.6 V whose codes settle VREG 10 mV apart, code 21 at ESTIMATE."""
    bands = {}
    for code in codes:
        state = dict(ESTIMATE, VREG=ESTIMATE["VREG"] + 0.01 * (code - 21))
        bands[code] = {"state": state, "read": dict(state, VREG=state["VREG"] + 0.003)}
    return {"level": 0.6, "charge_code": 20, "bands": bands}


def test_first_estimate_prefers_the_band_table(bench, monkeypatch):
    monkeypatch.setattr(loop, "regulator_estimate", lambda *_: pytest.fail("a start run was made"))
    estimate, source = loop.first_estimate(bench, 21, 0.6018, table_record())
    assert estimate == pytest.approx(ESTIMATE)
    assert source == "the model bench's band table"


@pytest.mark.parametrize("record, v_preset", [(table_record(codes=(19, 20)), 0.6018), (table_record(), 0.6250),
                                              ({}, 0.6018)])
def test_first_estimate_falls_back_to_a_start_run(bench, monkeypatch, record, v_preset):
    monkeypatch.setattr(loop, "regulator_estimate", lambda *_: dict(ESTIMATE, VREG=0.7))
    estimate, source = loop.first_estimate(bench, 21, v_preset, record)
    assert estimate["VREG"] == 0.7
    assert source == "a start run"


@pytest.fixture
def oscillator(bench, monkeypatch):
    """Oscillator runs that report the given drifts in turn, with the regulator state each deck started from."""
    import numpy as np
    started, drifts = [], []
    t = np.linspace(0, 1e-6, 1001)

    def fake_deck(*arguments, **_):
        started.append(arguments[-1])
        return "deck", [(0.5e-6, 0.65, 30e-9)]

    monkeypatch.setattr(loop, "oscillator_deck", fake_deck)
    monkeypatch.setattr(loop.spice, "run", lambda *_: ({}, ""))
    recovery = np.exp(-t / 300e-9)
    monkeypatch.setattr(loop, "oscillator_waves", lambda _: (t, t, 0.78 + 0.003 * recovery, t,
                                                             0.7 - 0.001 * recovery, 0.39 + 0.0015 * recovery))
    monkeypatch.setattr(loop, "oscillator_drift", lambda *_: drifts.pop(0))
    monkeypatch.setattr(loop.measure, "frequency", lambda *_: 590e6)
    monkeypatch.setattr(loop, "vctrl_capacitance", lambda *_: 1.2e-13)
    monkeypatch.setattr(loop, "regulator_estimate", lambda *_: dict(ESTIMATE, VREG=0.7))

    def run_with(*moves):
        drifts.extend(moves)
        return loop.settled_oscillator(bench, 21, 0.6018, table_record()), started
    return run_with


def test_oscillator_runs_once_on_a_settled_band_table_state(oscillator, capsys):
    (_, _, _, regulator, f_late), started = oscillator((0.02, 0.01, 600e6))
    assert [state["VREG"] for state in started] == pytest.approx([ESTIMATE["VREG"]])
    assert f_late == 600e6 and regulator["VREG"] == pytest.approx(0.78, abs=2e-3)
    assert "of the model bench's band table" in capsys.readouterr().out


@pytest.mark.parametrize("vreg_mv, frequency_pct", [(0.15, 0.01), (-0.02, -0.08)])
def test_oscillator_runs_again_from_its_own_settling_when_the_table_state_drifts(oscillator, capsys, vreg_mv,
                                                                                 frequency_pct):
    _, started = oscillator((vreg_mv, frequency_pct, 600e6), (0.02, 0.01, 600e6))
    assert [state["VREG"] for state in started] == pytest.approx([ESTIMATE["VREG"], 0.78], abs=1e-5)
    assert started[1]["gate"] == pytest.approx(0.7, abs=1e-5)
    out = capsys.readouterr().out
    assert "extrapolated from its own settling" in out and "start run" not in out


def test_oscillator_takes_a_start_run_when_its_own_settling_drifts_too(oscillator, capsys):
    _, started = oscillator((0.15, 0.01, 600e6), (-0.15, 0.01, 600e6), (0.02, 0.01, 600e6))
    assert [state["VREG"] for state in started] == pytest.approx([ESTIMATE["VREG"], 0.78, 0.7], abs=1e-5)
    assert "starts again from a start run of its own" in capsys.readouterr().out


def test_oscillator_fails_when_its_own_start_run_drifts(oscillator):
    with pytest.raises(loop.spice.SimulationError, match="had not settled"):
        oscillator((0.15, 0.01, 600e6), (0.15, 0.01, 600e6), (0.15, 0.01, 600e6))


# Lock visits

def test_lock_pair_brackets_the_guess_with_nothing_between():
    levels = loop.tuning_levels(1.2, 0.6018)
    swept, added, pair = loop.lock_levels(levels, 0.6018, 0.6877)
    print(f"levels {[round(level, 4) for level in swept]}, pair {pair}")
    assert added == pair == pytest.approx([0.6777, 0.6977])
    assert not [level for level in swept if pair[0] < level < pair[1]]
    assert 0.6018 + loop.NEAR_STEP in swept and set(pair) <= set(swept)
    assert 0.7 in swept and 0.8 in swept


@pytest.mark.parametrize("guess, added", [(0.6224, 0.6421), (0.6150, 0.6021), (0.6130, 0.6021)])
def test_lock_pair_takes_a_nearby_visit_as_one_member(guess, added):
    v_preset = 0.5721
    swept, extra, pair = loop.lock_levels(loop.tuning_levels(1.14, v_preset), v_preset, guess)
    print(f"guess {guess:.4f} V: pair {[round(level, 4) for level in pair]}")
    assert extra == [pytest.approx(added)]
    assert pair[0] <= guess <= pair[1]
    assert not [level for level in swept if pair[0] < level < pair[1]]


def test_lock_pair_takes_the_preset_level_beside_it():
    swept, extra, pair = loop.lock_levels(loop.tuning_levels(1.2, 0.6018), 0.6018, 0.6060)
    assert pair == pytest.approx([0.6018, 0.6218]) and extra == [pytest.approx(0.6218)]
    assert 0.6018 not in swept


def test_lock_visits_open_the_sweep_and_stop_the_run():
    levels, _, pair = loop.lock_levels(loop.tuning_levels(1.2, 0.6018), 0.6018, 0.6877)
    deck, visits = loop.oscillator_deck("header.spice", "cells.spice", 1.2, 21, 0.6018, loop.REGULATOR_SETTLE,
                                        levels, ESTIMATE, early=pair)
    settle = loop.REGULATOR_SETTLE
    print("visits " + ", ".join(f"{level:.4f} V at {edge * 1e9:.0f} ns" for edge, level, _ in visits[:3]))
    assert [level for _, level, _ in visits[:2]] == pair
    assert [edge for edge, _, _ in visits[:2]] == pytest.approx([settle, settle + loop.POINT_PERIOD])
    stop = float(re.search(r"^stop when time > (\S+)$", deck, re.M).group(1))
    assert stop == pytest.approx(settle + loop.POINT_PERIOD + loop.POINT_HOLD, rel=1e-5)
    assert stop == pytest.approx(settle + loop.CAP_WINDOW + 2 * loop.POINT_PERIOD - 34e-9,
                                 rel=1e-5)
    lines = deck.splitlines()
    order = [lines.index(line) for line in ("wrdata oscillator_early.txt v(PH0) v(VREG) i(Vforce) "
                                            "v(xregulator.gate) v(xregulator.feedback_half)",
                                            "wrdata oscillator_early_done.txt v(VREG)", "delete all", "resume")]
    assert order == sorted(order) and order[0] > lines.index(f"tran {loop.MAX_STEP} {tran_stop(deck):.6g}")
    plain, _ = loop.oscillator_deck("header.spice", "cells.spice", 1.2, 21, 0.6018, loop.REGULATOR_SETTLE, levels,
                                    ESTIMATE)
    assert "stop when" not in plain and "resume" not in plain


def test_capacitance_visit_after_the_lock_visits_steps_from_a_held_preset():
    levels, _, pair = loop.lock_levels(loop.tuning_levels(1.2, 0.6018), 0.6018, 0.6877)
    visits = loop.sweep_visits(loop.REGULATOR_SETTLE, 0.6018, levels, pair)
    edge, level, hold = loop.capacitance_visit(visits)
    print(f"capacitance visit {level:.4f} V at {edge * 1e9:.0f} ns, after {[round(v, 4) for _, v, _ in visits[:2]]}")
    assert visits[2] == (edge, level, hold)
    assert level == pytest.approx(0.6018 + loop.NEAR_STEP) and hold == loop.CAP_WINDOW
    last_edge, _, last_hold = visits[1]
    assert edge - (last_edge + last_hold) == pytest.approx(loop.CAP_WINDOW + loop.POINT_PERIOD - loop.POINT_HOLD)
    edges = [visit[0] for visit in visits[2:]]
    assert edges[1] - edges[0] == pytest.approx(loop.CAP_WINDOW + loop.POINT_PERIOD - loop.POINT_HOLD)
    assert sorted(level for _, level, _ in visits) == levels


def test_capacitance_reads_true_after_the_lock_visits():
    levels, _, pair = loop.lock_levels(loop.tuning_levels(1.2, 0.6018), 0.6018, 0.6877)
    visits = loop.sweep_visits(loop.REGULATOR_SETTLE, 0.6018, levels, pair)
    t, current = forced_charge(120e-15, 0.0, 0.0, stop=visits[-1][0] + 50e-9)
    for edge, level, hold in visits:
        for step_at, step in ((edge, level - 0.6018), (edge + hold, 0.6018 - level)):
            current += forced_charge(120e-15, step, step_at, stop=t[-1] + 5e-12, ripple=0.0)[1][:len(t)]
    c_vctrl = loop.vctrl_capacitance(t, current, 0.6018, loop.capacitance_visit(visits))
    print(f"{c_vctrl * 1e15:.2f} fF from the visit after the lock pair")
    assert c_vctrl == pytest.approx(120e-15, rel=0.02)


@pytest.mark.parametrize("held", [0, 2])
def test_capacitance_visit_must_be_one(held):
    visits = [(280e-9, 0.65, loop.CAP_WINDOW)] * held + [(350e-9, 0.7, loop.POINT_HOLD)]
    with pytest.raises(loop.spice.SimulationError, match=f"{held} capacitance visits"):
        loop.capacitance_visit(visits)


def test_capacitance_level_in_the_lock_pair_stays_first():
    v_preset = 0.5721
    levels, _, pair = loop.lock_levels(loop.tuning_levels(1.14, v_preset), v_preset, 0.6224)
    early = [level for level in pair if level in levels]
    deck, visits = loop.oscillator_deck("header.spice", "cells.spice", 1.14, 21, v_preset, loop.REGULATOR_SETTLE,
                                        levels, ESTIMATE, early=early)
    print(f"pair {[round(level, 4) for level in pair]}, first visits "
          f"{[(round(edge * 1e9), round(level, 4)) for edge, level, _ in visits[:2]]}")
    assert early == pair
    assert visits[0] == (loop.REGULATOR_SETTLE, pytest.approx(v_preset + loop.NEAR_STEP), loop.CAP_WINDOW)
    assert visits[1][1] == pytest.approx(0.6421)
    assert visits[1][0] == pytest.approx(loop.REGULATOR_SETTLE + loop.CAP_WINDOW + loop.POINT_PERIOD - loop.POINT_HOLD)
    stop = float(re.search(r"^stop when time > (\S+)$", deck, re.M).group(1))
    assert stop == pytest.approx(visits[1][0] + loop.POINT_HOLD, rel=1e-5)


def test_preset_level_in_the_lock_pair_leaves_one_early_visit_ahead_of_the_capacitance():
    levels, _, pair = loop.lock_levels(loop.tuning_levels(1.2, 0.6018), 0.6018, 0.6060)
    early = [level for level in pair if level in levels]
    visits = loop.sweep_visits(loop.REGULATOR_SETTLE, 0.6018, levels, early)
    assert early == [pytest.approx(0.6218)]
    assert visits[0] == (loop.REGULATOR_SETTLE, pytest.approx(0.6218), loop.POINT_HOLD)
    assert visits[1][1] == pytest.approx(0.6518) and visits[1][2] == loop.CAP_WINDOW
    assert loop.early_end(visits, early) == pytest.approx(loop.REGULATOR_SETTLE + loop.POINT_HOLD)


class FinishedJob:
    def __init__(self, finished):
        self.finished = finished

    def done(self):
        return self.finished


def test_early_record_wait_sees_the_marker_or_the_end(tmp_path):
    marker = tmp_path / "oscillator_early_done.txt"
    assert loop.wait_for_record(marker, FinishedJob(True)) is False
    marker.write_text("")
    assert loop.wait_for_record(marker, FinishedJob(False)) is True


@pytest.fixture
def early_record(bench, monkeypatch):
    """An early record whose lock visits read the given frequencies, and the locks that on_lock received."""
    t = np.linspace(0, 400e-9, 401)
    readings = {}
    monkeypatch.setattr(loop, "oscillator_waves", lambda _: (t, t, 0.78 + 0 * t, t, 0.7 + 0 * t, 0.39 + 0 * t))
    monkeypatch.setattr(loop.measure, "frequency", lambda _t, _w, _h, start, stop: readings[round(start, 12)])
    visits = [(280e-9, 0.6518, 30e-9), (314e-9, 0.6777, 16e-9), (334e-9, 0.6977, 16e-9)]
    locks = []
    monkeypatch.setattr(loop, "oscillator_drift", lambda *_: (0.02, 0.01, 621e6))

    def read(f_low, f_high, drift=(0.02, 0.01, 621e6)):
        readings.update({round(314e-9 + loop.POINT_WAIT, 12): f_low, round(334e-9 + loop.POINT_WAIT, 12): f_high,
                         round(280e-9 + loop.POINT_WAIT, 12): 610e6})
        monkeypatch.setattr(loop, "oscillator_drift", lambda *_: drift)
        called = loop.early_lock(bench, bench.run_dir / "early.txt", visits, [0.6777, 0.6977], 0.6018,
                                 lambda v_lock, state: locks.append((v_lock, state["VREG"])))
        return called, locks
    return read


def test_early_record_starts_the_transistor_run_at_the_lock(early_record):
    called, locks = early_record(602e6, 598e6)
    assert called and locks == [(pytest.approx(0.6877), pytest.approx(0.78))]


def test_plain_pair_when_no_visit_lies_near():
    swept, extra, pair = loop.lock_levels(loop.tuning_levels(1.14, 0.5721), 0.5721, 0.6100)
    assert extra == pair == pytest.approx([0.6000, 0.6200])


@pytest.mark.parametrize("f_low, f_high", [(604e6, 601e6), (599e6, 596e6), (598e6, 602e6)])
def test_early_record_waits_when_the_pair_misses_the_target(early_record, f_low, f_high):
    called, locks = early_record(f_low, f_high)
    assert not called and not locks


def test_early_record_waits_on_a_drifting_regulator(early_record):
    called, locks = early_record(602e6, 598e6, drift=(0.15, 0.01, 621e6))
    assert not called and not locks


def test_early_record_without_the_lock_levels_fails(early_record, bench):
    with pytest.raises(loop.spice.SimulationError, match="of the two lock levels"):
        loop.early_lock(bench, bench.run_dir / "early.txt", [(280e-9, 0.6518, 30e-9)], [0.6777, 0.6977], 0.6018,
                        lambda *_: None)


# Settling run

def decaying_errors(tau, span, offset=40e-12):
    """Phase errors every reference cycle of a loop that settles with time constant tau, over span."""
    import numpy as np
    times = np.arange(0, span - 60e-9, 1 / loop.F_REF)
    return times, 2e-9 * np.exp(-times / tau) + offset


@pytest.fixture
def settling(bench, monkeypatch):
    """Fake settling runs of a loop with the given time constant, with the span of each run made."""
    spans = []

    def fake_deck(header, cells, vdd, icp_code, initial, sweep, frequencies, c_ring, closed_run):
        return f"deck {closed_run}"

    def fake_run(deck, run_dir, name):
        spans.append(float(deck.split()[1]))
        return {"ref_delay": 60e-9}, ""

    def run_with(tau):
        monkeypatch.setattr(loop, "phase_record", lambda *_: (None, None, *decaying_errors(tau, spans[-1])))
        return loop.settling_run(bench, 5, {}, [], [], 1e-13), spans

    monkeypatch.setattr(loop, "settling_deck", fake_deck)
    monkeypatch.setattr(loop.spice, "run", fake_run)
    return run_with


def test_settling_run_settles_in_its_first_span(settling, capsys):
    (times, errors, lock, problems), spans = settling(0.15e-6)
    print(f"lock at {lock * 1e6:.3f} us after runs of {spans}")
    assert spans == [loop.CLOSED_RUN]
    assert problems == []
    assert lock == pytest.approx(0.15e-6 * np.log(40), abs=1 / loop.F_REF)
    assert "settling_final_error_ps = 40" in capsys.readouterr().out


def test_settling_run_runs_again_for_a_slow_lock(settling):
    (times, errors, lock, problems), spans = settling(0.5e-6)
    print(f"lock at {lock * 1e6:.3f} us after runs of {spans}")
    assert spans == [loop.CLOSED_RUN, loop.LONG_CLOSED_RUN]
    assert problems == []
    assert lock == pytest.approx(0.5e-6 * np.log(40), abs=1 / loop.F_REF)
    assert lock + loop.SETTLE_WINDOW > loop.CLOSED_RUN


def test_settling_run_that_never_settles_is_a_problem(settling):
    (times, errors, lock, problems), spans = settling(3e-6)
    print(f"after runs of {spans}: {problems}")
    assert spans == [loop.CLOSED_RUN, loop.LONG_CLOSED_RUN]
    assert lock is None
    assert len(problems) == 1 and problems[0].startswith("the settling run did not settle")


# Model against the transistors

LEVELS = [0.3, 0.45, 0.6, 0.75, 0.9]


def straight_parameters(band=17, f_at_03=690e6, slope=-300e6):
    """A parameter set whose chosen band falls in a straight line, 600 MHz at 0.6 V with the defaults."""
    rows = [{"vreg": 0.5 + 0.01 * code, "freq": [400e6 + 10e6 * code] * len(LEVELS)} for code in range(32)]
    rows[band] = {"vreg": rows[band]["vreg"], "freq": [f_at_03 + slope * (v - 0.3) for v in LEVELS]}
    return {"vctrl_levels": list(LEVELS), "bands": rows, "icp_sink": [30e-6] * 16, "icp_source": [32e-6] * 16}


@pytest.mark.parametrize("f_at_03, v_lock", [(690e6, 0.6), (651e6, 0.47)])
def test_model_lock_of_a_straight_band_row(f_at_03, v_lock):
    v_model, kvco = loop.model_lock(straight_parameters(f_at_03=f_at_03), 17)
    print(f"row from {f_at_03 / 1e6:.0f} MHz at 0.3 V: lock at {v_model:.4f} V, {kvco / 1e6:.1f} MHz/V")
    assert v_model == pytest.approx(v_lock, abs=1e-9)
    assert kvco == pytest.approx(-300e6, rel=1e-9)


def test_model_lock_reads_the_chosen_band_only():
    parameters = straight_parameters(band=12)
    with pytest.raises(loop.spice.SimulationError, match="band 17 has no lock point"):
        loop.model_lock(parameters, 17)
    assert loop.model_lock(parameters, 12)[0] == pytest.approx(0.6)


def test_model_lock_fails_on_a_garbled_row():
    parameters = straight_parameters()
    parameters["bands"][17]["freq"][2] = parameters["bands"][17]["freq"][3]
    with pytest.raises(loop.spice.SimulationError, match="no lock point"):
        loop.model_lock(parameters, 17)


@pytest.mark.parametrize("vctrl, expected", [(0.6, 600e6), (0.52, 624e6), (0.3, 690e6), (0.2, 720e6),
                                             (0.95, 495e6)])
def test_table_frequency_interpolates_and_extends_the_row(vctrl, expected):
    levels = [0.3, 0.6, 0.9]
    frequencies = [690e6, 600e6, 510e6]
    found = loop.table_frequency(levels, frequencies, vctrl)
    print(f"{vctrl:.2f} V: {found / 1e6:.3f} MHz")
    assert found == pytest.approx(expected, rel=1e-12)


def test_table_frequency_follows_each_segment():
    found = loop.table_frequency([0.3, 0.6, 0.9], [700e6, 600e6, 560e6], 0.75)
    print(f"bent row at 0.75 V: {found / 1e6:.3f} MHz")
    assert found == pytest.approx(580e6)


@pytest.mark.parametrize("levels, frequencies, vctrl", [
    ([0.3, 0.6], [690e6], 0.5),
    ([0.6], [600e6], 0.6),
    ([0.3, 0.6, 0.6], [690e6, 600e6, 590e6], 0.5),
    ([0.6, 0.3, 0.9], [600e6, 690e6, 510e6], 0.5),
    ([0.3, 0.6, 0.9], [690e6, float("nan"), 510e6], 0.5),
    ([0.3, 0.6, 0.9], [690e6, 600e6, 510e6], float("nan")),
])
def test_table_frequency_fails_on_a_garbled_row(levels, frequencies, vctrl):
    with pytest.raises(loop.spice.SimulationError):
        loop.table_frequency(levels, frequencies, vctrl)


@pytest.mark.parametrize("f_preset, expected_pct", [(594.03e6, 0.5), (598.8e6, -0.3)])
def test_preset_error_sign_and_size(f_preset, expected_pct):
    parameters = straight_parameters()
    error, modelled = loop.preset_error_pct(parameters, 17, 0.61, f_preset)
    print(f"model {modelled / 1e6:.3f} MHz at 0.61 V against {f_preset / 1e6:.1f} MHz: {error:+.4f} %")
    assert modelled == pytest.approx(597e6)
    assert error == pytest.approx(100 * (597e6 / f_preset - 1), rel=1e-12)
    assert error == pytest.approx(expected_pct, abs=0.002)


@pytest.mark.parametrize("f_preset", [0.0, -600e6, float("nan")])
def test_preset_error_needs_a_running_ring(f_preset):
    with pytest.raises(loop.spice.SimulationError):
        loop.preset_error_pct(straight_parameters(), 17, 0.61, f_preset)


def step_errors(scale=1.0, bump=0.0, at=4):
    errors = scale * 2e-9 * np.exp(-np.arange(loop.COMPARED_EDGES) / 4.0)
    errors[at] += bump
    return errors


@pytest.mark.parametrize("bump, at", [(300e-12, 4), (-300e-12, 9), (300e-12, 10)])
def test_model_difference_is_a_share_of_the_step(bump, at):
    errors = step_errors()
    for first, second in ((errors, step_errors(bump=bump, at=at)), (step_errors(bump=bump, at=at), errors)):
        found = loop.model_difference("test", first, second)
        print(f"{bump * 1e12:+.0f} ps at edge {at}: {found:.3f} %")
        assert found == pytest.approx(15.0)


def test_model_difference_reads_only_the_compared_edges():
    errors = np.append(step_errors(), 5e-9)
    modelled = np.append(step_errors(), -5e-9)
    assert loop.model_difference("test", errors, modelled) == pytest.approx(0.0)


@pytest.mark.parametrize("errors, modelled", [
    (step_errors()[:-1], step_errors()),
    (step_errors(), step_errors()[:-1]),
    (step_errors(), np.where(np.arange(loop.COMPARED_EDGES) == 3, np.nan, step_errors())),
])
def test_model_difference_fails_on_short_or_garbled_input(errors, modelled):
    with pytest.raises((loop.spice.SimulationError, loop.measure.MeasurementError)):
        loop.model_difference("test", errors, modelled)


def test_lock_comparison_starts_the_model_in_its_own_lock(tmp_path, monkeypatch, capsys):
    calls = []

    def fake_response(parameters, band, icp_code, vctrl, cycles, run_dir, folder="model"):
        calls.append((band, icp_code, vctrl, cycles, folder))
        return step_errors()[:cycles]

    monkeypatch.setattr(loop, "model_response", fake_response)
    calibration = {"parameters": straight_parameters(f_at_03=651e6)}
    times = np.arange(loop.COMPARED_EDGES) / loop.F_REF
    loop.lock_comparison(calibration, 17, 4, -250e6, 31e-6, times, step_errors(), tmp_path)
    out = capsys.readouterr().out
    print(out)
    assert calls == [(17, 4, pytest.approx(0.47), loop.COMPARED_EDGES, "model")]
    assert "model_kvco_error_pct = 20" in out
    assert "model_icp_ua = 31" in out
    assert (tmp_path / "model_errors.txt").is_file()


def test_preset_comparison_runs_the_model_from_the_preset_level(tmp_path, monkeypatch, capsys):
    calls = []

    def fake_response(parameters, band, icp_code, vctrl, cycles, run_dir, folder="model"):
        calls.append((vctrl, cycles, folder))
        return step_errors(bump=100e-12)[:cycles]

    monkeypatch.setattr(loop, "model_response", fake_response)
    times = np.arange(200) / loop.F_REF
    settling = np.append(step_errors(), np.zeros(200 - loop.COMPARED_EDGES))
    loop.preset_comparison({"parameters": straight_parameters()}, 17, 4, 0.61, 594.0e6, times, settling, tmp_path)
    out = capsys.readouterr().out
    print(out)
    assert calls == [(0.61, loop.COMPARED_EDGES, "model_preset")]
    assert "model_preset_error_pct = 0.50" in out
    assert "preset_start_model_error_pct = 5" in out
    assert "transistor run now starts in lock" in out


def test_edges_are_printed_with_a_missing_response(capsys):
    times = np.arange(loop.COMPARED_EDGES + 3) / loop.F_REF
    loop.print_edges(times, step_errors(), None, np.append(step_errors(), [0.0] * 3), step_errors(scale=0.5))
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[:2]))
    assert len(lines) == loop.COMPARED_EDGES
    assert lines[0] == ("reference edge 0 at    0.0 ns: in lock, transistor   2000.00 ps and model      none; "
                        "from the preset level, settling run   2000.00 ps and model   1000.00 ps")
