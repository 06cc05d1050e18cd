# ---------------------------------------------------------------------------
# leak.py                 power-down leakage and its parts
# ---------------------------------------------------------------------------

from . import measure, raw
from .measure import MeasureError

WINDOW = 10e-6
SUM_TOLERANCE = 0.03
SUM_FLOOR = 10e-12

# Each part is the current that its ammeter in the copy passes from the rail.
PARTS = {
    "mult_na": "i(vmult)",
    "clamp_na": "i(vclamp)",
    "pd_na": "i(vpdm)",
    "pgdet_loadsw_na": "i(vdet)",
    "cstore_na": "i(vcap)",
}


def currents(vectors):
    """Mean currents over the last window: the product's and each part of the copy."""
    time = raw.vector(vectors, "time")
    end = float(time[-1])
    if end < 2 * WINDOW:
        raise MeasureError(f"the run ends at {end * 1e6:.1f} us, too short for a {WINDOW * 1e6:.0f} us window")
    start = end - WINDOW

    # the supply source passes the rail current out of its plus node
    found = {"i_na": -measure.mean(time, raw.vector(vectors, "i(vrail)"), start, end)}
    for name, vector in PARTS.items():
        found[name] = measure.mean(time, raw.vector(vectors, vector), start, end)
    return found


def check_sum(found):
    """The copy's parts must add up to the product's current, or the copy is not the product."""
    parts = sum(found[name] for name in PARTS)
    error = parts - found["i_na"]
    if abs(error) > max(SUM_TOLERANCE * abs(found["i_na"]), SUM_FLOOR):
        raise MeasureError(f"the parts add up to {parts * 1e9:.4g} nA against {found['i_na'] * 1e9:.4g} nA "
                           f"of the product, {error * 1e9:+.3g} nA apart")
    return error


def leak(path):
    found = currents(raw.read(path))
    check_sum(found)
    for name in ("i_na", "mult_na", "clamp_na", "pd_na", "pgdet_loadsw_na"):
        measure.report(name, found[name] * 1e9)
