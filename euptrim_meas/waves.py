#==================================================================================================
# waves.py  figures from transient waveforms
#==================================================================================================
import numpy as np

from .table import MeasureError


def crossings(t, v, level, rising=True):
    """Times where v crosses level upward (rising=True) or downward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_crossing(t, v, level, rising=True, after=-np.inf):
    times = crossings(t, v, level, rising)
    times = times[times > after]
    return float(times[0]) if times.size else None


def done_cycles(t, clk, rst_n, done, level):
    """Rising CLK edges from the release of RST_N (its last rising edge before DONE) up to and
    including the edge that raised DONE. DONE that never rises counts every edge to the end plus
    one, so that it can never pass as on time."""
    t_done = first_crossing(t, done, level)
    rel = crossings(t, rst_n, level)
    if t_done is not None:
        rel = rel[rel < t_done]
    if rel.size == 0:
        raise MeasureError("RST_N never rises (before DONE)")
    t_rel = rel[-1]
    edges = crossings(t, clk, level)
    edges = edges[edges > t_rel]
    if t_done is None:
        return int(edges.size) + 1
    # DONE is registered on a rising edge, so the edge that raised it is the one nearest to it: the
    # controller acts at its input threshold, and DONE may cross the measuring level a little
    # before CLK does. Every edge up to half a period after DONE counts; a DONE raised between
    # edges counts the next edge too, which can only make the figure larger.
    if edges.size >= 2:
        half = 0.5 * float(np.median(np.diff(edges)))
    else:
        half = 0.0
    return int(np.count_nonzero(edges <= t_done + half))


def word(bits, level):
    """Integer word from a list of bit waveforms, least significant first."""
    w = np.zeros(len(bits[0]), dtype=int)
    for k, b in enumerate(bits):
        w += (np.asarray(b) > level).astype(int) << k
    return w


def word_changes(t, bits, level, after):
    """Number of changes of the word formed by bits, at samples later than time `after`."""
    t = np.asarray(t, dtype=float)
    w = word(bits, level)[t > after]
    if w.size < 2:
        raise MeasureError("no samples after the start time")
    return int(np.count_nonzero(np.diff(w)))


def value_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if not (t[0] <= when <= t[-1]):
        raise MeasureError(f"time {when} outside the waveform [{t[0]}, {t[-1]}]")
    return float(np.interp(when, t, v))


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule (non-uniform samples allowed)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0}, {t1}] outside the waveform")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    vals = np.interp(grid, t, v)
    return float(np.sum((vals[1:] + vals[:-1]) * np.diff(grid)) / 2 / (t1 - t0))


def settle_time(t, v, t_step, t_end, tol, final=None):
    """Time from t_step until v last leaves the band final +/- tol, final = v(t_end) unless given.
    With final = v(t_end), a waveform still outside the band at t_end cannot happen; one that is
    outside it at t_end, or never enters it, settles at t_end - t_step."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] <= t_step < t_end <= t[-1]):
        raise MeasureError("step window outside the waveform")
    if final is None:
        final = float(np.interp(t_end, t, v))
    sel = (t >= t_step) & (t <= t_end)
    ts, vs = t[sel], v[sel]
    outside = np.nonzero(np.abs(vs - final) > tol)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i + 1 >= ts.size:
        return float(t_end - t_step)
    # interpolate the last exit from the band between samples i and i+1
    a, b = vs[i] - final, vs[i + 1] - final
    edge = tol if a > 0 else -tol
    frac = (a - edge) / (a - b) if a != b else 1.0
    return float(ts[i] + frac * (ts[i + 1] - ts[i]) - t_step)
