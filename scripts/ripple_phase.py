#==================================================================================================
# ripple_phase.py  strobe phase against the VDD ripple
#==================================================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dacmain_draws import CONFIG, ROOT, figures, header, sh  # noqa: E402

# ---- sweep
RIPPLE = 0.05
DEFAULT_US = 0.25
PHASES_US = (0.01, 0.125, 0.25, 0.51, 0.75)
PARALLEL = 2
PLACES = {0.01: "on the ripple's rising edge", 0.51: "on the ripple's falling edge"}

OUT = ROOT / "build" / "ripple_phase"
DOC = ROOT / "doc" / "ripple-phase.md"


def bench_default():
    """The strobe phase that benches/dacmain.sp uses today, in us."""
    m = re.search(r"^\.param strobe=([0-9.]+)u$", (ROOT / "benches" / "dacmain.sp").read_text(), re.M)
    if not m:
        sys.exit("ripple-phase: benches/dacmain.sp has no '.param strobe=...u'")
    return float(m.group(1))


def place(us):
    if us in PLACES:
        return PLACES[us]
    return "ripple high" if us < 0.5 else "ripple low"


# ---- signoff runs: trimdc's draws, then dacmain on nominal devices for its deck
def signoff_done(log):
    return log.is_file() and "Not a sign-off." in log.read_text()


def largest_draw(corner, resume):
    out = OUT / f"trimdc_{corner}"
    log = OUT / f"trimdc_{corner}.log"
    if not (resume and signoff_done(log)):
        sh(["signoff", "sim", CONFIG, "trimdc", "--corner", corner, "-j", "2", "--out", str(out)], log)
    raw, word = {}, {}
    for d in (out / "spec" / "trimdc").glob(f"{corner}_sample_*"):
        f = figures((d / "run.log").read_text())
        n = int(d.name.rsplit("_", 1)[1])
        raw[n], word[n] = f["offset_raw_mv"], int(f["trim_word"])
    if len(raw) != 20:
        sys.exit(f"ripple-phase: trimdc gave {len(raw)} draws at {corner}, not 20")
    n = max(raw, key=raw.get)
    return n, raw[n], word[n], out / "spec" / "trimdc" / f"{corner}_sample_{n}" / "run.sp"


def nominal_run(corner, resume):
    out = OUT / f"dacmain_{corner}"
    log = OUT / f"dacmain_{corner}.log"
    if not (resume and signoff_done(log)):
        sh(["signoff", "sim", CONFIG, "dacmain", "--corner", corner, "--samples", "0",
            "--at", f"ripple={RIPPLE}", "-j", "2", "--out", str(out)], log)
    run = out / "spec" / "dacmain" / f"{corner}_ripple_{RIPPLE}"
    if not (run / "run.sp").is_file():
        sys.exit(f"ripple-phase: no nominal dacmain deck at {run}")
    return run, log


# ---- the draw's deck at one strobe phase
def draw_deck(nominal, trimdc_deck, run, strobe_us):
    want = header(trimdc_deck)
    shutil.rmtree(run, ignore_errors=True)
    shutil.copytree(nominal, run)
    for f in ("run.log", "post.log", "dacmain.txt"):
        (run / f).unlink(missing_ok=True)
    deck = (run / "run.sp").read_text().splitlines()
    deck = want + deck[deck.index(".include cells.spice"):]

    # The parameters that signoff sets stand again just before .end and override the deck's own.
    k = max(i for i, line in enumerate(deck) if line.startswith(".param ripple="))
    if deck[k] != f".param ripple={RIPPLE}":
        sys.exit(f"ripple-phase: {run}: the ripple is {deck[k]}, not {RIPPLE}")
    deck.insert(k + 1, f".param strobe={strobe_us}u")
    (run / "run.sp").write_text("\n".join(deck) + "\n")
    if header(run / "run.sp") != want:
        sys.exit(f"ripple-phase: the header of {run} differs from trimdc's")


def run_decks(runs, spice_dir):
    """ngspice on each deck, PARALLEL at a time, one thread each (signoff's .spiceinit)."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir))
    waiting, active = list(runs), []
    while waiting or active:
        while waiting and len(active) < PARALLEL:
            run = waiting.pop(0)
            log = open(run / "run.log", "w")
            active.append((run, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, env=env,
                                                 stdout=log, stderr=subprocess.STDOUT)))
        time.sleep(5)
        for run, proc in list(active):
            if proc.poll() is not None:
                active.remove((run, proc))
                if proc.returncode != 0:
                    sys.exit(f"ripple-phase: ngspice failed; see {run}/run.log")


def post(run):
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    r = subprocess.run([sys.executable, "-m", "euptrim_meas.post", "dacmain"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"ripple-phase: post of {run} failed: {r.stderr}")
    (run / "post.log").write_text(r.stdout)
    return figures(r.stdout)


# ---- record
def record(rows, nominal_rows, default):
    sources = {m.group(1) if (m := re.search(r" on the (.+?): ", verdict)) else None
               for *_, verdict in nominal_rows}
    if len(sources) != 1 or None in sources:
        sys.exit(f"ripple-phase: the nominal runs come from {sources}, not one source")
    source = sources.pop()
    # signoff names a run "schematic" whenever a block came from SPICE; the drawn core is named
    if any("extracted by Magic" in c.read_text() for c in OUT.glob("dacmain_*/spec/dacmain/*/cells.spice")):
        source = "extracted eu_core with the other blocks' schematics"
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines = [
        "# Strobe phase against the VDD ripple",
        "",
        "Generated by scripts/ripple_phase.py (`make ripple-phase`); do not edit.",
        "",
        "The StrongARM strobes on CLK's falling edge (CMPCLK = CAL & ~CLK). This record moves that",
        "edge against the 1 MHz square ripple on VDD (0.05 V peak to peak, 20 ns edges) by the",
        "parameter strobe of benches/dacmain.sp, with CLK's rising edges left where they are. The",
        "phase is the time from the start of a ripple rising edge to the middle of CLK's falling edge,",
        "so 0.01 us and 0.51 us put the strobe exactly on a ripple edge. All figures come from the",
        f"{source}. Each corner's draw is the one of trimdc's 20 fixed-seed draws with the largest",
        "untrimmed offset (`signoff sim signoff/euptrim.toml trimdc --corner CORNER`); dacmain then",
        "runs from a copy of signoff's nominal dacmain deck (`signoff sim signoff/euptrim.toml dacmain",
        f"--corner CORNER --samples 0 --at ripple={RIPPLE}`) with trimdc's sample header and the phase",
        f"set, and its figures come from `python3 -m euptrim_meas.post dacmain`. Sources: commit {commit}.",
        "",
        "The nominal runs of signoff at the phase of that time are listed first, with their verdict lines.",
        "",
        "| corner | devices | phase (us) | offset_cal_mv | trim word | done_cycles | code_err_lsb |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, us, f, verdict in nominal_rows:
        lines.append(f"| {corner} | nominal | {us} | {f['offset_cal_mv']:.3f} | {int(f['trim_word'])} |"
                     f" {int(f['done_cycles'])} | {f['code_err_lsb']:.3f} |")
    lines.append("")
    for corner, us, f, verdict in nominal_rows:
        lines.append(f"- {corner}: `{verdict}`")
    lines += [
        "",
        "The sweep on each corner's largest-offset draw is given in the next table (limits: offset",
        "2.5 mV with ripple, DONE by the 9th edge, code error 1 LSB). The ripple stops at DONE, before",
        "the codes are set, so the phase reaches offset_cal_mv only through the trim word.",
        "",
        "| corner | draw (seed) | untrimmed (mV) | trimdc word | phase (us) | strobe | offset_cal_mv |"
        " trim word | done_cycles | code_err_lsb |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses, worse = [], {}
    for corner, (n, raw, word, by_phase) in rows.items():
        for us, f in sorted(by_phase.items()):
            mark = " (bench default)" if us == default else ""
            lines.append(f"| {corner} | {n} | {raw:.3f} | {word} | {us}{mark} | {place(us)} |"
                         f" {f['offset_cal_mv']:.3f} | {int(f['trim_word'])} | {int(f['done_cycles'])} |"
                         f" {f['code_err_lsb']:.3f} |")
            if f["offset_cal_mv"] > 2.5 or f["done_cycles"] > 9 or f["code_err_lsb"] > 1.0:
                misses.append(f"{corner} at {us} us")
        base = by_phase[default]["offset_cal_mv"]
        top = max(by_phase, key=lambda us: by_phase[us]["offset_cal_mv"])
        worse[corner] = (top, by_phase[top]["offset_cal_mv"], base)
    lines.append("")
    for corner, (top, value, base) in worse.items():
        if value > base:
            lines.append(f"At {corner}, the largest offset after calibration is {value:.3f} mV at {top} us,"
                         f" against {base:.3f} mV at the bench's default of {default} us.")
        else:
            lines.append(f"At {corner}, no phase gave a larger offset after calibration than the bench's"
                         f" default of {default} us ({base:.3f} mV).")
    lines.append("")
    lines.append(f"Misses: {', '.join(misses)}." if misses else "Every run met the three limits.")
    DOC.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if misses else 0


def verdict_line(log):
    text = log.read_text()
    m = re.search(r"^row offset_ripple,.*$", text, re.M)
    return m.group(0) if m else "no row offset_ripple in " + str(log.relative_to(ROOT))


def main():
    ap = argparse.ArgumentParser(prog="ripple_phase.py")
    ap.add_argument("corners", nargs="*", default=["slow", "fast"])
    ap.add_argument("--resume", action="store_true", help="keep finished signoff runs and phase runs")
    args = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    default = bench_default()

    rows, nominal_rows, todo = {}, [], []
    for corner in args.corners:
        n, raw, word, trimdc_deck = largest_draw(corner, args.resume)
        nominal, log = nominal_run(corner, args.resume)
        nominal_rows.append((corner, default, post(nominal), verdict_line(log)))
        runs = {}
        for us in PHASES_US:
            run = OUT / f"{corner}_draw_{n}_strobe_{us}"
            runs[us] = run
            if not (args.resume and (run / "run.log").is_file() and (run / "dacmain.txt").is_file()):
                draw_deck(nominal, trimdc_deck, run, us)
                todo.append(run)
        rows[corner] = (n, raw, word, runs)
        spice_dir = OUT / f"dacmain_{corner}" / "spice"

    run_decks(todo, spice_dir)
    for corner, (n, raw, word, runs) in rows.items():
        rows[corner] = (n, raw, word, {us: post(run) for us, run in runs.items()})
    return record(rows, nominal_rows, default)


if __name__ == "__main__":
    sys.exit(main())
