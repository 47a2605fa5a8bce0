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


@pytest.mark.parametrize("which", ["inl", "trim", "dacmain", "settle", "pd"])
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


def write_pd(path, wake_tau=1e-6, offset_tau=3e-6, ipd=0.2e-6, pd_fall=(26e-6, 77e-6)):
    """pd.txt as the pd bench writes it: OUT and the offset recover exponentially after PD falls."""
    lsb = 2.4 / 256
    t = np.arange(0, 107e-6 + 1e-9, 10e-9)
    code = np.where(t < 56e-6, 255, 4)
    pd = np.zeros_like(t)
    out = code * lsb + 0.1e-3
    offset = np.full_like(t, 0.1e-3)
    for cycle, fall in zip(post.PD_CYCLES, pd_fall):
        on = (t > cycle["rise"]) & (t < fall)
        pd[on] = 1.2
        after = t >= fall
        seg = t[after] - fall
        target = cycle["code"] * lsb + 0.1e-3
        sel = after & (t <= cycle["end"])
        out[on] = 0.0
        out[sel] = target * (1 - np.exp(-seg[: sel.sum()] / wake_tau))
        offset[sel] = 0.1e-3 + 2e-3 * np.exp(-seg[: sel.sum()] / offset_tau)
    vlad = out - offset
    idd = np.where(pd > 0.6, 0.0, 380e-6)
    iin = np.where(pd > 0.6, ipd, 10e-6)
    cols = [out, vlad, np.full(t.size, 2.4), np.full(t.size, 1.2), pd, idd,
            np.zeros(t.size), iin]
    write_wrdata(path, t, *cols)


def test_pd_known_recovery(monkeypatch, tmp_path, capsys):
    write_pd(tmp_path / "pd.txt")
    rc, f = run(monkeypatch, tmp_path, "pd", capsys)
    assert rc == 0
    assert f["ipd_ua"] == pytest.approx(0.2, abs=1e-6)
    # OUT within 0.5 LSB: 255 LSB * exp(-t / tau) = 0.5 LSB at t = tau ln(510)
    assert f["wake_255_us"] == pytest.approx(np.log(510), rel=2e-3)
    assert f["wake_4_us"] == pytest.approx(np.log(8), rel=5e-3)
    # the offset within 0.1 mV of its value before PD: 2 mV exp(-t / tau) = 0.1 mV
    assert f["wake_offset_us"] == pytest.approx(3 * np.log(20), rel=2e-3)
    assert f["overshoot_lsb"] == pytest.approx(0, abs=1e-9)
    assert f["idd_change_pct"] == pytest.approx(0, abs=1e-6)


def test_pd_late_edge_fails(monkeypatch, tmp_path, capsys):
    write_pd(tmp_path / "pd.txt", pd_fall=(27e-6, 77e-6))
    rc, f = run(monkeypatch, tmp_path, "pd", capsys)
    assert rc == 1 and f == {}
