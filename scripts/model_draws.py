#==================================================================================================
# model_draws.py  200 model draws before and after calibration, recorded
#==================================================================================================
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as mb                                  # noqa: E402
from euptrim_meas import calib                            # noqa: E402
from euptrim_meas.linearity import linearity              # noqa: E402
from euptrim_meas.stats import spread                     # noqa: E402

CONFIG = "signoff/euptrim.toml"
TRANSISTOR_DRAWS = 32       # at least 31: the interval of a sigma needs 30 degrees of freedom
MODEL_DRAWS = 200
SEED = 2026
LADDER_UNITS = 25
M2M_UNITS = 19
FIGURES = ("offset_before", "offset_after", "gain", "fs_after")
HEAD = {"offset_before": "offset before", "offset_after": "offset after",
        "gain": "gain error", "fs_after": "full-scale error after"}


#---- transistor-level draws: one fitted card a draw
def transistor_draws(corner, cores):
    out = ROOT / "build" / "model-draws" / corner
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples",
               str(TRANSISTOR_DRAWS), "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    log = out.parent / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        rc = subprocess.run(command, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    runs = out / "spec" / "model"
    fits = [refit(run) for run in sorted(runs.glob(f"{corner}_sample_*"),
                                         key=lambda d: int(d.name.split("_")[-1]))]
    if len(fits) != TRANSISTOR_DRAWS:
        sys.exit(f"model-draws: {len(fits)} transistor draws in {runs}, not {TRANSISTOR_DRAWS} "
                 f"(signoff exit {rc}; see {log})")
    return refit(runs / corner)[0], fits, command, log


def refit(run):
    rec = mb.records((run / "dac.log").read_text())
    vdd = float((run / "header.spice").read_text().split(".param vdd=")[1].split()[0])
    p, notes = mb.fit(rec, vdd)
    notes["out16"] = np.array([rec[("point", c)]["v(out)"] for c in mb.CODES16])
    return p, notes


#---- sources and their sigmas
def sources(cards):
    """Each source's sigma and 95% interval, in its own unit."""
    col = {k: np.array([c[k] for c in cards]) for k in cards[0]}
    out = {}
    for name, unit, scale in (("vos_p", "mV", 1e3), ("vos_n", "mV", 1e3), ("di_fold", "nA", 1e9)):
        _, s, lo, hi = spread(col[name])
        out[name] = (s, lo, hi, unit, scale)
    g = np.array([[c[f"g{k}"] for k in range(8)] for c in cards])
    s, lo, hi, _ = calib.unit_sigma(g, calib.jacobian(calib.ladder_weights, LADDER_UNITS))
    out["ladder_unit"] = (s, lo, hi, "%", 100)
    w = np.array([[c[f"w{k}"] for k in range(6)] for c in cards])
    s, lo, hi, _ = calib.unit_sigma(w, calib.jacobian(calib.m2m_weights, M2M_UNITS))
    out["m2m_unit"] = (s, lo, hi, "%", 100)
    _, s, lo, hi = spread(col["w_h"] / np.mean(col["w_h"]))
    out["half_unit"] = (s, lo, hi, "%", 100)
    _, s, lo, hi = spread(col["i_u"] / np.mean(col["i_u"]))
    out["i_u"] = (s, lo, hi, "%", 100)
    corr = np.corrcoef(np.array([col[k] for k in OFFSETS]))
    return out, corr


NAMES = {"vos_p": "Vos_P, the P pair's own offset", "vos_n": "Vos_N, the N pair's own offset",
         "di_fold": "dI_fold, the summing circuit's current error",
         "ladder_unit": "each ladder unit (rppd, switch included)",
         "m2m_unit": "each M-2M unit", "half_unit": "the half-step unit",
         "i_u": "I_u, the trim's unit current (replica)"}


#---- model draws
OFFSETS = ("vos_p", "vos_n", "di_fold")


def draw_cards(nominal, sigma, corr, n, seed):
    """n cards: the nominal card with its sources drawn (fixed seed).

    The three offsets are drawn together with the correlation of the transistor draws: Vos_N is
    the N range's offset less dI_fold / gm_N, so it keeps what of the summing circuit's error differs
    between the two ranges. Every other source is drawn on its own.
    """
    rng = np.random.default_rng(seed)
    chol = np.linalg.cholesky(corr)
    normals = []
    for _ in range(n):
        z = dict(zip(OFFSETS, chol @ rng.standard_normal(len(OFFSETS))))
        z.update({k: rng.standard_normal() for k in ("half_unit", "i_u")})
        normals.append((z, rng.standard_normal(LADDER_UNITS), rng.standard_normal(M2M_UNITS)))
    return [build(nominal, sigma, *x) for x in normals], normals


def build(nominal, sigma, z, e_lad, e_m2m):
    p = dict(nominal)
    for k in OFFSETS:
        p[k] = nominal[k] + sigma[k] * z[k]
    g = calib.ladder_weights(sigma["ladder_unit"] * e_lad) / calib.ladder_weights()
    w = calib.m2m_weights(sigma["m2m_unit"] * e_m2m)
    for k in range(8):
        p[f"g{k}"] = nominal[f"g{k}"] * g[k]
    for k in range(6):
        p[f"w{k}"] = nominal[f"w{k}"] * w[k]
    p["w_h"] = nominal["w_h"] * (1 + sigma["half_unit"] * z["half_unit"])
    p["i_u"] = nominal["i_u"] * (1 + sigma["i_u"] * z["i_u"])
    return p


def errors(raw, cal):
    before = calib.static_errors(raw, mb.VREF)
    after = calib.static_errors(cal, mb.VREF)
    lin = linearity(np.arange(256), cal, mb.VREF)
    return {"offset_before": before["offset_lsb"], "offset_after": after["offset_lsb"],
            "gain": after["gain_err_lsb"], "fs_before": before["fs_err_lsb"],
            "fs_after": after["fs_err_lsb"], "inl": lin["inl_lsb"], "dnl": lin["dnl_lsb"]}


def run_model(cards, vdd, work):
    """The Verilog-A model for each card: (errors, raw volts, calibrated volts) a card."""
    work.mkdir(parents=True, exist_ok=True)
    out = []
    for p in cards:
        _, cal, raw = mb.model(work, p, vdd)
        out.append((errors(raw, cal), raw, cal))
    return out


def mirror(p):
    """The same card by the model's equations in numpy (calib.model_out)."""
    c, h = calib.model_cal(p)
    codes = np.arange(256)
    raw = calib.model_out(p, codes, 31, 1)
    cal = calib.model_out(p, codes, c, h)
    return errors(raw, cal), raw, cal


def agreement(nominal, fits):
    """Largest |model - transistors| over the 16 codes, LSB, a draw: own card, nominal, ideal."""
    codes = np.array(mb.CODES16)

    def err(p, out16):
        c, h = calib.model_cal(p)
        return float(np.max(np.abs(calib.model_out(p, codes, c, h) - out16))) / mb.LSB
    return np.array([(err(p, n["out16"]), err(nominal, n["out16"]),
                      float(np.max(np.abs(codes * mb.LSB - n["out16"]))) / mb.LSB)
                     for p, n in fits])


def tail(values):
    return float(np.max(np.abs(values)))


#---- record
def main(corner, cores):
    nominal, fits, command, log = transistor_draws(corner, cores)
    tcards = [p for p, _ in fits]
    src, corr = sources(tcards)
    nr = float(np.corrcoef([p["vos_n"] for p, _ in fits], [n["vos_n_pair"] for _, n in fits])[0, 1])
    sigma = {k: v[0] for k, v in src.items()}
    vdd = nominal["vdd0"]
    mcards, normals = draw_cards(nominal, sigma, corr, MODEL_DRAWS, SEED)
    res = run_model(mcards, vdd, ROOT / "build" / "model-draws" / "va")
    figs = {k: np.array([r[0][k] for r in res]) for k in res[0][0]}
    diff = max(float(np.max(np.abs(mirror(p)[2] - r[2]))) for p, r in zip(mcards, res)) / mb.LSB

    # each source's interval: the same draws with that sigma at either end, by the equations
    ends = {}
    for name in src:
        for end, value in (("low", src[name][1]), ("fit", src[name][0]), ("high", src[name][2])):
            s = dict(sigma, **{name: value})
            cards = [build(nominal, s, z, el, em) for z, el, em in normals]
            ends[(name, end)] = {k: tail([mirror(p)[0][k] for p in cards]) for k in FIGURES}

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"# The model over {MODEL_DRAWS} draws at {corner}",
        "",
        f"Generated by scripts/model_draws.py (`make model-draws CORNER={corner}`); do not edit.",
        f"Run {date}. The transistor draws are the model bench's at {corner} (extracted eu_core, the",
        f"other blocks' schematics), {TRANSISTOR_DRAWS} fixed-seed mismatch draws with each draw's",
        "block figures and codes from one deck, refitted here from each run's dac.log:",
        "",
        f"    {' '.join(command)}",
        "",
        f"The model draws are model/euptrim.va in ngspice, {MODEL_DRAWS} draws about the nominal card",
        f"of the same corner with numpy's generator seeded {SEED}. Each ladder and trim unit is drawn",
        "on its own, the three offsets together with the correlation of the transistor draws.",
        "",
        "## 1. Sources",
        "",
        "Each source's sigma is fitted to the transistor draws: the offsets and the half step by their",
        "sample sigma, each ladder and M-2M unit by maximum likelihood on all single-bit weights of a",
        "draw through the network's own sensitivities (calib.unit_sigma); each interval is 95%",
        "(chi-square). Beside it stand the tails that it sets: the largest magnitude of each static",
        f"error over the same {MODEL_DRAWS} draws with that sigma at the interval's low end, as fitted",
        "and at the high end (low / fit / high), by the model's equations (calib.model_out).",
        "",
        "| source | sigma | 95% interval | " + " | ".join(
            f"{HEAD[k]}, LSB" for k in FIGURES) + " |",
        "|---|---|---|" + "---|" * len(FIGURES),
    ]
    for name, (s, lo, hi, unit, scale) in src.items():
        cells = [" / ".join(f"{ends[(name, e)][k]:.3f}" for e in ("low", "fit", "high"))
                 for k in FIGURES]
        lines.append(f"| {NAMES[name]} | {s * scale:.3g} {unit} | {lo * scale:.3g} to "
                     f"{hi * scale:.3g} {unit} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "The offsets' correlation over the transistor draws is "
        f"{corr[0, 1]:+.2f} (Vos_P, Vos_N), {corr[0, 2]:+.2f} (Vos_P, dI_fold) and "
        f"{corr[1, 2]:+.2f} (Vos_N, dI_fold).",
        "Vos_N is fitted as the N range's offset less dI_fold / gm_N, so it also holds the part of",
        "the summing circuit's error that differs between the two ranges (the N pair's own offset,",
        f"from its fingers' currents, follows it with a correlation of {nr:+.2f}); the model draws",
        "the three together with these correlations, and each interval's tails keep them.",
        "",
        "## 2. Static errors",
        "",
        "Offset, gain and full-scale error over codes 4-255 (endpoint line, euptrim_meas/calib.py),",
        "before calibration (balanced trim, c = 31, h = 1) and after the model's own search, are",
        f"given below over the {MODEL_DRAWS} draws, in LSB (9.375 mV).",
        "",
        "| figure | mean | sigma | largest magnitude |",
        "|---|---|---|---|",
    ]
    for k, label in (("offset_before", "offset error, before"), ("offset_after", "offset error, after"),
                     ("gain", "gain error"), ("fs_before", "full-scale error, before"),
                     ("fs_after", "full-scale error, after"), ("inl", "INL, after (codes 0-255)"),
                     ("dnl", "DNL, after (codes 0-255)")):
        v = figs[k]
        lines.append(f"| {label} | {np.mean(v):+.3f} | {np.std(v, ddof=1):.3f} | {tail(v):.3f} |")
    fs_t = np.array([(n["out16"][-1] - 255 * mb.LSB) / mb.LSB for _, n in fits])
    agree = agreement(nominal, fits)
    lines += [
        "",
        "## 3. Checks against the transistors",
        "",
        f"The transistor draws' own full-scale error after their search (code 255, {len(fs_t)} draws) is",
        f"{np.mean(fs_t):+.3f} LSB mean, {np.std(fs_t, ddof=1):.3f} LSB sigma and {tail(fs_t):.3f} LSB at",
        f"most, against {np.mean(figs['fs_after']):+.3f}, {np.std(figs['fs_after'], ddof=1):.3f} and "
        f"{tail(figs['fs_after']):.3f} LSB over the model's {MODEL_DRAWS} draws.",
        "",
        "The table below gives the largest difference between a model and the transistors over codes",
        "0, 17, ..., 255 (LSB) on the first five transistor draws (the seeds of the row",
        "model_agree_draws) and on all of them, for each draw's own card, for the nominal card and for",
        "an ideal DAC (code x VREF / 256).",
        "",
        "| model | draws 1-5 | largest of 5 | largest of all |",
        "|---|---|---|---|",
    ]
    for i, label in enumerate(("each draw's own card", "nominal card", "ideal DAC")):
        first = ", ".join(f"{x:.3f}" for x in agree[:5, i])
        lines.append(f"| {label} | {first} | {np.max(agree[:5, i]):.3f} | {np.max(agree[:, i]):.3f} |")
    lines += [
        "",
        f"The equations in numpy agree with the Verilog-A model within {diff:.1e} LSB on every code",
        "of every draw.",
        "",
    ]
    doc = ROOT / "doc" / "model-draws.md"
    doc.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: model_draws.py CORNER [CORES]")
    sys.exit(main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else 2))
