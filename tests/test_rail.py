# ---------------------------------------------------------------------------
# test_rail.py            levelled-run driver: deck reading and searches
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from cherect import rail
from cherect.measure import MeasureError

DECK = """* test deck
.include ../build/xschem/stage.spice
.include rfsource.spice
.lib /somewhere/cornerMOSlv.lib mos_tt
.param emf = 10m rail = 0.4 pa1 = 0.1 p1 = 0.05
xsrc rfin 0 rfsource emf={emf}
*@ carrier  rfin  200m  900meg
*@ emf      emf   50
*@ hold     pa1   xdut.x1.p  xdut.x1.ga  prebias
*@ follow   p1    v(xdut.x1.p)
*@ mean     iout_ua  i(vrail)  1e6
*@ stress   lv_stress_v  a  b  c
.tran 22p 2u
.end
"""


def write(tmp_path, text):
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Deck reading
# ---------------------------------------------------------------------------

def test_deck_directives_and_lines(tmp_path):
    deck = rail.read_deck(write(tmp_path, DECK))
    assert (deck.node, deck.amplitude, deck.frequency) == ("rfin", pytest.approx(0.2), pytest.approx(900e6))
    assert (deck.emf, deck.resistance) == ("emf", 50)
    assert [(hold.param, hold.plus, hold.minus, hold.prebias) for hold in deck.holds] == [("pa1", "xdut.x1.p", "xdut.x1.ga", True)]
    assert deck.holds[0].expression == "v(xdut.x1.p)-v(xdut.x1.ga)"
    assert [follow.param for follow in deck.follows] == ["p1"]
    assert deck.defaults["emf"] == pytest.approx(0.01)
    text = "\n".join(deck.lines)
    assert "build/xschem" not in text
    assert ".lib" not in text and ".tran" not in text and ".end" not in text.split("\n")[-1]
    assert f".include {tmp_path}/rfsource.spice" in text


def test_saved_vectors_include_hold_currents_only_when_held(tmp_path):
    deck = rail.read_deck(write(tmp_path, DECK))
    assert "i(vhold_pa1)" in rail.saved(deck, held=True)
    assert "i(vhold_pa1)" not in rail.saved(deck)
    assert {"v(a)", "v(b)", "v(c)", "v(rfin)", "i(vrail)"} <= set(rail.saved(deck))


@pytest.mark.parametrize("change, words", [
    ("*@ carrier  rfin  200m  900meg\n", "carrier"),
    ("*@ emf      emf   50\n", "carrier"),
    ("*@ follow   p1    v(xdut.x1.p)\n", "no numeric"),
])
def test_deck_without_what_it_needs_fails(tmp_path, change, words):
    text = DECK.replace(change, "*@ follow p9 v(x)\n" if words == "no numeric" else "")
    with pytest.raises(rail.RailError):
        rail.read_deck(write(tmp_path, text))


def test_unknown_directive_fails(tmp_path):
    with pytest.raises(rail.RailError):
        rail.read_deck(write(tmp_path, DECK + "*@ levle rfin\n"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(rail.RailError):
        rail.read_deck(tmp_path / "none.sp")


# ---------------------------------------------------------------------------
# Expressions
# ---------------------------------------------------------------------------

def test_expression_terms_and_signs():
    assert rail.terms("v(a)-0.5*v(b)+1e9*i(vx)") == [(1.0, "v(a)"), (-0.5, "v(b)"), (1e9, "i(vx)")]
    vectors = {"v(a)": np.array([1.0, 2.0]), "v(b)": np.array([4.0, 4.0]), "vx#branch": np.array([1e-9, 2e-9])}
    assert list(rail.evaluate(vectors, "v(a)-0.5*v(b)+1e9*i(vx)")) == pytest.approx([0.0, 2.0])


def test_garbled_expression_fails():
    with pytest.raises(rail.RailError):
        rail.terms("v(a) v(b)")


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

def test_emf_levelling_reaches_a_saturating_amplitude():
    def amplitude(emf):
        return 0.9 * emf ** 0.3

    target, history, emf = 0.6, [], 0.01
    for _ in range(rail.LEVEL_RUNS):
        history.append((emf, amplitude(emf)))
        emf = rail._next_emf(history, target)
    assert amplitude(emf) == pytest.approx(target, rel=rail.LEVEL_TOLERANCE)


def test_emf_levelling_brackets_a_limiting_chain():
    def amplitude(emf):
        return 1.2 * emf / (emf + 0.3)

    history, emf = [], 2.1
    for _ in range(rail.LEVEL_RUNS):
        history.append((emf, amplitude(emf)))
        emf = rail._next_emf(history, 0.6)
    assert amplitude(emf) == pytest.approx(0.6, rel=rail.LEVEL_TOLERANCE)


@pytest.mark.parametrize("balance", [0.05, 0.18])
def test_hold_search_finds_the_balance_from_either_side(balance):
    def current(volts):
        return 4e-9 * (balance - volts) / 0.1

    history, volts = [], 0.1
    for _ in range(4):
        volts = rail._next_hold(history, volts, current(volts))
    assert abs(current(volts)) <= rail.HOLD_CURRENT


def test_hold_within_its_bound_stays():
    assert rail._next_hold([], 0.12, rail.HOLD_CURRENT / 2) == 0.12


# ---------------------------------------------------------------------------
# Final checks
# ---------------------------------------------------------------------------

def test_level_miss_and_drift_fail(tmp_path):
    deck = rail.read_deck(write(tmp_path, DECK))
    run = rail.Run(deck, {}, {}, 0.0, 1.0, 0.1995, {})
    rail.check(run, {"prebias_drift_mv": 0.5})
    with pytest.raises(rail.RailError):
        rail.check(run, {"prebias_drift_mv": 1.5})
    low = rail.Run(deck, {}, {}, 0.0, 1.0, 0.190, {})
    with pytest.raises(MeasureError):
        rail.check(low, {"prebias_drift_mv": 0.5})
