"""Linear current fit of the read path"""

import dataclasses

import numpy as np

# A fit needs at least this many points for each unknown
POINTS_PER_UNKNOWN = 3
# Columns scaled to unit norm whose condition number exceeds this are taken as singular
CONDITION_LIMIT = 1e8


class FitError(Exception):
    """A sweep that cannot give the coefficients."""


@dataclasses.dataclass
class Level:
    wordline: float
    a0: float
    a1: float
    a2: float
    b1: float
    access_residual: float
    drive_residual: float
    access_rms: float
    access_error: float


def least_squares(columns, values, names):
    """Coefficients of values against columns, and the RMS residual relative to the RMS value."""
    matrix = np.column_stack([np.asarray(column, float) for column in columns])
    values = np.asarray(values, float)
    count, unknowns = matrix.shape
    if values.shape != (count,):
        raise FitError(f"{count} rows of sweep but {values.size} currents")
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(values)):
        raise FitError("the sweep holds values that are not finite")
    if count < POINTS_PER_UNKNOWN * unknowns:
        raise FitError(f"{count} points for {unknowns} unknowns ({', '.join(names)}), "
                       f"at least {POINTS_PER_UNKNOWN * unknowns} are needed")

    # Scale the columns so that the condition number measures the sweep, not the units
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise FitError(f"singular sweep: {names[int(np.argmin(norms))]} has no values but zero")
    scaled = matrix / norms
    condition = np.linalg.cond(scaled)
    if not np.isfinite(condition) or condition > CONDITION_LIMIT:
        raise FitError(f"singular sweep: the columns of {', '.join(names)} are not independent "
                       f"(condition number {condition:.3g})")

    solution, _, _, _ = np.linalg.lstsq(scaled, values, rcond=None)
    coefficients = solution / norms
    scale = np.sqrt(np.mean(values ** 2))
    if scale == 0:
        raise FitError("every current of the sweep is zero")
    residual = float(np.sqrt(np.mean((matrix @ coefficients - values) ** 2)) / scale)
    return coefficients, residual


def fit_access(storage, ground, current):
    """a0, a1 and a2 of I_ac = a0 - a1*V_S + a2*V_G, with the residual."""
    storage = np.asarray(storage, float)
    (a0, a1, a2), residual = least_squares(
        [np.ones_like(storage), -storage, ground], current, ("a0", "a1", "a2"))
    return float(a0), float(a1), float(a2), residual


def fit_drive(storage, ground, current):
    """b1 of I_dr = b1*(V_S - V_G), with the residual."""
    across = np.asarray(storage, float) - np.asarray(ground, float)
    (b1,), residual = least_squares([across], current, ("b1",))
    return float(b1), residual


def fit_bitline(storage, ground, bitline, current):
    """a0 to a3 of I_ac = a0 - a1*V_S + a2*V_G + a3*V_BLB, with the residual."""
    storage = np.asarray(storage, float)
    (a0, a1, a2, a3), residual = least_squares(
        [np.ones_like(storage), -storage, ground, bitline], current, ("a0", "a1", "a2", "a3"))
    return float(a0), float(a1), float(a2), float(a3), residual


def sweep_currents(plot):
    """Storage node, node G, bit line, access current and drive current of one bitcell sweep."""
    storage = plot["v(xcell.qb)"]
    ground = plot["v(g)"]
    bitline = plot["v(blb)"]
    access = -plot["i(vblb)"]
    drive = access - plot["i(vdelta)"]
    return storage, ground, bitline, access, drive


def fit_levels(plots):
    """One Level for each wordline plot, in rising order of the wordline."""
    if not plots:
        raise FitError("no wordline sweep to fit")
    levels = []
    for plot in plots:
        wordline = plot["v(wl)"]
        if np.ptp(wordline) > 1e-9:
            raise FitError("a sweep whose wordline is not constant")
        storage, ground, _, access, drive = sweep_currents(plot)
        a0, a1, a2, access_residual = fit_access(storage, ground, access)
        b1, drive_residual = fit_drive(storage, ground, drive)
        rms = float(np.sqrt(np.mean(access ** 2)))
        levels.append(Level(float(wordline[0]), a0, a1, a2, b1, access_residual, drive_residual, rms, access_residual * rms))
    levels.sort(key=lambda level: level.wordline)
    if len({round(level.wordline, 9) for level in levels}) != len(levels):
        raise FitError("two sweeps at the same wordline voltage")
    return levels


def fit_bitline_plots(plots):
    """a3 and the residual of equation (7) over the bit-line sweeps at the full wordline."""
    if len(plots) < 2:
        raise FitError(f"{len(plots)} bit-line levels, at least two are needed for a3")
    parts = [sweep_currents(plot) for plot in plots]
    storage, ground, bitline, access = (np.concatenate([part[index] for part in parts]) for index in range(4))
    return fit_bitline(storage, ground, bitline, access)
