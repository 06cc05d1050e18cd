# ---------------------------------------------------------------------------
# presets.py              rail benches from presets off the balance
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
SHIFTS = [-0.05, 0.05]
BENCHES = {"rail04": "iout_ua", "rail30": "clamp_excess_na"}
AGREEMENT = 0.05
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(bench, corner, shift):
    """One bench at one corner with every pre-bias preset moved by shift; returns its figures, runs and error."""
    environment = dict(os.environ, CHERECT_PRESET_SHIFT=f"{shift:+.3f}")
    command = ["signoff", "sim", "signoff/cherect.toml", bench, "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    log = ROOT / "build" / "signoff" / f"cherect.sim.{bench}" / "spec" / bench / corner / "command.log"
    text = log.read_text() if log.is_file() else ""
    searches = len(re.findall(rf"^{bench} hold \d+:", text, re.M))
    balances = re.findall(rf"^{bench} balance (\w+): (.*)$", text, re.M)
    problem = next((line for line in text.splitlines() if line.startswith("rail:")), "")
    if not problem and done.returncode:
        problem = f"signoff sim exited with {done.returncode}"
    return figures, searches, balances, problem


def bench_series(bench):
    # runs of one bench go one after the other, because signoff sim empties
    # the bench's folder first
    return {(corner, shift): run(bench, corner, shift) for corner in CORNERS for shift in SHIFTS}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cherect.presets RECORD", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(len(BENCHES)) as pool:
        results = dict(zip(BENCHES, pool.map(bench_series, BENCHES)))

    lines = ["presets.txt             rail benches from presets 50 mV off the balance",
             "=" * 75, "",
             "Made by `make presets` (python3 -m cherect.presets runs/presets.txt), schematic, each",
             "bench run by `signoff sim signoff/cherect.toml BENCH --corner CORNER` with",
             "CHERECT_PRESET_SHIFT moving every pre-bias preset by the stated offset.", ""]
    status = 0
    for bench, figure in BENCHES.items():
        lines += [f"{bench}: {figure}", ""]
        for corner in CORNERS:
            values = []
            for shift in SHIFTS:
                figures, searches, balances, problem = results[bench][(corner, shift)]
                value = figures.get(figure)
                values.append(value)
                shown = f"{value:.5g}" if value is not None else "none"
                lines.append(f"  {corner:8s} {shift * 1e3:+4.0f} mV  {figure} = {shown:>10s}  "
                             f"search runs {searches}" + (f"  FAILED: {problem[:160]}" if problem else ""))
                lines += [f"      {name}: {text}" for name, text in balances]
            if None in values:
                verdict = "no figure from both sides"
                status = 1
            else:
                spread = abs(values[0] - values[1]) / max(abs(values[0]), abs(values[1]), 1e-30)
                verdict = f"sides agree within {spread * 100:.2f}%" + ("" if spread <= AGREEMENT else f", more than {AGREEMENT * 100:.0f}%")
                status |= spread > AGREEMENT
            lines += [f"  {corner:8s} {verdict}", ""]
    Path(argv[0]).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
