#!/usr/bin/env python3
"""Plots for the documentation"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from strobe import measure  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "pll" / "spec"
OUT = ROOT / "doc"
F_REF = 50e6


def figures_of(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def error_series(folder, name):
    """Reference edge times after closing (s) and phase errors (s) that the loop bench wrote."""
    table = measure.read_wrdata(folder / name)
    names = list(table)
    if names != ["time", "phase_error"]:
        raise SystemExit(f"{folder / name} holds {names}, not time and phase_error")
    return table["time"], table["phase_error"]


def lock_transient(folder, corner="typical"):
    settle_times, settle_errors = error_series(folder, "settling_errors.txt")
    times, errors = error_series(folder, "transistor_errors.txt")
    model_times, model_errors = error_series(folder, "model_errors.txt")
    preset_times, preset_errors = error_series(folder, "preset_model_errors.txt")

    # draw the first cycles, then the whole settling run
    figure, (near, whole) = plt.subplots(2, 1, figsize=(7, 6))
    for axis, span in ((near, 1.5 * times[-1]), (whole, settle_times[-1])):
        shown = settle_times <= span
        axis.plot(settle_times[shown] * 1e6, settle_errors[shown] * 1e12, "o-", markersize=2,
                  label="settling run (behavioural ring and divider)")
        axis.plot(preset_times * 1e6, preset_errors * 1e12, "+:", markersize=6, label="model from the preset level")
        axis.plot(times * 1e6, errors * 1e12, "s", markersize=5, label="transistor run from lock, ten cycles")
        axis.plot(model_times * 1e6, model_errors * 1e12, "x--", markersize=6, label="model from its own lock")
        axis.axhspan(-50, 50, color="0.9")
        axis.set_ylabel("phase error (ps)")
    near.legend()
    whole.set_xlabel("time after closing the loop (us)")
    figure.suptitle(f"Phase error after a 2 ns step, N = 12, {corner} corner, loop bench\n"
                    "extracted ring, settling run from the preset level, transistors from lock")
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png", dpi=90)
    print(f"wrote {OUT / 'lock_transient.png'}")


def tuning_curves(folder, corner="typical", vdd=1.2):
    found = figures_of(folder / "command.log")
    levels = [0.3, vdd / 2, vdd - 0.3]

    # draw every band from its two ends and its middle
    figure, axis = plt.subplots(figsize=(7, 5))
    code = 0
    while f"band{code}_low_mhz" in found:
        high, low = found[f"band{code}_high_mhz"], found[f"band{code}_low_mhz"]
        middle = found[f"band{code}_mid_mhz"]
        axis.plot(levels, [high, middle, low], "-", color=plt.cm.viridis(code / 31), linewidth=1)
        code += 1
    if code == 0:
        raise SystemExit("the range bench printed no band")
    axis.axhspan(400, 600, color="0.92")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Tuning curves of the {code} bands, {corner} corner (extracted ring)")
    figure.tight_layout()
    figure.savefig(OUT / "tuning_curves.png", dpi=90)
    print(f"wrote {OUT / 'tuning_curves.png'}")


def parse_arguments():
    parser = argparse.ArgumentParser(description="plots under doc/ from the last sign-off run")
    parser.add_argument("--range", type=Path, default=RUNS / "range" / "typical",
                        help="run folder of the range bench at the typical corner")
    parser.add_argument("--loop", type=Path, default=RUNS / "loop" / "typical",
                        help="run folder of the loop bench at the typical corner")
    parser.add_argument("--only", choices=("range", "loop"), help="draw one plot")
    return parser.parse_args()


if __name__ == "__main__":
    arguments = parse_arguments()
    wanted = [arguments.only] if arguments.only else ["range", "loop"]
    for name in wanted:
        folder = getattr(arguments, name)
        if not folder.is_dir():
            raise SystemExit(f"no run folder {folder}; run make signoff first or name one with --{name}")
    if "range" in wanted:
        tuning_curves(arguments.range)
    if "loop" in wanted:
        lock_transient(arguments.loop)
