# Comparator layout check
import os
import sys

import klayout.db as db

# Kit layers as numbered in the SG13G2 KLayout LVS deck
LAYERS = {
    'Activ': (1, 0),
    'GatPoly': (5, 0),
    'Cont': (6, 0),
    'nSD.block': (7, 21),
    'Metal1': (8, 0),
    'Metal2': (10, 0),
    'pSD': (14, 0),
    'Via1': (19, 0),
    'Via2': (29, 0),
    'Metal3': (30, 0),
    'NWell': (31, 0),
    'MIM': (36, 0),
    'ThickGateOx': (44, 0),
    'Via3': (49, 0),
    'Metal4': (50, 0),
    'Via4': (66, 0),
    'Metal5': (67, 0),
    'TopVia1': (125, 0),
    'TopMetal1': (126, 0),
    'PolyRes': (128, 0),
}
REQUIRED = ['Activ', 'GatPoly', 'Cont', 'Metal1', 'pSD', 'NWell', 'ThickGateOx']
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
VIAS = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']
TEXT_DATATYPE = 25
PORTS = ['VRECT', 'VSS', 'VSW']

CENTROID_LIMIT = 0.01
SAME_SIZE = 0.001
PITCH_SLACK = 0.01

# A gap this small or smaller in a tap ring is reported as an open ring
GAP_PROBE = 0.05


class Unreadable(Exception):
    pass


# Return the first line of an error
def first_line(text):
    lines = str(text).strip().splitlines()
    return lines[0] if lines else 'unknown error'


class Finger:
    def __init__(self, box, vertical, length, width, gate, sides):
        self.box = box
        self.vertical = vertical
        self.length = length
        self.width = width
        self.gate = gate
        self.sides = sides
        self.device = None
        # Keep the centre along the row doubled, so sums stay in whole grid units
        if vertical:
            self.along = box.left + box.right
            self.across = (box.bottom, box.top)
        else:
            self.along = box.bottom + box.top
            self.across = (box.left, box.right)

    def centre2(self):
        return (self.box.left + self.box.right, self.box.bottom + self.box.top)


class Drawing:
    def __init__(self, path):
        # Read the GDS
        if not os.path.isfile(path):
            raise Unreadable(f'no GDS at {path}')
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            raise Unreadable(f'cannot read {path}: {first_line(error)}')
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unreadable(f'{path} has {len(tops)} top cells, expected one')
        self.top = tops[0]
        self.layout = layout
        self.dbu = layout.dbu

        # Check the layers that devices need
        for name in REQUIRED:
            number, datatype = LAYERS[name]
            if layout.find_layer(number, datatype) is None:
                raise Unreadable(f'{path} has no {name} layer ({number}/{datatype})')

        # Load every kit layer flat
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        shapes = {}
        for name, (number, datatype) in LAYERS.items():
            shapes[name] = self.l2n.make_polygon_layer(layout.layer(number, datatype), name)
        self.shapes = shapes

        # Derive diffusion, taps and gates as the kit's deck does
        poly = shapes['GatPoly'] - shapes['PolyRes']
        pactiv = shapes['Activ'] & shapes['pSD']
        nactiv = shapes['Activ'] - shapes['pSD'] - shapes['nSD.block']
        gates = (shapes['Activ'] & poly).merged()
        self.poly = poly
        self.pdiff = pactiv - poly
        self.ndiff = nactiv - poly
        self.ntap = ((nactiv & shapes['NWell']) - poly).merged()
        self.ptap = (pactiv - shapes['NWell'] - poly).merged()
        topvia = shapes['TopVia1'] - shapes['MIM']
        for name, region in [('poly', poly), ('pdiff', self.pdiff), ('ndiff', self.ndiff), ('topvia', topvia)]:
            self.l2n.register(region, name)

        # Connect the layers
        # Wells are left out, so a tap ring counts as tied only through its own wiring.
        conductors = [poly, self.pdiff, self.ndiff, shapes['Cont']] + [shapes[m] for m in METALS]
        conductors += [shapes[v] for v in VIAS[:-1]] + [topvia]
        for region in conductors:
            self.l2n.connect(region)
        for region in [poly, self.pdiff, self.ndiff]:
            self.l2n.connect(region, shapes['Cont'])
        self.l2n.connect(shapes['Cont'], shapes['Metal1'])
        cuts = [shapes[v] for v in VIAS[:-1]] + [topvia]
        for lower, cut, upper in zip(METALS, cuts, METALS[1:]):
            self.l2n.connect(shapes[lower], cut)
            self.l2n.connect(cut, shapes[upper])
        self.l2n.extract_netlist()

        # Find the hv fingers of each type
        hv = gates & shapes['ThickGateOx']
        self.pmos = self.fingers(hv & shapes['pSD'] & shapes['NWell'], self.pdiff)
        self.nmos = self.fingers((hv - shapes['pSD'] - shapes['nSD.block']) - shapes['NWell'], self.ndiff)

        # Read the port labels of the top cell
        self.ports = {}
        for metal in METALS:
            number = LAYERS[metal][0]
            index = layout.find_layer(number, TEXT_DATATYPE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text.string in PORTS:
                    net = self.net(shapes[metal], db.Point(shape.text.x, shape.text.y))
                    if net is not None:
                        self.ports[shape.text.string] = net
        for port in PORTS:
            if port not in self.ports:
                raise Unreadable(f'{path} has no {port} label on metal in its top cell')

    def um(self, value):
        return value * self.dbu

    # Return the net at a point of a layer, or None
    def net(self, region, point):
        net = self.l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    # Read each rectangular gate with the diffusion on two opposite sides as a finger
    def fingers(self, region, diffusion):
        found = []
        for polygon in region.each():
            box = polygon.bbox()
            if not polygon.is_box():
                continue
            xc = (box.left + box.right) // 2
            yc = (box.bottom + box.top) // 2
            gate = self.net(self.poly, db.Point(xc, yc))

            # Find the source and drain on either side
            left = self.net(diffusion, db.Point(box.left - 1, yc))
            right = self.net(diffusion, db.Point(box.right + 1, yc))
            below = self.net(diffusion, db.Point(xc, box.bottom - 1))
            above = self.net(diffusion, db.Point(xc, box.top + 1))
            if left is not None and right is not None:
                found.append(Finger(box, True, box.width(), box.height(), gate, (left, right)))
            elif below is not None and above is not None:
                found.append(Finger(box, False, box.height(), box.width(), gate, (below, above)))
        return found


# Group fingers into rows by their extent across the row
def rows(fingers):
    ordered = sorted(fingers, key=lambda f: f.across)
    groups = []
    for finger in ordered:
        if groups and finger.across[0] < groups[-1]['top']:
            groups[-1]['fingers'].append(finger)
            groups[-1]['top'] = max(groups[-1]['top'], finger.across[1])
        else:
            groups.append({'fingers': [finger], 'bottom': finger.across[0], 'top': finger.across[1]})
    for group in groups:
        group['fingers'].sort(key=lambda f: f.along)
    return groups


class Check:
    def __init__(self, path):
        self.drawing = Drawing(path)
        self.failed = 0
        self.count = 0
        d = self.drawing
        print(f'check_layout: {path}, {len(d.pmos)} hv PMOS and {len(d.nmos)} hv NMOS fingers', flush=True)
        self.find_devices()

    # Print one rule's line
    def report(self, rule, passed, text):
        self.count += 1
        if not passed:
            self.failed += 1
        print(f"{'PASS' if passed else 'FAIL'} rule {rule}: {text}", flush=True)

    def um(self, value):
        return f'{self.drawing.um(value):.3f}'

    # Name the fingers of MP1, MP2, MN1 and MN2 by the nets they connect
    def find_devices(self):
        d = self.drawing
        vrect, vss, vsw = d.ports['VRECT'], d.ports['VSS'], d.ports['VSW']

        # Take MP1 as the hv PMOS on VSW
        mp1 = [f for f in d.pmos if vsw in f.sides]
        if not mp1:
            raise Unreadable('cannot find MP1: no hv PMOS finger has a source or drain on VSW')
        gate_nets = {f.gate for f in mp1}
        drain_nets = {f.sides[1] if f.sides[0] == vsw else f.sides[0] for f in mp1}
        if len(gate_nets) != 1 or len(drain_nets) != 1 or None in gate_nets:
            raise Unreadable(f'cannot read MP1: its {len(mp1)} fingers on VSW have '
                             f'{len(gate_nets)} gate nets and {len(drain_nets)} drain nets')
        g = gate_nets.pop()
        comp = drain_nets.pop()

        # Take MP2 as the diode on MP1's gate
        mp2 = [f for f in d.pmos if f.gate == g and set(f.sides) == {g, vrect}]
        if not mp2:
            raise Unreadable('cannot find MP2: no hv PMOS finger from VRECT has gate and drain on the gate of MP1')

        # Take MN1 as the hv NMOS on MP1's drain and MN2 as the diode on its gate
        found = []
        for m in {f.gate for f in d.nmos if set(f.sides) == {comp, vss} and f.gate not in (vss, None)}:
            mn2 = [f for f in d.nmos if f.gate == m and set(f.sides) == {m, vss}]
            if mn2:
                mn1 = [f for f in d.nmos if f.gate == m and set(f.sides) == {comp, vss}]
                found.append((mn1, mn2))
        if len(found) != 1:
            raise Unreadable(f'cannot find MN1 and MN2: {len(found)} hv NMOS diodes on VSS drive '
                             f'a finger on the drain of MP1, expected one')
        mn1, mn2 = found[0]

        for name, fingers in [('MP1', mp1), ('MP2', mp2), ('MN1', mn1), ('MN2', mn2)]:
            for finger in fingers:
                finger.device = name
            if len({f.vertical for f in fingers}) > 1:
                raise Unreadable(f'cannot read {name}: its fingers lie in both directions')
        self.mp1, self.mp2, self.mn1, self.mn2 = mp1, mp2, mn1, mn2
        self.vrect, self.vss, self.comp = vrect, vss, comp

    def run(self):
        d = self.drawing
        pair = self.mp1 + self.mp2
        mirror = self.mn1 + self.mn2

        # Find the dummies first, because each ring must hold them too
        pair_dummies, pair_verdict = self.dummies(pair, d.pmos, self.vrect, 'VRECT')
        mirror_dummies, mirror_verdict = self.dummies(mirror, d.nmos, self.vss, 'VSS')

        # Judge the pair, then the mirror
        self.ring('pair_ring', d.ntap, d.ndiff, pair + pair_dummies, self.vrect, 'VRECT', 'n-tap')
        self.same_fingers()
        self.centroid()
        self.report('pair_dummies', *pair_verdict)
        self.ring('mirror_ring', d.ptap, d.pdiff, mirror + mirror_dummies, self.vss, 'VSS', 'p-tap')
        self.mirror_fingers()
        self.report('mirror_dummies', *mirror_verdict)
        self.interdigitation()

        if self.failed:
            print(f'check_layout: {self.failed} of {self.count} rules failed', flush=True)
        else:
            print(f'check_layout: all {self.count} rules passed', flush=True)
        return 1 if self.failed else 0

    # Find the closed tap ring around the fingers and its net
    def ring(self, rule, taps, diffusion, fingers, net, net_name, kind):
        d = self.drawing
        inside = db.Region([f.box for f in fingers])

        # Find the smallest tap hole that holds every finger
        def enclosing(region):
            best = None
            for polygon in region.each():
                for hole in range(polygon.holes()):
                    opening = db.Polygon(list(polygon.each_point_hole(hole)))
                    if (inside - db.Region(opening)).is_empty():
                        if best is None or opening.area() < best[1].area():
                            best = (polygon, opening)
            return best
        found = enclosing(taps)
        if found is None:
            grow = int(round(GAP_PROBE / 2 / d.dbu))
            if enclosing(taps.sized(grow).merged()) is not None:
                self.report(rule, False, f'the {kind} around the {len(fingers)} fingers is open, '
                            f'with a gap of at most {GAP_PROBE} um')
            else:
                self.report(rule, False, f'no {kind} ring encloses the {len(fingers)} fingers')
            return

        # Read the ring's net at its contacts
        ring, opening = found
        contacts = d.shapes['Cont'] & db.Region(ring)
        nets = {d.net(diffusion, c.bbox().center()) for c in contacts.each()}
        box = opening.bbox()
        where = f'({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)})'
        if not nets:
            self.report(rule, False, f'the closed {kind} ring around {where} has no contact')
        elif nets != {net}:
            self.report(rule, False, f'the closed {kind} ring around {where} is not tied to {net_name} alone')
        else:
            self.report(rule, True, f'a closed {kind} ring on {net_name} encloses {len(fingers)} fingers '
                        f'in {where}')

    # Find the dummy beyond each end of each row
    def dummies(self, fingers, population, tied, tied_name):
        found = []
        problems = []
        grouped = rows(fingers)
        for number, row in enumerate(grouped, 1):
            members = row['fingers']
            band = (row['bottom'], row['top'])
            vertical = members[0].vertical
            line = sorted([f for f in population if f.vertical == vertical
                           and f.across[0] < band[1] and f.across[1] > band[0]], key=lambda f: f.along)
            spacing = [b.along - a.along for a, b in zip(members, members[1:])]
            pitch = max(spacing) if spacing else None
            axis = 'y' if vertical else 'x'
            name = f'row {number} ({axis} {self.um(band[0])} um)'

            # Check the finger beyond each end
            for end, step, side in [(members[0], -1, 'left'), (members[-1], 1, 'right')]:
                index = line.index(end) + step
                other = line[index] if 0 <= index < len(line) else None
                if other is None or other.device is not None:
                    problems.append(f'{name} has no dummy at its {side} end')
                elif other.gate != tied:
                    problems.append(f'{name}: the finger beyond its {side} end has its gate off {tied_name}')
                elif abs(other.width - end.width) > SAME_SIZE / self.drawing.dbu or \
                        abs(other.length - end.length) > SAME_SIZE / self.drawing.dbu:
                    problems.append(f'{name}: the {side} dummy differs in size from the row')
                elif pitch is not None and abs(other.along - end.along) > pitch + 2 * PITCH_SLACK / self.drawing.dbu:
                    problems.append(f'{name}: the {side} dummy stands off the row pitch')
                else:
                    found.append(other)
        if problems:
            return found, (False, ', '.join(problems))
        rows_text = '1 row' if len(grouped) == 1 else f'{len(grouped)} rows'
        return found, (True, f'a dummy with its gate on {tied_name} stands at each end of {rows_text}')

    # Compare the pair's finger counts and sizes
    def same_fingers(self):
        sizes = {}
        for name, fingers in [('MP1', self.mp1), ('MP2', self.mp2)]:
            sizes[name] = ({f.width for f in fingers}, {f.length for f in fingers})
        count1, count2 = len(self.mp1), len(self.mp2)
        widths = sizes['MP1'][0] | sizes['MP2'][0]
        lengths = sizes['MP1'][1] | sizes['MP2'][1]
        def listed(values):
            return ', '.join(self.um(v) for v in sorted(values))
        if count1 != count2:
            self.report('pair_fingers', False, f'MP1 has {count1} fingers and MP2 {count2}')
        elif max(widths) - min(widths) > SAME_SIZE / self.drawing.dbu:
            self.report('pair_fingers', False, f'finger widths differ, MP1 {listed(sizes["MP1"][0])} um '
                        f'and MP2 {listed(sizes["MP2"][0])} um')
        elif max(lengths) - min(lengths) > SAME_SIZE / self.drawing.dbu:
            self.report('pair_fingers', False, f'finger lengths differ, MP1 {listed(sizes["MP1"][1])} um '
                        f'and MP2 {listed(sizes["MP2"][1])} um')
        else:
            self.report('pair_fingers', True, f'MP1 and MP2 have {count1} fingers each, '
                        f'W {listed(widths)} um, L {listed(lengths)} um')

    # Compare the pair's centroids in whole grid units
    def centroid(self):
        n1, n2 = len(self.mp1), len(self.mp2)
        sums = []
        for fingers in (self.mp1, self.mp2):
            centres = [f.centre2() for f in fingers]
            sums.append((sum(c[0] for c in centres), sum(c[1] for c in centres)))
        limit = 2 * round(CENTROID_LIMIT / self.drawing.dbu) * n1 * n2
        offsets = [abs(sums[0][k] * n2 - sums[1][k] * n1) for k in (0, 1)]
        dx, dy = (self.drawing.um(o / (2 * n1 * n2)) for o in offsets)
        text = f'MP1 and MP2 centroids differ by {dx:.4f} um in x and {dy:.4f} um in y'
        self.report('pair_centroid', max(offsets) <= limit, f'{text} (limit {CENTROID_LIMIT} um)')

    # Compare the mirror's finger sizes
    def mirror_fingers(self):
        fingers = self.mn1 + self.mn2
        widths = {f.width for f in fingers}
        lengths = {f.length for f in fingers}
        tolerance = SAME_SIZE / self.drawing.dbu
        text = f'MN1 {len(self.mn1)} and MN2 {len(self.mn2)} fingers, ' \
               f'W {", ".join(self.um(v) for v in sorted(widths))} um, ' \
               f'L {", ".join(self.um(v) for v in sorted(lengths))} um'
        self.report('mirror_fingers', max(widths) - min(widths) <= tolerance
                    and max(lengths) - min(lengths) <= tolerance, text)

    # Judge the mirror's order unit by unit
    # In a common-source row two fingers on one drain strip must belong to one device, so
    # fingers that share a drain strip count as one unit.
    def interdigitation(self):
        problems = []
        orders = []
        for number, row in enumerate(rows(self.mn1 + self.mn2), 1):
            units = []
            for finger in row['fingers']:
                if units and units[-1][-1].device == finger.device and self.share_drain(units[-1][-1], finger):
                    units[-1].append(finger)
                else:
                    units.append([finger])
            names = ['A' if unit[0].device == 'MN1' else 'B' for unit in units]
            a, b = names.count('A'), names.count('B')
            same = sum(1 for x, y in zip(names, names[1:]) if x == y)
            forced = max(0, abs(a - b) - 1)
            order = ' '.join(n * len(u) for n, u in zip(names, units))
            orders.append(order)
            places = '1 place' if same == 1 else f'{same} places'
            if not a or not b:
                problems.append(f'row {number} ({order}) holds one device only')
            elif same > forced:
                problems.append(f'row {number} ({order}) puts units of one device side by side at {places}, '
                                f'where {a} MN1 and {b} MN2 units force {forced}')
        if problems:
            self.report('mirror_interdigitation', False, ', '.join(problems))
        else:
            self.report('mirror_interdigitation', True, f'MN1 (A) and MN2 (B) alternate by drain strip, '
                        f'{" / ".join(orders)}')

    # Tell whether two neighbouring fingers stand on one drain strip
    def share_drain(self, first, second):
        d = self.drawing
        drain = first.sides[1]
        if drain == self.vss or second.sides[0] != drain:
            return False
        if first.vertical:
            gap = db.Box(first.box.right, max(first.box.bottom, second.box.bottom),
                         second.box.left, min(first.box.top, second.box.top))
        else:
            gap = db.Box(max(first.box.left, second.box.left), first.box.top,
                         min(first.box.right, second.box.right), second.box.bottom)
        return (db.Region(gap) - d.ndiff).is_empty()


def main(argv):
    if len(argv) != 2:
        print('usage: check_layout.py GDS', file=sys.stderr)
        return 2
    try:
        return Check(argv[1]).run()
    except Unreadable as error:
        print(f'check_layout: {error}', file=sys.stderr)
        return 2


if __name__ == '__main__':
    sys.exit(main(sys.argv))
