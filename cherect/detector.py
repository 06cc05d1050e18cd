# ---------------------------------------------------------------------------
# detector.py             post scripts of the detector benches
# ---------------------------------------------------------------------------

import numpy as np

from . import measure, raw
from .measure import MeasureError

TAG_OHMS = 1e6
EARLY_RAIL = 1.0
ON_FRACTION = 0.1


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def _signals(path, *names):
    vectors = raw.read(path)
    return [raw.vector(vectors, name) for name in names]


def switch_on_time(time, rail, gate, start):
    """First time after start from which the switch gate stays below 10% of the rail."""
    return measure.settle_time(time, gate - ON_FRACTION * rail, 0.0, start)


def early_load(time, rail, load, limit=EARLY_RAIL):
    """Highest load rail while the storage rail is still below limit (from the start of the run)."""
    above = np.nonzero(rail >= limit)[0]
    if len(above) == 0:
        raise MeasureError(f"the rail never reaches {limit:.3g} V")
    if above[0] == 0:
        raise MeasureError("the rail starts above the early-wake limit")
    return float(np.max(load[:above[0]]))


def ramp_thresholds(time, rail, pg):
    """Rail at the first pg rise before the ramp's peak and at the first pg fall after it.

    The ramp direction comes from the peak, not the local slope. The rail dips
    through its source resistor when the switch closes onto the tag load, and
    that dip comes after pg starts to rise, so the rising threshold is the
    highest rail up to the edge and the falling one the lowest rail after the
    peak up to the edge.
    """
    peak_index = int(np.argmax(rail))
    peak = float(time[peak_index])
    found = {"rise": None, "fall": None}
    for moment, sense in measure.edges(time, pg, rail):
        index = int(np.searchsorted(time, moment, side="right"))
        if sense > 0 and moment <= peak and found["rise"] is None:
            found["rise"] = float(np.max(rail[:index]))
        if sense < 0 and moment > peak and found["fall"] is None:
            found["fall"] = float(np.min(rail[peak_index:index]))
    if found["rise"] is None:
        raise MeasureError("pg never rises while the rail rises")
    return found


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def pgth(path):
    time, rail, pg = _signals(path, "time", "v(vstore)", "v(pg)")
    found = ramp_thresholds(time, rail, pg)
    if found["fall"] is None:
        raise MeasureError("pg never falls while the rail falls")
    measure.report("vrise_v", found["rise"])
    measure.report("vfall_v", found["fall"])


def wake(path):
    time, slow, slow_pg, slow_load = _signals(path, "time", "v(slow)", "v(slow_pg)", "v(slow_load)")
    fast, fast_gate, fast_load = _signals(path, "v(fast)", "v(xfast_switch.gate)", "v(fast_load)")
    hold04, hold07 = _signals(path, "v(hold04_load)", "v(hold07_load)")

    rise = ramp_thresholds(time, slow, slow_pg)["rise"]
    crossing = measure.rail_crossing(time, fast, rise)
    on = switch_on_time(time, fast, fast_gate, crossing)
    early = measure.worst([early_load(time, slow, slow_load), early_load(time, fast, fast_load)], "max")

    measure.report("ton_us", (on - crossing) * 1e6)
    measure.report("early_v", early)
    measure.report("leak04_na", hold04[-1] / TAG_OHMS * 1e9)
    measure.report("leak07_na", hold07[-1] / TAG_OHMS * 1e9)


def idle(path, window=50e-6):
    time, rail, pg, current = _signals(path, "time", "v(vstore)", "v(pg)", "i(vramp)")
    end = float(time[-1])
    start = end - window
    if measure.mean(time, pg, start, end) < 0.9 * measure.mean(time, rail, start, end):
        raise MeasureError("pg is not high in the averaging window, so the detector is not awake")
    measure.report("i_na", abs(measure.mean(time, current, start, end)) * 1e9)


def charge(path):
    time, rail, pg = _signals(path, "time", "v(vstore)", "v(pg)")
    slow, slow_pg = _signals(path, "v(slow)", "v(slow_pg)")

    fall = ramp_thresholds(time, slow, slow_pg)["fall"]
    if fall is None:
        raise MeasureError("the reference detector's pg never falls while its rail falls")
    changes = measure.edges(time, pg, rail)
    if not changes or changes[0][1] < 0:
        raise MeasureError("pg never rises on the charged rail")
    after = time >= changes[0][0]

    measure.report("pg_edges", len(changes))
    measure.report("hold_margin_v", float(np.min(rail[after])) - fall)
