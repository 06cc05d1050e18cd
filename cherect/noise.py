# ---------------------------------------------------------------------------
# noise.py                post script of the threshold noise bench
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from . import measure, raw
from .measure import MeasureError

LEAST_GAIN = 10.0
FLICKER_EDGE = 1e3
FIGURE = re.compile(r"^(offset_mv|gain) = (\S+)\s*$", re.M)


def totals(text):
    """(name, value) of each integrated noise source in an ASCII raw file of the noise2 plot.

    ngspice lists some flicker sources twice in that plot, which the project's
    raw reader refuses, so the file is read here as plain text.
    """
    lines = text.splitlines()
    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except ValueError:
        raise MeasureError("the noise totals hold no variables or values section") from None
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start:values_at - 1] if line.strip()]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if words:
            numbers.append(words[-1])
    if len(numbers) != len(names):
        raise MeasureError(f"the noise totals list {len(names)} names and {len(numbers)} values")
    try:
        return [(name, float(value)) for name, value in zip(names, numbers)]
    except ValueError as error:
        raise MeasureError(f"unreadable noise total: {error}") from None


def check_sources(pairs):
    """Every source must add a finite, non-negative noise, else the sum reads low.

    A fully-on device whose model gives it negative thermal noise is the
    known trap of .noise, so such a source fails the run rather than being
    summed.
    """
    sources = [(name, value) for name, value in pairs if name.startswith("onoise_total_")]
    if not sources:
        raise MeasureError("the noise totals hold no source of output noise")
    bad = [f"{name} = {value:.3g}" for name, value in sources if not math.isfinite(value) or value < 0]
    if bad:
        raise MeasureError(f"noise sources that are negative or not finite: {'; '.join(bad[:4])}")
    return len(sources)


def band_rms(frequency, density, low, high):
    """rms of a noise density (per root hertz) over a band, trapezoidal in the power density."""
    if low >= high or low < frequency[0] or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:.3g} to {high:.3g} Hz lies outside the analysis")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(np.log(grid), np.log(frequency), np.log(density ** 2))
    return float(math.sqrt(np.trapezoid(np.exp(power), grid)))


def figures(log_text):
    found = dict((name, float(value)) for name, value in FIGURE.findall(log_text))
    for name in ("offset_mv", "gain"):
        if name not in found:
            raise MeasureError(f"the log prints no {name}")
    if found["offset_mv"] <= 0:
        raise MeasureError("no operating point below the threshold with pg low and y in its linear range")
    if found["gain"] < LEAST_GAIN:
        raise MeasureError(f"the gain from the rail to y is {found['gain']:.3g}, so the comparator is not at its threshold")
    return found


def pgnoise(path):
    # the .noise totals and spectrum are written beside the deck's raw file
    folder = path.parent
    found = figures((folder / "run.log").read_text())
    count = check_sources(totals((folder / "pgnoise_total.raw").read_text(errors="replace")))
    spectrum = raw.read(folder / "pgnoise_spectrum.raw")
    frequency = np.real(raw.vector(spectrum, "frequency"))
    density = np.real(raw.vector(spectrum, "onoise_spectrum"))
    upper = float(frequency[-1])
    whole = band_rms(frequency, density, float(frequency[0]), upper)
    above = band_rms(frequency, density, FLICKER_EDGE, upper)
    measure.report("sources", count)
    measure.report("y_noise_post_mv", whole * 1e3)
    measure.report("rail_noise_1k_mv", above / found["gain"] * 1e3)
