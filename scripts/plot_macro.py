#!/usr/bin/env python3
"""Macro read waveform plot"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from seisense import macro, raw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path, help="macro.raw of a macro bench run, with the host's list of reads beside it")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    # Pick the scored read and column with the smallest differential
    print(f"plot_macro: reading {arguments.raw}", flush=True)
    plot = raw.read(arguments.raw)
    time = plot.scale
    expected = macro.read_expected(arguments.raw.parent / macro.READS_FILE)
    edges, marks = macro.edges_and_marks(plot, arguments.vdd)
    reads = macro.scored_reads(edges, marks, expected)
    worst, column, read, fire = min(macro.differentials(plot, arguments.vdd, reads), key=lambda found: found[0])
    edge = read.edge

    # Draw one access around it
    window = (time > edge - 0.5e-9) & (time < edge + 3e-9)
    shown = (time[window] - edge) * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    upper.plot(shown, plot["v(clk)"][window], label="clk", color="0.6")
    upper.plot(shown, plot["v(xdut.sae)"][window], label="sae")
    upper.plot(shown, plot[f"v(xdut.wl{read.word})"][window], label=f"wl{read.word}", color="0.3", linestyle="--")
    upper.plot(shown, plot[f"v(xdut.bl{column})"][window], label=f"bl{column}")
    upper.plot(shown, plot[f"v(xdut.blb{column})"][window], label=f"blb{column}")
    upper.plot(shown, plot[f"v(xdut.xsense.x{column}.bl_in)"][window], label="bl_in", color="C1", linestyle=":")
    upper.plot(shown, plot[f"v(xdut.xsense.x{column}.blb_in)"][window], label="blb_in", color="C2", linestyle=":")
    upper.plot(shown, plot[f"v(dout{column})"][window], label=f"dout{column}")
    upper.set_ylabel("V")
    upper.legend(loc="center right", fontsize=8)
    stored = "1" if read.bit(column) else "0"
    upper.set_title(arguments.title or f"weakest read, {worst * 1e3:.0f} mV on the isolated inputs at sae\n"
                    f"column {column} storing {stored} in the {read.place()}", fontsize=9)
    lower.plot(shown, plot["v(g)"][window] * 1e3, color="C3", label="node G")
    lower.axvline((fire - edge) * 1e9, color="0.4", linestyle=":", label="sae 50%")
    lower.set_ylabel("mV")
    lower.set_xlabel("time from clk edge (ns)")
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)
    print(f"plot_macro: wrote {arguments.out}")


if __name__ == "__main__":
    main()
