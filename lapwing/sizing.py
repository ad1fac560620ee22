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

# Margins of the differential hold loop, from the network's return ratio at the OTA's output
# pin, where the loop bench probes it
MIN_PHASE_MARGIN = 60.0
MIN_GAIN_MARGIN = 10.0
MARGIN_BAND = (1e3, 1e10)

# Hold noise at the output pins at 125 C, integrated over the noise bench's band at its 20 points
# a decade; the plan leaves 10% of the specification's 200 uVrms for the corners and for the
# flicker noise, which the estimate leaves out
NOISE_TEMP = 125
NOISE_PLAN = 180e-6
NOISE_BAND = (1e4, 1e10)
POINTS_PER_DECADE = 20
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Channel noise factor gamma of the drain noise current 4kT gamma gm at 125 C, at gm/ID 4, 6, 8,
# 10, 12, 14, 16 and 20. It comes from .noise of single W 5 um devices at |VDS| 0.6 V at tt,
# the larger of the values at 100 MHz and 1 GHz. The kit's NMOS read well above 2/3, and
# nfet_01v8 adds flicker noise up to about 100 MHz, so it is kept off the cascode node.
NOISE_GM_IDS = (4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 20.0)
NOISE_FACTORS = {
    ("nfet_01v8_lvt", 0.35): (1.69, 1.80, 1.89, 1.93, 1.91, 1.82, 1.64, 1.30),
    ("nfet_01v8_lvt", 0.5): (1.72, 1.85, 1.94, 1.97, 1.94, 1.85, 1.67, 1.28),
    ("nfet_01v8_lvt", 1.0): (2.49, 2.17, 2.07, 2.00, 1.92, 1.82, 1.66, 1.24),
    ("nfet_01v8", 0.5): (2.62, 2.54, 2.49, 2.40, 2.26, 2.07, 1.79, 1.65),
    ("nfet_01v8", 1.0): (2.43, 2.39, 2.37, 2.33, 2.23, 2.07, 1.81, 1.53),
    ("pfet_01v8", 0.5): (1.09, 1.06, 1.03, 0.98, 0.88, 0.71, 0.62, 0.80),
    ("pfet_01v8", 1.0): (1.46, 1.22, 1.11, 1.01, 0.90, 0.74, 0.64, 0.90),
    ("pfet_01v8_lvt", 0.35): (0.91, 0.91, 0.88, 0.81, 0.72, 0.63, 0.60, 0.60),
    ("pfet_01v8_lvt", 0.5): (0.88, 0.89, 0.89, 0.84, 0.76, 0.66, 0.59, 0.59),
    ("pfet_01v8_lvt", 1.0): (0.89, 0.89, 0.89, 0.86, 0.80, 0.71, 0.59, 0.59),
}

# Power at tt from the nominal supply. Everything besides the OTA drew 0.36 mA in the sine bench
# at tt on the first cut (2.13 mW in all, 0.82 mA of it in the OTA, schematic).
MAX_POWER = 4e-3
OTHER_CURRENT = 0.36e-3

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
PMOS_SOURCE_EXTRA = 5e-15
OUTPUT_EXTRA = 15e-15

# In hold each CMFB refresh capacitor sits beside its sense capacitor, from each output and each
# first-stage output to a control node that carries no differential signal. The output network
# uses 200 fF of each and the first-stage network 130 fF of each.
OUTPUT_CMFB_CAP = 400e-15
FIRST_CMFB_CAP = 260e-15

# Bottom plate per side: met3 plate, wire, and the input, flip and zero switch junctions
BOTTOM_PLATE_CAP = 60e-15

# Bootstrapped flip and next-stage switches, W 12 L 0.15 at VGS 0.85 vdd with the source at
# 0.9 V (device operating point at tt); each sits in series with its capacitor
SWITCH_RESISTANCE = {27: 83.0, 125: 105.0}

# The NMOS cascode's source sits about 0.35 V above its body, so gmbs adds about 15% to the
# conductance looking into it (device operating point at tt); the tables are swept at VSB 0.
# The PMOS cascode's source sits about 0.35 V below vdd, where gmbs adds about 20%.
CASCODE_BODY_FACTOR = 0.15
PMOS_CASCODE_BODY_FACTOR = 0.20

# Supply, swing and gain
VDD_NOMINAL = 1.8
VDD_LOW = 1.62
INPUT_COMMON_MODE = 0.9
OUTPUT_COMMON_MODE = 0.9
OUTPUT_SWING = 0.25
HEADROOM = 0.05
MIN_GAIN_DB = 75.0
MIN_GAIN_HOT_DB = 66.0

# Headroom is checked at the low supply at each table temperature, design temperature first, and
# the loop at 27 C and 125 C
HEADROOM_TEMPS = (27, 125, -40)
LOOP_TEMPS = (27, 125)

# Slewing OUTPUT_SWING per side and the linear settling share one budget, TARGET_SETTLE +
# SLEW_TIME, and the linear settling alone must still meet TARGET_SETTLE. A load capacitor and a
# large Cc would need more current than the power allows to slew in SLEW_TIME alone, while they
# leave the linear settling fast enough to slew for longer.
SLEW_TIME = 3e-9
SETTLE_BUDGET = TARGET_SETTLE + SLEW_TIME

# Layout grid
WIDTH_GRID = 0.05
MIN_WIDTH = 0.42
CURRENT_GRID = 5e-6

# Device kinds: model, lengths searched, gm/ID choices (None where the search grid sets it).
# The cascode sink pulls extra current from each cascode node to vss, so the NMOS cascode carries
# the pair's current and the sink's.
KINDS = {
    "input_pair": ("nfet_01v8_lvt", (0.35, 0.5), None),
    "tail": ("nfet_01v8", (1.0,), (14.0, 18.0)),
    "nmos_cascode": ("nfet_01v8_lvt", (0.35,), None),
    "cascode_sink": ("nfet_01v8_lvt", (1.0,), (4.0,)),
    "pmos_cascode": ("pfet_01v8", (0.5,), (14.0,)),
    "pmos_load": ("pfet_01v8", (0.5, 1.0), (4.0, 5.0, 6.0)),
    "second_stage": ("pfet_01v8_lvt", (0.35, 0.5, 1.0), None),
    "second_stage_load": ("nfet_01v8", (1.0,), (3.0, 4.0)),
}
COUNTS = {"input_pair": 2, "tail": 1, "nmos_cascode": 2, "cascode_sink": 2, "pmos_cascode": 2,
          "pmos_load": 2, "second_stage": 2, "second_stage_load": 2}
OPTIONAL_KINDS = ("cascode_sink",)
FIRST_KINDS = ("input_pair", "tail", "nmos_cascode", "cascode_sink", "pmos_cascode", "pmos_load")
SECOND_KINDS = ("second_stage", "second_stage_load")

# Search grid
# The levers against the shelf and the noise are a lower gm/ID for the pair at a higher current,
# a cascode sink that makes the cascode carry more current than the pair, a larger Cc with the
# first-stage current (through the unity-gain frequency gm1/Cc), a share of Cc on the PMOS
# cascode's source, PMOS loads and second-stage sinks at low gm/ID and long L (KINDS), and a load
# capacitor at each OTA output. With Cc split, both cascodes carry compensation current and the
# shelf falls to beta gm1/(gmc + gmp) for the same first-stage current.
COMPENSATION_CAPS = np.arange(2.0, 8.01, 1.0) * 1e-12
COMPENSATION_SPLITS = np.array([0.0, 0.25, 0.5, 0.75])
UNITY_FREQUENCIES = np.arange(30e6, 70.1e6, 10e6)
PAIR_GM_IDS = np.array([6.0, 8.0, 10.0, 12.0])
CASCODE_GM_IDS = np.array([16.0, 20.0, 24.0])
SINK_SHARES = np.array([0.0, 0.25, 0.5, 1.0])
SECOND_CURRENTS = np.arange(150e-6, 900.1e-6, 50e-6)
SECOND_GM_IDS = np.array([4.0, 5.0, 6.0, 7.0, 8.0, 10.0])
OUTPUT_LOAD_CAPS = np.arange(0.0, 5.01, 1.0) * 1e-12
CROSS_CHUNK = 200
SCREEN_CHUNK = 1024
SCREEN_LIMIT = 200000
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
        out:  gm2 vY + gout vout + (vout - vB)/rflip + (vout - vL)/rload + s (cout + cpin) vout
              + s Cc (vout - vX) + s cmiller (vout - vY) = 0
        B:    (vB - vout)/rflip + s cbottom vB + s Cs (vB - vS) = 0
        L:    (vL - vout)/rload + s cload vL = 0

    With gmp set, the PMOS cascode (gmp with its body effect, gpc) joins Y to its source W,
    where the PMOS load's conductance gw and cw sit, and gy holds whatever else loads Y:

        W:    gmp vW + gpc (vW - vY) + gw vW + s cw vW = 0
        Y:    ... - gmp vW + gpc (vY - vW) ...

    With cc_split set, that share of Cc joins the output to W instead of X:

        X:    ... + s (1 - cc_split) Cc (vX - vout) ...
        W:    ... + s cc_split Cc (vW - vout) = 0

    cout is the OTA's own output capacitance and cpin the part on the far side of its output
    pin (wire, CMFB capacitors, switch junctions), which the loop-gain probe separates.

    The hold starts, as in the bench, with the outputs shorted, the summing nodes at vcm and
    the bottom plates at the sampled input, so the step is the initial state vB = 1. S has
    no conductance, which puts one pole at zero; vout(s) is then 1/s times
    numerator()/denominator(), so their step response is the hold transient. Every field may
    be an array, for many networks at once, except in the step response.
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
    gmp: float = 0.0
    gpc: float = 0.0
    gw: float = 0.0
    cw: float = 0.0
    cpin: float = 0.0
    cc_split: float = 0.0

    NODES = ("summing", "cascode", "first_output", "output", "bottom", "load")

    @property
    def beta(self):
        return self.cs / (self.cs + self.csum + self.cin_gd)

    def nodes(self, split=False):
        """Node names in matrix order: NODES, then the PMOS cascode's source and the pin."""
        names = list(self.NODES)
        if np.any(np.asarray(self.gmp) != 0):
            names.append("pmos_source")
        if split:
            names.append("pin")
        return names

    def matrices(self, split=False):
        """Conductance and capacitance matrices (G, C), with G v + s C v = 0 at each node.

        With split the output pin is a node of its own, joined to the output by nothing, for
        the loop-gain probe to connect.
        """
        names = self.nodes(split)
        index = {name: position for position, name in enumerate(names)}
        summing, x, y, out = (index[name] for name in self.NODES[:4])
        bottom, load = index["bottom"], index["load"]
        pin = index["pin"] if split else out
        shape = np.broadcast(*(np.asarray(value) for value in vars(self).values())).shape
        conductance = np.zeros(shape + (len(names), len(names)))
        capacitance = np.zeros(shape + (len(names), len(names)))

        def bridge(matrix, first, second, value):
            matrix[..., first, first] += value
            matrix[..., second, second] += value
            matrix[..., first, second] -= value
            matrix[..., second, first] -= value

        # Transconductances and device conductances
        conductance[..., x, summing] -= self.gm1
        conductance[..., x, x] += self.gx + self.gmc
        conductance[..., y, x] -= self.gmc
        bridge(conductance, x, y, self.gcas)
        conductance[..., y, y] += self.gy
        conductance[..., out, y] += self.gm2
        conductance[..., out, out] += self.gout

        # PMOS cascode and load, with its share of Cc
        if "pmos_source" in index:
            source = index["pmos_source"]
            conductance[..., source, source] += self.gmp + self.gw
            conductance[..., y, source] -= self.gmp
            bridge(conductance, source, y, self.gpc)
            capacitance[..., source, source] += self.cw
            bridge(capacitance, source, out, self.cc_split * self.cc)
        elif np.any(np.asarray(self.cc_split) != 0):
            raise ValueError("a split Cc needs the PMOS cascode's source as a node (gmp)")

        # Switches in series with Cs and with the next stage's capacitor
        bridge(conductance, pin, bottom, 1.0 / self.rflip)
        bridge(conductance, pin, load, 1.0 / self.rload)

        # Grounded capacitances
        for node, value in ((summing, self.csum), (x, self.cx), (y, self.cy), (out, self.cout),
                            (pin, self.cpin), (bottom, self.cbottom), (load, self.cload)):
            capacitance[..., node, node] += value

        # Bridging capacitances; the pair's gate is at -vS, so its signs are crossed
        bridge(capacitance, summing, bottom, self.cs)
        bridge(capacitance, x, out, (1.0 - self.cc_split) * self.cc)
        bridge(capacitance, y, out, self.cmiller)
        for first, second in ((summing, summing), (x, x), (summing, x), (x, summing)):
            capacitance[..., first, second] += self.cin_gd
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



# Loop gain and noise of the hold network

def frequency_grid(band, points_per_decade=POINTS_PER_DECADE):
    """Logarithmic frequencies over band, both ends included."""
    low, high = band
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def loop_gain(network, frequencies):
    """Return ratio of the hold loop at the OTA's output pin, from Tian's two injections.

    As in the loop bench, a voltage source joins the output (A) to the pin (P) and a current
    source drives the pin. The voltage gives Tv = -vA/vP, and a unit current gives
    Ti = j/(1 - j), where j flows through the voltage source into the output; then
    T = (Tv Ti - 1)/(Tv + Ti + 2), which is taken here with Ti's denominator cleared, since j
    reaches 1 when the output is stiff. Frequency is the last axis of the result.
    """
    conductance, capacitance = network.matrices(split=True)
    names = network.nodes(split=True)
    size = len(names)
    output, pin = names.index("output"), names.index("pin")
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)

    # Add the probe's current as an unknown beside the node voltages
    system = np.zeros(conductance.shape[:-2] + (len(s), size + 1, size + 1), dtype=complex)
    system[..., :size, :size] = (conductance[..., None, :, :]
                                 + s[:, None, None] * capacitance[..., None, :, :])
    system[..., output, size] = -1.0
    system[..., pin, size] = 1.0
    system[..., size, pin] = 1.0
    system[..., size, output] = -1.0
    drives = np.zeros((size + 1, 2))
    drives[size, 0] = 1.0
    drives[pin, 1] = 1.0
    solution = np.linalg.solve(system, np.broadcast_to(drives, system.shape[:-2] + drives.shape))

    # Combine the voltage and current returns
    voltage_return = -solution[..., output, 0] / solution[..., pin, 0]
    current = solution[..., size, 1]
    return ((voltage_return * current - (1.0 - current))
            / ((voltage_return + 2.0) * (1.0 - current) + current))


def margins(frequencies, gain):
    """Phase margin (degrees), gain margin (dB) and crossover (Hz) of sampled return ratios.

    The phase margin is the least over every unity crossing and the gain margin the least over
    every crossing of -180 or -540 degrees, each interpolated in log frequency, so a loop that
    crosses unity again on a shelf is judged there too. A loop that never crosses unity gets a
    nan phase margin and crossover, and one whose phase never reaches -180 degrees an infinite
    gain margin. Frequency is the last axis of gain.
    """
    gain = np.asarray(gain)
    log_frequency = np.log(np.asarray(frequencies, dtype=float))
    log_magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain), axis=-1))

    def crossings(values, level):
        before, after = values[..., :-1] - level, values[..., 1:] - level
        crossed = (before > 0) != (after > 0)
        fraction = np.clip(before / np.where(crossed, before - after, 1.0), 0.0, 1.0)
        return crossed, fraction

    def between(values, fraction):
        return values[..., :-1] + fraction * np.diff(values, axis=-1)

    # Phase margin and crossover at the unity crossings
    unity, fraction = crossings(log_magnitude, 0.0)
    phase_margin = np.where(unity, 180.0 + between(phase, fraction), np.inf).min(axis=-1)
    found = unity.any(axis=-1)
    phase_margin = np.where(found, phase_margin, np.nan)
    first = np.argmax(unity, axis=-1)[..., None]
    crossover = np.exp(np.take_along_axis(between(log_frequency, fraction), first, axis=-1))[..., 0]
    crossover = np.where(found, crossover, np.nan)

    # Gain margin at the half turns
    gain_margin = np.full(phase_margin.shape, np.inf)
    for level in (-180.0, -540.0):
        turned, fraction = crossings(phase, level)
        magnitude_db = 20.0 * between(log_magnitude, fraction) / math.log(10.0)
        gain_margin = np.minimum(gain_margin, np.where(turned, -magnitude_db, np.inf).min(axis=-1))
    if np.ndim(gain) == 1:
        return float(phase_margin), float(gain_margin), float(crossover)
    return phase_margin, gain_margin, crossover


def network_margins(network, band=MARGIN_BAND):
    """Phase margin, gain margin and crossover of the network's differential hold loop."""
    frequencies = frequency_grid(band)
    return margins(frequencies, loop_gain(network, frequencies))


def thermal_density(temp):
    """4kT in W/Hz at a temperature in C."""
    return 4.0 * BOLTZMANN * (temp + ZERO_CELSIUS)


def noise_factor(model, length, gm_id):
    """Channel noise factor gamma of a model and length at a gm/ID."""
    key = (model, round(float(length), 2))
    if key not in NOISE_FACTORS:
        raise ValueError(f"no channel noise factor for {model} at L {length} um")
    return np.interp(gm_id, NOISE_GM_IDS, NOISE_FACTORS[key])


def noise_sources(network, values, temp):
    """Noise current density (A^2/Hz) of each device and switch of the half circuit, with the
    two nodes that it joins (None for ground)."""
    density = thermal_density(temp)

    def channel(kind):
        device = values[kind]
        return density * device["gamma"] * device["gm"]

    # Take the PMOS load into Y where the network lumps the PMOS side
    lumped = "pmos_source" not in network.nodes()
    pmos_source = "first_output" if lumped else "pmos_source"
    sources = {
        "input_pair": ("cascode", None, channel("input_pair")),
        "nmos_cascode": ("first_output", "cascode", channel("nmos_cascode")),
        "pmos_load": (pmos_source, None, channel("pmos_load")),
        "second_stage": ("output", None, channel("second_stage")),
        "second_stage_load": ("output", None, channel("second_stage_load")),
        "flip_switch": ("output", "bottom", density / network.rflip),
        "load_switch": ("output", "load", density / network.rload),
    }
    if not lumped:
        sources["pmos_cascode"] = ("pmos_source", "first_output", channel("pmos_cascode"))
    if "cascode_sink" in values:
        sources["cascode_sink"] = ("cascode", None, channel("cascode_sink"))
    return sources


def hold_noise(network, sources, band=NOISE_BAND):
    """Noise power (V^2) of each source at the differential output, integrated over band.

    Each source's density reaches the output through its own transfer impedance, read from the
    output's row of the inverse admittance matrix. The two halves' sources are independent, so
    the differential output carries twice the power that the half circuit's output does.
    """
    frequencies = frequency_grid(band)
    conductance, capacitance = network.matrices()
    names = network.nodes()
    s = 2j * math.pi * frequencies
    admittance = conductance[..., None, :, :] + s[:, None, None] * capacitance[..., None, :, :]

    # Solve the transposed system once for the output's row of the inverse
    unit = np.zeros((len(names), 1))
    unit[names.index("output"), 0] = 1.0
    row = np.linalg.solve(np.swapaxes(admittance, -1, -2),
                          np.broadcast_to(unit, admittance.shape[:-1] + (1,)))[..., 0]
    powers = {}
    for name, (first, second, density) in sources.items():
        transfer = row[..., names.index(first)]
        if second is not None:
            transfer = transfer - row[..., names.index(second)]
        powers[name] = 2.0 * np.asarray(density) * np.trapezoid(np.abs(transfer) ** 2,
                                                                frequencies, axis=-1)
    return powers


def sampled_noise(cs, cp, temp):
    """Differential kT/C noise power (V^2) sampled on Cs with Cp at the summing node."""
    return 2.0 * BOLTZMANN * (temp + ZERO_CELSIUS) * (cs + cp) / cs ** 2


def noise_estimate(network, values, temp=NOISE_TEMP):
    """Hold noise at the output pins: each device's integrated power, the OTA's total, the
    sampled term and the total in Vrms."""
    powers = hold_noise(network, noise_sources(network, values, temp))
    amplifier = sum(powers.values())
    sampled = sampled_noise(network.cs, network.csum + network.cin_gd, temp)
    return {"powers": powers, "ota": amplifier, "sampled": sampled,
            "total": np.sqrt(amplifier + sampled)}


# Candidates and the choice among them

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
    gmp: float = 0.0
    pmos_source_cap: float = 0.0


@dataclass(frozen=True)
class Capacitors:
    """Capacitors of one side: Cc in all, the share of it on the PMOS cascode's source (the
    rest on the NMOS cascode's), the load on the OTA's output, and the CMFB capacitors that
    hold puts on the output and on the first-stage output. Fields may be arrays."""

    cc: float = COMPENSATION_CAP
    split: float = 0.0
    load: float = 0.0
    output_cmfb: float = OUTPUT_CMFB_CAP
    first_cmfb: float = FIRST_CMFB_CAP

    @property
    def nmos_side(self):
        return (1.0 - self.split) * self.cc

    @property
    def pmos_side(self):
        return self.split * self.cc

    @classmethod
    def from_sides(cls, nmos_side, pmos_side, **others):
        """Capacitors from Cc on each cascode's source."""
        total = nmos_side + pmos_side
        return cls(cc=total, split=pmos_side / total if total else 0.0, **others)


LOOKUP_COLUMNS = ("gm_id", "id_per_um", "gm_gds", "cgg_per_um", "cgd_per_um", "cdb_per_um",
                  "vgs", "vdsat")


def _electrical(columns, current):
    """Absolute gm, gds, capacitances and voltages from per-micron table columns."""
    width = current / columns["id_per_um"]
    gm = columns["gm_id"] * current
    return {"gm": gm, "gds": gm / columns["gm_gds"], "w": width,
            "cgg": columns["cgg_per_um"] * width, "cgd": columns["cgd_per_um"] * width,
            "cdb": columns["cdb_per_um"] * width, "vgs": columns["vgs"],
            "vdsat": columns["vdsat"], "gm_id": columns["gm_id"], "current": current}


def device_values(device, temp, folder=TABLE_FOLDER):
    """Look up one device at its current density."""
    table = Table(device.model, device.l, temp, folder)
    density = device.drain_current / device.w
    columns = {name: table.at_current_density(name, density) for name in LOOKUP_COLUMNS}
    values = _electrical(columns, device.drain_current)
    values["gamma"] = float(noise_factor(device.model, device.l, values["gm_id"]))
    return values


def _sink_part(values, name):
    """A column of the cascode sink, or zero where there is none."""
    sink = values.get("cascode_sink")
    return 0.0 if sink is None else sink[name]


def node_capacitances(values):
    """Input, cascode node (C1), first-stage output (C2), output and PMOS cascode source
    capacitances of the OTA."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, second = values["pmos_cascode"], values["second_stage"]
    second_load, load = values["second_stage_load"], values["pmos_load"]

    # Count the input pair's gate-drain capacitance twice for the Miller effect to X
    input_cap = pair["cgg"] + pair["cgd"]

    # Take the cascode source junction equal to its drain junction
    cascode_node = (pair["cdb"] + pair["cgd"] + cascode["cgg"] - cascode["cgd"] + cascode["cdb"]
                    + _sink_part(values, "cdb") + _sink_part(values, "cgd"))
    first_output = (cascode["cdb"] + cascode["cgd"] + pmos_cascode["cdb"] + pmos_cascode["cgd"]
                    + second["cgg"])
    output = second["cdb"] + second["cgd"] + second_load["cdb"] + second_load["cgd"]
    pmos_source = (load["cdb"] + load["cgd"] + pmos_cascode["cgg"] - pmos_cascode["cgd"]
                   + pmos_cascode["cdb"])
    return input_cap, cascode_node, first_output, output, pmos_source


def gain_db(values):
    """DC gain of the telescopic first stage times the common-source second stage."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, load = values["pmos_cascode"], values["pmos_load"]
    second, second_load = values["second_stage"], values["second_stage_load"]
    down = (pair["gds"] + _sink_part(values, "gds")) * cascode["gds"] / cascode["gm"]
    up = load["gds"] * pmos_cascode["gds"] / pmos_cascode["gm"]
    gain = pair["gm"] / (down + up) * second["gm"] / (second["gds"] + second_load["gds"])
    return 20 * np.log10(gain)


def headroom(values, vdd=VDD_LOW):
    """Spare voltage of each stack at the low supply, beyond every vdsat plus HEADROOM.

    The first-stage output sits at vdd - VSG of the second stage and the input pair's
    source at the input common mode less its VGS (body effect not included). A cascode sink
    needs its vdsat below the cascode's source.
    """
    first_output = vdd - values["second_stage"]["vgs"]
    pair_source = INPUT_COMMON_MODE - values["input_pair"]["vgs"]
    margins = {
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
    if "cascode_sink" in values:
        sink = values["cascode_sink"]
        margin = (first_output - values["nmos_cascode"]["vdsat"] - sink["vdsat"]
                  - 2 * HEADROOM)
        margins["cascode_sink"] = np.where(np.asarray(sink["current"]) > 0, margin, np.inf)
        if np.ndim(margin) == 0:
            margins["cascode_sink"] = float(margins["cascode_sink"])
    return margins


def small_signal(devices, temp, folder=TABLE_FOLDER):
    """Small-signal OTA half circuit from device sizes and currents."""
    values = {kind: device_values(device, temp, folder) for kind, device in devices.items()}
    return _ota(values, float(gain_db(values))), values


def ahuja_node(gmc, cx, gmp, cw, split):
    """Conductance and capacitance of one Ahuja node that stands for a split Cc.

    The two cascodes carry the currents of their shares of Cc to the first-stage output in
    parallel. Matching that current to the first two orders in s gives a series sum of the
    cascodes' conductances, each weighted by its share squared, and a capacitance with the
    share-weighted time constants of the two sources. With no split it is the NMOS cascode's.
    """
    nmos_share, pmos_share = 1.0 - split, split
    with np.errstate(divide="ignore", invalid="ignore"):
        pmos_resistance = np.where(pmos_share != 0, pmos_share ** 2 / gmp, 0.0)
        pmos_time = np.where(pmos_share != 0, pmos_share * cw / gmp, 0.0)
    conductance = 1.0 / (nmos_share ** 2 / gmc + pmos_resistance)
    capacitance = conductance * (nmos_share * cx / gmc + pmos_time)
    if np.ndim(conductance) == 0:
        return float(conductance), float(capacitance)
    return conductance, capacitance


def hold_loop(ota, capacitors=Capacitors(), cap_scale=1.0):
    """Close the OTA in its hold network; cap_scale moves every passive capacitor."""
    sampling = SAMPLING_CAP * cap_scale
    parasitic = SUMMING_EXTRA * cap_scale + ota.input_cap
    beta = sampling / (sampling + parasitic)
    load = ((LOAD_CAP + LOAD_WIRE + OUTPUT_EXTRA + capacitors.output_cmfb + BOTTOM_PLATE_CAP
             + capacitors.load) * cap_scale + (1 - beta) * sampling + ota.output_cap)

    # Lump a split Cc's two cascode sources into one Ahuja node
    gmc, cascode_node = ahuja_node(
        ota.gmc, CASCODE_NODE_EXTRA * cap_scale + ota.cascode_node_cap, ota.gmp,
        PMOS_SOURCE_EXTRA * cap_scale + ota.pmos_source_cap, capacitors.split)
    return Loop(ota.gm1, gmc, ota.gm2, capacitors.cc * cap_scale, cascode_node,
                (FIRST_OUTPUT_EXTRA + capacitors.first_cmfb) * cap_scale + ota.first_output_cap,
                load, beta)


def hold_network(values, temp, capacitors=Capacitors(), cap_scale=1.0):
    """Half circuit in hold with every element that the three-node loop lumps or leaves out."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, load = values["pmos_cascode"], values["pmos_load"]
    second, second_load = values["second_stage"], values["second_stage_load"]

    # Split the bridging gate-drain capacitances off the grounded node totals
    summing = SUMMING_EXTRA * cap_scale + pair["cgg"] - pair["cgd"]
    cascode_node = (CASCODE_NODE_EXTRA * cap_scale + pair["cdb"] + cascode["cgg"]
                    - cascode["cgd"] + cascode["cdb"] + _sink_part(values, "cdb")
                    + _sink_part(values, "cgd"))
    first_output = ((FIRST_OUTPUT_EXTRA + capacitors.first_cmfb) * cap_scale + cascode["cdb"]
                    + cascode["cgd"] + pmos_cascode["cdb"] + pmos_cascode["cgd"] + second["cgg"]
                    - second["cgd"])
    pmos_source = (PMOS_SOURCE_EXTRA * cap_scale + load["cdb"] + load["cgd"]
                   + pmos_cascode["cgg"] - pmos_cascode["cgd"] + pmos_cascode["cdb"])
    output = (second["cdb"] + second_load["cdb"] + second_load["cgd"]
              + capacitors.load * cap_scale)
    pin = (LOAD_WIRE + OUTPUT_EXTRA + capacitors.output_cmfb) * cap_scale

    # Keep the PMOS cascode's source as a node, with the PMOS load's conductance on it
    return HoldNetwork(
        gm1=pair["gm"], gmc=cascode["gm"] * (1 + CASCODE_BODY_FACTOR), gm2=second["gm"],
        gx=pair["gds"] + _sink_part(values, "gds"), gcas=cascode["gds"], gy=0.0,
        gout=second["gds"] + second_load["gds"], cc=capacitors.cc * cap_scale, cx=cascode_node,
        cy=first_output, cout=output, cin_gd=pair["cgd"], cmiller=second["cgd"], csum=summing,
        cs=SAMPLING_CAP * cap_scale, cbottom=BOTTOM_PLATE_CAP * cap_scale,
        cload=LOAD_CAP * cap_scale, rflip=SWITCH_RESISTANCE[temp],
        rload=SWITCH_RESISTANCE[temp], gmp=pmos_cascode["gm"] * (1 + PMOS_CASCODE_BODY_FACTOR),
        gpc=pmos_cascode["gds"], gw=load["gds"], cw=pmos_source, cpin=pin,
        cc_split=capacitors.split)


def slew_times(devices, loop):
    """Slewing time of OUTPUT_SWING per side for the first and second stage."""
    first = loop.cc * OUTPUT_SWING / devices["tail"].drain_current
    second = (loop.cl + loop.cc) * OUTPUT_SWING / devices["second_stage_load"].drain_current
    return first, second


def supply_current(devices):
    """Current that the OTA draws from the supply: tail, cascode sinks and second stage."""
    sink = devices.get("cascode_sink")
    return (devices["tail"].drain_current + devices["second_stage_load"].drain_current * 2
            + (sink.drain_current * 2 if sink else 0.0))


def evaluate(devices, capacitors=Capacitors(), folder=TABLE_FOLDER):
    """Loop, settling, margins and gain at 27 C and 125 C, headroom at every table
    temperature, and the hold noise at NOISE_TEMP."""
    result = {}
    for temp in HEADROOM_TEMPS:
        ota, values = small_signal(devices, temp, folder)
        result[temp] = {"ota": ota, "values": values, "headroom": headroom(values)}
        if temp not in LOOP_TEMPS:
            continue

        # Predict the step and the margins from the full hold network
        loop = hold_loop(ota, capacitors)
        network = hold_network(values, temp, capacitors)
        phase_margin, gain_margin, crossover = network_margins(network)
        alpha, zeta, omega_n = network.standard_form()
        result[temp].update({"loop": loop, "network": network, "alpha": alpha, "zeta": zeta,
                             "omega_n": omega_n, "phase_margin": phase_margin,
                             "gain_margin": gain_margin, "crossover": crossover,
                             "settle": network.settling_time(), "overshoot": network.overshoot(),
                             "loop_settle": loop.settling_time()})
        if temp == NOISE_TEMP:
            result["noise"] = noise_estimate(network, values, temp)
    return result


def ota_power(devices):
    """Power at tt from the nominal supply, with everything besides the OTA."""
    return VDD_NOMINAL * (supply_current(devices) + OTHER_CURRENT)


def meets_targets(devices, result):
    """Whether an evaluated OTA meets every target that the search asks for."""
    warm, hot = result[27], result[125]
    loops = [result[temp] for temp in LOOP_TEMPS]
    slew = max(slew_times(devices, warm["loop"]))
    return (warm["ota"].gain_db >= MIN_GAIN_DB and hot["ota"].gain_db >= MIN_GAIN_HOT_DB
            and all(min(result[temp]["headroom"].values()) >= 0 for temp in HEADROOM_TEMPS)
            and warm["settle"] + slew <= SETTLE_BUDGET
            and hot["settle"] + slew <= HOT_SETTLE_LIMIT
            and all(loop["phase_margin"] >= MIN_PHASE_MARGIN for loop in loops)
            and all(loop["gain_margin"] >= MIN_GAIN_MARGIN for loop in loops)
            and result["noise"]["total"] <= NOISE_PLAN and ota_power(devices) <= MAX_POWER)


# Search

def _lookup(table, name, gm_id):
    """Vectorised lookup on the strong-inversion branch; nan outside the table."""
    gm_ids = table.branch["gm_id"][::-1]
    values = table.branch[name][::-1]
    gm_id = np.asarray(gm_id, dtype=float)
    result = np.interp(gm_id, gm_ids, values)
    return np.where((gm_id >= gm_ids[0]) & (gm_id <= gm_ids[-1]), result, np.nan)


def _lookup_density(table, name, density):
    """Vectorised lookup at a drain current per micron on the strong-inversion branch; nan
    outside the table."""
    densities = table.branch["id_per_um"]
    density = np.asarray(density, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.interp(np.log(density), np.log(densities), table.branch[name])
    return np.where((density >= densities[0]) & (density <= densities[-1]), result, np.nan)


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




class _Picked:
    """Columns of one device kind, read at the given rows when asked for."""

    def __init__(self, columns, rows):
        self.columns = columns
        self.rows = rows

    def __getitem__(self, name):
        return self.columns[name][self.rows]


def _picked_rows(values, index):
    """Picked values of every kind cut down to some of their rows."""
    return {kind: _Picked(picked.columns, picked.rows[index]) for kind, picked in values.items()}


def _picked(stages, rows):
    """Values of every kind of a stage at the given rows, by temperature."""
    return {temp: {kind: _Picked(columns, rows) for kind, columns in kinds.items()}
            for temp, kinds in stages["values"].items()}


def _kind_values(kind, length, gm_id, current, tables):
    """Values of one device kind at every headroom temperature, sized to gm_id at 27 C."""
    model = KINDS[kind][0]
    gm_id = np.broadcast_to(np.asarray(gm_id, dtype=float), np.shape(current))
    density = _lookup(tables[(model, length, 27)], "id_per_um", gm_id)
    values = {}
    for temp in HEADROOM_TEMPS:
        table = tables[(model, length, temp)]
        columns = {name: _lookup_density(table, name, density) for name in LOOKUP_COLUMNS}
        values[temp] = _electrical(columns, current)
        values[temp]["gamma"] = noise_factor(model, length, values[temp]["gm_id"])
        values[temp]["length"] = np.full(np.shape(current), float(length))
    return values


def _options(kinds):
    """Every combination of lengths and fixed gm/IDs of the given kinds."""
    choices = [[(length, gm_id) for length in KINDS[kind][1]
                for gm_id in (KINDS[kind][2] or (None,))] for kind in kinds]
    return [dict(zip(kinds, combination)) for combination in product(*choices)]


def _join(parts):
    """One stage record from several, row after row."""
    joined = {"grid": {name: np.concatenate([part["grid"][name] for part in parts])
                       for name in parts[0]["grid"]},
              "values": {}}
    for temp in HEADROOM_TEMPS:
        joined["values"][temp] = {
            kind: {name: np.concatenate([part["values"][temp][kind][name] for part in parts])
                   for name in parts[0]["values"][temp][kind]}
            for kind in parts[0]["values"][temp]}
    return joined


def _select(record, keep):
    """A stage record cut down to the rows where keep is true."""
    return {"grid": {name: value[keep] for name, value in record["grid"].items()},
            "values": {temp: {kind: {name: value[keep] for name, value in columns.items()}
                              for kind, columns in kinds.items()}
                       for temp, kinds in record["values"].items()}}


def noise_floor(values, cc, temp=NOISE_TEMP):
    """In-band hold noise power of a one-pole loop: the pair, the cascode sinks and the PMOS
    loads, 2kT (gamma gm summed)/(gm1 beta Cc), plus the sampled term."""
    pair = values["input_pair"]
    sampling, parasitic = SAMPLING_CAP, SUMMING_EXTRA + pair["cgg"]
    beta = sampling / (sampling + parasitic)
    channels = sum(values[kind]["gamma"] * values[kind]["gm"]
                   for kind in ("input_pair", "cascode_sink", "pmos_load") if kind in values)
    amplifier = thermal_density(temp) / 2.0 * channels / (pair["gm"] * beta * cc)
    return amplifier + sampled_noise(sampling, parasitic, temp)


def _first_stages(tables):
    """First stages of the grid that keep the tail's headroom, the first stage's slewing, the
    power with the least second stage, and the noise floor."""
    grids = np.meshgrid(COMPENSATION_CAPS, COMPENSATION_SPLITS, UNITY_FREQUENCIES, PAIR_GM_IDS,
                        CASCODE_GM_IDS, SINK_SHARES, indexing="ij")
    cc, split, unity, pair_gm_id, cascode_gm_id, share = (grid.ravel() for grid in grids)

    # Set the pair's current from gm1 = 2 pi f Cc and the sink's as a share of it
    pair_current = np.maximum(
        1.0, np.round(2 * math.pi * unity * cc / pair_gm_id / CURRENT_GRID)) * CURRENT_GRID
    sink_current = np.round(share * pair_current / CURRENT_GRID) * CURRENT_GRID
    branch = pair_current + sink_current
    currents = {"input_pair": pair_current, "nmos_cascode": branch, "cascode_sink": sink_current,
                "pmos_cascode": branch, "pmos_load": branch}
    gm_ids = {"input_pair": pair_gm_id, "nmos_cascode": cascode_gm_id}
    kinds = [kind for kind in FIRST_KINDS if kind != "tail"]

    parts = []
    for choice in _options(kinds):
        values = {temp: {} for temp in HEADROOM_TEMPS}
        for kind, (length, fixed) in choice.items():
            kind_values = _kind_values(kind, length, gm_ids.get(kind, fixed), currents[kind],
                                       tables)
            for temp in HEADROOM_TEMPS:
                values[temp][kind] = kind_values[temp]

        # Take the first tail option that keeps the tail's headroom at every temperature
        placed = np.zeros(len(cc), dtype=bool)
        for option in _options(["tail"]):
            tail = _kind_values("tail", *option["tail"], 2 * pair_current, tables)
            fits = ~placed & np.all(
                [INPUT_COMMON_MODE - values[temp]["input_pair"]["vgs"] - tail[temp]["vdsat"]
                 - HEADROOM >= 0 for temp in HEADROOM_TEMPS], axis=0)
            for temp in HEADROOM_TEMPS:
                earlier = values[temp].get("tail", tail[temp])
                values[temp]["tail"] = {name: np.where(fits, tail[temp][name], earlier[name])
                                        for name in tail[temp]}
            placed |= fits

        # Keep the first stages that can still meet slewing, power and noise
        keep = placed.copy()
        keep &= 2 * pair_current >= cc * OUTPUT_SWING / SETTLE_BUDGET
        least = 2 * (branch + SECOND_CURRENTS.min()) + OTHER_CURRENT
        keep &= VDD_NOMINAL * least <= MAX_POWER
        with np.errstate(invalid="ignore"):
            keep &= noise_floor(values[NOISE_TEMP], cc) <= NOISE_PLAN ** 2
        for temp in HEADROOM_TEMPS:
            for columns in values[temp].values():
                keep &= np.isfinite(columns["gm"] + columns["vdsat"] + columns["cgg"])
        parts.append(_select({"grid": {"cc": cc, "split": split}, "values": values}, keep))
    return _join(parts)


def _second_stages(tables):
    """Second stages of the grid, with their load capacitors, that keep the output swing."""
    grids = np.meshgrid(SECOND_CURRENTS, SECOND_GM_IDS, OUTPUT_LOAD_CAPS, indexing="ij")
    current, gm_id, load_cap = (grid.ravel() for grid in grids)
    parts = []
    for choice in _options(SECOND_KINDS):
        values = {temp: {} for temp in HEADROOM_TEMPS}
        for kind, (length, fixed) in choice.items():
            kind_values = _kind_values(kind, length, gm_id if fixed is None else fixed, current,
                                       tables)
            for temp in HEADROOM_TEMPS:
                values[temp][kind] = kind_values[temp]

        # Keep the output swing at every temperature
        keep = np.ones(len(current), dtype=bool)
        for temp in HEADROOM_TEMPS:
            driver, sink = values[temp]["second_stage"], values[temp]["second_stage_load"]
            with np.errstate(invalid="ignore"):
                keep &= (VDD_LOW - OUTPUT_COMMON_MODE - OUTPUT_SWING - driver["vdsat"]
                         - HEADROOM >= 0)
                keep &= OUTPUT_COMMON_MODE - OUTPUT_SWING - sink["vdsat"] - HEADROOM >= 0
            for columns in values[temp].values():
                keep &= np.isfinite(columns["gm"] + columns["vgs"] + columns["cgg"])
        parts.append(_select({"grid": {"load_cap": load_cap}, "values": values}, keep))
    return _join(parts)


def _combined(first, second, first_rows, second_rows):
    """Values of whole OTAs, each joining a first and a second stage, by temperature."""
    first_values, second_values = _picked(first, first_rows), _picked(second, second_rows)
    return {temp: {**first_values[temp], **second_values[temp]} for temp in HEADROOM_TEMPS}


def _capacitors(first, second, first_rows, second_rows):
    """Capacitors of whole OTAs: Cc and its split from the first stage, the load from the
    second."""
    return Capacitors(cc=first["grid"]["cc"][first_rows], split=first["grid"]["split"][first_rows],
                      load=second["grid"]["load_cap"][second_rows])


def _ota(values, gain=None):
    """Vectorised small-signal OTA half circuit from combined values."""
    input_cap, cascode_node, first_output, output, pmos_source = node_capacitances(values)
    return OtaSmallSignal(values["input_pair"]["gm"], values["nmos_cascode"]["gm"],
                          values["second_stage"]["gm"], input_cap, cascode_node, first_output,
                          output, gain_db(values) if gain is None else gain,
                          values["pmos_cascode"]["gm"], pmos_source)


def _pairs(first, second, settling, target, log):
    """Every pairing of a first and a second stage that meets power, headroom, gain and
    slewing, and whose three-node loop settles in time on a robust point of the map."""
    count = len(second["grid"]["load_cap"])
    first_current = first["values"][27]["input_pair"]["current"]
    first_branch = first_current + first["values"][27]["cascode_sink"]["current"]
    second_current = second["values"][27]["second_stage"]["current"]
    found = {"first": [], "second": [], "current": [], "settle": []}
    for start in range(0, len(first_branch), CROSS_CHUNK):
        chunk = np.arange(start, min(start + CROSS_CHUNK, len(first_branch)))
        first_rows = np.repeat(chunk, count)
        second_rows = np.tile(np.arange(count), len(chunk))

        # Drop pairs over the power budget
        current = first_branch[first_rows] + second_current[second_rows]
        keep = VDD_NOMINAL * (2 * current + OTHER_CURRENT) <= MAX_POWER
        first_rows, second_rows, current = first_rows[keep], second_rows[keep], current[keep]

        # Drop pairs that miss headroom at any temperature or gain
        values = _combined(first, second, first_rows, second_rows)
        keep = np.ones(len(current), dtype=bool)
        for temp in HEADROOM_TEMPS:
            for margin in headroom(values[temp]).values():
                keep &= margin >= 0
        keep &= gain_db(values[27]) >= MIN_GAIN_DB
        keep &= gain_db(values[125]) >= MIN_GAIN_HOT_DB
        first_rows, second_rows, current = first_rows[keep], second_rows[keep], current[keep]

        # Place the three-node loop on the settling map, with the slewing in the same budget
        values = _combined(first, second, first_rows, second_rows)[27]
        loop = hold_loop(_ota(values), _capacitors(first, second, first_rows, second_rows))
        slew = np.maximum(loop.cc * OUTPUT_SWING / (2 * first_current[first_rows]),
                          (loop.cl + loop.cc) * OUTPUT_SWING / second_current[second_rows])
        keep = np.isfinite(loop.c1 + loop.c2 + loop.cl) & (slew < SETTLE_BUDGET)
        index = np.nonzero(keep)[0]
        if not index.size:
            continue
        denominators = np.stack(np.broadcast_arrays(*_subset(loop, index).denominator()), axis=1)
        alpha, zeta, omega_n = _standard_forms(denominators)
        omega_ts, robust = settling.lookup(alpha, zeta)
        settle = omega_ts / omega_n
        good = robust & (settle <= target) & (settle + slew[index] <= target + SLEW_TIME)
        found["first"].append(first_rows[index][good])
        found["second"].append(second_rows[index][good])
        found["current"].append(current[index][good])
        found["settle"].append(settle[good])
    found = {name: np.concatenate(parts) if parts else np.zeros(0, dtype=int if name in
                                                                  ("first", "second") else float)
             for name, parts in found.items()}
    log(f"sizing: {len(first_branch)} first stages and {count} second stages, "
        f"{len(found['current'])} pairs meet power, headroom, gain and slewing and settle on "
        f"the map at 27 C")
    return found


def _devices_at(values, row):
    """Device sizes of one sized point, widths rounded to the layout grid; kinds that carry
    no current are left out."""
    devices = {}
    for kind, (model, _, _) in KINDS.items():
        current = float(values[kind]["current"][row])
        if current <= 0:
            continue
        width = max(MIN_WIDTH, round(float(values[kind]["w"][row]) / WIDTH_GRID) * WIDTH_GRID)
        devices[kind] = Device(model, round(width, 2), float(values[kind]["length"][row]),
                               current)
    return devices


def _subset(record, index):
    """Dataclass with every array field cut down to the given points."""
    return replace(record, **{name: np.asarray(value)[index]
                              for name, value in vars(record).items() if np.ndim(value)})


def candidate_from_devices(devices, capacitors=Capacitors(), folder=TABLE_FOLDER,
                           preference=0.0):
    """Candidate with its nominal loop and both capacitor-corner loops at 27 C."""
    ota, _ = small_signal(devices, 27, folder)
    loop = hold_loop(ota, capacitors)
    corners = tuple(hold_loop(ota, capacitors, scale)
                    for scale in (1 - CAP_SPREAD, 1 + CAP_SPREAD))
    return Candidate(supply_current(devices), loop, corners, preference,
                     tuple(sorted(devices.items())), capacitors)


def _screen_networks(first, second, pairs, order):
    """Noise and margins of the full hold network for the given pairs, in one batch; the
    margins are worked out only where the noise meets the plan, since that is the rarer pass."""
    first_rows, second_rows = pairs["first"][order], pairs["second"][order]
    values = _combined(first, second, first_rows, second_rows)
    capacitors = _capacitors(first, second, first_rows, second_rows)
    network = hold_network(values[NOISE_TEMP], NOISE_TEMP, capacitors)
    keep = noise_estimate(network, values[NOISE_TEMP], NOISE_TEMP)["total"] <= NOISE_PLAN
    for temp in LOOP_TEMPS:
        index = np.nonzero(keep)[0]
        if not index.size:
            break
        network = hold_network(_picked_rows(values[temp], index), temp,
                               _subset(capacitors, index))
        phase_margin, gain_margin, _ = network_margins(network)
        keep[index] = (phase_margin >= MIN_PHASE_MARGIN) & (gain_margin >= MIN_GAIN_MARGIN)
    return keep, values[27], capacitors


def design(target=TARGET_SETTLE, log=None, shortlist=10):
    """Search the candidate set and return the chosen devices, their capacitors, their
    evaluation and their worst overshoot."""
    log = log or _progress
    settling = SettlingMap(log)
    models = {(model, length, temp) for model, lengths, _ in KINDS.values()
              for length in lengths for temp in HEADROOM_TEMPS}
    tables = {key: Table(*key) for key in sorted(models)}

    # Pair the first and second stages that pass the quick checks
    with np.errstate(all="ignore"):
        first, second = _first_stages(tables), _second_stages(tables)
        pairs = _pairs(first, second, settling, target, log)
    order = np.lexsort((np.arange(len(pairs["current"])), pairs["settle"], pairs["current"]))

    # Screen the cheapest pairs with the full network, then check the passing ones one by one
    candidates = []
    screened = passed = 0
    for start in range(0, min(len(order), SCREEN_LIMIT), SCREEN_CHUNK):
        chunk = order[start:start + SCREEN_CHUNK]
        with np.errstate(all="ignore"):
            keep, values, capacitors = _screen_networks(first, second, pairs, chunk)
        screened += len(chunk)
        index = np.nonzero(keep)[0]
        passed += len(index)
        if index.size:
            ota, passing = _ota(_picked_rows(values, index)), _subset(capacitors, index)
            loop = hold_loop(ota, passing)
            corners = [hold_loop(ota, passing, scale)
                       for scale in (1 - CAP_SPREAD, 1 + CAP_SPREAD)]
            worst = _screen(loop, corners)
            for position in index[worst <= OVERSHOOT_SHARE * BAND]:
                devices = _devices_at(values, position)
                picked = replace(capacitors, **{
                    name: float(value[position] if np.ndim(value) else value)
                    for name, value in vars(capacitors).items()})
                try:
                    result = evaluate(devices, picked)
                except ValueError:
                    continue
                if meets_targets(devices, result):
                    candidates.append(candidate_from_devices(
                        devices, picked, preference=float(pairs["settle"][chunk[position]])))
        if len(candidates) >= shortlist:
            break
        if start % (16 * SCREEN_CHUNK) == 0:
            log(f"sizing: {screened} pairs screened up to {1e6 * 2 * pairs['current'][chunk[-1]]:.0f}"
                f" uA, {len(candidates)} candidates so far")
    log(f"sizing: {screened} cheapest pairs screened with the full network, {passed} meet the "
        f"margins and the noise plan, {len(candidates)} candidates shortlisted")

    def report(candidate, accepted, settle, peak):
        alpha_value, zeta_value, omega_value = candidate.loop.standard_form()
        log(f"sizing: {1e6 * candidate.current:.1f} uA, alpha {alpha_value:.2f}, "
            f"zeta {zeta_value:.3f}, omega_n {omega_value:.3e}, settle {1e9 * settle:.2f} ns, "
            f"worst overshoot {peak / BAND:.2f} of the band: "
            f"{'chosen' if accepted else 'rejected'}")

    chosen = choose(candidates, target, report=report)
    devices = dict(chosen.details)
    return (devices, chosen.capacitors, evaluate(devices, chosen.capacitors),
            worst_overshoot(chosen))


# Output

def _progress(message):
    print(message, flush=True)


def summary(devices, result, capacitors=Capacitors(), worst_peak=None):
    warm, hot = result[27], result[125]
    loop = warm["loop"]
    noise = result["noise"]
    supply = supply_current(devices)
    data = {
        "generated_by": GENERATED_BY,
        "units": ("W and L in um, currents in A, gm in S, capacitances in F, resistances in "
                  "Ohm, omega_n in rad/s, noise in uVrms at the differential output"),
        "devices": {
            kind: {"model": f"sky130_fd_pr__{device.model}", "w": device.w, "l": device.l,
                   "drain_current": device.drain_current, "count": COUNTS[kind],
                   "gm_id": round(float(warm["values"][kind]["gm_id"]), 2),
                   "vdsat": round(float(warm["values"][kind]["vdsat"]), 3)}
            for kind, device in devices.items()
        },
        "cc": float(capacitors.cc), "cc_split": float(capacitors.split),
        "cc_nmos_source": float(capacitors.nmos_side),
        "cc_pmos_source": float(capacitors.pmos_side), "load_cap": float(capacitors.load),
        "cmfb_output_cap": float(capacitors.output_cmfb),
        "cmfb_first_cap": float(capacitors.first_cmfb),
        "three_node_loop": ("the split Cc's two cascode sources lumped into one Ahuja node of "
                            "conductance gmc and capacitance c1"),
        "gm1": loop.gm1, "gmc": loop.gmc, "gm2": loop.gm2,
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
        "margins_from": ("return ratio of the hold network at the OTA's output pin, as the loop "
                         "bench probes it"),
        "crossover_hz": warm["crossover"],
        "crossover_hz_125c": hot["crossover"],
        "phase_margin_deg": warm["phase_margin"],
        "gain_margin_db": warm["gain_margin"],
        "phase_margin_deg_125c": hot["phase_margin"],
        "gain_margin_db_125c": hot["gain_margin"],
        "gain_margin_goal_db": MIN_GAIN_MARGIN,
        "alpha_zeta_omega_n_125c": [hot["alpha"], hot["zeta"], hot["omega_n"]],
        "noise_uvrms_125c": 1e6 * float(noise["total"]),
        "noise_plan_uvrms": 1e6 * NOISE_PLAN,
        "noise_ota_uvrms_125c": 1e6 * math.sqrt(noise["ota"]),
        "noise_sampled_uvrms_125c": 1e6 * math.sqrt(noise["sampled"]),
        "noise_contributors_125c": {
            name: {"uvrms": round(1e6 * math.sqrt(power), 2),
                   "share_of_ota_pct": round(100 * power / noise["ota"], 1)}
            for name, power in sorted(noise["powers"].items(), key=lambda item: -item[1])
        },
        "headroom_v_1v62_m40c": {name: round(float(value), 3)
                                 for name, value in result[-40]["headroom"].items()},
        "headroom_v_1v62": {name: round(float(value), 3)
                            for name, value in warm["headroom"].items()},
        "headroom_v_1v62_125c": {name: round(float(value), 3)
                                 for name, value in hot["headroom"].items()},
        "slew_ns": 1e9 * max(slew_times(devices, loop)),
        "ota_current": supply,
        "ota_power_w_1v8": VDD_NOMINAL * supply,
        "power_w_1v8_with_the_rest": ota_power(devices),
    }
    if worst_peak is not None:
        data["worst_overshoot_of_band"] = worst_peak / BAND
    return data


def _read_capacitors(data):
    """Capacitors from a sizes record: Cc on each cascode's source or Cc and its split, the
    output load, and each CMFB network's capacitors in hold, as sense and refresh or as their
    sum. A load capacitor, a split and the CMFB capacitors may be left out."""
    others = {"load": float(data.get("load_cap", 0.0))}
    for network, default in (("output", OUTPUT_CMFB_CAP), ("first", FIRST_CMFB_CAP)):
        prefix = f"cmfb_{network}"
        if f"{prefix}_sense_cap" in data:
            value = float(data[f"{prefix}_sense_cap"]) + float(data[f"{prefix}_refresh_cap"])
        else:
            value = float(data.get(f"{prefix}_cap", default))
        others[f"{network}_cmfb"] = value
    if "cc_nmos_source" in data:
        return Capacitors.from_sides(float(data["cc_nmos_source"]),
                                     float(data["cc_pmos_source"]), **others)
    split = float(data.get("cc_split", 0.0))
    if not 0.0 <= split <= 1.0:
        raise ValueError(f"cc_split {split} is not a share between 0 and 1")
    return Capacitors(cc=float(data.get("cc", COMPENSATION_CAP)), split=split, **others)


def read_devices(path):
    """Device sizes and capacitors from a JSON file laid out like ota_sizing.json or
    as_built.json; a cascode sink may be left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sizes file")
    try:
        data = json.loads(path.read_text())
        devices = {}
        for kind in KINDS:
            if kind in OPTIONAL_KINDS and kind not in data["devices"]:
                continue
            entry = data["devices"][kind]
            devices[kind] = Device(entry["model"].removeprefix("sky130_fd_pr__"),
                                   float(entry["w"]), float(entry["l"]),
                                   float(entry["drain_current"]))
        capacitors = _read_capacitors(data)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a valid sizes file ({error})") from None
    return devices, capacitors


def predict_as_built(path):
    """Renew the settling, margin and noise prediction for as-built W, L, currents and
    capacitors."""
    devices, capacitors = read_devices(path)
    return summary(devices, evaluate(devices, capacitors), capacitors)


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
        for name in ("cc_split", "predicted_settle_ns", "alpha", "zeta", "omega_n", "gain_db",
                     "gain_db_125c", "predicted_settle_ns_125c", "crossover_hz",
                     "phase_margin_deg", "gain_margin_db", "gain_margin_db_125c",
                     "noise_uvrms_125c"):
            print(f"{name} = {data[name]:.6g}")
        return 0

    devices, capacitors, result, peak = design()
    data = summary(devices, result, capacitors, worst_peak=peak)
    output = Path(arguments.output) if arguments.output else OUTPUT_PATH
    output.write_text(json.dumps(data, indent=2) + "\n")
    print(f"sizing: wrote {output}, predicted settling {data['predicted_settle_ns']:.2f} ns, "
          f"gain margin {data['gain_margin_db']:.1f} dB, noise {data['noise_uvrms_125c']:.0f} "
          f"uVrms at 125 C, OTA current {1e6 * data['ota_current']:.0f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
