"""Closed-loop poles"""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from lapwing import measure, post

# Responses that the pole decks write, and the sweeps of each
RESPONSES = ("dm", "cm_out", "cm_first")
COMMON_MODE = ("cm_out", "cm_first")
CIRCUIT = "circuit"
SCALED = ("double", "triple")

# Vector fit
# The order grows a pair of poles at a time until the relative rms error is met, and no further,
# because a fit past the data's precision places spurious poles, some on the right.
FIT_ERROR = 1e-5
MOST_PAIRS = 20
RELOCATIONS = 30

# A circuit pole stays within 10% when the bench's DC equivalents grow two or three times, while a
# bench pole moves with them
MOVED = 0.1

# A pole whose step weight is under 1e-4 moves 0.05% settling by less than a fifth of its band
WEIGHT = 1e-4


class PoleError(RuntimeError):
    """A response that cannot be read or fitted."""


def log(message):
    print(message, file=sys.stderr, flush=True)


# Vector fit

def _basis(s, poles):
    """Columns 1/(s - a) of each real pole, and the real pair form of each complex one."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _upper(roots):
    """Real roots and the upper member of each complex pair."""
    kept = []
    for root in roots:
        if abs(root.imag) <= 1e-9 * abs(root):
            kept.append(complex(root.real, 0.0))
        elif root.imag > 0:
            kept.append(complex(root))
    return kept


def _solve(matrix, target):
    """Least squares with each column scaled to unit norm."""
    scale = np.linalg.norm(matrix, axis=0)
    scale[scale == 0] = 1.0
    return np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale


def _relocate(s, response, poles, weight):
    """One relaxed vector-fitting step: the zeros of the weighting function become the poles."""
    basis = _basis(s, poles)
    count = basis.shape[1]
    rows = np.hstack([basis, np.ones((s.size, 1)), -response[:, None] * basis,
                      -response[:, None]]) * weight[:, None]
    matrix = np.vstack([rows.real, rows.imag])

    # Fix the weighting function's mean real part instead of its constant
    size = np.linalg.norm(matrix)
    relaxation = np.concatenate([np.zeros(count + 1), np.sum(basis, axis=0).real, [s.size]])
    matrix = np.vstack([matrix, relaxation * size / s.size])
    target = np.concatenate([np.zeros(2 * s.size), [size]])
    solution = _solve(matrix, target)
    residues, constant = solution[count + 1:2 * count + 1], solution[-1]
    if abs(constant) < 1e-8:
        constant = math.copysign(1e-8, constant)

    # Take the zeros from the weighting function's state space
    state = np.zeros((count, count))
    drive = np.zeros(count)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            state[index, index] = pole.real
            drive[index] = 1.0
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag],
                                                        [-pole.imag, pole.real]]
            drive[index] = 2.0
            index += 2
    return _upper(np.linalg.eigvals(state - np.outer(drive, residues) / constant))


def fit_order(frequency, response, pairs):
    """Fit a rational function with the given number of starting pole pairs.

    Returns (poles, residues, constant, relative rms error), with each complex pair listed as
    both members. The poles are not reflected into the left half-plane, so that a pole on the
    right stays where the data put it.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    weight = 1 / np.abs(response)

    # Start from lightly damped pairs spread over the band
    spread = 2 * np.pi * np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), pairs)
    poles = [complex(-omega / 100, omega) for omega in spread]
    for _ in range(RELOCATIONS):
        poles = _relocate(s, response, poles, weight)

    # Find the residues of the final poles
    basis = np.hstack([_basis(s, poles), np.ones((s.size, 1))])
    rows = basis * weight[:, None]
    solution = _solve(np.vstack([rows.real, rows.imag]),
                      np.concatenate([(response * weight).real, (response * weight).imag]))
    error = math.sqrt(np.mean(np.abs((basis @ solution - response) * weight) ** 2))
    full_poles, residues = [], []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            full_poles.append(pole)
            residues.append(complex(solution[index]))
            index += 1
        else:
            residue = complex(solution[index], solution[index + 1])
            full_poles += [pole, pole.conjugate()]
            residues += [residue, residue.conjugate()]
            index += 2
    return np.array(full_poles), np.array(residues), solution[-1], error


def fit_response(frequency, response, target=FIT_ERROR, first_pairs=2, most_pairs=MOST_PAIRS):
    """Fit the lowest order from first_pairs on that meets the target error; returns a dict."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size != response.size or frequency.size < 20:
        raise PoleError("a response needs at least 20 points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise PoleError("non-finite point in the response")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PoleError("frequencies must be positive and increase")
    if np.any(np.abs(response) == 0):
        raise PoleError("the response is zero at some frequency")
    errors = []
    for pairs in range(first_pairs, most_pairs + 1):
        poles, residues, constant, error = fit_order(frequency, response, pairs)
        errors.append(error)
        if error <= target:
            return {"poles": poles, "residues": residues, "constant": constant, "error": error,
                    "pairs": pairs, "scale": float(np.max(np.abs(response))),
                    "top_hz": float(frequency[-1])}
    raise PoleError(f"no fit up to {2 * most_pairs} poles meets a relative rms error of "
                    f"{target:g}; the best was {min(errors):.3g}")


# Pole figures

def pole_frequency_mhz(pole):
    return abs(pole) / 2 / math.pi / 1e6


def damping(pole):
    return -pole.real / abs(pole)


def slowest(poles):
    """The pole that decays slowest, the one with the smallest real part's magnitude."""
    if len(poles) == 0:
        raise PoleError("no pole to choose from")
    return min(poles, key=lambda pole: (abs(pole.real), -pole.imag))


def third_order_poles(alpha, zeta, omega_n):
    """Poles of alpha wn^3 / ((s + alpha wn)(s^2 + 2 zeta wn s + wn^2))."""
    if alpha <= 0 or zeta <= 0 or omega_n <= 0:
        raise ValueError("alpha, zeta and omega_n must be positive")
    root = cmath.sqrt(zeta**2 - 1)
    return np.array([complex(-alpha * omega_n, 0.0), omega_n * (-zeta + root),
                     omega_n * (-zeta - root)])


def classify(fit, scaled_fits):
    """Sort a fit's poles into rows of (pole, weight, kind).

    kind is "above" for a pole past the sweep's top, where the fit only shapes the response beyond
    the data; "moved" for a pole that moved in a fit with the bench's DC equivalents scaled, which
    is the bench's or one that the fit cannot place within 10%; and "circuit" for the others.
    """
    top = 2 * math.pi * fit["top_hz"]
    rows = []
    for pole, residue in zip(fit["poles"], fit["residues"]):
        weight = abs(residue / pole) / fit["scale"]
        if abs(pole) > top:
            kind = "above"
        elif any(min(abs(other - pole) for other in scaled["poles"]) > MOVED * abs(pole)
                 for scaled in scaled_fits):
            kind = "moved"
        else:
            kind = "circuit"
        rows.append((pole, weight, kind))
    return rows


def response_figures(name, rows):
    """Slowest weighty circuit pole of one response and its right-half-plane poles."""
    for pole, weight, kind in sorted(rows, key=lambda row: abs(row[0].real)):
        if pole.imag >= 0:
            log(f"poles {name}: {pole_frequency_mhz(pole):.5g} MHz, damping {damping(pole):.4f}, "
                f"weight {weight:.2e}, {kind}")
    candidates = [pole for pole, weight, kind in rows if kind == "circuit" and weight >= WEIGHT]
    if not candidates:
        raise PoleError(f"{name}: no circuit pole of weight {WEIGHT:g} or more in the band")
    pole = slowest(candidates)
    right = [pole for pole, _, kind in rows if kind != "above" and pole.real >= 0]
    return pole, right


def read_response(folder, name, tag):
    path = Path(folder) / f"poles_{name}_{tag}.dat"
    data = measure.read_wrdata(path)
    for column in ("frequency", "re", "im"):
        if column not in data:
            raise PoleError(f"{path}: no column {column}")
    return data["frequency"], data["re"] + 1j * data["im"]


def pole_figures(folder):
    """Figures of the closed-loop poles from the sweeps that a pole deck wrote into folder."""
    figures = {}
    slowest_poles = {}
    right = 0
    moved = 0
    worst_error = 0.0
    for name in RESPONSES:
        # Fit the scaled benches from the circuit's order on, so that their poles line up
        fits = {}
        for tag in (CIRCUIT,) + SCALED:
            frequency, response = read_response(folder, name, tag)
            first = fits[CIRCUIT]["pairs"] if fits else 2
            fits[tag] = fit_response(frequency, response, first_pairs=first)
            log(f"poles {name} {tag}: {len(fits[tag]['poles'])} poles, "
                f"relative rms error {fits[tag]['error']:.2e}")
        rows = classify(fits[CIRCUIT], [fits[tag] for tag in SCALED])
        pole, right_poles = response_figures(name, rows)
        for unstable in right_poles:
            log(f"error: {name} has a pole in the right half-plane at "
                f"{unstable.real:.4g} {unstable.imag:+.4g}j rad/s")
        slowest_poles[name] = pole
        right += len(right_poles)
        moved += sum(1 for _, _, kind in rows if kind == "moved")
        worst_error = max(worst_error, fits[CIRCUIT]["error"])
        figures[f"{name}_slowest_mhz"] = pole_frequency_mhz(pole)
        figures[f"{name}_slowest_damping"] = damping(pole)

    # Take the slowest over every response
    pole = slowest(list(slowest_poles.values()))
    figures["slowest_mhz"] = pole_frequency_mhz(pole)
    figures["slowest_damping"] = damping(pole)
    figures["slowest_tau_ns"] = 1e9 / abs(pole.real)
    figures["rhp_poles"] = right
    figures["moved_poles"] = moved
    figures["fit_error_max"] = worst_error
    return figures, slowest_poles


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log(f"reading the pole sweeps in {folder}")
    try:
        figures, _ = pole_figures(folder)
    except (PoleError, OSError, ValueError) as error:
        log(f"error: {error}")
        return 1
    post.report(figures)
    if figures["rhp_poles"]:
        log(f"error: {figures['rhp_poles']} poles in the right half-plane")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
