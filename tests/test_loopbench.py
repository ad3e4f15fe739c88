"""Loop bench run order tests"""

import re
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

def test_transistor_deck_starts_from_the_given_regulator_state(bench):
    deck = loop.transistor_deck(bench, 20, 4, 0.6018, ESTIMATE)
    print("checking the initial conditions of the transistor deck")
    assert "v(xpll.VREG)=0.77831 v(xpll.xregulator.gate)=0.70695" in deck
    assert "v(xpll.xfilter.mid)=0.6018" in deck
    assert ".param vclamp=0.7783" in deck


def test_transistor_deck_covers_ten_cycles(bench):
    deck = loop.transistor_deck(bench, 20, 4, 0.6018, ESTIMATE)
    stop = tran_stop(deck)
    print(f"transistor run stops at {stop * 1e9:.1f} ns")
    assert stop > loop.PRE_ROLL + (loop.TEN_CYCLES + 1) / loop.F_REF + loop.CYCLE_TAIL
    assert "wrdata closed.txt" in deck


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
        future = loop.start_transistor_run(pool, bench, 20, 4, 0.6018, ESTIMATE, "a start run")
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


def test_first_estimate_prefers_the_settling_run(bench, monkeypatch):
    settle_run = {"code": 20, "level": 0.6, "state": dict(ESTIMATE), "first": dict(ESTIMATE)}
    monkeypatch.setattr(loop, "regulator_estimate", lambda *_: pytest.fail("a start run was made"))
    estimate, source = loop.first_estimate(bench, 20, 0.6018, settle_run)
    assert estimate == ESTIMATE
    assert source == "the model bench's settling run"


def test_first_estimate_falls_back_to_a_start_run(bench, monkeypatch):
    monkeypatch.setattr(loop, "regulator_estimate", lambda *_: dict(ESTIMATE))
    estimate, source = loop.first_estimate(bench, 21, 0.6018, {"code": 20, "level": 0.6})
    assert estimate == ESTIMATE
    assert source == "a start run"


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
