# Firkick pump layout

import math

import pya

OUTPUT = globals().get('output', 'build/gds/firkick_pump.gds')

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0),
}
TEXT = 25
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
CUTS = {'Metal1': 'Via1', 'Metal2': 'Via2', 'Metal3': 'Via3', 'Metal4': 'Via4', 'Metal5': 'TopVia1'}

# cut size, pitch and margin to the metal edge
# Via pitch is 0.48 so that any array meets V1.b1, and TopVia1 keeps TopMetal1's 0.42 enclosure.
CUT_RULES = {
    'Cont': (0.16, 0.36, 0.07),
    'Via1': (0.19, 0.48, 0.06), 'Via2': (0.19, 0.48, 0.06),
    'Via3': (0.19, 0.48, 0.06), 'Via4': (0.19, 0.48, 0.06),
    'TopVia1': (0.42, 0.84, 0.42),
}

# placement, in um
GAP = 1.0                         # half gap between the two capacitors of a row
CAP = 57.7
STRIP = 26.4                      # device strip between the capacitor rows
C2_Y = 0.0
C1_Y = C2_Y + CAP + 1.2 + STRIP
BOTTOM_PLATE = C2_Y + CAP + 0.6   # top edge of the lower row's Metal5
TOP_PLATE = C1_Y - 0.6            # bottom edge of the upper row's Metal5

# rows of the strip
P2_BUS = (BOTTOM_PLATE + 0.9, BOTTOM_PLATE + 1.9)
RES_Y = BOTTOM_PLATE + 9.9
ROW_Y = BOTTOM_PLATE + 12.7       # bottom of the M2 and M3 diffusion
P1_BUS = (TOP_PLATE - 1.9, TOP_PLATE - 0.9)
TIE_Y = (BOTTOM_PLATE + 2.4, ROW_Y - 1.8, TOP_PLATE - 2.2)
CROSS_Y = ROW_Y - 2.4
PHASE_Y = BOTTOM_PLATE + 6.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('firkick_pump')
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def pcell(name, **params):
    cell = layout.create_cell(name, 'SG13_dev', {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f'no PCell {name} in SG13_dev')
    return cell


class Side:
    """Draws in branch A's frame. Branch B is the same drawing mirrored about x = 0."""

    def __init__(self, mirrored, suffix):
        self.trans = pya.DTrans(pya.DTrans.M90) if mirrored else pya.DTrans()
        self.suffix = suffix

    def rect(self, layer, x1, y1, x2, y2):
        top.shapes(index[layer]).insert(self.trans * pya.DBox(x1, y1, x2, y2))

    def label(self, layer, name, x, y):
        text = pya.DText(name.replace('#', self.suffix), x, y)
        top.shapes(layout.layer(LAYERS[layer][0], TEXT)).insert(self.trans * text)

    def place(self, cell, trans):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * trans))

    def cuts(self, layer, x1, y1, x2, y2):
        size, pitch, margin = CUT_RULES[layer]
        columns = max(1, math.floor((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, math.floor((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = round(left + i * pitch, 3), round(bottom + j * pitch, 3)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            self.cuts(CUTS[metal], x1, y1, x2, y2)

    def column(self, x, y1, y2, end1, end2):
        """Metal2 from (x, y1) to (x, y2), 0.4 wide, with a stack to end1 and to end2."""
        low, high = min(y1, y2), max(y1, y2)
        self.rect('Metal2', x, low, x + 0.4, high)
        for y, end in ((y1, end1), (y2, end2)):
            if end != 'Metal2':
                box = (x, y, x + 0.4, y + 0.4) if y == low else (x, y - 0.4, x + 0.4, y)
                self.stack(*box, *sorted((end, 'Metal2'), key=METALS.index))

    def ptap(self, x1, y1, x2, y2, inset=0.0):
        """Substrate tie. Its contacts stop inset short of each end, clear of any tie that it crosses."""
        self.rect('Activ', x1, y1, x2, y2)
        self.rect('pSD', x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        self.rect('Metal1', x1, y1, x2, y2)
        if x2 - x1 > y2 - y1:
            self.cuts('Cont', x1 + inset, y1, x2 - inset, y2)
        else:
            self.cuts('Cont', x1, y1 + inset, x2, y2 - inset)

    def ntap(self, x1, y1, x2, y2):
        self.rect('Activ', x1, y1, x2, y2)
        self.rect('Metal1', x1, y1, x2, y2)
        self.cuts('Cont', x1, y1, x2, y2)

    def mos(self, kind, w, l, ng, trans, gate_side='S', pad_end='left', pad_gap=0.5):
        """A kit MOS with sources strapped above, drains below and the gates joined on gate_side.

        Returns the source bar, drain bar and gate pad in branch A's frame.
        """
        self.place(pcell(kind, w=f'{w}u', l=f'{l}u', ng=ng), trans)
        finger = w / ng
        pitch = l + 0.38
        stripes = [0.07 + k * pitch for k in range(ng + 1)]
        end = ng * pitch + 0.3
        sources, drains = stripes[0::2], stripes[1::2]

        # extend the finger straps past the gate bar
        if gate_side == 'S':
            source_reach, drain_reach, gate_bar = finger + 1.0, -0.8, (finger + 0.18, finger + 0.48)
        else:
            source_reach, drain_reach, gate_bar = finger + 0.8, -1.0, (-0.48, -0.18)
        shapes = [('Metal1', pya.DBox(x, finger, x + 0.16, source_reach)) for x in sources]
        shapes += [('Metal1', pya.DBox(x, drain_reach, x + 0.16, 0)) for x in drains]

        # join sources and drains
        source_bar = pya.DBox(sources[0] - 0.1, source_reach - 0.4, sources[-1] + 0.26, source_reach)
        drain_bar = pya.DBox(drains[0] - 0.1, drain_reach, drains[-1] + 0.26, drain_reach + 0.4)
        shapes += [('Metal1', source_bar), ('Metal1', drain_bar)]

        # join the gates and contact them beyond the diffusion
        if pad_end == 'left':
            pad_x = (-pad_gap - 0.4, -pad_gap)
        else:
            pad_x = (end + pad_gap, end + pad_gap + 0.4)
        pad = pya.DBox(pad_x[0], gate_bar[0] - 0.05, pad_x[1], gate_bar[1] + 0.05)
        centre = pad.center()
        shapes += [
            ('GatPoly', pya.DBox(min(pad_x[0], 0.34), gate_bar[0], max(pad_x[1], end - 0.34), gate_bar[1])),
            ('GatPoly', pad), ('Metal1', pad),
            ('Cont', pya.DBox(centre.x - 0.08, centre.y - 0.08, centre.x + 0.08, centre.y + 0.08)),
        ]
        for layer, box in shapes:
            top.shapes(index[layer]).insert(self.trans * trans * box)
        return {'S': trans * source_bar, 'D': trans * drain_bar, 'G': trans * pad}


def branch(side):
    # place the pump capacitors
    cmim = pcell('cmim', w=f'{CAP}u', l=f'{CAP}u')
    side.place(cmim, pya.DTrans(-GAP - CAP, C1_Y))
    side.place(cmim, pya.DTrans(-GAP - CAP, C2_Y))

    # strap the top plates down to the buses
    x = -34.0
    side.rect('TopMetal1', x, C2_Y + CAP - 1.0, x + 2.2, P2_BUS[1] + 0.6)
    side.stack(x, BOTTOM_PLATE + 0.6, x + 2.2, P2_BUS[1] + 0.6, 'Metal3', 'Metal5')
    side.cuts('TopVia1', x, BOTTOM_PLATE + 0.6, x + 2.2, P2_BUS[1] + 0.6)
    side.rect('TopMetal1', x, P1_BUS[0] - 0.6, x + 2.2, C1_Y + 1.0)
    side.stack(x, P1_BUS[0] - 0.6, x + 2.2, TOP_PLATE - 0.6, 'Metal3', 'Metal5')
    side.cuts('TopVia1', x, P1_BUS[0] - 0.6, x + 2.2, TOP_PLATE - 0.6)

    # run the plate buses
    side.rect('Metal3', -58.6, P2_BUS[0], -3.0, P2_BUS[1])
    side.rect('Metal3', -58.6, P1_BUS[0], -3.0, P1_BUS[1])
    side.label('Metal3', 'P2#', -20.0, sum(P2_BUS) / 2)
    side.label('Metal3', 'P1#', -20.0, sum(P1_BUS) / 2)

    # lay the resistor along x with its Q end outside
    # The ends are the contact heads of the rhigh PCell, rotated with it.
    res_x = -57.1
    side.place(pcell('rhigh', w='0.5u', l='40u', b=8), pya.DTrans(3, False, res_x, RES_Y))
    q_end = pya.DBox(res_x - 0.41, RES_Y - 0.48, res_x - 0.15, RES_Y - 0.02)
    p2_end = pya.DBox(res_x + 41.43, RES_Y - 5.92, res_x + 41.69, RES_Y - 5.46)

    # place the odd switch and its well switches in well VA
    m2 = side.mos('pmos', 100, 0.5, 10, pya.DTrans(-57.5, ROW_Y), gate_side='D', pad_end='right')
    mv1 = side.mos('pmos', 1, 0.5, 1, pya.DTrans(-44.6, ROW_Y + 6.2), gate_side='D', pad_end='left')
    mv2 = side.mos('pmos', 1, 0.5, 1, pya.DTrans(pya.DTrans.M0, pya.DVector(-44.6, ROW_Y + 3.4)),
                   gate_side='D', pad_end='right')
    side.rect('NWell', -57.9, ROW_Y - 0.4, -41.2, ROW_Y + 10.4)
    side.ntap(-42.1, ROW_Y, -41.6, ROW_Y + 10.0)

    # place the output switch and its well switches in well WA
    # M3's gate pad stands 1.4 um off so that a second well tie fits at the axis end.
    # Without it the far fingers sit more than 20 um from a tie (LU.a).
    m3 = side.mos('pmos', 80, 0.5, 16, pya.DTrans(pya.DTrans.M0, pya.DVector(-17.48, ROW_Y + 5.0)),
                  gate_side='S', pad_end='right', pad_gap=1.4)
    mw1 = side.mos('pmos', 1, 0.5, 1, pya.DTrans(-21.0, ROW_Y + 3.0), gate_side='S', pad_end='left')
    mw2 = side.mos('pmos', 1, 0.5, 1, pya.DTrans(pya.DTrans.M0, pya.DVector(-21.0, ROW_Y + 2.0)),
                   gate_side='S', pad_end='left')
    side.rect('NWell', -23.4, ROW_Y - 0.4, -1.9, ROW_Y + 5.4)
    side.ntap(-23.0, ROW_Y, -22.5, ROW_Y + 5.0)
    side.ntap(-2.6, ROW_Y, -2.2, ROW_Y + 5.0)

    # lay the input switch along x with VIN at the axis
    m1 = side.mos('nmos', 40, 1, 2, pya.DTrans(3, False, -22.6, ROW_Y + 10.0), gate_side='S', pad_end='left')

    # wire P2 to the resistor, the output switch and the gates that it drives
    side.rect('Metal1', p2_end.left - 0.07, p2_end.bottom, p2_end.right + 0.07, p2_end.top)
    side.column(p2_end.left - 0.07, P2_BUS[0], p2_end.top, 'Metal3', 'Metal1')
    for x in (-14.0, -9.5, -5.0):
        side.column(x, P2_BUS[0], m3['S'].top, 'Metal3', 'Metal1')
    side.rect('Metal1', -21.9, m3['S'].bottom, m3['S'].left, m3['S'].top)
    side.rect('Metal1', -21.9, m3['S'].bottom, -21.5, mw2['G'].top)
    side.column(mw1['S'].left - 0.02, m3['S'].bottom, mw1['S'].top, 'Metal1', 'Metal1')
    spine = mv1['G'].left
    side.column(spine, P2_BUS[0], mv1['G'].top, 'Metal3', 'Metal1')
    side.rect('Metal1', spine, m2['G'].bottom, m2['G'].right, m2['G'].top)
    side.stack(spine, m2['G'].bottom, spine + 0.4, m2['G'].top, 'Metal1', 'Metal2')
    side.rect('Metal1', spine, mv2['S'].bottom, mv2['S'].right, mv2['S'].top)
    side.stack(spine, mv2['S'].bottom, spine + 0.4, mv2['S'].top, 'Metal1', 'Metal2')

    # wire P1 to the input switch, the odd switch and the well switches
    d1 = m1['D']
    side.rect('Metal1', d1.left, d1.bottom - 0.3, d1.right, d1.top + 0.3)
    side.column(d1.left, d1.bottom - 0.3, P1_BUS[1], 'Metal1', 'Metal3')
    for x in (-56.6, -53.0, -49.4):
        side.column(x, m2['S'].bottom, P1_BUS[1], 'Metal1', 'Metal3')
    side.column(mv1['S'].left, mv1['S'].bottom, P1_BUS[1], 'Metal1', 'Metal3')

    # ground the gate of the well tie to the tap beside the well
    gate = mv2['G']
    side.stack(gate.left, gate.bottom, gate.right, gate.top, 'Metal1', 'Metal2')
    side.rect('Metal2', gate.left, gate.bottom, -40.0, gate.top)
    side.stack(-40.4, gate.bottom, -40.0, gate.top, 'Metal1', 'Metal2')

    # wire Q from the odd switch to the resistor
    side.rect('Metal1', q_end.left - 0.07, q_end.bottom, q_end.right + 0.07, q_end.top)
    side.rect('Metal1', q_end.left - 0.07, m2['D'].bottom, m2['D'].left, m2['D'].top)
    side.column(q_end.left - 0.07, q_end.bottom, m2['D'].top, 'Metal1', 'Metal1')
    side.label('Metal1', 'Q#', m2['D'].center().x, m2['D'].center().y)

    # tie well VA to its well switches
    side.rect('Metal1', mv2['D'].left, mv2['D'].bottom, mv2['D'].right, mv1['D'].top)
    side.rect('Metal1', mv2['D'].right, ROW_Y + 4.6, -41.6, ROW_Y + 5.0)
    side.label('Metal1', 'V#', -41.85, ROW_Y + 5.0)

    # tie well WA to its well switches
    side.rect('Metal1', -23.0, ROW_Y + 2.3, mw1['D'].right, ROW_Y + 2.7)
    side.label('Metal1', 'W#', -22.75, ROW_Y + 4.0)

    # wire OUT to the output switch and the well switches
    out = m3['D']
    side.rect('Metal1', -21.9, out.bottom, 0.0, out.top)
    side.rect('Metal1', -21.9, mw1['G'].bottom, -21.5, out.top)
    side.rect('Metal1', mw2['S'].left, mw2['S'].bottom, -18.8, mw2['S'].top)
    side.column(-19.2, mw2['S'].bottom, out.top, 'Metal1', 'Metal1')

    # join the input switch sources at the axis
    side.rect('Metal1', m1['S'].left, ROW_Y + 7.8, 0.0, ROW_Y + 9.2)
    side.label('Metal1', 'G#', m1['G'].center().x, m1['G'].center().y)

    # tie the substrate around the resistor and the odd switch
    side.ptap(-59.0, TIE_Y[0], -14.2, TIE_Y[0] + 0.4)
    for x, y1, y2 in ((-59.0, TIE_Y[0], TIE_Y[2]), (-14.6, TIE_Y[0], TIE_Y[1] + 0.4),
                      (-40.4, TIE_Y[1], TIE_Y[2]), (-24.4, TIE_Y[1], TIE_Y[2])):
        side.ptap(x, y1, x + 0.4, y2, inset=0.6)

    return m3


sides = [Side(False, 'A'), Side(True, 'B')]
for side in sides:
    m3 = branch(side)
middle = Side(False, '')

# cross the output switch gates to the other branch's P2, A's in Metal2 and B's in Metal3
gate, source = m3['G'], m3['S']
for side, metal in zip(sides, ('Metal2', 'Metal3')):
    down = sorted(('Metal1', metal), key=METALS.index)
    side.stack(gate.left, gate.bottom, gate.right, gate.top, *down)
    side.rect(metal, gate.left, CROSS_Y, gate.right, gate.top)
    side.rect(metal, gate.left, CROSS_Y, 3.7, CROSS_Y + 0.4)
    side.rect(metal, 3.3, CROSS_Y, 3.7, source.top)
    side.stack(3.3, source.bottom, 3.7, source.top, *down)

# cross the phases at the axis, PH1 in Metal4 and PH2 in Metal5
inner, outer = 1.0, 4.0
middle.rect('Metal5', -outer, PHASE_Y + 2.0, -inner, TOP_PLATE)
middle.rect('Metal5', inner, BOTTOM_PLATE, outer, PHASE_Y - 2.0)
middle.rect('Metal4', -outer, PHASE_Y - 2.7, outer, PHASE_Y + 2.7)
middle.cuts('Via4', -outer, PHASE_Y + 2.0, -inner, PHASE_Y + 2.7)
middle.cuts('Via4', inner, PHASE_Y - 2.7, outer, PHASE_Y - 2.0)
middle.rect('Metal5', inner, PHASE_Y - 0.6, outer, TOP_PLATE)
middle.rect('Metal5', -outer, PHASE_Y - 0.6, outer, PHASE_Y + 1.4)
middle.rect('Metal5', -outer, BOTTOM_PLATE, -inner, PHASE_Y + 1.4)
middle.label('Metal5', 'PH1', -2.5, TOP_PLATE - 2.0)
middle.label('Metal5', 'PH2', 2.5, TOP_PLATE - 2.0)

# tie the substrate around the switch pairs at the axis
middle.ptap(-59.0, TIE_Y[1], 59.0, TIE_Y[1] + 0.4, inset=0.6)
middle.ptap(-59.0, TIE_Y[2] - 0.4, 59.0, TIE_Y[2], inset=0.6)
middle.ptap(-24.4, ROW_Y + 6.1, 24.4, ROW_Y + 6.5, inset=0.6)

# label the shared ports
middle.label('Metal1', 'VSS', -24.2, ROW_Y + 4.0)
middle.label('Metal1', 'OUT', 0.0, m3['D'].center().y)
middle.label('Metal1', 'VIN', 0.0, ROW_Y + 8.5)

layout.write(OUTPUT)
print(f'wrote {OUTPUT}')
