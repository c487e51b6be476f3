"""Macro bench figures"""

import numpy as np
import pytest

from seisense import macro, measure, raw

VDD = 1.8
PERIOD = 20e-9


def _pulse(time, starts, width, edge=50e-12):
    """A 0 to vdd pulse train with linear edges."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / edge, 0, 1) * np.clip((start + width - time) / edge + 1, 0, 1))
    return VDD * wave


def _plot(diff_by_column, dout_delay=1.5e-9, current=80e-6, cycles=6):
    """Three scored all-ones reads, each bit line pair falling to its given differential at sae."""
    time = np.linspace(0, cycles * PERIOD, cycles * 4000 + 1)
    edges = [PERIOD * (cycle + 0.5) for cycle in range(cycles)]
    scored = edges[1:4]
    vectors = {"time": time, "v(clk)": _pulse(time, edges, PERIOD / 2)}
    vectors["v(mark_score)"] = _pulse(time, [edge - 5e-9 for edge in scored], PERIOD)
    vectors["v(mark_ones)"] = vectors["v(mark_score)"].copy()
    vectors["v(mark_idd)"] = _pulse(time, [edge - 5e-9 for edge in edges[1:5]], PERIOD)
    sae_times = [edge + 0.8e-9 for edge in edges]
    vectors["v(xdut.sae)"] = _pulse(time, sae_times, 0.5e-9, 10e-12)
    for column, difference in enumerate(diff_by_column):
        slope = difference / 0.4e-9
        blb = np.full_like(time, VDD)
        for edge in edges:
            inside = (time > edge + 0.4e-9) & (time < edge + 10e-9)
            blb[inside] = VDD - slope * (time[inside] - edge - 0.4e-9)
        vectors[f"v(xdut.bl{column})"] = np.full_like(time, VDD)
        vectors[f"v(xdut.blb{column})"] = np.maximum(blb, 0)
        level = np.zeros_like(time)
        for index, edge in enumerate(edges):
            level[time >= edge + dout_delay + column * 10e-12] = VDD * (index % 2)
        vectors[f"v(dout{column})"] = level
    vectors["i(vmacro)"] = np.full_like(time, -current)
    return raw.Plot("synthetic", "Transient Analysis", vectors)


def test_differential_at_sae_is_measured():
    found = macro.figures(_plot([0.2] * 16), VDD)
    assert found["bl_diff_mv"][0] == pytest.approx(200, rel=0.02)
    assert found["scored_reads"][0] == 3


def test_weakest_column_is_picked_in_either_order():
    spread = [0.2] * 16
    spread[3], spread[12] = 0.09, 0.3
    assert macro.figures(_plot(spread), VDD)["bl_diff_mv"][0] == pytest.approx(90, rel=0.02)
    assert "column 3" in macro.figures(_plot(spread), VDD)["bl_diff_mv"][1]
    spread[3], spread[12] = 0.3, 0.09
    assert macro.figures(_plot(spread), VDD)["bl_diff_mv"][0] == pytest.approx(90, rel=0.02)
    assert "column 12" in macro.figures(_plot(spread), VDD)["bl_diff_mv"][1]


def test_access_time_is_the_slowest_bit():
    found = macro.figures(_plot([0.2] * 16, dout_delay=1.5e-9), VDD)
    # The clock crosses 50% 25 ps into its 50 ps edge, and dout15 switches 150 ps after dout0
    assert found["access_ns"][0] == pytest.approx(1.65 - 0.025, abs=0.003)
    assert "dout15" in found["access_ns"][1]


def test_read_current_is_the_supply_mean():
    found = macro.figures(_plot([0.2] * 16, current=80e-6), VDD)
    assert found["idd_ma"][0] == pytest.approx(0.08, rel=1e-6)


def test_missing_sense_enable_fails():
    plot = _plot([0.2] * 16)
    plot.vectors["v(xdut.sae)"] = np.zeros_like(plot.scale)
    with pytest.raises(measure.MeasureError, match="no sense enable"):
        macro.figures(plot, VDD)


def test_missing_raw_file_fails(tmp_path, capsys):
    assert macro.main([str(tmp_path), "1.8"]) == 1
    assert "no such raw file" in capsys.readouterr().err
