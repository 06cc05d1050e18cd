# ---------------------------------------------------------------------------
# measure.py              waveform measurements for the benches
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Carrier windows
# ---------------------------------------------------------------------------

def window(time, frequency, cycles):
    """Start and end of the last whole carrier cycles of a run."""
    if frequency <= 0 or cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"a window needs a positive frequency and a whole number of cycles, not {cycles}")
    if len(time) < 2:
        raise MeasureError("the run holds fewer than two time points")
    end = float(time[-1])
    start = end - cycles / frequency
    if start < float(time[0]) - 1e-15:
        raise MeasureError(f"the run holds {(end - time[0]) * frequency:.1f} cycles, fewer than the {cycles} asked")
    return start, end


def _whole(frequency, start, end):
    cycles = (end - start) * frequency
    if cycles < 0.999 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasureError(f"the window holds {cycles:.4f} carrier cycles, not a whole number")
    return round(cycles)


def _inside(time, values, start, end):
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15 or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the record")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the record holds values that are not finite")
    inner = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inner], [end]))
    return grid, np.interp(grid, time, values)


def mean(time, values, start, end):
    """Time average over a window, trapezoidal on the simulator's own steps."""
    grid, samples = _inside(time, values, start, end)
    return float(np.trapezoid(samples, grid) / (end - start))


def cycle_mean(time, values, frequency, start, end):
    """Time average over a window of whole carrier cycles."""
    _whole(frequency, start, end)
    return mean(time, values, start, end)


def amplitude(time, values, frequency, start, end):
    """Peak amplitude of the carrier's fundamental over whole cycles."""
    _whole(frequency, start, end)
    grid, samples = _inside(time, values, start, end)
    phase = 2 * np.pi * frequency * grid
    span = end - start
    cosine = 2 * np.trapezoid(samples * np.cos(phase), grid) / span
    sine = 2 * np.trapezoid(samples * np.sin(phase), grid) / span
    return float(np.hypot(cosine, sine))


def level_error(reached, target):
    """Relative error of a levelled amplitude."""
    return (reached - target) / target


def check_level(reached, target, tolerance=0.005):
    error = level_error(reached, target)
    if abs(error) > tolerance:
        raise MeasureError(f"carrier amplitude {reached * 1e3:.2f} mV misses {target * 1e3:.2f} mV by {error * 100:+.2f}%")
    return error


# ---------------------------------------------------------------------------
# Ramps and edges
# ---------------------------------------------------------------------------

def crossings(time, values, level):
    """Times at which values cross a level, with +1 for upward and -1 for downward."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        found.append((float(time[i] + fraction * (time[i + 1] - time[i])), 1 if above[i + 1] else -1))
    return found


def logic(time, output, rail, low=0.3, high=0.7):
    """Output as 0 or 1 against its own rail, with hysteresis so that noise near mid-rail counts once."""
    ratio = np.where(rail > 0.05, output / np.maximum(rail, 1e-9), 0.0)
    state, states = 0, np.zeros(len(ratio), dtype=int)
    for i, value in enumerate(ratio):
        if state == 0 and value > high:
            state = 1
        elif state == 1 and value < low:
            state = 0
        states[i] = state
    return states


def edges(time, output, rail):
    """Each change of a logic output, as (time, +1 rising or -1 falling)."""
    states = logic(time, output, rail)
    index = np.nonzero(states[1:] != states[:-1])[0] + 1
    return [(float(time[i]), int(states[i] - states[i - 1])) for i in index]


def rail_crossing(time, rail, level, sense=1):
    """First time at which the rail crosses a level in the given sense."""
    for moment, direction in crossings(time, rail, level):
        if direction == sense:
            return moment
    raise MeasureError(f"the rail never crosses {level:.4g} V {'upward' if sense > 0 else 'downward'}")


def settle_time(time, values, bound, start):
    """First time after start from which values stay below bound to the end of the run."""
    after = time >= start
    if not np.any(after):
        raise MeasureError("nothing recorded after the start time")
    high = np.nonzero(after & (values >= bound))[0]
    if len(high) == 0:
        return float(start)
    last = high[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal is still above its bound at the end of the run")
    return float(time[last + 1])


# ---------------------------------------------------------------------------
# Worst of several
# ---------------------------------------------------------------------------

def worst(values, sense):
    """Lowest ('min') or highest ('max') of several figures."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense!r}")


def report(name, value):
    """One figure line as the benches print it."""
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{name} has no value")
    print(f"{name} = {value:.6g}")
