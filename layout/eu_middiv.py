#!/usr/bin/env python3
#==================================================================================================
# eu_middiv.py  layout of the VREF divider and its kickback capacitors
#==================================================================================================
# Five rows of rppd units inside a ring of dummies, the two MIM capacitors to the right. The upper
# half (vref to vmid, A) and the lower half (vmid to vss, B) share every row in the pattern ABBA,
# which is its own mirror image; the centre row holds xr061 at the array's centre and is offset by
# half a pitch. Units in a row are joined head to head by Metal1 where they are neighbours and by
# Metal2 tracks between the rows otherwise; a row's chain passes to the next row by a Metal3 lane
# beside the array.
import sys
from collections import defaultdict

from primitives import Canvas, pcell, ptap, size, write

# ---- rows, bottom to top (A upper half, B lower half, X xr061, D dummy)
ROW = 'ABBA' * 6
# The centre row breaks the mirror twice: the A and B just left of xr061 are exchanged, and one B
# right of it is a dummy. Both halves' centroids then lie 0.05 um left of xr061, together, and the
# dummy brings the centroid of every body back onto xr061.
CENTRE = 'ABBAABBAABAB' + 'X' + 'ADBAABBAABBA'
ROWS = [ROW, ROW, CENTRE, ROW, ROW]
CENTRE_ROW = 2

# ---- the chain: each half row by row, (row, direction) with +1 left to right
A_ROWS = [(4, +1), (3, -1), (1, +1), (0, -1)]
B_ROWS = [(0, -1), (1, +1), (3, -1), (4, +1)]
NODE_NAMES = {0: 'vref', 29: 'vsw', 60: 'vmid', 61: 'vtrim', 120: 'vss'}
PORTS = ('vref', 'vsw', 'vmid', 'vtrim')

# ---- geometry (um)
UNIT_W, UNIT_L = 2.0, 14.0
PITCH_X = 3.0
TRACK_PITCH = 0.6
LANE_X0 = 41.0           # the first lane beside the array, either side
STRAP_X = 37.5           # the vss straps over the row ends' dummies
CAP = 45.0


def centres(row):
    """x of each unit's centre in row (index into ROWS); the centre row is offset by half a pitch."""
    n = len(ROWS[row])
    return [PITCH_X * (k - (n - 1) / 2) for k in range(n)]


def chain():
    """The 120 units in series from vref, as (row, index); A's centre-row units last, then xr061,
    then B's centre-row units first."""
    units = []
    for row, step in A_ROWS:
        cols = [k for k, c in enumerate(ROWS[row]) if c == 'A']
        units += [(row, k) for k in cols[::step]]
    centre = ROWS[CENTRE_ROW]
    mid = centre.index('X')
    left_a = [k for k in range(mid) if centre[k] == 'A']
    right_a = [k for k in range(mid + 1, len(centre)) if centre[k] == 'A']
    units += [(CENTRE_ROW, k) for k in left_a + right_a[::-1]]
    units.append((CENTRE_ROW, mid))
    left_b = [k for k in range(mid) if centre[k] == 'B']
    right_b = [k for k in range(mid + 1, len(centre)) if centre[k] == 'B']
    units += [(CENTRE_ROW, k) for k in left_b[::-1] + right_b]
    for row, step in B_ROWS:
        cols = [k for k, c in enumerate(ROWS[row]) if c == 'B']
        units += [(row, k) for k in cols[::step]]
    assert len(units) == 120 and len(set(units)) == 120
    return units


def heads():
    """Each node's unit heads as (row, index, 'top' or 'bottom'). A row's chain enters at the top,
    and each unit turns it over."""
    units = chain()
    found = defaultdict(list)
    level = 'top'
    for k, (row, col) in enumerate(units):
        if k and units[k - 1][0] != row:
            level = 'top'
        found[k].append((row, col, level))
        level = 'bottom' if level == 'top' else 'top'
        found[k + 1].append((row, col, level))
    return {NODE_NAMES.get(k, f'n{k}'): h for k, h in found.items()}


# ==================================================================================================

class Array:
    """Row heights, head positions and the tracks of the gaps between rows (gap g below row g;
    the dummy rows are rows -1 and 5)."""

    def __init__(self, levels):
        gap = 1.0 + TRACK_PITCH * (levels - 1)
        self.pitch = UNIT_L + 0.86 + gap
        self.y0 = -CENTRE_ROW * self.pitch - UNIT_L / 2   # the centre row's body centred on y = 0

    def y(self, row):
        return self.y0 + row * self.pitch

    def head_y(self, row, level):
        return self.y(row) - 0.28 if level == 'bottom' else self.y(row) + UNIT_L + 0.28

    def track_y(self, gap, k):
        return self.y(gap - 1) + UNIT_L + 0.43 + 0.5 + TRACK_PITCH * k


def head_xs(group):
    return [centres(row)[col] for row, col, _ in group]


def route(node_heads):
    """Sort the nodes into Metal1 jumpers (two neighbours' heads in one row) and Metal2 tracks, one
    a gap that the node's heads touch; side 'low' is the row below the gap. A node in more than one
    gap, or a port, also takes a lane (-1 left, +1 right); vss ends on its nearest strap."""
    jumpers, tracks, lanes = [], [], {}
    for net, hs in node_heads.items():
        by_gap = defaultdict(list)
        for row, col, level in hs:
            by_gap[(row if level == 'bottom' else row + 1, level)].append((row, col, level))
        if (len(by_gap) == 1 and len(hs) == 2 and net not in PORTS and hs[0][0] == hs[1][0]
                and abs(head_xs(hs)[0] - head_xs(hs)[1]) < PITCH_X + 1e-6):
            jumpers.append((net, hs))
            continue
        lane_side = None
        if net in PORTS or (len(by_gap) > 1 and net != 'vss'):
            if net in ('vref', 'vsw'):
                lane_side = -1
            elif net in ('vmid', 'vtrim'):
                lane_side = +1
            else:
                lane_side = -1 if sum(head_xs(hs)) < 0 else +1
            lanes[net] = lane_side
        for (gap, level), group in by_gap.items():
            xs = head_xs(group)
            ends = list(xs)
            if net == 'vss':
                ends.append(STRAP_X if max(xs) > 0 else -STRAP_X)
            side = 'high' if level == 'bottom' else 'low'
            tracks.append(dict(gap=gap, side=side, net=net, heads=group, ends=ends, lane=lane_side))
    return jumpers, tracks, lanes


def assign_levels(tracks, lane_x):
    """Interval colouring in each gap: the heads of the row below take levels from the bottom up,
    those of the row above from the top down. Returns the number of levels a gap needs."""
    worst = 0
    for gap in {t['gap'] for t in tracks}:
        counts = {}
        for side in ('low', 'high'):
            group = [t for t in tracks if t['gap'] == gap and t['side'] == side]
            for t in group:
                xs = t['ends'] + ([lane_x[t['net']]] if t['lane'] else [])
                t['x'] = (min(xs), max(xs))
            used = []
            for t in sorted(group, key=lambda t: t['x'][0]):
                k = 0
                while any(k == level and not (t['x'][0] > hi + 0.8 or t['x'][1] < lo - 0.8)
                          for level, lo, hi in used):
                    k += 1
                t['level'] = k
                used.append((k, *t['x']))
            counts[side] = 1 + max((t['level'] for t in group), default=-1)
        worst = max(worst, counts['low'] + counts['high'])
    return worst


def draw():
    cv = Canvas('eu_middiv')
    node_heads = heads()
    node_heads['vss'].append((CENTRE_ROW, CENTRE.index('D'), 'top'))
    jumpers, tracks, lanes = route(node_heads)

    # -- lanes: one a net, the ports nearest the array
    lane_x = {}
    order = {-1: [], +1: []}
    for net, side in lanes.items():
        order[side].append(net)
    for side, nets in order.items():
        for k, net in enumerate(sorted(nets, key=lambda n: (n not in PORTS, n))):
            lane_x[net] = side * (LANE_X0 + TRACK_PITCH * k)
    levels = assign_levels(tracks, lane_x)
    ar = Array(levels)
    for t in tracks:
        if t['side'] == 'high':
            t['level'] = levels - 1 - t['level']

    # -- units and dummies (the ring: a dummy row below and above, a dummy at each row end)
    head_net = {h: net for net, hs in node_heads.items() for h in hs}
    unit = pcell('rppd', w='2u', l='14u')
    ring = 'D' * (len(ROW) + 2)
    for row in range(-1, len(ROWS) + 1):
        pattern = ring if row in (-1, len(ROWS)) else 'D' + ROWS[row] + 'D'
        n = len(pattern)
        for k, c in enumerate(pattern):
            xc = PITCH_X * (k - (n - 1) / 2)
            cv.inst(unit, xc - UNIT_W / 2, ar.y(row))
            for level in ('bottom', 'top'):
                net = 'vss' if c == 'D' else head_net[(row, k - 1, level)]
                yh = ar.head_y(row, level)
                cv.box_tag('M1', xc - 0.98, yh - 0.15, xc + 0.98, yh + 0.15, net)
            if c == 'D':
                cv.box('M1', xc - 0.15, ar.head_y(row, 'bottom') - 0.15, xc + 0.15,
                       ar.head_y(row, 'top') + 0.15, 'vss')

    # -- dummies to vss: the dummy rows' heads along the row, the row ends by the straps
    for row in (-1, len(ROWS)):
        for level in ('bottom', 'top'):
            yh = ar.head_y(row, level)
            cv.box('M1', -STRAP_X - 0.98, yh - 0.15, STRAP_X + 0.98, yh + 0.15, 'vss')
    y_strip = ar.y(-1) - 3.0
    for x in (-STRAP_X, STRAP_X):
        cv.box('M1', x - 0.15, y_strip + 0.5, x + 0.15, ar.head_y(len(ROWS), 'top'), 'vss')
    xe = PITCH_X * (len(CENTRE) + 1) / 2
    for side in (-1, 1):
        for level in ('bottom', 'top'):
            yh = ar.head_y(CENTRE_ROW, level)
            cv.box('M1', min(side * STRAP_X, side * xe), yh - 0.15, max(side * STRAP_X, side * xe), yh + 0.15,
                   'vss')

    # -- Metal1 jumpers between neighbours
    for net, hs in jumpers:
        (row, c1, level), (_, c2, _) = hs
        x1, x2 = sorted((centres(row)[c1], centres(row)[c2]))
        yh = ar.head_y(row, level)
        cv.box('M1', x1, yh - 0.15, x2, yh + 0.15, net)

    # -- tracks, with Metal1 risers from the heads and a via on each
    spans = defaultdict(list)
    for t in tracks:
        net, y = t['net'], ar.track_y(t['gap'], t['level'])
        for row, col, level in t['heads']:
            x = centres(row)[col]
            yh = ar.head_y(row, level)
            cv.box('M1', x - 0.15, min(yh, y - 0.145), x + 0.15, max(yh, y + 0.145), net)
            cv.via(x, y, net, rot=1)
        x1, x2 = t['x']
        if net == 'vss':
            cv.via(t['ends'][-1], y, 'vss', rot=1)
        cv.track(net, y, x1 - (0.15 if t['lane'] == -1 else 0), x2 + (0.15 if t['lane'] == 1 else 0))
        if t['lane']:
            cv.via(lane_x[net], y, net, 'M2', 'M3')
            spans[net].append(y)

    # -- capacitors right of the lanes: xct (vtrim) below, xcm (vmid) above; their bottom plates
    # to the vss line at their right, which reaches the substrate tap under the array
    x_cap = max(lane_x.values()) + 4.0
    y_top = ar.y(len(ROWS)) + UNIT_L + 2.0
    cap = pcell('cmim', w=size(CAP), l=size(CAP))
    y_cap = {'vtrim': -CAP - 2.0, 'vmid': 2.0}
    x_vss = x_cap + CAP + 3.0
    for net, yc in y_cap.items():
        cv.inst(cap, x_cap, yc)
        ym = yc + CAP / 2
        cv.box('TM1', lane_x[net] - 0.82, ym - 1.0, x_cap + 2.0, ym + 1.0, net)
        cv.via(lane_x[net], ym, net, 'M3', 'TM1')
        spans[net].append(ym)
        cv.text('M3T', lane_x[net], ym, net)
        cv.box('M5', x_cap + CAP, ym - 0.5, x_vss + 0.5, ym + 0.5, 'vss')
        cv.via(x_vss, ym, 'vss', 'M4', 'M5')
        cv.via(x_vss, ym, 'vss', 'M3', 'M4')
        cv.box('M4', x_vss - 0.15, ym - 0.25, x_vss + 0.15, ym + 0.25, 'vss')
    ptap(cv, 'vss', -STRAP_X - 0.5, y_strip, x_vss + 0.5, y_strip + 1.0)
    cv.via(x_vss, y_strip + 0.5, 'vss', 'M1', 'M3')
    cv.vw('M3', x_vss, y_strip + 0.25, y_cap['vmid'] + CAP / 2 + 0.15, 'vss')
    cv.text('M3T', x_vss, y_strip + 0.5, 'vss')

    # -- lanes: vref and vsw up to the top edge, where their labels sit
    for net, ys in spans.items():
        x = lane_x[net]
        hi = y_top if net in ('vref', 'vsw') else max(ys) + 0.15
        cv.vw('M3', x, min(ys) - 0.15, hi, net)
        if net in ('vref', 'vsw'):
            cv.text('M3T', x, y_top - 0.2, net)
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_middiv.gds')
