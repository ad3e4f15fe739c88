"""Gain count placement"""

import itertools
import math
import re
from dataclasses import dataclass

from strobe import loopcalc, model, modelbench
from strobe.spice import ROOT

CONTROL = ROOT / "rtl" / "pll_ctrl.sv"
CONTROL_PARAMETERS = ("START_CYCLES", "BAND_CYCLES", "TRIAL_CYCLES", "PRESET_CYCLES", "GAIN_CYCLES",
                      "BAND_TOLERANCE", "GAIN_TARGET")
F_REF = modelbench.F_REF
DIVIDES = modelbench.DIVIDES
CODES = 32
FIRST_TRIAL = 16
CODE_RANGE = (3, 15)
GAIN_SPAN = 0.25
MIDDLE = 0.5
PRESET_TAPS = (3 / 8, 1 / 2, 5 / 8)
RESET_CYCLES = 6
VREG_STOP = 0.4
STEPS_PER_WINDOW = 64
SPREAD_AIM = 1.3
CROSSOVER_MHZ = (1.0, 4.0)
MARGIN_DEG = 50.0
LEVEL_TOLERANCE_V = 1e-6


class GainCountError(ValueError):
    pass


def control_parameters(path=CONTROL):
    """Integer parameters of pll_ctrl that the calibration uses."""
    try:
        text = path.read_text()
    except OSError as problem:
        raise GainCountError(f"cannot read {path}: {problem}") from None
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    missing = [name for name in CONTROL_PARAMETERS if name not in found]
    if missing:
        raise GainCountError(f"{path} lacks parameters " + ", ".join(missing))
    return {name: found[name] for name in CONTROL_PARAMETERS}


@dataclass(frozen=True)
class Placement:
    """Gain presets as fractions of VDD, counted in this order, the count length and the rule that reads them.

    chord takes the first count less the last. side counts only the lower or the upper half of three equally
    spaced presets, the half on the lock's side of the middle by the band count. curved counts at three equally
    spaced presets and takes the slope of the parabola through them where the count equals its length, that is
    at the lock. slope takes the tuning slope at the lock point itself, as a reference for what the code steps
    alone leave.
    """

    label: str
    presets: tuple
    scale: int = 1
    method: str = "chord"

    def span(self):
        """Preset span, as a fraction of VDD, that one difference covers."""
        if self.method not in METHODS:
            raise GainCountError(f"{self.label}: no rule {self.method}")
        if len(self.presets) != (3 if self.method in ("side", "curved") else 2):
            raise GainCountError(f"{self.label}: {len(self.presets)} presets do not suit the {self.method} rule")
        steps = [high - low for low, high in zip(self.presets, self.presets[1:])]
        if min(steps) <= 0 or max(steps) - min(steps) > 1e-9:
            raise GainCountError(f"{self.label}: the presets must rise in equal steps")
        return steps[0] if self.method == "side" else self.presets[-1] - self.presets[0]

    def target(self, gain_target):
        """GAIN_TARGET scaled with the span and the count, so that a straight tuning curve keeps its code."""
        return gain_target * self.span() * self.scale / GAIN_SPAN


METHODS = ("chord", "side", "curved", "slope")
PLACEMENTS = {
    "a": Placement("3/8 to 5/8", (3 / 8, 5 / 8)),
    "b": Placement("1/2 to 5/8", (1 / 2, 5 / 8)),
    "c": Placement("7/16 to 9/16, count doubled", (7 / 16, 9 / 16), scale=2),
    "d": Placement("3/8, 1/2 and 5/8, slope at the lock from the parabola", (3 / 8, 1 / 2, 5 / 8), method="curved"),
    "e": Placement("3/8 to 1/2 or 1/2 to 5/8 by the band count", (3 / 8, 1 / 2, 5 / 8), method="side"),
    "f": Placement("3/8, 1/2 and 5/8, slope at the lock from the parabola, count doubled", (3 / 8, 1 / 2, 5 / 8),
                   scale=2, method="curved"),
    "slope": Placement("slope at the lock point, no count", (3 / 8, 5 / 8), method="slope"),
}


def ring_frequency(parameters, vreg, vctrl):
    """Ring frequency as the model's ring has it: linear in VCTRL along a band row, then in VREG across rows."""
    levels = parameters["vctrl_levels"]
    taps = [band["vreg"] for band in parameters["bands"]]
    if vreg < VREG_STOP:
        raise GainCountError(f"VREG {vreg:.3f} V stops the ring")
    segment = 0
    while segment < len(levels) - 2 and vctrl > levels[segment + 1]:
        segment += 1
    along = (vctrl - levels[segment]) / (levels[segment + 1] - levels[segment])

    def row_at(row):
        freq = parameters["bands"][row]["freq"]
        return freq[segment] + along * (freq[segment + 1] - freq[segment])

    if vreg < taps[0]:
        return row_at(0) * vreg / taps[0]
    row = 0
    while row < CODES - 2 and vreg > taps[row + 1]:
        row += 1
    across = (vreg - taps[row]) / (taps[row + 1] - taps[row])
    low = row_at(row)
    return low + across * (row_at(row + 1) - low)


class Regulator:
    """VREG after enable at time zero: the string's rise and the divider's creep; band steps taken as settled."""

    def __init__(self, parameters, band):
        self.parameters = parameters
        self.changes = [(0.0, parameters["bands"][band]["vreg"])]

    def step(self, t, band):
        self.changes.append((t, self.parameters["bands"][band]["vreg"]))

    def __call__(self, t):
        p = self.parameters
        slow = fast = 0.0
        for k, (start, target) in enumerate(self.changes):
            if start > t:
                break
            end = min(t, self.changes[k + 1][0]) if k + 1 < len(self.changes) else t
            slow = target + (slow - target) * math.exp(-(end - start) / p["vreg_creep_tau_s"])
            fast = target
        elapsed = t - p["vreg_start_delay_s"]
        share = 1 - math.exp(-elapsed / p["vreg_start_tau_s"]) if elapsed > 0 else 0.0
        return share * ((1 - p["vreg_creep_share"]) * fast + p["vreg_creep_share"] * slow)


def count(parameters, regulator, vctrl, n, start, cycles):
    """FB edges counted over the given reference cycles from start (s), VCTRL held.

    The count is rounded to the nearest whole edge, the likelier of the two that the phase of FB allows.
    """
    period = 1 / F_REF
    step = cycles * period / STEPS_PER_WINDOW
    edges = sum(ring_frequency(parameters, regulator(start + (k + 0.5) * step), vctrl) * step
                for k in range(STEPS_PER_WINDOW))
    return round(edges / n)


def preset_level(parameters, fraction):
    """VCTRL at a preset tap, straight between the measured taps at 3/8, 1/2 and 5/8 of VDD as the model has them."""
    taps = PRESET_TAPS
    levels = parameters["preset_levels"]
    if not taps[0] - 1e-9 <= fraction <= taps[-1] + 1e-9:
        raise GainCountError(f"a preset at {fraction:g} of VDD lies outside the measured taps")
    k = 0 if fraction <= taps[1] else 1
    return levels[k] + (fraction - taps[k]) / (taps[k + 1] - taps[k]) * (levels[k + 1] - levels[k])


def band_choice(parameters, n, control):
    """Band and mid-window count that the logic's search settles on, the regulator, and the time of the choice."""
    period = 1 / F_REF
    trial_cycles = control["TRIAL_CYCLES"]
    hold = control["BAND_CYCLES"] + trial_cycles
    middle = preset_level(parameters, MIDDLE)
    regulator = Regulator(parameters, CODES - 1)
    t = (RESET_CYCLES + control["START_CYCLES"]) * period

    def trial(band):
        nonlocal t
        regulator.step(t, band)
        result = count(parameters, regulator, middle, n, t + control["BAND_CYCLES"] * period, trial_cycles)
        t += hold * period
        return result

    # Search from the top bit down, keeping each code that runs at or under the target
    search = 0
    kept = None
    last = None
    bit = FIRST_TRIAL
    while bit:
        last = trial(search | bit)
        if last <= trial_cycles:
            search |= bit
            kept = last
        bit >>= 1
    if kept is None:
        candidates = [(search, trial(search)), (search + 1, last)]
    elif search & 1 == 0:
        candidates = [(search, kept), (search + 1, last)]
    elif search < CODES - 1:
        candidates = [(search, kept), (search + 1, trial(search + 1))]
    else:
        candidates = [(search, kept)]

    # Take the nearer, the lower code on a tie
    band, chosen = min(candidates, key=lambda pair: abs(pair[1] - trial_cycles))
    if abs(chosen - trial_cycles) > control["BAND_TOLERANCE"]:
        raise GainCountError(f"N = {n}: band {band} counts {chosen} against {trial_cycles}, the calibration fails")
    regulator.step(t, band)
    return band, chosen, regulator, t


def pump_code(difference, target):
    """round(target / D) - 1 clamped to the code range, by the logic's threshold compares."""
    if not difference > 0:
        raise GainCountError(f"gain count difference {difference} is not positive")
    code = CODE_RANGE[0]
    for k in range(CODE_RANGE[0] + 2, CODE_RANGE[1] + 2):
        if difference <= math.floor(2 * target / (2 * k - 1) + 1e-9):
            code = k - 1
    return code


def slope_count(placement, counts, cycles):
    """Count difference that stands for the tuning slope, by the placement's rule."""
    difference = counts[0] - counts[-1]
    if placement.method == "curved" and difference > 0:
        difference += 4 * (counts[0] + counts[2] - 2 * counts[1]) * (cycles - counts[1]) / difference
    return difference


def close_loop(parameters, code, kvco, n):
    """Crossover and -3 dB bandwidth (MHz) and phase margin (degrees) at a pump code, on the fitted filter."""
    icp = 0.5 * (parameters["icp_sink"][code] + parameters["icp_source"][code])
    elements = [parameters["filter"][name] for name in model.FILTER]
    crossover, margin = loopcalc.crossover_and_margin(icp, kvco, n, *elements, F_REF)
    bandwidth = loopcalc.closed_loop_3db(icp, kvco, n, *elements, F_REF)
    return {"icp_a": icp, "bw_mhz": crossover / 1e6, "bw_3db_mhz": bandwidth / 1e6, "pm_deg": margin}


def calibrated_loop(parameters, n, placement, control):
    """Band, gain counts, pump code and loop figures at divide ratio n with the gain counted as placed.

    bw_low_mhz and bw_high_mhz bound the crossover when any count is one off, as the phase of FB at the window's
    edges can make it.
    """
    period = 1 / F_REF
    band, trial, regulator, t = band_choice(parameters, n, control)
    curve = parameters["bands"][band]["freq"]
    v_lock, kvco = modelbench.lock_point(parameters["vctrl_levels"], curve, n * F_REF)
    cycles = placement.scale * control["GAIN_CYCLES"]
    target = placement.target(control["GAIN_TARGET"])

    # Take the half on the lock's side of the middle preset
    presets = placement.presets
    if placement.method == "side":
        presets = presets[1:] if trial >= control["TRIAL_CYCLES"] else presets[:2]

    # Count at each preset in turn, the first after the band hold
    counts = []
    start = t + max(control["BAND_CYCLES"], control["PRESET_CYCLES"]) * period
    for fraction in presets:
        counts.append(count(parameters, regulator, preset_level(parameters, fraction), n, start, cycles))
        start += (cycles + control["PRESET_CYCLES"]) * period

    # Read the slope, or take it from the table for the reference
    if placement.method == "slope":
        difference = cycles * abs(kvco) * placement.span() * parameters["vdd"] / (n * F_REF)
        codes = {pump_code(difference, target)}
    else:
        difference = slope_count(placement, counts, cycles)
        codes = {pump_code(slope_count(placement, [c + e for c, e in zip(counts, errors)], cycles), target)
                 for errors in itertools.product((-1, 0, 1), repeat=len(counts))}
    code = pump_code(difference, target)

    loop = {"n": n, "band": band, "trial_count": trial, "presets": presets, "counts": counts,
            "difference": difference, "icp": code, "vlock_v": v_lock, "kvco": kvco,
            **close_loop(parameters, code, kvco, n)}
    crossovers = [close_loop(parameters, other, kvco, n)["bw_mhz"] if other != code else loop["bw_mhz"]
                  for other in codes]
    loop["bw_low_mhz"], loop["bw_high_mhz"] = min(crossovers), max(crossovers)
    return loop


def summary(loops):
    """Spread, lowest and highest crossover, highest -3 dB bandwidth and worst margin over the loops, with N.

    spread_count_error is the spread when any count may be one off.
    """
    loops = list(loops)
    crossovers = [loop["bw_mhz"] for loop in loops]
    if len(loops) < 2 or not min(crossovers) > 0:
        raise GainCountError(f"no spread from the crossovers {crossovers}")
    lowest = min(loops, key=lambda loop: loop["bw_mhz"])
    highest = max(loops, key=lambda loop: loop["bw_mhz"])
    widest = max(loops, key=lambda loop: loop["bw_3db_mhz"])
    worst = min(loops, key=lambda loop: loop["pm_deg"])
    bounds = [loop.get("bw_low_mhz", loop["bw_mhz"]) for loop in loops]
    bounds_high = [loop.get("bw_high_mhz", loop["bw_mhz"]) for loop in loops]
    return {"spread": highest["bw_mhz"] / lowest["bw_mhz"],
            "spread_count_error": max(bounds_high) / min(bounds),
            "lowest_mhz": lowest["bw_mhz"], "lowest_n": lowest["n"],
            "highest_mhz": highest["bw_mhz"], "highest_n": highest["n"],
            "widest_3db_mhz": widest["bw_3db_mhz"], "widest_n": widest["n"],
            "pm_deg": worst["pm_deg"], "pm_n": worst["n"]}


def meets(row):
    """True when a summary keeps the spread aim, the crossover range and the margin."""
    return (row["spread"] <= SPREAD_AIM and CROSSOVER_MHZ[0] <= row["lowest_mhz"]
            and row["highest_mhz"] <= CROSSOVER_MHZ[1] and row["pm_deg"] >= MARGIN_DEG)


def placement_table(path, placements=PLACEMENTS, control=None, creep=True):
    """Calibrated loops at every N and their summary for each placement, from one model parameter file.

    With creep false the regulator's creep is taken out of the set, as a what-if.
    """
    control = control_parameters() if control is None else control
    try:
        parameters = model.read_parameters(path)
    except model.ModelError as problem:
        raise GainCountError(str(problem)) from None
    if not creep:
        parameters["vreg_creep_share"] = 0.0
    table = {}
    for name, placement in placements.items():
        loops = [calibrated_loop(parameters, n, placement, control) for n in DIVIDES]
        table[name] = {"loops": loops, "summary": summary(loops)}
    return table
