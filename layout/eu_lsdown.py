#!/usr/bin/env python3
#==================================================================================================
# eu_lsdown.py  layout of the VDD to DVDD down-shifter
#==================================================================================================
import sys

from primitives import Canvas, Mos, ntap, ptap, write


def draw():
    cv = Canvas('eu_lsdown')

    # ---- devices, gates on one vertical line
    mn = Mos(cv, 'n', 1, 0.45, 1, 0.0, 0.0, 'out', 'in', 'vss')
    mp = Mos(cv, 'p', 3, 0.4, 1, 0.0, 2.4, 'out', 'in', 'dvdd')

    # ---- gate: poly between the devices, contacted on the left
    cv.box('GatPoly', 0.34, 1.0, 0.74, 2.4, 'in')
    cv.box('GatPoly', -0.75, 1.45, 0.74, 1.85, 'in')
    cv.via(-0.45, 1.65, 'in', 'GatPoly', 'M1')
    cv.hw('M1', 1.65, -1.2, -0.3, 'in', w=0.3)
    cv.text('M1T', -1.0, 1.65, 'in')

    # ---- output: both drains
    cv.box('M1', 0.85, 0.0, 1.06, 5.4, 'out')
    cv.text('M1T', 0.955, 1.65, 'out')

    # ---- substrate tie and vss
    ptap(cv, 'vss', -1.2, -1.8, 2.2, -0.8)
    mn.down(0, -1.0)
    cv.text('M1T', 0.5, -1.3, 'vss')

    # ---- n-well on dvdd with its tap above the pmos
    ntap(cv, 'dvdd', -0.5, 5.9, 1.5, 6.9)
    cv.box('M1', 0.07, 5.3, 0.23, 6.2, 'dvdd')
    cv.box('NWell', -1.12, 1.78, 2.12, 7.52)
    cv.text('M1T', 0.5, 6.4, 'dvdd')

    # ---- thick gate oxide over both devices and the taps
    cv.box('TGO', -1.7, -2.3, 2.7, 8.0)
    return cv


if __name__ == '__main__':
    write(draw(), sys.argv, 'build/layout/eu_lsdown.gds')
