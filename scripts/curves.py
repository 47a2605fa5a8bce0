#==================================================================================================
# curves.py  datasheet curves and characteristics table
#==================================================================================================
import argparse
import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                             # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from euptrim_meas import waves                                              # noqa: E402
from euptrim_meas.linearity import linearity                                # noqa: E402
from euptrim_meas.noise import check_sweep, density_at, integrated          # noqa: E402
from euptrim_meas.post import (PD_CYCLES, SETTLE_DOWN, SETTLE_END, SETTLE_UP,  # noqa: E402
                               read_staircase)
from euptrim_meas.stats import spread                                       # noqa: E402
from euptrim_meas.table import MeasureError, read_wrdata                    # noqa: E402
from euptrim_meas.trimsteps import trim_figures                             # noqa: E402

CONFIG      = "signoff/euptrim.toml"
CORE_CONFIG = "signoff/eu_core.toml"
CURVES      = "benches/curves/curves.toml"
DATASHEET   = ROOT / "doc" / "datasheet.md"
README      = ROOT / "README.md"
BEGIN, END  = "<!-- characteristics:begin -->", "<!-- characteristics:end -->"
RESULTS     = ("<!-- results:begin -->", "<!-- results:end -->")
RUNS_BEGIN, RUNS_END = "<!-- runs:begin -->", "<!-- runs:end -->"
MORE_HEAD   = "Figures that no row holds, from the tt runs of section 7 (source E), are listed below."
SOURCES_OF_RUNS = ("ip", "benches", "layout", "euptrim_meas", "signoff", "rtl")

DRAWS           = 200        # trimdc's recorded draws at tt
CI_DRAWS        = 20         # the sign-off's draws of the trimdc rows
INL_DRAWS       = 5
TRIM_TEMPS      = (-40, 27, 105)
LOOP_CODES      = (16, 128, 192, 240)
OFFSET_LIMIT_MV = 1.5
STEP_LIMIT_MV   = 0.6
PSRR_LIMIT_DB   = 30.0
PSRR_TONE_HZ    = 100e3
NOISE_BAND_HZ   = (10.0, 1e6)
NOISE_POINTS_HZ = (1e3, 100e3)
DPI             = 90
MAX_PNG_BYTES   = 80_000

#---- runs, each one signoff sim into its own folder
RUNS = {
    "typ":    [CONFIG, "inl", "trim", "settle", "psrr", "loop", "ring", "--corner", "tt"],
    "core":   [CORE_CONFIG, "coreloop", "rules", "--corner", "tt"],
    "curves": [CURVES, "loop_curve", "psrr_curve", "--corner", "tt"],
    "trimdc": [CONFIG, "trimdc", "--corner", "tt", "--samples", str(DRAWS)],
    "noise":  [CONFIG, "noise", "--corner", "tt"],
    "pd":     [CONFIG, "pd", "--corner", "tt"],
}


JOBS = 2                     # cores a run, set by --jobs


def command(name, out):
    return ["signoff", "sim", *RUNS[name], "-j", str(JOBS), "--out", str(out / name)]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()


def simulate(name, out):
    cmd = command(name, out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)
    print(f"curves: {' '.join(cmd)}", flush=True)
    log = out / f"{name}.log"
    tree = {"commit": git("rev-parse", "--short", "HEAD") or "unknown", "jobs": JOBS,
            "changed": git("status", "--porcelain", "--", *SOURCES_OF_RUNS).splitlines(),
            "start": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    begin = time.monotonic()
    with open(log, "w") as f:
        status = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    tree["minutes"] = round((time.monotonic() - begin) / 60, 1)
    (out / f"{name}.json").write_text(json.dumps(tree, indent=1))
    lines = log.read_text().splitlines()
    # a missed row exits 1 too: the run is whole when signoff got to its closing line
    if status != 0 and not (status == 1 and lines and lines[-1].startswith("Not a sign-off")):
        sys.exit(f"curves: run {name} failed (exit {status}); see {log}")
    for line in lines:
        if line.startswith("row ") and " missed " in line:
            print(f"curves: {name}: {line}")


def shown(name, jobs=None):
    return "`signoff sim " + " ".join(RUNS[name]) + (f" -j {jobs}" if jobs else "") + "`"


def figures(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^([A-Za-z_0-9]+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def run_dir(out, name, bench, where):
    d = out / name / "spec" / bench / where
    if not d.is_dir():
        raise MeasureError(f"{d}: no such run")
    return d


def printed(d, keys):
    f = {}
    for log in ("run.log", "post.log", "command.log"):
        if (d / log).is_file():
            f.update(figures((d / log).read_text()))
    missing = [k for k in keys if k not in f]
    if missing:
        raise MeasureError(f"{d}: no log of the run holds {', '.join(missing)}")
    return f


#---- plot helpers
def save(fig, path, run):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={
        "Software": "scripts/curves.py (make curves)",
        "Description": f"Generated by scripts/curves.py from {run}; do not edit."})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        sys.exit(f"curves: {path} is {size} bytes, over {MAX_PNG_BYTES}")
    print(f"curves: wrote {path.name} ({size} bytes)")
    return size


def note(ax, text, top=False):
    ax.text(0.99, 0.97 if top else 0.03, text, transform=ax.transAxes, ha="right",
            va="top" if top else "bottom", fontsize=7, color="0.35")


#---- INL and DNL
def inl_draw(d):
    code, vout, vref = read_staircase(d / "inl_codes.txt")
    lin = linearity(code, vout, vref)
    bench = printed(d, ["inl_lsb", "dnl_lsb"])
    for key in ("inl_lsb", "dnl_lsb"):
        if abs(bench[key] - lin[key]) > 1e-3:
            raise MeasureError(f"{d}: {key} {lin[key]:.4g} here, {bench[key]:.4g} in the bench")
    return code, lin


def plot_inl(out, doc):
    fig, (ax_i, ax_d) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for k in range(1, INL_DRAWS + 1):
        code, lin = inl_draw(run_dir(out, "typ", "inl", f"tt_sample_{k}"))
        ax_i.plot(code, lin["inl"], lw=0.7, label=f"draw {k}")
        ax_d.plot(code[1:], lin["dnl"], lw=0.7)
    for ax, name in ((ax_i, "INL (LSB)"), (ax_d, "DNL (LSB)")):
        ax.axhline(0, color="0.6", lw=0.5)
        ax.set_ylabel(name)
        ax.set_ylim(-0.2, 0.2)
        ax.grid(True, lw=0.3)
    ax_i.legend(fontsize=7, ncol=5, loc="upper left")
    ax_d.set_xlabel("code")
    ax_d.set_xlim(0, 256)
    ax_i.set_title(f"Endpoint INL and DNL after calibration, codes 4-255, tt, {INL_DRAWS} draws",
                   fontsize=9)
    note(ax_d, "inl bench, extracted eu_core")
    return save(fig, doc / "curve_inl_dnl.png", shown("typ"))


#---- offset before and after calibration
def offset_draws(out):
    raw, cal = [], []
    for k in range(1, DRAWS + 1):
        f = printed(run_dir(out, "trimdc", "trimdc", f"tt_sample_{k}"),
                    ["offset_raw_signed_mv", "offset_cal_mv"])
        raw.append(f["offset_raw_signed_mv"])
        cal.append(f["offset_cal_mv"])
    return np.array(raw), np.array(cal)


def plot_offset(out, doc):
    raw, cal = offset_draws(out)
    mean, sigma, low, high = spread(raw)
    fig, (ax_h, ax_s) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    span = max(6.0, float(np.ceil(np.max(np.abs(raw)))))
    ax_h.hist(raw, bins=np.arange(-span, span + 0.25, 0.5), color="tab:blue", alpha=0.8)
    ax_h.set_xlabel("offset before calibration (mV)")
    ax_h.set_ylabel("draws")
    ax_h.grid(True, lw=0.3)
    ax_h.set_title(f"{DRAWS} draws: mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)

    ax_s.plot(raw, cal, ".", ms=3)
    ax_s.axhline(OFFSET_LIMIT_MV, color="tab:red", lw=0.6, ls="--")
    ax_s.text(-0.95 * span, 0.97 * OFFSET_LIMIT_MV, "limit 1.5 mV", color="tab:red", fontsize=7,
              va="top")
    ax_s.set_xlabel("offset before calibration (mV)")
    ax_s.set_ylabel("|offset| after calibration (mV)")
    ax_s.set_xlim(-span, span)
    ax_s.set_ylim(0, 1.8)
    ax_s.grid(True, lw=0.3)
    ax_s.set_title(f"after calibration: largest {np.max(cal):.3f} mV", fontsize=9)
    note(ax_s, "trimdc bench, tt, extracted eu_core", top=True)
    save(fig, doc / "curve_offset_draws.png", shown("trimdc"))
    return {"mean": mean, "sigma": sigma, "low": low, "high": high,
            "raw_max": float(np.max(np.abs(raw))), "cal_min": float(np.min(cal)),
            "cal_median": float(np.median(cal)), "cal_max": float(np.max(cal)),
            "over": int(np.sum(cal > OFFSET_LIMIT_MV)),
            "sigma_first_20": float(np.std(raw[:CI_DRAWS], ddof=1))}


#---- settling
def plot_settle(out, doc):
    d = run_dir(out, "typ", "settle", "tt")
    t, w = read_wrdata(d / "settle.txt", ["out", "vref"])
    lsb = float(np.median(w["vref"])) / 256
    edges = (("rising, code 4 to 255", SETTLE_UP, SETTLE_DOWN, "settle_up_us"),
             ("falling, code 255 to 4", SETTLE_DOWN, SETTLE_END, "settle_down_us"))
    bench = printed(d, [e[3] for e in edges])
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), sharex="col")
    for col, (label, t_step, t_end, key) in enumerate(edges):
        ts = waves.settle_time(t, w["out"], t_step, t_end, 0.5 * lsb)
        if abs(1e6 * ts - bench[key]) > 1e-3:
            raise MeasureError(f"{d}: {key} {1e6 * ts:.4g} here, {bench[key]:.4g} in the bench")
        final = float(np.interp(t_end, t, w["out"]))
        sel = (t >= t_step - 0.2e-6) & (t <= t_step + 2.5e-6)
        x = 1e6 * (t[sel] - t_step)
        axes[0, col].plot(x, w["out"][sel], lw=1.0)
        axes[0, col].set_title(label, fontsize=9)
        axes[1, col].plot(x, (w["out"][sel] - final) / lsb, lw=1.0)
        axes[1, col].axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, lw=0)
        axes[1, col].axvline(1e6 * ts, color="tab:red", lw=0.8, ls="--")
        axes[1, col].text(1e6 * ts, 1.5, f" {1e9 * ts:.0f} ns", color="tab:red", fontsize=8)
        axes[1, col].set_ylim(-2, 2)
        axes[1, col].set_xlabel("time from the code's edge (us)")
        for ax in axes[:, col]:
            ax.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("OUT (V)")
    axes[1, 0].set_ylabel("OUT - final (LSB)")
    note(axes[1, 1], "settle bench, tt, extracted eu_core")
    return save(fig, doc / "curve_settle.png", shown("typ"))


#---- wake from power-down
def plot_pd(out, doc):
    d = run_dir(out, "pd", "pd", "tt")
    t, w = read_wrdata(d / "pd.txt", ["out", "vlad", "vref", "dvdd", "pd", "idd", "ivref", "iibias"])
    lsb = float(np.median(w["vref"])) / 256
    keys = [f"{k}_{c['code']}_us" for c in PD_CYCLES for k in ("wake", "wake_offset")]
    bench = printed(d, keys)
    fig, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), sharex="col")
    for col, cycle in enumerate(PD_CYCLES):
        fall = cycle["fall"]
        before = (t > cycle["rise"] - 2.05e-6) & (t < cycle["rise"] - 0.05e-6)
        offset = w["out"] - w["vlad"]
        offset_before = float(np.mean(offset[before]))
        sel = (t >= fall - 1e-6) & (t <= fall + 10e-6)
        x = 1e6 * (t[sel] - fall)
        code = cycle["code"]
        axes[0, col].plot(x, w["out"][sel], lw=1.0)
        axes[0, col].axvline(bench[f"wake_{code}_us"], color="tab:red", lw=0.8, ls="--")
        axes[0, col].set_title(f"code {code}: OUT", fontsize=9)
        axes[1, col].plot(x, 1e3 * (offset[sel] - offset_before), lw=1.0)
        axes[1, col].axhspan(-0.1, 0.1, color="tab:green", alpha=0.15, lw=0)
        axes[1, col].axvline(bench[f"wake_offset_{code}_us"], color="tab:red", lw=0.8, ls="--")
        axes[1, col].set_ylim(-1, 1)
        axes[1, col].set_xlabel("time after PD falls (us)")
        for ax in axes[:, col]:
            ax.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("OUT (V)")
    axes[1, 0].set_ylabel("offset change (mV)")
    note(axes[1, 1], "pd bench, tt, every block extracted")
    return save(fig, doc / "curve_wake.png", shown("pd"))


#---- loop gain
def plot_loop(out, doc):
    d = run_dir(out, "curves", "loop_curve", "tt")
    bench = printed(d, [f"{k}_{c}" for c in LOOP_CODES for k in ("pm_deg", "ugf_hz")])
    fig, (ax_m, ax_p) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for code in LOOP_CODES:
        f, w = read_wrdata(d / f"loop_{code}", ["tdb", "tph"])
        label = (f"code {code}: UGF {bench[f'ugf_hz_{code}'] / 1e6:.2f} MHz, "
                 f"PM {bench[f'pm_deg_{code}']:.1f} deg")
        ax_m.semilogx(f, w["tdb"], lw=1.0, label=label)
        ax_p.semilogx(f, w["tph"], lw=1.0)
    ax_m.axhline(0, color="0.6", lw=0.5)
    ax_m.set_ylabel("|T| (dB)")
    ax_m.set_ylim(-60, 120)
    ax_m.legend(fontsize=7, loc="lower left")
    ax_p.axhline(-180, color="0.6", lw=0.5)
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_ylim(-270, 0)
    ax_p.set_yticks([-270, -225, -180, -135, -90, -45, 0])
    ax_p.set_xlabel("frequency (Hz)")
    ax_p.set_xlim(10, 1e9)
    for ax in (ax_m, ax_p):
        ax.grid(True, which="both", lw=0.3)
    ax_m.set_title("Loop gain of the unity-gain buffer into 10 pF || 10 kOhm, tt", fontsize=9)
    note(ax_p, "loop_curve bench, injection at INN, extracted eu_core", top=True)
    save(fig, doc / "curve_loop.png", shown("curves"))
    return bench


#---- supply rejection
def plot_psrr(out, doc):
    d = run_dir(out, "curves", "psrr_curve", "tt")
    f, w = read_wrdata(d / "psrr_curve.txt", ["psrr"])
    at_tone = float(np.interp(np.log10(PSRR_TONE_HZ), np.log10(f), w["psrr"]))
    bench = printed(d, ["psrr_db"])
    if abs(bench["psrr_db"] - at_tone) > 0.1:
        raise MeasureError(f"{d}: psrr_db {bench['psrr_db']:.2f} dB, the table {at_tone:.2f} dB")
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.semilogx(f, w["psrr"], lw=1.0)
    ax.plot([PSRR_TONE_HZ], [at_tone], "o", color="tab:red", ms=4)
    ax.annotate(f"{at_tone:.1f} dB at 100 kHz", (PSRR_TONE_HZ, at_tone), textcoords="offset points",
                xytext=(6, 6), fontsize=8, color="tab:red")
    ax.axhline(PSRR_LIMIT_DB, color="tab:red", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR, VDD to OUT (dB)")
    ax.set_xlim(f[0], f[-1])
    ax.grid(True, which="both", lw=0.3)
    ax.set_title("Supply rejection at mid-code, balanced trim, tt", fontsize=9)
    note(ax, "psrr_curve bench, extracted eu_core", top=True)
    save(fig, doc / "curve_psrr.png", shown("curves"))
    return bench["psrr_db"]


#---- trim transfer
def plot_trim(out, doc):
    fig, (ax, ax_s) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1]})
    for temp in TRIM_TEMPS:
        d = run_dir(out, "typ", "trim", f"tt_temp_{temp}")
        index, w = read_wrdata(d / "trim_codes.txt", ["vout"])
        if index.size != 66 or not np.allclose(index, np.arange(66), rtol=0, atol=1e-6):
            raise MeasureError(f"{d}/trim_codes.txt does not hold the indices 0..65")
        f = trim_figures(w["vout"][:64], w["vout"][64], w["vout"][65])
        bench = printed(d, ["step_max_mv"])
        if abs(1e3 * f["step_max"] - bench["step_max_mv"]) > 1e-3:
            raise MeasureError(f"{d}: step_max differs from the bench's")
        shift = 1e3 * (w["vout"] - w["vout"][65])
        line, = ax.plot(np.arange(64), shift[:64], ".-", lw=0.8, ms=3, label=f"{temp} C, h = 0")
        ax.plot([63, 31], shift[64:66], "s", mfc="none", color=line.get_color(), ms=5,
                label=f"{temp} C, h = 1")
        ax_s.plot(np.arange(1, 64), -np.diff(shift[:64]), ".-", lw=0.8, ms=3,
                  color=line.get_color())
    ax.axvline(31, color="0.6", lw=0.5)
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_ylabel("OUT - OUT(31, h = 1) (mV)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=3, loc="upper right")
    ax.set_title("Trim transfer at the follower output, code 128, tt", fontsize=9)
    ax_s.axhline(STEP_LIMIT_MV, color="tab:red", lw=0.6, ls="--")
    ax_s.set_ylim(0.3, 0.65)
    ax_s.set_ylabel("step (mV)")
    ax_s.set_xlabel("trim code c = TRIM[5:0], h = 0")
    ax_s.set_xlim(-1, 64)
    ax_s.grid(True, lw=0.3)
    note(ax_s, "trim bench, nominal devices, extracted eu_core")
    return save(fig, doc / "curve_trim.png", shown("typ"))


#---- output noise density
def plot_noise(out, doc):
    d = run_dir(out, "noise", "noise", "tt")
    f, w = read_wrdata(d / "noise_spectrum.txt", ["density"])
    freq, density = check_sweep(f, w["density"], NOISE_BAND_HZ)
    bench = printed(d, ["noise_1k_nv", "noise_100k_nv", "noise_uv", "noise_lsb"])
    at = {}
    for point, key in zip(NOISE_POINTS_HZ, ("noise_1k_nv", "noise_100k_nv")):
        at[point] = 1e9 * density_at(freq, density, point)
        if abs(at[point] - bench[key]) > 1e-3 * bench[key]:
            raise MeasureError(f"{d}: {key} {at[point]:.4g} here, {bench[key]:.4g} in the bench")
    # trapezoids on 20 points a decade come within 1% of ngspice's own integral
    total = integrated(freq, density)
    if abs(1e6 * total - bench["noise_uv"]) > 0.01 * bench["noise_uv"]:
        raise MeasureError(f"{d}: {1e6 * total:.4g} uV rms here, {bench['noise_uv']:.4g} in the bench")

    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.loglog(freq, 1e9 * density, lw=1.0)
    for point in NOISE_POINTS_HZ:
        ax.plot([point], [at[point]], "o", color="tab:red", ms=4)
        ax.annotate(f"{at[point]:.0f} nV/rtHz", (point, at[point]), textcoords="offset points",
                    xytext=(6, 6), fontsize=8, color="tab:red")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.set_xlim(*NOISE_BAND_HZ)
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"Output noise density at code 128, RUN, tt: {bench['noise_uv']:.1f} uV rms "
                 f"({bench['noise_lsb']:.4f} LSB) over 10 Hz to 1 MHz", fontsize=9)
    note(ax, "noise bench (.noise), extracted eu_core", top=True)
    save(fig, doc / "curve_noise.png", shown("noise"))
    return bench


#---- characteristics table
# parameter and conditions of each sign-off row; a row not listed takes its `about`
ROWS = {
    "offset_cal_nominal":   ("offset after calibration", "nominal devices, code 128"),
    "offset_cal_mismatch":  ("offset after calibration", "20 draws a corner"),
    "offset_cal_transient": ("offset after calibration, whole DAC with its controller",
                             "transient from power-up, nominal devices"),
    "offset_ripple":        ("offset after calibration with supply ripple",
                             "50 mV p-p, 1 MHz square on VDD from reset to DONE"),
    "offset_raw_nominal":   ("untrimmed offset", "mean of c = 31 with h = 1 and h = 0 in RUN, "
                             "which cancels the quarter step, nominal devices"),
    "offset_raw_mismatch":  ("untrimmed offset", "the same, 20 draws a corner"),
    "offset_raw_sigma":     ("sigma of the signed untrimmed offset", "the same, 20 draws a corner"),
    "inl":                  ("INL, endpoint, codes 4 to 255", "after calibration, 5 draws a corner"),
    "inl_stretch":          ("INL, stretch limit", "the same draws"),
    "dnl_stretch":          ("DNL, codes 4 to 255, stretch limit", "the same draws"),
    "function_tt":          ("output error, worst of codes 4, 64, 128, 192, 255",
                             "after the whole calibration, nominal devices"),
    "function":             ("output error, worst of codes 4, 64, 128, 192, 255",
                             "after the whole calibration, nominal devices"),
    "function_vdd_high_dvdd_low": ("output error, worst of the five codes",
                                   "after the whole calibration, nominal devices"),
    "model_agree":          ("model against transistors, output at 16 codes", "nominal devices"),
    "model_agree_draws":    ("model against transistors, output at 16 codes", "5 draws"),
    "model_inl":            ("model's own INL, codes 0 to 255", "fitted ladder weights"),
    "model_dnl":            ("model's own DNL, codes 0 to 255", "fitted ladder weights"),
    "trim_span_neg":        ("trim span down, balanced to c = 0, h = 0", "nominal devices"),
    "trim_span_pos":        ("trim span up, balanced to c = 63, h = 1", "nominal devices"),
    "trim_step":            ("largest step between neighbouring codes", "h = 0, nominal devices"),
    "settle":               ("settling, full-scale step to 0.5 LSB", "codes 4 to 255 and back"),
    "settle_slow_hot":      ("settling, full-scale step to 0.5 LSB", "codes 4 to 255 and back"),
    "psrr":                 ("PSRR at 100 kHz", "code 128, balanced trim"),
    "psrr_slow_hot":        ("PSRR at 100 kHz", "code 128, balanced trim"),
    "pm":                   ("phase margin, unity gain", "worst of six codes, 10 pF, 10 kOhm"),
    "pm_slow_hot":          ("phase margin, unity gain", "worst of six codes, 10 pF, 10 kOhm"),
    "ugf_slow_hot":         ("unity-gain frequency, least of six codes", "10 pF, 10 kOhm"),
    "ring_decay":           ("ring after a 20 uA, 3 ns kick into OUT", "codes 128 and 255"),
    "noise":                ("output noise, rms, 10 Hz to 1 MHz", "code 128 in RUN, .noise"),
    "drift":                ("offset drift after calibration", "trim word of 27 C, -40 and 105 C, "
                             "nominal devices"),
    "drift_mismatch":       ("offset drift after calibration", "trim word of 27 C, -40 and 105 C, "
                             "20 draws"),
    "rails":                ("buffer error next to the rails, \\|V(OUT) - V(VLAD)\\|",
                             "codes 0 to 3 and 252 to 255 after calibration"),
    "trim_monotonic":       ("trim steps the wrong way", "c = 0 to 63 at h = 0, and the half step"),
    "idd":                  ("VDD current after calibration", "code 128, load included"),
    "ipd":                  ("VDD + VREF + IBIAS current in power-down", "10-15 us after PD rises, code 255"),
    "ipd_dvdd":             ("DVDD current of the routed controller in power-down",
                             "PD high, CLK stopped, the kit's standard-cell SPICE"),
    "wake":                 ("PD falling to OUT within 0.5 LSB", "codes 255 and 4"),
    "wake_offset":          ("PD falling to the offset within 0.1 mV of its value before PD",
                             "balanced trim (c = 31, h = 1), codes 255 and 4"),
    "wake_idd":             ("VDD current after the wake against before PD", "codes 255 and 4"),
    "done":                 ("CLK edges from the release of RST_N to DONE", "nominal devices"),
    "trim_frozen":          ("changes of the trim word after DONE", "nominal devices"),
    "lsup_vdd_high_dvdd_low": ("level-shifter delay", "into its heaviest load"),
    "logic_bench":          ("failures of the controller's self-checking bench",
                             "RTL against a model of the analog loop"),
    "logic_reset":          ("unknown outputs after reset", "RTL"),
    "flow_setup":           ("setup slack of euptrim_ctrl", "slow and fast logic corners, 5% derate"),
    "flow_hold":            ("hold slack of euptrim_ctrl", "slow and fast logic corners, 5% derate"),
    "flow_route":           ("routing and antenna violations of euptrim_ctrl", "the kit's stock flow"),
}
GROUPS = (
    ("Offset", "offset_"),
    ("Static accuracy", ("inl", "dnl", "function", "model_")),
    ("Trim", ("trim_s", "trim_m")),
    ("Dynamic performance", ("settle", "psrr", "pm", "ugf", "ring")),
    ("Noise, drift and the codes next to the rails", ("noise", "drift", "rails")),
    ("Supply current, calibration and logic", ("idd", "done", "trim_frozen", "lsup", "logic", "flow")),
    ("Power-down", ("ipd", "wake")),
)
ON_GDS = "layout/rules.py on the GDS"
RULES = {
    "pm_deg":                     ("phase margin of eu_core alone as a unity-gain follower",
                                   "10 pF, 10 kOhm, inputs across both pairs, trim balanced"),
    "lub_max_um":                 ("largest distance from N+ outside NWell to a substrate tie "
                                   "(LU.b)", ON_GDS),
    "m1_wide_space":              ("Metal1 closer than 0.22 um beside a line wider than 0.3 um",
                                   ON_GDS),
    "m1_wide10_space":            ("Metal1 closer than 0.6 um beside a line wider than 10 um",
                                   ON_GDS),
    "m25_wide_space":             ("Metal2 to Metal5 closer than 0.24 um beside a line wider "
                                   "than 0.39 um", ON_GDS),
    "m25_wide10_space":           ("Metal2 to Metal5 closer than 0.6 um beside a line wider "
                                   "than 10 um", ON_GDS),
    "tm2_wide_space":             ("TopMetal2 closer than 5 um beside a line wider than 5 um",
                                   ON_GDS),
    "centroid_p_pair_um":         ("gate centroid distance, P input pair", ON_GDS),
    "centroid_replica_pair_um":   ("gate centroid distance, replica pair of eu_trimref", ON_GDS),
    "centroid_n_pair_um":         ("gate centroid distance, N input pair", ON_GDS),
    "centroid_folding_mirror_um": ("gate centroid distance, folding mirror", ON_GDS),
    "centroid_top_sources_um":    ("gate centroid distance, top current sources", ON_GDS),
}
KIT = " (kit cells from the kit's SPICE)"
SOURCES = {"every block extracted": "E", "every block extracted" + KIT: "E", "schematic": "S",
           "RTL (Icarus)": "R", "model against every block extracted": "M",
           "model against every block extracted" + KIT: "M", "routed layout (OpenROAD)": "L",
           "routed netlist (write_cdl) with the kit's cell SPICE": "L"}
STATUS = re.compile(r"^(?P<state>\w+): (?:[a-z ]+ on the schematic: |[a-z ]+: )?"
                    r"(?P<value>[-+0-9.eE]+) (?P<unit>\S+) \([^)]*\) at (?P<where>[^;]+?)"
                    r"(?:; (?P<n>\d+) values from (?P<lo>[-+0-9.eE]+) to (?P<hi>[-+0-9.eE]+)"
                    r"(?:, \d+ outside)?)?$")


def readme_rows():
    text = README.read_text()
    if RESULTS[0] not in text or RESULTS[1] not in text:
        raise MeasureError("README.md has no results table")
    block = text.split(RESULTS[0])[1].split(RESULTS[1])[0]
    head = re.search(r"commit (\w+) \(verdict (SIGNOFF \w+)\)", block)
    if not head:
        raise MeasureError("README.md's results table names no commit")
    rows = []
    for line in block.splitlines():
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 5 or cells[0] in ("row", "---"):
            continue
        rows.append(dict(zip(("row", "figure", "limit", "source", "status"), cells)))
    if not rows:
        raise MeasureError("README.md's results table has no rows")
    return head.group(1), head.group(2), rows


def abouts():
    out = {}
    for f in ("signoff/euptrim.limits.toml", "signoff/euptrim.toml"):
        for r in tomllib.loads((ROOT / f).read_text()).get("spec", []):
            out[r["name"]] = {**r, "project": f == "signoff/euptrim.toml"}
    return out


def tt_values(out):
    """tt figures of the runs: {(row, where): value} from each run's spec/values.csv."""
    values = {}
    for name in ("typ", "trimdc", "core"):
        path = out / name / "spec" / "values.csv"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file; run `make curves` first")
        with open(path, newline="") as f:
            for v in csv.DictReader(f):
                values[(v["row"], v["where"])] = float(v["value"])
    return values


def kept_figures():
    """The tt runs' figures of the table as it stands, for a table written without its runs: the
    typ of each row marked as a run's, the drawn core's typ by row, and the lines of the figures
    that no row holds."""
    text = DATASHEET.read_text()
    if BEGIN not in text or END not in text:
        raise MeasureError(f"{DATASHEET} lacks {BEGIN} or {END}")
    block = text.split(BEGIN, 1)[1].split(END, 1)[0]
    if MORE_HEAD not in block:
        raise MeasureError(f"{DATASHEET}: its table has no figures that no row holds")
    rows_part, more_part = block.split(MORE_HEAD, 1)
    typ, core = {}, {}
    for line in rows_part.splitlines():
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        name = cells[-2].split(" (")[0] if len(cells) >= 7 else ""
        if len(cells) == 10 and cells[4].endswith("*"):
            typ[name] = cells[4]
        elif len(cells) == 7 and cells[0] != "parameter" and not cells[0].startswith("---"):
            core[name] = cells[2]
    more = [line for line in more_part.splitlines()
            if line.startswith("| ") and not line.startswith("| parameter |")]
    if not more:
        raise MeasureError(f"{DATASHEET}: its table of figures that no row holds is empty")
    return typ, core, more


def typical(row, spec, m, values):
    """The tt figure on nominal devices (the median of the tt draws for a row on draws), and
    whether it is the sign-off run's own (True) or from this script's tt runs (False)."""
    where = m.group("where")
    if where.split(",")[0].split(" ")[0] == "tt" and not re.search(r"sample \d|temp=", where):
        return float(m.group("value")), True
    if "samples" in spec:
        draws = [v for (r, w), v in values.items() if r == row
                 and re.fullmatch(r"tt sample \d+", w) and int(w.split()[-1]) <= spec["samples"]]
        return (float(np.median(draws)), False) if draws else (None, False)
    temps = spec.get("at", {}).get("temp")
    return values.get((row, "tt temp=27" if isinstance(temps, list) else "tt")), False


def number(x):
    if x is None:
        return ""
    if x == 0 or 1e-3 <= abs(x) < 1e5:
        return f"{x:.4g}"
    return f"{x:.3g}"


def limit_text(spec, scale=1.0):
    parts = [f"{scale * spec[k]:g} {k}" for k in ("min", "max") if k in spec]
    if not parts:
        return "none"
    return " and ".join(parts) + (" stretch" if spec.get("stretch") else "")


def corners_text(spec):
    text = ", ".join(spec.get("corners", ["tt", "slow", "fast"]))
    for name, value in spec.get("at", {}).items():
        if name == "temp":
            values = value if isinstance(value, list) else [value]
            text += " at " + ", ".join(f"{v:g}" for v in values) + " C"
        elif name in ("vdd", "dvdd"):
            text += f", {name.upper()} {value:g} V"
    return text


def characteristics(out, more, kept=None):
    """Writes section 5's table; with kept (from kept_figures), the tt runs are not read and their
    figures are those of the table as it stands."""
    commit, verdict, rows = readme_rows()
    specs = abouts()
    values = {} if kept else tt_values(out)
    listed = {r["row"] for r in rows}
    # a row held at tt alone gives its figure's tt value to the rows of the same figure
    alone = {}
    for r in rows:
        m, spec = STATUS.match(r["status"]), specs.get(r["row"], {})
        if m and spec.get("corners") == ["tt"] and not spec.get("at") and "samples" not in spec:
            alone[r["figure"]] = float(m.group("value"))
    rows += [{"row": name, "figure": spec["figure"], "status": "not in that run"}
             for name, spec in specs.items() if name not in listed]
    lines = [
        BEGIN,
        "Generated by scripts/curves.py (`make curves`) from the README's results table, that is the",
        f"whole `signoff run signoff/euptrim.toml` of commit {commit} in CI ({verdict}), and from the",
        "tt runs of section 7; do not edit by hand. Min and max are the least and greatest figure of",
        "that sign-off run over the corners and draws that the row covers, and a row run at one",
        "corner alone shows its figure under min or max, by its limit. Typ is the tt figure on",
        "nominal devices (the median of the tt draws for a row on draws), from the same sign-off",
        "run, or, where marked with an asterisk, from the tt runs of section 7, which may be of",
        "another commit (named there) and so can lie outside min and max; typ is blank where",
        "neither holds a tt figure on nominal devices. Source: E is every analog block from its",
        "extracted layout, S the schematic alone, R the controller's RTL in Icarus, L the",
        "controller's routed layout (OpenROAD), M the Verilog-A model against E. A row that the",
        "sign-off run left open or did not hold yet is marked pending, with the bench that makes it.",
    ]
    if kept:
        lines += ["This edition was written from the README alone (`make characteristics`), so a typ",
                  "marked with an asterisk is that of the runs named in section 7, and a row on draws",
                  "shows none, since a draw of one commit need not be the same devices in another."]
    grouped = {title: [r for r in rows if r["row"].startswith(prefixes)] for title, prefixes in GROUPS}
    placed = {r["row"] for chosen in grouped.values() for r in chosen}
    grouped["Other rows"] = [r for r in rows if r["row"] not in placed]
    for title, chosen in grouped.items():
        if not chosen:
            continue
        lines += ["", f"{title}: the rows are listed below.", "",
                  "| parameter | conditions | corners | min | typ | max | limit | unit | row (bench) "
                  "| source |", "|---|---|---|---|---|---|---|---|---|---|"]
        for r in chosen:
            spec = specs.get(r["row"], {})
            parameter, conditions = ROWS.get(r["row"], (spec.get("about", r["row"]), ""))
            bench = r["figure"].split(".")[0]
            m = STATUS.match(r["status"])
            unit = m.group("unit") if m else spec.get("unit", "")
            scale = 1e-6 if unit == "Hz" else 1.0
            if m is None:
                low, typ, high = "", f"pending, {bench} bench", ""
                source = "M" if bench == "model" else ""
            else:
                source = SOURCES.get(r["source"], r["source"])
                value, same_run = typical(r["row"], spec, m, values)
                if value is None and r["figure"] in alone and not spec.get("at"):
                    value, same_run = alone[r["figure"]], True
                typ = number(None if value is None else scale * value)
                typ += "" if same_run or value is None else "*"
                if kept and value is None and "samples" not in spec:
                    typ = kept[0].get(r["row"], "")
                if m.group("n"):
                    low, high = (number(scale * float(m.group(k))) for k in ("lo", "hi"))
                elif m.group("where").startswith("tt"):
                    low = high = ""
                elif "min" in spec:
                    low, high = number(scale * float(m.group("value"))), ""
                else:
                    low, high = "", number(scale * float(m.group("value")))
            unit = "MHz" if unit == "Hz" else unit
            state = {"open": ", open", "fail": ", missed"}.get(r["status"].split(":")[0], "")
            limit = limit_text(spec, scale) + (" (project)" if spec.get("project") else "") + state
            lines.append(f"| {parameter} | {conditions} | {corners_text(spec)} | {low} | {typ} | "
                         f"{high} | {limit} | {unit} | {r['row']} ({bench}) | {source} |")
    lines += core_table(values, kept[1] if kept else None)
    lines += ["", MORE_HEAD, "",
              "| parameter | conditions | min | typ | max | unit | run |", "|---|---|---|---|---|---|---|"]
    if kept:
        lines += kept[2]
    for parameter, conditions, value, unit, run in more:
        cells = [number(v) for v in value] if isinstance(value, tuple) else ["", number(value), ""]
        lines.append(f"| {parameter} | {conditions} | " + " | ".join(cells) + f" | {unit} | {run} |")
    lines.append(END)
    splice(BEGIN, END, lines)
    print(f"curves: wrote the characteristics of {DATASHEET.name} ({len(rows)} rows)")


def splice(begin, end, lines):
    text = DATASHEET.read_text()
    if begin not in text or end not in text:
        raise MeasureError(f"{DATASHEET} lacks {begin} or {end}")
    head, rest = text.split(begin, 1)
    DATASHEET.write_text(head + "\n".join(lines) + rest.split(end, 1)[1])


def runs_table(out):
    lines = [RUNS_BEGIN,
             "Generated by scripts/curves.py (`make curves`); do not edit by hand. The runs of this",
             "edition are listed below, each with the commit of its sources and the files of ip/,",
             "benches/, layout/, euptrim_meas/, signoff/ and rtl/ that differed from that commit.", "",
             "| run | command (with `--out build/curves/RUN`) | commit | local changes | started "
             "| minutes |", "|---|---|---|---|---|---|"]
    text = DATASHEET.read_text()
    kept = {}
    if RUNS_BEGIN in text and RUNS_END in text:
        for line in text.split(RUNS_BEGIN, 1)[1].split(RUNS_END, 1)[0].splitlines():
            cells = [c.strip() for c in line.split("|")[1:-1]]
            if cells and cells[0] in RUNS:
                kept[cells[0]] = line
    for name in RUNS:
        path = out / f"{name}.json"
        if not path.is_file():
            # a run not made in this edition keeps its line, so its curve is of that run
            if name not in kept:
                raise MeasureError(f"{path}: no record of run {name}; run `make curves`")
            lines.append(kept[name])
            continue
        tree = json.loads(path.read_text())
        changed = ", ".join(c.split(maxsplit=1)[-1] for c in tree["changed"]) or "none"
        lines.append(f"| {name} | {shown(name, tree.get('jobs', 2))} | {tree['commit']} | {changed} | {tree['start']} "
                     f"| {tree['minutes']} |")
    lines.append(RUNS_END)
    splice(RUNS_BEGIN, RUNS_END, lines)


#---- figures held by no row, from the tt runs
def extras(out, offset):
    inl = [printed(run_dir(out, "typ", "inl", f"tt_sample_{k}"),
                   ["offset_err_lsb", "gain_err_lsb", "fs_err_lsb"]) for k in range(1, INL_DRAWS + 1)]
    loop = printed(run_dir(out, "typ", "loop", "tt"), ["ugf_hz", "a0_db"])
    hot = printed(run_dir(out, "typ", "loop", "tt_temp_105"), ["ugf_hz", "pm_deg"])
    spans = "{:.3f} to {:.3f} mV".format(offset["low"], offset["high"])
    more = []
    for key, name in (("offset_err_lsb", "offset error"), ("gain_err_lsb", "gain error"),
                      ("fs_err_lsb", "full-scale error")):
        x = [d[key] for d in inl]
        more.append((name, f"after calibration, {INL_DRAWS} draws", (min(x), float(np.median(x)),
                     max(x)), "LSB", "inl (run typ)"))
    more += [
        ("unity-gain frequency, least of six codes", "nominal devices", loop["ugf_hz"] / 1e6, "MHz",
         "loop (run typ)"),
        ("loop gain at 10 Hz, least of six codes", "nominal devices", loop["a0_db"], "dB",
         "loop (run typ)"),
        ("unity-gain frequency, least of six codes", "nominal devices, at 105 C", hot["ugf_hz"] / 1e6,
         "MHz", "loop (run typ)"),
        ("signed untrimmed offset, mean", f"{DRAWS} draws", offset["mean"], "mV", "trimdc (run trimdc)"),
        ("signed untrimmed offset, sigma", f"{DRAWS} draws, 95% interval {spans}", offset["sigma"],
         "mV", "trimdc (run trimdc)"),
        ("untrimmed offset, largest magnitude", f"{DRAWS} draws", offset["raw_max"], "mV",
         "trimdc (run trimdc)"),
        ("offset after calibration", f"{DRAWS} draws", (offset["cal_min"], offset["cal_median"],
         offset["cal_max"]), "mV", "trimdc (run trimdc)"),
        ("draws above 1.5 mV after calibration", f"{DRAWS} draws", offset["over"], "draws",
         "trimdc (run trimdc)"),
    ]
    return more


def core_table(values, kept=None):
    specs = {}
    for f in ("signoff/eu_core.limits.toml", "signoff/eu_core.toml"):
        for r in tomllib.loads((ROOT / f).read_text()).get("spec", []):
            specs[r["name"]] = {**r, "project": f == "signoff/eu_core.toml"}
    verdict = re.search(r"^\| eu_core \| (\w+) \|", README.read_text(), re.M)
    lines = ["", "The drawn core's own rows (signoff/eu_core.toml) are listed below, at tt from run core",
             "of section 7. In the CI run named above, eu_core's whole sign-off (DRC, LVS and these",
             "rows at every corner) ended " + (f"SIGNOFF {verdict.group(1)}" if verdict else
                                             "with no verdict in the README") + "."]
    if kept is not None and any(not kept.get(name) for name in specs):
        lines += ["A row that run core did not hold has no typ here, and the blocks' table below gives",
                  "its figures from that CI run."]
    lines += ["", "| parameter | conditions | typ | limit | unit | row (bench) | source |",
              "|---|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        bench, key = spec["figure"].split(".")
        if kept is not None:
            typ = kept.get(name, "")
        elif (name, "tt") in values:
            typ = number(values[(name, "tt")])
        else:
            raise MeasureError(f"run core printed no figure of the row {name}")
        parameter, conditions = RULES.get(key, (spec.get("about", name), ""))
        limit = limit_text(spec) + (" (project)" if spec.get("project") else "")
        source = "E" if bench == "coreloop" else "GDS"
        lines.append(f"| {parameter} | {conditions} | {typ} | {limit} | "
                     f"{spec.get('unit', '')} | {name} ({bench}) | {source} |")
    return lines


# each curve and the run that it plots
CURVE_RUNS = {"inl": "typ", "offset": "trimdc", "settle": "typ", "loop": "curves", "psrr": "curves",
              "trim": "typ", "noise": "noise", "wake": "pd"}
PLOTS = {"inl": plot_inl, "offset": plot_offset, "settle": plot_settle, "loop": plot_loop,
         "psrr": plot_psrr, "trim": plot_trim, "noise": plot_noise, "wake": plot_pd}


def main():
    parser = argparse.ArgumentParser(description="the datasheet's curves and characteristics table")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "curves", help="run folder")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    parser.add_argument("--runs", help="the runs to make before plotting, with commas; 'none' "
                        "plots only; by default every run that the chosen curves need")
    parser.add_argument("--jobs", type=int, default=2, help="cores that each run may use")
    parser.add_argument("--only", help="the curves to draw, with commas (" + ",".join(CURVE_RUNS) +
                        "); the characteristics table is then left as it is")
    parser.add_argument("--table", action="store_true", help="writes the characteristics table "
                        "alone from the README, with no run, keeping the tt runs' figures it holds")
    args = parser.parse_args()
    if args.table:
        try:
            characteristics(None, [], kept_figures())
        except MeasureError as exc:
            sys.exit(f"curves: {exc}")
        return 0
    global JOBS
    JOBS = args.jobs
    out, doc = args.out.resolve(), args.doc.resolve()
    out.mkdir(parents=True, exist_ok=True)

    curves = list(CURVE_RUNS) if args.only is None else args.only.split(",")
    for name in curves:
        if name not in CURVE_RUNS:
            sys.exit(f"curves: no curve named {name}")
    if args.runs is None:
        chosen = list(RUNS) if args.only is None else sorted({CURVE_RUNS[c] for c in curves})
    else:
        chosen = [] if args.runs == "none" else args.runs.split(",")
    for name in chosen:
        if name not in RUNS:
            sys.exit(f"curves: no run named {name}")
        simulate(name, out)

    if args.only is not None:
        try:
            for name in curves:
                PLOTS[name](out, doc)
            runs_table(out)
        except MeasureError as exc:
            sys.exit(f"curves: {exc}")
        return 0

    try:
        plot_inl(out, doc)
        offset = plot_offset(out, doc)
        plot_settle(out, doc)
        loop = plot_loop(out, doc)
        psrr = plot_psrr(out, doc)
        plot_trim(out, doc)
        plot_noise(out, doc)
        plot_pd(out, doc)
        more = extras(out, offset)
        characteristics(out, more)
        runs_table(out)
    except MeasureError as exc:
        sys.exit(f"curves: {exc}")
    for key, value in {**offset, **loop, "psrr_db": psrr}.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
