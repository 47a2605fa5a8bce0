#!/usr/bin/env python3
#==================================================================================================
# eu_bias.py  layout of the IBIAS mirrors
#==================================================================================================
# Two rows of turned devices (source strip at the bottom, drain strip at the top): the NMOS over a
# substrate tap, the PMOS in one n-well on vdd above them. Each output rises on its own Metal3 line
# from its NMOS drain to its PMOS drain and on to the top edge, where it is labelled. The power-down
# switch and clamps stand at the right end, the PMOS clamps in the same n-well, and reach the lines
# by Metal2 tracks.
import sys

from primitives import Canvas, Mos, ptap, well, write

# ---- rows (um): device x, lowest activ edge of each row
Y_NMOS = 1.5
Y_WELL = 8.5
Y_PMOS = Y_WELL + 2.12
X_NMOS = {'xmb4': 0.0, 'xmb1': 5.8, 'xmb2': 22.8, 'xmb7': 40.3}
X_PMOS = {'xmb5': 0.9, 'xmb8': 5.5, 'xmb3': 26.5, 'xmb6': 47.5}
X_CLAMP = {'xmcb': 58.2, 'xmcn': 60.0, 'xms': 61.8, 'xmcp': 54.4, 'xmcc': 56.0}

# ---- Metal3 lines: net -> x
LINE = {'vbpc': 2.4, 'vbn': 10.0, 'itref': 20.0, 'vbp': 30.0, 'vbnc': 50.5,
        'ibias': 62.78, 'pdh': 63.8, 'pdbh': 64.6}

# ---- Metal2 tracks of the power-down devices: net -> y
TRACK = {'vbn': 6.8, 'pdh': 8.0, 'pdbh': 8.6, 'vbp': 11.2, 'vbpc': 12.4, 'pdbh_p': 13.6}


def posts(cv, m, net, y_from, y_to, pitch=4.0):
    """Metal1 posts from a turned device's source strip to a tap, about one every pitch um."""
    n = max(1, round(m.wf / pitch))
    for k in range(n):
        x = m.x + m.wf * (k + 0.5) / n
        cv.box('M1', x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to), net)


def diode(cv, m, xg, ymid):
    """A turned device's drain strip tied to its gate contact in the gap at xg."""
    yd = m.sx(1)
    cv.box('M1', xg - 0.1, ymid - 0.1, xg + 0.1, yd + 0.08, m.d)
    edge = m.right - 0.3 if xg > m.right else m.x + 0.3
    cv.box('M1', min(xg, edge) - 0.1, yd - 0.08, max(xg, edge) + 0.1, yd + 0.08, m.d)


def nmos_row(cv):
    ptap(cv, 'vss', -1.0, 0.0, 65.4, 1.0)

    # -- mirror devices on one gate line (vbn)
    n = {}
    for name, w, d in (('xmb4', 4.8, 'vbpc'), ('xmb1', 16, 'vbn'), ('xmb2', 16, 'vbp')):
        n[name] = Mos(cv, 'n', w, 4, 1, X_NMOS[name], Y_NMOS, d, 'vbn', 'vss', rot=1)
        posts(cv, n[name], 'vss', 0.5, Y_NMOS + 0.2)
    cv.box('GatPoly', n['xmb4'].x - 0.18, Y_NMOS + 0.34, n['xmb2'].right + 0.18, Y_NMOS + 4.34, 'vbn')
    xg = (n['xmb1'].right + n['xmb2'].x) / 2
    cv.via(xg, Y_NMOS + 2.34, 'vbn', 'GatPoly', 'M1')
    diode(cv, n['xmb1'], xg, Y_NMOS + 2.34)

    # -- vbnc diode, long, lying along the row
    m7 = Mos(cv, 'n', 2, 16.7, 1, X_NMOS['xmb7'], Y_NMOS, 'vbnc', 'vbnc', 'vss')
    m7.gate()
    m7.gate_to_strip(1)
    m7.down(0, 0.5)
    n['xmb7'] = m7

    for name, net in (('xmb4', 'vbpc'), ('xmb1', 'vbn'), ('xmb2', 'vbp')):
        cv.via(LINE[net], n[name].sx(1), net, 'M1', 'M3')
    cv.via(LINE['vbnc'], m7.yc, 'vbnc', 'M1', 'M3')
    low = {'vbpc': n['xmb4'].sx(1), 'vbn': n['xmb1'].sx(1), 'vbp': n['xmb2'].sx(1), 'vbnc': m7.yc}

    # -- vbnc clamp, flipped so that its drain meets xmb7's
    mcb = Mos(cv, 'n', 1, 0.45, 1, X_CLAMP['xmcb'], Y_NMOS, 'vbnc', 'pdh', 'vss', flip=True)
    cv.box('M1', m7.sx(1) - 0.08, Y_NMOS + 0.35, mcb.sx(1) + 0.08, Y_NMOS + 0.65, 'vbnc')
    mcb.down(0, 0.5)
    mcb.gate(TRACK['pdh'])

    # -- vbn clamp and the series switch from the pin
    mcn = Mos(cv, 'n', 1, 0.45, 1, X_CLAMP['xmcn'], Y_NMOS, 'vbn', 'pdh', 'vss')
    mcn.down(0, 0.5)
    mcn.sd(1, TRACK['vbn'])
    mcn.gate(TRACK['pdh'])
    ms = Mos(cv, 'n', 2, 0.45, 1, X_CLAMP['xms'], Y_NMOS, 'ibias', 'pdbh', 'vbn')
    ms.sd(0, TRACK['vbn'])
    ms.gate(TRACK['pdbh'])
    y_pin = ms.top + 1.1
    cv.box('M1', ms.sx(1) - 0.08, ms.top - 0.2, ms.sx(1) + 0.08, y_pin + 0.145, 'ibias')
    cv.via(ms.sx(1), y_pin, 'ibias', 'M1', 'M3', rot=1)
    low['ibias'] = y_pin

    cv.track('vbn', TRACK['vbn'], LINE['vbn'] - 0.15, ms.sx(0))
    cv.via(LINE['vbn'], TRACK['vbn'], 'vbn', 'M2', 'M3')
    cv.track('pdh', TRACK['pdh'], mcb.gx(0), LINE['pdh'] + 0.15)
    cv.via(LINE['pdh'], TRACK['pdh'], 'pdh', 'M2', 'M3')
    cv.track('pdbh', TRACK['pdbh'], ms.gx(0), LINE['pdbh'] + 0.15)
    cv.via(LINE['pdbh'], TRACK['pdbh'], 'pdbh', 'M2', 'M3')
    low['pdh'], low['pdbh'] = TRACK['pdh'], TRACK['pdbh']
    return low


def pmos_row(cv):
    p = {}
    # -- vbp gate line: xmb8 (itref), xmb3 (diode), xmb6 (vbnc)
    for name, w, d in (('xmb8', 20, 'itref'), ('xmb3', 20, 'vbp'), ('xmb6', 6, 'vbnc')):
        p[name] = Mos(cv, 'p', w, 2, 1, X_PMOS[name], Y_PMOS, d, 'vbp', 'vdd', rot=1)
    cv.box('GatPoly', p['xmb8'].x - 0.18, Y_PMOS + 0.34, p['xmb6'].right + 0.18, Y_PMOS + 2.34, 'vbp')
    xg = (p['xmb8'].right + p['xmb3'].x) / 2
    cv.via(xg, Y_PMOS + 1.34, 'vbp', 'GatPoly', 'M1')
    diode(cv, p['xmb3'], xg, Y_PMOS + 1.34)

    # -- vbpc diode, long, its gate contact in the gap on its right
    m5 = Mos(cv, 'p', 3, 5, 1, X_PMOS['xmb5'], Y_PMOS, 'vbpc', 'vbpc', 'vdd', rot=1)
    xg = m5.right + 0.5
    cv.box('GatPoly', m5.x - 0.18, Y_PMOS + 0.34, xg + 0.25, Y_PMOS + 5.34, 'vbpc')
    cv.via(xg, Y_PMOS + 2.84, 'vbpc', 'GatPoly', 'M1')
    diode(cv, m5, xg, Y_PMOS + 2.84)
    p['xmb5'] = m5

    # -- vbp and vbpc clamps beside xmb6, their drains to the lines by Metal2
    clamps = []
    for name, net in (('xmcp', 'vbp'), ('xmcc', 'vbpc')):
        m = Mos(cv, 'p', 1, 0.4, 1, X_CLAMP[name], Y_PMOS, net, 'pdbh', 'vdd')
        m.down(0, Y_WELL + 1.1)
        m.sd(1, TRACK[net])
        m.gate(TRACK['pdbh_p'])
        cv.track(net, TRACK[net], LINE[net] - 0.15, m.sx(1))
        cv.via(LINE[net], TRACK[net], net, 'M2', 'M3')
        clamps.append(m)
    cv.track('pdbh', TRACK['pdbh_p'], clamps[0].gx(0), LINE['pdbh'] + 0.15)
    cv.via(LINE['pdbh'], TRACK['pdbh_p'], 'pdbh', 'M2', 'M3')

    # -- well on vdd, sources to its lower tap
    x1, x2 = m5.x - 2.12, clamps[-1].right + 2.12
    y2 = m5.top + 2.12
    well(cv, 'vdd', x1, Y_WELL, x2, y2, [],
         [(m5.x - 0.45, Y_PMOS - 0.45, clamps[-1].right + 0.45, m5.top + 0.45)])
    for m in p.values():
        posts(cv, m, 'vdd', Y_WELL + 1.5, Y_PMOS + 0.2)

    for name, net in (('xmb5', 'vbpc'), ('xmb8', 'itref'), ('xmb3', 'vbp'), ('xmb6', 'vbnc')):
        cv.via(LINE[net], p[name].sx(1), net, 'M1', 'M3')
    return x1, x2, y2, p['xmb8'].sx(1)


# ==================================================================================================

def draw():
    cv = Canvas('eu_bias')
    low = nmos_row(cv)
    x1, x2, y_well, low['itref'] = pmos_row(cv)
    y_top = y_well + 1.0

    # thick gate oxide over every device
    bb = cv.cell.dbbox()
    cv.box('TGO', bb.left - 1.0, -1.0, bb.right + 1.0, y_top)

    # outputs, vbn and the power-down ports up to the top edge
    for net, x in LINE.items():
        cv.vw('M3', x, low[net] - 0.15, y_top, net)
        cv.text('M3T', x, y_top - 0.2, net)
    cv.text('M1T', x1 + 1.12, Y_WELL + 1.12, 'vdd')
    cv.text('M1T', 0.0, 0.5, 'vss')
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_bias.gds')
