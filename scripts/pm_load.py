#==================================================================================================
# pm_load.py  phase margin against the load capacitance
#==================================================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/curves/pm_load.toml"

# ---- sweep
LOADS_PF = (10, 20, 50, 100)
CASES = (("tt", None), ("slow", None), ("fast", None), ("slow", 105.0))   # corner, temperature
CORNER_TEMPS = {"tt": 27.0, "slow": -40.0, "fast": 105.0}
LIMIT_DEG = 45.0

OUT = ROOT / "build" / "pm_load"
DOC = ROOT / "doc" / "pm-load.md"
PNG = ROOT / "doc" / "curve_pm_load.png"
DPI = 90


class PmLoadError(Exception):
    pass


# ---- reading one run of the loop bench
def code_margins(text):
    """The loop bench's lines 'code N: pm X deg, ugf Y Hz, ...' as {code: (pm_deg, ugf_hz)}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        m = re.match(r"code (\d+): pm ([-+0-9.eE]+) deg, ugf ([-+0-9.eE]+) Hz", line)
        if not m:
            raise PmLoadError(f"unreadable line of the loop bench: {line!r}")
        found[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if not found:
        raise PmLoadError("the loop bench printed no code")
    return found


def worst(margins):
    """(code, pm_deg) of the least phase margin."""
    code = min(margins, key=lambda c: margins[c][0])
    return code, margins[code][0]


def figure(text, name):
    m = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
    if not m:
        raise PmLoadError(f"the loop bench printed no {name}")
    return float(m.group(1))


def farads(text):
    """A SPICE capacitance (50p, 1e-10, 0.1n) in F."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text.strip().lower())
    if not m:
        raise PmLoadError(f"unreadable capacitance {text!r}")
    return float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)]


def deck_point(deck):
    """(temperature in C, load in pF) of a run deck: its .temp line and its last .param cl."""
    temps = re.findall(r"^\.temp\s+(\S+)", deck, re.M)
    loads = re.findall(r"^\.param\s+cl\s*=\s*(\S+)", deck, re.M)
    if not temps or not loads:
        raise PmLoadError("a run deck without its .temp or .param cl")
    return float(temps[-1]), round(farads(loads[-1]) * 1e12, 6)


def read_run(folder):
    corner = next((c for c in CORNER_TEMPS if folder.name == c or folder.name.startswith(c + "_")), None)
    if corner is None:
        raise PmLoadError(f"{folder} is a run of no known corner")
    temp, cl_pf = deck_point((folder / "run.sp").read_text())
    text = (folder / "run.log").read_text()
    code, pm = worst(code_margins(text))
    if abs(pm - figure(text, "pm_deg")) > 1e-3:
        raise PmLoadError(f"{folder}: pm_deg differs from its codes' least margin")
    return {"corner": corner, "temp": temp, "cl_pf": cl_pf, "pm_deg": pm, "code": code,
            "ugf_hz": figure(text, "ugf_hz"), "irest_ua": figure(text, "irest_ua")}


# ---- the table
def case_of(point):
    temp = None if point["temp"] == CORNER_TEMPS[point["corner"]] else point["temp"]
    return point["corner"], temp


def table(points):
    """{(corner, temperature): {cl_pf: point}} over CASES and LOADS_PF, each exactly once."""
    grid = {case: {} for case in CASES}
    for p in points:
        case = case_of(p)
        if case not in grid or p["cl_pf"] not in LOADS_PF:
            continue
        if p["cl_pf"] in grid[case]:
            raise PmLoadError(f"two runs of {case} at {p['cl_pf']:g} pF")
        grid[case][p["cl_pf"]] = p
    for case, row in grid.items():
        missing = [cl for cl in LOADS_PF if cl not in row]
        if missing:
            raise PmLoadError(f"no run of {case} at {', '.join(f'{c:g}' for c in missing)} pF")
    return grid


def largest_load(grid, limit=LIMIT_DEG):
    """The largest swept load up to which every case keeps the limit, or None."""
    best = None
    for cl in sorted(LOADS_PF):
        if all(row[cl]["pm_deg"] >= limit for row in grid.values()):
            best = cl
        else:
            break
    return best


# ---- runs
def sh(cmd, log):
    with open(log, "w") as f:
        subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    # signoff sim exits non-zero when a row misses, as the larger loads will: only a run that did
    # not finish counts as a failure here, and each run's own figures are read after it
    if "Not a sign-off." not in log.read_text():
        sys.exit(f"pm-load: {' '.join(cmd)} failed; see {log}")


def commands(cores):
    loads = "cl=" + ",".join(f"{cl}p" for cl in LOADS_PF)
    runs = {"corners": ["--corner", "tt,slow,fast", "--at", loads],
            "slow_hot": ["--corner", "slow", "--at", "temp=105", "--at", loads]}
    return {name: ["signoff", "sim", CONFIG, "loop", *args, "-j", str(cores), "--out",
                   str((OUT / name).relative_to(ROOT))] for name, args in runs.items()}


def simulate(cores):
    OUT.mkdir(parents=True, exist_ok=True)
    for name, cmd in commands(cores).items():
        sh(cmd, OUT / f"{name}.log")


def collect():
    folders = sorted(OUT.glob("*/spec/loop/*/"))
    if not folders:
        raise PmLoadError(f"no loop runs under {OUT}")
    return [read_run(f) for f in folders]


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# ---- record
def case_name(case):
    corner, temp = case
    return corner if temp is None else f"{corner}, {temp:g} C"


def write_doc(grid, commands):
    best = largest_load(grid)
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "ip", "benches", "layout", "signoff")
    lines = ["# Phase margin against the load capacitance", "",
             "Generated by scripts/pm_load.py (`make pm-load`); do not edit.", "",
             "The buffer follows the ladder in RUN with the trim balanced, and drives 10 kOhm in parallel",
             "with the load capacitance below. Each figure is the loop bench's worst phase margin over its",
             "codes (2, 4, 8, 16, 128, 240, 252 and every 2 codes across the measured hand-over), with the",
             "code where it falls, from the extracted eu_core and the schematics of the other blocks.", "",
             "## 1. Phase margin", "",
             "The worst phase margin at each corner and load is given in the next table.", "",
             "| corner | " + " | ".join(f"{cl} pF" for cl in LOADS_PF) + " |",
             "|---|" + "---|" * len(LOADS_PF)]
    for case, row in grid.items():
        cells = [f"{row[cl]['pm_deg']:.1f} deg (code {row[cl]['code']})" for cl in LOADS_PF]
        lines.append(f"| {case_name(case)} | " + " | ".join(cells) + " |")
    lines += [""]
    if best is None:
        lines.append(f"No swept load keeps {LIMIT_DEG:g} degrees at every corner and code.")
    else:
        lines.append(f"The largest swept load that keeps {LIMIT_DEG:g} degrees at every corner and code is "
                     f"{best} pF.")
    lines += ["", "## 2. Run", "",
              f"The commands were run on commit {commit}"
              + (" with local changes." if changed else " with no local changes.") + "", "", "```"]
    lines += commands + ["```", ""]
    DOC.write_text("\n".join(lines))


def plot(grid):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.2))
    for case, row in grid.items():
        ax.plot(LOADS_PF, [row[cl]["pm_deg"] for cl in LOADS_PF], marker="o", label=case_name(case))
    ax.axhline(LIMIT_DEG, color="grey", linestyle="--", linewidth=1)
    ax.set_xscale("log")
    ax.set_xticks(LOADS_PF, [str(cl) for cl in LOADS_PF])
    ax.set_xlabel("load capacitance (pF), with 10 kOhm")
    ax.set_ylabel("worst phase margin (deg)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    ax.set_title("loop bench, extracted eu_core", fontsize=8)
    fig.tight_layout()
    fig.savefig(PNG, dpi=DPI)


def main():
    parser = argparse.ArgumentParser(description="phase margin against the load capacitance")
    parser.add_argument("cores", nargs="?", type=int, default=2)
    parser.add_argument("--resume", action="store_true", help="read the runs already in build/pm_load")
    args = parser.parse_args()
    if not args.resume:
        simulate(args.cores)
    try:
        grid = table(collect())
    except PmLoadError as error:
        sys.exit(f"pm-load: {error}")
    write_doc(grid, [" ".join(cmd) for cmd in commands(args.cores).values()])
    plot(grid)
    for case, row in grid.items():
        print(case_name(case), " ".join(f"{cl}pF:{row[cl]['pm_deg']:.1f}" for cl in LOADS_PF))
    print(f"largest load at {LIMIT_DEG:g} deg: {largest_load(grid)} pF")


if __name__ == "__main__":
    main()
