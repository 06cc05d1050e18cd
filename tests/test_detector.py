# ---------------------------------------------------------------------------
# test_detector.py        threshold and wake measurements
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cherect import detector
from cherect.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def ramp(rise=1.30, fall=1.10, dip=0.0):
    """Rail up 0 to 3 V and down to 0.5 V, pg high between the thresholds, a dip where pg rises."""
    time = np.linspace(0, 550e-6, 11001)
    rail = np.where(time <= 300e-6, time / 300e-6 * 3.0, 3.0 - (time - 300e-6) / 250e-6 * 2.5)
    up = time <= 300e-6
    high = np.where(up, rail >= rise, rail >= fall)
    edge = np.argmax(high)
    rail = rail - dip * np.exp(-np.maximum(time - time[edge], 0) / 5e-6) * (time >= time[edge])
    return time, rail, np.where(high, rail, 0.0)


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

def test_thresholds_of_a_known_ramp():
    found = detector.ramp_thresholds(*ramp(1.30, 1.10))
    assert found["rise"] == pytest.approx(1.30, abs=2e-3)
    assert found["fall"] == pytest.approx(1.10, abs=2e-3)


def test_thresholds_keep_their_order_when_swapped():
    found = detector.ramp_thresholds(*ramp(1.10, 0.95))
    assert found["rise"] == pytest.approx(1.10, abs=2e-3)
    assert found["fall"] == pytest.approx(0.95, abs=2e-3)


def test_rail_dip_at_the_edge_does_not_lower_the_rise():
    found = detector.ramp_thresholds(*ramp(1.30, 1.10, dip=0.08))
    assert found["rise"] == pytest.approx(1.30, abs=2e-3)


def test_falling_ramp_gives_no_rise():
    time, rail, pg = ramp()
    falling = time >= 300e-6
    with pytest.raises(MeasureError):
        detector.ramp_thresholds(time[falling], rail[falling], pg[falling])


def test_pg_that_never_falls_gives_no_fall():
    time, rail, pg = ramp(1.30, 0.2)
    assert detector.ramp_thresholds(time, rail, pg)["fall"] is None


# ---------------------------------------------------------------------------
# Wake
# ---------------------------------------------------------------------------

def test_switch_on_time_waits_for_the_gate_to_stay_low():
    time = np.linspace(0, 4e-6, 4001)
    rail = np.full_like(time, 2.0)
    gate = np.where(time < 1e-6, 2.0, np.where(time < 1.5e-6, 0.1, np.where(time < 2e-6, 1.0, 0.05)))
    assert detector.switch_on_time(time, rail, gate, 0.5e-6) == pytest.approx(2e-6, abs=2e-9)


def test_early_load_is_taken_below_one_volt_only():
    time = np.linspace(0, 3e-6, 3001)
    rail = time / 1e-6
    load = np.where(rail < 1.0, 0.05 * rail, rail)
    assert detector.early_load(time, rail, load) == pytest.approx(0.05, abs=1e-3)


# ---------------------------------------------------------------------------
# Generated schematic
# ---------------------------------------------------------------------------

def test_detector_schematic_is_its_generator_output(tmp_path):
    target = tmp_path / "pgdet.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "pgdet.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "xschem" / "pgdet.sch").read_text()
