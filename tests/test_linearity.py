#==================================================================================================
# test_linearity.py  linearity against synthetic transfer curves
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas.linearity import linearity
from euptrim_meas.table import MeasureError

VREF = 2.4
LSB = VREF / 256
CODES = np.arange(4, 256)


def ramp(bow=0.0, offset=0.0, gain=1.0):
    """Ideal ramp with a parabolic bow of `bow` LSB at mid-range (zero at both ends)."""
    x = (CODES - 4) / 251.0
    return offset + gain * CODES * LSB + bow * LSB * 4 * x * (1 - x)


def test_ideal_ramp_has_no_error():
    r = linearity(CODES, ramp(), VREF)
    assert r["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["gain_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["fs_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_known_bow_gives_its_inl_and_sign():
    r = linearity(CODES, ramp(bow=0.8), VREF)
    assert r["inl_lsb"] == pytest.approx(0.8, rel=1e-3)      # not 0.4, not 1.6
    assert r["inl"][len(CODES) // 2] > 0                      # a bow upward is positive INL
    r = linearity(CODES, ramp(bow=-0.8), VREF)
    assert r["inl"][len(CODES) // 2] < 0


def test_one_wide_step_gives_its_dnl():
    v = ramp()
    v[128 - 4:] += 0.3 * LSB                                  # code 127 -> 128 is 1.3 LSB wide
    r = linearity(CODES, v, VREF)
    assert r["dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    a = 1 + 0.3 / 251                                         # the endpoint LSB, in ideal LSB
    assert r["dnl"][128 - 4 - 1] == pytest.approx(1.3 / a - 1, abs=1e-9)


def test_worst_is_found_in_either_order():
    for first, second in ((0.2, -0.5), (-0.5, 0.2), (0.5, -0.2)):
        v = ramp()
        v[50] += first * LSB
        v[150] += second * LSB
        r = linearity(CODES, v, VREF)
        assert r["inl_lsb"] == pytest.approx(max(abs(first), abs(second)), rel=1e-6)


def test_offset_gain_full_scale():
    r = linearity(CODES, ramp(offset=2 * LSB, gain=1.01), VREF)
    assert r["offset_lsb"] == pytest.approx(2.0, rel=1e-9)
    assert r["gain_err_lsb"] == pytest.approx(0.01 * 255, rel=1e-9)
    assert r["fs_err_lsb"] == pytest.approx(2.0 + 0.01 * 255, rel=1e-9)
    r = linearity(CODES, ramp(offset=-2 * LSB), VREF)
    assert r["offset_lsb"] == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("codes,volts", [
    (CODES, ramp()[:-1]),                       # one voltage missing
    (CODES[::-1], ramp()),                      # codes falling
    (CODES, np.where(CODES == 100, np.nan, ramp())),
    (CODES, ramp()[::-1]),                      # curve falls
    (CODES[:2], ramp()[:2]),
])
def test_bad_input_fails(codes, volts):
    with pytest.raises(MeasureError):
        linearity(codes, volts, VREF)
