"""Hold network of one half circuit"""

from dataclasses import dataclass

import numpy as np

from lapwing.sizing.settling import overshoot, settling_time, standard_form
from lapwing.sizing.targets import BAND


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
