# Generates the GDS layouts of the layout check tests into the folder given
import os
import sys

import klayout.db as db

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
    'Metal2.text': (10, 25), 'pSD': (14, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'NWell': (31, 0), 'ThickGateOx': (44, 0),
}

# Pair fingers are single and apart, mirror fingers share their strips
PAIR_W = 2.0
PAIR_L = 1.0
MIRROR_W = 1.5
MIRROR_L = 1.0
SD = 0.6
PAIR_PITCH = 3.0
BUS_PITCH = 0.8
NETS = ['VRECT', 'VSW', 'COMP', 'G', 'VSS', 'M']
CONNECTOR_X = 24.0

FINGER = {
    'A': ('VSW', 'G', 'COMP'),
    'B': ('VRECT', 'G', 'G'),
    'D': ('VRECT', 'VRECT', 'VRECT'),
}
ROW_P = 'DABBAD'
ROW_N = 'DBAABD'
MIRROR_STRIPS = ['VSS', 'VSS', 'COMP', 'VSS', 'M', 'VSS', 'COMP', 'VSS', 'VSS']
MIRROR_GATES = ['VSS', 'M', 'M', 'M', 'M', 'M', 'M', 'VSS']


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('check_layout_case')
        self.buses = {}
        self.skip = set()

    # Draw a box unless its layer is left out
    def box(self, layer, x1, y1, x2, y2):
        if layer in self.skip:
            return
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # Draw a square around a point
    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Label a net on Metal2
    def label(self, net, x, y):
        index = self.layout.layer(*LAYERS['Metal2.text'])
        self.top.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    # Add a contact with its Metal1 run to the bus of its net
    def terminal(self, net, x, y, bus_y):
        self.square('Cont', x, y, 0.16)
        reach = 0.1 if bus_y > y else -0.1
        self.box('Metal1', x - 0.1, y - reach, x + 0.1, bus_y + reach)
        self.square('Via1', x, bus_y, 0.2)

    # Run a net's Metal2 bus from the row to its connector
    def bus(self, net, x1, y):
        self.box('Metal2', x1, y - 0.15, CONNECTOR_X + NETS.index(net) * BUS_PITCH + 0.15, y + 0.15)
        self.buses.setdefault(net, []).append(y)

    # Join the buses of each net with a Metal3 connector right of the rows
    def connectors(self):
        for net, ys in self.buses.items():
            x = CONNECTOR_X + NETS.index(net) * BUS_PITCH
            if len(ys) > 1:
                self.box('Metal3', x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
            for y in ys:
                self.square('Via2', x, y, 0.2)


# Return the y of a net's bus above or below a row
def bus_y(y_active, width, up, net, nets):
    k = nets.index(net)
    return y_active + width + 1.5 + k * BUS_PITCH if up else y_active - 1.5 - k * BUS_PITCH


# Draw single fingers apart, each with its own source and drain
def pair_row(d, x0, y0, order, up, nets, shifts, widths):
    for net in nets:
        d.bus(net, x0 - 0.5, bus_y(y0, PAIR_W, up, net, nets))
    for k, kind in enumerate(order):
        left, gate, right = FINGER[kind]
        dx, dy = shifts.get(k, (0.0, 0.0))
        w = widths.get(kind, PAIR_W)
        x = x0 + k * PAIR_PITCH + dx
        y = y0 + dy if up else y0 + PAIR_W - w + dy
        d.box('Activ', x, y, x + 2 * SD + PAIR_L, y + w)
        d.box('pSD', x - 0.2, y - 0.2, x + 2 * SD + PAIR_L + 0.2, y + w + 0.2)
        xg = x + SD + PAIR_L / 2
        yg = y + w + 0.6 if up else y - 0.6
        d.box('GatPoly', x + SD, y - 0.3 if up else y + w + 0.3, x + SD + PAIR_L, yg + (0.3 if up else -0.3))
        for net, xt in [(left, x + SD / 2), (right, x + 1.5 * SD + PAIR_L)]:
            d.terminal(net, xt, y + w / 2, bus_y(y0, PAIR_W, up, net, nets))
        d.terminal(gate, xg, yg, bus_y(y0, PAIR_W, up, gate, nets))


# Draw a row of fingers on shared strips
def shared_row(d, x0, y0, strips, gates, lengths, up, nets):
    for net in nets:
        d.bus(net, x0 - 0.5, bus_y(y0, MIRROR_W, up, net, nets))
    pitch = SD + MIRROR_L
    d.box('Activ', x0, y0, x0 + len(gates) * pitch + SD, y0 + MIRROR_W)
    for k, net in enumerate(strips):
        d.terminal(net, x0 + SD / 2 + k * pitch, y0 + MIRROR_W / 2, bus_y(y0, MIRROR_W, up, net, nets))
    for k, (net, length) in enumerate(zip(gates, lengths)):
        xg = x0 + SD + k * pitch
        yg = y0 + MIRROR_W + 0.6
        d.box('GatPoly', xg, y0 - 0.3, xg + length, yg + 0.3)
        d.terminal(net, xg + MIRROR_L / 2, yg, bus_y(y0, MIRROR_W, up, net, nets))


# Draw a tap ring of four sides, with an optional slit in the top side
def ring(d, x1, y1, x2, y2, implant, gap, tie):
    sides = [(x1, y1, x2, y1 + 0.5), (x1, y1, x1 + 0.5, y2), (x2 - 0.5, y1, x2, y2)]
    if gap:
        xm = (x1 + x2) / 2 - 2.0
        sides += [(x1, y2 - 0.5, xm, y2), (xm + gap, y2 - 0.5, x2, y2)]
    else:
        sides.append((x1, y2 - 0.5, x2, y2))
    for side in sides:
        d.box('Activ', *side)
        if implant:
            d.box(implant, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    if tie is not None:
        xt = x2 - 0.25
        d.square('Cont', xt, tie, 0.16)
        d.square('Metal1', xt, tie, 0.3)
        d.square('Via1', xt, tie, 0.2)


# Build one layout, the passing one unless told otherwise
def build(order_p=ROW_P, order_n=ROW_N, shifts=None, widths=None, pair_gap=0.0, pair_tie='VRECT',
          strips=MIRROR_STRIPS, gates=MIRROR_GATES, lengths=None, mirror_gap=0.0, skip=(),
          labels=('VRECT', 'VSW', 'VSS'), mirror=True):
    d = Drawing()
    d.skip = set(skip)
    pair_nets = ['VRECT', 'VSW', 'COMP', 'G']
    mirror_nets = ['VSS', 'COMP', 'M']

    # Draw the pair rows, row P above row N
    yp = 10.0
    yn = 4.0
    pair_row(d, 0.0, yp, order_p, True, pair_nets, {}, widths or {})
    pair_row(d, 0.0, yn, order_n, False, pair_nets, shifts or {}, {})
    top = bus_y(yp, PAIR_W, True, 'G', pair_nets) + 0.8
    bottom = bus_y(yn, PAIR_W, False, 'G', pair_nets) - 0.8
    right = max(len(order_p), len(order_n)) * PAIR_PITCH + 0.5
    tie = bus_y(yp, PAIR_W, True, pair_tie, pair_nets) if pair_tie else None
    ring(d, -1.5, bottom - 0.5, right + 0.5, top + 0.5, None, pair_gap, tie)
    d.box('NWell', -2.5, bottom - 1.5, right + 1.5, top + 1.5)
    d.box('ThickGateOx', -2.0, bottom - 1.0, right + 1.0, top + 1.0)

    # Draw the mirror row below the pair
    if mirror:
        ym = -10.0
        shared_row(d, 0.0, ym, strips, gates, lengths or [MIRROR_L] * len(gates), True, mirror_nets)
        top = bus_y(ym, MIRROR_W, True, 'M', mirror_nets) + 0.8
        right = len(gates) * (SD + MIRROR_L) + SD + 0.5
        ring(d, -1.5, ym - 1.5, right + 0.5, top + 0.5, 'pSD', mirror_gap,
             bus_y(ym, MIRROR_W, True, 'VSS', mirror_nets))
        d.box('ThickGateOx', -2.0, ym - 2.0, right + 1.0, top + 1.0)
        d.label('VSS', -0.4, bus_y(ym, MIRROR_W, True, 'VSS', mirror_nets))
    else:
        d.box('Metal2', -0.5, -5.15, 2.0, -4.85)
        d.label('VSS', -0.4, -5.0)
    d.connectors()

    # Label the ports at the left end of their buses
    for net in labels:
        if net != 'VSS':
            d.label(net, -0.4, bus_y(yp, PAIR_W, True, net, pair_nets))
    return d.layout


# Write every layout into the folder
def main(folder):
    os.makedirs(folder, exist_ok=True)

    def write(name, layout):
        layout.write(os.path.join(folder, name + '.gds'))
        print(f'generate: {name}.gds', flush=True)

    # Passing layouts, two of them with the pair's centroids exactly 0.01 um apart
    write('good', build())
    write('centroid_x_limit', build(shifts={2: (0.04, 0.0)}))
    write('centroid_y_limit', build(shifts={2: (0.0, 0.04)}))

    # Pair faults
    write('pair_ring_gap', build(pair_gap=0.005))
    write('pair_ring_untied', build(pair_tie=None))
    write('pair_ring_on_vsw', build(pair_tie='VSW'))
    write('centroid_x', build(shifts={2: (0.08, 0.0)}))
    write('centroid_y', build(shifts={2: (0.0, 0.08)}))
    write('mp1_extra', build(order_p='DABBAAD'))
    write('mp2_extra', build(order_p='DABBABD'))
    write('mp2_narrow', build(widths={'B': PAIR_W - 0.005}))
    write('pair_no_dummy', build(order_n='DBAAB'))

    # Mirror faults
    write('mirror_ring_gap', build(mirror_gap=0.005))
    write('mirror_no_dummy', build(strips=MIRROR_STRIPS[1:], gates=MIRROR_GATES[1:]))
    write('mirror_long', build(lengths=[MIRROR_L, MIRROR_L, MIRROR_L, MIRROR_L + 0.005,
                                        MIRROR_L + 0.005, MIRROR_L, MIRROR_L, MIRROR_L]))
    write('mirror_clustered', build(strips=['VSS', 'VSS', 'COMP', 'VSS', 'COMP', 'VSS', 'M', 'VSS', 'VSS']))

    # Layouts that cannot be read
    write('no_nwell', build(skip=['NWell']))
    write('no_vsw', build(labels=('VRECT', 'VSS')))
    write('no_mirror', build(mirror=False))
    with open(os.path.join(folder, 'good.gds'), 'rb') as source:
        head = source.read(300)
    with open(os.path.join(folder, 'garbled.gds'), 'wb') as target:
        target.write(head + bytes(range(7, 250, 3)) * 4)
    print('generate: garbled.gds', flush=True)


if __name__ == '__main__':
    if len(sys.argv) != 2:
        print('usage: generate.py FOLDER', file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
