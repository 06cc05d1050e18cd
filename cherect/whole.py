# ---------------------------------------------------------------------------
# whole.py                whole-macro benches
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import detector, measure, rail, raw
from .measure import MeasureError

BALANCE_RUNS = 4
BALANCE_CURRENT = 20e-9
BALANCE_STEP = 0.4
BALANCE_BRACKET = 0.01
WHOLE_WINDOW = 200
POST_WAKE_CYCLES = 800
WAKE_MARGIN = 1.1
MAX_CYCLES = 10000
START_BELOW = 0.25
THRESHOLD_DECK = Path(__file__).resolve().parent.parent / "benches" / "pgth.sp"


@dataclasses.dataclass
class Preset:
    rail: float
    emf: float
    wake_us: float = None


# Balance rail and EMF found by the search at each corner, and the wake time
# of the main run after its start, so that the search normally ends in a
# few runs and the main run stops soon after the window that follows the
# wake. A corner that is not listed, or has no wake, starts from the deck's
# defaults or runs MAX_CYCLES. These follow the multiplier, so they are
# refreshed whenever the chain changes (drawn core, extracted, CI run of
# c4f79d9, and runs from START_BELOW under the threshold).
#
# At ss_cold the rail declines under the tag load after the wake, and pg
# fell 2.4 us after it in a run of 8,721 cycles, so that corner runs
# MAX_CYCLES to show what the tag is left with.
PRESETS = {
    ("tt", 27.0): Preset(rail=2.0315, emf=0.068855, wake_us=4.5),
    ("ss", 0.0):  Preset(rail=1.548, emf=0.10299),
    ("ff", 70.0): Preset(rail=2.262, emf=0.29775, wake_us=0.8),
}


# ---------------------------------------------------------------------------
# Falling threshold of this corner
# ---------------------------------------------------------------------------

def falling_threshold(folder):
    """Rising and falling thresholds from the slow-ramp deck on the same cells and corner."""
    header, netlist, _ = rail.environment()
    lines = [f"* falling threshold for whole", f".include {header.resolve()}", f".include {netlist.resolve()}"]
    lines += [line for line in THRESHOLD_DECK.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    lines.append(".end")
    deck = Path(folder) / "whole_pgth.sp"
    deck.write_text("\n".join(lines) + "\n")
    (Path(folder) / "pgth.raw").unlink(missing_ok=True)
    rail.run_ngspice(deck, folder)
    vectors = raw.read(Path(folder) / "pgth.raw")
    time, vstore, pg = (raw.vector(vectors, name) for name in ("time", "v(vstore)", "v(pg)"))
    found = detector.ramp_thresholds(time, vstore, pg)
    if found.get("fall") is None:
        raise MeasureError("the threshold ramp shows no falling edge of pg")
    return found["rise"], found["fall"]


# ---------------------------------------------------------------------------
# Corner presets
# ---------------------------------------------------------------------------

def corner_key(header_text):
    """Process and temperature of a corner header, for its presets."""
    process = re.search(r"cornerMOSlv\.lib\S*\s+mos_(\w+)", header_text)
    temperature = re.search(r"^\s*\.temp\s+(\S+)", header_text, re.M | re.I)
    if not process or not temperature:
        return None
    try:
        return process[1].lower(), float(temperature[1])
    except ValueError:
        return None


def preset(deck, header_text):
    found = PRESETS.get(corner_key(header_text))
    if found is None:
        return Preset(rail=deck.defaults["vend"], emf=deck.defaults[deck.emf])
    return found


def run_cycles(start, frequency):
    """Main-run length: the expected wake with a margin, then the settling and window after it."""
    if start.wake_us is None:
        return MAX_CYCLES
    wake = math.ceil(start.wake_us * 1e-6 * frequency * WAKE_MARGIN)
    return min(MAX_CYCLES, wake + POST_WAKE_CYCLES)


def needs_longer(time, vstore, rises, frequency, vrise):
    """Cycles for a second main run when this one ends too soon after, or before, the wake; None when it is long enough."""
    end = float(time[-1])
    cycles = round(end * frequency)
    if rises:
        if (end - rises[0]) * frequency >= POST_WAKE_CYCLES:
            return None
        wake = rises[0]
    else:
        # rail slope over the last fifth of the run, extrapolated to the rising threshold
        tail = time >= 0.8 * end
        slope = np.polyfit(time[tail], vstore[tail], 1)[0] if np.count_nonzero(tail) > 2 else 0.0
        if slope <= 0 or vstore[-1] >= vrise:
            return None
        wake = end + (vrise - float(vstore[-1])) / slope
    # a second run is made only where the bound leaves room for the wake and what follows it
    if math.ceil(wake * frequency) + POST_WAKE_CYCLES > MAX_CYCLES:
        return None
    following = min(MAX_CYCLES, math.ceil(wake * frequency * WAKE_MARGIN) + POST_WAKE_CYCLES)
    return following if following > cycles else None


# ---------------------------------------------------------------------------
# Whole circuit from a 0.7 V rail
# ---------------------------------------------------------------------------

def held(deck, rail_volts):
    """The whole deck with its rail held, for levelling at the end state."""
    lines = list(deck.lines) + [f"vhold vstore 0 {rail_volts:.6g}"]
    means = [("hold_ua", "i(vhold)", 1e6)]
    return dataclasses.replace(deck, lines=lines, means=means, holds=[], follows=[])


def level_held(deck, rail_volts, emf, tag, folder, power=None):
    """EMF that gives the stated amplitude with the rail held, the current the rail then takes, and the exponent seen."""
    fixed = held(deck, rail_volts)
    # the presets follow the held rail, so that the start check compares against it
    values, history, currents = {deck.emf: emf, "v0": rail_volts, "lowrail": rail_volts}, [], []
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


def next_rail(history, rail_volts, current):
    """Next held rail: a secant step inside the bracket once the current has changed sign, else a fixed step."""
    below = [point for point in history if point[1] > 0]
    above = [point for point in history if point[1] < 0]
    following = rail._secant(history, 0.0) if len(history) > 1 else None
    if below and above:
        low, high = max(below)[0], min(above)[0]
        if following is None or not min(low, high) < following < max(low, high):
            following = (low + high) / 2
        return following
    if following is None:
        following = rail_volts + (BALANCE_STEP if current > 0 else -BALANCE_STEP)
    return min(max(following, rail_volts - BALANCE_STEP), rail_volts + BALANCE_STEP)


def bracket_width(history):
    below = [point[0] for point in history if point[1] > 0]
    above = [point[0] for point in history if point[1] < 0]
    if not below or not above:
        return None
    return abs(min(above, key=lambda volts: abs(volts - max(below))) - max(below))


def steady_state(deck, folder, start):
    """Rail at which the macro, awake with its tag load, takes no current from a held rail at 600 mV.

    Where the held current jumps across the bracket (the detector switches
    the tag load in or out within it) the search stops once the bracket is
    BALANCE_BRACKET wide, and the carrier stays levelled at its last rail.
    """
    rail_volts, emf = start.rail, start.emf
    history, power = [], None
    for attempt in range(BALANCE_RUNS):
        emf, amplitude, current, power = level_held(deck, rail_volts, emf, f"whole_balance{attempt + 1}", folder, power)
        history.append((rail_volts, current))
        if abs(current) <= BALANCE_CURRENT:
            break
        width = bracket_width(history)
        if width is not None and width <= BALANCE_BRACKET:
            print(f"whole: the held current jumps within {width * 1e3:.1f} mV near {rail_volts:.3f} V, "
                  "so the rail has no balance there", file=sys.stderr)
            break
        if attempt < BALANCE_RUNS - 1:
            rail_volts = next_rail(history, rail_volts, current)
    measure.check_level(amplitude, deck.amplitude, rail.LEVEL_TOLERANCE)
    return rail_volts, emf, amplitude, current


def whole(path, folder):
    deck = rail.read_deck(path)
    header = rail.environment()[0]
    start = preset(deck, header.read_text())
    vrise, vfall = falling_threshold(folder)

    # The chain's input resistance hangs on the rail, so the carrier is
    # levelled where the circuit ends up: at the rail that a held source
    # must neither feed nor sink.
    rail_end, emf, amplitude, current = steady_state(deck, folder, start)

    # Start START_BELOW under this corner's rising threshold, with every
    # pre-bias capacitor empty, which is the slowest climb from there. From
    # 0.7 V the drawn core would need about 28 us at ss_cold (note 4.14); the
    # charge bench covers the rail's climb from 0.7 V with the detector awake.
    start_rail = vrise - START_BELOW
    values = {deck.emf: emf, "v0": start_rail, "lowrail": start_rail}
    cycles = run_cycles(start, deck.frequency)
    for attempt in range(2):
        vectors = rail.simulate(deck, values, cycles, "whole_run" if attempt == 0 else "whole_run2", folder)
        time = raw.vector(vectors, "time")
        vstore, vload, pg = (raw.vector(vectors, name) for name in ("v(vstore)", "v(vload)", "v(pg)"))
        changes = measure.edges(time, pg, vstore)
        rises = [moment for moment, sense in changes if sense > 0]
        longer = needs_longer(time, vstore, rises, deck.frequency, vrise) if attempt == 0 else None
        if longer is None:
            break
        print(f"whole: {cycles} cycles end too soon after the wake, made again with {longer}", file=sys.stderr)
        cycles = longer
    final = rail.examine(deck, values, vectors, WHOLE_WINDOW)

    measure.report("vstart_v", values["v0"])
    measure.report("vpin_mv", amplitude * 1e3)
    measure.report("pav_dbm", 10 * math.log10(emf ** 2 / (8 * deck.resistance) / 1e-3))
    measure.report("vsteady_v", rail_end)
    measure.report("isteady_ua", current * 1e6)
    measure.report("cycles", round(float(time[-1]) * deck.frequency))
    measure.report("vpin_end_mv", final.amplitude * 1e3)
    measure.report("vstore_v", measure.cycle_mean(time, vstore, deck.frequency, final.start, final.end))
    measure.report("vload_v", measure.cycle_mean(time, vload, deck.frequency, final.start, final.end))
    measure.report("pg_edges", len(changes))
    measure.report("vfall_v", vfall)

    # A macro that never wakes has no hold margin; its other figures already
    # fail their rows, so the run ends without that figure and says why.
    if not rises:
        tail = time >= 0.8 * time[-1]
        slope = np.polyfit(time[tail], vstore[tail], 1)[0]
        reach = f", which it would reach at about {(time[-1] + (vrise - vstore[-1]) / slope) * 1e6:.0f} us" if slope > 0 else ""
        print(f"whole: pg never rises in {time[-1] * 1e6:.2f} us; the rail ends at {vstore[-1]:.3f} V, moving "
              f"{slope * 1e-6 * 1e3:+.2f} mV/us, against a rising threshold of {vrise:.3f} V{reach}, "
              "so hold_margin_v has no value", file=sys.stderr)
        return
    measure.report("twake_us", rises[0] * 1e6)
    if (time[-1] - rises[0]) * deck.frequency < WHOLE_WINDOW:
        raise MeasureError(f"pg rises {(time[-1] - rises[0]) * 1e6:.3f} us before the end, inside the window")
    measure.report("hold_margin_v", float(vstore[time >= rises[0]].min()) - vfall)


def main(argv=None):
    return rail.bench_main("whole", whole, argv)


if __name__ == "__main__":
    sys.exit(main())
