# ---------------------------------------------------------------------------
# test_dropout.py         chain current after the carrier stops
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from cherect import dropout, rail, raw
from cherect.measure import MeasureError
from cherect.raw import RawError

FREQUENCY = 900e6
STOP = 200 / FREQUENCY


def record(on=2e-6, off=-0.5e-6, prebias=(0.12, 0.09), decay=17e-6, end=STOP + 10.2e-6):
    """Chain current with carrier ripple up to the stop, then settling to off; pre-bias decaying after it."""
    time = np.arange(0, end, 1 / FREQUENCY / 50)
    carrier = time < STOP
    current = np.where(carrier, on * (1 + 0.5 * np.sin(2 * np.pi * FREQUENCY * time)),
                       off + (on - off) * np.exp(-(time - STOP) / 50e-9))
    traces = [np.where(carrier, level + 0.01 * np.sin(2 * np.pi * FREQUENCY * time),
                       level * np.exp(-(time - STOP) / decay)) for level in prebias]
    return time, current, traces


def measured(time, current, traces, moment=STOP + 10e-6):
    return dropout.at_stop(time, current, traces, STOP, FREQUENCY) | dropout.after_stop(time, current, traces, moment)


def test_known_reverse_current_and_prebias():
    found = measured(*record())
    assert found["reverse_na"] == pytest.approx(500, rel=1e-3)
    assert found["ion_na"] == pytest.approx(2000, rel=1e-3)
    assert found["vstop_v"] == pytest.approx(0.12, abs=1e-4)
    assert found["vlater_v"] == pytest.approx(0.12 * np.exp(-10e-6 / 17e-6), rel=1e-2)


def test_later_run_with_its_own_time_axis():
    time, current, traces = record()
    after = time >= STOP + 0.2e-6
    shifted = time[after] - (STOP + 0.2e-6)
    found = dropout.after_stop(shifted, current[after], [trace[after] for trace in traces], 9.8e-6)
    assert found["reverse_na"] == pytest.approx(500, rel=1e-3)


def test_largest_prebias_in_either_order():
    for order in ((0.12, 0.09), (0.09, 0.12)):
        assert measured(*record(prebias=order))["vstop_v"] == pytest.approx(0.12, abs=1e-4)
        assert measured(*record(prebias=order))["vlater_v"] == pytest.approx(0.12 * np.exp(-10e-6 / 17e-6), rel=1e-2)


def test_chain_that_still_delivers_takes_nothing():
    assert measured(*record(off=+0.3e-6))["reverse_na"] == 0.0


def test_reverse_current_is_a_magnitude_of_the_drain():
    assert measured(*record(off=-1.2e-6))["reverse_na"] == pytest.approx(1200, rel=1e-3)


def test_run_that_ends_early_fails():
    time, current, traces = record(end=STOP + 6e-6)
    with pytest.raises(MeasureError, match="before"):
        dropout.after_stop(time, current, traces, STOP + 10e-6)


def test_stop_outside_the_run_fails():
    time, current, traces = record()
    with pytest.raises(MeasureError):
        dropout.at_stop(time[time < STOP / 2], current[time < STOP / 2], [trace[time < STOP / 2] for trace in traces],
                        STOP, FREQUENCY)


def test_non_finite_record_fails():
    time, current, traces = record()
    current[-10] = np.nan
    with pytest.raises(MeasureError):
        measured(time, current, traces, time[-1])


def test_no_prebias_traces_fail():
    time, current, _ = record()
    with pytest.raises(MeasureError):
        dropout.at_stop(time, current, [], STOP, FREQUENCY)
    with pytest.raises(MeasureError):
        dropout.after_stop(time, current, [], STOP + 10e-6)


def test_end_state_sets_the_presets_from_the_last_point(tmp_path, write_raw):
    deck = rail.read_deck(Path(__file__).resolve().parent.parent / "benches" / "dropout.sp")
    names = ["time", "v(xmult.x1.p)", "v(xmult.x1.ga)"]
    path = write_raw("end.raw", names, [np.array([0.0, 1e-9]), np.array([0.20, 0.25]), np.array([0.18, 0.17])])
    vectors = raw.read(path)
    deck.holds = [hold for hold in deck.holds if hold.param == "pa1"]
    deck.follows = [follow for follow in deck.follows if follow.param == "p1"]
    assert dropout.end_state(deck, vectors) == {"pa1": pytest.approx(0.08), "p1": pytest.approx(0.25)}


def test_garbled_raw_fails(write_raw):
    time, current, traces = record()
    path = write_raw("dropout_stop.raw", ["time", "i(vmult)", "v(a)"], [time, current, traces[0]])
    vectors = raw.read(path)
    assert rail.evaluate(vectors, "i(vmult)")[0] == pytest.approx(current[0])
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 4000])
    with pytest.raises(RawError):
        raw.read(path)


def test_deck_without_a_stop_parameter_fails(tmp_path):
    text = (Path(__file__).resolve().parent.parent / "benches" / "dropout.sp").read_text()
    path = tmp_path / "dropout.sp"
    path.write_text(text.replace(".param stop = 1\n", ""))
    with pytest.raises(rail.RailError, match="stop"):
        dropout.dropout(path, tmp_path)
