"""Least-squares fit of the read-path currents"""

from pathlib import Path

import numpy as np
import pytest

from seisense import fit, raw

CASES = Path(__file__).parent / "cases"

# Unequal coefficients, so that a swap between two of them shows
A0, A1, A2, A3, B1 = 80e-6, 130e-6, 20e-6, 5e-6, 900e-6


def grid():
    storage, ground = np.meshgrid(np.linspace(0, 0.1, 6), np.linspace(-0.1, 0.2, 7))
    ground = ground.ravel()
    return ground + storage.ravel(), ground


def sweep_plot(wordline, scale=1.0, bitline=1.8):
    """A plot as the model bench's bitcell sweep writes it, with the currents of known coefficients."""
    storage, ground = grid()
    access = scale * A0 - A1 * storage + A2 * ground + A3 * (bitline - 1.8)
    drive = B1 * (storage - ground)
    vectors = {"v-sweep": storage - ground, "v(wl)": np.full_like(ground, wordline), "v(g)": ground,
               "v(xcell.qb)": storage, "v(blb)": np.full_like(ground, bitline),
               "i(vblb)": -access, "i(vdelta)": access - drive}
    return raw.Plot("sweep", "dc", vectors)


def test_access_coefficients_are_recovered():
    storage, ground = grid()
    a0, a1, a2, residual = fit.fit_access(storage, ground, A0 - A1 * storage + A2 * ground)
    assert (a0, a1, a2) == pytest.approx((A0, A1, A2), rel=1e-9)
    assert residual < 1e-9


def test_drive_coefficient_is_recovered():
    storage, ground = grid()
    b1, residual = fit.fit_drive(storage, ground, B1 * (storage - ground))
    assert b1 == pytest.approx(B1, rel=1e-9)
    assert residual < 1e-9


def test_doubled_or_negated_term_is_seen():
    storage, ground = grid()
    _, a1, a2, _ = fit.fit_access(storage, ground, A0 - 2 * A1 * storage - A2 * ground)
    assert a1 == pytest.approx(2 * A1, rel=1e-9)
    assert a2 == pytest.approx(-A2, rel=1e-9)
    b1, _ = fit.fit_drive(storage, ground, -B1 * (storage - ground))
    assert b1 == pytest.approx(-B1, rel=1e-9)


def test_residual_reports_a_curved_current():
    storage, ground = grid()
    _, _, _, residual = fit.fit_access(storage, ground, A0 - A1 * storage + 2e-3 * ground ** 2)
    assert 0.01 < residual < 0.2


def test_levels_take_signs_of_the_sources():
    levels = fit.fit_levels([sweep_plot(1.8), sweep_plot(0.9, scale=0.5)])
    assert [level.wordline for level in levels] == [0.9, 1.8]
    assert levels[0].a0 == pytest.approx(A0 / 2, rel=1e-9)
    assert (levels[1].a0, levels[1].a1, levels[1].a2, levels[1].b1) == pytest.approx((A0, A1, A2, B1), rel=1e-9)


def test_bit_line_term():
    a0, a1, a2, a3, residual = fit.fit_bitline_plots([sweep_plot(1.8, bitline=1.8), sweep_plot(1.8, bitline=1.4)])
    assert (a0, a1, a2, a3) == pytest.approx((A0 - 1.8 * A3, A1, A2, A3), rel=1e-9)


def test_ngspice_sweep_file():
    levels = fit.fit_levels(raw.read_all(CASES / "sweep.raw"))
    assert [level.wordline for level in levels] == pytest.approx([0.9, 1.8])
    assert levels[0].a0 == pytest.approx(A0 / 2, rel=1e-6)
    assert (levels[1].a0, levels[1].a1, levels[1].a2, levels[1].b1) == pytest.approx((A0, A1, A2, B1), rel=1e-6)
    _, _, _, a3, _ = fit.fit_bitline_plots(raw.read_all(CASES / "bitline.raw"))
    assert a3 == pytest.approx(A3, rel=1e-6)


def test_truncated_sweep_file_fails(tmp_path):
    cut = tmp_path / "sweep.raw"
    cut.write_bytes((CASES / "sweep.raw").read_bytes()[:-100])
    with pytest.raises(raw.RawError, match="cut short"):
        fit.fit_levels(raw.read_all(cut))


def test_too_few_points_fail():
    storage, ground = np.array([0.0, 0.05, 0.1]), np.array([0.0, 0.1, -0.1])
    with pytest.raises(fit.FitError, match="points"):
        fit.fit_access(storage, ground, A0 - A1 * storage + A2 * ground)


def test_singular_sweep_fails():
    storage = np.linspace(0, 0.1, 20)
    with pytest.raises(fit.FitError, match="singular"):
        fit.fit_access(storage, 0.5 * storage, A0 - A1 * storage)
    with pytest.raises(fit.FitError, match="singular"):
        fit.fit_drive(storage, storage, np.zeros_like(storage))


def test_wordline_must_be_constant_and_distinct():
    plot = sweep_plot(1.8)
    plot.vectors["v(wl)"] = np.linspace(1.7, 1.8, plot.vectors["v(wl)"].size)
    with pytest.raises(fit.FitError, match="not constant"):
        fit.fit_levels([plot])
    with pytest.raises(fit.FitError, match="same wordline"):
        fit.fit_levels([sweep_plot(1.8), sweep_plot(1.8)])
    with pytest.raises(fit.FitError, match="no wordline"):
        fit.fit_levels([])


def test_non_finite_currents_fail():
    storage, ground = grid()
    current = A0 - A1 * storage
    current[3] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_access(storage, ground, current)
