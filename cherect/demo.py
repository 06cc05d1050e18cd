# ---------------------------------------------------------------------------
# demo.py                 main bench at the typical corner, with its verdict
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cherect.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def row(name):
    for spec in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if spec["name"] == name:
            return spec
    raise SystemExit(f"demo: {LIMITS.name} has no row {name}")


def main():
    spec = row("rail_current")
    print("demo: rail04 at tt on the schematic: the carrier levelled to 200 mV at rfin, each pre-bias "
          "bracketed to 1 mV in short held runs, then 2,000 cycles into a rail held at 0.4 V "
          "(a few minutes on one core)", flush=True)
    command = ["signoff", "sim", "signoff/cherect.toml", "rail04", "--corner", "tt"]
    print("demo: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "demo.log"
    log.parent.mkdir(exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    figures = dict((match[1], float(match[2])) for match in map(FIGURE.match, done.stdout.splitlines()) if match)
    for name, value in figures.items():
        print(f"  {name:20s} {value:.6g}")
    if "iout_ua" not in figures:
        print(done.stdout[-2000:] + done.stderr[-2000:])
        print(f"demo: rail04 gave no iout_ua (log in {log.relative_to(ROOT)}), so the row is not judged")
        return 1
    met = figures["iout_ua"] >= spec["min"]
    print(f"demo: rail_current {figures['iout_ua']:.4g} uA against at least {spec['min']:g} uA at tt, schematic: "
          + ("met" if met else "missed"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
