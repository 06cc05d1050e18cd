# ---------------------------------------------------------------------------
# test_plots.py           datasheet plot generator
# ---------------------------------------------------------------------------

import struct

import pytest

from cherect import plots
from cherect.plots import PlotError


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------------------
# Fit and record
# ---------------------------------------------------------------------------

def test_fit_repeats_the_model_bench():
    # model_ua=0.241985 at vpin 199.948 mV into 0.4 V, as the bench printed it
    assert plots.FIT_TT.current(0.199948, 0.4) == pytest.approx(0.241985e-6, rel=1e-3)


def test_recorded_thresholds():
    table = plots.read_pgth()
    assert [row[0] for row in table["tt"]] == [0, 27, 70]
    assert table["tt"][1][1] == pytest.approx(1.35262)
    assert table["ss"][0][1] > table["tt"][0][1] > table["ff"][0][1]


def test_missing_record_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.read_pgth(tmp_path / "none.txt")


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "pgth.txt"
    record.write_text("  tt  typ  0   1.43832  1.34411\n  tt  typ  27  1.35262  garbled\n")
    with pytest.raises(PlotError):
        plots.pg_threshold(tmp_path / "pg.png", record)


# ---------------------------------------------------------------------------
# Generated files
# ---------------------------------------------------------------------------

def test_writes_every_plot(tmp_path):
    paths = plots.write_all(tmp_path)
    assert sorted(path.name for path in paths) == sorted(name for name, _ in plots.PLOTS)
    for path in paths:
        assert png_size(path) == (600, 400)
        assert 5_000 < path.stat().st_size < 60_000


def test_missing_folder_fails(tmp_path):
    assert plots.main([str(tmp_path / "none")]) == 1
