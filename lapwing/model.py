"""Real-number model runs"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = Path("model/lapwing_th_model.sv")
BENCHES = {"step": Path("tb/lapwing_th_step_tb.sv"), "sine": Path("tb/lapwing_th_sine_tb.sv")}

# Parameter file, in the model's order, with the lowest value each may take
PARAMETERS = ("vcm", "gain_db", "beta", "alpha", "zeta", "omega_n", "rsource", "ron0", "ron1",
              "ron2", "cs", "cp", "temp_k", "hold_delay", "slew_rate")
ABOVE_ZERO = ("vcm", "gain_db", "beta", "alpha", "zeta", "omega_n", "ron0", "cs", "cp", "temp_k",
              "slew_rate")
NOT_NEGATIVE = ("rsource", "hold_delay")
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
LINE = re.compile(rf"([A-Za-z_]\w*)\s*=\s*({NUMBER})")

# Step bench: points every 10 ps over the 1 us stretched hold
STEP_WRITE = 1e-11
STEP_POINTS = 100001

# Sine bench
SAMPLES = 4096
CYCLES = 449

# Measurements
SETTLE_BAND = 5e-4
MIN_RECORD = 64

# A stuck simulation fails after this many seconds. A step run takes about 1 s and a sine run
# about 15 s.
RUN_LIMIT = 600


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Parameter files

def check_parameters(values, source="parameters"):
    """Check a full set of model parameters; return them as floats in the model's order."""
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"{source}: unknown parameters {', '.join(unknown)}")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{source}: missing parameters {', '.join(missing)}")
    checked = {}
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"{source}: {name} is not finite")
        if name in ABOVE_ZERO and not value > 0:
            raise ValueError(f"{source}: {name} = {value:g} is not above 0")
        if name in NOT_NEGATIVE and value < 0:
            raise ValueError(f"{source}: {name} = {value:g} is negative")
        checked[name] = value
    if checked["beta"] > 1:
        raise ValueError(f"{source}: beta = {checked['beta']:g} is above 1")
    return checked


def read_parameters(path):
    """Read a model parameter file of name = value lines, with * comment lines."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such parameter file")

    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = LINE.fullmatch(text)
        if not match:
            raise ValueError(f"{path} line {number}: not a name = number line: {text!r}")
        name, value = match.groups()
        if name not in PARAMETERS:
            raise ValueError(f"{path} line {number}: unknown parameter {name}")
        if name in values:
            raise ValueError(f"{path} line {number}: {name} given twice")
        values[name] = float(value)
    return check_parameters(values, str(path))


def write_parameters(values, path, title):
    """Write a model parameter file after checking every value."""
    if "\n" in title or "\r" in title:
        raise ValueError("the title must be one line")
    checked = check_parameters(values)
    lines = [f"* {title}"] + [f"{name} = {checked[name]!r}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# Compiling and running

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on the PATH; the model benches need Icarus Verilog")
    return path


def _compile(bench, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"lapwing_th_{bench}.vvp"
    output.unlink(missing_ok=True)
    command = [_tool("iverilog"), "-g2012", "-o", str(output.resolve()), str(MODEL),
               str(BENCHES[bench])]
    progress(f"compiling the {bench} bench into {output}")

    # Compile from the project root so that messages name the project's own paths
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or not output.is_file() or "sorry" in messages.lower():
        raise RuntimeError(f"iverilog failed on the {bench} bench:\n{messages}")
    return output


def build(folder):
    """Compile the model with each bench into folder; return the compiled files by bench."""
    return {bench: _compile(bench, folder) for bench in BENCHES}


def _simulate(bench, parameters_path, folder, seed, extra=()):
    # Leave a missing or garbled parameter file to the model, which stops on it
    parameters_path = Path(parameters_path)
    compiled = _compile(bench, folder)
    output = Path(folder) / f"{bench}.dat"
    output.unlink(missing_ok=True)
    command = [_tool("vvp"), "-n", str(compiled.resolve()),
               f"+params={parameters_path.resolve()}", f"+seed={int(seed)}",
               f"+out={output.resolve()}", *extra]
    progress(f"running the {bench} bench with {parameters_path}, seed {seed}")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"the {bench} bench did not finish in {RUN_LIMIT} s") from None
    messages = (result.stdout + result.stderr).strip()
    for line in messages.splitlines():
        progress(f"  {line}")

    # vvp exits 0 after its own run-time errors, so look for them as well
    if result.returncode != 0:
        raise RuntimeError(f"the {bench} bench exited with {result.returncode}:\n{messages}")
    if re.search(r"^(SORRY|ERROR)", messages, re.MULTILINE):
        raise RuntimeError(f"the {bench} bench reported an error:\n{messages}")
    if not output.is_file():
        raise RuntimeError(f"the {bench} bench wrote no {output}")
    return output


def _read_columns(path, columns, rows):
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if len(lines) != rows:
        raise RuntimeError(f"{path}: {len(lines)} rows, the bench writes {rows}")
    values = np.empty((rows, columns))
    for index, fields in enumerate(lines):
        if len(fields) != columns:
            raise RuntimeError(f"{path}: row {index + 1} has {len(fields)} fields, not {columns}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise RuntimeError(f"{path}: non-numeric field in row {index + 1}") from None
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: nan or inf in the data")
    return values


def read_step(path):
    """Read the step bench's output: times from phi2 rising and the differential output."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no step output")
    values = _read_columns(path, 2, STEP_POINTS)
    times = values[:, 0]
    if not np.allclose(times, STEP_WRITE * np.arange(STEP_POINTS), rtol=0, atol=1e-15):
        raise RuntimeError(f"{path}: times are not every {STEP_WRITE:g} s from 0")
    return times, values[:, 1]


def read_sine(path):
    """Read the sine bench's held samples."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no sine output")
    return _read_columns(path, 1, SAMPLES)[:, 0]


def run_step(parameters_path, folder, seed=1):
    """Run the 1 V step; return times from phi2 rising (s) and the differential output (V)."""
    output = _simulate("step", parameters_path, folder, seed)
    times, differential = read_step(output)
    progress(f"read {times.size} points of the stretched hold, final {differential[-1]:.6f} V")
    return times, differential


def run_sine(parameters_path, folder, seed=1, cycles=CYCLES):
    """Run the 4096-sample coherent sine; return the held differential samples (V)."""
    if not (1 <= cycles < SAMPLES // 2 and math.gcd(cycles, SAMPLES) == 1):
        raise ValueError(f"{cycles} cycles in {SAMPLES} samples is not a coherent record")
    output = _simulate("sine", parameters_path, folder, seed, (f"+cycles={int(cycles)}",))
    samples = read_sine(output)
    progress(f"read {samples.size} held samples")
    return samples


# Measurements

def settling_time(times_s, differential_v, band=SETTLE_BAND):
    """Time from 0 to the last exit from +-band times the final value, the record's last point.

    The record must start at 0 (phi2 rising) and stay inside the band over its second half,
    or it has not settled within it.
    """
    t = np.asarray(times_s, dtype=float)
    v = np.asarray(differential_v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("times and values must be one-dimensional records of equal length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record contains nan or inf")
    if t[0] != 0:
        raise ValueError(f"record starts at {t[0]:.6g} s, not at phi2 rising (0)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    if not band > 0:
        raise ValueError("band must be positive")
    final = v[-1]
    if final == 0:
        raise ValueError("final value is 0, so the band is empty")

    # Find the last point outside the band and interpolate its exit
    error = np.abs(v - final)
    limit = band * abs(final)
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if t[last] >= t[-1] / 2:
        raise ValueError(f"the record leaves the band at {t[last]:.6g} s, in its second half, "
                         "so it never settles within it")
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the signal's bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < MIN_RECORD:
        raise ValueError(f"need a one-dimensional record of at least {MIN_RECORD} samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record contains nan or inf")
    if not (1 <= cycles < count / 2 and math.gcd(count, cycles) == 1):
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record "
                         "(they must be coprime, with cycles below N/2)")

    # Use the two-sided spectrum, so that every bin but DC counts once for each sign
    power = np.abs(np.fft.fft(samples)) ** 2
    largest = int(np.argmax(power[1:count // 2 + 1])) + 1
    if largest != cycles:
        raise ValueError(f"the largest bin is {largest}, not the signal's bin {cycles}")
    # Sum the other bins directly, since the total less the signal would cancel
    others = np.ones(count, dtype=bool)
    others[[0, cycles, count - cycles]] = False
    signal = power[cycles] + power[count - cycles]
    rest = float(np.sum(power[others]))
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lapwing.model",
        description="Run the real-number model's step or sine bench and print its figure.")
    parser.add_argument("bench", choices=("step", "sine"))
    parser.add_argument("parameters", help="model parameter file")
    parser.add_argument("--folder", help="folder for the compiled benches and their output "
                        "(a temporary folder if not given)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the sampled noise")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="sine cycles in the record")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="lapwing-model-") as scratch:
        folder = Path(arguments.folder) if arguments.folder else Path(scratch)
        try:
            if arguments.bench == "step":
                times, differential = run_step(arguments.parameters, folder, seed=arguments.seed)
                figure = f"settle_ns = {settling_time(times, differential) * 1e9:.6g}"
            else:
                samples = run_sine(arguments.parameters, folder, seed=arguments.seed,
                                   cycles=arguments.cycles)
                figure = f"sndr_db = {sndr_db(samples, arguments.cycles):.6g}"
        except (OSError, RuntimeError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    print(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
