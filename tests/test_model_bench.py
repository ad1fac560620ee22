"""Model bench tests"""

import math

import numpy as np
import pytest

from lapwing import model_bench, poles, sizing


# Closed-loop fit

def synthetic_loop(alpha, zeta, omega_n, frequency):
    closed = model_bench.third_order(frequency, alpha, zeta, omega_n)
    return closed / (1 - closed)


@pytest.mark.parametrize("alpha, zeta, fn", [(0.5, 0.52, 180e6), (1.0, 0.7, 120e6)])
def test_fit_recovers_known_loop(alpha, zeta, fn):
    frequency = np.logspace(3, 10, 141)
    loop = synthetic_loop(alpha, zeta, 2 * math.pi * fn, frequency)
    fit = model_bench.fit_closed_loop(frequency, loop / (1 + loop))
    print(f"fit of alpha {alpha}, zeta {zeta}, {fn / 1e6} MHz: {fit}")
    assert fit["alpha"] == pytest.approx(alpha, rel=1e-3)
    assert fit["zeta"] == pytest.approx(zeta, rel=1e-3)
    assert fit["omega_n"] == pytest.approx(2 * math.pi * fn, rel=1e-3)


def test_fit_of_overdamped_loop_keeps_its_settling():
    # Three real poles are not unique in a fit up to the bandwidth, but their settling is
    frequency = np.logspace(3, 10, 141)
    omega_n = 2 * math.pi * 198e6
    loop = synthetic_loop(2.3, 1.38, omega_n, frequency)
    fit = model_bench.fit_closed_loop(frequency, loop / (1 + loop))
    expected = sizing.settling_time(np.array([1.0]), sizing.standard_denominator(2.3, 1.38, omega_n))
    found = sizing.settling_time(np.array([1.0]), sizing.standard_denominator(
        fit["alpha"], fit["zeta"], fit["omega_n"]))
    print(f"overdamped fit {fit}, settling {found * 1e9:.3f} ns against {expected * 1e9:.3f} ns")
    assert found == pytest.approx(expected, rel=0.01)


def test_fit_ignores_dc_gain():
    frequency = np.logspace(3, 10, 141)
    closed = 0.999 * model_bench.third_order(frequency, 2.0, 0.7, 1e9)
    fit = model_bench.fit_closed_loop(frequency, closed)
    assert fit["omega_n"] == pytest.approx(1e9, rel=1e-3)


def four_pole_loop(frequency, slow_hz, pair_hz, pair_zeta, fast_hz):
    """All-pole closed loop of unit DC gain: a slow real pole, a pair and a fast real pole."""
    s = 2j * math.pi * np.asarray(frequency)
    slow, fast, pair = (2 * math.pi * value for value in (slow_hz, fast_hz, pair_hz))
    return (slow * fast * pair**2 / ((s + slow) * (s + fast)
                                     * (s**2 + 2 * pair_zeta * pair * s + pair**2)))


def test_fit_follows_a_known_slow_pole():
    # A fit up to the -3 dB frequency puts this loop's slowest pole near 93 MHz
    frequency = np.logspace(3, 10, 141)
    closed = four_pole_loop(frequency, 80e6, 270e6, 0.55, 2e9)
    fit = model_bench.fit_closed_loop(frequency, closed)
    found = poles.slowest(poles.third_order_poles(fit["alpha"], fit["zeta"], fit["omega_n"]))
    print(f"fit {fit}: slowest pole {poles.pole_frequency_mhz(found):.2f} MHz")
    assert poles.pole_frequency_mhz(fit["loop_slowest"]) == pytest.approx(80, rel=1e-3)
    assert poles.pole_frequency_mhz(found) == pytest.approx(80, rel=0.02)
    assert fit["settle"] == pytest.approx(fit["loop_settle"], rel=0.01)


def test_closed_loop_step_of_a_known_loop():
    frequency = np.logspace(3, 10, 141)
    omega_n = 2 * math.pi * 150e6
    step = model_bench.closed_loop_step(frequency, model_bench.third_order(
        frequency, 0.8, 0.6, omega_n))
    exact = model_bench.third_order_step(0.8, 0.6, omega_n, step["times"]) - 1
    expected = sizing.settling_time(np.array([1.0]), sizing.standard_denominator(0.8, 0.6, omega_n))
    print(f"step of a known loop: settles in {step['settle'] * 1e9:.4f} ns, "
          f"{expected * 1e9:.4f} ns expected")
    assert np.max(np.abs(step["error"] - exact)) < 1e-5
    assert step["settle"] == pytest.approx(expected, rel=1e-3)
    assert np.all(np.diff(step["envelope"]) <= 0)


def test_closed_loop_step_refuses_bad_responses():
    frequency = np.logspace(3, 10, 141)
    s = 2j * math.pi * frequency

    # A pole in the right half-plane
    unstable = model_bench.third_order(frequency, 2.0, 0.7, 1e9) * 1e8 / (s - 1e8)
    with pytest.raises(RuntimeError):
        model_bench.closed_loop_step(frequency, -unstable)

    # A sweep cut off before the closed loop falls 3 dB, and a garbled point
    with pytest.raises(ValueError):
        model_bench.closed_loop_step(frequency[:60], model_bench.third_order(
            frequency[:60], 2.0, 0.7, 1e9))
    garbled = model_bench.third_order(frequency, 2.0, 0.7, 1e9)
    garbled[70] = np.inf
    with pytest.raises(ValueError):
        model_bench.closed_loop_step(frequency, garbled)


def test_third_order_step_refuses_uneven_times():
    with pytest.raises(ValueError):
        model_bench.third_order_step(1.0, 0.7, 1e9, np.array([0.0, 1e-9, 3e-9]))
    with pytest.raises(ValueError):
        model_bench.third_order_step(1.0, 0.7, 1e9, np.array([1e-9, 2e-9, 3e-9]))


def test_closed_loop_from_return_ratio():
    magnitude = np.array([1000.0, 1.0, 0.5])
    phase = np.array([-90.0, -120.0, -180.0])
    closed = model_bench.closed_loop(magnitude, phase)
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-5)
    assert closed[2] == pytest.approx(-1.0)
    assert abs(closed[1]) == pytest.approx(1.0)


def test_fit_refuses_bad_response():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(ValueError):
        model_bench.fit_closed_loop(frequency, np.ones(frequency.size, dtype=complex))
    closed = model_bench.third_order(frequency, 2.0, 1.0, 1e9)
    closed[5] = np.nan
    with pytest.raises(ValueError):
        model_bench.fit_closed_loop(frequency, closed)
    with pytest.raises(ValueError):
        model_bench.fit_closed_loop(frequency[:5], closed[:5])


def test_fit_refuses_other_shapes():
    # A doublet well inside the band is not a third-order loop, and the fit must say so
    frequency = np.logspace(3, 10, 141)
    s = 2j * math.pi * frequency
    closed = model_bench.third_order(frequency, 2.0, 1.0, 1e9) * (1 + s / 3e7) / (1 + s / 4e7)
    with pytest.raises(RuntimeError):
        model_bench.fit_closed_loop(frequency, closed)


# Slew rate

def slew_record(rate, sign, delay=1e-9, start=model_bench.SLEW_START):
    """Outputs at rest until start, then moving apart as a ramp after a delay."""
    times = np.linspace(0, 60e-9, 6001)
    difference = sign * rate * np.clip(times - start - delay, 0, None)
    return {"time": times, "v(outp)": 0.9 + difference / 2, "v(outn)": 0.9 - difference / 2}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_rate_of_a_known_ramp(sign):
    rate = model_bench.slew_rate(slew_record(80e6, sign), sign)
    print(f"slew rate of an 80 V/us ramp, sign {sign:+g}: {rate * 1e-6:.4f} V/us")
    assert rate == pytest.approx(80e6, rel=1e-6)


def test_slew_rate_refuses_bad_records():
    # Driven the wrong way, too slowly to cover the swing, cut off, or garbled
    with pytest.raises(ValueError):
        model_bench.slew_rate(slew_record(80e6, 1.0), -1.0)
    with pytest.raises(ValueError):
        model_bench.slew_rate(slew_record(5e6, 1.0), 1.0)
    late = slew_record(80e6, 1.0)
    late["time"] = late["time"] + 30e-9
    with pytest.raises(ValueError):
        model_bench.slew_rate(late, 1.0)
    missing = slew_record(80e6, 1.0)
    del missing["v(outn)"]
    with pytest.raises(ValueError):
        model_bench.slew_rate(missing, 1.0)


# Switch resistance

def test_resistance_quadratic():
    voltage = np.linspace(0.6, 1.2, 200)
    resistance = 80 + 12 * (voltage - 0.9) - 3 * (voltage - 0.9) ** 2
    fit = model_bench.fit_resistance(voltage, resistance, 0.9)
    assert fit["ron0"] == pytest.approx(80)
    assert fit["ron1"] == pytest.approx(12)
    assert fit["ron2"] == pytest.approx(-3)
    assert fit["ron_max"] == pytest.approx(80 + 12 * 0.25 - 3 * 0.0625, rel=1e-3)


def test_resistance_refuses_bad_data():
    voltage = np.linspace(0.6, 1.2, 200)
    with pytest.raises(ValueError):
        model_bench.fit_resistance(voltage, -np.ones(200), 0.9)
    with pytest.raises(ValueError):
        model_bench.fit_resistance(voltage[:10], np.ones(10), 0.9)


# Agreement

def test_settle_error_is_relative_to_transistors():
    assert model_bench.settle_error_pct(10.0, 20.0) == pytest.approx(50.0)
    assert model_bench.settle_error_pct(20.0, 10.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model_bench.settle_error_pct(10.0, 0.0)


# Decks and bench conditions

def test_compose_inlines_bench_files_and_drops_cells(tmp_path):
    deck = model_bench.compose_deck(model_bench.BENCHES / "settle.sp", "HEADER", "NETLIST")
    lines = deck.splitlines()
    assert lines[0] == "settle bench of lapwing-hold"
    assert lines[1:3] == [".include HEADER", ".include NETLIST"]
    assert ".subckt lapwing_th inp inn outp outn vcm iref" in deck
    assert "rinp inp_source inp 100" in deck
    assert not any(line.lower().startswith(".include") for line in lines[3:])


def test_compose_refuses_missing_include(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include nowhere.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        model_bench.compose_deck(deck, "HEADER", "NETLIST")


def test_harness_values(tmp_path):
    values = model_bench.harness_values()
    assert values == {"rsource": 100.0, "vcm": 0.9}
    broken = tmp_path / "harness.spice"
    broken.write_text("* no sources here\n")
    with pytest.raises(ValueError):
        model_bench.harness_values(broken)


def test_band_fit_recovers_a_known_loop():
    print("fitting a known third-order response up to its -3 dB frequency")
    frequency = np.logspace(3, 10, 281)
    response = model_bench.third_order(frequency, 1.7, 0.8, 2 * np.pi * 150e6)
    fit = model_bench.fit_closed_loop_band(frequency, response)
    assert fit["alpha"] == pytest.approx(1.7, rel=1e-3)
    assert fit["zeta"] == pytest.approx(0.8, rel=1e-3)
    assert fit["omega_n"] == pytest.approx(2 * np.pi * 150e6, rel=1e-3)
    assert 5e-9 < fit["settle"] < 100e-9


def test_band_fit_refuses_a_garbled_response():
    print("checking that a garbled response fails the band fit")
    frequency = np.logspace(3, 10, 281)
    response = model_bench.third_order(frequency, 1.7, 0.8, 2 * np.pi * 150e6)
    response[40] = np.nan
    with pytest.raises(ValueError):
        model_bench.fit_closed_loop_band(frequency, response)
