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
KICK_SPAN = 5e-9
RESIDUE_TIME = 20e-9
LONG_HOLD_PERIODS = 64
RIPPLE_PERIOD = 1e-6
LEADIN_PERIODS = 20
SETTLE_BAND = 5e-4
SIZING = Path(__file__).with_name("ota_prediction.json")

# Lead-in check: periods left to the start's transient, and between the two drift windows
LEADIN_SKIP = 5
LEADIN_SHIFT = 5

# The output loop's control node is the mean of the two sinks' gates (with_output_control)
CONTROL_NODES = ("v(xdut.ctl1)", "v(xdut.ctl2)")

CM_TOLERANCE = 10e-3
CONTROL_DRIFT = 0.1e-3


class LeadInError(RuntimeError):
    pass


def held_times(first, count):
    return (first + np.arange(count)) * PERIOD + HOLD_READ


def differential(data, positive="v(outp)", negative="v(outn)"):
    return data[positive] - data[negative]


def with_output_control(data):
    """Add the output loop's control node, the mean of the two sinks' gates.

    Each sink's gate also carries its side's share of the differential drive, which the
    differential loop sets and the lead-in check must not read as drift of the common-mode loop.
    """
    if "v(xdut.ctl2p)" in data and "v(xdut.ctl2n)" in data:
        data = dict(data)
        data["v(xdut.ctl2)"] = (data["v(xdut.ctl2p)"] + data["v(xdut.ctl2n)"]) / 2
    return data


def check_leadin(data, periods=LEADIN_PERIODS, controls=CONTROL_NODES):
    """Raise LeadInError unless both loops have converged by the end of the lead-in.

    Each control node's drift is the slope between its averages over two windows of one ripple
    period, the later ending with the lead-in and the earlier LEADIN_SHIFT periods before it,
    both after the start's first LEADIN_SKIP periods. Whole ripple periods cancel the supply
    ripple. A pattern that follows the held samples, as the output CMFB's control nodes carry on
    a sine, averages down over each window, and what is left of it is divided by the shift.
    """
    cycles = int(round(RIPPLE_PERIOD / PERIOD))
    if periods - cycles - LEADIN_SHIFT < LEADIN_SKIP:
        raise ValueError(f"a lead-in of {periods} periods cannot hold two ripple periods "
                         f"{LEADIN_SHIFT} periods apart after its first {LEADIN_SKIP}")
    missing = [name for name in ("time", "v(outp)", "v(outn)", "v(vcm)", *controls)
               if name not in data]
    if missing:
        raise ValueError(f"the record has no {', '.join(missing)}")
    t = data["time"]
    end = periods * PERIOD
    if t[-1] < end:
        raise ValueError(f"the record ends at {t[-1] * 1e6:.3f} us, before the lead-in's "
                         f"{end * 1e6:.3f} us")
    last = held_times(periods - 1, 1)

    # Check the output common mode
    common = (measure.sample_at(t, data["v(outp)"], last)
              + measure.sample_at(t, data["v(outn)"], last)) / 2
    error = abs(common[0] - measure.sample_at(t, data["v(vcm)"], last)[0])
    print(f"lead-in: output common mode {error * 1e3:.2f} mV from vcm")
    if error >= CM_TOLERANCE:
        raise LeadInError(
            f"output common mode {error * 1e3:.2f} mV from vcm after {periods} periods")

    # Take each control node's slope between two ripple-period averages
    late = (periods - cycles) * PERIOD
    early = late - LEADIN_SHIFT * PERIOD
    drifts = {}
    for node in controls:
        change = (measure.mean_over(t, data[node], late, late + RIPPLE_PERIOD)
                  - measure.mean_over(t, data[node], early, early + RIPPLE_PERIOD))
        drifts[node] = abs(change) / LEADIN_SHIFT
        print(f"lead-in: {node} moves {drifts[node] * 1e3:.4f} mV a period")
    for node, drift in drifts.items():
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


def step_error(data, step=1e-11):
    """Error of the first hold after the lead-in against the output one ripple period later,
    on a grid from phi2 rising, with the final value."""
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
    return grid, error, final


def settle_figures(data, step=1e-11):
    """Settling of the first hold after the lead-in, against the output one ripple period later."""
    check_leadin(data)
    grid, error, final = step_error(data, step)
    start = grid[0]
    band = SETTLE_BAND * abs(final)
    settle = measure.settling_time(grid, error, start, 0.0, band)
    figures = {"settle_ns": settle * 1e9, "final_v": final}
    figures.update(hold_kick_figures(data))
    figures["hold_cm_residue_mv"] = common_residue(data, start)
    return figures


def common_residue(data, start, delay=RESIDUE_TIME):
    """Distance of the output common mode from its final level a fixed time into a stretched hold.

    The final level is the common mode one ripple period later, at the same ripple phase, as for
    the differential step.
    """
    t = data["time"]
    when = np.array([start + delay, start + delay + RIPPLE_PERIOD])
    if when[-1] > t[-1]:
        raise ValueError("the record ends before the common mode's final level")
    common = (measure.sample_at(t, data["v(outp)"], when) + measure.sample_at(t, data["v(outn)"], when)) / 2
    return abs(float(common[0] - common[1])) * 1e3


def hold_kick_figures(data, period=LEADIN_PERIODS):
    """How far the outputs leave balance and the common mode at the start of a hold.

    The differential kick is the largest |outp - outn| from phi1e falling to phi2 rising, while the
    shorts should hold the outputs together. The common-mode kick is the largest distance of the
    output common mode from vcm from phi1e falling to 5 ns into the hold.
    """
    t = data["time"]
    begin = period * PERIOD + SAMPLE_EDGE
    window = (t >= begin) & (t <= period * PERIOD + HOLD_START)
    after = (t >= begin) & (t <= period * PERIOD + HOLD_START + KICK_SPAN)
    if np.count_nonzero(window) < 2 or np.count_nonzero(after) < 2:
        raise ValueError("the record does not cover the start of the measured hold")
    common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
    return {
        "hold_kick_dm_mv": float(np.max(np.abs(differential(data)[window]))) * 1e3,
        "hold_kick_cm_mv": float(np.max(np.abs(common[after]))) * 1e3,
    }


def settle_ramp_figures(data):
    """Settling after a ramp through the sampling edge, and the held value against that edge."""
    figures = settle_figures(data)
    edge = LEADIN_PERIODS * PERIOD + SAMPLE_EDGE
    source = measure.sample_at(
        data["time"], differential(data, "v(inp_source)", "v(inn_source)"), [edge])[0]
    figures["sample_error_mv"] = abs(figures["final_v"] - source) * 1e3
    return figures


def long_hold_figures(data, periods=LONG_HOLD_PERIODS):
    """Droop and steadiness of one sample held for a long hold after the lead-in."""
    check_leadin(data)
    t = data["time"]

    # Check that track_en stayed low through the long hold
    low = (t > LEADIN_PERIODS * PERIOD + HOLD_READ) & (t < (LEADIN_PERIODS + periods - 1) * PERIOD)
    if not np.any(low) or np.max(data["v(track_en)"][low]) > 0.1:
        raise ValueError("track_en is not low through the long hold")

    # Read the held value and common mode at the end of every period of the hold
    reads = held_times(LEADIN_PERIODS, periods)
    held = measure.sample_at(t, differential(data), reads)
    common = (measure.sample_at(t, data["v(outp)"], reads)
              + measure.sample_at(t, data["v(outn)"], reads)) / 2
    reference = measure.sample_at(t, data["v(vcm)"], reads)
    edge = LEADIN_PERIODS * PERIOD + SAMPLE_EDGE
    source = measure.sample_at(t, differential(data, "v(inp_source)", "v(inn_source)"), [edge])[0]

    # Fit a straight line for the droop rate
    slope = np.polyfit(reads - reads[0], held, 1)[0]
    return {
        "sample_error_mv": abs(held[0] - source) * 1e3,
        "droop_mv": float(np.max(np.abs(held - held[0]))) * 1e3,
        "droop_rate_mv_per_us": abs(float(slope)) * 1e-3,
        "hold_cm_error_mv": float(np.max(np.abs(common - reference))) * 1e3,
    }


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

    # Give the record's length from the ramp as a lower bound when the output never starts
    if not good[-1]:
        bound = (t[-1] - start) * 1e6
        print(f"note: the output has not started by the end of the record, so start-up takes "
              f"more than {bound:.3g} us")
        return {"startup_us": bound}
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


# Device stress

BOOSTED_CELLS = ("bootstrap_switch", "gate_booster")
BOOSTED_NETS = ("gate", "top", "drive")
STRESS_KINDS = ("vgs", "vgd", "vds")
STRESS_LISTED = 5
STRESS_BENCHES = ("stress_sine", "stress_settle")
STRESS_UNDER = "xdut."


def read_raw(path):
    """Read an ngspice binary raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path}: not a binary raw file")

    # Read the header
    lines = head.decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in lines:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: garbled header line {line!r}")
        if key.strip() == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header without variable and point counts") from None
    if "complex" in fields.get("Flags", "") or len(names) != count or count < 2:
        raise ValueError(f"{path}: expected {count} real variables, found {len(names)}")
    if len(set(names)) != count:
        raise ValueError(f"{path}: repeated variable name")

    # Read the points
    if len(body) != 8 * count * points or points < 2:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: nan or inf in data")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def _netlist_lines(path, title):
    """Logical lines of a netlist and its relative includes, lower case, without comments."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such netlist")
    logical = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines()):
        line = raw.split(";")[0].strip().lower()
        if (title and number == 0) or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise ValueError(f"{path}: continuation line with nothing to continue")
            logical[-1] = logical[-1] + " " + line[1:].strip()
        else:
            logical.append(line)

    # Follow the project's own includes and leave out the kit's, which are absolute
    lines = []
    control = False
    for line in logical:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            if not Path(name).is_absolute():
                lines.extend(_netlist_lines(path.parent / name, False))
        elif not control:
            lines.append(line)
    return lines


def read_netlist(path):
    """Subcircuits and top-level instances of a deck: {cell: (ports, instances)}, instances."""
    cells = {}
    top = []
    current = None
    for line in _netlist_lines(path, True):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"{path}: unbalanced or unnamed .subckt")
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends without .subckt")
            current = None
        elif words[0].startswith("x"):

            # Split an instance into its nodes and its cell or model, before any parameter
            named = [index for index, word in enumerate(words) if "=" in word]
            end = named[0] if named else len(words)
            if end < 3:
                raise ValueError(f"{path}: instance without nodes: {line}")
            instance = (words[0], words[1:end - 1], words[end - 1])
            (cells[current][1] if current is not None else top).append(instance)
    if current is not None:
        raise ValueError(f"{path}: .subckt {current} without .ends")
    return cells, top


def boosted_devices(cells, top):
    """MOSFETs of the bootstrap cells and boosters and the switches that they drive.

    Each is (path, drain, gate, source, boosted), where boosted says that a terminal sits on a net
    that the cells lift above vdd.
    """
    devices = []
    boosted_nets = set()

    def walk(instances, prefix, nets, inside):
        for name, nodes, model in instances:
            path = prefix + name
            if model in cells:
                ports, children = cells[model]
                if len(ports) != len(nodes):
                    raise ValueError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                inner = {}
                for port, node in zip(ports, nodes):
                    inner[port] = nets(node)

                def local(node, inner=inner, path=path):
                    return inner.get(node, f"{path}.{node}")
                if model in BOOSTED_CELLS:
                    boosted_nets.update(local(node) for node in BOOSTED_NETS)
                walk(children, path + ".", local, inside or model in BOOSTED_CELLS)
            elif model.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")):
                if len(nodes) != 4:
                    raise ValueError(f"{path}: a MOSFET needs four nodes")
                drain, gate, source, _ = (nets(node) for node in nodes)
                devices.append((path, drain, gate, source, inside))

    walk(top, "", lambda node: node, False)
    chosen = []
    for path, drain, gate, source, inside in devices:
        boosted = bool({drain, gate, source} & boosted_nets)
        if inside or boosted:
            chosen.append((path, drain, gate, source, boosted))
    if not any(device[4] for device in chosen):
        raise ValueError("no boosted device in the netlist")
    return chosen


def _node_voltage(data, node):
    if node in ("0", "gnd"):
        return np.zeros_like(data["time"])
    for name in (f"v({node})", node):
        if name in data:
            return data[name]
    raise KeyError(f"node {node} was not saved")


def stress_figures(data, devices, supply="vdd", start=0.0):
    """Largest |VGS|, |VGD| and |VDS| of the devices from start on, and their excess over the supply.

    Rows are (largest stress, device, its time, largest excess over the supply at one instant,
    its time, boosted), one a device and kind, sorted by stress, largest first. The figures cover
    every device and, under the prefix boosted_, the boosted devices alone.
    """
    t = data["time"]
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError("no record after the start of the stress window")
    times = t[inside]
    rail = _node_voltage(data, supply)[inside]
    rows = {kind: [] for kind in STRESS_KINDS}
    for path, drain, gate, source, boosted in devices:
        voltages = {name: _node_voltage(data, node)[inside]
                    for name, node in (("d", drain), ("g", gate), ("s", source))}
        for kind, (plus, minus) in zip(STRESS_KINDS, (("g", "s"), ("g", "d"), ("d", "s"))):
            stress = np.abs(voltages[plus] - voltages[minus])
            largest = int(np.argmax(stress))
            excess = stress - rail
            over = int(np.argmax(excess))
            rows[kind].append((float(stress[largest]), path, float(times[largest]),
                               float(excess[over]), float(times[over]), boosted))

    # Sort each kind by stress, largest first, and take the largest of each group
    figures = {}
    for kind in STRESS_KINDS:
        rows[kind].sort(key=lambda row: (-row[0], row[1]))
    for prefix, group in (("stress", lambda row: True), ("boosted", lambda row: row[5])):
        for kind in STRESS_KINDS:
            figures[f"{prefix}_{kind}_max_v"] = max(row[0] for row in rows[kind] if group(row))
        figures[f"{prefix}_over_supply_mv"] = 1e3 * max(
            row[3] for kind in STRESS_KINDS for row in rows[kind] if group(row))
    return figures, rows


def _when(time):
    return f"at {time * 1e9:.2f} ns ({(time % PERIOD) * 1e9:.2f} ns into the period)"


def stress_report(rows, listed=STRESS_LISTED):
    """Lines that name the most stressed devices, with the time and its place in the period."""
    lines = []
    for kind, kind_rows in rows.items():
        over = sum(1 for row in kind_rows if row[3] > 0)
        lines.append(f"{kind.upper()}: {over} of {len(kind_rows)} devices over the supply")
        for value, path, time, _, _, boosted in kind_rows[:listed]:
            lines.append(f"  {value:.4f} V  {path}{' (boosted)' if boosted else ''}  {_when(time)}")
    for label, group in (("any device", lambda row: True), ("a boosted device", lambda row: row[5])):
        kind, row = max(((kind, row) for kind, kind_rows in rows.items()
                         for row in kind_rows if group(row)),
                        key=lambda item: (item[1][3], item[1][1]))
        lines.append(f"largest excess over the supply of {label}: {row[3] * 1e3:.1f} mV of "
                     f"{kind.upper()} on {row[1]} {_when(row[4])}")
    return lines


def stress_of_run(folder, bench, under=STRESS_UNDER, start=PERIOD):
    """Stress figures of a bench run, from its flattened deck and its stress record."""
    cells, top = read_netlist(folder / "run.sp")
    devices = [device for device in boosted_devices(cells, top) if device[0].startswith(under)]
    if not any(device[4] for device in devices):
        raise ValueError(f"no boosted device under {under}")
    print(f"reading {folder / (bench + '.raw')} for {len(devices)} devices under {under}")
    figures, rows = stress_figures(read_raw(folder / f"{bench}.raw"), devices, start=start)
    for line in stress_report(rows):
        print(line)
    return figures


def stress_probes(deck, under=STRESS_UNDER):
    """The .save lines for the supply and every node of a deck's boosted devices."""
    cells, top = read_netlist(deck)
    devices = [device for device in boosted_devices(cells, top) if device[0].startswith(under)]
    nodes = sorted({node for device in devices for node in device[1:4]} - {"0", "gnd"} | {"vdd"})
    lines = []
    for start in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 4]))
    return lines


BENCHES = {
    "loop": loop_figures,
    "ota_step": ota_step_figures,
    "sine": sine_figures,
    "ripple": ripple_figures,
    "offset": offset_figures,
    "settle": settle_figures,
    "settle_ramp": settle_ramp_figures,
    "long_hold": long_hold_figures,
}


def main(argv):
    if len(argv) == 3 and argv[1] == "stress-probes":
        print("* device stress probes")
        print()
        print(f"* Generated by python3 -m lapwing.post stress-probes {argv[2]} (make stress-probes).")
        print("* Save every terminal of the switch cells and of the switches that they drive")
        for line in stress_probes(argv[2]):
            print(line)
        return 0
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
    if bench in STRESS_BENCHES:
        return report(stress_of_run(folder, bench))
    print(f"reading {folder / (bench + '.dat')}")
    data = with_output_control(measure.read_wrdata(folder / f"{bench}.dat"))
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
