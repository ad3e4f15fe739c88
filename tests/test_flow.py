"""Flow report reading tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError


def case(name):
    return (CASES / name).read_text()


# detailed routing

def test_route_reads_the_last_count():
    assert flow_run.route_violations(case("flow_route.log"), case("flow_drc.rpt")) == 2


def test_route_clean_run_with_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_run.route_violations(log, "") == 0


def test_route_log_and_report_must_agree():
    with pytest.raises(ReportError):
        flow_run.route_violations(case("flow_route.log"), "")


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        flow_run.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# antennas

def test_antenna_count():
    assert flow_run.antenna_violations(case("flow_timing_slow.log")) == 0
    assert flow_run.antenna_violations(case("flow_timing_late.log")) == 3


def test_antenna_line_missing_or_twice_fails():
    with pytest.raises(ReportError):
        flow_run.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")
    with pytest.raises(ReportError):
        flow_run.antenna_violations(case("flow_timing_slow.log") * 2)


# slacks

def test_slacks_known_answer():
    assert flow_run.worst_slacks(case("flow_timing_slow.log")) == (0.8051, 0.1849)


def test_negative_slacks_stay_negative():
    setup, hold = flow_run.worst_slacks(case("flow_timing_late.log"))
    assert setup == pytest.approx(-0.231)
    assert hold == pytest.approx(-0.042)


def test_worst_corner_in_both_orders():
    first = {"slow": (0.8051, 0.1849), "fast": (6.0542, 0.1304)}
    second = {"slow": (6.0542, 0.1304), "fast": (0.8051, 0.1849)}
    assert flow_run.worst_of_corners(first) == ((0.8051, "slow"), (0.1304, "fast"))
    assert flow_run.worst_of_corners(second) == ((0.8051, "fast"), (0.1304, "slow"))
    negative = {"slow": (-0.231, 0.1849), "fast": (0.4, -0.042)}
    assert flow_run.worst_of_corners(negative) == ((-0.231, "slow"), (-0.042, "fast"))


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_run.worst_of_corners({})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.8051\n",
    "worst slack min 0.1849\n",
    "worst slack max 0.8051\nworst slack max 0.7\nworst slack min 0.1849\n",
    "worst slack max INF\nworst slack min 0.1849\n",
    "worst slack max 1e+30\nworst slack min 0.1849\n",
    "worst slack max 0.8O51\nworst slack min 0.1849\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ReportError):
        flow_run.worst_slacks(text)


# size

def test_design_size():
    assert flow_run.design_size(case("flow_timing_slow.log")) == (2399, 61090.8)
    with pytest.raises(ReportError):
        flow_run.design_size("cell count 2399\n")


# whole script

def test_missing_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run.py", "--work", str(tmp_path), "--reuse"])
    assert flow_run.main() == 1
    assert "flow failed" in capsys.readouterr().out


# flow call

def test_flow_make_runs_without_a_callers_job_server(tmp_path, monkeypatch):
    print("the flow's make under a calling make -j2, and a failing flow")
    monkeypatch.setattr(flow_run, "FLOW_HOME", tmp_path)
    (tmp_path / "Makefile").write_text("finish:\n")
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=fifo:/tmp/nofifo")
    monkeypatch.setenv("MFLAGS", "-j2")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("FLOW_KEPT", "yes")
    seen = []

    class Done:
        returncode = 0

    def run(command, env=None, **options):
        seen.append(env)
        return Done()

    monkeypatch.setattr(flow_run.subprocess, "run", run)
    flow_run.run_flow(tmp_path)
    (env,) = seen
    assert env is not None and env["FLOW_KEPT"] == "yes"
    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL"} & set(env)
    Done.returncode = 2
    with pytest.raises(ReportError, match="status 2"):
        flow_run.run_flow(tmp_path)
