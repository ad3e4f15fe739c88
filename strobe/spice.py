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


def run(deck_text, run_dir, name):
    """Run one deck in batch mode and return its figures and log."""
    run_dir = prepare(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    print(f"ngspice {name} in {run_dir}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if ERROR_LINE.search(line) and not MEASURE_LINE.search(line)]
    if status != 0 or problems:
        tail = "\n".join(problems[:10] or text.splitlines()[-20:])
        raise SimulationError(f"ngspice {name} failed (exit {status}):\n{tail}")
    return figures(text), text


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
