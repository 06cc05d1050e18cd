# ---------------------------------------------------------------------------
# test_powerdown.py       restart and crowbar figures of powerdown
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cherect import powerdown
from cherect.measure import MeasureError

RAIL = 1.6
WAKE = 10e-6
COMMAND = 30e-6
TRIP = 32.5e-6
START = 32.8e-6
RESTART = 32.9e-6


def macro(restarts=1, bump=1e-6):
    """A power-down at 30 us, pd decaying with 2 us, the Schmitt trip at 32.5 us and a restart at 32.9 us."""
    time = np.linspace(0, 60e-6, 60001)
    rail = np.full_like(time, RAIL)
    decay = RAIL * np.exp(-(time - COMMAND) / 2e-6)

    asleep = (time >= COMMAND) & (time < TRIP)
    pd = np.where((time >= COMMAND) & (time < TRIP + 0.1e-6), decay, 0.0)
    pdn = np.where(asleep, 0.0, RAIL)

    pg = np.where(time >= WAKE, RAIL, 0.0)
    pg = np.where((time >= COMMAND) & (time < START), 0.0, pg)
    pg = np.where((time >= START) & (time < RESTART), 0.5 * RAIL, pg)
    for extra in range(restarts - 1):
        off = 40e-6 + extra * 5e-6
        pg = np.where((time >= off) & (time < off + 1e-6), 0.0, pg)
    load = np.where(pg > 0.7 * RAIL, RAIL, np.where(time >= COMMAND, decay, 0.0))

    detector = np.full_like(time, 1e-7)
    detector = np.where((time >= 31e-6) & (time < TRIP), 1e-7 + bump, detector)
    switch = np.full_like(time, 1e-8)
    return time, rail, pg, load, pd, pdn, detector, switch


def test_one_restart_and_its_crowbar():
    figures = powerdown.restart(*macro())
    assert figures["restarts"] == 1
    assert figures["off_us"] == pytest.approx(2.9, abs=0.01)
    assert figures["pd_trip_v"] == pytest.approx(RAIL * np.exp(-1.25), abs=0.01)
    assert figures["vload_min_v"] == pytest.approx(RAIL * np.exp(-1.45), abs=0.01)
    assert figures["crowbar_peak_na"] == pytest.approx(1110, abs=1)
    assert figures["crowbar_switch_peak_na"] == pytest.approx(10, abs=0.1)


def test_crowbar_mean_covers_the_window_only():
    figures = powerdown.restart(*macro())
    release = COMMAND + 2e-6 * np.log(1 / 0.9)
    expected = (110 * (TRIP - release) + 1000 * (TRIP - 31e-6)) / (TRIP - release)
    assert figures["crowbar_mean_na"] == pytest.approx(expected, rel=1e-3)
    assert figures["crowbar_us"] == pytest.approx((TRIP - release) * 1e6, abs=0.01)


def test_repeated_restarts_are_counted():
    assert powerdown.restart(*macro(restarts=3))["restarts"] == 3


def test_no_restart_fails():
    time, rail, pg, load, pd, pdn, detector, switch = macro()
    pg = np.where(time >= COMMAND, 0.0, pg)
    with pytest.raises(MeasureError, match="never wakes again"):
        powerdown.restart(time, rail, pg, load, pd, pdn, detector, switch)


def test_no_power_down_fails():
    time, rail, pg, load, pd, pdn, detector, switch = macro()
    with pytest.raises(MeasureError, match="pd never rises"):
        powerdown.restart(time, rail, pg, load, np.zeros_like(pd), pdn, detector, switch)
