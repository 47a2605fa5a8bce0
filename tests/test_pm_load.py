#==================================================================================================
# test_pm_load.py  phase margin against load: log reading and the largest load
#==================================================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pm_load", ROOT / "scripts" / "pm_load.py")
pl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pl)

LOG = """irest_ua = 103.0
code 2: pm 76.5 deg, ugf 1.69E+06 Hz, a0 39.1 dB
code 4: pm 52.25 deg, ugf 2.24E+06 Hz, a0 60.0 dB
code 184: pm 58.0 deg, ugf 5.7E+06 Hz, a0 100.0 dB
pm_deg = 52.25
ugf_hz = 4.0E+06
"""


def run_folder(tmp_path, name, temp, cl, log=LOG):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run\n.temp {temp}\n.param cl=10p\n.param cl={cl}\n")
    (folder / "run.log").write_text(log)
    return folder


def point(corner, temp, cl, pm):
    return {"corner": corner, "temp": temp, "cl_pf": cl, "pm_deg": pm, "code": 4}


def full_grid(pm_of):
    points = []
    for corner, temp in pl.CASES:
        t = pl.CORNER_TEMPS[corner] if temp is None else temp
        points += [point(corner, t, cl, pm_of(corner, temp, cl)) for cl in pl.LOADS_PF]
    return pl.table(points)


#---- reading
def test_code_margins_and_worst():
    margins = pl.code_margins(LOG)
    assert margins[184] == (58.0, 5.7e6)
    assert pl.worst(margins) == (4, 52.25)


@pytest.mark.parametrize("order", [(40.0, 60.0), (60.0, 40.0)])
def test_worst_either_order(order):
    margins = {4: (order[0], 1e6), 184: (order[1], 1e6)}
    assert pl.worst(margins)[1] == 40.0
    assert pl.worst(margins)[0] == (4 if order[0] < order[1] else 184)


def test_garbled_code_line_fails():
    with pytest.raises(pl.PmLoadError, match="unreadable"):
        pl.code_margins("code 4: pm nan-ish deg\n")


def test_no_code_fails():
    with pytest.raises(pl.PmLoadError, match="no code"):
        pl.code_margins("pm_deg = 50\n")


def test_farads():
    assert pl.farads("50p") == pytest.approx(50e-12)
    assert pl.farads("1e-10") == pytest.approx(100e-12)
    assert pl.farads("0.1n") == pytest.approx(100e-12)
    with pytest.raises(pl.PmLoadError):
        pl.farads("fifty")


def test_read_run_takes_last_load(tmp_path):
    p = pl.read_run(run_folder(tmp_path, "slow_temp_105.0_cl_50p", 105.0, "50p"))
    assert (p["corner"], p["temp"], p["cl_pf"], p["pm_deg"], p["code"]) == ("slow", 105.0, 50.0, 52.25, 4)
    assert p["irest_ua"] == 103.0


def test_read_run_without_figure_fails(tmp_path):
    with pytest.raises(pl.PmLoadError, match="irest_ua"):
        pl.read_run(run_folder(tmp_path, "tt_cl_20p", 27.0, "20p", LOG.replace("irest_ua", "other")))


def test_read_run_disagreeing_worst_fails(tmp_path):
    with pytest.raises(pl.PmLoadError, match="differs"):
        pl.read_run(run_folder(tmp_path, "tt_cl_20p", 27.0, "20p", LOG.replace("pm_deg = 52.25", "pm_deg = 60")))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(pl.PmLoadError, match="no known corner"):
        pl.read_run(run_folder(tmp_path, "typical_cl_20p", 27.0, "20p"))


#---- the table and the largest load
def test_slow_hot_is_its_own_case():
    grid = full_grid(lambda corner, temp, cl: 70.0 if temp is None else 60.0)
    assert grid[("slow", 105.0)][50]["pm_deg"] == 60.0
    assert grid[("slow", None)][50]["pm_deg"] == 70.0


def test_missing_load_fails():
    points = [point("tt", 27.0, cl, 60.0) for cl in (10, 20, 50)]
    with pytest.raises(pl.PmLoadError, match="100 pF"):
        pl.table(points)


def test_largest_load_known_answer():
    # margin falls by 0.2 deg a pF: 58 at 10, 56 at 20, 50 at 50, 40 at 100; fast 2 deg lower
    grid = full_grid(lambda corner, temp, cl: 60.0 - 0.2 * cl - (2.0 if corner == "fast" else 0.0))
    assert pl.largest_load(grid) == 50
    assert pl.largest_load(grid, limit=49.0) == 20


def test_largest_load_none():
    grid = full_grid(lambda corner, temp, cl: 40.0)
    assert pl.largest_load(grid) is None


def test_largest_load_stops_at_first_miss():
    grid = full_grid(lambda corner, temp, cl: 40.0 if cl == 20 else 60.0)
    assert pl.largest_load(grid) == 10
