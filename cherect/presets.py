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
ROUNDS = 20
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(bench, corner, shift):
    """One bench at one corner with every pre-bias preset moved by shift; returns its figures, runs and error."""
    environment = dict(os.environ, CHERECT_PRESET_SHIFT=f"{shift:+.3f}", CHERECT_SEARCH_ROUNDS=str(ROUNDS))
    folder = ROOT / "build" / "presets" / f"{bench}_{corner}_{'below' if shift < 0 else 'above'}"
    command = ["signoff", "sim", "signoff/cherect.toml", bench, "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}
    runs = folder / "spec" / bench / corner
    text = (runs / "command.log").read_text() if (runs / "command.log").is_file() else ""
    held = len(list(runs.glob(f"{bench}_hold*.sp")))
    balances = re.findall(rf"^{bench} balance (\w+): (.*)$", text, re.M)
    problem = next((line for line in text.splitlines() if line.startswith("rail:")), "")
    if not problem and done.returncode:
        problem = f"signoff sim exited with {done.returncode}"
    return figures, held, balances, problem


def all_runs():
    # two searches side by side, each with its own run folder, since every
    # search already runs four held runs at once
    cases = [(bench, corner, shift) for bench in BENCHES for corner in CORNERS for shift in SHIFTS]
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(cases, pool.map(lambda case: run(*case), cases)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cherect.presets RECORD", file=sys.stderr)
        return 2
    results = all_runs()

    lines = ["presets.txt             rail benches from presets 50 mV off the balance",
             "=" * 75, "",
             "Made by `make presets` (python3 -m cherect.presets runs/presets.txt), extracted",
             "multiplier with the schematic clamp, detector and switch, each bench run by",
             "`signoff sim signoff/cherect.toml BENCH --corner CORNER --out FOLDER` with",
             "CHERECT_PRESET_SHIFT moving every pre-bias preset by the stated offset and",
             f"CHERECT_SEARCH_ROUNDS={ROUNDS} allowing that many search rounds.", ""]
    status = 0
    for bench, figure in BENCHES.items():
        lines += [f"{bench}: {figure}", ""]
        for corner in CORNERS:
            values = []
            for shift in SHIFTS:
                figures, held, balances, problem = results[(bench, corner, shift)]
                value = figures.get(figure)
                values.append(value)
                shown = f"{value:.5g}" if value is not None else "none"
                lines.append(f"  {corner:8s} {shift * 1e3:+4.0f} mV  {figure} = {shown:>10s}  "
                             f"held runs {held}" + (f"  FAILED: {problem[:160]}" if problem else ""))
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
