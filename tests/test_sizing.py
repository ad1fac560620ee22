"""Pole-positioning sizing tests"""

import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.special import lambertw

from lapwing import gmid, sizing

BAND = sizing.BAND
CASES = Path(__file__).parent / "cases"


# Step responses with closed forms

def test_first_order_settling_time():
    omega = 2e8
    settle = sizing.settling_time([omega], [1.0, omega])
    assert settle == pytest.approx(math.log(2000) / omega, rel=1e-9)


def test_critically_damped_settling_time():
    # The error (1 + x) exp(-x) reaches the band at x = -1 - W(-band/e) on the lower branch
    omega = 3e8
    exact = (-1 - lambertw(-BAND / math.e, -1).real) / omega
    assert (1 + exact * omega) * math.exp(-exact * omega) == pytest.approx(BAND)
    settle = sizing.settling_time([omega ** 2], [1.0, 2 * omega, omega ** 2])
    assert settle == pytest.approx(exact, rel=1e-9)


def test_second_order_overshoot():
    zeta = 0.5
    peak = sizing.overshoot([1.0], [1.0, 2 * zeta, 1.0])
    assert peak == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-4)


def test_unstable_loop_fails():
    with pytest.raises(ValueError, match="unstable"):
        sizing.settling_time([1.0], [1.0, -0.1, 1.0])


def test_settling_map_matches_the_exact_settling_time():
    omega_ts, peaks = sizing.settling_map([0.5, 2.0], [0.4, 0.8])
    for i, alpha in enumerate([0.5, 2.0]):
        for j, zeta in enumerate([0.4, 0.8]):
            denominator = sizing.standard_denominator(alpha, zeta)
            exact = sizing.settling_time([1.0], denominator)
            assert omega_ts[i, j] == pytest.approx(exact, rel=2e-3)
            assert peaks[i, j] == pytest.approx(sizing.overshoot([1.0], denominator), abs=1e-5)


def test_settling_error_at_the_settling_time_is_the_band():
    omega_ts = sizing.settling_time([1.0], sizing.standard_denominator(1.5, 0.8))
    assert sizing.settling_error(1.5, 0.8, omega_ts) == pytest.approx(BAND, rel=1e-3)
    assert sizing.settling_error(1.5, 0.8, 0.9 * omega_ts) > BAND


def test_settling_map_shows_the_second_order_jump():
    # A distant real pole leaves the pair alone; 0.05% settling jumps where the overshoot
    # crosses the band
    omega_ts, _ = sizing.settling_map([1000.0], [0.923, 0.925])
    assert omega_ts[0, 0] == pytest.approx(8.57, abs=0.01)
    assert omega_ts[0, 1] == pytest.approx(6.94, abs=0.01)


# Loop model

LOOP = sizing.Loop(gm1=0.6e-3, gmc=1.3e-3, gm2=1.8e-3, cc=1.4e-12, c1=0.24e-12, c2=0.4e-12,
                   cl=0.8e-12, beta=0.9)


def test_loop_matches_nodal_analysis():
    # Solve the node equations of X, Y and the output with vin = u - beta vout
    loop = LOOP
    for frequency in (1e6, 50e6, 300e6, 2e9):
        s = 2j * math.pi * frequency
        matrix = np.array([
            [loop.gmc + s * (loop.c1 + loop.cc), 0.0, -loop.gm1 * loop.beta - s * loop.cc],
            [-loop.gmc, s * loop.c2, 0.0],
            [-s * loop.cc, loop.gm2, s * (loop.cl + loop.cc)],
        ])
        node = np.linalg.solve(matrix, np.array([-loop.gm1, 0.0, 0.0]))
        model = np.polyval(loop.numerator(), s) / np.polyval(loop.denominator(), s)
        assert node[2] == pytest.approx(model, rel=1e-9)


def test_loop_dc_gain_is_one_over_beta():
    assert LOOP.numerator()[-1] / LOOP.denominator()[-1] == pytest.approx(1 / LOOP.beta)


def test_placed_poles_map_back_to_the_standard_form():
    alpha, zeta, omega_n = 0.5, 0.7, 1.2e9
    caps = dict(cc=1.4e-12, c1=0.2e-12, c2=0.3e-12, cl=0.8e-12, beta=0.9)
    gm1, gmc, gm2 = sizing.place_poles(alpha, zeta, omega_n, **caps)
    loop = sizing.Loop(gm1, gmc, gm2, **caps)
    assert loop.standard_form() == pytest.approx((alpha, zeta, omega_n), rel=1e-6)


# Hold network

NETWORK = sizing.HoldNetwork(
    gm1=0.78e-3, gmc=1.43e-3, gm2=2.05e-3, gx=10e-6, gcas=20e-6, gy=0.07e-6, gout=160e-6,
    cc=1.4e-12, cx=0.15e-12, cy=0.35e-12, cout=0.22e-12, cin_gd=3e-15, cmiller=1.3e-15,
    csum=0.13e-12, cs=1e-12, cbottom=60e-15, cload=0.5e-12, rflip=83.0, rload=83.0)

# Short switches and no conductance, bridge or body effect: the three-node loop
SHORTED = replace(NETWORK, gx=0.0, gcas=0.0, gy=0.0, gout=0.0, cin_gd=0.0, cmiller=0.0,
                  rflip=1e-3, rload=1e-3)

# A pair into a very strong cascode and second stage: a one-pole loop at beta gm1/Cc
ONE_POLE = sizing.HoldNetwork(
    gm1=1e-3, gmc=1.0, gm2=1.0, gx=0.0, gcas=0.0, gy=0.0, gout=0.0, cc=2e-12, cx=1e-15,
    cy=1e-15, cout=1e-12, cin_gd=0.0, cmiller=0.0, csum=0.1e-12, cs=1e-12, cbottom=0.0,
    cload=0.5e-12, rflip=1.0, rload=1.0)


def _pair(network):
    return network.standard_form()[1:]


def test_network_without_its_extra_elements_has_the_three_node_loops_poles():
    network = SHORTED
    series = network.cs * network.csum / (network.cs + network.csum)
    loop = sizing.Loop(network.gm1, network.gmc, network.gm2, network.cc, network.cx,
                       network.cy, network.cout + network.cbottom + network.cload + series,
                       network.beta)
    expected = np.sort_complex(np.roots(loop.denominator()))
    slowest = np.roots(network.denominator())
    slowest = np.sort_complex(slowest[np.argsort(np.abs(slowest))[:3]])
    assert slowest == pytest.approx(expected, rel=1e-4)


def test_network_step_matches_its_state_space():
    matrix, initial, output = NETWORK._state_space()
    times = np.linspace(0.0, 30e-9, 31)
    direct = [output @ expm(matrix * time) @ initial for time in times]
    response = sizing.step_response(NETWORK.numerator(), NETWORK.denominator(), times)
    assert response[0] == 0.0
    assert response == pytest.approx(direct, abs=1e-9)


def test_flip_switch_shares_the_bottom_plate_charge_through_its_resistance():
    # With the amplifier off the bottom plate charges the output with one time constant
    network = replace(NETWORK, gm1=0.0, gmc=0.0, gm2=0.0, gcas=0.0, gout=1e-12, cc=0.0,
                      cin_gd=0.0, cmiller=0.0, rload=1e-3)
    bottom = network.cbottom + network.cs * network.csum / (network.cs + network.csum)
    output = network.cout + network.cload
    rate = (bottom + output) / (network.rflip * bottom * output)
    poles = np.roots(network.denominator())
    assert np.min(np.abs(poles + rate)) < 1e-4 * rate


def test_output_conductance_sets_the_gain_error():
    network = replace(NETWORK, cin_gd=0.0)
    cascode = (network.gcas + network.gy) / (network.gmc + network.gcas)
    first = network.gm1 / (network.gcas - (network.gx + network.gmc + network.gcas) * cascode)
    gain = -first * network.gm2 / network.gout
    loop_gain = network.beta * gain
    final = network.numerator()[-1] / network.denominator()[-1]
    assert final == pytest.approx(loop_gain / (1 + loop_gain), rel=1e-9)
    assert final < 1.0


def test_switch_resistance_and_output_conductance_damp_the_pair():
    assert _pair(NETWORK)[0] > _pair(replace(NETWORK, rload=1e-3))[0]
    assert _pair(NETWORK)[0] > _pair(replace(NETWORK, gout=0.0))[0]


def test_body_effect_lowers_the_shelf(monkeypatch):
    devices, capacitors = sizing.read_devices(sizing.OUTPUT_PATH)
    _, values = sizing.small_signal(devices, 27)
    with_body = sizing.hold_network(values, 27, capacitors)
    monkeypatch.setattr(sizing, "CASCODE_BODY_FACTOR", 0.0)
    without = sizing.hold_network(values, 27, capacitors)
    assert with_body.gmc == pytest.approx(without.gmc * 1.15)

    # gmbs adds to the conductance that the pair's current meets at the cascode node
    assert (sizing.network_margins(with_body)[1]
            > sizing.network_margins(without)[1] + 20 * math.log10(1.15) / 2)


def test_miller_bridge_splits_the_second_stage_poles():
    # Cut the first stage off; Y and the output then have the two-node Miller polynomial
    network = replace(NETWORK, gm1=0.0, gmc=0.0, gcas=0.0, gy=10e-6, cc=0.0, cin_gd=0.0,
                      cmiller=50e-15, rflip=1e-2, rload=1e-2)
    load = (network.cout + network.cbottom + network.cload
            + network.cs * network.csum / (network.cs + network.csum))
    bridge, first = network.cmiller, network.cy
    polynomial = [(first + bridge) * (load + bridge) - bridge ** 2,
                  network.gy * (load + bridge) + network.gout * (first + bridge)
                  + network.gm2 * bridge, network.gy * network.gout]
    poles = np.roots(network.denominator())
    for expected in np.roots(polynomial):
        assert np.min(np.abs(poles - expected)) < 1e-3 * abs(expected)
    assert min(abs(np.roots(polynomial))) < network.gy / first


def test_input_pair_bridge_is_crossed_and_the_miller_bridge_is_not():
    _, capacitance = NETWORK.matrices()
    summing, cascode, first_output, output = range(4)
    assert capacitance[summing, cascode] == NETWORK.cin_gd
    assert capacitance[first_output, output] == -NETWORK.cmiller


def test_cmfb_capacitors_load_both_outputs():
    devices, capacitors = sizing.read_devices(sizing.OUTPUT_PATH)
    _, values = sizing.small_signal(devices, 27)
    loaded = sizing.hold_network(values, 27, replace(capacitors, output_cmfb=400e-15,
                                                      first_cmfb=260e-15))
    bare = sizing.hold_network(values, 27, replace(capacitors, output_cmfb=0.0, first_cmfb=0.0))
    assert loaded.cy - bare.cy == pytest.approx(260e-15)
    assert loaded.cpin - bare.cpin == pytest.approx(400e-15)
    assert loaded.cout == bare.cout


def test_load_capacitor_sits_on_the_amplifier_side_of_the_pin():
    devices, capacitors = sizing.read_devices(sizing.OUTPUT_PATH)
    _, values = sizing.small_signal(devices, 27)
    loaded = sizing.hold_network(values, 27, replace(capacitors, load=1e-12))
    bare = sizing.hold_network(values, 27, replace(capacitors, load=0.0))
    assert loaded.cout - bare.cout == pytest.approx(1e-12)
    assert loaded.cpin == bare.cpin


def test_pmos_source_node_matches_the_lumped_load_when_fast():
    # A very strong PMOS cascode with no capacitance at its source passes the load's
    # conductance to Y divided by its gain, as the lumped gy does
    gw, gpc, gmp = 30e-6, 20e-6, 1.0
    lumped = replace(NETWORK, gy=gw * gpc / (gmp + gw + gpc))
    kept = replace(NETWORK, gy=0.0, gmp=gmp, gpc=gpc, gw=gw, cw=1e-18)
    for frequency in (1e4, 1e7, 1e9):
        s = 2j * math.pi * frequency
        conductance, capacitance = kept.matrices()
        reduced = conductance + s * capacitance
        source = kept.nodes().index("pmos_source")
        keep = [i for i in range(len(reduced)) if i != source]
        schur = (reduced[np.ix_(keep, keep)] - np.outer(reduced[keep, source],
                                                        reduced[source, keep])
                 / reduced[source, source])
        conductance, capacitance = lumped.matrices()
        assert schur == pytest.approx(conductance + s * capacitance, rel=1e-6, abs=1e-12)


# Loop gain and margins

def test_margins_of_a_two_pole_one_zero_loop():
    # K (1 - s/p)/(1 + s/p)^2 turns -180 degrees at sqrt(3) p, where its magnitude is K/2, and
    # crosses unity where 1 + x^2 = K^2
    frequencies = sizing.frequency_grid((1e4, 1e10))
    for gain in (1.5, 3.0):
        s = 1j * frequencies / 1e7
        phase_margin, gain_margin, crossover = sizing.margins(
            frequencies, gain * (1 - s) / (1 + s) ** 2)
        assert gain_margin == pytest.approx(20 * math.log10(2 / gain), abs=0.02)
        x = math.sqrt(gain ** 2 - 1)
        assert phase_margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
        assert crossover == pytest.approx(1e7 * x, rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_gain_margin_is_the_worst_half_turn(first, second):
    # The phase passes -180 degrees at one magnitude, comes back, and passes it again at another
    phase = np.concatenate([np.linspace(-90, -170, 40), np.linspace(-170, -190, 20),
                            np.linspace(-190, -170, 20), np.linspace(-170, -190, 20),
                            np.linspace(-190, -260, 40)])
    magnitude = np.concatenate([np.geomspace(10, first, 40), np.full(20, first),
                                np.geomspace(first, second, 20), np.full(20, second),
                                np.geomspace(second, 0.01, 40)])
    frequencies = np.geomspace(1e6, 1e10, len(phase))
    _, gain_margin, _ = sizing.margins(frequencies, magnitude * np.exp(1j * np.radians(phase)))
    assert gain_margin == pytest.approx(-20 * math.log10(max(first, second)), abs=1e-6)


def test_one_pole_network_has_ninety_degrees_and_no_half_turn():
    # With gmc and gm2 very large the loop gain is beta gm1/(s Cc)
    network = ONE_POLE
    phase_margin, gain_margin, crossover = sizing.network_margins(network)
    assert phase_margin == pytest.approx(90.0, abs=0.5)
    assert gain_margin == math.inf
    assert crossover == pytest.approx(network.beta * network.gm1 / (2 * math.pi * network.cc),
                                      rel=1e-3)


def test_return_ratio_of_a_single_loop_is_the_return_difference_less_one():
    # Without Cc and the gate-drain bridges the pair's gm closes the only loop, so the probe's
    # return ratio must equal det(Y)/det(Y with gm1 = 0) - 1 at every frequency
    network = replace(NETWORK, cc=0.0, cin_gd=0.0, cmiller=0.0, gy=0.0, gmp=1.5e-3,
                      gpc=20e-6, gw=30e-6, cw=0.1e-12, cpin=0.15e-12)
    frequencies = np.logspace(4, 10, 7)
    gain = sizing.loop_gain(network, frequencies)
    loaded, loaded_caps = network.matrices()
    open_loop, open_caps = replace(network, gm1=0.0).matrices()
    for frequency, value in zip(frequencies, gain):
        s = 2j * math.pi * frequency
        difference = (np.linalg.det(loaded + s * loaded_caps)
                      / np.linalg.det(open_loop + s * open_caps))
        assert value + 1 == pytest.approx(difference, rel=1e-9)


def test_shelf_height_sets_the_gain_margin():
    # With a light output load the loop gain flattens above the Ahuja zero at
    # beta gm1/(gmc + gmbs), and its phase turns -180 degrees on that shelf
    network = replace(ONE_POLE, gmc=2e-3, gm2=0.5e-3, cy=1e-12, cx=10e-15, cout=5e-15,
                      cload=1e-15, csum=0.05e-12)
    shelf = network.beta * network.gm1 / network.gmc
    _, gain_margin, _ = sizing.network_margins(network)
    assert gain_margin == pytest.approx(-20 * math.log10(shelf), abs=0.3)
    frequencies = np.logspace(8.8, 9.0, 3)
    assert np.abs(sizing.loop_gain(network, frequencies)) == pytest.approx(shelf, rel=0.03)


# Split compensation

# The shelf network of the test above with a PMOS cascode source as a node
SPLIT = replace(ONE_POLE, gmc=2e-3, gm2=0.5e-3, cy=1e-12, cx=10e-15, cout=5e-15, cload=1e-15,
                csum=0.05e-12, gmp=1.5e-3, cw=10e-15)


def test_split_moves_part_of_cc_to_the_pmos_cascode_source():
    _, unsplit = SPLIT.matrices()
    _, split = replace(SPLIT, cc_split=0.25).matrices()
    cascode, output = SPLIT.nodes().index("cascode"), SPLIT.nodes().index("output")
    source = SPLIT.nodes().index("pmos_source")
    assert split[cascode, output] == pytest.approx(-0.75 * SPLIT.cc)
    assert split[source, output] == pytest.approx(-0.25 * SPLIT.cc)
    assert split[output, output] == pytest.approx(unsplit[output, output])
    assert split[cascode, cascode] == pytest.approx(unsplit[cascode, cascode] - 0.25 * SPLIT.cc)
    assert split[source, source] == pytest.approx(unsplit[source, source] + 0.25 * SPLIT.cc)


def test_split_needs_the_pmos_cascode_source():
    with pytest.raises(ValueError, match="PMOS cascode"):
        replace(NETWORK, cc_split=0.5).matrices()


def test_split_of_nothing_is_the_unsplit_network():
    # All of Cc on the NMOS cascode's source leaves W unbridged and the shelf at beta gm1/gmc
    network = replace(SPLIT, cc_split=0.0)
    _, capacitance = network.matrices()
    cascode, output = network.nodes().index("cascode"), network.nodes().index("output")
    source = network.nodes().index("pmos_source")
    assert capacitance[source, output] == 0.0
    assert capacitance[cascode, output] == -network.cc
    shelf = network.beta * network.gm1 / network.gmc
    _, gain_margin, _ = sizing.network_margins(network)
    assert gain_margin == pytest.approx(-20 * math.log10(shelf), abs=0.3)


def test_split_shelf_uses_both_cascodes():
    # Above both Ahuja zeros the output, X and W move together, so the pair's current meets the
    # sum of both cascodes' conductances: the shelf falls to beta gm1/(gmc + gmp)
    network = replace(SPLIT, cc_split=0.5)
    shelf = network.beta * network.gm1 / (network.gmc + network.gmp)
    _, gain_margin, _ = sizing.network_margins(network)
    assert gain_margin == pytest.approx(-20 * math.log10(shelf), abs=0.3)
    frequencies = np.logspace(8.8, 9.0, 3)
    assert np.abs(sizing.loop_gain(network, frequencies)) == pytest.approx(shelf, rel=0.03)
    assert gain_margin > sizing.network_margins(replace(SPLIT, cc_split=0.0))[1] + 4.0


@pytest.mark.parametrize("split", [0.0, 0.5, 1.0])
def test_in_band_pair_noise_depends_on_the_whole_cc(split):
    network = replace(ONE_POLE, gmp=1.0, cw=1e-15, cc_split=split)
    gamma = 1.9
    density = sizing.thermal_density(125) * gamma * network.gm1
    power = sizing.hold_noise(network, {"pair": ("cascode", None, density)})["pair"]
    expected = 2 * gamma * BOLTZMANN * 398.15 / (network.beta * network.cc)
    assert power == pytest.approx(expected, rel=0.01)


def test_lumped_ahuja_node_of_a_split():
    gmc, cx, gmp, cw = 6e-3, 0.5e-12, 4e-3, 0.7e-12
    assert sizing.ahuja_node(gmc, cx, gmp, cw, 0.0) == pytest.approx((gmc, cx))
    assert sizing.ahuja_node(gmc, cx, gmp, cw, 1.0) == pytest.approx((gmp, cw))

    # Split in proportion to the conductances, the lumped node has their sum
    conductance, _ = sizing.ahuja_node(gmc, cx, gmp, cw, gmp / (gmc + gmp))
    assert conductance == pytest.approx(gmc + gmp)


def test_capacitors_from_each_side():
    capacitors = sizing.Capacitors.from_sides(3.3e-12, 1.1e-12, load=4e-12)
    assert capacitors.cc == pytest.approx(4.4e-12)
    assert capacitors.split == pytest.approx(0.25)
    assert (capacitors.nmos_side, capacitors.pmos_side) == pytest.approx((3.3e-12, 1.1e-12))
    assert capacitors.load == 4e-12


# Noise

BOLTZMANN = 1.380649e-23


def test_noise_of_a_one_pole_network_is_kt_over_c():
    # Leave a conductance and a capacitance at the output alone, where each half gives kT/C
    network = replace(ONE_POLE, gm1=0.0, gmc=0.0, gm2=0.0, gout=1e-4, cc=0.0, cout=1e-12,
                      csum=1e-15, cs=1e-15, cload=1e-15, rflip=1e12, rload=1e12)
    density = sizing.thermal_density(27) * network.gout
    power = sizing.hold_noise(network, {"output": ("output", None, density)})["output"]
    assert power == pytest.approx(2 * BOLTZMANN * 300.15 / network.cout, rel=5e-3)


def test_pair_noise_of_a_one_pole_loop_is_gamma_kt_over_beta_cc():
    network = ONE_POLE
    gamma = 1.9
    density = sizing.thermal_density(125) * gamma * network.gm1
    power = sizing.hold_noise(network, {"pair": ("cascode", None, density)})["pair"]
    expected = 2 * gamma * BOLTZMANN * 398.15 / (network.beta * network.cc)
    assert power == pytest.approx(expected, rel=0.01)


def test_cascode_noise_is_cancelled_at_low_frequency():
    # The cascode's noise current flows back through itself while its source is stiff, so it
    # adds far less than the pair's at the same density
    network = replace(NETWORK, gmp=1.5e-3, gpc=20e-6, gw=30e-6, cw=0.1e-12, gy=0.0)
    density = 1e-22
    powers = sizing.hold_noise(network, {"pair": ("cascode", None, density),
                                         "cascode": ("first_output", "cascode", density)},
                               band=(1e4, 1e6))
    assert powers["cascode"] < 1e-3 * powers["pair"]


def test_sampled_noise_doubles_at_half_beta():
    cs = 1e-12
    assert (sizing.sampled_noise(cs, cs, 125) / sizing.sampled_noise(cs, 0.0, 125)
            == pytest.approx(2.0))
    assert sizing.sampled_noise(cs, 0.0, 125) == pytest.approx(2 * BOLTZMANN * 398.15 / cs)


def test_noise_factor_reads_its_table_and_fails_for_an_unknown_device():
    assert sizing.noise_factor("pfet_01v8", 1.0, 4.0) == pytest.approx(1.46)
    assert sizing.noise_factor("nfet_01v8_lvt", 0.5, 9.0) == pytest.approx((1.94 + 1.97) / 2)
    with pytest.raises(ValueError, match="nfet_01v8 at L 0.15"):
        sizing.noise_factor("nfet_01v8", 0.15, 10.0)


def test_committed_noise_adds_up_from_its_contributors():
    record = json.loads(sizing.OUTPUT_PATH.read_text())
    contributors = record["noise_contributors_125c"]
    assert set(contributors) >= {"input_pair", "nmos_cascode", "pmos_cascode", "pmos_load",
                                 "second_stage", "second_stage_load"}
    amplifier = math.sqrt(sum(entry["uvrms"] ** 2 for entry in contributors.values()))
    assert amplifier == pytest.approx(record["noise_ota_uvrms_125c"], rel=1e-3)
    total = math.hypot(amplifier, record["noise_sampled_uvrms_125c"])
    assert total == pytest.approx(record["noise_uvrms_125c"], rel=1e-3)
    assert sum(entry["share_of_ota_pct"] for entry in contributors.values()) == pytest.approx(
        100, abs=0.5)


# Choice among candidates

def _standard(alpha, zeta, settle):
    """Standard-form loop scaled so that it settles in the given time."""
    normalised = sizing.settling_time([1.0], sizing.standard_denominator(alpha, zeta))
    return sizing.StandardLoop(alpha, zeta, normalised / settle)


def test_unequal_candidates_in_either_order_give_the_same_choice():
    target = 20e-9
    candidates = [sizing.Candidate(1.3e-4, _standard(1.0, 1.1, 15e-9)),
                  sizing.Candidate(1.1e-4, _standard(2.0, 1.2, 18e-9)),
                  sizing.Candidate(1.2e-4, _standard(0.6, 0.8, 12e-9))]
    forward = sizing.choose(candidates, target)
    backward = sizing.choose(candidates[::-1], target)
    assert forward is backward
    assert forward.current == 1.1e-4


def test_cheapest_candidate_that_misses_the_target_is_passed_over():
    target = 20e-9
    candidates = [sizing.Candidate(1.1e-4, _standard(2.0, 1.2, 25e-9)),
                  sizing.Candidate(1.3e-4, _standard(1.0, 1.1, 15e-9)),
                  sizing.Candidate(1.2e-4, _standard(0.6, 0.8, 12e-9))]
    assert sizing.choose(candidates, target).current == 1.2e-4
    assert sizing.choose(candidates[::-1], target).current == 1.2e-4


def test_choice_avoids_the_candidate_on_the_settling_jump():
    target = 20e-9
    omega_n = 6.94 / 18e-9
    on_jump = sizing.StandardLoop(50.0, 0.926, omega_n)
    just_below = sizing.StandardLoop(50.0, 0.924, omega_n)

    # The cheaper loop settles in time but sits where 0.05% settling jumps by over 15%
    assert on_jump.settling_time() < target
    assert just_below.settling_time() > 1.15 * on_jump.settling_time()
    assert on_jump.overshoot() < BAND

    robust = _standard(50.0, 1.1, 19e-9)
    candidates = [sizing.Candidate(1.0e-4, on_jump), sizing.Candidate(1.2e-4, robust)]
    assert sizing.worst_overshoot(candidates[0]) > sizing.OVERSHOOT_SHARE * BAND
    assert sizing.choose(candidates, target).loop is robust
    assert sizing.choose(candidates[::-1], target).loop is robust


def test_choice_fails_when_nothing_qualifies():
    with pytest.raises(ValueError, match="no candidate"):
        sizing.choose([sizing.Candidate(1e-4, _standard(1.0, 1.1, 30e-9))], 20e-9)


# Tables and sizes

AS_BUILT = Path(sizing.__file__).with_name("as_built.json")
PREDICTION = Path(sizing.__file__).with_name("ota_prediction.json")
CELLS = Path(__file__).resolve().parents[1] / "spice"

# Capacitance of cap_mim_m3_1 per um2 at the kit's nominal corner
MIM_DENSITY = 2e-15


def _instances(cell):
    """Nodes, model and parameters of each instance in a cell's netlist, by name."""
    found = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nodes = words[1:words.index(model)]
        parameters = dict(word.split("=") for word in words if "=" in word)
        found[words[0].lower()] = {"nodes": nodes, "model": model,
                                   **{key: float(value) for key, value in parameters.items()}}
    return found


def _mim(instance):
    return MIM_DENSITY * instance["w"] * instance["l"]


def test_as_built_file_matches_the_netlists():
    record = json.loads(AS_BUILT.read_text())
    core = _instances("ota_core")
    names = {"tail": "xtail", "input_pair": "xinp", "nmos_cascode": "xcasnp",
             "pmos_cascode": "xcaspp", "pmos_load": "xloadp", "second_stage": "xdrivep",
             "second_stage_load": "xsinkp"}
    assert set(record["devices"]) == set(names)
    for kind, name in names.items():
        device = record["devices"][kind]
        assert device["model"] == core[name]["model"]
        assert (device["w"], device["l"]) == (core[name]["w"], core[name]["l"])

    # Cc joins the output to the NMOS cascode's source (X) and to the PMOS cascode's (Y)
    assert core["xccp"]["nodes"] == ["xp", "outp"]
    assert core["xccyp"]["nodes"] == ["yp", "outp"]
    assert core["xloadcapp"]["nodes"] == ["outp", "vss"]
    assert record["cc_nmos_source"] == pytest.approx(_mim(core["xccp"]))
    assert record["cc_pmos_source"] == pytest.approx(_mim(core["xccyp"]))
    assert record["load_cap"] == pytest.approx(_mim(core["xloadcapp"]))
    for network, cell in (("output", "cmfb_out"), ("first", "cmfb")):
        instances = _instances(cell)
        assert record[f"cmfb_{network}_sense_cap"] == pytest.approx(_mim(instances["xsensep"]))
        assert record[f"cmfb_{network}_refresh_cap"] == pytest.approx(_mim(instances["xrefreshp"]))


def test_as_built_currents_add_up():
    devices = json.loads(AS_BUILT.read_text())["devices"]
    pair = devices["input_pair"]["drain_current"]
    assert devices["tail"]["drain_current"] == pytest.approx(2 * pair, rel=1e-3)
    for kind in ("nmos_cascode", "pmos_cascode", "pmos_load"):
        assert devices[kind]["drain_current"] == pytest.approx(pair)
    assert (devices["second_stage"]["drain_current"]
            == devices["second_stage_load"]["drain_current"])


def test_as_built_capacitors_are_read_per_side():
    _, capacitors = sizing.read_devices(AS_BUILT)
    record = json.loads(AS_BUILT.read_text())
    assert capacitors.split == pytest.approx(0.5)
    assert capacitors.cc == pytest.approx(record["cc_nmos_source"] + record["cc_pmos_source"])
    assert capacitors.output_cmfb == pytest.approx(
        record["cmfb_output_sense_cap"] + record["cmfb_output_refresh_cap"])
    assert capacitors.first_cmfb == pytest.approx(
        record["cmfb_first_sense_cap"] + record["cmfb_first_refresh_cap"])


def test_sizing_cmfb_capacitors_are_the_built_ones():
    _, capacitors = sizing.read_devices(AS_BUILT)
    assert sizing.OUTPUT_CMFB_CAP == pytest.approx(capacitors.output_cmfb, rel=0.02)
    assert sizing.FIRST_CMFB_CAP == pytest.approx(capacitors.first_cmfb, rel=0.02)


def test_committed_prediction_comes_from_the_as_built_core():
    record = json.loads(PREDICTION.read_text())
    assert "--as-built" in record["generated_by"]
    renewed = sizing.predict_as_built(AS_BUILT)
    for name in ("predicted_settle_ns", "phase_margin_deg", "gain_margin_db",
                 "noise_uvrms_125c", "cc_split"):
        assert renewed[name] == pytest.approx(record[name], rel=1e-6)

def _sizes_file(tmp_path, **changes):
    record = json.loads(sizing.OUTPUT_PATH.read_text())
    for kind, fields in changes.items():
        record["devices"][kind].update(fields)
    path = tmp_path / "as_built.json"
    path.write_text(json.dumps(record))
    return path


def test_committed_sizing_is_generated_and_meets_its_targets():
    record = json.loads(sizing.OUTPUT_PATH.read_text())
    assert "lapwing.sizing" in record["generated_by"]
    assert 0 < record["predicted_settle_ns"] <= sizing.TARGET_SETTLE * 1e9
    assert (record["predicted_settle_ns"] + record["slew_ns"]
            <= sizing.SETTLE_BUDGET * 1e9)
    assert record["gain_db"] >= sizing.MIN_GAIN_DB
    assert record["gain_db_125c"] >= sizing.MIN_GAIN_HOT_DB
    assert record["worst_overshoot_of_band"] <= sizing.OVERSHOOT_SHARE
    assert record["phase_margin_deg"] >= sizing.MIN_PHASE_MARGIN
    assert record["phase_margin_deg_125c"] >= sizing.MIN_PHASE_MARGIN
    assert record["gain_margin_db"] >= sizing.MIN_GAIN_MARGIN == 10
    assert record["gain_margin_db_125c"] >= sizing.MIN_GAIN_MARGIN
    assert record["noise_uvrms_125c"] <= sizing.NOISE_PLAN * 1e6 == pytest.approx(180)
    assert record["power_w_1v8_with_the_rest"] <= sizing.MAX_POWER
    for name in ("headroom_v_1v62_m40c", "headroom_v_1v62", "headroom_v_1v62_125c"):
        assert min(record[name].values()) >= 0
    assert set(record["devices"]) <= set(sizing.KINDS)
    assert set(sizing.KINDS) - set(record["devices"]) <= set(sizing.OPTIONAL_KINDS)
    assert record["cc_split"] in sizing.COMPENSATION_SPLITS
    assert record["cc_nmos_source"] + record["cc_pmos_source"] == pytest.approx(record["cc"])


def test_set_over_the_noise_plan_or_under_the_gain_margin_is_rejected(monkeypatch):
    devices, capacitors = sizing.read_devices(sizing.OUTPUT_PATH)
    result = sizing.evaluate(devices, capacitors)
    assert sizing.meets_targets(devices, result)
    with monkeypatch.context() as patch:
        patch.setattr(sizing, "NOISE_PLAN", 0.99 * float(result["noise"]["total"]))
        assert not sizing.meets_targets(devices, result)
    gain_margin = min(result[temp]["gain_margin"] for temp in sizing.LOOP_TEMPS)
    monkeypatch.setattr(sizing, "MIN_GAIN_MARGIN", gain_margin + 0.1)
    assert not sizing.meets_targets(devices, result)


def test_committed_cascode_carries_the_pair_and_the_sink():
    devices = json.loads(sizing.OUTPUT_PATH.read_text())["devices"]
    sink = devices.get("cascode_sink", {"drain_current": 0.0})["drain_current"]
    for kind in ("nmos_cascode", "pmos_cascode", "pmos_load"):
        assert devices[kind]["drain_current"] == pytest.approx(
            devices["input_pair"]["drain_current"] + sink)
    assert devices["tail"]["drain_current"] == pytest.approx(
        2 * devices["input_pair"]["drain_current"])


def test_sizes_file_may_leave_out_the_sink_and_the_load_capacitor(tmp_path):
    record = json.loads(sizing.OUTPUT_PATH.read_text())
    record["devices"].pop("cascode_sink", None)
    record.pop("load_cap")
    path = tmp_path / "plain.json"
    path.write_text(json.dumps(record))
    devices, capacitors = sizing.read_devices(path)
    assert "cascode_sink" not in devices
    assert capacitors.load == 0.0
    record["devices"].pop("input_pair")
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="plain.json"):
        sizing.read_devices(path)


def test_as_built_prediction_reproduces_the_committed_one(tmp_path):
    record = json.loads(sizing.OUTPUT_PATH.read_text())
    renewed = sizing.predict_as_built(_sizes_file(tmp_path))
    assert renewed["predicted_settle_ns"] == pytest.approx(record["predicted_settle_ns"],
                                                           rel=1e-6)


def test_as_built_prediction_follows_the_current(tmp_path):
    record = json.loads(sizing.OUTPUT_PATH.read_text())
    pair = record["devices"]["input_pair"]
    weaker = sizing.predict_as_built(_sizes_file(
        tmp_path, input_pair={"drain_current": 0.8 * pair["drain_current"]}))
    assert weaker["gm1"] < record["gm1"]


def test_missing_table_fails_with_its_name(tmp_path):
    path = _sizes_file(tmp_path, input_pair={"l": 0.7})
    with pytest.raises(FileNotFoundError, match="nfet_01v8_lvt_l0.70_t27.csv"):
        sizing.predict_as_built(path)


def test_garbled_table_fails_with_its_name(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(gmid.TABLE_FOLDER, folder)
    name = gmid.table_path("nfet_01v8_lvt", 0.35, 27).name
    shutil.copy(CASES / "gmid_text.csv", folder / name)
    devices, capacitors = sizing.read_devices(_sizes_file(tmp_path, input_pair={"l": 0.35}))
    with pytest.raises(ValueError, match=name):
        sizing.evaluate(devices, capacitors, folder)


def test_missing_or_garbled_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.read_devices(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"devices": {"input_pair": {"model": "nfet_01v8_lvt"}}}')
    with pytest.raises(ValueError, match="broken.json"):
        sizing.read_devices(broken)
