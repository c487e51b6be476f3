"""Transistor read of the model bench"""

import dataclasses

import numpy as np

from . import measure

COLUMNS = 16
CODES = 8
WORDS = (14, 15)
WORD_DATA = {14: 0xFFFF, 15: 0x0000}
# Column whose differential the model is compared with, away from the edges of the array
COLUMN = 7
# The controller settles two codes past the first pass, and gives up past this first pass
SETTLE_STEPS = 2
LAST_FIRST_PASS = 5

# Read-back and pattern reads run at the longest delay, before the aggressor starts
SLOW_CODE = CODES - 1
BEST_DATA = 0xAAAA

# Clock: 3 ns high for a read and 4.5 ns for a write (the macro bench's host), 2 ns low, 100 ps edges
READ_HIGH = 3e-9
WRITE_HIGH = 4.5e-9
LOW = 2e-9
EDGE = 100e-12
# The operating point starts with the bit lines precharged, so the first rising edge comes after one low half
FIRST_EDGE = LOW - 50e-12

# The isolated inputs can hold a little more than the lines had, from the coupling of iso's edge, when
# neither has split: code 0 fires before the wordline's 50% point
HELD_NOISE = 2e-3
# Pattern reads time the column's lines to this differential from the wordline's 50% point
PATTERN_THRESHOLD = 0.1


@dataclasses.dataclass(frozen=True)
class Step:
    """One access of the transistor run."""
    kind: str
    word: int
    data: int
    code: int
    role: str


@dataclasses.dataclass(frozen=True)
class Access:
    """One read of the run, with its timing, its errors and column 7's figures."""
    step: Step
    edge: float
    next_edge: float
    wordline_half: float
    iso: float
    capture: float
    sae: float
    errors: int
    held: float
    difference: float
    falling_line: float

    @property
    def code(self):
        return self.step.code

    @property
    def word(self):
        return self.step.word

    @property
    def bit(self):
        return (self.step.data >> COLUMN) & 1

    def place(self):
        return f"word {self.word} ({self.step.data:04x}) at code {self.code} ({self.edge * 1e9:.2f} ns)"


def plan():
    """The run's accesses: read-back of the preset words, the pattern reads of word 14, every code of the sweep
    on words 14 and 15, and a last read whose rising edge takes the sweep's last result."""
    steps = [Step("read", word, WORD_DATA[word], SLOW_CODE, "readback") for word in WORDS]
    steps += [Step("write", WORDS[0], BEST_DATA, SLOW_CODE, "write"),
              Step("read", WORDS[0], BEST_DATA, SLOW_CODE, "pattern"),
              Step("write", WORDS[0], WORD_DATA[WORDS[0]], SLOW_CODE, "write"),
              Step("read", WORDS[0], WORD_DATA[WORDS[0]], SLOW_CODE, "pattern")]
    steps += [Step("read", WORDS[cycle % 2], WORD_DATA[WORDS[cycle % 2]], cycle // 2, "sweep")
              for cycle in range(2 * CODES)]
    steps.append(Step("read", WORDS[0], WORD_DATA[WORDS[0]], SLOW_CODE, "last"))
    return steps


def high_time(step):
    return WRITE_HIGH if step.kind == "write" else READ_HIGH


def source_edges(steps):
    """The rising edge of the clock source for each step, in seconds."""
    edges, moment = [], FIRST_EDGE
    for step in steps:
        edges.append(moment)
        moment += high_time(step) + LOW
    return edges


def aggressor_start(steps, edges, period, lead=0.3e-9):
    """The start of the aggressor's first rising edge: it meets the sweep's code-4 read of word 14 lead after
    that read's clock edge, and starts within one period before the sweep, once the pattern reads are done."""
    sweep = [edge for step, edge in zip(steps, edges) if step.role == "sweep"]
    target = [edge for step, edge in zip(steps, edges)
              if step.role == "sweep" and step.code == CODES // 2 and step.word == WORDS[0]]
    if not sweep or len(target) != 1:
        raise measure.MeasureError("the run plan has no sweep read of word 14 at code 4")
    start = target[0] + lead
    return start - period * np.floor((start - (sweep[0] - 1e-9)) / period)


def stimulus(steps, edges, vdd):
    """Piecewise-linear sources of the clock, address bit 0, write enable, the even and odd columns' data and the
    code bits. Every input takes its value for a step at the falling edge before it."""
    clock = [(0.0, 0.0)]
    for step, edge in zip(steps, edges):
        fall = edge + high_time(step)
        clock += [(edge, 0.0), (edge + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]

    def levels(value):
        points = [(0.0, value(steps[0]))]
        for before, step, edge in zip(steps, steps[1:], edges):
            fall = edge + high_time(before)
            points += [(fall, value(before)), (fall + EDGE, value(step))]
        return points

    sources = {"clock_source": clock,
               "addr0_source": levels(lambda step: vdd * (step.word & 1)),
               "we_source": levels(lambda step: vdd * (step.kind == "write")),
               "din_even_source": levels(lambda step: vdd * (step.data & 1)),
               "din_odd_source": levels(lambda step: vdd * ((step.data >> 1) & 1))}
    for bit in range(3):
        sources[f"code{bit}_source"] = levels(lambda step, bit=bit: vdd * ((step.code >> bit) & 1))
    if any((step.data & 0x5555) not in (0, 0x5555) or (step.data & 0xAAAA) not in (0, 0xAAAA)
           for step in steps if step.kind == "write"):
        raise measure.MeasureError("a write whose even or odd columns differ among themselves")

    lines = []
    for name, points in sources.items():
        text = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


def _line(plot, name, column):
    return plot[f"v(xdut.{name}{column})"]


def capture_instant(time, lines, held, start, stop):
    """The first time in [start, stop] at which the lines' differential reaches held, the differential that the
    isolated inputs hold at sae: start itself if the lines are already there, and stop if they get there only
    then, within HELD_NOISE. Where they come within HELD_NOISE of held only before stop, as in a read whose
    wordline has not risen by sae and whose inputs hold the isolation's few millivolts, the time of their
    highest point. None if the inputs hold more than the lines ever had."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return None
    if measure.value_at(time, lines, start) >= held:
        return float(start)
    found = measure.crossings(time[inside], lines[inside], held, "rise")
    if len(found):
        return float(found[0])
    if measure.value_at(time, lines, stop) >= held - HELD_NOISE:
        return float(stop)
    highest = int(np.argmax(lines[inside]))
    return float(time[inside][highest]) if lines[inside][highest] >= held - HELD_NOISE else None


class Waveforms:
    """The nodes of a run that a read's figures come from, with their clock, iso and sae edges."""

    def __init__(self, plot, vdd, column=COLUMN):
        self.plot, self.vdd, self.column = plot, vdd, column
        self.time = plot.scale
        self.edges = measure.crossings(self.time, plot["v(clk)"], 0.5 * vdd, "rise")
        self.iso_edges = measure.crossings(self.time, plot["v(xdut.iso)"], 0.5 * vdd, "rise")
        self.sae_edges = measure.crossings(self.time, plot["v(xdut.sae)"], 0.5 * vdd, "rise")
        self.lines = {name: _line(plot, name, column) for name in ("bl", "blb")}
        self.isolated = {name: plot[f"v(xdut.xsense.x{column}.{name}_in)"] for name in ("bl", "blb")}

    def read(self, step, edge, next_edge):
        """One read's timing, wrong and unknown bits at the next rising edge, column's differential at sae on its
        isolated inputs and on its lines, and the capture instant, from which the inputs hold what the lines had
        then."""
        time, vdd = self.time, self.vdd
        wordline = measure.crossings(time, self.plot[f"v(xdut.wl{step.word})"], 0.5 * vdd, "rise")
        half = measure.first_after(wordline, edge, next_edge)
        sae = measure.first_after(self.sae_edges, edge, next_edge)
        iso = measure.first_after(self.iso_edges, edge, next_edge)
        if None in (half, sae, iso):
            raise measure.MeasureError(f"the read of word {step.word} at code {step.code} lacks its wordline, iso or sae")

        # Count wrong and unknown bits where the controller takes them, at the next rising edge
        errors = 0
        for bit_column in range(COLUMNS):
            level = float(measure.value_at(time, self.plot[f"v(dout{bit_column})"], next_edge))
            expected = (step.data >> bit_column) & 1
            if not (level > 0.7 * vdd if expected else level < 0.3 * vdd):
                errors += 1

        # Take the differential in the direction of the stored bit, on the lines and on the isolated inputs
        bit = (step.data >> self.column) & 1
        high, low = ("bl", "blb") if bit else ("blb", "bl")
        on_lines = self.lines[high] - self.lines[low]
        held = float(measure.value_at(time, self.isolated[high] - self.isolated[low], sae))
        falling = float(measure.value_at(time, self.lines[low], sae))
        capture = capture_instant(time, on_lines, held, edge, sae)
        if capture is None:
            raise measure.MeasureError(f"column {self.column}'s lines never reach the {1e3 * held:.1f} mV that its "
                                       f"isolated inputs hold at sae in the read of word {step.word} at code {step.code}")
        return Access(step, float(edge), float(next_edge), float(half), float(iso), capture, float(sae),
                      errors, held, float(measure.value_at(time, on_lines, sae)), falling)


def reads(plot, vdd, steps, column=COLUMN):
    """Every read of the run, one for each step but the last, whose rising edge takes the last read's result."""
    waveforms = Waveforms(plot, vdd, column)
    edges = waveforms.edges
    if len(edges) != len(steps):
        raise measure.MeasureError(f"{len(edges)} rising clock edges, {len(steps)} expected")
    return [waveforms.read(step, edges[index], edges[index + 1])
            for index, step in enumerate(steps[:-1]) if step.kind == "read"]


def sweep_reads(accesses):
    return [access for access in accesses if access.step.role == "sweep"]


def pattern_time(plot, vdd, access, column=COLUMN, threshold=PATTERN_THRESHOLD):
    """Time from the wordline's 50% point to threshold between column's lines, in the direction of the bit."""
    time = plot.scale
    difference = _line(plot, "bl", column) - _line(plot, "blb", column)
    if not access.bit:
        difference = -difference
    inside = (time >= access.wordline_half) & (time <= access.next_edge)
    found = measure.crossings(time[inside], difference[inside], threshold, "rise")
    if not len(found):
        raise measure.MeasureError(f"column {column} never reaches {1e3 * threshold:g} mV in the read of {access.place()}")
    return float(found[0] - access.wordline_half)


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
    found = sorted((access for access in accesses if access.code == code), key=lambda access: access.word)
    if len(found) != len(WORDS):
        raise measure.MeasureError(f"{len(found)} reads at code {code}, {len(WORDS)} expected")
    return found


def ranges(plot, accesses, delay, storage):
    """Lowest and highest node G, highest storage node above G and deepest falling bit line, over every
    read from its clock edge to delay after it. storage names the low storage node of each word."""
    time = plot.scale
    ground = plot["v(g)"]
    low, high, above = np.inf, -np.inf, 0.0
    for access in accesses:
        inside = (time >= access.edge) & (time <= access.edge + delay)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no points in the window of the read of {access.place()}")
        low = min(low, float(ground[inside].min()))
        high = max(high, float(ground[inside].max()))
        above = max(above, float((plot[storage[access.word]] - ground)[inside].max()))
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
