"""Model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from lapwing import measure, model, poles, post, sizing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "spice" / "lapwing_th.spice"
HARNESS = BENCHES / "harness.spice"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)

# Fit band of the closed loop, in multiples of its -3 dB frequency
FIT_SPAN = 1.0
FIT_RESIDUAL = 0.02
FIT_STARTS = ((1.0, 0.7), (2.0, 0.5), (0.7, 1.0), (3.0, 0.9))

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


def fit_closed_loop(frequency, response):
    """Fit alpha, zeta and omega_n to a closed-loop response, normalised to its DC value."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 10 or frequency.size != response.size:
        raise ValueError("too few points for the fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("non-finite point in the closed-loop response")
    normal = response / response[0]

    # Find the band from the -3 dB frequency
    below = np.nonzero(np.abs(normal) < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB within the sweep")
    corner = frequency[below[0]]
    keep = frequency <= FIT_SPAN * corner
    if np.count_nonzero(keep) < 10:
        raise ValueError("too few points below the fit's upper frequency")
    f_fit, h_fit = frequency[keep], normal[keep]

    # Fit in log parameters from a few starting points
    def residual(x):
        error = third_order(f_fit, math.exp(x[0]), x[1], math.exp(x[2])) - h_fit
        return np.concatenate([error.real, error.imag])

    best = None
    for alpha, zeta in FIT_STARTS:
        start = [math.log(alpha), zeta, math.log(2 * np.pi * corner)]
        result = optimize.least_squares(residual, start, bounds=([-5, 0.05, 10], [5, 5, 30]),
                                        max_nfev=2000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise RuntimeError("the closed-loop fit did not converge")
    rms = math.sqrt(2 * best.cost / f_fit.size)
    if rms > FIT_RESIDUAL:
        raise RuntimeError(f"the closed-loop fit leaves an rms error of {rms:.3g}")
    alpha, zeta, omega_n = math.exp(best.x[0]), best.x[1], math.exp(best.x[2])
    return {"alpha": alpha, "zeta": zeta, "omega_n": omega_n, "fit_rms": rms,
            "bandwidth_hz": corner}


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
    fit = fit_closed_loop(data["frequency"], closed_loop(data["dm_mag"], data["dm_phase"]))
    log(f"model: fit alpha {fit['alpha']:.3f}, zeta {fit['zeta']:.3f}, "
        f"omega_n {fit['omega_n'] / 2 / math.pi / 1e6:.1f} MHz, rms error {fit['fit_rms']:.2g}")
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

    values["temp_k"] = temp_c + sizing.ZERO_CELSIUS
    extras = {"fit_rms": fit["fit_rms"], "ron_max": ron["ron_max"]}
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
        "ron_max_ohm": extras["ron_max"],
        "hold_delay_ns": values["hold_delay"] * 1e9,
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
    return post.report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
