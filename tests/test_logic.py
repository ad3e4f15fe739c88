"""Logic bench runner tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

FINISH = "benches/logic/pll_ctrl_tb.sv:1013: $finish called at 110930000000 (1fs)"


def run_text(*tail, fails=0):
    lines = ["suite main", "case 1 cold_start_n8, from 0.0 us", "  cold_start_n8 passed"]
    lines += [f"FAIL registers: check {k} at 3.00 us" for k in range(fails)]
    lines += ["bench ran 110.9 us", *tail]
    return "\n".join(lines) + "\n"


def test_summary_reads_both_counts():
    text = run_text("failures = 2", "cases = 17", FINISH, fails=2)
    found, errors = logic.summary(text, ("failures", "cases"))
    print(found)
    assert found == {"failures": 2, "cases": 17}
    assert errors == []


def test_summary_reads_the_reset_count():
    text = "reset test of pll_ctrl\nedge 1 after release: 0 unknown output bits\nunknown_outputs = 3\n"
    found, _ = logic.summary(text, ("unknown_outputs",))
    assert found == {"unknown_outputs": 3}


def test_summary_keeps_model_assertions():
    text = run_text("failures = 0", "cases = 1", FINISH).replace(
        "bench ran", "ERROR: model/loop_filter.sv:93: loop_filter: VCTRL 1.3 V outside the rails\nbench ran")
    _, errors = logic.summary(text, ("failures", "cases"))
    assert len(errors) == 1 and "VCTRL" in errors[0]


def test_summary_without_cases_fails():
    with pytest.raises(logic.BenchError, match="no summary line for cases"):
        logic.summary(run_text("failures = 0", FINISH), ("failures", "cases"))


def test_summary_of_an_empty_run_fails():
    with pytest.raises(logic.BenchError, match="no summary line"):
        logic.summary("", ("failures", "cases"))


@pytest.mark.parametrize("line", ["failures = two", "failures = 1.5", "failures: 0", "failures = -1"])
def test_garbled_summary_fails(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.summary(run_text(line, "cases = 17"), ("failures", "cases"))


def test_summary_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.summary(run_text("failures = 0", "failures = 0", "cases = 17"), ("failures", "cases"))


def test_fatal_fails():
    text = run_text("failures = 0", "cases = 17").replace(
        "bench ran", "FATAL: model/parameters.sv:71: model_params: cannot open the file\nbench ran")
    with pytest.raises(logic.BenchError, match="FATAL"):
        logic.summary(text, ("failures", "cases"))


@pytest.mark.parametrize("counted, printed", [(0, 1), (2, 1)])
def test_failure_count_must_match_fail_lines(counted, printed):
    text = run_text(f"failures = {counted}", "cases = 17", fails=printed)
    with pytest.raises(logic.BenchError, match="FAIL lines"):
        logic.summary(text, ("failures", "cases"))


def test_output_after_the_summary_fails():
    text = run_text("failures = 0", "cases = 17", "case 18 overrides, from 2369.8 us")
    with pytest.raises(logic.BenchError, match="follows the summary"):
        logic.summary(text, ("failures", "cases"))


def test_typical_gain_is_read():
    text = "case 2 cold_start_n12\ntypical pump code 7, gain count 106\ncase 3 registers\n"
    assert logic.typical_gain(text) == (7, 106)


def test_missing_typical_gain_fails():
    with pytest.raises(logic.BenchError, match="no typical"):
        logic.typical_gain("case 2 cold_start_n12\ntypical pump code 7\n")


def small_set(levels, freq):
    return {"vdd": 1.2, "vctrl_levels": levels, "bands": [{"vreg": 0.8, "freq": list(freq)}]}


def test_scaled_gain_keeps_the_middle_and_scales_the_slope():
    scaled = logic.scaled_gain(small_set([0.3, 0.6, 0.9], [700e6, 600e6, 500e6]), 0.6)
    assert scaled["bands"][0]["freq"] == pytest.approx([660e6, 600e6, 540e6])


def test_scaled_gain_steepens():
    scaled = logic.scaled_gain(small_set([0.3, 0.6, 0.9], [700e6, 600e6, 500e6]), 1.6)
    assert scaled["bands"][0]["freq"] == pytest.approx([760e6, 600e6, 440e6])


@pytest.mark.parametrize("levels, freq, kept", [
    ([0.3, 0.55, 0.7, 0.9], [700e6, 620e6, 560e6, 480e6], 1),
    ([0.3, 0.5, 0.65, 0.9], [700e6, 640e6, 580e6, 480e6], 2),
])
def test_scaled_gain_pivots_on_the_level_nearest_mid_supply(levels, freq, kept):
    scaled = logic.scaled_gain(small_set(levels, freq), 0.5)["bands"][0]["freq"]
    assert scaled[kept] == pytest.approx(freq[kept])
    for k, value in enumerate(scaled):
        assert value - freq[kept] == pytest.approx(0.5 * (freq[k] - freq[kept]))


def test_scaled_gain_leaves_its_input_alone():
    original = small_set([0.3, 0.6, 0.9], [700e6, 600e6, 500e6])
    logic.scaled_gain(original, 1.6)
    assert original["bands"][0]["freq"] == [700e6, 600e6, 500e6]


def test_scaled_gain_rejects_a_zero_scale():
    with pytest.raises(logic.BenchError, match="not positive"):
        logic.scaled_gain(small_set([0.3, 0.6, 0.9], [700e6, 600e6, 500e6]), 0.0)


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError, match="iverilog is not installed"):
        logic.tool("iverilog")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing source"):
        logic.compile_bench("top", [tmp_path / "absent.sv"], tmp_path / "top.vvp")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog broken failed"):
        logic.compile_bench("broken", [source], tmp_path / "broken.vvp")


def test_fatal_run_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops; initial begin $display(\"cases = 1\"); $fatal(1, \"stop\"); end endmodule\n")
    logic.compile_bench("stops", [source], tmp_path / "stops.vvp")
    with pytest.raises(logic.BenchError, match="vvp stops failed"):
        logic.run_bench(tmp_path / "stops.vvp", "stops", [], tmp_path)


def test_run_returns_its_output(tmp_path):
    source = tmp_path / "counts.sv"
    source.write_text("module counts; initial begin $display(\"failures = 0\"); $display(\"cases = 2\"); "
                      "$finish; end endmodule\n")
    logic.compile_bench("counts", [source], tmp_path / "counts.vvp")
    text = logic.run_bench(tmp_path / "counts.vvp", "counts", [], tmp_path)
    found, _ = logic.summary(text, ("failures", "cases"))
    assert found == {"failures": 0, "cases": 2}
