"""Macro bench figures"""

import numpy as np
import pytest

from seisense import macro, measure, raw

VDD = 1.8
PERIOD = 20e-9
CYCLES = 6

# Scored reads in cycles 1 to 3: word, data and pattern
READS = [(0, 0xFFFF, "readback"), (1, 0x0000, "readback"), (14, 0xAAAA, "checkerboard")]

# sae rises through 50% this long after each clock edge starts
SAE_DELAY = 0.8e-9 + 5e-12


def _pulse(time, starts, width, edge=50e-12):
    """A 0 to vdd pulse train with linear edges, crossing 50% at start + edge/2 and start + width + edge/2."""
    wave = np.zeros_like(time)
    for start in starts:
        wave = np.maximum(wave, np.clip((time - start) / edge, 0, 1) * np.clip((start + width - time) / edge + 1, 0, 1))
    return VDD * wave


def _dip(time, center, level, half_width=0.1e-9):
    """VDD with a dip down to level, flat over the middle half of its width."""
    depth = (VDD - level) * np.clip(2 - 2 * np.abs(time - center) / half_width, 0, 1)
    return VDD - depth


def _plot(reads=READS, weak=None, dout_delay=1.5e-9, current=80e-6, wl_after=None, high_dips=None,
          periods=None, leads=None, lead=0.0, lifts=None):
    """Six clock cycles with a scored read in cycles 1 to 3, each column's lines reaching 200 mV at sae unless
    weak gives (read, column): differential. The isolated inputs stop following the lines lead before sae, or
    as long before it as leads gives for (read, column). wl_after gives (read: time from sae to the wordline
    falling), and high_dips gives (read, column): lowest level of the high line while the wordline is high.
    lifts gives (read, column, "bl" or "blb"): a level above vdd that the input holds from 1 to 2 ns after sae."""
    weak = weak or {}
    wl_after = wl_after or {}
    high_dips = high_dips or {}
    leads = leads or {}
    lifts = lifts or {}
    periods = periods or [PERIOD] * CYCLES
    edges = [PERIOD / 2 + sum(periods[:cycle]) for cycle in range(CYCLES)]
    time = np.linspace(0, edges[-1] + PERIOD, CYCLES * 8000 + 1)
    scored = edges[1:1 + len(reads)]
    vectors = {"time": time, "v(clk)": _pulse(time, edges, PERIOD / 2)}
    vectors["v(mark_score)"] = _pulse(time, [edge - 5e-9 for edge in scored], PERIOD)
    vectors["v(mark_idd)"] = _pulse(time, [edge - 5e-9 for edge in edges[1:5]], PERIOD)
    vectors["v(xdut.sae)"] = _pulse(time, [edge + 0.8e-9 for edge in edges], 0.5e-9, 10e-12)

    # Wordlines rise 0.4 ns after the edge and fall 0.3 ns after sae unless told otherwise
    for word in range(16):
        vectors[f"v(xdut.wl{word})"] = np.zeros_like(time)
    for index, (word, _, _) in enumerate(reads):
        start = scored[index] + 0.4e-9
        fall = scored[index] + SAE_DELAY + wl_after.get(index, 0.3e-9)
        vectors[f"v(xdut.wl{word})"] += _pulse(time, [start], fall - start - 10e-12, 20e-12)

    # The low line falls from 0.4 ns before sae to its differential at sae and on to ground. The high line
    # dips to 0.9 V 0.5 ns after the wordline has fallen, as kickback would, which no measure may see.
    # Each isolated input follows its line until iso, then holds. From sae on, the latch pulls both inputs
    # down by 2.5 mV/ps and the low one by 3 mV/ps more, so a measure taken after sae's 50% point is off.
    for column in range(16):
        lines = {"bl": np.full_like(time, VDD), "blb": np.full_like(time, VDD)}
        inputs = {"bl": np.full_like(time, VDD), "blb": np.full_like(time, VDD)}
        for index, (word, data, _) in enumerate(reads):
            fire = scored[index] + SAE_DELAY
            slope = weak.get((index, column), 0.2) / 0.4e-9
            low = np.clip(VDD - slope * (time - fire + 0.4e-9), 0, VDD)
            high = _dip(time, fire + wl_after.get(index, 0.3e-9) + 0.5e-9, 0.9)
            if (index, column) in high_dips:
                high = np.minimum(high, _dip(time, scored[index] + 0.6e-9, high_dips[index, column], 0.05e-9))
            isolated = np.minimum(time, fire - leads.get((index, column), lead))
            # Start the pull on the first sample after sae, so that interpolating at sae sees none of it
            pull = time[np.searchsorted(time, fire)]
            common = np.clip((time - pull) * 2.5e9, 0, 0.5)
            kick = np.clip((time - pull) * 3e9, 0, 0.3)
            window = (time > scored[index]) & (time < scored[index] + 10e-9)
            high_name, low_name = ("bl", "blb") if (data >> column) & 1 else ("blb", "bl")
            lines[high_name][window] = high[window]
            lines[low_name][window] = low[window]
            inputs[high_name][window] = (np.interp(isolated, time, high) - common)[window]
            inputs[low_name][window] = (np.interp(isolated, time, low) - common - kick)[window]
            for name in ("bl", "blb"):
                if (index, column, name) in lifts:
                    inputs[name][(time >= fire + 1e-9) & (time < fire + 2e-9)] = VDD + lifts[index, column, name]
        for name in ("bl", "blb"):
            vectors[f"v(xdut.{name}{column})"] = lines[name]
            vectors[f"v(xdut.xsense.x{column}.{name}_in)"] = inputs[name]

        level = np.zeros_like(time)
        for index, edge in enumerate(edges):
            level[time >= edge + dout_delay + column * 10e-12] = VDD * (index % 2)
        vectors[f"v(dout{column})"] = level
    vectors["i(vmacro)"] = np.full_like(time, -current)
    return raw.Plot("synthetic", "Transient Analysis", vectors)


def _expected(plot, reads=READS):
    """The host's list for the plot: each scored edge as the host sees it, up to one 100 ps tick late."""
    edges, marks = macro.edges_and_marks(plot, VDD)
    scored = edges[marks["mark_score"]]
    return [(edge - 60e-12, word, data, pattern) for edge, (word, data, pattern) in zip(scored, reads)]


def _figures(plot, reads=READS):
    return macro.figures(plot, VDD, _expected(plot, reads))


def test_differential_at_sae_is_measured():
    print("macro: 200 mV on every column")
    found = _figures(_plot())
    assert found["bl_diff_mv"][0] == pytest.approx(200, abs=1)
    assert found["scored_reads"][0] == 3


def test_differential_follows_the_stored_data():
    print("macro: all-zeros read, where bl - blb is negative")
    reads = [(1, 0x0000, "readback")]
    found = _figures(_plot(reads), reads)
    assert found["bl_diff_mv"][0] == pytest.approx(200, abs=1)


# A weak column on a stored 1 and on a stored 0, in the first read and in the last
@pytest.mark.parametrize("read, column, stored", [(0, 0, 1), (2, 15, 1), (1, 0, 0), (2, 14, 0)])
def test_weakest_column_is_picked_in_either_order(read, column, stored):
    print(f"macro: 90 mV on column {column} of read {read}, storing {stored}")
    assert (READS[read][1] >> column) & 1 == stored
    strong = (2 - read, 15 - column)
    for weak in ({(read, column): 0.09, strong: 0.3}, {strong: 0.3, (read, column): 0.09}):
        value, where = _figures(_plot(weak=weak))["bl_diff_mv"]
        assert value == pytest.approx(90, abs=1)
        assert f"column {column} of the {READS[read][2]} read of word {READS[read][0]} " in where
    print("macro: and the 300 mV column is not picked as the worst")
    value, _ = _figures(_plot(weak={strong: 0.3}))["bl_diff_mv"]
    assert value == pytest.approx(200, abs=1)


# The held input is the weakest, though its lines split the most by sae: 250 mV at sae, held from 0.28 ns
# before it, is 75 mV. The column with the smallest split at sae holds 112.5 mV (150 mV, from 0.1 ns before),
# and every other column 120 mV (200 mV, from 0.16 ns before).
@pytest.mark.parametrize("read, column, stored", [(0, 0, 1), (2, 15, 1), (1, 0, 0), (2, 14, 0)])
def test_differential_is_held_from_the_isolation(read, column, stored):
    assert (READS[read][1] >> column) & 1 == stored
    other = (2 - read, 15 - column)
    print(f"macro: column {column} of read {read}, storing {stored}, held at 75 mV with 250 mV on its lines at sae")
    found = _figures(_plot(weak={(read, column): 0.25, other: 0.15}, leads={(read, column): 0.28e-9, other: 0.1e-9},
                           lead=0.16e-9))
    value, where = found["bl_diff_mv"]
    assert value == pytest.approx(75, abs=0.5)
    assert f"column {column} of the {READS[read][2]} read of word {READS[read][0]} " in where
    print(f"macro: the bit lines' own smallest split is 150 mV, on column {other[1]} of read {other[0]}")
    value, where = found["bl_line_diff_mv"]
    assert value == pytest.approx(150, abs=0.5)
    assert f"column {other[1]} of the {READS[other[0]][2]} read of word {READS[other[0]][0]} " in where


def test_split_against_the_data_is_negative():
    print("macro: word 0 read with bit 3 listed as 0, so column 3 split 120 mV the wrong way")
    plot = _plot(lead=0.16e-9)
    expected = _expected(plot)
    expected[0] = expected[0][:2] + (0xFFF7,) + expected[0][3:]
    found = macro.figures(plot, VDD, expected)
    assert found["bl_diff_mv"][0] == pytest.approx(-120, abs=0.5)
    assert found["bl_diff_mv"][1].startswith("column 3 of the readback read of word 0 ")
    assert found["bl_line_diff_mv"][0] == pytest.approx(-200, abs=0.5)


def _write_raw(path, plot):
    """The plot as an ngspice binary raw file."""
    names = list(plot.vectors)
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plot.name}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(plot.scale)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    table = np.column_stack([plot.vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())


def test_raw_file_without_isolated_inputs_fails(tmp_path, capsys):
    print("macro: a raw file with the bit lines but not the sense amplifiers' isolated inputs")
    plot = _plot()
    reads = "".join(f"{edge * 1e9:.1f} {word} {data:04x} {pattern}\n" for edge, word, data, pattern in _expected(plot))
    for name in [name for name in plot.vectors if name.endswith("_in)")]:
        del plot.vectors[name]
    _write_raw(tmp_path / "macro.raw", plot)
    (tmp_path / macro.READS_FILE).write_text("# edge_ns word data pattern\n" + reads)
    assert macro.main([str(tmp_path), "1.8"]) == 1
    assert "lacks 32 of the 32 nodes v(xdut.xsense.xN.bl_in) and v(xdut.xsense.xN.blb_in)" in capsys.readouterr().err


def test_one_missing_isolated_input_fails():
    plot = _plot()
    del plot.vectors["v(xdut.xsense.x9.blb_in)"]
    with pytest.raises(measure.MeasureError, match=r"lacks 1 of the 32 nodes .* \(first v\(xdut.xsense.x9.blb_in\)\)"):
        _figures(plot)


def test_inputs_above_vdd_is_the_lift():
    print("macro: bl_in of column 5 in read 1 lifted 0.35 V, every other input held at vdd or below")
    value, where = _figures(_plot(lifts={(1, 5, "bl"): 0.35}))["inputs_above_vdd_mv"]
    assert value == pytest.approx(350, abs=0.5)
    assert where.startswith("v(xdut.xsense.x5.bl_in) at ")


def test_inputs_at_vdd_give_zero():
    print("macro: no lift, so the highest input is the precharged one at vdd")
    value, _ = _figures(_plot())["inputs_above_vdd_mv"]
    assert value == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("first, second", [((0, 2, "blb"), (2, 11, "bl")), ((2, 11, "bl"), (0, 2, "blb"))])
def test_highest_input_is_picked_in_either_order(first, second):
    for high, low in ((first, second), (second, first)):
        print(f"macro: lifts of 420 mV on {high} and 130 mV on {low}")
        value, where = _figures(_plot(lifts={high: 0.42, low: 0.13}))["inputs_above_vdd_mv"]
        assert value == pytest.approx(420, abs=0.5)
        assert where.startswith(f"v(xdut.xsense.x{high[1]}.{high[2]}_in) at ")


def test_input_above_vdd_before_the_first_edge_is_left_out():
    print("macro: blb_in of column 7 at vdd + 0.5 V before the first clock edge, 80 mV lift in read 0")
    plot = _plot(lifts={(0, 7, "blb"): 0.08})
    edges, _ = macro.edges_and_marks(plot, VDD)
    plot.vectors["v(xdut.xsense.x7.blb_in)"][plot.scale < edges[0] - 1e-9] = VDD + 0.5
    value, where = macro.figures(plot, VDD, _expected(plot))["inputs_above_vdd_mv"]
    assert value == pytest.approx(80, abs=0.5)
    assert where.startswith("v(xdut.xsense.x7.blb_in) at ")


def test_missing_input_fails_the_lift():
    plot = _plot(lifts={(1, 5, "bl"): 0.35})
    edges, _ = macro.edges_and_marks(plot, VDD)
    del plot.vectors["v(xdut.xsense.x5.bl_in)"]
    print("macro: the lifted input is missing from the raw file")
    with pytest.raises(measure.MeasureError, match=r"lacks 1 of the 32 nodes .* \(first v\(xdut.xsense.x5.bl_in\)\)"):
        macro.inputs_above_supply(plot, VDD, edges)


def test_high_line_minimum_is_taken_while_the_wordline_is_high():
    print("macro: high lines dip to 1.35 V and 1.5 V inside the wordline pulse, 0.9 V after it")
    for dips in ({(0, 3): 1.35, (1, 9): 1.5}, {(0, 3): 1.5, (1, 9): 1.35}):
        value, where = _figures(_plot(high_dips=dips))["bl_high_min_v"]
        assert value == pytest.approx(1.35, abs=2e-3)
        assert where.startswith("bl3 ") if dips[0, 3] == 1.35 else where.startswith("blb9 ")


def test_high_line_minimum_ignores_the_low_line():
    print("macro: no dip, so the high lines stay at vdd while the low lines fall")
    value, _ = _figures(_plot())["bl_high_min_v"]
    assert value == pytest.approx(VDD, abs=1e-3)


def test_wordline_after_sae_is_the_longest():
    print("macro: wordlines fall 0.3, 0.55 and 0.2 ns after sae")
    for late in (0, 2):
        after = {late: 0.55e-9, 2 - late: 0.2e-9}
        value, where = _figures(_plot(wl_after=after))["wl_after_sae_ns"]
        assert value == pytest.approx(0.55, abs=5e-3)
        assert f"word {READS[late][0]} " in where


def test_access_time_is_the_slowest_bit():
    found = _figures(_plot(dout_delay=1.5e-9))
    # The clock crosses 50% 25 ps into its 50 ps edge, and dout15 switches 150 ps after dout0
    assert found["access_ns"][0] == pytest.approx(1.65 - 0.025, abs=0.003)
    assert "dout15" in found["access_ns"][1]


def test_read_current_is_the_supply_mean():
    found = _figures(_plot(current=80e-6))
    assert found["idd_ma"][0] == pytest.approx(0.08, rel=1e-6)


def test_read_current_needs_the_rated_clock():
    print("macro: one cycle of the read window at 19 ns")
    periods = [PERIOD] * CYCLES
    periods[2] = 19e-9
    plot = _plot(periods=periods)
    with pytest.raises(measure.MeasureError, match="not 20 ns"):
        _figures(plot)


def test_missing_sense_enable_fails():
    plot = _plot()
    expected = _expected(plot)
    plot.vectors["v(xdut.sae)"] = np.zeros_like(plot.scale)
    with pytest.raises(measure.MeasureError, match="no sense enable"):
        macro.figures(plot, VDD, expected)


def test_missing_wordline_fails():
    plot = _plot()
    plot.vectors["v(xdut.wl14)"] = np.zeros_like(plot.scale)
    with pytest.raises(measure.MeasureError, match="wordline 14 never rises"):
        _figures(plot)


def test_missing_raw_file_fails(tmp_path, capsys):
    (tmp_path / macro.READS_FILE).write_text("# edge_ns word data pattern\n30.0 0 ffff readback\n")
    assert macro.main([str(tmp_path), "1.8"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_missing_list_of_reads_fails(tmp_path, capsys):
    print("macro: a run folder without the host's list")
    assert macro.main([str(tmp_path), "1.8"]) == 1
    assert "no list of expected reads" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "lists no reads"),
    ("# edge_ns word data pattern\n", "lists no reads"),
    ("30.0 0 ffff\n", "expected edge, word, data and pattern"),
    ("30.0 0 xxxx readback\n", "unreadable read"),
    ("30.0 zero ffff readback\n", "unreadable read"),
    ("30.0 16 ffff readback\n", "out of range"),
    ("30.0 0 1ffff readback\n", "out of range"),
])
def test_garbled_list_of_reads_fails(tmp_path, text, message):
    print(f"macro: list {text!r}")
    path = tmp_path / macro.READS_FILE
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        macro.read_expected(path)


def test_list_that_does_not_match_the_reads_fails():
    plot = _plot()
    expected = _expected(plot)
    print("macro: one read missing from the list")
    with pytest.raises(measure.MeasureError, match="3 scored reads in the waveform, 2 in the host's list"):
        macro.figures(plot, VDD, expected[:2])
    print("macro: one read listed a cycle late")
    shifted = expected[:2] + [(expected[2][0] + PERIOD,) + expected[2][1:]]
    with pytest.raises(measure.MeasureError, match="is listed at"):
        macro.figures(plot, VDD, shifted)


def test_list_of_reads_is_read(tmp_path):
    path = tmp_path / macro.READS_FILE
    path.write_text("# edge_ns word data pattern\n30.4 0 ffff readback\n\n1061.4 15 0000 walk\n")
    assert macro.read_expected(path) == [(pytest.approx(30.4e-9), 0, 0xFFFF, "readback"),
                                         (pytest.approx(1061.4e-9), 15, 0x0000, "walk")]
