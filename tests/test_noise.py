# ---------------------------------------------------------------------------
# test_noise.py           threshold noise post script
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cherect import noise
from cherect.measure import MeasureError


def totals_text(pairs):
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(pairs)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(pairs)]
    lines += ["Values:", f" 0\t{pairs[0][1]!r}"] + [f"\t{value!r}" for _, value in pairs[1:]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Integrated sources
# ---------------------------------------------------------------------------

def test_totals_keep_names_listed_twice():
    pairs = [("onoise_total", 3e-2), ("onoise_total_n.xdet.xm1.nsg13_hv_nmos_flicker", 0.0),
             ("onoise_total_n.xdet.xm1.nsg13_hv_nmos_flicker", 1e-9)]
    assert noise.totals(totals_text(pairs)) == pairs


def test_sources_are_counted():
    pairs = [("inoise_total", 1e-3), ("onoise_total", 3e-2), ("onoise_total_rtag", 1e-9),
             ("onoise_total_n.xdet.xm11.nsg13_hv_pmos", 2e-2)]
    assert noise.check_sources(pairs) == 2


def test_negative_source_fails():
    pairs = [("onoise_total_n.xdet.xms2.nsg13_hv_nmos", -1e-6), ("onoise_total_rtag", 1e-9)]
    with pytest.raises(MeasureError, match="negative"):
        noise.check_sources(pairs)


def test_source_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="not finite"):
        noise.check_sources(noise.totals(totals_text([("onoise_total_rtag", math.nan)])))


def test_short_values_fail():
    text = totals_text([("onoise_total", 1e-2), ("onoise_total_rtag", 1e-9)])
    with pytest.raises(MeasureError, match="2 names and 1 values"):
        noise.totals(text.rstrip("\n").rsplit("\n", 1)[0] + "\n")


# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------

def test_white_noise_over_a_band():
    frequency = np.logspace(0, 9, 181)
    density = np.full_like(frequency, 1e-6)
    assert noise.band_rms(frequency, density, 1e3, 1e6) == pytest.approx(1e-6 * math.sqrt(1e6 - 1e3), rel=1e-6)


def test_flicker_noise_over_a_band():
    frequency = np.logspace(0, 9, 181)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * math.sqrt(math.log(1e6))
    # trapezoids on 20 points a decade read 1/f noise about 0.1% high
    assert noise.band_rms(frequency, density, 1.0, 1e6) == pytest.approx(expected, rel=2e-3)


def test_band_outside_the_analysis_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(MeasureError, match="outside"):
        noise.band_rms(frequency, np.ones_like(frequency), 0.1, 1e3)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def test_figures_from_the_log():
    found = noise.figures("vtrip_v             =  1.329750e+00\noffset_mv = 0.2\ny_v = 0.53\ngain = 273.316\n")
    assert found == {"offset_mv": 0.2, "gain": 273.316}


def test_no_operating_point_fails():
    with pytest.raises(MeasureError, match="no operating point"):
        noise.figures("offset_mv = 0\ngain = 300\n")


def test_low_gain_fails():
    with pytest.raises(MeasureError, match="not at its threshold"):
        noise.figures("offset_mv = 0.2\ngain = 0.45\n")
