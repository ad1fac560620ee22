"""OTA core layout script tests"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ota_core_layout", ROOT / "layout" / "ota_core.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

PORTS = "inp inn outp outn o1p o1n ctl1 ctl2p ctl2n vtail vcasn vcasp vdd vss".split()
PROBED = "xp xn yp yn tail".split()


@pytest.fixture(scope="module")
def cell():
    return layout.Core().draw()


def shapes(cell, layer):
    number, kind = layout.LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, kind)]


def edited_netlist(tmp_path, monkeypatch, old, new):
    text = layout.NETLIST.read_text()
    assert old in text
    path = tmp_path / "ota_core.spice"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(layout, "NETLIST", path)


def test_sizes_match_the_netlist():
    layout.check_sizes()


def test_a_changed_width_fails(tmp_path, monkeypatch):
    edited_netlist(tmp_path, monkeypatch, "xcasnn o1n vcasn xn vss sky130_fd_pr__nfet_01v8_lvt w=216",
                   "xcasnn o1n vcasn xn vss sky130_fd_pr__nfet_01v8_lvt w=220")
    with pytest.raises(SystemExit):
        layout.check_sizes()


def test_a_changed_capacitor_fails(tmp_path, monkeypatch):
    edited_netlist(tmp_path, monkeypatch, "xccyn yn outn sky130_fd_pr__cap_mim_m3_1 w=40.7 l=40.7",
                   "xccyn yn outn sky130_fd_pr__cap_mim_m3_1 w=40.7 l=20")
    with pytest.raises(SystemExit):
        layout.check_sizes()


def test_an_undrawn_device_fails(tmp_path, monkeypatch):
    edited_netlist(tmp_path, monkeypatch, "* output loads", "xextra outp ctl2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(SystemExit):
        layout.check_sizes()


def test_every_port_and_probed_net_is_labelled_on_its_metal(cell):
    texts = {number: metal for metal, (number, _) in layout.TEXTS.items()}
    found = {}
    for label in cell.labels:
        metal = texts[label.layer]
        inside = any(polygon.contain(label.origin) for polygon in shapes(cell, metal))
        assert inside, f"{label.text} is not on a {metal} shape"
        found[label.text] = metal
    assert set(PORTS + PROBED) <= set(found)
    assert "li" not in found.values()


def test_each_sink_gate_is_labelled_in_its_own_half(cell):
    origins = {label.text: label.origin for label in cell.labels if label.text in ("ctl2p", "ctl2n")}
    assert origins["ctl2p"][0] < 0 < origins["ctl2n"][0]
    for polygon in shapes(cell, "m1"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert not (x0 < 0 < x1 and y0 <= origins["ctl2p"][1] <= y1), "a met1 strap joins the sink gates"


def test_every_supply_rail_is_a_labelled_pin():
    core = layout.Core()
    cell = core.draw()
    rails = [p for p in shapes(cell, "m3") if np.allclose(np.array(p.bounding_box())[:, 0], (core.x0, core.x1))]
    assert len(rails) == 4
    number, _ = layout.TEXTS["m3"]
    for rail in rails:
        names = {label.text for label in cell.labels if label.layer == number and rail.contain(label.origin)}
        assert names in ({"vss"}, {"vdd"})


def test_capacitors_have_the_sizes_of_the_table(cell):
    sides = sorted(round(float(np.ptp(p.points[:, 0])), 3) for p in shapes(cell, "capm"))
    assert sides == [40.7] * 4 + [44.5] * 2


def test_devices_and_capacitors_mirror_about_the_axis(cell):
    for layer in ("diff", "poly", "tap", "capm", "nwell"):
        boxes = {tuple(np.round(p.bounding_box(), 3).ravel()) for p in shapes(cell, layer)}
        mirrored = {(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes}
        assert boxes == mirrored, layer


def test_fingers_add_up_to_each_device(cell):
    gates = [p for p in shapes(cell, "poly")]
    lengths = sorted({round(float(np.ptp(p.points[:, 0])), 3) for p in gates})
    expected = sorted({float(length) for _, _, _, length, _ in layout.DEVICES.values()})
    assert lengths == expected
    fingers = sum(len(names) * count for names, _, _, _, count in layout.DEVICES.values())
    dummies = 4
    assert len(gates) == fingers + dummies
