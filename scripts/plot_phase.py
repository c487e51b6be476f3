#!/usr/bin/env python3
"""Errors and differential against the aggressor's phase, from the reads of the phase-sweep runs"""

import argparse
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(?P<corner>[a-z]+)_")
# One aggressor period in 0.1 ns steps
PHASES = 205


def collect(folder):
    """{corner: [(phase in ns, word, errors, differential in mV)]} of every read of every run under folder."""
    found = {}
    for log in sorted((folder / "spec" / "phase_sweep").glob("*/run.log")):
        match = RUN.match(log.parent.name)
        if not match:
            raise ValueError(f"a run folder that names no corner: {log.parent}")
        table = log.parent / "phase_reads.txt"
        if not table.is_file():
            raise ValueError(f"no phase_reads.txt in {log.parent}: the run or its post-processing failed")
        rows = []
        for line in table.read_text().splitlines():
            if line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 5:
                raise ValueError(f"an unparsed line in {table}: {line!r}")
            rows.append((float(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])))
        if not rows:
            raise ValueError(f"no reads in {table}")
        found.setdefault(match["corner"], []).extend(rows)
    if not found:
        raise ValueError(f"no phase-sweep runs under {folder}")
    return found


def missing(rows, word):
    """Steps of 0.1 ns from the first read's phase at which word was not read.

    Every read's phase is a whole number of steps plus the clock buffers' delay, the same at one corner, so
    the steps are counted from the first read's phase.
    """
    reference = rows[0][0]
    seen = {round((phase - reference) * 10) % PHASES for phase, read_word, _, _ in rows if read_word == word}
    return [round(reference + step / 10, 3) for step in range(PHASES) if step not in seen]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="--out folders of signoff sim")
    parser.add_argument("--png", type=Path, help="plot to write")
    arguments = parser.parse_args(argv)

    # Gather every corner's runs
    sweeps = {}
    try:
        for folder in arguments.folders:
            print(f"plot_phase: reading {folder}", flush=True)
            for corner, rows in collect(folder).items():
                sweeps.setdefault(corner, []).extend(rows)
    except ValueError as error:
        print(f"plot_phase: {error}", file=sys.stderr)
        return 1

    # Summarise each corner
    print("| corner | reads | phases of word 14, of word 15 | errors | smallest differential (mV) | at phase (ns), word "
          "| largest (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner, rows in sweeps.items():
        worst = min(rows, key=lambda row: row[3])
        best = max(rows, key=lambda row: row[3])
        gaps_of = {word: missing(rows, word) for word in (14, 15)}
        print(f"| {corner} | {len(rows)} | {PHASES - len(gaps_of[14])}, {PHASES - len(gaps_of[15])} of {PHASES} "
              f"| {sum(row[2] for row in rows)} | {worst[3]:.1f} | {worst[0]:.1f}, {worst[1]} | {best[3]:.1f} |")
        for word, gaps in gaps_of.items():
            if gaps:
                print(f"plot_phase: {corner} word {word} not read at {len(gaps)} phases: "
                      f"{', '.join(f'{gap:g}' for gap in gaps[:20])}{' ...' if len(gaps) > 20 else ''}")
        for phase, word, errors, _ in sorted(rows):
            if errors:
                print(f"plot_phase: {corner} word {word} at phase {phase:.1f} ns: {errors} bits wrong")

    # Draw the differential against phase
    if arguments.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for corner, rows in sweeps.items():
            for word, style in ((14, "-"), (15, "--")):
                read = sorted(row for row in rows if row[1] == word)
                axis.plot([row[0] for row in read], [row[3] for row in read], style, linewidth=1,
                          label=f"{corner}, word {word}")
            failed = [row for row in rows if row[2]]
            if failed:
                axis.plot([row[0] for row in failed], [row[3] for row in failed], "rx")
        axis.axhline(60, color="grey", linestyle="--", linewidth=0.8, label="60 mV limit")
        axis.set_xlabel("aggressor phase after the clock edge (ns)")
        axis.set_ylabel("smallest differential at sae (mV)")
        axis.legend()
        axis.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(arguments.png)
        print(f"plot_phase: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
