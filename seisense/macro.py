"""Macro bench figures from its waveforms"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

COLUMNS = 16


def edges_and_marks(plot, vdd):
    """Rising clock edges at the macro pin, and the marks that the host launched with each access."""
    time = plot.scale
    edges = measure.crossings(time, plot["v(clk)"], 0.5 * vdd, "rise")
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two clock edges")
    marks = {name: measure.value_at(time, plot[f"v({name})"], edges) > 0.5 * vdd
             for name in ("mark_score", "mark_ones", "mark_idd")}
    return edges, marks


def differentials(plot, vdd, edges, marks):
    """(bl - blb at sae in volts, column, clock edge, sae time) for every scored all-ones read and column."""
    time = plot.scale
    sae = measure.crossings(time, plot["v(xdut.sae)"], 0.5 * vdd, "rise")
    period = float(np.median(np.diff(edges)))
    for edge, score, ones in zip(edges, marks["mark_score"], marks["mark_ones"]):
        if not (score and ones):
            continue
        fire = measure.first_after(sae, edge, edge + 0.5 * period)
        if fire is None:
            raise measure.MeasureError(f"no sense enable after the read at {edge * 1e9:.2f} ns")
        for column in range(COLUMNS):
            difference = measure.value_at(time, plot[f"v(xdut.bl{column})"] - plot[f"v(xdut.blb{column})"], fire)
            yield float(difference), column, edge, fire


def bitline_differential(plot, vdd, edges, marks):
    """The smallest bl - blb at sae over every scored all-ones read and every column, in volts, with its place."""
    return measure.worst(((difference, f"column {column}, read at {edge * 1e9:.2f} ns")
                          for difference, column, edge, _ in differentials(plot, vdd, edges, marks)), "min")


def access_time(plot, vdd, edges, marks):
    """The longest clock-to-dout time over every scored read, in seconds, with its place."""
    time = plot.scale
    period = float(np.median(np.diff(edges)))
    found = []
    for edge, score in zip(edges, marks["mark_score"]):
        if not score:
            continue
        for column in range(COLUMNS):
            swings = measure.crossings(time, plot[f"v(dout{column})"], 0.5 * vdd, "either")
            last = measure.last_in(swings, edge, edge + 0.5 * period)
            if last is not None:
                found.append((last - edge, f"dout{column}, read at {edge * 1e9:.2f} ns"))
    return measure.worst(found, "max")


def read_current(plot, edges, marks):
    """The mean supply current over the back-to-back read window, in amperes."""
    tagged = [index for index, idd in enumerate(marks["mark_idd"]) if idd]
    if not tagged or tagged[-1] + 1 >= len(edges):
        raise measure.MeasureError("no complete back-to-back read window")
    if tagged != list(range(tagged[0], tagged[-1] + 1)):
        raise measure.MeasureError("the back-to-back read window has gaps")
    start, stop = edges[tagged[0]], edges[tagged[-1] + 1]
    # Source current flows into the positive node, so the supply delivers its negative
    return -measure.average(plot.scale, plot["i(vmacro)"], start, stop), len(tagged)


def figures(plot, vdd):
    edges, marks = edges_and_marks(plot, vdd)
    differential, where_differential = bitline_differential(plot, vdd, edges, marks)
    access, where_access = access_time(plot, vdd, edges, marks)
    current, reads = read_current(plot, edges, marks)
    return {
        "bl_diff_mv": (differential * 1e3, where_differential),
        "access_ns": (access * 1e9, where_access),
        "idd_ma": (current * 1e3, f"mean over {reads} back-to-back reads"),
        "scored_reads": (int(np.sum(marks["mark_score"])), "reads scored at the calibrated code"),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 2 else float(argv[1])
        print(f"macro: reading {folder / 'macro.raw'} at vdd = {vdd:g} V", flush=True)
        found = figures(raw.read(folder / "macro.raw"), vdd)
    except (KeyError, ValueError) as error:
        print(f"macro: no supply voltage given ({error})", file=sys.stderr)
        return 2
    except (raw.RawError, measure.MeasureError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    for name, (value, where) in found.items():
        print(f"macro: {name} from {where}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
