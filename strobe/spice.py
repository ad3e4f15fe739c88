"""ngspice runs for the benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown subckt|"
                        r"timestep too small|no such vector|is not available", re.IGNORECASE)

# A failed measure is left to the deck, which zeroes its result first and counts it
MEASURE_LINE = re.compile(r"error:\s*measure", re.IGNORECASE)

ABORTED_LINE = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
TRAN_LINE = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE)
RESUME_LINE = re.compile(r"^\s*resume\b", re.IGNORECASE)
END_NAME = "transient_end_{}"
STOP_NAME = "transient_stop_{}"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def standard_cells():
    path = pdk_root() / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    return path


def bench_inputs():
    """Corner header and cell netlist that signoff hands to a command bench."""
    inputs = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set; run the bench through signoff")
        inputs[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(inputs[name]).is_file():
            raise SimulationError(f"{name} names a missing file {inputs[name]}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        inputs[name] = str(Path(inputs[name]).resolve())
    return inputs


def corner_vdd(header_text):
    match = re.search(rf"^\.param\s+vdd\s*=\s*({NUMBER})", header_text, re.MULTILINE)
    if not match:
        raise SimulationError("the corner header sets no vdd")
    return float(match.group(1))


def corner_temperature(header_text):
    match = re.search(rf"^\.temp\s+({NUMBER})", header_text, re.MULTILINE)
    if not match:
        raise SimulationError("the corner header sets no temperature")
    return float(match.group(1))


def prepare(run_dir):
    """Write the kit's start-up file, one thread, into a run folder."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kit_init = pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"
    if not kit_init.is_file():
        raise SimulationError(f"missing {kit_init}")
    text = kit_init.read_text() + "\nset num_threads=1\n"
    (run_dir / ".spiceinit").write_text(text)
    return run_dir


def watch_transients(deck_text):
    """The deck with the last time point and the stop time printed after each transient, and their count.

    A transient held by 'stop when' finishes at the 'resume' that follows it, so the print goes there.
    """
    lines = deck_text.splitlines()
    marks = []
    for number, line in enumerate(lines):
        match = TRAN_LINE.match(line)
        if match:
            marks.append([number, match.group(2)])
        elif RESUME_LINE.match(line) and marks:
            marks[-1][0] = number
    for index, (number, stop) in reversed(list(enumerate(marks))):
        end, requested = END_NAME.format(index), STOP_NAME.format(index)
        lines[number + 1:number + 1] = [f"let {end} = time[length(time) - 1]", f"let {requested} = {stop}",
                                        f"print {end} {requested}"]
    return "\n".join(lines) + "\n", len(marks)


def check_transients(found, count):
    """Fail when a transient printed no end or ended short of its stop time."""
    for index in range(count):
        end, requested = END_NAME.format(index), STOP_NAME.format(index)
        if end not in found or requested not in found:
            raise SimulationError(f"transient {index + 1} printed no end time")
        if found[end] < found[requested] * (1 - 1e-9):
            raise SimulationError(f"transient {index + 1} stopped at {found[end]:.6g} s, "
                                  f"short of its stop at {found[requested]:.6g} s")


def run(deck_text, run_dir, name):
    """Run one deck in batch mode and return its figures and log."""
    run_dir = prepare(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    watched, transients = watch_transients(deck_text)
    deck.write_text(watched)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    print(f"ngspice {name} in {run_dir}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    return judge(name, status, log.read_text(errors="replace"), transients)


def judge(name, status, text, transients):
    """Figures of a finished run, or the reason it failed."""
    problems = [line for line in text.splitlines()
                if (ERROR_LINE.search(line) and not MEASURE_LINE.search(line)) or ABORTED_LINE.search(line)]
    if status != 0 or problems:
        tail = "\n".join(problems[:10] or text.splitlines()[-20:])
        raise SimulationError(f"ngspice {name} failed (exit {status}):\n{tail}")
    found = figures(text)
    try:
        check_transients(found, transients)
    except SimulationError as problem:
        raise SimulationError(f"ngspice {name}: {problem}") from None
    return found, text


def figures(text):
    """Every 'name = number' line, the last value of each name kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value printed for " + ", ".join(missing))
    return [found[name] for name in names]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
