# ---------------------------------------------------------------------------
# powerdown.py            post script of the power-down bench
# ---------------------------------------------------------------------------

import numpy as np

from . import measure, raw
from .measure import MeasureError

COPIES = ("", "held_")
RELEASE_FRACTION = 0.9
TRIP_FRACTION = 0.5
PG_START_FRACTION = 0.1


def _first_after(moments, start, sense):
    for moment, direction in moments:
        if moment > start and direction == sense:
            return moment
    return None


def _rising_through(time, values, rail, fraction, start):
    """First time after start at which values rise through a fraction of the rail."""
    for moment, direction in measure.crossings(time, values - fraction * rail, 0.0):
        if moment > start and direction > 0:
            return moment
    return None


def _falling_through(time, values, rail, fraction, start):
    for moment, direction in measure.crossings(time, values - fraction * rail, 0.0):
        if moment > start and direction < 0:
            return moment
    return None


def _peak(time, values, start, end):
    grid, samples = measure._inside(time, values, start, end)
    return float(np.max(samples))


def restart(time, rail, pg, load, pd, pdn, detector, switch):
    """Figures of one power-down: pd raised from the tag, the switch opens, pd decays and the macro wakes.

    detector and switch are the rail currents of the two blocks. The
    crowbar window runs from pd falling below 90% of the rail to the pd
    Schmitt's trip (pdn through half the rail), while the macro is still in
    power-down. The restart window runs from that trip to pg leaving 10% of
    the rail, where the switch driver starts to draw the gate charge.
    """
    pg_edges = measure.edges(time, pg, rail)
    pd_edges = measure.edges(time, pd, rail)
    wake = _first_after(pg_edges, float(time[0]) - 1.0, +1)
    if wake is None:
        raise MeasureError("pg never rises before the power-down")
    off = _first_after(pd_edges, wake, +1)
    if off is None:
        raise MeasureError("pd never rises after the first wake")
    restarts = [moment for moment, direction in pg_edges if moment > off and direction > 0]
    if not restarts:
        raise MeasureError("the macro never wakes again after the power-down")
    again = restarts[0]

    release = _falling_through(time, pd, rail, RELEASE_FRACTION, off)
    trip = _rising_through(time, pdn, rail, TRIP_FRACTION, off)
    start = _rising_through(time, pg, rail, PG_START_FRACTION, off)
    if release is None or trip is None or start is None:
        raise MeasureError("pd, the pd Schmitt or pg does not pass its level between the power-down and the restart")
    if not release < trip <= start <= again:
        raise MeasureError(f"events out of order: pd release {release * 1e6:.3f} us, trip {trip * 1e6:.3f} us, "
                           f"pg start {start * 1e6:.3f} us, restart {again * 1e6:.3f} us")

    current = detector + switch
    before = (time >= off) & (time <= again)
    return {
        "restarts": len(restarts),
        "off_us": (again - off) * 1e6,
        "vload_min_v": float(np.min(load[before])),
        "pd_trip_v": float(np.interp(trip, time, pd)),
        "crowbar_peak_na": _peak(time, current, release, trip) * 1e9,
        "crowbar_mean_na": measure.mean(time, current, release, trip) * 1e9,
        "crowbar_detector_peak_na": _peak(time, detector, release, trip) * 1e9,
        "crowbar_switch_peak_na": _peak(time, switch, release, trip) * 1e9,
        "crowbar_us": (trip - release) * 1e6,
        "restart_peak_na": _peak(time, current, trip, start) * 1e9,
    }


def powerdown(path):
    vectors = raw.read(path)
    time = raw.vector(vectors, "time")
    for copy in COPIES:
        figures = restart(time,
                          raw.vector(vectors, f"v({copy}vstore)"),
                          raw.vector(vectors, f"v({copy}pg)"),
                          raw.vector(vectors, f"v({copy}vload)"),
                          raw.vector(vectors, f"v({copy}pd)"),
                          raw.vector(vectors, f"v(x{copy}det.pdn)"),
                          raw.vector(vectors, f"i(v{copy}det_meter)"),
                          raw.vector(vectors, f"i(v{copy}sw_meter)"))
        for name, value in figures.items():
            measure.report(copy + name, value)
