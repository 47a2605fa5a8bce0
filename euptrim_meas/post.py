#==================================================================================================
# post.py  figures from the benches' tables
#==================================================================================================
# The bench timing that dacmain and settle need is fixed here and in their decks alike (DACMAIN_* and
# SETTLE_*), each stated once.
import os
import sys
from pathlib import Path

import numpy as np

from .linearity import linearity
from .table import MeasureError, emit, read_wrdata
from .trimsteps import trim_figures
from . import waves

# dacmain's timeline (benches/dacmain.sp): codes after DONE, each held CODE_HOLD from CODE_START
DACMAIN_CODES = (4, 64, 128, 192, 255)
DACMAIN_CODE_START = 460e-6
DACMAIN_CODE_HOLD = 30e-6
DACMAIN_IDD_WINDOW = 20e-6        # mean supply current over the last 20 us of code 128's window
# inl's staircase (benches/common/inl_staircase.inc): code c held INL_HOLD from (c - INL_FIRST) INL_HOLD
INL_FIRST = 4
INL_HOLD = 1e-6
# settle's timeline (benches/settle.sp): code 4, up to 255 at SETTLE_UP, down to 4 at SETTLE_DOWN
SETTLE_UP = 10e-6
SETTLE_DOWN = 30e-6
SETTLE_END = 50e-6
# pd's timeline (benches/pd.sp): each cycle's code from CODE_AT, PD high from PD_RISE to PD_FALL,
# held until END; ipd is the mean over IPD_WINDOW from PD_IPD_DELAY after PD rises
PD_CYCLES = ({"code": 255, "code_at": 1e-6, "rise": 10e-6, "fall": 26e-6, "end": 56e-6},
             {"code": 4, "code_at": 56e-6, "rise": 61e-6, "fall": 77e-6, "end": 107e-6})
PD_IPD_DELAY = 10e-6
PD_IPD_WINDOW = 5e-6
PD_IDD_WINDOW = 2e-6              # idd before PD and at the end of each cycle


def _dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(d)


def read_staircase(path):
    """OUT at the end of each code's hold in inl's staircase table: (codes, volts, mean VREF)."""
    pins = [f"d{k}" for k in range(8)]
    t, w = read_wrdata(path, pins + ["vout", "vref", "dvdd"])
    code = np.arange(INL_FIRST, 256)
    t_read = (code - INL_FIRST + 1) * INL_HOLD - 0.02 * INL_HOLD    # the end of each code's hold
    if t[-1] < t_read[-1]:
        raise MeasureError(f"{path} ends at {t[-1]:.3g} s, before the last code was read")
    level = 0.5 * float(np.median(w["dvdd"]))
    seen = sum((np.array([waves.value_at(t, w[p], x) for x in t_read]) > level).astype(int) << k
               for k, p in enumerate(pins))
    if not np.array_equal(seen, code):
        raise MeasureError(f"{path}: the D pins do not step through codes {INL_FIRST}..255")
    vout = np.array([waves.value_at(t, w["vout"], x) for x in t_read])
    return code, vout, float(np.mean(w["vref"]))


def post_inl(d):
    code, vout, vref = read_staircase(d / "inl_codes.txt")
    lin = linearity(code, vout, vref)
    emit("inl_lsb", lin["inl_lsb"])
    emit("dnl_lsb", lin["dnl_lsb"])
    emit("offset_err_lsb", lin["offset_lsb"])
    emit("gain_err_lsb", lin["gain_err_lsb"])
    emit("fs_err_lsb", lin["fs_err_lsb"])


def post_trim(d):
    # index 0..63: c = index, h = 0; 64: c = 63, h = 1; 65: c = 31, h = 1 (benches/common/trim_sweep.inc)
    index, w = read_wrdata(d / "trim_codes.txt", ["vout"])
    if index.size != 66 or not np.allclose(index, np.arange(66), rtol=0, atol=1e-6):
        raise MeasureError("trim_codes.txt does not hold the indices 0..65 in order")
    vout = w["vout"]
    h0, c63, c31 = vout[:64], vout[64:65], vout[65:66]
    f = trim_figures(h0, c63[0], c31[0])
    emit("span_neg_mv", 1e3 * f["span_neg"])
    emit("span_pos_mv", 1e3 * f["span_pos"])
    emit("step_max_mv", 1e3 * f["step_max"])
    emit("half_mv", 1e3 * f["half"])
    emit("monotonic", f["backward"])


def post_dacmain(d):
    names = ["clk", "rst_n", "done", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5",
             "trim6", "out", "vlad", "vref", "dvdd", "idd"]
    t, w = read_wrdata(d / "dacmain.txt", names)
    level = 0.5 * float(np.median(w["dvdd"]))
    emit("done_cycles", waves.done_cycles(t, w["clk"], w["rst_n"], w["done"], level))
    t_done = waves.first_crossing(t, w["done"], level)
    bits = [w[f"trim{k}"] for k in range(7)]
    if t_done is None:
        raise MeasureError("DONE never rose: no calibrated figure can be taken")
    # the word is read from 1 us after DONE, past the output buffers' edges
    emit("trim_moves", waves.word_changes(t, bits, level, t_done + 1e-6))
    word = int(waves.word(bits, level)[-1])
    emit("trim_word", word)
    errs = []
    for k, code in enumerate(DACMAIN_CODES):
        t_end = DACMAIN_CODE_START + (k + 1) * DACMAIN_CODE_HOLD - 0.5e-6
        vref = waves.value_at(t, w["vref"], t_end)
        vout = waves.value_at(t, w["out"], t_end)
        errs.append(abs(vout - code * vref / 256) / (vref / 256))
        if code == 128:
            vlad = waves.value_at(t, w["vlad"], t_end)
            emit("offset_cal_mv", 1e3 * abs(vout - vlad))
            emit("idd_ua", 1e6 * waves.mean_over(t, w["idd"], t_end - DACMAIN_IDD_WINDOW, t_end))
    emit("code_err_lsb", max(errs))


def post_settle(d):
    t, w = read_wrdata(d / "settle.txt", ["out", "vref"])
    lsb = float(np.median(w["vref"])) / 256
    up = waves.settle_time(t, w["out"], SETTLE_UP, SETTLE_DOWN, 0.5 * lsb)
    down = waves.settle_time(t, w["out"], SETTLE_DOWN, SETTLE_END, 0.5 * lsb)
    emit("settle_up_us", 1e6 * up)
    emit("settle_down_us", 1e6 * down)
    emit("settle_us", 1e6 * max(up, down))


def post_pd(d):
    names = ["out", "vlad", "vref", "dvdd", "pd", "idd", "ivref", "iibias"]
    t, w = read_wrdata(d / "pd.txt", names)
    lsb = float(np.median(w["vref"])) / 256
    level = 0.5 * float(np.median(w["dvdd"]))
    offset = w["out"] - w["vlad"]
    supply = w["idd"] + w["ivref"] + w["iibias"]
    figures = {"ipd_ua": [], "wake_us": [], "wake_offset_us": [], "overshoot_lsb": [],
               "idd_change_pct": []}
    for cycle in PD_CYCLES:
        rise = waves.first_crossing(t, w["pd"], level, after=cycle["rise"] - 1e-6)
        fall = waves.first_crossing(t, w["pd"], level, rising=False, after=cycle["rise"])
        if rise is None or fall is None or abs(rise - cycle["rise"]) > 1e-7 \
                or abs(fall - cycle["fall"]) > 1e-7:
            raise MeasureError(f"PD does not rise at {cycle['rise']} s and fall at {cycle['fall']} s")
        start = rise + PD_IPD_DELAY
        ipd = waves.mean_over(t, supply, start, start + PD_IPD_WINDOW)
        before = cycle["rise"] - 0.05e-6
        idd_before = waves.mean_over(t, w["idd"], before - PD_IDD_WINDOW, before)
        idd_after = waves.mean_over(t, w["idd"], cycle["end"] - PD_IDD_WINDOW, cycle["end"])
        offset_before = waves.mean_over(t, offset, before - PD_IDD_WINDOW, before)
        final = waves.value_at(t, w["out"], cycle["end"])
        sel = (t >= fall) & (t <= cycle["end"])
        figures["ipd_ua"].append(1e6 * ipd)
        figures["wake_us"].append(1e6 * waves.settle_time(t, w["out"], fall, cycle["end"], 0.5 * lsb))
        figures["wake_offset_us"].append(1e6 * waves.settle_time(t, offset, fall, cycle["end"], 1e-4,
                                                                 final=offset_before))
        figures["overshoot_lsb"].append(max(0.0, float(np.max(w["out"][sel]) - final) / lsb))
        figures["idd_change_pct"].append(100 * abs(idd_after - idd_before) / idd_before)
        code = cycle["code"]
        emit(f"ipd_{code}_ua", figures["ipd_ua"][-1])
        emit(f"wake_{code}_us", figures["wake_us"][-1])
        emit(f"wake_offset_{code}_us", figures["wake_offset_us"][-1])
        emit(f"overshoot_{code}_lsb", figures["overshoot_lsb"][-1])
        emit(f"idd_before_{code}_ua", 1e6 * idd_before)
        emit(f"idd_change_{code}_pct", figures["idd_change_pct"][-1])
        emit(f"offset_before_{code}_mv", 1e3 * offset_before)
    emit("ipd_ua", figures["ipd_ua"][0])
    for name in ("wake_us", "wake_offset_us", "overshoot_lsb", "idd_change_pct"):
        emit(name, max(figures[name]))


POSTS = {"inl": post_inl, "trim": post_trim, "dacmain": post_dacmain, "settle": post_settle,
         "pd": post_pd}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m euptrim_meas.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](_dir())
    except MeasureError as exc:
        print(f"measurement failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
