"""Real-number model tests"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from lapwing import model, sizing

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
HALF_SCALE = 0.5

# The step bench samples -0.5 V four times before the +0.5 V sample that it stretches
STEP_LEVELS = (-0.5, -0.5, -0.5, -0.5, 0.5)
TRACK_TIME = 45e-9


def parameters(name):
    return model.read_parameters(CASES / f"model_{name}.params")


def closed_gain(values):
    return 1 / (1 + 1 / (10 ** (values["gain_db"] / 20) * values["beta"]))


def noise_rms(values):
    variance = 2 * BOLTZMANN * values["temp_k"] * (values["cs"] + values["cp"])
    return math.sqrt(variance) / values["cs"]


def run_modes(mode, params, folder, extra=()):
    """Compile and run the test mode bench; return the lines of its output as numbers."""
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "modes.vvp"
    output = folder / f"{mode}.dat"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(model.MODEL),
                    "tests/cases/model_modes_tb.sv"], cwd=model.ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(compiled), f"+params={CASES / params}",
                             f"+mode={mode}", f"+out={output}", *extra],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(output, ndmin=1)


# Step response against the sizing code's

@pytest.mark.parametrize("name", ["underdamped", "critical", "triple", "near_triple", "overdamped",
                                  "double", "near_double"])
def test_step_follows_the_closed_loop_response(name, tmp_path):
    values = parameters(name)
    print(f"step of the {name} loop, alpha {values['alpha']}, zeta {values['zeta']}")
    times, differential = model.run_step(CASES / f"model_{name}.params", tmp_path)

    # Compare every tenth point with the exact response of the standard form
    denominator = sizing.standard_denominator(values["alpha"], values["zeta"], values["omega_n"])
    expected = HALF_SCALE * closed_gain(values) * sizing.step_response(
        [1.0], denominator, times[::10])
    assert np.max(np.abs(differential[::10] - expected)) < 1e-10

    # Settling from the record against the sizing code's exact last exit
    settle = model.settling_time(times, differential)
    assert settle == pytest.approx(sizing.settling_time([1.0], denominator), abs=2e-12)


def slewing_step(values, target, times):
    """The slewing loop integrated apart: an integrator clipped at the slew rate, then the
    second-order section that gives the fitted closed loop."""
    alpha, zeta, omega_n = values["alpha"], values["zeta"], values["omega_n"]
    inner_square = 1 + 2 * zeta * alpha
    inner_damping = alpha + 2 * zeta
    limit = values["slew_rate"] / omega_n

    def rates(_, state):
        x, y, slope = state
        clipped = np.clip(alpha / inner_square * (target - y), -limit, limit)
        return [omega_n * clipped, omega_n * slope,
                omega_n * (inner_square * (x - y) - inner_damping * slope)]

    solution = solve_ivp(rates, (0, times[-1]), [0.0, 0.0, 0.0], method="DOP853", rtol=1e-11,
                         atol=1e-14, t_eval=times, max_step=2e-11)
    return solution.y[1]


def test_slewing_step_follows_the_clipped_loop(tmp_path):
    values = parameters("slewing")
    print(f"step of the underdamped loop slewing at {values['slew_rate'] * 1e-6:g} V/us")
    times, differential = model.run_step(CASES / "model_slewing.params", tmp_path)
    target = HALF_SCALE * closed_gain(values)
    expected = slewing_step(values, target, times[::10])
    assert np.max(np.abs(differential[::10] - expected)) < 1e-7

    # Read the slew rate back from the middle of the swing
    middle = (differential > 0.3 * target) & (differential < 0.7 * target)
    slope = np.polyfit(times[middle], differential[middle], 1)[0]
    print(f"slope over the middle of the swing {slope * 1e-6:.4f} V/us")
    assert slope == pytest.approx(values["slew_rate"], rel=2e-3)

    # Slewing makes the step settle later than the linear loop
    denominator = sizing.standard_denominator(values["alpha"], values["zeta"], values["omega_n"])
    assert model.settling_time(times, differential) > 1.2 * sizing.settling_time([1.0], denominator)


def test_step_gain_error_follows_a0_and_beta(tmp_path):
    values = parameters("low_gain")
    print("step with a0 beta = 5")
    _, differential = model.run_step(CASES / "model_low_gain.params", tmp_path)
    assert differential[-1] == pytest.approx(HALF_SCALE / 1.2, abs=1e-9)


def test_track_lag_follows_each_side_time_constant(tmp_path):
    values = parameters("slow_track")
    print("step with a 10 ns track on the positive side and 9 ns on the negative")

    # Follow each side from its bottom plate's last held level
    def tau(level):
        offset = level - values["vcm"]
        return (values["rsource"] + values["ron0"] + values["ron1"] * offset
                + values["ron2"] * offset ** 2) * values["cs"]

    plates = [values["vcm"], values["vcm"]]
    for level in STEP_LEVELS:
        inputs = (values["vcm"] + level / 2, values["vcm"] - level / 2)
        plates = [v + (x - v) * math.exp(-TRACK_TIME / tau(v)) for x, v in zip(plates, inputs)]
        held = closed_gain(values) * (plates[0] - plates[1])
        plates = [values["vcm"] + held / 2, values["vcm"] - held / 2]
    assert tau(values["vcm"] + 0.25) == pytest.approx(10e-9)
    assert tau(values["vcm"] - 0.25) == pytest.approx(9e-9)

    _, differential = model.run_step(CASES / "model_slow_track.params", tmp_path)
    assert abs(HALF_SCALE - differential[-1]) > 0.005
    assert differential[-1] == pytest.approx(held, abs=1e-9)


# Modes

def test_zero_input_holds_only_the_sampled_noise(tmp_path):
    values = parameters("noise")
    count = 8000
    print(f"{count} zero-input samples at {values['temp_k']} K on {values['cs'] * 1e12} pF")
    held = run_modes("zero", "model_noise.params", tmp_path, [f"+count={count}"])
    assert held.size == count
    expected = noise_rms(values)
    assert expected == pytest.approx(112.4e-6, rel=1e-3)
    assert abs(np.mean(held)) < 4 * expected / math.sqrt(count)
    assert np.std(held) == pytest.approx(expected, rel=0.03)


def test_hold_without_track_keeps_the_held_value(tmp_path):
    values = parameters("low_gain")
    print("three periods of hold without track between normal periods")
    trace = run_modes("hold", "model_low_gain.params", tmp_path)
    times, differential = trace[:, 0], trace[:, 1]
    assert np.array_equal(times, np.arange(800.0))
    first = closed_gain(values) * 0.3
    second = closed_gain(values) * -0.2

    def during(start, stop):
        return differential[(times >= start) & (times <= stop)]

    # Shorted from phi1 to phi2 in normal periods, settled before phi2 falls
    assert np.all(during(2, 49) == 0)
    assert np.all(during(102, 149) == 0)
    assert np.all(np.abs(during(90, 98) - first) < 1e-9)

    # Held through the periods without track, though the input moved
    assert np.all(np.abs(during(290, 601) - first) < 1e-9)

    # Back to normal: short, then the new input
    assert np.all(during(602, 649) == 0)
    assert np.all(np.abs(during(690, 698) - second) < 1e-9)


# Sine

@pytest.fixture(scope="module")
def sine_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sine")
    print("sine of 4096 samples with 356 uV of sampled noise")
    return folder, model.run_sine(CASES / "model_sine.params", folder)


def test_sine_sndr_is_set_by_the_sampled_noise(sine_run):
    _, samples = sine_run
    values = parameters("sine")
    signal = HALF_SCALE * closed_gain(values)
    expected = 20 * math.log10(signal / math.sqrt(2) / noise_rms(values))
    assert expected == pytest.approx(59.93, abs=0.01)
    assert model.sndr_db(samples, model.CYCLES) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("garble", ["abc", "nan", "1.0 2.0", None])
def test_read_sine_rejects_a_garbled_record(sine_run, tmp_path, garble):
    folder, _ = sine_run
    lines = (folder / "sine.dat").read_text().splitlines()
    if garble is None:
        lines = lines[:-1]
    else:
        lines[100] = garble
    path = tmp_path / "sine.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="sine.dat"):
        model.read_sine(path)


def test_run_sine_rejects_an_incoherent_record(tmp_path):
    with pytest.raises(ValueError, match="coherent"):
        model.run_sine(CASES / "model_sine.params", tmp_path, cycles=448)


def test_read_step_rejects_a_missing_or_short_record(tmp_path):
    with pytest.raises(RuntimeError, match="no step output"):
        model.read_step(tmp_path / "step.dat")
    (tmp_path / "step.dat").write_text("0 0\n1e-11 0.1\n")
    with pytest.raises(RuntimeError, match="2 rows"):
        model.read_step(tmp_path / "step.dat")


# Parameter files

def test_read_parameters_reads_every_value():
    values = parameters("underdamped")
    assert list(values) == list(model.PARAMETERS)
    assert values["zeta"] == 0.6
    assert values["omega_n"] == 4e8
    assert values["cp"] == 0.15e-12


def test_write_parameters_round_trip(tmp_path):
    values = parameters("slow_track")
    model.write_parameters(values, tmp_path / "copy.params", "copy of the slow track case")
    assert (tmp_path / "copy.params").read_text().startswith("* copy of the slow track case\n")
    assert model.read_parameters(tmp_path / "copy.params") == values


def test_write_parameters_rejects_a_missing_value(tmp_path):
    values = parameters("slow_track")
    del values["ron2"]
    with pytest.raises(ValueError, match="ron2"):
        model.write_parameters(values, tmp_path / "copy.params", "incomplete")
    assert not (tmp_path / "copy.params").exists()


GARBLED = {
    "garbled_value": ("not a name = number", "value of cs is not a number"),
    "trailing_text": ("not a name = number", "value of beta is not a number"),
    "no_equals": ("not a name = number", "not a name = value line"),
    "missing": ("missing parameters temp_k", "missing parameters: temp_k"),
    "repeated": ("zeta given twice", "zeta given twice"),
    "unknown": ("unknown parameter gain", "unknown parameter gain"),
    "omega_zero": ("omega_n = 0 is not above 0", "omega_n 0 rad/s is not above 0"),
    "cs_negative": ("cs = -1e-12 is not above 0", "cs -1e-12 F is not above 0"),
    "slew_zero": ("slew_rate = 0 is not above 0", "slew_rate 0 V/s is not above 0"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_parameter_file_fails_in_python_and_in_the_model(name, tmp_path):
    reader_message, model_message = GARBLED[name]
    print(f"parameter file with {name}")
    with pytest.raises(ValueError, match=reader_message):
        model.read_parameters(CASES / f"model_{name}.params")
    with pytest.raises(RuntimeError, match=model_message):
        model.run_step(CASES / f"model_{name}.params", tmp_path)


def test_missing_parameter_file_fails_in_python_and_in_the_model(tmp_path):
    with pytest.raises(FileNotFoundError, match="model_absent.params"):
        model.read_parameters(CASES / "model_absent.params")
    with pytest.raises(RuntimeError, match="cannot open parameter file"):
        model.run_step(CASES / "model_absent.params", tmp_path)


# Compiling

def test_build_compiles_both_benches(tmp_path):
    compiled = model.build(tmp_path)
    assert sorted(compiled) == ["sine", "step"]
    assert all(path.is_file() and path.parent == tmp_path for path in compiled.values())


def test_build_fails_on_a_broken_bench(tmp_path, monkeypatch):
    monkeypatch.setitem(model.BENCHES, "step", Path("tests/cases/model_broken_tb.sv"))
    with pytest.raises(RuntimeError, match="reset"):
        model.build(tmp_path)


def test_build_fails_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog is not on the PATH"):
        model.build(tmp_path)


# Settling

def exponential(tau, final=1.0, stop=1e-6, step=1e-11):
    t = np.arange(0.0, stop + step / 2, step)
    return t, final * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("final", [0.5, -0.5])
def test_settling_time_of_an_exponential(final):
    t, v = exponential(2e-9, final)
    assert model.settling_time(t, v) == pytest.approx(2e-9 * math.log(2000), abs=1e-13)


def test_settling_time_catches_a_factor_of_two_in_the_band():
    t, v = exponential(2e-9)
    wide = model.settling_time(t, v, band=1e-3)
    assert wide == pytest.approx(2e-9 * math.log(1000), abs=1e-13)
    assert model.settling_time(t, v) - wide == pytest.approx(2e-9 * math.log(2), abs=1e-13)


def test_settling_time_takes_the_last_exit():
    # Leave the band again with a 1 mV bump from 30 to 31 ns, whose end the 10 ps grid makes
    # a ramp that crosses the 0.25 mV band three quarters of the way to 31.01 ns
    t, v = exponential(2e-9, 0.5)
    v = v + np.where((t > 30e-9 - 1e-15) & (t < 31e-9 + 1e-15), 1e-3, 0.0)
    assert model.settling_time(t, v) == pytest.approx(31.0075e-9, abs=1e-14)


def test_settling_time_rejects_a_record_that_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="never settles"):
        model.settling_time(t, t / 1e-6)


@pytest.mark.parametrize("t, v", [([], []), ([0.0], [1.0]), ([1e-9, 2e-9], [1.0, 1.0]),
                                  ([0.0, 1e-9], [0.0, 0.0]), ([0.0, 1e-9], [np.nan, 1.0])])
def test_settling_time_rejects_an_empty_or_garbled_record(t, v):
    with pytest.raises(ValueError):
        model.settling_time(t, v)


# SNDR

def tone(count=4096, cycles=449, amplitude=0.5, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def test_sndr_of_a_tone_with_a_harmonic_at_minus_60_dbc():
    n = np.arange(4096)
    record = tone() + 0.5e-3 * np.sin(2 * np.pi * 3 * 449 * n / 4096 + 0.1) + 0.2
    assert model.sndr_db(record, 449) == pytest.approx(60.0, abs=1e-6)


def test_sndr_of_a_clean_tone_is_far_above_any_limit():
    assert model.sndr_db(tone(), 449) > 250


@pytest.mark.parametrize("sigma, expected", [(100e-6, 70.97), (200e-6, 64.95)])
def test_sndr_of_a_tone_with_white_noise(sigma, expected):
    assert 20 * math.log10(0.5 / math.sqrt(2) / sigma) == pytest.approx(expected, abs=0.01)
    noise = np.random.default_rng(7).normal(0.0, sigma, 4096)
    assert model.sndr_db(tone() + noise, 449) == pytest.approx(expected, abs=0.2)


def test_sndr_rejects_the_wrong_signal_bin():
    with pytest.raises(ValueError, match="largest bin is 449"):
        model.sndr_db(tone(), 451)


@pytest.mark.parametrize("record, cycles", [(tone(count=32, cycles=7), 7),
                                            (np.full(4096, np.nan), 449),
                                            (tone(), 448), (tone(), 2049)])
def test_sndr_rejects_a_short_garbled_or_incoherent_record(record, cycles):
    with pytest.raises(ValueError):
        model.sndr_db(record, cycles)
