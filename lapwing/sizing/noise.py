"""Hold noise"""

import math

import numpy as np

from lapwing.sizing.margins import frequency_grid
from lapwing.sizing.targets import BOLTZMANN, NOISE_BAND, NOISE_TEMP, ZERO_CELSIUS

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
