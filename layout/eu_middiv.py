#!/usr/bin/env python3
#==================================================================================================
# eu_middiv.py  layout of the VREF divider and its kickback capacitors
#==================================================================================================
# Five rows of rppd units inside a ring of dummies, the two MIM capacitors to the right. The upper
# half (vref to vmid, A) and the lower half (vmid to vss, B) share every row in the pattern ABBA,
# which is its own mirror image; the centre row holds xr061 at the array's centre and is offset by
# half a pitch. Units in a row are joined head to head by Metal1 where they are neighbours and by
# Metal2 tracks between the rows otherwise; a row's chain passes to the next row by a Metal3 lane
# beside the array. The power-down switch stands above the upper capacitor, beside the chain's foot
# (the top right of row 4), its sources on a substrate tap that runs to the vss line.
import sys
from collections import defaultdict

from primitives import Canvas, Mos, pcell, ptap, size, write

# ---- rows, bottom to top (A upper half, B lower half, X xr061, D dummy)
ROW = 'ABBA' * 6
# The centre row breaks the mirror twice: the A and B just left of xr061 are exchanged, and one B
# right of it is a dummy. Both halves' centroids then lie 0.05 um left of xr061, together, and the
# dummy brings the centroid of every body back onto xr061.
CENTRE = 'ABBAABBAABAB' + 'X' + 'ADBAABBAABBA'
ROWS = [ROW, ROW, CENTRE, ROW, ROW]
CENTRE_ROW = 2

# ---- geometry (um)
UNIT_W, UNIT_L = 2.0, 14.0
PITCH_X = 3.0
TRACK_PITCH = 0.6
LEVELS = 5               # Metal2 tracks stacked in each gap between rows
STRAP_X = 37.5           # the vss straps over the row ends' dummies
CAP = 45.0
X_SWITCH, Y_SWITCH = 50.0, 50.0   # lower left corner of the switch's activ
FOOT_X = 45.5            # Metal3 line from the chain's foot up to the switch's drains
PDBH_X = 68.0            # Metal3 line of the switch's gate up to the top edge

# ---- wiring, in chain order from vref
# A runs from row 4 down to row 0 and ends in the centre row, where B starts; B then runs from row
# 0 up. Columns count from the left of ROWS[row], without the ring. A track lies in the gap beside
# the heads that it joins (gap g is below row g), and level 0 is the gap's lowest. A node that
# changes rows has a track in each gap, joined on its Metal3 lane. The vss tracks (from the last
# unit and from the centre row's inner dummy) end on the strap at +STRAP_X; the foot's track runs on
# to FOOT_X.
# node, row and end of its heads, their columns, Metal2 level (M1 a jumper), Metal3 lane x (um)
WIRES = [
    # node    row end       columns   level lane
    ('vref',  4,  'top',    (0,),     1,    -41.0),
    ('n1',    4,  'bottom', (0, 3),   4,    None),
    ('n2',    4,  'top',    (3, 4),   'M1', None),
    ('n3',    4,  'bottom', (4, 7),   4,    None),
    ('n4',    4,  'top',    (7, 8),   'M1', None),
    ('n5',    4,  'bottom', (8, 11),  4,    None),
    ('n6',    4,  'top',    (11, 12), 'M1', None),
    ('n7',    4,  'bottom', (12, 15), 4,    None),
    ('n8',    4,  'top',    (15, 16), 'M1', None),
    ('n9',    4,  'bottom', (16, 19), 4,    None),
    ('n10',   4,  'top',    (19, 20), 'M1', None),
    ('n11',   4,  'bottom', (20, 23), 4,    None),
    ('n12',   4,  'top',    (23,),    1,    +42.2),
    ('n12',   3,  'top',    (23,),    1,    +42.2),
    ('n13',   3,  'bottom', (23, 20), 4,    None),
    ('n14',   3,  'top',    (20, 19), 'M1', None),
    ('n15',   3,  'bottom', (19, 16), 4,    None),
    ('n16',   3,  'top',    (16, 15), 'M1', None),
    ('n17',   3,  'bottom', (15, 12), 4,    None),
    ('n18',   3,  'top',    (12, 11), 'M1', None),
    ('n19',   3,  'bottom', (11, 8),  4,    None),
    ('n20',   3,  'top',    (8, 7),   'M1', None),
    ('n21',   3,  'bottom', (7, 4),   4,    None),
    ('n22',   3,  'top',    (4, 3),   'M1', None),
    ('n23',   3,  'bottom', (3, 0),   4,    None),
    ('n24',   3,  'top',    (0,),     0,    -42.8),
    ('n24',   1,  'top',    (0,),     1,    -42.8),
    ('n25',   1,  'bottom', (0, 3),   3,    None),
    ('n26',   1,  'top',    (3, 4),   'M1', None),
    ('n27',   1,  'bottom', (4, 7),   3,    None),
    ('n28',   1,  'top',    (7, 8),   'M1', None),
    ('vsw',   1,  'bottom', (8, 11),  4,    -41.6),
    ('n30',   1,  'top',    (11, 12), 'M1', None),
    ('n31',   1,  'bottom', (12, 15), 4,    None),
    ('n32',   1,  'top',    (15, 16), 'M1', None),
    ('n33',   1,  'bottom', (16, 19), 4,    None),
    ('n34',   1,  'top',    (19, 20), 'M1', None),
    ('n35',   1,  'bottom', (20, 23), 4,    None),
    ('n36',   1,  'top',    (23,),    1,    +42.8),
    ('n36',   0,  'top',    (23,),    1,    +42.8),
    ('n37',   0,  'bottom', (23, 20), 4,    None),
    ('n38',   0,  'top',    (20, 19), 'M1', None),
    ('n39',   0,  'bottom', (19, 16), 4,    None),
    ('n40',   0,  'top',    (16, 15), 'M1', None),
    ('n41',   0,  'bottom', (15, 12), 4,    None),
    ('n42',   0,  'top',    (12, 11), 'M1', None),
    ('n43',   0,  'bottom', (11, 8),  4,    None),
    ('n44',   0,  'top',    (8, 7),   'M1', None),
    ('n45',   0,  'bottom', (7, 4),   4,    None),
    ('n46',   0,  'top',    (4, 3),   'M1', None),
    ('n47',   0,  'bottom', (3, 0),   4,    None),
    ('n48',   0,  'top',    (0,),     1,    -43.4),
    ('n48',   2,  'top',    (0,),     0,    -43.4),
    ('n49',   2,  'bottom', (0, 3),   4,    None),
    ('n50',   2,  'top',    (3, 4),   'M1', None),
    ('n51',   2,  'bottom', (4, 7),   4,    None),
    ('n52',   2,  'top',    (7, 8),   'M1', None),
    ('n53',   2,  'bottom', (8, 10),  4,    None),
    ('n54',   2,  'top',    (10, 24), 1,    None),
    ('n55',   2,  'bottom', (24, 21), 3,    None),
    ('n56',   2,  'top',    (21, 20), 'M1', None),
    ('n57',   2,  'bottom', (20, 17), 3,    None),
    ('n58',   2,  'top',    (17, 16), 'M1', None),
    ('n59',   2,  'bottom', (16, 13), 2,    None),
    ('vmid',  2,  'top',    (13, 12), 0,    +41.0),
    ('vtrim', 2,  'bottom', (12, 11), 4,    +41.6),
    ('n62',   2,  'top',    (11, 9),  0,    None),
    ('n63',   2,  'bottom', (9, 6),   2,    None),
    ('n64',   2,  'top',    (6, 5),   'M1', None),
    ('n65',   2,  'bottom', (5, 2),   2,    None),
    ('n66',   2,  'top',    (2, 1),   'M1', None),
    ('n67',   2,  'bottom', (1, 15),  3,    None),
    ('n68',   2,  'top',    (15, 18), 3,    None),
    ('n69',   2,  'bottom', (18, 19), 'M1', None),
    ('n70',   2,  'top',    (19, 22), 3,    None),
    ('n71',   2,  'bottom', (22, 23), 'M1', None),
    ('n72',   2,  'top',    (23,),    3,    +43.4),
    ('n72',   0,  'top',    (22,),    0,    +43.4),
    ('n73',   0,  'bottom', (22, 21), 'M1', None),
    ('n74',   0,  'top',    (21, 18), 0,    None),
    ('n75',   0,  'bottom', (18, 17), 'M1', None),
    ('n76',   0,  'top',    (17, 14), 0,    None),
    ('n77',   0,  'bottom', (14, 13), 'M1', None),
    ('n78',   0,  'top',    (13, 10), 0,    None),
    ('n79',   0,  'bottom', (10, 9),  'M1', None),
    ('n80',   0,  'top',    (9, 6),   0,    None),
    ('n81',   0,  'bottom', (6, 5),   'M1', None),
    ('n82',   0,  'top',    (5, 2),   0,    None),
    ('n83',   0,  'bottom', (2, 1),   'M1', None),
    ('n84',   0,  'top',    (1,),     0,    -44.0),
    ('n84',   1,  'top',    (1,),     0,    -44.0),
    ('n85',   1,  'bottom', (1, 2),   'M1', None),
    ('n86',   1,  'top',    (2, 5),   0,    None),
    ('n87',   1,  'bottom', (5, 6),   'M1', None),
    ('n88',   1,  'top',    (6, 9),   0,    None),
    ('n89',   1,  'bottom', (9, 10),  'M1', None),
    ('n90',   1,  'top',    (10, 13), 0,    None),
    ('n91',   1,  'bottom', (13, 14), 'M1', None),
    ('n92',   1,  'top',    (14, 17), 0,    None),
    ('n93',   1,  'bottom', (17, 18), 'M1', None),
    ('n94',   1,  'top',    (18, 21), 0,    None),
    ('n95',   1,  'bottom', (21, 22), 'M1', None),
    ('n96',   1,  'top',    (22,),    0,    +44.0),
    ('n96',   3,  'top',    (22,),    0,    +44.0),
    ('n97',   3,  'bottom', (22, 21), 'M1', None),
    ('n98',   3,  'top',    (21, 18), 0,    None),
    ('n99',   3,  'bottom', (18, 17), 'M1', None),
    ('n100',  3,  'top',    (17, 14), 0,    None),
    ('n101',  3,  'bottom', (14, 13), 'M1', None),
    ('n102',  3,  'top',    (13, 10), 0,    None),
    ('n103',  3,  'bottom', (10, 9),  'M1', None),
    ('n104',  3,  'top',    (9, 6),   0,    None),
    ('n105',  3,  'bottom', (6, 5),   'M1', None),
    ('n106',  3,  'top',    (5, 2),   0,    None),
    ('n107',  3,  'bottom', (2, 1),   'M1', None),
    ('n108',  3,  'top',    (1,),     1,    -42.2),
    ('n108',  4,  'top',    (1,),     0,    -42.2),
    ('n109',  4,  'bottom', (1, 2),   'M1', None),
    ('n110',  4,  'top',    (2, 5),   0,    None),
    ('n111',  4,  'bottom', (5, 6),   'M1', None),
    ('n112',  4,  'top',    (6, 9),   0,    None),
    ('n113',  4,  'bottom', (9, 10),  'M1', None),
    ('n114',  4,  'top',    (10, 13), 0,    None),
    ('n115',  4,  'bottom', (13, 14), 'M1', None),
    ('n116',  4,  'top',    (14, 17), 0,    None),
    ('n117',  4,  'bottom', (17, 18), 'M1', None),
    ('n118',  4,  'top',    (18, 21), 0,    None),
    ('n119',  4,  'bottom', (21, 22), 'M1', None),
    ('foot',  4,  'top',    (22,),    0,    None),
    ('vss',   2,  'top',    (14,),    2,    None),
]


def centres(row):
    """x of each unit's centre in row (index into ROWS); the centre row is offset by half a pitch."""
    n = len(ROWS[row])
    return [PITCH_X * (k - (n - 1) / 2) for k in range(n)]


def switch(cv, y_foot, y_top, x_vss):
    """The power-down switch (20 fingers of 10u/0.45u) over its tap, its drains on the foot's
    Metal2 track and its gates on pdbh's, both above it."""
    m = Mos(cv, 'n', 200, 0.45, 20, X_SWITCH, Y_SWITCH, 'foot', 'pdbh', 'vss')
    y_tap = Y_SWITCH - 1.0
    ptap(cv, 'vss', X_SWITCH - 0.3, y_tap - 0.5, x_vss + 0.5, y_tap + 0.5)
    for i in range(0, m.ng + 1, 2):
        m.down(i, y_tap)
    y_drain, y_gate = m.top + 1.2, m.top + 1.8
    m.sd_all('foot', y_drain)
    m.gate(y_gate, fingers=range(0, m.ng, 2))
    cv.box('TGO', X_SWITCH - 1.3, y_tap - 1.5, m.right + 1.0, m.top + 1.0)

    # -- the foot from its track in the gap above row 4, and its probe label
    cv.track('foot', y_drain, FOOT_X - 0.15, m.sx(m.ng - 1))
    cv.via(FOOT_X, y_drain, 'foot', 'M2', 'M3')
    cv.via(FOOT_X, y_foot, 'foot', 'M2', 'M3')
    cv.vw('M3', FOOT_X, y_foot - 0.15, y_drain + 0.15, 'foot')
    cv.text('M3T', FOOT_X, y_drain - 0.5, 'foot')

    # -- gates up to the top edge, the tap to the vss line
    cv.track('pdbh', y_gate, m.gx(0), PDBH_X + 0.15)
    cv.via(PDBH_X, y_gate, 'pdbh', 'M2', 'M3')
    cv.vw('M3', PDBH_X, y_gate - 0.15, y_top, 'pdbh')
    cv.text('M3T', PDBH_X, y_top - 0.2, 'pdbh')
    cv.via(x_vss, y_tap, 'vss', 'M1', 'M3')
    return y_tap


# ==================================================================================================

class Array:
    """Row heights, head positions and the tracks of the gaps between rows (gap g below row g;
    the dummy rows are rows -1 and 5)."""

    def __init__(self):
        gap = 1.0 + TRACK_PITCH * (LEVELS - 1)
        self.pitch = UNIT_L + 0.86 + gap
        self.y0 = -CENTRE_ROW * self.pitch - UNIT_L / 2   # the centre row's body centred on y = 0

    def y(self, row):
        return self.y0 + row * self.pitch

    def head_y(self, row, end):
        return self.y(row) - 0.28 if end == 'bottom' else self.y(row) + UNIT_L + 0.28

    def track_y(self, gap, k):
        return self.y(gap - 1) + UNIT_L + 0.43 + 0.5 + TRACK_PITCH * k


def draw():
    cv = Canvas('eu_middiv')
    ar = Array()
    head_net = {(row, col, end): net for net, row, end, cols, _, _ in WIRES for col in cols}
    lane_x = {net: lane for net, _, _, _, _, lane in WIRES if lane is not None}

    # -- units and dummies (the ring: a dummy row below and above, a dummy at each row end)
    unit = pcell('rppd', w='2u', l='14u')
    ring = 'D' * (len(ROW) + 2)
    for row in range(-1, len(ROWS) + 1):
        pattern = ring if row in (-1, len(ROWS)) else 'D' + ROWS[row] + 'D'
        n = len(pattern)
        for k, c in enumerate(pattern):
            xc = PITCH_X * (k - (n - 1) / 2)
            cv.inst(unit, xc - UNIT_W / 2, ar.y(row))
            for end in ('bottom', 'top'):
                net = 'vss' if c == 'D' else head_net[(row, k - 1, end)]
                yh = ar.head_y(row, end)
                cv.box_tag('M1', xc - 0.98, yh - 0.15, xc + 0.98, yh + 0.15, net)
            if c == 'D':
                cv.box('M1', xc - 0.15, ar.head_y(row, 'bottom') - 0.15, xc + 0.15,
                       ar.head_y(row, 'top') + 0.15, 'vss')

    # -- dummies to vss: the dummy rows' heads along the row, the row ends by the straps
    for row in (-1, len(ROWS)):
        for end in ('bottom', 'top'):
            yh = ar.head_y(row, end)
            cv.box('M1', -STRAP_X - 0.98, yh - 0.15, STRAP_X + 0.98, yh + 0.15, 'vss')
    y_strip = ar.y(-1) - 3.0
    for x in (-STRAP_X, STRAP_X):
        cv.box('M1', x - 0.15, y_strip + 0.5, x + 0.15, ar.head_y(len(ROWS), 'top'), 'vss')
    xe = PITCH_X * (len(CENTRE) + 1) / 2
    for side in (-1, 1):
        for end in ('bottom', 'top'):
            yh = ar.head_y(CENTRE_ROW, end)
            cv.box('M1', min(side * STRAP_X, side * xe), yh - 0.15, max(side * STRAP_X, side * xe), yh + 0.15,
                   'vss')

    # -- Metal1 jumpers between neighbours
    for net, row, end, cols, level, _ in WIRES:
        if level == 'M1':
            x1, x2 = sorted(centres(row)[col] for col in cols)
            yh = ar.head_y(row, end)
            cv.box('M1', x1, yh - 0.15, x2, yh + 0.15, net)

    # -- tracks, with Metal1 risers from the heads and a via on each
    spans = defaultdict(list)
    for net, row, end, cols, level, lane in WIRES:
        if level == 'M1':
            continue
        y = ar.track_y(row + 1 if end == 'top' else row, level)
        yh = ar.head_y(row, end)
        xs = [centres(row)[col] for col in cols]
        for x in xs:
            cv.box('M1', x - 0.15, min(yh, y - 0.145), x + 0.15, max(yh, y + 0.145), net)
            cv.via(x, y, net, rot=1)
        if net == 'vss':
            xs.append(STRAP_X)
            cv.via(STRAP_X, y, 'vss', rot=1)
        if net == 'foot':
            xs.append(FOOT_X + 0.15)
            y_foot = y
        if lane is not None:
            xs.append(lane)
        x1, x2 = min(xs), max(xs)
        if lane is not None:
            x1, x2 = (x1 - 0.15, x2) if lane < 0 else (x1, x2 + 0.15)
        cv.track(net, y, x1, x2)
        if lane is not None:
            cv.via(lane, y, net, 'M2', 'M3')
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
    y_tap = switch(cv, y_foot, y_top, x_vss)
    cv.vw('M3', x_vss, y_strip + 0.25, y_tap + 0.15, 'vss')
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
