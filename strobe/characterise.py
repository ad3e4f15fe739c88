"""Block measurements for the model"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from strobe import decks, measure, spice

CODES = 32
PUMP_CODES = 16
F_REF = 50e6

# Band table timing, in cycles of the expected period. The first period after the start is about 4% fast, the
# first whole period after a VCTRL step is already settled (hand-run oscillator, band 20, typical, from the settled
# regulator), and the window allows a ring 5% slower than its prediction. The window's ends serve the range alone
# and are read over one period. Most codes take their time step from the truncation error, so 20 or 24 steps a cycle
# save only 3 to 4% of the time steps and move single readings by up to 0.1%, the highest codes 0.05% low.
STEPS_PER_CYCLE = 30
START_CYCLES = 1.5
LEVEL_SETTLE_CYCLES = 0.5
PERIODS = 2
END_PERIODS = 1
WARM_UP_PERIODS = 1
WINDOW_MARGIN = 1.05

# First code of a run
# The frequency grows by 1.042 a code at the least (drift bench, fast, 125 C, 1.14 V, d293281) and by 1.064
# at the most (range bench, typical, extracted ring, 52324dd), so the bounds grow more slowly and faster.
FIRST_SLOWEST_HZ = 100e6
FIRST_FASTEST_HZ = 300e6
SLOWEST_GROWTH = 1.04
FASTEST_GROWTH = 1.08
FIRST_RATIO = 1.04

# Spread of a band's levels about its middle level, wider than any band read so far, for the code that follows a
# warm-up code read at the middle level only
LOWEST_LEVEL_RATIO = 0.8
HIGHEST_LEVEL_RATIO = 1.25

# Band table runs side by side
TABLE_RUNS = 4
WARM_UP_CODES = 1

# Expected CPU of each band code, in units of a high code's, from the time steps of each code in the CI run of
# 2cfa204 at typical, slow, fast and both 125 C corners. The lower codes take up to twice as many, code 0 on the
# bounds about two more, and a run's warm-up code and the first code after it about one more between them.
LOW_CODE_EXTRA = 0.9
LOW_CODE_SPAN = 26
SESSION_FIRST_COST = 2.0
WARM_UP_COST = 0.7
RUN_FIRST_COST = 0.35

# Regulator's settled state and the reading's correction to it
PASS_CURRENT = "@n.xregulator.xmpass.nsg13_lv_pmos[ids]"
RING_CURRENT_EXPONENT = 3.0
GUESS_SHARE = 0.8
READ_STATE = ("vreg", "pass", "gate", "feedback")
SAVED = ("v(N0)", "v(N4)", "v(VREG)", "v(xregulator.gate)", "v(xregulator.feedback_half)", PASS_CURRENT)
SENSITIVITY_RANGE = (0.5, 6.0)

CHARGE_STEP = 0.05
CHARGE_CYCLES = 8
CHARGE_TARGET_HZ = 600e6

PUMP_PROBE_CODE = 7
FILTER_BIAS_OHMS = 10e6
FILTER_POINTS_PER_DECADE = 20
FILTER_START_HZ = 10e3
FILTER_STOP_HZ = 1e9
FIT_STOP_HZ = 100e6
FIT_ITERATIONS = 200
FIT_TOLERANCE = 0.03

PFD_DELAY = 1e-9
PFD_PULSES = 2
PFD_STEP = 10e-12
PFD_TAIL = 3e-9
PRESET_AT = 20e-9
PRESET_RUN = 3e-6
PRESET_STEP = 2e-9

# Preset release, read PRESET_KICK_AT after the edge and as a mean once R1 has shared the charge out
PRESET_RELEASE_AT = 20e-9
# A largest step that divides neither the print step nor the stop time. At 20 ps the release stopped with a time
# step too small at its stop time at typical (CI run of c2fe40a), and at 17 ps it ran at typical, slow and fast.
PRESET_RELEASE_STEP = 17e-12
PRESET_RELEASE_PRINT = 100e-12
PRESET_BEFORE = 10e-9
PRESET_KICK_AT = 3e-9
PRESET_SETTLED_FROM = 150e-9
PRESET_SETTLED_TO = 200e-9

# Ring current, averaged over whole periods after the start kick
LOAD_FIRST_RISE = 2
LOAD_PERIODS = 4
LOAD_STEPS_PER_CYCLE = 20

# VREG start and band steps
VREG_CODES = (16, 8)
VREG_START_AT = 20e-9
VREG_STEP_AT = 20e-6
VREG_BACK_AT = 25e-6
VREG_FIT_SPAN = 3e-6
VREG_STOP = VREG_BACK_AT + VREG_FIT_SPAN + 0.2e-6

# Hold the step at 2 ns. At 5 ns the start delay moved 1.1%, against 0.13% between 2 and 1 ns (this deck by hand at
# typical on the circuits of 2cfa204).
VREG_MAX_STEP = 2e-9
VREG_CREEP_STEP = 100e-9
VREG_CREEP_FROM = 30e-6
VREG_CREEP_STOP = 600e-6
VREG_FIT_LIMIT = 0.05
STEP_FIT_ROUNDS = 400
START_FIT_LOW = 0.2
START_FIT_HIGH = 0.95
CREEP_FLOOR = 5e-4

WINDOW_LADDER = tuple(0.45e-9 + 100e-12 * k for k in range(16))
WINDOW_STRIDE = 4
WINDOW_FIRST_EDGE = 5e-9
WINDOW_RELEASE = 2e-9
WINDOW_WARM_CYCLES = 1
WINDOW_READ_AT = 0.4
WINDOW_STEP = 2e-9
WINDOW_HIGH = 2 / 3
WINDOW_LOW = 1 / 3

REGULATOR_NODES = ("VREG", "gate", "feedback_half")


class CharacterisationError(spice.SimulationError):
    pass


def window_levels(vdd):
    """VCTRL levels of the band table, the slowest first.

    The window's ends give the range. The gain count's presets at 3/8 and 5/8 of VDD and the search level at VDD/2
    are levels of their own, and the levels halfway between them follow the curve where the loop locks.
    """
    return [vdd - 0.3, 5 * vdd / 8, 9 * vdd / 16, vdd / 2, 7 * vdd / 16, 3 * vdd / 8, 0.3]


def gain_levels(vdd):
    """Levels of the band table from the 5/8 preset to the 3/8 preset, the slowest first."""
    return [level for level in window_levels(vdd) if 3 * vdd / 8 - 1e-9 <= level <= 5 * vdd / 8 + 1e-9]


def _slowest_hz(code):
    return FIRST_SLOWEST_HZ * SLOWEST_GROWTH ** code


def _fastest_hz(code):
    return FIRST_FASTEST_HZ * FASTEST_GROWTH ** code


def _expectation_lines(code, count, session_first, run_first, middle):
    """Control lines that predict each level's frequency of one code from the codes run before it.

    The first code of a session has nothing to predict it, so its windows assume the slowest ring and its time step
    the fastest, both scaled from code 0 by a conservative growth a code. A code after a warm-up code takes that
    code's middle level and the widest spread of levels about it.
    """
    fastest = f"expect{count - 1}"
    if code == session_first:
        lines = [f"let expect{k} = {_slowest_hz(code):g}" for k in range(count)]
        fastest = f"{_fastest_hz(code):g}"
    elif code == run_first:
        lines = [f"let expect{k} = f{code - 1}_{middle}*{FIRST_RATIO}*{LOWEST_LEVEL_RATIO}" for k in range(count)]
        fastest = f"f{code - 1}_{middle}*{FASTEST_GROWTH}*{HIGHEST_LEVEL_RATIO}"
    elif code - 1 in (session_first, run_first):
        lines = [f"let expect{k} = f{code - 1}_{k}*{FIRST_RATIO}" for k in range(count)]
    else:
        lines = [f"let expect{k} = f{code - 1}_{k}*f{code - 1}_{k}/f{code - 2}_{k}" for k in range(count)]
    lines.append(f"let max_step = 1/({fastest}*{STEPS_PER_CYCLE})")
    return lines


def _timeline_lines(levels, read, periods):
    """Control lines that place the VCTRL steps and each level's window in predicted cycles.

    Each window holds the whole periods to be read from any first crossing, with a margin for a slow prediction.
    """
    window = {k: (periods[k] + 0.5) * WINDOW_MARGIN for k in read}
    first = read[0]
    lines = [f"let window_start{first} = {START_CYCLES}/expect{first}",
             f"let window_end{first} = window_start{first} + {window[first]:g}/expect{first}"]
    for before, k in zip(read, read[1:]):
        lines += [f"let edge{k} = window_end{before}",
                  f"let edge{k}b = edge{k} + 50e-12",
                  f"let window_start{k} = edge{k} + {LEVEL_SETTLE_CYCLES}/expect{k}",
                  f"let window_end{k} = window_start{k} + {window[k]:g}/expect{k}"]
    lines.append(f"let stop_time = window_end{read[-1]}")
    points = [f"0 {levels[first]:.4f}"]
    for before, k in zip(read, read[1:]):
        points += [f"$&edge{k} {levels[before]:.4f}", f"$&edge{k}b {levels[k]:.4f}"]
    lines.append(f"alter @vforce[pwl] = [ {' '.join(points)} ]")
    return lines


def level_periods(levels, vdd):
    """Whole periods read at each level: the levels from preset to preset over several, the others over one."""
    inner = gain_levels(vdd)
    return [PERIODS if any(abs(level - known) < 1e-9 for known in inner) else END_PERIODS for level in levels]


def _code_lines(levels, periods, code, session_first, run_first, saved):
    """One code's control lines: its band, predictions, VCTRL steps and windows, and what each window reads.

    A warm-up code ahead of the run's first code is read at the middle level only, over one period.
    """
    count = len(levels)
    middle = count // 2
    read = list(range(count))
    if code < run_first:
        read, periods = [middle], {middle: WARM_UP_PERIODS}
    blocks = [decks.template("band_level", code=code, level=k, last=2 * periods[k] + 1, periods=periods[k])
              for k in read]
    figures = [f"{name}{code}_{k}" for k in read for name in ("f",) + READ_STATE] + [f"tap{code}"]
    return decks.template(
        "band_code", code=code, band="\n".join(decks.control_code("code")),
        expect="\n".join(_expectation_lines(code, count, session_first, run_first, middle)),
        timeline="\n".join(_timeline_lines(levels, read, periods)), current=PASS_CURRENT, levels="\n".join(blocks),
        figures=" ".join(figures), saved=saved)


def band_run_deck(header, cells, vdd, levels, first, stop, warm_up=WARM_UP_CODES):
    """Band codes first to stop - 1, each from its own operating point, VCTRL stepped across the window.

    Each code's windows are sized in cycles of a frequency predicted from the codes run before it, and its time step
    is a fixed share of the fastest level's period. Up to warm_up codes below first are read at the middle level
    ahead of it to predict it, and are not used. Each window reads the ring's frequency over whole periods of its
    differential N0 - N4 crossing, which interpolates about four times closer than PH0's edge, and the regulator's
    VREG, pass current, gate and feedback over the same span.
    """
    count = len(levels)
    start = max(0, first - warm_up)
    codes = range(start, stop)
    names = ["rest", "clamp", "code", *[f"bit{b}" for b in range(5)], *[f"expect{k}" for k in range(count)],
             *[f"window_start{k}" for k in range(count)], *[f"window_end{k}" for k in range(count)],
             *[f"edge{k}" for k in range(1, count)], *[f"edge{k}b" for k in range(1, count)]]
    names += [f"{name}{code}_{k}" for code in codes for k in range(count) for name in ("f",) + READ_STATE]
    names += [f"tap{code}" for code in codes]
    return decks.template(
        "band_run", circuit=decks.oscillator(header, cells, vdd, 0, f"pwl(0 {levels[0]:.4f})"),
        declared="\n".join(f"let {name} = 0" for name in dict.fromkeys(names)),
        codes="\n".join(_code_lines(levels, level_periods(levels, vdd), code, start, first,
                                    " ".join(SAVED + (f"v(xregulator.tap{code})",))) for code in codes))


def regulator_deck(header, cells, vdd, reading, first, stop, exponent=RING_CURRENT_EXPONENT):
    """The regulator alone at each band code, loaded by the running ring current that the band table read.

    reading maps each code to the VREG and pass current read at the middle level. The ring's share of that
    current is scaled to the settled VREG as a power of VREG.
    """
    codes = []
    for code in range(first, stop):
        vreg, current = reading[code]
        bits = "\n".join(f"alter vb{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(5))
        codes.append(decks.template(
            "band_regulator_code", code=code, bits=bits, guess=f"{GUESS_SHARE * current:.6e}", current=PASS_CURRENT,
            current_read=f"{current:.6e}", vreg_read=f"{vreg:.6f}", exponent=exponent))
    names = [f"settled_{name}{code}" for code in range(first, stop) for name in ("vreg", "gate", "feedback", "load")]
    return decks.template(
        "band_regulator", includes=decks.includes(header, cells), vdd=vdd,
        sources=decks.logic_sources(dict(decks.code_levels(first, 0, 0), EN_REG=1), vdd),
        regulator=decks.top_instances(("regulator",)), declared="\n".join(f"let {name} = 0" for name in names),
        codes="\n".join(codes))


def charge_deck(header, cells, vdd, levels, code, frequency, state):
    """One band code at the middle level from its settled regulator, VCTRL stepped by a little after whole cycles.

    The ring's VCTRL capacitance is the charge that the step moves, less the charge of the periodic gate
    current, which cancels over whole cycles on both sides of the step.
    """
    level = levels[len(levels) // 2]
    return decks.template(
        "band_charge", circuit=decks.oscillator(header, cells, vdd, code, f"pwl(0 {level:.4f})"),
        vreg=f"{state['VREG']:.6f}", gate=f"{state['gate']:.6f}", feedback=f"{state['feedback_half']:.6f}",
        period=f"{1 / frequency:.9e}", start_cycles=START_CYCLES, cycles=CHARGE_CYCLES,
        tail_cycles=CHARGE_CYCLES + 2, steps=STEPS_PER_CYCLE, level=f"{level:.4f}",
        stepped=f"{level + CHARGE_STEP:.4f}", step=CHARGE_STEP)


def code_cost(code):
    """Expected CPU of one band code read after the codes that predict it, in units of a high code's."""
    return 1 + LOW_CODE_EXTRA * max(0.0, 1 - code / LOW_CODE_SPAN)


def run_cost(first, stop):
    """Expected CPU of a band table run of codes first to stop - 1, with its warm-up or its start on the bounds."""
    start = SESSION_FIRST_COST if first == 0 else WARM_UP_COST + RUN_FIRST_COST
    return start + sum(code_cost(code) for code in range(first, stop))


def table_runs(count=CODES, runs=TABLE_RUNS):
    """First and stop code of each band table run, the codes shared out so that the largest expected CPU of a run
    is the least it can be.
    """
    if not 0 < runs <= count:
        raise CharacterisationError(f"{count} codes do not fill {runs} band table runs")

    # Find the best split of codes 0 to stop - 1 into each count of runs, one run more at a time
    best = {0: (0.0, [])}
    for index in range(1, runs + 1):
        best = {stop: min((max(worst, run_cost(first, stop)), spans + [(first, stop)])
                          for first, (worst, spans) in best.items() if first < stop)
                for stop in range(index, count - runs + index + 1)}
    return best[count][1]


def join_runs(found_runs, spans, count):
    """Each code's readings at every level and its tap, from the printed figures of each run, in code order.

    The readings of a code are a dict of lists over the levels: f, vreg, pass, gate and feedback.
    """
    if len(found_runs) != len(spans):
        raise CharacterisationError(f"{len(found_runs)} band table runs printed, {len(spans)} expected")
    if sorted(code for first, stop in spans for code in range(first, stop)) != list(range(CODES)):
        raise CharacterisationError("the band table runs do not cover every code exactly once")
    failures = sum(spice.need(found, "failures")[0] for found in found_runs)
    if failures:
        raise CharacterisationError(f"{int(failures)} band table frequencies were not measured")
    readings, taps = {}, {}
    for found, (first, stop) in zip(found_runs, spans):
        for code in range(first, stop):
            readings[code] = {name: spice.need(found, *[f"{name}{code}_{k}" for k in range(count)])
                              for name in ("f",) + READ_STATE}
            (taps[code],) = spice.need(found, f"tap{code}")
    return [readings[code] for code in range(CODES)], [taps[code] for code in range(CODES)]


def join_regulator(found_runs, spans):
    """Settled VREG, pass gate, feedback and ring load of every code, from the regulator runs."""
    states = {}
    for found, (first, stop) in zip(found_runs, spans):
        for code in range(first, stop):
            vreg, gate, feedback, load = spice.need(found, *[f"settled_{name}{code}"
                                                             for name in ("vreg", "gate", "feedback", "load")])
            if not (0 < vreg < 2 and load > 0):
                raise CharacterisationError(f"code {code}: implausible settled VREG {vreg:.4g} V "
                                            f"with a ring load of {load:.3g} A")
            states[code] = {"VREG": vreg, "gate": gate, "feedback_half": feedback, "load": load}
    return [states[code] for code in range(len(states))]


def vreg_sensitivity(frequencies, vregs):
    """d ln f / d ln VREG of every code at every level, from its neighbours at the same level.

    frequencies and vregs hold one list over the levels for each code. The neighbours on both sides are used
    inside the table and the one neighbour at either end.
    """
    f = np.log(np.asarray(frequencies, dtype=float))
    v = np.log(np.asarray(vregs, dtype=float))
    if f.shape != v.shape or f.ndim != 2 or f.shape[0] < 2:
        raise CharacterisationError("the sensitivity needs two or more codes with the same levels")
    sensitivity = np.empty_like(f)
    for code in range(f.shape[0]):
        low, high = max(code - 1, 0), min(code + 1, f.shape[0] - 1)
        spread = v[high] - v[low]
        if np.any(spread <= 0):
            raise CharacterisationError(f"VREG does not rise from code {low} to code {high}")
        sensitivity[code] = (f[high] - f[low]) / spread
    low, high = SENSITIVITY_RANGE
    if np.any(sensitivity < low) or np.any(sensitivity > high):
        raise CharacterisationError(f"the ring's VREG sensitivity {sensitivity.min():.3g} to "
                                    f"{sensitivity.max():.3g} lies outside {low:g} to {high:g}")
    return sensitivity


def settled_frequencies(frequencies, vregs, settled):
    """Each reading moved from the VREG of its window to its code's settled VREG, along the ring's sensitivity."""
    sensitivity = vreg_sensitivity(frequencies, vregs)
    f = np.asarray(frequencies, dtype=float)
    v = np.asarray(vregs, dtype=float)
    target = np.asarray(settled, dtype=float)[:, None]
    return (f * (target / v) ** sensitivity).tolist()


def nearest_code(frequencies, target):
    """Lowest code whose frequency lies nearest the target."""
    distances = [abs(frequency - target) for frequency in frequencies]
    return distances.index(min(distances))


FALLBACK_LINE = re.compile(r"source stepping failed", re.IGNORECASE)
CODE_FIGURE_LINE = re.compile(r"^f(\d+)_\d+\s*=")
MISSED_LINE = re.compile(r"^code (\d+) level \d+: no frequency")


def fallback_code(log_text, first, stop):
    """The code of a band run whose operating point fell to ngspice's transient start, or None.

    It is the first code that prints its readings after the first failed source stepping. Readings that a code
    below it missed make it None too, because the fallback does not explain them.
    """
    fallback = None
    missed = set()
    for line in log_text.splitlines():
        if fallback is None and FALLBACK_LINE.search(line):
            fallback = -1
            continue
        match = MISSED_LINE.match(line)
        if match:
            missed.add(int(match.group(1)))
        match = CODE_FIGURE_LINE.match(line)
        if match and fallback == -1 and first <= int(match.group(1)) < stop:
            fallback = int(match.group(1))
    if fallback is None or fallback < 0 or any(code < fallback for code in missed):
        return None
    return fallback


def band_readings(header, cells, vdd, run_dir, levels, first, stop, name):
    """Printed figures of one band run, taken again from the failing code where an operating point fell through.

    ngspice's operating point after a reset depends on the codes run before it in the same session. At the fast
    corner one code's operating point fell through gmin and source stepping to the transient start, and the codes
    after it then started without the ring's .ic. Such a run is made again from that code in a session of its own,
    without a warm-up code, and the codes below it keep their readings. Any other failure, or a second one, fails.
    """
    try:
        found, _ = spice.run(band_run_deck(header, cells, vdd, levels, first, stop), run_dir, name)
        if not spice.need(found, "failures")[0]:
            return found
        problem = CharacterisationError(f"{int(spice.need(found, 'failures')[0])} frequencies of {name} were not "
                                        "measured")
    except spice.SimulationError as error:
        problem = error
    log = Path(run_dir) / f"{name}.log"
    code = fallback_code(log.read_text(errors="replace"), first, stop) if log.is_file() else None
    if code is None:
        raise problem
    print(f"{name}: the operating point of code {code} fell to the transient start, so codes {code} to {stop - 1} "
          "run again in a session of their own", flush=True)
    again, _ = spice.run(band_run_deck(header, cells, vdd, levels, code, stop, warm_up=0), run_dir,
                         f"{name}_from{code}")
    kept = {key: value for key, value in spice.figures(log.read_text(errors="replace")).items()
            if not _code_figure(key, code, stop)}
    kept.update(again)
    return kept


def _code_figure(name, first, stop):
    match = re.match(r"^(?:[a-z]+?)(\d+)(?:_\d+)?$", name)
    return bool(match) and first <= int(match.group(1)) < stop and not name.startswith(("transient", "failures"))


def table_run(header, cells, vdd, run_dir, levels, span, index):
    """One band table run, then the regulator alone at each of its codes, loaded as the run read it."""
    first, stop = span
    found = band_readings(header, cells, vdd, run_dir, levels, first, stop, f"band_table_{index}")
    middle = len(levels) // 2
    reading = {}
    for code in range(first, stop):
        vreg, current = spice.need(found, f"vreg{code}_{middle}", f"pass{code}_{middle}")
        reading[code] = (vreg, current)
    settled, _ = spice.run(regulator_deck(header, cells, vdd, reading, first, stop), run_dir,
                           f"band_regulator_{index}")
    return found, settled


def band_table(header, cells, vdd, run_dir, charge_target=None, levels=None):
    """Tuning points of every band code on its settled regulator, its settled VREG, tap and regulator state, and
    the ring's VCTRL capacitance when asked.

    The levels default to the whole VCTRL window. The codes are run in a few ngspice runs side by side, each
    followed by the regulator alone at its codes, loaded by the ring current read at the middle level. Every
    reading is then moved to its code's settled VREG along the ring's VREG sensitivity, and the charge step runs
    on the code whose middle level lies nearest the charge target.
    """
    levels = window_levels(vdd) if levels is None else list(levels)
    if len(levels) < 3 or any(later >= earlier for earlier, later in zip(levels, levels[1:])):
        raise CharacterisationError("the band table needs three or more VCTRL levels, the slowest first")
    spans = table_runs()

    # Run the codes side by side
    with ThreadPoolExecutor(max_workers=len(spans)) as pool:
        jobs = [pool.submit(table_run, header, cells, vdd, run_dir, levels, span, index)
                for index, span in enumerate(spans)]
        results = [job.result() for job in jobs]
    readings, taps = join_runs([found for found, _ in results], spans, len(levels))
    states = join_regulator([settled for _, settled in results], spans)

    # Move each reading to its code's settled VREG
    raw = [reading["f"] for reading in readings]
    settled = settled_frequencies(raw, [reading["vreg"] for reading in readings], [s["VREG"] for s in states])
    table = {"levels": levels, "curves": [list(zip(levels, points)) for points in settled],
             "raw": [list(zip(levels, points)) for points in raw], "vreg": [s["VREG"] for s in states],
             "tap": taps, "states": states, "readings": readings}
    if charge_target is None:
        return table

    # Step VCTRL on the band nearest the target
    middle = len(levels) // 2
    code = nearest_code([points[middle] for points in settled], charge_target)
    found, _ = spice.run(charge_deck(header, cells, vdd, levels, code, settled[code][middle], states[code]),
                         run_dir, "band_charge")
    (capacitance,) = spice.need(found, "c_vctrl")
    if not 10e-15 < capacitance < 5e-12:
        raise CharacterisationError(f"implausible VCTRL capacitance {capacitance:.3g} F at code {code}")
    table["charge_code"] = code
    table["c_vctrl"] = capacitance
    return table


def table_at(table, levels):
    """The band table cut down to some of its levels, in the order given, its readings with it."""
    index = []
    for level in levels:
        found = [k for k, read in enumerate(table["levels"]) if abs(read - level) < 1e-9]
        if not found:
            raise CharacterisationError(f"the band table holds no level {level:.4f} V")
        index.append(found[0])
    cut = dict(table, levels=[table["levels"][k] for k in index])
    for name in ("curves", "raw"):
        cut[name] = [[points[k] for k in index] for points in table[name]]
    if "readings" in table:
        cut["readings"] = [{name: [values[k] for k in index] for name, values in reading.items()}
                           for reading in table["readings"]]
    return cut


def _source_lines(levels, vdd):
    lines = []
    for name, level in levels.items():
        lines += [f"V{name} {name}_drive 0 dc {vdd * level:.4g}", f"R{name} {name}_drive {name} {decks.LOGIC_SOURCE_OHMS}"]
    return lines


def _pump_pins(prefix=""):
    names = ("up", "upb", "dn", "dnb", "en", "preset", "psel0", "psel1", "i0", "i1", "i2", "i3")
    return " ".join(prefix + name for name in names)


def pump_deck(header, cells, vdd, v_probe):
    """Sink and source current of every pump code into a fixed VOUT, in one session of operating points."""
    idle = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, "preset": 0, "psel0": 0, "psel1": 0,
            "i0": 0, "i1": 0, "i2": 0, "i3": 0}
    lines = [
        "* pump current of every code",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd}",
        f"Vout out 0 dc {v_probe:.4f}",
        *_source_lines(idle, vdd),
        f"xpump {_pump_pins()} IREF_PUMP out VDD 0 charge_pump",
        decks.reference("VDD"),
        ".options klu",
        ".control",
        "setplot const",
        *[f"let sink{code} = 0" for code in range(PUMP_CODES)],
        *[f"let source{code} = 0" for code in range(PUMP_CODES)],
    ]
    for code in range(PUMP_CODES):
        lines += [f"alter vi{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)]
        lines += [f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
                  "op", f"let sink{code} = -i(Vout)",
                  "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
                  "op", f"let source{code} = i(Vout)", "destroy all"]
    lines += [f"print sink{code} source{code}" for code in range(PUMP_CODES)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def pump_currents(header, cells, vdd, run_dir, v_probe, name="pump_codes"):
    found, _ = spice.run(pump_deck(header, cells, vdd, v_probe), run_dir, name)
    sink = spice.need(found, *[f"sink{code}" for code in range(PUMP_CODES)])
    source = spice.need(found, *[f"source{code}" for code in range(PUMP_CODES)])
    for code in range(PUMP_CODES):
        if not (sink[code] > 0 and source[code] > 0):
            raise CharacterisationError(f"pump code {code} gives sink {sink[code]:.3g} A, source {source[code]:.3g} A")
    return sink, source


def leak_deck(header, cells, vdd, v_probe, band):
    """Pump disabled, filter, regulator and ring on one VCTRL held at v_probe, solved at DC."""
    levels = dict(decks.code_levels(band, 0, PUMP_PROBE_CODE), EN_REG=1, EN_CP=0)
    steering = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    kick = decks.RING_KICK.format(p="").replace(".ic", ".nodeset")
    return "\n".join([
        "* VCTRL leakage with the pump disabled",
        decks.includes(header, cells),
        f".param vclamp={decks.expected_vreg(band, vdd):.4f}",
        "Vss VSS 0 dc 0",
        f"Vdd VDD 0 dc {vdd}",
        decks.logic_sources(levels, vdd),
        *_source_lines(steering, vdd),
        decks.top_instances(("regulator", "ring")),
        "xpump up upb dn dnb EN_CP PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF_PUMP PUMP VDD VSS charge_pump",
        "xfilter PUMP VCTRL VSS loop_filter",
        f"Vforce VCTRL 0 dc {v_probe:.4f}",
        kick,
        ".options klu",
        ".control",
        "op",
        "let leak = i(Vforce)",
        "print leak v(VREG)",
        ".endc",
        ".end",
    ])


def leakage(header, cells, vdd, run_dir, v_probe, band=16):
    found, _ = spice.run(leak_deck(header, cells, vdd, v_probe, band), run_dir, "leak")
    (leak,) = spice.need(found, "leak")
    if not abs(leak) < 1e-6:
        raise CharacterisationError(f"VCTRL leakage of {leak:.3g} A with the pump disabled")
    return leak


def filter_deck(header, cells, vdd, c_vctrl, data="filter.txt"):
    """Transimpedance of the filter from the pump node, pump enabled and idle, ring input as measured."""
    pins = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, "preset": 0, "psel0": 0, "psel1": 0}
    pins.update({f"i{bit}": (PUMP_PROBE_CODE >> bit) & 1 for bit in range(4)})
    return "\n".join([
        "* filter transimpedance",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd}",
        *_source_lines(pins, vdd),
        f"xpump {_pump_pins()} IREF_PUMP vin VDD 0 charge_pump",
        decks.reference("VDD"),
        "xfilter vin vctrl 0 loop_filter",
        f"Cring vctrl 0 {c_vctrl:.4g}",

        # Hold the pump node's DC level through a large resistor, taken out again from the table
        f"Vbias bias 0 dc {vdd / 2}",
        f"Rbias bias vin {FILTER_BIAS_OHMS:g}",
        "Iin 0 vin dc 0 ac 1",
        ".options klu",
        ".control",
        f"ac dec {FILTER_POINTS_PER_DECADE} {FILTER_START_HZ:g} {FILTER_STOP_HZ:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} real(v(vin)) imag(v(vin)) real(v(vctrl)) imag(v(vctrl))",
        ".endc",
        ".end",
    ])


def read_filter_table(path, bias_ohms=FILTER_BIAS_OHMS):
    """Frequency, input impedance and transimpedance of the network, with the bias resistor taken out."""
    table = measure.read_wrdata(path)
    names = list(table)
    if len(names) != 5:
        raise CharacterisationError(f"{path}: {len(names)} columns, expected frequency and four parts")
    f = table[names[0]]
    z_in = table[names[1]] + 1j * table[names[2]]
    z_out = table[names[3]] + 1j * table[names[4]]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise CharacterisationError(f"{path}: frequencies are not positive and rising")
    if np.any(np.abs(z_in) == 0):
        raise CharacterisationError(f"{path}: zero input impedance")

    # VCTRL over VIN does not depend on what else loads VIN
    ratio = z_out / z_in
    network_in = 1 / (1 / z_in - 1 / bias_ohms)
    return f, network_in, network_in * ratio


def network_impedances(f, r1, c1, c2, r3, c3):
    """Input impedance and transimpedance of R1-C1 with C2 at the input and R3-C3 to the output."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    admittance = s * c1 / (1 + s * r1 * c1) + s * c2 + s * c3 / (1 + s * r3 * c3)
    z_in = 1 / admittance
    return z_in, z_in / (1 + s * r3 * c3)


def _fit_residual(f, z_in, z_out, logs):
    model_in, model_out = network_impedances(f, *np.exp(logs))
    errors = np.concatenate([model_in / z_in - 1, model_out / z_out - 1])
    return np.concatenate([errors.real, errors.imag])


def fit_filter(f, z_in, z_out, stop_hz=FIT_STOP_HZ):
    """R1, C1, C2, R3, C3 that best match both impedances up to stop_hz, and the largest relative error."""
    f = np.asarray(f, dtype=float)
    z_in = np.asarray(z_in, dtype=complex)
    z_out = np.asarray(z_out, dtype=complex)
    if f.ndim != 1 or f.shape != z_in.shape or f.shape != z_out.shape:
        raise CharacterisationError("the filter table columns differ in length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_out))):
        raise CharacterisationError("the filter table holds a value that is not a number")
    band = (f > 0) & (f <= stop_hz)
    if band.sum() < 10:
        raise CharacterisationError(f"only {band.sum()} filter points below {stop_hz:g} Hz")
    f, z_in, z_out = f[band], z_in[band], z_out[band]
    omega = 2 * np.pi * f

    # Start from the low-frequency capacitance and the output pole
    total = float(np.median(-1 / (omega[:3] * z_in[:3].imag)))
    tau3 = float(np.median(((z_in / z_out - 1) / (1j * omega)).real[f > 1e6])) if np.any(f > 1e6) else 2.5e-9
    if not (total > 0 and tau3 > 0):
        raise CharacterisationError("the filter table does not look like a capacitive network")
    c3 = 0.25e-12
    start = [12.6e3, max(total - 0.55e-12, 0.5 * total), 0.3e-12, tau3 / c3, c3]
    logs = np.log(start)

    # Levenberg-Marquardt on the logarithms, a bounded number of steps
    damping = 1e-3
    residual = _fit_residual(f, z_in, z_out, logs)
    cost = float(residual @ residual)
    for _ in range(FIT_ITERATIONS):
        jacobian = np.empty((residual.size, logs.size))
        for k in range(logs.size):
            nudged = logs.copy()
            nudged[k] += 1e-6
            jacobian[:, k] = (_fit_residual(f, z_in, z_out, nudged) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        trial = logs - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial_residual = _fit_residual(f, z_in, z_out, trial)
        trial_cost = float(trial_residual @ trial_residual)
        if trial_cost < cost:
            improvement = cost - trial_cost
            logs, residual, cost = trial, trial_residual, trial_cost
            damping = max(damping / 3, 1e-9)
            if improvement < 1e-14 * max(cost, 1e-30):
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    r1, c1, c2, r3, c3 = (float(value) for value in np.exp(logs))
    model_in, model_out = network_impedances(f, r1, c1, c2, r3, c3)
    error = float(max(np.max(np.abs(model_in / z_in - 1)), np.max(np.abs(model_out / z_out - 1))))
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}, error


def filter_network(header, cells, vdd, run_dir, c_vctrl, name="filter"):
    spice.run(filter_deck(header, cells, vdd, c_vctrl, f"{name}.txt"), run_dir, name)
    f, z_in, z_out = read_filter_table(run_dir / f"{name}.txt")
    elements, error = fit_filter(f, z_in, z_out)
    if error > FIT_TOLERANCE:
        raise CharacterisationError(f"the five-element fit misses the filter table by {100 * error:.2f}%")
    return f, z_out, elements, error


def pfd_deck(header, cells, vdd):
    """Two reference edges with FB a fixed delay behind, the pump as the PFD's load."""
    period = 1 / F_REF
    width = period / 2 - 50e-12
    pins = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0, "i0": 1, "i1": 1, "i2": 1, "i3": 0}
    stop = period / 4 + (PFD_PULSES - 1) * period + PFD_DELAY + PFD_TAIL
    return "\n".join([
        "* PFD reset pulse",
        decks.includes(header, cells, with_top=False),
        f"Vdd VDD 0 dc {vdd}",
        f"Vref ref_drive 0 pulse(0 {vdd} {period / 4:g} {decks.EDGE} {decks.EDGE} {width:g} {period:g})",
        f"Rref ref_drive ref {decks.REF_SOURCE_OHMS}",
        f"Vfb fb_drive 0 pulse(0 {vdd} {period / 4 + PFD_DELAY:g} {decks.EDGE} {decks.EDGE} {width:g} {period:g})",
        f"Rfb fb_drive fb {decks.REF_SOURCE_OHMS}",
        *_source_lines(pins, vdd),
        "xpfd ref fb en up upb dn dnb VDD 0 pfd",
        f"xpump {_pump_pins()} IREF_PUMP out VDD 0 charge_pump",
        decks.reference("VDD"),
        f"Vout out 0 dc {vdd / 2}",
        ".options method=trap klu",
        ".control",
        f"let half = {vdd / 2}",
        f"tran {PFD_STEP:g} {stop:g}",
        f"meas tran up_width trig v(up) val=$&half rise={PFD_PULSES} targ v(up) val=$&half fall={PFD_PULSES}",
        f"meas tran dn_width trig v(dn) val=$&half rise={PFD_PULSES} targ v(dn) val=$&half fall={PFD_PULSES}",
        "print up_width dn_width",
        ".endc",
        ".end",
    ])


def pfd_reset(header, cells, vdd, run_dir):
    """Width of the PFD's reset pulse, checked against the head start of the earlier input."""
    found, _ = spice.run(pfd_deck(header, cells, vdd), run_dir, "pfd")
    up, down = spice.need(found, "up_width", "dn_width")
    if not 20e-12 < down < 2e-9:
        raise CharacterisationError(f"implausible PFD reset pulse of {down:.3g} s")
    if abs(up - down - PFD_DELAY) > 0.1 * PFD_DELAY:
        raise CharacterisationError(f"UP is {up:.3g} s wide with DN {down:.3g} s, not {PFD_DELAY:.3g} s apart")
    return down


def charge_node(netlist_text):
    """The filter's one inner node that holds a capacitor, the zero capacitor's top plate."""
    inner = [net for _, net, is_port in decks.cap_nodes(netlist_text, "loop_filter", "xfilter") if not is_port]
    if len(inner) != 1:
        raise CharacterisationError(f"the loop filter has {len(inner)} inner capacitor nodes, expected one")
    return f"xfilter.{inner[0]}"


def preset_deck(header, cells, vdd, c_vctrl, node):
    """Preset levels at DC, a preset from 3/8 to 1/2 of VDD timed on the zero capacitor's node, then the release
    from 1/2 of VDD with PRESET falling and EN rising on the same edge."""
    pins = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "psel1": 0, "i0": 1, "i1": 1, "i2": 1, "i3": 0}
    return decks.template(
        "preset", header=header, cells=cells, vdd=vdd, sources="\n".join(_source_lines(pins, vdd)),
        source_ohms=decks.LOGIC_SOURCE_OHMS, pump_pins=_pump_pins(), reference=decks.reference("VDD"),
        c_vctrl=f"{c_vctrl:.4g}", node=node, preset_at=f"{PRESET_AT:g}", preset_edge=f"{PRESET_AT + 50e-12:g}",
        preset_step=f"{PRESET_STEP:g}", preset_stop=f"{PRESET_AT + PRESET_RUN:g}",
        preset_falls=f"0 {vdd} {PRESET_RELEASE_AT:g} {vdd} {PRESET_RELEASE_AT + 50e-12:g} 0",
        enable_rises=f"0 0 {PRESET_RELEASE_AT:g} 0 {PRESET_RELEASE_AT + 50e-12:g} {vdd}",
        release_step=f"{PRESET_RELEASE_STEP:g}", release_print=f"{PRESET_RELEASE_PRINT:g}",
        release_stop=f"{PRESET_RELEASE_AT + PRESET_SETTLED_TO:g}")


def preset_kick(t, vctrl, release_at, read_after=PRESET_KICK_AT, settled_from=PRESET_SETTLED_FROM,
                settled_to=PRESET_SETTLED_TO):
    """VCTRL's move from its level before the release to read_after past it, and to its settled level."""
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.size < 10 or t.size != vctrl.size or not np.all(np.isfinite(vctrl)) or np.any(np.diff(t) < 0):
        raise CharacterisationError("the release record is garbled")
    if t[0] > release_at - PRESET_BEFORE or t[-1] < release_at + settled_to:
        raise CharacterisationError(f"the release record covers {t[0]:.3g} to {t[-1]:.3g} s, not the release "
                                    f"at {release_at:.3g} s and {settled_to:.3g} s after it")
    before = measure.mean(t, vctrl, release_at - PRESET_BEFORE, release_at)
    early = float(np.interp(release_at + read_after, t, vctrl))
    settled = measure.mean(t, vctrl, release_at + settled_from, release_at + settled_to)
    return early - before, settled - before


def preset(header, cells, vdd, run_dir, c_vctrl, node):
    """Preset levels and time constant, and VCTRL's move when the preset opens: PRESET_KICK_AT after the release
    and settled."""
    found, _ = spice.run(preset_deck(header, cells, vdd, c_vctrl, node), run_dir, "preset")
    low, middle, high, start, tau = spice.need(found, "low", "middle", "high", "start", "preset_tau")
    if not 0.3 < low < middle < high < vdd - 0.3:
        raise CharacterisationError(f"preset levels {low:.3f}, {middle:.3f}, {high:.3f} V are not rising in the window")
    if abs(start - low) > 0.01:
        raise CharacterisationError(f"the preset run starts at {start:.3f} V, not at the 3/8 level {low:.3f} V")
    if not 0 < tau < PRESET_RUN:
        raise CharacterisationError(f"implausible preset time constant {tau:.3g} s")
    table = measure.read_wrdata(run_dir / "preset_release.txt")
    names = list(table)
    if len(names) != 2:
        raise CharacterisationError(f"preset_release.txt holds {len(names)} columns, expected time and VCTRL")
    kick, settled = preset_kick(table[names[0]], table[names[1]], PRESET_RELEASE_AT)
    return [low, middle, high], tau, kick, settled


def load_law(first, second):
    """Current, VREG and exponent of a power law I = amps (V/volts)^power through two (VREG, current) points."""
    (v1, i1), (v2, i2) = first, second
    if min(v1, v2, i1, i2) <= 0 or not all(np.isfinite([v1, v2, i1, i2])):
        raise CharacterisationError(f"ring currents {i1:.3g} and {i2:.3g} A at {v1:.3g} and {v2:.3g} V "
                                    "are not positive")
    if abs(v1 - v2) < 0.01 * max(v1, v2) or (i2 - i1) * (v2 - v1) <= 0:
        raise CharacterisationError(f"the ring current does not rise with VREG: {i1:.3g} A at {v1:.3g} V, "
                                    f"{i2:.3g} A at {v2:.3g} V")
    return i1, v1, float(np.log(i2 / i1) / np.log(v2 / v1))


def ring_load_deck(header, cells, vdd, vregs, slowest_hz, fastest_hz):
    """Ring, buffers and phase loads from a fixed VREG at two levels, the current averaged over whole periods."""
    return decks.template(
        "ring_load", includes=decks.includes(header, cells), vdd=vdd, first_vreg=f"{vregs[0]:.4f}",
        second_vreg=f"{vregs[1]:.4f}", vctrl=f"{vdd / 2:.4f}",
        instances=decks.top_instances(("ring", "buffer", "sg13g2_inv_1")), phase_loads=decks.phase_loads(vdd),
        ring_kick=decks.RING_KICK.format(p=""), half=f"{vdd / 2:.4f}", first_rise=LOAD_FIRST_RISE,
        last_rise=LOAD_FIRST_RISE + LOAD_PERIODS, step=f"{1 / (fastest_hz * LOAD_STEPS_PER_CYCLE):.4g}",
        stop=f"{(LOAD_FIRST_RISE + LOAD_PERIODS + 1) / slowest_hz:.4g}")


def ring_load(header, cells, vdd, run_dir, vregs, slowest_hz, fastest_hz):
    """Power law of the ring's current through its running current at the two VREG levels."""
    found, _ = spice.run(ring_load_deck(header, cells, vdd, vregs, slowest_hz, fastest_hz), run_dir, "ring_load")
    first, second = spice.need(found, "first_amps", "second_amps")
    return load_law((vregs[0], first), (vregs[1], second))


def _pwl(events, vdd, edge=50e-12):
    """PWL points of a logic pin from (time, level) events, the first at time zero."""
    points = [f"0 {vdd * events[0][1]:g}"]
    for (time, level), (_, before) in zip(events[1:], events):
        if level != before:
            points += [f"{time:.9g} {vdd * before:g}", f"{time + edge:.9g} {vdd * level:g}"]
    return " ".join(points)


def vreg_deck(header, cells, vdd, load, first=VREG_CODES[0], second=VREG_CODES[1]):
    """Regulator and bandgap on the ring's load: the settled VREG of two codes, then a start from a discharged
    string at the first code and steps to the second code and back."""
    amps, volts, power = load
    timeline = [(0.0, first), (VREG_STEP_AT, second), (VREG_BACK_AT, first)]
    pins = {"en_reg": _pwl([(0.0, 0), (VREG_START_AT, 1)], vdd)}
    for bit in range(5):
        pins[f"b{bit}"] = _pwl([(time, (code >> bit) & 1) for time, code in timeline], vdd)
    sources = []
    for name, points in pins.items():
        sources += [f"V{name} {name}_drive 0 pwl({points})", f"R{name} {name}_drive {name.upper()} "
                    f"{decks.LOGIC_SOURCE_OHMS}"]
    return decks.template(
        "vreg_step", includes=decks.includes(header, cells), vdd=vdd, sources="\n".join(sources),
        instances=decks.top_instances(("regulator",)), load_amps=f"{amps:.5g}", load_volts=f"{volts:.5g}",
        load_power=f"{power:.5g}", first_code=_enable_code_lines(first, vdd), second_code=_enable_code_lines(second, vdd),
        step=f"{VREG_MAX_STEP:g}", stop=f"{VREG_STOP:g}",
        hold_first="\n".join(f"alter @vb{bit}[pwl] = [ 0 {vdd * ((first >> bit) & 1):g} ]" for bit in range(5)),
        creep_step=f"{VREG_CREEP_STEP:g}", creep_stop=f"{VREG_CREEP_STOP:g}")


def _enable_code_lines(code, vdd):
    """Control lines that hold EN_REG high and the band pins at a code for an operating point."""
    return "\n".join([f"alter ven_reg dc = {vdd}"] + [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1):g}"
                                                      for bit in range(5)])


def creep_shape(t, v, enable_at, settled, start_from=VREG_CREEP_FROM):
    """Share of the settled level and time constant of VREG's slow approach after enable, the deficit
    share * settled * exp(-(t - enable_at) / tau) fitted from start_from on.

    A deficit under CREEP_FLOOR of the level throughout reads as no creep, a share of zero with the record's
    span as its time constant.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or not np.all(np.isfinite(v)) or not np.isfinite(settled) or settled <= 0:
        raise CharacterisationError("the creep record is garbled")
    inside = t >= start_from
    if inside.sum() < 10 or t[-1] < 2 * start_from:
        raise CharacterisationError(f"the creep record ends at {t[-1]:.3g} s, too soon after {start_from:.3g} s")
    deficit = settled - v[inside]
    if np.abs(deficit).max() < CREEP_FLOOR * settled:
        return 0.0, float(t[-1] - enable_at)
    if not (np.all(deficit > 0) or np.all(deficit < 0)):
        raise CharacterisationError("VREG crosses its settled level during the creep")
    slope, intercept = np.polyfit(t[inside] - enable_at, np.log(np.abs(deficit)), 1)
    if slope >= 0:
        raise CharacterisationError("VREG does not creep towards its settled level")
    return float(np.sign(deficit[0]) * np.exp(intercept) / settled), float(-1 / slope)


def start_shape(t, v, enable_at, settled, creep_share, creep_tau):
    """Delay and time constant of the string's first-order rise after enable, fitted on its middle part with
    the creep taken out."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or not np.all(np.isfinite(v)) or not np.isfinite(settled) or settled <= 0:
        raise CharacterisationError("the start record is garbled")
    elapsed = np.clip(t - enable_at, 0, None)
    share = v / (settled * (1 - creep_share * np.exp(-elapsed / creep_tau)))
    inside = (t > enable_at) & (share > START_FIT_LOW) & (share < START_FIT_HIGH)
    if inside.sum() < 10 or share[t > enable_at].max() < START_FIT_HIGH:
        raise CharacterisationError(f"VREG does not rise through {START_FIT_LOW:.0%} to {START_FIT_HIGH:.0%} of "
                                    f"{settled:.4f} V within the record")
    slope, intercept = np.polyfit(elapsed[inside], np.log(1 - share[inside]), 1)
    if slope >= 0:
        raise CharacterisationError("VREG does not approach its settled level after enable")
    tau = -1 / slope
    return float(intercept * tau), float(tau)


def two_pole_step(elapsed, delay, slow, fast):
    """Unit step response of a delay and two real poles, of time constants slow >= fast."""
    x = np.clip(np.asarray(elapsed, dtype=float) - delay, 0, None)
    if abs(slow - fast) < 1e-6 * slow:
        return 1 - (1 + x / slow) * np.exp(-x / slow)
    return 1 - (slow * np.exp(-x / slow) - fast * np.exp(-x / fast)) / (slow - fast)


def regulator_model(t, events, enable_at, shape):
    """VREG of the model's regulator at times t, for band levels (time, level) set from enable_at on.

    VREG = string share x ((1 - creep share) x fast + creep share x slow), the fast part the delayed two-pole
    response to each band step, the slow part a first-order lag of the level, the first level counted as a
    step from zero for the slow part only.
    """
    t = np.asarray(t, dtype=float)
    share = shape["vreg_creep_share"]
    since = t - enable_at - shape["vreg_start_delay_s"]
    string = np.where(since > 0, 1 - np.exp(-np.clip(since, 0, None) / shape["vreg_start_tau_s"]), 0.0)
    fast = np.zeros_like(t)
    slow = np.zeros_like(t)
    previous = 0.0
    for index, (time, level) in enumerate(events):
        if index == 0:
            fast += level
        else:
            fast += (level - previous) * two_pole_step(t - time, shape["vreg_delay_s"], shape["vreg_tau_s"],
                                                       shape["vreg_fast_tau_s"])
        slow += (level - previous) * (1 - np.exp(-np.clip(t - time, 0, None) / shape["vreg_creep_tau_s"]))
        previous = level
    return string * ((1 - share) * fast + share * slow)


def step_shape(t, v, events, enable_at, known, span=VREG_FIT_SPAN):
    """Delay and two time constants with which the model's regulator follows the record best over span after
    each band step, and the rms misfit as a share of the smallest step.

    The start and creep are known. A compass search in the delay and the logarithms of the time constants
    starts from the first step's own delay and the area over its response.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or not np.all(np.isfinite(v)) or len(events) < 2:
        raise CharacterisationError("the band step record is garbled or holds no step")
    windows = []
    for (time, level), (_, before) in zip(events[1:], events):
        inside = (t >= time) & (t <= time + span)
        if inside.sum() < 20 or t[-1] < time + span:
            raise CharacterisationError(f"the record does not cover {span:.3g} s after the step at {time:.3g} s")
        if abs(level - before) < 1e-3:
            raise CharacterisationError(f"the step at {time:.3g} s moves VREG by under 1 mV")
        windows.append(inside)
    inside = np.any(windows, axis=0)
    smallest = min(abs(level - before) for (_, level), (_, before) in zip(events[1:], events))

    def misfit(point):
        if point[0] < 0:
            return np.inf
        slow, fast = sorted(np.exp(point[1:]), reverse=True)
        shape = dict(known, vreg_delay_s=point[0], vreg_tau_s=slow, vreg_fast_tau_s=fast)
        return float(np.sqrt(np.mean((regulator_model(t[inside], events, enable_at, shape) - v[inside]) ** 2)))

    # Start from where the first step has made 2% of its move and the area over its response
    first, (step_at, level), before = windows[0], events[1], events[0][1]
    share = (v[first] - v[first][0]) / (level - before)
    elapsed = t[first] - step_at
    if share[-1] < 0.5:
        raise CharacterisationError(f"VREG makes only {share[-1]:.0%} of the step at {step_at:.3g} s")
    delay = 0.5 * float(elapsed[np.argmax(share > 0.02)])
    area = float(np.sum(0.5 * ((1 - share[1:]) + (1 - share[:-1])) * np.diff(elapsed)))
    each = max(area - delay, 2e-9) / 2
    point = np.array([delay, np.log(1.5 * each), np.log(0.5 * each)])
    moves = np.array([each / 2, 0.5, 0.5])
    best = misfit(point)
    for _ in range(STEP_FIT_ROUNDS):
        improved = False
        for axis in range(3):
            for sign in (1, -1):
                trial = point.copy()
                trial[axis] += sign * moves[axis]
                value = misfit(trial)
                if value < best:
                    point, best, improved = trial, value, True
        if not improved:
            moves /= 2
            if moves[0] < 1e-12 and moves[1] < 1e-4:
                break
    slow, fast = sorted((float(np.exp(point[1])), float(np.exp(point[2]))), reverse=True)
    error = best / smallest
    if error > VREG_FIT_LIMIT:
        raise CharacterisationError(f"no delay and two time constants fit the band steps within "
                                    f"{VREG_FIT_LIMIT:.0%} (best {error:.1%})")
    return float(point[0]), slow, fast, error


def _record(path):
    table = measure.read_wrdata(path)
    names = list(table)
    if len(names) != 2:
        raise CharacterisationError(f"{path.name} holds {len(names)} columns, expected time and VREG")
    return table[names[0]], table[names[1]]


def vreg_settling(header, cells, vdd, run_dir, vregs, slowest_hz, fastest_hz):
    """The regulator's start, creep and band-step shape on a load that draws the ring's current at this corner."""
    load = ring_load(header, cells, vdd, run_dir, vregs, slowest_hz, fastest_hz)
    found, _ = spice.run(vreg_deck(header, cells, vdd, load), run_dir, "vreg_step")
    first, second = spice.need(found, "first_level", "second_level")
    share, creep_tau = creep_shape(*_record(run_dir / "vreg_creep.txt"), VREG_START_AT, first)
    t, v = _record(run_dir / "vreg_step.txt")
    before = t < VREG_STEP_AT
    start_delay, start_tau = start_shape(t[before], v[before], VREG_START_AT, first, share, creep_tau)
    shape = {"vreg_start_delay_s": start_delay, "vreg_start_tau_s": start_tau, "vreg_creep_share": share,
             "vreg_creep_tau_s": creep_tau}
    events = [(VREG_START_AT, first), (VREG_STEP_AT, second), (VREG_BACK_AT, first)]
    delay, slow, fast, error = step_shape(t, v, events, VREG_START_AT, shape)
    shape.update(vreg_delay_s=delay, vreg_tau_s=slow, vreg_fast_tau_s=fast)
    return shape, {"fit_error": error, "load_amps": load[0], "load_volts": load[1], "load_power": load[2]}


def window_schedule(late, early):
    """FB offset of every reference cycle, and the cycle of each late and early rung, from the errors of each side.

    Late and early rungs take turns, so each path's sample is retaken clean on the cycle between
    two of its rungs and the pump's charge stays balanced. A side with fewer rungs rests at zero offset.
    """
    offsets = [0.0] * WINDOW_WARM_CYCLES
    cycles = {"late": [], "early": []}
    for turn in range(max(len(late), len(early))):
        for side, errors, sign in (("late", late, 1), ("early", early, -1)):
            if turn < len(errors):
                cycles[side].append(len(offsets))
                offsets.append(sign * errors[turn])
            else:
                offsets.append(0.0)
    offsets += [0.0, 0.0]
    return offsets, cycles


def _fb_points(offsets, vdd, period):
    edge = 50e-12
    points = ["0 0"]
    for k, offset in enumerate(offsets):
        rise = WINDOW_FIRST_EDGE + k * period + offset
        fall = rise + period / 2 - edge
        points += [f"{rise:.5e} 0", f"{rise + edge:.5e} {vdd}", f"{fall:.5e} {vdd}", f"{fall + edge:.5e} 0"]
    return points


def lock_window_deck(header, cells, vdd, c_vctrl, rungs, ladder=WINDOW_LADDER):
    """FB late and early by the ladder's rungs of each side in turn, in one transient, PHASE_OK read after each
    cycle. rungs holds the ladder indices of each side, and each reading is named after its index."""
    period = 1 / F_REF
    offsets, cycles = window_schedule([ladder[n] for n in rungs["late"]], [ladder[n] for n in rungs["early"]])
    stop = WINDOW_FIRST_EDGE + (len(offsets) - 1 + WINDOW_READ_AT) * period
    points = _fb_points(offsets, vdd, period)
    fb_lines = ["Vfb fb_drive 0 pwl("] + ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)] + ["+ )"]
    pins = {"preset": 0, "psel0": 0, "psel1": 0}
    pins.update({f"i{bit}": (PUMP_PROBE_CODE >> bit) & 1 for bit in range(4)})

    # Read each cycle's result after the next REF edge, the lock before and after the ladder as well.
    # A reading starts at half the supply, so that a failed measure reads as garbled, never as a drop.
    reads = [("before", WINDOW_WARM_CYCLES - 1), ("after", len(offsets) - 2)]
    reads += [(f"{side}_rung{n}", cycle) for side in cycles for n, cycle in zip(rungs[side], cycles[side])]
    lines = [
        "* lock window ladder",
        decks.includes(header, cells, with_top=False),
        f"Vdd VDD 0 dc {vdd}",
        f"Vrstb rstb_drive 0 pwl(0 0 {WINDOW_RELEASE:g} 0 {WINDOW_RELEASE + 50e-12:g} {vdd})",
        f"Rrstb rstb_drive rstb {decks.LOGIC_SOURCE_OHMS}",
        *_source_lines(pins, vdd),
        f"Vref ref_drive 0 pulse(0 {vdd} {WINDOW_FIRST_EDGE:g} {decks.EDGE} {decks.EDGE} "
        f"{period / 2 - 50e-12:g} {period:g})",
        f"Rref ref_drive ref {decks.REF_SOURCE_OHMS}",
        *fb_lines,
        f"Rfb fb_drive fb {decks.REF_SOURCE_OHMS}",
        "xpfd ref fb rstb up upb dn dnb VDD 0 pfd",
        "xpump up upb dn dnb rstb preset psel0 psel1 i0 i1 i2 i3 IREF_PUMP pump VDD 0 charge_pump",
        decks.reference("VDD"),
        "xfilter pump vctrl 0 loop_filter",
        f"Cring vctrl 0 {c_vctrl:.4g}",
        "xlock ref fb up dn rstb phase_ok VDD 0 lock_window",
        "xload load_q load_qn ref phase_ok VDD VDD 0 sg13g2_dfrbp_1",
        f".ic v(pump)={vdd / 2} v(vctrl)={vdd / 2}",
        ".options method=trap klu",
        ".control",
        "save v(phase_ok)",
        f"tran {WINDOW_STEP:g} {stop:.5e}",
    ]
    for name, cycle in reads:
        time = WINDOW_FIRST_EDGE + (cycle + 1 + WINDOW_READ_AT) * period
        lines += [f"let {name} = {vdd / 2}", f"meas tran {name} find v(phase_ok) at={time:.5e}"]
    lines += [f"print {name}" for name, _ in reads]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def _level(value, vdd, where):
    if value > WINDOW_HIGH * vdd:
        return True
    if value < WINDOW_LOW * vdd:
        return False
    raise CharacterisationError(f"PHASE_OK reads {value:.3g} V {where}")


def ladder_window(errors, levels, vdd):
    """Midpoint between the last error that kept PHASE_OK high and the first that dropped it."""
    if len(errors) < 2 or len(levels) != len(errors):
        raise CharacterisationError(f"a ladder of {len(errors)} errors with {len(levels)} readings")
    if any(later <= earlier for earlier, later in zip(errors, errors[1:])):
        raise CharacterisationError("the ladder's errors do not rise")
    states = [_level(level, vdd, f"at {error * 1e12:.0f} ps") for error, level in zip(errors, levels)]
    if not states[0]:
        raise CharacterisationError(f"PHASE_OK never holds, low already at {errors[0] * 1e12:.0f} ps")
    if states[-1]:
        raise CharacterisationError(f"PHASE_OK never drops, high still at {errors[-1] * 1e12:.0f} ps")
    first_low = states.index(False)
    if any(states[first_low:]):
        again = errors[first_low + states[first_low:].index(True)]
        raise CharacterisationError(f"PHASE_OK drops at {errors[first_low] * 1e12:.0f} ps "
                                    f"but holds again at {again * 1e12:.0f} ps")
    return (errors[first_low - 1] + errors[first_low]) / 2


def read_rungs(found, vdd, rungs):
    """PHASE_OK reading of each side's rungs by ladder index, with the lock checked before and after them."""
    before, after = spice.need(found, "before", "after")
    if not _level(before, vdd, "before the ladder"):
        raise CharacterisationError("PHASE_OK is low before the ladder")
    if not _level(after, vdd, "after the ladder"):
        raise CharacterisationError("PHASE_OK stays low after the ladder")
    return {side: dict(zip(rungs[side], spice.need(found, *[f"{side}_rung{n}" for n in rungs[side]])))
            for side in ("late", "early")}


def coarse_rungs(count=len(WINDOW_LADDER), stride=WINDOW_STRIDE):
    """Every stride-th rung of the ladder, ending on its top rung."""
    return list(range(count - 1, -1, -stride))[::-1]


def fine_rungs(levels, vdd):
    """The rungs between the first of a side's rungs that dropped PHASE_OK and the rung below it, or none when
    no rung dropped."""
    below = -1
    for index in sorted(levels):
        if not _level(levels[index], vdd, f"on rung {index}"):
            return list(range(below + 1, index))
        below = index
    return []


def side_window(levels, vdd, ladder=WINDOW_LADDER):
    """Window of one side from the readings of the rungs it ran, by ladder index."""
    indices = sorted(levels)
    return ladder_window([ladder[n] for n in indices], [levels[n] for n in indices], vdd)


def lock_window(header, cells, vdd, run_dir, c_vctrl, ladder=WINDOW_LADDER, stride=WINDOW_STRIDE):
    """Late and early windows on the ladder, searched in two runs: every stride-th rung, then the rungs below
    each side's first drop. While PHASE_OK drops only once along the ladder, the window is the one that every
    rung would give."""
    rungs = {side: coarse_rungs(len(ladder), stride) for side in ("late", "early")}
    found, _ = spice.run(lock_window_deck(header, cells, vdd, c_vctrl, rungs, ladder), run_dir, "lock_window")
    levels = read_rungs(found, vdd, rungs)

    # Fail a side that never drops or drops on its lowest rung before the second run
    fine = {side: fine_rungs(levels[side], vdd) for side in ("late", "early")}
    for side in fine:
        if not fine[side]:
            side_window(levels[side], vdd, ladder)

    # Fill each side's gap below its first drop
    if any(fine.values()):
        found, _ = spice.run(lock_window_deck(header, cells, vdd, c_vctrl, fine, ladder), run_dir,
                             "lock_window_fine")
        for side, more in read_rungs(found, vdd, fine).items():
            levels[side].update(more)
    return tuple(side_window(levels[side], vdd, ladder) for side in ("late", "early"))


PULSE_LADDER = (-2e-9, -0.5e-9, 0.5e-9, 2e-9)
PULSE_CODE = 5
PULSE_FIRST_EDGE = 5e-9

# Hold the step at 10 ps. At 20 ps ngspice stopped with a time step too small, and at 50 ps the charges moved by up
# to 10%.
PULSE_STEP = 10e-12
PULSE_MAX_STEP = 10e-12
PULSE_BEFORE = 5e-9


def pump_charge_deck(header, cells, vdd, errors=PULSE_LADDER, code=PULSE_CODE):
    """The PFD driving the pump into VOUT at VDD/2, two reference cycles for each error, the second one counted."""
    period = 1 / F_REF
    width = period / 2 - 50e-12
    edge = float(decks.EDGE.rstrip("p")) * 1e-12
    pins = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0}
    pins.update({f"i{bit}": (code >> bit) & 1 for bit in range(4)})

    # Place FB behind or ahead of every REF edge by the error of its pair of cycles
    points = ["0 0"]
    for index, error in enumerate(errors):
        for cycle in (2 * index, 2 * index + 1):
            start = PULSE_FIRST_EDGE + cycle * period + error
            points += [f"{start:.6g} 0", f"{start + edge:.6g} {vdd}", f"{start + edge + width:.6g} {vdd}",
                       f"{start + 2 * edge + width:.6g} 0"]

    # Count the second cycle of each pair
    names = [f"charge{index}" for index in range(len(errors))]
    measures = []
    for index, name in enumerate(names):
        counted = PULSE_FIRST_EDGE + (2 * index + 1) * period
        measures.append(f"meas tran {name} integ i(Vout) from={counted - PULSE_BEFORE:.6g} "
                        f"to={counted - PULSE_BEFORE + period:.6g}")

    # Stop where the last count ends
    stop = PULSE_FIRST_EDGE + (2 * len(errors) - 1) * period - PULSE_BEFORE + period
    return decks.template(
        "pump_charge", includes=decks.includes(header, cells, with_top=False), vdd=vdd,
        ref_delay=f"{PULSE_FIRST_EDGE:g}", edge=decks.EDGE, width=f"{width:g}", period=f"{period:g}",
        ref_ohms=decks.REF_SOURCE_OHMS, fb_edges=" ".join(points), sources="\n".join(_source_lines(pins, vdd)),
        pump_pins=_pump_pins(), reference=decks.reference("VDD"), vout=f"{vdd / 2:.4f}", step=f"{PULSE_STEP:g}",
        max_step=f"{PULSE_MAX_STEP:g}", stop=f"{stop:g}", measures="\n".join(measures), names=" ".join(names))


def fit_pump_gain(errors, charges, sink, source):
    """Charge gain of each direction, from charge = gain Icp |error|, and the worst miss of the fit.

    errors are FB minus REF (s), charges the net charge into the pump output (C). FB late makes UP the leading
    pulse and sinks, FB early makes DN lead and sources. Returns (up gain, down gain, fit error as a fraction).
    """
    errors = [float(e) for e in errors]
    charges = [float(q) for q in charges]
    if len(errors) != len(charges) or not all(np.isfinite(errors + charges)):
        raise CharacterisationError("the charge ladder is garbled")
    if 0.0 in errors:
        raise CharacterisationError("the charge ladder holds a zero phase error, which belongs to neither side")
    if not sink > 0 or not source > 0:
        raise CharacterisationError(f"pump currents {sink:.3g} and {source:.3g} A are not positive")

    # Fit each direction by least squares through the origin
    gains = {}
    for side, sign, current in (("up", 1, sink), ("dn", -1, source)):
        points = [(current * sign * e, -sign * q) for e, q in zip(errors, charges) if sign * e > 0]
        if len(points) < 2:
            raise CharacterisationError(f"the charge ladder has {len(points)} {side} points, two or more needed")
        if any(q <= 0 for _, q in points):
            raise CharacterisationError(f"a leading {side.upper()} pulse moved charge the wrong way")
        gains[side] = sum(ideal * q for ideal, q in points) / sum(ideal * ideal for ideal, _ in points)

    # Compare each charge with the fit of its own direction
    worst = 0.0
    for e, q in zip(errors, charges):
        fitted = -gains["up"] * sink * e if e > 0 else -gains["dn"] * source * e
        worst = max(worst, abs(fitted - q) / abs(q))
    return gains["up"], gains["dn"], worst


def pump_charge(header, cells, vdd, run_dir, sink, source, errors=PULSE_LADDER, code=PULSE_CODE):
    """Net charge of each phase error and the fitted charge gain of each direction, at one pump code."""
    found, _ = spice.run(pump_charge_deck(header, cells, vdd, errors, code), run_dir, "pump_charge")
    charges = spice.need(found, *[f"charge{index}" for index in range(len(errors))])
    gain_up, gain_dn, error = fit_pump_gain(errors, charges, sink[code], source[code])
    return {"errors": list(errors), "charges": charges, "gain_up": gain_up, "gain_dn": gain_dn, "fit_error": error}
