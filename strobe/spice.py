"""ngspice runs for the benches"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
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


# Identical runs of one sign-off run are simulated once and shared
SHARED_FOLDER = "shared_runs"
INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
OUTPUT_LINE = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS_LINE = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CONTROL_LINE = re.compile(r"^\s*\.control\b", re.IGNORECASE)
ENDC_LINE = re.compile(r"^\s*\.endc\b", re.IGNORECASE)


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

    # Replace the file whole, since another run may be starting in the same folder
    staging = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staging.write_text(text)
    os.replace(staging, run_dir / ".spiceinit")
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


def joined_lines(text):
    """Lines of a netlist with the continuation lines joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """The subcircuit that an instance line names, or None for another line."""
    words = line.split()
    if not words or words[0][:1].lower() != "x":
        return None
    names = [word for word in words[1:] if "=" not in word and not word.endswith(":")]
    return names[-1].lower() if names else None


def netlist_parts(text):
    """Lines outside any subcircuit, and each subcircuit's definitions in the order given."""
    outside, blocks, current = [], {}, None
    for line in joined_lines(text):
        start = SUBCKT_LINE.match(line)
        if start:
            current = [line]
            blocks.setdefault(start.group(1).lower(), []).append(current)
        elif current is not None:
            current.append(line)
            if ENDS_LINE.match(line):
                current = None
        else:
            outside.append(line)
    return outside, blocks


def used_cells(deck_lines, netlists):
    """Every subcircuit that the deck's instances reach through the included netlists."""
    definitions = {}
    for _, blocks in netlists:
        for cell, bodies in blocks.items():
            definitions.setdefault(cell, []).extend(bodies)
    pending = [cell for cell in map(instance_cell, deck_lines) if cell]
    used = set()
    while pending:
        cell = pending.pop()
        if cell in used:
            continue
        used.add(cell)
        for body in definitions.get(cell, []):
            pending += [inner for inner in map(instance_cell, body[1:]) if inner]
    return used


def _included(line, base):
    match = INCLUDE_LINE.match(line)
    if not match:
        return None
    path = Path(match.group(2).strip("'\""))
    return (path if path.is_absolute() else base / path), match.group(3).strip()


def run_key(deck_text, run_dir):
    """Digest of everything that decides a run's result, or None where a file it includes is missing.

    Kit files count by their path, which one sign-off run never changes. Every other included netlist counts by
    its lines outside subcircuits. The subcircuits that the deck reaches count once for each different
    definition, wherever it stands, so that a bench whose netlist holds more blocks, or its own copies of the
    kit's cells, shares the run of one that holds fewer. Comments and the run folder's own path do not count.
    """
    run_dir = Path(run_dir)
    kit = str(pdk_root())
    deck_lines = _significant(joined_lines(deck_text))
    files, pending = {}, [(line, run_dir) for line in deck_lines]
    while pending:
        line, base = pending.pop(0)
        included = _included(line, base)
        if not included or included[0] in files:
            continue
        path, section = included
        if str(path).startswith(kit):
            if not section:
                files[path] = ([], _kit_cells(path), path.parent)
            continue
        if not path.is_file():
            return None
        outside, blocks = netlist_parts(path.read_text(errors="replace"))
        files[path] = (outside, blocks, path.parent)
        pending += [(inner, path.parent) for inner in outside]
    used = used_cells(deck_lines, [(outside, blocks) for outside, blocks, _ in files.values()])
    digest = hashlib.sha256()
    ngspice = shutil.which("ngspice") or "ngspice"
    state = Path(ngspice).stat() if Path(ngspice).is_file() else None
    digest.update(f"{ngspice} {state.st_size if state else ''} {state.st_mtime if state else ''}\n".encode())
    init = run_dir / ".spiceinit"
    digest.update(init.read_bytes() if init.is_file() else b"")
    for line in deck_lines:
        digest.update((_key_line(line, run_dir, kit, files).replace(str(run_dir), "$RUN") + "\n").encode())
    definitions = []
    for _, blocks, _ in files.values():
        for cell in sorted(used):
            for body in blocks.get(cell, []):
                text = "\n".join(".ends" if ENDS_LINE.match(line) else line for line in _significant(body))
                if text not in definitions:
                    definitions.append(text)
    for text in sorted(definitions):
        digest.update((text + "\n").encode())
    return digest.hexdigest()


KIT_CELLS = {}


def _kit_cells(path):
    """Subcircuits of a kit netlist, read once."""
    if path not in KIT_CELLS:
        KIT_CELLS[path] = netlist_parts(path.read_text(errors="replace"))[1] if path.is_file() else {}
    return KIT_CELLS[path]


def _significant(lines):
    """Lines without the blank and comment lines, which ngspice skips."""
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def _key_line(line, base, kit, files):
    """A line as it counts in the key, an included netlist of the project replaced by its lines outside
    subcircuits."""
    included = _included(line, base)
    if not included or str(included[0]).startswith(kit):
        return line
    outside, _, inner_base = files[included[0]]
    digest = hashlib.sha256()
    for inner in _significant(outside):
        digest.update((_key_line(inner, inner_base, kit, files) + "\n").encode())
    return f"include {digest.hexdigest()} {included[1]}"


def shared_folder(run_dir):
    """Where runs are shared: the sign-off run's output folder, faults included, or None outside signoff.

    signoff gives each bench run OUT/spec/BENCH/CORNER, and each fault OUT/faults/NAME/run as its OUT. A bench may
    keep some runs in subfolders of its own folder.
    """
    if not os.environ.get("SIGNOFF_DIR"):
        return None
    run_dir = Path(run_dir).resolve()
    depth = next((k for k, parent in enumerate(run_dir.parents) if k >= 1 and parent.name == "spec"), None)
    if depth is None or depth + 1 >= len(run_dir.parents):
        return None
    out = run_dir.parents[depth + 1]
    if out.name == "run" and out.parent.parent.name == "faults":
        out = out.parents[2]
    return out / SHARED_FOLDER


# Benches started at a lowered priority share CPU_SLOTS slots of the sign-off run, one for each ngspice process.
# The fast corner's band table and block runs took 24.4 CPU minutes in a loop bench run beside a few other
# processes, and 35.6 in the CI run of 3868824, where about twice as many processes as cores ran. A bench at the
# normal priority (the loop bench's chain) never waits for a slot.
CPU_SLOTS = 8
SLOTS_FOLDER = "cpu_slots"
SLOT_POLL = 0.2


@contextmanager
def cpu_slot(folder):
    """Hold one CPU slot of the sign-off run while a lowered-priority bench simulates."""
    if folder is None or os.nice(0) == 0:
        yield
        return
    slots = folder.parent / SLOTS_FOLDER
    slots.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(CPU_SLOTS):
            handle = open(slots / f"slot_{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        time.sleep(SLOT_POLL)


def outputs(deck_text):
    """Files that a deck writes into its run folder."""
    return sorted({match.group(1) for match in map(OUTPUT_LINE.match, deck_text.splitlines()) if match})


def _simulate(run_dir, deck, log):
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _take(entry, run_dir, name, files):
    """Copy a shared run's log and written files into this run folder."""
    wanted = ["log"] + files
    missing = [item for item in wanted if not (entry / item).is_file()]
    if missing or not (entry / "origin").is_file():
        raise SimulationError(f"shared run {entry} lacks {', '.join(missing) or 'its origin'}")
    shutil.copyfile(entry / "log", run_dir / f"{name}.log")
    for item in files:
        shutil.copyfile(entry / item, run_dir / item)
    return (entry / "origin").read_text().strip()


def _keep(entry, run_dir, name, files, origin):
    """Store a finished run under its key, whole or not at all."""
    staging = entry.with_name(entry.name + f".{os.getpid()}")
    staging.mkdir(parents=True)
    shutil.copyfile(run_dir / f"{name}.log", staging / "log")
    for item in files:
        shutil.copyfile(run_dir / item, staging / item)
    (staging / "origin").write_text(origin + "\n")
    os.rename(staging, entry)


def _say(line):
    """Print one line in a single write, so that runs in other threads cannot split it."""
    print(line + "\n", end="", flush=True)


# A run that ngspice could not solve is made once more with the other solver setting
SOLVER_TROUBLE = re.compile(r"timestep too small|operating point could not be simulated|transient op failed",
                            re.IGNORECASE)
SHUNT_OPTIONS = "itl1=500 itl6=200 rshunt=1e12"
OPTIONS_LINE = re.compile(r"^\s*\.options?\b", re.IGNORECASE)


def other_solver(deck_text):
    """The deck with a 1 TOhm shunt on every node and more Newton iterations, or, where its options already hold
    the shunt, with those taken out."""
    lines = deck_text.splitlines()
    shunted = [k for k, line in enumerate(lines) if OPTIONS_LINE.match(line) and "rshunt" in line.lower()]
    if shunted:
        for k in shunted:
            kept = [word for word in lines[k].split() if not re.match(r"(?i)^(rshunt|itl1|itl6)=", word)]
            lines[k] = " ".join(kept) if len(kept) > 1 else "* solver options taken out"
        return "\n".join(lines) + "\n"
    control = next((k for k, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if control is None:
        control = next((k for k, line in enumerate(lines) if line.strip().lower() == ".end"), len(lines))
    lines.insert(control, f".options {SHUNT_OPTIONS}")
    return "\n".join(lines) + "\n"


def run(deck_text, run_dir, name):
    """Run one deck in batch mode and return its figures and log.

    ngspice's operating point and time step control fail on some decks of these circuits for reasons of the
    solver's path alone: the same deck converged with the other setting of rshunt and the iteration limits. A run
    that fails with such a message is therefore made once more with the other setting, as NAME_again. Any other
    failure, or a second one, fails.
    """
    try:
        return run_once(deck_text, run_dir, name)
    except SimulationError as problem:
        if not SOLVER_TROUBLE.search(str(problem)):
            raise
        _say(f"ngspice {name}: {str(problem).splitlines()[-1].strip()[:120]}; run again as {name}_again with the "
             "other solver setting")
        return run_once(other_solver(deck_text), run_dir, f"{name}_again")


def run_once(deck_text, run_dir, name):
    """Run one deck in batch mode and return its figures and log.

    Inside a sign-off run, a deck whose inputs match one already run is not simulated again: its log and written
    files are copied from the shared run, and a run still going is waited for.
    """
    run_dir = prepare(run_dir)
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    watched, transients = watch_transients(deck_text)
    deck.write_text(watched)
    folder = shared_folder(run_dir)
    key = run_key(watched, run_dir) if folder else None
    if key is None:
        _say(f"ngspice {name} in {run_dir}")
        status, seconds = _simulate(run_dir, deck, log)
        _say(f"ngspice {name}: {seconds:.1f} s CPU")
        return judge(name, status, log.read_text(errors="replace"), transients)
    folder.mkdir(parents=True, exist_ok=True)
    files = [item for item in outputs(watched) if "/" not in item]
    entry = folder / key
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            origin = _take(entry, run_dir, name, files)
            _say(f"ngspice {name} in {run_dir}: shared with the identical run {origin}")
            return judge(name, 0, log.read_text(errors="replace"), transients)
        _say(f"ngspice {name} in {run_dir}")
        with cpu_slot(folder):
            status, seconds = _simulate(run_dir, deck, log)
        _say(f"ngspice {name}: {seconds:.1f} s CPU")
        result = judge(name, status, log.read_text(errors="replace"), transients)
        _keep(entry, run_dir, name, files, str(deck))
        return result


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
