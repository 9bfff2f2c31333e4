# OTA core with both SC-CMFB networks, drawn from IHP's PCells
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/ota.gds -r layout/ota.py

import pya

# Device sizes, as in circuit/ota.spice, circuit/sccmfb.spice and circuit/tgate.spice, where
# each size has its reason. w and l in um. "unit" is the fingers of one drawn PCell, so a
# device is drawn as ng/unit PCells in parallel. MTF has no unit: it is drawn in two halves,
# one each side of MT, and an odd finger count puts the extra finger on the right.
SIZES = {
    "MT": dict(kind="pmos", w=50, l=1.0, ng=10, unit=10),
    "MTF": dict(kind="pmos", w=60, l=1.0, ng=12),
    "M1": dict(kind="pmos", w=12, l=0.3, ng=2, unit=1),
    "M3": dict(kind="nmos", w=6, l=1.0, ng=2, unit=1),
    "M3F": dict(kind="nmos", w=6, l=1.0, ng=2, unit=2),
    "M5": dict(kind="nmos", w=30, l=1.0, ng=6, unit=3),
    "M5F": dict(kind="nmos", w=30, l=1.0, ng=6, unit=6),
    "M7": dict(kind="pmos", w=38.6, l=0.3, ng=10, unit=5),
    "MZ": dict(kind="nmos", w=11, l=0.5, ng=2, unit=2),
    "S1": dict(wn=20, wp=20, ng=4),
    "SW": dict(wn=2, wp=2, ng=1),
    "GT": dict(wn=1, wp=1, ng=1),
    "G3": dict(wn=1, wp=1, ng=1),
    "G5": dict(wn=6, wp=6, ng=2),
    "PULL": dict(w=1, ng=1),
    "CC": dict(w=34.64, l=34.64),
    "CD": dict(w=9.13, l=9.13),
    "C1": dict(w=12.65, l=12.65),
    "C2": dict(w=5.66, l=5.66),
}
SWITCH_LENGTH = 0.13

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
columns = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    shape = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[name])).insert(shape)


def label(name, text, x, y):
    pin = layout.layer(*PIN_LAYERS[name])
    top.shapes(pin).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    top.shapes(pin).insert(pya.DText(text, snap(x), snap(y)))


def square(name, x, y, half):
    pad(name, x, y, 2 * half, 2 * half)


# Vias with their landing pads. Tracks on Metal2 and Metal3 are 0.28 um high and run
# across; columns on Metal4 are 0.3 um wide and run up. Pads follow those directions and
# are long enough for the minimum metal area where a via stack stands alone.
def pad(name, x, y, width, height):
    box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(x, y, pad1=True, pad2=True):
    pad("v1", x, y, 0.19, 0.19)
    if pad1:
        pad("m1", x, y, 0.21, 0.29)
    if pad2:
        pad("m2", x, y, 0.28, 0.28)


def via2(x, y, narrow=False):
    pad("v2", x, y, 0.19, 0.19)
    pad("m2", x, y, 0.28 if narrow else 0.52, 0.28)
    pad("m3", x, y, 0.52, 0.28)


def via3(x, y):
    pad("v3", x, y, 0.19, 0.19)
    pad("m3", x, y, 0.52, 0.28)
    pad("m4", x, y, 0.3, 0.52)


def via4(x, y):
    pad("v4", x, y, 0.19, 0.19)
    pad("m4", x, y, 0.3, 0.52)
    pad("m5", x, y, 0.52, 0.3)


def drop(x, y):
    """Metal2 to a Metal4 column."""
    via2(x, y)
    via3(x, y)


# PCells
def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def shapes_of(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
    while not iterator.at_end():
        found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    return found


def mos(kind, w, l, ng, x, y):
    cell = pcell(kind, {"model": f"sg13_lv_{kind}", "w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    finger = w / ng
    strips = sorted({round(b.center().x, 3) for b in shapes_of(cell, "m1") if b.height() > 0.9 * finger})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(cell, "poly") if b.height() > finger})
    width = max(b.right for b in shapes_of(cell, "activ"))
    return dict(strips=[x + s for s in strips], gates=[(x + a, x + b) for a, b in gates],
                width=width, finger=finger, x=x, y=y, kind=kind)


def switch_width(name):
    return SIZES[name]["ng"] * (SWITCH_LENGTH + 0.38) + 0.3


def inward(outer, name):
    """Left edge of a small device whose outer edge is given, on either side of the axis."""
    return outer if outer < 0 else outer - switch_width(name)


def tap(kind, x0, y0, x1, y1):
    pcell(kind, {"w": f"{x1 - x0:g}u", "l": f"{y1 - y0:g}u"}, x0, y0)


def ring(kind, x0, y0, x1, y1):
    """Four 1 um tap bars with a gap at each corner, joined on Metal1."""
    tap(kind, x0, y0, x1, y0 + 1)
    tap(kind, x0, y1 - 1, x1, y1)
    tap(kind, x0, y0 + 1.3, x0 + 1, y1 - 1.3)
    tap(kind, x1 - 1, y0 + 1.3, x1, y1 - 1.3)
    for x in (x0, x1 - 1):
        for low, high in ((y0 + 0.5, y0 + 1.6), (y1 - 1.6, y1 - 0.5)):
            box("m1", x + 0.08, low, x + 0.92, high)
            if kind == "ptap1":
                box("psd", x - 0.03, low, x + 1.03, high)


# Gate straps: poly across the fingers beyond the active, contacts, and a Metal1 bar
def strap(device, side):
    first, last = device["gates"][0][0] - 0.1, device["gates"][-1][1] + 0.1
    edge = device["y"] + (device["finger"] if side == "top" else 0)
    sign = 1 if side == "top" else -1
    box("poly", first, edge + sign * 0.1, last, edge + sign * 0.48)
    middle = edge + sign * 0.33
    for a, b in device["gates"]:
        square("cont", (a + b) / 2, middle, 0.08)
    return first, last, middle


def bar_level(y, finger, side):
    return y + finger + 0.33 if side == "top" else y - 0.33


# Rows of transistors, wired on Metal2 tracks over the active
class Row:
    def __init__(self, y, units, tracks, x_center=0.0, gap=0.6, halves=()):
        self.y = y
        self.tracks = {}
        self.halves = halves
        self.bars = []
        self.units = units
        widths = [self.unit_width(u) for u in units]
        x = x_center - (sum(widths) + gap * (len(units) - 1)) / 2
        finger = max(u["w"] / u["ng"] for u in units)
        self.finger = finger
        shortest = min(u["w"] / u["ng"] for u in units)
        step = 0 if len(tracks) < 2 else (shortest - 0.9) / (len(tracks) - 1)
        assert len(tracks) < 2 or step >= 0.5, "tracks do not fit in the row"
        levels = {net: y + (0.45 + i * step if len(tracks) > 1 else shortest / 2) for i, net in enumerate(tracks)}
        for unit, width in zip(units, widths):
            unit["device"] = mos(unit["kind"], unit["w"], unit["l"], unit["ng"], x, y)
            x += width + gap
        if units[0]["kind"] == "pmos":
            # one pSD over the row, since the PCells' own pSD leave notches between them
            first, last = units[0]["device"], units[-1]["device"]
            box("psd", first["x"] - 0.18, y - 0.3, last["x"] + last["width"] + 0.18, y + finger + 0.3)
        for unit in units:
            device = unit["device"]
            for i, strip in enumerate(device["strips"]):
                net = unit["s"] if i % 2 == 0 else unit["d"]
                via1(strip, levels[net])
                self.extend(net, levels[net], strip)
            if unit.get("tied"):
                self.tie(unit)
        for side in ("bot", "top"):
            self.gate_runs(side)

    @staticmethod
    def unit_width(unit):
        return unit["ng"] * (unit["l"] + 0.38) + 0.3

    def key(self, net, x):
        """Nets in halves keep one track each side of the axis, joined outside the row."""
        return (net, x > 0) if net in self.halves else net

    def extend(self, net, level, x):
        net = self.key(net, x)
        low, high = self.tracks.get(net, (level, x, x))[1:]
        self.tracks[net] = (level, min(low, x), max(high, x))

    def tie(self, unit):
        """A dummy finger: gate strapped on top and tied to both of its own strips."""
        device = unit["device"]
        first, last, middle = strap(device, "top")
        left = min(first, device["strips"][0] - 0.08)
        right = max(last, device["strips"][-1] + 0.08)
        box("m1", left, middle - 0.14, right, middle + 0.14)
        for strip in device["strips"]:
            box("m1", strip - 0.08, device["y"] + device["finger"] - 0.1, strip + 0.08, middle)

    def gate_runs(self, side):
        run = []
        for unit in self.units + [None]:
            if unit is not None and (unit.get("tied") or unit["side"] != side):
                continue
            if run and (unit is None or unit["g"] != run[0]["g"]):
                self.bar(run, side)
                run = []
            if unit is not None:
                run.append(unit)

    def bar(self, run, side):
        finger = max(u["device"]["finger"] for u in run)
        level = bar_level(self.y, finger, side)
        spans = []
        for unit in run:
            device = dict(unit["device"], finger=finger)
            spans.append(strap(device, side))
            # fingers shorter than the run reach the strap through their own poly
            if device["finger"] > unit["device"]["finger"] and side == "top":
                for a, b in device["gates"]:
                    box("poly", a, self.y + unit["device"]["finger"], b, level)
        left, right = spans[0][0], spans[-1][1]
        box("m1", left, level - 0.14, right, level + 0.14)
        for first, last, _ in spans:
            via1((first + last) / 2, level, pad1=False, pad2=False)
        self.bars.append((run[0]["g"], level, left, right))
        self.extend(run[0]["g"], level, left)
        self.extend(run[0]["g"], level, right)

    def finish(self):
        for net, (level, low, high) in self.tracks.items():
            box("m2", low - 0.2, level - 0.14, high + 0.2, level + 0.14)

    def connect(self, net, x):
        level = self.tracks[self.key(net, x)][0]
        self.extend(net, level, x)
        drop(x, level)
        return level


def mosfet(name, g, d, s, side, tied=False, count=None):
    size = SIZES[name]
    unit = size["unit"] if count is None else count
    return dict(kind=size["kind"], w=size["w"] * unit / size["ng"], l=size["l"], ng=unit,
                g=g, d=d, s=s, side=side, tied=tied)


def split(name, **nets):
    size = SIZES[name]
    return [mosfet(name, **nets) for _ in range(size["ng"] // size["unit"])]


def interdigitate(first, second):
    """ABBA order, so both devices share one centroid."""
    order = ("ABBA" * len(first))[: len(first) + len(second)]
    a, b = iter(first), iter(second)
    return [next(a) if letter == "A" else next(b) for letter in order]


def column(net, x, y0, y1, pin=None):
    columns.append((net, x, min(y0, y1), max(y0, y1)))
    low, high = min(y0, y1) - 0.2, max(y0, y1) + 0.2
    if high - low < 1.0:
        low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
    box("m4", x - 0.15, low, x + 0.15, high)
    if pin:
        label("m4", pin, x, (y0 + y1) / 2)


def mirror(net):
    pairs = {"x1": "x2", "INP": "INN", "OUTP": "OUTN", "zp": "zn", "topp1": "topn1", "botp1": "botn1",
             "topp2": "topn2", "botp2": "botn2", "g5f": "g6f"}
    pairs.update({b: a for a, b in pairs.items()})
    return pairs.get(net, net)


# Floorplan: PMOS block at the bottom, NMOS block and switches above, MIM field on top.
# Every left-hand column has its mirror image at -x on the right.
GAP = 1.3

# Input quad in its own NWell, tied to tail as the schematic's bulk is. The two wells keep
# 3.2 um of PWell between the kit's nBuLay under their taps (NBL.c).
def quad(y, order):
    nets = {"M1A": ("INP", "x1", "bot"), "M1B": ("INP", "x1", "bot"),
            "M2A": ("INN", "x2", "top"), "M2B": ("INN", "x2", "top")}
    units = [mosfet("M1", g="tail", d="tail", s="tail", side="top", tied=True)]
    for name in order:
        g, d, side = nets[name]
        units.append(mosfet("M1", g=g, d=d, s="tail", side=side))
    units.append(mosfet("M1", g="tail", d="tail", s="tail", side="top", tied=True))
    return Row(y, units, ["x1", "tail", "x2"])


def half_width(rows):
    return max(r.units[-1]["device"]["x"] + r.units[-1]["device"]["width"] for r in rows)


finger = SIZES["M1"]["w"] / SIZES["M1"]["ng"]
quad_low = quad(0.0, ["M2B", "M1B", "M1A", "M2A"])
quad_high = quad(finger + GAP, ["M1A", "M2A", "M2B", "M1B"])
QUAD_X = snap(half_width([quad_low, quad_high]) + 1.0)
quad_y0, quad_y1 = -2.0, quad_high.y + finger + 2.0
ring("ntap1", -QUAD_X - 1, quad_y0, QUAD_X + 1, quad_y1)
box("nwell", -QUAD_X - 1.24, quad_y0 - 0.24, QUAD_X + 1.24, quad_y1 + 0.24)

# tail source with its fast-range halves, and the stage-2 loads, in the VDD well
ntap_y0 = quad_y1 + 4.0
fast_fingers = SIZES["MTF"]["ng"]
tail = Row(ntap_y0 + 2.5, [mosfet("MTF", g="gtf", d="tail", s="VDD", side="top", count=fast_fingers // 2),
                           mosfet("MT", g="BP", d="tail", s="VDD", side="bot"),
                           mosfet("MTF", g="gtf", d="tail", s="VDD", side="top",
                                  count=fast_fingers - fast_fingers // 2)],
           ["VDD", "tail"])
y = tail.y + tail.finger + GAP
loads = Row(y, interdigitate(split("M7", g="ctrl2", d="OUTP", s="VDD", side="top"),
                             split("M7", g="ctrl2", d="OUTN", s="VDD", side="top")),
            ["OUTP", "VDD", "OUTN"])
NTAP_X = snap(half_width([tail, loads]) + 1.5)
ntap_y1 = y + loads.finger + 2.0
ring("ntap1", -NTAP_X - 1, ntap_y0, NTAP_X + 1, ntap_y1)
box("nwell", -NTAP_X - 1.24, ntap_y0 - 0.24, NTAP_X + 1.24, ntap_y1 + 0.24)

# FASTON and FASTONB are static. Their columns run up between the CMFB switches' columns, clear
# of the input quad, and each collects the levels it lands on. FASTONB has a mirror column for
# XM6O, labelled on the left only.
FAST_X = {"FASTON": -12.5, "FASTONB": -13.25}
fast_levels = {(net, x): [] for net, x in FAST_X.items()}
fast_levels[("FASTONB", -FAST_X["FASTONB"])] = []


def gate_via(device, side="top"):
    """Gate strap with a Metal1 bar and a via to Metal2 at its middle."""
    first, last, level = strap(device, side)
    box("m1", first, level - 0.14, last, level + 0.14)
    via1((first + last) / 2, level, pad1=False)
    return (first + last) / 2, level


def down(strip, top, level):
    """Metal1 from a strip down to a track below its device."""
    box("m1", strip - 0.08, level, strip + 0.08, top)
    via1(strip, level)


# Tail switch at the left end of the well. The PMOS halves of XGT and XMTO stand beside the
# loads and the NMOS half of XGT outside the ring. Their strips reach gtf over the tail row in
# Metal1, and BP under it, XGT's PMOS through the gap between MTF and the ring. XMTO keeps
# 0.7 um from XGT, since their own pSD would otherwise stand closer than pSD.b allows.
bp_level, gtf_level = tail.tracks["BP"][0], tail.tracks["gtf"][0]
vdd_level = loads.tracks["VDD"][0]
gap_x = (tail.units[0]["device"]["x"] - NTAP_X) / 2
tail_switch_p = mos("pmos", SIZES["GT"]["wp"], SWITCH_LENGTH, 1, gap_x - 0.15, loads.y)
pull_up = mos("pmos", SIZES["PULL"]["w"], SWITCH_LENGTH, 1,
              tail_switch_p["x"] + switch_width("GT") + 0.7, vdd_level - 0.5)
tail_switch_n = mos("nmos", SIZES["GT"]["wn"], SWITCH_LENGTH, 1,
                    -NTAP_X - 1.24 - 0.6 - switch_width("GT"), pull_up["y"])
for device in (tail_switch_p, tail_switch_n):
    bp_strip, gtf_strip = device["strips"]
    down(bp_strip, device["y"], bp_level)
    down(gtf_strip, device["y"], gtf_level)
    tail.extend("BP", bp_level, bp_strip)
    tail.extend("gtf", gtf_level, gtf_strip)
gtf_strip, vdd_strip = pull_up["strips"]
down(gtf_strip, pull_up["y"], gtf_level)
via1(vdd_strip, vdd_level)

x, level = gate_via(tail_switch_p)
via2(x, level)
box("m3", FAST_X["FASTONB"] - 0.2, level - 0.14, x + 0.2, level + 0.14)
via3(FAST_X["FASTONB"], level)
fast_levels[("FASTONB", FAST_X["FASTONB"])].append(level)
x, level = gate_via(tail_switch_n)
gate_via(pull_up)
box("m2", x - 0.2, level - 0.14, FAST_X["FASTON"] + 0.2, level + 0.14)
drop(FAST_X["FASTON"], level)
fast_levels[("FASTON", FAST_X["FASTON"])].append(level)

# NMOS block in a ptap ring
ptap_y0 = ntap_y1 + 1.5
y = ptap_y0 + 1 + 1.2
drivers = Row(y, split("M5F", g="g5f", d="OUTP", s="VSS", side="top")
              + interdigitate(split("M5", g="x1", d="OUTP", s="VSS", side="bot"),
                              split("M5", g="x2", d="OUTN", s="VSS", side="top"))
              + split("M5F", g="g6f", d="OUTN", s="VSS", side="top"),
              ["OUTP", "VSS", "OUTN"])
y += drivers.finger + GAP
middle_units = ([mosfet("MZ", g="VRZ", d="x1", s="zp", side="bot")]
                + split("M3F", g="g3f", d="x1", s="VSS", side="top")
                + interdigitate(split("M3", g="ctrl1", d="x1", s="VSS", side="top"),
                                split("M3", g="ctrl1", d="x2", s="VSS", side="top"))
                + split("M3F", g="g3f", d="x2", s="VSS", side="top")
                + [mosfet("MZ", g="VRZ", d="x2", s="zn", side="bot")])
# the CTRL1 bar lies between the two halves of g3f, which join on the switch track
middle = Row(y, middle_units, ["zp", "x1", "VSS", "x2", "zn"], halves=("g3f",))

# Pull devices beside MZ1 and MZ2, across the middle row's VSS track. From the inner strip,
# XM5O and XM6O drop onto the gate bars of the stage-2 halves and XM3O rises to the left half
# of g3f. Their straps face away from the drains and reach the FASTONB columns on Metal2.
PULLS = [("g5f", drivers, -15.0), ("g6f", drivers, 15.0), ("g3f", middle, -12.4)]  # drain, row, outer edge
vss_level = middle.tracks["VSS"][0]
for drain, row, outer in PULLS:
    device = mos("nmos", SIZES["PULL"]["w"], SWITCH_LENGTH, 1, inward(outer, "PULL"),
                 vss_level - SIZES["PULL"]["w"] / 2)
    level = row.tracks[row.key(drain, outer)][0]
    rising = level > device["y"]
    drain_strip, source_strip = sorted(device["strips"], key=abs)
    # a falling drain ends on the Metal1 gate bar, whose own vias stand too close for another
    if rising:
        box("m1", drain_strip - 0.08, device["y"] + device["finger"], drain_strip + 0.08, level)
        via1(drain_strip, level)
        row.extend(drain, level, drain_strip)
    else:
        box("m1", drain_strip - 0.08, level, drain_strip + 0.08, device["y"])
    via1(source_strip, vss_level)
    gate_x, gate_level = gate_via(device, "bot" if rising else "top")
    column_x = FAST_X["FASTONB"] if outer < 0 else -FAST_X["FASTONB"]
    box("m2", min(gate_x, column_x) - 0.2, gate_level - 0.14, max(gate_x, column_x) + 0.2, gate_level + 0.14)
    drop(column_x, gate_level)
    fast_levels[("FASTONB", column_x)].append(gate_level)
y += middle.finger + GAP

# Switches: NMOS row, then the PMOS row in its own NWell strip. Each switch's terminals
# join on vertical Metal2 jumpers, and the nets run on Metal3 tracks across the block.
SWITCHES = [  # left half, from the axis outward: (network, a, b, gate phase)
    (1, "botp1", "ctrl1", 2), (1, "botp1", "VB1", 1), (1, "topp1", "VCM1", 1), (1, "topp1", "x1", 2),
    (2, "botp2", "ctrl2", 2), (2, "botp2", "VB2", 1), (2, "topp2", "VCM", 1), (2, "topp2", "OUTP", 2),
]
SWITCH_START, SWITCH_PITCH = 9.5, 1.5
tall_n = max(SIZES[name]["wn"] / SIZES[name]["ng"] for name in ("S1", "SW"))
tall_p = max(SIZES[name]["wp"] / SIZES[name]["ng"] for name in ("S1", "SW"))
switch_n = y + 0.5
switch_p = switch_n + tall_n + 1.5


def switch_pair(name, x, inner=False):
    """Inner jumpers join the strips only across the gap between the rows. They reach fewer
    tracks, but the jumpers of a tall switch then run beside each other for less length."""
    size = SIZES[name]
    n = mos("nmos", size["wn"], SWITCH_LENGTH, size["ng"], x, switch_n)
    p = mos("pmos", size["wp"], SWITCH_LENGTH, size["ng"], x, switch_p)
    if inner:
        low, high = switch_n + n["finger"] - 0.25, switch_p + 0.25
    else:
        low, high = switch_n + 0.25, switch_p + p["finger"] - 0.25
    for strip in n["strips"]:
        via1(strip, low)
        via1(strip, high)
        box("m2", strip - 0.14, low - 0.15, strip + 0.14, high + 0.15)
    return n, p


switch_devices = []
for sign in (-1, 1):
    for k, (network, a, b, phase) in enumerate(SWITCHES):
        x = sign * (SWITCH_START + k * SWITCH_PITCH) - switch_width("SW") / 2
        n, p = switch_pair("SW", x)
        nets = (a, b) if sign < 0 else (mirror(a), mirror(b))
        switch_devices.append((n, p, nets, phase))
s1_n, s1_p = switch_pair("S1", -switch_width("S1") / 2)

# gate bars: inner ones (PHI2 on the NMOS, PHI2B on the PMOS) run across the whole block
edge = SWITCH_START + len(SWITCHES) * SWITCH_PITCH + 1.0
PHASE_X = {"PHI2B": edge + 0.8, "PHI2": edge + 1.5, "PHI1B": edge + 2.2, "PHI1": edge + 2.9}


def switch_bar(devices, side, x_column, finger):
    """Gate bar over the given devices, carried out to the phase column at x_column."""
    spans = []
    for device in devices:
        spans.append(strap(dict(device, finger=finger), side))
        # the NMOS bar clears the taller stage-1 short, so shorter fingers reach it in poly
        if side == "top" and device["finger"] < finger:
            for a, b in device["gates"]:
                box("poly", a, device["y"] + device["finger"], b, spans[-1][2])
    level = spans[0][2]
    left = min(min(s[0] for s in spans), x_column - 0.2)
    right = max(max(s[1] for s in spans), x_column + 0.2)
    box("m1", left, level - 0.14, right, level + 0.14)
    via1(x_column, level, pad1=False)
    drop(x_column, level)
    return level


def phase_group(phase, sign=None):
    return [(n, p) for n, p, _, ph in switch_devices
            if ph == phase and (sign is None or (n["x"] < 0) == (sign < 0))]


level_phi2 = switch_bar([n for n, _ in phase_group(2)], "top", -PHASE_X["PHI2"], tall_n)
level_phi2b = switch_bar([p for _, p in phase_group(2)], "bot", -PHASE_X["PHI2B"], SIZES["SW"]["wp"])
for sign in (-1, 1):
    level_phi1 = switch_bar([n for n, _ in phase_group(1, sign)], "bot", sign * PHASE_X["PHI1"], SIZES["SW"]["wn"])
    level_phi1b = switch_bar([p for _, p in phase_group(1, sign)], "top", sign * PHASE_X["PHI1B"], SIZES["SW"]["wp"])

# the stage-1 short has its gates outside, on Metal3 stubs to the phase columns
s1_low = strap(s1_n, "bot")
s1_high = strap(s1_p, "top")
for (first, last, level), net in ((s1_low, "PHI2B"), (s1_high, "PHI2")):
    box("m1", first, level - 0.14, last, level + 0.14)
    via1(0, level, pad1=False)
    via2(0, level)
    box("m3", -PHASE_X[net] - 0.2, level - 0.14, 0.2, level + 0.14)
    via3(-PHASE_X[net], level)

# both halves of PHI1 and PHI1B meet on Metal3 straps outside the block
strap_phi1 = s1_low[2] - 0.6
strap_phi1b = s1_high[2] + 0.6
for net, level in (("PHI1", strap_phi1), ("PHI1B", strap_phi1b)):
    box("m3", -PHASE_X[net] - 0.2, level - 0.14, PHASE_X[net] + 0.2, level + 0.14)
    via3(-PHASE_X[net], level)
    via3(PHASE_X[net], level)

# Metal3 tracks of the switch nets, each switch terminal on its own jumper. The fast-range nets
# share the levels of CMFB nets that stop short of the gaps beside the stage-1 short: g3f lies
# between botp1 and botn1, and g5f and g6f between topp2 and topn2, within reach of XG5's
# inner jumpers.
SWITCH_TRACKS = ["ctrl1", "topp1", "VB1", ("botp1", "g3f"), "VCM1", "x1", "x2", "ctrl2", ("topp2", "g5f"),
                 "VB2", "botp2", "VCM", "OUTP"]
track_low = switch_n + 0.5
track_step = (switch_p + SIZES["SW"]["wp"] - 0.5 - track_low) / (len(SWITCH_TRACKS) - 1)
assert track_step >= 0.5, "switch tracks do not fit"
switch_levels = {}
for i, nets in enumerate(SWITCH_TRACKS):
    for net in nets if isinstance(nets, tuple) else (nets,):
        switch_levels[net] = track_low + i * track_step
        if net not in ("x1", "x2"):
            switch_levels[mirror(net)] = switch_levels[net]
switch_spans = {}


def switch_extend(net, x):
    low, high = switch_spans.get(net, (x, x))
    switch_spans[net] = (min(low, x), max(high, x))


for n, p, nets, phase in switch_devices:
    for strip, net in zip(n["strips"], nets):
        via2(strip, switch_levels[net], narrow=True)
        switch_extend(net, strip)
# the short's even finger count leaves x2 only the inner strips, as in the schematic
for i, strip in enumerate(s1_n["strips"]):
    net = "x1" if i % 2 == 0 else "x2"
    via2(strip, switch_levels[net], narrow=True)
    switch_extend(net, strip)

# Fast-range switches in the gaps beside the stage-1 short: XG5 and its mirror image XG6, and
# XG3 with its CTRL1 strip under the CTRL1 column. Positions are outer edges.
FAST_SWITCHES = [("G5", "x1", "g5f", -8.35), ("G5", "x2", "g6f", 8.35), ("G3", "g3f", "ctrl1", -4.26)]
level_on = strap_phi1 - 0.6
level_onb = s1_high[2] - 1.0
fast_spans = {}


def fast_line(net, x, level):
    """Metal2 from a gate via to the FASTON line under the block, or up to the FASTONB line over it."""
    line = level_on if net == "FASTON" else level_onb
    box("m2", x - 0.14, min(line, level) - 0.16, x + 0.14, max(line, level) + 0.16)
    if net == "FASTONB":
        via2(x, line, narrow=True)
    low, high = fast_spans.get(net, (x, x))
    fast_spans[net] = (min(low, x), max(high, x))


for name, a, b, outer in FAST_SWITCHES:
    n, p = switch_pair(name, inward(outer, name), inner=name == "G5")
    for i, strip in enumerate(n["strips"]):
        net = a if i % 2 == 0 else b
        if name == "G5":
            assert n["y"] + n["finger"] < switch_levels[net] < p["y"], "XG5 jumpers miss their tracks"
        via2(strip, switch_levels[net], narrow=True)
        switch_extend(net, strip)
    for device, side, net in ((n, "bot", "FASTON"), (p, "top", "FASTONB")):
        x, level = gate_via(device, side)
        fast_line(net, x, level)
        assert level_on < level < level_onb - 0.5, "fast gate straps do not clear their lines"

# FASTON and FASTONB lines, out to their columns
for (net, x), levels in fast_levels.items():
    line = level_on if net == "FASTON" else level_onb
    low, high = fast_spans[net]
    fast_spans[net] = (min(low, x), max(high, x))
    if net == "FASTON":
        drop(x, line)
    else:
        via3(x, line)
    levels.append(line)
for net, (low, high) in fast_spans.items():
    level = level_on if net == "FASTON" else level_onb
    box("m2" if net == "FASTON" else "m3", low - 0.2, level - 0.14, high + 0.2, level + 0.14)

switch_top = switch_p + tall_p + 0.5
sntap_y = switch_top + 0.5
SNTAP_X = snap(edge + 0.3)
tap("ntap1", -SNTAP_X, sntap_y, SNTAP_X, sntap_y + 1)
box("nwell", -SNTAP_X - 0.24, switch_p - 0.5, SNTAP_X + 0.24, sntap_y + 1.24)

PTAP_X = snap(PHASE_X["PHI1"] + 1.5)
ptap_y1 = sntap_y + 1 + 1.5
ring("ptap1", -PTAP_X - 1, ptap_y0, PTAP_X + 1, ptap_y1)

# MIM field: stage-2 CMFB capacitors, stage-1 CMFB capacitors, Cc, then the output pair. Plates
# come down on tabs to Metal4 columns, the bottom plate on Metal5, the top plate on TopMetal1.
CAP_GAP = 4.0
row_y = [ptap_y1 + 2.5]
row_y.append(row_y[0] + SIZES["C1"]["l"] + CAP_GAP)
row_y.append(row_y[1] + SIZES["C1"]["l"] + CAP_GAP)
C2_X1 = -1.25
C1_X1 = C2_X1 - SIZES["C2"]["w"] - 3.0

# The stage-2 network takes the row next to the NMOS block, which keeps CTRL2 short.
# Tabs of the upper row are shifted so that its columns pass those of the lower row. Its
# bottom tabs move further in, which keeps the CTRL1 columns 1.35 um from those of CTRL2.
NETWORK_ROW = {2: 0, 1: 1}
ROW_SHIFT = [0.0, 0.7]
BOTTOM_SHIFT = [0.0, 1.35]
CAPS = [  # (size, right edge of the left one, row, top net, bottom net)
    ("C2", C2_X1, NETWORK_ROW[1], "x1", "ctrl1"), ("C1", C1_X1, NETWORK_ROW[1], "topp1", "botp1"),
    ("C2", C2_X1, NETWORK_ROW[2], "OUTP", "ctrl2"), ("C1", C1_X1, NETWORK_ROW[2], "topp2", "botp2"),
    ("CC", C2_X1, 2, "zp", "OUTP"),
]
OUTP_X = C2_X1 - SIZES["C2"]["w"] + 1.2 + ROW_SHIFT[NETWORK_ROW[2]]
cap_tabs = []


TAB_DROP = 1.3


def top_tab(x, y):
    box("tm1", x - 0.82, y - TAB_DROP - 0.7, x + 0.82, y + 0.6)
    square("m5", x, y - TAB_DROP, 0.38)
    square("tv1", x, y - TAB_DROP, 0.21)
    via4(x, y - TAB_DROP)


def bottom_tab(x, y):
    box("m5", x - 0.3, y - TAB_DROP - 0.4, x + 0.3, y - 0.5)
    via4(x, y - TAB_DROP)


def mim(name, x, y):
    pcell("cmim", {"w": f"{SIZES[name]['w']:g}u", "l": f"{SIZES[name]['l']:g}u"}, x, y)


for name, right, row, top_net, bottom_net in CAPS:
    size = SIZES[name]
    for sign in (-1, 1):
        x0 = right - size["w"] if sign < 0 else -right
        mim(name, x0, row_y[row])
        if name == "CC":
            # Cc: the top tab between the CMFB capacitors, the bottom tab on the OUTP column
            top_x, bottom_x = -7.7, OUTP_X
        else:
            top_x = right - size["w"] + 1.2 + ROW_SHIFT[row]
            bottom_x = right - 1.0 - BOTTOM_SHIFT[row]
        top_x, bottom_x = sign * -top_x, sign * -bottom_x
        top_tab(top_x, row_y[row])
        bottom_tab(bottom_x, row_y[row])
        nets = (top_net, bottom_net) if sign < 0 else (mirror(top_net), mirror(bottom_net))
        cap_tabs.append((nets[0], top_x, row_y[row] - TAB_DROP))
        cap_tabs.append((nets[1], bottom_x, row_y[row] - TAB_DROP))

# Output pair on top, by the axis. Each top plate drops to its own output's column. The bottom
# plates cross the axis above the row on Metal5 to the other output's column, the left one
# higher, so that neither strap meets the other's stub.
row_y.append(row_y[2] + SIZES["CC"]["l"] + CAP_GAP)
cd_top = row_y[3] + SIZES["CD"]["l"]
for sign, height in ((-1, 2.5), (1, 1.5)):
    x0 = C2_X1 - SIZES["CD"]["w"] if sign < 0 else -C2_X1
    mim("CD", x0, row_y[3])
    own, other = ("OUTP", "OUTN") if sign < 0 else ("OUTN", "OUTP")
    top_tab(-sign * OUTP_X, row_y[3])
    cap_tabs.append((own, -sign * OUTP_X, row_y[3] - TAB_DROP))
    stub = sign * (-C2_X1 + SIZES["CD"]["w"] - 1.0)
    level = cd_top + height
    box("m5", stub - 0.3, cd_top + 0.4, stub + 0.3, level + 0.2)
    box("m5", stub, level - 0.2, sign * OUTP_X, level + 0.2)
    via4(sign * OUTP_X, level)
    cap_tabs.append((other, sign * OUTP_X, level))

# Columns: each net's Metal4 column drops onto its tracks and tabs
ROW_COLUMNS = {  # net: (x of the left column, rows it reaches)
    "tail": (-4.0, [tail, quad_low, quad_high]),
    "INP": (-3.3, [quad_low, quad_high]),
    "BP": (-6.5, [tail]),
    "VRZ": (-8.5, [middle]),
}
for net, (x, rows) in ROW_COLUMNS.items():
    for sign in (-1, 1):
        name = net if sign < 0 else mirror(net)
        levels = [r.connect(name, sign * x) for r in rows]
        pin = name if name in ("INP", "INN", "BP", "VRZ") and (sign < 0 or name != mirror(name)) else None
        low = min(levels)
        if pin in ("INP", "INN"):
            low -= 1.0
        column(name, sign * x, low, max(levels), pin=pin)

# long columns: rows, switch tracks and capacitor tabs
LONG = {
    "x1": [quad_low, quad_high, drivers, middle],
    "OUTP": [loads, drivers],
    "ctrl1": [middle],
    "ctrl2": [loads],
    "zp": [middle],
    "topp1": [], "botp1": [], "topp2": [], "botp2": [],
}
tab_x = {net: x for net, x, level in cap_tabs if x < 0}
for net, rows in LONG.items():
    for sign in (-1, 1):
        name = net if sign < 0 else mirror(net)
        x = -sign * tab_x[net]
        levels = [r.connect(name, x) for r in rows]
        if name in switch_levels:
            switch_extend(name, x)
            via3(x, switch_levels[name])
            levels.append(switch_levels[name])
        levels += [level for n, tx, level in cap_tabs if n == name and abs(tx - x) < 1e-6]
        # the core's own nets are labelled too, so probes still find them when LVS fails
        labelled = name in ("OUTP", "OUTN", "x1", "x2") or name in ("ctrl1", "ctrl2") and sign < 0
        column(name, x, min(levels), max(levels), pin=name if labelled else None)

# fast-range gates, each column from its row to its switch track
FAST_COLUMNS = [("g5f", -9.4, drivers), ("g6f", 9.4, drivers), ("g3f", -6.7, middle), ("g3f", 6.7, middle)]
for net, x, row in FAST_COLUMNS:
    level = row.connect(net, x)
    switch_extend(net, x)
    via3(x, switch_levels[net])
    column(net, x, level, switch_levels[net])

for (net, x), levels in fast_levels.items():
    column(net, x, min(levels), max(levels), pin=net if x < 0 else None)

# switch-only nets: one column each, on the left
for k, net in enumerate(["VCM1", "VB1", "VCM", "VB2"]):
    x = -(14.5 + 0.7 * k)
    switch_extend(net, x)
    via3(x, switch_levels[net])
    column(net, x, switch_levels[net] - 1.0, switch_levels[net] + 1.0, pin=net)

for net, (low, high) in switch_spans.items():
    level = switch_levels[net]
    box("m3", low - 0.2, level - 0.14, high + 0.2, level + 0.14)

# nets that share a level must keep Metal3 space between their tracks and pads
for net, (low, high) in switch_spans.items():
    for other, (low2, high2) in switch_spans.items():
        if other != net and switch_levels[other] == switch_levels[net] and low < low2 < high + 0.75:
            raise RuntimeError(f"switch tracks {net} and {other} meet at y = {switch_levels[net]:.2f}")

# phase columns
for net, x in PHASE_X.items():
    levels = {"PHI2": [level_phi2, s1_high[2]], "PHI2B": [level_phi2b, s1_low[2]],
              "PHI1": [level_phi1, strap_phi1], "PHI1B": [level_phi1b, strap_phi1b]}[net]
    column(net, -x, min(levels), max(levels), pin=net)
    if net in ("PHI1", "PHI1B"):
        column(net, x, min(levels), max(levels))

# Supplies: source tracks run out to the rings; the switch NWell takes VDD on two columns,
# which drop onto the top of the VDD ring between the first two CMFB switches of each side, so
# that they stay clear of the other columns however wide the tail row is drawn
for row, net, ring_x in ((tail, "VDD", NTAP_X), (loads, "VDD", NTAP_X),
                         (quad_low, "tail", QUAD_X), (quad_high, "tail", QUAD_X)):
    for sign in (-1, 1):
        row.extend(net, row.tracks[net][0], sign * (ring_x + 0.5))
        via1(sign * (ring_x + 0.5), row.tracks[net][0], pad1=False)
for row in (drivers, middle):
    for sign in (-1, 1):
        row.extend("VSS", row.tracks["VSS"][0], sign * (PTAP_X + 0.5))
        via1(sign * (PTAP_X + 0.5), row.tracks["VSS"][0], pad1=False)
for sign in (-1, 1):
    x = sign * (SWITCH_START + SWITCH_PITCH / 2)
    for level in (ntap_y1 - 0.5, sntap_y + 0.5):
        via1(x, level, pad1=False)
        drop(x, level)
    column("VDD", x, ntap_y1 - 0.5, sntap_y + 0.5)
label("m1", "VDD", 0, ntap_y1 - 0.5)
label("m1", "VSS", 0, ptap_y0 + 0.5)

for row in (tail, quad_low, quad_high, loads, drivers, middle):
    row.finish()

# no two columns of different nets may overlap
for i, (net, x, low, high) in enumerate(columns):
    for other, x2, low2, high2 in columns[i + 1:]:
        if other != net and abs(x - x2) < 0.55 and low < high2 + 0.6 and low2 < high + 0.6:
            raise RuntimeError(f"columns {net} and {other} collide at x = {x:.2f}")

output = globals().get("out", "build/gds/ota.gds")
layout.write(output)
print(f"wrote {output}: {top.dbbox()}")
