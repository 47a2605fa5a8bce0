#==================================================================================================
# test_trimsteps.py  trim figures from a synthetic follower
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas.trimsteps import trim_figures
from euptrim_meas.table import MeasureError

S = 0.48e-3


def outputs(s=S, vos=1e-3, wide=None):
    vtrim = lambda c, h: (c - 31.5) * s + h * s / 2
    h0 = np.array([1.2 + vos - vtrim(c, 0) for c in range(64)])
    if wide is not None:
        h0[wide + 1:] -= 0.5 * s                              # one step 1.5 s wide
    return h0, 1.2 + vos - vtrim(63, 1), 1.2 + vos - vtrim(31, 1)


def test_ideal_spans_and_steps():
    f = trim_figures(*outputs())
    assert f["span_neg"] == pytest.approx(31.5 * S)
    assert f["span_pos"] == pytest.approx(32 * S)
    assert f["step_max"] == pytest.approx(S)
    assert f["half"] == pytest.approx(S / 2)
    assert f["backward"] == 0


def test_wide_step_is_the_worst_wherever_it_is():
    for where in (3, 40):
        f = trim_figures(*outputs(wide=where))
        assert f["step_max"] == pytest.approx(1.5 * S)


def test_backward_steps_are_counted_wherever_they_are():
    for first, second in ((5, 50), (50, 5)):
        h0, c63, c31 = outputs()
        h0[first + 1:] += 1.25 * S                            # c to c+1 raises OUT by s/4
        h0[second + 1:] += 3.0 * S                            # and by 2 s here
        f = trim_figures(h0, c63, c31)
        assert f["backward"] == 2
        assert f["step_max"] == pytest.approx(2 * S)


def test_half_step_the_wrong_way_is_a_backward_step():
    h0, c63, _ = outputs()
    f = trim_figures(h0, c63, h0[31] + S / 2)
    assert f["backward"] == 1
    assert f["half"] == pytest.approx(S / 2)


def test_reversed_network_has_every_step_backward():
    f = trim_figures(*outputs(s=-S))
    assert f["backward"] == 64


def test_reversed_network_still_gives_magnitudes():
    f = trim_figures(*outputs(s=-S))
    assert f["span_neg"] == pytest.approx(31.5 * S)
    assert f["span_pos"] == pytest.approx(32 * S)


def test_bad_input_fails():
    h0, a, b = outputs()
    with pytest.raises(MeasureError):
        trim_figures(h0[:63], a, b)
    with pytest.raises(MeasureError):
        trim_figures(h0, float("nan"), b)
