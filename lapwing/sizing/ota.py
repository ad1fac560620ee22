"""Small-signal OTA from device sizes"""

from dataclasses import dataclass

import numpy as np

from lapwing.gmid import TABLE_FOLDER, Table
from lapwing.sizing.noise import noise_factor
from lapwing.sizing.targets import (
    COMPENSATION_CAP, FIRST_CMFB_CAP, HEADROOM, INPUT_COMMON_MODE, OUTPUT_CMFB_CAP,
    OUTPUT_COMMON_MODE, OUTPUT_SWING, PUSH_CAP, PUSH_GATE_CAP, VDD_LOW)


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    drain_current: float


@dataclass(frozen=True)
class OtaSmallSignal:
    gm1: float
    gmc: float
    gm2: float
    input_cap: float
    cascode_node_cap: float
    first_output_cap: float
    output_cap: float
    gain_db: float
    gmp: float = 0.0
    pmos_source_cap: float = 0.0
    sink_gm: float = 0.0
    sink_gate_cap: float = 0.0


@dataclass(frozen=True)
class Capacitors:
    """Capacitors of one side: Cc in all, the share of it on the PMOS cascode's source (the
    rest on the NMOS cascode's), the load on the OTA's output, the CMFB capacitors that hold
    puts on the output and on the first-stage output, and the push-pull coupling: Cpush from
    the first-stage output to the sink's gate and the gate's other capacitance in hold, besides
    the sink itself. A Cpush of zero is a class-A second stage. Fields may be arrays."""

    cc: float = COMPENSATION_CAP
    split: float = 0.0
    load: float = 0.0
    output_cmfb: float = OUTPUT_CMFB_CAP
    first_cmfb: float = FIRST_CMFB_CAP
    push: float = PUSH_CAP
    push_gate: float = PUSH_GATE_CAP

    @property
    def nmos_side(self):
        return (1.0 - self.split) * self.cc

    @property
    def pmos_side(self):
        return self.split * self.cc

    @classmethod
    def from_sides(cls, nmos_side, pmos_side, **others):
        """Capacitors from Cc on each cascode's source."""
        total = nmos_side + pmos_side
        return cls(cc=total, split=pmos_side / total if total else 0.0, **others)


LOOKUP_COLUMNS = ("gm_id", "id_per_um", "gm_gds", "cgg_per_um", "cgd_per_um", "cdb_per_um",
                  "vgs", "vdsat")


def _electrical(columns, current):
    """Absolute gm, gds, capacitances and voltages from per-micron table columns."""
    width = current / columns["id_per_um"]
    gm = columns["gm_id"] * current
    return {"gm": gm, "gds": gm / columns["gm_gds"], "w": width,
            "cgg": columns["cgg_per_um"] * width, "cgd": columns["cgd_per_um"] * width,
            "cdb": columns["cdb_per_um"] * width, "vgs": columns["vgs"],
            "vdsat": columns["vdsat"], "gm_id": columns["gm_id"], "current": current}


def device_values(device, temp, folder=TABLE_FOLDER):
    """Look up one device at its current density."""
    table = Table(device.model, device.l, temp, folder)
    density = device.drain_current / device.w
    columns = {name: table.at_current_density(name, density) for name in LOOKUP_COLUMNS}
    values = _electrical(columns, device.drain_current)
    values["gamma"] = float(noise_factor(device.model, device.l, values["gm_id"]))
    return values


def _sink_part(values, name):
    """A column of the cascode sink, or zero where there is none."""
    sink = values.get("cascode_sink")
    return 0.0 if sink is None else sink[name]


def node_capacitances(values):
    """Input, cascode node (C1), first-stage output (C2), output and PMOS cascode source
    capacitances of the OTA."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, second = values["pmos_cascode"], values["second_stage"]
    second_load, load = values["second_stage_load"], values["pmos_load"]

    # Count the input pair's gate-drain capacitance twice for the Miller effect to X
    input_cap = pair["cgg"] + pair["cgd"]

    # Take the cascode source junction equal to its drain junction
    cascode_node = (pair["cdb"] + pair["cgd"] + cascode["cgg"] - cascode["cgd"] + cascode["cdb"]
                    + _sink_part(values, "cdb") + _sink_part(values, "cgd"))
    first_output = (cascode["cdb"] + cascode["cgd"] + pmos_cascode["cdb"] + pmos_cascode["cgd"]
                    + second["cgg"])
    output = second["cdb"] + second["cgd"] + second_load["cdb"] + second_load["cgd"]
    pmos_source = (load["cdb"] + load["cgd"] + pmos_cascode["cgg"] - pmos_cascode["cgd"]
                   + pmos_cascode["cdb"])
    return input_cap, cascode_node, first_output, output, pmos_source


def gain_db(values):
    """DC gain of the telescopic first stage times the common-source second stage."""
    pair, cascode = values["input_pair"], values["nmos_cascode"]
    pmos_cascode, load = values["pmos_cascode"], values["pmos_load"]
    second, second_load = values["second_stage"], values["second_stage_load"]
    down = (pair["gds"] + _sink_part(values, "gds")) * cascode["gds"] / cascode["gm"]
    up = load["gds"] * pmos_cascode["gds"] / pmos_cascode["gm"]
    gain = pair["gm"] / (down + up) * second["gm"] / (second["gds"] + second_load["gds"])
    return 20 * np.log10(gain)


def headroom(values, vdd=VDD_LOW):
    """Spare voltage of each stack at the low supply, beyond every vdsat plus HEADROOM.

    The first-stage output sits at vdd - VSG of the second stage and the input pair's
    source at the input common mode less its VGS (body effect not included). A cascode sink
    needs its vdsat below the cascode's source.
    """
    first_output = vdd - values["second_stage"]["vgs"]
    pair_source = INPUT_COMMON_MODE - values["input_pair"]["vgs"]
    margins = {
        "pmos_stack": values["second_stage"]["vgs"] - values["pmos_load"]["vdsat"]
        - values["pmos_cascode"]["vdsat"] - 2 * HEADROOM,
        "nmos_stack": first_output - pair_source - values["input_pair"]["vdsat"]
        - values["nmos_cascode"]["vdsat"] - 2 * HEADROOM,
        "tail": pair_source - values["tail"]["vdsat"] - HEADROOM,
        "output_high": vdd - OUTPUT_COMMON_MODE - OUTPUT_SWING
        - values["second_stage"]["vdsat"] - HEADROOM,
        "output_low": OUTPUT_COMMON_MODE - OUTPUT_SWING
        - values["second_stage_load"]["vdsat"] - HEADROOM,
    }
    if "cascode_sink" in values:
        sink = values["cascode_sink"]
        margin = (first_output - values["nmos_cascode"]["vdsat"] - sink["vdsat"]
                  - 2 * HEADROOM)
        margins["cascode_sink"] = np.where(np.asarray(sink["current"]) > 0, margin, np.inf)
        if np.ndim(margin) == 0:
            margins["cascode_sink"] = float(margins["cascode_sink"])
    return margins


def small_signal(devices, temp, folder=TABLE_FOLDER):
    """Small-signal OTA half circuit from device sizes and currents."""
    values = {kind: device_values(device, temp, folder) for kind, device in devices.items()}
    return _ota(values, float(gain_db(values))), values


def ahuja_node(gmc, cx, gmp, cw, split):
    """Conductance and capacitance of one Ahuja node that stands for a split Cc.

    The two cascodes carry the currents of their shares of Cc to the first-stage output in
    parallel. Matching that current to the first two orders in s gives a series sum of the
    cascodes' conductances, each weighted by its share squared, and a capacitance with the
    share-weighted time constants of the two sources. With no split it is the NMOS cascode's.
    """
    nmos_share, pmos_share = 1.0 - split, split
    with np.errstate(divide="ignore", invalid="ignore"):
        pmos_resistance = np.where(pmos_share != 0, pmos_share ** 2 / gmp, 0.0)
        pmos_time = np.where(pmos_share != 0, pmos_share * cw / gmp, 0.0)
    conductance = 1.0 / (nmos_share ** 2 / gmc + pmos_resistance)
    capacitance = conductance * (nmos_share * cx / gmc + pmos_time)
    if np.ndim(conductance) == 0:
        return float(conductance), float(capacitance)
    return conductance, capacitance


def _ota(values, gain=None):
    """Vectorised small-signal OTA half circuit from combined values."""
    input_cap, cascode_node, first_output, output, pmos_source = node_capacitances(values)
    sink = values["second_stage_load"]
    return OtaSmallSignal(values["input_pair"]["gm"], values["nmos_cascode"]["gm"],
                          values["second_stage"]["gm"], input_cap, cascode_node, first_output,
                          output, gain_db(values) if gain is None else gain,
                          values["pmos_cascode"]["gm"], pmos_source, sink["gm"], sink["cgg"])
