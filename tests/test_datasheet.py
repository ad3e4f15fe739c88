"""Datasheet tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = ROOT / "signoff" / "pll.limits.toml"


def case(name):
    return (CASES / name).read_text()


def joined(table_text=None, values_text=None, partial=True):
    specs, _ = datasheet.read_limits(LIMITS)
    table = datasheet.read_table(table_text or case("table.md"))
    values = datasheet.read_values(values_text or case("values.csv"))
    return {row["spec"]["name"]: row for row in datasheet.join_rows("pll", specs, table, values, partial)}


# Run files


def test_table_rows_in_order():
    print("table.md with four rows")
    rows = datasheet.read_table(case("table.md"))
    assert [row["Where"] for row in rows] == ["slow", "fast", "typical", "typical"]
    assert rows[0]["Limit"] == "1 to 4" and rows[0]["Status"] == "met" and rows[3]["Unit"] == ""


def test_values_keep_two_corners_apart():
    print("values.csv with loop_bandwidth at three corners")
    values = datasheet.read_values(case("values.csv"))
    assert [value for value, _, _ in values["loop_bandwidth"]["typical"]] == [1.7, 1.9]
    assert [value for value, _, _ in values["loop_bandwidth"]["slow"]] == [1.21, 1.5]
    assert [value for value, _, _ in values["phase_margin"]["fast"]] == [58.9]
    assert [value for value, _, _ in values["phase_margin"]["slow"]] == [61.2]


@pytest.mark.parametrize("line", ["| Phase margin at every N (model) | at least 50 | 58.9 | deg | fast |",
                                  "Phase margin at every N (model) | at least 50 | 58.9 | deg | fast | 1 | 2 | met |",
                                  "| Phase margin at every N (model) | at least 50 | 58.9 | deg | fast | 1 | 2 | |"])
def test_table_refuses_a_garbled_line(line):
    print(f"table.md with '{line}'")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_table(case("table.md") + line + "\n")


def test_table_refuses_other_columns():
    print("table.md without its Status column")
    text = case("table.md").replace(" Status |", "").replace("|---|---|---|---|---|---|---|---|",
                                                               "|---|---|---|---|---|---|---|")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_table(text)


@pytest.mark.parametrize("line", ["phase_margin,fast,fifty,deg,configured", "phase_margin,fast,50", ",fast,50,deg,x"])
def test_values_refuse_a_garbled_line(line):
    print(f"values.csv with '{line}'")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(case("values.csv") + line + "\n")


def test_values_refuse_another_header():
    print("values.csv with its header renamed")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(case("values.csv").replace("row,where", "name,where", 1))


# Joining the run to the limits


def test_rows_join_the_limits():
    print("four rows of the run joined to the limits")
    rows = joined()
    assert rows["loop_bandwidth"]["line"]["Worst"] == "1.21"
    assert sorted(rows["loop_bandwidth"]["figures"]) == ["fast", "slow", "typical"]
    assert rows["jitter"]["line"] is None


def test_a_row_missing_from_the_values_fails():
    print("table.md row without figures")
    text = "\n".join(line for line in case("values.csv").splitlines() if not line.startswith("power,"))
    with pytest.raises(datasheet.DatasheetError, match="power has no figures"):
        joined(values_text=text)


def test_a_row_not_measured_joins_without_figures():
    print("table.md row that the run could not measure, without figures")
    table = case("table.md") + ("| Worst phase-spacing error at 600 MHz, untrimmed, over mismatch (extracted ring, "
                                "schematic buffers) | at most 7 |  | ps |  |  |  | not measured |\n")
    rows = joined(table_text=table)
    assert rows["phase_spacing"]["figures"] == {}
    specs, corners = datasheet.read_limits(LIMITS)
    lines, _ = datasheet.spec_rows("pll", [rows["phase_spacing"]], corners, {}, "pll run")
    assert lines[2:] == ["| phase_spacing | | | at most 7 ps | not measured | extracted | pll run |"]


def test_a_measured_row_without_figures_still_fails():
    print("table.md row that claims a verdict but has no figures")
    table = case("table.md") + ("| Worst phase-spacing error at 600 MHz, untrimmed, over mismatch (extracted ring, "
                                "schematic buffers) | at most 7 | 9 | ps | slow | 9 | 9 | missed |\n")
    with pytest.raises(datasheet.DatasheetError, match="phase_spacing has no figures"):
        joined(table_text=table)


def test_a_row_missing_from_the_table_fails():
    print("figures without a table.md row")
    text = "\n".join(line for line in case("table.md").splitlines() if "Supply power" not in line)
    with pytest.raises(datasheet.DatasheetError, match="power has figures but no table line"):
        joined(table_text=text)


def test_a_whole_run_needs_every_row():
    print("run lacking rows, read as a whole run")
    with pytest.raises(datasheet.DatasheetError, match="lacks rows"):
        joined(partial=False)


def test_an_unknown_row_fails():
    print("table.md row that the limits do not hold")
    text = case("table.md") + "| Something else | at most 1 | 0 |  | typical | 0 | 0 | met |\n"
    with pytest.raises(datasheet.DatasheetError, match="not a row of the limits"):
        joined(table_text=text)


# Document pieces


def test_specification_lines_per_corner():
    print("specification table from the four rows")
    specs, corners = datasheet.read_limits(LIMITS)
    rows = datasheet.join_rows("pll", specs, datasheet.read_table(case("table.md")),
                               datasheet.read_values(case("values.csv")), True)
    pending = datasheet.read_pending(case("pending"))
    lines, reasons = datasheet.spec_rows("pll", rows, corners, pending, "pll run")
    bandwidth = [line for line in lines if line.startswith("| loop_bandwidth |")]
    assert bandwidth == [
        "| loop_bandwidth | typical | 1.7 to 1.9 MHz (2 values) | 1 to 4 MHz | met | model | pll run |",
        "| loop_bandwidth | slow (worst) | 1.21 to 1.5 MHz (2 values) | 1 to 4 MHz | met | model | pll run |",
        "| loop_bandwidth | fast | 2.46 MHz | 1 to 4 MHz | met | model | pll run |",
    ]
    assert "| power | typical (worst) | 3.5 mW | at most 20 mW | met (pending) | extracted | pll run |" in lines
    assert "| jitter_stretch (stretch) | | | at most 11 ps | not in this run | estimate | |" in lines
    assert reasons == ["- power: a made-up reason for the test"]


def test_sources_follow_the_bench_map():
    print("source of the lock, agreement, jitter and range rows")
    specs = {spec["name"]: spec for spec in datasheet.read_limits(LIMITS)[0]}
    assert datasheet.source_of(specs["lock"]) == "schematic"
    assert datasheet.source_of(specs["model_agreement"]) == "model and extracted"
    assert datasheet.source_of(specs["jitter"]) == "estimate"
    assert datasheet.source_of(specs["range_low"]) == "extracted"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of({"figure": "unknown.x"})


def test_pending_needs_a_reason():
    print("pending row without its reason")
    with pytest.raises(datasheet.DatasheetError, match="reason"):
        datasheet.read_pending("datasheet\n")


def test_pins_fold_the_buses():
    print("pins of the committed top level")
    lines = datasheet.pins((ROOT / "circuits" / "pll.sp").read_text())
    assert "| B0..B4 | in | Band code from pll_ctrl, sets VREG |" in lines
    assert "| PH0..PH7 | out | Phase outputs, PHk at 45°·k |" in lines
    assert "| EN_REG | in | Regulator enable |" in lines and "| PSEL0..PSEL1 | in |" in " ".join(lines)


def test_registers_from_the_rtl():
    print("register table of the committed logic")
    lines = datasheet.registers((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    status = next(line for line in lines if "STATUS" in line)
    assert "bad_write [4], lost_lock [3], calibration_fail [2], calibration_done [1], lock [0]" in status
    assert "| 1 | DIVIDE | N [7:0] |" in next(line for line in lines if "DIVIDE" in line)
    assert "N = 12" in next(line for line in lines if "DIVIDE" in line)


def test_registers_refuse_an_unread_field():
    print("read multiplexer with a field the generator does not know")
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text().replace("{3'b000, band}", "{3'b000, band_mystery}")
    with pytest.raises(datasheet.DatasheetError, match="unread field"):
        datasheet.registers(text)


def test_start_up_sums_the_steps():
    print("start-up time from the RTL's constants")
    parameters = datasheet.rtl_parameters((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    lines, least, most = datasheet.start_up(parameters)
    cycles = 500 + 5 * (400 + 128) + 400 + 1024 + 100 + 1024 + 100 + 96
    assert least == pytest.approx(cycles * 0.02)
    assert most == pytest.approx((cycles + 400 + 128) * 0.02)
    assert "| Band search | 2640 to 3168 | 52.80 to 63.36 µs |" in next(line for line in lines if "Band search" in line)


def test_device_area_of_a_small_block():
    print("device area of two capacitors and a transistor")
    text = ("* test block\n"
            "XC1 a VSS cap_cmim w=10u l=10u $ 0.15 pF\n"
            "XC2 a VSS cap_cmim w=5u l=4u\n"
            "XM1 a b VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 ; driver\n"
            "Xgate a b VDD VSS sg13g2_inv_1\n")
    assert datasheet.device_area(text) == pytest.approx(100 + 20 + 1)


def test_drift_record_figures():
    print("drift record with and without its model ramp")
    text = "# written by make drift at commit abc\n## model ramp\ncalibrated_band = 11\ncalibrated_vctrl_v = 0.61\n" \
           "frequency_change_pct = -21.05\nfine_range_slower_pct = 11.2\nfine_range_faster_pct = 13.6\n" \
           "final_vctrl_v = 0.272\nlock_held = 1\n"
    figures, header = datasheet.drift_figures(text)
    assert figures["frequency_change_pct"] == -21.05 and header == ["written by make drift at commit abc"]
    with pytest.raises(datasheet.DatasheetError, match="lacks lock_held"):
        datasheet.drift_figures(text.replace("lock_held = 1\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no model ramp"):
        datasheet.drift_figures(text.replace("## model ramp", ""))


def test_instances_of_the_top_level():
    print("instances of the committed top level")
    counts = datasheet.instances((ROOT / "circuits" / "pll.sp").read_text())
    assert counts["buffer"] == 8 and counts["ring"] == 1 and counts["regulator"] == 1


def test_bench_figures_per_corner(tmp_path):
    print("cold-start lock times from two model bench logs")
    for where, text in (("typical", "n8_lock_us = 95.2\nn12_lock_us = 102.5\nrelock_us = 2.1\n"),
                        ("fast_temp_125", "n8_lock_us = 90\n")):
        folder = tmp_path / "spec" / "model" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    found = datasheet.bench_figures(tmp_path, "model", r"n\d+_lock_us")
    assert [value for value, _, _ in found["typical"]] == [95.2, 102.5]
    assert [value for value, _, _ in found["fast temp=125"]] == [90]


def test_verdict_drops_the_netlist_label():
    print("verdicts with and without signoff's netlist label")
    assert datasheet.verdict_of("met on the schematic") == "met"
    assert datasheet.verdict_of("failed on the schematic") == "failed"
    assert datasheet.verdict_of("met") == "met"


def jitter_log(rms_400, rms_600, worst):
    lines = []
    for mhz, rms, band, code in ((600, rms_600, 25, 5), (400, rms_400, 17, 4)):
        lines += [f"band_{mhz} = {band}", f"icp_code_{mhz} = {code}", f"regulator_{mhz}_ps = {rms * 0.8:g}",
                  f"ring_{mhz}_ps = {rms * 0.4:g}", f"filter_{mhz}_ps = 2.0", f"pump_{mhz}_ps = 1.2",
                  f"divider_pfd_{mhz}_ps = 0.25", f"rms_{mhz}_ps = {rms:g}"]
    lines += [f"rms_ps = {max(rms_400, rms_600):g}", f"worst_mhz = {worst}"]
    return "\n".join(lines) + "\n"


def write_jitter_run(tmp_path, text):
    folder = tmp_path / "spec" / "jitter" / "slow"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


@pytest.mark.parametrize("rms_400, rms_600, worst", [(10.61, 7.15, 400), (7.15, 10.61, 600)])
def test_jitter_table_marks_the_worse_output(tmp_path, rms_400, rms_600, worst):
    print(f"jitter log with {rms_400} ps at 400 MHz and {rms_600} ps at 600 MHz")
    lines = datasheet.jitter_by_output(write_jitter_run(tmp_path, jitter_log(rms_400, rms_600, worst)))
    rows = [line for line in lines if line.startswith("| slow |")]
    assert len(rows) == 2
    at_400, at_600 = rows
    assert at_400.startswith("| slow | 400 MHz" + (" (worse)" if worst == 400 else " |"))
    assert at_600.startswith("| slow | 600 MHz" + (" (worse)" if worst == 600 else " |"))
    assert f"| 17 | 4 | {rms_400:.2f} ps | {rms_400 * 0.8:.2f} ps | {rms_400 * 0.4:.2f} ps |" in at_400
    assert f"| 25 | 5 | {rms_600:.2f} ps | {rms_600 * 0.8:.2f} ps | {rms_600 * 0.4:.2f} ps |" in at_600


@pytest.mark.parametrize("broken", ["rms_400_ps = 10.61\n", "worst_mhz = 400\n", "regulator_600_ps"])
def test_jitter_table_refuses_a_missing_figure(tmp_path, broken):
    print(f"jitter log without '{broken.strip()}'")
    text = "\n".join(line for line in jitter_log(10.61, 7.15, 400).splitlines() if not line.startswith(broken.strip()))
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.jitter_by_output(write_jitter_run(tmp_path, text + "\n"))


def test_jitter_table_refuses_a_garbled_figure(tmp_path):
    print("jitter log with a worse output that is not a bench frequency, and one with a word for a number")
    with pytest.raises(datasheet.DatasheetError, match="worse output"):
        datasheet.jitter_by_output(write_jitter_run(tmp_path / "a", jitter_log(10.61, 7.15, 500)))
    text = jitter_log(10.61, 7.15, 400).replace("rms_400_ps = 10.61", "rms_400_ps = ten")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.jitter_by_output(write_jitter_run(tmp_path / "b", text))


def test_jitter_table_needs_the_bench_in_a_whole_run(tmp_path):
    print("run without a jitter bench log, whole and partial")
    with pytest.raises(datasheet.DatasheetError, match="no jitter bench log"):
        datasheet.jitter_by_output(tmp_path)
    assert datasheet.jitter_by_output(tmp_path, partial=True)[-1] == "The jitter bench is not in this run."
