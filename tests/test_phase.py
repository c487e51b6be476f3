"""Far-word reads while the aggressor's phase walks against the clock"""

import numpy as np
import pytest

from seisense import measure, phase, raw

VDD = 1.8
# Two pairs of reads: word 14 at 41 and 51.1 ns, word 15 at 46 and 56.1 ns
EDGES = (41e-9, 46e-9, 51.1e-9, 56.1e-9)
# The aggressor's copy starts its rising edges at 3 ns and every 20.5 ns after
AGGRESSOR_START = 3e-9
# sae crosses 50% halfway up its 50 ps edge, 0.8 ns after the clock
SENSE = 0.825e-9


def _ramp(time, start, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1)


def _aggressor(time, period=20.5e-9, width=10.25e-9):
    """Three aggressor pulses with 1 ns edges, the first rising at AGGRESSOR_START."""
    return sum(np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - start - width) / 1e-9, 0, 1)
               for start in AGGRESSOR_START + period * np.arange(3))


def _plot(diffs, douts=None, end=61.2e-9):
    """diffs[read][column] is the differential at sae of each read; douts[read] the level that each dout takes."""
    douts = douts or [VDD, 0.0, VDD, 0.0]
    time = np.linspace(0, end, int(end / 1e-12) + 1)
    vectors = {"time": time}
    vectors["v(clk)"] = VDD * sum(_ramp(time, edge) - _ramp(time, edge + 3e-9) for edge in EDGES)
    vectors["v(aggressor)"] = _aggressor(time)
    vectors["v(xdut.sae)"] = VDD * sum(_ramp(time, edge + 0.8e-9) - _ramp(time, edge + 1.5e-9) for edge in EDGES)
    for column in range(16):
        bl = np.full_like(time, VDD)
        blb = np.full_like(time, VDD)
        dout = np.zeros_like(time)
        for read, edge in enumerate(EDGES):
            during = (time > edge + 0.4e-9) & (time < edge + 3e-9)
            falling = VDD - diffs[read][column] / (SENSE - 0.4e-9) * (time[during] - edge - 0.4e-9)
            if read % 2 == 0:
                blb[during] = falling
            else:
                bl[during] = falling
            dout[time > edge + 1.5e-9] = douts[read]
        vectors[f"v(xdut.bl{column})"] = np.maximum(bl, 0)
        vectors[f"v(xdut.blb{column})"] = np.maximum(blb, 0)
        vectors[f"v(dout{column})"] = dout
    return raw.Plot("synthetic", "Transient Analysis", vectors)


def _even(value=0.2):
    return [[value] * 16 for _ in EDGES]


def test_clean_reads_give_their_phase_and_differential():
    records = phase.reads(_plot(_even()), VDD)
    assert [record[1] for record in records] == [14, 15, 14, 15]
    assert [record[2] for record in records] == [0, 0, 0, 0]
    # (3 - 41) mod 20.5 = 3.0 ns and (3 - 46) mod 20.5 = 18.5 ns, then 10.1 ns less each, all less the
    # 25 ps from the start of each clock edge to its 50% point
    assert [record[0] for record in records] == pytest.approx([2.975, 18.475, 13.375, 8.375], abs=0.002)
    found = phase.figures(records)
    assert found["errors"][0] == 0
    assert found["bl_diff_mv"][0] == pytest.approx(200, rel=0.005)


@pytest.mark.parametrize("read, column", [(0, 0), (1, 15), (2, 7), (3, 3)])
def test_the_weakest_read_is_found_in_both_directions(read, column):
    diffs = _even()
    diffs[read][column] = 0.07
    found = phase.figures(phase.reads(_plot(diffs), VDD))
    assert found["bl_diff_mv"][0] == pytest.approx(70, rel=0.005)
    assert f"column {column}, word {14 + read % 2}" in found["bl_diff_mv"][1]


def test_wrong_and_unknown_bits_are_errors():
    records = phase.reads(_plot(_even(), douts=[VDD, 0.0, 0.0, 0.5 * VDD]), VDD)
    assert [record[2] for record in records] == [0, 0, 16, 16]
    assert phase.figures(records)["errors"][0] == 32


def test_missing_sense_enable_fails():
    plot = _plot(_even())
    plot.vectors["v(xdut.sae)"] = np.zeros_like(plot.scale)
    with pytest.raises(measure.MeasureError, match="no sense enable"):
        phase.reads(plot, VDD)


def test_a_run_that_ends_before_the_last_sample_fails():
    with pytest.raises(measure.MeasureError, match="run ends before"):
        phase.reads(_plot(_even(), end=60.5e-9), VDD)


def test_a_wrong_aggressor_period_fails():
    plot = _plot(_even())
    plot.vectors["v(aggressor)"] = _aggressor(plot.scale, period=20e-9, width=10e-9)
    with pytest.raises(measure.MeasureError, match="aggressor period"):
        phase.reads(plot, VDD)


def test_missing_raw_file_fails(tmp_path, capsys):
    assert phase.main([str(tmp_path), "1.8"]) == 1
    assert "phase.raw" in capsys.readouterr().err
