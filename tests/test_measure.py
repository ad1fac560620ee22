"""Bench measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from lapwing import measure

CASES = Path(__file__).parent / "cases"


# Waveform files

def test_read_wrdata_good_file():
    data = measure.read_wrdata(CASES / "wrdata_good.dat")
    assert list(data) == ["time", "v(outp)", "v(outn)"]
    assert data["time"][1] == pytest.approx(1e-9)
    assert data["v(outp)"][2] - data["v(outn)"][2] == pytest.approx(0.5)


def test_read_wrdata_missing_file_names_it():
    with pytest.raises(FileNotFoundError, match="wrdata_absent.dat"):
        measure.read_wrdata(CASES / "wrdata_absent.dat")


@pytest.mark.parametrize("name", ["wrdata_ragged.dat", "wrdata_nan.dat", "wrdata_text.dat",
                                  "wrdata_header_only.dat", "wrdata_empty.dat",
                                  "wrdata_no_header.dat"])
def test_read_wrdata_garbled_file_names_it(name):
    with pytest.raises(ValueError, match=name):
        measure.read_wrdata(CASES / name)


# Sampling

def test_sample_at_interpolates_a_ramp():
    t = np.linspace(0, 10e-9, 11)
    v = 0.1 + 2e7 * t
    assert measure.sample_at(t, v, [2.5e-9, 9.75e-9]) == pytest.approx([0.15, 0.295])


@pytest.mark.parametrize("times", [[-1e-12], [10.001e-9]])
def test_sample_at_rejects_times_outside_the_record(times):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.sample_at(t, t, times)


def test_sample_at_rejects_time_that_does_not_increase():
    t = np.array([0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError, match="increase"):
        measure.sample_at(t, t, [1.5e-9])


# Distortion

def _sine(count, cycles, harmonics):
    n = np.arange(count)
    record = np.sin(2 * np.pi * cycles * n / count + 0.3)
    for order, amplitude in harmonics.items():
        record += amplitude * np.sin(2 * np.pi * order * cycles * n / count + 0.1 * order)
    return record


def test_thd_of_a_third_harmonic_at_minus_60_dbc():
    thd = measure.thd_dbc(_sine(64, 7, {3: 1e-3}), 7)
    assert thd == pytest.approx(-60.0, abs=0.1)


def test_thd_catches_a_factor_of_two_in_amplitude():
    thd = measure.thd_dbc(_sine(64, 7, {3: 2e-3}), 7)
    assert abs(thd - (-60.0)) > 0.1
    assert thd == pytest.approx(-60.0 + 20 * math.log10(2), abs=0.1)


def test_thd_folds_an_aliased_harmonic():
    # The 5th harmonic of bin 7 lands on bin 35, which folds to bin 29 in 64 samples
    thd = measure.thd_dbc(_sine(64, 7, {5: 10 ** (-70 / 20)}), 7)
    assert thd == pytest.approx(-70.0, abs=0.1)


def test_thd_sums_harmonic_powers():
    thd = measure.thd_dbc(_sine(64, 7, {2: 1e-3, 3: 1e-3}), 7)
    assert thd == pytest.approx(-60.0 + 10 * math.log10(2), abs=0.1)


def test_thd_rejects_a_record_that_is_not_coherent():
    with pytest.raises(ValueError, match="coprime"):
        measure.thd_dbc(_sine(64, 8, {}), 8)


def test_thd_rejects_nan():
    record = _sine(64, 7, {})
    record[5] = np.nan
    with pytest.raises(ValueError, match="nan"):
        measure.thd_dbc(record, 7)


# Settling

def test_settling_time_of_a_first_order_step():
    tau = 2e-9
    start = 5e-9
    t = np.linspace(0, 60e-9, 60001)
    v = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    settle = measure.settling_time(t, v, start, 1.0, 5e-4)
    assert settle == pytest.approx(tau * math.log(2000), rel=1e-3)


def test_settling_time_of_a_falling_step():
    tau = 3e-9
    t = np.linspace(0, 80e-9, 80001)
    v = 0.9 - 0.25 * (1 - np.exp(-t / tau))
    settle = measure.settling_time(t, v, 0.0, 0.65, 0.25 * 1e-3)
    assert settle == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settling_time_takes_the_last_exit_not_the_first_entry():
    # The error enters the band near t = 1, leaves again and re-enters at t = 2.5
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    error = np.array([1.0, 0.0, 0.2, 0.0, 0.0])
    assert measure.settling_time(t, 2.0 + error, 0.0, 2.0, 0.1) == pytest.approx(2.5)
    assert measure.settling_time(t, 2.0 - error, 0.5, 2.0, 0.1) == pytest.approx(2.0)


def test_settling_time_is_zero_when_never_outside():
    t = np.linspace(0, 1, 11)
    assert measure.settling_time(t, np.full(11, 1.0001), 0.2, 1.0, 1e-3) == 0.0


def test_settling_time_fails_when_still_outside_at_the_end():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="still outside"):
        measure.settling_time(t, 1 - np.exp(-t), 0.0, 1.0, 1e-3)


def test_settling_time_rejects_a_start_outside_the_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="outside the record"):
        measure.settling_time(t, t, 1.5, 1.0, 1e-3)


# Held values

def test_held_error_is_the_largest_magnitude_in_either_order():
    held = np.array([0.100, -0.201, 0.302, 0.400])
    reference = np.array([0.101, -0.196, 0.300, 0.399])
    assert measure.held_error(held, reference) == pytest.approx(0.005)
    assert measure.held_error(held[::-1], reference[::-1]) == pytest.approx(0.005)
    assert measure.held_error(reference, held) == pytest.approx(0.005)


def test_held_error_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        measure.held_error([0.1, 0.2], [0.1])


def test_peak_to_peak():
    assert measure.peak_to_peak([0.3, -0.1, 0.25, 0.05]) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        measure.peak_to_peak([])


def test_worst_picks_the_largest_magnitude_in_either_order():
    values = [0.5, -2.5, 1.0, 2.0]
    assert measure.worst(values) == -2.5
    assert measure.worst(values[::-1]) == -2.5
    assert measure.worst([2.0, -2.0]) == measure.worst([-2.0, 2.0])
    with pytest.raises(ValueError):
        measure.worst([])


# Noise

def test_sampled_noise_of_one_picofarad_at_27_c():
    expected = 2 * 1.380649e-23 * 300.15 / 1e-12
    assert measure.sampled_noise_v2(1e-12, 0.0, 27.0) == pytest.approx(expected, rel=1e-9)


def test_half_feedback_factor_doubles_the_sampled_noise():
    # Cp = Cs gives beta = 0.5
    ratio = measure.sampled_noise_v2(1e-12, 1e-12, 125.0) / measure.sampled_noise_v2(
        1e-12, 0.0, 125.0)
    assert ratio == pytest.approx(2.0)


def test_total_noise_adds_powers():
    sampled = measure.sampled_noise_v2(1e-12, 0.1e-12, 125.0)
    total = measure.total_noise_uvrms(126e-6, 1e-12, 0.1e-12, 125.0)
    assert total == pytest.approx(1e6 * math.sqrt(126e-6 ** 2 + sampled))
    assert math.sqrt(sampled) == pytest.approx(110.0e-6, abs=0.1e-6)
    assert total == pytest.approx(167.2, abs=0.1)


def test_sampled_noise_rejects_bad_capacitance():
    with pytest.raises(ValueError):
        measure.sampled_noise_v2(0.0, 0.1e-12, 27.0)


# Power

def test_mean_power_of_a_square_current():
    t = np.linspace(0, 200e-9, 20001)
    current = np.where((t % 100e-9) < 50e-9, 2e-3, 0.0)
    voltage = np.full(t.shape, 1.8)
    assert measure.mean_power(t, current, voltage, 0.0, 200e-9) == pytest.approx(1.8e-3,
                                                                               rel=1e-3)
    assert measure.mean_power(t, current, voltage, 10e-9, 40e-9) == pytest.approx(3.6e-3)


def test_mean_power_rejects_a_window_outside_the_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError, match="window"):
        measure.mean_power(t, t, t, 0.5e-6, 1.5e-6)
