#!/usr/bin/env python3
#==================================================================================================
# eu_comp.py  layout of the StrongARM comparator
#==================================================================================================
# An NMOS row over a substrate tap and a PMOS row in a vdd well above it, both mirror-symmetric
# about x = 0: every device of the StrongARM and its output buffers has its partner drawn as its
# mirror image, and the SR latch's two halves face each other the same way. Strips drop to their
# nets' Metal2 tracks in the channel below the NMOS or above the PMOS devices, gates meet theirs
# between the rows, and Metal3 lines join a net's tracks.
import sys

import klayout.db as db

from primitives import Canvas, Mos, nm, ntap, pcell, ptap, size, write

# ---- devices from the axis outwards: (name, w, l, drain, gate, source); partners share an index.
# The cross-coupled pairs are turned (channel along y), so that their mirrored partners keep the
# source below the drain and an extraction names both devices' terminals alike.
N_RIGHT = [('xm2', 2, 1.0, 'x2', 'inn', 't'),
           ('xm4', 2, 0.45, 'o2', 'o1', 'x2'),
           ('xm14', 2, 0.45, 's2', 'o2', 'vss'),
           ('xm18', 1, 0.45, 'o2d', 's2', 'vss'),
           ('xm25', 2, 0.45, 'qb', 'o2d', 'y2'),
           ('xm26', 2, 0.45, 'y2', 'q', 'vss'),
           ('xm29', 2, 0.45, 'dec', 'o1d', 'y3'),
           ('xm30', 2, 0.45, 'y3', 'o2d', 'vss'),
           ('xm33', 2, 0.45, 'vn', 'clk', 'y4'),
           ('xm34', 2, 0.45, 'y4', 'dec', 'vss'),
           ('xm36', 1, 0.45, 'valid', 'vn', 'vss')]
N_LEFT = [('xm1', 2, 1.0, 'x1', 'inp', 't'),
          ('xm3', 2, 0.45, 'o1', 'o2', 'x1'),
          ('xm12', 2, 0.45, 's1', 'o1', 'vss'),
          ('xm16', 1, 0.45, 'o1d', 's1', 'vss'),
          ('xm21', 2, 0.45, 'q', 'o1d', 'y1'),
          ('xm22', 2, 0.45, 'y1', 'qb', 'vss')]
N_CENTRE = ('xmt', 4, 0.45, 't', 'clk', 'vss')   # two fingers, t on the axis
P_RIGHT = [('xm6', 2, 0.4, 'o2', 'o1', 'vdd'),
           ('xm8', 1, 0.4, 'o2', 'clk', 'vdd'),
           ('xm10', 1, 0.4, 'x2', 'clk', 'vdd'),
           ('xm13', 1, 0.8, 's2', 'o2', 'vdd'),
           ('xm17', 2, 0.4, 'o2d', 's2', 'vdd'),
           ('xm23', 1, 0.8, 'qb', 'o2d', 'vdd'),
           ('xm24', 1, 0.8, 'qb', 'q', 'vdd'),
           ('xm27', 1, 0.8, 'dec', 'o1d', 'vdd'),
           ('xm28', 1, 0.8, 'dec', 'o2d', 'vdd'),
           ('xm31', 1, 0.4, 'vn', 'clk', 'vdd'),
           ('xm32', 1, 0.4, 'vn', 'dec', 'vdd'),
           ('xm35', 2, 0.4, 'valid', 'vn', 'vdd')]
P_LEFT = [('xm5', 2, 0.4, 'o1', 'o2', 'vdd'),
          ('xm7', 1, 0.4, 'o1', 'clk', 'vdd'),
          ('xm9', 1, 0.4, 'x1', 'clk', 'vdd'),
          ('xm11', 1, 0.8, 's1', 'o1', 'vdd'),
          ('xm15', 2, 0.4, 'o1d', 's1', 'vdd'),
          ('xm19', 1, 0.8, 'q', 'o1d', 'vdd'),
          ('xm20', 1, 0.8, 'q', 'qb', 'vdd')]
TURNED = {'xm3', 'xm4', 'xm5', 'xm6'}
GAP = 0.6

# ---- Metal3 lines: net -> x (um), partners mirrored; the ports run up to the top edge
BUS = {'clk': 0.0, 'o1': -1.2, 'o2': 1.2, 'inp': -2.0, 'inn': 2.0, 'x1': -5.6, 'x2': 5.6,
       's1': -7.2, 's2': 7.2, 'o1d': -9.3, 'o2d': 9.3, 'q': -11.0, 'qb': 11.0,
       'dec': 15.0, 'vn': 19.0, 'valid': 22.6}
PORTS = ['inp', 'inn', 'clk', 'q', 'qb', 'valid']

# ---- vertical plan (um): tap, NMOS strips' channel, NMOS, gate channels, PMOS, PMOS strips'
# channel, n-well tap. Partners' nets share a level where their spans allow, else sit on two
# neighbouring levels of equal span.
N_SD = {**dict.fromkeys(['x1', 'x2', 'y1', 'y2', 'y3', 'y4'], 2.2),
        **dict.fromkeys(['t', 's1', 's2', 'o1d', 'o2d', 'q', 'qb', 'dec', 'vn', 'valid'], 2.8)}
N_Y = 3.3
N_GATE = {'o1': 9.0, 'o2': 9.6, **dict.fromkeys(['inp', 'inn', 's1', 's2', 'dec'], 10.8),
          **dict.fromkeys(['clk', 'vn'], 11.4), 'o1d': 12.0, 'o2d': 12.6, 'q': 13.2, 'qb': 13.8}
P_GATE = {'o1': 19.4, 'o2': 18.8, **dict.fromkeys(['s1', 's2', 'dec'], 17.6), 'clk': 17.0,
          **dict.fromkeys(['o1d', 'vn'], 16.4), 'o2d': 15.8, 'q': 15.2, 'qb': 14.6}
P_Y = 21.0
P_SD = dict.fromkeys(['q', 'qb', 'o1d', 'o2d', 's1', 's2', 'x1', 'x2', 'o1', 'o2', 'dec', 'vn', 'valid'], 23.6)
NTAP_Y = 24.4
WELL_Y = 20.38

# o1 and o2 take the gate channels' levels next to their devices, between grounded Metal2 shields,
# so that no other net's track runs under their risers and each side sees the same neighbours.
# Their wiring must match closely: 0.13 fF more on o2 (1%) moved the decision by 2.8 mV.
N_SHIELD, P_SHIELD = (8.4, 10.2), (20.0, 18.2)
SHIELD_SPAN = 9.2
# A riser of o1 or o2 to the lower of the pair's two tracks runs on under the upper one (and the
# upper one's lines down under the lower), so that each net passes under the other's track where
# the other passes under its own. The pair's Metal3 lines share one extent for the same reason.
PARTNER = {'o1': 'o2', 'o2': 'o1'}
# nets whose gate-channel tracks reach further on one side: drawn as far on the other, over the
# StrongARM's risers
EVEN = {'clk', 'o1d', 'o2d', 'q', 'qb'}


def mos_len(l):
    return round(l + 0.68, 3)


class Turned:
    """One turned single-finger transistor: channel along y, the source strip below the drain
    strip, on side +1 (right of the axis) or -1 (its mirror image on the left). u is the distance
    from the axis; the activ area spans u = a to a + w."""

    def __init__(self, cv, kind, w, l, side, a, y, d, g, s):
        self.cv, self.w, self.l, self.side, self.a, self.y = cv, w, l, side, a, y
        self.d, self.g, self.s = d, g, s
        cell = pcell('pmosHV' if kind == 'p' else 'nmosHV', w=size(w), l=size(l), ng='1')
        if side > 0:
            cv.inst(cell, a + w, y, 1)
        else:
            cv.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(1, True, nm(-a - w), nm(y))))
        self.ys, self.yd = y + 0.15, y + 0.15 + l + 0.38
        self.top = y + mos_len(l)
        lo, hi = sorted((self.x(a), self.x(a + w)))
        for yy, net in ((self.ys, s), (self.yd, d)):
            cv.box_tag('M1', lo, yy - 0.08, hi, yy + 0.08, net)
        cv.box_tag('GatPoly', lo - 0.18, y + 0.34, hi + 0.18, y + 0.34 + l, g)

    def x(self, u):
        return self.side * u

    def box(self, layer, u1, y1, u2, y2, net):
        self.cv.box(layer, self.x(u1), y1, self.x(u2), y2, net)

    def gate(self, yt):
        """Poly pad on the outer side, its contact and a Metal1 riser to the track at yt."""
        u = self.a + self.w + 0.5
        yc = self.y + 0.34 + self.l / 2
        self.box('GatPoly', self.a, self.y + 0.34, u + 0.25, self.y + 0.34 + self.l, self.g)
        self.cv.via(self.x(u), yc, self.g, 'GatPoly', 'M1')
        self.box('M1', u - 0.1, min(yc - 0.08, yt - 0.145), u + 0.1, max(yc + 0.08, yt + 0.145), self.g)
        self.cv.via(self.x(u), yt, self.g, rot=1)
        return self.x(u)

    def riser(self, u, y_strip, yt, net, via=True):
        """A Metal1 riser at u from a strip to the track (or tap) at yt."""
        self.box('M1', u - 0.08, min(y_strip, yt - 0.145), u + 0.08, max(y_strip, yt + 0.145), net)
        if via:
            self.cv.via(self.x(u), yt, net, rot=1)
        return self.x(u)


def place(cv, kind, right, left, y, centre=None):
    """Devices out from the axis, 0.6 um apart; each right-side device is flipped, so that it is
    its left partner's mirror image."""
    devices = {}
    edge = -GAP / 2
    if centre:
        name, w, l, d, g, s = centre
        half = round(2 * (l + 0.38) + 0.30, 3) / 2
        devices[name] = Mos(cv, kind, w, l, 2, -half, y, d, g, s)
        edge = half
    for side, row in ((1, right), (-1, left)):
        u = edge + GAP
        for name, w, l, d, g, s in row:
            if name in TURNED:
                inner = 0.6 if kind == 'p' else 0.0
                devices[name] = Turned(cv, kind, w, l, side, u + inner, y, d, g, s)
                u += inner + w + 0.8 + GAP
            else:
                x = u if side > 0 else -u - mos_len(l)
                devices[name] = Mos(cv, kind, w, l, 1, x, y, d, g, s, flip=side > 0)
                u += mos_len(l) + GAP
    return devices


def gate_below(cv, m, yt):
    """A PMOS gate contacted below its device: poly bar, contact and a Metal1 riser down to the
    Metal2 track at yt."""
    a, b = m.gate_span(0)
    cv.box('GatPoly', a, m.y - 0.58, b, m.y - 0.1, m.g)
    x, yc = m.gx(0), m.y - 0.38
    cv.via(x, yc, m.g, 'GatPoly', 'M1')
    cv.box('M1', x - 0.1, yt - 0.145, x + 0.1, yc + 0.08, m.g)
    cv.via(x, yt, m.g, rot=1)


def connect(cv, devices, sd_tracks, gate_tracks, rail, rail_y, nmos):
    """Strips to their tracks (the rail's straight to its tap), gates to theirs, and each track
    across its connections and its net's Metal3 line."""
    reach = {}

    def reached(net, y, x):
        reach.setdefault((net, y), []).append(x)

    for name, m in devices.items():
        if isinstance(m, Turned):
            # source down to its track (nmos) or over to the vdd tap (pmos), drain up to the
            # gate channel's track of its net (nmos) or to the strips' channel (pmos)
            if nmos:
                reached(m.s, sd_tracks[m.s], m.riser(m.a + m.w - 0.4, m.ys, sd_tracks[m.s], m.s))
                reached(m.d, gate_tracks[m.d], m.riser(m.a + 0.4, m.yd, gate_tracks[m.d], m.d))
            else:
                m.box('M1', m.a - 0.48, m.ys - 0.08, m.a + 0.3, m.ys + 0.08, m.s)
                m.riser(m.a - 0.4, m.ys, rail_y, m.s, via=False)
                reached(m.d, sd_tracks[m.d], m.riser(m.a + 0.4, m.yd, sd_tracks[m.d], m.d))
            reached(m.g, gate_tracks[m.g], m.gate(gate_tracks[m.g]))
            continue
        for i in range(m.ng + 1):
            net = m.net(i)
            if net == rail:
                lo, hi = sorted((rail_y, m.y + 0.1 if nmos else m.top - 0.1))
                cv.box('M1', m.sx(i) - 0.08, lo, m.sx(i) + 0.08, hi, net)
            else:
                m.sd(i, sd_tracks[net])
                reached(net, sd_tracks[net], m.sx(i))
        if nmos:
            m.gate(gate_tracks[m.g], fingers=list(range(m.ng)))
        else:
            gate_below(cv, m, gate_tracks[m.g])
        reached(m.g, gate_tracks[m.g], m.gx(0))
    for (net, y), xs in reach.items():
        lo, hi = min(xs), max(xs)
        if net in EVEN and gate_tracks.get(net) == y:
            hi = max(abs(lo), abs(hi), abs(BUS[net]))
            lo = -hi
        cv.track(net, y, lo, hi, bus=net if net in BUS else None)
        if net in PARTNER and (PARTNER[net], y) not in reach and net in gate_tracks \
                and gate_tracks[net] == y:
            y_partner = gate_tracks[PARTNER[net]]
            for x in xs:
                cv.box('M1', x - 0.08, min(y, y_partner) - 0.145, x + 0.08, max(y, y_partner) + 0.145, net)


def shields(cv, net, ys, x_tie, y_tap):
    """Metal2 shields from the tie column at x_tie across the o1 and o2 tracks, and a Metal1
    riser from them to the tap at y_tap."""
    for y in ys:
        cv.hw('M2', y, x_tie - 0.15, SHIELD_SPAN, net)
        cv.via(x_tie, y, net, rot=1)
    lo, hi = sorted((y_tap, ys[0], ys[1]))[0], sorted((y_tap, ys[0], ys[1]))[-1]
    cv.box('M1', x_tie - 0.08, lo, x_tie + 0.08, hi + 0.145, net)


def extent(devices):
    xs = []
    for m in devices.values():
        xs += [m.x(m.a), m.x(m.a + m.w)] if isinstance(m, Turned) else [m.x, m.right]
    return min(xs), max(xs)


def draw():
    cv = Canvas('eu_comp', BUS)

    # ---- NMOS row over its substrate tap
    nmos = place(cv, 'n', N_RIGHT, N_LEFT, N_Y, N_CENTRE)
    x_lo, x_hi = extent(nmos)
    x_tie = x_lo - 1.0
    ptap(cv, 'vss', x_tie - 0.6, 0.0, x_hi + 0.6, 1.0)
    cv.text('M1T', x_lo, 0.5, 'vss')
    connect(cv, nmos, N_SD, N_GATE, 'vss', 0.5, True)
    shields(cv, 'vss', N_SHIELD, x_tie, 0.5)

    # ---- PMOS row in the vdd well, its tap above
    pmos = place(cv, 'p', P_RIGHT, P_LEFT, P_Y)
    p_lo, p_hi = extent(pmos)
    p_tie = p_lo - 1.0
    ntap(cv, 'vdd', p_tie - 0.6, NTAP_Y, p_hi + 0.6, NTAP_Y + 1.0)
    cv.text('M1T', p_lo, NTAP_Y + 0.5, 'vdd')
    connect(cv, pmos, P_SD, P_GATE, 'vdd', NTAP_Y + 0.5, False)
    shields(cv, 'vdd', P_SHIELD, p_tie, NTAP_Y + 0.5)
    cv.box('NWell', p_tie - 1.22, WELL_Y, p_hi + 1.22, NTAP_Y + 1.62)
    cv.box('pSD', p_lo - 0.45, P_Y - 0.7, p_hi + 0.45, P_Y + 2.45)

    # ---- thick gate oxide over everything
    y_top = NTAP_Y + 2.5
    cv.box('TGO', min(x_tie, p_tie) - 2.0, -1.0, max(x_hi, p_hi) + 2.0, y_top)

    # ---- Metal3 lines, the ports' up to the top edge
    for net, ys in cv.bus_at.items():
        span = ys + cv.bus_at.get(PARTNER.get(net), [])
        hi = y_top if net in PORTS else max(span) + 0.15
        cv.vw('M3', BUS[net], min(span) - 0.15, hi, net)
        if net in PORTS:
            cv.text('M3T', BUS[net], y_top - 0.2, net)
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_comp.gds')
