#!/usr/bin/env python3
"""Range bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import bands, decks, spice  # noqa: E402

CODES = 32
START = 60e-9
STEP = 30e-9
MEASURE_WINDOW = 20e-9
CYCLES = 6
MAX_STEP = 50e-12


def window_levels(vdd):
    """VCTRL levels, the slowest first so that it has the longest window."""
    return [vdd - 0.3, vdd / 2, 0.3]


def range_deck(header, cells, vdd):
    """Every band code in turn, each from its own operating point, VCTRL stepped across the window."""
    levels = window_levels(vdd)
    steps = [f"0 {levels[0]:.4f}"]
    for k in range(1, len(levels)):
        edge = START + (k - 1) * STEP
        steps += [f"{edge:.4g} {levels[k - 1]:.4f}", f"{edge + 50e-12:.6g} {levels[k]:.4f}"]
    stop = START + (len(levels) - 1) * STEP
    ends = [START] + [START + k * STEP for k in range(1, len(levels))]
    body = [
        decks.oscillator(header, cells, vdd, 0, f"pwl({' '.join(steps)})"),
        ".control",
        "save v(PH0) v(VREG) " + " ".join(f"v(xregulator.tap{code})" for code in range(CODES)),
        "setplot const",
        f"let vdd_level = {vdd}",
        f"let half = {vdd / 2}",
        "let failures = 0", "let rest = 0", "let clamp = 0", "let code = 0",
        *[f"let bit{b} = 0" for b in range(5)],
        *[f"let f{code}_{k} = 0" for code in range(CODES) for k in range(len(levels))],
        *[f"let vreg{code} = 0" for code in range(CODES)],
        *[f"let tap{code} = 0" for code in range(CODES)],
    ]
    for code in range(CODES):
        body += [f"let code = {code}"] + decks.control_code("code") + [f"tran {MAX_STEP} {stop:.4g}"]
        for k, end in enumerate(ends):
            body += decks.control_frequency(f"f{code}_{k}", f"{end - MEASURE_WINDOW:.4g}", cycles=CYCLES)
        body += [f"meas tran vreg_mean avg v(VREG) from={START - MEASURE_WINDOW:.4g} to={START:.4g}",
                 f"meas tran tap_mean avg v(xregulator.tap{code}) from={START - MEASURE_WINDOW:.4g} to={START:.4g}",
                 f"let vreg{code} = vreg_mean", f"let tap{code} = tap_mean",
                 f"echo code {code}: $&f{code}_0 $&f{code}_1 $&f{code}_2 Hz, VREG $&vreg_mean V", "destroy all"]
    body += ["print failures"]
    body += [f"print f{code}_{k}" for code in range(CODES) for k in range(len(levels))]
    body += [f"print vreg{code} tap{code}" for code in range(CODES)]
    body += [".endc", ".end"]
    return "\n".join(body)


def main():
    bench = decks.Bench("range")
    run_dir, header, vdd, cells = bench.run_dir, bench.header, bench.vdd, bench.cells

    # tune every band across the window
    levels = window_levels(vdd)
    found, _ = spice.run(range_deck(header, cells, vdd), run_dir, "range")
    (failures,) = spice.need(found, "failures")
    curves = []
    for code in range(CODES):
        frequencies = spice.need(found, *[f"f{code}_{k}" for k in range(len(levels))])
        curves.append(list(zip(levels, frequencies)))
    if failures:
        dead = [code for code, points in enumerate(curves) if any(f <= 0 for _, f in points)]
        raise spice.SimulationError(f"the ring gave no frequency at codes {dead}")
    low, high, overlap, overlaps = bands.plan(curves)
    for code, points in enumerate(curves):
        vreg, tap = spice.need(found, f"vreg{code}", f"tap{code}")
        slope = bands.gain(points)
        spice.report(f"band{code}_low_mhz", min(f for _, f in points) / 1e6)
        spice.report(f"band{code}_high_mhz", max(f for _, f in points) / 1e6)
        spice.report(f"band{code}_mid_mhz", points[1][1] / 1e6)
        spice.report(f"kvco{code}_mhz_per_v", slope / 1e6)
        spice.report(f"kvco{code}_per_f", slope / points[1][1])
        spice.report(f"vreg{code}_v", vreg)
        spice.report(f"vreg{code}_error_mv", 1e3 * (vreg - tap))
    for code, value in enumerate(overlaps):
        spice.report(f"overlap{code}_pct", value)

    spice.report("low_mhz", low / 1e6)
    spice.report("high_mhz", high / 1e6)
    spice.report("overlap_pct", overlap)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        spice.fail(str(problem))
