#!/usr/bin/env python3
"""Model against transistors over one read, from a model bench run"""

import argparse
import sys
from pathlib import Path

import numpy as np

WORD = 14


def table(path):
    """Columns of a whitespace table whose first line is a header starting with #."""
    if not path.exists():
        raise ValueError(f"{path} is missing")
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape[0]} rows")
    return data.T


def timing(path, code):
    """iso, the capture instant and sae of a code after the clock edge (ns), from a model parameter file."""
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["timing", str(code)] and len(fields) == 5:
            return tuple(1e9 * float(value) for value in fields[2:])
    raise ValueError(f"{path} has no timing of code {code}")


def calibrated_code(log):
    for line in log.read_text().splitlines():
        if line.startswith("calibrated_code ="):
            return int(float(line.split("=")[1]))
    raise ValueError(f"{log} printed no calibrated_code")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="--out folder of signoff sim of the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--png", type=Path, required=True, help="plot to write")
    arguments = parser.parse_args(argv)
    run = arguments.folder / "spec" / "model" / arguments.corner
    print(f"plot_model: reading {run}", flush=True)

    # Gather the traces of the far word with all ones
    try:
        code = calibrated_code(run / "command.log")
        iso, capture, sae = timing(run / f"reference_word{WORD}.txt", code)
        transistor_time, transistor_diff, transistor_inputs = table(run / f"transistor_word{WORD}.txt")
        worst = table(run / f"model_word{WORD}_worst.txt")
        best = table(run / f"model_word{WORD}_best.txt")
    except ValueError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    print(f"plot_model: code {code}, capture {capture:.3f} ns, iso {iso:.3f} ns, sae {sae:.3f} ns", flush=True)
    print(f"plot_model: transistors' isolated inputs at sae: {1e3 * np.interp(sae, transistor_time, transistor_inputs):.1f} mV")
    print(f"plot_model: model, worst pattern at the capture instant: {1e3 * np.interp(capture, *worst[:2]):.1f} mV")

    # Draw the differentials, with eta_gb on its own axis
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    start = worst[0][np.argmax(worst[4] > 0.1)] - 0.05
    stop = sae + 0.05
    shown = (transistor_time >= start) & (transistor_time <= stop)
    transistor_time, transistor_diff, transistor_inputs = (trace[shown] for trace in (transistor_time, transistor_diff,
                                                                                      transistor_inputs))
    worst, best = (trace[:, (trace[0] >= start) & (trace[0] <= stop)] for trace in (worst, best))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.plot(transistor_time, 1e3 * transistor_diff, color="black", label="transistors, bit lines")
    axis.plot(transistor_time, 1e3 * transistor_inputs, color="black", linestyle=":", label="transistors, isolated inputs")
    axis.plot(worst[0], 1e3 * worst[1], color="tab:red", label="model, worst pattern")
    axis.plot(best[0], 1e3 * best[1], color="tab:blue", label="model, best pattern")
    axis.set_ylim(0, 1.1e3 * max(transistor_diff.max(), best[1].max()))
    for moment, name, height in ((capture, "capture", 0.95), (iso, "iso", 0.88), (sae, "sae", 0.95)):
        axis.axvline(moment, color="grey", linestyle="--", linewidth=0.8)
        axis.text(moment, axis.get_ylim()[1] * height, f" {name}", color="grey", fontsize=8)
    factor = axis.twinx()
    factor.plot(worst[0], worst[2], color="tab:green", linewidth=0.8, label="eta_gb(t)")
    factor.set_ylabel("eta_gb")
    axis.set_xlim(start, stop)
    axis.set_xlabel(f"time after the clock edge (ns), word {WORD} at code {code}, {arguments.corner}")
    axis.set_ylabel("bit-line differential (mV)")
    lines = axis.get_legend_handles_labels()
    more = factor.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot_model: wrote {arguments.png} ({arguments.png.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
