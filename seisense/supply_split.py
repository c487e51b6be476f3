"""Supply current of back-to-back reads by block"""

import sys

import numpy as np

from . import measure, raw

RATED_PERIOD = 20e-9

# Data of the words read at 50 MHz, in order
WINDOW = (0xFFFF, 0x0000, 0xFFFF, 0x0000)

BLOCKS = {
    "core": "i(vcore)",
    "sense": "i(vsense)",
    "decoder": "i(vdecoder)",
    "control": "i(vcontrol)",
    "delay": "i(vdelay)",
}

# Branch currents sum to the supply's at every point, so any gap is a block fed from elsewhere
SUM_TOLERANCE = 1e-3


def read_window(plot, vdd):
    """The rising clock edges that bound the 50 MHz reads, checked against their count and data."""
    time = plot.scale
    edges = measure.crossings(time, plot["v(clk)"], 0.5 * vdd, "rise")
    rated = np.abs(np.diff(edges) - RATED_PERIOD) <= 0.005 * RATED_PERIOD
    if not rated.any():
        raise measure.MeasureError("no clock cycle of 20 ns")
    first = int(np.argmax(rated))
    count = int(np.argmin(np.append(rated[first:], False)))
    if count != len(WINDOW):
        raise measure.MeasureError(f"{count} reads at 50 MHz, not {len(WINDOW)}")
    bounds = edges[first:first + count + 1]

    # Check each read's data on dout just before the next edge
    for index, data in enumerate(WINDOW):
        when = bounds[index + 1] - 0.1e-9
        for column in range(16):
            level = measure.value_at(time, plot[f"v(dout{column})"], when)
            expected = (data >> column) & 1
            if not (level > 0.7 * vdd if expected else level < 0.3 * vdd):
                raise measure.MeasureError(f"read {index} of the window gives dout{column} = {level:.3f} V, "
                                           f"not {expected}")
    return bounds


def split(plot, vdd):
    """Mean current and charge a cycle of each block and of the supply, with the window's bounds."""
    bounds = read_window(plot, vdd)
    start, stop = bounds[0], bounds[-1]
    cycles = len(bounds) - 1
    found = {}
    for name, vector in BLOCKS.items():
        found[name] = measure.average(plot.scale, plot[vector], start, stop)

    # Source current flows into the positive node, so the supply delivers its negative
    total = -measure.average(plot.scale, plot["i(vmacro)"], start, stop)
    blocks = sum(found.values())
    if abs(blocks - total) > SUM_TOLERANCE * abs(total):
        raise measure.MeasureError(f"the blocks draw {blocks * 1e6:.3f} uA, the supply delivers {total * 1e6:.3f} uA")
    found["total"] = total
    per_cycle = (stop - start) / cycles
    return {name: (current, current * per_cycle) for name, current in found.items()}, bounds


def main(argv=None):
    try:
        folder, vdd = raw.run_inputs(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(f"supply_split: {error}", file=sys.stderr)
        return 2
    try:
        print(f"supply_split: reading {folder / 'supply_split.raw'} at vdd = {vdd:g} V", flush=True)
        found, bounds = split(raw.read(folder / "supply_split.raw"), vdd)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"supply_split: {error}", file=sys.stderr)
        return 1
    print(f"supply_split: {len(bounds) - 1} reads from {bounds[0] * 1e9:.2f} to {bounds[-1] * 1e9:.2f} ns, "
          f"every dout as written")
    for name, (current, charge) in found.items():
        print(f"{name}_ua = {current * 1e6:.6g}")
        print(f"{name}_pc = {charge * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
