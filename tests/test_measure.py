"""Waveform measurements"""

from pathlib import Path

import numpy as np
import pytest

from seisense import measure, raw

CASES = Path(__file__).parent / "cases"


def test_ramp_crosses_100_mv_where_expected():
    plot = raw.read(CASES / "ramp.raw")
    difference = plot["v(bl)"] - plot["v(blb)"]
    assert measure.time_to(plot.scale, difference, 0.1) == pytest.approx(0.7e-9, abs=1e-12)


def test_crossing_direction_is_kept():
    time = np.linspace(0, 4, 401)
    wave = np.interp(time, [0, 1, 1.1, 3, 3.1, 4], [0, 0, 1, 1, 0, 0])
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([1.05])
    assert measure.crossings(time, wave, 0.5, "fall") == pytest.approx([3.05])
    assert measure.crossings(time, wave, 0.5, "either") == pytest.approx([1.05, 3.05])


def test_average_of_a_ramp():
    time = np.linspace(0, 4, 9)
    assert measure.average(time, time, 0, 4) == pytest.approx(2.0)
    assert measure.average(time, time, 0, 1) == pytest.approx(0.5)
    assert measure.average(time, 3 * time, 0.25, 1.25) == pytest.approx(2.25)


def test_minimum_of_a_dip_inside_its_window():
    time = np.linspace(0, 10, 101)
    wave = np.interp(time, [0, 4, 5, 6, 8, 8.5, 9, 10], [2, 2, 1.2, 2, 2, 0.5, 2, 2])
    assert measure.minimum(time, wave, 3, 7) == pytest.approx(1.2)
    assert measure.minimum(time, wave, 3, 9.5) == pytest.approx(0.5)


def test_minimum_counts_the_window_ends():
    time = np.linspace(0, 4, 5)
    assert measure.minimum(time, 4 - time, 0.5, 2.25) == pytest.approx(1.75)
    assert measure.minimum(time, time, 1.5, 1.75) == pytest.approx(1.5)


def test_minimum_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.minimum([0, 1, 2], [1, 1, 1], 1, 3)
    with pytest.raises(measure.MeasureError):
        measure.minimum([0, 1, 2], [1, 1, 1], 1.5, 1.5)


def test_worst_picks_the_same_in_either_order():
    best, worst = (0.30, "best pattern"), (0.12, "worst pattern")
    assert measure.worst([best, worst], "min") == worst
    assert measure.worst([worst, best], "min") == worst
    assert measure.worst([best, worst], "max") == best
    assert measure.worst([worst, best], "max") == best


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1, 2], [1, 1, 1], 1, 3)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1, 2], [1, 1, 1], 2.5)


def test_threshold_never_reached_fails():
    with pytest.raises(measure.MeasureError):
        measure.time_to([0, 1, 2], [0, 0.05, 0.08], 0.1)
