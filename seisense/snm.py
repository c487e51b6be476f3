"""Bitcell read static noise margin"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from seisense import raw

RAW_NAME = "snm.raw"
CURVES = ("q_forward", "qb_forward", "q_reverse", "qb_reverse")


def _rotate(q, qb):
    q, qb = np.asarray(q, dtype=float), np.asarray(qb, dtype=float)
    if q.shape != qb.shape or q.ndim != 1 or q.size < 2:
        raise ValueError("each curve needs two vectors of equal length, at least two points")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise ValueError("curve values that are not finite")
    across = (q - qb) / math.sqrt(2)
    along = (q + qb) / math.sqrt(2)
    if across[-1] < across[0]:
        across, along = across[::-1], along[::-1]
    if np.any(np.diff(across) <= 0):
        raise ValueError("a curve folds back on itself, so it is no inverter transfer curve")
    return across, along


def lobe_squares(forward_q, forward_qb, reverse_q, reverse_qb):
    """Sides of the largest squares in the lobe where q is low and in the lobe where q is high.

    The forward curve is qb against a forced q, the reverse curve q against a forced qb.
    """
    across_forward, along_forward = _rotate(forward_q, forward_qb)
    across_reverse, along_reverse = _rotate(reverse_q, reverse_qb)

    # Sample both curves on every knot of either
    low = max(across_forward[0], across_reverse[0])
    high = min(across_forward[-1], across_reverse[-1])
    if low >= high:
        raise ValueError("the two curves do not overlap")
    across = np.unique(np.concatenate((across_forward, across_reverse)))
    across = across[(across >= low) & (across <= high)]

    # A square's diagonal runs parallel to q = qb, so its side is the gap over sqrt(2)
    gap = np.interp(across, across_forward, along_forward) - np.interp(across, across_reverse, along_reverse)
    q_low = max(float(gap.max()), 0.0) / math.sqrt(2)
    q_high = max(float(-gap.min()), 0.0) / math.sqrt(2)
    return q_low, q_high


def read_snm(forward_q, forward_qb, reverse_q, reverse_qb):
    """The smaller lobe's square, in the units of the curves."""
    return min(lobe_squares(forward_q, forward_qb, reverse_q, reverse_qb))


def _vector(plot, name):
    for key in (name, f"v({name})"):
        if key in plot.vectors:
            return plot.vectors[key]
    raise raw.RawError(f"no vector {name} in the raw file")


def load(path):
    """The four butterfly vectors of a raw file written by the bitcell_snm bench."""
    plot = raw.read(path)
    return [_vector(plot, name) for name in CURVES]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / RAW_NAME
    else:
        print("snm: SIGNOFF_DIR is not set and no raw file was given", file=sys.stderr)
        return 2

    # Read and check the butterfly
    print(f"snm: reading {path}")
    try:
        curves = load(path)
        q_low, q_high = lobe_squares(*curves)
    except (raw.RawError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    # Report both lobes and the smaller
    print(f"snm: {curves[0].size} and {curves[2].size} points, "
          f"lobe squares {q_low * 1e3:.1f} mV (q low) and {q_high * 1e3:.1f} mV (q high)")
    print(f"read_snm_mv = {min(q_low, q_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
