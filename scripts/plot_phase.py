#!/usr/bin/env python3
"""Errors and differential against the aggressor's phase, from the phase-sweep runs"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sample_table import figures  # noqa: E402

RUN = re.compile(r"^(?P<corner>[a-z]+)(?:_code_[-0-9.]+)?_phase_(?P<phase>[-0-9.eE]+)$")


def collect(folder):
    """{corner: [(phase in ns, errors, differential in mV)]} of every run under folder, sorted by phase."""
    found = {}
    for log in (folder / "spec" / "phase_sweep").glob("*/run.log"):
        match = RUN.match(log.parent.name)
        if not match:
            raise ValueError(f"a run folder that names no corner and phase: {log.parent}")
        values = figures(log)
        if "errors" not in values or "bl_diff_mv" not in values:
            raise ValueError(f"no errors or bl_diff_mv in {log.parent}")
        found.setdefault(match["corner"], []).append(
            (float(match["phase"]), int(values["errors"]), values["bl_diff_mv"]))
    if not found:
        raise ValueError(f"no phase-sweep runs under {folder}")
    return {corner: sorted(rows) for corner, rows in found.items()}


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
                sweeps[corner] = sorted(sweeps.get(corner, []) + rows)
    except ValueError as error:
        print(f"plot_phase: {error}", file=sys.stderr)
        return 1

    # Summarise each corner
    print("| corner | phases | errors | smallest differential (mV) | at phase (ns) | largest (mV) |")
    print("|---|---|---|---|---|---|")
    for corner, rows in sweeps.items():
        worst = min(rows, key=lambda row: row[2])
        best = max(rows, key=lambda row: row[2])
        print(f"| {corner} | {len(rows)} ({rows[0][0]:g} to {rows[-1][0]:g} ns) | {sum(row[1] for row in rows)} "
              f"| {worst[2]:.1f} | {worst[0]:g} | {best[2]:.1f} |")
        for phase, errors, _ in rows:
            if errors:
                print(f"plot_phase: {corner} phase {phase:g} ns: {errors} bits wrong")

    # Draw the differential against phase
    if arguments.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        for corner, rows in sweeps.items():
            axis.plot([row[0] for row in rows], [row[2] for row in rows], label=corner)
            failed = [row for row in rows if row[1]]
            if failed:
                axis.plot([row[0] for row in failed], [row[2] for row in failed], "rx")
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
