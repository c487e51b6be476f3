"""Far-word reads at one fixed aggressor phase"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

COLUMNS = 16
RAW_NAME = "phase.raw"
# Every dout starts low, so the first read must turn each one over
SCORED = ((0, 1, "word 14, all ones"), (1, 0, "word 15, all zeros"))
DOUT_SAMPLE = 6.5e-9


def figures(plot, vdd):
    """Errors and the smallest differential at sae, each column in the direction of its data."""
    time = plot.scale
    edges = measure.crossings(time, plot["v(clk)"], 0.5 * vdd, "rise")
    if len(edges) < 2:
        raise measure.MeasureError(f"{len(edges)} clock edges, two are needed")
    sae = measure.crossings(time, plot["v(xdut.sae)"], 0.5 * vdd, "rise")

    errors = 0
    found = []
    for index, bit, label in SCORED:
        edge = edges[index]
        fire = measure.first_after(sae, edge, edge + DOUT_SAMPLE)
        if fire is None:
            raise measure.MeasureError(f"no sense enable after the read of {label}")

        # Count wrong and unknown bits at the sample time
        for column in range(COLUMNS):
            level = float(measure.value_at(time, plot[f"v(dout{column})"], edge + DOUT_SAMPLE))
            if not (level > 0.7 * vdd if bit else level < 0.3 * vdd):
                errors += 1

            # Take the differential in the direction of the stored bit
            difference = measure.value_at(time, plot[f"v(xdut.bl{column})"] - plot[f"v(xdut.blb{column})"], fire)
            found.append((float(difference) if bit else -float(difference), f"column {column}, {label}"))

    worst, where = measure.worst(found, "min")
    return {"errors": (errors, "bits of the two far words read wrong or unknown"),
            "bl_diff_mv": (worst * 1e3, where)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 2 else float(argv[1])
    except (KeyError, ValueError) as error:
        print(f"phase: no supply voltage given ({error})", file=sys.stderr)
        return 2
    try:
        print(f"phase: reading {folder / RAW_NAME} at vdd = {vdd:g} V", flush=True)
        found = figures(raw.read(folder / RAW_NAME), vdd)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    for name, (value, where) in found.items():
        print(f"phase: {name} from {where}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
