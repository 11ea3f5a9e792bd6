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
    def __init__(self, kind, length, finger, fingers, top_net, bottom_net, gate_net, dummy=False):
        self.kind, self.length, self.finger, self.fingers = kind, length, finger, fingers
        self.top_net, self.bottom_net, self.gate_net, self.dummy = top_net, bottom_net, gate_net, dummy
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


def nmos(length, finger, fingers, top_net, bottom_net, gate_net):
    return Unit("nmos", length, finger, fingers, top_net, bottom_net, gate_net)


def pmos(length, finger, fingers, top_net, bottom_net, gate_net):
    return Unit("pmos", length, finger, fingers, top_net, bottom_net, gate_net)


def dummy(kind, length, finger, rail):
    return Unit(kind, length, finger, 2, rail, rail, rail, dummy=True)


# DEVICE ROWS
# Rows from the bottom: CMFB amplifier, signal pair with the feedforward copies, cascodes,
# PMOS cascodes, PMOS loads. Matched groups are split into units placed about a common centre.

def pair_unit(net_drain, net_gate):
    return nmos(0.13, 2.0, 5, net_drain, "vss", net_gate)


cmfb = Row([dummy("nmos", 0.13, 2.0, "vss"),
            nmos(0.13, 2.0, 2, "tail", "pm", "cms"), nmos(0.13, 2.0, 2, "tail", "pg", "vmid"),
            nmos(0.13, 2.0, 2, "tail", "vss", "tgate"),
            nmos(0.13, 2.0, 2, "tail", "pg", "vmid"), nmos(0.13, 2.0, 2, "tail", "pm", "cms"),
            dummy("nmos", 0.13, 2.0, "vss")])
pair = Row([dummy("nmos", 0.13, 2.0, "vss"),
            pair_unit("xn", "gp"), pair_unit("xp", "gn"), pair_unit("xf", "gp"),
            pair_unit("xf", "gn"), pair_unit("xp", "gn"), pair_unit("xn", "gp"),
            dummy("nmos", 0.13, 2.0, "vss")])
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
            pmos(0.26, 3.0, 1, "vdd", "pm", "pm"), dummy("pmos", 0.26, 4.0, "vdd")])

# CHANNELS
# Each channel holds Metal2 tracks in the order listed (bottom first). A unit reaches a track
# above it with Metal1 and a track below it with Metal3, so the two never cross.
channels = [
    ["vss", "pg", "pm"],
    ["vss", "tail", "cms", "vmid", "tgate"],
    ["gp", "xn", "xf", "xp", "gn"],
    ["outp", "cf", "vcn", "outn"],
    ["yp", "yf", "yn", "pg", "pm", "vdd", "vcp"],
    ["cf", "pg", "pm", "vdd"],
]
rows = [cmfb, pair, cascode, pcascode, load]
TRACK = 0.7
SPINES_LEFT = ["gp", "vss", "outp", "yp", "cf", "pg"]
SPINES_RIGHT = ["gn", "vdd", "outn", "yn", "tgate", "pm"]

array_width = max(row.width for row in rows)
ARRAY_X = 8.0

# height plan of the passives below the array
RB_LEN, RS_LEN, RT_LEN, DR_LEN = 26.67, 25.6, 19.2, 7.2
RES_GAP = 2.5
BS_NETS = ["gp", "gn", "tgate"]
AB_NETS = ["yp", "gp", "vss", "outp", "dr1", "tgate", "cm", "outn", "vdd", "gn", "yn"]
BC_NETS = ["gp", "", "outp", "dr2", "outn", "", "gn"]    # blanks keep gate lanes away from output lanes
ROW_B = 0.0
GAP_BS = ROW_B + RB_LEN + 0.43 + 1.6
ROW_S = GAP_BS + TRACK * len(BS_NETS) + 1.2
GAP_AB = ROW_S + RS_LEN + 0.43 + 1.6
tier_b = GAP_AB + TRACK * len(AB_NETS) + 1.6
tier_b_height = DR_LEN + 0.9
GAP_BC = tier_b + tier_b_height + 1.6
ARRAY_Y = GAP_BC + TRACK * len(BC_NETS) + 1.2
spine_x = {}
for index, net in enumerate(SPINES_LEFT):
    spine_x[net] = ARRAY_X - 1.0 - TRACK * index
for index, net in enumerate(SPINES_RIGHT):
    spine_x[net] = ARRAY_X + array_width + 1.0 + TRACK * index

# rows and the tracks between them
track_y = []
y = ARRAY_Y
for number, row in enumerate(rows):
    tracks = channels[number]
    track_y.append({net: y + 0.45 + TRACK * k for k, net in enumerate(tracks)})
    y += 0.45 + TRACK * (len(tracks) - 1) + 1.4
    row.draw(ARRAY_X + (array_width - row.width) / 2, y)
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
        for x, y0, net in ((unit.gate_x, unit.gate_y, unit.gate_net), (unit.top_x, unit.top_y, unit.top_net)):
            vwire("Metal1", x, y0, above[net])
            via(x, above[net], "Metal1", "Metal2")
            track_x[number + 1][net].append(x)
        via(unit.bottom_x, unit.bottom_y, "Metal1", "Metal3")
        vwire("Metal3", unit.bottom_x, unit.bottom_y, below[unit.bottom_net])
        via(unit.bottom_x, below[unit.bottom_net], "Metal2", "Metal3")
        track_x[number][unit.bottom_net].append(unit.bottom_x)

# tracks, out to their spines
spine_ys = {}
for number, channel in enumerate(channels):
    for net in channel:
        xs = list(track_x[number][net])
        y = track_y[number][net]
        if net in spine_x:
            xs.append(spine_x[net])
            via(spine_x[net], y, "Metal2", "Metal3")
            spine_ys.setdefault(net, []).append(y)
        hwire("Metal2", min(xs), max(xs), y)

# WELL AND TIES
well_low = pcascode.low - 0.9
box("NWell", pcascode.x0 - 0.4, well_low, pcascode.x0 + pcascode.width + 0.4, array_top + 2.0)
pcell("ntap1", pcascode.x0 + 0.4, array_top + 0.2, {"w": um(pcascode.width - 0.8), "l": "1u"})
for x in (pcascode.x0 + 0.9, pcascode.x0 + pcascode.width - 0.9):
    via(x, array_top + 0.7, "Metal1", "Metal2")
vdd_tie_y = array_top + 0.7
hwire("Metal2", pcascode.x0 + 0.9, spine_x["vdd"], vdd_tie_y)
via(spine_x["vdd"], vdd_tie_y, "Metal2", "Metal3")
spine_ys["vdd"].append(vdd_tie_y)

ptap_y = ARRAY_Y - 1.6
tap_x0, tap_x1 = cmfb.x0, cmfb.x0 + cmfb.width
pcell("ptap1", tap_x0, ptap_y, {"w": um(tap_x1 - tap_x0), "l": "1u"})
for x in (tap_x0 + 0.5, tap_x1 - 0.5):
    via(x, ptap_y + 0.5, "Metal1", "Metal2")
hwire("Metal2", spine_x["vss"], tap_x1 - 0.5, ptap_y + 0.5)
via(spine_x["vss"], ptap_y + 0.5, "Metal2", "Metal3")
spine_ys["vss"].append(ptap_y + 0.5)

# PASSIVES
# The bias resistors (row B) lie at the bottom under the coupling caps, and the sense
# resistors (row S) above them under the tail and vdd sense caps, both in Metal5 and
# TopMetal1. The small caps and the damping resistor sit above (tier B). Metal4 lanes in
# the gaps carry every passive to its spine or neighbour.

RES_W = 0.5
SEG_PITCH = 1.4


def resistor(x, y, length, segments, mirror=False):
    """Segments in series from the left edge x, returning both ends and the right edge."""
    width = (segments - 1) * SEG_PITCH + 0.5
    pcell("rppd", x + width if mirror else x, y, {"w": um(RES_W), "l": um(length), "NumberOfSegments": segments,
                                                   "SegmentSpacing": um(SEG_PITCH)}, mirror=mirror)
    first, last = x + 0.25, x + width - 0.25
    if mirror:
        first, last = last, first
    top_end = (last, y + length + 0.28) if segments % 2 else (last, y - 0.28)
    return (first, y - 0.28), top_end, x + width


def cap(x, y, size):
    pcell("cmim", x, y, {"w": um(size), "l": um(size)})


lanes = {}
lane_xs = {}


def to_lane(x, y, gap, net):
    """Riser in Metal3 from a via at (x, y) to the net's Metal4 lane in a gap."""
    lane = lanes[gap][net]
    vwire("Metal3", x, y, lane)
    via(x, lane, "Metal3", "Metal4")
    lane_xs.setdefault((gap, net), []).append(x)


center = ARRAY_X + array_width / 2
ends = {}

# row B: bias pair, then the tail resistor
bias_width = 2 * (14 * SEG_PITCH + 0.5) + RES_GAP
x = center - bias_width / 2
for name, mirror in (("rbp", False), ("rbn", True)):
    bottom, top_end, x = resistor(x, ROW_B, RB_LEN, 15, mirror)
    ends[name] = (bottom, top_end)
    x += RES_GAP
ends["rt"] = resistor(x, ROW_B, RT_LEN, 5)[:2]

lanes["bs"] = {net: GAP_BS + TRACK * k for k, net in enumerate(BS_NETS)}

# row S: sense resistors, vdd leg in the middle
sense_width = 3 * (14 * SEG_PITCH + 0.5) + 2 * RES_GAP
x = center - sense_width / 2
for name, mirror in (("rsp", False), ("rsu", False), ("rsn", True)):
    bottom, top_end, x = resistor(x, ROW_S, RS_LEN, 15, mirror)
    ends[name] = (bottom, top_end)
    x += RES_GAP
cm_riser = center - sense_width / 2 + (14 * SEG_PITCH + 0.5) + RES_GAP / 2

lanes["ab"] = {net: GAP_AB + TRACK * k for k, net in enumerate(AB_NETS)}

# resistor ends
bus = {"vcm": ROW_B - 1.2, "cm": ROW_S - 1.2}
bus_xs = {"cm": [cm_riser], "vcm": []}
for name, bottom_net, top_net, gap in (("rbp", "vcm", "gp", "bs"), ("rbn", "vcm", "gn", "bs"), ("rt", "vcm", "tgate", "bs"),
                                       ("rsp", "cm", "outp", "ab"), ("rsu", "cm", "vdd", "ab"), ("rsn", "cm", "outn", "ab")):
    (bx, by), (tx, ty) = ends[name]
    vwire("Metal1", bx, by, bus[bottom_net])
    via(bx, bus[bottom_net], "Metal1", "Metal2")
    bus_xs[bottom_net].append(bx)
    via(tx, ty, "Metal1", "Metal3")
    to_lane(tx, ty, gap, top_net)
for net, xs in bus_xs.items():
    hwire("Metal2", min(xs), max(xs), bus[net])
label("Metal2", min(bus_xs["vcm"]), bus["vcm"], "vcm")
via(cm_riser, bus["cm"], "Metal2", "Metal3")
to_lane(cm_riser, bus["cm"], "ab", "cm")

# coupling caps over row B
CC = 25.0
for cx, bottom_net, port, shift in ((center - 1.0 - CC, "gp", "inp", 3.0), (center + 1.0, "gn", "inn", -3.0)):
    cap(cx, ROW_B + 0.6, CC)
    label("TopMetal1", cx + CC / 2, ROW_B + 0.6 + CC / 2, port)
    vx = cx + CC / 2 + shift
    via(vx, ROW_B + 0.6 + CC + 0.3, "Metal3", "Metal5")
    to_lane(vx, ROW_B + 0.6 + CC + 0.3, "bs", bottom_net)

# tail and vdd sense caps over row S
CTG, CSU = 12.0, 4.0
ctg_x, ctg_y = center - CTG / 2 - 3.0, ROW_S + 2.0
cap(ctg_x, ctg_y, CTG)
tab_x = ctg_x + CTG
box("TopMetal1", tab_x - 1.0, ctg_y + CTG - 1.64 - 1.0, tab_x + 2.4, ctg_y + CTG - 1.0)
via(tab_x + 1.6, ctg_y + CTG - 1.82, "Metal3", "TopMetal1")
to_lane(tab_x + 1.6, ctg_y + CTG - 1.82, "ab", "tgate")
via(ctg_x + 5.0, ctg_y + CTG + 0.3, "Metal3", "Metal5")
to_lane(ctg_x + 5.0, ctg_y + CTG + 0.3, "ab", "vss")

csu_x, csu_y = center + 5.5, ROW_S + 16.0
cap(csu_x, csu_y, CSU)
box("TopMetal1", csu_x - 2.4, csu_y + CSU - 2.64, csu_x + 1.0, csu_y + CSU - 1.0)
via(csu_x - 1.6, csu_y + CSU - 1.82, "Metal3", "TopMetal1")
to_lane(csu_x - 1.6, csu_y + CSU - 1.82, "ab", "vdd")
via(csu_x + 2.0, csu_y + CSU + 0.3, "Metal3", "Metal5")
to_lane(csu_x + 2.0, csu_y + CSU + 0.3, "ab", "cm")

# tier B: small caps and the damping resistor, mirrored about the centre
small_p = [("ldp", 2.7, "gp", "yp"), ("nfp", 2.5, "outp", "gp"), ("csp", 5.0, "outp", "cm"), ("dcp", 4.2, "outp", "dr1")]
small_n = [("ldn", 2.7, "gn", "yn"), ("nfn", 2.5, "outn", "gn"), ("csn", 5.0, "outn", "cm"), ("dcn", 4.2, "dr2", "outn")]
CAP_GAP = 4.0
lanes["bc"] = {net: GAP_BC + TRACK * k for k, net in enumerate(BC_NETS)}

dr_x = center - 0.25
resistor(dr_x, tier_b + 0.45, DR_LEN, 1)
via(dr_x + 0.25, tier_b + 0.45 - 0.28, "Metal1", "Metal3")
to_lane(dr_x + 0.25, tier_b + 0.45 - 0.28, "ab", "dr1")
via(dr_x + 0.25, tier_b + 0.45 + DR_LEN + 0.28, "Metal1", "Metal3")
to_lane(dr_x + 0.25, tier_b + 0.45 + DR_LEN + 0.28, "bc", "dr2")


def small_cap(cx, size, top_net, bottom_net):
    cy = tier_b + (tier_b_height - size) / 2
    cap(cx, cy, size)
    tx = cx + size / 2
    box("TopMetal1", tx - 0.82, cy + size - 1.0, tx + 0.82, cy + size + 2.3)
    via(tx, cy + size + 1.5, "Metal3", "TopMetal1")
    to_lane(tx, cy + size + 1.5, "bc", top_net)
    via(tx, cy - 0.3, "Metal3", "Metal5")
    to_lane(tx, cy - 0.3, "ab", bottom_net)


x_left = dr_x - CAP_GAP + 0.5
x_right = dr_x + 0.5 + CAP_GAP
for (_, size_p, top_p, bottom_p), (_, size_n, top_n, bottom_n) in zip(reversed(small_p), reversed(small_n)):
    x_left -= size_p
    small_cap(x_left, size_p, top_p, bottom_p)
    x_left -= CAP_GAP
    small_cap(x_right, size_n, top_n, bottom_n)
    x_right += size_n + CAP_GAP

# lanes out to the spines
for gap, nets in lanes.items():
    for net, y in nets.items():
        xs = list(lane_xs.get((gap, net), []))
        if not xs:
            continue
        if net in spine_x:
            xs.append(spine_x[net])
            via(spine_x[net], y, "Metal3", "Metal4")
            spine_ys[net].append(y)
        hwire("Metal4", min(xs), max(xs), y)

for net, x in spine_x.items():
    vwire("Metal3", x, min(spine_ys[net]), max(spine_ys[net]))

# PORTS
for net in ("vcn", "vcp", "vmid", "cms"):
    for number, channel in enumerate(track_y):
        if net in channel:
            label("Metal2", min(track_x[number][net]), channel[net], net)
for net in ("outp", "outn", "vdd", "vss"):
    label("Metal3", spine_x[net], max(spine_ys[net]), net)
label("Metal4", min(lane_xs[("ab", "cm")]), lanes["ab"]["cm"], "cm")

# OUTPUT
os.makedirs(OUT, exist_ok=True)
ly.write(os.path.join(OUT, "svf_int.gds"))

view = pya.LayoutView()
view.load_layout(os.path.join(OUT, "svf_int.gds"), False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(PNG, 900, 900)
