#!/usr/bin/env python3
"""Jitter bench"""

import csv
import math
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import characterise, decks, jitter, loopcalc, measure, spice  # noqa: E402

F_REF = 50e6
DIVIDES = (12, 8)
CODES = 32

# frequency runs
# Holds and windows are set for 600 MHz and stretched with the period at a lower output, so that each spans the
# same number of cycles. At 400 MHz a 6 ns tuning window held only two rising edges.
HOLDS_AT_HZ = 600e6
SEARCH_STEPS_PER_CYCLE = 50
SEARCH_RUN = 24e-9
SEARCH_FROM = 10e-9
LEVEL_HOLD = 10e-9
LEVEL_WAIT = 4e-9
CHARGE_STEP = 0.05
CHARGE_CYCLES = 8
GAIN_CYCLES = 1024
GAIN_TARGET = 833

# kick run
KICK_STEPS_PER_CYCLE = 200
KICKS = 24
KICK_SPACING = 8
KICK_SETTLE = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
START_HOLD = 20e-9
SUPPLY_HOLD = 12e-9
SUPPLY_WINDOW = 8e-9
STEADY_HOLD = 12e-9
STEADY_CURRENT = 5e-6
STEADY_TOLERANCE = 0.15
RING_SETTLE = 16e-9
HARMONICS = 6

# noise runs
BIAS_POINTS = 16
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 100e6
NOISE_POINTS_PER_DECADE = 5
HOLD_OHMS = 1
BIAS_OHMS = 10e6
PATH_GATES = 20


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def code_bits(code):
    return {f"B{bit}": (code >> bit) & 1 for bit in range(5)}


def output_mhz(n):
    return round(n * F_REF / 1e6)


OUTPUTS_MHZ = tuple(output_mhz(n) for n in DIVIDES)


def figure_name(base, mhz, unit=""):
    """Name of a figure of one output frequency, the frequency ahead of the unit (rms_400_ps)."""
    return f"{base}_{mhz}" + (f"_{unit}" if unit else "")


def say(line):
    """Print one line in a single write, so that the other chain's thread cannot split it."""
    print(line + "\n", end="", flush=True)


def ring_load(vreg):
    """Ring current assumed for the regulator's operating point before the ring has been run.

    It is the current law that the regulator noise bench uses, 0.5 mA at 0.5 V rising with the 3.35th power.
    """
    return 0.5e-3 * (vreg / 0.5) ** 3.3492


# One chain for each output frequency

class Stopped(spice.SimulationError):
    pass


class Chain:
    """Runs and figures of one N, its runs named by its output frequency in the bench's one run folder."""

    def __init__(self, bench, n, halt):
        self.bench = bench
        self.n = n
        self.target = n * F_REF
        self.mhz = output_mhz(n)
        self.stretch = HOLDS_AT_HZ / self.target
        self.halt = halt
        self.figures = []

    def name(self, base):
        return f"{base}_{self.mhz}"

    def hold(self, seconds):
        return seconds * self.stretch

    def data(self, base):
        return f"{self.name(base)}.txt"

    def check(self):
        if self.halt.is_set():
            raise Stopped(f"{self.mhz} MHz chain stopped after the other chain failed")

    def run(self, deck, base):
        self.check()
        return spice.run(deck, self.bench.run_dir, self.name(base))

    def waves(self, base):
        return measure.read_wrdata(self.bench.run_dir / self.data(base))

    def say(self, text):
        say(f"{self.mhz} MHz: {text}")

    def report(self, base, value, unit=""):
        self.figures.append((figure_name(base, self.mhz, unit), float(value)))


# Regulator operating points

def regulator_deck(header, cells, vdd, loads):
    """Regulator alone at every band code, each loaded by a resistor for its own ring current."""
    codes = []
    for code, load in enumerate(loads):
        codes += [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
        codes += [f"alter rload = {load:.6g}", "op", f"let vreg{code} = v(VREG)", "destroy all"]
    return decks.template(
        "jitter_regulator", header=header, cells=cells, vdd=vdd,
        sources=decks.logic_sources(dict(code_bits(0), EN_REG=1), vdd), reference=decks.reference("EN_REG"),
        declared="\n".join(f"let vreg{code} = 0" for code in range(CODES)), codes="\n".join(codes),
        printed="\n".join(f"print vreg{code}" for code in range(CODES)))


def regulator_levels(bench):
    loads = [decks.expected_vreg(code, bench.vdd) / ring_load(decks.expected_vreg(code, bench.vdd))
             for code in range(CODES)]
    found, _ = spice.run(regulator_deck(bench.header, bench.cells, bench.vdd, loads), bench.run_dir, "regulator")
    levels = spice.need(found, *[f"vreg{code}" for code in range(CODES)])
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise spice.SimulationError("VREG does not rise with the band code")
    return levels


# Oscillator on a held supply

def oscillator_deck(header, cells, vdd, supply, clamp, vctrl, saved, step, stop, data, extra=()):
    """Ring, buffers, divider input and phase loads, VREG held through 1 ohm and VCTRL through 100 ohm."""
    return decks.template(
        "jitter_oscillator", includes=decks.includes(header, cells), clamp=f"{clamp:.4f}", vdd=vdd, supply=supply,
        vctrl=vctrl, instances=decks.top_instances(("ring", "buffer", "sg13g2_inv_1")), loads=decks.phase_loads(vdd),
        extra="\n".join(extra), start=decks.RING_KICK.format(p=""), saved=saved, step=f"{step:.4g}",
        stop=f"{stop:.6g}", data=data)


def search_frequency(chain, vreg, vctrl, code):
    bench = chain.bench
    base = f"search{code}"
    step = 1 / (chain.target * SEARCH_STEPS_PER_CYCLE)
    stop = chain.hold(SEARCH_RUN)
    chain.run(oscillator_deck(bench.header, bench.cells, bench.vdd, f"dc {vreg:.5f}", vreg, f"dc {vctrl:.4f}",
                              "v(PH0)", step, stop, chain.data(base)), base)
    t, ph0 = chain.waves(base).values()
    return measure.frequency(t, ph0, bench.vdd / 2, chain.hold(SEARCH_FROM), stop)


def nearest_band(frequency, target, codes=CODES):
    """Code whose frequency lies nearest the target, by halving over codes whose frequency rises.

    frequency(code) runs the ring at that code; each code is run at most once.
    """
    seen = {}

    def measured(code):
        if code not in seen:
            seen[code] = frequency(code)
        return seen[code]

    low, high = -1, codes
    while high - low > 1:
        middle = (low + high) // 2
        if measured(middle) < target:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if 0 <= code < codes]
    return min(candidates, key=lambda code: abs(measured(code) - target)), seen


def choose_band(chain, levels):
    """Band whose mid-window frequency lies nearest the chain's output frequency."""
    vctrl = chain.bench.vdd / 2

    def frequency(code):
        value = search_frequency(chain, levels[code], vctrl, code)
        chain.say(f"band {code}, VREG {levels[code]:.4f} V, {value / 1e6:.2f} MHz at {vctrl:.3f} V")
        return value

    band, seen = nearest_band(frequency, chain.target)
    if not 0.9 * chain.target < seen[band] < 1.1 * chain.target:
        raise spice.SimulationError(f"no band reaches {chain.mhz} MHz at mid-window "
                                    f"(band {band} gives {seen[band] / 1e6:.1f} MHz)")
    return band


def pump_code(difference):
    """ICP code that the logic sets from the gain count difference."""
    code = 3
    for k in range(5, 17):
        if difference <= (2 * GAIN_TARGET) // (2 * k - 1):
            code = k - 1
    return code


def tuning(chain, vreg):
    """Frequencies from 5/8 to 3/8 of VDD in sixteenths on the chosen band, then the VCTRL input charge."""
    bench = chain.bench
    vdd = bench.vdd
    levels = [k * vdd / 16 for k in (10, 9, 8, 7, 6)]
    period = 1 / chain.target
    level_hold, level_wait = chain.hold(LEVEL_HOLD), chain.hold(LEVEL_WAIT)
    points = [f"0 {levels[0]:.4f}"]
    for k in range(1, len(levels)):
        edge = k * level_hold
        points += [f"{edge:.6g} {levels[k - 1]:.4f}", f"{edge + 50e-12:.6g} {levels[k]:.4f}"]
    charge_start = len(levels) * level_hold
    charge_edge = charge_start + CHARGE_CYCLES * period
    points += [f"{charge_start:.6g} {levels[-1]:.4f}", f"{charge_start + 50e-12:.6g} {vdd / 2:.4f}",
               f"{charge_edge:.6g} {vdd / 2:.4f}", f"{charge_edge + 50e-12:.6g} {vdd / 2 + CHARGE_STEP:.4f}"]
    stop = charge_edge + (CHARGE_CYCLES + 2) * period
    step = period / SEARCH_STEPS_PER_CYCLE
    chain.run(oscillator_deck(bench.header, bench.cells, vdd, f"dc {vreg:.5f}", vreg, f"pwl({' '.join(points)})",
                              "v(PH0) i(Vforce)", step, stop, chain.data("tuning")), "tuning")
    t, ph0, current = chain.waves("tuning").values()
    frequencies = [measure.frequency(t, ph0, vdd / 2, k * level_hold + level_wait, (k + 1) * level_hold)
                   for k in range(len(levels))]

    # Integrate whole cycles on both sides of the step, so the ring's periodic gate current cancels
    f_before = measure.frequency(t, ph0, vdd / 2, charge_start + 2 * period, charge_edge)
    f_after = measure.frequency(t, ph0, vdd / 2, charge_edge + period, stop)
    before_start = charge_edge - (CHARGE_CYCLES - 2) / f_before
    after_stop = charge_edge + (CHARGE_CYCLES - 2) / f_after
    before = measure.mean(t, current, before_start, charge_edge) * (charge_edge - before_start)
    after = measure.mean(t, current, charge_edge, after_stop) * (after_stop - charge_edge)
    c_vctrl = (before - after) / CHARGE_STEP
    if not 10e-15 < c_vctrl < 5e-12:
        raise spice.SimulationError(f"implausible VCTRL input capacitance {c_vctrl:.3g} F")
    return levels, frequencies, c_vctrl


def lock_point(levels, frequencies, target):
    """Lock voltage on the falling tuning curve, and the gain there from a parabola through the three
    nearest points, since the curve's slope changes across the window."""
    pairs = sorted(zip(levels, frequencies))
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if f2 >= f1:
            raise spice.SimulationError(f"the tuning curve does not fall between {v1:.3f} and {v2:.3f} V")
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if f1 >= target >= f2:
            v_lock = v1 + (f1 - target) * (v2 - v1) / (f1 - f2)
            break
    else:
        raise spice.SimulationError(f"{target / 1e6:.0f} MHz lies outside {pairs[-1][1] / 1e6:.1f} to "
                                    f"{pairs[0][1] / 1e6:.1f} MHz on the chosen band")
    nearest = sorted(pairs, key=lambda pair: abs(pair[0] - v_lock))[:3]
    curve = np.polyfit([v for v, _ in nearest], [f for _, f in nearest], 2)
    return v_lock, float(np.polyval(np.polyder(curve), v_lock))


# Kick run

def kick_source(start, period):
    """Current pulses of KICK_CHARGE into N0, each KICK_SPACING cycles and 1/KICKS of a cycle after the last."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    times = [start + k * (KICK_SPACING + 1 / KICKS) * period for k in range(KICKS)]
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak:.6g}", f"{time + KICK_WIDTH:.6e} 0"]
    lines = ["Ikick 0 N0 pwl("] + ["+ " + " ".join(points[k:k + 6]) for k in range(0, len(points), 6)] + ["+ )"]

    # The pulse is symmetric, so its charge acts at its centre
    return "\n".join(lines), np.array(times) + KICK_WIDTH / 2


def supply_steps(chain):
    """Ends of the holds at the codes below and above the band and of the steady current's hold."""
    first_step = chain.hold(START_HOLD)
    second_step = first_step + chain.hold(SUPPLY_HOLD)
    return first_step, second_step, second_step + chain.hold(STEADY_HOLD)


def kick_run(chain, levels, band, vlock):
    """Supply at the codes beside the band, then the band, then the kicks, in one transient."""
    bench = chain.bench
    period = 1 / chain.target
    below, here, above = levels[band - 1], levels[band], levels[band + 1]
    first_step, second_step, steady_end = supply_steps(chain)
    settle_end = steady_end + chain.hold(RING_SETTLE)
    supply = (f"pwl(0 {below:.5f} {first_step:.6g} {below:.5f} {first_step + 50e-12:.6g} {above:.5f} "
              f"{second_step:.6g} {above:.5f} {second_step + 50e-12:.6g} {here:.5f})")
    kicks, centres = kick_source(settle_end + 2 * period, period)

    # Add a steady current into N0 on the band before the kicks, which checks the sensitivity's mean
    steady = (f"Isteady 0 N0 pwl(0 0 {second_step:.6g} 0 {second_step + 50e-12:.6g} {STEADY_CURRENT:g} "
              f"{steady_end:.6g} {STEADY_CURRENT:g} {steady_end + 50e-12:.6g} 0)")
    stop = centres[-1] + (KICK_SPACING + 1) * period
    step = period / KICK_STEPS_PER_CYCLE
    saved = "v(PH0) i(Vsupply) " + " ".join(f"v(N{k})" for k in range(8))
    chain.say(f"kick run, {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC into N0, {KICK_SPACING} cycles apart, "
              f"{KICK_STEPS_PER_CYCLE} steps a cycle, {stop * 1e9:.0f} ns")
    chain.run(oscillator_deck(bench.header, bench.cells, bench.vdd, supply, below, f"dc {vlock:.4f}", saved, step,
                              stop, chain.data("kicks"), (kicks, steady)), "kicks")
    waves = chain.waves("kicks")
    names = list(waves)
    if len(names) != 11:
        raise spice.SimulationError(f"{chain.data('kicks')} holds {len(names)} columns, expected 11")
    return waves[names[0]], waves[names[1]], -waves[names[2]], [waves[name] for name in names[3:]], centres, settle_end


def supply_sensitivity(chain, t, ph0, current, levels, band):
    """dF/dVREG and the ring's incremental supply resistance, from the holds at the codes beside the band."""
    half = chain.bench.vdd / 2
    first_step, second_step, _ = supply_steps(chain)
    window = chain.hold(SUPPLY_WINDOW)
    windows = [(first_step - window, first_step), (second_step - window, second_step)]
    f_below, f_above = (measure.frequency(t, ph0, half, *window) for window in windows)
    i_below, i_above = (measure.mean(t, current, *window) for window in windows)
    dv = levels[band + 1] - levels[band - 1]
    if not (f_above > f_below and i_above > i_below):
        raise spice.SimulationError("the ring's frequency or current does not rise with VREG")
    return (f_above - f_below) / dv, dv / (i_above - i_below)


def steady_frequency(chain, t, ph0):
    _, _, stop = supply_steps(chain)
    return measure.frequency(t, ph0, chain.bench.vdd / 2, stop - chain.hold(SUPPLY_WINDOW), stop)


def isf_samples(t, nodes, centres, settle_end):
    """Kick phases and timing shifts from N0's rising crossings at its mid level."""
    n0 = nodes[0]
    late = t >= settle_end
    level = 0.5 * (n0[late].max() + n0[late].min())
    edges = measure.crossings(t, n0, level, "rise")
    edges = edges[edges >= settle_end]
    period, first, shifts = jitter.kick_shifts(edges, centres, KICK_SETTLE)
    phases = jitter.kick_phases(centres, period, first, shifts)
    return period, first, level, phases, shifts


def bias_points(t, nodes, first, period, level):
    """Phase-node voltages at BIAS_POINTS phases of one cycle before the first kick, and each node's delay."""
    times = first + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = np.array([[float(np.interp(time, t, node)) for node in nodes] for time in times])
    delays = []
    for node in nodes:
        crossings = measure.crossings(t, node, level, "rise")
        after = crossings[crossings >= first - 0.05 * period]
        if after.size == 0:
            raise spice.SimulationError("a phase node does not cross N0's mid level")
        delays.append(((after[0] - first) / period + 0.05) % 1.0 - 0.05)
    return (times - first) / period, voltages, np.array(delays)


# Ring noise

def ring_noise_deck(header, cells, vreg, vlock, voltages, prefix):
    """Ring alone, every phase node held at each bias point through 1 ohm, noise current read per node."""
    holds = []
    for k in range(8):
        holds += [f"Vhold{k} hold{k} 0 dc {voltages[0][k]:.5f}", f"Rhold{k} hold{k} N{k} {HOLD_OHMS} noisy=0"]
    points = []
    for point, row in enumerate(voltages):
        points += [f"alter vhold{k} dc = {row[k]:.5f}" for k in range(8)]
        for k in range(8):
            points += [f"noise v(N{k}) vvreg dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                       "setplot previous", f"wrdata {prefix}_{point}_{k}.txt onoise_spectrum", "setplot const",
                       "destroy all"]
    return decks.template("jitter_ring_noise", header=header, cells=cells, vreg=f"{vreg:.5f}", vlock=f"{vlock:.4f}",
                          holds="\n".join(holds), points="\n".join(points))


def read_spectrum(path, column=1):
    table = measure.read_wrdata(path)
    names = list(table)
    if len(names) < column + 1:
        raise spice.SimulationError(f"{path.name} holds {len(names)} columns")
    return table[names[0]], table[names[column]]


def ring_noise(chain, vreg, vlock, voltages):
    bench = chain.bench
    prefix = chain.name("ring_noise")
    chain.run(ring_noise_deck(bench.header, bench.cells, vreg, vlock, voltages, prefix), "ring_noise")
    white = np.zeros((len(voltages), 8))
    flicker = np.zeros((len(voltages), 8))
    for point in range(len(voltages)):
        for k in range(8):
            f, density = read_spectrum(bench.run_dir / f"{prefix}_{point}_{k}.txt")
            white[point, k], flicker[point, k] = jitter.white_and_flicker(f, (density / HOLD_OHMS) ** 2)
    return white, flicker


# Regulator, pump and filter noise

def regulator_noise_deck(header, cells, vdd, band, current, ohms, vreg, data):
    """Regulator at the band, loaded as the running ring loads it."""
    return decks.template(
        "jitter_regulator_noise", header=header, cells=cells, vdd=vdd,
        sources=decks.logic_sources(dict(code_bits(band), EN_REG=1), vdd), reference=decks.reference("EN_REG"),
        return_level=f"{vreg - current * ohms:.5f}", ohms=f"{ohms:.6g}", data=data)


def pump_pins(levels, vdd):
    lines = []
    for name, level in levels.items():
        lines += [f"V{name} {name}_drive 0 dc {vdd * level:.4g}",
                  f"R{name} {name}_drive {name} {decks.LOGIC_SOURCE_OHMS}"]
    return "\n".join(lines)


def pump_levels(icp_code, switched):
    """Pin levels of the enabled pump at the code, both switches on or both off."""
    on = 1 if switched else 0
    levels = {"up": on, "upb": 1 - on, "dn": on, "dnb": 1 - on, "en": 1, "preset": 0, "psel0": 0, "psel1": 0}
    levels.update({f"i{bit}": (icp_code >> bit) & 1 for bit in range(4)})
    return levels


def pump_noise_deck(header, cells, vdd, icp_code, vlock, data):
    """Pump at the chosen code with both switches on and its output held at the lock voltage."""
    return decks.template(
        "jitter_pump_noise", header=header, cells=cells, vdd=vdd, pins=pump_pins(pump_levels(icp_code, True), vdd),
        reference=decks.reference("VDD"), vlock=f"{vlock:.4f}", hold_ohms=HOLD_OHMS, data=data)


def filter_noise_deck(header, cells, vdd, icp_code, vlock, c_vctrl, data):
    """VCTRL noise of the filter with the pump enabled and idle, the ring input attached."""
    return decks.template(
        "jitter_filter_noise", header=header, cells=cells, vdd=vdd, pins=pump_pins(pump_levels(icp_code, False), vdd),
        reference=decks.reference("VDD"), c_vctrl=f"{c_vctrl:.4g}", vlock=f"{vlock:.4f}", bias_ohms=f"{BIAS_OHMS:g}",
        data=data)


# Divider and PFD edges

def gate_noise_deck(header, cells, vdd, state):
    """Kit inv_1 into an inv_1, output held at VDD/2 with the input at the rail."""
    return decks.template("jitter_gate_noise", header=header, cells=cells, vdd=vdd, input=vdd if state else 0,
                          half=vdd / 2, hold_ohms=HOLD_OHMS, data=f"gate_noise_{state}.txt")


def gate_delay_deck(header, cells, vdd):
    return decks.template("jitter_gate_delay", header=header, cells=cells, vdd=vdd, edge=decks.EDGE,
                          source_ohms=decks.REF_SOURCE_OHMS, half=vdd / 2)


def gate_timing(bench):
    """rms timing noise of one kit gate edge: the noise current integrated on the load over the gate delay,
    over the charging current at the crossing."""
    cells = spice.standard_cells()
    found, _ = spice.run(gate_delay_deck(bench.header, cells, bench.vdd), bench.run_dir, "gate_delay")
    rise, fall = spice.need(found, "rise_delay", "fall_delay")
    if not (0 < rise < 1e-9 and 0 < fall < 1e-9):
        raise spice.SimulationError(f"implausible gate delays {rise:.3g} and {fall:.3g} s")
    sigmas = []
    for state, delay in ((1, rise), (0, fall)):
        found, _ = spice.run(gate_noise_deck(bench.header, cells, bench.vdd, state), bench.run_dir, f"gate_{state}")
        (current,) = spice.need(found, "drive_current")
        f, density = read_spectrum(bench.run_dir / f"gate_noise_{state}.txt")
        white, _ = jitter.white_and_flicker(f[f >= 1e6], (density[f >= 1e6] / HOLD_OHMS) ** 2)
        sigmas.append(math.sqrt(white * delay / 2) / current)
    return float(np.sqrt(np.mean(np.square(sigmas)))), rise, fall


def edge_noise(bench):
    """Timing noise of the divider and PFD path on each reference edge, the pump's duty and their figures."""
    gate_sigma, rise, fall = gate_timing(bench)
    path_sigma = gate_sigma * math.sqrt(PATH_GATES)
    reset = characterise.pfd_reset(bench.header, bench.cells, bench.vdd, bench.run_dir)
    duty = reset * F_REF
    figures = [("gate_rise_ps", rise * 1e12), ("gate_fall_ps", fall * 1e12), ("gate_sigma_fs", gate_sigma * 1e15),
               ("path_sigma_fs", path_sigma * 1e15), ("pfd_reset_ps", reset * 1e12), ("pump_duty_pct", 100 * duty)]
    return path_sigma, duty, figures


def write_table(path, f, sources, total):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *sources, "total"])
        for k, offset in enumerate(f):
            writer.writerow([f"{offset:.6g}", *[f"{float(jitter.dbc(sources[name][k])):.3f}" for name in sources],
                             f"{float(jitter.dbc(total[k])):.3f}"])


# One output frequency from its band to its budget

def estimate(chain, levels, path_sigma, duty):
    """Band, loop and phase noise of one N, every figure kept in the chain until both chains have ended."""
    bench = chain.bench
    vdd = bench.vdd

    # find the band and gain as the calibration does
    band = choose_band(chain, levels)
    if not 0 < band < CODES - 1:
        raise spice.SimulationError(f"band {band} has no neighbour on both sides for dF/dVREG")
    vreg = levels[band]
    chain.report("band", band)
    chain.report("vreg", vreg, "v")
    chain.say(f"tuning band {band} from 5/8 to 3/8 of VDD, then a {CHARGE_STEP * 1e3:.0f} mV VCTRL step")
    tuning_levels, frequencies, c_vctrl = tuning(chain, vreg)
    for level, frequency in zip(tuning_levels, frequencies):
        chain.say(f"tuning point {level:.4f} V, {frequency / 1e6:.3f} MHz")
    vlock, kvco = lock_point(tuning_levels, frequencies, chain.target)
    counts = [math.floor(GAIN_CYCLES * f / (chain.n * F_REF)) for f in (frequencies[-1], frequencies[0])]
    difference = counts[0] - counts[1]
    icp_code = pump_code(difference)
    chain.report("vlock", vlock, "v")
    chain.report("kvco", kvco / 1e6, "mhz_per_v")
    chain.report("c_vctrl", c_vctrl * 1e15, "ff")
    chain.report("gain_count", difference)
    chain.report("icp_code", icp_code)

    # read the impulse sensitivity
    t, ph0, current, nodes, centres, settle_end = kick_run(chain, levels, band, vlock)
    kvreg, supply_ohms = supply_sensitivity(chain, t, ph0, current, levels, band)
    chain.report("kvreg", kvreg / 1e6, "mhz_per_v")
    chain.report("ring_supply", supply_ohms, "ohms")
    period, first, level, phases, shifts = isf_samples(t, nodes, centres, settle_end)
    chain.report("f_ring", 1e-6 / period, "mhz")
    isf = jitter.sensitivity(shifts, period, KICK_CHARGE)
    for phase, shift in sorted(zip(phases, shifts)):
        chain.say(f"kick at phase {phase:.3f}, shift {shift * 1e15:+.1f} fs")
    coefficients = jitter.fourier_fit(phases, isf, HARMONICS)
    chain.report("isf_rms", jitter.fourier_rms(coefficients) * 1e-15, "rad_per_fc")
    chain.report("isf_mean", coefficients[0] * 1e-15, "rad_per_fc")
    chain.report("n0_swing", float(np.ptp(nodes[0][t >= settle_end])), "v")

    # compare its mean with a steady current's shift
    moved = steady_frequency(chain, t, ph0) - 1 / period
    predicted = coefficients[0] * STEADY_CURRENT / (2 * np.pi)
    chain.report("steady_shift", moved / 1e3, "khz")
    chain.report("steady_shift_from_isf", predicted / 1e3, "khz")
    if not abs(moved - predicted) <= STEADY_TOLERANCE * abs(moved):
        raise spice.SimulationError(f"the sensitivity's mean predicts {predicted / 1e3:.0f} kHz for a steady "
                                    f"{STEADY_CURRENT * 1e6:g} uA into N0, the ring moved {moved / 1e3:.0f} kHz")
    chain.report("isf_peak_shift", float(np.max(np.abs(shifts))) * 1e15, "fs")

    # measure ring noise at the bias points
    bias_phases, voltages, delays = bias_points(t, nodes, first, period, level)
    chain.say("node delays in cycles " + " ".join(f"{d:.3f}" for d in delays))
    chain.say(f"ring noise, {BIAS_POINTS} bias points, noise current into each of the eight phase nodes")
    ring_current = measure.mean(t, current, first, first + period)
    chain.report("ring_current", ring_current * 1e3, "ma")
    white, flicker = ring_noise(chain, vreg, vlock, voltages)
    white_coefficient, flicker_coefficient = jitter.ring_coefficients(coefficients, bias_phases, white, flicker, delays)
    chain.report("ring_white_coefficient", white_coefficient)
    chain.report("ring_flicker_coefficient", flicker_coefficient)
    chain.report("ring_flicker_corner", flicker_coefficient / white_coefficient / 1e6, "mhz")
    ring_1mhz = float(jitter.dbc(jitter.free_running(1e6, white_coefficient, flicker_coefficient)))
    chain.report("ring_free", ring_1mhz, "dbc_1mhz")

    # load the regulator as the ring does
    chain.say(f"regulator noise at band {band}, loaded by {ring_current * 1e3:.3f} mA through the ring's "
              f"{supply_ohms:.0f} ohm")
    found, _ = chain.run(regulator_noise_deck(bench.header, bench.cells, vdd, band, ring_current, supply_ohms, vreg,
                                              chain.data("regulator_noise")), "regulator_noise")
    (loaded,) = spice.need(found, "vreg_dc")
    chain.report("vreg_loaded_from_held", 1e3 * (loaded - vreg), "mv")
    f_vreg, vreg_density = read_spectrum(bench.run_dir / chain.data("regulator_noise"))
    chain.report("vreg_noise", float(np.interp(1e5, f_vreg, vreg_density)) * 1e9, "nv_100khz")
    chain.report("vreg_noise", float(np.interp(1e6, f_vreg, vreg_density)) * 1e9, "nv_1mhz")

    # measure pump, filter and loop
    chain.say(f"pump at every code at {vlock:.3f} V, filter AC from the pump node with the ring input")
    chain.check()
    sink, source = characterise.pump_currents(bench.header, bench.cells, vdd, bench.run_dir, vlock,
                                              chain.name("pump_codes"))
    icp = 0.5 * (sink[icp_code] + source[icp_code])
    chain.report("icp", icp * 1e6, "ua")
    chain.check()
    _, _, elements, fit_error = characterise.filter_network(bench.header, bench.cells, vdd, bench.run_dir, c_vctrl,
                                                            chain.name("filter"))
    for key in ("r1", "r3"):
        chain.report(f"filter_{key}", elements[key] / 1e3, "kohm")
    for key in ("c1", "c2", "c3"):
        chain.report(f"filter_{key}", elements[key] * 1e12, "pf")
    chain.report("filter_fit_error", fit_error * 100, "pct")
    passives = [elements[key] for key in ("r1", "c1", "c2", "r3", "c3")]
    crossover, margin = loopcalc.crossover_and_margin(icp, kvco, chain.n, *passives, F_REF)
    chain.report("crossover", crossover / 1e6, "mhz")
    chain.report("margin", margin, "deg")

    chain.say("pump noise with the output held at the lock voltage, both switches on")
    chain.run(pump_noise_deck(bench.header, bench.cells, vdd, icp_code, vlock, chain.data("pump_on")), "pump_on")
    f_pump, pump_density = read_spectrum(bench.run_dir / chain.data("pump_on"))
    pump_white, pump_flicker = jitter.white_and_flicker(f_pump, (pump_density / HOLD_OHMS) ** 2)
    chain.report("pump_white", math.sqrt(pump_white) * 1e12, "pa")
    chain.report("pump_flicker_corner", pump_flicker / pump_white / 1e3, "khz")
    chain.say("filter noise at VCTRL with the pump idle")
    chain.run(filter_noise_deck(bench.header, bench.cells, vdd, icp_code, vlock, c_vctrl,
                                chain.data("filter_noise")), "filter_noise")
    f_filter, filter_density = read_spectrum(bench.run_dir / chain.data("filter_noise"))

    # shape every source by the loop
    f = jitter.offset_grid()
    closed, oscillator = jitter.transfers(f, icp, kvco, chain.n, elements, F_REF)
    sources = {
        "ring": jitter.oscillator_side(jitter.free_running(f, white_coefficient, flicker_coefficient), oscillator),
        "regulator": jitter.control_voltage(f, jitter.interpolate(f, f_vreg, vreg_density ** 2), kvreg, oscillator),
        "pump": jitter.pump_current(jitter.gated(f, pump_white, pump_flicker, duty), icp, chain.n, closed),
        "filter": jitter.control_voltage(f, jitter.interpolate(f, f_filter, filter_density ** 2), kvco, oscillator),
        "divider_pfd": jitter.edge_timing(path_sigma, F_REF, chain.target, closed),
    }
    rms, shares, total = jitter.budget(f, sources, chain.target)
    for name, share in shares.items():
        chain.report(name, share * 1e12, "ps")
    chain.report("total", float(np.interp(1e6, f, jitter.dbc(total))), "dbc_1mhz")
    table = bench.run_dir / f"phase_noise_{chain.mhz}.csv"
    write_table(table, f, sources, total)
    chain.say(f"phase noise by source written to {table}")
    chain.report("rms", rms * 1e12, "ps")
    return chain.figures


# Both chains' figures

def worst_output(rms_by_mhz):
    """Output frequency whose rms jitter is the larger, and that rms, after checking every chain's value."""
    if sorted(rms_by_mhz) != sorted(OUTPUTS_MHZ):
        raise jitter.BudgetError(f"rms jitter at {sorted(rms_by_mhz)} MHz, expected {sorted(OUTPUTS_MHZ)} MHz")
    for mhz, value in rms_by_mhz.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise jitter.BudgetError(f"rms jitter at {mhz} MHz reads {value!r}")
    worst = max(OUTPUTS_MHZ, key=lambda mhz: rms_by_mhz[mhz])
    return worst, rms_by_mhz[worst]


def summary(results):
    """Every chain's figures, then rms_ps and worst_mhz from the worse chain.

    results maps each output frequency in MHz to its chain's (name, value) figures.
    """
    rms = {}
    for mhz in OUTPUTS_MHZ:
        if mhz not in results:
            raise jitter.BudgetError(f"no result at {mhz} MHz")
        named = dict(results[mhz])
        garbled = [name for name, value in results[mhz]
                   if not isinstance(value, (int, float)) or not math.isfinite(value)]
        if garbled:
            raise jitter.BudgetError(f"at {mhz} MHz {', '.join(garbled)} is not a number")
        key = figure_name("rms", mhz, "ps")
        if key not in named:
            raise jitter.BudgetError(f"no {key} in the {mhz} MHz result")
        rms[mhz] = named[key]
    worst, value = worst_output(rms)
    figures = [pair for mhz in OUTPUTS_MHZ for pair in results[mhz]]
    return figures + [("rms_ps", value), ("worst_mhz", worst)]


def chain_failures(problems):
    """One line for each chain that failed on its own, leaving out the one stopped because of it."""
    lines = [f"{mhz} MHz: {problem}" for mhz, problem in sorted(problems.items())
             if not isinstance(problem, Stopped)]
    return "\n".join(lines or [f"{mhz} MHz: {problem}" for mhz, problem in sorted(problems.items())])


def main():
    bench = decks.Bench("jitter")
    print("the figures below are estimates from .noise at the cycle's bias points and the impulse sensitivity, "
          "not random jitter from a transient, whose devices are silent", flush=True)

    # measure what both chains share
    print("regulator: VREG at every band code", flush=True)
    levels = regulator_levels(bench)
    print(f"divider and PFD: kit inv_1 edge noise from .noise over its charging current, taken for {PATH_GATES} "
          "gate edges a reference cycle; the reference input is taken as clean, and the phase buffers' own edge "
          "noise is left out", flush=True)
    path_sigma, duty, shared = edge_noise(bench)
    print("assumed: every phase node has N0's sensitivity, shifted by its own delay, by the symmetry of the "
          "two cores and the coupler", flush=True)

    # run one chain for each N side by side
    # Both chains write into the one run folder under names of their own. The start-up file that every run rewrites
    # is the same for both. A failed chain stops the other at its next run, and no figure is printed unless both
    # have ended whole.
    halt = threading.Event()
    chains = [Chain(bench, n, halt) for n in DIVIDES]
    print("chains side by side: " + ", ".join(f"N {chain.n} at {chain.mhz} MHz" for chain in chains), flush=True)
    problems = {}
    with ThreadPoolExecutor(max_workers=len(chains)) as pool:
        running = {pool.submit(estimate, chain, levels, path_sigma, duty): chain for chain in chains}
        for done in as_completed(running):
            if done.exception() is not None:
                halt.set()
                problems[running[done].mhz] = done.exception()
    if problems:
        raise spice.SimulationError(chain_failures(problems))

    for name, value in shared + summary({chain.mhz: chain.figures for chain in chains}):
        spice.report(name, value)
    spice.report("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, jitter.BudgetError, OSError, ValueError) as problem:
        spice.fail(str(problem))
