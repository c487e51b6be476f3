"""Far-word reads while the aggressor's phase walks against the clock"""

import sys

from . import measure, raw

COLUMNS = 16
RAW_NAME = "phase.raw"
READS_NAME = "phase_reads.txt"
AGGRESSOR_PERIOD = 20.5e-9
# The aggressor's copy rises from 0 to 1 V in 1 ns, so its edge starts 0.5 ns before it crosses 0.5 V
AGGRESSOR_HALF_EDGE = 0.5e-9
# Each dout is sampled 4.9 ns after its clock edge, before the next read's edge 5.0 or 5.1 ns after it
DOUT_SAMPLE = 4.9e-9
# Read i of a run reads word 14, all ones, when i is even and word 15, all zeros, when it is odd.
# Every dout starts low and the words alternate, so each read must turn every dout over.
WORDS = ((14, 1), (15, 0))
# The first pair reads the preset words back at code 7, ahead of the walk
READ_BACK = 2


def reads(plot, vdd):
    """One record a read of the walk: (phase in ns, word, wrong or unknown bits, smallest differential in V, its
    column), after the read-back pair, which must read both words right.

    The phase is the time from the read's rising clock edge to the start of the aggressor's next rising
    edge, and each column's differential is taken on the sense amplifier's isolated inputs at sae, in the
    direction of its data.
    """
    time = plot.scale
    edges = measure.crossings(time, plot["v(clk)"], 0.5 * vdd, "rise")
    if len(edges) < READ_BACK + 2:
        raise measure.MeasureError(f"{len(edges)} clock edges, {READ_BACK + 2} or more are needed")
    starts = measure.crossings(time, plot["v(aggressor)"], 0.5, "rise") - AGGRESSOR_HALF_EDGE
    if len(starts) < 2:
        raise measure.MeasureError(f"{len(starts)} aggressor edges, two or more are needed")
    for period in starts[1:] - starts[:-1]:
        if abs(period - AGGRESSOR_PERIOD) > 1e-12:
            raise measure.MeasureError(f"an aggressor period of {period * 1e9:g} ns, not {AGGRESSOR_PERIOD * 1e9:g}")
    sae = measure.crossings(time, plot["v(xdut.sae)"], 0.5 * vdd, "rise")
    differences = [plot[f"v(xdut.xsense.x{column}.bl_in)"] - plot[f"v(xdut.xsense.x{column}.blb_in)"]
                   for column in range(COLUMNS)]

    records = []
    for index, edge in enumerate(edges):
        word, bit = WORDS[index % 2]
        sample = edge + DOUT_SAMPLE
        if sample > time[-1]:
            raise measure.MeasureError(f"the run ends before the dout sample of read {index} (word {word})")
        fire = measure.first_after(sae, edge, sample)
        if fire is None:
            raise measure.MeasureError(f"no sense enable after the read of word {word} at {edge * 1e9:.2f} ns")

        # Count wrong and unknown bits at the sample time
        errors = 0
        found = []
        for column in range(COLUMNS):
            level = float(measure.value_at(time, plot[f"v(dout{column})"], sample))
            if not (level > 0.7 * vdd if bit else level < 0.3 * vdd):
                errors += 1

            # Take the differential in the direction of the stored bit
            difference = float(measure.value_at(time, differences[column], fire))
            found.append((difference if bit else -difference, column))
        worst, column = measure.worst(found, "min")
        if index < READ_BACK:
            if errors:
                raise measure.MeasureError(f"the preset word {word} reads back with {errors} wrong bits at code 7")
            continue
        phase = (starts[0] - edge) % AGGRESSOR_PERIOD
        records.append((round(float(phase) * 1e9, 3), word, errors, worst, column))
    return records


def figures(records):
    """Errors over every read, and the smallest differential with the read that gave it."""
    errors = sum(record[2] for record in records)
    phase, word, _, worst, column = min(records, key=lambda record: record[3])
    return {"errors": (errors, f"bits read wrong or unknown in {len(records)} reads of the two far words"),
            "bl_diff_mv": (worst * 1e3, f"column {column}, word {word}, aggressor phase {phase:.1f} ns")}


def main(argv=None):
    try:
        folder, vdd = raw.run_inputs(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 2
    try:
        print(f"phase: reading {folder / RAW_NAME} at vdd = {vdd:g} V", flush=True)
        records = reads(raw.read(folder / RAW_NAME), vdd)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1

    # One line a read, for the sweep's plot
    with open(folder / READS_NAME, "w") as table:
        table.write("# phase_ns word errors diff_mv column\n")
        for phase, word, errors, worst, column in records:
            table.write(f"{phase:.3f} {word} {errors} {worst * 1e3:.2f} {column}\n")
    print(f"phase: wrote {len(records)} reads to {folder / READS_NAME}")
    for name, (value, where) in figures(records).items():
        print(f"phase: {name} from {where}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
