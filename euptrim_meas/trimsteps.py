#==================================================================================================
# trimsteps.py  trim figures at the follower output
#==================================================================================================
# A set bit raises the correction and lowers OUT, so every figure is the magnitude of an output
# difference, input-referred through the unity gain:
#   span_neg = |OUT(c0, h0)  - OUT(c31, h1)|
#   span_pos = |OUT(c63, h1) - OUT(c31, h1)|
#   step_max = max over c of |OUT(c+1, h0) - OUT(c, h0)|
#   half     = |OUT(c31, h1) - OUT(c31, h0)|
#   backward = steps where OUT rises: c to c+1 at h = 0, and h 0 to 1 at c = 31
import numpy as np

from .table import MeasureError


def trim_figures(out_h0, out_c63_h1, out_c31_h1):
    """out_h0: OUT at codes 0..63 with h = 0 (64 values, volts). Returns figures in volts."""
    out_h0 = np.asarray(out_h0, dtype=float)
    if out_h0.shape != (64,) or not np.all(np.isfinite(out_h0)):
        raise MeasureError("trim figures need OUT at the 64 codes with h = 0")
    for v in (out_c63_h1, out_c31_h1):
        if not np.isfinite(v):
            raise MeasureError("non-finite OUT")
    steps = np.diff(out_h0)
    return {
        "span_neg": abs(out_h0[0] - out_c31_h1),
        "span_pos": abs(out_c63_h1 - out_c31_h1),
        "step_max": float(np.max(np.abs(steps))),
        "half": abs(out_c31_h1 - out_h0[31]),
        "backward": int(np.sum(steps > 0)) + int(out_c31_h1 > out_h0[31]),
    }
