#!/usr/bin/env python3
"""Table of a bench's figures, sample by sample, from a signoff sim folder"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """Every 'name = number' line of a run's log and its post's log, the last value of each name."""
    found = {}
    for path in (log, log.with_name("post.log")):
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+", help="figures to tabulate")
    arguments = parser.parse_args(argv)

    # Find each run of the bench
    runs = sorted((arguments.folder / "spec" / arguments.bench).glob("*/run.log"),
                  key=lambda path: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.parent.name)])
    if not runs:
        print(f"sample_table: no runs of {arguments.bench} under {arguments.folder}", file=sys.stderr)
        return 1

    # Print one row a run, and fail on any figure that a run did not print
    missing = 0
    print("| run | " + " | ".join(arguments.names) + " |")
    print("|---" * (len(arguments.names) + 1) + "|")
    for log in runs:
        found = figures(log)
        cells = []
        for name in arguments.names:
            if name in found:
                cells.append(f"{found[name]:.4g}")
            else:
                cells.append("missing")
                missing += 1
        print(f"| {log.parent.name} | " + " | ".join(cells) + " |")
    if missing:
        print(f"sample_table: {missing} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
