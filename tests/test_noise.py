#==================================================================================================
# test_noise.py  noise density readings and integrated noise
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas.noise import density_at, integrated
from euptrim_meas.table import MeasureError

F = np.logspace(1, 6, 101)                     # 10 Hz to 1 MHz, 20 points a decade


def test_white_noise_integrates_to_its_bandwidth():
    assert integrated(F, np.full(F.size, 50e-9)) == pytest.approx(50e-9 * np.sqrt(1e6 - 10), rel=1e-6)


def test_flicker_noise_integrates_to_its_log_ratio():
    k = 1e-12                                   # density^2 = k / f
    exact = np.sqrt(k * np.log(1e6 / 10))
    assert integrated(F, np.sqrt(k / F)) == pytest.approx(exact, rel=0.01)


def test_density_between_points_on_a_power_law():
    d = 200e-9 * (F / 1e3) ** -0.5
    for at in (1e3, 3.3e3, 100e3):
        assert density_at(F, d, at) == pytest.approx(200e-9 * (at / 1e3) ** -0.5, rel=1e-9)


def test_bad_sweeps_fail():
    d = np.full(F.size, 1e-8)
    with pytest.raises(MeasureError):
        density_at(F[::-1], d, 1e3)             # frequencies falling
    with pytest.raises(MeasureError):
        density_at(F[:40], d[:40], 100e3)       # outside the sweep
    with pytest.raises(MeasureError):
        integrated(F, np.where(F > 1e4, np.nan, d))
    with pytest.raises(MeasureError):
        integrated(F[:1], d[:1])
    with pytest.raises(MeasureError):
        integrated(F, -d)
