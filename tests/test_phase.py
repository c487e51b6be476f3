"""Far-word reads while the aggressor's phase walks against the clock"""

import numpy as np
import pytest

from seisense import measure, phase, raw

VDD = 1.8
# The read-back pair at 30.9 and 35.9 ns, then two pairs of the walk: word 14 at 41 and 51.1 ns, word 15
# at 46 and 56.1 ns
EDGES = (30.9e-9, 35.9e-9, 41e-9, 46e-9, 51.1e-9, 56.1e-9)
# The aggressor's copy starts its rising edges at 3 ns and every 20.5 ns after
AGGRESSOR_START = 3e-9
# sae crosses 50% halfway up its 50 ps edge, 0.8 ns after the clock, and the isolated inputs stop
# following the lines at 0.7 ns, so the lines at sae have split by 0.425 / 0.3 of what the inputs hold
SENSE = 0.825e-9
CAPTURE = 0.7e-9


def _ramp(time, start, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1)


def _aggressor(time, period=20.5e-9, width=10.25e-9):
    """Three aggressor pulses with 1 ns edges, the first rising at AGGRESSOR_START."""
    return sum(np.clip((time - start) / 1e-9, 0, 1) - np.clip((time - start - width) / 1e-9, 0, 1)
               for start in AGGRESSOR_START + period * np.arange(3))


def _plot(diffs, douts=None, end=61.2e-9):
    """diffs[read][column] is the differential that each read's isolated inputs hold at sae; douts[read] the level
    that each dout takes. Both lists start with the read-back pair."""
    douts = douts or [VDD, 0.0] * 3
    time = np.linspace(0, end, int(end / 1e-12) + 1)
    vectors = {"time": time}
    vectors["v(clk)"] = VDD * sum(_ramp(time, edge) - _ramp(time, edge + 3e-9) for edge in EDGES)
    vectors["v(aggressor)"] = _aggressor(time)
    vectors["v(xdut.sae)"] = VDD * sum(_ramp(time, edge + 0.8e-9) - _ramp(time, edge + 1.5e-9) for edge in EDGES)
    for column in range(16):
        lines = {"bl": np.full_like(time, VDD), "blb": np.full_like(time, VDD)}
        inputs = {"bl": np.full_like(time, VDD), "blb": np.full_like(time, VDD)}
        dout = np.zeros_like(time)
        for read, edge in enumerate(EDGES):
            during = (time > edge + 0.4e-9) & (time < edge + 3e-9)
            slope = diffs[read][column] / (CAPTURE - 0.4e-9)
            falling = "blb" if read % 2 == 0 else "bl"
            lines[falling][during] = VDD - slope * (time[during] - edge - 0.4e-9)
            inputs[falling][during] = VDD - slope * np.minimum(time[during] - edge - 0.4e-9, CAPTURE - 0.4e-9)
            dout[time > edge + 1.5e-9] = douts[read]
        for name in ("bl", "blb"):
            vectors[f"v(xdut.{name}{column})"] = np.maximum(lines[name], 0)
            vectors[f"v(xdut.xsense.x{column}.{name}_in)"] = inputs[name]
        vectors[f"v(dout{column})"] = dout
    return raw.Plot("synthetic", "Transient Analysis", vectors)


def _even(value=0.2):
    return [[value] * 16 for _ in EDGES]


def test_clean_reads_give_their_phase_and_differential():
    records = phase.reads(_plot(_even()), VDD)
    assert [record[1] for record in records] == [14, 15, 14, 15]
    assert [record[2] for record in records] == [0, 0, 0, 0]
    # The read-back pair gives no record
    # (3 - 41) mod 20.5 = 3.0 ns and (3 - 46) mod 20.5 = 18.5 ns, then 10.1 ns less each, all less the
    # 25 ps from the start of each clock edge to its 50% point
    assert [record[0] for record in records] == pytest.approx([2.975, 18.475, 13.375, 8.375], abs=0.002)
    found = phase.figures(records)
    assert found["errors"][0] == 0
    assert found["bl_diff_mv"][0] == pytest.approx(200, rel=0.005)


@pytest.mark.parametrize("read, column", [(0, 0), (1, 15), (2, 7), (3, 3)])
def test_the_weakest_read_is_found_in_both_directions(read, column):
    diffs = _even()
    diffs[read + 2][column] = 0.07
    found = phase.figures(phase.reads(_plot(diffs), VDD))
    assert found["bl_diff_mv"][0] == pytest.approx(70, rel=0.005)
    assert f"column {column}, word {14 + read % 2}" in found["bl_diff_mv"][1]


def test_wrong_and_unknown_bits_are_errors():
    records = phase.reads(_plot(_even(), douts=[VDD, 0.0, VDD, 0.0, 0.0, 0.5 * VDD]), VDD)
    assert [record[2] for record in records] == [0, 0, 16, 16]
    assert phase.figures(records)["errors"][0] == 32


def test_a_preset_that_reads_back_wrong_fails():
    with pytest.raises(measure.MeasureError, match="reads back"):
        phase.reads(_plot(_even(), douts=[0.0, 0.0, VDD, 0.0, VDD, 0.0]), VDD)


def test_missing_isolated_input_fails():
    plot = _plot(_even())
    del plot.vectors["v(xdut.xsense.x3.blb_in)"]
    with pytest.raises(raw.RawError, match="no vector"):
        phase.reads(plot, VDD)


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
