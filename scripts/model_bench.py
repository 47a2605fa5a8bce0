#==================================================================================================
# model_bench.py  command bench model: fit, then model against transistors
#==================================================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from euptrim_meas.linearity import linearity      # noqa: E402
from euptrim_meas.table import MeasureError        # noqa: E402

#---- bench constants
VREF = 2.4
LSB = VREF / 256
RL = 10e3
OSDI = ROOT / "build/model/euptrim.osdi"
CODES16 = tuple(range(0, 256, 17))
BITS = tuple(1 << k for k in range(8))
P_LOW, P_HIGH = 32, 128     # P pair alone: the follower's slope
N_ONLY = 247                # N pair alone
SHARE_MIN = 0.02            # hand-over points used for its fit


class BenchError(Exception):
    pass


#---- input pairs' fingers, found by their nets in the netlist under test
def subckts(text):
    """Subcircuits of a netlist: name -> (ports, [(instance, nodes, master)])."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            name = None
        elif name and head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            cells[name][1].append((head, nodes[:-1], nodes[-1]))
    return cells


def fingers(cells, top="eu_core"):
    """Leaf MOS devices below `top`: (path, drain, gate, source, master), nets named at `top`."""
    found = []

    def walk(cell, path, nets):
        for inst, nodes, master in cells[cell][1]:
            if master in ("sg13_hv_pmos", "sg13_hv_nmos"):
                d, g, s = (nets.get(n, n) for n in nodes[:3])
                found.append((path + [inst], d, g, s, master))
            elif master in cells:
                inner = {p: nets.get(n, f"{'.'.join(path + [inst])}.{n}")
                         for p, n in zip(cells[master][0], nodes)}
                walk(master, path + [inst], inner)

    if top not in cells:
        raise BenchError(f"{top} is not in the netlist under test")
    walk(top, [], {p: p for p in cells[top][0]})
    return found


def pairs_ctl(netlist):
    """Control lines that sum gm and drain current of each side of both input pairs."""
    devices = fingers(subckts(Path(netlist).read_text()))
    lines = []
    for name, gate, kind in (("pa", "inp", "pmos"), ("pb", "inn", "pmos"),
                             ("na", "inp", "nmos"), ("nb", "inn", "nmos")):
        side = [(p, m) for p, d, g, s, m in devices if g == gate and m.endswith(kind) and d != s]
        if len(side) < 2:
            raise BenchError(f"input pair side {name}: {len(side)} fingers found on {gate}")
        refs = [f"@n.xdut.xblocks.xcore.{'.'.join(p)}.n{m}" for p, m in side]
        lines.append(f"let g{name} = " + " + ".join(f"{r}[gm]" for r in refs))
        lines.append(f"let i{name} = " + " + ".join(f"abs({r}[ids])" for r in refs))
    return "\n".join(lines) + "\n"


#---- runs
def ngspice(deck, workdir, log):
    """Run a deck; its printed lines go to log, ngspice's notes and errors beside it."""
    err = Path(log).with_suffix(".err")
    with open(log, "w") as out, open(err, "w") as notes:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                            stderr=notes).returncode
    text = Path(log).read_text()
    both = text + err.read_text()
    if rc != 0 or re.search(r"^\s*Error|simulation interrupted|no convergence|doAnalyses",
                            both, re.I | re.M) or not re.search(r"^done$", text, re.M):
        raise BenchError(f"ngspice failed on {deck} (exit {rc}); see {log} and {err}")
    return text


def place(template, workdir, values):
    text = (ROOT / template).read_text()
    for key, value in values.items():
        text = text.replace(key, value)
    deck = Path(workdir) / Path(template).name
    deck.write_text(text)
    return deck


def records(text):
    """Tagged records of a log: ('point', 17) -> {'v(out)': ..., ...}; 'word' -> bits."""
    out, current = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "word" and len(w) == 8:
            out["word"] = [int(float(x)) for x in w[1:]]
        elif w[0] in ("point", "toggle", "load", "supply", "code", "raw") and len(w) == 2:
            current = out.setdefault((w[0], int(float(w[1]))), {})
        elif len(w) == 3 and w[1] == "=" and current is not None:
            try:
                current[w[0].lower()] = float(w[2])
            except ValueError:
                raise BenchError(f"unreadable value in the log: {line.strip()}") from None
    return out


def transistors(workdir, header, netlist):
    (Path(workdir) / "pairs.ctl").write_text(pairs_ctl(netlist))
    deck = place("benches/model/dac.sp", workdir, {"$SIGNOFF_HEADER": header,
                                                   "$SIGNOFF_NETLIST": netlist, "$ROOT": str(ROOT)})
    rec = records(ngspice(deck, workdir, Path(workdir) / "dac.log"))
    need = [("point", c) for c in set(CODES16 + BITS + (0, N_ONLY))]
    need += [("toggle", k) for k in range(7)] + [("load", 5000), ("supply", 10000)]
    if "word" not in rec or any(k not in rec or not rec[k] for k in need):
        raise BenchError(f"transistor run incomplete; see {workdir}/dac.log")
    return rec


#---- fit: the card of model/euptrim.va from one draw's block figures
def share_of(v, p):
    """P pair's share of the input stage's gm about the hand-over."""
    return 1.0 / (1.0 + np.exp(np.clip((v - p["v_sw"]) / p["v_ho"], -40, 40)))


def fit(rec, vdd0):
    pt = {k[1]: r for k, r in rec.items() if k[0] == "point"}
    word = rec["word"]
    p = {}

    #---- ladder: single-bit weights, VREF load
    zero = pt[0]
    p["v_lad0"] = zero["v(xdut.vlad)"]
    for k in range(8):
        one = pt[1 << k]
        p[f"g{k}"] = (one["v(xdut.vlad)"] - zero["v(xdut.vlad)"]) / one["v(vref)"]
    p["y_ref"] = pt[128]["iref"] / pt[128]["v(vref)"]

    #---- output resistance and supply path at code 128
    v10 = pt[128]["v(out)"]
    v5 = rec[("load", 5000)]["v(out)"]
    r_o = -(v5 - v10) / (v5 / 5e3 - v10 / RL)               # R_out / (1 + A0)
    vdd_a = rec[("load", 5000)]["v(vdd)"]
    vdd_b = rec[("supply", 10000)]["v(vdd)"]
    p["k_dd"] = (rec[("supply", 10000)]["v(out)"] - v10) / (vdd_b - vdd_a)
    p["vdd0"] = vdd_a

    #---- gain: the follower's slope where the P pair alone conducts
    def target(r):
        return r["v(out)"] * (1 + r_o / RL)
    lo, hi = pt[P_LOW], pt[P_HIGH]
    g = (target(hi) - target(lo)) / (hi["v(xdut.vlad)"] - lo["v(xdut.vlad)"])
    p["a0"] = g / (1 - g) if 0 < 1 - g < 1e-2 else 1e7
    g = p["a0"] / (1 + p["a0"])
    p["r_out"] = max(r_o, 1e-3) * (1 + p["a0"])

    def offset(r):                                           # Vos(v) as the model defines it
        return target(r) / g - r["v(xdut.vlad)"]

    #---- input pairs: gm of one side, and the hand-over (a logistic share about v_sw)
    def gms(r):
        return 0.5 * (r["gpa"] + r["gpb"]), 0.5 * (r["gna"] + r["gnb"])
    xs, ys = [], []
    for c in sorted(pt):
        a, b = gms(pt[c])
        share = a / (a + b)
        if SHARE_MIN < share < 1 - SHARE_MIN:
            xs.append(pt[c]["v(xdut.vlad)"])
            ys.append(np.log(1 / share - 1))
    if len(xs) < 2:
        raise BenchError("fewer than two points inside the hand-over")
    slope, icept = np.polyfit(xs, ys, 1)
    p["v_ho"] = 1 / slope
    p["v_sw"] = -icept / slope
    p["gm_p"] = gms(pt[P_HIGH])[0] / share_of(pt[P_HIGH]["v(xdut.vlad)"], p)
    p["gm_n"] = gms(pt[N_ONLY])[1] / (1 - share_of(pt[N_ONLY]["v(xdut.vlad)"], p))

    def gm_both(v):
        s = share_of(v, p)
        return p["gm_p"] * s, p["gm_n"] * (1 - s)

    #---- trim: each bit toggled from the word found, at code 128
    v128 = pt[128]["v(xdut.vlad)"]
    steps = []
    for k in range(7):
        d_off = (rec[("toggle", k)]["v(out)"] - v10) / g
        sign = 1 - 2 * word[k]                               # +1 when the toggle sets the bit
        steps.append(-d_off * sum(gm_both(v128)) / 2 / sign)   # I_u W_k 2^k, or I_u W_h / 2
    p["i_u"] = sum(steps[:6]) / 63
    for k in range(6):
        p[f"w{k}"] = steps[k] / (p["i_u"] * 2 ** k)
    p["w_h"] = steps[6] / (p["i_u"] / 2)
    # No pin moves the quarter step alone in RUN, so it takes the half step's weight: its eight
    # series units are the half step's four, twice over.
    p["w_q"] = p["w_h"]
    i_trim = p["i_u"] * (sum(word[k] * p[f"w{k}"] * 2 ** k for k in range(6)) - 31.5
                         + word[6] * p["w_h"] / 2 + p["w_q"] / 4)

    #---- offsets: the P pair's own from its fingers; dI_fold and Vos_N from both ranges
    r = pt[P_HIGH]
    p["vos_p"] = -((r["v(xdut.inp)"] - r["v(xdut.inn)"]) + (r["ipa"] - r["ipb"]) / gms(r)[0])
    rn = pt[N_ONLY]
    ap, an = gm_both(r["v(xdut.vlad)"])
    bp, bn = gm_both(rn["v(xdut.vlad)"])
    m = np.array([[1.0, an], [1.0, bn]])
    rhs = np.array([(ap + an) * offset(r) - ap * p["vos_p"] + 2 * i_trim,
                    (bp + bn) * offset(rn) - bp * p["vos_p"] + 2 * i_trim])
    p["di_fold"], p["vos_n"] = (float(x) for x in np.linalg.solve(m, rhs))
    notes = {"vos_n_pair": -((rn["v(xdut.inp)"] - rn["v(xdut.inn)"])
                             - (rn["ina"] - rn["inb"]) / gms(rn)[1])}
    return p, notes


#---- the model: its own search, then codes 0-255
def card(params, vdd):
    text = " ".join(f"{k}={v:.12g}" for k, v in params.items())
    return (f".control\npre_osdi {OSDI}\n.endc\n"
            f".param vdd={vdd:.9g}\n.model euptrim_fit euptrim {text}\n")


def model(workdir, params, vdd):
    """The model's codes 0-255 at the balanced trim and after its own search, and its word."""
    (Path(workdir) / "params.inc").write_text(card(params, vdd))
    deck = place("benches/model/model.sp", workdir, {})
    rec = records(ngspice(deck, workdir, Path(workdir) / "model.log"))
    raw = [rec.get(("raw", c), {}).get("v(out)") for c in range(256)]
    volts = [rec.get(("code", c), {}).get("v(out)") for c in range(256)]
    if "word" not in rec or any(v is None for v in volts + raw):
        raise BenchError(f"model run incomplete; see {workdir}/model.log")
    bits = rec["word"]
    return bits[6] * 64 + sum(bits[k] << k for k in range(6)), np.array(volts), np.array(raw)


def errors(trans, volts):
    """Model less transistors at each code, in LSB."""
    if not trans:
        raise BenchError("no transistor codes to compare")
    return {c: (volts[c] - v) / LSB for c, v in trans.items()}


def worst(errs):
    return max(abs(e) for e in errs.values())


def figures(workdir, header, netlist, vdd):
    rec = transistors(workdir, header, netlist)
    params, notes = fit(rec, vdd)
    mword, volts, _ = model(workdir, params, vdd)
    trans = {c: rec[("point", c)]["v(out)"] for c in CODES16}
    errs = errors(trans, volts)
    lin = linearity(np.arange(256), volts, VREF)
    bits = rec["word"]
    tword = bits[6] * 64 + sum(bits[k] << k for k in range(6))
    with open(Path(workdir) / "fit.txt", "w") as f:
        for k, v in list(params.items()) + list(notes.items()):
            f.write(f"{k} {v:.9g}\n")
        f.write(f"trim_word {tword}\nmodel_trim_word {mword}\n")
        for c in CODES16:
            f.write(f"code {c} {trans[c]:.9g} {volts[c]:.9g} {errs[c]:+.4f}\n")
    return {"err_lsb": worst(errs), "inl_lsb": lin["inl_lsb"],
            "dnl_lsb": lin["dnl_lsb"], "trim_word": tword, "model_trim_word": mword}


def main():
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                          "SIGNOFF_VDD")}
    except KeyError as missing:
        sys.exit(f"model_bench: {missing} is not set (signoff runs this as the command bench model)")
    try:
        result = figures(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         float(env["SIGNOFF_VDD"]))
    except (BenchError, MeasureError, OSError, ValueError, KeyError,
            np.linalg.LinAlgError) as e:
        sys.exit(f"model_bench: {e}")
    for name in ("err_lsb", "inl_lsb", "dnl_lsb", "trim_word", "model_trim_word"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
