#!/usr/bin/env python3
"""Jitter bench"""

import csv
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import characterise, decks, jitter, loopcalc, measure, spice  # noqa: E402

F_REF = 50e6
N = 12
TARGET_HZ = N * F_REF
CODES = 32

# frequency runs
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


def ring_load(vreg):
    """Ring current assumed for the regulator's operating point before the ring has been run.

    It is the current law that the regulator noise bench uses, 0.5 mA at 0.5 V rising with the 3.35th power.
    """
    return 0.5e-3 * (vreg / 0.5) ** 3.3492


# Regulator operating points

def regulator_deck(header, cells, vdd, loads):
    """Regulator alone at every band code, each loaded by a resistor for its own ring current."""
    lines = [
        "* regulator at every band code",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd}",
        decks.logic_sources(dict(code_bits(0), EN_REG=1), vdd),
        "xregulator VDD 0 EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator",
        decks.reference("EN_REG"),
        "Rload VREG 0 1k",
        ".options itl1=500 itl6=200",
        ".control",
        "setplot const",
        *[f"let vreg{code} = 0" for code in range(CODES)],
    ]
    for code, load in enumerate(loads):
        lines += [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(5)]
        lines += [f"alter rload = {load:.6g}", "op", f"let vreg{code} = v(VREG)", "destroy all"]
    lines += [f"print vreg{code}" for code in range(CODES)]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def regulator_levels(bench):
    loads = [decks.expected_vreg(code, bench.vdd) / ring_load(decks.expected_vreg(code, bench.vdd))
             for code in range(CODES)]
    found, _ = spice.run(regulator_deck(bench.header, bench.cells, bench.vdd, loads), bench.run_dir, "regulator")
    levels = spice.need(found, *[f"vreg{code}" for code in range(CODES)])
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise spice.SimulationError("VREG does not rise with the band code")
    return levels


# Oscillator on a held supply

def oscillator_body(bench, supply, clamp, vctrl, extra=()):
    """Ring, buffers, divider input and phase loads, VREG held through 1 ohm and VCTRL through 100 ohm.

    VREG comes from the regulator's operating point at the chosen code. The regulator's 100 pF output holds it
    at the ring's rate, so a held VREG stands in for it here, and its noise is added from its own noise run.
    """
    return "\n".join([
        "* oscillator on a held supply",
        decks.includes(bench.header, bench.cells),
        f".param vclamp={clamp:.4f}",
        "Vss VSS 0 dc 0",
        f"Vdd VDD 0 dc {bench.vdd}",
        f"Vsupply supply 0 {supply}",
        "Rsupply supply VREG 1",
        f"Vforce force 0 {vctrl}",
        "Rforce force VCTRL 100",
        decks.top_instances(("ring", "buffer", "sg13g2_inv_1")),
        "xdummy0 dummy0 PH0 VDD VSS sg13g2_inv_1",
        decks.phase_loads(bench.vdd),
        *extra,
        decks.RING_KICK.format(p=""),
        ".options method=trap klu",
    ])


def search_frequency(bench, vreg, vctrl, name):
    step = 1 / (TARGET_HZ * SEARCH_STEPS_PER_CYCLE)
    deck = "\n".join([oscillator_body(bench, f"dc {vreg:.5f}", vreg, f"dc {vctrl:.4f}"), ".control", "save v(PH0)",
                      f"tran {step:.4g} {SEARCH_RUN:g}", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {name}.txt v(PH0)", ".endc", ".end"])
    spice.run(deck, bench.run_dir, name)
    waves = measure.read_wrdata(bench.run_dir / f"{name}.txt")
    t, ph0 = (waves[key] for key in list(waves))
    return measure.frequency(t, ph0, bench.vdd / 2, SEARCH_FROM, SEARCH_RUN)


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


def choose_band(bench, levels):
    """Band whose mid-window frequency lies nearest 600 MHz."""
    vctrl = bench.vdd / 2

    def frequency(code):
        value = search_frequency(bench, levels[code], vctrl, f"search{code}")
        print(f"band {code}: VREG {levels[code]:.4f} V, {value / 1e6:.2f} MHz at {vctrl:.3f} V", flush=True)
        return value

    band, seen = nearest_band(frequency, TARGET_HZ)
    if not 0.9 * TARGET_HZ < seen[band] < 1.1 * TARGET_HZ:
        raise spice.SimulationError(f"no band reaches {TARGET_HZ / 1e6:.0f} MHz at mid-window "
                                    f"(band {band} gives {seen[band] / 1e6:.1f} MHz)")
    return band


def pump_code(difference):
    """ICP code that the logic sets from the gain count difference."""
    code = 3
    for k in range(5, 17):
        if difference <= (2 * GAIN_TARGET) // (2 * k - 1):
            code = k - 1
    return code


def tuning(bench, vreg):
    """Frequencies from 5/8 to 3/8 of VDD in sixteenths on the chosen band, then the VCTRL input charge."""
    vdd = bench.vdd
    levels = [k * vdd / 16 for k in (10, 9, 8, 7, 6)]
    period = 1 / TARGET_HZ
    points = [f"0 {levels[0]:.4f}"]
    for k in range(1, len(levels)):
        edge = k * LEVEL_HOLD
        points += [f"{edge:.6g} {levels[k - 1]:.4f}", f"{edge + 50e-12:.6g} {levels[k]:.4f}"]
    charge_start = len(levels) * LEVEL_HOLD
    charge_edge = charge_start + CHARGE_CYCLES * period
    points += [f"{charge_start:.6g} {levels[-1]:.4f}", f"{charge_start + 50e-12:.6g} {vdd / 2:.4f}",
               f"{charge_edge:.6g} {vdd / 2:.4f}", f"{charge_edge + 50e-12:.6g} {vdd / 2 + CHARGE_STEP:.4f}"]
    stop = charge_edge + (CHARGE_CYCLES + 2) * period
    step = period / SEARCH_STEPS_PER_CYCLE
    deck = "\n".join([oscillator_body(bench, f"dc {vreg:.5f}", vreg, f"pwl({' '.join(points)})"), ".control",
                      "save v(PH0) i(Vforce)",
                      f"tran {step:.4g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                      "wrdata tuning.txt v(PH0) i(Vforce)", ".endc", ".end"])
    spice.run(deck, bench.run_dir, "tuning")
    waves = measure.read_wrdata(bench.run_dir / "tuning.txt")
    t, ph0, current = (waves[key] for key in list(waves))
    frequencies = [measure.frequency(t, ph0, vdd / 2, k * LEVEL_HOLD + LEVEL_WAIT, (k + 1) * LEVEL_HOLD)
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


def kick_run(bench, levels, band, vlock, period):
    """Supply at the codes beside the band, then the band, then the kicks, in one transient."""
    below, here, above = levels[band - 1], levels[band], levels[band + 1]
    first_step, second_step = START_HOLD, START_HOLD + SUPPLY_HOLD
    steady_end = second_step + STEADY_HOLD
    settle_end = steady_end + RING_SETTLE
    supply = (f"pwl(0 {below:.5f} {first_step:.6g} {below:.5f} {first_step + 50e-12:.6g} {above:.5f} "
              f"{second_step:.6g} {above:.5f} {second_step + 50e-12:.6g} {here:.5f})")
    kicks, centres = kick_source(settle_end + 2 * period, period)

    # Add a steady current into N0 on the band before the kicks, which checks the sensitivity's mean
    steady = (f"Isteady 0 N0 pwl(0 0 {second_step:.6g} 0 {second_step + 50e-12:.6g} {STEADY_CURRENT:g} "
              f"{steady_end:.6g} {STEADY_CURRENT:g} {steady_end + 50e-12:.6g} 0)")
    stop = centres[-1] + (KICK_SPACING + 1) * period
    step = period / KICK_STEPS_PER_CYCLE
    saved = "v(PH0) i(Vsupply) " + " ".join(f"v(N{k})" for k in range(8))
    deck = "\n".join([oscillator_body(bench, supply, below, f"dc {vlock:.4f}", [kicks, steady]), ".control",
                      f"save {saved}", f"tran {step:.4g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata kicks.txt {saved}", ".endc", ".end"])
    print(f"kick run: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC into N0, {KICK_SPACING} cycles apart, "
          f"{KICK_STEPS_PER_CYCLE} steps a cycle, {stop * 1e9:.0f} ns", flush=True)
    spice.run(deck, bench.run_dir, "kicks")
    waves = measure.read_wrdata(bench.run_dir / "kicks.txt")
    names = list(waves)
    if len(names) != 11:
        raise spice.SimulationError(f"kicks.txt holds {len(names)} columns, expected 11")
    return waves[names[0]], waves[names[1]], -waves[names[2]], [waves[name] for name in names[3:]], centres, settle_end


def supply_sensitivity(bench, t, ph0, current, levels, band):
    """dF/dVREG and the ring's incremental supply resistance, from the holds at the codes beside the band."""
    half = bench.vdd / 2
    first_step, second_step = START_HOLD, START_HOLD + SUPPLY_HOLD
    windows = [(first_step - SUPPLY_WINDOW, first_step), (second_step - SUPPLY_WINDOW, second_step)]
    f_below, f_above = (measure.frequency(t, ph0, half, *window) for window in windows)
    i_below, i_above = (measure.mean(t, current, *window) for window in windows)
    dv = levels[band + 1] - levels[band - 1]
    if not (f_above > f_below and i_above > i_below):
        raise spice.SimulationError("the ring's frequency or current does not rise with VREG")
    return (f_above - f_below) / dv, dv / (i_above - i_below)


def steady_frequency(bench, t, ph0):
    stop = START_HOLD + SUPPLY_HOLD + STEADY_HOLD
    return measure.frequency(t, ph0, bench.vdd / 2, stop - SUPPLY_WINDOW, stop)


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

def ring_noise_deck(bench, vreg, vlock, voltages):
    """Ring alone, every phase node held at each bias point through 1 ohm, noise current read per node."""
    lines = [
        "* ring noise at the cycle's bias points",
        f".include {bench.header}",
        f".include {bench.cells}",
        "Vss VSS 0 dc 0",
        f"Vvreg VREG 0 dc {vreg:.5f} ac 1",
        f"Vctrl VCTRL 0 dc {vlock:.4f}",
        "xring VREG VSS VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring",
    ]

    # Hold each node through a noiseless resistor, so its voltage noise reads as current in A/rtHz
    for k in range(8):
        lines += [f"Vhold{k} hold{k} 0 dc {voltages[0][k]:.5f}", f"Rhold{k} hold{k} N{k} {HOLD_OHMS} noisy=0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for point, row in enumerate(voltages):
        lines += [f"alter vhold{k} dc = {row[k]:.5f}" for k in range(8)]
        for k in range(8):
            lines += [f"noise v(N{k}) vvreg dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                      "setplot previous", f"wrdata ring_noise_{point}_{k}.txt onoise_spectrum", "setplot const",
                      "destroy all"]
    lines += ["echo ring noise done", ".endc", ".end"]
    return "\n".join(lines)


def read_spectrum(path, column=1):
    table = measure.read_wrdata(path)
    names = list(table)
    if len(names) < column + 1:
        raise spice.SimulationError(f"{path.name} holds {len(names)} columns")
    return table[names[0]], table[names[column]]


def ring_noise(bench, vreg, vlock, voltages):
    spice.run(ring_noise_deck(bench, vreg, vlock, voltages), bench.run_dir, "ring_noise")
    white = np.zeros((len(voltages), 8))
    flicker = np.zeros((len(voltages), 8))
    for point in range(len(voltages)):
        for k in range(8):
            f, density = read_spectrum(bench.run_dir / f"ring_noise_{point}_{k}.txt")
            white[point, k], flicker[point, k] = jitter.white_and_flicker(f, (density / HOLD_OHMS) ** 2)
    return white, flicker


# Regulator, pump and filter noise

def regulator_noise_deck(header, cells, vdd, band, current, ohms, vreg):
    """Regulator at the band, loaded as the running ring loads it.

    The ring is a noiseless resistor of its incremental supply resistance, returned to the level that makes it
    draw the ring's mean current, so the regulator sees the right bias and the right load on its loop.
    """
    return "\n".join([
        "* regulator output noise at the band",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd} ac 1",
        decks.logic_sources(dict(code_bits(band), EN_REG=1), vdd),
        "xregulator VDD 0 EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator",
        decks.reference("EN_REG"),
        f"Vreturn return 0 dc {vreg - current * ohms:.5f}",
        f"Rload VREG return {ohms:.6g} noisy=0",
        ".options itl1=500 itl6=200",
        ".control",
        "op",
        "let vreg_dc = v(VREG)",
        "print vreg_dc",
        f"noise v(VREG) vdd dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata regulator_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ])


def pump_pins(levels, vdd):
    lines = []
    for name, level in levels.items():
        lines += [f"V{name} {name}_drive 0 dc {vdd * level:.4g}",
                  f"R{name} {name}_drive {name} {decks.LOGIC_SOURCE_OHMS}"]
    return lines


def pump_noise_deck(header, cells, vdd, icp_code, vlock):
    """Pump at the chosen code with both switches on and its output held at the lock voltage, as during the
    PFD's reset pulse, noise current read at the output."""
    levels = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "en": 1, "preset": 0, "psel0": 0, "psel1": 0}
    levels.update({f"i{bit}": (icp_code >> bit) & 1 for bit in range(4)})
    return "\n".join([
        "* pump output noise current",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd} ac 1",
        *pump_pins(levels, vdd),
        "xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 IREF_PUMP out VDD 0 charge_pump",
        decks.reference("VDD"),
        f"Vhold hold 0 dc {vlock:.4f}",
        f"Rhold hold out {HOLD_OHMS} noisy=0",
        ".control",
        f"noise v(out) vdd dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pump_on.txt onoise_spectrum",
        ".endc",
        ".end",
    ])


def filter_noise_deck(header, cells, vdd, icp_code, vlock, c_vctrl):
    """VCTRL noise of the filter with the pump enabled and idle, the ring input attached."""
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, "preset": 0, "psel0": 0, "psel1": 0}
    levels.update({f"i{bit}": (icp_code >> bit) & 1 for bit in range(4)})
    return "\n".join([
        "* filter noise at VCTRL",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd} ac 1",
        *pump_pins(levels, vdd),
        "xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 IREF_PUMP vin VDD 0 charge_pump",
        decks.reference("VDD"),
        "xfilter vin vctrl 0 loop_filter",
        f"Cring vctrl 0 {c_vctrl:.4g}",

        # Hold the floating node's DC level through a large noiseless resistor, a pole near 600 Hz
        f"Vbias bias 0 dc {vlock:.4f}",
        f"Rbias bias vin {BIAS_OHMS:g} noisy=0",
        ".control",
        f"noise v(vctrl) vdd dec 10 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata filter_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ])


# Divider and PFD edges

def gate_deck(header, vdd, state):
    """Kit inv_1 into an inv_1, output held at VDD/2 with the input at the rail, and its delay."""
    return "\n".join([
        "* kit gate edge noise",
        f".include {header}",
        f".include {spice.standard_cells()}",
        f"Vdd VDD 0 dc {vdd} ac 1",
        f"Vin in 0 dc {vdd if state else 0}",
        "xdrive mid in VDD 0 sg13g2_inv_1",
        "xgate out mid VDD 0 sg13g2_inv_1",
        "xload load out VDD 0 sg13g2_inv_1",
        f"Vhold hold 0 dc {vdd / 2}",
        f"Rhold hold out {HOLD_OHMS} noisy=0",
        ".control",
        "op",
        "let drive_current = abs(i(Vhold))",
        "print drive_current",
        f"noise v(out) vdd dec 10 {NOISE_START_HZ:g} 10g",
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata gate_noise_{state}.txt onoise_spectrum",
        ".endc",
        ".end",
    ])


def gate_delay_deck(header, vdd):
    return "\n".join([
        "* kit gate delay",
        f".include {header}",
        f".include {spice.standard_cells()}",
        f"Vdd VDD 0 dc {vdd}",
        f"Vin in_drive 0 pulse(0 {vdd} 1n {decks.EDGE} {decks.EDGE} 2n 4n)",
        f"Rin in_drive in {decks.REF_SOURCE_OHMS}",
        "xdrive mid in VDD 0 sg13g2_inv_1",
        "xgate out mid VDD 0 sg13g2_inv_1",
        "xload load out VDD 0 sg13g2_inv_1",
        ".options method=trap",
        ".control",
        f"let half = {vdd / 2}",
        "tran 1p 6n",
        "meas tran rise_delay trig v(mid) val=$&half fall=1 targ v(out) val=$&half rise=1",
        "meas tran fall_delay trig v(mid) val=$&half rise=1 targ v(out) val=$&half fall=1",
        "print rise_delay fall_delay",
        ".endc",
        ".end",
    ])


def gate_timing(bench):
    """rms timing noise of one kit gate edge: the noise current integrated on the load over the gate delay,
    over the charging current at the crossing."""
    found, _ = spice.run(gate_delay_deck(bench.header, bench.vdd), bench.run_dir, "gate_delay")
    rise, fall = spice.need(found, "rise_delay", "fall_delay")
    if not (0 < rise < 1e-9 and 0 < fall < 1e-9):
        raise spice.SimulationError(f"implausible gate delays {rise:.3g} and {fall:.3g} s")
    sigmas = []
    for state, delay in ((1, rise), (0, fall)):
        found, _ = spice.run(gate_deck(bench.header, bench.vdd, state), bench.run_dir, f"gate_{state}")
        (current,) = spice.need(found, "drive_current")
        f, density = read_spectrum(bench.run_dir / f"gate_noise_{state}.txt")
        white, _ = jitter.white_and_flicker(f[f >= 1e6], (density[f >= 1e6] / HOLD_OHMS) ** 2)
        sigmas.append(math.sqrt(white * delay / 2) / current)
    return float(np.sqrt(np.mean(np.square(sigmas)))), rise, fall


def write_table(path, f, sources, total):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *sources, "total"])
        for k, offset in enumerate(f):
            writer.writerow([f"{offset:.6g}", *[f"{float(jitter.dbc(sources[name][k])):.3f}" for name in sources],
                             f"{float(jitter.dbc(total[k])):.3f}"])


def main():
    bench = decks.Bench("jitter")
    vdd = bench.vdd
    print("the figures below are estimates from .noise at the cycle's bias points and the impulse sensitivity, "
          "not random jitter from a transient, whose devices are silent", flush=True)

    # find the band and gain as the calibration does
    print("regulator: VREG at every band code", flush=True)
    levels = regulator_levels(bench)
    band = choose_band(bench, levels)
    if not 0 < band < CODES - 1:
        raise spice.SimulationError(f"band {band} has no neighbour on both sides for dF/dVREG")
    spice.report("band", band)
    vreg = levels[band]
    spice.report("vreg_v", vreg)
    print(f"tuning: band {band} from 5/8 to 3/8 of VDD, then a {CHARGE_STEP * 1e3:.0f} mV VCTRL step", flush=True)
    tuning_levels, frequencies, c_vctrl = tuning(bench, vreg)
    for level, frequency in zip(tuning_levels, frequencies):
        print(f"tuning point {level:.4f} V: {frequency / 1e6:.3f} MHz", flush=True)
    vlock, kvco = lock_point(tuning_levels, frequencies, TARGET_HZ)
    counts = [math.floor(GAIN_CYCLES * f / (N * F_REF)) for f in (frequencies[-1], frequencies[0])]
    difference = counts[0] - counts[1]
    icp_code = pump_code(difference)
    spice.report("vlock_v", vlock)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    spice.report("c_vctrl_ff", c_vctrl * 1e15)
    spice.report("gain_count", difference)
    spice.report("icp_code", icp_code)

    # read the impulse sensitivity
    t, ph0, current, nodes, centres, settle_end = kick_run(bench, levels, band, vlock, 1 / TARGET_HZ)
    kvreg, supply_ohms = supply_sensitivity(bench, t, ph0, current, levels, band)
    spice.report("kvreg_mhz_per_v", kvreg / 1e6)
    spice.report("ring_supply_ohms", supply_ohms)
    period, first, level, phases, shifts = isf_samples(t, nodes, centres, settle_end)
    spice.report("f_ring_mhz", 1e-6 / period)
    isf = jitter.sensitivity(shifts, period, KICK_CHARGE)
    for phase, shift in sorted(zip(phases, shifts)):
        print(f"kick at phase {phase:.3f}: shift {shift * 1e15:+.1f} fs", flush=True)
    coefficients = jitter.fourier_fit(phases, isf, HARMONICS)
    spice.report("isf_rms_rad_per_fc", jitter.fourier_rms(coefficients) * 1e-15)
    spice.report("isf_mean_rad_per_fc", coefficients[0] * 1e-15)
    spice.report("n0_swing_v", float(np.ptp(nodes[0][t >= settle_end])))

    # compare its mean with a steady current's shift
    moved = steady_frequency(bench, t, ph0) - 1 / period
    predicted = coefficients[0] * STEADY_CURRENT / (2 * np.pi)
    spice.report("steady_shift_khz", moved / 1e3)
    spice.report("steady_shift_from_isf_khz", predicted / 1e3)
    if not abs(moved - predicted) <= STEADY_TOLERANCE * abs(moved):
        raise spice.SimulationError(f"the sensitivity's mean predicts {predicted / 1e3:.0f} kHz for a steady "
                                    f"{STEADY_CURRENT * 1e6:g} uA into N0, the ring moved {moved / 1e3:.0f} kHz")
    spice.report("isf_peak_shift_fs", float(np.max(np.abs(shifts))) * 1e15)

    # measure ring noise at the bias points
    print("assumed: every phase node has N0's sensitivity, shifted by its own delay, by the symmetry of the "
          "two cores and the coupler", flush=True)
    bias_phases, voltages, delays = bias_points(t, nodes, first, period, level)
    print("node delays in cycles: " + " ".join(f"{d:.3f}" for d in delays), flush=True)
    print(f"ring noise: {BIAS_POINTS} bias points, noise current into each of the eight phase nodes", flush=True)
    ring_current = measure.mean(t, current, first, first + period)
    spice.report("ring_current_ma", ring_current * 1e3)
    white, flicker = ring_noise(bench, vreg, vlock, voltages)
    white_coefficient, flicker_coefficient = jitter.ring_coefficients(coefficients, bias_phases, white, flicker, delays)
    spice.report("ring_white_coefficient", white_coefficient)
    spice.report("ring_flicker_coefficient", flicker_coefficient)
    spice.report("ring_flicker_corner_mhz", flicker_coefficient / white_coefficient / 1e6)
    ring_1mhz = float(jitter.dbc(jitter.free_running(1e6, white_coefficient, flicker_coefficient)))
    spice.report("ring_free_dbc_1mhz", ring_1mhz)

    # load the regulator as the ring does
    print(f"regulator noise: band {band}, loaded by {ring_current * 1e3:.3f} mA through the ring's "
          f"{supply_ohms:.0f} ohm", flush=True)
    found, _ = spice.run(regulator_noise_deck(bench.header, bench.cells, vdd, band, ring_current, supply_ohms, vreg),
                         bench.run_dir, "regulator_noise")
    (loaded,) = spice.need(found, "vreg_dc")
    spice.report("vreg_loaded_mv_from_held", 1e3 * (loaded - vreg))
    f_vreg, vreg_density = read_spectrum(bench.run_dir / "regulator_noise.txt")
    spice.report("vreg_noise_nv_100khz", float(np.interp(1e5, f_vreg, vreg_density)) * 1e9)
    spice.report("vreg_noise_nv_1mhz", float(np.interp(1e6, f_vreg, vreg_density)) * 1e9)

    # measure pump, filter and loop
    print(f"pump: every code at {vlock:.3f} V; filter: AC from the pump node with the ring input", flush=True)
    sink, source = characterise.pump_currents(bench.header, bench.cells, vdd, bench.run_dir, vlock)
    icp = 0.5 * (sink[icp_code] + source[icp_code])
    spice.report("icp_ua", icp * 1e6)
    _, _, elements, fit_error = characterise.filter_network(bench.header, bench.cells, vdd, bench.run_dir, c_vctrl)
    for key in ("r1", "r3"):
        spice.report(f"filter_{key}_kohm", elements[key] / 1e3)
    for key in ("c1", "c2", "c3"):
        spice.report(f"filter_{key}_pf", elements[key] * 1e12)
    spice.report("filter_fit_error_pct", fit_error * 100)
    reset = characterise.pfd_reset(bench.header, bench.cells, vdd, bench.run_dir)
    spice.report("pfd_reset_ps", reset * 1e12)
    passives = [elements[key] for key in ("r1", "c1", "c2", "r3", "c3")]
    crossover, margin = loopcalc.crossover_and_margin(icp, kvco, N, *passives, F_REF)
    spice.report("crossover_mhz", crossover / 1e6)
    spice.report("margin_deg", margin)

    print("pump noise: output held at the lock voltage, both switches on", flush=True)
    spice.run(pump_noise_deck(bench.header, bench.cells, vdd, icp_code, vlock), bench.run_dir, "pump_on")
    f_pump, pump_density = read_spectrum(bench.run_dir / "pump_on.txt")
    pump_white, pump_flicker = jitter.white_and_flicker(f_pump, (pump_density / HOLD_OHMS) ** 2)
    spice.report("pump_white_pa", math.sqrt(pump_white) * 1e12)
    spice.report("pump_flicker_corner_khz", pump_flicker / pump_white / 1e3)
    print("filter noise: VCTRL with the pump idle", flush=True)
    spice.run(filter_noise_deck(bench.header, bench.cells, vdd, icp_code, vlock, c_vctrl), bench.run_dir,
              "filter_noise")
    f_filter, filter_density = read_spectrum(bench.run_dir / "filter_noise.txt")

    print(f"divider and PFD: kit inv_1 edge noise from .noise over its charging current, taken for {PATH_GATES} "
          "gate edges a reference cycle; the reference input is taken as clean, and the phase buffers' own edge "
          "noise is left out", flush=True)
    gate_sigma, rise, fall = gate_timing(bench)
    spice.report("gate_rise_ps", rise * 1e12)
    spice.report("gate_fall_ps", fall * 1e12)
    spice.report("gate_sigma_fs", gate_sigma * 1e15)
    path_sigma = gate_sigma * math.sqrt(PATH_GATES)
    spice.report("path_sigma_fs", path_sigma * 1e15)

    # shape every source by the loop
    f = jitter.offset_grid()
    closed, oscillator = jitter.transfers(f, icp, kvco, N, elements, F_REF)
    duty = reset * F_REF
    spice.report("pump_duty_pct", 100 * duty)
    sources = {
        "ring": jitter.oscillator_side(jitter.free_running(f, white_coefficient, flicker_coefficient), oscillator),
        "regulator": jitter.control_voltage(f, jitter.interpolate(f, f_vreg, vreg_density ** 2), kvreg, oscillator),
        "pump": jitter.pump_current(jitter.gated(f, pump_white, pump_flicker, duty), icp, N, closed),
        "filter": jitter.control_voltage(f, jitter.interpolate(f, f_filter, filter_density ** 2), kvco, oscillator),
        "divider_pfd": jitter.edge_timing(path_sigma, F_REF, TARGET_HZ, closed),
    }
    rms, shares, total = jitter.budget(f, sources, TARGET_HZ)
    for name, share in shares.items():
        spice.report(f"{name}_ps", share * 1e12)
    spice.report("total_dbc_1mhz", float(np.interp(1e6, f, jitter.dbc(total))))
    write_table(bench.run_dir / "phase_noise.csv", f, sources, total)
    print(f"phase noise by source written to {bench.run_dir / 'phase_noise.csv'}", flush=True)
    spice.report("rms_ps", rms * 1e12)
    spice.report("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, jitter.BudgetError, OSError, ValueError) as problem:
        spice.fail(str(problem))
