"""Spur bench search and deck tests"""

import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spur as spur_bench  # noqa: E402
from strobe import decks, measure, spice  # noqa: E402

HEALTHY = {"idle_current": 2e-12, "sinking_current": -37.91e-6, "sourcing_current": 37.79e-6}
SINK_LEAK = {"idle_current": -6.367e-6, "sinking_current": -38.0e-6, "sourcing_current": 31.43e-6}
FAULT_NULL = -3643e-12
FAULT_SLOPE = -1.36e-6 / 1e-12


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
    first, trusted, slope, second = spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    assert first == spur_bench.NULL_OFFSETS["typical"][12]
    assert trusted
    assert second is None
    assert slope == pytest.approx(-(2e-12 + 37.91e-6) / spur_bench.DRIFT_CAPACITANCE)
    assert slope * 1e-12 == pytest.approx(-1.374e-6, rel=1e-3)


def test_sink_leak_moves_the_start_earlier(tmp_path, pump_runs):
    print("6.37 uA out of VOUT: FB about 3.37 ns earlier, not trusted, with the DN step's slope, and a run "
          "320 ps further on beside it")
    found, _ = pump_runs
    found.update(SINK_LEAK)
    first, trusted, slope, second = spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    shift = -6.367e-6 * spur_bench.PERIOD / (31.43e-6 + 6.367e-6)
    assert first == pytest.approx(spur_bench.NULL_OFFSETS["typical"][12] + shift)
    assert first == pytest.approx(-3333.54e-12, abs=0.5e-12)
    assert not trusted
    assert slope == pytest.approx(-(31.43e-6 + 6.367e-6) / spur_bench.DRIFT_CAPACITANCE)
    assert second == pytest.approx(first + 0.095 * shift)
    assert second == pytest.approx(-3653.6e-12, abs=0.5e-12)


def test_small_leak_keeps_the_recorded_null(tmp_path, pump_runs):
    print("a leak that drifts VCTRL by less than NEAR_DRIFT leaves the start alone")
    found, _ = pump_runs
    found.update(HEALTHY, idle_current=-50e-9)
    first, trusted, _, second = spur_bench.search_start(fake_bench(tmp_path, "slow"), 4, 0.477, 8, "_n8")
    assert first == spur_bench.NULL_OFFSETS["slow"][8]
    assert trusted
    assert second is None


def test_unknown_corner_starts_from_the_leak_alone(tmp_path, pump_runs):
    found, _ = pump_runs
    found.update(SINK_LEAK)
    first, trusted, _, second = spur_bench.search_start(fake_bench(tmp_path, "nominal"), 5, 0.5843, 12, "_n12")
    assert first == pytest.approx(-3369.3e-12, abs=0.5e-12)
    assert not trusted
    assert second == pytest.approx(1.095 * first)


def test_unknown_corner_without_a_leak_has_no_pair(tmp_path, pump_runs):
    print("no recorded null and no leak: an untrusted start at 0 ps, searched one run at a time")
    found, _ = pump_runs
    found.update(HEALTHY)
    first, trusted, _, second = spur_bench.search_start(fake_bench(tmp_path, "nominal"), 5, 0.5843, 12, "_n12")
    assert first == 0.0
    assert not trusted
    assert second is None


def test_pump_without_an_opposing_step_keeps_the_old_start(tmp_path, pump_runs):
    print("a DN path that adds nothing: recorded null and the fixed slope, the search decides")
    found, _ = pump_runs
    found.update(SINK_LEAK, sourcing_current=-6.4e-6)
    first, trusted, slope, second = spur_bench.search_start(fake_bench(tmp_path), 5, 0.5843, 12, "_n12")
    assert first == spur_bench.NULL_OFFSETS["typical"][12]
    assert trusted
    assert slope == spur_bench.DRIFT_SLOPE
    assert second is None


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


def held_waves(offset, cycles, drift):
    """VCTRL of a held run: a 1 mV ripple at 50 MHz and falling harmonics, drifting by drift(offset) a cycle."""
    t = np.linspace(0, spur_bench.REF_START + cycles * spur_bench.PERIOD, 400 * (cycles + 1) + 1)
    vctrl = 0.58 + drift(offset) * t / spur_bench.PERIOD
    for harmonic in range(1, spur_bench.HARMONICS + 1):
        vctrl = vctrl + 1e-3 / harmonic ** 2 * np.sin(2 * np.pi * harmonic * spur_bench.F_REF * t)
    return {"time": t, "v(VCTRL)": vctrl}


@pytest.fixture
def held_runs(monkeypatch):
    """Fake held runs, each logged by name, folder, offset and cycles. A run in a pair's folder waits for the
    other run of the pair to start, and one whose name is in failing fails."""
    state = SimpleNamespace(runs=[], waves={}, failing=set(), drift=lambda offset: FAULT_SLOPE * (offset - FAULT_NULL),
                            meeting=threading.Barrier(2, timeout=5))

    def deck(bench, code, v_lock, c_ring, offset, cycles, data, band=None):
        return f"{offset!r} {cycles} {data}"

    def run(deck_text, run_dir, name):
        offset, cycles, data = deck_text.split()
        run_dir = Path(run_dir)
        state.runs.append((name, run_dir.name, float(offset), int(cycles)))
        if run_dir.name == name:
            state.meeting.wait()
        if name in state.failing:
            raise spice.SimulationError(f"ngspice {name} failed")
        state.waves[run_dir / data] = held_waves(float(offset), int(cycles), state.drift)
        return {}, ""

    monkeypatch.setattr(spur_bench, "held_deck", deck)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(measure, "read_wrdata", lambda path: state.waves[Path(path)])
    return state


def test_pair_runs_side_by_side_in_folders_of_their_own(tmp_path, held_runs):
    print("the pair's two search runs start together, held_n12_1 and held_n12_2, each in its own folder")
    loop = spur_bench.HeldLoop(fake_bench(tmp_path), 5, 0.58, 113.9e-15, "_n12")
    values = loop.drift_pair(-3335e-12, -3655e-12)
    assert values[0] == pytest.approx(FAULT_SLOPE * (-3335e-12 - FAULT_NULL), abs=1e-9)
    assert values[1] == pytest.approx(FAULT_SLOPE * (-3655e-12 - FAULT_NULL), abs=1e-9)
    assert sorted(held_runs.runs) == [("held_n12_1", "held_n12_1", -3335e-12, 5),
                                      ("held_n12_2", "held_n12_2", -3655e-12, 5)]
    assert loop.runs == 2
    assert loop.last is None


def test_moved_start_searches_from_a_pair(tmp_path, held_runs):
    print("pump fault: pair of five-cycle runs, then the secant recorded at seven cycles gives the ripple")
    bench = fake_bench(tmp_path)
    loop = spur_bench.HeldLoop(bench, 5, 0.58, 113.9e-15, "_n12")
    held = spur_bench.held_ripple(bench, loop, -240e6, -3335e-12, -1.37e-6 / 1e-12, False, 12, "", -3655e-12)
    assert held["offset"] == pytest.approx(FAULT_NULL, abs=1e-15)
    assert abs(held["residual"]) <= spur_bench.DRIFT_TOLERANCE
    assert held["runs"] == 3
    assert [run[0] for run in held_runs.runs[2:]] == ["held_n12_3"]
    assert held_runs.runs[2][1:] == (tmp_path.name, held["offset"], spur_bench.RIPPLE_CYCLES)
    assert held["amplitudes"][0] == pytest.approx(1e-3, rel=1e-3)
    assert held["amplitudes"][1] == pytest.approx(0.25e-3, rel=1e-3)


def test_run_of_the_pair_within_tolerance_is_recorded_in_full(tmp_path, held_runs):
    print("the second run of the pair lands within 1 uV: one full-length run at its offset")
    held_runs.drift = lambda offset: FAULT_SLOPE * (offset - -3655.3e-12)
    bench = fake_bench(tmp_path)
    loop = spur_bench.HeldLoop(bench, 5, 0.58, 113.9e-15, "_n12")
    held = spur_bench.held_ripple(bench, loop, -240e6, -3335e-12, -1.37e-6 / 1e-12, False, 12, "", -3655e-12)
    assert held["offset"] == -3655e-12
    assert held["runs"] == 3
    assert held_runs.runs[2] == ("held_n12_3", tmp_path.name, -3655e-12, spur_bench.RIPPLE_CYCLES)


def test_trusted_start_makes_one_run(tmp_path, held_runs):
    print("rows: a trusted start is recorded at seven cycles in the chain's folder and ends the search")
    held_runs.drift = lambda offset: FAULT_SLOPE * (offset - 35.6e-12)
    bench = fake_bench(tmp_path)
    loop = spur_bench.HeldLoop(bench, 5, 0.58, 113.9e-15, "_n12")
    held = spur_bench.held_ripple(bench, loop, -240e6, 35.51e-12, -1.37e-6 / 1e-12, True, 12, "")
    assert held_runs.runs == [("held_n12_1", tmp_path.name, 35.51e-12, spur_bench.RIPPLE_CYCLES)]
    assert held["offset"] == 35.51e-12 and held["runs"] == 1


def test_failed_run_of_the_pair_fails_the_chain(tmp_path, held_runs):
    print("a failed run of the pair fails the chain")
    held_runs.failing.add("held_n12_2")
    bench = fake_bench(tmp_path)
    loop = spur_bench.HeldLoop(bench, 5, 0.58, 113.9e-15, "_n12")
    with pytest.raises(spice.SimulationError, match="held_n12_2 failed"):
        spur_bench.held_ripple(bench, loop, -240e6, -3335e-12, -1.37e-6 / 1e-12, False, 12, "", -3655e-12)


def test_nan_drift_in_the_pair_fails_the_chain(tmp_path, held_runs):
    print("a pair run whose VCTRL is not a number fails the chain")
    held_runs.drift = lambda offset: np.nan if offset < -3600e-12 else 1e-6
    bench = fake_bench(tmp_path)
    loop = spur_bench.HeldLoop(bench, 5, 0.58, 113.9e-15, "_n12")
    with pytest.raises(spice.SimulationError, match="held loop at N = 12: .*not a number"):
        spur_bench.held_ripple(bench, loop, -240e6, -3335e-12, -1.37e-6 / 1e-12, False, 12, "", -3655e-12)


# Decks and their edge times

def deck_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "standard_cells", lambda: "stdcells.spice")
    bench = fake_bench(tmp_path, "fast")
    bench.vdd = 1.26
    bench.netlist = (ROOT / "circuits" / "loop_filter.sp").read_text()
    return bench


def source_line(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(f"{name} "))


@pytest.mark.parametrize("band", [None, 20])
@pytest.mark.parametrize("offset, delay", [(24.996e-12, "5.024996e-09"), (-24.996e-12, "4.975004e-09")])
def test_fb_edge_keeps_the_searched_offset(tmp_path, monkeypatch, offset, delay, band):
    print(f"held deck, band {band}: FB {offset * 1e12:+.3f} ps after REF reaches the deck as {delay}, not 25 ps off")
    deck = spur_bench.held_deck(deck_bench(tmp_path, monkeypatch), 5, 0.5843, 113.9e-15, offset, 5, "held.txt", band)
    ref, fb = source_line(deck, "Vref").split(), source_line(deck, "Vfb").split()
    assert fb[5] == delay
    assert float(fb[5]) - float(ref[5]) == pytest.approx(offset, abs=1e-18)
    assert abs(abs(float(fb[5]) - float(ref[5])) - 25e-12) > 3e-15
    assert fb[6:] == ref[6:] == ["50p", "50p", "9.95e-09", "2e-08)"]


def test_tuning_steps_land_where_the_bench_measures_them(tmp_path, monkeypatch):
    print("tuning deck at 600 MHz: the VCTRL charge step at 65.333 ns is printed to the femtosecond and beyond")
    bench = deck_bench(tmp_path, monkeypatch)
    deck, _, _, settle_from, charge_edge, _ = spur_bench.tuning_deck(bench, 20, 0.5843, 600e6, "tuning_n12.txt")
    points = source_line(deck, "Vforce").split("pwl(")[1].rstrip(")").split()
    times = [float(time) for time in points[0::2]]
    assert times[-2] == pytest.approx(charge_edge, abs=1e-18)
    assert times[-1] == pytest.approx(charge_edge + 50e-12, abs=1e-18)
    assert times[-4] == settle_from == pytest.approx(52e-9)


def test_every_spur_deck_fills_without_a_slot_left(tmp_path, monkeypatch):
    print("decks: each spur deck under benches/decks fills from its builder, every slot used and none left")
    bench = deck_bench(tmp_path, monkeypatch)
    filled = {}
    template = decks.template

    def recording(name, **values):
        filled[name] = template(name, **values)
        return filled[name]

    monkeypatch.setattr(decks, "template", recording)
    spur_bench.tuning_deck(bench, 20, 0.5843, 600e6, "tuning_n12.txt")
    spur_bench.held_deck(bench, 5, 0.5843, 113.9e-15, 25.76e-12, 5, "held_n12_1.txt")
    spur_bench.held_deck(bench, 5, 0.5843, 113.9e-15, 25.76e-12, 8, "held_n12_ring_1.txt", band=20)
    spur_bench.pump_deck(bench, 5, 0.5843)
    committed = {path.stem for path in decks.DECKS.glob("spur_*.sp")}
    assert set(filled) == committed and len(committed) == 4
    for name, text in filled.items():
        assert "{{" not in text, name
        assert text.startswith("* "), name
    assert "Cring VCTRL VSS 1.139e-13" in filled["spur_held"]
    assert "xring " not in filled["spur_held"]
    assert "xring VREG VSS VCTRL" in filled["spur_held_ring"] and ".param vclamp=0.7820" in filled["spur_held_ring"]
    assert "wrdata held_n12_ring_1.txt v(VCTRL) v(PH0)" in filled["spur_held_ring"]
    assert "tran 1e-11 1.65e-07" in filled["spur_held_ring"]
    assert "wrdata tuning_n12.txt v(PH0) i(Vforce)" in filled["spur_tuning"]
