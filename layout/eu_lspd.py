#!/usr/bin/env python3
#==================================================================================================
# eu_lspd.py  layout of the power-down level shifter
#==================================================================================================
# eu_lsup's drawing, with the n-well grown upward over the weak pull-up: the diode (xmw2) above the
# well's tap and the device gated by DVDD (xmw1) above it, joined at their left ends. xh rises to
# them on its own Metal3 line, DVDD on a Metal3 line along the right edge. The keeper (xmk) is
# turned and stands between the xl side's pull-down and output NMOS, its gate on xh's track.
import sys

from eu_lsup import Y_TRACK, shifter
from primitives import Mos, write

# ---- weak pull-up rows and lines (um)
Y_DIODE = 21.3              # lowest activ edge of xmw2
Y_GATED = 22.8              # lowest activ edge of xmw1
X_PULL = -5.34              # left activ edge of both
X_XH = 2.5                  # Metal3 line of xh
X_DVDD = 6.4                # Metal3 line of dvdd
Y_WELL_TOP = 24.2
Y_TOP = 24.7
X_KEEPER, Y_KEEPER = -3.0, 1.5


def pull_up(cv):
    """xmw2 (a diode from vdd) under xmw1 (gated by dvdd, onto xh)."""
    diode = Mos(cv, 'p', 0.3, 10, 1, X_PULL, Y_DIODE, 'w1', 'w1', 'vdd', flip=True)
    gated = Mos(cv, 'p', 0.3, 10, 1, X_PULL, Y_GATED, 'xh', 'dvdd', 'w1')

    # -- diode: gate contact at its left end, tied to its drain and up to xmw1's source
    diode.gate(fingers=[])
    xc = diode.sx(1) + 0.39
    cv.via(xc, diode.yc, 'w1', 'GatPoly', 'M1')
    cv.box('M1', diode.sx(1) - 0.08, diode.y, xc, diode.yc + 0.08, 'w1')
    cv.box('M1', diode.sx(1) - 0.08, diode.y, gated.sx(0) + 0.08, gated.top, 'w1')
    diode.down(0, 20.2)

    # -- gated device: gate contact at its right end, over to the dvdd line
    gated.gate(fingers=[])
    xc = gated.sx(1) - 0.39
    cv.via(xc, gated.yc, 'dvdd', 'GatPoly', 'M1')
    cv.box('M1', xc, gated.yc - 0.08, X_DVDD, gated.yc + 0.08, 'dvdd')
    cv.via(X_DVDD, gated.yc, 'dvdd', 'M1', 'M3')

    # -- its drain over to xh's line
    yd = gated.y + gated.wf / 2
    cv.via(gated.sx(1), yd, 'xh', 'M1', 'M2')
    cv.box('M1', gated.sx(1) - 0.15, yd - 0.16, gated.sx(1) + 0.15, yd + 0.16, 'xh')   # M1.d
    cv.hw('M2', yd, X_XH - 0.15, gated.sx(1) + 0.145, 'xh')
    cv.via(X_XH, yd, 'xh', 'M2', 'M3')
    cv.vw('M3', X_XH, Y_TRACK['xh'] - 0.15, yd + 0.15, 'xh')
    cv.via(X_XH, Y_TRACK['xh'], 'xh', 'M2', 'M3')

    cv.box('NWell', -6.12, 21.0, 6.12, Y_WELL_TOP)
    cv.box('pSD', X_PULL - 0.3, 20.8, -X_PULL + 0.3, Y_WELL_TOP - 0.4)
    return gated.yc


def keeper(cv):
    """xmk turned, its drain strip joined to the xl pull-down's drain, its gate up to xh's track."""
    m = Mos(cv, 'n', 0.6, 1.5, 1, X_KEEPER, Y_KEEPER, 'xl', 'xh', 'vss', rot=1)
    xg, yg = X_KEEPER - 0.5, Y_KEEPER + 1.09
    cv.box('GatPoly', xg - 0.15, Y_KEEPER + 0.34, X_KEEPER + 0.1, Y_KEEPER + 1.84, 'xh')
    cv.via(xg, yg, 'xh', 'GatPoly', 'M1')
    cv.box('M1', xg - 0.1, yg - 0.08, xg + 0.1, Y_TRACK['xh'] + 0.145, 'xh')
    cv.via(xg, Y_TRACK['xh'], 'xh', rot=1)
    cv.track('xh', Y_TRACK['xh'], xg, -2.42)

    cv.box('M1', m.x, m.sx(1) - 0.08, -1.48, m.sx(1) + 0.08, 'xl')
    x = m.x + m.wf / 2
    cv.box('M1', x - 0.08, 0.5, x + 0.08, m.sx(0), 'vss')


# ==================================================================================================

def draw():
    cv, _ = shifter('eu_lspd', Y_TOP)
    y_dvdd = pull_up(cv)
    keeper(cv)

    # -- dvdd from the inverter's tap along the right edge
    cv.via(0.9, -6.7, 'dvdd', 'M1', 'M2', rot=1)
    cv.hw('M2', -6.7, 0.75, X_DVDD + 0.15, 'dvdd')
    cv.via(X_DVDD, -6.7, 'dvdd', 'M2', 'M3')
    cv.vw('M3', X_DVDD, -6.85, y_dvdd + 0.15, 'dvdd')
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_lspd.gds')
