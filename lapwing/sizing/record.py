"""Sizes and prediction files"""

import json
import math
from pathlib import Path

from lapwing.sizing.hold import evaluate, ota_power, push_share, slew_times, supply_current
from lapwing.sizing.ota import Capacitors, Device
from lapwing.sizing.targets import (
    BAND, COMPENSATION_CAP, COUNTS, FIRST_CMFB_CAP, KINDS, MIN_GAIN_MARGIN, NOISE_PLAN,
    OPTIONAL_KINDS, OUTPUT_CMFB_CAP, PREDICTED_STEP, TARGET_SETTLE, VDD_NOMINAL)

FOLDER = Path(__file__).resolve().parents[1]
OUTPUT_PATH = FOLDER / "ota_sizing.json"
AS_BUILT_PATH = FOLDER / "as_built.json"
PREDICTION_PATH = FOLDER / "ota_prediction.json"
GENERATED_BY = "python3 -m lapwing.sizing (generated file, edit the sizing code instead)"


def summary(devices, result, capacitors=Capacitors(), worst_peak=None):
    warm, hot = result[27], result[125]
    loop = warm["loop"]
    noise = result["noise"]
    supply = supply_current(devices)
    data = {
        "generated_by": GENERATED_BY,
        "units": ("W and L in um, currents in A, gm in S, capacitances in F, resistances in "
                  "Ohm, omega_n in rad/s, noise in uVrms at the differential output"),
        "devices": {
            kind: {"model": f"sky130_fd_pr__{device.model}", "w": device.w, "l": device.l,
                   "drain_current": device.drain_current, "count": COUNTS[kind],
                   "gm_id": round(float(warm["values"][kind]["gm_id"]), 2),
                   "vdsat": round(float(warm["values"][kind]["vdsat"]), 3)}
            for kind, device in devices.items()
        },
        "cc": float(capacitors.cc), "cc_split": float(capacitors.split),
        "cc_nmos_source": float(capacitors.nmos_side),
        "cc_pmos_source": float(capacitors.pmos_side), "load_cap": float(capacitors.load),
        "cmfb_output_cap": float(capacitors.output_cmfb),
        "cmfb_first_cap": float(capacitors.first_cmfb),
        "push_cap": float(capacitors.push), "push_gate_cap": float(capacitors.push_gate),
        "push_share": float(push_share(capacitors,
                                       warm["values"]["second_stage_load"]["cgg"])),
        "three_node_loop": ("the split Cc's two cascode sources lumped into one Ahuja node of "
                            "conductance gmc and capacitance c1"),
        "gm1": loop.gm1, "gmc": loop.gmc, "gm2": loop.gm2,
        "c1": loop.c1, "c2": loop.c2, "cl": loop.cl, "beta": loop.beta,
        "c_bottom": warm["network"].cbottom, "c_load_switched": warm["network"].cload,
        "switch_resistance": warm["network"].rflip,
        "alpha": warm["alpha"], "zeta": warm["zeta"], "omega_n": warm["omega_n"],
        "predicted_settle_ns": 1e9 * warm["settle"],
        "predicted_step": (f"{PREDICTED_STEP} V differential step in the hold network: the "
                           "outputs start shorted and the bottom plates, at the sampled input, "
                           "join them through the flip switches"),
        "three_node_loop_settle_ns": 1e9 * warm["loop_settle"],
        "settle_target_ns": 1e9 * TARGET_SETTLE,
        "gain_db": warm["ota"].gain_db,
        "gain_db_125c": hot["ota"].gain_db,
        "predicted_settle_ns_125c": 1e9 * hot["settle"],
        "margins_from": ("return ratio of the hold network at the OTA's output pin, as the loop "
                         "bench probes it"),
        "crossover_hz": warm["crossover"],
        "crossover_hz_125c": hot["crossover"],
        "phase_margin_deg": warm["phase_margin"],
        "gain_margin_db": warm["gain_margin"],
        "phase_margin_deg_125c": hot["phase_margin"],
        "gain_margin_db_125c": hot["gain_margin"],
        "gain_margin_goal_db": MIN_GAIN_MARGIN,
        "alpha_zeta_omega_n_125c": [hot["alpha"], hot["zeta"], hot["omega_n"]],
        "noise_uvrms_125c": 1e6 * float(noise["total"]),
        "noise_plan_uvrms": 1e6 * NOISE_PLAN,
        "noise_ota_uvrms_125c": 1e6 * math.sqrt(noise["ota"]),
        "noise_sampled_uvrms_125c": 1e6 * math.sqrt(noise["sampled"]),
        "noise_contributors_125c": {
            name: {"uvrms": round(1e6 * math.sqrt(power), 2),
                   "share_of_ota_pct": round(100 * power / noise["ota"], 1)}
            for name, power in sorted(noise["powers"].items(), key=lambda item: -item[1])
        },
        "headroom_v_1v62_m40c": {name: round(float(value), 3)
                                 for name, value in result[-40]["headroom"].items()},
        "headroom_v_1v62": {name: round(float(value), 3)
                            for name, value in warm["headroom"].items()},
        "headroom_v_1v62_125c": {name: round(float(value), 3)
                                 for name, value in hot["headroom"].items()},
        "slew_ns": 1e9 * max(slew_times(devices, loop)),
        "ota_current": supply,
        "ota_power_w_1v8": VDD_NOMINAL * supply,
        "power_w_1v8_with_the_rest": ota_power(devices),
    }
    if worst_peak is not None:
        data["worst_overshoot_of_band"] = worst_peak / BAND
    return data


def _read_capacitors(data):
    """Capacitors from a sizes record: Cc on each cascode's source or Cc and its split, the
    output load, each CMFB network's capacitors in hold, as sense and refresh or as their sum,
    and Cpush with the sink gate's other capacitance. A load capacitor, a split and the CMFB
    capacitors may be left out, and a record without Cpush has a class-A second stage."""
    others = {"load": float(data.get("load_cap", 0.0)), "push": 0.0, "push_gate": 0.0}
    if "push_cap" in data:
        others.update(push=float(data["push_cap"]), push_gate=float(data["push_gate_cap"]))
    for network, default in (("output", OUTPUT_CMFB_CAP), ("first", FIRST_CMFB_CAP)):
        prefix = f"cmfb_{network}"
        if f"{prefix}_sense_cap" in data:
            value = float(data[f"{prefix}_sense_cap"]) + float(data[f"{prefix}_refresh_cap"])
        else:
            value = float(data.get(f"{prefix}_cap", default))
        others[f"{network}_cmfb"] = value
    if "cc_nmos_source" in data:
        return Capacitors.from_sides(float(data["cc_nmos_source"]),
                                     float(data["cc_pmos_source"]), **others)
    split = float(data.get("cc_split", 0.0))
    if not 0.0 <= split <= 1.0:
        raise ValueError(f"cc_split {split} is not a share between 0 and 1")
    return Capacitors(cc=float(data.get("cc", COMPENSATION_CAP)), split=split, **others)


def read_devices(path):
    """Device sizes and capacitors from a JSON file laid out like ota_sizing.json or
    as_built.json; a cascode sink may be left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such sizes file")
    try:
        data = json.loads(path.read_text())
        devices = {}
        for kind in KINDS:
            if kind in OPTIONAL_KINDS and kind not in data["devices"]:
                continue
            entry = data["devices"][kind]
            devices[kind] = Device(entry["model"].removeprefix("sky130_fd_pr__"),
                                   float(entry["w"]), float(entry["l"]),
                                   float(entry["drain_current"]))
        capacitors = _read_capacitors(data)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a valid sizes file ({error})") from None
    return devices, capacitors


def predict_as_built(path):
    """Renew the settling, margin and noise prediction for as-built W, L, currents and
    capacitors."""
    devices, capacitors = read_devices(path)
    return summary(devices, evaluate(devices, capacitors), capacitors)
