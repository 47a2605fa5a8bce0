#==================================================================================================
# test_stats.py  spread of draws and its interval
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas.stats import chi2_quantile, spread
from euptrim_meas.table import MeasureError


# ---- chi-square quantiles against tabulated values
@pytest.mark.parametrize("z, dof, exact", [(1.9599640, 199, 239.9597), (-1.9599640, 199, 161.8262),
                                           (1.9599640, 59, 82.1174), (-1.9599640, 59, 39.6619)])
def test_chi2_quantile(z, dof, exact):
    assert chi2_quantile(z, dof) == pytest.approx(exact, rel=1e-3)


# ---- known spread
def test_spread_of_a_known_set():
    x = np.tile([-2.0, 2.0], 100)          # 200 draws, sigma exactly 2 * sqrt(200/199)
    mean, sigma, low, high = spread(x)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(2.0 * np.sqrt(200 / 199), rel=1e-9)
    assert low == pytest.approx(sigma * np.sqrt(199 / 239.9597), rel=1e-3)
    assert high == pytest.approx(sigma * np.sqrt(199 / 161.8262), rel=1e-3)
    assert low < sigma < high


def test_spread_scales_with_the_draws():
    rng = np.random.default_rng(7)
    x = rng.normal(0.5, 1.0, 400)
    _, s1, l1, h1 = spread(x)
    _, s2, l2, h2 = spread(3.0 * x)
    assert (s2, l2, h2) == pytest.approx((3 * s1, 3 * l1, 3 * h1))


def test_spread_order_does_not_matter():
    x = np.linspace(-3, 5, 50)
    assert spread(x) == pytest.approx(spread(x[::-1]))


# ---- inputs that must fail
@pytest.mark.parametrize("bad", [[1.0] * 10, [1.0, float("nan")] * 20, [[1.0, 2.0]] * 40])
def test_spread_refuses(bad):
    with pytest.raises(MeasureError):
        spread(bad)
