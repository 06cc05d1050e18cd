# ---------------------------------------------------------------------------
# dropout.py              chain current after the carrier stops
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import measure, rail, raw
from .measure import MeasureError
from .raw import RawError

ON_CYCLES = 100
STOP_WINDOW = 10
AFTER = 10e-6
LATE_WINDOW = 100e-9
STOP_STEP = 1e-9
FINAL_CYCLES = 600
FINAL_WINDOW = 200


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def after_stop(time, current, prebias, stop, frequency, after=AFTER):
    """Chain current and largest pre-bias at the stop and a time after it.

    current is the chain's output current into the rail, so the rail loses
    charge to the chain when it is negative. prebias holds one trace for each
    rectifier, cathode less gate.
    """
    time = np.asarray(time, dtype=float)
    if stop <= 0 or after <= LATE_WINDOW:
        raise MeasureError(f"a stop at {stop:.4g} s with {after:.4g} s after it cannot be measured")
    later = stop + after
    if float(time[-1]) < later * (1 - 1e-9):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3f} us, before {later * 1e6:.3f} us")
    if not prebias:
        raise MeasureError("no pre-bias traces to measure")
    before = stop - STOP_WINDOW / frequency
    end = min(later, float(time[-1]))
    delivered = measure.mean(time, current, end - LATE_WINDOW, end)
    found = {
        "reverse_na": max(0.0, -delivered) * 1e9,
        "ion_na": measure.cycle_mean(time, current, frequency, before, stop) * 1e9,
        "vstop_v": measure.worst([measure.cycle_mean(time, trace, frequency, before, stop) for trace in prebias], "max"),
        "vlater_v": measure.worst([measure.mean(time, trace, end - LATE_WINDOW, end) for trace in prebias], "max"),
    }
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def end_state(run):
    """Parameters that start a new run where this one ended."""
    time = raw.vector(run.vectors, "time")
    values = dict(run.values)
    for follow in run.deck.follows:
        values[follow.param] = measure.cycle_mean(time, rail.evaluate(run.vectors, follow.expression),
                                                  run.deck.frequency, run.start, run.end)
    for hold in run.deck.holds:
        values[hold.param] = measure.cycle_mean(time, rail.evaluate(run.vectors, hold.expression),
                                                run.deck.frequency, run.start, run.end)
    return values


def stopped(deck, values, folder):
    """The carrier on for ON_CYCLES from the end state, then off for AFTER."""
    period = 1 / deck.frequency
    stop = ON_CYCLES * period
    values = values | {"stop": stop}
    cycles = ON_CYCLES + AFTER / period
    vectors = rail.simulate(deck, values, cycles, "dropout_stop", folder, tmax=STOP_STEP)
    return vectors, stop


def dropout(path, folder):
    deck = rail.read_deck(path)
    if "stop" not in deck.defaults:
        raise rail.RailError(f"{path}: the deck needs a numeric .param stop")
    run = rail.level(deck, folder, cycles=FINAL_CYCLES, window=FINAL_WINDOW)
    steady = rail.figures(run)
    rail.check(run, steady)

    vectors, stop = stopped(deck, end_state(run), folder)
    time = raw.vector(vectors, "time")
    prebias = [rail.evaluate(vectors, hold.expression) for hold in deck.holds if hold.prebias]
    found = after_stop(time, rail.evaluate(vectors, "i(vmult)"), prebias, stop, deck.frequency)

    measure.report("vpin_mv", steady["vpin_mv"])
    measure.report("iout_na", steady["iout_na"])
    measure.report("prebias_max_v", steady["prebias_max_v"])
    for name, value in found.items():
        measure.report(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.dropout")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)
    try:
        dropout(arguments.deck, rail.environment()[2])
    except (rail.RailError, MeasureError, RawError) as error:
        print(f"dropout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
