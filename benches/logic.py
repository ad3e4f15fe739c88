#!/usr/bin/env python3
"""Logic bench"""

import argparse
import copy
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from strobe import model  # noqa: E402

RTL = ROOT / "rtl" / "pll_ctrl.sv"
CLOSED_BENCH = ROOT / "benches" / "logic" / "pll_ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.params"
GAIN_SCALES = {"weak_gain": 0.6, "strong_gain": 1.6}
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 600

SUMMARY_LINE = re.compile(r"^(failures|cases|unknown_outputs) = (\d+)$")
SUMMARY_START = re.compile(r"^(failures|cases|unknown_outputs)\b")
TYPICAL_LINE = re.compile(r"^typical pump code (\d+), gain count (\d+)$")
FINISH_LINE = re.compile(r"\$finish called at")
NOISE_LINE = re.compile(r"sorry: constant selects in always_\* processes")


class BenchError(RuntimeError):
    pass


def summary(text, names):
    """Counts printed at the end of a run, each once, checked against its FAIL lines."""
    found = {}
    model_errors = []
    fail_lines = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("FATAL"):
            raise BenchError(f"line {number}: {line}")
        if SUMMARY_START.match(line):
            match = SUMMARY_LINE.match(line)
            if not match:
                raise BenchError(f"line {number}: garbled summary line '{line}'")
            if match.group(1) in found:
                raise BenchError(f"line {number}: {match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
            continue
        if found and line and not FINISH_LINE.search(line):
            raise BenchError(f"line {number}: '{line}' follows the summary")
        if line.startswith("FAIL "):
            fail_lines += 1
        if line.startswith("ERROR:"):
            model_errors.append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no summary line for " + ", ".join(missing))
    extra = sorted(set(found) - set(names))
    if extra:
        raise BenchError("unexpected summary line for " + ", ".join(extra))
    if "failures" in found and found["failures"] != fail_lines:
        raise BenchError(f"{found['failures']} failures counted but {fail_lines} FAIL lines printed")
    return found, model_errors


def typical_gain(text):
    """Pump code and gain count of the main suite's cold start at N = 12."""
    for line in text.splitlines():
        match = TYPICAL_LINE.match(line.strip())
        if match:
            return int(match.group(1)), int(match.group(2))
    raise BenchError("the main suite printed no typical pump code and gain count")


def scaled_gain(parameters, scale):
    """A parameter set whose tuning curves are scale times as steep about the mid-window level."""
    if scale <= 0:
        raise BenchError(f"gain scale {scale} is not positive")
    levels = parameters["vctrl_levels"]
    middle = min(range(len(levels)), key=lambda i: abs(levels[i] - parameters["vdd"] / 2))
    scaled = copy.deepcopy(parameters)
    for band in scaled["bands"]:
        centre = band["freq"][middle]
        band["freq"] = [centre + scale * (f - centre) for f in band["freq"]]
    return scaled


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def model_sources():
    sources = sorted((ROOT / "model").glob("*.sv"))
    if not sources:
        raise BenchError("no model sources under model/")
    return sources


def compile_bench(top, sources, output):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(output)] + [str(s) for s in sources]
    print(f"compiling {top}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog {top} timed out after {COMPILE_TIMEOUT_S} s") from None
    lines = (result.stdout + result.stderr).splitlines()
    shown = [line for line in lines if not NOISE_LINE.search(line)]
    if result.returncode != 0:
        raise BenchError(f"iverilog {top} failed (exit {result.returncode}):\n" + "\n".join(shown[-20:]))
    for line in shown:
        print(f"  iverilog: {line}", flush=True)


def run_bench(image, name, plusargs, run_dir):
    command = [tool("vvp"), "-n", str(image)] + plusargs
    print(f"running {name}", flush=True)
    started = time.time()
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp {name} timed out after {RUN_TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (Path(run_dir) / f"{name}.log").write_text(text)
    # Echo the run, leaving its summary lines to the totals
    for line in text.splitlines():
        if not SUMMARY_LINE.match(line.strip()):
            print(f"  {name}: {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp {name} failed (exit {result.returncode})")
    print(f"  {name} took {time.time() - started:.1f} s", flush=True)
    return text


def parse_arguments():
    parser = argparse.ArgumentParser(description="logic bench around the model, and the reset test")
    parser.add_argument("--run-dir", help="folder for the runs (default $SIGNOFF_DIR)")
    parser.add_argument("--parameters", default=str(PARAMETERS), help="model parameter file")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    run_dir = arguments.run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise BenchError("SIGNOFF_DIR is not set; run through signoff or give --run-dir")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    parameters_path = Path(arguments.parameters).resolve()
    parameters = model.read_parameters(parameters_path)
    print(f"logic bench in {run_dir}, model parameters of the {parameters['corner']} corner "
          f"from {parameters_path.name}", flush=True)

    # Compile both benches
    closed_image = run_dir / "pll_ctrl_tb.vvp"
    reset_image = run_dir / "reset_tb.vvp"
    compile_bench("pll_ctrl_tb", [RTL, *model_sources(), CLOSED_BENCH], closed_image)
    compile_bench("reset_tb", [RTL, RESET_BENCH], reset_image)

    # Run the main suite on the given parameters
    failures = 0
    cases = 0
    text = run_bench(closed_image, "main", [f"+model_params={parameters_path}", "+suite=main"], run_dir)
    found, errors = summary(text, ("failures", "cases"))
    print(f"  main: {found['failures']} failures in {found['cases']} cases", flush=True)
    failures += found["failures"] + len(errors)
    cases += found["cases"]
    icp, gain = typical_gain(text)

    # Run the gain suites on steeper and flatter tuning curves
    for suite, scale in GAIN_SCALES.items():
        path = model.write_parameters(run_dir / f"model_{suite}.params", scaled_gain(parameters, scale))
        print(f"{suite}: tuning curves {scale} times as steep in {path.name}", flush=True)
        plusargs = [f"+model_params={path}", f"+suite={suite}", f"+icp_typical={icp}", f"+gain_typical={gain}"]
        text = run_bench(closed_image, suite, plusargs, run_dir)
        found, suite_errors = summary(text, ("failures", "cases"))
        print(f"  {suite}: {found['failures']} failures in {found['cases']} cases", flush=True)
        failures += found["failures"] + len(suite_errors)
        cases += found["cases"]
        errors += suite_errors

    # Run the reset test
    text = run_bench(reset_image, "reset", [], run_dir)
    found, reset_errors = summary(text, ("unknown_outputs",))
    unknown = found["unknown_outputs"]
    print(f"  reset: {unknown} unknown output bits", flush=True)
    failures += len(reset_errors)
    errors += reset_errors

    for line in errors:
        print(f"model assertion counted as a failure: {line}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Icarus CPU time {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)
    print(f"failures = {failures}", flush=True)
    print(f"cases = {cases}", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
