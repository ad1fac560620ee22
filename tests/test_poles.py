"""Closed-loop pole tests"""

import math

import numpy as np
import pytest

from lapwing import model_bench, poles

FREQUENCY = np.logspace(3, 10, 281)
TWO_PI = 2 * math.pi

# A sensitivity-like response: a slow real pole, a pair, a fast real pole
KNOWN = [(complex(-TWO_PI * 2e6, 0), 0.02),
         (TWO_PI * 60e6 * complex(-0.6, 0.8), complex(0.3, 0.1)),
         (complex(-TWO_PI * 400e6, 0), 0.2)]


def response(terms, frequency=FREQUENCY, constant=1.0):
    """constant + the sum of r / (s - p) over the terms, with each pair's conjugate added."""
    s = 2j * math.pi * frequency
    total = np.full(frequency.size, constant, dtype=complex)
    for pole, residue in terms:
        scale = abs(pole)
        total += residue * scale / (s - pole)
        if pole.imag != 0:
            total += np.conj(residue) * scale / (s - np.conj(pole))
    return total


def write_sweep(path, frequency, values):
    lines = [" frequency       re              im"]
    lines += [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, terms, scaled_terms=None):
    """Every sweep that a pole deck writes, with the same response in each loop."""
    for name in poles.RESPONSES:
        write_sweep(folder / f"poles_{name}_{poles.CIRCUIT}.dat", FREQUENCY, response(terms))
        for tag in poles.SCALED:
            write_sweep(folder / f"poles_{name}_{tag}.dat", FREQUENCY,
                        response(scaled_terms or terms))


def upper(found):
    return sorted((pole for pole in found if pole.imag >= 0), key=lambda pole: abs(pole))


# Fit

def test_fit_recovers_known_poles():
    fit = poles.fit_response(FREQUENCY, response(KNOWN))
    found = upper(fit["poles"])
    print(f"fit of {len(fit['poles'])} poles, error {fit['error']:.2e}: {found}")
    assert fit["error"] <= poles.FIT_ERROR
    assert len(fit["poles"]) == 4
    for (pole, _), match in zip(KNOWN, found):
        assert abs(match - pole) / abs(pole) < 1e-4


def test_fit_keeps_a_right_half_plane_pole():
    unstable = KNOWN[:2] + [(complex(TWO_PI * 30e6, 0), 0.1)]
    fit = poles.fit_response(FREQUENCY, response(unstable))
    right = [pole for pole in fit["poles"] if pole.real > 0]
    print(f"poles on the right: {right}")
    assert len(right) == 1
    assert right[0].real == pytest.approx(TWO_PI * 30e6, rel=1e-4)


@pytest.mark.parametrize("change", ["short", "nan", "zero", "order"])
def test_fit_refuses_bad_sweeps(change):
    frequency, values = FREQUENCY.copy(), response(KNOWN)
    if change == "short":
        frequency, values = frequency[:10], values[:10]
    elif change == "nan":
        values[40] = np.nan
    elif change == "zero":
        values[40] = 0
    else:
        frequency[40] = frequency[39]
    with pytest.raises(poles.PoleError):
        poles.fit_response(frequency, values)


def test_fit_that_cannot_meet_its_error_fails():
    noise = np.random.default_rng(1).normal(size=(2, FREQUENCY.size))
    with pytest.raises(poles.PoleError):
        poles.fit_response(FREQUENCY, 1 + 0.1 * (noise[0] + 1j * noise[1]), most_pairs=4)


# Pole figures

def test_third_order_poles_and_slowest():
    found = poles.third_order_poles(2.0, 0.5, 1e9)
    assert found[0] == pytest.approx(-2e9)
    assert found[1] == pytest.approx(complex(-0.5e9, math.sqrt(0.75) * 1e9))
    slowest = poles.slowest(found)
    assert slowest.imag > 0
    assert poles.damping(slowest) == pytest.approx(0.5)
    assert poles.pole_frequency_mhz(slowest) == pytest.approx(1e3 / TWO_PI)

    # An overdamped pair gives two real poles, the slower one at wn (zeta - sqrt(zeta^2 - 1))
    slowest = poles.slowest(poles.third_order_poles(2.3, 1.38, 1e9))
    assert slowest.real == pytest.approx(-1e9 * (1.38 - math.sqrt(1.38**2 - 1)))
    with pytest.raises(ValueError):
        poles.third_order_poles(2.0, 0.0, 1e9)


def test_classify_tells_moved_poles_from_the_circuit():
    bench = (complex(-TWO_PI * 20e3, 0), 0.3)
    circuit = poles.fit_response(FREQUENCY, response(KNOWN + [bench]))
    scaled = [poles.fit_response(FREQUENCY, response(KNOWN + [(bench[0] / factor, bench[1])]))
              for factor in (2, 3)]
    rows = poles.classify(circuit, scaled)
    for pole, weight, kind in rows:
        print(f"{poles.pole_frequency_mhz(pole):.4g} MHz, weight {weight:.2e}, {kind}")
    kinds = {round(poles.pole_frequency_mhz(pole), 3): kind for pole, _, kind in rows}
    assert kinds[0.02] == "moved"
    assert kinds[2.0] == "circuit"


def test_pole_figures_of_known_sweeps(tmp_path):
    write_folder(tmp_path, KNOWN)
    figures, slowest = poles.pole_figures(tmp_path)
    print(figures)
    assert figures["dm_slowest_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert figures["dm_slowest_damping"] == pytest.approx(1.0)
    assert figures["slowest_tau_ns"] == pytest.approx(1e3 / (TWO_PI * 2), rel=1e-4)
    assert figures["rhp_poles"] == 0
    assert figures["moved_poles"] == 0
    assert set(slowest) == set(poles.RESPONSES)


def test_light_pole_is_not_the_slowest(tmp_path):
    # A doublet of weight 1e-6 moves settling by nothing, so the pole at 2 MHz stays the slowest
    write_folder(tmp_path, KNOWN + [(complex(-TWO_PI * 100e3, 0), 1e-6)])
    figures, _ = poles.pole_figures(tmp_path)
    assert figures["slowest_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_main_fails_on_a_right_half_plane_pole(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, KNOWN[:2] + [(complex(TWO_PI * 30e6, 0), 0.1)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert poles.main(["poles"]) == 1
    captured = capsys.readouterr()
    assert "rhp_poles = 3" in captured.out
    assert "right half-plane" in captured.err


def test_main_reports_a_stable_circuit(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path, KNOWN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert poles.main(["poles"]) == 0
    assert "rhp_poles = 0" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column"])
def test_main_fails_on_a_missing_or_garbled_sweep(tmp_path, monkeypatch, capsys, damage):
    write_folder(tmp_path, KNOWN)
    path = tmp_path / f"poles_cm_first_{poles.SCALED[1]}.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    else:
        path.write_text(path.read_text().replace(" im", " imag", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert poles.main(["poles"]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err
    assert "rhp_poles" not in captured.out


# Decks

@pytest.mark.parametrize("deck", ["hold_poles.sp", "hold_poles_long.sp"])
def test_pole_decks_compose_with_their_sweeps(deck):
    text = model_bench.compose_deck(model_bench.BENCHES / deck, "HEADER", "NETLIST")
    lines = text.splitlines()
    assert not any(line.lower().startswith(".include") for line in lines[3:])
    for name in poles.RESPONSES:
        assert f"wrdata poles_{name}_{{$pole_tag}}.dat re im" in text
    for tag in (poles.CIRCUIT,) + poles.SCALED:
        assert f"set pole_tag = {tag}" in text
    assert text.count("vprobe_ctl1 ctl1_ota ctl1_cmfb") == 1
