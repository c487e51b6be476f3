#!/usr/bin/env python3
"""Delay and failing bits of each sense-enable code at each corner"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sample_table import figures  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CODES = range(8)
SWEEP = re.compile(r"macro_host: sweep code (\d+) failing bits (\d+)")


def delays(folder):
    """{corner: [delay of each code in ns]} from the sae_delay runs under folder."""
    found = {}
    for corner in CORNERS:
        log = folder / "spec" / "sae_delay" / corner / "run.log"
        if not log.exists():
            continue
        values = figures(log)
        missing = [code for code in CODES if f"sae_code{code}_ns" not in values]
        if missing:
            raise ValueError(f"{log} has no delay for codes {missing}")
        found[corner] = [values[f"sae_code{code}_ns"] for code in CODES]
    if not found:
        raise ValueError(f"no sae_delay runs under {folder}")
    return found


def failures(folder):
    """{corner: {code: failing bits}} from the sweep lines of the macro runs under folder."""
    found = {}
    for corner in CORNERS:
        log = folder / "spec" / "macro" / corner / "run.log"
        if not log.exists():
            continue
        sweep = {int(code): int(bits) for code, bits in SWEEP.findall(log.read_text(errors="replace"))}
        if not sweep:
            raise ValueError(f"{log} has no sweep lines")
        found[corner] = sweep
    if not found:
        raise ValueError(f"no macro runs under {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--delay", type=Path, required=True, help="--out folder of a sae_delay run at the corners")
    parser.add_argument("--macro", type=Path, required=True, help="--out folder of a macro run at the corners")
    parser.add_argument("--figures", type=Path, default=Path("doc/figures"))
    arguments = parser.parse_args(argv)

    # Read both sets of runs
    try:
        print(f"plot_codes: reading {arguments.delay} and {arguments.macro}", flush=True)
        delay = delays(arguments.delay)
        failing = failures(arguments.macro)
    except ValueError as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1

    # Tabulate them
    print("| corner | " + " | ".join(f"code {code}" for code in CODES) + " |")
    print("|---|" + "---|" * len(CODES))
    for corner in CORNERS:
        if corner in delay:
            print(f"| {corner} delay (ns) | " + " | ".join(f"{value:.3f}" for value in delay[corner]) + " |")
        if corner in failing:
            print(f"| {corner} failing bits | "
                  + " | ".join(str(failing[corner].get(code, "not read")) for code in CODES) + " |")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the delay of each code
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, values in delay.items():
        axis.plot(list(CODES), values, marker="o", label=corner)
    axis.set_xlabel("sense-enable code")
    axis.set_ylabel("clk to sae (ns)")
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    path = arguments.figures / "code_delay.png"
    figure.savefig(path)
    print(f"plot_codes: wrote {path}")

    # Draw the failing bits of each code
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    width = 0.8 / len(failing)
    for index, (corner, sweep) in enumerate(failing.items()):
        codes = sorted(sweep)
        axis.bar([code + (index - (len(failing) - 1) / 2) * width for code in codes],
                 [sweep[code] for code in codes], width, label=corner)
    axis.set_xlabel("sense-enable code")
    axis.set_ylabel("failing bits of 32 (words 14 and 15)")
    axis.legend()
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    path = arguments.figures / "code_failures.png"
    figure.savefig(path)
    print(f"plot_codes: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
