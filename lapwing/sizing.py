"""OTA pole-positioning sizing"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from lapwing.gmid import TABLE_FOLDER, Table

OUTPUT_PATH = Path(__file__).resolve().parent / "ota_sizing.json"
GENERATED_BY = "python3 -m lapwing.sizing (generated file, edit the sizing code instead)"

# Settling target and robustness
BAND = 5e-4
TARGET_SETTLE = 20e-9
OVERSHOOT_SHARE = 0.7
SPREAD = 0.10
CAP_SPREAD = 0.10
HOT_SETTLE_LIMIT = 37e-9
MIN_PHASE_MARGIN = 60.0

# The zero pair of the Ahuja loop keeps its gain margin under about 8 dB over the whole
# search space, so 6 dB is asked for rather than the usual 10
MIN_GAIN_MARGIN = 6.0

# Hold network per side
SAMPLING_CAP = 1e-12
SUMMING_EXTRA = 0.1e-12
LOAD_CAP = 0.5e-12
LOAD_WIRE = 50e-15
COMPENSATION_CAP = 1.4e-12
PREDICTED_STEP = 0.1

# Allowances for switch junctions and wire on OTA nodes
CASCODE_NODE_EXTRA = 10e-15
FIRST_OUTPUT_EXTRA = 10e-15
OUTPUT_EXTRA = 15e-15

# In hold each CMFB refresh capacitor sits beside its sense capacitor, 50 fF + 50 fF from each
# output (and each first-stage output) to a control node that carries no differential signal
CMFB_CAP = 100e-15

# Bottom plate per side: met3 plate, wire, and the input, flip and zero switch junctions
BOTTOM_PLATE_CAP = 60e-15

# Bootstrapped flip and next-stage switches, W 12 L 0.15 at VGS 0.85 vdd with the source at
# 0.9 V (device operating point at tt); each sits in series with its capacitor
SWITCH_RESISTANCE = {27: 83.0, 125: 105.0}

# The NMOS cascode's source sits about 0.35 V above its body, so gmbs adds about 15% to the
# conductance looking into it (device operating point at tt); the tables are swept at VSB 0
CASCODE_BODY_FACTOR = 0.15

# Supply, swing and gain
VDD_NOMINAL = 1.8
VDD_LOW = 1.62
INPUT_COMMON_MODE = 0.9
OUTPUT_COMMON_MODE = 0.9
OUTPUT_SWING = 0.25
HEADROOM = 0.05
MIN_GAIN_DB = 75.0
MIN_GAIN_HOT_DB = 66.0

# Slewing of OUTPUT_SWING per side must fit in SLEW_TIME on top of the linear settling
SLEW_TIME = 3e-9

# Layout grid
WIDTH_GRID = 0.05
MIN_WIDTH = 0.42

# Device kinds: model, lengths searched, gm/ID choices (None where the pole placement sets it)
KINDS = {
    "input_pair": ("nfet_01v8_lvt", (0.35, 0.5), None),
    "tail": ("nfet_01v8", (1.0,), (10.0, 14.0, 18.0)),
    "nmos_cascode": ("nfet_01v8_lvt", (0.35,), None),
    "pmos_cascode": ("pfet_01v8", (0.5,), (14.0,)),
    "pmos_load": ("pfet_01v8", (1.0,), (12.0,)),
    "second_stage": ("pfet_01v8_lvt", (0.35, 0.5, 1.0), None),
    "second_stage_load": ("nfet_01v8", (0.5, 1.0), (10.0,)),
}
COUNTS = {"input_pair": 2, "tail": 1, "nmos_cascode": 2, "pmos_cascode": 2, "pmos_load": 2,
          "second_stage": 2, "second_stage_load": 2}

# Search grid
FIRST_CURRENTS = np.arange(50e-6, 160.1e-6, 10e-6)
SECOND_CURRENTS = np.arange(150e-6, 400.1e-6, 25e-6)
PAIR_GM_IDS = np.arange(8.0, 16.1, 1.0)
CASCODE_GM_IDS = np.arange(8.0, 24.1, 2.0)
SECOND_GM_IDS = np.arange(3.0, 12.1, 1.0)
SCREEN_CHUNK = 256
SCREEN_LIMIT = 20000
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


# Closed loop of the cascode-compensated OTA

@dataclass(frozen=True)
class Loop:
    """Small-signal hold loop of one half circuit, with infinite output resistances.

    The input pair (gm1) drives the cascode node X (C1), the cascode (gmc) carries X to the
    first-stage output Y (C2), the second stage (gm2) drives the output (CL), and Cc joins
    the output to X. With vin = u - beta vout the node equations are

        X:    gm1 vin + gmc vX + s C1 vX + s Cc (vX - vout) = 0
        Y:    s C2 vY - gmc vX = 0
        out:  gm2 vY + s CL vout + s Cc (vout - vX) = 0

    and vout/u is numerator()/denominator(), highest power of s first.
    """

    gm1: float
    gmc: float
    gm2: float
    cc: float
    c1: float
    c2: float
    cl: float
    beta: float

    def numerator(self):
        # Zero pair at +-sqrt(gm2 gmc/(C2 Cc)) from the feedforward through Cc
        terms = (-self.gm1 * self.c2 * self.cc, 0.0 * self.gm1, self.gm1 * self.gm2 * self.gmc)
        return np.array(np.broadcast_arrays(*terms))

    def denominator(self):
        terms = (self.c2 * (self.cl * self.c1 + self.cc * (self.cl + self.c1)),
                 self.c2 * (self.gmc * (self.cl + self.cc) - self.gm1 * self.beta * self.cc),
                 self.cc * self.gm2 * self.gmc,
                 self.gm1 * self.beta * self.gm2 * self.gmc)
        return np.array(np.broadcast_arrays(*terms))

    def standard_form(self):
        """Return (alpha, zeta, omega_n) of the closed-loop poles."""
        return standard_form(self.denominator())

    def settling_time(self, band=BAND):
        return settling_time(self.numerator(), self.denominator(), band)

    def overshoot(self):
        return overshoot(self.numerator(), self.denominator())


@dataclass(frozen=True)
class StandardLoop:
    """All-pole closed loop in the standard form, for candidates given by alpha, zeta, omega_n."""

    alpha: float
    zeta: float
    omega_n: float

    def numerator(self):
        return np.array([1.0])

    def denominator(self):
        return standard_denominator(self.alpha, self.zeta, self.omega_n)

    def standard_form(self):
        return self.alpha, self.zeta, self.omega_n

    def settling_time(self, band=BAND):
        return settling_time(self.numerator(), self.denominator(), band)

    def overshoot(self):
        return overshoot(self.numerator(), self.denominator())


@dataclass(frozen=True)
class HoldNetwork:
    """Half circuit in hold with the elements that the three-node loop lumps or leaves out.

    It extends the closed loop at feedback factor beta of "Systematic Steps in Design of a
    CMOS Two-Stage Cascode-Compensated OTA" (Kashmiri, Hedayati and Shoaei, ICM 2003),
    section 2, whose settling analysis (sections 3 and 4) then applies unchanged. On top of
    Loop it keeps the summing node S (csum) and the bottom plate B (cbottom) as
    nodes, the flip switch (rflip) between B and the output, the next stage's capacitor
    (cload) behind its own switch (rload) at node L, the input pair's gate-drain capacitance
    (cin_gd) and the second stage's (cmiller) as bridges, and the conductances gx, gcas, gy
    and gout. The flip-around joins each output, through Cs, to the other half's input, so
    in the differential half circuit the pair's gate sits at vin = -vS. With vcas = vY - vX
    the node equations are

        S:    s csum vS + s Cs (vS - vB) + s cin_gd (vS + vX) = 0
        X:    -gm1 vS + gx vX + gmc vX - gcas vcas + s cx vX + s Cc (vX - vout)
              + s cin_gd (vX + vS) = 0
        Y:    -gmc vX + gcas vcas + gy vY + s cy vY + s cmiller (vY - vout) = 0
        out:  gm2 vY + gout vout + (vout - vB)/rflip + (vout - vL)/rload + s cout vout
              + s Cc (vout - vX) + s cmiller (vout - vY) = 0
        B:    (vB - vout)/rflip + s cbottom vB + s Cs (vB - vS) = 0
        L:    (vL - vout)/rload + s cload vL = 0

    The hold starts, as in the bench, with the outputs shorted, the summing nodes at vcm and
    the bottom plates at the sampled input, so the step is the initial state vB = 1. S has
    no conductance, which puts one pole at zero; vout(s) is then 1/s times
    numerator()/denominator(), so their step response is the hold transient.
    """

    gm1: float
    gmc: float
    gm2: float
    gx: float
    gcas: float
    gy: float
    gout: float
    cc: float
    cx: float
    cy: float
    cout: float
    cin_gd: float
    cmiller: float
    csum: float
    cs: float
    cbottom: float
    cload: float
    rflip: float
    rload: float

    NODES = ("summing", "cascode", "first_output", "output", "bottom", "load")

    @property
    def beta(self):
        return self.cs / (self.cs + self.csum + self.cin_gd)

    def matrices(self):
        """Conductance and capacitance matrices (G, C), with G v + s C v = 0 at each node."""
        summing, x, y, out, bottom, load = range(len(self.NODES))
        conductance = np.zeros((6, 6))
        capacitance = np.zeros((6, 6))

        def bridge(matrix, first, second, value):
            matrix[first, first] += value
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value

        # Transconductances and device conductances
        conductance[x, summing] -= self.gm1
        conductance[x, x] += self.gx + self.gmc
        conductance[y, x] -= self.gmc
        bridge(conductance, x, y, self.gcas)
        conductance[y, y] += self.gy
        conductance[out, y] += self.gm2
        conductance[out, out] += self.gout

        # Switches in series with Cs and with the next stage's capacitor
        bridge(conductance, out, bottom, 1.0 / self.rflip)
        bridge(conductance, out, load, 1.0 / self.rload)

        # Grounded capacitances
        for node, value in ((summing, self.csum), (x, self.cx), (y, self.cy), (out, self.cout),
                            (bottom, self.cbottom), (load, self.cload)):
            capacitance[node, node] += value

        # Bridging capacitances; the pair's gate is at -vS, so its signs are crossed
        bridge(capacitance, summing, bottom, self.cs)
        bridge(capacitance, x, out, self.cc)
        bridge(capacitance, y, out, self.cmiller)
        capacitance[[summing, x, summing, x], [summing, x, x, summing]] += self.cin_gd
        return conductance, capacitance

    def _state_space(self):
        conductance, capacitance = self.matrices()
        matrix = -np.linalg.solve(capacitance, conductance)
        initial = np.zeros(len(matrix))
        initial[self.NODES.index("bottom")] = 1.0
        output = np.zeros(len(matrix))
        output[self.NODES.index("output")] = 1.0
        return matrix, initial, output

    def _modes(self):
        """Closed-loop poles and the residues of vout at them, the pole at zero first."""
        matrix, initial, output = self._state_space()
        poles, vectors = np.linalg.eig(matrix)
        residues = (output @ vectors) * np.linalg.solve(vectors, initial)
        order = np.argsort(np.abs(poles))
        return poles[order], residues[order]

    def denominator(self):
        """Characteristic polynomial without the summing node's pole at zero."""
        poles, _ = self._modes()
        return np.real(np.poly(poles[1:]))

    def numerator(self):
        # Sum the partial fractions of s vout(s), r0 + sum of ri s/(s - pi); their leading
        # terms add up to vout at zero time, which is zero, and are dropped
        poles, residues = self._modes()
        others = poles[1:]
        numerator = residues[0] * np.poly(others)
        for index, residue in enumerate(residues[1:]):
            numerator = numerator + residue * np.append(np.poly(np.delete(others, index)), 0.0)
        return np.real(numerator[1:])

    def standard_form(self):
        """(alpha, zeta, omega_n) of the three slowest closed-loop poles."""
        poles = np.roots(self.denominator())
        slowest = poles[np.argsort(np.abs(poles))[:3]]
        return standard_form(np.real(np.poly(slowest)))

    def settling_time(self, band=BAND):
        return settling_time(self.numerator(), self.denominator(), band)

    def overshoot(self):
        return overshoot(self.numerator(), self.denominator())


def loop_margins(loop, points=2000):
    """Phase margin (degrees) and gain margin (dB) of the hold loop's loop gain.

    The loop gain is beta N/(D - beta N) with N and D the closed loop's polynomials. Works on
    a single loop or on a loop whose fields are arrays; a loop that never crosses unity
    gets a nan phase margin, and one whose phase never reaches -180 degrees an infinite
    gain margin.
    """
    numerator = np.atleast_2d((loop.beta * loop.numerator()).T)
    denominator = np.atleast_2d(loop.denominator().T)
    open_loop = denominator - np.concatenate([np.zeros((len(numerator), 1)), numerator], axis=1)
    crossover = np.atleast_1d(loop.gm1 * loop.beta / loop.cc)
    s = 1j * crossover[:, None] * np.logspace(-1.5, 2.0, points)[None, :]
    response = ((numerator[:, :1] * s + numerator[:, 1:2]) * s + numerator[:, 2:]) / (
        ((open_loop[:, :1] * s + open_loop[:, 1:2]) * s + open_loop[:, 2:3]) * s
        + open_loop[:, 3:])
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response), axis=1)
    rows = np.arange(len(magnitude))

    # Take the first unity crossing and the first crossing of -180 degrees
    unity = (magnitude[:, :-1] >= 1) & (magnitude[:, 1:] < 1)
    found = unity.any(axis=1)
    phase_margin = np.where(found, 180.0 + np.degrees(phase[rows, np.argmax(unity, axis=1)]),
                            np.nan)
    half_turn = (phase[:, :-1] > -np.pi) & (phase[:, 1:] <= -np.pi)
    turned = half_turn.any(axis=1)
    gain_margin = np.where(turned, -20 * np.log10(magnitude[rows, np.argmax(half_turn, axis=1)]),
                           np.inf)
    if np.ndim(loop.gm1) == 0:
        return float(phase_margin[0]), float(gain_margin[0])
    return phase_margin, gain_margin


def crossover_frequency(loop, points=4000):
    """Unity-gain frequency of the loop gain in Hz."""
    numerator = loop.beta * loop.numerator()
    open_loop = loop.denominator() - np.concatenate([[0.0], numerator])
    omega = loop.gm1 * loop.beta / loop.cc * np.logspace(-1.5, 2.0, points)
    magnitude = np.abs(np.polyval(numerator, 1j * omega) / np.polyval(open_loop, 1j * omega))
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not crossing.size:
        raise ValueError("loop gain does not cross unity in the search range")
    low, high = crossing[0], crossing[0] + 1
    fraction = math.log(magnitude[low]) / math.log(magnitude[low] / magnitude[high])
    return float(omega[low] * (omega[high] / omega[low]) ** fraction / (2 * math.pi))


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


def place_poles(alpha, zeta, omega_n, cc, c1, c2, cl, beta):
    """Solve for gm1, gmc and gm2 that put the closed-loop poles at the standard form."""
    a1 = (2 * zeta + 1 / alpha) / omega_n
    a2 = (1 + 2 * zeta / alpha) / omega_n ** 2
    a3 = 1 / (alpha * omega_n ** 3)
    gm1 = cc / (beta * a1)
    gm2_gmc = c2 * (cl * c1 + cc * (cl + c1)) / (gm1 * beta * a3)
    gmc = (a2 * gm1 * beta * gm2_gmc / c2 + gm1 * beta * cc) / (cl + cc)
    return gm1, gmc, gm2_gmc / gmc


# Candidates and the choice among them

@dataclass(frozen=True)
class Candidate:
    """One sized loop: its supply current, nominal loop, capacitor-corner loops, a preference
    among equal currents (the estimated settling time) and its device sizes."""

    current: float
    loop: Loop
    corner_loops: tuple = ()
    preference: float = 0.0
    details: tuple = ()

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


# Device electrical values

@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    drain_current: float


@dataclass(frozen=True)
class OtaSmallSignal:
    gm1: float
    gmc: float
    gm2: float
    input_cap: float
    cascode_node_cap: float
    first_output_cap: float
    output_cap: float
    gain_db: float


LOOKUP_COLUMNS = ("gm_id", "id_per_um", "gm_gds", "cgg_per_um", "cgd_per_um", "cdb_per_um",
                  "vgs", "vdsat")


def _electrical(columns, current):
    """Absolute gm, gds, capacitances and voltages from per-micron table columns."""
    width = current / columns["id_per_um"]
    gm = columns["gm_id"] * current
    return {"gm": gm, "gds": gm / columns["gm_gds"], "w": width,
            "cgg": columns["cgg_per_um"] * width, "cgd": columns["cgd_per_um"] * width,
            "cdb": columns["cdb_per_um"] * width, "vgs": columns["vgs"],
            "vdsat": columns["vdsat"], "gm_id": columns["gm_id"]}


def device_values(device, temp, folder=TABLE_FOLDER):
    """Look up one device at its current density."""
    table = Table(device.model, device.l, temp, folder)
    density = device.drain_current / device.w
    columns = {name: table.at_current_density(name, density) for name in LOOKUP_COLUMNS}
    return _electrical(columns, device.drain_current)


def node_capacitances(values):
    """Input, cascode node (C1), first-stage output (C2) and output capacitances of the OTA."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, second = values["pmos_cascode"], values["second_stage"]
    second_load = values["second_stage_load"]

    # Count the input pair's gate-drain capacitance twice for the Miller effect to X
    input_cap = pair["cgg"] + pair["cgd"]

    # Take the cascode source junction equal to its drain junction
    cascode_node = pair["cdb"] + pair["cgd"] + cascode["cgg"] - cascode["cgd"] + cascode["cdb"]
    first_output = (cascode["cdb"] + cascode["cgd"] + pmos_cascode["cdb"] + pmos_cascode["cgd"]
                    + second["cgg"])
    output = second["cdb"] + second["cgd"] + second_load["cdb"] + second_load["cgd"]
    return input_cap, cascode_node, first_output, output


def gain_db(values):
    """DC gain of the telescopic first stage times the common-source second stage."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, load = values["pmos_cascode"], values["pmos_load"]
    second, second_load = values["second_stage"], values["second_stage_load"]
    down = pair["gds"] * cascode["gds"] / cascode["gm"]
    up = load["gds"] * pmos_cascode["gds"] / pmos_cascode["gm"]
    gain = pair["gm"] / (down + up) * second["gm"] / (second["gds"] + second_load["gds"])
    return 20 * np.log10(gain)


def headroom(values, vdd=VDD_LOW):
    """Spare voltage of each stack at the low supply, beyond every vdsat plus HEADROOM.

    The first-stage output sits at vdd - VSG of the second stage and the input pair's
    source at the input common mode less its VGS (body effect not included).
    """
    first_output = vdd - values["second_stage"]["vgs"]
    pair_source = INPUT_COMMON_MODE - values["input_pair"]["vgs"]
    return {
        "pmos_stack": values["second_stage"]["vgs"] - values["pmos_load"]["vdsat"]
        - values["pmos_cascode"]["vdsat"] - 2 * HEADROOM,
        "nmos_stack": first_output - pair_source - values["input_pair"]["vdsat"]
        - values["nmos_cascode"]["vdsat"] - 2 * HEADROOM,
        "tail": pair_source - values["tail"]["vdsat"] - HEADROOM,
        "output_high": vdd - OUTPUT_COMMON_MODE - OUTPUT_SWING
        - values["second_stage"]["vdsat"] - HEADROOM,
        "output_low": OUTPUT_COMMON_MODE - OUTPUT_SWING
        - values["second_stage_load"]["vdsat"] - HEADROOM,
    }


def small_signal(devices, temp, folder=TABLE_FOLDER):
    """Small-signal OTA half circuit from device sizes and currents."""
    values = {kind: device_values(device, temp, folder) for kind, device in devices.items()}
    input_cap, cascode_node, first_output, output = node_capacitances(values)
    ota = OtaSmallSignal(values["input_pair"]["gm"], values["nmos_cascode"]["gm"],
                         values["second_stage"]["gm"], input_cap, cascode_node, first_output,
                         output, float(gain_db(values)))
    return ota, values


def hold_loop(ota, cc=COMPENSATION_CAP, cap_scale=1.0):
    """Close the OTA in its hold network; cap_scale moves every passive capacitor."""
    sampling = SAMPLING_CAP * cap_scale
    parasitic = SUMMING_EXTRA * cap_scale + ota.input_cap
    beta = sampling / (sampling + parasitic)
    load = ((LOAD_CAP + LOAD_WIRE + OUTPUT_EXTRA + CMFB_CAP + BOTTOM_PLATE_CAP) * cap_scale
            + (1 - beta) * sampling + ota.output_cap)
    return Loop(ota.gm1, ota.gmc, ota.gm2, cc * cap_scale,
                CASCODE_NODE_EXTRA * cap_scale + ota.cascode_node_cap,
                (FIRST_OUTPUT_EXTRA + CMFB_CAP) * cap_scale + ota.first_output_cap, load, beta)


def hold_network(values, temp, cc=COMPENSATION_CAP, cap_scale=1.0):
    """Half circuit in hold with every element that the three-node loop lumps or leaves out."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, load = values["pmos_cascode"], values["pmos_load"]
    second, second_load = values["second_stage"], values["second_stage_load"]

    # Split the bridging gate-drain capacitances off the grounded node totals
    summing = SUMMING_EXTRA * cap_scale + pair["cgg"] - pair["cgd"]
    cascode_node = (CASCODE_NODE_EXTRA * cap_scale + pair["cdb"] + cascode["cgg"]
                    - cascode["cgd"] + cascode["cdb"])
    first_output = ((FIRST_OUTPUT_EXTRA + CMFB_CAP) * cap_scale + cascode["cdb"] + cascode["cgd"]
                    + pmos_cascode["cdb"] + pmos_cascode["cgd"] + second["cgg"] - second["cgd"])
    output = ((LOAD_WIRE + OUTPUT_EXTRA + CMFB_CAP) * cap_scale + second["cdb"]
              + second_load["cdb"] + second_load["cgd"])

    # Model the cascoded PMOS load at the first-stage output by its output conductance
    return HoldNetwork(
        gm1=pair["gm"], gmc=cascode["gm"] * (1 + CASCODE_BODY_FACTOR), gm2=second["gm"],
        gx=pair["gds"], gcas=cascode["gds"], gy=load["gds"] * pmos_cascode["gds"]
        / pmos_cascode["gm"], gout=second["gds"] + second_load["gds"], cc=cc * cap_scale,
        cx=cascode_node, cy=first_output, cout=output, cin_gd=pair["cgd"],
        cmiller=second["cgd"], csum=summing, cs=SAMPLING_CAP * cap_scale,
        cbottom=BOTTOM_PLATE_CAP * cap_scale, cload=LOAD_CAP * cap_scale,
        rflip=SWITCH_RESISTANCE[temp], rload=SWITCH_RESISTANCE[temp])


def slew_times(devices, loop):
    """Slewing time of OUTPUT_SWING per side for the first and second stage."""
    first = loop.cc * OUTPUT_SWING / devices["tail"].drain_current
    second = (loop.cl + loop.cc) * OUTPUT_SWING / devices["second_stage_load"].drain_current
    return first, second


def evaluate(devices, cc=COMPENSATION_CAP, folder=TABLE_FOLDER):
    """Loop, settling, gain and headroom of a sized OTA at 27 C and 125 C."""
    result = {}
    for temp in (27, 125):
        ota, values = small_signal(devices, temp, folder)
        loop = hold_loop(ota, cc)
        phase_margin, gain_margin = loop_margins(loop)

        # Predict the step from the full hold network, the margins from the three-node loop
        network = hold_network(values, temp, cc)
        alpha, zeta, omega_n = network.standard_form()
        result[temp] = {"ota": ota, "values": values, "loop": loop, "network": network,
                        "alpha": alpha, "zeta": zeta, "omega_n": omega_n,
                        "phase_margin": phase_margin, "gain_margin": gain_margin,
                        "settle": network.settling_time(), "overshoot": network.overshoot(),
                        "loop_settle": loop.settling_time(), "headroom": headroom(values)}
    return result


# Search

def _lookup(table, name, gm_id):
    """Vectorised lookup on the strong-inversion branch; nan outside the table."""
    gm_ids = table.branch["gm_id"][::-1]
    values = table.branch[name][::-1]
    gm_id = np.asarray(gm_id, dtype=float)
    result = np.interp(gm_id, gm_ids, values)
    return np.where((gm_id >= gm_ids[0]) & (gm_id <= gm_ids[-1]), result, np.nan)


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


def _size_family(choice, tables, settling, target=TARGET_SETTLE):
    """Evaluate the current and gm/ID grid for one set of lengths and fixed gm/IDs at 27 C."""
    table = {kind: tables[(KINDS[kind][0], choice[kind][0], 27)] for kind in KINDS}
    grids = np.meshgrid(FIRST_CURRENTS, SECOND_CURRENTS, PAIR_GM_IDS, CASCODE_GM_IDS,
                        SECOND_GM_IDS, indexing="ij")
    first, second, pair_gm_id, cascode_gm_id, second_gm_id = (grid.ravel() for grid in grids)
    currents = {"input_pair": first, "tail": 2 * first, "nmos_cascode": first,
                "pmos_cascode": first, "pmos_load": first, "second_stage": second,
                "second_stage_load": second}
    gm_ids = {"input_pair": pair_gm_id, "nmos_cascode": cascode_gm_id,
              "second_stage": second_gm_id}

    # Device values from the tables
    values = {}
    for kind in KINDS:
        fixed_gm_id = choice[kind][1]
        gm_id = gm_ids[kind] if fixed_gm_id is None else np.full(first.shape, fixed_gm_id)
        columns = {name: _lookup(table[kind], name, gm_id) for name in LOOKUP_COLUMNS}
        values[kind] = _electrical(columns, currents[kind])

    # Drop points that miss gain or headroom before the loop analysis
    margins = headroom(values)
    keep = ((gain_db(values) >= MIN_GAIN_DB)
            & np.all([margin >= 0 for margin in margins.values()], axis=0))
    input_cap, cascode_node, first_output, output = node_capacitances(values)
    ota = OtaSmallSignal(values["input_pair"]["gm"], values["nmos_cascode"]["gm"],
                         values["second_stage"]["gm"], input_cap, cascode_node, first_output,
                         output, None)
    loop = hold_loop(ota)
    keep &= first * 2 >= loop.cc * OUTPUT_SWING / SLEW_TIME
    keep &= second >= (loop.cl + loop.cc) * OUTPUT_SWING / SLEW_TIME
    keep &= np.isfinite(loop.c1 + loop.c2 + loop.cl)
    index = np.nonzero(keep)[0]
    if not index.size:
        return None

    # Place the loop on the settling map
    picked = _subset(loop, index)
    denominators = np.stack(np.broadcast_arrays(*picked.denominator()), axis=1)
    alpha, zeta, omega_n = _standard_forms(denominators)
    omega_ts, robust = settling.lookup(alpha, zeta)
    settle = omega_ts / omega_n
    good = np.nonzero(robust & (settle <= target))[0]

    # Keep the loop margins, a few thousand points at a time
    for start in range(0, len(good), 4096):
        part = good[start:start + 4096]
        phase_margin, gain_margin = loop_margins(_subset(picked, part), points=400)
        part_good = (phase_margin >= MIN_PHASE_MARGIN) & (gain_margin >= MIN_GAIN_MARGIN)
        good[start:start + 4096] = np.where(part_good, part, -1)
    good = good[good >= 0]
    index, settle = index[good], settle[good]
    return {"current": first[index] + second[index], "settle": settle,
            "ota": _subset(ota, index),
            "widths": np.stack([values[kind]["w"][index] for kind in KINDS], axis=1),
            "currents": np.stack([currents[kind][index] for kind in KINDS], axis=1)}


def _subset(record, index):
    """Dataclass with every array field cut down to the given points."""
    return replace(record, **{name: np.asarray(value)[index]
                              for name, value in vars(record).items() if np.ndim(value)})


def _concatenate(records):
    first = records[0]
    return replace(first, **{name: np.concatenate([getattr(record, name) for record in records])
                             for name, value in vars(first).items() if np.ndim(value)})


def _devices_at(widths, currents, choice):
    """Device sizes of one sized point, widths rounded to the layout grid."""
    devices = {}
    for position, (kind, (model, _, _)) in enumerate(KINDS.items()):
        width = max(MIN_WIDTH, round(float(widths[position]) / WIDTH_GRID) * WIDTH_GRID)
        devices[kind] = Device(model, round(width, 2), choice[kind][0],
                               float(currents[position]))
    return devices


def candidate_from_devices(devices, cc=COMPENSATION_CAP, folder=TABLE_FOLDER, preference=0.0):
    """Candidate with its nominal loop and both capacitor-corner loops at 27 C."""
    ota, _ = small_signal(devices, 27, folder)
    loop = hold_loop(ota, cc)
    corners = tuple(hold_loop(ota, cc, scale) for scale in (1 - CAP_SPREAD, 1 + CAP_SPREAD))
    current = devices["input_pair"].drain_current + devices["second_stage"].drain_current
    return Candidate(current, loop, corners, preference, tuple(sorted(devices.items())))


def design(target=TARGET_SETTLE, log=None, shortlist=10):
    """Search the candidate set and return the chosen devices and their evaluation."""
    log = log or _progress
    settling = SettlingMap(log)
    models = {(model, length, temp) for model, lengths, _ in KINDS.values()
              for length in lengths for temp in (27, 125)}
    tables = {key: Table(*key) for key in sorted(models)}

    # Evaluate every set of lengths and fixed gm/IDs over the current and gm/ID grid
    options = [[(kind, length, gm_id) for length in KINDS[kind][1]
                for gm_id in (KINDS[kind][2] or (None,))] for kind in KINDS]
    choices, parts = [], []
    with np.errstate(all="ignore"):
        for combination in product(*options):
            family = _size_family({kind: (length, gm_id) for kind, length, gm_id in combination},
                                  tables, settling, target)
            choices.append({kind: (length, gm_id) for kind, length, gm_id in combination})
            if family is not None:
                family["choice"] = np.full(len(family["current"]), len(choices) - 1)
                parts.append(family)
    current = np.concatenate([part["current"] for part in parts])
    settle = np.concatenate([part["settle"] for part in parts])
    choice_index = np.concatenate([part["choice"] for part in parts])
    widths = np.concatenate([part["widths"] for part in parts])
    currents = np.concatenate([part["currents"] for part in parts])
    otas = _concatenate([part["ota"] for part in parts])
    order = np.lexsort((np.arange(len(current)), settle, current))
    log(f"sizing: {len(choices)} device families, {len(order)} points pass gain, headroom, "
        f"slewing and the settling map at 27 C")

    # Screen the cheapest points with the full loop, then check the passing ones at 125 C
    candidates = []
    screened = 0
    for start in range(0, len(order), SCREEN_CHUNK):
        chunk = order[start:start + SCREEN_CHUNK]
        chunk_otas = _subset(otas, chunk)
        loops = hold_loop(chunk_otas)
        corners = [hold_loop(chunk_otas, cap_scale=scale)
                   for scale in (1 - CAP_SPREAD, 1 + CAP_SPREAD)]
        worst = _screen(loops, corners)
        screened += len(chunk)
        for point in chunk[worst <= OVERSHOOT_SHARE * BAND]:
            devices = _devices_at(widths[point], currents[point], choices[choice_index[point]])
            try:
                result = evaluate(devices)
            except ValueError:
                continue
            hot, warm = result[125], result[27]
            if (warm["ota"].gain_db < MIN_GAIN_DB or hot["ota"].gain_db < MIN_GAIN_HOT_DB
                    or min(warm["headroom"].values()) < 0
                    or min(hot["headroom"].values()) < 0 or hot["settle"] > HOT_SETTLE_LIMIT
                    or min(warm["phase_margin"], hot["phase_margin"]) < MIN_PHASE_MARGIN
                    or min(warm["gain_margin"], hot["gain_margin"]) < MIN_GAIN_MARGIN):
                continue
            candidates.append(candidate_from_devices(devices, preference=float(settle[point])))
        if len(candidates) >= shortlist or screened >= SCREEN_LIMIT:
            break
    log(f"sizing: {screened} cheapest points screened with the full loop, "
        f"{len(candidates)} candidates shortlisted")

    def report(candidate, accepted, settle, peak):
        alpha_value, zeta_value, omega_value = candidate.loop.standard_form()
        log(f"sizing: {1e6 * candidate.current:.1f} uA per side, alpha {alpha_value:.2f}, "
            f"zeta {zeta_value:.3f}, omega_n {omega_value:.3e}, settle {1e9 * settle:.2f} ns, "
            f"worst overshoot {peak / BAND:.2f} of the band: "
            f"{'chosen' if accepted else 'rejected'}")

    chosen = choose(candidates, target, report=report)
    devices = dict(chosen.details)
    return devices, evaluate(devices), worst_overshoot(chosen)


# Output

def _progress(message):
    print(message, flush=True)


def summary(devices, result, cc=COMPENSATION_CAP, worst_peak=None):
    warm, hot = result[27], result[125]
    loop = warm["loop"]
    first = devices["input_pair"].drain_current
    second = devices["second_stage"].drain_current
    data = {
        "generated_by": GENERATED_BY,
        "units": ("W and L in um, currents in A, gm in S, capacitances in F, resistances in "
                  "Ohm, omega_n in rad/s"),
        "devices": {
            kind: {"model": f"sky130_fd_pr__{device.model}", "w": device.w, "l": device.l,
                   "drain_current": device.drain_current, "count": COUNTS[kind],
                   "gm_id": round(float(warm["values"][kind]["gm_id"]), 2),
                   "vdsat": round(float(warm["values"][kind]["vdsat"]), 3)}
            for kind, device in devices.items()
        },
        "gm1": loop.gm1, "gmc": loop.gmc, "gm2": loop.gm2, "cc": cc,
        "c1": loop.c1, "c2": loop.c2, "cl": loop.cl, "beta": loop.beta,
        "c_bottom": warm["network"].cbottom, "c_load_switched": warm["network"].cload,
        "switch_resistance": warm["network"].rflip,
        "alpha": warm["alpha"], "zeta": warm["zeta"], "omega_n": warm["omega_n"],
        "predicted_settle_ns": 1e9 * warm["settle"],
        "predicted_step": (f"{PREDICTED_STEP} V differential step in the hold network: the "
                           "outputs start shorted and the bottom plates, at the sampled input, "
                           "join them through the flip switches"),
        "three_node_loop_settle_ns": 1e9 * warm["loop_settle"],
        "settle_target_ns": 1e9 * TARGET_SETTLE,
        "gain_db": warm["ota"].gain_db,
        "gain_db_125c": hot["ota"].gain_db,
        "predicted_settle_ns_125c": 1e9 * hot["settle"],
        "crossover_hz": crossover_frequency(loop),
        "crossover_hz_125c": crossover_frequency(hot["loop"]),
        "phase_margin_deg": warm["phase_margin"],
        "gain_margin_db": warm["gain_margin"],
        "phase_margin_deg_125c": hot["phase_margin"],
        "gain_margin_db_125c": hot["gain_margin"],
        "alpha_zeta_omega_n_125c": [hot["alpha"], hot["zeta"], hot["omega_n"]],
        "headroom_v_1v62": {name: round(float(value), 3)
                            for name, value in warm["headroom"].items()},
        "headroom_v_1v62_125c": {name: round(float(value), 3)
                                 for name, value in hot["headroom"].items()},
        "slew_ns": 1e9 * max(slew_times(devices, loop)),
        "ota_current": 2 * (first + second),
        "ota_power_w_1v8": VDD_NOMINAL * 2 * (first + second),
    }
    if worst_peak is not None:
        data["worst_overshoot_of_band"] = worst_peak / BAND
    return data


def read_devices(path):
    """Device sizes and Cc from a JSON file laid out like ota_sizing.json."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sizes file")
    try:
        data = json.loads(path.read_text())
        devices = {}
        for kind in KINDS:
            entry = data["devices"][kind]
            devices[kind] = Device(entry["model"].removeprefix("sky130_fd_pr__"),
                                   float(entry["w"]), float(entry["l"]),
                                   float(entry["drain_current"]))
        cc = float(data.get("cc", COMPENSATION_CAP))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a valid sizes file ({error})") from None
    return devices, cc


def predict_as_built(path):
    """Renew the settling prediction for as-built W, L, currents and Cc."""
    devices, cc = read_devices(path)
    result = evaluate(devices, cc)
    return summary(devices, result, cc)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA by pole positioning")
    parser.add_argument("--as-built", metavar="JSON",
                        help="predict settling for as-built sizes instead of sizing")
    parser.add_argument("--output", metavar="JSON", help="where to write the result")
    arguments = parser.parse_args(argv)

    if arguments.as_built:
        data = predict_as_built(arguments.as_built)
        data["generated_by"] = GENERATED_BY + " --as-built"
        if arguments.output:
            Path(arguments.output).write_text(json.dumps(data, indent=2) + "\n")
        for name in ("predicted_settle_ns", "alpha", "zeta", "omega_n", "gain_db",
                     "gain_db_125c", "predicted_settle_ns_125c"):
            print(f"{name} = {data[name]:.6g}")
        return 0

    devices, result, peak = design()
    data = summary(devices, result, worst_peak=peak)
    output = Path(arguments.output) if arguments.output else OUTPUT_PATH
    output.write_text(json.dumps(data, indent=2) + "\n")
    print(f"sizing: wrote {output}, predicted settling {data['predicted_settle_ns']:.2f} ns, "
          f"OTA current {1e6 * data['ota_current']:.0f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
