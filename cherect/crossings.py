# ---------------------------------------------------------------------------
# crossings.py            block benches at the crossings of the ranges
# ---------------------------------------------------------------------------

import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
CELLS = ["stage", "clamp", "pgdet", "loadsw"]
LIMITS = [ROOT / "signoff" / "cherect.limits.toml", ROOT / "signoff" / "cherect.toml"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FALLBACK = re.compile(r"gmin stepping failed|source stepping failed|Transient op started", re.I)
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                     r"interrupted due to error|Unable to open input file", re.M)


class CrossingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Crossings and benches
# ---------------------------------------------------------------------------

@dataclass
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    about: str


CROSSINGS = [
    Crossing("slow_cold",   "ss", "wcs", 0,  "slow transistors and passives, 0 C"),
    Crossing("fast_hot_low", "ff", "bcs", 70, "fast transistors and passives, 70 C, detector also on 0.9 V"),
    Crossing("slow_fastrc", "ss", "bcs", 0,  "slow transistors, fast passives, 0 C"),
    Crossing("fast_slowrc", "ff", "wcs", 70, "fast transistors, slow passives, 70 C"),
]

# block, bench, kind (deck: plain deck and post; command: driver; clamp: I-V sweep)
BENCHES = [
    ("detector", "pgth",   "deck"),
    ("detector", "wake",   "deck"),
    ("detector", "idle",   "deck"),
    ("detector", "rail09", "deck"),
    ("clamp",    "clamp_iv", "clamp"),
    ("mult",     "rail04", "command"),
]

# The detector at the bottom of its rail range, fast and hot only. The rail
# sits below the falling threshold of every corner, so pg must stay low and
# the switch open.
RAIL09_DECK = """rail09: detector and switch on a 0.9 V rail, pd low
vramp   ramp    0       pwl(0 0 10u 0.9)
rramp   ramp    vstore  100
vpd     pd      0       0
xdet    vstore  pd  pg  0  pgdet
xsw     vstore  pg  pd  vload  0  loadsw
rtag    vload   0       1meg
ctag    vload   0       2p

.control
save v(vstore) v(pg) v(vload) i(vramp)
tran 50n 100u 0 50n
meas tran pg_max_v max v(pg) from=10u to=100u
meas tran vstore_v avg v(vstore) from=50u to=100u
meas tran vload_v avg v(vload) from=50u to=100u
meas tran irail avg i(vramp) from=50u to=100u
let leak09_na = vload_v / 1meg * 1e9
let i09_na = -irail * 1e9
echo "pg_max_v = $&pg_max_v"
echo "vstore09_v = $&vstore_v"
echo "leak09_na = $&leak09_na"
echo "i09_na = $&i09_na"
.endc
.end
"""

# rows of the project that only these runs judge
OWN_ROWS = [
    {"name": "rail09_pg_low", "figure": "rail09.pg_max_v", "max": 0.09,
     "about": "pg below 10% of a 0.9 V rail"},
    {"name": "rail09_off", "figure": "rail09.leak09_na", "max": 100,
     "about": "switch current into the tag load, 0.9 V rail"},
]


def wanted(crossing, bench):
    return bench != "rail09" or crossing.name == "fast_hot_low"


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def header(crossing):
    lines = [f"* crossing {crossing.name}: {crossing.about}",
             f".lib {MODELS / 'cornerMOSlv.lib'} mos_{crossing.process}",
             f".lib {MODELS / 'cornerMOShv.lib'} mos_{crossing.process}",
             f".lib {MODELS / 'cornerRES.lib'} res_{crossing.passives}",
             f".lib {MODELS / 'cornerCAP.lib'} cap_{crossing.passives}",
             f".lib {MODELS / 'cornerHBT.lib'} hbt_{crossing.passives}",
             f".lib {MODELS / 'cornerDIO.lib'} dio_{crossing.process}",
             ".option seed=1 method=gear reltol=1e-4",
             f".temp {crossing.temp:g}",
             ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def prepare(folder, crossing):
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted(glob.glob(str(OSDI / "*.osdi")))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "header.spice").write_text(header(crossing))
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise CrossingError(f"missing netlists {', '.join(missing)}; run make netlists")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in netlists))
    # clamp_iv reads corner.spice from its working folder
    (folder / "corner.spice").write_text(header(crossing))


def deck_text(bench):
    """The bench deck behind this folder's header and cells, its own corner and cell includes dropped."""
    if bench == "rail09":
        lines = RAIL09_DECK.splitlines()
    else:
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if line.strip().lower() == ".end":
            continue
        if words and words[0].lower() in (".include", ".inc") and \
                (words[1].endswith("corner.spice") or "xschem/" in words[1]):
            continue
        body.append(line)
    return [lines[0], ".include header.spice", ".include cells.spice"] + body + [".end"]


def environment(folder):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PYTHONPATH=str(ROOT),
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder))
    return env


def run(command, folder, log):
    """Run a command in the folder; returns its exit code, its output and the CPU seconds of its processes."""
    before = os.times()
    done = subprocess.run(command, cwd=folder, env=environment(folder), capture_output=True, text=True)
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    return done.returncode, text, cpu


def simulate(folder, crossing, block, bench, kind):
    """Run one bench at one crossing; returns figures, problems and CPU seconds."""
    prepare(folder, crossing)
    problems, figures, cpu = [], {}, 0.0
    if kind == "deck":
        (folder / "run.sp").write_text("\n".join(deck_text(bench)) + "\n")
        code, text, cpu = run(["ngspice", "-b", "run.sp"], folder, "run.log")
        problems += scan(text, code)
        if bench == "rail09":
            figures = parse(text)
        elif not problems:
            code, text, seconds = run([sys.executable, "-m", "cherect.post", bench], folder, "post.log")
            cpu += seconds
            figures = parse(text)
            if code:
                problems.append(f"post script exit {code}: {last(text)}")
    elif kind == "clamp":
        (folder / "run.sp").write_text("\n".join(deck_text(bench)) + "\n")
        code, text, cpu = run(["ngspice", "-b", "run.sp"], folder, "run.log")
        problems += scan(text, code)
        figures = parse(text)
    else:
        code, text, cpu = run([sys.executable, "-m", "cherect.rail", str(ROOT / "benches" / f"{bench}.sp")],
                              folder, "run.log")
        figures = parse(text)
        if code:
            problems.append(f"driver exit {code}: {last(text)}")
        for log in sorted(folder.glob("*.log")):
            if log.name != "run.log" and FALLBACK.search(log.read_text()):
                problems.append(f"operating point fell back in {log.name}")
    if not figures and not problems:
        problems.append("no figure printed")
    return figures, problems, cpu


def scan(text, code):
    problems = []
    if code:
        problems.append(f"ngspice exit {code}")
    if FALLBACK.search(text):
        problems.append("operating point fell back to a transient start")
    match = FAILURE.search(text)
    if match:
        problems.append(f"ngspice: {match.group(0).strip()}")
    return problems


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def last(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def rows():
    found = []
    for path in LIMITS:
        with open(path, "rb") as handle:
            found += [row for row in tomllib.load(handle).get("spec", []) if "samples" not in row]
    return found + OWN_ROWS


def judge(bench, figures, problems, table):
    """Verdict lines of every row on this bench's figures; a row whose figure is missing fails."""
    verdicts = []
    for row in table:
        name, _, figure = row["figure"].partition(".")
        if name != bench:
            continue
        value = figures.get(figure)
        if value is None:
            verdicts.append((row["name"], figure, None, "no figure" if not problems else "not run"))
            continue
        low, high = row.get("min"), row.get("max")
        ok = (low is None or value >= low) and (high is None or value <= high)
        verdict = "met" if ok else "MISSED"
        # a row stated at some corners only is shown against its limit but judges nothing here
        if "corners" in row and not ok:
            verdict = f"over, row at {'/'.join(row['corners'])} only"
        verdicts.append((row["name"], figure, value, verdict))
    return verdicts


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.crossings")
    parser.add_argument("--block", action="append", choices=sorted({item[0] for item in BENCHES}),
                        help="only these blocks (repeatable)")
    parser.add_argument("--crossing", action="append", choices=[item.name for item in CROSSINGS],
                        help="only these crossings (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="folder of the runs")
    arguments = parser.parse_args(argv)

    table = rows()
    failed = 0
    print("bench      crossing      figure             value        row                      limit          verdict")
    for block, bench, kind in BENCHES:
        if arguments.block and block not in arguments.block:
            continue
        for crossing in CROSSINGS:
            if arguments.crossing and crossing.name not in arguments.crossing:
                continue
            if not wanted(crossing, bench):
                continue
            folder = Path(arguments.out) / bench / crossing.name
            try:
                figures, problems, cpu = simulate(folder, crossing, block, bench, kind)
            except CrossingError as error:
                figures, problems, cpu = {}, [str(error)], 0.0
            verdicts = judge(bench, figures, problems, table)
            judged = {figure for _, figure, _, _ in verdicts}
            for row_name, figure, value, verdict in verdicts:
                row = next(item for item in table if item["name"] == row_name)
                shown = "" if value is None else f"{value:.6g}"
                print(f"{bench:<10} {crossing.name:<13} {figure:<18} {shown:<12} {row_name:<24} "
                      f"{limit_text(row):<14} {verdict}")
                failed += verdict in ("MISSED", "no figure", "not run")
            for figure, value in figures.items():
                if figure not in judged:
                    print(f"{bench:<10} {crossing.name:<13} {figure:<18} {value:<12.6g} {'(printed)':<24}")
            for problem in problems:
                print(f"{bench:<10} {crossing.name:<13} FAILED: {problem}")
                failed += 1
            print(f"{bench:<10} {crossing.name:<13} cpu_s = {cpu:.0f}")
            sys.stdout.flush()
    print(f"{failed} misses or failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
