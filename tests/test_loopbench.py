"""Loop bench run order tests"""

import re
import sys
import threading
from pathlib import Path
from types import SimpleNamespace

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

def test_oscillator_visits_each_level_once_per_period(bench):
    levels = loop.tuning_levels(1.2, 0.6018)
    deck, cap_edge = loop.oscillator_deck("header.spice", "cells.spice", 1.2, 20, 0.6018, loop.REGULATOR_SETTLE,
                                          levels, ESTIMATE)
    force = re.search(r"^Vforce force 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    points = list(zip(map(float, force[0::2]), map(float, force[1::2])))
    print(f"{len(levels)} levels, capacitance step at {cap_edge * 1e9:.0f} ns, stop at {tran_stop(deck) * 1e9:.0f} ns")
    for k, level in enumerate(levels):
        edge = loop.REGULATOR_SETTLE + k * loop.POINT_PERIOD
        assert (pytest.approx(edge + 50e-12), pytest.approx(level, abs=1e-4)) in points
        assert (pytest.approx(edge + loop.POINT_HOLD), pytest.approx(level, abs=1e-4)) in points
    assert loop.POINT_WAIT < loop.POINT_HOLD <= loop.POINT_PERIOD - 50e-12
    assert cap_edge == pytest.approx(loop.REGULATOR_SETTLE + len(levels) * loop.POINT_PERIOD + loop.CAP_WINDOW)
    assert tran_stop(deck) == pytest.approx(cap_edge + loop.CAP_WINDOW + loop.STOP_MARGIN, rel=1e-5)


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
