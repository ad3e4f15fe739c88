"""Phase spacing, duty and core phase tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import phases as bench  # noqa: E402
from strobe import decks, spice  # noqa: E402
from strobe.measure import MeasurementError  # noqa: E402
from strobe.phases import (  # noqa: E402
    band_step,
    core_phase,
    duties,
    period,
    secant,
    spacing_error,
    spacings,
)

F_OUT = 600e6
PERIOD = 1 / F_OUT
STEP = PERIOD / 400
EDGE = 30e-12
VDD = 1.2
MID = VDD / 2
PS = 1e-12
CYCLES = 6


def pulse_train(t, rises, high_time):
    """Trapezoids whose mid-rail crossings sit exactly at rises and rises + high_time."""
    points_t = [t[0]]
    points_v = [0.0]
    for rise in rises:
        points_t += [rise - EDGE / 2, rise + EDGE / 2, rise + high_time - EDGE / 2, rise + high_time + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(t[-1])
    points_v.append(0.0)
    return np.interp(t, points_t, points_v)


def eight_phases(offsets=None, duty=None, order=range(8)):
    """Eight clocks 45 degrees apart, phase k moved by offsets[k] seconds and high for duty[k] of a period."""
    offsets = offsets or {}
    duty = duty or {}
    t = np.arange(0, (CYCLES + 1) * PERIOD, STEP)
    waves = []
    for k in order:
        first = PERIOD / 4 + k * PERIOD / 8 + offsets.get(k, 0.0)
        rises = first + PERIOD * np.arange(CYCLES)
        waves.append(pulse_train(t, rises, duty.get(k, 0.5) * PERIOD))
    return t, waves


def test_ideal_phases_have_no_spacing_error():
    t, waves = eight_phases()
    error, index, cycle = spacing_error(t, waves, MID, 0.0)
    print(f"ideal: {error / PS:.4f} ps at spacing {index}, period {cycle / PS:.2f} ps")
    assert abs(error) < 0.01 * PS
    assert cycle == pytest.approx(PERIOD, rel=1e-6)


@pytest.mark.parametrize("late, other, index, sign", [(3, 4, 2, +1), (4, 3, 4, -1)])
def test_worst_spacing_in_both_orders(late, other, index, sign):
    # PH(late) 5 ps late and PH(other) 2 ps late give spacing errors of 5, 3 and 2 ps, the 5 ps one worst
    t, waves = eight_phases({late: 5 * PS, other: 2 * PS})
    error, worst, _ = spacing_error(t, waves, MID, 0.0)
    print(f"PH{late} +5 ps, PH{other} +2 ps: {error / PS:+.3f} ps at spacing {worst}")
    assert worst == index
    assert error == pytest.approx(sign * 5 * PS, abs=0.05 * PS)


def test_early_edge_gives_a_negative_spacing_before_it():
    t, waves = eight_phases({5: -6 * PS, 6: -2 * PS})
    error, worst, _ = spacing_error(t, waves, MID, 0.0)
    assert worst == 4
    assert error == pytest.approx(-6 * PS, abs=0.05 * PS)


def test_every_spacing_of_a_moved_phase():
    t, waves = eight_phases({0: 7 * PS})
    gaps, cycle, per_cycle = spacings(t, waves, MID, 0.0)
    errors = (gaps - cycle / 8) / PS
    print("spacing errors, ps:", " ".join(f"{e:+.3f}" for e in errors))
    assert errors[0] == pytest.approx(-7, abs=0.05)
    assert errors[7] == pytest.approx(+7, abs=0.05)
    assert np.allclose(errors[1:7], 0, atol=0.05)
    assert per_cycle.shape[1] == 8 and per_cycle.shape[0] >= CYCLES - 2


def test_swapped_phases_read_as_a_quarter_period_back():
    # PH1 and PH2 swapped: spacings of 2/8, -1/8 and 2/8 of a period
    t, waves = eight_phases(order=[0, 2, 1, 3, 4, 5, 6, 7])
    error, worst, _ = spacing_error(t, waves, MID, 0.0)
    assert worst == 1
    assert error == pytest.approx(-PERIOD / 4, rel=1e-3)


def test_duty_of_each_phase():
    t, waves = eight_phases(duty={3: 0.47, 6: 0.52})
    values = duties(t, waves, MID, 0.0)
    print("duty:", " ".join(f"{100 * d:.3f}" for d in values))
    assert values[3] == pytest.approx(0.47, abs=1e-4)
    assert values[6] == pytest.approx(0.52, abs=1e-4)
    assert values[0] == pytest.approx(0.50, abs=1e-4)


def test_inverted_phase_reads_the_complement_duty():
    t, waves = eight_phases(duty={2: 0.45})
    waves[2] = VDD - waves[2]
    assert duties(t, waves, MID, 0.0)[2] == pytest.approx(0.55, abs=1e-4)


def sine_cores(lag_degrees, cycles=CYCLES):
    t = np.arange(0, cycles * PERIOD, STEP)
    omega = 2 * math.pi * F_OUT
    lag = math.radians(lag_degrees)
    a_plus, a_minus = 0.45 + 0.4 * np.sin(omega * t), 0.45 - 0.4 * np.sin(omega * t)
    b_plus, b_minus = 0.45 + 0.4 * np.sin(omega * t - lag), 0.45 - 0.4 * np.sin(omega * t - lag)
    return t, a_plus, a_minus, b_plus, b_minus


@pytest.mark.parametrize("lag", [45.0, 30.0, -45.0, 135.0])
def test_core_phase_reads_lag_and_lead(lag):
    t, *nodes = sine_cores(lag)
    angle = core_phase(t, *nodes, 0.0)
    print(f"core B at {lag:+.0f} degrees reads {angle:+.3f}")
    assert angle == pytest.approx(lag, abs=0.1)


def test_core_phase_needs_core_b_running():
    t, a_plus, a_minus, _, _ = sine_cores(45.0)
    with pytest.raises(MeasurementError, match="core B"):
        core_phase(t, a_plus, a_minus, np.full_like(t, 0.45), np.full_like(t, 0.44), 0.0)


def test_seven_phases_fail():
    t, waves = eight_phases()
    with pytest.raises(MeasurementError, match="8 needed"):
        spacing_error(t, waves[:7], MID, 0.0)
    with pytest.raises(MeasurementError, match="8 needed"):
        duties(t, waves[:7], MID, 0.0)


def test_a_stopped_phase_fails():
    t, waves = eight_phases()
    waves[5] = np.zeros_like(t)
    with pytest.raises(MeasurementError, match="phase 5"):
        spacing_error(t, waves, MID, 0.0)


def test_a_start_past_the_record_fails():
    t, waves = eight_phases()
    with pytest.raises(MeasurementError):
        spacing_error(t, waves, MID, t[-1] - PERIOD)


def test_garbled_samples_fail():
    t, waves = eight_phases()
    waves[1] = waves[1].copy()
    waves[1][100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        spacing_error(t, waves, MID, 0.0)
    with pytest.raises(MeasurementError, match="samples"):
        spacing_error(t, [w[:-5] for w in waves], MID, 0.0)


def test_period_needs_three_edges():
    assert period([0.0, 1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        period([0.0, 1.0])


@pytest.mark.parametrize("frequency, steps", [(580e6, 1), (650e6, -2), (600e6, 0), (450e6, 7)])
def test_band_step_both_ways(frequency, steps):
    assert band_step(frequency, 600e6, 1.045) == steps


def test_band_step_rejects_a_dead_ring():
    with pytest.raises(MeasurementError):
        band_step(0.0, 600e6, 1.045)


def test_secant_on_a_falling_line():
    line = [(v, 700e6 - 200e6 * v) for v in (0.5, 0.6)]
    assert secant(line[0], line[1], 590e6) == pytest.approx(0.55)
    assert secant(line[1], line[0], 590e6) == pytest.approx(0.55)
    with pytest.raises(MeasurementError):
        secant(line[0], line[0], 590e6)


class FakeSample:
    """Bands 4.5% apart, f = 600 MHz at band 20 and 0.6 V, gain a share of f per volt."""

    class Bench:
        vdd = 1.2

    def __init__(self, gain=-0.45):
        self.bench = self.Bench()
        self.gain = gain
        self.calls = []

    def at(self, band, vctrl):
        return 600e6 * 1.045 ** (band - 20) * (1 + self.gain * (vctrl - 0.6))

    def frequency(self, band, vctrl, target, tag):
        self.calls.append((band, vctrl))
        return self.at(band, vctrl)


@pytest.mark.parametrize("start", [20, 14, 27])
def test_search_finds_the_band_and_level(start):
    sample = FakeSample()
    band, vctrl, value = bench.find_point(sample, 600e6, start, "")
    print(f"from band {start}: band {band}, {vctrl:.4f} V in {len(sample.calls)} runs")
    assert abs(value / 600e6 - 1) < bench.SEARCH_TOLERANCE
    assert 0.3 <= vctrl <= 0.9
    assert len(sample.calls) <= bench.SEARCH_RUNS


def test_search_steps_the_band_when_the_level_leaves_the_window():
    # With a weak gain of -0.1 f per volt, band 21 needs VCTRL past VDD - 0.3 V, so band 20 follows near 0.6 V
    sample = FakeSample(gain=-0.1)
    band, vctrl, value = bench.find_point(sample, 600e6, 21, "")
    print("runs:", ", ".join(f"band {b} at {v:.3f} V" for b, v in sample.calls))
    assert sample.calls[0] == (21, 0.6)
    assert band == 20 and vctrl == pytest.approx(0.6, abs=0.01)
    assert abs(value / 600e6 - 1) < bench.SEARCH_TOLERANCE


def test_search_steps_the_band_up_when_the_level_falls_under_the_window():
    sample = FakeSample(gain=-0.1)
    band, _, _ = bench.find_point(sample, 600e6, 19, "")
    assert band == 20


def test_search_fails_outside_every_band():
    with pytest.raises(spice.SimulationError):
        bench.find_point(FakeSample(), 2e9, 31, "")


@pytest.mark.parametrize("start, runs", [(20, 1), (14, 2), (27, 2)])
def test_unchecked_search_stops_at_the_predicted_level(start, runs):
    # Band 20 at 0.6 V runs at exactly 600 MHz, so only the start band's run is needed there
    checked, unchecked = FakeSample(), FakeSample()
    band, vctrl, value = bench.find_point(checked, 600e6, start, "")
    found = bench.find_point(unchecked, 600e6, start, "", unchecked=True)
    print(f"from band {start}: checked {len(checked.calls)} runs to band {band}, {vctrl:.4f} V; "
          f"unchecked {len(unchecked.calls)} runs to band {found[0]}, {found[1]:.4f} V")
    assert len(unchecked.calls) == runs and len(checked.calls) >= runs
    assert found[0] == band and found[1] == pytest.approx(vctrl, abs=0.01)
    assert found[2] is None or found[2] == pytest.approx(600e6, rel=bench.SEARCH_TOLERANCE)
    assert unchecked.at(found[0], found[1]) == pytest.approx(600e6, rel=bench.MEASURE_TOLERANCE / 3)


def test_unchecked_search_still_steps_out_of_the_window():
    sample = FakeSample(gain=-0.1)
    band, vctrl, value = bench.find_point(sample, 600e6, 21, "", slope=(-0.1, 0.0), unchecked=True)
    print("runs:", ", ".join(f"band {b} at {v:.3f} V" for b, v in sample.calls))
    assert band == 20 and vctrl == pytest.approx(0.6, abs=0.01)


BUFFER = """.subckt buffer INP INN OUT VDD VSS
XRB bias VSS VSS rppd w=0.5u l=40u b=0
XMT tail bias VDD VDD sg13_lv_pmos w=4u l=0.5u
XN1 mid d VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends buffer
"""


def test_fingerprint_names_from_the_buffer():
    names = bench.fingerprint_names("* cells\n" + BUFFER)
    assert names == ("@n.xbuffer0.xmt.nsg13_lv_pmos[delvto]", "@n.xbuffer5.xn1.nsg13_lv_nmos[delvto]")
    with pytest.raises(spice.SimulationError, match="no buffer"):
        bench.fingerprint_names(BUFFER.replace("buffer", "other"))
    with pytest.raises(spice.SimulationError, match="nmos"):
        bench.fingerprint_names(BUFFER.replace("sg13_lv_nmos", "sg13_lv_pmos"))


def test_fingerprint_read_and_missing():
    names = bench.fingerprint_names(BUFFER)
    text = "\n".join(f"{name} = {value}" for name, value in zip(names, ("1.5e-03", "-2e-03")))
    assert bench.fingerprint(text, names) == (1.5e-3, -2e-3)
    with pytest.raises(spice.SimulationError, match="printed no"):
        bench.fingerprint(text.splitlines()[0], names)
    with pytest.raises(ValueError):
        bench.fingerprint(text.replace("1.5e-03", "garbled"), names)


class StallingSample(FakeSample):
    """A ring that does not start under band 19."""

    def frequency(self, band, vctrl, target, tag):
        if band < 19:
            self.calls.append((band, vctrl))
            raise bench.Stalled(f"band {band} at {vctrl:.4f} V: 1 rising crossings")
        return super().frequency(band, vctrl, target, tag)


def test_search_from_a_near_point_takes_one_run():
    sample = FakeSample()
    band, vctrl, _ = bench.find_point(sample, 600e6, 20, "", 0.601, (-0.45, 0.0))
    print(f"band {band}, {vctrl:.4f} V in {len(sample.calls)} runs")
    assert len(sample.calls) == 1 and band == 20


def test_search_moves_up_a_band_when_the_ring_stalls():
    sample = StallingSample()
    band, vctrl, value = bench.find_point(sample, 600e6, 17, "")
    print("runs:", ", ".join(f"band {b} at {v:.3f} V" for b, v in sample.calls))
    assert sample.calls[:2] == [(17, 0.6), (18, 0.6)]
    assert band >= 19 and abs(value / 600e6 - 1) < bench.SEARCH_TOLERANCE


def test_level_along_a_changing_slope():
    # ln f = -0.5 (v - 0.6) + 0.5 (v - 0.6)^2 has the slope -0.5 + 1.0 (v - 0.6)
    def log_frequency(v):
        return -0.5 * (v - 0.6) + 0.5 * (v - 0.6) ** 2

    following = bench.level_for(0.5, log_frequency(0.4) - log_frequency(0.5), (-0.5, 1.0))
    print(f"level {following:.5f} V")
    assert following == pytest.approx(0.4, abs=1e-4)
    assert bench.level_for(0.6, 0.01, (-0.45, 0.0)) == pytest.approx(0.6 - 0.01 / 0.45)


def test_search_level_outside_the_window_starts_mid_window():
    sample = FakeSample()
    bench.find_point(sample, 600e6, 20, "", 0.1, (-0.45, 0.0))
    assert sample.calls[0] == (20, 0.6)


OPERATING_POINT = """b0 = 1.140000e+00
xbandgap.gate = 5.104490e-01
vbg = 6.130070e-01
n0 = 4.0e-01
n.xring.x72.nr1 = 1.0e-01
vdd#branch = -2.6e-03
@n.xbuffer0.xmt.nsg13_lv_pmos[delvto] = 1.5e-03
"""


def test_node_starts_leave_out_the_ring_and_branches():
    text = bench.node_starts(OPERATING_POINT)
    print(text)
    assert text.startswith(".nodeset ")
    assert "v(xbandgap.gate)=0.510449" in text and "v(vbg)=0.613007" in text and "v(b0)=1.14" in text
    assert "n0" not in text and "branch" not in text and "n.xring" not in text and "delvto" not in text
    with pytest.raises(spice.SimulationError, match="no node"):
        bench.node_starts("vdd#branch = 1\n")


def test_each_band_starts_from_its_free_operating_point(monkeypatch, tmp_path):
    class Bench:
        netlist = BUFFER
        run_dir = tmp_path
        vdd = 1.14

    names = bench.fingerprint_names(BUFFER)
    draw = "\n".join(f"{name} = 1.5e-03" for name in names)
    decks_run = []

    def run(deck, run_dir, name):
        decks_run.append((name, deck))
        if name.endswith("_op"):
            return {}, OPERATING_POINT + draw
        if name == "search_3":
            return {}, "Note: Transient op started\n" + draw
        return {}, draw

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench, "oscillator_deck", lambda *args: f"deck {args[-1]}")
    monkeypatch.setattr(bench, "operating_deck", lambda *args: "op")
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda path: {"name": path.name})
    sample = bench.Sample(Bench())
    waves = sample.run(23, 0.54, "v(PH0)", 1e-11, 1e-9, "search_1")
    sample.run(23, 0.55, "v(PH0)", 1e-11, 1e-9, "search_2")
    print("runs:", [name for name, _ in decks_run])
    assert [name for name, _ in decks_run] == ["search_1_op", "search_1", "search_2"]
    assert waves == {"name": "search_1.txt"}
    assert all("v(vbg)=0.613007" in deck for _, deck in decks_run[1:])
    assert sample.count == 3

    # A start that needed ngspice's pseudo-transient fails the run
    with pytest.raises(spice.SimulationError, match="pseudo-transient"):
        sample.run(15, 0.55, "v(PH0)", 1e-11, 1e-9, "search_3")
    assert [name for name, _ in decks_run][-2:] == ["search_3_op", "search_3"]


def test_jump_band_follows_the_rule_and_doubts_its_bounds():
    step = math.log(1.045)
    assert bench.jump_band(15, math.log(400e6 * 1.05), 400e6, step) == 15
    assert bench.jump_band(15, math.log(400e6 / 1.045 ** 3), 400e6, step) == 18
    assert bench.jump_band(15, math.log(400e6) + 0.08, 400e6, step) is None
    assert bench.jump_band(15, math.log(400e6) - 2.5 * step, 400e6, step) is None


def test_low_start_from_the_start_band():
    # A sample whose 600 MHz point sits in the start band starts 400 MHz at the offset band and shifted level
    band, vctrl = bench.low_start("slow", 23, 0.55, 1.14, 400e6)
    print(f"400 MHz start: band {band}, {vctrl:.4f} V")
    assert band == 15 and vctrl == pytest.approx(0.551, abs=1e-3)
    band, vctrl = bench.low_start("slow", 27, 0.64, 1.14, 400e6)
    print(f"from band 27: band {band}, {vctrl}")
    assert vctrl is None or band > 15


class MeasuredSample(FakeSample):
    """Measuring runs of FakeSample that read a share above the search runs, as the finer steps do."""

    def __init__(self, gain=-0.45, offset=0.005):
        super().__init__(gain)
        self.offset = offset
        self.measured = []


@pytest.fixture
def measuring(monkeypatch):
    def run(sample, band, vctrl, target, name):
        sample.measured.append((name, band, vctrl))
        frequency = sample.at(band, vctrl) * (1 + sample.offset)
        return {"error": 3e-12, "index": 2, "frequency": frequency, "duties": [0.5] * 8, "angle": 45.5,
                "vreg": 0.8}

    monkeypatch.setattr(bench, "measuring_run", run)


def reported(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_measuring_run_reads_spacing_duty_and_frequency(monkeypatch):
    t, waves = eight_phases({3: 5 * PS, 4: 2 * PS}, {6: 0.48})
    record = {"time": t, **{f"v(PH{k})": wave for k, wave in enumerate(waves)}}
    record.update({"v(N0)": waves[0], "v(N4)": waves[4], "v(N1)": waves[1], "v(N5)": waves[5],
                   "v(VREG)": np.full(t.size, 0.8)})
    sample = FakeSample()
    sample.run = lambda *args: record
    monkeypatch.setattr(bench, "PRE_ROLL", 0.0)
    result = bench.measuring_run(sample, 20, 0.6, 600e6, "measure_600")
    print(f"{result['error'] / PS:+.2f} ps at {result['index']}, {result['frequency'] / 1e6:.2f} MHz, "
          f"duty {result['duties'][6]:.4f}, core {result['angle']:.2f} degrees")
    assert result["error"] == pytest.approx(5 * PS, abs=0.05 * PS) and result["index"] == 2
    assert result["frequency"] == pytest.approx(600e6, rel=1e-4)
    assert result["duties"][6] == pytest.approx(0.48, abs=1e-3)
    assert result["angle"] == pytest.approx(45, abs=0.5) and result["vreg"] == pytest.approx(0.8)

    # A ring that stopped after two cycles fails
    record = {name: wave[t < 2 * PERIOD] for name, wave in record.items()}
    with pytest.raises(spice.SimulationError, match="measuring run"):
        bench.measuring_run(sample, 20, 0.6, 600e6, "measure_600")


def test_measure_point_accepts_a_level_within_the_tolerance(measuring, capsys):
    sample = MeasuredSample()
    bench.measure_point(sample, 20, 0.6, 600e6, "", (-0.45, 0.0))
    values = reported(capsys.readouterr().out)
    print(values)
    assert sample.measured == [("measure_600", 20, 0.6)]
    assert values["freq_mhz"] == pytest.approx(603.0) and values["vctrl_v"] == 0.6 and values["band"] == 20


@pytest.mark.parametrize("vctrl, direction", [(0.53, +1), (0.67, -1)])
def test_measure_point_moves_vctrl_after_a_miss_both_ways(measuring, capsys, vctrl, direction):
    # 70 mV off at -0.45 f per volt misses 400 MHz by 3 %, above under 0.6 V and below over it
    sample = MeasuredSample(offset=0.0)
    low = 400e6 / 600e6
    sample.at = lambda band, level: 400e6 * (1 - 0.45 * (level - 0.6) / 1.0) if band == 11 else 600e6 * low
    bench.measure_point(sample, 11, vctrl, 400e6, "_400", (-0.45, 0.0))
    values = reported(capsys.readouterr().out)
    names = [name for name, _, _ in sample.measured]
    print(names, values["vctrl_400_v"], values["freq_400_mhz"])
    assert names == ["measure_400", "measure_400_2"]
    assert (values["vctrl_400_v"] - vctrl) * direction > 0.06
    assert values["freq_400_mhz"] == pytest.approx(400, rel=bench.MEASURE_TOLERANCE / 3)
    assert values["band_400"] == 11 and "duty_400_pct" in values


def test_measure_point_searches_when_the_level_leaves_the_window(measuring, capsys):
    # At -0.1 f per volt a 4 % miss needs 0.4 V more than the window has, so the search moves down a band
    sample = MeasuredSample(gain=-0.1, offset=0.0)
    bench.measure_point(sample, 21, 0.6, 600e6, "", (-0.1, 0.0))
    values = reported(capsys.readouterr().out)
    print(sample.calls, sample.measured)
    assert sample.calls and values["band"] == 20
    assert len(sample.measured) == 2 and abs(values["freq_mhz"] / 600 - 1) < bench.MEASURE_TOLERANCE


def test_measure_point_fails_when_every_run_misses(measuring, capsys):
    # A ring that does not tune stays 4.5 % high whatever the level
    sample = MeasuredSample(gain=0.0, offset=0.045)
    with pytest.raises(spice.SimulationError, match="not 600 MHz"):
        bench.measure_point(sample, 20, 0.6, 600e6, "", (-0.45, 0.0))
    assert len(sample.measured) == bench.MEASURE_RUNS


@pytest.fixture
def banded(monkeypatch, tmp_path):
    """A Sample whose operating point of band b prints VBG = b / 100 V, and the decks and op names it ran."""
    class Bench:
        netlist = BUFFER
        run_dir = tmp_path
        vdd = 1.14

    draw = "\n".join(f"{name} = 1.5e-03" for name in bench.fingerprint_names(BUFFER))
    ran = []
    failing = set()

    def run(deck, run_dir, name):
        ran.append((name, deck))
        if deck.startswith("op "):
            return {}, f"vbg = {int(deck.split()[1]) / 100:.2f}\n" + draw
        if name in failing:
            failing.discard(name)
            raise spice.SimulationError(f"ngspice {name} failed: timestep too small")
        return {}, draw

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench, "oscillator_deck", lambda *args: f"deck {args[-1]}")
    monkeypatch.setattr(bench, "operating_deck", lambda bench_, band, vctrl, names: f"op {band}")
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda path: {"name": path.name})
    return bench.Sample(Bench(), borrow=True), ran, failing


@pytest.mark.parametrize("band, nearest", [(20, 23), (18, 15), (19, 15)])
def test_a_new_band_borrows_the_nearest_start(banded, band, nearest):
    sample, ran, _ = banded
    sample.run(15, 0.5, "v(PH0)", 1e-11, 1e-9, "search_1")
    sample.run(23, 0.5, "v(PH0)", 1e-11, 1e-9, "search_2")
    print("runs:", [name for name, _ in ran])
    assert [name for name, _ in ran] == ["search_1_op", "search_1", "search_2"]
    assert "v(vbg)=0.15" in ran[-1][1] and list(sample.starts) == [15]

    sample.starts[23] = ".nodeset v(vbg)=0.23"
    sample.run(band, 0.5, "v(PH0)", 1e-11, 1e-9, "search_3")
    assert [name for name, _ in ran][-1] == "search_3"
    assert f"v(vbg)={nearest / 100:g}" in ran[-1][1]
    assert sample.count == 4


def test_a_sample_that_does_not_borrow_solves_every_band(banded):
    sample, ran, _ = banded
    sample.borrow = False
    sample.run(23, 0.5, "v(PH0)", 1e-11, 1e-9, "search_1")
    sample.run(15, 0.5, "v(PH0)", 1e-11, 1e-9, "search_2")
    print("runs:", [name for name, _ in ran])
    assert [name for name, _ in ran] == ["search_1_op", "search_1", "search_2_op", "search_2"]
    assert "v(vbg)=0.15" in ran[-1][1] and sorted(sample.starts) == [15, 23]


def test_a_failed_borrowed_start_finds_its_own(banded):
    sample, ran, failing = banded
    sample.run(23, 0.5, "v(PH0)", 1e-11, 1e-9, "search_1")
    failing.add("measure_400")
    waves = sample.run(15, 0.5, "v(PH0)", 1e-11, 1e-9, "measure_400")
    names = [name for name, _ in ran]
    print("runs:", names)
    assert names == ["search_1_op", "search_1", "measure_400", "measure_400_op", "measure_400"]
    assert "v(vbg)=0.23" in ran[2][1] and "v(vbg)=0.15" in ran[-1][1]
    assert waves == {"name": "measure_400.txt"}

    # A band that fails from its own start fails the run
    failing.add("measure_400_2")
    with pytest.raises(spice.SimulationError, match="timestep"):
        sample.run(15, 0.5, "v(PH0)", 1e-11, 1e-9, "measure_400_2")
    assert [name for name, _ in ran][-1] == "measure_400_2"


class OptionBench:
    netlist = BUFFER
    vdd = 1.14
    header = "header.spice"
    cells = "cells.spice"


def test_phases_decks_fill_their_templates(monkeypatch):
    print("run and operating decks from their templates")
    monkeypatch.setattr(bench.decks, "top_instances", lambda kinds: "* instances")
    monkeypatch.setattr(bench.decks, "phase_loads", lambda vdd: "* loads")
    names = ("@n.a[delvto]", "@n.b[delvto]")
    run = bench.oscillator_deck(OptionBench(), 23, 0.54, "v(PH0)", 1e-11, 2e-9, "search_1.txt", names, "* start")
    assert "tran 1e-11 2e-09 0 1e-11" in run and "wrdata search_1.txt v(PH0)" in run
    assert "print @n.a[delvto] @n.b[delvto]" in run and "* start" in run and ".ic v(N0)" in run
    operating = bench.operating_deck(OptionBench(), 23, 0.54, names)
    assert "\nop\n" in operating and ".ic " not in operating and decks.SOLVER_OPTIONS in operating
