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
.ic v(xdut.x1.p)={p1} v(xdut.x1.ga)={p1-pa1}
*@ carrier  rfin  200m  900meg
*@ emf      emf   50
*@ hold     pa1   xdut.x1.p  xdut.x1.ga  prebias
*@ worse    low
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


def _noisy(conductance, balance, noise, seed):
    """Net charge current of a held node: a restoring slope with seeded noise on each reading."""
    generator = np.random.default_rng(seed)

    def currents(values):
        return {name: conductance * (balance[name] - volts) + noise * generator.standard_normal()
                for name, volts in values.items()}
    return currents


@pytest.mark.parametrize("offset", [-0.05, -0.0004, 0.0003, 0.05])
def test_balance_bracketed_from_either_side(offset):
    balance = {"pa1": 0.2312, "pb1": 0.1877}
    start = {name: volts + offset for name, volts in balance.items()}
    found = rail.find_balance(start, _noisy(10e-9, balance, 1e-12, 7))
    for name, volts in balance.items():
        low, high = found[name].end("low"), found[name].end("high")
        assert high - low <= rail.RESOLUTION * 1.001
        assert low - 0.0002 <= volts <= high + 0.0002
        assert abs(found[name].end_current("low")) < rail.HELD_LIMIT


def test_balance_near_its_preset_ends_in_two_runs():
    balance = {"pa1": 0.2312}
    calls = []
    measure = _noisy(10e-9, balance, 0.5e-12, 3)
    found = rail.find_balance({"pa1": 0.2309}, lambda values: calls.append(1) or measure(values))
    assert len(calls) == 2 and found["pa1"].resolved()


def test_balance_worse_end_follows_the_row():
    found = rail.find_balance({"pa1": 0.1}, _noisy(10e-9, {"pa1": 0.1004}, 0.0, 1))
    assert found["pa1"].end("low") < found["pa1"].end("high")
    assert found["pa1"].end("low") <= 0.1004 <= found["pa1"].end("high")
    high = rail.find_balance({"pa1": 0.1}, _noisy(10e-9, {"pa1": 0.1004}, 0.0, 1), worse="high")
    assert high["pa1"].end() == high["pa1"].end("high") > 0.1004


@pytest.mark.parametrize("worse", ["low", "high"])
def test_steep_balance_is_refined_below_the_held_limit(worse):
    """At 300 nS a 1 mV bracket passes up to 300 pA, so the worse end is moved in until it passes under 10 pA."""
    balance = {"pa1": 0.0712}
    found = rail.find_balance({"pa1": 0.0700}, _noisy(300e-9, balance, 0.5e-12, 11), worse=worse)
    assert abs(found["pa1"].end_current()) < rail.HELD_LIMIT
    assert abs(found["pa1"].end() - balance["pa1"]) < 0.1e-3


def test_no_balance_fails():
    def currents(values):
        return {name: 40e-12 + 1e-9 * volts for name, volts in values.items()}
    with pytest.raises(rail.RailError, match="no sign change"):
        rail.find_balance({"pa1": 0.2}, currents)


def test_balance_lost_in_noise_fails():
    with pytest.raises(rail.RailError, match="inside the noise"):
        rail.find_balance({"pa1": 0.2}, _noisy(0.01e-9, {"pa1": 0.21}, 20e-12, 7), runs=6)


@pytest.mark.xfail(strict=True, reason="listed miss: a sign change inside the noise is caught only where three or more "
                                       "points fall near the bracket, and this seeded case brackets in two runs")
def test_balance_lost_in_noise_in_two_runs_fails():
    with pytest.raises(rail.RailError):
        rail.find_balance({"pa1": 0.2}, _noisy(0.01e-9, {"pa1": 0.21}, 20e-12, 5), runs=6)


STAGE = 1e-9 * np.array([[-30.0,  12.0, -18.0],
                         [ -8.0, -15.0,  10.0],
                         [ 20.0, -25.0, -40.0]])


def _coupled_chain(seed, noise=2e-12, flat=None):
    """Four like stages of pa, pb and wa, a tenth coupled between stages, with presets 5 to 30 mV off.

    flat, if given, is the index of a node whose current never changes sign.
    """
    generator = np.random.default_rng(seed)
    names = [f"{kind}{stage}" for stage in range(1, 5) for kind in ("pa", "pb", "wa")]
    diagonal = np.abs(np.tile(np.diag(STAGE), 4))
    between = generator.uniform(-0.1, 0.1, (12, 12)) * diagonal[:, None] * np.kron(1 - np.eye(4), np.ones((3, 3)))
    conductance = np.kron(np.eye(4), STAGE) + between
    balance = generator.uniform(0.05, 0.25, 12)
    start = balance + generator.uniform(5e-3, 30e-3, 12) * generator.choice([-1.0, 1.0], 12)

    def currents(values):
        error = np.array([values[name] for name in names]) - balance
        amps = conductance @ error - 2e-6 * error ** 3 + noise * generator.standard_normal(12)
        if flat is not None:
            amps[flat] = 40e-12 + 1e-9 * abs(error[flat])
        return dict(zip(names, amps))
    return dict(zip(names, start)), dict(zip(names, balance)), currents


def test_holds_grouped_by_stage():
    assert rail.stages(["pa2", "pb2", "wa2", "pa1", "vtune"]) == [{"pa": "pa2", "pb": "pb2", "wa": "wa2"},
                                                                 {"pa": "pa1"}, {"vtune": "vtune"}]


@pytest.mark.parametrize("worse", ["low", "high"])
def test_coupled_chain_resolves_near_its_balance(worse):
    start, balance, currents = _coupled_chain(1)
    calls = []
    found = rail.find_balance(start, lambda values: calls.append(1) or currents(values), worse=worse)
    assert len(calls) <= 8
    for name, volts in balance.items():
        assert found[name].resolved()
        assert abs(found[name].end() - volts) < 1e-3
        assert abs(found[name].end_current()) < rail.HELD_LIMIT


def test_coupled_chain_defeats_the_single_node_step():
    """Names without digits make every hold a group of its own, which steps on its own slope."""
    start, _, currents = _coupled_chain(1)
    plain = {name: name[:-1] + "abcd"[int(name[-1]) - 1] for name in start}
    numbered = {value: key for key, value in plain.items()}

    def measure(values):
        found = currents({numbered[name]: volts for name, volts in values.items()})
        return {plain[name]: amps for name, amps in found.items()}
    with pytest.raises(rail.RailError):
        rail.find_balance({plain[name]: volts for name, volts in start.items()}, measure, runs=rail.SEARCH_RUNS)


def test_coupled_chain_without_balance_fails():
    start, _, currents = _coupled_chain(1, flat=4)
    with pytest.raises(rail.RailError, match="pb2: no sign change"):
        rail.find_balance(start, currents)


def test_coupled_chain_lost_in_noise_fails():
    start, _, currents = _coupled_chain(1, noise=30e-12)
    with pytest.raises(rail.RailError, match="inside the noise"):
        rail.find_balance(start, currents)


# ---------------------------------------------------------------------------
# Runs that lost their start
# ---------------------------------------------------------------------------

FALLBACK_LOG = """
Warning: singular matrix:  check node xdut.xpgdet.x
Warning: gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_fallback_log_fails():
    rail.check_log("Initial Transient Solution\nNo. of Data Rows : 208\n", "ok.sp")
    with pytest.raises(rail.RailError, match="fell back"):
        rail.check_log(FALLBACK_LOG, "rail04_final.sp")


def test_start_away_from_presets_fails(tmp_path, write_raw):
    deck = rail.read_deck(write(tmp_path, DECK))
    values = deck.defaults | {"pa1": 0.2, "p1": 0.05}
    good = raw_of(write_raw, "good.raw", [0.05, 0.05 - 0.2])
    rail.check_start(deck, values, good)
    lost = raw_of(write_raw, "lost.raw", [0.004, 0.003])
    with pytest.raises(rail.RailError, match="does not start at its presets"):
        rail.check_start(deck, values, lost)


def raw_of(write_raw, name, start):
    from cherect import raw
    time = np.linspace(0, 1e-9, 3)
    columns = [time] + [np.full(3, value) for value in start]
    return raw.read(write_raw(name, ["time", "v(xdut.x1.p)", "v(xdut.x1.ga)"], columns))


def test_simulate_fails_on_a_fallback(tmp_path, monkeypatch):
    """The driver itself refuses a run whose log shows the fallback."""
    deck = rail.read_deck(write(tmp_path, DECK))
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    class Done:
        returncode, stdout, stderr = 0, FALLBACK_LOG, ""
    monkeypatch.setattr(rail.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(rail.RailError, match="fell back"):
        rail.simulate(deck, deck.defaults, 10, "fallback", tmp_path)


def test_parameter_expressions():
    values = {"p1": 0.05, "pa1": 0.2, "v0": 0.7}
    assert rail.parameter_value("p1-pa1", values) == pytest.approx(-0.15)
    assert rail.parameter_value("3*v0/8", values) == pytest.approx(0.2625)
    assert rail.parameter_value("-0.1", values) == pytest.approx(-0.1)
    with pytest.raises(rail.RailError):
        rail.parameter_value("p1-pz", values)
    with pytest.raises(rail.RailError):
        rail.parameter_value("sqrt(p1)", values)


def test_corner_presets(tmp_path, monkeypatch):
    text = DECK.replace("*@ emf      emf   50\n", "*@ emf      emf   50\n*@ preset ss_cold pa1=0.23 emf=20m\n")
    deck = rail.read_deck(write(tmp_path, text))
    assert rail.start_values(deck, "ss_cold")["pa1"] == pytest.approx(0.23)
    assert rail.start_values(deck, "ss_cold")["emf"] == pytest.approx(0.02)
    assert rail.start_values(deck, "tt")["pa1"] == pytest.approx(0.1)
    with pytest.raises(rail.RailError):
        rail.read_deck(write(tmp_path, text.replace("pa1=0.23", "pz=0.23")))


# ---------------------------------------------------------------------------
# Input power
# ---------------------------------------------------------------------------

def test_pin_power_of_a_known_load(tmp_path, write_raw):
    """200 mV across 52 kOhm in parallel with 775 fF takes 0.385 uW; the capacitor adds none.

    The capacitor's current is formed as Gear's second-order formula forms
    it, which alone would read about 11 % high at 50 points a cycle.
    """
    from cherect import raw
    deck = rail.read_deck(write(tmp_path, DECK + "*@ pin vpin\n"))
    frequency, amplitude = 900e6, 0.2
    time = np.linspace(0, 20 / frequency, 20 * 50 + 1)
    step = time[1] - time[0]
    voltage = amplitude * np.sin(2 * np.pi * frequency * time)
    slope = np.gradient(voltage, time)
    slope[2:] = (3 * voltage[2:] - 4 * voltage[1:-1] + voltage[:-2]) / (2 * step)
    current = voltage / 52e3 + 775e-15 * slope
    vectors = raw.read(write_raw("pin.raw", ["time", "v(rfin)", "i(vpin)"], [time, voltage, current]))
    run = rail.Run(deck, {}, vectors, 10 / frequency, 20 / frequency, amplitude)
    assert rail.pin_power(run) == pytest.approx(amplitude ** 2 / (2 * 52e3), rel=0.01)
    doubled = rail.Run(deck, {}, dict(vectors, **{"i(vpin)": 2 * current}), 10 / frequency, 20 / frequency, amplitude)
    assert rail.pin_power(doubled) == pytest.approx(2 * amplitude ** 2 / (2 * 52e3), rel=0.01)
    flipped = dict(vectors, **{"i(vpin)": -current})
    assert rail.pin_power(rail.Run(deck, {}, flipped, 10 / frequency, 20 / frequency, amplitude)) < 0


def test_efficiency_takes_the_rail_from_the_deck(tmp_path, write_raw):
    """0.5 uA into the 0.4 V rail that the deck sets, from 0.385 uW at the pin, is 51.9 %."""
    from cherect import raw
    deck = rail.read_deck(write(tmp_path, DECK.replace("*@ worse    low", "*@ worse    low\n*@ pin vpin\n"
                                                        "*@ efficiency eff_pct iout_ua rail")))
    frequency, amplitude = 900e6, 0.2
    time = np.linspace(0, 20 / frequency, 20 * 50 + 1)
    voltage = amplitude * np.sin(2 * np.pi * frequency * time)
    names = ["time", "v(rfin)", "i(vpin)", "i(vrail)", "v(a)", "v(b)", "v(c)"]
    traces = [time, voltage, voltage / 52e3, np.full_like(time, 0.5e-6)] + [np.zeros_like(time)] * 3
    vectors = raw.read(write_raw("eff.raw", names, traces))
    run = rail.Run(deck, {"emf": 0.01, "pa1": 0.1, "p1": 0.05}, vectors, 10 / frequency, 20 / frequency, amplitude)
    found = rail.figures(run)
    assert found["eff_pct"] == pytest.approx(100 * 0.5e-6 * 0.4 / (amplitude ** 2 / (2 * 52e3)), rel=0.01)
    wrong = rail.read_deck(write(tmp_path, deck.path.read_text().replace("iout_ua rail", "iout_ua vrail")))
    with pytest.raises(rail.RailError, match="needs the mean"):
        rail.figures(rail.Run(wrong, run.values, vectors, run.start, run.end, amplitude))


# ---------------------------------------------------------------------------
# Threshold of the rectifier device
# ---------------------------------------------------------------------------

def test_threshold_of_a_known_exponential():
    drive = np.arange(0, 1.2, 0.002)
    current = 64e-6 * np.exp((drive - 0.4224) / 0.045)
    assert rail.drive_at(drive, current, 64e-6) == pytest.approx(0.4224, abs=1e-4)
    assert rail.drive_at(drive, 2 * current, 64e-6) == pytest.approx(0.4224 - 0.045 * np.log(2), abs=1e-4)


@pytest.mark.parametrize("case", ["never", "swapped", "short"])
def test_threshold_sweep_that_gives_none_fails(case):
    drive = np.arange(0, 1.2, 0.002)
    current = 64e-6 * np.exp((drive - 0.4224) / 0.045)
    if case == "never":
        current = current * 1e-9
    elif case == "swapped":
        drive = drive[::-1]
    else:
        drive, current = drive[:1], current[:1]
    with pytest.raises(rail.RailError):
        rail.drive_at(drive, current, 64e-6)


# ---------------------------------------------------------------------------
# Final checks
# ---------------------------------------------------------------------------

def test_level_miss_and_held_current_fail(tmp_path):
    deck = rail.read_deck(write(tmp_path, DECK))
    run = rail.Run(deck, {}, {}, 0.0, 1.0, 0.1995)
    rail.check(run, {"held_pa": 4.0})
    with pytest.raises(rail.RailError):
        rail.check(run, {"held_pa": 12.0})
    low = rail.Run(deck, {}, {}, 0.0, 1.0, 0.190)
    with pytest.raises(MeasureError):
        rail.check(low, {"held_pa": 4.0})
