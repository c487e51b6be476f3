"""Transistor read of the model bench"""

import dataclasses

import numpy as np

from . import measure

COLUMNS = 16
CODES = 8
WORDS = (14, 15)
# Column whose differential the model is compared with, away from the edges of the array
COLUMN = 7
# The controller settles two codes past the first pass, and gives up past this first pass
SETTLE_STEPS = 2
LAST_FIRST_PASS = 5


@dataclasses.dataclass(frozen=True)
class Access:
    """One read of the sweep: cycle k reads word 14 + k%2 at code k/2."""
    cycle: int
    code: int
    word: int
    bit: int
    edge: float
    next_edge: float
    wordline_half: float
    iso: float
    sae: float
    errors: int
    difference: float
    falling_line: float

    def place(self):
        return f"word {self.word} at code {self.code} ({self.edge * 1e9:.2f} ns)"


def schedule(cycle):
    """Code, word and stored bit of a cycle of the sweep."""
    word = WORDS[cycle % 2]
    return cycle // 2, word, 1 if word == WORDS[0] else 0


def sweep(plot, vdd, column=COLUMN, first=0, cycles=2 * CODES, lead=0):
    """The accesses of a plot that holds, after lead accesses that are not scored, cycles reads of the sweep from
    cycle first, with their timing, read errors and the column's differential at sae."""
    time = plot.scale
    edges = measure.crossings(time, plot["v(clk)"], 0.5 * vdd, "rise")[lead:]
    if len(edges) != cycles + 1:
        raise measure.MeasureError(f"{len(edges) + lead} rising clock edges, {cycles + 1 + lead} expected")
    iso_edges = measure.crossings(time, plot["v(xdut.iso)"], 0.5 * vdd, "rise")
    sae_edges = measure.crossings(time, plot["v(xdut.sae)"], 0.5 * vdd, "rise")

    found = []
    for index in range(cycles):
        cycle = first + index
        code, word, bit = schedule(cycle)
        edge, next_edge = edges[index], edges[index + 1]
        wordline = measure.crossings(time, plot[f"v(xdut.wl{word})"], 0.5 * vdd, "rise")
        half = measure.first_after(wordline, edge, next_edge)
        sae = measure.first_after(sae_edges, edge, next_edge)
        iso = measure.first_after(iso_edges, edge, next_edge)
        if None in (half, sae, iso):
            raise measure.MeasureError(f"the read of word {word} at code {code} lacks its wordline, iso or sae")

        # Count wrong and unknown bits where the controller takes them, at the next rising edge
        errors = 0
        for index in range(COLUMNS):
            level = float(measure.value_at(time, plot[f"v(dout{index})"], next_edge))
            if not (level > 0.7 * vdd if bit else level < 0.3 * vdd):
                errors += 1

        # Take the differential in the direction of the stored bit
        bit_line = float(measure.value_at(time, plot[f"v(xdut.bl{column})"], sae))
        bit_line_bar = float(measure.value_at(time, plot[f"v(xdut.blb{column})"], sae))
        high_level, low_level = (bit_line, bit_line_bar) if bit else (bit_line_bar, bit_line)
        found.append(Access(cycle, code, word, bit, edge, next_edge, half, iso, sae, errors,
                            high_level - low_level, low_level))
    return found


def calibrated_code(accesses):
    """First passing code and the code that the controller settles on, by its rule."""
    failing = {access.code for access in accesses if access.errors}
    read = {access.code for access in accesses}
    if read != set(range(CODES)):
        raise measure.MeasureError(f"codes {sorted(set(range(CODES)) - read)} were not read")
    passing = [code for code in range(CODES) if code not in failing]
    if not passing:
        raise measure.MeasureError("no code reads both far words without error")
    first = passing[0]
    return first, first + SETTLE_STEPS if first <= LAST_FIRST_PASS else CODES - 1


def at_code(accesses, code):
    """The reads of both far words at one code, all ones first."""
    reads = sorted((access for access in accesses if access.code == code), key=lambda access: access.word)
    if len(reads) != len(WORDS):
        raise measure.MeasureError(f"{len(reads)} reads at code {code}, {len(WORDS)} expected")
    return reads


def ranges(plot, accesses, delay, column=COLUMN):
    """Lowest and highest node G, highest storage node above G and deepest falling bit line, over every
    read from its clock edge to delay after it."""
    time = plot.scale
    ground = plot["v(g)"]
    storage = {WORDS[0]: plot[f"v(xdut.xcore.x{WORDS[0]}_{column}_qb)"],
               WORDS[1]: plot[f"v(xdut.xcore.x{WORDS[1]}_{column}_q)"]}
    low, high, above = np.inf, -np.inf, 0.0
    for access in accesses:
        inside = (time >= access.edge) & (time <= access.edge + delay)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no points in the window of the read of {access.place()}")
        low = min(low, float(ground[inside].min()))
        high = max(high, float(ground[inside].max()))
        above = max(above, float((storage[access.word] - ground)[inside].max()))
    return low, high, above


def wordline(plot, access, start, stop, step):
    """The selected wordline on a uniform grid of times from the access's clock edge."""
    offsets = np.arange(start, stop + step / 2, step)
    volts = measure.value_at(plot.scale, plot[f"v(xdut.wl{access.word})"], access.edge + offsets)
    return offsets, np.asarray(volts, float)


def aggressor_phase(edge, start, period):
    """Time from the start of the aggressor's last rising edge to a clock edge, from 0 up to period."""
    if period <= 0:
        raise measure.MeasureError(f"aggressor period {period:g} s")
    return float((edge - start) % period)


def spread(first, second):
    """Spread of two times in percent of the shorter, whichever order they come in."""
    early, late = sorted((first, second))
    if early <= 0:
        raise measure.MeasureError(f"a time of {early:g} to spread against")
    return 100.0 * (late - early) / early


def error_pct(model, transistors):
    """Magnitude of the model's error in percent of the transistors' value."""
    if transistors <= 0:
        raise measure.MeasureError(f"a transistor differential of {transistors:g} V to compare with")
    return 100.0 * abs(model - transistors) / transistors
