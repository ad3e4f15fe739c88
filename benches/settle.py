#!/usr/bin/env python3
"""Band step bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import decks, measure, spice  # noqa: E402

START = 60e-9
MAX_STEP = 50e-12
STEPS = ((0, 31), (31, 0))
SETTLE_RUN = 5e-6
SETTLE_BAND_MV = 1.0
SETTLE_TAIL = 200e-9
SETTLE_TARGET = 0.02


def settle_deck(header, cells, vdd, first, second):
    """The largest step of the band code on the loaded oscillator, VREG watched until it settles."""
    body = [
        decks.oscillator(header, cells, vdd, first, f"dc {vdd / 2}"),
        ".control",
        f"save v(VREG) v(xregulator.tap{second})",
        f"stop when time > {START:.4g}",
        f"tran {MAX_STEP} {START + SETTLE_RUN:.4g}",
    ]
    for bit in range(5):
        if (first >> bit) & 1 != (second >> bit) & 1:
            body.append(f"alter vb{bit} dc = {vdd * ((second >> bit) & 1)}")
    body += [
        "delete all",
        "resume",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata settle_{first}_{second}.txt v(VREG) v(xregulator.tap{second})",
        ".endc",
        ".end",
    ]
    return "\n".join(body)


def settling_time(path, band_volts):
    """Time after the step from which VREG stays within band_volts of its final value."""
    table = measure.read_wrdata(path)
    names = list(table)
    t, vreg, tap = table[names[0]], table[names[1]], table[names[2]]
    after = t >= START
    if abs(vreg[after] - vreg[~after][-1]).max() < 10 * band_volts:
        raise spice.SimulationError("VREG never moved after the step")
    return measure.settling(t[after] - START, vreg[after], SETTLE_TAIL, band_volts, float(tap[-1]), SETTLE_TARGET)


def main():
    bench = decks.Bench("settle")
    run_dir, header, vdd, cells = bench.run_dir, bench.header, bench.vdd, bench.cells

    # step the band and time VREG into a 1 mV band
    worst = 0.0
    for first, second in STEPS:
        spice.run(settle_deck(header, cells, vdd, first, second), run_dir, f"settle_{first}_{second}")
        settle = settling_time(run_dir / f"settle_{first}_{second}.txt", SETTLE_BAND_MV * 1e-3)
        spice.report(f"vreg_settle_{first}_{second}_us", 1e6 * settle)
        worst = max(worst, settle)
    spice.report("vreg_settle_us", 1e6 * worst)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        spice.fail(str(problem))
