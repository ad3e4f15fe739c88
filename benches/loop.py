#!/usr/bin/env python3
"""Loop bench"""

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import decks, loopcalc, measure, spice  # noqa: E402
from strobe.characterise import REGULATOR_NODES  # noqa: E402

F_REF = 50e6
N_TARGET = 12
PHASE_STEP = 2e-9
# The ring settles within 10 ns of its start, so the pre-roll checks read 10 to 30 ns. Over 10 to 50 ns the records
# of 52324dd gave VREG within 0.15 mV and the ring within 0.061% of the oscillator's settled point at all three
# corners, as close as over 60 to 100 ns. Over 10 to 30 ns the records of 88381ec gave VREG within 0.14 mV and the
# ring within 0.050% at all three corners (loop bench, transistor run, extracted ring).
PRE_ROLL = 30e-9
# FB first rises about 16 ns after EN_DIV, at 21 ns, so a 30 ns pre-roll holds one FB edge and the closing takes
# the FB period from ten ring cycles of the pre-roll window. The settling run's ring is a digital node, so it
# keeps a pre-roll that holds two FB edges (about 21 and 41 ns at all three corners in the records of 2e6f2dd).
PRE_ROLL_RING_CYCLES = 10
SETTLING_PRE_ROLL = 50e-9
# The first reference edge lies a step or two past the pre-roll's last FB edge, so more steps mean FB never ran
CLOSING_STEPS = 20
# Cut at 2.5 us, the settling records of 3745b3c gave the same lock as at 3 us at all three corners (0.88, 1.18
# and 0.90 us) and final errors within 2.4 ps (loop bench, schematic). A run that has not settled by then is made
# again long enough to hold the 1 us window after a lock at the 5 us limit.
CLOSED_RUN = 2.5e-6
LONG_CLOSED_RUN = 6.0e-6
TEN_CYCLES = 10
# edges 0 to 10, the step and the error left after each of the ten cycles
COMPARED_EDGES = TEN_CYCLES + 1
CYCLE_TAIL = 5e-9
SETTLE_WINDOW = 1e-6
SETTLE_TOLERANCE = 50e-12
OFFSET_TOLERANCE = 100e-12
MAX_STEP = 50e-12
# A 200 ps ceiling let the fast corner's settling run stop on a too-small time step just after closing.
SETTLING_STEP = 100e-12
POWER_WINDOW = 100e-9

# tuning curve in the regulator's settled state
START_RUN = 600e-9
# Cut at 280 ns, the oscillator records of 52324dd gave drifts of at most 0.058 mV and 0.025% over the three
# corners, against limits of 0.1 mV and 0.05% (loop bench, extracted ring). At 240 ns the typical ring's slow
# wander already exceeded the frequency limit.
REGULATOR_SETTLE = 280e-9
DRIFT_WINDOW = 100e-9
STATE_WINDOW = 20e-9
SWEEP_POINTS = 7
NEAR_STEP = 0.05
# Read over 4 to 16 ns in place of 8 to 26 ns of each visit, the oscillator records of c7b6662 gave the lock voltage
# within 0.3 mV and the gain within 0.7% at all three corners (loop bench, schematic), inside the 0.05% scatter
# that the ring shows between windows anyway.
POINT_PERIOD = 20e-9
POINT_WAIT = 4e-9
POINT_HOLD = 16e-9
CAP_WINDOW = 30e-9
STOP_MARGIN = 1e-9
VREG_DRIFT_LIMIT = 0.1e-3
REUSE_LEVEL_LIMIT = 0.02

# Two visits 10 mV either side of the model's lock voltage open the sweep. The transistor run starts from their
# record while the oscillator goes on with the rest of the sweep, which keeps them as tuning points.
LOCK_SPAN = 0.01
LOCK_GAP = 1e-3
RECORD_POLL = 1.0

# The ring alone wandered by 0.019% between 100 ns windows with VREG steady to 5 uV (loop bench, typical, schematic),
# so VREG bounds the settling and the frequency limit catches only a gross drift.
FREQUENCY_DRIFT_LIMIT = 0.05

# Keep these first and in this order, because the readers of closed.txt take the columns by position.
LOOP_SAVED = "v(REF) v(FB) v(VCTRL) v(PH0) i(Vdd) v(xpll.VREG)"

# checks of the transistor run before closing
PRE_ROLL_WINDOW = 20e-9
PRE_ROLL_VREG_LIMIT = 1e-3
PRE_ROLL_FREQUENCY_LIMIT = 0.1

# The transistor run gets a folder of its own, because each run rewrites the folder's .spiceinit as it starts
# and the other ngspice may be reading it at that moment.
CLOSED_FOLDER = "closed"


def parse_arguments():
    parser = argparse.ArgumentParser(description="model bench, then the settling and transistor runs at N = 12")
    parser.add_argument("--bench", choices=("model", "loop"), default="loop",
                        help="model: the model bench alone; loop: the model bench, then the lock runs")
    parser.add_argument("--stand-ins", default="", help="comma-separated blocks to replace by stand-ins")
    return parser.parse_args()


def tuning_levels(vdd, v_preset):
    """Sweep levels across the VCTRL window, with the window point nearest the preset level moved onto
    two points beside it."""
    window = [0.3 + (vdd - 0.6) * k / (SWEEP_POINTS - 1) for k in range(SWEEP_POINTS)]
    nearest = min(window, key=lambda level: abs(level - v_preset))
    levels = [level for level in window if level != nearest] + [v_preset - NEAR_STEP, v_preset + NEAR_STEP]
    return sorted(levels)


def lock_levels(levels, v_preset, guess):
    """The sweep with lock visits added about the guessed lock voltage, the added levels, and the pair of levels
    that brackets the guess.

    The pair lies LOCK_SPAN either side of the guess. When the preset level or the capacitance visit's level lies
    within the pair's span, that level takes the place of the pair's nearer member and one level 2 * LOCK_SPAN
    beyond it on the guess's side is added. Other levels within the pair are dropped, so that the pair stays
    adjacent on the curve.
    """
    low, high = guess - LOCK_SPAN, guess + LOCK_SPAN
    anchors = [level for level in (v_preset, v_preset + NEAR_STEP) if low - LOCK_GAP <= level <= high + LOCK_GAP]
    if anchors:
        anchor = anchors[0]
        added = [anchor - 2 * LOCK_SPAN if guess < anchor else anchor + 2 * LOCK_SPAN]
        pair = sorted([anchor] + added)
    else:
        added = pair = [low, high]
    kept = [level for level in levels if not pair[0] - LOCK_GAP <= level <= pair[1] + LOCK_GAP
            or abs(level - v_preset - NEAR_STEP) < 1e-9]
    return sorted(kept + added), added, pair


def sweep_visits(settle, v_preset, levels, early=()):
    """Start, level and hold of each visit of the sweep, the early levels first.

    The capacitance visit, to the level nearest one NEAR_STEP above the preset, is held for CAP_WINDOW and gives
    the VCTRL capacitance as well as its tuning point. It steps from the preset level held for a CAP_WINDOW
    before it, so it comes straight after the settling when it is itself an early level and after the early
    levels otherwise. Every visit returns to the preset level for the rest of a POINT_PERIOD before the next.
    A step at the start of the sweep, against a separate step after it, moved the capacitance by -4.2, +3.0 and
    +8.4% at typical, slow and fast, inside the spread of its reading over 15 to 30 ns windows, and the gain by at
    most 0.5% (loop bench on f0a23c3, extracted ring). With the lock visits ahead of it, the capacitance read 127.3
    and 114.8 fF at fast and typical, against 111.9 and 112.9 fF in the CI run of 2e6f2dd with the capacitance
    visit first, and each of the four records spread by 12 to 15% over 10 to 30 ns windows. The lock visits read
    within 0.05% of that run, which moved the lock voltage by +0.54 and -0.23 mV and the gain by +3.0 and -9.5%,
    inside the 0.01 to 0.09% between the two halves of one visit's reading (loop bench on 88381ec, extracted ring).
    """
    if not levels:
        return []
    nearest = min(range(len(levels)), key=lambda k: abs(levels[k] - v_preset - NEAR_STEP))
    capacitance = levels[nearest]
    rest = [level for k, level in enumerate(levels) if k != nearest]
    first = [level for level in rest if level in early]
    if capacitance in early:
        first = [capacitance] + first
    else:
        first.append(capacitance)
    order = first + [level for level in rest if level not in early]
    visits = []
    edge = settle
    for level in order:
        hold = POINT_HOLD
        if level == capacitance:
            hold = CAP_WINDOW
            if edge > settle:
                edge += CAP_WINDOW
        visits.append((edge, level, hold))
        edge += hold + POINT_PERIOD - POINT_HOLD
    return visits


def capacitance_visit(visits):
    """The visit held for CAP_WINDOW."""
    held = [visit for visit in visits if visit[2] == CAP_WINDOW]
    if len(held) != 1:
        raise spice.SimulationError(f"the sweep holds {len(held)} capacitance visits, not one")
    return held[0]


def oscillator_deck(header, cells, vdd, band, v_preset, settle, levels=(), regulator=None, name="oscillator",
                    early=()):
    """Regulator, ring and buffers held at the preset level, then a visit to each sweep level, and the visits.

    With early levels the run writes its record up to the end of their visits as NAME_early.txt, then
    NAME_early_done.txt once that file is closed, and goes on.
    """
    visits = sweep_visits(settle, v_preset, levels, early)
    points = [f"0 {v_preset:.4f}"]
    for edge, level, hold in visits:
        points += [f"{edge:.6g} {v_preset:.4f}", f"{edge + 50e-12:.6g} {level:.4f}",
                   f"{edge + hold:.6g} {level:.4f}", f"{edge + hold + 50e-12:.6g} {v_preset:.4f}"]
    stop = settle + STOP_MARGIN
    if visits:
        edge, _, hold = visits[-1]
        stop = edge + hold + STOP_MARGIN
    force = f"pwl({' '.join(points)})" if len(points) > 1 else f"dc {v_preset:.4f}"
    saved = "v(PH0) v(VREG) i(Vforce) v(xregulator.gate) v(xregulator.feedback_half)"
    body = [decks.oscillator(header, cells, vdd, band, force)]
    if regulator:
        body.append(".ic " + regulator_state(regulator, prefix=""))
    body += [".control", f"save {saved}", "set wr_singlescale", "set wr_vecnames"]
    if early:
        body.append(f"stop when time > {early_end(visits, early):.6g}")
    body.append(f"tran {MAX_STEP} {stop:.6g}")
    if early:
        body += [f"wrdata {name}_early.txt {saved}", f"wrdata {name}_early_done.txt v(VREG)", "delete all",
                 "resume"]
    body += [f"wrdata {name}.txt {saved}", ".endc", ".end"]
    return "\n".join(body), visits


def early_end(visits, early):
    """End of the last early level's reading window."""
    return max(edge + POINT_HOLD for edge, level, _ in visits if level in early)


def wait_for_record(marker, job):
    """True once the marker file of an early record exists, False when the run ends without it."""
    while not marker.exists():
        if job.done():
            return False
        time.sleep(RECORD_POLL)
    return True


def oscillator_waves(path):
    waves = measure.read_wrdata(path)
    names = list(waves)
    if len(names) != 6:
        raise spice.SimulationError(f"{path.name} holds {len(names)} columns, not 6")
    return (waves[name] for name in names)


def running_state(t, vreg, gate, feedback, start, stop):
    return {"VREG": measure.mean(t, vreg, start, stop), "gate": measure.mean(t, gate, start, stop),
            "feedback_half": measure.mean(t, feedback, start, stop)}


def regulator_estimate(bench, band, v_preset):
    """Running state of the regulator, extrapolated from the first part of its slow recovery after the start.

    The held ring draws another current than the running ring, so VREG starts away from its running value and
    recovers with a time constant of 250 to 350 ns. It started 0.9 mV high on band 20 at typical and 6 mV high on
    band 26 at slow in 1.5 us runs of this deck, and 0.26 mV low on band 13 at fast by this extrapolation, all on
    the schematic. Waiting it out would cost about 1.5 us of the oscillator deck.
    """
    deck, _ = oscillator_deck(bench.header, bench.cells, bench.vdd, band, v_preset, START_RUN, name="start")
    print(f"oscillator start: band {band}, {START_RUN * 1e9:.0f} ns at {v_preset:.4f} V", flush=True)
    spice.run(deck, bench.run_dir, "start")
    t, _, vreg, _, gate, feedback = oscillator_waves(bench.run_dir / "start.txt")
    return extrapolated_state(t, vreg, gate, feedback, START_RUN)


def extrapolated_state(t, vreg, gate, feedback, span):
    """Regulator state extrapolated from three marks at a third, two thirds and the whole of span."""
    samples = [running_state(t, vreg, gate, feedback, span * k / 3 - STATE_WINDOW, span * k / 3) for k in (1, 2, 3)]
    estimate = {}
    for key in samples[0]:
        values = [sample[key] for sample in samples]
        try:
            estimate[key] = measure.settled_value(*values)
        except measure.MeasurementError as problem:
            raise spice.SimulationError(f"{key} of the regulator does not settle after the start: {problem}")
        print(f"regulator {key}: {', '.join(f'{value:.5f}' for value in values)} V, limit {estimate[key]:.5f} V",
              flush=True)
    spice.report("start_vreg_move_mv", 1e3 * (estimate["VREG"] - samples[0]["VREG"]))
    return estimate


def reused_estimate(record, band, v_preset):
    """Running state of the regulator on this band from the model bench's band table, or None.

    The band table solved the regulator alone at every code's running ring current at its middle level (VDD/2), so
    that code's state serves the oscillator run when the pump's preset level lies within REUSE_LEVEL_LIMIT of it.
    A record that lacks the band or lies too far gives None, so that a start run is made. A garbled record fails.
    """
    if not record:
        return None
    try:
        level = float(record["level"])
        bands = record["bands"]
        entry = bands.get(band)
        if entry is not None:
            estimate = {key: float(entry["state"][key]) for key in REGULATOR_NODES}
            read = {key: float(entry["read"][key]) for key in REGULATOR_NODES}
    except (KeyError, TypeError, ValueError, AttributeError) as problem:
        raise spice.SimulationError(f"the model bench's band table record is garbled: {problem!r}")
    values = [level] + ([] if entry is None else list(estimate.values()) + list(read.values()))
    if not all(np.isfinite(values)) or (entry is not None and not 0 < estimate["VREG"] < 2):
        raise spice.SimulationError(f"the model bench's band table record is garbled: {values}")
    if entry is None:
        print(f"the model bench's band table holds no settled state for band {band}", flush=True)
        return None
    if abs(level - v_preset) > REUSE_LEVEL_LIMIT:
        print(f"the preset level {v_preset:.4f} V lies over {REUSE_LEVEL_LIMIT * 1e3:.0f} mV from the band table's "
              f"{level:.4f} V", flush=True)
        return None
    for key, value in estimate.items():
        print(f"regulator {key}: {read[key]:.5f} V read by the band table at {level:.4f} V, settled {value:.5f} V",
              flush=True)
    spice.report("start_vreg_move_mv", 1e3 * (estimate["VREG"] - read["VREG"]))
    return estimate


def oscillator_drift(t, ph0, vreg, half, settle):
    """VREG and ring frequency moves between the two windows before the sweep, in mV and percent."""
    early = (settle - 2 * DRIFT_WINDOW, settle - DRIFT_WINDOW)
    late = (settle - DRIFT_WINDOW, settle)
    f_early, f_late = (measure.frequency(t, ph0, half, *window) for window in (early, late))
    vreg_early, vreg_late = (measure.mean(t, vreg, *window) for window in (early, late))
    return 1e3 * (vreg_late - vreg_early), 100 * (f_late - f_early) / f_late, f_late


def first_estimate(bench, band, v_preset, record=None):
    """Regulator state from the model bench's band table when reused_estimate takes it, else from a start run,
    and the name of its source."""
    estimate = reused_estimate(record, band, v_preset)
    if estimate is not None:
        return estimate, "the model bench's band table"
    return regulator_estimate(bench, band, v_preset), "a start run"


def settled_oscillator(bench, band, v_preset, record=None, start=None, guess=None, on_lock=None):
    """Tuning curve, VCTRL capacitance and the regulator's running state, all at the settled preset level.

    The regulator starts from start, an estimate and its source as first_estimate gives them, or from
    first_estimate itself. When the drift check fails on a reused state, the run starts again from the state
    extrapolated from its own settling, and then from a start run of its own. With a guessed lock voltage and
    on_lock, on_lock(v_lock, regulator) is called from the early record of the two lock visits, while the run
    goes on, once the drift check has passed there and the pair brackets the N = 12 frequency.
    """
    vdd = bench.vdd
    levels = tuning_levels(vdd, v_preset)
    early, pair = [], []
    if guess is not None and on_lock is not None:
        levels, _, pair = lock_levels(levels, v_preset, guess)
        early = [level for level in pair if level in levels]
    settle = REGULATOR_SETTLE
    half = vdd / 2
    estimate, source = start or first_estimate(bench, band, v_preset, record)
    extrapolated = False
    while True:
        if estimate is None:
            estimate = regulator_estimate(bench, band, v_preset)
            source = "a start run"
        deck, visits = oscillator_deck(bench.header, bench.cells, vdd, band, v_preset, settle, levels, estimate,
                                       early=early)
        print(f"oscillator: band {band} from the regulator state of {source}, "
              f"{settle * 1e9:.0f} ns at {v_preset:.4f} V, then {len(levels)} sweep levels", flush=True)
        called = run_oscillator(bench, deck, visits, early, pair, v_preset, on_lock)
        t, ph0, vreg, current, gate, feedback = oscillator_waves(bench.run_dir / "oscillator.txt")

        # judge the settling over two windows
        vreg_drift, frequency_drift, f_late = oscillator_drift(t, ph0, vreg, half, settle)
        spice.report("oscillator_vreg_drift_mv", vreg_drift)
        spice.report("oscillator_frequency_drift_pct", frequency_drift)
        if settled(vreg_drift, frequency_drift):
            break
        if called:
            raise spice.SimulationError("the oscillator's early record passed the drift check and its whole "
                                        "record failed it")
        problem = (f"the regulator had not settled after {settle * 1e9:.0f} ns: VREG moved {vreg_drift:.3f} mV "
                   f"and the ring {frequency_drift:.3f} % over the last {DRIFT_WINDOW * 1e9:.0f} ns")
        if source == "a start run":
            raise spice.SimulationError(problem)
        if extrapolated:
            print(f"{problem}, so the oscillator starts again from a start run of its own", flush=True)
            estimate = None
        else:
            print(f"{problem}, so the oscillator starts again from the state extrapolated from its own settling",
                  flush=True)
            estimate = extrapolated_state(t, vreg, gate, feedback, settle)
            source = "the last oscillator run's settling"
            extrapolated = True

    # take the running state for the closed runs
    regulator = running_state(t, vreg, gate, feedback, settle - STATE_WINDOW, settle)
    spice.report("vreg_v", regulator["VREG"])
    spice.report("f_preset_mhz", f_late / 1e6)

    # read each sweep level
    curve = tuning_curve(t, ph0, half, v_preset, f_late, visits)
    for level, frequency in curve:
        print(f"tuning point {level:.4f} V: {frequency / 1e6:.3f} MHz", flush=True)

    # charge into VCTRL across the first step
    c_ring = vctrl_capacitance(t, current, v_preset, capacitance_visit(visits))
    spice.report("c_vctrl_ff", c_ring * 1e15)
    return [level for level, _ in curve], [frequency for _, frequency in curve], c_ring, regulator, f_late


def settled(vreg_drift, frequency_drift):
    return abs(vreg_drift) <= VREG_DRIFT_LIMIT * 1e3 and abs(frequency_drift) <= FREQUENCY_DRIFT_LIMIT


def tuning_curve(t, ph0, half, v_preset, f_late, visits, early=None):
    """Tuning points of the settled preset level and of each visit, or of the early visits only, by level."""
    curve = [(v_preset, f_late)]
    for edge, level, _ in visits:
        if early is None or level in early:
            curve.append((level, measure.frequency(t, ph0, half, edge + POINT_WAIT, edge + POINT_HOLD)))
    return sorted(curve)


def run_oscillator(bench, deck, visits, early, pair, v_preset, on_lock):
    """Run the oscillator deck, calling on_lock from its early record when that record allows. True when called."""
    run_dir = bench.run_dir
    marker = run_dir / "oscillator_early_done.txt"
    for path in (run_dir / "oscillator_early.txt", marker):
        path.unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(spice.run, deck, run_dir, "oscillator")
        called = False
        if early and wait_for_record(marker, job):
            called = early_lock(bench, run_dir / "oscillator_early.txt", visits, pair, v_preset, on_lock)
        job.result()
    return called


def early_lock(bench, path, visits, pair, v_preset, on_lock):
    """Call on_lock from the early record when it passes the drift check and its lock visits bracket N = 12."""
    half = bench.vdd / 2
    t, ph0, vreg, _, gate, feedback = oscillator_waves(path)
    vreg_drift, frequency_drift, f_late = oscillator_drift(t, ph0, vreg, half, REGULATOR_SETTLE)
    if not settled(vreg_drift, frequency_drift):
        print("early record: the regulator had not settled, so the transistor run waits for the whole sweep",
              flush=True)
        return False
    points = [point for point in tuning_curve(t, ph0, half, v_preset, f_late, visits, pair) if point[0] in pair]
    if len(points) != 2:
        raise spice.SimulationError(f"the early record holds {len(points)} of the two lock levels")
    target = N_TARGET * F_REF
    (low, f_low), (high, f_high) = points
    if not f_low >= target >= f_high:
        print(f"early record: {f_low / 1e6:.3f} MHz at {low:.4f} V and {f_high / 1e6:.3f} MHz at {high:.4f} V do "
              "not bracket the target, so the transistor run waits for the whole sweep", flush=True)
        return False
    v_lock, _ = lock_point([low, high], [f_low, f_high], target)
    regulator = running_state(t, vreg, gate, feedback, REGULATOR_SETTLE - STATE_WINDOW, REGULATOR_SETTLE)
    print(f"early record: lock at {v_lock:.4f} V between {low:.4f} and {high:.4f} V", flush=True)
    on_lock(v_lock, regulator)
    return True


def vctrl_capacitance(t, current, v_preset, visit):
    """Capacitance at VCTRL from the charge that the forcing source gives across a visit's step."""
    edge, level, _ = visit
    charge_before = measure.mean(t, current, edge - CAP_WINDOW, edge) * CAP_WINDOW
    charge_after = measure.mean(t, current, edge, edge + CAP_WINDOW) * CAP_WINDOW
    c_ring = (charge_before - charge_after) / (level - v_preset)
    if not 0 < c_ring < 5e-12:
        raise spice.SimulationError(f"implausible VCTRL capacitance {c_ring:.3g} F")
    return c_ring


def lock_point(sweep, frequencies, target):
    """Lock voltage and gain, from the tuning curve around the target."""
    pairs = list(zip(sweep, frequencies))
    if any(f <= 0 for _, f in pairs):
        raise spice.SimulationError("a tuning point gave no frequency")
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if f2 >= f1:
            raise spice.SimulationError(f"the tuning curve is not falling between {v1:.3f} and {v2:.3f} V")
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if f1 >= target >= f2:
            v_lock = v1 + (f1 - target) * (v2 - v1) / (f1 - f2)
            return v_lock, (f2 - f1) / (v2 - v1)
    raise spice.SimulationError(f"{target / 1e6:.1f} MHz is outside the chosen band "
                                f"({frequencies[-1] / 1e6:.1f} to {frequencies[0] / 1e6:.1f} MHz)")


def filter_state(netlist_text, level, prefix="xpll."):
    """Initial conditions that put every filter capacitor at one level."""
    ports = {"VIN": f"{prefix}PUMP", "VCTRL": "VCTRL"}
    nets = []
    for _, net, is_port in decks.cap_nodes(netlist_text, "loop_filter", "xfilter"):
        nets.append(ports.get(net.upper(), net) if is_port else f"{prefix}xfilter.{net}")
    for port in ports.values():
        if port not in nets:
            nets.append(port)
    return " ".join(f"v({net})={level:.4f}" for net in nets)


def regulator_state(regulator, prefix="xpll."):
    """Initial conditions that start the regulator in its running state at the preset level."""
    names = {"VREG": "VREG", "gate": "xregulator.gate", "feedback_half": "xregulator.feedback_half"}
    return " ".join(f"v({prefix}{names[key]})={value:.5f}" for key, value in regulator.items())


def pump_deck(header, cells, vdd, v_lock, icp_code):
    """Pump current into the lock voltage at the chosen code, and the preset level on the filter."""
    lines = [
        "* pump current at the lock voltage",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd}",
        f"Vout out 0 dc {v_lock:.4f}",
    ]
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("en", 1), ("preset", 0),
                        ("psel0", 0), ("psel1", 0), ("hold", 1), ("off", 0)):
        lines += [f"V{name} {name}_drive 0 dc {vdd * level}", f"R{name} {name}_drive {name} 1k"]
    for bit in range(4):
        lines += [f"Vi{bit} i{bit}_drive 0 dc {vdd * ((icp_code >> bit) & 1)}", f"Ri{bit} i{bit}_drive i{bit} 1k"]
    lines += [
        "xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 IREF_PUMP out VDD 0 charge_pump",
        decks.reference("VDD"),

        # second pump on its own filter, disabled and presetting at PSEL = 00
        "xpreset off hold off hold off hold off off i0 i1 i2 i3 preset_IREF_PUMP preset_out VDD 0 charge_pump",
        decks.reference("VDD", prefix="preset_"),
        "xpreset_filter preset_out preset_vctrl 0 loop_filter",
        ".control",
        "setplot const",
        "let sink = 0", "let source = 0", "let idle = 0", "let preset_level = 0",
        f"alter vup dc = {vdd}", "alter vupb dc = 0", "op", "let sink = -i(Vout)",
        "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
        "op", "let source = i(Vout)",
        "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op", "let idle = i(Vout)", "let preset_level = v(preset_vctrl)",
        "print sink source idle preset_level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def filter_deck(header, cells, c_ring):
    """Transimpedance of the filter from pump current to VCTRL, ring input added."""
    lines = [
        "* filter transimpedance",
        f".include {header}",
        f".include {cells}",
        "Iin 0 vin dc 0 ac 1",
        "Rbleed vin 0 1e12",
        "xfilter vin vctrl 0 loop_filter",
        f"Cring vctrl 0 {c_ring:.4g}",
        ".control",
        "ac dec 40 1k 1g",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata filter.txt real(v(vctrl)) imag(v(vctrl))",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def closing_control(vdd, total, saved, data_file, max_step, phase_step=PHASE_STEP, preset=True, pre_roll=PRE_ROLL,
                    ring="PH0"):
    """Pre-roll with the pump off, then the reference placed phase_step ahead of the next FB edge.

    The PFD is released, and the preset opened when it was held, between that FB edge's predecessor and the first
    reference edge, so the first edge pair it sees carries exactly the intended error. Without the preset the
    filter keeps its initial state through the pre-roll. The FB period comes from PRE_ROLL_RING_CYCLES cycles of
    the ring node, or from the pre-roll's last two FB edges when ring is None.
    """
    if ring is None:
        period = decks.template("fb_period_edges")
    else:
        period = decks.template("fb_period_ring", ring=ring, start=f"{pre_roll - PRE_ROLL_WINDOW:.6g}",
                                last_edge=PRE_ROLL_RING_CYCLES + 1, divide=N_TARGET, cycles=PRE_ROLL_RING_CYCLES)
    return decks.template("closing_control", half=vdd / 2, pre_roll=pre_roll, saved=saved, max_step=max_step,
                          total=f"{total:.6g}", fb_period=period.rstrip(), phase_step=phase_step,
                          first_reference=pre_roll + 10e-9, closing_steps=CLOSING_STEPS, vdd=vdd,
                          preset_level=vdd if preset else 0, data_file=data_file, **reference_pulse())


def replace_source(text, pin, waveform):
    """Logic sources with the dc level of one pin replaced by a waveform."""
    name = pin.lower()
    text, count = re.subn(rf"^V{name} {name}_drive 0 dc \S+$", f"V{name} {name}_drive 0 {waveform}", text,
                          flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"no source for {pin} among the logic sources")
    return text


def held_sources(levels, vdd, preset=True):
    """Logic sources with the pump held off, and the preset closed or open, until the bench releases them."""
    text = replace_source(decks.logic_sources(levels, vdd), "EN_CP", "pwl(0 0 1 0)")
    level = vdd if preset else 0
    return replace_source(text, "PRESET", f"pwl(0 {level} 1 {level})")


def reference_pulse():
    return {"edge": decks.EDGE, "ref_high": f"{0.5 / F_REF - 50e-12:.6g}", "ref_period": f"{1 / F_REF:.6g}"}


def loop_deck(header, cells, vdd, band, icp_code, initial, total, in_lock=False, phase_step=PHASE_STEP, supply=None,
              saved=LOOP_SAVED, data_file="closed.txt"):
    """Whole transistor loop at N = 12 with the reference phase_step ahead of FB, from the preset level or in lock.

    In lock the preset stays open and the filter keeps its initial state. supply gives the lines that drive VDD in
    place of a plain source, with the source named Vdd.
    """
    levels = dict(decks.code_levels(band, N_TARGET - 8, icp_code), EN_REG=1, EN_DIV=0, EN_CP=0, PRESET=0)
    sources = replace_source(held_sources(levels, vdd, preset=not in_lock), "EN_DIV", f"pwl(0 0 5n 0 5.05n {vdd})")
    control = closing_control(vdd, total, saved, data_file, MAX_STEP, phase_step=phase_step, preset=not in_lock)
    return decks.template("closed_loop", includes=decks.includes(header, cells),
                          supply="\n".join(supply or [f"Vdd VDD 0 dc {vdd}"]), sources=sources, vdd=vdd,
                          ref_ohms=decks.REF_SOURCE_OHMS, phase_loads=decks.phase_loads(vdd),
                          filter_state=initial["filter"], regulator_state=initial["regulator"],
                          vclamp=f"{initial['vreg']:.4f}", ring_kick=decks.RING_KICK.format(p="xpll."),
                          control=control, **reference_pulse())


def settling_deck(header, cells, vdd, icp_code, initial, sweep, frequencies, c_ring, closed_run):
    """Settling run: PFD, pump and filter on transistors, oscillator and divider behavioural."""
    levels = dict(decks.code_levels(0, 0, icp_code), EN_CP=0, PRESET=1)
    control = closing_control(vdd, SETTLING_PRE_ROLL + closed_run, "v(REF) v(FB) v(VCTRL)", "settling.txt",
                              SETTLING_STEP, pre_roll=SETTLING_PRE_ROLL, ring=None)
    return decks.template("settling", includes=decks.includes(header, cells, with_top=False), vdd=vdd,
                          sources=held_sources(levels, vdd), ref_ohms=decks.REF_SOURCE_OHMS,
                          bandgap=decks.reference("VDD"), c_ring=f"{c_ring:.4g}",
                          controls=" ".join(f"{v:.4f}" for v in sweep),
                          rates=" ".join(f"{f:.6g}" for f in frequencies), divide=N_TARGET,
                          high_cycles=N_TARGET // 2, half=vdd / 2, filter_state=initial["settling_filter"],
                          control=control, **reference_pulse())


def settling_run(bench, icp_code, initial, sweep, frequencies, c_ring):
    """Phase errors of the settling run, its lock time and its problems, from a longer run when the first has
    not settled."""
    for span in (CLOSED_RUN, LONG_CLOSED_RUN):
        deck = settling_deck(bench.header, bench.cells, bench.vdd, icp_code, initial, sweep, frequencies, c_ring,
                             span)
        found, _ = spice.run(deck, bench.run_dir, "settling")
        (ref_delay,) = spice.need(found, "ref_delay")
        _, _, times, errors = phase_record(bench.run_dir / "settling.txt", bench.vdd, ref_delay)
        try:
            lock = measure.settling(times, errors, SETTLE_WINDOW, SETTLE_TOLERANCE, 0.0, OFFSET_TOLERANCE)
            break
        except measure.NotSettled as problem:
            lock, failure = None, problem
            if span == CLOSED_RUN:
                print(f"the settling run had not settled after {span * 1e6:.1f} us ({problem}), "
                      f"so it runs again for {LONG_CLOSED_RUN * 1e6:.1f} us", flush=True)

    # report the run that was judged
    spice.report("settling_initial_error_ps", errors[0] * 1e12)
    spice.report("settling_error_after_ten_cycles_ps", errors[TEN_CYCLES] * 1e12)
    if lock is None:
        return times, errors, None, [f"the settling run did not settle: {failure}"]
    final = errors[times >= times[-1] - SETTLE_WINDOW].mean()
    spice.report("settling_final_error_ps", final * 1e12)
    return times, errors, lock, []


def phase_record(path, vdd, ref_delay, stop=None):
    """Reference edge times after closing, and the phase error at each, from a record cut at stop."""
    waves = measure.read_wrdata(path)
    names = list(waves)
    t = waves[names[0]]
    if stop is not None:
        if t[-1] < stop:
            raise spice.SimulationError(f"{path.name} ends at {t[-1]:.6g} s, before {stop:.6g} s")
        waves = {name: wave[t <= stop] for name, wave in waves.items()}
        t = waves[names[0]]
    closed = t >= ref_delay - 1 / F_REF
    times, errors = measure.phase_errors(t[closed], waves[names[1]][closed], waves[names[2]][closed], vdd / 2)
    return waves, names, times - ref_delay, errors


def pre_roll_frequency(waves, names, vdd):
    """Ring frequency of the transistor run over the window that ends at closing."""
    t, ph0 = waves[names[0]], waves[names[4]]
    return measure.frequency(t, ph0, vdd / 2, PRE_ROLL - PRE_ROLL_WINDOW, PRE_ROLL)


def pre_roll_checks(waves, names, vdd, regulator, f_expected):
    """VREG and ring frequency of the transistor run just before closing, against the settled regulator and the
    frequency that the ring should run at there."""
    t, vreg = waves[names[0]], waves[names[6]]
    vreg_error = measure.mean(t, vreg, PRE_ROLL - PRE_ROLL_WINDOW, PRE_ROLL) - regulator["VREG"]
    frequency_error = 100 * (pre_roll_frequency(waves, names, vdd) / f_expected - 1)
    spice.report("transistor_preroll_vreg_error_mv", vreg_error * 1e3)
    spice.report("transistor_preroll_frequency_error_pct", frequency_error)
    problems = []
    if abs(vreg_error) > PRE_ROLL_VREG_LIMIT:
        problems.append(f"VREG before closing is {vreg_error * 1e3:.2f} mV from its settled value")
    if abs(frequency_error) > PRE_ROLL_FREQUENCY_LIMIT:
        problems.append(f"the ring before closing runs {frequency_error:.3f} % from its settled tuning point")
    return problems


def first_correction(errors, f_free):
    """FB drift per reference cycle of the free ring at f_free, and the first cycle's change beyond it.

    A ring started off frequency drifts by itself, so the first correction is judged against that drift. In lock
    f_free is the ring's own frequency before closing and the drift is close to zero.
    """
    if len(errors) < 2:
        raise spice.SimulationError("the transistor run has fewer than two phase errors")
    if not f_free > 0:
        raise spice.SimulationError(f"the free ring's frequency {f_free} Hz is not positive")
    free_drift = N_TARGET / f_free - 1 / F_REF
    return free_drift, errors[1] - errors[0] - free_drift


def lock_guess(parameters, band):
    """The model's lock voltage on the band, or None when its band row holds none."""
    try:
        v_lock, _ = model_lock(parameters, band)
    except spice.SimulationError as problem:
        print(f"no guess of the lock voltage: {problem}", flush=True)
        return None
    print(f"lock visits at {v_lock - LOCK_SPAN:.4f} and {v_lock + LOCK_SPAN:.4f} V about the model's lock voltage",
          flush=True)
    return v_lock


def model_lock(parameters, band):
    """Lock voltage and tuning slope of the model's band row at N = 12."""
    from strobe import characterise, modelbench
    try:
        return modelbench.lock_point(parameters["vctrl_levels"], parameters["bands"][band]["freq"],
                                     N_TARGET * F_REF)
    except characterise.CharacterisationError as problem:
        raise spice.SimulationError(f"the model's band {band} has no lock point: {problem}") from None


def table_frequency(levels, frequencies, vctrl):
    """Frequency of a band row at vctrl, linear between the levels and along the end segments beyond them."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != frequencies.shape:
        raise spice.SimulationError(f"a band row of {frequencies.size} frequencies at {levels.size} levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies)) and np.isfinite(vctrl)):
        raise spice.SimulationError("a band row or its VCTRL is not finite")
    if np.any(np.diff(levels) <= 0):
        raise spice.SimulationError("the levels of a band row do not rise")
    segment = int(np.clip(np.searchsorted(levels, vctrl) - 1, 0, levels.size - 2))
    along = (vctrl - levels[segment]) / (levels[segment + 1] - levels[segment])
    return float(frequencies[segment] + along * (frequencies[segment + 1] - frequencies[segment]))


def preset_error_pct(parameters, band, v_preset, f_preset):
    """The model's frequency at the preset level against the settled transistor ring there, in percent, positive
    when the model runs fast."""
    if not f_preset > 0:
        raise spice.SimulationError(f"the transistor ring's frequency {f_preset} Hz at the preset level is not "
                                    "positive")
    modelled = table_frequency(parameters["vctrl_levels"], parameters["bands"][band]["freq"], v_preset)
    return 100 * (modelled / f_preset - 1), modelled


def model_response(parameters, band, icp_code, vctrl, cycles, run_dir, folder="model"):
    """Phase error of the model at each reference edge after a 2 ns step, from VCTRL at vctrl."""
    from strobe import model
    folder = run_dir / folder
    folder.mkdir(parents=True, exist_ok=True)
    try:
        errors = model.step_response(parameters, band, icp_code, vctrl, PHASE_STEP, cycles, folder)
    except model.ModelError as problem:
        raise spice.SimulationError(f"the model's step response failed: {problem}") from None
    errors = np.asarray(errors, dtype=float)
    if errors.size != cycles:
        raise spice.SimulationError(f"the model gave {errors.size} phase errors, not {cycles}")
    return errors


def write_series(path, times, errors):
    """Phase errors at the reference edges after closing, in the layout of an ngspice wrdata file."""
    rows = "".join(f" {time_point:.9e} {error:.9e}\n" for time_point, error in zip(times, errors))
    path.write_text(" time phase_error\n" + rows)


def model_difference(name, errors, modelled):
    """Largest difference of the transistor and model responses as a percentage of the step, with its edge."""
    shared = min(len(errors), len(modelled))
    if shared < COMPARED_EDGES:
        raise spice.SimulationError(f"{name}: {shared} phase errors to compare, not {COMPARED_EDGES}")
    errors, modelled = np.asarray(errors[:COMPARED_EDGES]), np.asarray(modelled[:COMPARED_EDGES])
    difference = measure.largest_difference_pct(errors, modelled, PHASE_STEP)
    edge = int(np.argmax(np.abs(errors - modelled)))
    print(f"{name}: largest difference {difference:.2f} % of the step at reference edge {edge}", flush=True)
    return difference


def lock_comparison(calibration, band, icp_code, kvco, icp, times, errors, run_dir):
    """The model in its own lock with the same step, against the transistor run in lock."""
    parameters = calibration["parameters"]
    v_model, kvco_model = model_lock(parameters, band)
    icp_model = 0.5 * (parameters["icp_sink"][icp_code] + parameters["icp_source"][icp_code])
    spice.report("model_vlock_v", v_model)
    spice.report("model_kvco_mhz_per_v", kvco_model / 1e6)
    spice.report("model_kvco_error_pct", 100 * (kvco_model / kvco - 1))
    spice.report("model_icp_ua", icp_model * 1e6)
    spice.report("model_icp_error_pct", 100 * (icp_model / icp - 1))
    print(f"model in its own lock: band {band} at {v_model:.4f} V, ICP code {icp_code}, "
          f"{PHASE_STEP * 1e9:g} ns step", flush=True)
    modelled = model_response(parameters, band, icp_code, v_model, len(errors), run_dir)
    write_series(run_dir / "model_errors.txt", times, modelled)
    spice.report("model_initial_error_ps", modelled[0] * 1e12)
    spice.report("model_last_error_ps", modelled[-1] * 1e12)
    return modelled


def preset_comparison(calibration, band, icp_code, v_preset, f_preset, times, settle_errors, run_dir):
    """The model's frequency at the preset level, and its step response from there against the settling run's."""
    parameters = calibration["parameters"]
    error, modelled_hz = preset_error_pct(parameters, band, v_preset, f_preset)
    print(f"model at the preset level {v_preset:.4f} V: {modelled_hz / 1e6:.3f} MHz against "
          f"{f_preset / 1e6:.3f} MHz on the settled transistor ring, target 0.2 %, judged by no row", flush=True)
    spice.report("model_preset_error_pct", error)
    print("model from the preset level: compared with the settling run's first cycles, because the transistor run "
          "now starts in lock; judged by no row", flush=True)
    modelled = model_response(parameters, band, icp_code, v_preset, COMPARED_EDGES, run_dir, folder="model_preset")
    write_series(run_dir / "preset_model_errors.txt", times[:COMPARED_EDGES], modelled)
    spice.report("preset_start_model_error_pct", model_difference("preset start", settle_errors, modelled))
    return modelled


def print_edges(times, errors, modelled, settle_errors, preset_modelled):
    """Phase errors of the four responses at each compared reference edge, a missing response left out."""
    def shown(series, k):
        return f"{series[k] * 1e12:9.2f} ps" if series is not None and k < len(series) else "     none"

    for k in range(min(COMPARED_EDGES, len(times))):
        print(f"reference edge {k} at {times[k] * 1e9:6.1f} ns: in lock, transistor {shown(errors, k)} and model "
              f"{shown(modelled, k)}; from the preset level, settling run {shown(settle_errors, k)} and model "
              f"{shown(preset_modelled, k)}", flush=True)


def calibrate(bench):
    """Band and pump code as the logic chooses them on the model at N = 12, with its parameter set."""
    from strobe import model
    from strobe.modelbench import model_bench
    settle = {}
    try:
        parameters, results = model_bench(bench, record=settle)
    except model.ModelError as problem:
        raise spice.SimulationError(f"model run failed: {problem}")
    if N_TARGET not in results:
        raise spice.SimulationError(f"the model bench gave no calibration at N = {N_TARGET}")
    chosen = results[N_TARGET]
    return {"band": int(chosen["band"]), "icp": int(chosen["icp"]), "parameters": parameters, "settle": settle,
            "figures": chosen}


def transistor_folder(bench):
    return bench.run_dir / CLOSED_FOLDER


def transistor_deck(bench, band, icp_code, v_lock, regulator):
    """Transistor loop over ten reference cycles in lock, every filter node at v_lock, with the phase step."""
    initial = {"filter": filter_state(bench.netlist, v_lock), "regulator": regulator_state(regulator),
               "vreg": regulator["VREG"]}
    total = PRE_ROLL + 10e-9 + 1.1 / F_REF + TEN_CYCLES / F_REF + CYCLE_TAIL + STOP_MARGIN
    return loop_deck(bench.header, bench.cells, bench.vdd, band, icp_code, initial, total, in_lock=True)


def start_transistor_run(pool, bench, band, icp_code, v_lock, regulator):
    """Transistor run in a second ngspice, in lock at the lock voltage on the oscillator's settled regulator."""
    print(f"transistor run: every analog block on transistors, ten reference cycles in lock at {v_lock:.4f} V "
          f"with REF {PHASE_STEP * 1e9:g} ns early, beside the settling run", flush=True)
    deck = transistor_deck(bench, band, icp_code, v_lock, regulator)
    return pool.submit(spice.run, deck, transistor_folder(bench), "closed")


def transistor_record(bench, found):
    """Closing time and the transistor run's record over ten reference cycles."""
    (ref_delay,) = spice.need(found, "ref_delay")
    stop = ref_delay + TEN_CYCLES / F_REF + CYCLE_TAIL
    waves, names, times, errors = phase_record(transistor_folder(bench) / "closed.txt", bench.vdd, ref_delay, stop)
    return ref_delay, waves, names, times, errors


def whole_run(bench, calibration, band, icp_code, initial, v_preset, closed_run, started):
    """Every analog block on transistors for the whole settling from the preset level, outside CI."""
    vdd, run_dir = bench.vdd, bench.run_dir
    print(f"whole transistor run: {closed_run * 1e6:.2f} us after closing", flush=True)
    deck = loop_deck(bench.header, bench.cells, vdd, band, icp_code, initial, PRE_ROLL + closed_run)
    found, _ = spice.run(deck, run_dir, "whole")
    (ref_delay,) = spice.need(found, "ref_delay")
    waves, names, times, errors = phase_record(run_dir / "closed.txt", vdd, ref_delay)
    t = waves[names[0]]
    problems = pre_roll_checks(waves, names, vdd, initial["regulator_values"], initial["f_preset"])
    spice.report("whole_initial_error_ps", errors[0] * 1e12)
    power = measure.average_power(t, -waves[names[5]], vdd, t[-1] - SETTLE_WINDOW, t[-1])
    spice.report("whole_power_mw", power * 1e3)
    for time_point, error in zip(times, errors):
        print(f"phase error at {time_point * 1e6:8.4f} us: {error * 1e12:9.2f} ps", flush=True)
    try:
        lock = measure.settling(times, errors, SETTLE_WINDOW, SETTLE_TOLERANCE, 0.0, OFFSET_TOLERANCE)
        spice.report("whole_lock_us", lock * 1e6)
    except measure.NotSettled as problem:
        problems.append(f"the whole transistor loop did not settle: {problem}")
    write_series(run_dir / "whole_transistor_errors.txt", times, errors)

    # model from the same preset start
    modelled = model_response(calibration["parameters"], band, icp_code, v_preset, len(errors), run_dir)
    write_series(run_dir / "whole_model_errors.txt", times, modelled)
    spice.report("whole_model_error_pct", measure.largest_difference_pct(errors, modelled, PHASE_STEP))
    spice.report("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)
    print(f"wall time {(time.time() - started) / 60:.1f} min", flush=True)
    if problems:
        raise spice.SimulationError("; ".join(problems))


def main():
    arguments = parse_arguments()
    started = time.time()
    stand_ins = [block for block in arguments.stand_ins.split(",") if block]
    bench = decks.Bench(arguments.bench, stand_ins)
    if arguments.bench == "model":
        from strobe import model, modelbench
        copy = os.environ.get("MODEL_PARAMETERS")
        title = (f"generated by benches/loop.py --bench model with MODEL_PARAMETERS={copy}, at the "
                 f"{os.environ.get('SIGNOFF_CORNER')} corner and {os.environ.get('SIGNOFF_TEMP')} C, "
                 "from schematic block measurements") if copy else None
        try:
            modelbench.model_bench(bench, copy, title)
        except model.ModelError as problem:
            raise spice.SimulationError(f"model run failed: {problem}")
        return
    run_dir, header, vdd, cells, netlist = bench.run_dir, bench.header, bench.vdd, bench.cells, bench.netlist
    target = N_TARGET * F_REF

    # band and pump code from the calibration
    calibration = calibrate(bench)
    band, icp_code = calibration["band"], calibration["icp"]
    print(f"calibration on the model at N = {N_TARGET}: band {band}, ICP code {icp_code}", flush=True)
    spice.report("band", band)

    # preset level of the pump on its filter, at a nominal code
    found, _ = spice.run(pump_deck(header, cells, vdd, vdd / 2, 7), run_dir, "preset")
    (v_preset,) = spice.need(found, "preset_level")
    spice.report("vpreset_v", v_preset)

    # tuning curve of the band, the transistor run starting in lock from the early record
    whole = os.environ.get("LOOP_WHOLE_US")
    pool = ThreadPoolExecutor(max_workers=1)
    early = {}

    def on_lock(v_lock, state):
        early.update(v_lock=v_lock, job=start_transistor_run(pool, bench, band, icp_code, v_lock, state))

    guess = lock_guess(calibration["parameters"], band)
    sweep, frequencies, c_ring, regulator, f_preset = settled_oscillator(
        bench, band, v_preset, calibration["settle"], guess=guess, on_lock=None if whole else on_lock)
    v_lock, kvco = lock_point(sweep, frequencies, target)
    spice.report("vlock_v", v_lock)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    spice.report("kvco_per_f", kvco / target)

    # start the transistor run in lock beside the rest, unless the early record started it
    transistor = early.get("job")
    if transistor is not None and abs(early["v_lock"] - v_lock) > 1e-6:
        raise spice.SimulationError(f"the transistor run started at {early['v_lock']:.6f} V, and the whole sweep "
                                    f"puts the lock at {v_lock:.6f} V")
    if transistor is None and not whole:
        transistor = start_transistor_run(pool, bench, band, icp_code, v_lock, regulator)

    # pump current at the chosen code
    found, _ = spice.run(pump_deck(header, cells, vdd, v_lock, icp_code), run_dir, "pump")
    sink, source, idle = spice.need(found, "sink", "source", "idle")
    icp = 0.5 * (sink + source)
    spice.report("icp_code", icp_code)
    spice.report("icp_ua", icp * 1e6)
    spice.report("icp_mismatch_pct", 100 * (sink - source) / icp)

    # linear loop on the whole filter network
    spice.run(filter_deck(header, cells, c_ring), run_dir, "filter")
    table = measure.read_wrdata(run_dir / "filter.txt")
    names = list(table)
    impedance = table[names[1]] + 1j * table[names[2]]
    crossover, margin = loopcalc.margin_from_impedance(table[names[0]], impedance, icp, abs(kvco), N_TARGET, F_REF)
    spice.report("crossover_mhz", crossover / 1e6)
    spice.report("margin_deg", margin)
    spice.report("model_crossover_mhz", calibration["figures"]["bw_mhz"])
    spice.report("model_margin_deg", calibration["figures"]["pm_deg"])

    initial = {"filter": filter_state(netlist, v_preset), "settling_filter": filter_state(netlist, v_preset, ""),
               "regulator": regulator_state(regulator), "regulator_values": regulator,
               "vreg": regulator["VREG"], "f_preset": f_preset}
    if whole:
        whole_run(bench, calibration, band, icp_code, initial, v_preset, float(whole) * 1e-6, started)
        return

    # settling run with the oscillator and divider fitted to this corner
    print("settling run: PFD, pump and filter on transistors; oscillator and divider behavioural, "
          "fitted to the settled tuning curve and VCTRL capacitance above, from the preset level", flush=True)
    settle_times, settle_errors, lock, problems = settling_run(bench, icp_code, initial, sweep, frequencies, c_ring)
    write_series(run_dir / "settling_errors.txt", settle_times, settle_errors)

    # ten reference cycles in lock with every block on transistors
    print("transistor run: waiting for its ngspice", flush=True)
    found, _ = transistor.result()
    pool.shutdown()
    ref_delay, waves, names, times, errors = transistor_record(bench, found)
    problems += pre_roll_checks(waves, names, vdd, regulator, target)
    t = waves[names[0]]
    vctrl, clock, supply = (waves[name] for name in names[3:6])
    counts = measure.cycles_between(t, clock, waves[names[2]], vdd / 2, ref_delay)
    spice.report("transistor_cycles", len(counts))
    spice.report("transistor_count_min", min(counts))
    spice.report("transistor_count_max", max(counts))
    write_series(run_dir / "transistor_errors.txt", times, errors)
    spice.report("transistor_initial_error_ps", errors[0] * 1e12)
    spice.report("transistor_last_error_ps", errors[-1] * 1e12)
    closing = t >= ref_delay
    spice.report("transistor_vctrl_move_mv", 1e3 * (vctrl[closing][-1] - vctrl[closing][0]))

    # size the first correction against the free ring before closing
    f_free = pre_roll_frequency(waves, names, vdd)
    free_drift, correction = first_correction(errors, f_free)
    print(f"free ring before closing: {f_free / 1e6:.4f} MHz, drifting FB by {free_drift * 1e12:+.2f} ps a "
          "reference cycle", flush=True)
    spice.report("transistor_free_drift_ps", free_drift * 1e12)
    spice.report("transistor_first_correction_ps", correction * 1e12)

    # power in lock
    power = measure.average_power(t, -supply, vdd, t[-1] - POWER_WINDOW, t[-1])
    spice.report("power_mw", power * 1e3)

    # judge the count and the sign of the first correction
    if len(counts) != TEN_CYCLES or min(counts) != N_TARGET or max(counts) != N_TARGET:
        problems.append(f"the transistor divider gave {counts} clock cycles per FB period, "
                        f"not {TEN_CYCLES} periods of {N_TARGET}")
    if not (errors[0] > 0 and correction < 0):
        problems.append(f"the first cycle moved the late FB edge by {correction * 1e12:+.1f} ps against the free ring, "
                        "not earlier")
    if lock is not None:
        print("lock_us comes from the settling run; the transistor run shows the count and the correction", flush=True)
        spice.report("lock_us", lock * 1e6)

    # model against the transistor run, each in its own lock
    modelled = preset_modelled = None
    try:
        modelled = lock_comparison(calibration, band, icp_code, kvco, icp, times, errors, run_dir)
        spice.report("model_error_pct", model_difference("in lock", errors, modelled))
    except (spice.SimulationError, measure.MeasurementError) as problem:
        problems.append(str(problem))

    # model and settling run, both from the preset level
    try:
        preset_modelled = preset_comparison(calibration, band, icp_code, v_preset, f_preset, settle_times,
                                            settle_errors, run_dir)
    except (spice.SimulationError, measure.MeasurementError) as problem:
        problems.append(str(problem))
    print_edges(times, errors, modelled, settle_errors, preset_modelled)

    spice.report("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)
    print(f"wall time {(time.time() - started) / 60:.1f} min", flush=True)
    if problems:
        raise spice.SimulationError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, OSError, ValueError) as problem:
        spice.fail(str(problem))
