# ---------------------------------------------------------------------------
# test_measure.py         waveform measurements against known answers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cherect import measure, raw
from cherect.measure import MeasureError

CARRIER = 900e6

# source values of tests/cases/sine.sp
RAIL_MEAN = 0.6e-6
PIN_AMPLITUDE = 0.2
LOW_AMPLITUDE = 0.19


@pytest.fixture
def sine(sine_raw):
    vectors = raw.read(sine_raw)
    time = raw.vector(vectors, "time")
    start, end = measure.window(time, CARRIER, 20)
    return vectors, time, start, end


def synthetic(cycles=20, steps=64, offset=0.0, amplitude=1.0):
    time = np.arange(cycles * steps + 1) / (steps * CARRIER)
    return time, offset + amplitude * np.sin(2 * np.pi * CARRIER * time + 0.3)


# ---------------------------------------------------------------------------
# Held-rail current
# ---------------------------------------------------------------------------

def test_rail_current(sine):
    vectors, time, start, end = sine
    current = raw.vector(vectors, "i(vrail)")
    value = measure.cycle_mean(time, current, CARRIER, start, end)
    assert value == pytest.approx(RAIL_MEAN, rel=0.005)
    assert measure.cycle_mean(time, -current, CARRIER, start, end) == pytest.approx(-RAIL_MEAN, rel=0.005)


def test_offset_sine_mean():
    time, values = synthetic(offset=0.25e-6, amplitude=3e-6)
    start, end = measure.window(time, CARRIER, 10)
    assert measure.cycle_mean(time, values, CARRIER, start, end) == pytest.approx(0.25e-6, rel=0.005)


def test_window_too_long():
    time, _ = synthetic(cycles=20)
    with pytest.raises(MeasureError, match="fewer than"):
        measure.window(time, CARRIER, 21)


def test_window_not_whole():
    time, values = synthetic(cycles=20)
    with pytest.raises(MeasureError, match="whole"):
        measure.cycle_mean(time, values, CARRIER, time[-1] - 10.5 / CARRIER, time[-1])
    with pytest.raises(MeasureError, match="whole"):
        measure.amplitude(time, values, CARRIER, time[-1] - 9.75 / CARRIER, time[-1])
    with pytest.raises(MeasureError):
        measure.window(time, CARRIER, 10.5)


def test_window_outside_run():
    time, values = synthetic(cycles=20)
    with pytest.raises(MeasureError, match="outside"):
        measure.mean(time, values, time[-1] - 5 / CARRIER, time[-1] + 5 / CARRIER)


def test_time_backwards():
    time, values = synthetic(cycles=20)
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="backwards"):
        measure.mean(time, values, time[0], time[-1])


# ---------------------------------------------------------------------------
# Pin amplitude and levelling
# ---------------------------------------------------------------------------

def test_pin_amplitude(sine):
    vectors, time, start, end = sine
    pin = raw.vector(vectors, "v(rfin)")
    assert measure.amplitude(time, pin, CARRIER, start, end) == pytest.approx(PIN_AMPLITUDE, rel=0.001)
    assert measure.amplitude(time, raw.vector(vectors, "v(rflow)"), CARRIER, start, end) == pytest.approx(LOW_AMPLITUDE, rel=0.001)


def test_level_190_fails_200(sine):
    vectors, time, start, end = sine
    reached = measure.amplitude(time, raw.vector(vectors, "v(rflow)"), CARRIER, start, end)
    with pytest.raises(MeasureError, match="misses"):
        measure.check_level(reached, 0.2)


@pytest.mark.parametrize("reached, passes", [
    (0.2, True), (0.2009, True), (0.1991, True),
    (0.2011, False), (0.1989, False), (0.1, False), (0.4, False),
])
def test_level_band(reached, passes):
    if passes:
        assert abs(measure.check_level(reached, 0.2)) <= 0.005
    else:
        with pytest.raises(MeasureError):
            measure.check_level(reached, 0.2)


def test_level_error_sign():
    assert measure.level_error(0.19, 0.2) == pytest.approx(-0.05)
    assert measure.level_error(0.21, 0.2) == pytest.approx(0.05)


def ramp(points):
    voltages, times = zip(*points)
    time = np.arange(0, times[-1], 1e-8)
    return time, np.interp(time, times, voltages)


def test_rail_crossing():
    time, rail = ramp([(0, 0), (3.0, 300e-6), (0.5, 550e-6)])
    assert measure.rail_crossing(time, rail, 1.0, 1) == pytest.approx(100e-6, rel=1e-4)
    assert measure.rail_crossing(time, rail, 1.0, -1) == pytest.approx(500e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.rail_crossing(time, rail, 3.5, 1)


# ---------------------------------------------------------------------------
# Edges and fully-on time
# ---------------------------------------------------------------------------

def pulses(starts, width, stop=10e-6, level=1.8):
    time = np.arange(0, stop, 1e-9)
    output = np.zeros_like(time)
    for start in starts:
        output[(time >= start) & (time < start + width)] = level
    return time, output, np.full_like(time, level)


def test_edge_count():
    time, output, rail = pulses([1e-6, 4e-6, 7e-6], 1e-6)
    found = measure.edges(time, output, rail)
    assert [sense for _, sense in found] == [1, -1, 1, -1, 1, -1]
    assert found[0][0] == pytest.approx(1e-6, abs=2e-9)
    assert found[1][0] == pytest.approx(2e-6, abs=2e-9)


def test_edge_inverted():
    time, output, rail = pulses([1e-6], 1e-6)
    found = measure.edges(time, rail - output, rail)
    assert [sense for _, sense in found] == [-1, 1]
    assert found[0][0] == pytest.approx(1e-6, abs=2e-9)


# ---------------------------------------------------------------------------
# Worst of several and reports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.2, 0.7], [0.7, 1.2], [1.0, 0.7, 1.2], [1.2, 1.0, 0.7]])
def test_worst(values):
    assert measure.worst(values, "min") == 0.7
    assert measure.worst(values, "max") == 1.2


def test_worst_fails():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "lowest")


def test_report(capsys):
    measure.report("iout_ua", 0.61234)
    assert capsys.readouterr().out == "iout_ua = 0.61234\n"
    for value in (None, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            measure.report("iout_ua", value)
