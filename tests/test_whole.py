# ---------------------------------------------------------------------------
# test_whole.py           whole-circuit bench: presets, run length, search
# ---------------------------------------------------------------------------

import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from cherect import rail, whole

FREQUENCY = 900e6

HEADER = """* run at ss, 1.8 V, 0 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp 0
"""


def charging(wake_us, end_us, slope=0.16e6, start=0.7):
    """Rail rising at slope V/s from start, with pg rising at wake_us (None: never)."""
    time = np.linspace(0, end_us * 1e-6, 20001)
    vstore = start + slope * time
    pg = np.zeros_like(time) if wake_us is None else np.where(time >= wake_us * 1e-6, vstore, 0.0)
    return time, vstore, pg


# ---------------------------------------------------------------------------
# Corner presets
# ---------------------------------------------------------------------------

def test_corner_is_read_from_the_header():
    assert whole.corner_key(HEADER) == ("ss", 0.0)
    assert whole.corner_key(HEADER.replace("mos_ss", "mos_ff").replace(".temp 0", ".temp 70")) == ("ff", 70.0)


@pytest.mark.parametrize("text", ["", HEADER.replace(".temp 0", ".temp hot"), HEADER.replace("cornerMOSlv", "cornerRES")])
def test_garbled_header_has_no_corner(text):
    assert whole.corner_key(text) is None


def test_unknown_corner_starts_from_the_deck():
    deck = SimpleNamespace(defaults={"vend": 2.1, "emf": 0.056}, emf="emf")
    start = whole.preset(deck, HEADER.replace(".temp 0", ".temp 45"))
    assert (start.rail, start.emf, start.wake_us) == (2.1, 0.056, None)
    assert whole.run_cycles(start, FREQUENCY) == whole.MAX_CYCLES


def test_run_covers_the_expected_wake_and_the_window_after_it():
    cycles = whole.run_cycles(whole.Preset(rail=1.6, emf=0.13, wake_us=2.0), FREQUENCY)
    assert cycles == pytest.approx(2.0e-6 * FREQUENCY * whole.WAKE_MARGIN + whole.POST_WAKE_CYCLES, abs=1)
    assert cycles - whole.POST_WAKE_CYCLES > 2.0e-6 * FREQUENCY
    assert whole.run_cycles(whole.Preset(rail=1.6, emf=0.13, wake_us=50.0), FREQUENCY) == whole.MAX_CYCLES


# ---------------------------------------------------------------------------
# Main-run length
# ---------------------------------------------------------------------------

def rises(time, vstore, pg):
    from cherect import measure
    return [moment for moment, sense in measure.edges(time, pg, vstore) if sense > 0]


def test_wake_well_before_the_end_needs_no_second_run():
    time, vstore, pg = charging(2.0, 4.0)
    assert whole.needs_longer(time, vstore, rises(time, vstore, pg), FREQUENCY, 1.35) is None


def test_late_wake_asks_for_a_longer_run():
    time, vstore, pg = charging(3.8, 4.0)
    longer = whole.needs_longer(time, vstore, rises(time, vstore, pg), FREQUENCY, 1.35)
    assert longer == pytest.approx(3.8e-6 * FREQUENCY * whole.WAKE_MARGIN + whole.POST_WAKE_CYCLES, rel=2e-3)


def test_missing_wake_is_extrapolated_from_the_rising_rail():
    # 0.7 V rising 0.2 V/us reaches 1.35 V at 3.25 us
    time, vstore, pg = charging(None, 2.0, slope=0.2e6)
    longer = whole.needs_longer(time, vstore, rises(time, vstore, pg), FREQUENCY, 1.35)
    expected = round(3.25e-6 * FREQUENCY * whole.WAKE_MARGIN) + whole.POST_WAKE_CYCLES
    assert longer == pytest.approx(expected, abs=2)


def test_falling_or_stuck_rail_gets_no_second_run():
    time, vstore, pg = charging(None, 4.0, slope=-0.05e6, start=1.2)
    assert whole.needs_longer(time, vstore, [], FREQUENCY, 1.35) is None
    time, vstore, pg = charging(None, 4.0, slope=0.0)
    assert whole.needs_longer(time, vstore, [], FREQUENCY, 1.35) is None


def test_second_run_never_passes_the_bound():
    # a wake extrapolated beyond the bound gets no second run
    time, vstore, pg = charging(None, 2.0, slope=0.01e6)
    assert whole.needs_longer(time, vstore, [], FREQUENCY, 1.55) is None
    # one just inside it gets a run of the bound
    wake = 0.95 * (whole.MAX_CYCLES - whole.POST_WAKE_CYCLES) / FREQUENCY
    time, vstore, pg = charging(None, 2.0, slope=0.85 / wake)
    assert whole.needs_longer(time, vstore, [], FREQUENCY, 1.55) == whole.MAX_CYCLES


# ---------------------------------------------------------------------------
# Balance search
# ---------------------------------------------------------------------------

def test_rail_steps_towards_the_balance_from_either_side():
    assert whole.next_rail([(2.1, -2.4e-6)], 2.1, -2.4e-6) == pytest.approx(2.1 - whole.BALANCE_STEP)
    assert whole.next_rail([(1.3, 0.8e-6)], 1.3, 0.8e-6) == pytest.approx(1.3 + whole.BALANCE_STEP)


def test_rail_secant_stays_inside_its_bracket():
    # a linear current with its zero at 1.6 V
    history = [(2.1, -5e-6), (1.7, -1e-6)]
    assert whole.next_rail(history, 1.7, -1e-6) == pytest.approx(1.6)
    # a jump at 1.55 V: the secant leaves the bracket, so the bracket is halved
    history = [(1.3, 0.2e-6), (1.7, -3e-6), (1.4, 0.19e-6)]
    following = whole.next_rail(history, 1.4, 0.19e-6)
    assert 1.4 < following < 1.7


def test_bracket_width_needs_both_signs():
    assert whole.bracket_width([(1.3, 1e-6), (1.5, 0.5e-6)]) is None
    assert whole.bracket_width([(1.3, 1e-6), (1.7, -1e-6), (1.55, 0.1e-6), (1.56, -2e-6)]) == pytest.approx(0.01)


# ---------------------------------------------------------------------------
# Threshold run
# ---------------------------------------------------------------------------

def test_threshold_run_that_fell_back_fails(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: SimpleNamespace(returncode=0, stdout=log, stderr=""))
    with pytest.raises(rail.RailError, match="stepping failed"):
        whole.falling_threshold(tmp_path)
