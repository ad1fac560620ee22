"""Bench measurements"""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


# Waveform files

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such data file")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty data file")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    # Check every row against the header
    values = np.empty((len(rows), len(names)))
    for index, fields in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: row {index + 2} has {len(fields)} fields, header has {len(names)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: non-numeric field in row {index + 2}") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: nan or inf in data")

    return {name: values[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Sampling

def sample_at(t, v, times):
    """Linear interpolation of v(t) at the given times."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional records of equal length (>= 2)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"sample time outside the record {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(times, t, v)


# Distortion

def thd_dbc(samples, cycles):
    """THD of a coherent record, harmonics 2 to 10 folded into the first Nyquist zone."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 4:
        raise ValueError("need a one-dimensional record of at least 4 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record contains nan or inf")
    if cycles < 1 or cycles >= count / 2 or math.gcd(count, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record "
                         "(they must be coprime, with cycles below N/2)")
    power = np.abs(np.fft.rfft(samples)) ** 2

    # Fold each harmonic into 0..N/2 and keep distinct bins other than DC and the fundamental
    bins = set()
    for order in range(2, 11):
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        if folded not in (0, cycles):
            bins.add(folded)
    harmonics = sum(power[index] for index in sorted(bins))
    if power[cycles] <= 0:
        raise ValueError("no power in the fundamental bin")
    if harmonics <= 0:
        return -math.inf
    return 10 * math.log10(harmonics / power[cycles])


# Settling

def settling_time(t, v, t_start, final, band):
    """Time from t_start to the last exit from |v - final| <= band, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional records of equal length (>= 2)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    if not band > 0:
        raise ValueError("band must be positive")
    if not t[0] <= t_start <= t[-1]:
        raise ValueError(f"t_start {t_start:.6g} s outside the record {t[0]:.6g} to {t[-1]:.6g} s")

    # Start the search at t_start itself
    after = t > t_start
    times = np.concatenate([[t_start], t[after]])
    error = np.abs(np.concatenate([np.interp([t_start], t, v), v[after]]) - final)
    outside = error > band
    if outside[-1]:
        raise ValueError("still outside the band at the end of the record")
    if not outside.any():
        return 0.0

    # Interpolate the crossing after the last point outside the band
    last = int(np.nonzero(outside)[0][-1])
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


# Held values

def held_error(held, reference):
    """Largest |held - reference| over paired values."""
    held = np.asarray(held, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if held.shape != reference.shape or held.size == 0:
        raise ValueError("held and reference must be non-empty and of equal length")
    return float(np.max(np.abs(held - reference)))


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values.max() - values.min())


def worst(values):
    """The value of largest magnitude; of two equal magnitudes the positive one."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    return max(values, key=lambda value: (abs(value), value))


# Noise

def sampled_noise_v2(cs, cp, temp_c):
    """Differential sampled noise power of both sides, 2kT(Cs + Cp)/Cs^2."""
    if cs <= 0 or cp < 0:
        raise ValueError("capacitances must be positive (Cp may be zero)")
    return 2 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * (cs + cp) / cs ** 2


def total_noise_uvrms(ota_vrms, cs, cp, temp_c):
    """Input-referred differential noise in uVrms from the OTA's share and the sampled term."""
    return 1e6 * math.sqrt(ota_vrms ** 2 + sampled_noise_v2(cs, cp, temp_c))


# Averages

def mean_over(t, v, t0, t1):
    """Average of v(t) over [t0, t1], trapezoidal."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and v must be equal one-dimensional records")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.6g} to {t1:.6g} s not inside the record "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")

    # Integrate over the window with its end points interpolated
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t1 - t0))


def mean_power(t, current, voltage, t0, t1):
    """Average of voltage times current over [t0, t1], trapezoidal."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not (t.shape == current.shape == voltage.shape) or t.ndim != 1 or t.size < 2:
        raise ValueError("t, current and voltage must be equal one-dimensional records")
    return mean_over(t, current * voltage, t0, t1)
