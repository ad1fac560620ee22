"""Loop gain and margins of the hold network"""

import math

import numpy as np

from lapwing.sizing.targets import MARGIN_BAND, POINTS_PER_DECADE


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
