#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from strobe import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc/runs/crossings"
TABLE = ROOT / "doc/runs/crossings.md"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "circuits", "benches",
                              "runs", "layout"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + ("+changes" if changed.strip() else "")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name):
    bench, _, crossing = name.partition(".")
    if bench not in crossings.BENCHES or crossing not in crossings.CROSSINGS:
        raise SystemExit(f"unknown run {name}, expected BENCH.CROSSING")
    out = Path("build/crossings") / name
    command = ["signoff", "sim", crossings.CONFIG, bench, *crossings.CROSSINGS[crossing][0], "-j", "1",
               "--out", str(out)]
    print(f"crossings: {' '.join(command)}", flush=True)

    # run the bench and keep what it printed
    started = time.time()
    before = cpu_seconds()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    used = cpu_seconds() - before
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log"))
    run_log = logs[0].read_text(errors="replace") if len(logs) == 1 else ""
    signoff_lines = (result.stdout + result.stderr).splitlines()
    if len(logs) != 1:
        signoff_lines.append(f"error: {len(logs)} run logs under {out}")

    # write the record, a failed run too
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / crossings.record_name(bench, crossing)

    status = result.returncode if len(logs) == 1 else max(result.returncode, 1)
    crossings.write_record(path, " ".join(command[:-2]), commit(), bench, crossing, status, used, run_log,
                           signoff_lines)
    print(f"crossings: {name} exit {status}, {used:.0f} CPU s, {time.time() - started:.0f} s, wrote {path}",
          flush=True)
    return 0


def table():
    records = crossings.read_records(RECORDS)
    rows, stopped = crossings.table(records)
    commits = sorted({crossings.commit_of(record) for record in records.values()})
    lines = TABLE.read_text().split("<!-- table -->")[0] if TABLE.is_file() else ""
    if not lines:
        raise SystemExit(f"{TABLE} lacks its text above the table")
    text = [lines.rstrip("\n") + "\n", "<!-- table -->", "",
            f"Written by `tools/crossings.py table` from the records of commit {', '.join(commits)}.", "", *rows,
            "", "## Need of each figure", "", *crossings.needs_table(records), "", "## Runs", "", *crossings.runs_table(records),
            ""]
    TABLE.write_text("\n".join(text))
    missed = sum(1 for record in records.values() if crossings.verdict(record)[1] != "works")
    print(f"crossings: {len(records)} records, {missed} not working, {stopped} stopped, wrote {TABLE}")
    return 1 if stopped or any(record.status != 0 for record in records.values()) else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("name", nargs="?")
    arguments = parser.parse_args()
    if arguments.action == "run":
        return run(arguments.name or "")
    return table()


if __name__ == "__main__":
    sys.exit(main())
