"""Shortest schedule of the macro bench's walk, whose list walk_units in benches/cosim/macro_cosim.sv
is this script's output.

The walk reads word 14 and word 15 alternately, 42 reads. In units of 0.5 ns the aggressor's period is
41 units. Word 14 lands on the even phases 0 to 40 and word 15 on the odd phases and on 40 or 0, so
each word steps by 1 ns and the two words together by 0.5 ns. Each period between reads is 10 to 14 units (5.0 to
7.0 ns), because a read needs its 3 ns high half and the 2 ns precharge. A depth-first search tries the
shortest periods first and keeps the shortest whole walk.

    python3 scripts/walk_schedule.py
"""

import sys

PERIOD_UNITS = 41
READS = 42
SHORTEST = 10
LONGEST = 14


def search():
    word14 = set(range(0, PERIOD_UNITS, 2))
    word15 = set(range(1, PERIOD_UNITS, 2))
    best = [None]

    def step(periods, phase, seen14, seen15, total):
        depth = len(periods)
        if best[0] is not None and total + (READS - 1 - depth) * SHORTEST >= best[0][0]:
            return
        if depth == READS - 1:
            best[0] = (total, list(periods))
            return
        read = depth + 1
        target, seen = (word14, seen14) if read % 2 == 0 else (word15, seen15)
        # The odd phases leave word 15 a 1.5 ns step across phase 0, so its last read goes into that step,
        # onto a phase that word 14 also reads
        if read == READS - 1:
            target = {PERIOD_UNITS - 1, 0}
        for units in range(SHORTEST, LONGEST + 1):
            landing = (phase + units) % PERIOD_UNITS
            if landing not in target or landing in seen:
                continue
            seen.add(landing)
            periods.append(units)
            step(periods, landing, seen14, seen15, total + units)
            periods.pop()
            seen.discard(landing)

    sys.setrecursionlimit(10 * READS)
    step([], 0, {0}, set(), 0)
    return best[0]


def main():
    found = search()
    if found is None:
        print("walk_schedule: no schedule found", file=sys.stderr)
        return 1
    total, periods = found
    print(f"# walk of {READS} reads, {total * 0.5:g} ns")
    print(", ".join(str(units) for units in periods))
    return 0


if __name__ == "__main__":
    sys.exit(main())
