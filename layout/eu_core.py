#!/usr/bin/env python3
#==================================================================================================
# eu_core.py  layout of the buffer op-amp with its trim
#==================================================================================================
# Metal1 stays in and beside the devices, Metal2 runs along the rows, Metal3 across them (BUS);
# Metal4 joins the capacitors' bottom plates. The axis x = 0 is the pairs' axis, so tl|tr, pl|pr
# and inn|inp run as mirrored buses. Each finger of a matched group is its own PCell (ng=1), so
# layout/rules.py can find it.
import sys

from primitives import Canvas, Mos, ntap, pcell, ptap, well, write

# ---- matched patterns (one letter a finger, dummies drawn apart at both ends)
P_PATTERN = "ABBABAAB"   # P pair: A = xmpa (gate inp, drain tr), B = xmpb (gate inn, drain tl)
N_PATTERN = "ABBA"       # N pair: A = xmna (gate inp, drain pr), B = xmnb (gate inn, drain pl)
R_PATTERN = "ABBA"       # replica: A = xp1 (gate vmid, drain d1), B = xp2 (gate vtrim, drain irm)
R_FINGER_W = 5.0         # um a replica finger (xp1, xp2 are two 5u/4u fingers each)
MP_PATTERN = "ABBAABBA"  # top sources, interdigitated about an ntap on the axis (common centroid):
                         # A = xmp1 (drain pl), B = xmp2 (drain pr)
MN_PATTERN = "ABBAABBA"  # folding mirror, interdigitated, common centroid: A = xmn1 (tl), B = xmn2 (tr)
XN_PATTERN = "ABBA"      # difference mirror, 12u/40u fingers, a ptap column in the middle: A = xn1, B = xn2

# ---- Metal3 buses: net -> x (um). Mirrored pairs about the axis.
BUS = {
    'inn': -1.5, 'inp': 1.5, 'pl': -3.0, 'pr': 3.0, 'tl': -4.5, 'tr': 4.5,
    'vbpc': -7.0, 'na': -12.5, 'nb': -14.5, 'gp': 12.5, 'gn': 14.5, 'vdd': -17.0, 'vdd.r': 31.0,
    'vabp': 22.0, 'vabn': 29.5, 'd1': 33.0, 'dump': 35.0, 'vbnc': 36.5, 'ir': 38.0,
    'vmid': 40.0, 'vtrim': 42.0, 'itref': 44.0, 'out': 45.0, 'ibias': 49.0,
    'vbp': -30.0, 'ptail': -39.7, 'vsw': -46.0, 'nsw': -48.0, 'xh': -64.35, 'xq': 7.03,
    'vss': -62.0, 'vss.r': 62.0, 'irm.rh': -6.78, 'd1g': 17.5, 'pdbh': 58.0, 'pdh': 60.0,
}
X_RIGHT = 65.5   # the right edge (the lowest rows' extent)
TOP_PORTS = ['vbp', 'vsw', 'vdd', 'vdd.r', 'inp', 'inn', 'vbpc', 'vmid', 'vtrim', 'itref', 'vbnc', 'ibias',
             'pdbh', 'pdh']


def tap_row(cv, x1, x2, y, buses=True):
    """A 1 um substrate tap from x1 to x2 with its vss track (Metal2) and vias along it."""
    ptap(cv, 'vss', x1, y, x2, y + 1)
    if buses:
        cv.track('vss', y + 0.5, -65.5, 65.5, bus='vss')
        cv.track('vss', y + 0.5, -65.5, 65.5, bus='vss.r')
    n = int((x2 - x1) // 20) + 1
    for k in range(n + 1):
        cv.via(x1 + 1 + (x2 - x1 - 2) * k / n, y + 0.5, 'vss')


# ==================================================================================================
# Rows. Each takes the y of its lowest edge and returns the y of its highest.

def matched_row(cv, kind, w, l, x, y, pattern, a, b, source, yt, yg, tap=None):
    """One finger a letter of pattern, left to right from x, between two dummies, 0.6 um apart.
    a and b are the (drain, gate) of the A and B fingers, which share source. The dummies are tied
    to source, or with tap to vss, their strips run down to the substrate tap at y = tap."""
    fingers = []
    for c in 'D' + pattern + 'D':
        if c == 'D':
            net = source if tap is None else 'vss'
            m = Mos(cv, kind, w, l, 1, x, y, net, net, net)
            m.gate()
            m.gate_to_strip(0)
            for i in (0, 1):
                if tap is None:
                    m.sd(i, yt[source])
                else:
                    m.down(i, tap)
        else:
            d, g = a if c == 'A' else b
            m = Mos(cv, kind, w, l, 1, x, y, d, g, source)
            m.gate(yg[g])
            m.sd(0, yt[source])
            m.sd(1, yt[d])
        fingers.append(m)
        x += m.len + 0.6
    return fingers


def row_low(cv, y0):
    """The difference mirror xn1/xn2, the half step's four units, xrh and the quarter step's eight
    units under a tap of their own, over a substrate tap; the gate lines' hold switches above them."""
    tap_row(cv, -65.5, 65.5, y0)

    # -- half step: four 1u/71u units in series, stacked, every other one flipped so that the
    # series joints are short; one poly plate is their common gate (irh).
    hx = -64.5
    hy = [y0 + 2.0 + 1.8 * i for i in range(4)]
    units = []
    nets = [('k1', 'vss'), ('k2', 'k1'), ('k3', 'k2'), ('xh', 'k3')]
    for i, (d, s) in enumerate(nets):
        units.append(Mos(cv, 'n', 1, 71, 1, hx, hy[i], d, 'irh', s, flip=bool(i % 2)))
    cv.box('GatPoly', hx + 0.34, hy[0] + 0.5, hx + 71.34, hy[3] + 0.5, 'irh')
    xr, xl = hx + 71.53, hx + 0.15
    cv.box('M1', xr - 0.08, hy[0], xr + 0.08, hy[1] + 1, 'k1')
    cv.box('M1', xl - 0.08, hy[1], xl + 0.08, hy[2] + 1, 'k2')
    cv.box('M1', xr - 0.08, hy[2], xr + 0.08, hy[3] + 1, 'k3')
    cv.box('M1', xl - 0.08, y0 + 0.5, xl + 0.08, hy[0] + 1, 'vss')
    cv.box('M1', xl - 0.08, hy[3], xl + 0.08, hy[3] + 2.0, 'xh')
    cv.via(xl, hy[3] + 1.9, 'xh', 'M1', 'M3')
    cv.bus_at['xh'].append(hy[3] + 1.9)
    # gate contact between the second and third unit, tied to xrh
    gxc = hx + 68.3
    cv.via(gxc, hy[1] + 1.4, 'irh', 'GatPoly', 'M1')
    # xrh: turned rppd, irm at its left end, irh at its right end
    rx, ry = hx + 68.0, hy[3] + 2.6
    cv.inst(pcell('rppd', w='2u', l='10u'), rx, ry, 1)
    cv.box_tag('M1', rx + 0.13, ry + 0.02, rx + 0.43, ry + 1.98, 'irh')
    cv.box_tag('M1', rx - 10.43, ry + 0.02, rx - 10.13, ry + 1.98, 'irm')
    cv.box('M1', gxc - 0.1, hy[1] + 1.3, gxc + 0.1, ry + 1.0, 'irh')
    cv.box('M1', gxc - 0.1, ry + 0.9, rx + 0.3, ry + 1.1, 'irh')
    xrm = rx - 10.28
    assert abs(xrm - BUS['irm.rh']) < 1e-6
    cv.via(xrm, ry + 1.0, 'irm', 'M1', 'M3')
    cv.bus_at['irm.rh'].append(ry + 1.0)

    # -- quarter step: eight units stacked above xrh like the half step's, from vss at the top
    # (their own tap, within LU.b's 20 um of every unit) down to xq at the right end of the lowest.
    qy = [y0 + 26.0 - 1.8 * i for i in range(8)]
    nets = [('q1', 'vss')] + [(f'q{i + 1}', f'q{i}') for i in range(1, 7)] + [('xq', 'q7')]
    for i, (d, s) in enumerate(nets):
        Mos(cv, 'n', 1, 71, 1, hx, qy[i], d, 'irh', s, flip=i % 2 == 0)
    cv.box('GatPoly', hx + 0.34, qy[7] + 0.5, hx + 71.34, qy[0] + 0.5, 'irh')
    for i in range(7):
        x = xl if i % 2 == 0 else xr
        cv.box('M1', x - 0.08, qy[i + 1], x + 0.08, qy[i] + 1, nets[i][0])
    yq = qy[0] + 2.0
    tap_row(cv, hx, xr + 0.5, yq, buses=False)
    cv.track('vss', yq + 0.5, hx, xr + 0.5, bus='vss')
    cv.box('M1', xr - 0.08, qy[0], xr + 0.08, yq + 0.5, 'vss')
    assert abs(xr - BUS['xq']) < 1e-6
    cv.via(xr, qy[7] + 0.5, 'xq', 'M1', 'M3')
    cv.bus_at['xq'].append(qy[7] + 0.5)
    # gate contact in the lowest gap, on xrh's irh riser
    cv.via(gxc, qy[7] + 1.4, 'irh', 'GatPoly', 'M1')
    cv.box('M1', gxc - 0.1, ry + 0.9, gxc + 0.1, qy[7] + 1.5, 'irh')

    # -- difference mirror: 12u/40u fingers turned like the M-2M units (XN_PATTERN), ptap columns
    # beside every pair of fingers (latch-up)
    yn = y0 + 2.0
    cols = [8.5, 36.5, 64.5]
    fx = [10.5, 23.5, 38.5, 51.5]
    order = XN_PATTERN
    for c in cols:
        ptap(cv, 'vss', c, yn, c + 1, yn + 40.68)
        cv.box('M1', c + 0.16, y0 + 0.5, c + 0.84, yn + 0.5, 'vss')
    fingers = []
    for k, x in enumerate(fx):
        d = 'd1' if order[k] == 'A' else 'ir'
        fingers.append(Mos(cv, 'n', 12, 40, 1, x, yn, d, 'd1g', 'vss', rot=1))
    for k, f in enumerate(fingers):          # sources to the nearest ptap column
        c = cols[0] + 0.84 if k == 0 else cols[1] + 0.16 if k == 1 else cols[1] + 0.84 if k == 2 else cols[2] + 0.16
        cv.box('M1', min(c, f.x + 0.2), yn + 0.05, max(c, f.right - 0.2), yn + 0.25, 'vss')
    ymid = yn + 20.3
    for a, b in ((fingers[0], fingers[1]), (fingers[2], fingers[3])):
        cv.box('GatPoly', a.x - 0.18, yn + 0.34, b.right + 0.18, yn + 40.34, 'd1g')
        xc = (a.right + b.x) / 2
        cv.contact_via(xc, ymid, 'd1g')
    cv.track('d1g', ymid, fx[0] + 12.5, fx[2] + 12.5, bus='d1g')
    ytop = yn + 40.68
    y_ir, y_d1 = ytop + 0.8, ytop + 1.4
    for f in fingers:
        yt = y_d1 if f.d == 'd1' else y_ir
        xc = f.x + 6
        cv.box('M1', xc - 0.1, f.sx(1), xc + 0.1, yt + 0.145, f.d)
        cv.via(xc, yt, f.d, rot=1)

    # -- hold switches, left of the mirror under its drain tracks: xsl from ir to the gate line
    # irm (at xrh's bus), xsd from d1 to d1g; both gates on pdbh
    ys = y_ir - 3.48
    y_pd, y_line = ys + 2.2, ys + 2.8
    xsl = Mos(cv, 'n', 1, 0.45, 1, -5.0, ys, 'irm', 'pdbh', 'ir')
    xsd = Mos(cv, 'n', 1, 0.45, 1, 1.0, ys, 'd1g', 'pdbh', 'd1')
    for m in (xsl, xsd):
        m.gate(y_pd)
        m.sd(1, y_line)
    xsl.sd(0, y_ir)
    xsd.sd(0, y_d1)
    cv.track('irm', y_line, xsl.sx(1), xsl.sx(1), bus='irm.rh')
    cv.track('d1g', y_line, xsd.sx(1), xsd.sx(1), bus='d1g')
    cv.track('pdbh', y_pd, xsl.gx(0), xsd.gx(0), bus='pdbh')
    cv.track('ir', y_ir, xsl.sx(0), fx[2] + 6, bus='ir')
    cv.track('d1', y_d1, xsd.sx(0), fx[3] + 6, bus='d1')
    return y_d1 + 0.15


# -- trim row geometry
UNIT_ORDER = ['dL', 'xd1', 'xd2', 'xd3', 'xut', 'xlt', 'xu0', 'xl0', 'xu1', 'xl1', 'xu2', 'xl2',
              'xu3', 'xl3', 'xu4', 'xl4', 'xu5', 'xl5', 'xs0', 'xs1', 'xs2', 'xs3', 'xs4', 'dR']
UNIT_NETS = {  # name: (drain, source); every gate is iref (irm) but the dummies'
    'xs4': ('n4', 'vss'), 'xs3': ('n3', 'n4'), 'xs2': ('n2', 'n3'), 'xs1': ('n1', 'n2'), 'xs0': ('n0', 'n1'),
    'xlt': ('mt', 'n0'), 'xut': ('xt', 'mt'), 'xd1': ('ir', 'da'), 'xd2': ('da', 'db'), 'xd3': ('db', 'vss'),
    'dL': ('vss', 'vss'), 'dR': ('vss', 'vss'),
    **{f'xl{k}': (f'm{k}', 'vss' if k == 5 else f'n{k}') for k in range(6)},
    **{f'xu{k}': (f'x{k}', f'm{k}') for k in range(6)},
}
UNIT_L = {name: (20.45 if name.startswith('xs') or name == 'dR' else 20.0) for name in UNIT_ORDER}
Y_TL, Y_TR, Y_DUMP = 2.2, 2.8, 3.4   # straps above the switches (relative to the switch row)


def unit_xs():
    xs, x = {}, -60.1
    for k, name in enumerate(UNIT_ORDER):
        xs[name] = x
        gap = 1.6 if name in ('dL', 'xs4') else 1.0
        x += 4 + gap
    return xs


def trim_straps(cv, ys, x_lo, x_hi):
    """The steering outputs of the M-2M and the half and quarter steps: one strap for tl (the
    raising switches, xwl*), one for tr (the lowering ones, xwr*), and dump, each a straight Metal2
    wire to its own bus."""
    cv.track('tl', ys + Y_TL, x_lo, x_hi, bus='tl')
    cv.track('tr', ys + Y_TR, x_lo, x_hi, bus='tr')
    cv.track('dump', ys + Y_DUMP, x_lo, x_hi, bus='dump')


def switch(cv, x, ysw, d, g, s, gate_side, lift=0.0):
    """A 1u/0.45u steering switch turned like the units (source at the bottom) with its gate
    contact on one side (gate_side -1: left, +1: right) and a via up to Metal3 there; lift raises
    the device, but not its drain's strap, above the switch row's base ysw."""
    y = ysw + lift
    m = Mos(cv, 'n', 1, 0.45, 1, x, y, d, g, s, rot=1)
    yg0, yg1 = y + 0.34, y + 0.79
    gx = x - 0.5 if gate_side < 0 else x + 1.5
    cv.box('GatPoly', min(gx - 0.25, x), yg0, max(gx + 0.25, x + 1), yg1, g)
    cv.via(gx, y + 0.565, g, 'GatPoly', 'M1')
    cv.box('M1', gx - 0.1, y + 0.485, gx + 0.1, y + 1.405, g)
    cv.via(gx, y + 1.3, g, 'M1', 'M3')
    yd = {'tl': Y_TL, 'tr': Y_TR, 'dump': Y_DUMP}[d]
    cv.box('M1', x + 0.4, y + 0.9, x + 0.6, ysw + yd + 0.145, d)
    cv.via(x + 0.5, ysw + yd, d, rot=1)
    return m, gx, y + 1.3


def row_trim(cv, y0, gate_columns):
    """The M-2M: 19 units with the diode xd1-3 and two dummies in one row (turned 4u/20u units,
    drains up), the series units on their own poly band (4u/20.45u); above them the switches and
    the straps. Returns the top; gate_columns collects (x, y, net) of the switches' gate lines."""
    tap_row(cv, -60.1, 60.1, y0)
    yb = {'n0': y0 + 2.0, 'n1': y0 + 2.6, 'n2': y0 + 3.2, 'n3': y0 + 3.8, 'n4': y0 + 4.4}
    yu = y0 + 5.4
    xs = unit_xs()
    u = {}
    for name in UNIT_ORDER:
        d, s = UNIT_NETS[name]
        g = 'vss' if name in ('dL', 'dR') else 'irm'
        u[name] = Mos(cv, 'n', 4, UNIT_L[name], 1, xs[name], yu, d, g, s, rot=1)
    ymid = yu + 10.2
    # poly bands: the series units (20.45u) and the rest (20u); contacts in the free gaps
    cv.box('GatPoly', xs['xs0'] - 0.18, yu + 0.34, xs['xs4'] + 4.7, yu + 20.79, 'irm')
    cv.box('GatPoly', xs['xd1'] - 0.18, yu + 0.34, xs['xl5'] + 4.18, yu + 20.34, 'irm')
    contacts = [xs['xs4'] + 4.45] + [xs[n] - 0.5 for n in ('xut', 'xu0', 'xu1', 'xu2', 'xu3', 'xu4', 'xu5')]
    for x in contacts:
        cv.contact_via(x, ymid, 'irm')
    cv.track('irm', ymid, contacts[1], contacts[0], bus='irm.rh')
    # xd1's drain (ir), in the gap left of it, to a track of its own beside the gate line
    xg, y_ir = xs['xd1'] - 0.8, ymid + 0.6
    cv.box('M1', xg - 0.1, y_ir - 0.2, xg + 0.1, u['xd1'].sx(1) + 0.08, 'ir')
    cv.box('M1', xg - 0.1, u['xd1'].sx(1) - 0.08, xs['xd1'] + 0.3, u['xd1'].sx(1) + 0.08, 'ir')
    cv.via(xg, y_ir, 'ir', rot=1)
    cv.track('ir', y_ir, xg, xg, bus='ir')
    # dummies: gate, drain and source to vss on their outer side
    for name, side in (('dL', -1), ('dR', 1)):
        m = u[name]
        xo = m.x - 0.5 if side < 0 else m.right + 0.5
        cv.box('GatPoly', min(xo - 0.25, m.x), yu + 0.34, max(xo + 0.25, m.right), yu + 0.34 + m.l, 'vss')
        cv.via(xo, ymid, 'vss', 'GatPoly', 'M1')
        cv.box('M1', xo - 0.1, y0 + 0.5, xo + 0.1, m.sx(1) + 0.08, 'vss')
        for i in (0, 1):
            cv.box('M1', min(xo, m.x + 0.2), m.sx(i) - 0.08, max(xo, m.right - 0.2), m.sx(i) + 0.08, 'vss')
    # jumpers in the gaps: the right unit's drain (top) to the left unit's source (bottom), or
    # down to a bottom track
    order = UNIT_ORDER
    for a, b in zip(order, order[1:]):
        if 'dL' in (a, b) or 'dR' in (a, b):
            continue
        ma, mb = u[a], u[b]
        xg = (ma.right + mb.x) / 2
        net = mb.d
        if net == ma.s or (a == 'xl5' and b == 'xs0'):
            y_lo = yb.get(net, ma.sx(0) - 0.08)
            y_lo = y_lo - 0.145 if net in yb else y_lo
            cv.box('M1', xg - 0.1, y_lo, xg + 0.1, mb.sx(1) + 0.08, net)
            cv.box('M1', xg - 0.1, mb.sx(1) - 0.08, mb.x + 0.3, mb.sx(1) + 0.08, net)
            if net == ma.s:
                cv.box('M1', ma.right - 0.3, ma.sx(0) - 0.08, xg + 0.1, ma.sx(0) + 0.08, net)
            if net in yb:
                cv.via(xg, yb[net], net, rot=1)
    # sources that do not meet a jumper: to their bottom track, or to the tap (vss)
    for name in ('xlt', 'xl0', 'xl1', 'xl2', 'xl3', 'xl4', 'xl5', 'xd3', 'xs4'):
        m = u[name]
        xc = m.x + 2.0
        if m.s == 'vss':
            cv.box('M1', xc - 0.1, y0 + 0.5, xc + 0.1, m.sx(0), 'vss')
        else:
            cv.box('M1', xc - 0.1, yb[m.s] - 0.145, xc + 0.1, m.sx(0), m.s)
            cv.via(xc, yb[m.s], m.s, rot=1)
    for net, y in yb.items():
        xs_net = [u[n].x + 2.0 for n in UNIT_ORDER if UNIT_NETS[n][1] == net and n.startswith('xl')]
        jumps = [(u[a].right + u[b].x) / 2 for a, b in zip(order, order[1:])
                 if UNIT_NETS[b][0] == net]
        cv.track(net, y, min(xs_net + jumps), max(xs_net + jumps))

    # -- switches, above the upper units (bits), xut (terminator) and xd1-3 (half step)
    ysw = yu + 21.2
    bars = []
    for k in range(6):
        x = xs[f'xu{k}']
        _, gl, yl = switch(cv, x, ysw, 'tl', f't{k}', f'x{k}', -1)
        _, gr, yr = switch(cv, x + 3, ysw, 'tr', f'tb{k}', f'x{k}', +1)
        gate_columns += [(gl, yl, f't{k}'), (gr, yr, f'tb{k}')]
        bars.append((x, x + 4, f'x{k}', u[f'xu{k}']))
    x = xs['xut']
    _, gt, yt = switch(cv, x, ysw, 'dump', 'vdd', 'xt', -1)
    gate_columns.append((gt, yt, 'vdd'))
    bars.append((x, x + 2.1, 'xt', u['xut']))
    for x0, x1, net, m in bars:
        cv.box('M1', x0, ysw + 0.05, x1, ysw + 0.25, net)
        cv.box('M1', x0 + 1.9, m.sx(1) - 0.08, x0 + 2.1, ysw + 0.25, net)
    hs = [('xd1', 'tl', 'h'), ('xd2', 'dump', 'hb'), ('xd3', 'tr', 'vss')]
    for name, d, g in hs:
        _, gx, yg = switch(cv, xs[name], ysw, d, g, 'xh', -1)
        gate_columns.append((gx, yg, g))
    cv.box('M1', xs['xd1'], ysw + 0.05, xs['xd3'] + 1, ysw + 0.25, 'xh')
    cv.via(xs['xd1'] + 1.6, ysw + 0.15, 'xh')
    cv.track('xh', ysw + 0.15, BUS['xh'], xs['xd1'] + 1.6, bus='xh')
    # quarter step: above the series units, lifted clear of their taller active area
    qs = [('xs0', 'tl', 'calb'), ('xs1', 'dump', 'cal'), ('xs2', 'tr', 'vss')]
    lift = 0.25
    for name, d, g in qs:
        _, gx, yg = switch(cv, xs[name], ysw, d, g, 'xq', -1, lift)
        gate_columns.append((gx, yg, g))
    cv.box('M1', xs['xs0'], ysw + lift + 0.05, xs['xs2'] + 1, ysw + lift + 0.25, 'xq')
    cv.via(xs['xs0'] + 1.6, ysw + lift + 0.15, 'xq')
    cv.track('xq', ysw + lift + 0.15, BUS['xq'], xs['xs0'] + 1.6, bus='xq')
    trim_straps(cv, ysw, xs['xd1'] + 0.3, xs['xs2'] + 0.7)
    yv = ysw + 4.0
    cv.track('vdd', yv, xs['xut'] - 0.5, BUS['vdd'], bus='vdd')
    cv.vw('M3', xs['xut'] - 0.5, ysw + 1.3, yv, 'vdd')
    cv.via(xs['xut'] - 0.5, yv, 'vdd', 'M2', 'M3')
    ytap = ysw + 4.6
    tap_row(cv, -60.1, 60.1, ytap)
    return ytap + 1


def row_npair(cv, y0):
    """The N pair on the axis (N_PATTERN, a dummy at each end), its tail on the left, the dump
    follower and the class-AB bias NMOS on the right. y0 is the top of the tap below."""
    y = y0 + 0.8
    yt = {k: y + v for k, v in dict(ntail=0.6, pr=1.2, nsw=1.2, vabn=1.2, pl=1.8, vdd=1.8,
                                      vabp=2.4, dump=0.6).items()}
    yg = {k: y + v for k, v in dict(inp=12.2, inn=12.8, nsw=12.2, ibias=12.2, vbnc=12.8).items()}
    pair = matched_row(cv, 'n', 11, 7, -24.54, y, N_PATTERN, ('pr', 'inp'), ('pl', 'inn'), 'ntail', yt, yg,
                       tap=y0 - 0.5)
    cv.track('inp', yg['inp'], pair[1].x, pair[-2].right, bus='inp')
    cv.track('inn', yg['inn'], pair[1].x, pair[-2].right, bus='inn')
    cv.track('pr', yt['pr'], pair[1].x, pair[-2].right, bus='pr')
    cv.track('pl', yt['pl'], pair[1].x, pair[-2].right, bus='pl')
    # tail: xmnt (ntail), xmnsd (nsw diode)
    mnt = Mos(cv, 'n', 20, 2, 2, -30.4, y, 'ntail', 'nsw', 'vss')
    mnsd = Mos(cv, 'n', 20, 2, 2, -36.26, y, 'nsw', 'nsw', 'vss')
    for m in (mnt, mnsd):
        m.gate(yg['nsw'])
        m.down(0, y0 - 0.5)
        m.down(2, y0 - 0.5)
    mnt.sd(1, yt['ntail'])
    mnsd.sd(1, yt['nsw'])
    cv.track('ntail', yt['ntail'], mnt.sx(1), pair[-2].right)
    cv.track('nsw', yt['nsw'], mnsd.sx(1), mnsd.sx(1), bus='nsw')
    cv.track('nsw', yg['nsw'], mnsd.x, mnt.right, bus='nsw')
    # right: xmnor, xmabnr (the vabn replica stack), xmnd, xmnds (dump), xmsp (vabp)
    mnor = Mos(cv, 'n', 2, 1, 1, 25.34, y, 'nabn', 'nabn', 'vss')
    mabnr = Mos(cv, 'n', 4, 1, 1, 27.82, y, 'vabn', 'vabn', 'nabn')
    mnd = Mos(cv, 'n', 5, 1, 1, 30.3, y, 'vdd', 'vbnc', 'dump')
    mnds = Mos(cv, 'n', 8, 4, 1, 32.78, y, 'dump', 'ibias', 'vss')
    msp = Mos(cv, 'n', 32, 4, 4, 38.26, y, 'vabp', 'ibias', 'vss')
    for m in (mnor, mabnr):
        m.gate()
        m.gate_to_strip(1)
    mnor.down(0, y0 - 0.5)
    cv.box('M1', mnor.sx(1) - 0.08, y + 0.9, mabnr.sx(0) + 0.08, y + 1.1, 'nabn')
    mabnr.sd(1, yt['vabn'])
    cv.track('vabn', yt['vabn'], mabnr.sx(1), mabnr.sx(1), bus='vabn')
    mnd.gate(yg['vbnc'])
    mnd.sd(0, yt['dump'])
    mnd.sd(1, yt['vdd'])
    mnds.gate(yg['ibias'])
    mnds.down(0, y0 - 0.5)
    mnds.sd(1, yt['dump'])
    msp.gate(yg['ibias'])
    for i in (0, 2, 4):
        msp.down(i, y0 - 0.5)
    msp.sd_all('vabp', yt['vabp'])
    cv.track('dump', yt['dump'], mnd.sx(0), mnds.sx(1), bus='dump')
    cv.track('vdd', yt['vdd'], mnd.sx(1), mnd.sx(1), bus='vdd.r')
    cv.track('vabp', yt['vabp'], msp.sx(1), msp.sx(3), bus='vabp')
    cv.track('vbnc', yg['vbnc'], mnd.gx(0), mnd.gx(0), bus='vbnc')
    cv.track('ibias', yg['ibias'], mnds.gx(0), msp.gx(2), bus='ibias')
    return y + 13.0


def row_mirror(cv, y0):
    """xmn1/xmn2 interdigitated (MN_PATTERN) on the axis, the cascodes xmn3|xmn4 beside them,
    xmfn|xmabn and xmno at the ends, the clamps of out, gn and vabn right of xmno, over a
    substrate tap (y0 is the tap's bottom)."""
    tap_row(cv, -49.0, 54.5, y0)
    yt0 = y0 + 0.5
    y = y0 + 1.8
    yt = {k: y + v for k, v in dict(tl=1.2, tr=1.8, nb=2.4, gn=2.4, na=3.0, gp=3.0, out=3.6).items()}
    yg = {k: y + v for k, v in dict(nb=13.2, vbnc=13.8, vabn=14.4, gn=15.0).items()}
    x = -28.82
    fing = []
    for c in MN_PATTERN:
        d = 'tl' if c == 'A' else 'tr'
        m = Mos(cv, 'n', 9, 6, 1, x, y, d, 'nb', 'vss')
        m.gate(yg['nb'])
        m.down(0, yt0)
        m.sd(1, yt[d])
        fing.append(m)
        x += 6.68 + 0.6
    cv.track('nb', yg['nb'], fing[0].x, fing[-1].right, bus='nb')
    mn3 = Mos(cv, 'n', 40, 1, 4, -43.44, y, 'nb', 'vbnc', 'tl')
    mn4 = Mos(cv, 'n', 40, 1, 4, 37.62, y, 'gn', 'vbnc', 'tr')
    for m in (mn3, mn4):
        m.gate(yg['vbnc'])
        m.sd_all(m.s, yt[m.s])
        m.sd_all(m.d, yt[m.d])
    cv.track('tl', yt['tl'], mn3.sx(0), fing[-1].right, bus='tl')
    cv.track('tr', yt['tr'], fing[0].x, mn4.sx(4), bus='tr')
    cv.track('vbnc', yg['vbnc'], mn3.gx(2), mn4.gx(2), bus='vbnc')
    mfn = Mos(cv, 'n', 4, 1, 1, -45.92, y, 'na', 'vabn', 'nb')
    mabn = Mos(cv, 'n', 4, 1, 1, 44.24, y, 'gp', 'vabn', 'gn', flip=True)
    mno = Mos(cv, 'n', 10, 1, 1, 46.72, y, 'out', 'gn', 'vss')
    for m in (mfn, mabn):
        m.gate(yg['vabn'])
        m.sd(0, yt[m.s])
        m.sd(1, yt[m.d])
    mno.gate(yg['gn'])
    mno.down(0, yt0)
    mno.sd(1, yt['out'])
    # power-down clamps to vss: xmcout, xmcgn, xmcabn
    clamps = [Mos(cv, 'n', 1, 0.45, 1, x, y, d, 'pdh', 'vss')
              for x, d in ((49.2, 'out'), (50.9, 'gn'), (52.6, 'vabn'))]
    mcout, mcgn, mcabn = clamps
    for m in clamps:
        m.gate(yg['nb'])
        m.down(0, yt0)
    mcout.sd(1, yt['out'])
    mcgn.sd(1, yt['gn'])
    mcabn.sd(1, yg['vabn'])
    cv.track('nb', yt['nb'], mfn.sx(0), mn3.sx(3), bus='nb')
    cv.track('na', yt['na'], mfn.sx(1), mfn.sx(1), bus='na')
    cv.track('gn', yt['gn'], mn4.sx(1), mcgn.sx(1), bus='gn')
    cv.track('gp', yt['gp'], mabn.sx(1), mabn.sx(1), bus='gp')
    cv.track('out', yt['out'], mno.sx(1), mcout.sx(1), bus='out')
    cv.track('vabn', yg['vabn'], mfn.gx(0), mcabn.sx(1), bus='vabn')
    cv.track('gn', yg['gn'], mno.gx(0), mno.gx(0), bus='gn')
    cv.track('pdh', yg['nb'], mcout.gx(0), mcabn.gx(0), bus='pdh')
    return yg['gn'] + 0.15


def row_caps(cv, y0):
    """xcm1 (out, pr) and xcm2 (out, tr): 33 x 33 um MIM side by side, top plates joined across the
    middle and brought out to the right to the out bus; bottom plates by equal Metal4 wires. The
    row keeps the height of 40 um capacitors, which the snubber's MIM beside them needs."""
    yc = y0 + 3.0
    c = pcell('cmim', w='33u', l='33u')
    cv.inst(c, -35.0, yc)
    cv.inst(c, 2.0, yc)
    cv.box('TM1', -3.0, yc + 14.5, 3.0, yc + 18.5, 'out')
    cv.box('TM1', 34.0, yc + 15.5, BUS['out'] + 0.82, yc + 17.5, 'out')
    cv.via(BUS['out'], yc + 16.5, 'out', 'M3', 'TM1')
    cv.bus_at['out'].append(yc + 16.5)
    cv.hw('M4', yc + 16.5, BUS['out'] - 0.15, X_RIGHT, 'out')   # the out pin, at the right edge
    cv.text('M4T', X_RIGHT - 0.2, yc + 16.5, 'out')
    # bottom plates: a Metal5 tongue down out of each plate, then Metal4 to the bus
    yb = y0 + 1.0
    for xp, bus in ((-2.5, 'pr'), (10.0, 'tr')):
        cv.box('M5', xp - 0.5, yb - 0.3, xp + 0.5, yc, bus)
        cv.via(xp, yb, bus, 'M4', 'M5')
        cv.hw('M4', yb, min(xp, BUS[bus]) - 0.15, max(xp, BUS[bus]) + 0.15, bus)
        cv.via(BUS[bus], yb, bus, 'M3', 'M4')
        cv.bus_at[bus].append(yb)
    row_snubber(cv, y0, yc)
    return yc + 40.6


def row_snubber(cv, y0, yc):
    """xrgp and xcgp, gp -> 15 kOhm -> gps -> 0.3 pF -> vdd, right of the Miller capacitors: the
    rppd standing at the right edge, the MIM above the out pin; Metal4 to the gp and vdd.r buses."""
    xm, ym = 46.0, yc + 24.0                    # MIM's lower left corner
    xr, yr = 62.5, y0 + 4.0                     # rppd's lower left corner
    cv.inst(pcell('cmim', w='14u', l='14u'), xm, ym)
    cv.inst(pcell('rppd', w='0.5u', l='29u'), xr, yr)
    xc = xr + 0.25
    # foot of the resistor to gp: Metal1 pad up to Metal4, Metal4 across to the gp bus
    yf = yr - 0.28
    cv.via(xc, yf, 'gp', 'M1', 'M3')
    cv.box('M3', xc - 0.15, yf - 0.25, xc + 0.15, yf + 0.25, 'gp')
    cv.via(xc, yf, 'gp', 'M3', 'M4')
    cv.hw('M4', yf, BUS['gp'] - 0.15, xc + 0.15, 'gp')
    cv.via(BUS['gp'], yf, 'gp', 'M3', 'M4')
    cv.bus_at['gp'].append(yf)
    # head of the resistor to the top plate: Metal1 pad up to TopMetal1, a tongue into the plate
    yh = yr + 29.28
    cv.via(xc, yh, 'gps', 'M1', 'M3')
    cv.box('M3', xc - 0.15, yh - 0.25, xc + 0.15, yh + 0.25, 'gps')
    cv.via(xc, yh, 'gps', 'M3', 'TM1')
    cv.box('TM1', xm + 13.0, yh - 1.0, xc + 0.9, yh + 1.0, 'gps')
    # bottom plate to vdd: a Metal5 tongue out to the left, Metal4 to the vdd.r bus
    yv = ym + 11.5
    cv.box('M5', xm - 2.5, yv - 0.5, xm - 0.5, yv + 0.5, 'vdd')
    cv.via(xm - 2.0, yv, 'vdd', 'M4', 'M5')
    cv.hw('M4', yv, BUS['vdd.r'] - 0.15, xm - 1.85, 'vdd')
    cv.via(BUS['vdd.r'], yv, 'vdd', 'M3', 'M4')
    cv.bus_at['vdd.r'].append(yv)


def row_casc(cv, y0):
    """The PMOS cascodes xmp3 (pl well) | xmp4 (pr well) mirrored about the axis, xmfp | xmabp
    mirrored in the vdd wells beside them, xmpo and the class-AB bias PMOS on the right, and the
    clamps of gp and vabp in a vdd well of their own further right."""
    y = y0 + 2.12
    yt = {k: y + v for k, v in dict(na=0.8, gp=0.8, pl=1.4, pr=1.4, nb=2.0, gn=2.0, vdd=2.6,
                                      nabp=3.2, out=4.4).items()}
    yg = {k: y + v for k, v in dict(vbpc=11.2, pdbh=11.2, vabp=11.8, gp=12.4).items()}
    ytop = y + 13.0
    mp3 = Mos(cv, 'p', 40, 1, 4, -9.24, y, 'na', 'vbpc', 'pl')
    mp4 = Mos(cv, 'p', 40, 1, 4, 3.42, y, 'gp', 'vbpc', 'pr')
    mfp = Mos(cv, 'p', 8, 1, 1, -17.76, y, 'nb', 'vabp', 'na', flip=True)
    mabp = Mos(cv, 'p', 8, 1, 1, 16.08, y, 'gn', 'vabp', 'gp')
    mpo = Mos(cv, 'p', 20, 0.5, 2, 18.56, y, 'out', 'gp', 'vdd')
    mabpr = Mos(cv, 'p', 8, 1, 1, 21.42, y, 'vabp', 'vabp', 'nabp')
    mpor = Mos(cv, 'p', 4, 0.5, 1, 23.9, y, 'nabp', 'nabp', 'vdd')
    for m in (mp3, mp4):
        m.gate(yg['vbpc'])
        m.sd_all(m.s, yt[m.s])
        m.sd_all(m.d, yt[m.d])
    for m in (mfp, mabp):
        m.gate(yg['vabp'])
        m.sd(0, yt[m.s])
        m.sd(1, yt[m.d])
    mpo.gate(yg['gp'])
    mpo.sd_all('vdd', yt['vdd'])
    mpo.sd(1, yt['out'])
    mabpr.gate(yg['vabp'])
    mabpr.sd(0, yt['nabp'])
    cv.box('M1', mabpr.sx(1) - 0.08, mabpr.top - 0.2, mabpr.sx(1) + 0.08, yg['vabp'] + 0.145, 'vabp')
    cv.via(mabpr.sx(1), yg['vabp'], 'vabp', rot=1)
    mpor.gate()
    mpor.gate_to_strip(1)
    mpor.sd(1, yt['nabp'])
    mpor.sd(0, yt['vdd'])
    # wells: each with its ring; the pl and pr wells are the cascodes' bulks
    yw0, yw1 = y0, ytop + 0.62 + 1.0
    pad = lambda ms: [(min(m.x for m in ms) - 0.45, y - 0.45, max(m.right for m in ms) + 0.45, y + 10.7)]
    well(cv, 'vdd', -19.88, yw0, -13.96, yw1, [yt['vdd']], pad([mfp]))
    well(cv, 'pl', -11.36, yw0, -1.3, yw1, [yt['pl']], pad([mp3]))
    well(cv, 'pr', 1.3, yw0, 11.36, yw1, [yt['pr']], pad([mp4]))
    well(cv, 'vdd', 13.96, yw0, 27.2, yw1, [yt['vdd']], pad([mabp, mpo, mabpr, mpor]))
    cv.track('na', yt['na'], mfp.sx(0), mp3.sx(3), bus='na')
    cv.track('nb', yt['nb'], mfp.sx(1), mfp.sx(1), bus='nb')
    cv.track('pl', yt['pl'], -11.36 + 1.12, -1.3 - 1.12, bus='pl')
    cv.track('pr', yt['pr'], 1.3 + 1.12, 11.36 - 1.12, bus='pr')
    cv.track('gp', yt['gp'], mp4.sx(1), mabp.sx(0), bus='gp')
    cv.track('gn', yt['gn'], mabp.sx(1), mabp.sx(1), bus='gn')
    cv.track('vdd', yt['vdd'], -19.88 + 1.12, -13.96 - 1.12, bus='vdd')
    cv.track('vdd', yt['vdd'], 13.96 + 1.12, 27.2 - 1.12, bus='vdd.r')
    cv.track('nabp', yt['nabp'], mabpr.sx(0), mpor.sx(1))
    cv.track('out', yt['out'], mpo.sx(1), mpo.sx(1), bus='out')
    cv.track('vbpc', yg['vbpc'], mp3.gx(2), mp4.gx(2), bus='vbpc')
    cv.track('vabp', yg['vabp'], mfp.gx(0), mabpr.sx(1), bus='vabp')
    cv.track('gp', yg['gp'], mpo.gx(1), mpo.gx(1), bus='gp')

    # power-down clamps to vdd: xmcgp, xmcabp
    mcgp = Mos(cv, 'p', 1, 0.45, 1, 52.12, y, 'gp', 'pdbh', 'vdd')
    mcabp = Mos(cv, 'p', 1, 0.45, 1, 53.92, y, 'vabp', 'pdbh', 'vdd')
    for m in (mcgp, mcabp):
        m.gate(yg['pdbh'])
        m.sd(0, yt['vdd'])
        m.sd(1, yg[m.d])
    well(cv, 'vdd', 50.0, yw0, 57.2, yw1, [yt['vdd']], [(mcgp.x - 0.45, y - 0.45, mcabp.right + 0.45, y + 1.7)])
    cv.track('vdd', yt['vdd'], 50.0 + 1.12, 57.2 - 1.12, bus='vdd.r')
    cv.track('gp', yg['gp'], mpo.gx(1), mcgp.sx(1), bus='gp')
    cv.track('vabp', yg['vabp'], mabpr.sx(1), mcabp.sx(1), bus='vabp')
    cv.track('pdbh', yg['pdbh'], mcgp.gx(0), mcabp.gx(0), bus='pdbh')
    return yw1


def row_pairs(cv, y0):
    """The P pair (P_PATTERN between two dummies) in its ptail well on the axis; the replica
    xp1/xp2 between two dummies in its itref well on the right, in the same orientation."""
    y = y0 + 2.12
    yt = {k: y + v for k, v in dict(ptail=1.0, tr=1.6, tl=2.2, itref=1.0, d1=1.6, ir=2.2).items()}
    yg = {k: y + v for k, v in dict(inp=11.2, inn=11.8, vmid=11.2, vtrim=11.8).items()}
    ytop = y + 12.6
    fingers = matched_row(cv, 'p', 10, 4, -26.1, y, P_PATTERN, ('tr', 'inp'), ('tl', 'inn'), 'ptail', yt, yg)
    rep = matched_row(cv, 'p', R_FINGER_W, 4, 32.94, y, R_PATTERN, ('d1', 'vmid'), ('ir', 'vtrim'), 'itref',
                      yt, yg)
    yw1 = ytop + 1.62
    well(cv, 'ptail', -28.22, y0, 28.22, yw1, [yt['ptail']],
         [(-26.1 - 0.45, y - 0.45, fingers[-1].right + 0.45, y + 10.7)])
    xw = rep[-1].right + 2.12
    well(cv, 'itref', 30.82, y0, xw, yw1, [yt['itref']],
         [(32.94 - 0.45, y - 0.45, rep[-1].right + 0.45, y + 10.7)])
    cv.track('ptail', yt['ptail'], -28.22 + 1.12, 28.22 - 1.12, bus='ptail')
    cv.track('tr', yt['tr'], fingers[1].x, fingers[-2].right, bus='tr')
    cv.track('tl', yt['tl'], fingers[1].x, fingers[-2].right, bus='tl')
    cv.track('inp', yg['inp'], fingers[1].x, fingers[-2].right, bus='inp')
    cv.track('inn', yg['inn'], fingers[1].x, fingers[-2].right, bus='inn')
    cv.track('itref', yt['itref'], 30.82 + 1.12, xw - 1.12, bus='itref')
    for net, yy, pick in (('d1', yt['d1'], lambda m: m.sx(1)), ('ir', yt['ir'], lambda m: m.sx(1)),
                          ('vmid', yg['vmid'], lambda m: m.gx(0)), ('vtrim', yg['vtrim'], lambda m: m.gx(0))):
        xs_net = [pick(m) for m in rep if net in (m.d, m.g)]
        cv.track(net, yy, min(xs_net), max(xs_net), bus=net)
    return yw1


def row_top(cv, y0):
    """xmp1/xmp2 interdigitated (MP_PATTERN) about an ntap on the axis, xmpt left and xmsn right in
    the vdd well; xmsw (160u/2u, bulk ptail) in its own well further left."""
    y = y0 + 2.12
    yt = {k: y + v for k, v in dict(vdd=1.0, ptail=1.6, pl=2.2, pr=2.8, nsw=3.4, vabn=4.0).items()}
    yg = {'vbp': y + 51.2, 'vsw': y + 51.2}
    ytop = y + 51.8
    xs = [-25.62 + 6.28 * k for k in range(4)] + [1.1 + 6.28 * k for k in range(4)]
    fing = []
    for c, x in zip(MP_PATTERN, xs):
        d = 'pl' if c == 'A' else 'pr'
        m = Mos(cv, 'p', 50, 5, 1, x, y, d, 'vbp', 'vdd')
        m.gate(yg['vbp'])
        m.sd(0, yt['vdd'])
        m.sd(1, yt[d])
        fing.append(m)
    ntap(cv, 'vdd', -0.5, y, 0.5, y + 50)
    cv.via(0, yt['vdd'], 'vdd', rot=1)
    mpt = Mos(cv, 'p', 80, 2, 4, -36.24, y, 'ptail', 'vbp', 'vdd')
    msn = Mos(cv, 'p', 40, 2, 1, 26.42, y, 'vabn', 'vbp', 'vdd')
    msw = Mos(cv, 'p', 160, 2, 4, -52.9, y, 'nsw', 'vsw', 'ptail')
    for m in (mpt, msn, msw):
        m.gate(yg[m.g])
        m.sd_all(m.s, yt[m.s])
        m.sd_all(m.d, yt[m.d])
    yw1 = ytop + 1.62
    well(cv, 'vdd', -38.36, y0, 31.22, yw1, [yt['vdd']],
         [(-36.24 - 0.45, y - 0.45, -1.1 + 0.3, y + 50.7), (0.8, y - 0.45, 29.1 + 0.45, y + 50.7)])
    well(cv, 'ptail', -55.02, y0, -40.96, yw1, [yt['ptail']],
         [(-52.9 - 0.45, y - 0.45, msw.right + 0.45, y + 40.7)])
    cv.track('vdd', yt['vdd'], -38.36 + 1.12, 31.22 - 1.12, bus='vdd')
    cv.track('vdd', yt['vdd'], -38.36 + 1.12, 31.22 - 1.12, bus='vdd.r')
    cv.track('ptail', yt['ptail'], -55.02 + 1.12, mpt.sx(3), bus='ptail')
    cv.track('pl', yt['pl'], fing[0].sx(1), fing[-1].sx(1), bus='pl')
    cv.track('pr', yt['pr'], fing[0].sx(1), fing[-1].sx(1), bus='pr')
    cv.track('nsw', yt['nsw'], msw.sx(1), msw.sx(3), bus='nsw')
    cv.track('vabn', yt['vabn'], msn.sx(1), msn.sx(1), bus='vabn')
    cv.track('vbp', yg['vbp'], mpt.gx(2), msn.gx(0), bus='vbp')
    cv.track('vsw', yg['vsw'], msw.gx(2), msw.gx(2), bus='vsw')
    return yw1


# ==================================================================================================

def draw():
    cv = Canvas('eu_core', BUS)
    columns = []
    y = 0.0
    y = row_low(cv, y)
    y = row_trim(cv, y + 0.75, columns)
    y_tap = y - 1.0
    y = row_npair(cv, y)
    y = row_mirror(cv, y + 0.6)
    y = row_caps(cv, y)
    y = row_casc(cv, y + 1.0)
    y = row_pairs(cv, y + 2.6)
    y = row_top(cv, y + 2.6)
    y_top = y + 1.0
    # thick gate oxide over everything drawn
    bb = cv.cell.dbbox()
    cv.box('TGO', bb.left - 1.0, -1.0, bb.right + 1.0, y_top)
    # the switches' gate lines down to the bottom edge (ports), but vdd and vss
    for x, yg, net in columns:
        if net == 'vdd':
            continue
        if net == 'vss':
            cv.vw('M3', x, y_tap + 0.65, yg, 'vss')
            cv.via(x, y_tap + 0.5, 'vss', 'M2', 'M3')
            continue
        cv.vw('M3', x, -1.0, yg, net)
        cv.text('M3T', x, -0.8, net)
    # buses
    for key, ys in cv.bus_at.items():
        net = key.split('.')[0]
        x = BUS[key]
        lo, hi = min(ys) - 0.15, max(ys) + 0.15
        if key in TOP_PORTS:
            hi = y_top
            cv.text('M3T', x, y_top - 0.2, net)
        if key in ('vss', 'vss.r'):
            lo = -1.0
            cv.text('M3T', x, -0.8, net)
        cv.vw('M3', x, lo, hi, net)
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_core.gds')
