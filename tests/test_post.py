"""Bench figure tests"""

import math
import re

import numpy as np
import pytest

from lapwing import post

VCM = 0.9
SINE = 1.09375e6


def record(differential, common=VCM, controls=(0.7, 0.8), drift=0.0, stop=3.1e-6, step=0.1e-9):
    """A bench record with a given differential output, output common mode and control drift."""
    t = np.arange(0.0, stop + step / 2, step)
    output = differential(t)
    return {
        "time": t,
        "v(outp)": common + output / 2,
        "v(outn)": common - output / 2,
        "v(vcm)": np.full_like(t, VCM),
        "v(xdut.ctl1)": controls[0] + drift * t / post.PERIOD,
        "v(xdut.ctl2)": controls[1] - drift * t / post.PERIOD,
    }


def flat(t):
    return np.zeros_like(t)


# Lead-in convergence

def test_leadin_accepts_converged_loops():
    print("checking a converged lead-in")
    assert post.check_leadin(record(flat, common=VCM + 5e-3, drift=0.05e-3)) == pytest.approx(5e-3)


@pytest.mark.parametrize("common", [VCM + 15e-3, VCM - 15e-3])
def test_leadin_rejects_common_mode_error(common):
    print(f"checking a lead-in that ends at {common:.3f} V")
    with pytest.raises(post.LeadInError, match="common mode"):
        post.check_leadin(record(flat, common=common))


@pytest.mark.parametrize("drift", [0.2e-3, -0.2e-3])
def test_leadin_rejects_moving_control_node(drift):
    print(f"checking a control node drifting {drift * 1e3:.1f} mV a period")
    with pytest.raises(post.LeadInError, match="moves"):
        post.check_leadin(record(flat, drift=drift))


def test_leadin_averages_out_the_supply_ripple():
    print("checking that a 1 MHz ripple on settled control nodes passes")
    data = record(flat)
    ripple = 5e-3 * np.sin(2 * np.pi * 1e6 * data["time"])
    for node in post.CONTROL_NODES:
        data[node] = data[node] + ripple
    post.check_leadin(data)


def sine_pattern(data, phase, start, drift):
    """The output CMFB's control node with a sine's locked pattern, the ripple, the start's transient
    and a drift after the start.

    The pattern is 2 mV peak to peak at twice the sine's frequency, the ripple 10 mV peak to
    peak at 1 MHz, and the start's transient loses a third of itself each period.
    """
    t = data["time"]
    pattern = 1e-3 * np.sin(2 * np.pi * 2 * SINE * t + phase)
    ripple = 5e-3 * np.sin(2 * np.pi * 1e6 * t)
    transient = start * (2 / 3) ** np.floor(t / post.PERIOD)
    ramp = drift * np.maximum(t - 3 * post.PERIOD, 0.0) / post.PERIOD
    data["v(xdut.ctl2)"] = data["v(xdut.ctl2)"] + pattern + ripple + transient + ramp
    return data


@pytest.mark.parametrize("start", [4e-3, -4e-3])
@pytest.mark.parametrize("phase", [0.0, 1.6, 3.1, 4.7])
def test_leadin_passes_a_pattern_locked_to_the_input(phase, start):
    print(f"checking a 2 mV pattern at phase {phase} with a {start * 1e3:.0f} mV start")
    post.check_leadin(sine_pattern(record(flat), phase, start, 0.0))


@pytest.mark.parametrize("drift", [0.15e-3, -0.15e-3])
@pytest.mark.parametrize("start", [4e-3, -4e-3])
@pytest.mark.parametrize("phase", [0.0, 1.6, 3.1, 4.7])
def test_leadin_rejects_drift_under_the_pattern(phase, start, drift):
    print(f"checking the same pattern with {drift * 1e3:.2f} mV a period of drift")
    with pytest.raises(post.LeadInError, match="moves"):
        post.check_leadin(sine_pattern(record(flat), phase, start, drift))


def test_leadin_reads_the_drift_between_ripple_averages():
    print("checking the slope read from a pure drift on one node")
    data = record(flat)
    data["v(xdut.ctl2)"] = data["v(xdut.ctl2)"] + 0.06e-3 * data["time"] / post.PERIOD
    post.check_leadin(data)
    data["v(xdut.ctl2)"] = data["v(xdut.ctl2)"] + 0.06e-3 * data["time"] / post.PERIOD
    with pytest.raises(post.LeadInError, match=r"v\(xdut.ctl2\) moves 0.120 mV"):
        post.check_leadin(data)


@pytest.mark.parametrize("node", list(post.CONTROL_NODES) + ["v(vcm)"])
def test_leadin_needs_every_node(node):
    print(f"checking that a record without {node} fails")
    data = record(flat)
    del data[node]
    with pytest.raises(ValueError, match=re.escape(node)):
        post.check_leadin(data)


@pytest.mark.parametrize("stop", [1.9e-6, 1.0e-6])
def test_leadin_needs_the_whole_leadin(stop):
    print(f"checking that a record ending at {stop * 1e6:.1f} us fails")
    with pytest.raises(ValueError, match="record ends"):
        post.check_leadin(record(flat, stop=stop))


def test_leadin_windows_must_fit():
    print("checking that a lead-in too short for both windows fails")
    with pytest.raises(ValueError, match="cannot hold"):
        post.check_leadin(record(flat), periods=19)


# Settling of the stretched hold

def exponential_step(tau, final=0.5):
    start = post.LEADIN_PERIODS * post.PERIOD + post.HOLD_START

    def waveform(t):
        elapsed = np.maximum(t - start, 0.0)
        return np.where(t < start, -final, final - 2 * final * np.exp(-elapsed / tau))
    return waveform


@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_settle_of_first_order_step(tau):
    print(f"checking a first-order step with tau {tau * 1e9:.0f} ns")
    figures = post.settle_figures(record(exponential_step(tau)))
    expected = tau * math.log(2 * 0.5 / (post.SETTLE_BAND * 0.5)) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.05)


def test_settle_cancels_periodic_ripple():
    print("checking that a ripple on the held output does not count as settling error")
    step = exponential_step(1e-9)
    figures = post.settle_figures(record(lambda t: step(t) + 1e-3 * np.sin(2 * np.pi * 1e6 * t)))
    assert figures["settle_ns"] == pytest.approx(1e-9 * math.log(4000) * 1e9, abs=0.3)


def test_settle_needs_a_stretched_record():
    print("checking that a record without the stretched hold fails")
    with pytest.raises(ValueError):
        post.settle_figures(record(exponential_step(1e-9), stop=2.2e-6))


# Phase margin

def two_pole_loop(gain, pole1, pole2, frequency):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    frequency = np.logspace(0, 11, 2_000_001)
    loop = two_pole_loop(gain, pole1, pole2, frequency)
    i = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[i])), frequency[i]


@pytest.mark.parametrize("pole2", [50e6, 200e6])
def test_phase_margin_of_two_pole_loop(pole2):
    print(f"checking a two-pole loop with its second pole at {pole2 / 1e6:.0f} MHz")
    frequency = np.logspace(3, 10, 141)
    loop = two_pole_loop(1e4, 10e3, pole2, frequency)
    margin, crossover = post.phase_margin(
        frequency, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))
    expected_margin, expected_crossover = exact_margin(1e4, 10e3, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_phase_margin_of_positive_feedback_is_negative():
    print("checking a loop with positive feedback at low frequency")
    frequency = np.logspace(3, 10, 141)
    loop = -two_pole_loop(1e4, 10e3, 100e6, frequency)
    margin, _ = post.phase_margin(frequency, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))
    expected, _ = exact_margin(1e4, 10e3, 100e6)
    assert margin == pytest.approx(expected - 180, abs=0.5)


@pytest.mark.parametrize("turns", [-1, 0, 1])
def test_phase_margin_ignores_whole_turns(turns):
    print(f"checking a phase record offset by {turns} turns")
    frequency = np.logspace(3, 10, 141)
    loop = two_pole_loop(1e4, 10e3, 100e6, frequency)
    phase = np.degrees(np.unwrap(np.angle(loop))) + 360 * turns
    margin, _ = post.phase_margin(frequency, np.abs(loop), phase)
    expected, _ = exact_margin(1e4, 10e3, 100e6)
    assert margin == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("gain", [0.5, 1e12])
def test_phase_margin_needs_a_crossover(gain):
    print(f"checking a loop of gain {gain:g} with no crossover in the sweep")
    frequency = np.logspace(3, 6, 61)
    loop = two_pole_loop(gain, 1e9, 1e10, frequency)
    with pytest.raises(ValueError, match="crossover"):
        post.phase_margin(frequency, np.abs(loop), np.degrees(np.angle(loop)))


def test_loop_reports_the_lower_common_mode_margin():
    print("checking that the lower of the two common-mode margins is reported, in both orders")
    frequency = np.logspace(3, 10, 141)
    weak = two_pole_loop(1e3, 10e3, 20e6, frequency)
    strong = two_pole_loop(1e3, 10e3, 500e6, frequency)
    weak_margin, _ = exact_margin(1e3, 10e3, 20e6)
    for first, second in ((weak, strong), (strong, weak)):
        data = {"frequency": frequency}
        for name, loop in (("dm", strong), ("cm1", first), ("cm2", second)):
            data[f"{name}_mag"] = np.abs(loop)
            data[f"{name}_phase"] = np.degrees(np.unwrap(np.angle(loop)))
        assert post.loop_figures(data)["pm_cm_deg"] == pytest.approx(weak_margin, abs=0.5)



def three_pole_loop(gain, poles, frequency):
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def test_gain_margin_of_three_equal_poles():
    print("checking the gain margin of a loop with three equal poles")
    frequency = np.logspace(3, 10, 2001)
    loop = three_pole_loop(4.0, (1e6, 1e6, 1e6), frequency)
    margin, reached = post.gain_margin(
        frequency, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))

    # Three equal poles lag 180 degrees at sqrt(3) times the pole, where the gain is 4/8
    assert reached
    assert margin == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_gain_margin_without_a_phase_crossing_is_a_lower_bound():
    print("checking that a two-pole loop reports the attenuation at the sweep's top")
    frequency = np.logspace(3, 9, 601)
    loop = two_pole_loop(1e3, 10e3, 1e6, frequency)
    margin, reached = post.gain_margin(
        frequency, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))
    assert not reached
    assert margin == pytest.approx(-20 * math.log10(np.abs(loop[-1])), rel=1e-9)


def test_loop_with_a_second_unstable_crossing_fails():
    print("checking that a loop crossing unity again past -180 degrees is an error")
    frequency = np.logspace(3, 10, 1401)
    # A resonance lifts the loop above unity again where its phase lags past 180 degrees
    s = 2j * np.pi * frequency
    resonance = 1 / (1 + 0.02 * s / (2 * np.pi * 300e6) + (s / (2 * np.pi * 300e6)) ** 2)
    loop = two_pole_loop(1e3, 10e3, 500e6, frequency) * resonance
    data = {"frequency": frequency}
    for name in ("dm", "cm1", "cm2"):
        data[f"{name}_mag"] = np.abs(loop)
        data[f"{name}_phase"] = np.degrees(np.unwrap(np.angle(loop)))
    assert len(post.unity_crossings(frequency, data["dm_mag"], data["dm_phase"])) > 1
    with pytest.raises(ValueError, match="unstable"):
        post.loop_figures(data)


def test_noise_contributors_are_shares_of_power(tmp_path):
    print("checking the contributor shares from an integrated noise print")
    log = tmp_path / "run.log"
    log.write_text(
        "onoise_total = 5.0e-04\n"
        "onoise_total.m.xdut.xota.xinp.msky130_fd_pr__nfet_01v8_lvt = 3.0e-04\n"
        "onoise_total.m.xdut.xota.xinp.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-04\n"
        "onoise_total.m.xdut.xota.xsinkp.msky130_fd_pr__nfet_01v8 = 4.0e-04\n")
    shares = dict(post.noise_contributors(log))
    assert shares["xdut.xota.xsinkp"] == pytest.approx(0.64)
    assert shares["xdut.xota.xinp"] == pytest.approx(0.36)


def test_noise_contributors_need_the_summary(tmp_path):
    print("checking that a log without the per-device summary fails")
    log = tmp_path / "run.log"
    log.write_text("onoise_total = 5.0e-04\n")
    with pytest.raises(ValueError, match="summary"):
        post.noise_contributors(log)

# Noise

def test_noise_adds_the_sampled_term():
    print("checking the noise sum at a feedback factor of 0.5 and 125 C")
    figures = post.noise_figures({"ota_noise_uvrms": 100.0, "beta": 0.5, "cs_pf": 1.0}, 125.0)
    sampled = 2 * 1.380649e-23 * 398.15 * 2e-12 / 1e-24
    assert figures["cp_pf"] == pytest.approx(1.0)
    assert figures["noise_uvrms"] == pytest.approx(math.sqrt(100e-6 ** 2 + sampled) * 1e6, rel=1e-6)


@pytest.mark.parametrize("beta", [0.0, 1.5])
def test_noise_rejects_a_bad_feedback_factor(beta):
    print(f"checking that a feedback factor of {beta} fails")
    with pytest.raises(ValueError):
        post.noise_figures({"ota_noise_uvrms": 100.0, "beta": beta, "cs_pf": 1.0}, 125.0)


# Deck logs

def test_log_figures_are_read(tmp_path):
    print("reading figures from a deck log")
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nbeta = 0.87\nota_noise_uvrms = 120.5\ncs_pf = 1.01\n")
    assert post.read_log_figures(log, ("beta", "cs_pf")) == {"beta": 0.87, "cs_pf": 1.01}


def test_log_without_a_figure_fails(tmp_path):
    print("checking that a log without its figure fails")
    log = tmp_path / "run.log"
    log.write_text("beta = 0.87\n")
    with pytest.raises(ValueError, match="cs_pf"):
        post.read_log_figures(log, ("beta", "cs_pf"))


def test_garbled_log_figure_fails(tmp_path):
    print("checking that a garbled figure fails")
    log = tmp_path / "run.log"
    log.write_text("beta = nearly one\ncs_pf = 1.0\n")
    with pytest.raises(ValueError, match="unreadable"):
        post.read_log_figures(log, ("beta", "cs_pf"))


# Device stress

def write_raw(path, names, columns, points=None):
    """Write an ngspice binary raw file of one real plot."""
    columns = np.asarray(columns, dtype=float)
    header = ["Title: stress case", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}",
              f"No. Points: {columns.shape[1] if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                     + columns.T.astype("<f8").tobytes())


def test_raw_file_is_read(tmp_path):
    print("reading a binary raw file of three vectors")
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)", "V(B)"], [[0, 1, 2], [0.5, 0.6, 0.7], [1, 2, 3]])
    data = post.read_raw(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"] == pytest.approx([0.5, 0.6, 0.7])
    assert data["v(b)"] == pytest.approx([1, 2, 3])


def test_truncated_raw_file_fails(tmp_path):
    print("checking that a raw file shorter than its header says fails")
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1, 2], [0.5, 0.6, 0.7]], points=4)
    with pytest.raises(ValueError, match="bytes"):
        post.read_raw(path)


def test_text_file_is_not_a_raw_file(tmp_path):
    print("checking that a text file fails as a raw file")
    path = tmp_path / "case.raw"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(ValueError, match="binary"):
        post.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    print("checking that a missing raw file fails")
    with pytest.raises(FileNotFoundError):
        post.read_raw(tmp_path / "none.raw")


STRESS_CELLS = """\
.subckt bootstrap_switch in out clk vdd vss
Xinv clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; recharges
+ ad=0.58 as=0.58
Xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
.ends bootstrap_switch
.subckt gate_booster clk vcm gate vdd vss
Xlift bottom gate vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends gate_booster
.subckt network a b g vss
Xreset a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xplain a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends network
.subckt top in out clk vdd vss
xswitch in mid clk vdd vss bootstrap_switch
xboost clk vss g vdd vss gate_booster
xnet mid out g vss network
.ends top
"""


def stress_deck(tmp_path):
    (tmp_path / "cells.spice").write_text(STRESS_CELLS)
    deck = tmp_path / "case.sp"
    deck.write_text("case deck\n.include cells.spice\nxdut in out clk vdd 0 top\n"
                    ".control\nxignored a b c\n.endc\n.end\n")
    return deck


def test_boosted_devices_are_found(tmp_path):
    print("finding the devices of the bootstrap cells and the switches they drive")
    cells, top = post.read_netlist(stress_deck(tmp_path))
    devices = {device[0]: device[1:] for device in post.boosted_devices(cells, top)}
    assert devices == {
        "xdut.xswitch.xinv": ("xdut.xswitch.clkb", "clk", "0", False),
        "xdut.xswitch.xcharge": ("vdd", "xdut.xswitch.gate", "xdut.xswitch.top", True),
        "xdut.xswitch.xswitch": ("xdut.mid", "xdut.xswitch.gate", "in", True),
        "xdut.xboost.xlift": ("xdut.xboost.bottom", "xdut.g", "0", True),
        "xdut.xnet.xreset": ("xdut.mid", "xdut.g", "out", True),
    }


def test_probes_save_every_terminal(tmp_path):
    print("listing the nodes that the stress needs")
    saved = " ".join(post.stress_probes(stress_deck(tmp_path)))
    for node in ("xdut.xswitch.gate", "xdut.xswitch.top", "xdut.mid", "xdut.g", "in", "vdd"):
        assert f"v({node})" in saved
    assert "v(0)" not in saved and "xnet.xplain" not in saved


def test_instance_with_a_wrong_node_count_fails(tmp_path):
    print("checking that an instance with a missing node fails")
    (tmp_path / "cells.spice").write_text(STRESS_CELLS)
    deck = tmp_path / "case.sp"
    deck.write_text("case deck\n.include cells.spice\nxdut in out clk vdd top\n.end\n")
    cells, top = post.read_netlist(deck)
    with pytest.raises(ValueError, match="ports"):
        post.boosted_devices(cells, top)


def test_unclosed_subcircuit_fails(tmp_path):
    print("checking that a .subckt without .ends fails")
    deck = tmp_path / "case.sp"
    deck.write_text("case deck\n.subckt cell a b\nx1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\n.end\n")
    with pytest.raises(ValueError, match="without .ends"):
        post.read_netlist(deck)


def stress_record(peaks):
    """A record where each device's gate pulses to a given height at a given time, on a 1.8 V rail."""
    t = np.linspace(0, 400e-9, 4001)
    data = {"time": t, "v(vdd)": np.full_like(t, 1.8), "v(s)": np.zeros_like(t)}
    devices = []
    for index, (height, when) in enumerate(peaks):
        data[f"v(g{index})"] = height * np.exp(-((t - when) / 1e-9) ** 2)
        devices.append((f"x{index}", "s", f"g{index}", "s", index == 0))
    return data, devices


@pytest.mark.parametrize("order", [1, -1])
def test_stress_takes_the_worst_device(order):
    print(f"checking the worst of two gate pulses, listed in order {order}")
    peaks = [(1.7, 150e-9), (1.9, 250e-9)][::order]
    data, devices = stress_record(peaks)
    figures, rows = post.stress_figures(data, devices)
    worst = rows["vgs"][0]
    assert figures["stress_vgs_max_v"] == pytest.approx(1.9, abs=1e-3)
    assert worst[1] == f"x{peaks.index((1.9, 250e-9))}"
    assert worst[2] == pytest.approx(250e-9, abs=0.2e-9)
    assert figures["stress_over_supply_mv"] == pytest.approx(100, abs=1)
    assert figures["stress_vds_max_v"] == 0
    boosted_height = peaks[0][0]
    assert figures["boosted_vgs_max_v"] == pytest.approx(boosted_height, abs=1e-3)
    assert figures["boosted_over_supply_mv"] == pytest.approx((boosted_height - 1.8) * 1e3, abs=1)


def test_stress_counts_magnitudes():
    print("checking that a gate driven below its source counts")
    data, devices = stress_record([(-2.0, 200e-9)])
    figures, _ = post.stress_figures(data, devices)
    assert figures["stress_vgs_max_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["stress_vgd_max_v"] == pytest.approx(2.0, abs=1e-3)


def test_stress_is_taken_against_the_supply_of_the_instant():
    print("checking that a pulse riding on a rippled supply is not counted as excess")
    data, devices = stress_record([(1.8, 200e-9)])
    data["v(vdd)"] = 1.8 * np.exp(-((data["time"] - 200e-9) / 1e-9) ** 2) + 0.01
    figures, _ = post.stress_figures(data, devices)
    assert figures["stress_over_supply_mv"] == pytest.approx(-10, abs=0.1)


def test_stress_window_leaves_out_the_start():
    print("checking that a pulse before the window is left out")
    data, devices = stress_record([(2.5, 50e-9), (1.0, 300e-9)])
    figures, _ = post.stress_figures(data, devices, start=100e-9)
    assert figures["stress_vgs_max_v"] == pytest.approx(1.0, abs=1e-3)


def test_stress_needs_every_node():
    print("checking that a device whose node was not saved fails")
    data, devices = stress_record([(1.0, 200e-9)])
    del data["v(g0)"]
    with pytest.raises(KeyError, match="g0"):
        post.stress_figures(data, devices)


# Start of the hold

def kick_record(dm, cm, at):
    """A settle record whose outputs leave balance by dm and the common mode by cm at one time."""
    def differential(t):
        return np.where(np.abs(t - at) < 0.2e-9, dm, 0.0)
    data = record(differential)
    shift = np.where(np.abs(data["time"] - at) < 0.2e-9, cm, 0.0)
    data["v(outp)"] = data["v(outp)"] + shift
    data["v(outn)"] = data["v(outn)"] + shift
    return data


def test_hold_kick_is_measured():
    start = post.LEADIN_PERIODS * post.PERIOD
    print("checking a 20 mV differential and 120 mV common-mode kick before the hold")
    figures = post.hold_kick_figures(kick_record(20e-3, -120e-3, start + 49e-9))
    assert figures["hold_kick_dm_mv"] == pytest.approx(20, abs=0.01)
    assert figures["hold_kick_cm_mv"] == pytest.approx(120, abs=0.01)


def test_hold_kick_outside_the_window_is_left_out():
    start = post.LEADIN_PERIODS * post.PERIOD
    print("checking that a differential kick after phi2 rises is left out")
    figures = post.hold_kick_figures(kick_record(20e-3, 0.0, start + 52e-9))
    assert figures["hold_kick_dm_mv"] == pytest.approx(0, abs=1e-6)


def test_settle_ramp_compares_with_the_sampling_edge():
    print("checking the held value against the input at phi1e falling, not at phi1 falling")
    edge = post.LEADIN_PERIODS * post.PERIOD + post.SAMPLE_EDGE
    data = record(exponential_step(1e-9, final=0.12))
    data["v(inp_source)"] = 0.9 + (0.12 + 7.1e6 * (data["time"] - edge)) / 2
    data["v(inn_source)"] = 0.9 - (0.12 + 7.1e6 * (data["time"] - edge)) / 2
    figures = post.settle_ramp_figures(data)
    assert figures["sample_error_mv"] == pytest.approx(0, abs=0.01)
    data["v(inp_source)"] = data["v(inp_source)"] - 7.1e6 * 1e-9 / 2
    data["v(inn_source)"] = data["v(inn_source)"] + 7.1e6 * 1e-9 / 2
    assert post.settle_ramp_figures(data)["sample_error_mv"] == pytest.approx(7.1, abs=0.01)


# Long hold

def long_hold_record(droop_per_us, track_low=True, stop=8.4e-6):
    start = post.LEADIN_PERIODS * post.PERIOD + post.HOLD_START
    edge = post.LEADIN_PERIODS * post.PERIOD + post.SAMPLE_EDGE

    def differential(t):
        return 0.3 + droop_per_us * np.maximum(t - start, 0.0) * 1e6
    data = record(differential, stop=stop)
    t = data["time"]
    data["v(inp_source)"] = 0.9 + (0.3 + 0.2 * np.sin(2e6 * np.pi * (t - edge))) / 2
    data["v(inn_source)"] = 0.9 - (0.3 + 0.2 * np.sin(2e6 * np.pi * (t - edge))) / 2
    low = (t > start) & (t < start + 6.3e-6)
    data["v(track_en)"] = np.where(low & track_low, 0.0, 1.8)
    return data


@pytest.mark.parametrize("droop", [-0.2e-3, 0.4e-3])
def test_long_hold_droop(droop):
    print(f"checking a held value that droops {droop * 1e3:.1f} mV/us")
    figures = post.long_hold_figures(long_hold_record(droop))
    span = 63 * post.PERIOD * 1e6
    assert figures["droop_rate_mv_per_us"] == pytest.approx(abs(droop) * 1e3, rel=1e-3)
    assert figures["droop_mv"] == pytest.approx(abs(droop) * span * 1e3, rel=1e-3)
    assert figures["sample_error_mv"] == pytest.approx(abs(droop) * 47e-9 * 1e6 * 1e3, abs=1e-3)
    assert figures["hold_cm_error_mv"] == pytest.approx(0, abs=1e-9)


def test_long_hold_needs_track_en_low():
    print("checking that a run whose track_en never fell fails")
    with pytest.raises(ValueError, match="track_en"):
        post.long_hold_figures(long_hold_record(0.0, track_low=False))


def test_long_hold_needs_the_whole_hold():
    print("checking that a record shorter than the long hold fails")
    with pytest.raises(ValueError):
        post.long_hold_figures(long_hold_record(0.0, stop=6e-6))


def test_output_control_is_the_mean_of_the_sink_gates():
    print("checking the output loop's control node")
    data = {"time": np.arange(3.0), "v(xdut.ctl2p)": np.array([0.80, 0.90, 1.00]),
            "v(xdut.ctl2n)": np.array([0.90, 0.86, 0.70])}
    combined = post.with_output_control(data)
    assert np.allclose(combined["v(xdut.ctl2)"], [0.85, 0.88, 0.85])
    assert "v(xdut.ctl2)" not in data
    single = {"time": np.arange(3.0), "v(xdut.ctl2p)": np.ones(3)}
    assert "v(xdut.ctl2)" not in post.with_output_control(single)


@pytest.mark.parametrize("level", [3e-3, -3e-3])
def test_common_residue_reads_the_common_mode_20_ns_into_the_hold(level):
    print(f"checking a common mode {level * 1e3:.0f} mV off its final level at 20 ns")
    start = post.LEADIN_PERIODS * post.PERIOD + post.HOLD_START
    data = record(flat)
    t = data["time"]
    offset = np.where(t < start + 30e-9, level * np.exp(-(t - start) / 10e-9) * (t >= start), 0.0)
    data["v(outp)"] = data["v(outp)"] + offset
    data["v(outn)"] = data["v(outn)"] + offset
    expected = abs(level) * math.exp(-2.0) * 1e3
    assert post.common_residue(data, start) == pytest.approx(expected, rel=1e-3)


def test_common_residue_needs_the_final_level():
    print("checking that a record without the final level fails")
    data = record(flat, stop=2.5e-6)
    with pytest.raises(ValueError, match="final level"):
        post.common_residue(data, post.LEADIN_PERIODS * post.PERIOD + post.HOLD_START)


def startup_record(ready, stop=6e-6, step=1e-9):
    """A start-up record whose output is at its held value from a given time on."""
    t = np.arange(0.0, stop + step / 2, step)
    held = np.where(t >= ready, 0.25, 0.0)
    common = np.where(t >= ready, VCM, 0.3)
    return {"time": t, "v(ramp)": np.minimum(t / 1e-6, 1.0) * 1.8,
            "v(outp)": common + held / 2, "v(outn)": common - held / 2,
            "v(vcm)": np.full_like(t, VCM)}


@pytest.mark.parametrize("ready", [1.5e-6, 3.2e-6])
def test_startup_reads_the_first_ready_period(ready):
    print(f"checking a start-up whose output is ready at {ready * 1e6:.1f} us")
    figures = post.startup_figures(startup_record(ready), vdd=1.8)
    first = post.held_times(0, 60)
    expected = first[first >= ready][0] - 0.9e-6
    assert figures["startup_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_startup_bounds_an_output_that_never_starts():
    print("checking that an output that never starts reads the record's length as a lower bound")
    figures = post.startup_figures(startup_record(7e-6), vdd=1.8)
    assert figures["startup_us"] == pytest.approx(6.0 - 0.9, abs=2e-3)
    assert figures["startup_us"] > 5


def test_startup_needs_the_ramp_to_reach_its_target():
    print("checking that a ramp that never reaches 1.62 V fails")
    data = startup_record(1.5e-6)
    data["v(ramp)"] = data["v(ramp)"] * 0.5
    with pytest.raises(ValueError, match="never reaches"):
        post.startup_figures(data, vdd=1.8)
