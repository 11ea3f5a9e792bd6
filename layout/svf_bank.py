import os

import pya

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# ARRAY GEOMETRY
UNIT = 9.12               # MIM side, 125 fF
PITCH = 11.72             # 2.6 um between MIMs keeps 1.4 um between the Metal5 plates, over the 0.6 um wide-metal space
PLATE = 0.6               # Metal5 beyond the MIM
ARRAY_Y = 58.5            # bottom of active row 0
CENTRE = UNIT / 2

# Bit of each p unit (columns 0 to 3, rows from the top). D is a spare dummy. Every bit sits on
# pairs that are point-symmetric about the centre of the p half. The n half (columns 4 to 7) is
# its mirror image in x, so each n unit sees what its p partner sees, and p meets n on one
# column boundary only.
P_MAP = [
    "3443",
    "4444",
    "4334",
    "21D2",
    "2012",
    "4334",
    "4444",
    "3443",
]

# Metal4 track of each bit under a p column, from the MIM's left edge (mirrored under n columns)
TRACK = {0: 0.70, 1: 2.20, 2: 3.70, 3: 5.20, 4: 6.70, "vss": 8.20}
TRACK_WIDTH = 0.2

# PERIPHERY
SLICE_ORDER = [3, 1, 0, 4, 2]   # left to right, bit 0 on the axis so that bp0 and bn0 stay equal
SLICE_PITCH = 25.5
STRAP = 1.5                     # bp and bn straps this far either side of a slice's centre
FINGER_PITCH = 0.51
FINGER_WIDTH = 6.0
NG = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
GATE_BAR_Y = 17.2               # b_k Metal1 bar above the tallest switch
PULLDOWN_Y = 18.3
RAIL_A_Y = 19.5
NWELL_Y = (21.0, 25.8)
PULLUP_Y = 22.3
RAIL_VDD_Y = 24.2
RAIL_B_Y = -2.0
# Bottom-plate buses, bn below bp with a wide gap: any bp to bn coupling sits across the open
# switch, where it adds straight to the differential capacitance at code 0.
BUS_Y = {"bn0": 27.5, "bn1": 29.0, "bn2": 30.5, "bn3": 32.0, "bn4": 33.5,
         "bp4": 38.0, "bp3": 39.5, "bp2": 41.0, "bp1": 42.5, "bp0": 44.0}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("svf_bank")
index = {name: layout.layer(*number) for name, number in LAYER.items()}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(index[layer]).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(layer, cx, cy, side, cell=None):
    box(layer, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2, cell)


def pcell(name, params, x, y, rotation=0, cell=None):
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise RuntimeError(f"PCell {name} was not created")
    (cell or top).insert(pya.CellInstArray(device.cell_index(), pya.Trans(rotation, False, um(x), um(y))))
    return device


def label(layer_number, text, x, y, half=0.1):
    pin = layout.layer(layer_number, 2)
    top.shapes(pin).insert(pya.Box(um(x - half), um(y - half), um(x + half), um(y + half)))
    top.shapes(pin).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def via1(cx, cy, cell=None):
    square("Via1", cx, cy, 0.19, cell)


def via2(cx, cy):
    square("Via2", cx, cy, 0.19)


def via3(cx, cy):
    square("Via3", cx, cy, 0.19)


def via4(cx, cy):
    square("Via4", cx, cy, 0.19)


# UNIT PLACEMENT
def column_x(column):
    return column * PITCH


def row_y(row):
    return ARRAY_Y + row * PITCH


def is_p(column):
    return column < 4


def slot_bit(column, row):
    return P_MAP[7 - row][column if is_p(column) else 7 - column]


def track_x(column, key):
    offset = TRACK[key]
    if not is_p(column):
        offset = UNIT - offset
    return column_x(column) + offset


for column in range(-1, 9):
    for row in range(-1, 9):
        pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, column_x(column), row_y(row))


# DUMMY RING AND SPARES
def dummy_tab(x0, y0, direction):
    # Top plate tied to the unit's own bottom plate by a TopVia1 on the Metal5 margin
    dx, dy = {"up": (0, 1), "down": (0, -1), "left": (-1, 0), "right": (1, 0)}[direction]
    cx, cy = x0 + CENTRE, y0 + CENTRE
    reach = CENTRE + 0.29
    x, y = cx + dx * reach, cy + dy * reach
    square("TopVia1", x, y, 0.42)
    inner, outer = CENTRE - 0.32, CENTRE + 0.92
    if dx:
        box("TopMetal1", cx + dx * inner, cy - 0.85, cx + dx * outer, cy + 0.85)
    else:
        box("TopMetal1", cx - 0.85, cy + dy * inner, cx + 0.85, cy + dy * outer)


for column in range(-1, 9):
    for row in range(-1, 9):
        if column not in (-1, 8) and row not in (-1, 8):
            continue
        x0, y0 = column_x(column), row_y(row)
        if row == -1:
            dummy_tab(x0, y0, "down")
        elif row == 8:
            dummy_tab(x0, y0, "up")
        elif column == -1:
            dummy_tab(x0, y0, "left")
        else:
            dummy_tab(x0, y0, "right")

# Ring bottom plates joined all round
for position in range(-1, 8):
    for row in (-1, 8):
        y0 = row_y(row)
        box("Metal5", column_x(position) + UNIT, y0 + CENTRE - 2.0, column_x(position + 1), y0 + CENTRE + 2.0)
    for column in (-1, 8):
        x0 = column_x(column)
        box("Metal5", x0 + CENTRE - 2.0, row_y(position) + UNIT, x0 + CENTRE + 2.0, row_y(position + 1))

# Spares: top plate tabbed outward into the column gap, bottom plate down a Metal4 track to the ring
spares = [(column, row) for column in range(8) for row in range(8) if slot_bit(column, row) == "D"]
for column, row in spares:
    dummy_tab(column_x(column), row_y(row), "left" if is_p(column) else "right")
    x = track_x(column, "vss")
    box("Metal4", x - TRACK_WIDTH / 2, row_y(-1) + CENTRE - 0.3, x + TRACK_WIDTH / 2, row_y(row) + CENTRE + 0.3)
    for y in (row_y(row) + CENTRE, row_y(-1) + CENTRE):
        via4(x, y)


# TOP PLATES
# One TopMetal1 plate over each half in place of 31 separate ones: the plates' edges carry most of
# a top plate's fringe to the substrate, and each fF there moves the top of the tuning range.
ring_high = row_y(8) + UNIT + PLATE
inset = 0.15
for columns in ((0, 3), (4, 7)):
    plate = pya.Region(pya.Box(um(column_x(columns[0]) + inset), um(row_y(0) + inset),
                               um(column_x(columns[1]) + UNIT - inset), um(row_y(7) + UNIT - inset)))
    for column, row in spares:
        if columns[0] <= column <= columns[1]:
            reach = -0.92 if is_p(column) else UNIT + 0.92
            x1, x2 = sorted((reach, UNIT - inset if is_p(column) else inset))
            plate -= pya.Region(pya.Box(um(column_x(column) + x1 - 1.64), um(row_y(row) + inset - 1.64),
                                        um(column_x(column) + x2 + 1.64), um(row_y(row) + UNIT - inset + 1.64)))
    top.shapes(index["TopMetal1"]).insert(plate)

    # Port strap over the ring, from the gap between the half's middle columns
    x = (column_x(columns[0]) + column_x(columns[1]) + UNIT) / 2
    box("TopMetal2", x - 1.0, row_y(7) + 1.0, x + 1.0, ring_high + 4.0)
    for y in (row_y(7) + 2.0, row_y(7) + 6.0):
        square("TopVia2", x, y, 0.9)
    label(134, "p" if columns[0] == 0 else "n", x, ring_high + 3.0)


# SWITCHES
def switch_cell(bit):
    ng = NG[bit]
    cell = layout.create_cell(f"svf_bank_switch{bit}")
    pcell("nmos", {"w": f"{ng * FINGER_WIDTH:g}u", "l": "0.13u", "ng": str(ng)}, 0, 0, cell=cell)
    width = 0.3 + ng * FINGER_PITCH

    # Odd strips are bp (via high), even strips bn (via low)
    for strip in range(ng + 1):
        x = 0.15 + FINGER_PITCH * strip
        y = 4.5 if strip % 2 else 1.5
        box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145, cell)
        via1(x, y, cell)

    # Gate bar joining every finger
    box("GatPoly", 0.255, 6.10, width - 0.255, 6.55, cell)
    for finger in range(ng):
        x = 0.405 + FINGER_PITCH * finger
        box("Cont", x - 0.08, 6.25, x + 0.08, 6.41, cell)
    box("Metal1", 0.325, 6.20, width - 0.325, 6.46, cell)
    return cell, width


slice_x = {}
for position, bit in enumerate(SLICE_ORDER):
    slice_x[bit] = PITCH * 3.5 + CENTRE + (position - 2) * SLICE_PITCH

straps = {}
for bit, x in slice_x.items():
    cell, width = switch_cell(bit)
    # R90 maps the local (u, v) to (-v, u): the active is centred on the slice
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(1, False, um(x + 3.0), 0)))
    box("Metal1", x - 3.46, width - 0.6, x - 3.20, GATE_BAR_Y + 0.3)
    straps[f"bp{bit}"] = x - STRAP
    straps[f"bn{bit}"] = x + STRAP
    box("Metal1", x - 6.9, GATE_BAR_Y, x + 6.9, GATE_BAR_Y + 0.3)
    label(8, f"b{bit}", x, GATE_BAR_Y + 0.15)

    # Pull-downs, drain under the strap and source up to rail A
    for side in (-1, 1):
        strap = x + side * STRAP
        origin = strap - 0.66 if side < 0 else strap - 0.15
        pcell("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, origin, PULLDOWN_Y)
        gate = origin + 0.405
        source = origin + (0.15 if side < 0 else 0.66)
        box("GatPoly", gate - 0.15, PULLDOWN_Y - 0.47, gate + 0.15, PULLDOWN_Y - 0.15)
        box("Cont", gate - 0.08, PULLDOWN_Y - 0.40, gate + 0.08, PULLDOWN_Y - 0.24)
        box("Metal1", gate - 0.08, GATE_BAR_Y, gate + 0.08, PULLDOWN_Y - 0.19)
        box("Metal1", strap - 0.105, PULLDOWN_Y + 0.105, strap + 0.105, PULLDOWN_Y + 0.395)
        via1(strap, PULLDOWN_Y + 0.25)
        box("Metal1", source - 0.08, PULLDOWN_Y + 0.3, source + 0.08, RAIL_A_Y + 0.3)

    # Pull-ups, drain under the strap and source up to the vdd rail
    for side in (-1, 1):
        strap = x + side * STRAP
        origin = strap - 10.59 if side < 0 else strap - 0.15
        pcell("pmos", {"w": "0.15u", "l": "10u", "ng": "1"}, origin, PULLUP_Y)
        gate = origin + 5.37
        source = origin + (0.15 if side < 0 else 10.59)
        box("GatPoly", gate - 0.15, PULLUP_Y - 0.47, gate + 0.15, PULLUP_Y - 0.09)
        box("Cont", gate - 0.08, PULLUP_Y - 0.40, gate + 0.08, PULLUP_Y - 0.24)
        box("Metal1", gate - 0.15, PULLUP_Y - 0.58, gate + 0.15, PULLUP_Y - 0.19)
        via1(gate, PULLUP_Y - 0.385)
        box("Metal2", gate - 0.15, GATE_BAR_Y - 0.05, gate + 0.15, PULLUP_Y - 0.23)
        via1(gate, GATE_BAR_Y + 0.15)
        box("Metal1", strap - 0.105, PULLUP_Y - 0.1, strap + 0.105, PULLUP_Y + 0.4)
        via1(strap, PULLUP_Y + 0.15)
        box("Metal1", source - 0.08, PULLUP_Y + 0.2, source + 0.08, RAIL_VDD_Y + 0.3)

left = min(slice_x.values()) - 12.6
right = max(slice_x.values()) + 12.6

# RAILS AND WELLS
for y in (RAIL_B_Y, RAIL_A_Y):
    pcell("ptap1", {"w": "1u", "l": f"{right - left:.2f}u"}, right, y, rotation=1)
    box("Metal1", left - 2.0, y + 0.08, right + 2.0, y + 0.92)
pcell("ntap1", {"w": "1u", "l": f"{right - left:.2f}u"}, right, RAIL_VDD_Y, rotation=1)
box("Metal1", left, RAIL_VDD_Y + 0.08, right, RAIL_VDD_Y + 0.92)
box("NWell", left - 0.4, NWELL_Y[0], right + 0.4, NWELL_Y[1])
label(8, "vdd", slice_x[4], RAIL_VDD_Y + 0.5)
label(8, "vss", slice_x[4], RAIL_A_Y + 0.5)

# Ring to vss down both sides of the periphery
corner_y = row_y(-1) + CENTRE
for column, edge in ((-1, left - 2.0), (8, right + 1.2)):
    x = column_x(column) + CENTRE
    for layer in ("Metal4", "Metal3", "Metal2", "Metal1"):
        square(layer, x, corner_y, 1.2)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            via4(x + dx, corner_y + dy)
            via3(x + dx, corner_y + dy)
            via2(x + dx, corner_y + dy)
            via1(x + dx, corner_y + dy)
    box("Metal1", min(x, edge), corner_y - 0.4, max(x, edge + 0.8), corner_y + 0.4)
    box("Metal1", edge, RAIL_B_Y + 0.08, edge + 0.8, corner_y + 0.4)


# BOTTOM PLATES
bus_span = {net: [straps[net], straps[net]] for net in BUS_Y}

for column in range(8):
    side = "bp" if is_p(column) else "bn"
    rows = {}
    for row in range(8):
        bit = slot_bit(column, row)
        if bit != "D":
            rows.setdefault(int(bit), []).append(row)
    for bit, used in rows.items():
        net = f"{side}{bit}"
        x = track_x(column, bit)
        highest = row_y(max(used)) + CENTRE + 1.3
        box("Metal4", x - TRACK_WIDTH / 2, BUS_Y[net] - 0.2, x + TRACK_WIDTH / 2, highest)
        via3(x, BUS_Y[net])
        for row in used:
            for dy in (-1.0, 1.0):
                via4(x, row_y(row) + CENTRE + dy)
        bus_span[net][0] = min(bus_span[net][0], x)
        bus_span[net][1] = max(bus_span[net][1], x)

for net, (low, high) in bus_span.items():
    y = BUS_Y[net]
    box("Metal3", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    x = straps[net]
    box("Metal2", x - 0.15, 0.0, x + 0.15, y + 0.15)
    via2(x, y)


# OUTPUT
OUT = globals().get("out", "build/layout")
PNG = globals().get("png", "doc/svf_bank.png")
os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "svf_bank.gds"))

# Generates doc/svf_bank.png
view = pya.LayoutView()
view.load_layout(os.path.join(OUT, "svf_bank.gds"), False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, 800, 1000)
