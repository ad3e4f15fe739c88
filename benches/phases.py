#!/usr/bin/env python3
"""Phases bench"""

import math
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import decks, measure, phases, spice  # noqa: E402

TARGETS = ((600e6, ""), (400e6, "_400"))

# bands that this bench found on the extracted ring, two samples at each corner
START_BANDS = {"typical": {600e6: 20, 400e6: 13}, "slow": {600e6: 23, 400e6: 15}, "fast": {600e6: 16, 400e6: 9}}
CODES = 32
BAND_RATIO = 1.045
WINDOW_MARGIN = 0.3

# Tuning slope d(ln f)/d(VCTRL) in 1/V at each target as its value at 0.6 V and its change per volt, and the
# 400 MHz point as a band offset and VCTRL shift from the 600 MHz one. Both come from the search runs of the
# 60 samples in the CI run of commit c7b6662: the slope fits left 0.05/V or less, and the shift spread by 12 mV or
# less at every corner.
TUNING_SLOPES = {"typical": {600e6: (-0.47, 0.89), 400e6: (-0.48, 1.1)},
                 "slow": {600e6: (-0.52, 0.09), 400e6: (-0.53, 0.66)},
                 "fast": {600e6: (-0.41, 0.46), 400e6: (-0.44, 0.35)}}
LOW_BAND_OFFSETS = {"typical": (-7, -0.018), "slow": (-8, 0.001), "fast": (-7, -0.097)}
SLOPE_CENTRE = 0.6
WEAKEST_SLOPE = -0.1

# Samples whose 600 MHz point left the start band need more than the nominal ratio per band between the two targets'
# bands: ln f changed by these amounts per band in that CI run.
LOW_BAND_STEPS = {"typical": 0.063, "slow": 0.055, "fast": 0.067}

# Where the predicted first 400 MHz run at mid-window falls this close to the jump rule's bound, run it instead
JUMP_DOUBT = 0.01

# search runs
SEARCH_RUNS = 8
SEARCH_START = 1.5e-9
SEARCH_CYCLES = 4.5
SEARCH_STEPS = 30
SEARCH_TOLERANCE = 0.004
BAND_JUMP = 0.08

# Measuring run. From 200 to 100 steps a cycle the 600 MHz spacing and the duties moved by 0.03 ps and 0.01 % at
# slow sample 1 and by 0.01 ps and 0.03 % at fast sample 7, whose 400 MHz spacing, which no row judges, moved by
# 0.5 ps. The run takes 30 to 45 % less CPU. At 50 steps the fast 600 MHz spacing moved by 0.5 ps.
PRE_ROLL = 2e-9
MEASURE_CYCLES = 4
MEASURE_STEPS = 100
MEASURE_TOLERANCE = 0.015
MEASURE_RUNS = 3

# Core B must sit 45 degrees after core A. Spacing errors from mismatch are a degree or two, while a wrong
# coupling mode is off by 90 degrees or more.
CORE_ANGLE = 45.0
CORE_BOUND = 5.0

PHASE_NODES = " ".join(f"v(PH{k})" for k in range(phases.PHASES))
CORE_NODES = "v(N0) v(N4) v(N1) v(N5)"
RING_NODES = {f"n{k}" for k in range(phases.PHASES)}

# ngspice's note for a start found by its pseudo-transient
PSEUDO_TRANSIENT = re.compile(r"transient op started", re.IGNORECASE)
NODE_LINE = re.compile(r"^\s*([a-z0-9_.]+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class Stalled(spice.SimulationError):
    """A search run whose ring did not oscillate."""


def fingerprint_names(netlist_text):
    """Threshold shifts of the first PMOS and NMOS of the buffer, in two of its instances.

    The kit draws mismatch as each session loads, from the header's seed. These values are printed in every
    session so that the runs of one sample can be checked to share one draw.
    """
    match = re.search(r"^\.subckt\s+buffer\b.*?$(.*?)^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spice.SimulationError("no buffer subcircuit in the cell netlist")
    names = []
    for kind, instance in (("pmos", 0), ("nmos", 5)):
        devices = [line.split()[0].lower() for line in match.group(1).splitlines()
                   if line.split() and line.split()[0][:1].lower() == "x" and f"sg13_lv_{kind}" in line.split()]
        if not devices:
            raise spice.SimulationError(f"the buffer holds no sg13_lv_{kind}")
        names.append(f"@n.xbuffer{instance}.{devices[0]}.nsg13_lv_{kind}[delvto]")
    return tuple(names)


def oscillator_deck(bench, band, vctrl, saved, step, stop, data, names, start=""):
    return decks.template(
        "phases_run", circuit=decks.oscillator(bench.header, bench.cells, bench.vdd, band, f"dc {vctrl:.4f}"),
        start=start, saved=saved, step=f"{step:.4g}", stop=f"{stop:.4g}", data=data, names=" ".join(names))


def operating_deck(bench, band, vctrl, names):
    """The oscillator's operating point without the ring's start levels, every node printed."""
    circuit = decks.oscillator(bench.header, bench.cells, bench.vdd, band, f"dc {vctrl:.4f}")
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".ic"))
    return decks.template("phases_operating", circuit=circuit, names=" ".join(names))


def node_starts(text):
    """A .nodeset of every circuit node that an operating point printed, the ring's started nodes left out."""
    values = []
    for line in text.splitlines():
        match = NODE_LINE.match(line)
        if not match:
            continue
        node = match.group(1).lower()
        if node in RING_NODES or node.startswith("n.") or node.startswith("transient_"):
            continue
        try:
            values.append(f"v({node})={float(match.group(2)):.6g}")
        except ValueError:
            continue
    if not values:
        raise spice.SimulationError("the operating point printed no node")
    return "\n".join(".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8))


def fingerprint(text, names):
    values = []
    for name in names:
        for line in text.splitlines():
            words = line.split("=")
            if len(words) == 2 and words[0].strip().lower() == name.lower():
                values.append(float(words[1]))
                break
        else:
            raise spice.SimulationError(f"the run printed no {name}")
    return tuple(values)


class Sample:
    """One mismatch sample: every run of it must show the same device draw."""

    def __init__(self, bench, borrow=False):
        self.bench = bench
        self.borrow = borrow
        self.names = fingerprint_names(bench.netlist)
        self.draw = None
        self.count = 0
        self.starts = {}

    def check_draw(self, text, name):
        draw = fingerprint(text, self.names)
        if self.draw is None:
            self.draw = draw
        elif draw != self.draw:
            raise spice.SimulationError(f"run {name} drew other mismatch than the first run of this sample")

    def run(self, band, vctrl, saved, step, stop, name):
        # Start from every node of an operating point solved without the ring's .ic. With the ring held, the
        # solver's own start ended in NaN at the bandgap (slow corner) or in a pseudo-transient whose end state
        # ran the ring in another mode (fast corner).
        if band not in self.starts and not (self.borrow and self.starts):
            self.starts[band] = self.operating_point(band, vctrl, f"{name}_op")
        if band in self.starts:
            return self.transient(band, vctrl, saved, step, stop, name, self.starts[band])

        # Borrow the nearest band's start when allowed, and find this band's own only when that fails. The nodes
        # differ mostly in VREG, and each further band saves an operating-point session.
        nearest = min(self.starts, key=lambda known: (abs(known - band), known))
        try:
            return self.transient(band, vctrl, saved, step, stop, name, self.starts[nearest])
        except (spice.SimulationError, measure.MeasurementError) as problem:
            print(f"ngspice {name} from the start of band {nearest}: {problem}", flush=True)
        self.starts[band] = self.operating_point(band, vctrl, f"{name}_op")
        return self.transient(band, vctrl, saved, step, stop, name, self.starts[band])

    def transient(self, band, vctrl, saved, step, stop, name, start):
        self.count += 1
        deck = oscillator_deck(self.bench, band, vctrl, saved, step, stop, f"{name}.txt", self.names, start)
        _, text = spice.run(deck, self.bench.run_dir, name)
        if PSEUDO_TRANSIENT.search(text):
            raise spice.SimulationError(f"ngspice {name} found its operating point only by a pseudo-transient")
        self.check_draw(text, name)
        return measure.read_wrdata(self.bench.run_dir / f"{name}.txt")

    def operating_point(self, band, vctrl, name):
        self.count += 1

        _, text = spice.run(operating_deck(self.bench, band, vctrl, self.names), self.bench.run_dir, name)
        if PSEUDO_TRANSIENT.search(text):
            raise spice.SimulationError(f"ngspice {name} found the operating point only by a pseudo-transient")
        self.check_draw(text, name)
        return node_starts(text)

    def frequency(self, band, vctrl, target, tag):
        step = 1 / (target * SEARCH_STEPS)
        name = f"search{tag}_{self.count}"
        stop = SEARCH_START + SEARCH_CYCLES / target
        waves = self.run(band, vctrl, "v(PH0)", step, stop, name)
        try:
            value = measure.frequency(waves["time"], waves["v(PH0)"], self.bench.vdd / 2, SEARCH_START)
        except measure.MeasurementError as problem:
            raise Stalled(f"band {band} at {vctrl:.4f} V: {problem}") from None
        print(f"search {tag or '_600'}: band {band}, VCTRL {vctrl:.4f} V, {value / 1e6:.2f} MHz", flush=True)
        return value


def level_for(vctrl, ratio, slope):
    """VCTRL that moves ln f by ratio from vctrl, along a slope (value at the centre, change per volt)."""
    at_centre, change = slope
    following = vctrl + ratio / at_centre
    for _ in range(3):
        middle = (vctrl + following) / 2
        following = vctrl + ratio / min(WEAKEST_SLOPE, at_centre + change * (middle - SLOPE_CENTRE))
    return following


def log_change(start, end, slope):
    """Change of ln f from VCTRL start to end along a slope (value at the centre, change per volt)."""
    at_centre, change = slope
    return (end - start) * min(WEAKEST_SLOPE, at_centre + change * ((start + end) / 2 - SLOPE_CENTRE))


def jump_band(band, log_frequency, target, per_band):
    """Band on which the jump rule settles, from the predicted ln f at mid-window in band.

    The rule moves by whole band steps while mid-window is more than BAND_JUMP off target, as runs started at
    mid-window in each band would. None when a prediction falls within JUMP_DOUBT of that bound or of a rounding.
    """
    for _ in range(CODES):
        offset = abs(math.log(target) - log_frequency)
        if abs(offset - BAND_JUMP) < JUMP_DOUBT:
            return None
        if offset <= BAND_JUMP:
            break
        steps = (math.log(target) - log_frequency) / math.log(BAND_RATIO)
        if abs(steps - math.floor(steps) - 0.5) < JUMP_DOUBT / per_band:
            return None
        following = min(CODES - 1, max(0, band + phases.band_step(math.exp(log_frequency), target, BAND_RATIO)))
        if following == band:
            break
        log_frequency += (following - band) * per_band
        band = following
    return band


def low_start(corner, band, vctrl, vdd, target):
    """Start band and VCTRL for target from the 600 MHz point.

    The band is the one that a search from the start band at mid-window would pick. When the prediction cannot tell,
    the search starts there as before, with no VCTRL given.
    """
    offset, shift = LOW_BAND_OFFSETS[corner]
    slope = TUNING_SLOPES[corner][target]
    per_band = LOW_BAND_STEPS[corner]
    guess_band, guess = max(0, band + offset), vctrl + shift
    start = START_BANDS[corner][target]
    middle = math.log(target) + log_change(guess, vdd / 2, slope) + (start - guess_band) * per_band
    chosen = jump_band(start, middle, target, per_band)
    if chosen is None:
        return start, None
    return chosen, level_for(guess, -(chosen - guess_band) * per_band, slope)


def find_point(sample, target, band, tag, vctrl=None, slope=(-0.45, 0.0), unchecked=False):
    """Band and VCTRL that put PH0 within the search tolerance of target, in a bounded count of short runs.

    slope gives the expected d(ln f)/d(VCTRL) in 1/V, replaced by the measured one once two runs share a band.
    With unchecked set, a level that the slope puts inside the window of the band just run is returned without a
    run of its own, and with no frequency, for a measuring run to check.
    """
    vdd = sample.bench.vdd
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    vctrl = vdd / 2 if vctrl is None or not low <= vctrl <= high else vctrl
    points = []
    for _ in range(SEARCH_RUNS):
        # Move up a band when the ring does not start
        try:
            value = sample.frequency(band, vctrl, target, tag)
        except Stalled as problem:
            if band + 1 >= CODES:
                raise
            print(f"search {tag or '_600'}: {problem}, trying band {band + 1}", flush=True)
            band += 1
            points = []
            continue
        if abs(value / target - 1) < SEARCH_TOLERANCE:
            return band, vctrl, value

        # Jump bands first when the first level is far off, to the level that the slope predicts there
        if not points and abs(math.log(target / value)) > BAND_JUMP:
            step = phases.band_step(value, target, BAND_RATIO)
            step = min(CODES - 1, max(0, band + step)) - band
            middle = math.log(value) + step * math.log(BAND_RATIO) + log_change(vctrl, vdd / 2, slope)
            step = (jump_band(band + step, middle, target, math.log(BAND_RATIO)) or band + step) - band
            following = level_for(vctrl, math.log(target / value) - step * math.log(BAND_RATIO), slope)
            band += step
            vctrl = following if low <= following <= high else vdd / 2
            continue
        points.append((vctrl, value))
        if len(points) == 1:
            following = level_for(vctrl, math.log(target / value), slope)
        else:
            (v1, f1), (v2, f2) = points[-2:]
            following = phases.secant(points[-2], points[-1], target)
            if f1 > 0 and f2 > 0 and math.log(f2 / f1) / (v2 - v1) < WEAKEST_SLOPE:
                slope = (math.log(f2 / f1) / (v2 - v1), 0.0)

        # Frequency falls as VCTRL rises, so a level under the window needs the next band up
        if following < low or following > high:
            step = 1 if following < low else -1
            if not 0 <= band + step < CODES:
                raise spice.SimulationError(f"{target / 1e6:.0f} MHz lies outside the bands at VCTRL {following:.3f} V")
            band += step
            following = level_for(following, -step * math.log(BAND_RATIO), slope)
            vctrl = following if low <= following <= high else vdd / 2
            points = []
        elif unchecked:
            return band, following, None
        else:
            vctrl = following
    raise spice.SimulationError(f"no band and VCTRL for {target / 1e6:.0f} MHz within {SEARCH_RUNS} runs")


def measuring_run(sample, band, vctrl, target, name):
    """Spacing, duty cycles, frequency, core phase and VREG from one run at MEASURE_STEPS a cycle."""
    vdd = sample.bench.vdd
    cycle = 1 / target
    stop = PRE_ROLL + (MEASURE_CYCLES + 1.5) * cycle
    saved = f"{PHASE_NODES} {CORE_NODES} v(VREG)"
    waves = sample.run(band, vctrl, saved, cycle / MEASURE_STEPS, stop, name)
    t = waves["time"]
    outputs = [waves[f"v(PH{k})"] for k in range(phases.PHASES)]
    try:
        error, index, period = phases.spacing_error(t, outputs, vdd / 2, PRE_ROLL)
        duties = phases.duties(t, outputs, vdd / 2, PRE_ROLL)
        angle = phases.core_phase(t, waves["v(N0)"], waves["v(N4)"], waves["v(N1)"], waves["v(N5)"], PRE_ROLL)
        vreg = measure.mean(t, waves["v(VREG)"], PRE_ROLL, t[-1])
    except measure.MeasurementError as problem:
        raise spice.SimulationError(f"measuring run at {target / 1e6:.0f} MHz: {problem}") from None
    return {"error": error, "index": index, "frequency": 1 / period, "duties": duties, "angle": angle, "vreg": vreg}


def measure_point(sample, band, vctrl, target, tag, slope):
    """Measure at a band and VCTRL, moving VCTRL and measuring again while the run misses the measuring tolerance.

    The level moves along the slope from the missed run. A level outside the window starts a search from it.
    """
    vdd = sample.bench.vdd
    for attempt in range(MEASURE_RUNS):
        name = f"measure{tag or '_600'}" + (f"_{attempt + 1}" if attempt else "")
        result = measuring_run(sample, band, vctrl, target, name)
        frequency = result["frequency"]
        if abs(frequency / target - 1) <= MEASURE_TOLERANCE or attempt + 1 == MEASURE_RUNS:
            break
        following = level_for(vctrl, math.log(target / frequency), slope)
        print(f"measure {tag or '_600'}: {frequency / 1e6:.2f} MHz at band {band}, VCTRL {vctrl:.4f} V, "
              f"measuring again at {following:.4f} V", flush=True)
        if WINDOW_MARGIN <= following <= vdd - WINDOW_MARGIN:
            vctrl = following
        else:
            band, vctrl, _ = find_point(sample, target, band, tag, following, slope, unchecked=True)

    error, index = result["error"], result["index"]
    print(f"measure {tag or '_600'}: worst spacing PH{index} to PH{(index + 1) % phases.PHASES}, "
          f"{error * 1e12:+.2f} ps from T/8", flush=True)
    spice.report(f"spacing_error{tag}_ps", abs(error) * 1e12)
    spice.report(f"spacing_worst{tag}_index", index)
    # Report every duty under duty_pct too, because the duty row judges both frequencies
    for duty in result["duties"]:
        spice.report("duty_pct", 100 * duty)
        if tag:
            spice.report(f"duty{tag}_pct", 100 * duty)
    spice.report(f"freq{tag}_mhz", frequency / 1e6)
    spice.report(f"band{tag}", band)
    spice.report(f"vctrl{tag}_v", vctrl)
    spice.report(f"vreg{tag}_v", result["vreg"])
    spice.report(f"core_b{tag}_deg", result["angle"])
    if abs(frequency / target - 1) > MEASURE_TOLERANCE:
        raise spice.SimulationError(f"the measuring run ran at {frequency / 1e6:.2f} MHz, not {target / 1e6:.0f} MHz")
    if abs(result["angle"] - CORE_ANGLE) > CORE_BOUND:
        raise spice.SimulationError(f"core B sits {result['angle']:.2f} degrees after core A, not {CORE_ANGLE:.0f} "
                                    f"within {CORE_BOUND:.0f}")


def main():
    bench = decks.Bench("phases")
    if bench.corner not in START_BANDS:
        raise spice.SimulationError(f"no start band for corner {bench.corner}")
    sample = Sample(bench, borrow=True)
    band, vctrl = START_BANDS[bench.corner][TARGETS[0][0]], None
    for target, tag in TARGETS:
        print(f"phases at {target / 1e6:.0f} MHz: ring, eight buffers with phase loads, regulator", flush=True)
        slope = TUNING_SLOPES[bench.corner][target]

        # Search unless the 600 MHz point gave a trusted level in the window
        if vctrl is None or not WINDOW_MARGIN <= vctrl <= bench.vdd - WINDOW_MARGIN:
            band, vctrl, _ = find_point(sample, target, band, tag, vctrl, slope, unchecked=True)
        measure_point(sample, band, vctrl, target, tag, slope)

        # Start 400 MHz from the 600 MHz point
        if tag == "":
            band, vctrl = low_start(bench.corner, band, vctrl, bench.vdd, TARGETS[1][0])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.report("runs", sample.count)
    spice.report("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        spice.fail(str(problem))
