#!/usr/bin/env python3
"""Drift bench"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import characterise, decks, model, modelbench, spice  # noqa: E402


def main():
    bench = decks.Bench("drift")
    temperature = spice.corner_temperature(Path(bench.header).read_text())
    print(f"drift point: {bench.corner} process, {bench.vdd} V, {temperature:g} C", flush=True)

    # Read the band table across the whole VCTRL window, so that the fine range to its ends is measured
    parameters, _, _ = modelbench.measure_parameters(bench, levels=characterise.window_levels(bench.vdd))
    written = model.write_parameters(bench.run_dir / "model.params", parameters)
    print(f"parameters written to {written}", flush=True)

    # print the table and the gain of every band
    levels = parameters["vctrl_levels"]
    middle = len(levels) // 2
    for code, band in enumerate(parameters["bands"]):
        frequencies = band["freq"]
        slope = (frequencies[middle + 1] - frequencies[middle - 1]) / (levels[middle + 1] - levels[middle - 1])
        spice.report(f"band{code}_mid_mhz", frequencies[middle] / 1e6)
        spice.report(f"band{code}_low_mhz", frequencies[-1] / 1e6)
        spice.report(f"band{code}_high_mhz", frequencies[0] / 1e6)
        spice.report(f"kvco{code}_mhz_per_v", slope / 1e6)
        spice.report(f"vreg{code}_v", band["vreg"])
    spice.report("icp7_ua", 0.5e6 * (parameters["icp_sink"][7] + parameters["icp_source"][7]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.report("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, OSError, ValueError) as problem:
        spice.fail(str(problem))
