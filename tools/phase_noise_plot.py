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


def read_table(path):
    """Offsets and the dBc/Hz column of every source from the bench's phase_noise.csv."""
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


def main():
    parser = argparse.ArgumentParser(description="draw the jitter bench's phase noise by source")
    parser.add_argument("--run", default=str(RUN), help="the jitter bench's run folder")
    parser.add_argument("--title", required=True, help="the run that made the table, named on the plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    arguments = parser.parse_args()
    run = Path(arguments.run)
    print(f"reading {run / 'phase_noise.csv'}", flush=True)
    offsets, columns = read_table(run / "phase_noise.csv")
    log = run / "command.log"
    shares = figures_of(log) if log.is_file() else {}

    # draw each source and the total
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, values in columns.items():
        share = shares.get(f"{'rms' if name == 'total' else name}_ps")
        label = name if share is None else f"{name}, {share:.2f} ps"
        axis.semilogx(offsets, values, linewidth=2.2 if name == "total" else 1.2,
                      color="black" if name == "total" else None, label=label)
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_xlim(offsets[0], offsets[-1])
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    title = "\n".join(textwrap.wrap(arguments.title, 90))
    axis.set_title(f"Phase noise by source, estimate\n{title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=120)
    print(f"wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
