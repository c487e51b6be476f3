"""Supply current of back-to-back reads by block"""

import numpy as np
import pytest

from seisense import measure, raw, supply_split

VDD = 1.8
# One 5 ns read, then the four 50 MHz reads of the window and the edge that ends it
EDGES = (10e-9, 15e-9, 35e-9, 55e-9, 75e-9, 95e-9)
CURRENTS = {"core": 31e-6, "sense": 75e-6, "decoder": 9e-6, "control": 62e-6, "delay": 7e-6}


def _ramp(time, start, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1)


def _plot(currents=CURRENTS, supply=None, wrong=None, edges=EDGES):
    """Blocks drawing constant currents, and each read's data on dout after its edge; wrong gives (read, column)."""
    time = np.linspace(0, edges[-1] + 5e-9, 20001)
    vectors = {"time": time, "v(clk)": VDD * sum(_ramp(time, edge) - _ramp(time, edge + 2.5e-9) for edge in edges)}
    for name, vector in supply_split.BLOCKS.items():
        vectors[vector] = np.full_like(time, currents[name])
    total = sum(currents.values()) if supply is None else supply
    vectors["i(vmacro)"] = np.full_like(time, -total)
    data = (0x5555,) + supply_split.WINDOW
    for column in range(16):
        dout = np.zeros_like(time)
        for read, edge in enumerate(edges[:-1]):
            level = (data[read] >> column) & 1
            if wrong == (read - 1, column):
                level ^= 1
            dout[time > edge + 1.5e-9] = VDD * level
        vectors[f"v(dout{column})"] = dout
    return raw.Plot("synthetic", "Transient Analysis", vectors)


def test_each_block_and_its_charge_a_cycle():
    found, bounds = supply_split.split(_plot(), VDD)
    assert bounds[0] == pytest.approx(EDGES[1] + 25e-12, abs=1e-12)
    assert bounds[-1] == pytest.approx(EDGES[-1] + 25e-12, abs=1e-12)
    for name, current in CURRENTS.items():
        assert found[name][0] == pytest.approx(current, rel=1e-6)
        assert found[name][1] == pytest.approx(current * 20e-9, rel=1e-6)
    assert found["total"][0] == pytest.approx(sum(CURRENTS.values()), rel=1e-6)


def test_a_block_fed_from_elsewhere_fails():
    with pytest.raises(measure.MeasureError, match="blocks draw"):
        supply_split.split(_plot(supply=sum(CURRENTS.values()) + 10e-6), VDD)


def test_a_wrong_read_fails():
    with pytest.raises(measure.MeasureError, match="read 2 of the window gives dout9"):
        supply_split.split(_plot(wrong=(2, 9)), VDD)


def test_a_short_window_fails():
    with pytest.raises(measure.MeasureError, match="3 reads at 50 MHz"):
        supply_split.split(_plot(edges=EDGES[:-1]), VDD)


def test_missing_block_and_raw_file_fail(tmp_path, capsys):
    plot = _plot()
    del plot.vectors["i(vdelay)"]
    with pytest.raises(raw.RawError, match="no vector"):
        supply_split.split(plot, VDD)
    assert supply_split.main([str(tmp_path), "1.8"]) == 1
    assert "supply_split.raw" in capsys.readouterr().err
