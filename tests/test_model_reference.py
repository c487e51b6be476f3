"""Measurements of the model bench's transistor read"""

import dataclasses

import numpy as np
import pytest

from seisense import measure, raw, reference

VDD = 1.8
PERIOD = 6.5e-9
STEP = 5e-12
WORDLINE_DELAY = 0.5e-9
# Falling-line slope of each word, unequal so that a swap of the words shows
SLOPE = {14: 1.0e9, 15: 1.5e9}
# The 0xAAAA pattern read falls faster than the all-ones read, so that a swap of the patterns shows
PATTERN_SLOPE = {0xFFFF: 0.8e9, 0xAAAA: 1.2e9}
# The isolated inputs stop following their lines this long after iso starts
CAPTURE_AFTER_ISO = 30e-12


def iso_delay(code):
    return 0.7e-9 + 0.05e-9 * code


def sae_delay(code):
    return 0.8e-9 + 0.05e-9 * code


def wrong_columns(step):
    """Sweep codes 0 to 2 fail everywhere and code 3 fails in one column of word 15, so the first pass is 4."""
    if step.role != "sweep" or step.code > 3:
        return set()
    if step.code < 3:
        return set(range(reference.COLUMNS))
    return {5} if step.word == 15 else set()


def ramp(time, start, width=20e-12):
    return np.clip((time - start) / width, 0.0, 1.0)


def slope(step):
    return PATTERN_SLOPE[step.data] if step.role == "pattern" else SLOPE[step.word]


def run_plot(steps=None, wrong=wrong_columns):
    """A plot with the nodes that the transistor run saves, one step every PERIOD."""
    steps = reference.plan() if steps is None else steps
    time = np.arange(0, (len(steps) + 1.5) * PERIOD, STEP)
    zero = np.zeros_like(time)
    vectors = {"time": time, "v(clk)": zero.copy(), "v(xdut.iso)": zero.copy(), "v(xdut.sae)": zero.copy(),
               "v(g)": 0.05 * np.sin(2 * np.pi * time / 3e-9)}
    for word in reference.WORDS:
        vectors[f"v(xdut.wl{word})"] = zero.copy()
    for name in ("bl", "blb"):
        vectors[f"v(xdut.{name}7)"] = np.full_like(time, VDD)
        vectors[f"v(xdut.xsense.x7.{name}_in)"] = np.full_like(time, VDD)
    for column in range(reference.COLUMNS):
        vectors[f"v(dout{column})"] = zero.copy()
    storage = {"v(xdut.xcore.x14_7_qb)": 0.06, "v(xdut.xcore.x15_7_q)": 0.04,
               "v(xdut.xcore.x14_7_q)": VDD, "v(xdut.xcore.x15_7_qb)": VDD}
    for name, level in storage.items():
        vectors[name] = vectors["v(g)"] + level

    for index, step in enumerate(steps):
        edge = (index + 1) * PERIOD
        vectors["v(clk)"] += VDD * (ramp(time, edge - 10e-12) - ramp(time, edge + PERIOD / 2))
        window = ramp(time, edge + WORDLINE_DELAY) - ramp(time, edge + 2e-9)
        vectors[f"v(xdut.wl{step.word})"] += VDD * window
        if step.kind != "read" or step.role == "last":
            continue
        iso, sae = edge + iso_delay(step.code), edge + sae_delay(step.code)
        vectors["v(xdut.iso)"] += VDD * (ramp(time, iso) - ramp(time, edge + 2e-9))
        vectors["v(xdut.sae)"] += VDD * (ramp(time, sae) - ramp(time, edge + 2e-9))

        # Discharge the line of the stored bit while the wordline is high, then restore it, and let the
        # isolated input follow it until the capture instant
        bit = (step.data >> reference.COLUMN) & 1
        low = "blb" if bit else "bl"
        drop = slope(step) * np.clip(time - edge - WORDLINE_DELAY, 0, 1.5e-9) * (time < edge + PERIOD / 2)
        vectors[f"v(xdut.{low}7)"] -= drop
        hold = slope(step) * np.clip(time - edge - WORDLINE_DELAY, 0, iso + CAPTURE_AFTER_ISO - edge - WORDLINE_DELAY)
        vectors[f"v(xdut.xsense.x7.{low}_in)"] -= hold * (time < edge + PERIOD / 2)

        # Hold the result from after sae until after the next read's sae
        for column in range(reference.COLUMNS):
            level = ((step.data >> column) & 1) ^ (column in wrong(step))
            held = (time >= sae + 0.1e-9) & (time < sae + PERIOD + 0.1e-9)
            vectors[f"v(dout{column})"][held] = VDD * level
    return raw.Plot("synthetic", "tran", vectors)


@pytest.fixture(scope="module")
def plot():
    return run_plot()


@pytest.fixture(scope="module")
def accesses(plot):
    return reference.reads(plot, VDD, reference.plan())


def test_plan_reads_back_then_sweeps():
    steps = reference.plan()
    assert [(step.role, step.kind, step.word, step.data) for step in steps[:6]] == [
        ("readback", "read", 14, 0xFFFF), ("readback", "read", 15, 0x0000), ("write", "write", 14, 0xAAAA),
        ("pattern", "read", 14, 0xAAAA), ("write", "write", 14, 0xFFFF), ("pattern", "read", 14, 0xFFFF)]
    assert all(step.code == 7 for step in steps[:6])
    sweep = [step for step in steps if step.role == "sweep"]
    assert [(step.code, step.word) for step in sweep] == [(cycle // 2, 14 + cycle % 2) for cycle in range(16)]
    assert steps[-1].role == "last"


def test_every_read_is_found(accesses):
    roles = [access.step.role for access in accesses]
    assert roles == ["readback"] * 2 + ["pattern"] * 2 + ["sweep"] * 16
    sweep = reference.sweep_reads(accesses)
    assert sweep[5].sae - sweep[5].edge == pytest.approx(sae_delay(2), abs=15e-12)
    assert sweep[5].iso - sweep[5].edge == pytest.approx(iso_delay(2), abs=15e-12)


def test_errors_are_counted_at_the_next_edge(accesses):
    sweep = reference.sweep_reads(accesses)
    assert [access.errors for access in sweep[4:10]] == [16, 16, 0, 1, 0, 0]
    assert all(access.errors == 0 for access in accesses[:4])


def test_held_differential_is_taken_at_the_capture_instant(accesses):
    for access in reference.sweep_reads(accesses):
        capture = access.edge + iso_delay(access.code) + CAPTURE_AFTER_ISO
        assert access.capture == pytest.approx(capture, abs=2e-12)
        lines = SLOPE[access.word] * (access.sae - access.edge - WORDLINE_DELAY)
        held = SLOPE[access.word] * (capture - access.edge - WORDLINE_DELAY)
        assert access.difference == pytest.approx(lines, abs=2e-3)
        assert access.held == pytest.approx(held, abs=2e-3)
        assert access.falling_line == pytest.approx(VDD - lines, abs=2e-3)


def test_capture_instant_of_a_ramp():
    time = np.arange(0, 2e-9, 1e-12)
    lines = np.clip(time - 0.5e-9, 0, None) * 1e9
    assert reference.capture_instant(time, lines, 0.2, 0.4e-9, 1.5e-9) == pytest.approx(0.7e-9, abs=1e-13)
    assert reference.capture_instant(time, lines, -0.01, 0.4e-9, 1.5e-9) == pytest.approx(0.4e-9)
    assert reference.capture_instant(time, lines, 1.001, 0.4e-9, 1.5e-9) == pytest.approx(1.5e-9)
    assert reference.capture_instant(time, lines, 1.5, 0.4e-9, 1.5e-9) is None


def test_capture_instant_of_lines_that_only_come_close_before_sae():
    time = np.arange(0, 2e-9, 1e-12)
    bump = 3.67e-3 * np.exp(-(((time - 0.6e-9) / 0.05e-9) ** 2))
    assert reference.capture_instant(time, bump, 3.87e-3, 0.4e-9, 1.5e-9) == pytest.approx(0.6e-9, abs=1e-12)
    assert reference.capture_instant(time, bump, 6.0e-3, 0.4e-9, 1.5e-9) is None


def test_inputs_that_hold_more_than_the_lines_fail(plot):
    vectors = dict(plot.vectors)
    vectors["v(xdut.xsense.x7.blb_in)"] = vectors["v(xdut.blb7)"] - 0.5
    with pytest.raises(measure.MeasureError, match="never reach"):
        reference.reads(raw.Plot("kicked", "tran", vectors), VDD, reference.plan())


def test_pattern_times_in_either_order(plot, accesses):
    found = {access.step.data: access for access in accesses if access.step.role == "pattern"}
    for data, rate in PATTERN_SLOPE.items():
        assert reference.pattern_time(plot, VDD, found[data]) == pytest.approx(0.1 / rate - 10e-12, abs=2e-12)


def test_calibrated_code_is_two_past_the_first_pass(accesses):
    sweep = reference.sweep_reads(accesses)
    assert reference.calibrated_code(sweep) == (4, 6)
    assert [read.word for read in reference.at_code(sweep, 6)] == [14, 15]


def test_late_first_pass_settles_at_the_last_code(accesses):
    sweep = reference.sweep_reads(accesses)
    late = [access if access.code >= 6 else dataclasses.replace(access, errors=1) for access in sweep]
    assert reference.calibrated_code(late) == (6, 7)
    with pytest.raises(measure.MeasureError, match="no code"):
        reference.calibrated_code([dataclasses.replace(access, errors=3) for access in sweep])
    with pytest.raises(measure.MeasureError, match="not read"):
        reference.calibrated_code(sweep[:12])


def test_ranges_up_to_the_delay(plot, accesses):
    storage = {14: "v(xdut.xcore.x14_7_qb)", 15: "v(xdut.xcore.x15_7_q)"}
    low, high, above = reference.ranges(plot, reference.sweep_reads(accesses), 1.1e-9, storage)
    assert low == pytest.approx(-0.05, abs=1e-3)
    assert high == pytest.approx(0.05, abs=1e-3)
    assert above == pytest.approx(0.06, abs=1e-6)


def test_wordline_is_taken_from_the_edge(plot, accesses):
    offsets, volts = reference.wordline(plot, accesses[3], -0.2e-9, 1.0e-9, 5e-12)
    assert offsets[0] == pytest.approx(-0.2e-9) and offsets[-1] == pytest.approx(1.0e-9)
    assert volts[0] == pytest.approx(0.0)
    assert volts[-1] == pytest.approx(VDD)
    assert measure.crossings(offsets, volts, VDD / 2)[0] == pytest.approx(WORDLINE_DELAY + 10e-12, abs=1e-12)


def test_missing_read_fails():
    short = run_plot(reference.plan()[:12])
    with pytest.raises(measure.MeasureError, match="clock edges"):
        reference.reads(short, VDD, reference.plan())


def test_missing_node_fails(plot):
    for name in ("v(xdut.sae)", "v(xdut.xsense.x7.bl_in)"):
        vectors = dict(plot.vectors)
        del vectors[name]
        with pytest.raises(raw.RawError, match="no vector"):
            reference.reads(raw.Plot("cut", "tran", vectors), VDD, reference.plan())


def levels_at(points, moment):
    times, values = zip(*points)
    assert list(times) == sorted(times)
    return float(np.interp(moment, times, values))


def test_stimulus_sets_each_step_before_its_edge():
    steps = reference.plan()
    edges = reference.source_edges(steps)
    sources = {}
    for line in reference.stimulus(steps, edges, VDD):
        name, _, _, text = line.split(" ", 3)
        numbers = [float(value) for value in text[len("pwl("):-1].split()]
        sources[name[1:]] = list(zip(numbers[::2], numbers[1::2]))
    for step, edge in zip(steps, edges):
        assert levels_at(sources["clock_source"], edge + 1e-9) == pytest.approx(VDD)
        assert levels_at(sources["clock_source"], edge - 0.5e-9) == pytest.approx(0.0)
        assert levels_at(sources["addr0_source"], edge) == pytest.approx(VDD * (step.word & 1))
        assert levels_at(sources["we_source"], edge) == pytest.approx(VDD * (step.kind == "write"))
        assert levels_at(sources["din_odd_source"], edge) == pytest.approx(VDD * ((step.data >> 1) & 1))
        assert levels_at(sources["din_even_source"], edge) == pytest.approx(VDD * (step.data & 1))
        code = sum(int(levels_at(sources[f"code{bit}_source"], edge) > VDD / 2) << bit for bit in range(3))
        assert code == step.code
    assert edges[3] - edges[2] == pytest.approx(reference.WRITE_HIGH + reference.LOW)
    assert edges[4] - edges[3] == pytest.approx(reference.READ_HIGH + reference.LOW)


def test_aggressor_meets_the_code_4_read():
    steps = reference.plan()
    edges = reference.source_edges(steps)
    start = reference.aggressor_start(steps, edges, 20.5e-9)
    sweep = [edge for step, edge in zip(steps, edges) if step.role == "sweep"]
    code_4 = [edge for step, edge in zip(steps, edges) if step.role == "sweep" and step.code == 4 and step.word == 14][0]
    assert reference.aggressor_phase(code_4, start, 20.5e-9) == pytest.approx(20.5e-9 - 0.3e-9)
    assert sweep[0] - 1e-9 <= start < sweep[0] - 1e-9 + 20.5e-9
    assert start > [edge for step, edge in zip(steps, edges) if step.role == "pattern"][-1] + 1e-9


def test_spread_in_either_order():
    assert reference.spread(100e-12, 112e-12) == pytest.approx(12.0)
    assert reference.spread(112e-12, 100e-12) == pytest.approx(12.0)
    with pytest.raises(measure.MeasureError):
        reference.spread(0.0, 1e-12)


def test_error_of_the_model_on_either_side():
    assert reference.error_pct(0.45, 0.5) == pytest.approx(10.0)
    assert reference.error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert reference.error_pct(1.0, 0.5) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError):
        reference.error_pct(0.5, -0.1)


def test_aggressor_phase_wraps():
    assert reference.aggressor_phase(84.66e-9, 17.8e-9, 20.5e-9) == pytest.approx(5.36e-9)
    assert reference.aggressor_phase(17.8e-9, 17.8e-9, 20.5e-9) == pytest.approx(0.0)
    assert reference.aggressor_phase(10e-9, 17.8e-9, 20.5e-9) == pytest.approx(12.7e-9)
