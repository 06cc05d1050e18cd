# ---------------------------------------------------------------------------
# whole.py                whole-macro benches
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

from . import detector, measure, rail, raw
from .measure import MeasureError
from .raw import RawError

LEAK_WINDOW = 10e-6
WHOLE_CYCLES = 10800
BALANCE_RUNS = 3
BALANCE_CURRENT = 20e-9
BALANCE_STEP = 0.4
WHOLE_WINDOW = 200
THRESHOLD_DECK = Path(__file__).resolve().parent.parent / "benches" / "pgth.sp"


# ---------------------------------------------------------------------------
# Power-down leakage
# ---------------------------------------------------------------------------

def leak(path):
    """Rail current over the last 10 us, the rail ramped and held."""
    vectors = raw.read(path)
    time = raw.vector(vectors, "time")
    current = -raw.vector(vectors, "i(vrail)")
    end = float(time[-1])
    if end < 2 * LEAK_WINDOW:
        raise MeasureError(f"the run ends at {end * 1e6:.1f} us, too short for a {LEAK_WINDOW * 1e6:.0f} us window")
    measure.report("i_na", measure.mean(time, current, end - LEAK_WINDOW, end) * 1e9)


# ---------------------------------------------------------------------------
# Falling threshold of this corner
# ---------------------------------------------------------------------------

def falling_threshold(folder):
    """Run the slow-ramp threshold deck on the same cells and corner."""
    header, netlist, _ = rail.environment()
    lines = [f"* falling threshold for whole", f".include {header.resolve()}", f".include {netlist.resolve()}"]
    lines += [line for line in THRESHOLD_DECK.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    lines.append(".end")
    deck = Path(folder) / "whole_pgth.sp"
    deck.write_text("\n".join(lines) + "\n")
    (Path(folder) / "pgth.raw").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "whole_pgth.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if rail.ERRORS.search(line)]
    if done.returncode != 0 or problems:
        raise rail.RailError(f"ngspice failed on {deck}: {'; '.join(problems[:2]) or f'exit code {done.returncode}'}")
    vectors = raw.read(Path(folder) / "pgth.raw")
    time, vstore, pg = (raw.vector(vectors, name) for name in ("time", "v(vstore)", "v(pg)"))
    found = detector.ramp_thresholds(time, vstore, pg)
    if found.get("fall") is None:
        raise MeasureError("the threshold ramp shows no falling edge of pg")
    return found["fall"]


# ---------------------------------------------------------------------------
# Whole circuit from a 0.7 V rail
# ---------------------------------------------------------------------------

def held(deck, rail_volts):
    """The whole deck with its rail held, for levelling at the end state."""
    lines = list(deck.lines) + [f"vhold vstore 0 {rail_volts:.6g}", f".param v0={rail_volts:.6g}"]
    means = [("hold_ua", "i(vhold)", 1e6)]
    return dataclasses.replace(deck, lines=lines, means=means, holds=[], follows=[])


def level_held(deck, rail_volts, emf, tag, folder, power=None):
    """EMF that gives the stated amplitude with the rail held, the current the rail then takes, and the exponent seen."""
    fixed = held(deck, rail_volts)
    values, history, currents = {deck.emf: emf}, [], []
    for attempt in range(rail.LEVEL_RUNS):
        vectors = rail.simulate(fixed, values, rail.SHORT_CYCLES, f"{tag}_level{attempt + 1}", folder)
        run = rail.examine(fixed, values, vectors, rail.SHORT_WINDOW)
        time = raw.vector(vectors, "time")
        current = measure.cycle_mean(time, raw.vector(vectors, "i(vhold)"), deck.frequency, run.start, run.end)
        print(f"{tag} level {attempt + 1} at {rail_volts:.3f} V: {deck.emf} = {values[deck.emf]:.6g}, "
              f"amplitude {run.amplitude * 1e3:.3f} mV, rail takes {current * 1e6:+.4f} uA", file=sys.stderr)
        history.append((values[deck.emf], run.amplitude))
        currents.append(current)
        if abs(measure.level_error(run.amplitude, deck.amplitude)) <= rail.LEVEL_TOLERANCE / 2:
            break
        # the first step at a new rail takes the exponent seen at the last one
        values[deck.emf] = rail._next_emf(history, deck.amplitude, power if len(history) == 1 else None)
    best = min(range(len(history)), key=lambda index: abs(history[index][1] - deck.amplitude))
    return history[best][0], history[best][1], currents[best], rail._power(history)


def steady_state(deck, folder):
    """Rail at which the macro, awake with its tag load, takes no current from a held rail at 600 mV."""
    rail_volts, emf = deck.defaults["vend"], deck.defaults[deck.emf]
    history, power = [], None
    for attempt in range(BALANCE_RUNS):
        emf, amplitude, current, power = level_held(deck, rail_volts, emf, f"whole_balance{attempt + 1}", folder, power)
        history.append((rail_volts, current))
        if abs(current) <= BALANCE_CURRENT:
            break
        following = rail._secant(history, 0.0) if len(history) > 1 else None
        if following is None:
            following = rail_volts + (BALANCE_STEP if current > 0 else -BALANCE_STEP)
        rail_volts = min(max(following, rail_volts - BALANCE_STEP), rail_volts + BALANCE_STEP)
    else:
        # the last rail tried is the one whose carrier was levelled
        rail_volts = history[-1][0]
    measure.check_level(amplitude, deck.amplitude, rail.LEVEL_TOLERANCE)
    return rail_volts, emf, amplitude


def whole(path, folder):
    deck = rail.read_deck(path)
    vfall = falling_threshold(folder)

    # The chain's input resistance hangs on the rail, so the carrier is
    # levelled where the circuit ends up: at the rail that a held source
    # must neither feed nor sink.
    rail_end, emf, amplitude = steady_state(deck, folder)
    values = {deck.emf: emf}
    vectors = rail.simulate(deck, values, WHOLE_CYCLES, "whole_run", folder)
    final = rail.examine(deck, values, vectors, WHOLE_WINDOW)
    time = raw.vector(vectors, "time")
    vstore, vload, pg = (raw.vector(vectors, name) for name in ("v(vstore)", "v(vload)", "v(pg)"))

    changes = measure.edges(time, pg, vstore)
    rises = [moment for moment, sense in changes if sense > 0]
    measure.report("vpin_mv", amplitude * 1e3)
    measure.report("pav_dbm", 10 * math.log10(emf ** 2 / (8 * deck.resistance) / 1e-3))
    measure.report("vsteady_v", rail_end)
    measure.report("vpin_end_mv", final.amplitude * 1e3)
    measure.report("vstore_v", measure.cycle_mean(time, vstore, deck.frequency, final.start, final.end))
    measure.report("vload_v", measure.cycle_mean(time, vload, deck.frequency, final.start, final.end))
    measure.report("pg_edges", len(changes))
    measure.report("vfall_v", vfall)

    # A macro that never wakes has no hold margin; its other figures already
    # fail their rows, so the run ends without that figure and says why.
    if not rises:
        print(f"whole: pg never rises; the rail ends at {vstore[-1]:.3f} V, so hold_margin_v has no value", file=sys.stderr)
        return
    measure.report("twake_us", rises[0] * 1e6)
    measure.report("hold_margin_v", float(vstore[time >= rises[0]].min()) - vfall)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.whole")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)
    try:
        whole(arguments.deck, rail.environment()[2])
    except (rail.RailError, MeasureError, RawError) as error:
        print(f"whole: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
