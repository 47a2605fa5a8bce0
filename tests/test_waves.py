#==================================================================================================
# test_waves.py  waveform figures from synthetic waves
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas import waves
from euptrim_meas.table import MeasureError

T = np.arange(0, 600e-6, 0.1e-6)
HI = 1.2


def clock():
    """20 kHz, rising edges at 50, 100, ... us."""
    phase = (T + 0.05e-6) % 50e-6
    return np.where((phase < 25e-6) & (T >= 49.9e-6), HI, 0.0)


def step(t0):
    return np.where(T >= t0, HI, 0.0)


def test_crossings_interpolate_and_separate_edges():
    v = np.linspace(0, 2, T.size)
    t = waves.crossings(T, v, 1.0)
    assert t.size == 1 and t[0] == pytest.approx(T[-1] / 2, rel=1e-3)
    assert waves.crossings(T, v, 1.0, rising=False).size == 0


def test_done_cycles_counts_edges_from_release():
    clk = clock()
    # edges at 50, 100, ...: released at 30 us, DONE just after the 9th edge (450 us)
    assert waves.done_cycles(T, clk, step(30e-6), step(450.05e-6), HI / 2) == 9
    # released after the first edge: DONE after the 10th edge counts 9 too
    assert waves.done_cycles(T, clk, step(60e-6), step(500.05e-6), HI / 2) == 9
    # DONE crossing the level just before CLK does still belongs to the 9th edge
    assert waves.done_cycles(T, clk, step(30e-6), step(449.99e-6), HI / 2) == 9
    # late DONE counts more, never fewer
    assert waves.done_cycles(T, clk, step(30e-6), step(500.05e-6), HI / 2) == 10


def test_done_never_rising_cannot_pass():
    n = waves.done_cycles(T, clock(), step(30e-6), np.zeros_like(T), HI / 2)
    assert n > 9


def test_release_missing_fails():
    with pytest.raises(MeasureError):
        waves.done_cycles(T, clock(), np.zeros_like(T), step(450e-6), HI / 2)


def test_word_changes():
    b0 = step(100e-6)                         # word 0 -> 1 at 100 us
    b1 = step(200e-6) - step(300e-6)          # +2 at 200 us, -2 at 300 us
    assert waves.word_changes(T, [b0, b1], HI / 2, after=50e-6) == 3
    assert waves.word_changes(T, [b0, b1], HI / 2, after=150e-6) == 2
    assert waves.word_changes(T, [b0, b1], HI / 2, after=350e-6) == 0
    assert list(waves.word([b0, b1], HI / 2)[[0, 2500]]) == [0, 3]   # b1 is the higher bit


def test_mean_over_and_value_at():
    v = np.where(T < 100e-6, 1.0, 3.0)
    assert waves.mean_over(T, v, 50e-6, 150e-6) == pytest.approx(2.0, rel=2e-3)
    assert waves.value_at(T, v, 200e-6) == 3.0
    with pytest.raises(MeasureError):
        waves.value_at(T, v, 1.0)
    with pytest.raises(MeasureError):
        waves.mean_over(T, v, 150e-6, 50e-6)


def test_settle_time_first_order_rising_and_falling():
    t = np.arange(0, 20e-6, 1e-9)
    tau = 0.2e-6
    for sign in (1, -1):
        v = 1.2 + sign * 1.0 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau))
        # to within 4.6875 mV of a 1 V step: tau * ln(1 / 4.6875e-3)
        want = tau * np.log(1 / 4.6875e-3)
        got = waves.settle_time(t, v, 1e-6, 19e-6, 4.6875e-3)
        assert got == pytest.approx(want, rel=1e-3)


def test_settle_time_ringing_counts_last_exit():
    t = np.arange(0, 20e-6, 1e-9)
    v = np.where(t < 1e-6, 0.0, 1.0)
    v = v + np.where((t > 3e-6) & (t < 3.1e-6), 0.01, 0.0)   # a late glitch at 3 us
    assert waves.settle_time(t, v, 1e-6, 19e-6, 0.005) == pytest.approx(2.1e-6, abs=2e-9)
