"""Candidates and the choice among them"""

import math
from dataclasses import dataclass
from itertools import product

import numpy as np

from lapwing.sizing.loops import Loop
from lapwing.sizing.settling import (_batch_settling, _standard_forms, overshoot,
                                     standard_denominator)
from lapwing.sizing.targets import BAND, CAP_SPREAD, OVERSHOOT_SHARE, SPREAD, TARGET_SETTLE


@dataclass(frozen=True)
class Candidate:
    """One sized loop: its supply current, nominal loop, capacitor-corner loops, a preference
    among equal currents (the estimated settling time), its device sizes, and its capacitors."""

    current: float
    loop: Loop
    corner_loops: tuple = ()
    preference: float = 0.0
    details: tuple = ()
    capacitors: "Capacitors" = None

    def key(self):
        """Order by current, then by preference (lower first), then by the loop itself."""
        return ((self.current, self.preference) + tuple(self.loop.denominator())
                + tuple(self.loop.numerator()))


def _perturbations(numerator, denominator, spread=SPREAD):
    """Systems with alpha, zeta and omega_n each moved by -spread, 0 and +spread.

    Works on single polynomials or on rows of many; zeros and DC gain are kept.
    """
    numerator, denominator = np.atleast_2d(numerator), np.atleast_2d(denominator)
    alpha, zeta, omega_n = _standard_forms(denominator)
    factors = (1 - spread, 1.0, 1 + spread)
    numerators, denominators = [], []
    for alpha_factor, zeta_factor, omega_factor in product(factors, factors, factors):
        moved = standard_denominator(alpha * alpha_factor, zeta * zeta_factor,
                                     omega_n * omega_factor)
        denominators.append(np.stack(np.broadcast_arrays(*moved), axis=1)
                            * denominator[:, -1:])
        numerators.append(numerator)
    return numerators, denominators, alpha, zeta, omega_n


def _slowest_rate(alpha, zeta, omega_n):
    pair = np.where(zeta < 1, zeta, zeta - np.sqrt(np.abs(zeta ** 2 - 1)))
    return np.minimum(alpha, pair) * omega_n


def _screen(loops, corner_loops, band=BAND, steps=1500):
    """Worst overshoot of many loops over the spreads and capacitor corners, vectorised."""
    numerator = np.stack(np.broadcast_arrays(*loops.numerator()), axis=1)
    denominator = np.stack(np.broadcast_arrays(*loops.denominator()), axis=1)
    numerators, denominators, alpha, zeta, omega_n = _perturbations(numerator, denominator)
    for corner in corner_loops:
        numerators.append(np.stack(np.broadcast_arrays(*corner.numerator()), axis=1))
        denominators.append(np.stack(np.broadcast_arrays(*corner.denominator()), axis=1))
    count = len(numerator)
    rate = (1 - SPREAD) ** 2 * (1 - CAP_SPREAD) * _slowest_rate(alpha, zeta, omega_n)
    horizons = np.tile(2.0 * (math.log(1.0 / band) + 5.0) / rate, len(numerators))
    with np.errstate(all="ignore"):
        _, peaks = _batch_settling(np.concatenate(numerators), np.concatenate(denominators),
                                   horizons, steps, band)
    peaks = np.where(np.isfinite(peaks), peaks, np.inf)
    return peaks.reshape(len(numerators), count).max(axis=0)


def worst_overshoot(candidate, spread=SPREAD, points=4000):
    """Largest overshoot with alpha, zeta and omega_n each moved by +-spread (27 systems)
    and at the capacitor corners."""
    numerators, denominators, _, _, _ = _perturbations(candidate.loop.numerator(),
                                                       candidate.loop.denominator(), spread)
    systems = [(n[0], d[0]) for n, d in zip(numerators, denominators)]
    systems += [(loop.numerator(), loop.denominator()) for loop in candidate.corner_loops]
    return max(overshoot(numerator, denominator, points) for numerator, denominator in systems)


def check_candidate(candidate, target=TARGET_SETTLE, band=BAND):
    """Return (accepted, settle time, worst overshoot) of one candidate."""
    settle = candidate.loop.settling_time(band)
    if settle > target:
        return False, settle, math.nan
    peak = worst_overshoot(candidate)
    return peak <= OVERSHOOT_SHARE * band, settle, peak


def choose(candidates, target=TARGET_SETTLE, band=BAND, report=None):
    """Least-current candidate that settles in time and keeps its overshoot inside
    OVERSHOOT_SHARE of the band under the spreads; the order given does not matter."""
    for candidate in sorted(candidates, key=Candidate.key):
        accepted, settle, peak = check_candidate(candidate, target, band)
        if report:
            report(candidate, accepted, settle, peak)
        if accepted:
            return candidate
    raise ValueError("no candidate settles in time with a robust overshoot")
