#==================================================================================================
# linearity.py  endpoint INL, DNL and static errors
#==================================================================================================
# With V(k) the output at code k over the measured codes k0..k1:
#   slope          a = (V(k1) - V(k0)) / (k1 - k0)
#   endpoint line  L(k) = V(k0) + a (k - k0)
#   INL(k)         = (V(k) - L(k)) / a                            [LSB]
#   DNL(k)         = (V(k+1) - V(k)) / a - 1                      [LSB]
#   offset error   = L(0) / LSB_ideal                             [LSB]
#   gain error     = (a / LSB_ideal - 1) (2^N - 1)                [LSB]
#   full-scale err = (V(2^N - 1) - V_ideal(2^N - 1)) / LSB_ideal  [LSB]  (the line where k1 < 2^N - 1)
import numpy as np

from .table import MeasureError


def linearity(codes, volts, vref, bits=8):
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.ndim != 1 or codes.size < 3:
        raise MeasureError("linearity needs at least three codes with one voltage each")
    if not np.all(np.diff(codes) == 1):
        raise MeasureError("codes must be consecutive and rising")
    if not (np.all(np.isfinite(volts)) and np.isfinite(vref) and vref > 0):
        raise MeasureError("non-finite voltage or non-positive reference")
    k0, k1 = codes[0], codes[-1]
    a = (volts[-1] - volts[0]) / (k1 - k0)
    if a <= 0:
        raise MeasureError("the transfer curve does not rise from the first code to the last")
    line = volts[0] + a * (codes - k0)
    inl = (volts - line) / a
    dnl = np.diff(volts) / a - 1.0
    lsb = vref / 2**bits
    full = 2**bits - 1
    v_full = volts[-1] if k1 == full else volts[0] + a * (full - k0)
    return {
        "inl": inl,
        "dnl": dnl,
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "offset_lsb": float((volts[0] - a * k0) / lsb),
        "gain_err_lsb": float((a / lsb - 1.0) * full),
        "fs_err_lsb": float((v_full - full * lsb) / lsb),
    }
