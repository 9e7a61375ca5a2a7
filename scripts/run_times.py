#!/usr/bin/env python3
"""Run times of the simulations in a sign-off build folder."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

RUN_MARKERS = ("run.sp", "command.log")


def run_folders(root):
    """Every folder under root that holds a deck run or a command run."""
    return sorted({path.parent for marker in RUN_MARKERS for path in Path(root).rglob(marker)})


def duration(folder):
    """Seconds from the first file that the run wrote to the last, in one folder."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files")
    return max(times) - min(times)


def bench_of(folder, root):
    """Configuration and bench of a run folder, as 'config/bench', with 'fault' for planted faults."""
    parts = folder.relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{folder}: not under a spec folder")
    spec = parts.index("spec")
    if spec + 1 >= len(parts):
        raise ValueError(f"{folder}: no bench folder under spec")
    kind = "fault " if "faults" in parts[:spec] else ""
    return f"{parts[0]}/{kind}{parts[spec + 1]}"


def summary(root):
    """Count, longest and summed seconds of the runs of each bench."""
    table = defaultdict(list)
    for folder in run_folders(root):
        table[bench_of(folder, root)].append(duration(folder))
    if not table:
        raise ValueError(f"{root}: no simulation runs found")
    return {bench: (len(times), max(times), sum(times)) for bench, times in sorted(table.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", help="sign-off build folder")
    args = parser.parse_args()
    print(f"run_times: reading the run folders under {args.root}", file=sys.stderr)
    try:
        rows = summary(args.root)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Longest run (min) | Summed (min) |")
    print("|---|---|---|---|")
    for bench, (count, longest, total) in rows.items():
        print(f"| {bench} | {count} | {longest / 60:.1f} | {total / 60:.1f} |")
    print(f"| all | {sum(row[0] for row in rows.values())} | "
          f"{max(row[1] for row in rows.values()) / 60:.1f} | {sum(row[2] for row in rows.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
