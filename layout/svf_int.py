import os
import pya

# Writes build/layout/svf_int.gds and generates doc/svf_int.png, run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/svf_int.py

OUT = globals().get("out", "build/layout")
PNG = globals().get("png", "doc/svf_int.png")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("svf_int")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
WIRE = 0.4
PAD = 0.4    # square pads meet the minimum metal area of a lone stacked via


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(name, x0, x1, y, width=WIRE):
    box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(name, x, y0, y1, width=WIRE):
    box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via(x, y, low, high):
    """Stacked vias between two metals, with a square pad on every metal."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        metal = METALS[level]
        half = {"Metal5": 0.31 if last == 5 else PAD / 2, "TopMetal1": 0.82}.get(metal, PAD / 2)
        box(metal, x - half, y - half, x + half, y + half)
    for level in range(first, last):
        half = 0.21 if CUTS[level] == "TopVia1" else 0.095
        box(CUTS[level], x - half, y - half, x + half, y + half)


def label(metal, x, y, text):
    number = LAYERS[metal][0]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def pcell(name, x, y, params, mirror=False):
    cell = ly.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def um(value):
    return f"{value:.3f}u"


# MOS UNITS
# Every unit has its gate contact at the upper left, its odd strips joined above the gate bar
# (its top net) and its even strips joined below the channel (its bottom net).

class Unit:
    def __init__(self, kind, length, finger, fingers, top_net, bottom_net, gate_net, dummy=False, gate_down=False):
        self.kind, self.length, self.finger, self.fingers = kind, length, finger, fingers
        self.top_net, self.bottom_net, self.gate_net, self.dummy = top_net, bottom_net, gate_net, dummy
        self.gate_down = gate_down
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30

    def draw(self, x, y):
        pcell(self.kind, x, y, {"w": um(self.finger * self.fingers), "l": um(self.length), "ng": str(self.fingers)})
        f, p = self.finger, self.pitch
        strips = [x + 0.07 + k * p for k in range(self.fingers + 1)]
        gates = [x + 0.34 + k * p for k in range(self.fingers)]

        # gate bar and contact
        for gate in gates:
            box("GatPoly", gate, y + f, gate + self.length, y + f + 0.5)
        box("GatPoly", x - 0.53, y + f + 0.2, gates[-1] + self.length, y + f + 0.5)
        box("Cont", x - 0.46, y + f + 0.27, x - 0.30, y + f + 0.43)
        box("Metal1", x - 0.53, y + f + 0.2, x - 0.23, y + f + 0.5)
        self.gate_x, self.gate_y = x - 0.38, y + f + 0.35

        # strip bars
        odd, even = strips[1::2], strips[0::2]
        for strip in odd:
            box("Metal1", strip, y + f, strip + 0.16, y + f + 0.9)
        box("Metal1", odd[0], y + f + 0.6, odd[-1] + 0.16, y + f + 0.9)
        for strip in even:
            box("Metal1", strip, y - 0.9, strip + 0.16, y)
        box("Metal1", even[0], y - 0.9, even[-1] + 0.16, y - 0.6)
        self.top_x, self.top_y = (odd[0] + odd[-1] + 0.16) / 2, y + f + 0.75
        self.bottom_x, self.bottom_y = (even[0] + even[-1] + 0.16) / 2, y - 0.75
        if self.dummy:
            box("Metal1", x - 0.53, y - 0.9, x - 0.23, y + f + 0.9)
            box("Metal1", x - 0.53, y + f + 0.6, odd[0] + 0.16, y + f + 0.9)
            box("Metal1", x - 0.53, y - 0.9, even[0] + 0.16, y - 0.6)


class Row:
    def __init__(self, units, gap=1.0):
        self.units, self.gap = units, gap
        self.width = sum(unit.width for unit in units) + gap * (len(units) - 1) + 0.6

    def draw(self, x, y):
        self.finger = max(unit.finger for unit in self.units)
        cursor = x + 0.6
        for unit in self.units:
            unit.draw(cursor, y)
            cursor += unit.width + self.gap
        self.x0 = x
        self.low, self.high = y - 0.9, y + self.finger + 0.9


def nmos(length, finger, fingers, top_net, bottom_net, gate_net, gate_down=False):
    return Unit("nmos", length, finger, fingers, top_net, bottom_net, gate_net, gate_down=gate_down)


def pmos(length, finger, fingers, top_net, bottom_net, gate_net):
    return Unit("pmos", length, finger, fingers, top_net, bottom_net, gate_net)


def dummy(kind, length, finger, rail):
    return Unit(kind, length, finger, 2, rail, rail, rail, dummy=True)


# DEVICE ROWS
# Rows from the bottom: CMFB amplifier, signal pair with the feedforward copies, cascodes,
# PMOS cascodes, PMOS loads. Matched groups are split into units placed about a common centre.
# The common-mode clamp sits at the row ends: its reference and diode beside the CMFB
# amplifier, its gate pull-downs at both ends of the pair row (gates down to channel 1, so
# that no k track runs beside gp or gn), its copy beside the pm diode.

def pair_unit(net_drain, net_gate):
    return nmos(0.13, 2.0, 5, net_drain, "vss", net_gate)


cmfb = Row([dummy("nmos", 0.13, 2.0, "vss"),
            nmos(0.13, 2.0, 2, "tail", "pm", "cms"), nmos(0.13, 2.0, 2, "tail", "pg", "vmid"),
            nmos(0.13, 2.0, 2, "tail", "vss", "tgate"),
            nmos(0.13, 2.0, 2, "tail", "pg", "vmid"), nmos(0.13, 2.0, 2, "tail", "pm", "cms"),
            dummy("nmos", 0.13, 2.0, "vss"),
            nmos(0.13, 1.0, 1, "k", "vss", "k"), nmos(0.13, 1.0, 1, "k", "vss", "tgate")])
pair = Row([nmos(0.13, 1.0, 2, "gp", "vss", "k", gate_down=True), dummy("nmos", 0.13, 2.0, "vss"),
            pair_unit("xn", "gp"), pair_unit("xp", "gn"), pair_unit("xf", "gp"),
            pair_unit("xf", "gn"), pair_unit("xp", "gn"), pair_unit("xn", "gp"),
            dummy("nmos", 0.13, 2.0, "vss"), nmos(0.13, 1.0, 2, "gn", "vss", "k", gate_down=True)])
cascode = Row([nmos(0.13, 4.0, 5, "outn", "xn", "vcn"), nmos(0.13, 4.0, 5, "cf", "xf", "vcn"),
               nmos(0.13, 4.0, 5, "outp", "xp", "vcn")], gap=2.0)

QP, QN, FQ = ("yp", "outp"), ("yn", "outn"), ("yf", "cf")
pcascode = Row([dummy("pmos", 0.26, 4.0, "vdd")]
               + [pmos(0.26, 4.0, 8, *nets, "vcp") for nets in (QP, QN, FQ, QN, FQ, QP, FQ, QP, QN)]
               + [dummy("pmos", 0.26, 4.0, "vdd")])
load = Row([dummy("pmos", 0.26, 4.0, "vdd"), pmos(0.26, 3.0, 1, "vdd", "pg", "pg"),
            pmos(0.26, 3.0, 1, "vdd", "yp", "pg"), pmos(0.26, 3.0, 1, "vdd", "yf", "pm"),
            pmos(0.26, 3.0, 1, "vdd", "yn", "pg"),
            pmos(0.26, 4.0, 4, "vdd", "yp", "cf"), pmos(0.26, 4.0, 4, "vdd", "yf", "cf"),
            pmos(0.26, 4.0, 4, "vdd", "yn", "cf"), pmos(0.26, 4.0, 4, "vdd", "yn", "cf"),
            pmos(0.26, 4.0, 4, "vdd", "yf", "cf"), pmos(0.26, 4.0, 4, "vdd", "yp", "cf"),
            pmos(0.26, 3.0, 1, "vdd", "yn", "pg"), pmos(0.26, 3.0, 1, "vdd", "yf", "pm"),
            pmos(0.26, 3.0, 1, "vdd", "yp", "pg"),
            pmos(0.26, 3.0, 1, "vdd", "pm", "pm"), pmos(0.26, 1.0, 1, "vdd", "k", "cf"),
            dummy("pmos", 0.26, 4.0, "vdd")])

# CHANNELS
# Each channel holds Metal2 tracks in the order listed (bottom first). A unit reaches a track
# above it with Metal1 and a track below it with Metal3, so the two never cross. Blank tracks
# keep the gate and output tracks away from their neighbours.
channels = [
    ["vss", "pg", "pm"],
    ["vss", "tail", "cms", "vmid", "tgate", "k"],
    ["gp", "", "xn", "xf", "xp", "", "gn"],
    ["outp", "", "cf", "vcn", "", "outn"],
    ["yp", "yf", "yn", "pg", "pm", "vdd", "vcp", "k"],
    ["cf", "pg", "pm", "vdd"],
]
rows = [cmfb, pair, cascode, pcascode, load]
TRACK = 0.7
SPINES_LEFT = ["vss", "cf", "pg"]
SPINES_RIGHT = ["k", "vdd", "pm"]

array_width = max(row.width for row in rows)
spine_x = {}
for index, net in enumerate(SPINES_LEFT):
    spine_x[net] = -1.0 - TRACK * index
for index, net in enumerate(SPINES_RIGHT):
    spine_x[net] = array_width + 1.0 + TRACK * index

# rows and the tracks between them
track_y = []
y = 0.0
for number, row in enumerate(rows):
    tracks = channels[number]
    track_y.append({net: y + 0.45 + TRACK * k for k, net in enumerate(tracks)})
    y += 0.45 + TRACK * (len(tracks) - 1) + 1.4
    row.draw((array_width - row.width) / 2, y)
    y = row.high
tracks = channels[len(rows)]
track_y.append({net: y + 0.45 + TRACK * k for k, net in enumerate(tracks)})
array_top = y + 0.45 + TRACK * len(tracks)

# unit terminals onto the tracks
track_x = [{net: [] for net in channel} for channel in channels]
for number, row in enumerate(rows):
    below, above = track_y[number], track_y[number + 1]
    for unit in row.units:
        if unit.dummy:
            if unit.kind == "pmos":
                vwire("Metal1", unit.top_x, unit.top_y, above[unit.top_net])
                via(unit.top_x, above[unit.top_net], "Metal1", "Metal2")
                track_x[number + 1][unit.top_net].append(unit.top_x)
            else:
                via(unit.bottom_x, unit.bottom_y, "Metal1", "Metal3")
                vwire("Metal3", unit.bottom_x, unit.bottom_y, below[unit.bottom_net])
                via(unit.bottom_x, below[unit.bottom_net], "Metal2", "Metal3")
                track_x[number][unit.bottom_net].append(unit.bottom_x)
            continue
        if unit.gate_down:
            via(unit.gate_x, unit.gate_y, "Metal1", "Metal3")
            vwire("Metal3", unit.gate_x, unit.gate_y, below[unit.gate_net])
            via(unit.gate_x, below[unit.gate_net], "Metal2", "Metal3")
            track_x[number][unit.gate_net].append(unit.gate_x)
        up = [(unit.top_x, unit.top_y, unit.top_net)]
        if not unit.gate_down:
            up.insert(0, (unit.gate_x, unit.gate_y, unit.gate_net))
        for x, y0, net in up:
            vwire("Metal1", x, y0, above[net])
            via(x, above[net], "Metal1", "Metal2")
            track_x[number + 1][net].append(x)
        via(unit.bottom_x, unit.bottom_y, "Metal1", "Metal3")
        vwire("Metal3", unit.bottom_x, unit.bottom_y, below[unit.bottom_net])
        via(unit.bottom_x, below[unit.bottom_net], "Metal2", "Metal3")
        track_x[number][unit.bottom_net].append(unit.bottom_x)


def to_track(x, y, net, channel=None):
    """Riser in Metal3 from a via at (x, y) to the net's track, in the nearest channel that has it."""
    if channel is None:
        channel = min((k for k, tracks in enumerate(track_y) if net in tracks), key=lambda k: abs(track_y[k][net] - y))
    ty = track_y[channel][net]
    vwire("Metal3", x, y, ty)
    via(x, ty, "Metal2", "Metal3")
    track_x[channel][net].append(x)


# WELL AND TIES
box("NWell", pcascode.x0 - 0.4, pcascode.low - 0.9, pcascode.x0 + pcascode.width + 0.4, array_top + 2.0)
pcell("ntap1", pcascode.x0 + 0.4, array_top + 0.2, {"w": um(pcascode.width - 0.8), "l": "1u"})
for x in (pcascode.x0 + 0.9, pcascode.x0 + pcascode.width - 0.9):
    via(x, array_top + 0.7, "Metal1", "Metal2")
spine_ys = {net: [] for net in spine_x}
hwire("Metal2", pcascode.x0 + 0.9, spine_x["vdd"], array_top + 0.7)
via(spine_x["vdd"], array_top + 0.7, "Metal2", "Metal3")
spine_ys["vdd"].append(array_top + 0.7)

ptap_y = -1.6
pcell("ptap1", cmfb.x0, ptap_y, {"w": um(cmfb.width), "l": "1u"})
for x in (cmfb.x0 + 0.5, cmfb.x0 + cmfb.width - 0.5):
    via(x, ptap_y + 0.5, "Metal1", "Metal2")
hwire("Metal2", spine_x["vss"], cmfb.x0 + cmfb.width - 0.5, ptap_y + 0.5)
via(spine_x["vss"], ptap_y + 0.5, "Metal2", "Metal3")
spine_ys["vss"].append(ptap_y + 0.5)

# substrate ties beside the cascodes, which sit too far from the strip below the array
for x in (cascode.x0 - 2.0, cascode.x0 + cascode.width + 0.4):
    pcell("ptap1", x, cascode.low + 0.9, {"w": "1.6u", "l": "4u"})
    via(x + 0.8, cascode.low + 1.5, "Metal1", "Metal3")
    to_track(x + 0.8, cascode.low + 1.5, "vss", 1)

# PASSIVES
# The bias block on the left holds the coupling caps over the bias and tail resistors, with
# the gate trim caps in a column next to the array. The sense block on the right holds the
# sense resistors under the tail, sense and damping caps. Every passive reaches its net by a
# Metal3 riser onto the channel track, which runs out of the array to meet it.

RES_W = 0.5
SEG_PITCH = 1.4
RES_GAP = 2.5
RES_Y = -4.0
BUS_Y = RES_Y - 1.5


def resistor(x, y, length, segments, mirror=False):
    """Segments in series from the left edge x, returning both ends and the right edge."""
    width = (segments - 1) * SEG_PITCH + 0.5
    pcell("rppd", x + width if mirror else x, y, {"w": um(RES_W), "l": um(length), "NumberOfSegments": segments,
                                                   "SegmentSpacing": um(SEG_PITCH)}, mirror=mirror)
    first, last = x + 0.25, x + width - 0.25
    if mirror:
        first, last = last, first
    far = (last, y + length + 0.28) if segments % 2 else (last, y - 0.28)
    return (first, y - 0.28), far, x + width


def cap(x, y, size):
    pcell("cmim", x, y, {"w": um(size), "l": um(size)})


def top_plate(x, y, cx, cy, size):
    """TopMetal1 tab from the middle of the cap to a via stack at (x, y) outside it.

    The PCell draws its TopMetal1 inside the MIM edge for some sizes (2.7, 4, 4.2 and 12 um), so a
    tab that only abuts the edge leaves the top plate open.
    """
    box("TopMetal1", min(x - 0.82, cx + size / 2 - 0.82), min(y - 0.82, cy + size / 2 - 0.82),
        max(x + 0.82, cx + size / 2 + 0.82), max(y + 0.82, cy + size / 2 + 0.82))


bus_xs = {"vcm": [], "cm": []}


def to_bus(x, y, net):
    vwire("Metal3", x, y, BUS_Y)
    via(x, BUS_Y, "Metal2", "Metal3")
    bus_xs[net].append(x)


# gate trim caps, next to the array
CAP_GAP = 2.2
NF = 3.5                  # xnfp, xnfn
column = spine_x["pg"] - 1.0
nf_low = track_y[2]["gn"] + 0.15
ld_low = track_y[3]["outn"] - 0.8
trims = []
for size, top_net, bottom_net, low, shift in ((NF, "outn", "gn", nf_low, 0.0), (2.7, "gn", "yn", ld_low, -1.5)):
    trims.append((column - 0.6 - size + shift, low, size, top_net, bottom_net))
for size, top_net, bottom_net, low, shift in ((NF, "outp", "gp", nf_low, 0.0), (2.7, "gp", "yp", ld_low, -1.5)):
    trims.append((column - 0.6 - NF - CAP_GAP - size + shift, low, size, top_net, bottom_net))
for cx, cy, size, top_net, bottom_net in trims:
    cap(cx, cy, size)
    x = cx + size / 2
    if top_net.startswith("out"):
        top_plate(x, cy + size + 1.2, cx, cy, size)
        via(x, cy + size + 1.2, "Metal3", "TopMetal1")
        to_track(x, cy + size + 1.2, top_net)
        via(x, cy - 0.3, "Metal3", "Metal5")
        to_track(x, cy - 0.3, bottom_net)
    else:
        top_plate(x, cy - 1.2, cx, cy, size)
        via(x, cy - 1.2, "Metal3", "TopMetal1")
        to_track(x, cy - 1.2, top_net)
        via(x, cy + size + 0.3, "Metal3", "Metal5")
        to_track(x, cy + size + 0.3, bottom_net)
left_edge = min(cx for cx, *_ in trims) - 0.6

# bias block: coupling caps over the bias and tail resistors
CC = 25.0
cc_right = left_edge - 1.3
cc_x = cc_right - CC
cap(cc_x, -4.0, CC)
label("TopMetal1", cc_x + CC / 2, -4.0 + CC / 2, "inp")
via(cc_right + 0.3, track_y[2]["gp"], "Metal2", "Metal5")
track_x[2]["gp"].append(cc_right + 0.3)
cap(cc_x, -4.0 + CC + 2.0, CC)
label("TopMetal1", cc_x + CC / 2, -4.0 + 1.5 * CC + 2.0, "inn")
via(cc_right + 0.3, -4.0 + CC + 2.3, "Metal3", "Metal5")
to_track(cc_right + 0.3, -4.0 + CC + 2.3, "gn")

RB_LEN, RS_LEN, RT_LEN, DR_LEN = 25.0, 48.0, 48.0, 7.2
RB_SEGMENTS = 16

# each bias resistor under its own coupling cap
rb_width = (RB_SEGMENTS - 1) * SEG_PITCH + 0.5
rb_x = cc_x + CC / 2 - rb_width / 2
for net, y0 in (("gp", RES_Y), ("gn", RES_Y + CC + 2.0)):
    (bx, by), (tx, ty), _ = resistor(rb_x, y0, RB_LEN, RB_SEGMENTS)
    via(bx, by, "Metal1", "Metal3")
    to_bus(bx, by, "vcm")
    via(tx, ty, "Metal1", "Metal3")
    to_track(tx, ty, net)
(bx, by), (tx, ty), _ = resistor(cc_x - 1.0 - (SEG_PITCH + 0.5), RES_Y, RT_LEN, 2)
via(bx, by, "Metal1", "Metal3")
to_bus(bx, by, "vcm")
via(tx, ty, "Metal1", "Metal3")
to_track(tx, ty, "tgate")
hwire("Metal2", min(bus_xs["vcm"]), max(bus_xs["vcm"]), BUS_Y)
label("Metal2", min(bus_xs["vcm"]), BUS_Y, "vcm")

# sense block: sense resistors, vdd leg in the middle
sense_x = spine_x["pm"] + 1.3
ends = {}
x = sense_x
for name, mirror in (("rsp", False), ("rsu", False), ("rsn", True)):
    near, far, right = resistor(x, RES_Y, RS_LEN, 8, mirror)
    ends[name] = (near, far, x)
    x = right + RES_GAP
for name, net in (("rsp", "outp"), ("rsu", "vdd"), ("rsn", "outn")):
    (bx, by), (tx, ty), _ = ends[name]
    via(bx, by, "Metal1", "Metal3")
    to_bus(bx, by, "cm")
    via(tx, ty, "Metal1", "Metal3")
    to_track(tx, ty, net)

# tail cap: bottom plate onto vss, top plate out to the right onto tgate
CTG = 12.0
ctg_x, ctg_y = sense_x + 0.6, -3.0
cap(ctg_x, ctg_y, CTG)
via(ctg_x - 0.3, track_y[1]["vss"], "Metal2", "Metal5")
track_x[1]["vss"].append(ctg_x - 0.3)
tab = (ctg_x + CTG + 1.2, track_y[1]["tgate"])
top_plate(*tab, ctg_x, ctg_y, CTG)
via(*tab, "Metal2", "TopMetal1")
track_x[1]["tgate"].append(tab[0])

# damping resistor in the gap between rsp and rsu, its caps on either side
SMALL_TOP = track_y[3]["outp"] - 4.6
dr_x = ends["rsu"][2] - RES_GAP / 2 - 0.25
(d1x, d1y), (d2x, d2y), _ = resistor(dr_x, SMALL_TOP - 6.5, DR_LEN, 1)
sense_caps = [(dr_x + 0.25 - 1.05 - 2.2 - 4.2 - 5.0, 5.0, "outp", "cm"), (dr_x + 0.25 - 1.05 - 4.2, 4.2, "outp", "dr1"),
       (dr_x + 0.25 + 1.05, 4.2, "dr2", "outn"), (dr_x + 0.25 + 1.05 + 4.2 + 2.2, 5.0, "outn", "cm")]
for cx, size, top_net, bottom_net in sense_caps:
    cy = SMALL_TOP - size
    cap(cx, cy, size)
    x = cx + size / 2
    top_plate(x, SMALL_TOP + 1.2, cx, cy, size)
    if top_net == "dr2":
        via(x, SMALL_TOP + 1.2, "Metal4", "TopMetal1")
        via(d2x, d2y, "Metal1", "Metal4")
        hwire("Metal4", d2x, x, d2y)
        vwire("Metal4", x, d2y, SMALL_TOP + 1.2)
    else:
        via(x, SMALL_TOP + 1.2, "Metal3", "TopMetal1")
        to_track(x, SMALL_TOP + 1.2, top_net)
    if bottom_net == "dr1":
        via(x, cy - 0.3, "Metal4", "Metal5")
        via(d1x, d1y, "Metal1", "Metal4")
        hwire("Metal4", d1x, x, d1y)
        vwire("Metal4", x, d1y, cy - 0.3)
    elif bottom_net == "cm":
        via(x, cy - 0.3, "Metal3", "Metal5")
        to_bus(x, cy - 0.3, "cm")
    else:
        via(x, cy - 0.3, "Metal3", "Metal5")
        to_track(x, cy - 0.3, bottom_net)

# vdd sense cap over rsn
CSU = 4.0
csu_x, csu_y = ends["rsn"][2] + 3.0, track_y[4]["yp"] - 6.35
cap(csu_x, csu_y, CSU)
top_plate(csu_x + CSU / 2, csu_y + CSU + 1.2, csu_x, csu_y, CSU)
via(csu_x + CSU / 2, csu_y + CSU + 1.2, "Metal3", "TopMetal1")
to_track(csu_x + CSU / 2, csu_y + CSU + 1.2, "vdd", 4)
via(csu_x + CSU / 2, csu_y - 0.3, "Metal3", "Metal5")
to_bus(csu_x + CSU / 2, csu_y - 0.3, "cm")
hwire("Metal2", min(bus_xs["cm"]), max(bus_xs["cm"]), BUS_Y)
label("Metal2", min(bus_xs["cm"]), BUS_Y, "cm")

# TRACKS AND SPINES
for number, channel in enumerate(channels):
    for net in filter(None, channel):
        xs = list(track_x[number][net])
        y = track_y[number][net]
        if net in spine_x:
            xs.append(spine_x[net])
            via(spine_x[net], y, "Metal2", "Metal3")
            spine_ys[net].append(y)
        hwire("Metal2", min(xs), max(xs), y)
for net, x in spine_x.items():
    vwire("Metal3", x, min(spine_ys[net]), max(spine_ys[net]))

# PORTS
for net in ("vcn", "vcp", "vmid", "cms", "outp", "outn"):
    for number, channel in enumerate(track_y):
        if net in channel:
            label("Metal2", min(track_x[number][net]), channel[net], net)
for net in ("vdd", "vss"):
    label("Metal3", spine_x[net], max(spine_ys[net]), net)

# OUTPUT
os.makedirs(OUT, exist_ok=True)
ly.write(os.path.join(OUT, "svf_int.gds"))

view = pya.LayoutView()
view.load_layout(os.path.join(OUT, "svf_int.gds"), False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
extent = top.dbbox()
view.save_image(PNG, 1200, round(1200 * extent.height() / extent.width()) + 40)
