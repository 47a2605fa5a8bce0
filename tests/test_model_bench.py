#==================================================================================================
# test_model_bench.py  model bench's log reading and comparison
#==================================================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)

NETLIST = """
.subckt eu_core inp inn out vdd vss
xop inp inn out vdd vss eu_opamp
.ends eu_core
.subckt eu_opamp inp inn out vdd vss
xpa1 tr inp t t sg13_hv_pmos w=10u l=4u
xpa2 tr inp t t sg13_hv_pmos w=10u l=4u
xpb1 tl inn t t sg13_hv_pmos w=10u l=4u
xpb2 tl inn t t sg13_hv_pmos w=10u l=4u
xna1 pr inp n vss sg13_hv_nmos w=11u l=7u
xna2 pr inp n vss sg13_hv_nmos w=11u l=7u
xnb1 pl inn n vss sg13_hv_nmos w=11u l=7u
xnb2 pl inn n vss sg13_hv_nmos w=11u l=7u
.ends eu_opamp
"""


#---- log records
def test_records_reads_points_and_word():
    log = "word 1 0 1 1 0 1 1\npoint 17\nv(out) = 0.15\nv(vref) = 2.4\ntoggle 3\nv(out) = 1.2\ndone\n"
    rec = mb.records(log)
    assert rec["word"] == [1, 0, 1, 1, 0, 1, 1]
    assert rec[("point", 17)] == {"v(out)": 0.15, "v(vref)": 2.4}
    assert rec[("toggle", 3)]["v(out)"] == 1.2


def test_garbled_value_fails():
    with pytest.raises(mb.BenchError):
        mb.records("point 17\nv(out) = nan-ish\n")


#---- input pair fingers
def test_pairs_found_on_each_side(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ctl = mb.pairs_ctl(path)
    assert ctl.count("@n.xdut.xblocks.xcore.xop.xpa") == 4        # gm and ids of two fingers
    assert "let gnb = " in ctl and "xnb2" in ctl


def test_a_missing_finger_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("xnb2 pl inn n vss sg13_hv_nmos w=11u l=7u\n", ""))
    with pytest.raises(mb.BenchError):
        mb.pairs_ctl(path)


def test_no_core_fails():
    with pytest.raises(mb.BenchError):
        mb.fingers(mb.subckts(".subckt other a b\n.ends other\n"))


#---- model against transistors
@pytest.mark.parametrize("order", [(0, 17), (17, 0)])
def test_worst_error_is_the_largest_magnitude_in_either_order(order):
    lsb = mb.LSB
    volts = {0: 0.0 + 0.1 * lsb, 17: 17 * lsb - 0.3 * lsb}
    trans = {c: c * lsb for c in order}
    errs = mb.errors(trans, volts)
    assert errs[17] == pytest.approx(-0.3)
    assert mb.worst(errs) == pytest.approx(0.3)


def test_no_codes_fail():
    with pytest.raises(mb.BenchError):
        mb.errors({}, {})
