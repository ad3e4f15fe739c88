"""Gain count placement table"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import gaincount  # noqa: E402


def set_name(path):
    """The run folder's name for a bench's model.params, else the file's stem."""
    path = Path(path)
    return path.parent.name if path.name == "model.params" else path.stem


def spread_table(tables, placements):
    names = list(placements)
    lines = ["| Set | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for label, table in tables.items():
        cells = [f"{table[name]['summary']['spread']:.3f} ({table[name]['summary']['spread_count_error']:.3f})"
                 for name in names]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def worst_table(tables, placements):
    lines = ["| Placement | Presets and rule | Count (cycles) | Largest spread | With a count one off | Crossover (MHz) "
             "| Highest -3 dB (MHz) | Least margin (deg) | Meets at every set |",
             "|---|---|---|---|---|---|---|---|---|"]
    control = gaincount.control_parameters()
    for name, placement in placements.items():
        rows = {label: table[name]["summary"] for label, table in tables.items()}
        spread = max(rows, key=lambda label: rows[label]["spread"])
        counted = max(rows, key=lambda label: rows[label]["spread_count_error"])
        lowest = min(rows, key=lambda label: rows[label]["lowest_mhz"])
        highest = max(rows, key=lambda label: rows[label]["highest_mhz"])
        widest = max(rows, key=lambda label: rows[label]["widest_3db_mhz"])
        margin = min(rows, key=lambda label: rows[label]["pm_deg"])
        cycles = "none" if placement.method == "slope" else str(placement.scale * control["GAIN_CYCLES"])
        meets = "yes" if all(gaincount.meets(row) for row in rows.values()) else "no"
        lines.append(
            f"| {name} | {placement.label} | {cycles} | {rows[spread]['spread']:.3f} ({spread}) "
            f"| {rows[counted]['spread_count_error']:.3f} ({counted}) "
            f"| {rows[lowest]['lowest_mhz']:.2f} ({lowest}, N = {rows[lowest]['lowest_n']}) to "
            f"{rows[highest]['highest_mhz']:.2f} ({highest}, N = {rows[highest]['highest_n']}) "
            f"| {rows[widest]['widest_3db_mhz']:.2f} ({widest}, N = {rows[widest]['widest_n']}) "
            f"| {rows[margin]['pm_deg']:.1f} ({margin}, N = {rows[margin]['pm_n']}) | {meets} |")
    return lines


def loop_table(tables, placements):
    lines = ["| Set | Placement | N | Band | Band count | Gain counts | D | Code | Lock (V) | Kvco (MHz/V) "
             "| Crossover (MHz) | Margin (deg) |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for label, table in tables.items():
        for name in placements:
            for loop in table[name]["loops"]:
                counts = " ".join(str(value) for value in loop["counts"])
                lines.append(f"| {label} | {name} | {loop['n']} | {loop['band']} | {loop['trial_count']} | {counts} "
                             f"| {loop['difference']:.1f} | {loop['icp']} | {loop['vlock_v']:.3f} "
                             f"| {loop['kvco'] / 1e6:.0f} | {loop['bw_mhz']:.2f} | {loop['pm_deg']:.1f} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Crossover spread over N for each placement of the gain count")
    parser.add_argument("params", nargs="+", help="model parameter files, one for each corner")
    parser.add_argument("--placement", action="append", choices=sorted(gaincount.PLACEMENTS),
                        help="placements to compute, every one when none is named")
    parser.add_argument("--loops", action="store_true", help="print every calibrated loop too")
    parser.add_argument("--without-creep", action="store_true",
                        help="take the regulator's creep out of every set, as a what-if")
    options = parser.parse_args(arguments)
    placements = {name: gaincount.PLACEMENTS[name] for name in options.placement or gaincount.PLACEMENTS}

    # Compute every set
    tables = {}
    for path in options.params:
        label = set_name(path)
        if label in tables:
            raise gaincount.GainCountError(f"two sets are named {label}")
        print(f"computing {label} from {path}", flush=True)
        tables[label] = gaincount.placement_table(Path(path), placements, creep=not options.without_creep)

    # Print the tables
    if options.without_creep:
        print("\nWhat-if: the regulator's creep taken out of every set")
    print("\nSpread over N = 8 to 12 (with any count one off):\n")
    print("\n".join(spread_table(tables, placements)))
    print("\nWorst over every set:\n")
    print("\n".join(worst_table(tables, placements)))
    if options.loops:
        print("\nCalibrated loops:\n")
        print("\n".join(loop_table(tables, placements)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except gaincount.GainCountError as problem:
        print(f"gain_count: {problem}", file=sys.stderr)
        sys.exit(1)
