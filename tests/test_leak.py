# ---------------------------------------------------------------------------
# test_leak.py            power-down leakage split
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cherect import leak
from cherect.measure import MeasureError
from cherect.raw import RawError

NAMES = ["time", "i(vrail)", "v(vstore)", "i(vmult)", "i(vcap)", "i(vclamp)", "i(vdet)", "i(vpdm)"]


def record(mult=38e-9, clamp=60e-9, pd=20e-9, detector=4e-9, missing=0.0, end=40e-6):
    """A ramped rail whose parts settle after 2 us; missing is product current that no part carries."""
    time = np.linspace(0, end, 4001)
    settle = np.clip(time / 2e-6, 0, 1)
    charge = np.where(time < 2e-6, 30e-12 * 1.8 / 2e-6, 0.0)
    parts = [mult * settle, charge, clamp * settle, detector * settle, pd * settle]
    total = sum(parts) + missing * settle
    return NAMES, [time, -total, 1.8 * settle] + parts


def printed(capsys):
    lines = capsys.readouterr().out.strip().splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_known_parts_are_printed_apart(write_raw, capsys):
    path = write_raw("leak.raw", *record())
    leak.leak(path)
    found = printed(capsys)
    assert found["i_na"] == pytest.approx(122, rel=1e-3)
    assert found["mult_na"] == pytest.approx(38, rel=1e-3)
    assert found["clamp_na"] == pytest.approx(60, rel=1e-3)
    assert found["pd_na"] == pytest.approx(20, rel=1e-3)
    assert found["pgdet_loadsw_na"] == pytest.approx(4, rel=1e-3)


def test_unequal_parts_keep_their_names(write_raw, capsys):
    leak.leak(write_raw("leak.raw", *record(mult=60e-9, clamp=38e-9)))
    found = printed(capsys)
    assert (found["mult_na"], found["clamp_na"]) == (pytest.approx(60, rel=1e-3), pytest.approx(38, rel=1e-3))


def test_ascii_raw_gives_the_same_figures(tmp_path, capsys):
    from conftest import raw_text
    path = tmp_path / "leak.raw"
    path.write_bytes(raw_text(*record(), binary=False))
    leak.leak(path)
    assert printed(capsys)["i_na"] == pytest.approx(122, rel=1e-3)


def test_parts_that_miss_the_product_fail(write_raw):
    with pytest.raises(MeasureError, match="add up"):
        leak.leak(write_raw("leak.raw", *record(missing=10e-9)))


def test_short_run_fails(write_raw):
    with pytest.raises(MeasureError, match="too short"):
        leak.leak(write_raw("leak.raw", *record(end=15e-6)))


def test_missing_vector_fails(write_raw):
    names, columns = record()
    index = names.index("i(vpdm)")
    with pytest.raises(RawError, match="i\\(vpdm\\)"):
        leak.leak(write_raw("leak.raw", names[:index] + names[index + 1:], columns[:index] + columns[index + 1:]))


def test_garbled_raw_fails(write_raw):
    path = write_raw("leak.raw", *record())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(RawError):
        leak.leak(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawError):
        leak.leak(tmp_path / "leak.raw")
