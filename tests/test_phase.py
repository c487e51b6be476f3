"""Far-word reads at a fixed aggressor phase"""

import numpy as np
import pytest

from seisense import measure, phase, raw

VDD = 1.8
EDGES = (20e-9, 40e-9)
# sae crosses 50% halfway up its 50 ps edge, 0.8 ns after the clock
SENSE = 0.825e-9


def _ramp(time, start, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1)


def _plot(ones_diff, zeros_diff, dout_ones=VDD, dout_zeros=0.0):
    """Word 14 read at 20 ns and word 15 at 40 ns, each column's low line falling to its differential at sae."""
    time = np.linspace(0, 47e-9, 47001)
    vectors = {"time": time}
    vectors["v(clk)"] = VDD * (_ramp(time, EDGES[0]) - _ramp(time, 30e-9) + _ramp(time, EDGES[1]))
    vectors["v(xdut.sae)"] = VDD * sum(_ramp(time, edge + 0.8e-9) - _ramp(time, edge + 1.5e-9) for edge in EDGES)
    for column in range(16):
        bl = np.full_like(time, VDD)
        blb = np.full_like(time, VDD)
        first = (time > EDGES[0] + 0.4e-9) & (time < 30e-9)
        second = time > EDGES[1] + 0.4e-9
        blb[first] = VDD - ones_diff[column] / (SENSE - 0.4e-9) * (time[first] - EDGES[0] - 0.4e-9)
        bl[second] = VDD - zeros_diff[column] / (SENSE - 0.4e-9) * (time[second] - EDGES[1] - 0.4e-9)
        vectors[f"v(xdut.bl{column})"] = np.maximum(bl, 0)
        vectors[f"v(xdut.blb{column})"] = np.maximum(blb, 0)
        dout = np.zeros_like(time)
        dout[(time > EDGES[0] + 1.5e-9) & (time < EDGES[1] + 1.5e-9)] = dout_ones
        dout[time >= EDGES[1] + 1.5e-9] = dout_zeros
        vectors[f"v(dout{column})"] = dout
    return raw.Plot("synthetic", "Transient Analysis", vectors)


def test_differential_of_a_clean_read():
    found = phase.figures(_plot([0.2] * 16, [0.25] * 16), VDD)
    assert found["errors"][0] == 0
    assert found["bl_diff_mv"][0] == pytest.approx(200, rel=0.005)


@pytest.mark.parametrize("column", [0, 15])
def test_weak_one_and_weak_zero_are_each_found(column):
    ones, zeros = [0.2] * 16, [0.2] * 16
    ones[column] = 0.07
    found = phase.figures(_plot(ones, zeros), VDD)
    assert found["bl_diff_mv"][0] == pytest.approx(70, rel=0.005)
    assert f"column {column}, word 14" in found["bl_diff_mv"][1]
    ones[column], zeros[15 - column] = 0.2, 0.09
    found = phase.figures(_plot(ones, zeros), VDD)
    assert found["bl_diff_mv"][0] == pytest.approx(90, rel=0.005)
    assert f"column {15 - column}, word 15" in found["bl_diff_mv"][1]


def test_wrong_and_unknown_bits_are_errors():
    assert phase.figures(_plot([0.2] * 16, [0.2] * 16, dout_ones=0.0), VDD)["errors"][0] == 16
    assert phase.figures(_plot([0.2] * 16, [0.2] * 16, dout_zeros=0.5 * VDD), VDD)["errors"][0] == 16


def test_missing_sense_enable_fails():
    plot = _plot([0.2] * 16, [0.2] * 16)
    plot.vectors["v(xdut.sae)"] = np.zeros_like(plot.scale)
    with pytest.raises(measure.MeasureError, match="no sense enable"):
        phase.figures(plot, VDD)


def test_missing_raw_file_fails(tmp_path, capsys):
    assert phase.main([str(tmp_path), "1.8"]) == 1
    assert "phase.raw" in capsys.readouterr().err
