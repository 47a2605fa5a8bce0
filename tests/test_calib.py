#==================================================================================================
# test_calib.py  static errors, search and mismatch sources on known cases
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas import calib
from euptrim_meas.table import MeasureError

VREF = 2.4
LSB = VREF / 256
CODES = np.arange(256)


def ramp(offset=0.0, gain=0.0):
    """Straight transfer curve with `offset` LSB at code 0 and `gain` LSB more at code 255."""
    return offset * LSB + (1 + gain / 255) * CODES * LSB


#---- static errors
def test_ideal_ramp_has_no_static_error():
    r = calib.static_errors(ramp(), VREF)
    assert all(v == pytest.approx(0, abs=1e-9) for v in r.values())


def test_known_offset_and_gain_before_and_after_calibration():
    before = calib.static_errors(ramp(offset=3.2, gain=-1.5), VREF)
    after = calib.static_errors(ramp(offset=0.05, gain=-1.5), VREF)
    assert before["offset_lsb"] == pytest.approx(3.2, abs=1e-9)
    assert before["gain_err_lsb"] == pytest.approx(-1.5, abs=1e-9)
    assert before["fs_err_lsb"] == pytest.approx(1.7, abs=1e-9)       # offset plus gain
    assert after["offset_lsb"] == pytest.approx(0.05, abs=1e-9)
    assert after["fs_err_lsb"] == pytest.approx(-1.45, abs=1e-9)


def test_codes_below_first_do_not_count():
    v = ramp(offset=0.4)
    v[:calib.FIRST] = 0.0                          # the output's floor near VSS
    assert calib.static_errors(v, VREF)["offset_lsb"] == pytest.approx(0.4, abs=1e-9)


def test_static_errors_need_256_codes():
    with pytest.raises(MeasureError):
        calib.static_errors(ramp()[:200], VREF)


#---- the search
def test_search_leaves_a_residual_below_half_a_step():
    s = 0.47e-3
    for vos in np.arange(-31.5, 32.0, 1 / 8) * s:          # the span in s/8 steps

        def residual(c, h):
            return vos - s * (c - 31.5 + h / 2)
        c, h = calib.sar(lambda c, h: residual(c, h) > 0)
        assert 0 <= residual(c, h) < s / 2 + 1e-15, (vos, c, h)


def test_search_saturates_beyond_the_span():
    assert calib.sar(lambda c, h: True) == (63, 1)
    assert calib.sar(lambda c, h: False) == (0, 0)


#---- networks
def test_nominal_networks_are_binary():
    assert calib.ladder_weights() * 256 == pytest.approx(2.0 ** np.arange(8), rel=1e-12)
    assert calib.m2m_weights() == pytest.approx(np.ones(6), rel=1e-12)


def test_leg_of_one_unit_moves_its_weight_by_tens_of_lsb():
    e = np.zeros(25)
    e[13] = -1.0                                   # bit 6's second unit gone: a leg of one unit
    g = calib.ladder_weights(e)
    assert (g[6] - 0.25) * 256 > 10


def test_jacobian_predicts_a_small_error():
    jac = calib.jacobian(calib.ladder_weights, 25)
    e = np.zeros(25)
    e[14] = 1e-3                                   # bit 7's first unit 0.1% high
    assert calib.ladder_weights(e) - calib.ladder_weights() == pytest.approx(jac @ e, rel=1e-3, abs=1e-12)
    assert jac[7, 14] < 0                          # a longer leg on VREF gives less


#---- unit sigma from draws
@pytest.mark.parametrize("weights, units", [(calib.ladder_weights, 25), (calib.m2m_weights, 19)])
def test_unit_sigma_recovers_the_sigma_drawn(weights, units):
    rng = np.random.default_rng(7)
    true = 2e-3
    jac = calib.jacobian(weights, units)
    dev = np.array([weights(rng.normal(0, true, units)) for _ in range(40)])
    sigma, low, high, dof = calib.unit_sigma(dev, jac)
    assert low < true < high
    assert sigma == pytest.approx(true, rel=0.2)
    assert dof == (8 if units == 25 else 5) * 39


#---- the model's equations
def ideal_card(**kw):
    p = {f"g{k}": 2.0**k / 256 for k in range(8)}
    p.update({f"w{k}": 1.0 for k in range(6)})
    p.update(v_lad0=0.0, y_ref=0.0, a0=1e9, vos_p=0.0, vos_n=0.0, di_fold=0.0, gm_p=1e-4,
             gm_n=1e-4, v_sw=1.7, v_ho=0.1, r_out=1e-3, k_dd=0.0, vdd0=3.3, i_u=24e-9, w_h=1.0)
    p.update(kw)
    return p


def test_ideal_model_is_an_ideal_dac():
    out = calib.model_out(ideal_card(), CODES, 31, 1)
    assert np.max(np.abs(out - CODES * LSB)) < 1e-6


def test_model_calibration_cancels_the_p_pair_offset():
    p = ideal_card(vos_p=3e-3)
    s = 2 * p["i_u"] / p["gm_p"]
    before = calib.static_errors(calib.model_out(p, CODES, 31, 1), VREF)
    c, h = calib.model_cal(p)
    after = calib.model_out(p, 128, c, h) - 128 * LSB
    assert before["offset_lsb"] > 0.3
    assert 0 <= after < s / 2
