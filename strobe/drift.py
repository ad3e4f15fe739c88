"""Supply and temperature drift on the model"""

import re
import subprocess
from pathlib import Path

from strobe import model

CODES = 32
PUMP_CODES = 16
STATES = ("OFF", "START", "SETTLE", "COUNT", "GAIN_HOLD", "GAIN_COUNT", "CENTER", "TRACK", "LOCKED", "STANDBY",
          "FAIL")
RESULTS = ("lock_us", "calibrated_band", "calibrated_icp", "calibrated_vctrl", "calibrated_lock", "ramp_end_vctrl",
           "ramp_end_lock", "lock_held", "lost_us", "lost_fraction", "lost_vctrl", "relock_us", "restarts",
           "final_band", "final_icp", "final_vctrl", "final_lock", "final_state", "lost_lock_flag",
           "calibration_fail")
RECORD_FIELDS = ("time_s", "vctrl", "vreg", "band", "icp", "lock", "state", "fraction", "f_ring")
WINDOW_MARGIN_V = 0.3
RAIL_LINE = re.compile(r"loop_filter: VCTRL \S+ V outside the rails")
COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 1800


class DriftError(RuntimeError):
    pass


class RailError(DriftError):
    """A run that reached its end with VCTRL past a rail, which keeps the run's output lines."""

    def __init__(self, message, lines):
        super().__init__(message)
        self.lines = lines


def _rising(levels, frequencies):
    points = sorted(zip(levels, frequencies))
    if len(points) < 2:
        raise DriftError("a tuning curve needs two or more points")
    for (v1, _), (v2, _) in zip(points, points[1:]):
        if v2 <= v1:
            raise DriftError(f"two tuning points share {v1:.4f} V")
    return points


def frequency_at(levels, frequencies, vctrl):
    """Frequency of one band at vctrl, linear between the points and beyond the outer ones, as the model's ring."""
    points = _rising(levels, frequencies)
    segment = 0
    while segment < len(points) - 2 and vctrl > points[segment + 1][0]:
        segment += 1
    (v1, f1), (v2, f2) = points[segment], points[segment + 1]
    return f1 + (vctrl - v1) * (f2 - f1) / (v2 - v1)


def resample(levels, frequencies, grid):
    """One band's tuning curve read at the levels of another table."""
    return [frequency_at(levels, frequencies, level) for level in grid]


def needed_vctrl(levels, frequencies, target):
    """VCTRL at which a falling tuning curve gives target, extended linearly past its ends."""
    points = _rising(levels, frequencies)
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if f2 >= f1:
            raise DriftError(f"the tuning curve does not fall between {v1:.4f} and {v2:.4f} V")
    if target > points[0][1]:
        (v1, f1), (v2, f2) = points[0], points[1]
    elif target < points[-1][1]:
        (v1, f1), (v2, f2) = points[-2], points[-1]
    else:
        for (v1, f1), (v2, f2) in zip(points, points[1:]):
            if f1 >= target >= f2:
                break
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def fine_range(levels, frequencies, target):
    """Drift of the ring, in percent of its frequency, that the VCTRL window can take up on each side of the lock.

    A ring that slows by s percent stays in lock while the fastest point still reaches the target, and one that
    speeds up by p percent while the slowest point still lies under it.
    """
    points = _rising(levels, frequencies)
    fastest, slowest = points[0][1], points[-1][1]
    if not slowest < target < fastest:
        raise DriftError(f"{target / 1e6:.1f} MHz lies outside the band ({slowest / 1e6:.1f} to "
                         f"{fastest / 1e6:.1f} MHz)")
    return 100 * (1 - target / fastest), 100 * (target / slowest - 1)


def change_pct(start_parameters, end_parameters, code, vctrl):
    """Frequency change of one band at one VCTRL from the first parameter set to the second, in percent."""
    before = frequency_at(start_parameters["vctrl_levels"], start_parameters["bands"][code]["freq"], vctrl)
    after = frequency_at(end_parameters["vctrl_levels"], end_parameters["bands"][code]["freq"], vctrl)
    return 100 * (after / before - 1)


def table_change(start_parameters, end_parameters):
    """Smallest and largest frequency change over every band and the first set's levels, in percent."""
    grid = start_parameters["vctrl_levels"]
    changes = []
    for code in range(CODES):
        moved = resample(end_parameters["vctrl_levels"], end_parameters["bands"][code]["freq"], grid)
        changes += [100 * (after / before - 1) for before, after in zip(start_parameters["bands"][code]["freq"], moved)]
    return min(changes), max(changes)


def window_use(records, start_vdd, end_vdd):
    """VCTRL from the start of the ramp on, against the window of WINDOW_MARGIN_V to VDD - WINDOW_MARGIN_V.

    The supply of each record is taken along the ramp from start_vdd to end_vdd by the record's fraction. Returns
    the lowest and highest VCTRL, the least margin to the floor and to the ceiling (negative outside the window),
    and the ramp fractions at which VCTRL first left the window and first passed a rail, None where it did not.
    """
    ramp = [record for record in records if record["fraction"] > 0]
    if not ramp:
        raise DriftError("no record after the start of the ramp")
    if not all(0 < record["fraction"] <= 1 for record in ramp):
        raise DriftError("a record's ramp fraction lies outside 0 to 1")
    floors, ceilings, left, rail = [], [], None, None
    for record in ramp:
        vdd = start_vdd + record["fraction"] * (end_vdd - start_vdd)
        floors.append(record["vctrl"] - WINDOW_MARGIN_V)
        ceilings.append(vdd - WINDOW_MARGIN_V - record["vctrl"])
        if left is None and min(floors[-1], ceilings[-1]) < 0:
            left = record["fraction"]
        if rail is None and not 0 <= record["vctrl"] <= vdd:
            rail = record["fraction"]
    vctrl = [record["vctrl"] for record in ramp]
    return {"lowest": min(vctrl), "highest": max(vctrl), "floor_margin": min(floors),
            "ceiling_margin": min(ceilings), "left_fraction": left, "rail_fraction": rail}


def write_end(path, start_parameters, end_parameters):
    """The drift end for model/bench/drift_tb.sv: every band on the first set's levels, pump currents, leakage."""
    grid = start_parameters["vctrl_levels"]
    lines = ["# generated by strobe/drift.py write_end", f"levels {len(grid)}"]
    for code in range(CODES):
        moved = resample(end_parameters["vctrl_levels"], end_parameters["bands"][code]["freq"], grid)
        if min(moved) <= 0:
            raise DriftError(f"band {code} extends to a frequency that is not positive on the first set's levels")
        lines.append(f"band {code} " + " ".join(repr(float(value)) for value in moved))
    for name in ("icp_sink", "icp_source"):
        if len(end_parameters[name]) != PUMP_CODES:
            raise DriftError(f"{name} needs {PUMP_CODES} currents")
        lines.append(f"{name} " + " ".join(repr(float(value)) for value in end_parameters[name]))
    lines.append(f"leak_a {float(end_parameters['leak_a'])!r}")
    lines.append(f"vdd {float(end_parameters['vdd'])!r}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_output(lines):
    """Results, events and records of a drift_tb run, failing on a missing result or a garbled line."""
    results, events, records = {}, [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "result":
            if len(words) != 3 or words[1] not in RESULTS or words[1] in results:
                raise DriftError(f"unparsed result line '{line}'")
            results[words[1]] = None if words[2] == "none" else model._number(words[2], "result")
        elif words[0] == "event":
            events.append(line[len("event "):])
        elif words[0] == "record":
            if len(words) != len(RECORD_FIELDS) + 1:
                raise DriftError(f"unparsed record line '{line}'")
            records.append(dict(zip(RECORD_FIELDS, (model._number(word, "record") for word in words[1:]))))
    if results.get("lock_us", 0) is None:
        raise DriftError("the model did not lock at the calibration point")
    missing = [name for name in RESULTS if name not in results]
    if missing:
        raise DriftError("drift_tb printed no " + ", ".join(missing))
    return results, events, records


def run(parameter_file, end_file, run_dir, n, hold_us, ramp_us, after_us, lock_limit_us=400.0):
    """Compile the model, the logic and drift_tb, run the ramp, and return its output lines."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    program = run_dir.resolve() / "drift_tb.vvp"
    print(f"iverilog drift_tb in {run_dir}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)]
                              + [str(path) for path in model._sources("drift_tb", True)],
                              capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    problems = [line for line in (compiled.stdout + compiled.stderr).splitlines() if model.PROBLEM_LINE.search(line)]
    if compiled.returncode != 0 or problems:
        raise DriftError(f"iverilog drift_tb failed (exit {compiled.returncode}):\n"
                         + "\n".join(problems[:10] or compiled.stderr.splitlines()[-10:]))

    arguments = ["vvp", "-n", str(program), f"+model_params={Path(parameter_file).resolve()}",
                 f"+drift={Path(end_file).resolve()}", f"+n={n}", f"+hold_us={hold_us:g}", f"+ramp_us={ramp_us:g}",
                 f"+after_us={after_us:g}", f"+lock_limit_us={lock_limit_us:g}"]
    print(" ".join(arguments[:2] + arguments[4:]), flush=True)
    finished = subprocess.run(arguments, cwd=run_dir, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    text = finished.stdout + finished.stderr
    (run_dir / "drift_tb.log").write_text(text)
    lines = text.splitlines()
    problems = [line for line in lines if model.PROBLEM_LINE.search(line)]
    if finished.returncode != 0 or problems:
        message = (f"vvp drift_tb failed (exit {finished.returncode}), see {run_dir / 'drift_tb.log'}:\n"
                   + "\n".join(problems[:10] or lines[-10:]))
        if (finished.returncode == 0 and "drift_tb: done" in lines
                and all(RAIL_LINE.search(line) for line in problems)):
            raise RailError(message, lines)
        raise DriftError(message)
    if "drift_tb: done" not in lines:
        raise DriftError(f"vvp drift_tb stopped before its end, see {run_dir / 'drift_tb.log'}")
    return lines
