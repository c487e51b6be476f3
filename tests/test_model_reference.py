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


def iso_delay(code):
    return 0.7e-9 + 0.05e-9 * code


def sae_delay(code):
    return 0.8e-9 + 0.05e-9 * code


def wrong_columns(code, word):
    """Codes 0 to 2 fail everywhere and code 3 fails in one column of word 15, so the first pass is 4."""
    if code < 3:
        return set(range(reference.COLUMNS))
    if code == 3 and word == 15:
        return {5}
    return set()


def ramp(time, start, width=20e-12):
    return np.clip((time - start) / width, 0.0, 1.0)


def sweep_plot(cycles=2 * reference.CODES):
    """A plot with the nodes that the transistor read saves, for the sweep of every code."""
    time = np.arange(0, (cycles + 1.5) * PERIOD, STEP)
    vectors = {"time": time, "v(clk)": np.zeros_like(time), "v(xdut.iso)": np.zeros_like(time),
               "v(xdut.sae)": np.zeros_like(time), "v(g)": 0.05 * np.sin(2 * np.pi * time / 3e-9)}
    for word in reference.WORDS:
        vectors[f"v(xdut.wl{word})"] = np.zeros_like(time)
    for column in range(reference.COLUMNS):
        vectors[f"v(xdut.bl{column})"] = np.full_like(time, VDD)
        vectors[f"v(xdut.blb{column})"] = np.full_like(time, VDD)
        vectors[f"v(dout{column})"] = np.zeros_like(time)
    vectors["v(xdut.xcore.x14_7_qb)"] = vectors["v(g)"] + 0.06
    vectors["v(xdut.xcore.x15_7_q)"] = vectors["v(g)"] + 0.04

    for cycle in range(cycles + 1):
        edge = (cycle + 1) * PERIOD
        vectors["v(clk)"] += VDD * (ramp(time, edge - 10e-12) - ramp(time, edge + PERIOD / 2))
    for cycle in range(cycles):
        code, word, bit = reference.schedule(cycle)
        edge = (cycle + 1) * PERIOD
        window = ramp(time, edge + WORDLINE_DELAY) - ramp(time, edge + 2e-9)
        vectors[f"v(xdut.wl{word})"] += VDD * window
        vectors["v(xdut.iso)"] += VDD * (ramp(time, edge + iso_delay(code)) - ramp(time, edge + 2e-9))
        vectors["v(xdut.sae)"] += VDD * (ramp(time, edge + sae_delay(code)) - ramp(time, edge + 2e-9))

        # Discharge the line of the stored bit while the wordline is high, then restore it
        drop = SLOPE[word] * np.clip(time - edge - WORDLINE_DELAY, 0, 1.5e-9) * (time < edge + PERIOD / 2)
        for column in range(reference.COLUMNS):
            vectors[f"v(xdut.{'blb' if bit else 'bl'}{column})"] -= drop

            # Hold the result from after sae until after the next read's sae
            level = bit ^ (column in wrong_columns(code, word))
            held = (time >= edge + sae_delay(code) + 0.1e-9) & (time < edge + PERIOD + sae_delay(code) + 0.1e-9)
            vectors[f"v(dout{column})"][held] = VDD * level
    return raw.Plot("synthetic", "tran", vectors)


@pytest.fixture(scope="module")
def plot():
    return sweep_plot()


def test_every_access_is_found(plot):
    accesses = reference.sweep(plot, VDD)
    assert [(access.code, access.word) for access in accesses] == [(cycle // 2, 14 + cycle % 2) for cycle in range(16)]
    assert accesses[5].sae - accesses[5].edge == pytest.approx(sae_delay(2), abs=15e-12)
    assert accesses[5].iso - accesses[5].edge == pytest.approx(iso_delay(2), abs=15e-12)


def test_errors_are_counted_at_the_next_edge(plot):
    accesses = reference.sweep(plot, VDD)
    assert [access.errors for access in accesses[4:10]] == [16, 16, 0, 1, 0, 0]


def test_differential_follows_the_stored_bit(plot):
    accesses = reference.sweep(plot, VDD)
    for access in accesses:
        expected = SLOPE[access.word] * (sae_delay(access.code) + 10e-12 - WORDLINE_DELAY)
        assert access.difference == pytest.approx(expected, abs=2e-3)
        assert access.falling_line == pytest.approx(VDD - expected, abs=2e-3)


def test_calibrated_code_is_two_past_the_first_pass(plot):
    accesses = reference.sweep(plot, VDD)
    assert reference.calibrated_code(accesses) == (4, 6)
    reads = reference.at_code(accesses, 6)
    assert [read.word for read in reads] == [14, 15]


def test_late_first_pass_settles_at_the_last_code(plot):
    accesses = reference.sweep(plot, VDD)
    late = [access if access.code >= 6 else dataclasses.replace(access, errors=1) for access in accesses]
    assert reference.calibrated_code(late) == (6, 7)
    with pytest.raises(measure.MeasureError, match="no code"):
        reference.calibrated_code([dataclasses.replace(access, errors=3) for access in accesses])
    with pytest.raises(measure.MeasureError, match="not read"):
        reference.calibrated_code(accesses[:12])


def test_ranges_up_to_the_delay(plot):
    accesses = reference.sweep(plot, VDD)
    low, high, above = reference.ranges(plot, accesses, 1.1e-9)
    assert low == pytest.approx(-0.05, abs=1e-3)
    assert high == pytest.approx(0.05, abs=1e-3)
    assert above == pytest.approx(0.06, abs=1e-6)


def test_wordline_is_taken_from_the_edge(plot):
    accesses = reference.sweep(plot, VDD)
    offsets, volts = reference.wordline(plot, accesses[3], -0.2e-9, 1.0e-9, 5e-12)
    assert offsets[0] == pytest.approx(-0.2e-9) and offsets[-1] == pytest.approx(1.0e-9)
    assert volts[0] == pytest.approx(0.0)
    assert volts[-1] == pytest.approx(VDD)
    assert measure.crossings(offsets, volts, VDD / 2)[0] == pytest.approx(WORDLINE_DELAY + 10e-12, abs=1e-12)


def test_missing_read_fails():
    short = sweep_plot(cycles=12)
    with pytest.raises(measure.MeasureError, match="clock edges"):
        reference.sweep(short, VDD)


def test_missing_node_fails(plot):
    vectors = dict(plot.vectors)
    del vectors["v(xdut.sae)"]
    with pytest.raises(raw.RawError, match="no vector"):
        reference.sweep(raw.Plot("cut", "tran", vectors), VDD)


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
