# ---------------------------------------------------------------------------
# test_raw.py             ngspice raw reader
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cherect import raw
from cherect.raw import RawError
from conftest import raw_text

NAMES = ["time", "v(a)", "i(vrail)"]


def columns():
    time = np.linspace(0, 1e-9, 11)
    return [time, 0.5 + time * 1e8, -1e-6 * np.ones_like(time)]


# ---------------------------------------------------------------------------
# Files that read
# ---------------------------------------------------------------------------

def test_ngspice_case(sine_raw):
    vectors = raw.read(sine_raw)
    assert {"time", "i(vrail)", "v(rfin)", "v(rflow)", "v(pre)"} <= set(vectors)
    time = raw.vector(vectors, "TIME")
    assert len(time) == 1230
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(24.4444e-9, rel=1e-6)


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(write_raw, binary):
    path = write_raw("case.raw", NAMES, columns(), binary)
    vectors = raw.read(path)
    for name, column in zip(NAMES, columns()):
        assert np.allclose(raw.vector(vectors, name), column, rtol=1e-12, atol=0)


def test_last_plot_is_read(tmp_path):
    first = raw_text(NAMES, columns())
    time, voltage, current = columns()
    second = raw_text(NAMES, [time, -voltage, current])
    path = tmp_path / "two.raw"
    path.write_bytes(first + second)
    assert raw.vector(raw.read(path), "v(a)")[-1] == pytest.approx(-0.6)


# ---------------------------------------------------------------------------
# Files that must fail
# ---------------------------------------------------------------------------

def test_missing(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_empty(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        raw.read(path)


def test_unknown_vector(sine_raw):
    vectors = raw.read(sine_raw)
    with pytest.raises(RawError, match="i\\(vstore\\)"):
        raw.vector(vectors, "i(vstore)")


@pytest.mark.parametrize("garble", [
    lambda text: bytes(range(256)) * 4 + text,
    lambda text: text.replace(b"No. Points:", b"No. Pints:"),
    lambda text: text.replace(b"No. Variables: 3", b"No. Variables: 4"),
    lambda text: text.replace(b"No. Points: 11", b"No. Points: eleven"),
    lambda text: text.replace(b"Binary:", b"Bin4ry:"),
    lambda text: text.split(b"Variables:\n")[0] + b"Variables:\n\t0\ttime\n",
])
def test_garbled_binary(tmp_path, garble):
    path = tmp_path / "garbled.raw"
    path.write_bytes(garble(raw_text(NAMES, columns())))
    with pytest.raises(RawError):
        raw.read(path)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(b" 5\t", b" 9\t"),
    lambda text: text.replace(b"e-10", b"x-10", 1),
])
def test_garbled_ascii(tmp_path, garble):
    path = tmp_path / "garbled.raw"
    text = raw_text(NAMES, columns(), binary=False)
    assert garble(text) != text
    path.write_bytes(garble(text))
    with pytest.raises(RawError):
        raw.read(path)


def test_not_finite(write_raw):
    time, voltage, current = columns()
    voltage[4] = np.nan
    path = write_raw("nan.raw", NAMES, [time, voltage, current])
    with pytest.raises(RawError, match="not finite"):
        raw.read(path)


def test_truncated_binary(sine_raw, tmp_path):
    path = tmp_path / "truncated.raw"
    path.write_bytes(sine_raw.read_bytes()[:-8])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_truncated_header(sine_raw, tmp_path):
    path = tmp_path / "truncated.raw"
    text = sine_raw.read_bytes()
    path.write_bytes(text[:text.index(b"Variables:") + 30])
    with pytest.raises(RawError):
        raw.read(path)


def test_truncated_ascii(tmp_path):
    path = tmp_path / "truncated.raw"
    text = raw_text(NAMES, columns(), binary=False)
    path.write_bytes(text[:len(text) - 40])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)
