"""Crossing record tests."""

import sys
from pathlib import Path

import pytest

# Put the repository on the path so that a bare `pytest` run finds strobe
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import crossings  # noqa: E402
from strobe.crossings import RecordError  # noqa: E402

COMMAND = "signoff sim runs/crossings.toml {bench} --corner slow --at temp=-40 -j 1"


def record_text(tmp_path, bench, lines, status=0, crossing="slow-cold", signoff=("Not a sign-off.",)):
    path = tmp_path / crossings.record_name(bench, crossing)
    crossings.write_record(path, COMMAND.format(bench=bench), "abc1234", bench, crossing, status, 12.5,
                           "\n".join(lines), list(signoff))
    return path.read_text()


def parsed(tmp_path, bench, lines, **options):
    crossing = options.get("crossing", "slow-cold")
    return crossings.parse_record(record_text(tmp_path, bench, lines, **options), bench, crossing)


def buffer_lines(duties, failures=0):
    lines = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000"]
    for index, duty in enumerate(duties):
        lines.append(f"buffer{index % 2 * 4} s vreg_mv=500 f_hz=4e8 delay_rise_ps = 40.5")
        lines.append(f"buffer{index % 2 * 4} s vreg_mv=500 f_hz=4e8 delay_fall_ps = 44.0")
        lines.append(f"buffer{index % 2 * 4} s vreg_mv=500 f_hz=4e8 duty_pct = {duty}")
    lines.append(f"measure_failures = {failures}")
    return lines


def ring_lines(vreg=0.82, found=600.4, spacing=1.1):
    return [f"vreg_600mhz_v = {vreg}", f"freq_at_vreg_600_mhz = {found}", f"spacing_error_ps = {spacing}",
            "i_vreg_ma = 1.9", "vctrl_cin_ff = 150.2"]


def pfd_lines(gain=1.0, flip=1.0):
    lines = []
    for offset in (-100, -10, -1, 0, 1, 10, 100):
        lines.append(f"pfd_diff_ps_at_{offset} = {flip * gain * offset}")
    lines += ["pfd_min_up_ps = 520", "pfd_reset_delay_ps = 310", "pfd_measure_failures = 0"]
    return lines


# record format

def test_record_keeps_figures_and_drops_simulator_noise(tmp_path):
    record = parsed(tmp_path, "buffer_duty", buffer_lines([50.2, 49.5]))
    assert record.status == 0
    assert record.cpu_seconds == pytest.approx(12.5)
    assert record.figures["measure_failures"] == [0.0]
    assert not any(name.startswith("Doing") for name in record.figures)
    assert crossings.command_of(record) == COMMAND.format(bench="buffer_duty")
    assert crossings.commit_of(record) == "abc1234"
    assert crossings.corner_vdd(record) == pytest.approx(1.14)


def test_garbled_line_fails(tmp_path):
    text = record_text(tmp_path, "ring_phase", ring_lines())
    garbled = text.replace("spacing_error_ps = 1.1", "spacing_error_ps 1.1")
    with pytest.raises(RecordError, match="unparsed"):
        crossings.parse_record(garbled, "ring_phase", "slow-cold")


def test_cut_record_fails(tmp_path):
    text = record_text(tmp_path, "ring_phase", ring_lines())
    with pytest.raises(RecordError, match="cut short"):
        crossings.parse_record(text.split("## signoff")[0], "ring_phase", "slow-cold")
    with pytest.raises(RecordError, match="header"):
        crossings.parse_record(text.split("\n", 1)[1], "ring_phase", "slow-cold")


def test_missing_figure_fails(tmp_path):
    record = parsed(tmp_path, "ring_phase", ring_lines()[1:])
    with pytest.raises(RecordError, match="vreg_600mhz_v"):
        crossings.verdict(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="missing record"):
        crossings.read_records(tmp_path, benches=["ring_phase"], crossings=["slow-cold"])


# verdicts with known answers

def test_ring_verdicts(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "ring_phase", ring_lines()))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "ring_phase", ring_lines(spacing=6.2)))[1] == \
        "misses spacing_error_ps"

    # 1.14 V less 0.15 V leaves 0.99 V of VREG
    assert crossings.verdict(parsed(tmp_path, "ring_phase", ring_lines(vreg=0.98)))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "ring_phase", ring_lines(vreg=1.0)))[1] == "misses vreg_600mhz_v"
    assert crossings.verdict(parsed(tmp_path, "ring_phase", ring_lines(found=300.2)))[1] == \
        "misses freq_at_vreg_600_mhz"


@pytest.mark.parametrize("duties", [[50.3, 48.7], [48.7, 50.3], [51.3, 49.9], [49.9, 51.3]])
def test_buffer_worst_duty_either_order(tmp_path, duties):
    checks, words = crossings.verdict(parsed(tmp_path, "buffer_duty", buffer_lines(duties)))
    assert words == "misses duty_pct"
    assert checks[0].value.startswith(f"{min(duties):.2f} to {max(duties):.2f}")


def test_buffer_within_budget(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "buffer_duty", buffer_lines([50.9, 49.1])))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "buffer_duty", buffer_lines([50.9], failures=1)))[1] == \
        "misses measure_failures"


def regulator_lines(error_code=None, error_mv=0.0, lowest=0.5062):
    lines = []
    for code in range(32):
        target = 0.446 * 1.0218 ** code * 1.14
        error = error_mv if code == error_code else 0.3
        lines += [f"vreg_code{code} = {lowest if code == 0 else target}", f"target_code{code} = {target}",
                  f"error_mv_code{code} = {error}", f"bias_ua_code{code} = 101"]
    return lines


def test_regulator_half_step(tmp_path):
    # half a code step is 5.5 mV at code 0 and 10.7 mV at code 31
    assert crossings.verdict(parsed(tmp_path, "regulator_static", regulator_lines(31, -10.0)))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "regulator_static", regulator_lines(0, -10.0)))[1] == \
        "misses error_mv"
    assert crossings.verdict(parsed(tmp_path, "regulator_static", regulator_lines(lowest=0.494)))[1] == \
        "misses vreg_code0"


def test_regulator_missing_code_fails(tmp_path):
    lines = [line for line in regulator_lines() if not line.startswith("error_mv_code17 ")]
    with pytest.raises(RecordError, match="31 codes"):
        crossings.verdict(parsed(tmp_path, "regulator_static", lines))


def test_pfd_sign_and_dead_zone(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "pfd_transfer", pfd_lines()))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "pfd_transfer", pfd_lines(flip=-1)))[1] == "misses pfd_diff_ps"
    assert crossings.verdict(parsed(tmp_path, "pfd_transfer", pfd_lines(gain=0.4)))[1] == "misses pfd_diff_ps"


def pump_lines(code7=49.9e-6, step=1.125, leakage=80e-12):
    return [f"up_amps_at_mid_code7 = {code7}", f"down_amps_at_mid_code7 = {code7 * 0.99}",
            f"worst_step_ratio_from_50ua = {step}", f"leakage_amps_worst_updown0 = {-leakage}",
            "leakage_amps_worst_updown1 = 1e-12", "worst_mismatch_pct = 1.3"]


def test_pump_range_step_and_leakage(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "charge_pump_dc", pump_lines()))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "charge_pump_dc", pump_lines(code7=25e-6)))[1] == \
        "misses up/down_amps_at_mid_code7"
    assert crossings.verdict(parsed(tmp_path, "charge_pump_dc", pump_lines(code7=100e-6)))[1] == \
        "misses up/down_amps_at_mid_code7"
    assert crossings.verdict(parsed(tmp_path, "charge_pump_dc", pump_lines(step=1.25)))[1] == \
        "misses worst_step_ratio_from_50ua"
    assert crossings.verdict(parsed(tmp_path, "charge_pump_dc", pump_lines(leakage=2e-9)))[1] == \
        "misses leakage_amps_worst"


def test_filter_third_pole(tmp_path):
    lines = ["r1_ohms = 12600", "zero_hz = 5.1e5", "pole2_hz = 2.3e7", "pole3_hz = {}"]
    assert crossings.verdict(parsed(tmp_path, "loop_filter_ac", [*lines[:3], lines[3].format(4.5e7)]))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "loop_filter_ac", [*lines[:3], lines[3].format(2.2e7)]))[1] == \
        "misses pole3_hz"


def divider_lines(miscount_at=None):
    lines = []
    for n in range(8, 13):
        lines.append(f"n_measured_{n} = {n + (1 if n == miscount_at else 0)}")
        lines.append(f"n_measured_at_800mhz_{n} = {n}")
    return lines + ["clk_to_fb_ps_12 = 530", "divider_measure_failures = 0"]


def test_divider_counts(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "divider_count", divider_lines()))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "divider_count", divider_lines(11)))[1] == "misses n_measured"
    with pytest.raises(RecordError, match="N ="):
        crossings.verdict(parsed(tmp_path, "divider_count", divider_lines()[2:]))


def window_lines(late=991, early=994, failures=0):
    return [f"window_late_ps = {late}", f"window_early_ps = {early}", "delay_ps = 1897", "zero_offset_ok = 1",
            "rstb_clears = 1", f"failures = {failures}"]


def test_window_width(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "lock_window", window_lines()))[1] == "works"
    assert crossings.verdict(parsed(tmp_path, "lock_window", window_lines(late=400)))[1] == \
        "misses window_late/early_ps"
    assert crossings.verdict(parsed(tmp_path, "lock_window", window_lines(early=2000)))[1] == \
        "misses window_late/early_ps"


def test_stopped_run(tmp_path):
    signoff = ["ring_phase slow temp=-40.0: ngspice: Error: Transient op failed, timestep too small and 4 more; "
               "see run.log"]
    record = parsed(tmp_path, "ring_phase", ["error = no oscillation at vreg 0.75"], status=1, signoff=signoff)
    checks, words = crossings.verdict(record)
    assert checks == []
    assert words == "stopped: ngspice: Error: Transient op failed, timestep too small"


def need_lines(cycles=(12.04, 8.02, 12.03), failures=0):
    return [f"fb_cycles_ground_n12 = {cycles[0]}", f"fb_cycles_ground_n8 = {cycles[1]}",
            f"fb_cycles_gain_n12 = {cycles[2]}", f"divider_need_failures = {failures}", "divider_need_mhz = 928.6",
            "band_n12 = 17"]


def test_divider_need_miscount_and_stop(tmp_path):
    assert crossings.verdict(parsed(tmp_path, "divider_need", need_lines()))[1] == "works"
    record = parsed(tmp_path, "divider_need", need_lines((13.02, 8.02, 12.03), 1), status=1)
    assert crossings.verdict(record)[1] == "misses fb_cycles, divider_need_failures (exit status 1)"
    signoff = ["divider_need slow temp=-40.0: ngspice: Error: Transient op failed, timestep too small, Error: The "
               "operating point could not be simulated successfully. and 10 more; see run.log"]
    record = parsed(tmp_path, "divider_need", need_lines((0, 0, 0), 3), status=1, signoff=signoff)
    checks, words = crossings.verdict(record)
    assert words == "stopped: ngspice: Error: Transient op failed, timestep too small"
    assert checks[0].ok is False


def test_table_compares_with_typical(tmp_path):
    records = {
        ("lock_window", "typical"): parsed(tmp_path, "lock_window", window_lines(), crossing="typical"),
        ("lock_window", "slow-cold"): parsed(tmp_path, "lock_window", window_lines(late=450)),
    }
    rows, stopped = crossings.table(records)
    assert stopped == 0
    assert len(rows) == 3
    assert "450 / 994 ps" in rows[2] and "991 / 994 ps" in rows[2]
    assert rows[2].endswith("| misses window_late/early_ps |")
