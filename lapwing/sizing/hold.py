"""OTA in its hold network"""

from lapwing.gmid import TABLE_FOLDER
from lapwing.sizing.loops import Loop
from lapwing.sizing.margins import network_margins
from lapwing.sizing.network import HoldNetwork
from lapwing.sizing.noise import noise_estimate
from lapwing.sizing.ota import Capacitors, _sink_part, ahuja_node, headroom, small_signal
from lapwing.sizing.targets import (
    BOTTOM_PLATE_CAP, CASCODE_BODY_FACTOR, CASCODE_NODE_EXTRA, FIRST_OUTPUT_EXTRA,
    HEADROOM_TEMPS, LOAD_CAP, LOAD_WIRE, LOOP_TEMPS, MAX_POWER, MIN_GAIN_DB,
    MIN_GAIN_HOT_DB, MIN_GAIN_MARGIN, MIN_PHASE_MARGIN, NOISE_PLAN, NOISE_TEMP, OTHER_CURRENT,
    OUTPUT_EXTRA, OUTPUT_SWING, PMOS_CASCODE_BODY_FACTOR, PMOS_SOURCE_EXTRA, SAMPLING_CAP,
    SUMMING_EXTRA, SWITCH_RESISTANCE, TARGET_SETTLE, VDD_NOMINAL)


def push_share(capacitors, sink_gate_cap, cap_scale=1.0):
    """Share k of the first-stage output that Cpush couples onto the sink's gate in hold."""
    push = capacitors.push * cap_scale
    return push / (push + capacitors.push_gate * cap_scale + sink_gate_cap)


def hold_loop(ota, capacitors=Capacitors(), cap_scale=1.0):
    """Close the OTA in its hold network; cap_scale moves every passive capacitor."""
    sampling = SAMPLING_CAP * cap_scale
    parasitic = SUMMING_EXTRA * cap_scale + ota.input_cap
    beta = sampling / (sampling + parasitic)
    load = ((LOAD_CAP + LOAD_WIRE + OUTPUT_EXTRA + capacitors.output_cmfb + BOTTOM_PLATE_CAP
             + capacitors.load) * cap_scale + (1 - beta) * sampling + ota.output_cap)

    # Lump a split Cc's two cascode sources into one Ahuja node
    gmc, cascode_node = ahuja_node(
        ota.gmc, CASCODE_NODE_EXTRA * cap_scale + ota.cascode_node_cap, ota.gmp,
        PMOS_SOURCE_EXTRA * cap_scale + ota.pmos_source_cap, capacitors.split)

    # Add the sink's share of the second stage's gm, and Cpush in series to the first-stage output
    share = push_share(capacitors, ota.sink_gate_cap, cap_scale)
    first_output = ((FIRST_OUTPUT_EXTRA + capacitors.first_cmfb) * cap_scale
                    + ota.first_output_cap + (1 - share) * capacitors.push * cap_scale)
    return Loop(ota.gm1, gmc, ota.gm2 + share * ota.sink_gm, capacitors.cc * cap_scale,
                cascode_node, first_output, load, beta)


def hold_network(values, temp, capacitors=Capacitors(), cap_scale=1.0):
    """Half circuit in hold with every element that the three-node loop lumps or leaves out.

    With push-pull the sink's gate follows the first-stage output by the share k, so the second
    stage's gm is the driver's plus k times the sink's, and the first-stage output carries Cpush
    in series with the gate's other capacitance, (1 - k) Cpush. The sink's gate-drain capacitance
    is counted with the gate and with the output as grounded, as it is without push-pull.
    """
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, load = values["pmos_cascode"], values["pmos_load"]
    second, second_load = values["second_stage"], values["second_stage_load"]
    share = push_share(capacitors, second_load["cgg"], cap_scale)

    # Split the bridging gate-drain capacitances off the grounded node totals
    summing = SUMMING_EXTRA * cap_scale + pair["cgg"] - pair["cgd"]
    cascode_node = (CASCODE_NODE_EXTRA * cap_scale + pair["cdb"] + cascode["cgg"]
                    - cascode["cgd"] + cascode["cdb"] + _sink_part(values, "cdb")
                    + _sink_part(values, "cgd"))
    first_output = ((FIRST_OUTPUT_EXTRA + capacitors.first_cmfb) * cap_scale + cascode["cdb"]
                    + cascode["cgd"] + pmos_cascode["cdb"] + pmos_cascode["cgd"] + second["cgg"]
                    - second["cgd"] + (1 - share) * capacitors.push * cap_scale)
    pmos_source = (PMOS_SOURCE_EXTRA * cap_scale + load["cdb"] + load["cgd"]
                   + pmos_cascode["cgg"] - pmos_cascode["cgd"] + pmos_cascode["cdb"])
    output = (second["cdb"] + second_load["cdb"] + second_load["cgd"]
              + capacitors.load * cap_scale)
    pin = (LOAD_WIRE + OUTPUT_EXTRA + capacitors.output_cmfb) * cap_scale

    # Keep the PMOS cascode's source as a node, with the PMOS load's conductance on it
    return HoldNetwork(
        gm1=pair["gm"], gmc=cascode["gm"] * (1 + CASCODE_BODY_FACTOR),
        gm2=second["gm"] + share * second_load["gm"],
        gx=pair["gds"] + _sink_part(values, "gds"), gcas=cascode["gds"], gy=0.0,
        gout=second["gds"] + second_load["gds"], cc=capacitors.cc * cap_scale, cx=cascode_node,
        cy=first_output, cout=output, cin_gd=pair["cgd"], cmiller=second["cgd"], csum=summing,
        cs=SAMPLING_CAP * cap_scale, cbottom=BOTTOM_PLATE_CAP * cap_scale,
        cload=LOAD_CAP * cap_scale, rflip=SWITCH_RESISTANCE[temp],
        rload=SWITCH_RESISTANCE[temp], gmp=pmos_cascode["gm"] * (1 + PMOS_CASCODE_BODY_FACTOR),
        gpc=pmos_cascode["gds"], gw=load["gds"], cw=pmos_source, cpin=pin,
        cc_split=capacitors.split)


def slew_times(devices, loop):
    """Slewing time of OUTPUT_SWING per side for the first and second stage."""
    first = loop.cc * OUTPUT_SWING / devices["tail"].drain_current
    second = (loop.cl + loop.cc) * OUTPUT_SWING / devices["second_stage_load"].drain_current
    return first, second


def supply_current(devices):
    """Current that the OTA draws from the supply: tail, cascode sinks and second stage."""
    sink = devices.get("cascode_sink")
    return (devices["tail"].drain_current + devices["second_stage_load"].drain_current * 2
            + (sink.drain_current * 2 if sink else 0.0))


def evaluate(devices, capacitors=Capacitors(), folder=TABLE_FOLDER):
    """Loop, settling, margins and gain at 27 C and 125 C, headroom at every table
    temperature, and the hold noise at NOISE_TEMP."""
    result = {}
    for temp in HEADROOM_TEMPS:
        ota, values = small_signal(devices, temp, folder)
        result[temp] = {"ota": ota, "values": values, "headroom": headroom(values)}
        if temp not in LOOP_TEMPS:
            continue

        # Predict the step and the margins from the full hold network
        loop = hold_loop(ota, capacitors)
        network = hold_network(values, temp, capacitors)
        phase_margin, gain_margin, crossover = network_margins(network)
        alpha, zeta, omega_n = network.standard_form()
        result[temp].update({"loop": loop, "network": network, "alpha": alpha, "zeta": zeta,
                             "omega_n": omega_n, "phase_margin": phase_margin,
                             "gain_margin": gain_margin, "crossover": crossover,
                             "settle": network.settling_time(), "overshoot": network.overshoot(),
                             "loop_settle": loop.settling_time()})
        if temp == NOISE_TEMP:
            result["noise"] = noise_estimate(network, values, temp)
    return result


def ota_power(devices):
    """Power at tt from the nominal supply, with everything besides the OTA."""
    return VDD_NOMINAL * (supply_current(devices) + OTHER_CURRENT)


def meets_targets(devices, result):
    """Whether an evaluated OTA meets every target that the search asks for."""
    warm, hot = result[27], result[125]
    loops = [result[temp] for temp in LOOP_TEMPS]
    slew = max(slew_times(devices, warm["loop"]))
    return (warm["ota"].gain_db >= MIN_GAIN_DB and hot["ota"].gain_db >= MIN_GAIN_HOT_DB
            and all(min(result[temp]["headroom"].values()) >= 0 for temp in HEADROOM_TEMPS)
            and all(loop["settle"] + slew <= TARGET_SETTLE for loop in loops)
            and all(loop["phase_margin"] >= MIN_PHASE_MARGIN for loop in loops)
            and all(loop["gain_margin"] >= MIN_GAIN_MARGIN for loop in loops)
            and result["noise"]["total"] <= NOISE_PLAN and ota_power(devices) <= MAX_POWER)
