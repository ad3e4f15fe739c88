#!/usr/bin/env python3
"""Plots for the documentation"""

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


def phase_series(path, vdd):
    waves = measure.read_wrdata(path)
    names = list(waves)
    t = waves[names[0]]
    ref_edges = measure.crossings(t, waves[names[1]], vdd / 2, "rise")
    start = ref_edges[0]
    keep = t >= start - 1 / F_REF
    times, errors = measure.phase_errors(t[keep], waves[names[1]][keep], waves[names[2]][keep], vdd / 2)
    return times - start, errors, t - start, waves[names[3]]


def lock_transient(folder, corner="typical", vdd=1.2):
    settle_times, settle_errors, settle_t, settle_vctrl = phase_series(folder / "settling.txt", vdd)
    times, errors, t, vctrl = phase_series(folder / "closed.txt", vdd)

    # draw phase error and VCTRL of both runs
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(settle_times * 1e6, settle_errors * 1e12, "o-", markersize=2, label="settling run")
    top.plot(times * 1e6, errors * 1e12, "s", markersize=4, label="transistor run, ten cycles")
    top.axhspan(-50, 50, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.legend()
    shown = settle_t >= 0
    bottom.plot(settle_t[shown] * 1e6, settle_vctrl[shown], label="settling run")
    shown = t >= 0
    bottom.plot(t[shown] * 1e6, vctrl[shown], label="transistor run")
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time after the first reference edge (us)")
    bottom.legend()
    figure.suptitle(f"Lock from a 2 ns phase step, N = 12, {corner} corner (schematic)")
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
    axis.set_title(f"Tuning curves of the {code} bands, {corner} corner (schematic)")
    figure.tight_layout()
    figure.savefig(OUT / "tuning_curves.png", dpi=90)
    print(f"wrote {OUT / 'tuning_curves.png'}")


if __name__ == "__main__":
    # take the typical corner of the last sign-off run, or the two run folders given
    folders = [Path(name) for name in sys.argv[1:3]]
    if not folders:
        folders = [RUNS / "range" / "typical", RUNS / "loop" / "typical"]
    if len(folders) != 2 or not all(folder.is_dir() for folder in folders):
        raise SystemExit("usage: plots.py [RANGE_FOLDER LOOP_FOLDER]; run make signoff first")
    tuning_curves(folders[0])
    lock_transient(folders[1])
