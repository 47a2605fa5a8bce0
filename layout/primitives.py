#!/usr/bin/env python3
#==================================================================================================
# primitives.py  PCells, vias and net-tagged wires of the layouts
#==================================================================================================
# Shared by every layout script: a PCell placed on the kit's 5 nm grid, a via stack with its pads,
# a wire tagged with its net, a transistor with its strips, taps and wells, a quick check of the
# tagged wires and the GDS and PNG writers.
import os
import sys
from collections import defaultdict

import klayout.db as db

sys.modules['pya'] = db  # the kit's PCells import pya
_PY = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [_PY, _PY + '/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ly = db.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
LAYER = {name: ly.layer(*ld) for name, ld in dict(
    Activ=(1, 0), GatPoly=(5, 0), pSD=(14, 0), NWell=(31, 0), TGO=(44, 0),
    M1=(8, 0), M2=(10, 0), M3=(30, 0), M4=(50, 0), M5=(67, 0), TM1=(126, 0),
    M1T=(8, 25), M2T=(10, 25), M3T=(30, 25), M4T=(50, 25)).items()}
_PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _PCELLS:
        _PCELLS[key] = ly.create_cell(name, 'SG13_dev', params)
    return _PCELLS[key]


def nm(v):
    """um to database units, on the kit's 5 nm grid."""
    return 5 * int(round(v * 200))


def size(v):
    return f'{round(v, 3):g}u'


# via_stack pads, R0 half sizes (x, y) per layer
VIA_PADS = {('M1', 'M2'): {'M1': (0.145, 0.105), 'M2': (0.145, 0.1)},
            ('M2', 'M3'): {'M2': (0.145, 0.1), 'M3': (0.145, 0.1)},
            ('M1', 'M3'): {'M1': (0.145, 0.105), 'M2': (0.145, 0.1), 'M3': (0.145, 0.1)},
            ('M3', 'M4'): {'M3': (0.145, 0.1), 'M4': (0.145, 0.1)},
            ('M4', 'M5'): {'M4': (0.145, 0.1), 'M5': (0.145, 0.1)},
            ('GatPoly', 'M1'): {'GatPoly': (0.15, 0.15), 'M1': (0.13, 0.08)}}
KIT_NAME = {'M1': 'Metal1', 'M2': 'Metal2', 'M3': 'Metal3', 'M4': 'Metal4', 'M5': 'Metal5',
            'GatPoly': 'GatPoly', 'TM1': 'TopMetal1'}


class Canvas:
    """The top cell; every wire drawn is tagged with its net for the optional self-check."""

    def __init__(self, name, buses=None):
        self.cell = ly.create_cell(name)
        self.buses = buses or {}            # bus key -> x (um) of its Metal3 line
        self.tags = defaultdict(list)       # layer -> [(DBox, net)]
        self.bus_at = defaultdict(list)     # bus key -> [y of its vias]

    def box(self, layer, x1, y1, x2, y2, net=None):
        b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(LAYER[layer]).insert(db.Box(nm(b.left), nm(b.bottom), nm(b.right), nm(b.top)))
        if net:
            self.tags[layer].append((b, net))

    def hw(self, layer, y, x1, x2, net, w=0.3):
        self.box(layer, x1, y - w / 2, x2, y + w / 2, net)

    def vw(self, layer, x, y1, y2, net, w=0.3):
        self.box(layer, x - w / 2, y1, x + w / 2, y2, net)

    def contact_via(self, x, y, net):
        """A gate contact with a via to Metal2 on top of it, on a Metal1 landing (M1.d)."""
        self.via(x, y, net, 'GatPoly', 'M1')
        self.box('M1', x - 0.15, y - 0.16, x + 0.15, y + 0.16, net)
        self.via(x, y, net, 'M1', 'M2')

    def inst(self, cell, x, y, rot=0, mirror=False):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, mirror, nm(x), nm(y))))

    def via(self, x, y, net, lo='M1', hi='M2', rot=0, nx=1, ny=1):
        x, y = nm(x) / 1000, nm(y) / 1000
        self.inst(pcell('via_stack', b_layer=KIT_NAME[lo], t_layer=KIT_NAME[hi], vn_columns=nx, vn_rows=ny),
                  x, y, rot)
        for layer, (hx, hy) in VIA_PADS.get((lo, hi), {}).items():
            if rot % 2:
                hx, hy = hy, hx
            self.box_tag(layer, x - hx, y - hy, x + hx, y + hy, net)
        # lone pads below the least areas (M1.d 0.09, Mn.d 0.144 um2) get a landing
        if (lo, hi) == ('M1', 'M3'):
            self.box('M2', x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)
        if (lo, hi) == ('M3', 'TM1'):
            self.box('M4', x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)

    def box_tag(self, layer, x1, y1, x2, y2, net):
        self.tags[layer].append((db.DBox(x1, y1, x2, y2), net))

    def track(self, net, y, x1, x2, bus=None):
        """A Metal2 track; with bus, it reaches the bus's Metal3 line and drops a via there."""
        if bus:
            bx = self.buses[bus]
            x1, x2 = min(x1, bx - 0.15), max(x2, bx + 0.15)
            self.via(bx, y, net, 'M2', 'M3')
            self.bus_at[bus].append(y)
        if x2 - x1 < 0.5:   # M2.d
            x1, x2 = (x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25
        self.hw('M2', y, x1, x2, net)

    def text(self, layer, x, y, s):
        self.cell.shapes(LAYER[layer]).insert(db.Text(s, db.Trans(nm(x), nm(y))))


class Mos:
    """One transistor PCell. rot 0: channel along x, strips vertical; rot 1: turned by 90 degrees,
    strips horizontal (source at the bottom). Strip i (0..ng) is a source for even i, else a drain.
    (x, y) is the lower left corner of the activ area; flip mirrors a rot-0 device about its axis."""

    def __init__(self, cv, kind, w, l, ng, x, y, d, g, s, rot=0, flip=False):
        self.cv, self.w, self.l, self.ng = cv, w, l, ng
        self.wf, self.p = round(w / ng, 3), l + 0.38
        self.len = round(ng * self.p + 0.30, 3)
        self.x, self.y, self.rot, self.flip = x, y, rot, flip
        self.d, self.g, self.s = d, g, s
        cell = pcell('pmosHV' if kind == 'p' else 'nmosHV', w=size(w), l=size(l), ng=str(ng))
        if rot == 0:
            cv.inst(cell, x + self.len, y, 2, True) if flip else cv.inst(cell, x, y)
            self.top = y + self.wf
            for i in range(ng + 1):
                cv.box_tag('M1', self.sx(i) - 0.08, y, self.sx(i) + 0.08, self.top, self.net(i))
            for j in range(ng):
                a, b = self.gate_span(j)
                cv.box_tag('GatPoly', a, y - 0.18, b, self.top + 0.18, g)
        else:
            cv.inst(cell, x + self.wf, y, 1)
            self.top = y + self.len
            for i in range(ng + 1):
                cv.box_tag('M1', x, self.sx(i) - 0.08, x + self.wf, self.sx(i) + 0.08, self.net(i))
            for j in range(ng):
                cv.box_tag('GatPoly', x - 0.18, y + 0.34 + j * self.p, x + self.wf + 0.18, y + 0.34 + j * self.p + l, g)
        self.right = x + (self.len if rot == 0 else self.wf)

    def net(self, i):
        return self.s if i % 2 == 0 else self.d

    def sx(self, i):
        """Centre of strip i: x for rot 0, y for rot 1."""
        if self.rot:
            return self.y + 0.15 + i * self.p
        return self.x + self.len - 0.15 - i * self.p if self.flip else self.x + 0.15 + i * self.p

    def gate_span(self, j):
        if self.flip:
            b = self.x + self.len - 0.34 - j * self.p
            return b - self.l, b
        a = self.x + 0.34 + j * self.p
        return a, a + self.l

    def gx(self, j):
        a, b = self.gate_span(j)
        return (a + b) / 2

    # -- rot 0 connections
    def sd(self, i, yt):
        """Strip i to the Metal2 track at yt (extending the strip when the track is off the device)."""
        x, net = self.sx(i), self.net(i)
        if yt < self.y + 0.2 or yt > self.top - 0.2:
            self.cv.box('M1', x - 0.08, min(yt - 0.145, self.y), x + 0.08, max(yt + 0.145, self.top), net)
        self.cv.via(x, yt, net, rot=1)

    def sd_all(self, which, yt):
        for i in range(self.ng + 1):
            if self.net(i) == which:
                self.sd(i, yt)

    def down(self, i, y_to):
        """Strip i extended down to y_to (a substrate tap's Metal1)."""
        x = self.sx(i)
        self.cv.box('M1', x - 0.08, y_to, x + 0.08, self.y + 0.1, self.net(i))

    def gate(self, yt=None, fingers=None):
        """A poly bar over the gates' upper ends, a contact per chosen finger (default: the middle
        one) and, with yt, a Metal1 riser to the Metal2 track at yt."""
        cv = self.cv
        a = min(self.gate_span(0)[0], self.gate_span(self.ng - 1)[0])
        b = max(self.gate_span(0)[1], self.gate_span(self.ng - 1)[1])
        cv.box('GatPoly', a, self.top + 0.1, b, self.top + 0.58, self.g)
        self.yc = self.top + 0.38
        for j in (fingers if fingers is not None else [self.ng // 2]):
            x = self.gx(j)
            cv.via(x, self.yc, self.g, 'GatPoly', 'M1')
            if yt is not None:
                cv.box('M1', x - 0.1, self.yc - 0.08, x + 0.1, yt + 0.145, self.g)
                cv.via(x, yt, self.g, rot=1)

    def gate_to_strip(self, i, j=None):
        """The gate tied to strip i (a diode or a dummy): Metal1 from the contact of finger j."""
        j = j if j is not None else min(range(self.ng), key=lambda k: abs(self.gx(k) - self.sx(i)))
        x, xs = self.gx(j), self.sx(i)
        self.cv.box('M1', xs - 0.08, self.top - 0.5, xs + 0.08, self.yc + 0.08, self.net(i))
        self.cv.box('M1', min(x, xs) - 0.08, self.yc - 0.08, max(x, xs) + 0.08, self.yc + 0.08, self.net(i))


def ntap(cv, net, x1, y1, x2, y2):
    cv.inst(pcell('ntap1', w=size(x2 - x1), l=size(y2 - y1)), x1, y1)
    tap_metal(cv, net, x1, y1, x2, y2)


def ptap(cv, net, x1, y1, x2, y2):
    cv.inst(pcell('ptap1', w=size(x2 - x1), l=size(y2 - y1)), x1, y1)
    tap_metal(cv, net, x1, y1, x2, y2)


def tap_metal(cv, net, x1, y1, x2, y2):
    if x2 - x1 > y2 - y1:
        cv.box_tag('M1', x1 + 0.16, y1 + 0.03, x2 - 0.16, y2 - 0.03, net)
    else:
        cv.box_tag('M1', x1 + 0.08, y1 + 0.11, x2 - 0.08, y2 - 0.11, net)


def well(cv, net, x1, y1, x2, y2, track_ys, psd=()):
    """An n-well with a ring of ntap1 (1 um wide, 0.62 um inside the well's edge, NW.e1) whose
    side taps meet the net's Metal2 tracks at track_ys; psd: boxes of pSD over the devices."""
    cv.box('NWell', x1, y1, x2, y2)
    e, t, g = 0.62, 1.0, 0.3
    ntap(cv, net, x1 + e, y1 + e, x2 - e, y1 + e + t)
    ntap(cv, net, x1 + e, y2 - e - t, x2 - e, y2 - e)
    for xl in (x1 + e, x2 - e - t):
        ntap(cv, net, xl, y1 + e + t + g, xl + t, y2 - e - t - g)
        for yy in (y1 + e + 0.9, y2 - e - t - 0.6):   # join the side tap's Metal1 to the ends'
            cv.box('M1', xl + 0.16, yy, xl + t - 0.16, yy + 0.7, net)
        for yt in track_ys:
            cv.via(xl + t / 2, yt, net, rot=1)
    for b in psd:
        cv.box('pSD', *b)



def check(cv):
    """Shorts and spacings between differently tagged wires (a quick look before DRC and LVS)."""
    space = {'GatPoly': 0.18, 'M1': 0.18, 'M2': 0.21, 'M3': 0.21, 'M4': 0.21, 'M5': 0.21}
    problems = 0
    for layer, d in space.items():
        by_net = defaultdict(db.Region)
        for b, net in cv.tags[layer]:
            by_net[net].insert(db.Box(nm(b.left), nm(b.bottom), nm(b.right), nm(b.top)))
        seen, seen_nets = db.Region(), []
        for net, r in sorted(by_net.items()):
            r.merge()
            found = [('short', p.bbox()) for p in (r.sized(1) & seen).merged().each()]
            found += [('space', e.bbox()) for e in r.separation_check(seen, nm(d)).each()]
            for kind, box in found:
                near = db.Region(box.enlarged(nm(d), nm(d)))
                who = [n for n, rr in seen_nets if not rr.interacting(near).is_empty()]
                c = box.center()
                print(f'{kind} {layer} {net} with {who} at ({c.x / 1000:.3f}, {c.y / 1000:.3f})')
                problems += 1
            seen_nets.append((net, r))
            seen += r
    return problems


def write(cv, argv, default):
    """Write the top cell's GDS (argv[1], or default); --check runs check() first, --png PATH also
    writes a picture."""
    out = argv[1] if len(argv) > 1 and not argv[1].startswith('--') else default
    if '--check' in argv:
        print(f'{check(cv)} problems')
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.add_cell(cv.cell.cell_index())
    ly.write(out, opts)
    if '--png' in argv:
        png(out, argv[argv.index('--png') + 1])


def png(gds, path, width=440, height=840):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds, 'sg13g2')
    view.load_layer_props(os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(path) or '.', exist_ok=True)
    view.save_image_with_options(path, width, height, 0, 0, 0, db.DBox(), False)
