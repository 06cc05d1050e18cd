# ---------------------------------------------------------------------------
# dropout.py              chain current after the carrier stops
# ---------------------------------------------------------------------------

import sys

import numpy as np

from . import measure, rail, raw
from .measure import MeasureError

STOP_WINDOW = 10
RING_CYCLES = 200
AFTER = 10e-6
LATE_WINDOW = 100e-9
STOP_STEP = 1e-9
FINAL_CYCLES = 600
FINAL_WINDOW = 200


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def at_stop(time, current, prebias, stop, frequency):
    """Chain current and largest pre-bias over the last cycles before the carrier stops.

    current is the chain's output current into the rail, and prebias holds
    one trace for each rectifier, cathode less gate.
    """
    if stop <= 0:
        raise MeasureError(f"a stop at {stop:.4g} s cannot be measured")
    if not prebias:
        raise MeasureError("no pre-bias traces to measure")
    before = stop - STOP_WINDOW / frequency
    return {
        "ion_na": measure.cycle_mean(time, current, frequency, before, stop) * 1e9,
        "vstop_v": measure.worst([measure.cycle_mean(time, trace, frequency, before, stop) for trace in prebias], "max"),
    }


def after_stop(time, current, prebias, moment):
    """Current that the chain takes from the rail, and its largest pre-bias, just before moment.

    The rail loses charge to the chain when its output current is negative,
    so the figure is that current's magnitude, and 0 while it still delivers.
    """
    time = np.asarray(time, dtype=float)
    if moment <= LATE_WINDOW or float(time[-1]) < moment:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.4f} us, before {moment * 1e6:.4f} us")
    if not prebias:
        raise MeasureError("no pre-bias traces to measure")
    delivered = measure.mean(time, current, moment - LATE_WINDOW, moment)
    return {
        "reverse_na": max(0.0, -delivered) * 1e9,
        "vlater_v": measure.worst([measure.mean(time, trace, moment - LATE_WINDOW, moment) for trace in prebias], "max"),
    }


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def end_state(deck, vectors):
    """Held and followed parameters at the last point of a run, which the deck's .ic lines turn into node voltages."""
    return {item.param: float(rail.evaluate(vectors, item.expression)[-1]) for item in deck.holds + deck.follows}


def traces(deck, vectors):
    """Time, chain output current and each rectifier's pre-bias of one run."""
    prebias = [rail.evaluate(vectors, hold.expression) for hold in deck.holds if hold.prebias]
    return raw.vector(vectors, "time"), rail.evaluate(vectors, "i(vmult)"), prebias


def stopped(run, cycles, folder):
    """Carrier stopped at the end of the levelled final run, then 10 us with it off.

    The final run is made again from its own presets at its own step, so the
    chain reaches the stop in the state that was levelled, and runs on while
    the match rings down. The rest of the 10 us starts from that run's end
    state with the carrier off and the step capped at 1 ns, because a step of
    a fiftieth of a cycle would take 450,000 points there.
    """
    deck = run.deck
    period = 1 / deck.frequency
    stop = cycles * period
    ringing = rail.simulate(deck, run.values | {"stop": stop}, cycles + RING_CYCLES, "dropout_stop", folder)
    rest = AFTER - RING_CYCLES * period
    quiet = run.values | end_state(deck, ringing) | {"stop": 0.0}
    after = rail.simulate(deck, quiet, rest / period + 1, "dropout_after", folder, tmax=STOP_STEP)
    return ringing, stop, after, rest


def dropout(path, folder):
    deck = rail.read_deck(path)
    if "stop" not in deck.defaults:
        raise rail.RailError(f"{path}: the deck needs a numeric .param stop")
    run = rail.level(deck, folder, cycles=FINAL_CYCLES, window=FINAL_WINDOW)
    steady = rail.figures(run)

    ringing, stop, after, rest = stopped(run, FINAL_CYCLES, folder)
    found = at_stop(*traces(deck, ringing), stop, deck.frequency) | after_stop(*traces(deck, after), rest)

    for name in ("vpin_mv", "iout_na", "prebias_max_v", "held_pa"):
        measure.report(name, steady[name])
    for name in ("ion_na", "vstop_v", "vlater_v", "reverse_na"):
        measure.report(name, found[name])

    # the steady state is judged after its figures are printed, as the rail benches do
    rail.check(run, steady)


def main(argv=None):
    return rail.bench_main("dropout", dropout, argv)


if __name__ == "__main__":
    sys.exit(main())
