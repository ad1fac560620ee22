"""Closed loops of the cascode-compensated OTA"""

from dataclasses import dataclass

import numpy as np

from lapwing.sizing.settling import overshoot, settling_time, standard_denominator, standard_form
from lapwing.sizing.targets import BAND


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


def place_poles(alpha, zeta, omega_n, cc, c1, c2, cl, beta):
    """Solve for gm1, gmc and gm2 that put the closed-loop poles at the standard form."""
    a1 = (2 * zeta + 1 / alpha) / omega_n
    a2 = (1 + 2 * zeta / alpha) / omega_n ** 2
    a3 = 1 / (alpha * omega_n ** 3)
    gm1 = cc / (beta * a1)
    gm2_gmc = c2 * (cl * c1 + cc * (cl + c1)) / (gm1 * beta * a3)
    gmc = (a2 * gm1 * beta * gm2_gmc / c2 + gm1 * beta * cc) / (cl + cc)
    return gm1, gmc, gm2_gmc / gmc
