"""OTA core layout"""

import datetime
import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "ota_core.spice"
OUTPUT = ROOT / "build" / "gds" / "ota_core.gds"

# Device sizes, checked against the netlist
# role: instances, model, total width, length, fingers of each instance
DEVICES = {
    "tail": (("xtail",), "nfet_01v8", 288, 1, 32),
    "pair": (("xinp", "xinn"), "nfet_01v8_lvt", 41.6, 0.5, 4),
    "ncascode": (("xcasnp", "xcasnn"), "nfet_01v8_lvt", 216, 0.35, 24),
    "pcascode": (("xcaspp", "xcaspn"), "pfet_01v8", 216, 0.5, 24),
    "load": (("xloadp", "xloadn"), "pfet_01v8_lvt", 78, 1, 8),
    "driver": (("xdrivep", "xdriven"), "pfet_01v8_lvt", 30, 0.5, 4),
    "sink": (("xsinkp", "xsinkn"), "nfet_01v8", 30, 1, 4),
}

# MIM sizes, checked against the netlist
# role: instances, side, side
CAPACITORS = {
    "compensation": (("xccp", "xccn", "xccyp", "xccyn"), 40.7, 40.7),
    "output": (("xloadcapp", "xloadcapn"), 44.5, 44.5),
}

# Net names of each half
HALVES = {
    "p": {"x": "xp", "o1": "o1p", "y": "yp", "out": "outp", "ctl2": "ctl2p"},
    "n": {"x": "xn", "o1": "o1n", "y": "yn", "out": "outn", "ctl2": "ctl2n"},
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]

# Cut layer, size, spacing and inset between two metals
# Each inset carries 10 nm over the rule, since cut arrays are centred and then snapped.
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.07),
    ("m1", "m2"): ("via1", 0.15, 0.17, 0.095),
    ("m2", "m3"): ("via2", 0.2, 0.2, 0.095),
    ("m3", "m4"): ("via3", 0.2, 0.2, 0.1),
}

# Drawing rules of this layout (um)
GRID = 0.005
SD = 0.4  # source and drain width
EXTEND = 0.15  # poly past diffusion
BAND = 0.41  # guard ring band
GATE_SIDE = 1.0  # diffusion to band where the gates are contacted
PLAIN_SIDE = 0.6  # diffusion to band elsewhere
SIDE_GAP = 0.8  # widest row to the vertical bands
MIDDLE = 1.6  # between the two rows of the input pair
CENTRE = 1.5  # axis to the inner edge of the wide devices
LADDER_GAP = 1.2  # between guard rings of opposite type
TRUNK = 1.0  # vertical met3 trunk width
TRUNK_PITCH = 2.0
PLATE_GAP = 2.5  # outer trunk to the MIM plates
PLATE = 0.14  # met3 around capm
PLATE_SPACE = 2.0  # between bottom plates of different nets
CAPM_SPACE = 1.0  # between two capm on one plate
TOP_CUT_PITCH = 2.0  # via3 grid on the top plates
STRAP = 2.0  # met4 strap between the two vss rails

# Supply rails
# Each row with a supply source has a met3 rail over its source bus, labelled as a pin, and the top
# level feeds every rail. The drop of each rail is estimated by hand from its pin on the axis to the
# met1 over the farthest source region, at 1.3 times the typical current. The diffusion contacts
# under each region are the device's own and are not counted. Sheet and cut resistances are those
# of the high-resistance variants in the extract section of the kit's Magic technology for sky130A
# ("SkyWater SKY130: Open Source rules and DRC", version 1.0.493). They are 0.145 ohm/sq for met1
# and met2, 0.056 ohm/sq for met3 and met4, 15 ohm a via1 cut and 8 ohm a via2 or via3 cut.

# Gate contact, measured outward from the diffusion edge
GATE_LICON = (0.30, 0.47)
GATE_HEAD = 0.55
GATE_LI = (0.22, 0.55)
GATE_M1 = (0.24, 0.53)
GATE_NPC = (0.20, 0.57)


def snap(value):
    return round(value / GRID) * GRID


def fail(message):
    print(f"layout: {message}")
    sys.exit(1)


# Size check against the netlist
def check_sizes():
    print(f"checking sizes against {NETLIST.name}")
    found = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        values = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if model:
            found[words[0].lower()] = (model.removeprefix("sky130_fd_pr__"), float(values["w"]), float(values["l"]))
    drawn = set()
    for role, (names, model, width, length, fingers) in DEVICES.items():
        for name in names:
            if found.get(name) is None:
                fail(f"{name} ({role}) is not in the netlist")
            if found[name][0] != model or not math.isclose(found[name][1], width) or not math.isclose(found[name][2], length):
                fail(f"{name} ({role}) is {found[name]} in the netlist and {(model, width, length)} here")
            drawn.add(name)
        finger = width / fingers
        if abs(finger - snap(finger)) > 1e-9:
            fail(f"{role}: a finger of {finger} um is off the {GRID} um grid")
        if length < 0.33:
            fail(f"{role}: each gate is contacted on its own head, which needs a length of 0.33 um or more")
    for role, (names, width, length) in CAPACITORS.items():
        for name in names:
            if found.get(name) != ("cap_mim_m3_1", width, length):
                fail(f"{name} ({role}) is {found.get(name)} in the netlist and {(width, length)} here")
            drawn.add(name)
    if DEVICES["pair"][4] != 4:
        fail("the input pair is drawn ABBA over BAAB and needs 4 fingers a device")
    if set(found) - drawn:
        fail(f"not drawn: {sorted(set(found) - drawn)}")


class Pen:
    """Draws on one half, mirrored about the vertical axis for the n half."""

    def __init__(self, cell, mirror=False):
        self.cell = cell
        self.mirror = mirror

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror:
            x0, x1 = -x0, -x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    # Take a rectangle drawn by the centre pen into this half's coordinates
    def local(self, rect):
        return (-rect[2], rect[1], -rect[0], rect[3]) if self.mirror else rect

    def label(self, text, metal, x, y):
        number, kind = TEXTS[metal]
        self.cell.add(gdstk.Label(text, (snap(-x if self.mirror else x), snap(y)), layer=number, texttype=kind))


# Cut arrays and via stacks
def cuts(pen, layer, x0, y0, x1, y1, size, space):
    placed = []
    for low, high in ((x0, x1), (y0, y1)):
        count = math.floor((high - low - size + 1e-6) / (size + space)) + 1
        if count < 1:
            fail(f"no room for {layer} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        start = snap(low + (high - low - count * size - (count - 1) * space) / 2)
        placed.append([start + i * (size + space) for i in range(count)])
    for x in placed[0]:
        for y in placed[1]:
            pen.rect(layer, x, y, x + size, y + size)
    return placed[0][0], placed[1][0], placed[0][-1] + size, placed[1][-1] + size


def stack(pen, x0, y0, x1, y1, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        pen.rect(metal, x0, y0, x1, y1)
    for lower, upper in zip(levels, levels[1:]):
        layer, size, space, inset = CUTS[lower, upper]
        cuts(pen, layer, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def via(pen, lower, upper, x0, y0, x1, y1):
    layer, size, space, inset = CUTS[lower, upper]
    cuts(pen, layer, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


def row_width(fingers, length):
    return fingers * (length + SD) + SD


# One row of gate fingers on a shared diffusion
# gates: (net, side) for each finger, side "top" or "bottom"; the net "dummy" ties a gate to its outer diffusion.
# nets: the net of each source or drain region; buses: (net, bottom, top) of each met2 bus across the row.
def transistor(pen, model, x0, y0, finger, length, gates, nets, buses):
    pitch = length + SD
    x1, y1 = x0 + row_width(len(gates), length), y0 + finger

    # Draw diffusion, implant and threshold
    pen.rect("diff", x0, y0, x1, y1)
    pen.rect("nsdm" if model.startswith("nfet") else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if model.endswith("_lvt"):
        pen.rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    def outward(side, near, far):
        return (y1 + near, y1 + far) if side == "top" else (y0 - far, y0 - near)

    # Draw each gate with its contact head
    heads = {"top": [], "bottom": []}
    for i, (net, side) in enumerate(gates):
        left = x0 + SD + i * pitch
        low = y0 - (GATE_HEAD if side == "bottom" else EXTEND)
        high = y1 + (GATE_HEAD if side == "top" else EXTEND)
        pen.rect("poly", left, low, left + length, high)
        centre = left + length / 2
        low, high = outward(side, *GATE_LICON)
        pen.rect("licon", centre - 0.085, low, centre + 0.085, high)
        heads[side].append((i, centre, net))

    # Contact each source and drain region
    strips = []
    for j, net in enumerate(nets):
        centre = x0 + SD / 2 + j * pitch
        cuts(pen, "licon", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1, 0.17, 0.17)
        pen.rect("li", centre - 0.125, y0 + 0.02, centre + 0.125, y1 - 0.02)
        _, low, _, high = cuts(pen, "mcon", centre - 0.085, y0 + 0.1, centre + 0.085, y1 - 0.1, 0.17, 0.19)
        pen.rect("m1", centre - 0.13, low - 0.06, centre + 0.13, high + 0.06)
        strips.append((centre, net, low - 0.06, high + 0.06))

    # Strap the gates of each net on each side
    bars = {}
    for side, found in heads.items():
        if not found:
            continue
        xs = [centre for _, centre, _ in found]
        low, high = outward(side, *GATE_NPC)
        pen.rect("npc", min(xs) - 0.185, low, max(xs) + 0.185, high)
        for net in sorted({net for _, _, net in found} - {"dummy"}):
            xs = [centre for _, centre, name in found if name == net]
            low, high = outward(side, *GATE_LI)
            pen.rect("li", min(xs) - 0.165, low, max(xs) + 0.165, high)
            low, high = outward(side, *GATE_LICON)
            for centre in xs:
                pen.rect("mcon", centre - 0.085, low, centre + 0.085, high)
            low, high = outward(side, *GATE_M1)
            pen.rect("m1", min(xs) - 0.145, low, max(xs) + 0.145, high)
            bars[side, net] = (min(xs) - 0.145, low, max(xs) + 0.145, high)

    # Tie each dummy gate to its outer region with li1
    for side, found in heads.items():
        for i, centre, net in found:
            if net != "dummy":
                continue
            outer = 0 if i == 0 else len(gates)
            inner = 1 if i == 0 else len(gates) - 1
            if i not in (0, len(gates) - 1) or nets[outer] != nets[inner]:
                fail("a dummy must end a row, with the same net on both sides")
            region = x0 + SD / 2 + outer * pitch
            low, high = outward(side, *GATE_LI)
            pen.rect("li", min(region - 0.125, centre - 0.165), low, max(region + 0.125, centre + 0.165), high)
            low, high = (y0 + 0.5 * finger, high) if side == "top" else (low, y0 + 0.5 * finger)
            pen.rect("li", region - 0.125, low, region + 0.125, high)

    # Collect each net's regions on its met2 bus
    rails = {}
    for net, low, high in buses:
        xs = [centre for centre, name, _, _ in strips if name == net]
        rails[net] = (min(xs) - 0.2, y0 + low, max(xs) + 0.2, y0 + high)
        pen.rect("m2", *rails[net])
        for centre, name, bottom, top in strips:
            if name == net:
                cuts(pen, "via1", centre - 0.075, max(y0 + low, bottom) + 0.095, centre + 0.075,
                     min(y0 + high, top) - 0.095, 0.15, 0.17)
    return {"box": (x0, y0, x1, y1), "bars": bars, "buses": rails}


# Guard rings of stacked rows that share their bands
# ys: the bottom edge of each horizontal band; kind "p" for a p-tap ring (vss), "n" for an n-tap ring (vdd).
def ladder(pen, x0, x1, ys, kind):
    implant = "psdm" if kind == "p" else "nsdm"
    top = ys[-1] + BAND
    bands = [(x0, y, x1, y + BAND) for y in ys] + [(x0, ys[0], x0 + BAND, top), (x1 - BAND, ys[0], x1, top)]
    for band in bands:
        pen.rect("tap", *band)
        pen.rect(implant, band[0] - 0.125, band[1] - 0.125, band[2] + 0.125, band[3] + 0.125)
        pen.rect("li", band[0] + 0.04, band[1] + 0.04, band[2] - 0.04, band[3] - 0.04)
        pen.rect("m1", band[0] + 0.04, band[1] + 0.04, band[2] - 0.04, band[3] - 0.04)

    # Contact the horizontal bands along their length
    for y in ys:
        cuts(pen, "licon", x0 + 0.12, y + 0.12, x1 - 0.12, y + BAND - 0.12, 0.17, 0.17)
        cuts(pen, "mcon", x0 + 0.12, y + 0.12, x1 - 0.12, y + BAND - 0.12, 0.17, 0.19)

    # Contact the vertical bands between them
    for lower, upper in zip(ys, ys[1:]):
        for left in (x0, x1 - BAND):
            cuts(pen, "licon", left + 0.12, lower + BAND + 0.17, left + BAND - 0.12, upper - 0.17, 0.17, 0.17)
            cuts(pen, "mcon", left + 0.12, lower + BAND + 0.19, left + BAND - 0.12, upper - 0.19, 0.17, 0.19)
    return (x0, ys[0], x1, top)


# Tie a met2 bus to the left vertical band at x0
def to_band(pen, x0, rect):
    pen.rect("m2", x0, rect[1], rect[0], rect[3])
    middle = x0 + BAND / 2
    cuts(pen, "via1", middle - 0.075, rect[1] + 0.095, middle + 0.075, rect[3] - 0.095, 0.15, 0.17)


# A MIM's capm, met4 top plate and via3 grid; the caller draws the met3 plate
def top_plate(pen, x0, y0, width, length):
    pen.rect("capm", x0, y0, x0 + width, y0 + length)
    pen.rect("m4", x0, y0, x0 + width, y0 + length)
    cuts(pen, "via3", x0 + 0.6, y0 + 0.6, x0 + width - 0.6, y0 + length - 0.6, 0.2, TOP_CUT_PITCH - 0.2)


class Trunks:
    """Vertical met3 trunks of one half, grown to reach every connection."""

    def __init__(self, pen, xs):
        self.pen, self.xs, self.spans = pen, xs, {}

    def reach(self, name, low, high):
        old = self.spans.get(name, (low, high))
        self.spans[name] = (min(old[0], low), max(old[1], high))

    # Join a met2 bus to a trunk
    def join(self, name, rect):
        x = self.xs[name]
        self.pen.rect("m2", x - TRUNK / 2, rect[1], min(rect[2], rect[0] + 0.5), rect[3])
        via(self.pen, "m2", "m3", x - TRUNK / 2, rect[1], x + TRUNK / 2, rect[3])
        self.reach(name, rect[1], rect[3])

    def draw(self):
        for name, (low, high) in self.spans.items():
            x = self.xs[name]
            self.pen.rect("m3", x - TRUNK / 2, low, x + TRUNK / 2, high)


def size(role):
    _, model, width, length, fingers = DEVICES[role]
    return model, width / fingers, length, fingers


def alternate(source, drain, fingers):
    return [source if j % 2 == 0 else drain for j in range(fingers + 1)]


# Met2 buses over a row, relative to its diffusion: source below, drain above
def two_buses(source, drain, finger):
    return [(source, 0.3, finger / 2 - 0.35), (drain, finger / 2 + 0.35, finger - 0.3)]


def three_buses(low, middle, high, finger):
    third = finger / 3
    return [(low, 0.3, third - 0.5), (middle, third + 0.5, 2 * third - 0.5), (high, 2 * third + 0.5, finger - 0.3)]


class Core:
    """The drawing, from the bottom up: first-stage NMOS, PMOS, second-stage sinks, then the MIMs at both sides."""

    def __init__(self):
        self.library = gdstk.Library("lapwing", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("ota_core")
        self.centre = Pen(self.cell)
        self.pens = {"p": Pen(self.cell), "n": Pen(self.cell, mirror=True)}

        # Column width from the widest row
        self.widths = {role: row_width(size(role)[3], size(role)[2]) for role in DEVICES}
        self.inner = max(self.widths["tail"] / 2, CENTRE + self.widths["ncascode"], CENTRE + self.widths["pcascode"],
                        CENTRE + self.widths["load"]) + SIDE_GAP
        self.x0, self.x1 = -self.inner - BAND, self.inner + BAND
        self.trunk_x = {name: self.x0 - TRUNK_PITCH * (k + 0.75) for k, name in enumerate(["o1", "x", "y", "out"])}
        self.trunks = {side: Trunks(pen, self.trunk_x) for side, pen in self.pens.items()}
        print(f"column {self.x1 - self.x0:.2f} um wide")

    # A mirrored pair of rows, one in each half; returns the row in half coordinates
    def mirrored(self, role, base, gate, side, source, drain, left=None):
        model, finger, length, fingers = size(role)
        left = -CENTRE - self.widths[role] if left is None else left
        for half, pen in self.pens.items():
            row = transistor(pen, model, left, base, finger, length, [(gate, side)] * fingers,
                             alternate(source, drain, fingers), two_buses(source, drain, finger))
            for net in (source, drain):
                if net in ("vdd", "vss"):
                    to_band(pen, self.x0, row["buses"][net])
                elif net in self.trunk_x:
                    self.trunks[half].join(net, row["buses"][net])

            # Label a gate of each half's own on its strap, or run a shared strap across the axis
            bar = row["bars"][side, gate]
            if gate in self.trunk_x:
                continue
            if gate in HALVES[half]:
                pen.label(HALVES[half][gate], "m1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
            else:
                pen.rect("m1", bar[2], bar[1], 0.2, bar[3])
        if gate not in HALVES["p"]:
            self.centre.label(gate, "m1", 0, (bar[1] + bar[3]) / 2)
        return row

    # A supply rail on met3 across the column over a row's source buses, labelled as a pin
    def rail(self, row, net, pens):
        _, low, _, high = row["buses"][net]
        self.centre.rect("m3", self.x0, low, self.x1, high)
        for pen in pens:
            via(pen, "m2", "m3", *row["buses"][net])
        self.centre.label(net, "m3", 0, (low + high) / 2)
        return (self.x0, low, self.x1, high)

    def first_nmos(self):
        print("drawing the first-stage NMOS")
        centre, bands = self.centre, [0.0]

        # Tail
        model, finger, length, fingers = size("tail")
        self.tail = transistor(centre, model, -self.widths["tail"] / 2, bands[-1] + BAND + GATE_SIDE, finger, length,
                               [("vtail", "bottom")] * fingers, alternate("vss", "tail", fingers),
                               two_buses("vss", "tail", finger))
        for pen in self.pens.values():
            to_band(pen, self.x0, self.tail["buses"]["vss"])
        bar = self.tail["bars"]["bottom", "vtail"]
        centre.label("vtail", "m1", 0, (bar[1] + bar[3]) / 2)
        bands.append(self.tail["box"][3] + PLAIN_SIDE)

        # Tail's vss rail
        # The tail's 0.72 mA splits at the pin, 0.36 mA a side. About 0.13 mV to the end source, of
        # which 0.06 along the rail, 0.06 in the 11 via1 cuts of a 45 uA region and 0.01 in via2.
        self.tail_rail = self.rail(self.tail, "vss", [centre])

        # Input pair, ABBA over BAAB, dummies at both ends
        model, finger, length, fingers = size("pair")
        width = row_width(6, length)
        a, b, dummy = ("inp", "top"), ("inn", "bottom"), "dummy"
        lower = transistor(centre, model, -width / 2, bands[-1] + BAND + GATE_SIDE, finger, length,
                           [(dummy, "bottom"), a, b, b, a, (dummy, "bottom")],
                           ["xp", "xp", "tail", "xn", "tail", "xp", "xp"], three_buses("xp", "tail", "xn", finger))
        upper = transistor(centre, model, -width / 2, lower["box"][3] + MIDDLE, finger, length,
                           [(dummy, "top"), b, a, a, b, (dummy, "top")],
                           ["xn", "xn", "tail", "xp", "tail", "xn", "xn"], three_buses("xn", "tail", "xp", finger))
        bands.append(upper["box"][3] + GATE_SIDE)

        # Link the pair's gate straps, inp on the left and inn on the right
        for net, pen, side in (("inp", self.pens["p"], "top"), ("inn", self.pens["n"], "bottom")):
            link = -width / 2 - 1.2
            ends = []
            for row in (lower, upper):
                left, low, _, high = pen.local(row["bars"][side, net])
                pen.rect("m1", link, low, left, high)
                middle = (low + high) / 2
                stack(pen, link - 0.3, middle - 0.3, link + 0.3, middle + 0.3, "m1", "m3")
                ends.append(middle)
            pen.rect("m3", link - 0.3, ends[0] - 0.3, link + 0.3, ends[1] + 0.3)
            bar = lower["bars"][side, net]
            centre.label(net, "m1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)

        # Tail trunk from the tail device to both rows of the pair
        joins = [self.tail["buses"]["tail"], lower["buses"]["tail"], upper["buses"]["tail"]]
        centre.rect("m3", -TRUNK / 2, joins[0][1], TRUNK / 2, joins[-1][3])
        for rect in joins:
            via(centre, "m2", "m3", -TRUNK / 2, rect[1], TRUNK / 2, rect[3])
        centre.label("tail", "m3", 0, (joins[0][3] + joins[1][1]) / 2)

        # Join the pair's drains to the trunks of their halves
        for half, pen in self.pens.items():
            for row in (lower, upper):
                self.trunks[half].join("x", pen.local(row["buses"][HALVES[half]["x"]]))

        # NMOS cascodes
        row = self.mirrored("ncascode", bands[-1] + BAND + GATE_SIDE, "vcasn", "bottom", "x", "o1")
        bands.append(row["box"][3] + PLAIN_SIDE)
        self.nmos_ring = ladder(centre, self.x0, self.x1, bands, "p")
        centre.label("vss", "m1", 0, BAND / 2)

    def pmos(self):
        print("drawing the PMOS")
        centre, bands = self.centre, [self.nmos_ring[3] + LADDER_GAP]

        # First-stage cascodes and loads
        row = self.mirrored("pcascode", bands[-1] + BAND + GATE_SIDE, "vcasp", "bottom", "y", "o1")
        bands.append(row["box"][3] + PLAIN_SIDE)
        row = self.mirrored("load", bands[-1] + BAND + PLAIN_SIDE, "ctl1", "top", "vdd", "y")
        bands.append(row["box"][3] + GATE_SIDE)

        # Loads' vdd rail
        # Each load's 0.36 mA flows in its half of the rail. About 0.15 mV to the end source, of
        # which 0.03 along the rail, 0.10 in the 13 via1 cuts of an 89 uA region and 0.01 in via2.
        self.rail(row, "vdd", self.pens.values())

        # Second-stage drivers, gates taken to the first-stage output trunks
        left = -self.inner / 2 - self.widths["driver"] / 2
        row = self.mirrored("driver", bands[-1] + BAND + GATE_SIDE, "o1", "bottom", "vdd", "out", left)
        bar = row["bars"]["bottom", "o1"]
        middle = (bar[1] + bar[3]) / 2
        for half, pen in self.pens.items():
            pen.rect("m1", left - 1.0, bar[1], bar[0], bar[3])
            stack(pen, left - 1.5, middle - 0.25, left - 1.0, middle + 0.25, "m1", "m2")
            self.trunks[half].join("o1", (left - 1.5, middle - 0.25, left - 1.0, middle + 0.25))
        bands.append(row["box"][3] + PLAIN_SIDE)

        # Drivers' vdd rail
        # Each driver's 0.47 mA flows in its half of the rail. About 0.56 mV to its middle source, of
        # which 0.10 along the rail, 0.39 in the 9 via1 cuts of that 0.23 mA region and 0.07 in via2.
        self.rail(row, "vdd", self.pens.values())

        # One n-well under the rings
        self.pmos_ring = ladder(centre, self.x0, self.x1, bands, "n")
        centre.rect("nwell", self.x0 - 0.3, self.pmos_ring[1] - 0.3, self.x1 + 0.3, self.pmos_ring[3] + 0.3)
        centre.label("vdd", "m1", 0, self.pmos_ring[1] + BAND / 2)

    def sinks(self):
        print("drawing the second-stage NMOS")
        centre, bands = self.centre, [self.pmos_ring[3] + LADDER_GAP]
        left = -self.inner / 2 - self.widths["sink"] / 2
        row = self.mirrored("sink", bands[-1] + BAND + GATE_SIDE, "ctl2", "bottom", "vss", "out", left)
        bands.append(row["box"][3] + PLAIN_SIDE)
        ladder(centre, self.x0, self.x1, bands, "p")

        # Sinks' vss rail
        # Each sink's 0.47 mA flows in its half of the rail. About 0.53 mV to its middle source, of
        # which 0.10 along the rail, 0.39 in the 9 via1 cuts of that 0.23 mA region and 0.04 in via2.
        rail = self.rail(row, "vss", self.pens.values())

        # Join the two vss rails on the axis
        # Both rails are pins, so the strap only keeps vss whole. Fed from the tail's rail alone, the
        # sinks' 0.94 mA would drop about 2.6 mV on its 2.4 ohm, so the top level feeds both rails.
        for ends in (self.tail_rail, rail):
            via(centre, "m3", "m4", -STRAP / 2, ends[1], STRAP / 2, ends[3])
        centre.rect("m4", -STRAP / 2, self.tail_rail[1], STRAP / 2, rail[3])

    def capacitors(self):
        print("drawing the capacitors")
        _, side_c, _ = CAPACITORS["compensation"]
        _, side_l, _ = CAPACITORS["output"]
        x0, trunk_x = self.x0, self.trunk_x
        plate_right = trunk_x["out"] - TRUNK / 2 - PLATE_GAP
        capm_right = plate_right - PLATE
        load_y = PLATE
        cc_y = load_y + side_l + PLATE + PLATE_SPACE + PLATE
        ccy_y = cc_y + side_c + CAPM_SPACE
        for half, pen in self.pens.items():
            trunks = self.trunks[half]

            # Output load on a vss plate, tied by a tab to the tail's source bus
            pen.rect("m3", capm_right - side_l - PLATE, load_y - PLATE, plate_right, load_y + side_l + PLATE)
            top_plate(pen, capm_right - side_l, load_y, side_l, side_l)
            rect = self.tail["buses"]["vss"]
            pen.rect("m3", plate_right - 0.1, rect[1], x0, rect[3])
            pen.rect("m2", x0 - 1.0, rect[1], x0, rect[3])
            via(pen, "m2", "m3", x0 - 1.0, rect[1], x0 - 0.2, rect[3])

            # Both Cc on one plate on the output, bridged to the output trunk
            pen.rect("m3", capm_right - side_c - PLATE, cc_y - PLATE, plate_right, ccy_y + side_c + PLATE)
            top_plate(pen, capm_right - side_c, cc_y, side_c, side_c)
            top_plate(pen, capm_right - side_c, ccy_y, side_c, side_c)
            bridge = ccy_y + side_c / 2
            pen.rect("m3", plate_right - 0.1, bridge - 1.0, trunk_x["out"], bridge + 1.0)
            trunks.reach("out", bridge - 1.0, bridge + 1.0)

            # Strap the top plates on met4
            for name, low in (("out", load_y + side_l - 2.5), ("x", cc_y + 0.8), ("y", ccy_y + 0.8)):
                x = trunk_x[name]
                pen.rect("m4", capm_right - 1.0, low, x + TRUNK / 2, low + 1.0)
                via(pen, "m3", "m4", x - TRUNK / 2, low, x + TRUNK / 2, low + 1.0)
                trunks.reach(name, low, low + 1.0)

            # Draw and label the trunks
            trunks.draw()
            for name, (low, high) in trunks.spans.items():
                pen.label(HALVES[half][name], "m3", trunk_x[name], (low + high) / 2)

    def draw(self):
        self.first_nmos()
        self.pmos()
        self.sinks()
        self.capacitors()
        return self.cell


def main():
    check_sizes()
    core = Core()
    cell = core.draw()

    # Write the GDS with a fixed date, so that the same script gives the same file
    (low_x, low_y), (high_x, high_y) = cell.bounding_box()
    print(f"ota_core: {high_x - low_x:.2f} x {high_y - low_y:.2f} um, {(high_x - low_x) * (high_y - low_y):.0f} um2")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(OUTPUT, timestamp=datetime.datetime(2000, 1, 1))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
