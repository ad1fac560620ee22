"""Hold loop, margin and noise tests"""

import json
import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import expm

from lapwing.sizing import hold
from lapwing.sizing.hold import hold_loop, hold_network, push_share
from lapwing.sizing.loops import Loop, place_poles
from lapwing.sizing.margins import frequency_grid, loop_gain, margins, network_margins
from lapwing.sizing.network import HoldNetwork
from lapwing.sizing.noise import hold_noise, noise_factor, sampled_noise, thermal_density
from lapwing.sizing.ota import Capacitors, _ota, ahuja_node, small_signal
from lapwing.sizing.record import OUTPUT_PATH, read_devices
from lapwing.sizing.settling import step_response


# Loop model

LOOP = Loop(gm1=0.6e-3, gmc=1.3e-3, gm2=1.8e-3, cc=1.4e-12, c1=0.24e-12, c2=0.4e-12,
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
    gm1, gmc, gm2 = place_poles(alpha, zeta, omega_n, **caps)
    loop = Loop(gm1, gmc, gm2, **caps)
    assert loop.standard_form() == pytest.approx((alpha, zeta, omega_n), rel=1e-6)


# Hold network

NETWORK = HoldNetwork(
    gm1=0.78e-3, gmc=1.43e-3, gm2=2.05e-3, gx=10e-6, gcas=20e-6, gy=0.07e-6, gout=160e-6,
    cc=1.4e-12, cx=0.15e-12, cy=0.35e-12, cout=0.22e-12, cin_gd=3e-15, cmiller=1.3e-15,
    csum=0.13e-12, cs=1e-12, cbottom=60e-15, cload=0.5e-12, rflip=83.0, rload=83.0)

# Short switches and no conductance, bridge or body effect: the three-node loop
SHORTED = replace(NETWORK, gx=0.0, gcas=0.0, gy=0.0, gout=0.0, cin_gd=0.0, cmiller=0.0,
                  rflip=1e-3, rload=1e-3)

# A pair into a very strong cascode and second stage: a one-pole loop at beta gm1/Cc
ONE_POLE = HoldNetwork(
    gm1=1e-3, gmc=1.0, gm2=1.0, gx=0.0, gcas=0.0, gy=0.0, gout=0.0, cc=2e-12, cx=1e-15,
    cy=1e-15, cout=1e-12, cin_gd=0.0, cmiller=0.0, csum=0.1e-12, cs=1e-12, cbottom=0.0,
    cload=0.5e-12, rflip=1.0, rload=1.0)


def _pair(network):
    return network.standard_form()[1:]


def test_network_without_its_extra_elements_has_the_three_node_loops_poles():
    network = SHORTED
    series = network.cs * network.csum / (network.cs + network.csum)
    loop = Loop(network.gm1, network.gmc, network.gm2, network.cc, network.cx,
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
    response = step_response(NETWORK.numerator(), NETWORK.denominator(), times)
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
    devices, capacitors = read_devices(OUTPUT_PATH)
    _, values = small_signal(devices, 27)
    with_body = hold_network(values, 27, capacitors)
    monkeypatch.setattr(hold, "CASCODE_BODY_FACTOR", 0.0)
    without = hold_network(values, 27, capacitors)
    assert with_body.gmc == pytest.approx(without.gmc * 1.15)

    # gmbs adds to the conductance that the pair's current meets at the cascode node
    assert (network_margins(with_body)[1]
            > network_margins(without)[1] + 20 * math.log10(1.15) / 2)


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
    devices, capacitors = read_devices(OUTPUT_PATH)
    _, values = small_signal(devices, 27)
    loaded = hold_network(values, 27, replace(capacitors, output_cmfb=400e-15,
                                               first_cmfb=260e-15))
    bare = hold_network(values, 27, replace(capacitors, output_cmfb=0.0, first_cmfb=0.0))
    assert loaded.cy - bare.cy == pytest.approx(260e-15)
    assert loaded.cpin - bare.cpin == pytest.approx(400e-15)
    assert loaded.cout == bare.cout


def test_load_capacitor_sits_on_the_amplifier_side_of_the_pin():
    devices, capacitors = read_devices(OUTPUT_PATH)
    _, values = small_signal(devices, 27)
    loaded = hold_network(values, 27, replace(capacitors, load=1e-12))
    bare = hold_network(values, 27, replace(capacitors, load=0.0))
    assert loaded.cout - bare.cout == pytest.approx(1e-12)
    assert loaded.cpin == bare.cpin


def _sink_gate_at(values, capacitance):
    """Device values with the sink's gate capacitance set to a round figure."""
    return {**values, "second_stage_load": {**values["second_stage_load"], "cgg": capacitance}}


def test_push_pull_adds_a_share_of_the_sinks_gm():
    # 400 fF against 1.2 pF and a 0.4 pF sink gate couples a fifth of the first-stage output
    print("checking the push-pull share of the sink's gm in the hold network and loop")
    devices, capacitors = read_devices(OUTPUT_PATH)
    _, values = small_signal(devices, 27)
    values = _sink_gate_at(values, 0.4e-12)
    push = replace(capacitors, push=400e-15, push_gate=1.2e-12)
    class_a = replace(capacitors, push=0.0, push_gate=0.0)
    assert push_share(push, 0.4e-12) == pytest.approx(0.2, rel=1e-12)
    driver, sink = values["second_stage"]["gm"], values["second_stage_load"]["gm"]

    # The network takes the sink's fifth and Cpush in series with 1.6 pF on the first stage
    network = hold_network(values, 27, push)
    plain = hold_network(values, 27, class_a)
    assert network.gm2 == pytest.approx(driver + 0.2 * sink, rel=1e-12)
    assert network.cy - plain.cy == pytest.approx(0.8 * 400e-15, rel=1e-9)
    assert replace(network, gm2=plain.gm2, cy=plain.cy) == plain

    # So does the three-node loop
    ota = _ota(values)
    loop, plain_loop = hold_loop(ota, push), hold_loop(ota, class_a)
    assert loop.gm2 == pytest.approx(driver + 0.2 * sink, rel=1e-12)
    assert loop.c2 - plain_loop.c2 == pytest.approx(0.8 * 400e-15, rel=1e-9)

    # Both capacitors scale with the passives, so k only moves against the sink's gate
    assert push_share(push, 0.4e-12, 1.1) == pytest.approx(0.44 / (0.44 + 1.32 + 0.4))


def test_push_pull_without_a_coupling_capacitor_is_class_a():
    print("checking that k = 0 leaves the class-A hold network and loop exactly")
    devices, capacitors = read_devices(OUTPUT_PATH)
    _, values = small_signal(devices, 27)
    for gate in (0.0, 1.2e-12):
        class_a = replace(capacitors, push=0.0, push_gate=gate)
        assert push_share(class_a, values["second_stage_load"]["cgg"]) == 0.0
        network = hold_network(values, 27, class_a)
        assert network.gm2 == values["second_stage"]["gm"]
        assert network == hold_network(values, 27, replace(class_a, push_gate=0.0))
        assert hold_loop(_ota(values), class_a).gm2 == values["second_stage"]["gm"]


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
    frequencies = frequency_grid((1e4, 1e10))
    for gain in (1.5, 3.0):
        s = 1j * frequencies / 1e7
        phase_margin, gain_margin, crossover = margins(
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
    _, gain_margin, _ = margins(frequencies, magnitude * np.exp(1j * np.radians(phase)))
    assert gain_margin == pytest.approx(-20 * math.log10(max(first, second)), abs=1e-6)


def test_one_pole_network_has_ninety_degrees_and_no_half_turn():
    # With gmc and gm2 very large the loop gain is beta gm1/(s Cc)
    network = ONE_POLE
    phase_margin, gain_margin, crossover = network_margins(network)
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
    gain = loop_gain(network, frequencies)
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
    _, gain_margin, _ = network_margins(network)
    assert gain_margin == pytest.approx(-20 * math.log10(shelf), abs=0.3)
    frequencies = np.logspace(8.8, 9.0, 3)
    assert np.abs(loop_gain(network, frequencies)) == pytest.approx(shelf, rel=0.03)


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
    _, gain_margin, _ = network_margins(network)
    assert gain_margin == pytest.approx(-20 * math.log10(shelf), abs=0.3)


def test_split_shelf_uses_both_cascodes():
    # Above both Ahuja zeros the output, X and W move together, so the pair's current meets the
    # sum of both cascodes' conductances: the shelf falls to beta gm1/(gmc + gmp)
    network = replace(SPLIT, cc_split=0.5)
    shelf = network.beta * network.gm1 / (network.gmc + network.gmp)
    _, gain_margin, _ = network_margins(network)
    assert gain_margin == pytest.approx(-20 * math.log10(shelf), abs=0.3)
    frequencies = np.logspace(8.8, 9.0, 3)
    assert np.abs(loop_gain(network, frequencies)) == pytest.approx(shelf, rel=0.03)
    assert gain_margin > network_margins(replace(SPLIT, cc_split=0.0))[1] + 4.0


@pytest.mark.parametrize("split", [0.0, 0.5, 1.0])
def test_in_band_pair_noise_depends_on_the_whole_cc(split):
    network = replace(ONE_POLE, gmp=1.0, cw=1e-15, cc_split=split)
    gamma = 1.9
    density = thermal_density(125) * gamma * network.gm1
    power = hold_noise(network, {"pair": ("cascode", None, density)})["pair"]
    expected = 2 * gamma * BOLTZMANN * 398.15 / (network.beta * network.cc)
    assert power == pytest.approx(expected, rel=0.01)


def test_lumped_ahuja_node_of_a_split():
    gmc, cx, gmp, cw = 6e-3, 0.5e-12, 4e-3, 0.7e-12
    assert ahuja_node(gmc, cx, gmp, cw, 0.0) == pytest.approx((gmc, cx))
    assert ahuja_node(gmc, cx, gmp, cw, 1.0) == pytest.approx((gmp, cw))

    # Split in proportion to the conductances, the lumped node has their sum
    conductance, _ = ahuja_node(gmc, cx, gmp, cw, gmp / (gmc + gmp))
    assert conductance == pytest.approx(gmc + gmp)


def test_capacitors_from_each_side():
    capacitors = Capacitors.from_sides(3.3e-12, 1.1e-12, load=4e-12)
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
    density = thermal_density(27) * network.gout
    power = hold_noise(network, {"output": ("output", None, density)})["output"]
    assert power == pytest.approx(2 * BOLTZMANN * 300.15 / network.cout, rel=5e-3)


def test_pair_noise_of_a_one_pole_loop_is_gamma_kt_over_beta_cc():
    network = ONE_POLE
    gamma = 1.9
    density = thermal_density(125) * gamma * network.gm1
    power = hold_noise(network, {"pair": ("cascode", None, density)})["pair"]
    expected = 2 * gamma * BOLTZMANN * 398.15 / (network.beta * network.cc)
    assert power == pytest.approx(expected, rel=0.01)


def test_cascode_noise_is_cancelled_at_low_frequency():
    # The cascode's noise current flows back through itself while its source is stiff, so it
    # adds far less than the pair's at the same density
    network = replace(NETWORK, gmp=1.5e-3, gpc=20e-6, gw=30e-6, cw=0.1e-12, gy=0.0)
    density = 1e-22
    powers = hold_noise(network, {"pair": ("cascode", None, density),
                                  "cascode": ("first_output", "cascode", density)},
                        band=(1e4, 1e6))
    assert powers["cascode"] < 1e-3 * powers["pair"]


def test_sampled_noise_doubles_at_half_beta():
    cs = 1e-12
    assert (sampled_noise(cs, cs, 125) / sampled_noise(cs, 0.0, 125)
            == pytest.approx(2.0))
    assert sampled_noise(cs, 0.0, 125) == pytest.approx(2 * BOLTZMANN * 398.15 / cs)


def test_noise_factor_reads_its_table_and_fails_for_an_unknown_device():
    assert noise_factor("pfet_01v8", 1.0, 4.0) == pytest.approx(1.46)
    assert noise_factor("nfet_01v8_lvt", 0.5, 9.0) == pytest.approx((1.94 + 1.97) / 2)
    with pytest.raises(ValueError, match="nfet_01v8 at L 0.15"):
        noise_factor("nfet_01v8", 0.15, 10.0)


def test_committed_noise_adds_up_from_its_contributors():
    record = json.loads(OUTPUT_PATH.read_text())
    contributors = record["noise_contributors_125c"]
    assert set(contributors) >= {"input_pair", "nmos_cascode", "pmos_cascode", "pmos_load",
                                 "second_stage", "second_stage_load"}
    amplifier = math.sqrt(sum(entry["uvrms"] ** 2 for entry in contributors.values()))
    assert amplifier == pytest.approx(record["noise_ota_uvrms_125c"], rel=1e-3)
    total = math.hypot(amplifier, record["noise_sampled_uvrms_125c"])
    assert total == pytest.approx(record["noise_uvrms_125c"], rel=1e-3)
    assert sum(entry["share_of_ota_pct"] for entry in contributors.values()) == pytest.approx(
        100, abs=0.5)
