# Firkick gate booster layout

import klayout.db as db

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = 25

# rows and tracks in um
GATE_BAR = (8.215, 8.505)
TRACK_XA = 9.3
TRACK_XB = 10.1
STACK_Y = 11.4
RISER_TOP = 10.3
OWN_RISER_X = 4.0
GATE_RISER_X = 1.2
RING = (-12.5, -1.7, 12.5, 9.4)
RING_WIDTH = 0.5
EDGE_Y = -2.2
MIM_Y = 13.0
MIM_X = 1.6

# device origins at the lower left of each active area
REFILL_X = 1.0
START_Y = 2.5
PRECHARGE_Y = 4.0
PULLUP_X = 4.0
TAP_X = PULLUP_X + 4.58
PULLDOWN_X = 10.5

layout = db.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"
top = layout.create_cell("firkick_booster")


def layer(spec):
    return layout.layer(*spec)


def box(spec, x1, y1, x2, y2, side=1):
    if side < 0:
        x1, x2 = -x2, -x1
    top.shapes(layer(spec)).insert(db.DBox(x1, y1, x2, y2))


def label(spec, text, x, y, side=1):
    top.shapes(layout.layer(spec[0], LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x * side, y))))


def place(name, params, x, y, side=1):
    cell = layout.create_cell(name, "SG13_dev", params)
    if side > 0:
        transform = db.DTrans(db.DVector(x, y))
    else:
        transform = db.DTrans(db.DTrans.M90, db.DVector(-x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell


def via1(x, y, side=1):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)


def via1_column(x, y_bottom, count, side=1):
    for row in range(count):
        y = y_bottom + 0.095 + 0.41 * row
        via1(x, y, side)
    box(METAL1, x - 0.145, y_bottom - 0.05, x + 0.145, y_bottom + 0.41 * (count - 1) + 0.24, side)


def via2(x, y, side=1):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)


def contact(x, y, side=1):
    x, y = round(x * 200) / 200, round(y * 200) / 200
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, side)


def tap_strip(x1, y1, x2, y2, p_type, side=1):
    box(ACTIV, x1, y1, x2, y2, side)
    box(METAL1, x1, y1, x2, y2, side)
    if p_type:
        box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, side)

    # space contacts along the long side
    if x2 - x1 > y2 - y1:
        count = int((x2 - x1 - 0.3) / 0.5) + 1
        step = (x2 - x1 - 0.3) / max(count - 1, 1)
        for index in range(count):
            contact(x1 + 0.15 + step * index, (y1 + y2) / 2, side)
    else:
        count = int((y2 - y1 - 0.3) / 0.5) + 1
        step = (y2 - y1 - 0.3) / max(count - 1, 1)
        for index in range(count):
            contact((x1 + x2) / 2, y1 + 0.15 + step * index, side)


def half(side, own, output, pulldown_gate, plate):
    track_y = TRACK_XA if own == "XA" else TRACK_XB

    # stack the start-up diode under its refill device, VIN strip inward
    place("nmos", {"w": "0.5u", "l": "1u", "ng": "1"}, REFILL_X, START_Y, side)
    place("nmos", {"w": "4u", "l": "1u", "ng": "1"}, REFILL_X, PRECHARGE_Y, side)
    box(METAL1, REFILL_X + 0.07, 1.90, REFILL_X + 0.23, PRECHARGE_Y + 4, side)
    box(METAL1, REFILL_X + 1.45, START_Y, REFILL_X + 1.61, PRECHARGE_Y + 4, side)

    # tie the start-up gate to VIN below the column
    box(GATPOLY, REFILL_X + 0.34, 1.90, REFILL_X + 1.34, START_Y - 0.17, side)
    contact(REFILL_X + 0.84, 2.05, side)

    # bring the refill gate out above the column
    box(GATPOLY, REFILL_X + 0.34, PRECHARGE_Y + 4.1, REFILL_X + 1.34, 8.54, side)
    contact(REFILL_X + 0.84, 8.36, side)

    # place the pull-up and its tap in a well on the own boosted node
    place("pmos", {"w": "48u", "l": "0.25u", "ng": "6"}, PULLUP_X, 0, side)
    box(GATPOLY, PULLUP_X + 0.29, 8.10, PULLUP_X + 3.79, 8.54, side)
    for finger in range(6):
        contact(PULLUP_X + 0.465 + 0.63 * finger, 8.36, side)
    box(NWELL, PULLUP_X - 0.31, -0.31, TAP_X + 0.81, 8.31, side)
    tap_strip(TAP_X, 0, TAP_X + 0.5, 8, False, side)

    # join the refill gate and the pull-up gates
    box(METAL1, REFILL_X, GATE_BAR[0], PULLUP_X + 3.79, GATE_BAR[1], side)

    # place the pull-down, gate pin at the bottom edge
    place("nmos", {"w": "2u", "l": "0.25u", "ng": "1"}, PULLDOWN_X, 0, side)
    box(GATPOLY, PULLDOWN_X + 0.305, -0.60, PULLDOWN_X + 0.625, -0.10, side)
    contact(PULLDOWN_X + 0.465, -0.45, side)
    box(METAL1, PULLDOWN_X + 0.31, -0.85, PULLDOWN_X + 0.62, -0.32, side)
    via1(PULLDOWN_X + 0.465, -0.705, side)
    box(METAL2, PULLDOWN_X + 0.32, EDGE_Y, PULLDOWN_X + 0.61, -0.56, side)
    label(METAL2, pulldown_gate, PULLDOWN_X + 0.465, EDGE_Y + 0.2, side)

    # tie the pull-down source to the ring
    box(METAL1, PULLDOWN_X + 0.70, 0.8, RING[2] - RING_WIDTH, 1.2, side)

    # strap the refill source, pull-up sources and well tap
    strips = [REFILL_X + 1.53] + [PULLUP_X + 0.15 + 0.63 * k for k in (0, 2, 4, 6)] + [TAP_X + 0.25]
    for x in strips:
        via1_column(x, 5.70, 5, side)
    box(METAL2, REFILL_X + 1.33, 5.6, TAP_X + 0.45, 7.65, side)

    # strap the output drains, pin at the bottom edge
    drains = [PULLUP_X + 0.15 + 0.63 * k for k in (1, 3, 5)] + [PULLDOWN_X + 0.15]
    for x in drains:
        via1_column(x, 0.40, 3, side)
    box(METAL2, PULLUP_X + 0.6, 0.3, PULLDOWN_X + 0.35, 1.5, side)
    box(METAL2, 9.0, EDGE_Y, 9.4, 0.4, side)
    label(METAL2, output, 9.2, EDGE_Y + 0.2, side)

    # raise the gate bar to the other half's track
    # The XA and XB tracks differ only in height. Both gate risers reach the
    # upper one, so the two boosted nodes keep the same wire lengths.
    via1(GATE_RISER_X, 8.36, side)
    box(METAL2, GATE_RISER_X - 0.2, GATE_BAR[0], GATE_RISER_X + 0.2, RISER_TOP, side)

    # raise the source strap to the capacitor stack
    box(METAL2, OWN_RISER_X - 0.2, 7.0, OWN_RISER_X + 0.2, STACK_Y + 0.3, side)
    label(METAL2, own, OWN_RISER_X, STACK_Y - 0.6, side)

    # cross to the other half's gates
    box(METAL3, -GATE_RISER_X - 0.2, track_y - 0.2, OWN_RISER_X + 0.2, track_y + 0.2, side)
    via2(OWN_RISER_X, track_y, side)
    via2(-GATE_RISER_X, track_y, side)

    # stack up to the top plate strap
    x, y = OWN_RISER_X, STACK_Y
    via2(x, y, side)
    box(METAL3, x - 0.3, y - 0.3, x + 0.3, y + 0.3, side)
    box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
    box(METAL4, x - 0.3, y - 0.3, x + 0.3, y + 0.3, side)
    box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
    box(METAL5, x - 0.5, y - 0.5, x + 0.5, y + 0.5, side)
    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21, side)
    box(TOPMETAL1, x - 1.0, y - 1.0, x + 1.0, MIM_Y + 1.0, side)

    # place the booster capacitor
    place("cmim", {"w": "50u", "l": "50u"}, MIM_X, MIM_Y, side)

    # bring the bottom plate down to the cell edge
    box(METAL5, MIM_X + 42.8, EDGE_Y, MIM_X + 44.8, MIM_Y, side)
    label(METAL5, plate, MIM_X + 43.8, EDGE_Y + 0.5, side)


# draw the A half mirrored to the left
half(-1, "XA", "GA", "DN1", "BK2")
half(1, "XB", "GB", "DN2", "BK1")

# join both VIN strips and leave downward
box(METAL1, -REFILL_X - 0.97, 1.90, REFILL_X + 0.97, 2.20)
via1(0, 2.05)
box(METAL2, -0.2, EDGE_Y, 0.2, 2.2)
label(METAL2, "VIN", 0, EDGE_Y + 0.2)

# tie the substrate around both halves, between them and beside each pull-down
x1, y1, x2, y2 = RING
tap_strip(x1, y1, x2, y1 + RING_WIDTH, True)
tap_strip(x1, y2 - RING_WIDTH, x2, y2, True)
tap_strip(x1, y1 + RING_WIDTH, x1 + RING_WIDTH, y2 - RING_WIDTH, True)
tap_strip(x2 - RING_WIDTH, y1 + RING_WIDTH, x2, y2 - RING_WIDTH, True)
tap_strip(-0.25, 2.6, 0.25, y2 - RING_WIDTH, True)
for side in (-1, 1):
    tap_strip(9.7, y1 + RING_WIDTH, 10.0, y2 - RING_WIDTH, True, side)
label(METAL1, "VSS", 5.0, y1 + RING_WIDTH / 2)

layout.write(output)
