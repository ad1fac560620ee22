"""Bench figures"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lapwing import measure

PERIOD = 100e-9
HOLD_START = 50e-9
HOLD_READ = 97e-9
SAMPLE_EDGE = 47e-9
RIPPLE_PERIOD = 1e-6
LEADIN_PERIODS = 20
SETTLE_BAND = 5e-4
SIZING = Path(__file__).with_name("ota_prediction.json")

CM_TOLERANCE = 10e-3
CONTROL_DRIFT = 0.1e-3


class LeadInError(RuntimeError):
    pass


def held_times(first, count):
    return (first + np.arange(count)) * PERIOD + HOLD_READ


def differential(data, positive="v(outp)", negative="v(outn)"):
    return data[positive] - data[negative]


def check_leadin(data, periods=LEADIN_PERIODS, controls=("v(xdut.ctl1)", "v(xdut.ctl2)")):
    """Raise LeadInError unless both loops have converged by the last lead-in period."""
    cycles = int(round(RIPPLE_PERIOD / PERIOD))
    if periods <= cycles:
        raise ValueError(f"a lead-in of {periods} periods cannot span one ripple period")
    t = data["time"]
    last = held_times(periods - 1, 1)
    earlier = held_times(periods - 1 - cycles, 1)

    # Check the output common mode
    common = (measure.sample_at(t, data["v(outp)"], last)
              + measure.sample_at(t, data["v(outn)"], last)) / 2
    error = abs(common[0] - measure.sample_at(t, data["v(vcm)"], last)[0])
    if error >= CM_TOLERANCE:
        raise LeadInError(
            f"output common mode {error * 1e3:.2f} mV from vcm after {periods} periods")

    # Compare each control node one ripple period apart, at the same ripple phase
    for node in controls:
        drift = abs(measure.sample_at(t, data[node], last)[0]
                    - measure.sample_at(t, data[node], earlier)[0]) / cycles
        if drift >= CONTROL_DRIFT:
            raise LeadInError(
                f"{node} moves {drift * 1e3:.3f} mV a period after {periods} periods")
    return error


def sine_figures(data, samples=64, cycles=7):
    t = data["time"]
    check_leadin(data)

    # Read the held values and the input at each sampling edge
    reads = held_times(LEADIN_PERIODS, samples)
    edges = reads - HOLD_READ + SAMPLE_EDGE
    held = measure.sample_at(t, differential(data), reads)
    source = measure.sample_at(
        t, differential(data, "v(inp_source)", "v(inn_source)"), edges)

    # Average the supply power over whole periods of the record
    start = LEADIN_PERIODS * PERIOD
    stop = start + samples * PERIOD
    power = measure.mean_power(t, -data["i(vsupply)"], data["v(supply)"], start, stop)

    return {
        "held_error_mv": measure.held_error(held, source) * 1e3,
        "thd_dbc": measure.thd_dbc(held, cycles),
        "power_mw": power * 1e3,
    }


def ripple_figures(data, samples=20):
    check_leadin(data)
    held = measure.sample_at(
        data["time"], differential(data), held_times(LEADIN_PERIODS, samples))
    return {"held_ripple_mvpp": measure.peak_to_peak(held) * 1e3}


def offset_figures(data, samples=10):
    check_leadin(data)

    # Average over one ripple period so that the ripple cancels
    held = measure.sample_at(
        data["time"], differential(data), held_times(LEADIN_PERIODS, samples))
    return {"offset_mv": abs(float(np.mean(held))) * 1e3}


def settle_figures(data, step=1e-11):
    """Settling of the first hold after the lead-in, against the output one ripple period later."""
    check_leadin(data)
    t = data["time"]
    output = differential(data)
    start = LEADIN_PERIODS * PERIOD + HOLD_START
    stop = t[-1] - RIPPLE_PERIOD
    if stop <= start:
        raise ValueError("the record ends before one stretched ripple period")

    # Compare each point with the same ripple phase one period later
    grid = np.arange(start, stop - step / 2, step)
    error = (measure.sample_at(t, output, grid)
             - measure.sample_at(t, output, grid + RIPPLE_PERIOD))
    final = measure.sample_at(t, output, np.array([grid[-1] + RIPPLE_PERIOD]))[0]
    band = SETTLE_BAND * abs(final)
    settle = measure.settling_time(grid, error, start, 0.0, band)
    return {"settle_ns": settle * 1e9, "final_v": final}


def startup_figures(data, vdd, threshold=1.62):
    t = data["time"]

    # Find when the supply ramp reaches 1.62 V (or its end at a 1.62 V corner)
    target = min(threshold, vdd) - 1e-3
    ramp = data["v(ramp)"]
    if ramp[-1] < target:
        raise ValueError("the supply ramp never reaches its target")
    start = t[np.argmax(ramp >= target)]

    # Read every held value from the first period on
    count = int((t[-1] - HOLD_READ) // PERIOD) + 1
    reads = held_times(0, count)
    held = measure.sample_at(t, differential(data), reads)
    common = (measure.sample_at(t, data["v(outp)"], reads)
              + measure.sample_at(t, data["v(outn)"], reads)) / 2
    reference = measure.sample_at(t, data["v(vcm)"], reads)

    # Take the final value over the last ripple period
    cycles = int(round(RIPPLE_PERIOD / PERIOD))
    final = float(np.mean(held[-cycles:]))
    good = (np.abs(common - reference) < CM_TOLERANCE) & (
        np.abs(held - final) <= SETTLE_BAND * abs(final))
    if not good[-1]:
        raise ValueError("the output has not started by the end of the record")
    bad = np.flatnonzero(~good)
    ready = reads[bad[-1] + 1] if bad.size else reads[0]
    return {"startup_us": max(0.0, ready - start) * 1e6}


def ota_step_figures(data, prediction_path=SIZING):
    """Settling of the first hold after the lead-in, a small step, against the sizing prediction."""
    check_leadin(data)
    t = data["time"]
    output = differential(data)
    start = LEADIN_PERIODS * PERIOD + HOLD_START

    # Take the final value as the mean of the last 5 ns of the hold
    end = start + HOLD_READ - HOLD_START
    if t[-1] < end:
        raise ValueError("the record ends before the measured hold")
    window = (t >= end - 5e-9) & (t <= end)
    final = float(np.mean(output[window]))
    band = SETTLE_BAND * abs(final)
    inside = t <= end
    settle = measure.settling_time(t[inside], output[inside], start, final, band)

    predicted = read_prediction(prediction_path)
    return {
        "settle_ns": settle * 1e9,
        "predicted_ns": predicted,
        "prediction_error_pct": abs(settle * 1e9 - predicted) / predicted * 100,
    }


def read_prediction(path):
    record = json.loads(Path(path).read_text())
    predicted = float(record["predicted_settle_ns"])
    if not predicted > 0:
        raise ValueError(f"{path}: predicted_settle_ns must be positive")
    return predicted


def read_log_figures(path, names):
    """Read the figures that a deck printed as `name = number`."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in names:
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"{path}: unreadable figure line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


def noise_figures(figures, temp_c):
    """Input-referred noise: the OTA's output noise in hold plus the sampled kT/C term."""
    beta = figures["beta"]
    if not 0 < beta <= 1:
        raise ValueError(f"feedback factor {beta} out of range")
    cs = figures["cs_pf"] * 1e-12
    cp = cs * (1 - beta) / beta
    return {
        "cp_pf": cp * 1e12,
        "noise_uvrms": measure.total_noise_uvrms(figures["ota_noise_uvrms"] * 1e-6, cs, cp, temp_c),
    }


def noise_contributors(path, count=8):
    """Largest contributors to the output noise power, from the deck's integrated noise print.

    ngspice prints each integrated noise as an rms voltage, so the shares are of the squares.
    """
    total = None
    powers = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or not key.startswith("onoise_total"):
            continue
        if key == "onoise_total":
            total = float(value) ** 2
            continue

        # Keep whole-device totals, which end in the model's name, and drop their generators
        path_part, _, last = key[len("onoise_total."):].rpartition(".")
        if not last.startswith("msky130_fd_pr__"):
            continue
        device = path_part[2:] if path_part.startswith("m.") else path_part
        powers[device] = powers.get(device, 0.0) + float(value) ** 2
    if total is None or not powers:
        raise ValueError(f"{path}: no per-device noise summary")
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(device, power / total) for device, power in ranked]


def phase_margin(frequency, magnitude, phase_deg):
    """Phase margin and crossover of a return ratio, from its first unity-gain crossing."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency: no crossover to judge")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError("loop gain never falls below 1: the crossover is missing")
    i = below[0]

    # Interpolate the crossing in log frequency and log magnitude
    fraction = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
    crossover = np.exp(np.log(frequency[i - 1])
                       + fraction * (np.log(frequency[i]) - np.log(frequency[i - 1])))
    crossing_phase = phase[i - 1] + fraction * (phase[i] - phase[i - 1])

    # Take the crossing phase in (-360, 0], so that a lag past -180 gives a negative margin.
    # A loop whose low-frequency phase is near 180 degrees is stable only if the loop broken at the
    # probe is itself unstable, so say so.
    if abs(phase[0] - 360.0 * round(phase[0] / 360.0)) > 90:
        print(f"note: loop phase starts at {phase[0]:.1f} deg; the loop broken at this probe "
              "has a positive feedback path of its own")
    wrapped = crossing_phase - 360.0 * math.ceil(crossing_phase / 360.0)
    return 180.0 + wrapped, crossover


def unity_crossings(frequency, magnitude, phase_deg):
    """Every unity-gain crossing of a return ratio, as (frequency, lag past the start) pairs."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    lag = lag_from_start(phase_deg)
    crossings = []
    for i in np.flatnonzero((magnitude[:-1] - 1) * (magnitude[1:] - 1) < 0) + 1:
        fraction = np.log(magnitude[i - 1]) / (np.log(magnitude[i - 1]) - np.log(magnitude[i]))
        crossing = np.exp(np.log(frequency[i - 1])
                          + fraction * (np.log(frequency[i]) - np.log(frequency[i - 1])))
        crossings.append((crossing, lag[i - 1] + fraction * (lag[i] - lag[i - 1])))
    return crossings


def lag_from_start(phase_deg):
    """Phase lag in degrees in [0, 360), as the phase-margin reading takes it."""
    phase = np.asarray(phase_deg, dtype=float)
    return -(phase - 360.0 * np.ceil(phase / 360.0))


def gain_margin(frequency, magnitude, phase_deg):
    """Gain margin in dB: the smallest attenuation where the phase passes -180 degrees plus turns.

    Where the phase never gets there below unity gain in the sweep, the attenuation at the sweep's
    top is returned, which is a lower bound.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    turns = np.floor((phase + 180.0) / 360.0)
    margins = []
    for i in np.flatnonzero(np.diff(turns) != 0) + 1:
        target = 360.0 * max(turns[i], turns[i - 1]) - 180.0
        fraction = (target - phase[i - 1]) / (phase[i] - phase[i - 1])
        level = np.exp(np.log(magnitude[i - 1])
                       + fraction * (np.log(magnitude[i]) - np.log(magnitude[i - 1])))
        if level < 1:
            margins.append(-20 * np.log10(level))
    if not margins:
        return -20 * np.log10(magnitude[-1]), False
    return min(margins), True


def loop_figures(data):
    frequency = data["frequency"]
    figures = {}
    for name in ("dm", "cm1", "cm2"):
        magnitude = data[f"{name}_mag"]
        phase = data[f"{name}_phase"]
        margin, crossover = phase_margin(frequency, magnitude, phase)

        # Judge every unity crossing, not only the first
        crossings = unity_crossings(frequency, magnitude, phase)
        for number, (crossing, lag) in enumerate(crossings, start=1):
            print(f"loop {name}: unity crossing {number} at {crossing / 1e6:.4g} MHz, "
                  f"phase margin {180 - lag:.1f} deg")
        for crossing, lag in crossings[1:]:
            if lag >= 180:
                raise ValueError(f"loop {name} crosses unity again at {crossing / 1e6:.4g} MHz "
                                 f"with {lag:.1f} deg of lag: it is unstable")
        margin = min([margin] + [180 - lag for _, lag in crossings[1:]])

        # Read the gain margin
        attenuation, reached = gain_margin(frequency, magnitude, phase)
        if not reached:
            print(f"note: loop {name} never lags 180 deg below {frequency[-1] / 1e9:.3g} GHz; "
                  "its gain margin is the attenuation at the sweep's top, a lower bound")
        figures[f"pm_{name}_only_deg"] = margin
        figures[f"gm_{name}_db"] = attenuation
        figures[f"unity_crossings_{name}"] = len(crossings)
        figures[f"crossover_{name}_mhz"] = crossover / 1e6
        figures[f"dc_loop_gain_{name}_db"] = 20 * np.log10(magnitude[0])
    figures["pm_dm_deg"] = figures["pm_dm_only_deg"]
    figures["pm_cm_deg"] = min(figures["pm_cm1_only_deg"], figures["pm_cm2_only_deg"])
    figures["gm_cm_db"] = min(figures["gm_cm1_db"], figures["gm_cm2_db"])
    return figures


BENCHES = {
    "loop": loop_figures,
    "ota_step": ota_step_figures,
    "sine": sine_figures,
    "ripple": ripple_figures,
    "offset": offset_figures,
    "settle": settle_figures,
}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lapwing.post BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Compute the bench's figures
    if bench == "noise":
        print(f"reading {folder / 'run.log'}")
        figures = noise_figures(
            read_log_figures(folder / "run.log", ("ota_noise_uvrms", "beta", "cs_pf")),
            float(os.environ["SIGNOFF_TEMP"]))

        # List the largest contributors so that each design step shows what moved
        for device, share in noise_contributors(folder / "run.log"):
            print(f"contributor {device}: {100 * share:.1f}% of the OTA's output noise power")
        return report(figures)
    print(f"reading {folder / (bench + '.dat')}")
    data = measure.read_wrdata(folder / f"{bench}.dat")
    if bench == "startup":
        figures = startup_figures(data, float(os.environ["SIGNOFF_VDD"]))
    elif bench in BENCHES:
        figures = BENCHES[bench](data)
    else:
        print(f"unknown bench {bench}", file=sys.stderr)
        return 2

    return report(figures)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
