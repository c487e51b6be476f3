"""Macro bench figures from its waveforms"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

COLUMNS = 16
WORDS = 16
READS_FILE = "macro_reads.txt"
RATED_PERIOD = 20e-9

# The host stamps each edge on its 100 ps tick, up to one tick ahead of the crossing in the waveform
EDGE_TOLERANCE = 0.5e-9

# The latch decides on the charge its inputs hold once iso has cut them from the bit lines, which go on splitting
INPUTS = ("v(xdut.xsense.x{column}.bl_in)", "v(xdut.xsense.x{column}.blb_in)")
LINES = ("v(xdut.bl{column})", "v(xdut.blb{column})")


@dataclasses.dataclass(frozen=True)
class Read:
    """A scored read: its rising clock edge and the next one, in seconds, and the data the word holds."""
    edge: float
    next_edge: float
    word: int
    data: int
    pattern: str

    def bit(self, column):
        return (self.data >> column) & 1

    def place(self):
        return f"{self.pattern} read of word {self.word} ({self.data:04x}) at {self.edge * 1e9:.2f} ns"


def host_list(path, listing, last, words):
    """The records of one of the host's lists, as (edge in seconds, word, data, last field) in issue order, each
    checked for a word below words and 16 bits of data."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no list of {listing}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise measure.MeasureError(f"{path}:{number}: expected edge, word, data and {last}, found '{line}'")
        try:
            edge, word, data = float(fields[0]) * 1e-9, int(fields[1]), int(fields[2], 16)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unreadable read '{line}'") from None
        if not (np.isfinite(edge) and 0 <= word < words and 0 <= data < 1 << COLUMNS):
            raise measure.MeasureError(f"{path}:{number}: read out of range '{line}'")
        found.append((edge, word, data, fields[3]))
    if not found:
        raise measure.MeasureError(f"{path}: lists no reads")
    return found


def read_expected(path, words=WORDS):
    """The host's list of scored reads, as (edge in seconds, word, data, pattern) in issue order."""
    return host_list(path, "expected reads", "pattern", words)


def edges_and_marks(plot, vdd):
    """Rising clock edges at the macro pin, and the marks that the host launched with each access."""
    time = plot.scale
    edges = measure.crossings(time, plot["v(clk)"], 0.5 * vdd, "rise")
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two clock edges")
    marks = {name: measure.value_at(time, plot[f"v({name})"], edges) > 0.5 * vdd
             for name in ("mark_score", "mark_idd")}
    return edges, marks


def scored_reads(edges, marks, expected):
    """Pair each scored edge of the waveform with the host's entry for it, which must agree in count and time."""
    scored = np.flatnonzero(marks["mark_score"])
    if len(scored) != len(expected):
        raise measure.MeasureError(f"{len(scored)} scored reads in the waveform, {len(expected)} in the host's list")
    reads = []
    for index, (listed, word, data, pattern) in zip(scored, expected):
        edge = edges[index]
        if abs(edge - listed) > EDGE_TOLERANCE:
            raise measure.MeasureError(f"the scored read at {edge * 1e9:.2f} ns is listed at {listed * 1e9:.2f} ns")
        if index + 1 >= len(edges):
            raise measure.MeasureError(f"no clock edge after the read at {edge * 1e9:.2f} ns")
        reads.append(Read(float(edge), float(edges[index + 1]), word, data, pattern))
    return reads


def sense_enable(plot, vdd, read):
    """The time at which sae rises through 50% in the read's cycle."""
    rises = measure.crossings(plot.scale, plot["v(xdut.sae)"], 0.5 * vdd, "rise")
    fire = measure.first_after(rises, read.edge, read.next_edge)
    if fire is None:
        raise measure.MeasureError(f"no sense enable in the {read.place()}")
    return fire


def wordline_window(plot, vdd, read):
    """The times at which the read's wordline rises and falls through 50% in its cycle."""
    wordline = plot[f"v(xdut.wl{read.word})"]
    rise = measure.first_after(measure.crossings(plot.scale, wordline, 0.5 * vdd, "rise"), read.edge, read.next_edge)
    if rise is None:
        raise measure.MeasureError(f"wordline {read.word} never rises in the {read.place()}")
    fall = measure.first_after(measure.crossings(plot.scale, wordline, 0.5 * vdd, "fall"), rise, read.next_edge)
    if fall is None:
        raise measure.MeasureError(f"wordline {read.word} never falls in the {read.place()}")
    return rise, fall


def pair_names(nodes, column):
    return [template.format(column=column) for template in nodes]


def check_saved(plot, nodes):
    """Fail unless the raw file holds the pair of nodes of every column."""
    missing = [name for column in range(COLUMNS) for name in pair_names(nodes, column) if name not in plot.vectors]
    if missing:
        raise measure.MeasureError(f"the raw file lacks {len(missing)} of the {2 * COLUMNS} nodes "
                                   f"{nodes[0].format(column='N')} and {nodes[1].format(column='N')} "
                                   f"(first {missing[0]}); save them in the deck")


def differentials(plot, vdd, reads, nodes=INPUTS):
    """(differential at sae in the direction of the data in volts, column, read, sae time) for every read and column,
    taken on the sense amplifiers' isolated inputs unless nodes names another pair."""
    check_saved(plot, nodes)
    time = plot.scale
    for read in reads:
        fire = sense_enable(plot, vdd, read)
        for column in range(COLUMNS):
            true, complement = pair_names(nodes, column)
            difference = measure.value_at(time, plot[true] - plot[complement], fire)
            yield float(difference if read.bit(column) else -difference), column, read, fire


def bitline_differential(plot, vdd, reads, nodes=INPUTS):
    """The smallest differential at sae over every scored read and column, in volts, with its place."""
    return measure.worst(((difference, f"column {column} of the {read.place()}")
                          for difference, column, read, _ in differentials(plot, vdd, reads, nodes)), "min")


def inputs_above_supply(plot, vdd, edges):
    """The highest isolated input of any column above vdd after the first clock edge, in volts, with its place."""
    check_saved(plot, INPUTS)
    time = plot.scale
    start = np.searchsorted(time, edges[0])
    found = []
    for column in range(COLUMNS):
        for name in pair_names(INPUTS, column):
            values = np.asarray(plot[name][start:], float)
            if not len(values):
                raise measure.MeasureError(f"{name} has no point after the first clock edge")
            peak = int(np.argmax(values))
            found.append((values[peak] - vdd, f"{name} at {time[start + peak] * 1e9:.2f} ns"))
    return measure.worst(found, "max")


def high_line_minimum(plot, vdd, reads):
    """The lowest level of the high bit line of each column while the wordline is above 50%, in volts, with its place."""
    found = []
    for read in reads:
        rise, fall = wordline_window(plot, vdd, read)
        for column in range(COLUMNS):
            line = f"bl{column}" if read.bit(column) else f"blb{column}"
            level = measure.minimum(plot.scale, plot[f"v(xdut.{line})"], rise, fall)
            found.append((level, f"{line} in the {read.place()}"))
    return measure.worst(found, "min")


def wordline_after_sae(plot, vdd, reads):
    """The longest time from sae rising to the wordline falling, both through 50%, in seconds, with its place."""
    found = []
    for read in reads:
        fire = sense_enable(plot, vdd, read)
        _, fall = wordline_window(plot, vdd, read)
        found.append((fall - fire, f"wordline {read.word} in the {read.place()}"))
    return measure.worst(found, "max")


def access_time(plot, vdd, reads):
    """The longest clock-to-dout time over every scored read, in seconds, with its place."""
    time = plot.scale
    swings = [measure.crossings(time, plot[f"v(dout{column})"], 0.5 * vdd, "either") for column in range(COLUMNS)]
    found = []
    for read in reads:
        for column in range(COLUMNS):
            last = measure.last_in(swings[column], read.edge, read.next_edge)
            if last is not None:
                found.append((last - read.edge, f"dout{column} in the {read.place()}"))
    return measure.worst(found, "max")


def read_current(plot, edges, marks):
    """The mean supply current over the back-to-back read window, in amperes, and its number of reads."""
    tagged = [index for index, idd in enumerate(marks["mark_idd"]) if idd]
    if not tagged or tagged[-1] + 1 >= len(edges):
        raise measure.MeasureError("no complete back-to-back read window")
    if tagged != list(range(tagged[0], tagged[-1] + 1)):
        raise measure.MeasureError("the back-to-back read window has gaps")
    start, stop = edges[tagged[0]], edges[tagged[-1] + 1]
    periods = np.diff(edges[tagged[0]:tagged[-1] + 2])
    if np.any(np.abs(periods - RATED_PERIOD) > 0.005 * RATED_PERIOD):
        raise measure.MeasureError(f"the back-to-back read window has clock periods of {periods.min() * 1e9:.2f} to "
                                   f"{periods.max() * 1e9:.2f} ns, not {RATED_PERIOD * 1e9:g} ns")
    # Source current flows into the positive node, so the supply delivers its negative
    return -measure.average(plot.scale, plot["i(vmacro)"], start, stop), len(tagged)


def figures(plot, vdd, expected):
    edges, marks = edges_and_marks(plot, vdd)
    reads = scored_reads(edges, marks, expected)
    differential, where_differential = bitline_differential(plot, vdd, reads)
    line, where_line = bitline_differential(plot, vdd, reads, LINES)
    high, where_high = high_line_minimum(plot, vdd, reads)
    above, where_above = inputs_above_supply(plot, vdd, edges)
    after, where_after = wordline_after_sae(plot, vdd, reads)
    access, where_access = access_time(plot, vdd, reads)
    current, count = read_current(plot, edges, marks)
    patterns = ", ".join(f"{sum(read.pattern == name for read in reads)} {name}"
                         for name in dict.fromkeys(read.pattern for read in reads))
    return {
        "bl_diff_mv": (differential * 1e3, f"{where_differential}, on the isolated inputs"),
        "bl_line_diff_mv": (line * 1e3, f"{where_line}, on the bit lines"),
        "bl_high_min_v": (high, where_high),
        "inputs_above_vdd_mv": (above * 1e3, where_above),
        "wl_after_sae_ns": (after * 1e9, where_after),
        "access_ns": (access * 1e9, where_access),
        "idd_ma": (current * 1e3, f"mean over {count} back-to-back reads at 50 MHz"),
        "scored_reads": (len(reads), f"reads scored at the calibrated code ({patterns})"),
    }


def main(argv=None):
    try:
        folder, vdd = raw.run_inputs(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 2
    try:
        print(f"macro: reading {folder / 'macro.raw'} and {folder / READS_FILE} at vdd = {vdd:g} V", flush=True)
        expected = read_expected(folder / READS_FILE)
        found = figures(raw.read(folder / "macro.raw"), vdd, expected)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    for name, (value, where) in found.items():
        print(f"macro: {name} from {where}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
