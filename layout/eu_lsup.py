#!/usr/bin/env python3
#==================================================================================================
# eu_lsup.py  layout of the DVDD to VDD level shifter
#==================================================================================================
# The latch is mirror-symmetric about x = 0: xl, out and in on the left, xh, outb and inb on the
# right. The PMOS are contacted from below, so every latch wire lies in the band between the NMOS
# row and the n-well. Only the cross-coupling tracks differ, one track pitch in height. The thin
# oxide inverter sits below the substrate tap, outside the thick-oxide marker, in its own n-well.
import sys

from primitives import Canvas, Mos, ntap, pcell, ptap, size, write

# ---- rows (um)
Y_NMOS = 1.5                # pull-downs' lowest activ edge; the output NMOS share their top
Y_PMOS = 15.2               # every PMOS's lowest activ edge
Y_TRACK = {'gate': 12.6, 'xl': 13.2, 'xh': 13.8}
X_IN = 0.6                  # Metal3 lines of in (-) and inb (+)
Y_TGO = -0.5                # lower edge of the thick-oxide marker


class ThinMos(Mos):
    """A 1.2 V device (the kit's nmos or pmos), channel along x, in the manner of Mos."""

    def __init__(self, cv, kind, w, l, x, y, d, g, s):
        self.cv, self.w, self.l, self.ng = cv, w, l, 1
        self.wf, self.p = w, l + 0.38
        self.len = round(self.p + 0.30, 3)
        self.x, self.y, self.rot, self.flip = x, y, 0, False
        self.d, self.g, self.s = d, g, s
        cv.inst(pcell('pmos' if kind == 'p' else 'nmos', w=size(w), l=size(l), ng='1'), x, y)
        self.top = y + w
        self.right = x + self.len
        for i in (0, 1):
            cv.box_tag('M1', self.sx(i) - 0.08, y, self.sx(i) + 0.08, self.top, self.net(i))


def gate_below(cv, m, dx=0.0):
    """A poly bar under the gate and its contact, dx off the gate's centre; returns the contact."""
    a, b = m.gate_span(0)
    cv.box('GatPoly', a, m.y - 0.58, b, m.y - 0.1, m.g)
    x, y = m.gx(0) + dx, m.y - 0.38
    cv.via(x, y, m.g, 'GatPoly', 'M1')
    return x, y


def side(cv, sign):
    """One half of the latch: sign -1 draws the xl side (left), +1 the xh side (right)."""
    node, other = ('xl', 'xh') if sign < 0 else ('xh', 'xl')
    gate_in, output = ('in', 'out') if sign < 0 else ('inb', 'outb')
    flip = sign < 0

    def place(width):   # left edge of a device drawn from x on the right, or of its mirror image
        return lambda x: x if sign > 0 else -x - width

    # -- NMOS: pull-down near the axis, output device outside, tops aligned
    pull = Mos(cv, 'n', 10, 0.45, 1, place(1.13)(0.5), Y_NMOS, node, gate_in, 'vss', flip=flip)
    drive = Mos(cv, 'n', 2, 0.45, 1, place(1.13)(3.9), Y_NMOS + 8, output, node, 'vss', flip=flip)
    pull.gate(Y_TRACK['gate'])
    pull.down(0, 0.5)
    drive.gate()
    drive.down(0, 0.5)
    cv.track(gate_in, Y_TRACK['gate'], min(pull.gx(0), sign * X_IN), max(pull.gx(0), sign * X_IN))
    cv.via(sign * X_IN, Y_TRACK['gate'], gate_in, 'M2', 'M3')

    # -- PMOS: cross-coupled load turned so that its drain meets the pull-down's, output beside
    load = Mos(cv, 'p', 0.6, 1.5, 1, place(2.18)(1.33), Y_PMOS, node, other, 'vdd', flip=not flip)
    out_p = Mos(cv, 'p', 4, 0.4, 1, place(1.08)(3.95), Y_PMOS, output, node, 'vdd', flip=flip)
    xg, yg = gate_below(cv, load)
    xo, yo = gate_below(cv, out_p, -0.1 * sign)

    # -- latch node: both drains on one strip, both output gates on one riser
    xd = pull.sx(1)
    cv.box('M1', xd - 0.08, pull.top - 0.2, xd + 0.08, load.y + 0.2, node)
    xr = (drive.gx(0) + xo) / 2
    cv.box('M1', xr - 0.1, drive.yc - 0.08, xr + 0.1, yo + 0.08, node)
    cv.box('M1', min(xr, drive.gx(0)) - 0.1, drive.yc - 0.08, max(xr, drive.gx(0)) + 0.1, drive.yc + 0.08, node)
    cv.box('M1', min(xr, xo) - 0.1, yo - 0.08, max(xr, xo) + 0.1, yo + 0.08, node)
    for x in (xd, xr):
        cv.via(x, Y_TRACK[node], node, rot=1)

    # -- cross-coupling: the load's gate down to the other side's track
    cv.box('M1', xg - 0.1, Y_TRACK[other] - 0.145, xg + 0.1, yg + 0.08, other)
    cv.via(xg, Y_TRACK[other], other, rot=1)

    # -- output: both drains on one strip, a Metal3 line to the top edge
    xq = drive.sx(1)
    cv.box('M1', xq - 0.08, drive.top - 0.2, xq + 0.08, out_p.y + 0.2, output)
    cv.via(xq, Y_NMOS + 10.7, output, 'M1', 'M3', rot=1)

    # -- PMOS sources up to the well's tap
    for m in (load, out_p):
        x = m.sx(0)
        cv.box('M1', x - 0.08, m.top - 0.2, x + 0.08, 20.2, 'vdd')
    return {'xd': xd, 'xr': xr, 'xg': xg, 'xq': xq}


def inverter(cv):
    """xmi1 over xmi2, gates joined by a poly bar between them, contacted on the left."""
    n = ThinMos(cv, 'n', 0.6, 0.13, -0.405, -2.6, 'inb', 'in', 'vss')
    p = ThinMos(cv, 'p', 1.2, 0.13, -0.405, -5.4, 'inb', 'in', 'dvdd')
    yg = -3.4
    cv.box('GatPoly', -0.065, p.top, 0.065, n.y, 'in')
    cv.box('GatPoly', -1.0, yg - 0.15, 0.065, yg + 0.15, 'in')
    cv.contact_via(-1.0, yg, 'in')
    cv.track('in', yg, -1.0, -X_IN)
    cv.via(-X_IN, yg, 'in', 'M2', 'M3')

    xd = n.sx(1)
    cv.box('M1', xd - 0.08, p.top - 0.1, xd + 0.08, n.y + 0.1, 'inb')
    cv.via(xd, yg, 'inb', rot=1)
    cv.track('inb', yg, xd, X_IN)
    cv.via(X_IN, yg, 'inb', 'M2', 'M3')

    xs = n.sx(0)
    cv.box('M1', xs - 0.08, n.top - 0.1, xs + 0.08, 0.5, 'vss')
    cv.box('M1', xs - 0.08, -6.7, xs + 0.08, p.y + 0.1, 'dvdd')

    # -- DVDD n-well and its tap
    ntap(cv, 'dvdd', -1.2, -7.2, 1.2, -6.2)
    cv.box('NWell', -1.82, -7.82, 1.82, -3.7)
    return yg


# ==================================================================================================

def shifter(name, y_top=21.82):
    """The shifter in a new top cell named name, its output lines and thick oxide up to y_top;
    returns the canvas and the points of each side (keys -1 and +1) that side() returns."""
    cv = Canvas(name)
    ptap(cv, 'vss', -5.5, 0.0, 5.5, 1.0)
    x = {sign: side(cv, sign) for sign in (-1, 1)}
    for node, sign in (('xl', -1), ('xh', 1)):
        xs = [x[sign]['xd'], x[sign]['xr'], x[-sign]['xg']]
        cv.track(node, Y_TRACK[node], min(xs), max(xs))
    y_in = inverter(cv)

    # -- n-well on vdd, tapped along its top
    ntap(cv, 'vdd', -5.5, 19.7, 5.5, 20.7)
    cv.box('NWell', -6.12, 14.4, 6.12, 21.32)
    cv.box('pSD', -5.21, Y_PMOS - 0.4, 5.21, 19.6)
    y_bottom = -8.3

    # -- thick gate oxide over the VDD devices and the substrate tap only
    cv.box('TGO', -7.0, Y_TGO, 7.0, y_top)

    # -- Metal3 lines and port labels
    cv.vw('M3', -X_IN, y_bottom, Y_TRACK['gate'] + 0.15, 'in')
    cv.vw('M3', X_IN, y_in - 0.15, Y_TRACK['gate'] + 0.15, 'inb')
    cv.text('M3T', -X_IN, y_bottom + 0.2, 'in')
    for sign, net in ((-1, 'out'), (1, 'outb')):
        cv.vw('M3', x[sign]['xq'], Y_NMOS + 10.55, y_top, net)
        cv.text('M3T', x[sign]['xq'], y_top - 0.2, net)
    cv.text('M1T', 0.0, 20.2, 'vdd')
    cv.text('M1T', 0.0, 0.5, 'vss')
    cv.text('M1T', 0.0, -6.7, 'dvdd')
    return cv, x


def draw():
    return shifter('eu_lsup')[0]


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_lsup.gds')
