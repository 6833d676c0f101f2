#!/usr/bin/env python3
"""Summed simulation time of a signoff run, by bench.

Usage: python3 scripts/simtime.py [build/signoff/dibor]

The fault runs under faults/NAME/run are summed with the rest, each bench on a row of its own.

A command bench's runner (the trimmed runner and the model bench) logs "ran for S s" for each ngspice
run, and those seconds are summed. A deck
bench, run by signoff itself, is timed from its deck's write to its log's last write, and a command that
writes no deck (the rule script) counts as no simulation. Time that a run
spends waiting for the trim code of its die is not simulation and is not counted. A run folder with
neither a runner line nor a deck and log is reported, and the script then exits non-zero.
"""

import re
import sys
from pathlib import Path

RAN_FOR = re.compile(r"^(?:trimmed|model): \S+ ran for ([0-9.]+) s$", re.M)


def run_seconds(folder):
    """Simulation seconds of one run folder, or None where nothing could be read."""
    log = folder / "command.log"
    if log.exists():
        found = RAN_FOR.findall(log.read_text(errors="replace"))
        if found:
            return sum(float(value) for value in found)
    decks = list(folder.glob("*.sp"))
    if log.exists() and not decks:
        print(f"simtime: no simulation in {folder}")
        return 0.0
    logs = list(folder.glob("*.log"))
    if decks and logs:
        start = min(path.stat().st_mtime for path in decks)
        end = max(path.stat().st_mtime for path in logs)
        return max(end - start, 0.0)
    return None


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dibor")
    root = run / "spec"
    if not root.is_dir():
        print(f"simtime: no run folders under {root}")
        return 1

    # The fault runs are part of the run's simulation time
    roots = [("", root)]
    for fault in sorted((run / "faults").glob("*/run/spec")):
        roots.append((f"fault {fault.parent.parent.name}: ", fault))

    unread = []
    total = 0.0
    rows = []
    for label, spec in roots:
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            seconds = 0.0
            runs = 0
            for folder in sorted(path for path in bench.iterdir() if path.is_dir() and path.name != "trimcodes"):
                value = run_seconds(folder)
                if value is None:
                    unread.append(folder)
                    continue
                seconds += value
                runs += 1
            rows.append((seconds, label + bench.name, runs))
            total += seconds
    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for seconds, name, runs in sorted(rows, reverse=True):
        print(f"| {name} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | {sum(row[2] for row in rows)} | {total / 60:.1f} |")
    for folder in unread:
        print(f"simtime: no time could be read in {folder}")
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
