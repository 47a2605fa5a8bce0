#==================================================================================================
# test_post.py  benches' post-processing end to end
#==================================================================================================
import numpy as np
import pytest

from euptrim_meas import post


def write_wrdata(path, scale, *cols):
    rows = [" ".join(f"{x:.9e} {c[i]:.9e}" for c in cols for x in [scale[i]]) for i in range(len(scale))]
    path.write_text("\n".join(rows) + "\n")


def run(monkeypatch, tmp_path, which, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rc = post.main(["post", which])
    out = capsys.readouterr().out
    figs = {}
    for line in out.splitlines():
        name, value = line.split("=")
        figs[name.strip()] = float(value)
    return rc, figs


def write_staircase(path, vout_of_code, last=255):
    """inl_codes.txt as the inl bench writes it: each code held 1 us, three samples a hold."""
    code = np.repeat(np.arange(4, last + 1), 3)
    t = (code - 4 + np.tile([0.005, 0.5, 0.99], last - 3)) * post.INL_HOLD
    pins = [1.2 * ((code >> k) & 1) for k in range(8)]
    cols = pins + [vout_of_code(code), np.full(t.size, 2.4), np.full(t.size, 1.2)]
    write_wrdata(path, t, *cols)


def test_inl_known_bow(monkeypatch, tmp_path, capsys):
    lsb = 2.4 / 256

    def vout(code):
        # a parabolic bow of 0.4 LSB at mid-range on an ideal ramp, plus an offset of 2 LSB
        x = (code - 4) / 251
        return code * lsb + 2 * lsb + 1.6 * lsb * x * (1 - x)

    write_staircase(tmp_path / "inl_codes.txt", vout)
    rc, f = run(monkeypatch, tmp_path, "inl", capsys)
    assert rc == 0
    assert f["inl_lsb"] == pytest.approx(0.4, abs=0.002)
    assert f["offset_err_lsb"] == pytest.approx(2.0, abs=0.01)


def test_trim_backward_step(monkeypatch, tmp_path, capsys):
    s = 0.5e-3
    c = np.arange(64)
    vout = np.concatenate([1.2 - (c - 31.5) * s, [1.2 - 32 * s, 1.2]])
    vout[40:64] += 1.5 * s                                     # c = 39 to 40 raises OUT by s/2
    write_wrdata(tmp_path / "trim_codes.txt", np.arange(66.0), vout)
    rc, f = run(monkeypatch, tmp_path, "trim", capsys)
    assert rc == 0
    assert f["monotonic"] == 1


def test_trim_known_step(monkeypatch, tmp_path, capsys):
    s = 0.5e-3
    c = np.arange(64)
    vout = np.concatenate([1.2 - (c - 31.5) * s, [1.2 - 32 * s, 1.2]])
    write_wrdata(tmp_path / "trim_codes.txt", np.arange(66.0), vout)
    rc, f = run(monkeypatch, tmp_path, "trim", capsys)
    assert rc == 0
    assert f["span_neg_mv"] == pytest.approx(15.75, abs=1e-6)
    assert f["span_pos_mv"] == pytest.approx(16.0, abs=1e-6)
    assert f["step_max_mv"] == pytest.approx(0.5, abs=1e-6)
    assert f["half_mv"] == pytest.approx(0.25, abs=1e-6)
    assert f["monotonic"] == 0


@pytest.mark.parametrize("which", ["inl", "trim", "dacmain", "settle"])
def test_missing_table_fails(monkeypatch, tmp_path, capsys, which):
    rc, f = run(monkeypatch, tmp_path, which, capsys)
    assert rc == 1 and f == {}


def test_inl_short_table_fails(monkeypatch, tmp_path, capsys):
    write_staircase(tmp_path / "inl_codes.txt", lambda c: c * 0.0094, last=200)
    rc, f = run(monkeypatch, tmp_path, "inl", capsys)
    assert rc == 1 and f == {}


def test_inl_wrong_code_fails(monkeypatch, tmp_path, capsys):
    write_staircase(tmp_path / "inl_codes.txt", lambda c: c * 0.0094)
    text = (tmp_path / "inl_codes.txt").read_text().splitlines()
    fields = text[302].split()
    fields[1] = "0.0" if float(fields[1]) > 0.6 else "1.2"     # bit 0 flipped at the end of one hold
    text[302] = " ".join(fields)
    (tmp_path / "inl_codes.txt").write_text("\n".join(text) + "\n")
    rc, f = run(monkeypatch, tmp_path, "inl", capsys)
    assert rc == 1 and f == {}


def test_trim_garbled_table_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "trim_codes.txt").write_text("0 1.2\n1 x\n")
    rc, f = run(monkeypatch, tmp_path, "trim", capsys)
    assert rc == 1 and f == {}


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "inl"]) == 1
