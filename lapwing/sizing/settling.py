"""Step response and settling map"""

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from lapwing.sizing.targets import BAND, OVERSHOOT_SHARE, SPREAD

# Grid of the settling map
ALPHAS = np.round(np.geomspace(0.02, 8.0, 61), 5)
ZETAS = np.round(np.arange(0.20, 1.3001, 0.01), 3)


# Step response of a strictly proper transfer function

def _augmented(numerator, denominator):
    """Controllable canonical form with the step input as an extra state.

    State i is scaled by w0**i, with w0 the geometric mean of the pole magnitudes. The plain
    companion form of a fifth-order loop in seconds spans some 40 decades and overflows expm.
    """
    denominator = np.asarray(denominator, dtype=float)
    numerator = np.atleast_1d(np.asarray(numerator, dtype=float))
    order = len(denominator) - 1
    if order < 1 or len(numerator) > order:
        raise ValueError("transfer function must be strictly proper")
    lead = denominator[0]
    scale = abs(denominator[-1] / lead) ** (1.0 / order) if denominator[-1] else 1.0
    powers = scale ** -np.arange(order, dtype=float)
    numerator = np.concatenate([np.zeros(order - len(numerator)), numerator])
    matrix = np.zeros((order + 1, order + 1))
    matrix[0, :order] = -denominator[1:] / lead * powers
    matrix[1:order, :order - 1] = scale * np.eye(order - 1)
    matrix[0, order] = 1.0
    output = numerator / lead * powers
    return matrix, output


def step_response(numerator, denominator, times):
    """Exact unit-step response at the given times."""
    matrix, output = _augmented(numerator, denominator)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    transitions = expm(matrix[None, :, :] * times[:, None, None])
    return transitions[:, :-1, -1] @ output


def _check_stable(denominator):
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ValueError(f"unstable or marginal loop, poles {poles}")
    return poles


def _grid_response(numerator, denominator, horizon, points):
    """Unit-step response on a uniform grid from 0 to horizon, exact at the grid points."""
    matrix, output = _augmented(numerator, denominator)
    transition = expm(matrix * (horizon / points))
    state = np.zeros(len(matrix))
    state[-1] = 1.0
    values = np.zeros(points + 1)
    for index in range(1, points + 1):
        state = transition @ state
        values[index] = output @ state[:-1]
    return np.linspace(0.0, horizon, points + 1), values


def _horizon(poles, band=BAND):
    return 2.0 * (math.log(1.0 / band) + 5.0) / float(np.min(-poles.real))


def settling_time(numerator, denominator, band=BAND, points=4000):
    """Time of the last exit from the band (relative to the final value) after a step."""
    poles = _check_stable(denominator)
    final = numerator[-1] / denominator[-1]
    if final == 0:
        raise ValueError("transfer function has no DC gain")
    horizon = _horizon(poles, band)

    # Sample on a grid, then refine the last exit exactly
    for _ in range(6):
        times, response = _grid_response(numerator, denominator, horizon, points)
        error = response / final - 1.0
        outside = np.abs(error) > band
        if not outside[-1]:
            break
        horizon *= 2.0
    else:
        raise ValueError("step response does not settle within the search horizon")
    last = int(np.nonzero(outside)[0][-1])

    def excess(time):
        value = step_response(numerator, denominator, [time])[0] / final - 1.0
        return abs(value) - band

    return float(brentq(excess, times[last], times[last + 1], xtol=1e-15 * horizon,
                        rtol=1e-12))


def overshoot(numerator, denominator, points=4000):
    """Largest excursion beyond the final value, relative to it (0 if none)."""
    poles = _check_stable(denominator)
    final = numerator[-1] / denominator[-1]
    _, response = _grid_response(numerator, denominator, _horizon(poles), points)
    return max(0.0, float((response / final - 1.0).max()))


# Standard form: real pole at alpha omega_n, complex pair (zeta, omega_n)

def standard_denominator(alpha, zeta, omega_n=1.0):
    """(1 + s/(alpha wn)) (1 + 2 zeta s/wn + s^2/wn^2), highest power first."""
    terms = (1.0 / (alpha * omega_n ** 3), (1.0 + 2.0 * zeta / alpha) / omega_n ** 2,
             (2.0 * zeta + 1.0 / alpha) / omega_n, 1.0 + 0.0 * alpha)
    return np.array(np.broadcast_arrays(*terms))


def _batch_settling(numerators, denominators, horizons, steps, band):
    """Settling time and overshoot of many transfer functions, each on its own uniform grid.

    Each system is stepped through its exact discrete transition, keeping only the last
    exit from the band (interpolated) and the peak, so memory stays small.
    """
    count = len(denominators)
    order = denominators.shape[1] - 1
    matrices = np.zeros((count, order + 1, order + 1))
    outputs = np.zeros((count, order))
    for index in range(count):
        matrices[index], outputs[index] = _augmented(numerators[index], denominators[index])
    step_times = np.broadcast_to(np.asarray(horizons, dtype=float), (count,)) / steps
    transitions = expm(matrices * step_times[:, None, None])
    finals = numerators[:, -1] / denominators[:, -1]

    state = np.zeros((count, order + 1))
    state[:, -1] = 1.0
    previous = np.full(count, -1.0)
    last_exit = np.zeros(count)
    peak = np.zeros(count)
    for step in range(1, steps + 1):
        state = np.einsum("nij,nj->ni", transitions, state)
        error = np.einsum("ni,ni->n", outputs, state[:, :-1]) / finals - 1.0
        peak = np.maximum(peak, error)

        # Interpolate the exit time wherever the error leaves or stays outside the band
        before, after = np.abs(previous), np.abs(error)
        leaving = (before > band) & (after <= band)
        fraction = (before - band) / np.where(leaving, before - after, 1.0)
        last_exit = np.where(leaving, (step - 1 + fraction) * step_times, last_exit)
        last_exit = np.where(after > band, np.inf, last_exit)
        previous = error
    return last_exit, peak


def settling_map(alphas, zetas, band=BAND, steps=3000):
    """Normalised settling time wn*ts and overshoot of the standard form over alpha and zeta.

    Returns arrays of shape (len(alphas), len(zetas)); wn*ts is inf where the response
    has not settled by the horizon.
    """
    grid_alpha, grid_zeta = np.meshgrid(np.asarray(alphas, float), np.asarray(zetas, float),
                                        indexing="ij")
    flat_alpha, flat_zeta = grid_alpha.ravel(), grid_zeta.ravel()
    denominators = np.array([standard_denominator(a, z) for a, z in zip(flat_alpha, flat_zeta)])
    numerators = np.ones((len(denominators), 1))

    # Scale each horizon to the slowest decay rate (in units of 1/wn)
    slowest = np.minimum(flat_alpha, np.where(flat_zeta < 1, flat_zeta,
                                              flat_zeta - np.sqrt(np.abs(flat_zeta ** 2 - 1))))
    horizons = 2.0 * (math.log(1.0 / band) + 5.0) / slowest
    settle, peak = _batch_settling(numerators, denominators, horizons, steps, band)
    return settle.reshape(grid_alpha.shape), peak.reshape(grid_alpha.shape)


def settling_error(alpha, zeta, omega_n_ts, horizon=60.0, steps=6000):
    """Largest relative error of the standard form's step response at and after wn*ts."""
    times = np.linspace(omega_n_ts, max(horizon, 2 * omega_n_ts), steps)
    response = step_response([1.0], standard_denominator(alpha, zeta), times)
    return float(np.max(np.abs(response - 1.0)))


def standard_form(denominator):
    """Map a third-order denominator to (alpha, zeta, omega_n).

    With three real poles the fastest is taken as the lone real pole.
    """
    poles = _check_stable(denominator)
    complex_poles = poles[np.abs(poles.imag) > 1e-9 * np.abs(poles)]
    if len(complex_poles):
        pair = complex_poles[0]
        real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)][0].real
        omega_n = abs(pair)
        zeta = -pair.real / omega_n
    else:
        ordered = np.sort(-poles.real)
        real = -ordered[-1]
        omega_n = math.sqrt(ordered[0] * ordered[1])
        zeta = (ordered[0] + ordered[1]) / (2 * omega_n)
    return float(-real / omega_n), float(zeta), float(omega_n)


def _standard_forms(denominators):
    """Vectorised (alpha, zeta, omega_n) of many stable third-order denominators."""
    lead = denominators[:, :1]
    companions = np.zeros((len(denominators), 3, 3))
    companions[:, 0, :] = -denominators[:, 1:] / lead
    companions[:, 1, 0] = 1.0
    companions[:, 2, 1] = 1.0
    poles = np.linalg.eigvals(companions)
    stable = np.all(poles.real < 0, axis=1)
    imaginary = np.abs(poles.imag)
    has_pair = imaginary.max(axis=1) > 1e-9 * np.abs(poles).max(axis=1)

    # With a complex pair the real pole is the one with the smallest imaginary part
    order = np.argsort(imaginary, axis=1)
    real = np.take_along_axis(poles, order[:, :1], axis=1)[:, 0].real
    pair = np.take_along_axis(poles, order[:, 2:], axis=1)[:, 0]
    omega_pair = np.abs(pair)
    zeta_pair = -pair.real / np.where(omega_pair > 0, omega_pair, 1.0)

    # With three real poles the fastest is taken as the lone real pole
    rates = np.sort(-poles.real, axis=1)
    omega_real = np.sqrt(np.abs(rates[:, 0] * rates[:, 1]))
    zeta_real = (rates[:, 0] + rates[:, 1]) / (2 * np.where(omega_real > 0, omega_real, 1.0))
    omega_n = np.where(has_pair, omega_pair, omega_real)
    zeta = np.where(has_pair, zeta_pair, zeta_real)
    alpha = np.where(has_pair, -real, rates[:, 2]) / np.where(omega_n > 0, omega_n, 1.0)
    return np.where(stable, alpha, np.nan), np.where(stable, zeta, np.nan), omega_n


class SettlingMap:
    """Normalised settling time and robustness of the standard form on the (alpha, zeta) grid."""

    def __init__(self, log=print):
        log(f"sizing: settling map over {len(ALPHAS)} alphas and {len(ZETAS)} zetas")
        self.omega_ts, _ = settling_map(ALPHAS, ZETAS)
        factors = (1 - SPREAD, 1.0, 1 + SPREAD)
        moved_alphas = np.unique(np.round(np.outer(ALPHAS, factors), 6))
        moved_zetas = np.unique(np.round(np.outer(ZETAS, factors), 6))
        _, moved_peaks = settling_map(moved_alphas, moved_zetas)
        alpha_index = {value: i for i, value in enumerate(moved_alphas)}
        zeta_index = {value: i for i, value in enumerate(moved_zetas)}

        # Keep points whose overshoot stays inside the share of the band under the spreads
        self.robust = np.zeros(self.omega_ts.shape, dtype=bool)
        for i, alpha in enumerate(ALPHAS):
            for j, zeta in enumerate(ZETAS):
                worst = max(moved_peaks[alpha_index[round(alpha * fa, 6)],
                                        zeta_index[round(zeta * fz, 6)]]
                            for fa in factors for fz in factors)
                self.robust[i, j] = (np.isfinite(self.omega_ts[i, j])
                                     and worst <= OVERSHOOT_SHARE * BAND)
        log(f"sizing: {int(self.robust.sum())} of {self.robust.size} (alpha, zeta) points keep "
            f"the overshoot inside {OVERSHOOT_SHARE} of the band")

    def lookup(self, alpha, zeta):
        """Interpolated wn*ts, and whether all four surrounding grid points are robust."""
        log_alphas = np.log(ALPHAS)
        with np.errstate(invalid="ignore", divide="ignore"):
            row = np.interp(np.log(alpha), log_alphas, np.arange(len(ALPHAS)))
            column = np.interp(zeta, ZETAS, np.arange(len(ZETAS)))
        inside = ((alpha >= ALPHAS[0]) & (alpha <= ALPHAS[-1])
                  & (zeta >= ZETAS[0]) & (zeta <= ZETAS[-1]))
        row = np.where(inside, row, 0.0)
        column = np.where(inside, column, 0.0)
        low_row = np.minimum(np.floor(row).astype(int), len(ALPHAS) - 2)
        low_column = np.minimum(np.floor(column).astype(int), len(ZETAS) - 2)
        row_fraction, column_fraction = row - low_row, column - low_column
        corners = [(low_row + i, low_column + j, (row_fraction if i else 1 - row_fraction)
                    * (column_fraction if j else 1 - column_fraction))
                   for i in (0, 1) for j in (0, 1)]
        omega_ts = sum(weight * self.omega_ts[r, c] for r, c, weight in corners)
        robust = inside & np.all([self.robust[r, c] for r, c, _ in corners], axis=0)
        return np.where(inside, omega_ts, np.inf), robust
