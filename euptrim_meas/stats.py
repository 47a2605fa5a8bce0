#==================================================================================================
# stats.py  spread of mismatch draws and its interval
#==================================================================================================
import math

import numpy as np

from .table import MeasureError

# ---- normal quantiles for the two-sided levels in use
Z_TWO_SIDED = {0.90: 1.6448536, 0.95: 1.9599640, 0.99: 2.5758293}


def chi2_quantile(p_z, dof):
    """Quantile of chi-square with dof degrees of freedom at the normal quantile p_z.

    Wilson-Hilferty: within 0.1% of the exact value for dof >= 30, which is all this is used for.
    """
    if dof < 30:
        raise MeasureError(f"{dof} degrees of freedom: the approximation needs at least 30")
    a = 2.0 / (9.0 * dof)
    return dof * (1.0 - a + p_z * math.sqrt(a)) ** 3


def spread(values, level=0.95):
    """Mean, sample sigma and the two-sided interval of sigma for normal draws."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or len(x) < 31:
        raise MeasureError(f"{x.size} draws: at least 31 are needed for an interval of sigma")
    if not np.all(np.isfinite(x)):
        raise MeasureError("a draw is not a finite number")
    if level not in Z_TWO_SIDED:
        raise MeasureError(f"level {level}: one of {sorted(Z_TWO_SIDED)}")
    dof = len(x) - 1
    sigma = float(np.std(x, ddof=1))
    z = Z_TWO_SIDED[level]
    low = sigma * math.sqrt(dof / chi2_quantile(z, dof))
    high = sigma * math.sqrt(dof / chi2_quantile(-z, dof))
    return float(np.mean(x)), sigma, low, high
