#!/usr/bin/env python3
"""Reference spur bench"""

import argparse
import copy
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from strobe import characterise, decks, measure, spice, spur  # noqa: E402

import jitter as jitter_bench  # noqa: E402
import phases as phases_bench  # noqa: E402

F_REF = 50e6
PERIOD = 1 / F_REF
DIVIDES = (12, 8)

# tuning run on the ring at its band
TUNING_STEPS = 50
FIRST_HOLD = 16e-9
LEVEL_HOLD = 12e-9
LEVEL_WAIT = 4e-9
KVCO_SPAN = 0.05
CHARGE_STEP = 0.05
CHARGE_CYCLES = 8

# held loop runs
# The step stays at 10 ps: with a 20 ps limit the time step collapsed at an FB falling edge at the typical corner.
REF_START = 5e-9
QUIET_BEFORE_EDGE = 1e-9
RUN_STEP = 10e-12
SEARCH_SKIP = 3
SEARCH_SAMPLES = 3
SEARCH_STEPS = 6
DRIFT_TOLERANCE = 1e-6

# End a search run at its last drift sample. In the held runs of the CI run of 2e6f2dd, VCTRL's step from one
# cycle to the next came within 0.1 uV of its final value only from the fourth cycle (0.6 uV off from the third
# at slow), so the drift skips three cycles. The ripple's amplitudes came within 0.05 percent from the second
# cycle, so the ripple run skips one and also gives the drift of the run that ends the search.
# With the running ring the ripple over five periods from the second cycle read 12 percent off that from the
# third (typical, N = 12), so the ring-held loop keeps a ripple run of eight cycles.
SEARCH_CYCLES = SEARCH_SKIP + SEARCH_SAMPLES - 1
RIPPLE_CYCLES = 7
RING_RIPPLE_CYCLES = 8
RIPPLE_PERIODS = 6
HARMONICS = 6
LINE_BANDS = ((HARMONICS * F_REF, 1e9, "line"), (1e9, None, "high_line"))

# offsets at which this bench nulled the drift, at each corner and N
# From the CI run of 2e6f2dd (spur bench, schematic blocks), where they left 0.03 to 0.17 uV a cycle.
NULL_OFFSETS = {"typical": {12: 35.51e-12, 8: 39.90e-12}, "slow": {12: 57.69e-12, 8: 59.11e-12},
                "fast": {12: 25.76e-12, 8: 45.12e-12}}

# Take the second offset from the drift slope of the pump's pulse step on this capacitance. In the CI run of
# 3745b3c the searches read -1.368 uV a cycle per ps at typical with a 37.8 uA DN step (spur, typical, under the
# pump fault) and -1.58 at fast with a 43.1 uA UP step (spur, fast, N = 12), so 27.6 and 27.3 pF. The other
# corners read 25 to 31 pF, where a fixed slope of -1.2 uV a cycle per ps was up to 30 percent off.
# After a drift within 100 uV the secant landed within the tolerance in every search on record, with or without
# the pump fault, so the run that follows is recorded in full.
# A pump whose currents give no start keeps the recorded null and the middle of the corners' slopes, so that the
# search itself meets whatever the pump does.
DRIFT_CAPACITANCE = 27.6e-12
DRIFT_SLOPE = -1.2e-6 / 1e-12
NEAR_DRIFT = 100e-6

# A start moved by the idle current makes its first two search runs at once, the second this fraction of the move
# further on, and goes on from their secant. Under the planted pump fault in the CI run of 2e6f2dd the nulls lay
# 7.0 (slow, N = 8) to 11.8 percent (fast, N = 8) of the move beyond the start, and the drift's slope held to
# within 0.8 percent from the start to the null. From the middle of that range the second run would have read within
# NEAR_DRIFT at five of the six chains, and about 127 uV at fast, N = 8, which then makes one search run more.
PAIR_FRACTION = 0.095

# The two chains share nothing until the figures, so they run side by side, one ngspice process each. Each
# keeps its runs in a folder of its own, because every run rewrites the folder's start-up file.
# A chain with a moved start runs its first two search runs at once, each in a folder of its own, so a corner
# never runs more than CHAINS * PAIR ngspice processes, four, at a time.
CHAINS = 2
PAIR = 2

# held loop with the running ring, started from the capacitor's offset
RING_KINDS = ("regulator", "ring", "buffer", "sg13g2_inv_1")


# Print edge times to 12 digits. At 6 digits a searched FB offset of 24.996 ps printed as 25.000 ps, so FB's
# breakpoints fell exactly 25 ps after REF's and ngspice stopped on a time step too small at fast.
def edge_time(seconds):
    return f"{seconds:.12g}"


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# Ring gain, gain count and VCTRL load

def tuning_levels(vdd, v_lock):
    """VCTRL levels of the tuning run: the two gain presets and two points either side of the lock voltage."""
    return [5 * vdd / 8, v_lock + KVCO_SPAN, v_lock - KVCO_SPAN, 3 * vdd / 8]


def tuning_deck(bench, band, v_lock, target, data):
    levels = tuning_levels(bench.vdd, v_lock)
    cycle = 1 / target
    points = [(0, levels[0])]
    edge = FIRST_HOLD
    for previous, level in zip(levels, levels[1:]):
        points += [(edge, previous), (edge + 50e-12, level)]
        edge += LEVEL_HOLD
    charge_edge = edge + CHARGE_CYCLES * cycle
    points += [(edge, levels[-1]), (edge + 50e-12, v_lock), (charge_edge, v_lock),
               (charge_edge + 50e-12, v_lock + CHARGE_STEP)]
    force = "pwl(" + " ".join(f"{edge_time(time)} {level:.4f}" for time, level in points) + ")"
    stop = charge_edge + (CHARGE_CYCLES + 1) * cycle
    step = cycle / TUNING_STEPS
    deck = decks.template("spur_tuning", circuit=decks.oscillator(bench.header, bench.cells, bench.vdd, band, force),
                          step=f"{step:.4g}", stop=f"{stop:.6g}", data=data)
    windows = []
    start = 0.0
    for k in range(len(levels)):
        hold = FIRST_HOLD if k == 0 else LEVEL_HOLD
        windows.append((start + hold - (LEVEL_HOLD - LEVEL_WAIT), start + hold))
        start += hold
    return deck, levels, windows, edge, charge_edge, stop


def ring_gain(bench, band, v_lock, target, n, tag):
    """Kvco at the lock voltage, the gain count difference and pump code, and the ring's VCTRL capacitance."""
    data = f"tuning{tag}.txt"
    deck, levels, windows, settle_from, charge_edge, stop = tuning_deck(bench, band, v_lock, target, data)
    spice.run(deck, bench.run_dir, f"tuning{tag}")
    waves = measure.read_wrdata(bench.run_dir / data)
    t, ph0, current = waves["time"], waves["v(PH0)"], waves["i(Vforce)"]
    half = bench.vdd / 2
    try:
        frequencies = [measure.frequency(t, ph0, half, begin, end) for begin, end in windows]
        held = measure.frequency(t, ph0, half, settle_from + LEVEL_WAIT, charge_edge)
        stepped = measure.frequency(t, ph0, half, charge_edge + 1 / target, stop)
        c_ring = spur.step_capacitance(t, current, charge_edge, (CHARGE_CYCLES - 2) / held,
                                       CHARGE_CYCLES / stepped, CHARGE_STEP)
    except measure.MeasurementError as problem:
        raise spice.SimulationError(f"tuning run at N = {n}: {problem}") from None
    for level, value in zip(levels, frequencies):
        print(f"tuning N = {n}: VCTRL {level:.4f} V, {value / 1e6:.2f} MHz", flush=True)
    kvco = (frequencies[1] - frequencies[2]) / (levels[1] - levels[2])
    if kvco >= 0:
        raise spice.SimulationError(f"Kvco of {kvco / 1e6:.1f} MHz/V at N = {n} does not fall with VCTRL")

    # Count as the logic does, 1024 reference cycles at each preset
    counts = [value / n * jitter_bench.GAIN_CYCLES / F_REF for value in (frequencies[3], frequencies[0])]
    difference = int(counts[0]) - int(counts[1])
    code = jitter_bench.pump_code(difference)
    if not 10e-15 < c_ring < 5e-12:
        raise spice.SimulationError(f"implausible VCTRL capacitance {c_ring:.3g} F at N = {n}")
    return kvco, difference, code, c_ring


# PFD, pump and filter held in lock

def held_deck(bench, code, v_lock, c_ring, offset, cycles, data, band=None):
    """The held loop with the ring's VCTRL input as a capacitor, or as the running ring when a band is given."""
    vdd = bench.vdd
    levels = dict(decks.code_levels(0 if band is None else band, 0, code), EN_CP=1, EN_REG=1)
    kinds = ("pfd", "charge_pump", "loop_filter")
    slots = dict(includes=decks.includes(bench.header, bench.cells, with_top=False), vdd=vdd,
                 ref_delay=edge_time(REF_START), fb_delay=edge_time(REF_START + offset), edge=decks.EDGE,
                 width=edge_time(PERIOD / 2 - 50e-12), period=edge_time(PERIOD), ref_ohms=decks.REF_SOURCE_OHMS,
                 sources=decks.logic_sources(levels, vdd), vlock=f"{v_lock:.5f}",
                 node=characterise.charge_node(bench.netlist), step=f"{RUN_STEP:.4g}",
                 stop=f"{REF_START + cycles * PERIOD:.6g}", data=data)
    if band is None:
        return decks.template("spur_held", instances=decks.top_instances(kinds), c_ring=f"{c_ring:.4g}", **slots)
    return decks.template("spur_held_ring", instances=decks.top_instances(kinds + RING_KINDS),
                          vclamp=f"{decks.expected_vreg(band):.4f}", phase_loads=decks.phase_loads(vdd),
                          ring_kick=decks.RING_KICK.format(p=""), **slots)


def pump_deck(bench, code, v_lock):
    """The pump alone with VOUT held at the lock voltage, idle, then UP on, then DN on."""
    levels = dict(decks.code_levels(0, 0, code), EN_CP=1, EN_REG=1)
    return decks.template(
        "spur_pump", includes=decks.includes(bench.header, bench.cells, with_top=False), vdd=bench.vdd,
        vlock=f"{v_lock:.5f}", sources=decks.logic_sources(levels, bench.vdd),
        instances=decks.top_instances(("charge_pump",)))


def search_start(bench, code, v_lock, n, tag):
    """First offset of the search, whether it is trusted, the drift slope, and the offset run beside the first.

    The last is None unless the idle current moved the start.
    """
    found, _ = spice.run(pump_deck(bench, code, v_lock), bench.run_dir, f"pump{tag}")
    idle, sinking, sourcing = spice.need(found, "idle_current", "sinking_current", "sourcing_current")
    print(f"pump at N = {n}: idle {idle * 1e6:+.3f} uA, UP {sinking * 1e6:+.2f} uA, DN {sourcing * 1e6:+.2f} uA "
          "into VOUT at the lock voltage", flush=True)
    known = NULL_OFFSETS.get(bench.corner, {}).get(n)
    first = 0.0 if known is None else known
    trusted = known is not None
    second = None
    try:
        shift = spur.leak_offset(idle, sinking, sourcing, PERIOD)
        slope = spur.pulse_slope(idle, sinking, sourcing, first, DRIFT_CAPACITANCE)

        # Move off the recorded null when the idle current alone would drift VCTRL beyond NEAR_DRIFT
        if abs(shift * slope) > NEAR_DRIFT:
            slope = spur.pulse_slope(idle, sinking, sourcing, first + shift, DRIFT_CAPACITANCE)
            first, trusted = first + shift, False
            second = first + PAIR_FRACTION * shift
    except measure.MeasurementError as problem:
        print(f"divide by {n}: {problem}, so the search starts from the recorded null", flush=True)
        return first, trusted, DRIFT_SLOPE, None
    print(f"divide by {n}: search from FB {first * 1e12:+.2f} ps after REF, idle current moves it "
          f"{shift * 1e12:+.1f} ps, drift slope {slope * 1e-6:+.3f} uV a cycle per ps", flush=True)
    if second is not None:
        print(f"divide by {n}: second search run beside it at FB {second * 1e12:+.2f} ps", flush=True)
    return first, trusted, slope, second


class HeldLoop:
    def __init__(self, bench, code, v_lock, c_ring, tag, band=None):
        self.bench, self.code, self.v_lock, self.c_ring, self.tag = bench, code, v_lock, c_ring, tag
        self.band = band
        self.ripple_cycles = RIPPLE_CYCLES if band is None else RING_RIPPLE_CYCLES
        self.runs = 0
        self.last = None

    def simulate(self, name, folder, offset, cycles):
        deck = held_deck(self.bench, self.code, self.v_lock, self.c_ring, offset, cycles, f"{name}.txt", self.band)
        spice.run(deck, folder, name)
        return measure.read_wrdata(folder / f"{name}.txt")

    def record(self, offset, cycles):
        self.runs += 1
        name = f"held{self.tag}_{self.runs}"
        waves = self.simulate(name, self.bench.run_dir, offset, cycles)
        self.last = (offset, cycles, waves)
        return waves

    def measured_drift(self, offset, cycles, waves):
        first = REF_START + SEARCH_SKIP * PERIOD - QUIET_BEFORE_EDGE
        count = SEARCH_SAMPLES

        # Average over the ring's last cycle before each sample, because the running ring kicks VCTRL by about
        # 1 mV at eight times its own frequency and a point sample then reads hundreds of uV a cycle of drift.
        if self.band is None:
            value = spur.drift_per_cycle(waves["time"], waves["v(VCTRL)"], first, PERIOD, count)
        else:
            value = spur.drift_per_cycle(waves["time"], waves["v(VCTRL)"], first, PERIOD, count,
                                         waves["v(PH0)"], self.bench.vdd / 2)
        print(f"held loop {self.tag}: FB {offset * 1e12:+.2f} ps after REF, VCTRL drift "
              f"{value * 1e6:+.3f} uV a cycle over {cycles} cycles", flush=True)
        return value

    def drift(self, offset, final=False):
        """Drift a cycle at this offset, from a run long enough for the ripple when it is expected to be the last."""
        cycles = self.ripple_cycles if final else SEARCH_CYCLES
        return self.measured_drift(offset, cycles, self.record(offset, cycles))

    def drift_pair(self, first, second):
        """Drifts at two offsets from search runs made at once, each in a folder of its own."""
        names = [f"held{self.tag}_{self.runs + k}" for k in range(1, PAIR + 1)]
        self.runs += PAIR
        self.last = None

        def search(name, offset):
            waves = self.simulate(name, self.bench.run_dir / name, offset, SEARCH_CYCLES)
            return self.measured_drift(offset, SEARCH_CYCLES, waves)

        with ThreadPoolExecutor(max_workers=PAIR) as pool:
            running = [pool.submit(search, name, offset) for name, offset in zip(names, (first, second))]
            return [run.result() for run in running]

    def ripple_waves(self, offset):
        """The last run when it was at this offset and long enough for the ripple, else a new one."""
        if self.last is not None and self.last[0] == offset and self.last[1] == self.ripple_cycles:
            return self.last[2]
        return self.record(offset, self.ripple_cycles)


def band_name(above, below):
    if below is None:
        return f"above {above / 1e6:.0f} MHz"
    return f"from {above / 1e6:.0f} to {below / 1e6:.0f} MHz"


def held_ripple(bench, loop, kvco, first, slope, trusted, n, label, second=None):
    """Offset search, then the ripple, its sidebands and its largest lines above the harmonics.

    With a second offset the search starts from a pair of runs at first and second made at once.
    """
    try:
        if second is None:
            offset, residual, points = spur.null_offset(loop.drift, first, slope, SEARCH_STEPS, DRIFT_TOLERANCE,
                                                        NEAR_DRIFT, trusted)
        else:
            offset, residual, points = spur.paired_null_offset(loop.drift_pair, loop.drift, first, second,
                                                               SEARCH_STEPS, DRIFT_TOLERANCE, NEAR_DRIFT)
        waves = loop.ripple_waves(offset)
        t, vctrl = waves["time"], waves["v(VCTRL)"]
        start = REF_START + (loop.ripple_cycles - RIPPLE_PERIODS) * PERIOD - QUIET_BEFORE_EDGE
        amplitudes = spur.harmonic_amplitudes(t, vctrl, F_REF, start, RIPPLE_PERIODS, HARMONICS)
        worst, harmonic, sidebands = spur.reference_spur(kvco, amplitudes, F_REF)
        lines = [spur.largest_line(t, vctrl, F_REF, start, RIPPLE_PERIODS, above, below)
                 for above, below, _ in LINE_BANDS]
        ring = None
        if "v(PH0)" in waves:
            ring = measure.frequency(t, waves["v(PH0)"], bench.vdd / 2, start)
    except measure.MeasurementError as problem:
        raise spice.SimulationError(f"held loop{label} at N = {n}: {problem}") from None
    for k, (amplitude, sideband) in enumerate(zip(amplitudes, sidebands), start=1):
        print(f"divide by {n}{label}: ripple at {k * F_REF / 1e6:.0f} MHz {amplitude * 1e6:.3f} uV, "
              f"sideband {sideband:.2f} dBc", flush=True)
    for (above, below, _), (frequency, amplitude) in zip(LINE_BANDS, lines):
        print(f"divide by {n}{label}: largest line {band_name(above, below)} at {frequency / 1e6:.1f} MHz, "
              f"{amplitude * 1e6:.3f} uV", flush=True)
    return dict(offset=offset, residual=residual, runs=loop.runs, slope=spur.drift_slope(points),
                amplitudes=amplitudes, worst=worst, harmonic=harmonic, lines=lines, ring=ring)


def held_figures(prefix, held):
    figures = [(f"{prefix}_offset_ps", held["offset"] * 1e12), (f"{prefix}_drift_uv", held["residual"] * 1e6)]
    for k, amplitude in enumerate(held["amplitudes"], start=1):
        figures.append((f"{prefix}_ripple{k}_uv", amplitude * 1e6))
    for (_, _, name), (frequency, amplitude) in zip(LINE_BANDS, held["lines"]):
        figures += [(f"{prefix}_{name}_mhz", frequency / 1e6), (f"{prefix}_{name}_uv", amplitude * 1e6)]
    if held["ring"] is not None:
        figures.append((f"{prefix}_freq_mhz", held["ring"] / 1e6))
    figures += [(f"{prefix}_spur_dbc", held["worst"]), (f"{prefix}_spur_harmonic", held["harmonic"])]
    return figures


def side_by_side(n, capacitor, ring):
    rows = [("held loop runs", lambda held: f"{held['runs']}"),
            ("FB after REF (ps)", lambda held: f"{held['offset'] * 1e12:.2f}"),
            ("residual drift (uV a cycle)", lambda held: f"{held['residual'] * 1e6:+.3f}")]
    for k in range(HARMONICS):
        rows.append((f"ripple at {(k + 1) * F_REF / 1e6:.0f} MHz (uV)",
                     lambda held, k=k: f"{held['amplitudes'][k] * 1e6:.3f}"))
    for index, (above, below, _) in enumerate(LINE_BANDS):
        rows += [(f"largest line {band_name(above, below)} (MHz)",
                  lambda held, index=index: f"{held['lines'][index][0] / 1e6:.1f}"),
                 ("its amplitude (uV)", lambda held, index=index: f"{held['lines'][index][1] * 1e6:.3f}")]
    rows += [("ring frequency (MHz)", lambda held: "" if held["ring"] is None else f"{held['ring'] / 1e6:.2f}"),
             ("spur (dBc)", lambda held: f"{held['worst']:.2f}"),
             ("worst harmonic", lambda held: f"{held['harmonic']}")]
    print(f"divide by {n}: capacitor load against the running ring", flush=True)
    print(f"{'':40s} {'capacitor':>12s} {'running ring':>12s}", flush=True)
    for title, cell in rows:
        print(f"{title:40s} {cell(capacitor):>12s} {cell(ring):>12s}", flush=True)


def spur_at(bench, target, n, running_ring=False):
    tag = f"_n{n}"
    bench = copy.copy(bench)
    bench.run_dir = bench.run_dir / f"n{n}"
    print(f"divide by {n}: band and lock voltage for {target / 1e6:.0f} MHz", flush=True)
    sample = phases_bench.Sample(bench)
    band, v_lock, found = phases_bench.find_point(sample, target, phases_bench.START_BANDS[bench.corner][target], tag)
    kvco, difference, code, c_ring = ring_gain(bench, band, v_lock, target, n, tag)
    print(f"divide by {n}: band {band}, lock at {v_lock:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, gain count {difference}, "
          f"ICP code {code}, VCTRL load {c_ring * 1e15:.1f} fF", flush=True)

    # Null the net charge, then record periodic ripple
    first, trusted, slope, second = search_start(bench, code, v_lock, n, tag)
    loop = HeldLoop(bench, code, v_lock, c_ring, tag)
    capacitor = held_ripple(bench, loop, kvco, first, slope, trusted, n, "", second)

    figures = [(f"n{n}_band", band), (f"n{n}_vlock_v", v_lock), (f"n{n}_freq_mhz", found / 1e6),
               (f"n{n}_kvco_mhz_per_v", kvco / 1e6), (f"n{n}_gain_count", difference), (f"n{n}_icp_code", code),
               (f"n{n}_vctrl_load_ff", c_ring * 1e15)]
    figures += held_figures(f"n{n}", capacitor)
    if not running_ring:
        return capacitor["worst"], capacitor["worst"], figures

    # Same loop with the running ring, from the capacitor's offset and slope
    print(f"divide by {n}: held loop with the running ring at band {band}", flush=True)
    before = cpu_minutes()
    ring_loop = HeldLoop(bench, code, v_lock, c_ring, f"{tag}_ring", band)
    slope = capacitor["slope"] or slope
    ring = held_ripple(bench, ring_loop, kvco, capacitor["offset"], slope, False, n, " with the ring")
    figures += held_figures(f"n{n}_ring", ring)
    figures.append((f"n{n}_ring_cpu_minutes", cpu_minutes() - before))
    side_by_side(n, capacitor, ring)
    return ring["worst"], capacitor["worst"], figures


def main():
    parser = argparse.ArgumentParser(description="reference spur bench")
    parser.add_argument("--divide", type=int, action="append", choices=DIVIDES,
                        help="run this N only (repeat for more); both by default")
    parser.add_argument("--running-ring", action="store_true",
                        help="run the held loop again with the running ring on VCTRL in place of the capacitor")
    arguments = parser.parse_args()
    bench = decks.Bench("spur")
    if bench.corner not in phases_bench.START_BANDS:
        raise spice.SimulationError(f"no start band for corner {bench.corner}")
    divides = arguments.divide or DIVIDES

    # Run the chains one at a time with the running ring, whose CPU figure counts one chain's runs
    chains = 1 if arguments.running_ring else CHAINS
    with ThreadPoolExecutor(max_workers=chains) as pool:
        running = [pool.submit(spur_at, bench, n * F_REF, n, arguments.running_ring) for n in divides]
        results = [chain.result() for chain in running]
    for _, _, figures in results:
        for name, value in figures:
            spice.report(name, value)
    spice.report("ref_spur_dbc", max(worst for worst, _, _ in results))
    if arguments.running_ring:
        spice.report("ref_spur_capacitor_dbc", max(worst for _, worst, _ in results))
    spice.report("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        spice.fail(str(problem))
