#!/usr/bin/env python3
#==================================================================================================
# eu_calsw.py  layout of the calibration switches and their gates
#==================================================================================================
# An NMOS row over a substrate tap and a PMOS row in one vdd well above it; S1, the large switch,
# on the left of both rows. Metal1 stays in the devices, Metal2 tracks run along the rows and
# Metal3 buses on the right carry every port to the top edge.
import sys

from primitives import Canvas, Mos, ptap, well, write

# ---- Metal3 buses: net -> x (um)
BUS = {net: 28.5 + 0.8 * k for k, net in enumerate(
    ['inp', 'vlad', 'vmid', 'inn', 'out', 'cal', 'calb', 'valid', 's3on', 's3off', 'vdd'])}
PORTS = ['inp', 'vlad', 'vmid', 'inn', 'out', 'cal', 'calb', 'valid', 'vdd']

# ---- Metal2 tracks of each row: net -> y (um); the lowest serve the smallest devices
N_Y = 1.8
N_TRACKS = dict(s3off=2.1, s3on=2.7, inp=3.3, vmid=3.9, inn=4.5, out=5.1, vlad=5.7)
N_GATES = dict(calb=10.8, cal=11.4, s3on=12.0, s3off=12.6, valid=13.2)
WELL_Y = 13.8
P_Y = WELL_Y + 2.12
P_TRACKS = {k: P_Y + v for k, v in dict(vdd=0.3, s3on=0.9, x5=1.5, s3off=2.1, inp=2.7, vmid=3.3,
                                         inn=3.9, out=4.5, vlad=5.1).items()}
P_GATES = {k: P_Y + 16.98 + 0.6 * i for i, k in enumerate(['cal', 'calb', 's3off', 's3on', 'valid'])}
WELL_TOP = P_GATES['valid'] + 2.1

# ---- devices of each row, left to right: (name, w, l, ng, drain, gate, source)
N_ROW = [('xm1n', 128, 0.45, 16, 'vlad', 'calb', 'inp'),
         ('xm2n', 4, 0.45, 1, 'vmid', 'cal', 'inp'),
         ('xm3n', 4, 0.45, 1, 'out', 's3on', 'inn'),
         ('xm4n', 4, 0.45, 1, 'vmid', 's3off', 'inn'),
         ('xm5n', 1, 0.45, 1, 's3off', 'calb', 'vss'),
         ('xm6n', 1, 0.45, 1, 's3off', 'valid', 'vss'),
         ('xm7n', 1, 0.45, 1, 's3on', 's3off', 'vss')]
P_ROW = [('xm1p', 256, 0.4, 16, 'vlad', 'cal', 'inp'),
         ('xm2p', 8, 0.4, 1, 'vmid', 'calb', 'inp'),
         ('xm3p', 8, 0.4, 1, 'out', 's3off', 'inn'),
         ('xm4p', 8, 0.4, 1, 'vmid', 's3on', 'inn'),
         ('xm5p', 4, 0.4, 1, 'x5', 'calb', 'vdd'),
         ('xm6p', 4, 0.4, 1, 's3off', 'valid', 'x5'),
         ('xm7p', 2, 0.4, 1, 's3on', 's3off', 'vdd')]
X0 = 2.12


def place_row(cv, kind, row, y, tracks, gates, tap=None):
    """The row's devices 0.6 um apart from X0; each strip meets its net's track (vss goes down to
    the tap) and each gate its gate track. Returns the devices."""
    x, devices = X0, []
    for name, w, l, ng, d, g, s in row:
        m = Mos(cv, kind, w, l, ng, x, y, d, g, s)
        m.gate(gates[g], fingers=[0, ng // 2, ng - 1] if ng > 1 else None)
        for i in range(ng + 1):
            net = m.net(i)
            if net == 'vss':
                m.down(i, tap)
            else:
                m.sd(i, tracks[net])
        devices.append(m)
        x = m.right + 0.6
    for net, yt in list(tracks.items()) + list(gates.items()):
        xs = [m.sx(i) for m in devices for i in range(m.ng + 1) if m.net(i) == net and net in tracks
              and yt == tracks[net]]
        xs += [m.gx(j) for m in devices if m.g == net and yt == gates.get(net)
               for j in range(m.ng)]
        if xs:
            cv.track(net, yt, min(xs), max(xs), bus=net if net in BUS else None)
    return devices


def draw():
    cv = Canvas('eu_calsw', BUS)

    # ---- NMOS row over its substrate tap
    ptap(cv, 'vss', 1.0, 0.0, 27.0, 1.0)
    nrow = place_row(cv, 'n', N_ROW, N_Y, N_TRACKS, N_GATES, tap=0.5)
    cv.text('M1T', 1.5, 0.5, 'vss')

    # ---- PMOS row in the vdd well
    prow = place_row(cv, 'p', P_ROW, P_Y, P_TRACKS, P_GATES)
    x_right = prow[-1].right + 2.12
    well(cv, 'vdd', 0.0, WELL_Y, x_right, WELL_TOP, [P_TRACKS['vdd']],
         [(X0 - 0.45, P_Y - 0.45, prow[-1].right + 0.45, P_Y + 16.7)])
    cv.track('vdd', P_TRACKS['vdd'], 1.12, x_right - 1.12, bus='vdd')

    # ---- thick gate oxide over everything
    y_top = WELL_TOP + 1.0
    cv.box('TGO', -1.0, -1.0, BUS['vdd'] + 1.0, y_top)

    # ---- buses up to the top edge, ports labelled there
    for net, ys in cv.bus_at.items():
        hi = y_top if net in PORTS else max(ys) + 0.15
        cv.vw('M3', BUS[net], min(ys) - 0.15, hi, net)
        if net in PORTS:
            cv.text('M3T', BUS[net], y_top - 0.2, net)
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_calsw.gds')
