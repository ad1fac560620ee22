"""Sizes and prediction file tests"""

import json
import shutil
from pathlib import Path

import pytest

from lapwing import gmid
from lapwing.sizing import hold
from lapwing.sizing.hold import evaluate, meets_targets
from lapwing.sizing.record import (AS_BUILT_PATH, OUTPUT_PATH, PREDICTION_PATH, predict_as_built,
                                   read_devices)
from lapwing.sizing.search import COMPENSATION_SPLITS
from lapwing.sizing.targets import (FIRST_CMFB_CAP, KINDS, LOOP_TEMPS, MAX_POWER, MIN_GAIN_DB,
                                    MIN_GAIN_HOT_DB, MIN_GAIN_MARGIN, MIN_PHASE_MARGIN, NOISE_PLAN,
                                    OPTIONAL_KINDS, OUTPUT_CMFB_CAP, OVERSHOOT_SHARE, PUSH_CAP,
                                    PUSH_GATE_CAP, TARGET_SETTLE)

CASES = Path(__file__).parent / "cases"


# Tables and sizes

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


def _copies(cell, top="lapwing_th"):
    """How many times the top level instances a cell."""
    lines = (CELLS / f"{top}.spice").read_text().splitlines()
    return sum(1 for line in lines
               if line.lower().startswith("x") and line.split(";")[0].split()[-1] == cell)


def test_as_built_file_matches_the_netlists():
    record = json.loads(AS_BUILT_PATH.read_text())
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
    # Compare relatively, since the default absolute tolerance of 1e-12 passes any capacitor here
    for name, instance in (("cc_nmos_source", "xccp"), ("cc_pmos_source", "xccyp"),
                           ("load_cap", "xloadcapp")):
        assert record[name] == pytest.approx(_mim(core[instance]), rel=1e-6, abs=0)

    # Each sensed node carries one sense and one refresh capacitor from every network on it
    assert _copies("cmfb_out") == 2 and _copies("cmfb") == 1
    for network, cell in (("output", "cmfb_out"), ("first", "cmfb")):
        instances = _instances(cell)
        for part, name in (("sense", "xsensep"), ("refresh", "xrefreshp")):
            assert record[f"cmfb_{network}_{part}_cap"] == pytest.approx(
                _copies(cell) * _mim(instances[name]), rel=1e-6, abs=0)

    # Cpush joins the side's first-stage output to the sink's gate, which also carries its output
    # network's two sense capacitors and, in hold, its two refresh capacitors
    network = _instances("cmfb_out")
    assert network["xpush"]["nodes"] == ["drive", "ctl"]
    assert network["xsensep"]["nodes"] == ["ctl", "inp"]
    assert network["xsensen"]["nodes"] == ["ctl", "inn"]
    assert record["push_cap"] == pytest.approx(_mim(network["xpush"]), rel=1e-6, abs=0)
    gate = sum(_mim(network[name]) for name in ("xsensep", "xsensen", "xrefreshp", "xrefreshn"))
    assert record["push_gate_cap"] == pytest.approx(gate, rel=1e-6, abs=0)


def test_as_built_currents_add_up():
    devices = json.loads(AS_BUILT_PATH.read_text())["devices"]
    pair = devices["input_pair"]["drain_current"]
    assert devices["tail"]["drain_current"] == pytest.approx(2 * pair, rel=1e-3)
    for kind in ("nmos_cascode", "pmos_cascode", "pmos_load"):
        assert devices[kind]["drain_current"] == pytest.approx(pair)
    assert (devices["second_stage"]["drain_current"]
            == devices["second_stage_load"]["drain_current"])


def test_as_built_capacitors_are_read_per_side():
    _, capacitors = read_devices(AS_BUILT_PATH)
    record = json.loads(AS_BUILT_PATH.read_text())
    assert capacitors.split == pytest.approx(0.5)
    assert capacitors.cc == pytest.approx(record["cc_nmos_source"] + record["cc_pmos_source"])
    assert capacitors.output_cmfb == pytest.approx(
        record["cmfb_output_sense_cap"] + record["cmfb_output_refresh_cap"])
    assert capacitors.first_cmfb == pytest.approx(
        record["cmfb_first_sense_cap"] + record["cmfb_first_refresh_cap"])


def test_sizing_cmfb_capacitors_are_the_built_ones():
    _, capacitors = read_devices(AS_BUILT_PATH)
    assert OUTPUT_CMFB_CAP == pytest.approx(capacitors.output_cmfb, rel=0.02)
    assert FIRST_CMFB_CAP == pytest.approx(capacitors.first_cmfb, rel=0.02)
    assert PUSH_CAP == pytest.approx(capacitors.push, rel=0.02)
    assert PUSH_GATE_CAP == pytest.approx(capacitors.push_gate, rel=0.02)


def test_as_built_prediction_without_cpush_is_the_class_a_one(tmp_path):
    print("checking that the as-built prediction with Cpush at zero is the class-A one")
    record = json.loads(AS_BUILT_PATH.read_text())
    zero = tmp_path / "zero.json"
    zero.write_text(json.dumps({**record, "push_cap": 0.0}))
    absent = tmp_path / "absent.json"
    absent.write_text(json.dumps({name: value for name, value in record.items()
                                  if not name.startswith("push_")}))
    assert read_devices(absent)[1].push == 0.0
    class_a, without = predict_as_built(zero), predict_as_built(absent)
    for name in ("predicted_settle_ns", "gm2", "c2", "phase_margin_deg", "gain_margin_db",
                 "noise_uvrms_125c"):
        assert class_a[name] == without[name]
    assert class_a["push_share"] == 0.0

    # The committed prediction couples the sink through the built Cpush
    built = predict_as_built(AS_BUILT_PATH)
    assert 0.1 < built["push_share"] < 0.2
    assert built["gm2"] > 1.1 * class_a["gm2"]


def test_committed_prediction_comes_from_the_as_built_core():
    record = json.loads(PREDICTION_PATH.read_text())
    assert "--as-built" in record["generated_by"]
    renewed = predict_as_built(AS_BUILT_PATH)
    for name in ("predicted_settle_ns", "phase_margin_deg", "gain_margin_db",
                 "noise_uvrms_125c", "cc_split"):
        assert renewed[name] == pytest.approx(record[name], rel=1e-6)

def _sizes_file(tmp_path, **changes):
    record = json.loads(OUTPUT_PATH.read_text())
    for kind, fields in changes.items():
        record["devices"][kind].update(fields)
    path = tmp_path / "as_built.json"
    path.write_text(json.dumps(record))
    return path


def test_committed_sizing_is_generated_and_meets_its_targets():
    record = json.loads(OUTPUT_PATH.read_text())
    assert "lapwing.sizing" in record["generated_by"]
    assert TARGET_SETTLE == pytest.approx(25e-9 / 1.2)
    assert 0 < record["predicted_settle_ns"] + record["slew_ns"] <= TARGET_SETTLE * 1e9
    assert record["predicted_settle_ns_125c"] + record["slew_ns"] <= TARGET_SETTLE * 1e9
    assert record["gain_db"] >= MIN_GAIN_DB
    assert record["gain_db_125c"] >= MIN_GAIN_HOT_DB
    assert record["worst_overshoot_of_band"] <= OVERSHOOT_SHARE
    assert record["phase_margin_deg"] >= MIN_PHASE_MARGIN
    assert record["phase_margin_deg_125c"] >= MIN_PHASE_MARGIN
    assert record["gain_margin_db"] >= MIN_GAIN_MARGIN == 10
    assert record["gain_margin_db_125c"] >= MIN_GAIN_MARGIN
    assert record["noise_uvrms_125c"] <= NOISE_PLAN * 1e6 == pytest.approx(180)
    assert record["power_w_1v8_with_the_rest"] <= MAX_POWER
    for name in ("headroom_v_1v62_m40c", "headroom_v_1v62", "headroom_v_1v62_125c"):
        assert min(record[name].values()) >= 0
    assert set(record["devices"]) <= set(KINDS)
    assert set(KINDS) - set(record["devices"]) <= set(OPTIONAL_KINDS)
    assert record["cc_split"] in COMPENSATION_SPLITS
    assert record["cc_nmos_source"] + record["cc_pmos_source"] == pytest.approx(record["cc"])


def test_set_over_the_noise_plan_or_under_the_gain_margin_is_rejected(monkeypatch):
    devices, capacitors = read_devices(OUTPUT_PATH)
    result = evaluate(devices, capacitors)
    assert meets_targets(devices, result)
    with monkeypatch.context() as patch:
        patch.setattr(hold, "NOISE_PLAN", 0.99 * float(result["noise"]["total"]))
        assert not meets_targets(devices, result)
    gain_margin = min(result[temp]["gain_margin"] for temp in LOOP_TEMPS)
    monkeypatch.setattr(hold, "MIN_GAIN_MARGIN", gain_margin + 0.1)
    assert not meets_targets(devices, result)


def test_committed_cascode_carries_the_pair_and_the_sink():
    devices = json.loads(OUTPUT_PATH.read_text())["devices"]
    sink = devices.get("cascode_sink", {"drain_current": 0.0})["drain_current"]
    for kind in ("nmos_cascode", "pmos_cascode", "pmos_load"):
        assert devices[kind]["drain_current"] == pytest.approx(
            devices["input_pair"]["drain_current"] + sink)
    assert devices["tail"]["drain_current"] == pytest.approx(
        2 * devices["input_pair"]["drain_current"])


def test_sizes_file_may_leave_out_the_sink_and_the_load_capacitor(tmp_path):
    record = json.loads(OUTPUT_PATH.read_text())
    record["devices"].pop("cascode_sink", None)
    record.pop("load_cap")
    path = tmp_path / "plain.json"
    path.write_text(json.dumps(record))
    devices, capacitors = read_devices(path)
    assert "cascode_sink" not in devices
    assert capacitors.load == 0.0
    record["devices"].pop("input_pair")
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="plain.json"):
        read_devices(path)


def test_as_built_prediction_reproduces_the_committed_one(tmp_path):
    record = json.loads(OUTPUT_PATH.read_text())
    renewed = predict_as_built(_sizes_file(tmp_path))
    assert renewed["predicted_settle_ns"] == pytest.approx(record["predicted_settle_ns"],
                                                           rel=1e-6)


def test_as_built_prediction_follows_the_current(tmp_path):
    record = json.loads(OUTPUT_PATH.read_text())
    pair = record["devices"]["input_pair"]
    weaker = predict_as_built(_sizes_file(
        tmp_path, input_pair={"drain_current": 0.8 * pair["drain_current"]}))
    assert weaker["gm1"] < record["gm1"]


def test_missing_table_fails_with_its_name(tmp_path):
    path = _sizes_file(tmp_path, input_pair={"l": 0.7})
    with pytest.raises(FileNotFoundError, match="nfet_01v8_lvt_l0.70_t27.csv"):
        predict_as_built(path)


def test_garbled_table_fails_with_its_name(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(gmid.TABLE_FOLDER, folder)
    name = gmid.table_path("nfet_01v8_lvt", 0.35, 27).name
    shutil.copy(CASES / "gmid_text.csv", folder / name)
    devices, capacitors = read_devices(_sizes_file(tmp_path, input_pair={"l": 0.35}))
    with pytest.raises(ValueError, match=name):
        evaluate(devices, capacitors, folder)


def test_missing_or_garbled_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_devices(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"devices": {"input_pair": {"model": "nfet_01v8_lvt"}}}')
    with pytest.raises(ValueError, match="broken.json"):
        read_devices(broken)
