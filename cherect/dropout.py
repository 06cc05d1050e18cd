# ---------------------------------------------------------------------------
# dropout.py              chain current after the carrier stops
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from . import measure, rail, raw
from .measure import MeasureError
from .raw import RawError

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
    if float(time[-1]) < later:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.4f} us, before {later * 1e6:.4f} us")
    if not prebias:
        raise MeasureError("no pre-bias traces to measure")
    before = stop - STOP_WINDOW / frequency
    delivered = measure.mean(time, current, later - LATE_WINDOW, later)
    found = {
        "reverse_na": max(0.0, -delivered) * 1e9,
        "ion_na": measure.cycle_mean(time, current, frequency, before, stop) * 1e9,
        "vstop_v": measure.worst([measure.cycle_mean(time, trace, frequency, before, stop) for trace in prebias], "max"),
        "vlater_v": measure.worst([measure.mean(time, trace, later - LATE_WINDOW, later) for trace in prebias], "max"),
    }
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def stopped(run, cycles, folder):
    """The levelled final run made again from its own presets, with the carrier stopped at its end and 10 us more."""
    deck = run.deck
    period = 1 / deck.frequency
    stop = cycles * period
    values = run.values | {"stop": stop}
    vectors = rail.simulate(deck, values, cycles + AFTER / period + 1, "dropout_stop", folder, tmax=STOP_STEP)
    return vectors, stop


def dropout(path, folder):
    deck = rail.read_deck(path)
    if "stop" not in deck.defaults:
        raise rail.RailError(f"{path}: the deck needs a numeric .param stop")
    run = rail.level(deck, folder, cycles=FINAL_CYCLES, window=FINAL_WINDOW)
    steady = rail.figures(run)

    vectors, stop = stopped(run, FINAL_CYCLES, folder)
    time = raw.vector(vectors, "time")
    prebias = [rail.evaluate(vectors, hold.expression) for hold in deck.holds if hold.prebias]
    found = after_stop(time, rail.evaluate(vectors, "i(vmult)"), prebias, stop, deck.frequency)

    for name in ("vpin_mv", "iout_na", "prebias_max_v", "held_pa"):
        measure.report(name, steady[name])
    for name, value in found.items():
        measure.report(name, value)

    # the steady state is judged after its figures are printed, as the rail benches do
    rail.check(run, steady)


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
