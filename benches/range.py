#!/usr/bin/env python3
"""Range bench"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import bands, characterise, decks, spice  # noqa: E402


def main():
    bench = decks.Bench("range")

    # tune every band across the window
    # The ring input's charge step goes with it, so that the model and loop benches share this run
    print("band table: regulator, ring, buffers and phase loads at every code", flush=True)
    table = characterise.band_table(bench.header, bench.cells, bench.vdd, bench.run_dir,
                                    charge_target=characterise.CHARGE_TARGET_HZ)
    curves = table["curves"]
    low, high, overlap, overlaps = bands.plan(curves)
    middle = len(table["levels"]) // 2
    for code, points in enumerate(curves):
        slope = bands.gain(points)
        spice.report(f"band{code}_low_mhz", min(f for _, f in points) / 1e6)
        spice.report(f"band{code}_high_mhz", max(f for _, f in points) / 1e6)
        spice.report(f"band{code}_mid_mhz", points[middle][1] / 1e6)
        spice.report(f"kvco{code}_mhz_per_v", slope / 1e6)
        spice.report(f"kvco{code}_per_f", slope / points[middle][1])
        spice.report(f"vreg{code}_v", table["vreg"][code])
        # The amplifier holds VREG at twice its tap
        spice.report(f"vreg{code}_error_mv", 1e3 * (table["vreg"][code] - 2 * table["tap"][code]))
    for code, value in enumerate(overlaps):
        spice.report(f"overlap{code}_pct", value)

    spice.report("low_mhz", low / 1e6)
    spice.report("high_mhz", high / 1e6)
    spice.report("overlap_pct", overlap)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.report("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        spice.fail(str(problem))
