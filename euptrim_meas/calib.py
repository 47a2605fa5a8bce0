#==================================================================================================
# calib.py  static errors, the SAR search and mismatch sources
#==================================================================================================
# Static errors of a transfer curve over codes FIRST..255 (endpoint line, as linearity.py):
#   offset error, gain error and full-scale error in LSB.
# The search keeps the bit on trial when OUT > VMID, b5 first and the half step last, from c = 32.
# Ladder and M-2M: unit values R_j = 1 + e_j; the single-bit weights follow by nodal analysis, and
# a unit sigma is fitted to draws of the weights by maximum likelihood, with its chi-square interval.
import math

import numpy as np

from .linearity import linearity
from .stats import Z_TWO_SIDED, chi2_quantile
from .table import MeasureError

FIRST = 4                   # the inl bench's first code: the buffer's range near VSS is left out
LADDER_BITS = 8
M2M_BITS = 6


#---- static errors
def static_errors(volts, vref, first=FIRST):
    """Offset, gain and full-scale error (LSB) of codes first..255 from volts[0..255]."""
    v = np.asarray(volts, dtype=float)
    if v.shape != (2**LADDER_BITS,):
        raise MeasureError(f"{v.size} voltages: one for each of the 256 codes is needed")
    codes = np.arange(first, 2**LADDER_BITS)
    lin = linearity(codes, v[first:], vref)
    return {"offset_lsb": lin["offset_lsb"], "gain_err_lsb": lin["gain_err_lsb"],
            "fs_err_lsb": lin["fs_err_lsb"]}


#---- the search
def sar(raises):
    """The controller's search: raises(c, h) is True when OUT > VMID at trim (c, h).

    Returns the word (c, h). Each trial keeps its bit when OUT is still above VMID.
    """
    c, h = 32, 0
    for k in range(5, -1, -1):
        c |= 1 << k
        if not raises(c, h):
            c &= ~(1 << k)
    h = 1
    if not raises(c, h):
        h = 0
    return c, h


#---- R-2R and M-2M networks
def ladder_weights(e=None):
    """Single-bit weights G_k of the voltage R-2R (eu_ladder) with unit errors e.

    e: 25 relative errors: legs 0-7 (two units each, a then b), series units 1-7, termination
    (two units). The output is the top node, unloaded.
    """
    n = LADDER_BITS
    e = np.zeros(2 * n + n - 1 + 2) if e is None else np.asarray(e, dtype=float)
    r = 1.0 + e
    g_leg = 1.0 / (r[0:2 * n:2] + r[1:2 * n:2])
    g_ser = 1.0 / r[2 * n:3 * n - 1]
    g_term = 1.0 / (r[3 * n - 1] + r[3 * n])
    y = np.diag(g_leg)
    y[0, 0] += g_term
    for k in range(1, n):
        y[k - 1, k - 1] += g_ser[k - 1]
        y[k, k] += g_ser[k - 1]
        y[k - 1, k] -= g_ser[k - 1]
        y[k, k - 1] -= g_ser[k - 1]
    return np.linalg.solve(y, np.diag(g_leg))[n - 1]


def m2m_weights(e=None):
    """Bit weights W_k of the M-2M (eu_m2m) with unit errors e, as the model bench measures them.

    e: 19 relative errors: branches 0-5 (two units each, lower then upper), series units 0-4,
    terminator (two units). The units are a conductance network: vss drives it, every branch and
    the terminator end at the folding nodes. W_k = I_k / (2^k I_u) with I_u = sum(I_k) / 63.
    """
    n = M2M_BITS
    e = np.zeros(2 * n + n - 1 + 2) if e is None else np.asarray(e, dtype=float)
    r = 1.0 + e
    g_br = 1.0 / (r[0:2 * n:2] + r[1:2 * n:2])
    g_ser = 1.0 / r[2 * n:3 * n - 1]
    g_term = 1.0 / (r[3 * n - 1] + r[3 * n])
    # nodes n0..n4; vss (at 1) feeds branch 5 and series unit 4 into n4; series k joins n_k, n_k+1
    m = n - 1
    y = np.zeros((m, m))
    rhs = np.zeros(m)
    for k in range(m):
        y[k, k] += g_br[k]
    y[0, 0] += g_term
    for k in range(m):
        g = g_ser[k]
        if k == m - 1:
            y[k, k] += g
            rhs[k] += g
        else:
            y[k, k] += g
            y[k + 1, k + 1] += g
            y[k, k + 1] -= g
            y[k + 1, k] -= g
    v = np.linalg.solve(y, rhs)
    i_bit = np.append(g_br[:m] * v, g_br[m])
    i_u = i_bit.sum() / (2**n - 1)
    return i_bit / (i_u * 2.0 ** np.arange(n))


def jacobian(weights, units, step=1e-6):
    """d weights / d e at e = 0, by central differences."""
    cols = []
    for j in range(units):
        d = np.zeros(units)
        d[j] = step
        cols.append((weights(d) - weights(-d)) / (2 * step))
    return np.array(cols).T


#---- spread of a unit from draws of the weights
def unit_sigma(dev, jac, level=0.95):
    """Unit sigma and its interval from draws of weights that vary as jac @ e, e ~ N(0, s^2).

    dev: draws x weights. The draws' mean is removed, so each draw keeps rank - 1 of its degrees
    of freedom less one overall; the estimate is the maximum-likelihood one on the weights' own
    covariance jac jac^T (a pseudo-inverse where the weights are tied, as the M-2M's are).
    """
    x = np.asarray(dev, dtype=float)
    if x.ndim != 2 or x.shape[1] != jac.shape[0]:
        raise MeasureError("one row of weights a draw, one column a weight of the Jacobian")
    if level not in Z_TWO_SIDED:
        raise MeasureError(f"level {level}: one of {sorted(Z_TWO_SIDED)}")
    cov = jac @ jac.T
    rank = int(np.linalg.matrix_rank(cov, tol=1e-9 * np.max(np.abs(cov))))
    dof = rank * (x.shape[0] - 1)
    x = x - x.mean(axis=0)
    q = float(np.einsum("ij,jk,ik->", x, np.linalg.pinv(cov, rcond=1e-9), x))
    sigma = math.sqrt(q / dof)
    z = Z_TWO_SIDED[level]
    return sigma, sigma * math.sqrt(dof / chi2_quantile(z, dof)), \
        sigma * math.sqrt(dof / chi2_quantile(-z, dof)), dof


#---- the model's equations (model/euptrim.va), for many draws at once
VREF_SOURCE = 2.4
R_VREF = 10.0
R_LOAD = 10e3
DEFAULTS = {"v_low": 0.0, "v_head": 0.3, "v_swing": 1.0}      # the module's own defaults


def model_out(p, codes, c, h, cal=False, vdd=None):
    """OUT of the model card p (dict of arrays or floats) at trim (c, h), as the model deck sees it."""
    p = {**DEFAULTS, **p}
    vdd = p["vdd0"] if vdd is None else vdd
    vref = VREF_SOURCE / (1.0 + R_VREF * p["y_ref"])
    codes = np.asarray(codes)
    bits = [(codes >> k) & 1 for k in range(LADDER_BITS)]
    vlad = p["v_lad0"] + vref * sum(p[f"g{k}"] * bits[k] for k in range(LADDER_BITS))
    c = np.asarray(c)
    i_trim = p["i_u"] * (sum(p[f"w{k}"] * ((c >> k) & 1) * 2**k for k in range(M2M_BITS))
                         - 31.5 + 0.5 * p["w_h"] * h)
    vmid = 0.5 * vref
    vin = vmid if cal else vlad
    z = np.clip((vin - p["v_sw"]) / p["v_ho"], -40, 40)
    s_p = 1.0 / (1.0 + np.exp(z))
    gp, gn = p["gm_p"] * s_p, p["gm_n"] * (1 - s_p)
    vos = (gp * p["vos_p"] + gn * p["vos_n"] + p["di_fold"] - 2 * i_trim) / (gp + gn)
    if cal:
        vt = vmid + p["v_swing"] * np.tanh(p["a0"] * vos / p["v_swing"])
    else:
        vt = p["a0"] / (1 + p["a0"]) * (vin + vos) + p["k_dd"] * (vdd - p["vdd0"])
        vt = np.clip(vt, p["v_low"], vdd - p["v_head"])
    return vt / (1.0 + p["r_out"] / ((1.0 + p["a0"]) * R_LOAD))


def model_cal(p):
    """The model's own search at VMID; returns (c, h)."""
    vmid = 0.5 * VREF_SOURCE / (1.0 + R_VREF * p["y_ref"])
    return sar(lambda c, h: bool(model_out(p, 128, c, h, cal=True) > vmid))
