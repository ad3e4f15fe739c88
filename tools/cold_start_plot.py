#!/usr/bin/env python3
"""Model cold start plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from strobe.model import cold_start, read_parameters  # noqa: E402

N = 12


def main():
    parser = argparse.ArgumentParser(description="Plot the model's cold start at N = 12.")
    parser.add_argument("--params", default=ROOT / "tests" / "cases" / "model_typical.params", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "cold_start.png", type=Path)
    parser.add_argument("--run-dir", default=ROOT / "build" / "cold_start_plot", type=Path)
    arguments = parser.parse_args()

    parameters = read_parameters(arguments.params)
    outcome = cold_start(parameters, N, arguments.run_dir)
    record = outcome["record"]
    if outcome["lock_us"] is None:
        raise SystemExit("the model did not lock, no plot written")
    time_us = [t * 1e6 for t in record["time_s"]]

    # Draw VCTRL, the band code and lock on one time axis
    figure, (voltage, code, flag) = plt.subplots(3, 1, figsize=(7, 5), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    voltage.plot(time_us, record["vctrl"], linewidth=0.8)
    voltage.set_ylabel("VCTRL (V)")
    code.step(time_us, record["band"], where="post", linewidth=0.8)
    code.set_ylabel("band code")
    flag.step(time_us, record["lock"], where="post", linewidth=0.8, color="tab:green")
    flag.set_ylabel("lock")
    flag.set_yticks([0, 1])
    flag.set_xlabel("time from reset (µs)")
    for axis in (voltage, code, flag):
        axis.grid(alpha=0.3)

    # Mark the lock and the standby
    for axis in (voltage, code, flag):
        axis.axvline(outcome["lock_us"], color="grey", linestyle=":", linewidth=0.8)
    standby = [t for t, held in zip(time_us, record["standby"]) if held]
    if standby:
        for axis in (voltage, code, flag):
            axis.axvspan(standby[0], standby[-1], color="tab:orange", alpha=0.12)

    name = arguments.params.name
    figure.suptitle(f"Model cold start at N = {N}, {parameters['corner']} corner ({name}): band {outcome['band']}, "
                    f"ICP code {outcome['icp']}\nlock {outcome['lock_us']:.1f} µs from reset, "
                    f"relock {outcome['relock_us']:.2f} µs after 100 µs of standby (shaded)", fontsize=9)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
