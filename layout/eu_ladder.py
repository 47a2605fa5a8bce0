#!/usr/bin/env python3
#==================================================================================================
# eu_ladder.py  layout of the R-2R ladder and its leg switches
#==================================================================================================
# The switches sit in one row of identical columns (termination, bits 0 to 7), the rppd units stand
# in one array above them. Metal2 runs across, Metal3 up; each unit's heads reach their nets'
# Metal2 tracks by Metal1 risers, below the array for its lower heads and above it for its upper ones.
import sys

from primitives import Canvas, Mos, pcell, ptap, well, write

# ---- array, left to right: (name, lower head's net, upper head's net)
# Every leg's two units lie mirrored about the centre unit (xr7s), the MSB legs nearest to it.
UNITS = [
    ('dl',   'vss',  'vss'),
    ('xrta', 'st',   'mt'),
    ('xr0a', 's0',   'm0'),
    ('xr1a', 's1',   'm1'),
    ('xr2s', 'n2',   'n1'),
    ('xr2a', 's2',   'm2'),
    ('xr4s', 'n4',   'n3'),
    ('xr3a', 's3',   'm3'),
    ('xr6s', 'n6',   'n5'),
    ('xr4a', 's4',   'm4'),
    ('xr5a', 's5',   'm5'),
    ('xr6a', 's6',   'm6'),
    ('xr7a', 's7',   'm7'),
    ('xr7s', 'n6',   'vlad'),
    ('xr7b', 'vlad', 'm7'),
    ('xr6b', 'n6',   'm6'),
    ('xr5b', 'n5',   'm5'),
    ('xr4b', 'n4',   'm4'),
    ('xr5s', 'n4',   'n5'),
    ('xr3b', 'n3',   'm3'),
    ('xr3s', 'n2',   'n3'),
    ('xr2b', 'n2',   'm2'),
    ('xr1s', 'n0',   'n1'),
    ('xr1b', 'n1',   'm1'),
    ('xr0b', 'n0',   'm0'),
    ('xrtb', 'n0',   'mt'),
    ('dr',   'vss',  'vss'),
]
DUMMIES = ('dl', 'dr')

# ---- Metal2 tracks, from the lowest up
# The nets that reach both sides come last below the array, so that their Metal3 risers beside it
# start above every switch riser.
LOWER = ['vss', 'st'] + [f's{k}' for k in range(8)] + ['n0', 'n2', 'n4', 'n6', 'n1', 'n3', 'n5', 'vlad']
UPPER = [f'm{k}' for k in range(8)] + ['mt', 'n1', 'n3', 'n5', 'vlad']

# ---- geometry (um)
UNIT_W, UNIT_L = 2.0, 212.0
UNIT_PITCH = 3.0
COLUMN_PITCH = 12.6      # a switch column: the pmos in its own 10.78 um well and 1.82 um of gap
TRACK_PITCH = 0.6
X_VSS = -1.0             # the vss riser at the left edge
GATE_X = 5.78            # in a column: the gate contacts and the db riser
DRAIN_X = 9.6            # in a column: the leg's riser (s_k)
Y_TAP_LOW, Y_NMOS, Y_TAP_MID, Y_WELL = 0.0, 2.0, 23.4, 25.2


# ==================================================================================================
# Switches

def column(cv, x0, net_s, net_g, with_pmos=True):
    """One leg's switches: the nmos (40u/0.45u, ng 2) to vss over the lower tap and the pmos
    (152u/0.4u, ng 8) to vref in its own well above the middle tap. Both drains go to the
    leg's Metal3 riser at DRAIN_X, both gates to the db riser at GATE_X."""
    xs = x0 + DRAIN_X
    xg = x0 + GATE_X
    mn = Mos(cv, 'n', 40, 0.45, 2, x0 + 4.385, Y_NMOS, net_s, net_g, 'vss')
    mn.gate()
    for i in (0, 2):
        mn.down(i, Y_TAP_LOW + 0.5)
    y_drain = Y_NMOS + 6.0
    mn.sd(1, y_drain)
    cv.track(net_s, y_drain, mn.sx(1), xs)
    cv.via(xs, y_drain, net_s, 'M2', 'M3')
    gate_pad(cv, xg, mn.yc, net_g)
    y_top = mn.yc
    if with_pmos:
        y = Y_WELL + 2.12
        mp = Mos(cv, 'p', 152, 0.4, 8, x0 + 2.12, y, net_s, net_g, 'vref')
        mp.gate()
        y_vref, y_s = y + 1.0, y + 2.2
        mp.sd_all('vref', y_vref)
        mp.sd_all(net_s, y_s)
        cv.track(net_s, y_s, mp.sx(1), xs)
        cv.via(xs, y_s, net_s, 'M2', 'M3')
        gate_pad(cv, xg, mp.yc, net_g)
        y_top = mp.yc
        well_top = y + 19.0 + 2.6 + 1.62
        well(cv, 'vref', x0, Y_WELL, x0 + 10.78, well_top, [y_vref],
             [(mp.x - 0.45, y - 0.45, mp.right + 0.45, y + 19.7)])
    cv.vw('M3', xg, -1.0, y_top + 0.15, net_g)
    cv.text('M3T', xg, -0.8, net_g)
    return xs, y_drain


def gate_pad(cv, x, y, net):
    """A gate contact's Metal1 landing (M1.d) with a via stack up to the db riser."""
    cv.box('M1', x - 0.15, y - 0.16, x + 0.15, y + 0.16, net)
    cv.via(x, y, net, 'M1', 'M3')


def tap_strip(cv, x1, x2, y):
    """A 1 um substrate tap with its vss track, joined to the vss riser."""
    ptap(cv, 'vss', x1, y, x2, y + 1)
    n = int((x2 - x1) // 10) + 1
    for k in range(n + 1):
        cv.via(x1 + 1 + (x2 - x1 - 2) * k / n, y + 0.5, 'vss')
    cv.track('vss', y + 0.5, X_VSS - 0.15, x2)
    cv.via(X_VSS, y + 0.5, 'vss', 'M2', 'M3')


# ==================================================================================================

def draw():
    cv = Canvas('eu_ladder')
    width = 8 * COLUMN_PITCH + 10.78

    # -- switch row: the termination's dummy nmos (gate vdd) first, then bits 0 to 7
    risers = {}
    columns = [('st', 'vdd', False)] + [(f's{k}', f'db{k}', True) for k in range(8)]
    for c, (net_s, net_g, with_pmos) in enumerate(columns):
        risers[net_s] = column(cv, c * COLUMN_PITCH, net_s, net_g, with_pmos)
    tap_strip(cv, 0.0, width, Y_TAP_LOW)
    tap_strip(cv, 0.0, width, Y_TAP_MID)
    y_vref = Y_WELL + 3.12
    cv.track('vref', y_vref, -1.5, width)
    cv.text('M2T', -1.4, y_vref, 'vref')
    y_switch_top = Y_WELL + 2.12 + 19.0 + 2.6 + 1.62
    cv.box('TGO', -0.8, -0.8, width + 0.8, y_switch_top + 0.8)

    # -- units
    y_lower = {net: y_switch_top + 1.5 + TRACK_PITCH * k for k, net in enumerate(LOWER)}
    y_array = y_lower[LOWER[-1]] + 1.5
    y_upper = {net: y_array + UNIT_L + 1.4 + TRACK_PITCH * k for k, net in enumerate(UPPER)}
    x_array = (width - UNIT_PITCH * (len(UNITS) - 1) - UNIT_W) / 2
    unit = pcell('rppd', w='2u', l='212u')
    ends = {}
    for i, (name, low, high) in enumerate(UNITS):
        x = x_array + UNIT_PITCH * i
        xc = x + UNIT_W / 2
        cv.inst(unit, x, y_array)
        cv.box_tag('M1', x + 0.02, y_array - 0.43, x + 1.98, y_array - 0.13, low)
        cv.box_tag('M1', x + 0.02, y_array + UNIT_L + 0.13, x + 1.98, y_array + UNIT_L + 0.43, high)
        if name in DUMMIES:
            cv.box('M1', xc - 0.15, y_array - 0.43, xc + 0.15, y_array + UNIT_L + 0.43, 'vss')
        yl, yh = y_lower[low], y_upper.get(high)
        cv.box('M1', xc - 0.15, yl - 0.145, xc + 0.15, y_array - 0.13, low)
        cv.via(xc, yl, low, rot=1)
        ends.setdefault((low, 'lower'), []).append(xc)
        if name not in DUMMIES:
            cv.box('M1', xc - 0.15, y_array + UNIT_L + 0.13, xc + 0.15, yh + 0.145, high)
            cv.via(xc, yh, high, rot=1)
            ends.setdefault((high, 'upper'), []).append(xc)

    # -- the switch risers up to their tracks
    for net, (xs, y0) in risers.items():
        cv.vw('M3', xs, y0 - 0.15, y_lower[net] + 0.15, net)
        cv.via(xs, y_lower[net], net, 'M2', 'M3')
        ends[(net, 'lower')].append(xs)

    # -- the nets on both sides of the array: a Metal3 riser each, right of it
    x_side = x_array + UNIT_PITCH * (len(UNITS) - 1) + UNIT_W + 1.0
    both = [net for net in LOWER if net in UPPER]
    for k, net in enumerate(both):
        x = x_side + TRACK_PITCH * k
        ends[(net, 'lower')].append(x)
        ends[(net, 'upper')].append(x)
        cv.via(x, y_lower[net], net, 'M2', 'M3')
        cv.via(x, y_upper[net], net, 'M2', 'M3')
        top = y_upper[UPPER[-1]] + 1.0 if net == 'vlad' else y_upper[net] + 0.15
        cv.vw('M3', x, y_lower[net] - 0.15, top, net)
        if net == 'vlad':
            cv.text('M3T', x, top - 0.2, net)

    # -- tracks
    for (net, side), xs in ends.items():
        y = (y_lower if side == 'lower' else y_upper)[net]
        x1 = X_VSS if net == 'vss' else min(xs)
        cv.track(net, y, x1 - 0.15 if net == 'vss' else x1, max(xs))
    cv.via(X_VSS, y_lower['vss'], 'vss', 'M2', 'M3')
    cv.vw('M3', X_VSS, Y_TAP_LOW + 0.35, y_lower['vss'] + 0.15, 'vss')
    cv.text('M3T', X_VSS, Y_TAP_LOW + 0.5, 'vss')
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_ladder.gds')
