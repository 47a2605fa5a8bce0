#==================================================================================================
# test_table.py  reading bench tables
#==================================================================================================
import pytest

from euptrim_meas.table import MeasureError, emit, read_wrdata


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" 0.0 1.0 0.0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    t, w = read_wrdata(p, ["a", "b"])
    assert list(t) == [0.0, 1e-6]
    assert list(w["b"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", [
    " 0.0 1.0 0.0\n",                 # wrong width
    " 0.0 1.0 0.5 2.0\n",             # scales differ
    " 0.0 x 0.0 2.0\n",               # garbled
    "",
])
def test_bad_wrdata_fails(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(p, ["a", "b"])


def test_emit_refuses_nan(capsys):
    emit("x_mv", 1.25)
    assert capsys.readouterr().out == "x_mv = 1.25\n"
    with pytest.raises(MeasureError):
        emit("x_mv", float("nan"))
