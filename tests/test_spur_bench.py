"""Spur bench search start tests"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spur as spur_bench  # noqa: E402
from strobe import decks, spice  # noqa: E402

HEALTHY = {"idle_current": 2e-12, "sinking_current": -37.91e-6, "sourcing_current": 37.79e-6}
SINK_LEAK = {"idle_current": -6.367e-6, "sinking_current": -38.0e-6, "sourcing_current": 31.43e-6}


def fake_bench(tmp_path, corner="typical"):
    return SimpleNamespace(corner=corner, vdd=1.2, header="header.spice", cells="cells.spice", run_dir=tmp_path)


@pytest.fixture
def pump_runs(monkeypatch):
    """Answer every pump run with the currents in found."""
    found = {}
    decks_seen = []

    def run(deck, run_dir, name):
        decks_seen.append((name, deck))
        return dict(found), ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(decks, "includes", lambda header, cells, with_top=True: f".include {header}")
    return found, decks_seen


def test_healthy_pump_keeps_the_recorded_null(tmp_path, pump_runs):
    print("no idle current: the recorded null, trusted, with the UP step's slope")
    found, _ = pump_runs
    found.update(HEALTHY)
    first, trusted, slope = spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    assert first == spur_bench.NULL_OFFSETS["typical"][12]
    assert trusted
    assert slope == pytest.approx(-(2e-12 + 37.91e-6) / spur_bench.DRIFT_CAPACITANCE)
    assert slope * 1e-12 == pytest.approx(-1.374e-6, rel=1e-3)


def test_sink_leak_moves_the_start_earlier(tmp_path, pump_runs):
    print("6.37 uA out of VOUT: FB about 3.37 ns earlier, not trusted, with the DN step's slope")
    found, _ = pump_runs
    found.update(SINK_LEAK)
    first, trusted, slope = spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    shift = -6.367e-6 * spur_bench.PERIOD / (31.43e-6 + 6.367e-6)
    assert first == pytest.approx(spur_bench.NULL_OFFSETS["typical"][12] + shift)
    assert first == pytest.approx(-3333.54e-12, abs=0.5e-12)
    assert not trusted
    assert slope == pytest.approx(-(31.43e-6 + 6.367e-6) / spur_bench.DRIFT_CAPACITANCE)


def test_small_leak_keeps_the_recorded_null(tmp_path, pump_runs):
    print("a leak that drifts VCTRL by less than NEAR_DRIFT leaves the start alone")
    found, _ = pump_runs
    found.update(HEALTHY, idle_current=-50e-9)
    first, trusted, _ = spur_bench.search_start(fake_bench(tmp_path, "slow"), 4, 0.477, 8, "_n8")
    assert first == spur_bench.NULL_OFFSETS["slow"][8]
    assert trusted


def test_unknown_corner_starts_from_the_leak_alone(tmp_path, pump_runs):
    found, _ = pump_runs
    found.update(SINK_LEAK)
    first, trusted, _ = spur_bench.search_start(fake_bench(tmp_path, "nominal"), 5, 0.5843, 12, "_n12")
    assert first == pytest.approx(-3369.3e-12, abs=0.5e-12)
    assert not trusted


def test_pump_without_an_opposing_step_keeps_the_old_start(tmp_path, pump_runs):
    print("a DN path that adds nothing: recorded null and the fixed slope, the search decides")
    found, _ = pump_runs
    found.update(SINK_LEAK, sourcing_current=-6.4e-6)
    first, trusted, slope = spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    assert first == spur_bench.NULL_OFFSETS["typical"][12]
    assert trusted
    assert slope == spur_bench.DRIFT_SLOPE


def test_missing_pump_current_fails(tmp_path, pump_runs):
    found, _ = pump_runs
    found.update(HEALTHY)
    del found["sourcing_current"]
    with pytest.raises(spice.SimulationError, match="sourcing_current"):
        spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")


def test_pump_deck_holds_vout_and_steps_the_switches(tmp_path, pump_runs):
    print("pump deck: VOUT held at the lock voltage, three operating points")
    found, seen = pump_runs
    found.update(HEALTHY)
    spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    name, deck = seen[0]
    assert name == "pump_n12"
    assert "Vhold PUMP 0 dc 0.58430" in deck
    assert deck.count("\nop\n") == 3
    assert "xpump UP UPB DN DNB" in deck
    lines = deck.splitlines()
    assert lines.index("let sinking_current = i(Vhold)") > lines.index("alter vup dc = 1.2")
    assert lines.index("let sourcing_current = i(Vhold)") > lines.index("alter vdn dc = 1.2")


def test_held_runs_hold_their_windows():
    print("search run of 5 cycles, ripple run of 7: drift samples from cycle 3, ripple periods from cycle 1")
    bench = spur_bench

    # Fit the drift samples in a search run
    last_sample = bench.REF_START + (bench.SEARCH_SKIP + bench.SEARCH_SAMPLES - 1) * bench.PERIOD
    assert bench.SEARCH_CYCLES == 5
    assert last_sample - bench.QUIET_BEFORE_EDGE < bench.REF_START + bench.SEARCH_CYCLES * bench.PERIOD

    # Fit the drift samples and six periods in the ripple run
    assert bench.RIPPLE_CYCLES == 7
    assert bench.RIPPLE_CYCLES >= bench.SEARCH_CYCLES
    ripple_start = bench.REF_START + (bench.RIPPLE_CYCLES - bench.RIPPLE_PERIODS) * bench.PERIOD
    assert ripple_start == pytest.approx(bench.REF_START + bench.PERIOD)


def test_ring_held_loop_keeps_eight_cycles(tmp_path):
    print("ripple run: seven cycles on the capacitor, eight with the running ring")
    bench = fake_bench(tmp_path)
    capacitor = spur_bench.HeldLoop(bench, 5, 0.5843, 113.9e-15, "_n12")
    ring = spur_bench.HeldLoop(bench, 5, 0.5843, 113.9e-15, "_n12_ring", band=20)
    assert capacitor.ripple_cycles == 7
    assert ring.ripple_cycles == 8
    assert ring.ripple_cycles - spur_bench.RIPPLE_PERIODS == 2
