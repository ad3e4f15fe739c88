#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pll.sim.jitter" / "spec" / "jitter" / "slow"
OUTPUTS_MHZ = (400, 600)


def read_table(path):
    """Offsets and the dBc/Hz column of every source from one of the bench's phase noise tables."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run the jitter bench first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "offset_hz" or "total" not in rows[0]:
        raise SystemExit(f"{path}: not a phase noise table")
    names = rows[0][1:]
    columns = {name: [] for name in names}
    offsets = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(rows[0]):
            raise SystemExit(f"{path}:{number}: {len(row)} fields, expected {len(rows[0])}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise SystemExit(f"{path}:{number}: a field is not a number")
        offsets.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    return offsets, columns


def figures_of(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                pass
    return found


def pick_output(figures, chosen=None):
    """Output frequency in MHz to draw: the one asked for, else the worse one that the bench printed."""
    if chosen is not None:
        return chosen
    worst = figures.get("worst_mhz")
    if worst is None:
        raise SystemExit("the bench's log names no worst_mhz; choose a frequency with --mhz")
    if worst not in OUTPUTS_MHZ:
        raise SystemExit(f"the bench's log gives worst_mhz = {worst:g}, not one of {OUTPUTS_MHZ}")
    return int(worst)


def main():
    parser = argparse.ArgumentParser(description="draw the jitter bench's phase noise by source")
    parser.add_argument("--run", default=str(RUN), help="the jitter bench's run folder")
    parser.add_argument("--title", required=True, help="the run that made the table, named on the plot")
    parser.add_argument("--mhz", type=int, choices=OUTPUTS_MHZ,
                        help="output frequency whose table is drawn; the worse one by default")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    arguments = parser.parse_args()
    run = Path(arguments.run)
    log = run / "command.log"
    if arguments.mhz is None and not log.is_file():
        raise SystemExit(f"{log}: no such file, so the worse output is not known; choose one with --mhz")
    shares = figures_of(log) if log.is_file() else {}
    mhz = pick_output(shares, arguments.mhz)
    table = run / f"phase_noise_{mhz}.csv"
    print(f"reading {table}", flush=True)
    offsets, columns = read_table(table)

    # draw each source and the total
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, values in columns.items():
        share = shares.get(f"{'rms' if name == 'total' else name}_{mhz}_ps")
        label = name if share is None else f"{name}, {share:.2f} ps"
        axis.semilogx(offsets, values, linewidth=2.2 if name == "total" else 1.2,
                      color="black" if name == "total" else None, label=label)
    axis.set_xlabel(f"offset from {mhz} MHz (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    title = "\n".join(textwrap.wrap(arguments.title, 90))
    axis.set_title(f"Phase noise by source at {mhz} MHz, estimate\n{title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=120)
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
