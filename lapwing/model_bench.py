"""Model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

from lapwing import measure, model, poles, post, sizing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "spice" / "lapwing_th.spice"
HARNESS = BENCHES / "harness.spice"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)

# Closed-loop fit
# The third-order loop is fitted to the step of the closed loop, computed from a rational fit of the
# whole AC sweep. Each point's error counts relative to the step error's envelope, so the tail,
# where the slowest pole sets the 0.05% settling time, weighs as much as the first nanoseconds.
# The window ends where the envelope falls under half the band.
RATIONAL_ERROR = 1e-4
WINDOW_FLOOR = 0.5
WINDOW_POINTS = 400

# Span of the closed loop's step, in time constants of its slowest pole
LONG_SPAN = 60
LONG_POINTS = 20000

# Acceptance, in envelopes of rms error and against the closed loop's own settling
FIT_RESIDUAL = 0.3
SETTLE_AGREEMENT = 0.05

# Fallback fit of the closed-loop response itself, up to its -3 dB frequency, where the step fit
# cannot follow the circuit's step with three poles
BAND_SPAN = 1.0
BAND_RESIDUAL = 0.02
BAND_STARTS = ((1.0, 0.7), (2.0, 0.5), (0.7, 1.0), (3.0, 0.9))
BAND_WINDOW = 200e-9

# Starts of the fit, with omega_n in multiples of the slowest pole
FIT_ALPHAS = (0.3, 1.0, 3.0)
FIT_ZETAS = (0.5, 0.8, 1.2)
FIT_SPEEDS = (1.0, 3.0)
FIT_EVALUATIONS = 300

# Slew deck: the summing nodes are forced apart at 20 ns, which drives the output up in the first
# run and down in the second. The rate is taken over the middle of the settle bench's 0.5 V step.
SLEW_FILES = {"model_slew_up.dat": 1.0, "model_slew_down.dat": -1.0}
SLEW_START = 20e-9
SLEW_LOW = 0.1
SLEW_HIGH = 0.4

# Sweeps that the hold poles deck writes
POLE_FILES = tuple(f"poles_{name}_{tag}.dat" for name in poles.RESPONSES
                   for tag in (poles.CIRCUIT,) + poles.SCALED)

# Input range of each side for the switch's resistance
RON_LOW = 0.65
RON_HIGH = 1.15
# The ramp starts at 10 ns, well after the switch has closed
RON_START = 11e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


# Decks

def compose_deck(deck, header, netlist):
    """Deck text with the kit's header and the configured cells in place of the project's."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck}: empty deck")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += _expand(lines[1:], Path(deck).parent)
    return "\n".join(body) + "\n"


def _expand(lines, folder, depth=0):
    if depth > 8:
        raise ValueError(f"{folder}: includes nest too deep")
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        target = (folder / match.group(1)).resolve()
        if not target.is_file():
            raise FileNotFoundError(f"{target}: included file not found")

        # Keep only the top's own instances, because the cells come from the netlist
        if target == TOP:
            out += [text for text in target.read_text().splitlines() if not INCLUDE.match(text)]
        elif target.parent == TOP.parent:
            continue
        else:
            out += _expand(target.read_text().splitlines(), target.parent, depth + 1)
    return out


def run_deck(name, deck, folder, header, netlist, outputs=()):
    """Run one block deck in its own folder and return that folder."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    path = work / "run.sp"
    path.write_text(compose_deck(deck, header, netlist))
    log(f"model: running {name} ({Path(deck).name})")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    (work / "run.log").write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}; see {work}/run.log")
    for output in outputs:
        if not (work / output).is_file():
            raise RuntimeError(f"{name}: ngspice wrote no {output}; see {work}/run.log")
    return work


# Bench conditions

def harness_values(path=HARNESS):
    """Source resistance and common-mode level that the benches use."""
    text = Path(path).read_text()
    resistance = re.search(r"^rinp\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    common = re.search(r"^vcm_source\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE)
    if not resistance or not common:
        raise ValueError(f"{path}: no input resistor or common-mode source")
    return {"rsource": float(resistance.group(1)), "vcm": float(common.group(1))}


# Fits

def third_order(frequency, alpha, zeta, omega_n):
    """Closed-loop response with a real pole at alpha omega_n and a pair at zeta, omega_n."""
    s = 2j * np.pi * np.asarray(frequency)
    pole = alpha * omega_n
    return pole * omega_n**2 / ((s + pole) * (s**2 + 2 * zeta * omega_n * s + omega_n**2))


def closed_loop(loop_magnitude, loop_phase_deg):
    """Closed-loop response T/(1 + T) from the return ratio."""
    loop = np.asarray(loop_magnitude) * np.exp(1j * np.radians(loop_phase_deg))
    return loop / (1 + loop)


def third_order_step(alpha, zeta, omega_n, times):
    """Unit step of the third-order loop on a uniform grid of times from 0, exact at each point."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or times[0] != 0:
        raise ValueError("the step needs a uniform grid of times from 0")
    interval = times[1] - times[0]
    if not np.allclose(np.diff(times), interval, rtol=1e-6, atol=0):
        raise ValueError("the step needs a uniform grid of times from 0")

    # Step the companion form in time normalised to omega_n, with the input as a fourth state
    matrix = np.zeros((4, 4))
    matrix[0, 1] = matrix[1, 2] = 1.0
    matrix[2, :3] = [-alpha, -(1 + 2 * zeta * alpha), -(alpha + 2 * zeta)]
    matrix[2, 3] = 1.0
    transition = linalg.expm(matrix * interval * omega_n)
    state = np.array([0.0, 0.0, 0.0, 1.0])
    values = np.zeros(times.size)
    for index in range(1, times.size):
        state = transition @ state
        values[index] = alpha * state[0]
    return values


def last_exit(times, error, band=model.SETTLE_BAND):
    """Time of the last exit of an error record from +-band, interpolated (0 if never outside)."""
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        raise ValueError("the error is still outside the band at the end of the record")
    fraction = (abs(error[last]) - band) / (abs(error[last]) - abs(error[last + 1]))
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def check_response(frequency, response):
    """Checked closed-loop sweep, normalised to its first point, and its -3 dB frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 20 or frequency.size != response.size:
        raise ValueError("too few points for the fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("non-finite point in the closed-loop response")
    if response[0] == 0:
        raise ValueError("the closed-loop response is zero at its first frequency")
    normal = response / response[0]
    below = np.nonzero(np.abs(normal) < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB within the sweep")
    return frequency, normal, float(frequency[below[0]])


def closed_loop_step(frequency, response):
    """Unit step of a closed-loop response, through a rational fit of the whole sweep.

    Returns the step's error on a window of times that ends where the error's envelope falls
    under half the band, that envelope, the settling time and the slowest pole of step weight
    1e-4 or more.
    """
    frequency, normal, _ = check_response(frequency, response)

    # Fit poles and residues to the whole sweep
    rational = poles.fit_response(frequency, normal, target=RATIONAL_ERROR)
    found, residues = rational["poles"], rational["residues"]
    heavy = np.abs(residues / found) / rational["scale"] >= poles.WEIGHT
    unstable = heavy & (found.real >= 0)
    if np.any(unstable):
        raise RuntimeError(f"the closed loop has {np.count_nonzero(unstable)} poles of step "
                           f"weight {poles.WEIGHT:g} or more in the right half-plane")
    if not np.any(heavy):
        raise ValueError(f"the closed loop has no pole of step weight {poles.WEIGHT:g} or more")
    slowest = poles.slowest(found[heavy])

    # Take the final value at the end of the span, past which only the bench's slow poles move
    def value(times):
        steps = np.exp(np.outer(times, found)) - 1
        return (rational["constant"] + steps @ (residues / found)).real

    span = LONG_SPAN / abs(slowest.real)
    final = value(np.array([span]))[0]
    if not final > 0:
        raise RuntimeError("the closed loop's step does not settle to a positive value")

    def error(times):
        return value(times) / final - 1

    # Find where the error's envelope falls under half the band
    long_times = np.linspace(0, span, LONG_POINTS)
    long_error = error(long_times)
    envelope = np.maximum.accumulate(np.abs(long_error)[::-1])[::-1]
    floor = WINDOW_FLOOR * model.SETTLE_BAND
    inside = np.nonzero(envelope <= floor)[0]
    if inside.size == 0:
        raise RuntimeError(f"the closed loop's step stays outside half the band for "
                           f"{span * 1e9:.3g} ns")

    # Sample the window for the fit
    times = np.linspace(0, long_times[inside[0]], WINDOW_POINTS)
    return {"times": times, "error": error(times),
            "envelope": np.maximum(np.interp(times, long_times, envelope), floor),
            "settle": last_exit(long_times, long_error), "slowest": slowest}


def fit_closed_loop(frequency, response):
    """Fit alpha, zeta and omega_n to the step of a closed-loop response, normalised to DC.

    Three real poles are not unique: two sets of parameters can give the same poles.
    """
    _, _, corner = check_response(frequency, response)
    step = closed_loop_step(frequency, response)
    times, target, envelope = step["times"], step["error"], step["envelope"]

    # Fit in log parameters from starts around the slowest pole
    def residual(x):
        value = third_order_step(math.exp(x[0]), x[1], math.exp(x[2]), times)
        return (value - 1 - target) / envelope

    best = None
    for alpha in FIT_ALPHAS:
        for zeta in FIT_ZETAS:
            for speed in FIT_SPEEDS:
                start = [math.log(alpha), zeta, math.log(speed * abs(step["slowest"]))]
                result = optimize.least_squares(residual, start,
                                                bounds=([-5, 0.05, 10], [5, 5, 30]),
                                                max_nfev=FIT_EVALUATIONS)
                if best is None or result.cost < best.cost:
                    best = result
    rms = math.sqrt(2 * best.cost / times.size)
    if rms > FIT_RESIDUAL:
        raise RuntimeError(f"the closed-loop fit leaves an rms error of {rms:.3g} of the step "
                           "error's envelope")
    alpha, zeta, omega_n = math.exp(best.x[0]), best.x[1], math.exp(best.x[2])

    # Check the fitted loop's settling against the closed loop's own
    fine = np.linspace(0, times[-1], 10 * WINDOW_POINTS)
    settle = last_exit(fine, third_order_step(alpha, zeta, omega_n, fine) - 1)
    if abs(settle - step["settle"]) > SETTLE_AGREEMENT * step["settle"]:
        raise RuntimeError(f"the fitted loop settles in {settle * 1e9:.3g} ns against "
                           f"{step['settle'] * 1e9:.3g} ns for the closed loop's step")
    return {"alpha": alpha, "zeta": zeta, "omega_n": omega_n, "fit_rms": rms,
            "bandwidth_hz": corner, "settle": settle, "loop_settle": step["settle"],
            "loop_slowest": step["slowest"]}


def fit_closed_loop_band(frequency, response):
    """Fit alpha, zeta and omega_n to the closed-loop response up to its -3 dB frequency."""
    frequency, normal, corner = check_response(frequency, response)
    keep = frequency <= BAND_SPAN * corner
    if np.count_nonzero(keep) < 10:
        raise ValueError("too few points below the fit's upper frequency")
    f_fit, h_fit = frequency[keep], normal[keep]

    # Fit in log parameters from a few starting points
    def residual(x):
        error = third_order(f_fit, math.exp(x[0]), x[1], math.exp(x[2])) - h_fit
        return np.concatenate([error.real, error.imag])

    best = None
    for alpha, zeta in BAND_STARTS:
        start = [math.log(alpha), zeta, math.log(2 * np.pi * corner)]
        result = optimize.least_squares(residual, start, bounds=([-5, 0.05, 10], [5, 5, 30]),
                                        max_nfev=2000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise RuntimeError("the closed-loop fit did not converge")
    rms = math.sqrt(2 * best.cost / f_fit.size)
    if rms > BAND_RESIDUAL:
        raise RuntimeError(f"the closed-loop fit leaves an rms error of {rms:.3g}")
    alpha, zeta, omega_n = math.exp(best.x[0]), best.x[1], math.exp(best.x[2])

    # Settle the fitted loop for the report
    times = np.linspace(0, BAND_WINDOW, 10 * WINDOW_POINTS)
    settle = last_exit(times, third_order_step(alpha, zeta, omega_n, times) - 1)
    return {"alpha": alpha, "zeta": zeta, "omega_n": omega_n, "fit_rms": rms,
            "bandwidth_hz": corner, "settle": settle}


def fit_resistance(voltage, resistance, vcm, low=RON_LOW, high=RON_HIGH):
    """Quadratic in (v - vcm) through the switch's resistance over the input range."""
    voltage = np.asarray(voltage, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    keep = (voltage >= low) & (voltage <= high)
    if np.count_nonzero(keep) < 20:
        raise ValueError("too few resistance points over the input range")
    if np.any(resistance[keep] <= 0) or not np.all(np.isfinite(resistance[keep])):
        raise ValueError("non-positive or non-finite resistance")
    ron2, ron1, ron0 = np.polyfit(voltage[keep] - vcm, resistance[keep], 2)
    return {"ron0": ron0, "ron1": ron1, "ron2": ron2,
            "ron_max": float(resistance[keep].max())}


def slew_rate(data, sign, start=SLEW_START, low=SLEW_LOW, high=SLEW_HIGH):
    """Mean rate of the differential output while it moves from low to high volts after start.

    sign is +1 for an output driven up and -1 for one driven down.
    """
    missing = [name for name in ("time", "v(outp)", "v(outn)") if name not in data]
    if missing:
        raise ValueError(f"the slew record has no {', '.join(missing)}")
    t = data["time"]
    swing = sign * (data["v(outp)"] - data["v(outn)"])
    before = np.nonzero(t <= start)[0]
    if before.size == 0:
        raise ValueError(f"the slew record starts after the step at {start * 1e9:g} ns")
    swing = swing - swing[before[-1]]

    # Interpolate each level's first crossing after the step
    def crossing(level):
        index = np.nonzero((t > start) & (swing >= level))[0]
        if index.size == 0:
            raise ValueError(f"the output never moves {level:g} V after the step")
        i = int(index[0])
        return t[i - 1] + (level - swing[i - 1]) * (t[i] - t[i - 1]) / (swing[i] - swing[i - 1])

    span = crossing(high) - crossing(low)
    if not span > 0:
        raise ValueError("the output does not move from the low level to the high one")
    return (high - low) / span


def settle_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise ValueError("settling times must be positive")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# Block simulations

def block_parameters(folder, header, netlist, temp_c):
    """Simulate the blocks at the corner and return the model's parameters."""
    values = harness_values()

    # OTA gain in its hold network
    work = run_deck("ota_ac", BENCHES / "ota_ac.sp", folder, header, netlist)
    values["gain_db"] = post.read_log_figures(work / "run.log", ("gain_db",))["gain_db"]

    # Feedback factor and sampling capacitor
    work = run_deck("capacitors", BENCHES / "noise.sp", folder, header, netlist)
    figures = post.read_log_figures(work / "run.log", ("beta", "cs_pf"))
    values["beta"] = figures["beta"]
    values["cs"] = figures["cs_pf"] * 1e-12
    values["cp"] = values["cs"] * (1 / values["beta"] - 1)

    # Closed loop of the hold configuration
    work = run_deck("loop", BENCHES / "loop.sp", folder, header, netlist, ("loop.dat",))
    data = measure.read_wrdata(work / "loop.dat")
    response = closed_loop(data["dm_mag"], data["dm_phase"])

    # Fit the closed loop's step, or its response up to the -3 dB frequency where three poles
    # cannot follow the step
    try:
        fit = fit_closed_loop(data["frequency"], response)
        fit["from_step"] = 1
        log(f"model: fit alpha {fit['alpha']:.3f}, zeta {fit['zeta']:.3f}, "
            f"omega_n {fit['omega_n'] / 2 / math.pi / 1e6:.1f} MHz, rms error "
            f"{fit['fit_rms']:.2g} of the step error's envelope")
        log(f"model: the fitted loop settles in {fit['settle'] * 1e9:.2f} ns and the closed "
            f"loop's step in {fit['loop_settle'] * 1e9:.2f} ns; slowest pole of the closed loop "
            f"{poles.pole_frequency_mhz(fit['loop_slowest']):.1f} MHz")
    except RuntimeError as problem:
        log(f"model: the step fit failed ({problem}), so the response is fitted up to its "
            "-3 dB frequency instead")
        fit = fit_closed_loop_band(data["frequency"], response)
        fit["from_step"] = 0
        log(f"model: fit alpha {fit['alpha']:.3f}, zeta {fit['zeta']:.3f}, "
            f"omega_n {fit['omega_n'] / 2 / math.pi / 1e6:.1f} MHz, rms error "
            f"{fit['fit_rms']:.2g} of the response; the fitted loop settles in "
            f"{fit['settle'] * 1e9:.2f} ns")
    values.update({name: fit[name] for name in ("alpha", "zeta", "omega_n")})

    # Input switch over the input range
    work = run_deck("ron", BENCHES / "model_ron.sp", folder, header, netlist, ("model_ron.dat",))
    data = measure.read_wrdata(work / "model_ron.dat")
    ramp = data["time"] >= RON_START
    ron = fit_resistance(data["input"][ramp], data["ron"][ramp], values["vcm"])
    values.update({name: ron[name] for name in ("ron0", "ron1", "ron2")})

    # Delay from phi2 to the closed flip switches
    work = run_deck("delay", BENCHES / "model_delay.sp", folder, header, netlist)
    values["hold_delay"] = 1e-9 * post.read_log_figures(work / "run.log",
                                                        ("hold_delay_ns",))["hold_delay_ns"]

    # Slew rate of the OTA in its hold network, with its input overdriven
    work = run_deck("slew", BENCHES / "model_slew.sp", folder, header, netlist, tuple(SLEW_FILES))
    rates = [slew_rate(measure.read_wrdata(work / name), sign) for name, sign in SLEW_FILES.items()]
    values["slew_rate"] = sum(rates) / len(rates)
    log(f"model: slew rate {rates[0] * 1e-6:.1f} V/us up and {rates[1] * 1e-6:.1f} V/us down")

    values["temp_k"] = temp_c + sizing.ZERO_CELSIUS
    extras = {"fit_rms": fit["fit_rms"], "ron_max": ron["ron_max"], "fit_settle": fit["settle"],
              "loop_settle": fit.get("loop_settle"), "fit_from_step": fit["from_step"]}
    return values, extras


def transistor_settling(folder, header, netlist):
    """Settling of the whole circuit's 1 V step on transistors, in ns."""
    work = run_deck("settle", BENCHES / "settle.sp", folder, header, netlist, ("settle.dat",))
    figures = post.settle_figures(post.with_output_control(measure.read_wrdata(work / "settle.dat")))
    return figures["settle_ns"]


def circuit_poles(folder, header, netlist):
    """Slowest closed-loop poles of the hold circuit, differential and common mode."""
    work = run_deck("poles", BENCHES / "hold_poles.sp", folder, header, netlist, POLE_FILES)
    figures, slowest = poles.pole_figures(work)
    if figures["rhp_poles"]:
        raise RuntimeError(f"the hold circuit has {figures['rhp_poles']} poles in the right "
                           f"half-plane; see {work}")
    common = poles.slowest([slowest[name] for name in poles.COMMON_MODE])
    return slowest["dm"], common


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)} (run through signoff)")
    return {name: os.environ[name] for name in names}


def main(argv):
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    corner = settings["SIGNOFF_CORNER"]

    # Read the netlist so that the run is this circuit's
    if "ota_core" not in Path(netlist).read_text():
        raise RuntimeError(f"{netlist}: no ota_core in the netlist")

    # Simulate the blocks and write the parameters
    temp_c = float(settings["SIGNOFF_TEMP"])
    values, extras = block_parameters(folder, header, netlist, temp_c)
    parameters = folder / "model.params"
    model.write_parameters(values, parameters, f"lapwing-hold model parameters at {corner}")

    # Run the model's step and sine
    model.build(folder / "model")
    times, output = model.run_step(parameters, folder / "model")
    model_ns = model.settling_time(times, output) * 1e9
    samples = model.run_sine(parameters, folder / "model")
    sndr = model.sndr_db(samples, model.CYCLES)

    # Simulate the step on transistors
    transistor_ns = transistor_settling(folder, header, netlist)

    # Compare the fit's slowest pole with the hold circuit's own
    fitted = poles.slowest(poles.third_order_poles(values["alpha"], values["zeta"],
                                                   values["omega_n"]))
    circuit, common = circuit_poles(folder, header, netlist)
    log(f"model: slowest pole {poles.pole_frequency_mhz(fitted):.1f} MHz in the fit, "
        f"{poles.pole_frequency_mhz(circuit):.1f} MHz in the hold circuit")

    # Report the figures
    figures = {
        "settle_error_pct": settle_error_pct(model_ns, transistor_ns),
        "sndr_db": sndr,
        "model_settle_ns": model_ns,
        "transistor_settle_ns": transistor_ns,
        "gain_db": values["gain_db"],
        "alpha": values["alpha"],
        "zeta": values["zeta"],
        "fn_mhz": values["omega_n"] / 2 / math.pi / 1e6,
        "fit_rms": extras["fit_rms"],
        "fit_settle_ns": extras["fit_settle"] * 1e9,
        "fit_from_step": extras["fit_from_step"],
        "ron_max_ohm": extras["ron_max"],
        "hold_delay_ns": values["hold_delay"] * 1e9,
        "slew_rate_v_per_us": values["slew_rate"] * 1e-6,
        "beta": values["beta"],
        "cs_pf": values["cs"] * 1e12,
        "ktc_uvrms": 1e6 * math.sqrt(sizing.sampled_noise(values["cs"], values["cp"], temp_c)),
        "fit_slowest_pole_mhz": poles.pole_frequency_mhz(fitted),
        "fit_slowest_pole_damping": poles.damping(fitted),
        "circuit_slowest_pole_mhz": poles.pole_frequency_mhz(circuit),
        "circuit_slowest_pole_damping": poles.damping(circuit),
        "circuit_slowest_cm_pole_mhz": poles.pole_frequency_mhz(common),
        "circuit_slowest_cm_pole_damping": poles.damping(common),
    }
    if extras["loop_settle"] is not None:
        figures["closed_loop_settle_ns"] = extras["loop_settle"] * 1e9
    return post.report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
