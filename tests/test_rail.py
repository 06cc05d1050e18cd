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


def held_run(tmp_path, drift):
    """A held run of the test deck whose pa1 current is 5 pA plus drift amperes a cycle."""
    deck = rail.read_deck(write(tmp_path, DECK))
    deck.follows = []
    period = 1 / deck.frequency
    time = np.linspace(0, 300 * period, 300 * 50 + 1)
    vectors = {"time": time, "v(rfin)": 0.2 * np.sin(2 * np.pi * deck.frequency * time),
               "i(vhold_pa1)": 5e-12 + drift * time / period}
    return deck, rail.examine(deck, {}, vectors, rail.SHORT_WINDOW, held=True)


@pytest.mark.parametrize("drift, fails", [(0.0, False), (5e-12, False), (20e-12, True)])
def test_start_run_that_has_not_settled_is_found(tmp_path, drift, fails):
    deck, run = held_run(tmp_path, drift)
    worst, change = rail.unsettled(deck, run)
    assert worst == "pa1"
    assert change == pytest.approx(drift * rail.SHORT_WINDOW, rel=1e-3, abs=1e-15)
    assert (change > rail.SETTLE_LIMIT) == fails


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


def _rounds(measure):
    """measure_many for find_balance that counts its rounds."""
    rounds = []

    def many(trials):
        rounds.append(len(trials))
        return [measure(trial) for trial in trials]
    return many, rounds


@pytest.mark.parametrize("offset", [-0.05, -0.0004, 0.0003, 0.05])
def test_balance_bracketed_from_either_side(offset):
    balance = {"pa1": 0.2312, "pb1": 0.1877}
    start = {name: volts + offset for name, volts in balance.items()}
    found = rail.find_balance(start, _noisy(10e-9, balance, 0.2e-12, 7))
    for name, volts in balance.items():
        low, high = found[name].end("low"), found[name].end("high")
        assert 0 < high - low <= rail.RESOLUTION * 1.001
        assert low <= volts <= high
        assert found[name].end_current("low") > 0 > found[name].end_current("high")
        assert abs(found[name].end_current("low")) < rail.HELD_LIMIT


def test_balance_near_its_preset_ends_in_three_rounds():
    """The Jacobian runs beside the base run, the bracket runs and the run at the zeros side by side, then the run at the final preset."""
    balance = {"pa1": 0.2312}
    many, rounds = _rounds(_noisy(10e-9, balance, 0.2e-12, 3))
    found = rail.find_balance({"pa1": 0.2309}, None, measure_many=many)
    assert rounds == [2, 3, 1] and found["pa1"].resolved()


def test_balance_worse_end_follows_the_row():
    found = rail.find_balance({"pa1": 0.1}, _noisy(10e-9, {"pa1": 0.1004}, 0.0, 1))
    assert found["pa1"].end("low") < found["pa1"].end("high")
    assert found["pa1"].end("low") <= 0.1004 <= found["pa1"].end("high")
    high = rail.find_balance({"pa1": 0.1}, _noisy(10e-9, {"pa1": 0.1004}, 0.0, 1), worse="high")
    assert high["pa1"].end() == high["pa1"].end("high") > 0.1004


@pytest.mark.parametrize("worse", ["low", "high"])
def test_steep_balance_ends_below_the_held_limit(worse):
    """At 300 nS a 1 mV bracket would pass up to 300 pA, so the ends stand closer to the zero."""
    balance = {"pa1": 0.0712}
    found = rail.find_balance({"pa1": 0.0700}, _noisy(300e-9, balance, 0.5e-12, 11), worse=worse)
    assert abs(found["pa1"].end_current()) < rail.HELD_LIMIT
    assert abs(found["pa1"].end() - balance["pa1"]) < 0.1e-3


def test_rising_current_has_no_stable_balance():
    def currents(values):
        return {name: 40e-12 + 1e-9 * volts for name, volts in values.items()}
    with pytest.raises(rail.RailError, match="no stable balance"):
        rail.find_balance({"pa1": 0.0}, currents)


def test_current_that_never_moves_has_no_balance():
    with pytest.raises(rail.RailError, match="do not move with their holds"):
        rail.find_balance({"pa1": 0.2}, lambda values: {"pa1": 40e-12})


@pytest.mark.parametrize("seed", [5, 7])
def test_balance_lost_in_noise_fails(seed):
    with pytest.raises(rail.RailError):
        rail.find_balance({"pa1": 0.2}, _noisy(0.01e-9, {"pa1": 0.21}, 20e-12, seed), runs=6)


@pytest.mark.parametrize("seed", range(6))
def test_bracket_inside_the_noise_fails(seed):
    """A 3 nS slope with 5 pA of noise: the bracket's ends swing the wrong way, or the run at the zeros falls off their line."""
    with pytest.raises(rail.RailError, match="inside the noise|no stable balance"):
        rail.find_balance({"pa1": 0.2}, _noisy(3e-9, {"pa1": 0.2003}, 5e-12, seed))


def test_stored_slopes_save_the_probe_runs():
    """From stored slopes a search near its balance makes the bracket round and the final run only."""
    balance = {"pa1": 0.2312, "pb1": 0.1877}
    start = {"pa1": 0.2309, "pb1": 0.1880}
    first, probes = _noisy(10e-9, balance, 0.2e-12, 2)(start), []
    many, rounds = _rounds(_noisy(10e-9, balance, 0.2e-12, 3))
    rail.find_balance(start, None, first, measure_many=many, probes=probes)
    many, stored = _rounds(_noisy(10e-9, balance, 0.2e-12, 3))
    found = rail.find_balance(start, None, first, measure_many=many, slopes=probes[-1] * 1.2)
    assert rounds[0] == 2 and stored == rounds[1:]
    for name, volts in balance.items():
        assert found[name].resolved() and found[name].end("low") <= volts <= found[name].end("high")


def test_stored_slopes_of_the_wrong_size_fail():
    with pytest.raises(rail.RailError, match="stored slopes"):
        rail.find_balance({"pa1": 0.2, "pb1": 0.1}, _noisy(10e-9, {"pa1": 0.2, "pb1": 0.1}, 0.0, 1),
                          slopes=np.eye(3))


def test_slopes_file_keeps_corners_and_follows_the_names(tmp_path):
    (tmp_path / "chain.sp").write_text(DECK + "*@ slopes chain.slopes.json\n")
    deck = rail.read_deck(tmp_path / "chain.sp")
    assert deck.slopes == tmp_path / "chain.slopes.json"
    rail.write_slopes(tmp_path / "tt.json", deck, "tt", ["pa1", "pb1"], np.array([[-7.0, 2.0], [3.0, -11.0]]))
    rail.write_slopes(tmp_path / "ff.json", deck, "ff_hot", ["pa1", "pb1"], np.array([[-9.0, 1.0], [1.0, -9.0]]))
    assert rail.keep_slopes(tmp_path / "tt.json", deck.slopes) == ["tt"]
    assert rail.keep_slopes(tmp_path / "ff.json", deck.slopes) == ["ff_hot"]
    assert rail.stored_slopes(deck, "tt", ["pb1", "pa1"]).tolist() == [[-11.0, 3.0], [2.0, -7.0]]
    assert rail.stored_slopes(deck, "ss_cold", ["pa1", "pb1"]) is None
    assert rail.stored_slopes(deck, "tt", ["pa1", "wa1"]) is None
    assert "Generated file" in rail.read_slopes(deck.slopes)["generator"]


def test_garbled_slopes_file_fails(tmp_path):
    (tmp_path / "chain.sp").write_text(DECK + "*@ slopes chain.slopes.json\n")
    deck = rail.read_deck(tmp_path / "chain.sp")
    deck.slopes.write_text('{"corners": {"tt": {"names": ["pa1", "pb1"], "jacobian": [[1.0, 2.0]]}}}')
    with pytest.raises(rail.RailError, match="square"):
        rail.stored_slopes(deck, "tt", ["pa1", "pb1"])
    deck.slopes.write_text("{")
    with pytest.raises(rail.RailError, match="cannot read"):
        rail.stored_slopes(deck, "tt", ["pa1", "pb1"])


def test_probe_groups_keep_three_stages_apart():
    names = ["pa1", "pa2", "pa3", "pa4", "n1", "n2", "n3", "emf"]
    assert rail.probe_groups(names) == [["pa1", "pa4"], ["pa2"], ["pa3"], ["n1"], ["n2"], ["n3"], ["emf"]]


# A chain of four stages as the Jacobian of rail04's first search round at
# tt found it (runs/held_settling.txt), in nS, averaged over the stages and
# rounded: within a stage, the pre-bias holds pa, pb, wa and the pumping
# node p; between stages, the stage nodes n. Stage k has n(k-1) below it
# and n(k) above it; n0 is ground and n4 the held rail.
KINDS = ("pa", "pb", "wa")
WITHIN = np.array([[-7.1, 2.8, 0.0], [3.1, -11.8, 7.6], [1.3, 5.0, -14.5]])
FROM_P, FROM_LOW, FROM_HIGH = np.array([-0.6, -7.8, 9.4]), np.array([-2.9, -1.2, 1.7]), np.array([-5.4, 7.0, -7.8])
P_FROM = np.array([10827.0, -8617.0, 16.0])
HIGH_FROM, LOW_FROM = np.array([1532.0, 7129.0, -12.0]), np.array([-8733.0, -1280.0, 0.0])


def _held_chain(seed, noise=0.2e-12, stage_noise=20e-12, off=20e-3, curve=10.0):
    """Held currents of the chain about seeded balances, with a curvature that grows each slope away from them."""
    generator = np.random.default_rng(seed)
    names = [f"{kind}{stage}" for stage in range(1, 5) for kind in KINDS] + [f"p{s}" for s in range(1, 5)] \
        + [f"n{s}" for s in range(1, 4)]
    index = {name: position for position, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))

    def put(row, column, value):
        if row in index and column in index:
            matrix[index[row], index[column]] = value * 1e-9 * generator.uniform(0.8, 1.2)
    for stage in range(1, 5):
        low, high = f"n{stage - 1}", f"n{stage}"
        for a, kind in enumerate(KINDS):
            for b, other in enumerate(KINDS):
                put(f"{kind}{stage}", f"{other}{stage}", WITHIN[a, b])
            put(f"{kind}{stage}", f"p{stage}", FROM_P[a])
            put(f"{kind}{stage}", low, FROM_LOW[a])
            put(f"{kind}{stage}", high, FROM_HIGH[a])
            put(f"p{stage}", f"{kind}{stage}", P_FROM[a])
            put(high, f"{kind}{stage}", HIGH_FROM[a])
            put(low, f"{kind}{stage}", LOW_FROM[a])
        put(f"p{stage}", f"p{stage}", -28471.0)
        put(f"p{stage}", low, 11913.0)
        put(f"p{stage}", high, 8241.0)
        put(high, f"p{stage}", 8297.0)
        put(low, f"p{stage}", 11770.0)
    for stage in range(1, 4):
        put(f"n{stage}", f"n{stage}", -24256.0)
        put(f"n{stage}", f"n{stage + 1}", 1295.0)
        put(f"n{stage}", f"n{stage - 1}", 1310.0)
    stage_names = {name for name in names if name[0] in "pn" and name[1].isdigit()}
    prebias = np.array([name not in stage_names for name in names])
    balance = generator.uniform(0.05, 0.25, len(names))
    start = balance + generator.uniform(off / 3, off, len(names)) * generator.choice([-1.0, 1.0], len(names))

    def currents(values):
        error = np.array([values[name] for name in names]) - balance
        amps = matrix @ (error + curve * error * np.abs(error))
        amps += np.where(prebias, noise, stage_noise) * generator.standard_normal(len(names))
        return dict(zip(names, amps))
    return dict(zip(names, start)), dict(zip(names, balance)), currents, stage_names


@pytest.mark.xfail(strict=True, reason="listed miss: the chain of the measured Jacobian, 20 mV off, needs more "
                                       "rounds than the search makes; one seed of six resolved in 19 rounds and 134 runs")
@pytest.mark.parametrize("seed", [0, 1, 2])
@pytest.mark.parametrize("worse", ["low", "high"])
def test_held_chain_resolves(seed, worse):
    start, balance, currents, stage = _held_chain(seed)
    many, rounds = _rounds(currents)
    found = rail.find_balance(start, None, worse=worse, stage=stage, measure_many=many)
    assert len(rounds) <= rail.SEARCH_RUNS
    for name, volts in balance.items():
        assert found[name].resolved()
        if name not in stage:
            low, high = found[name].end("low"), found[name].end("high")
            assert low <= volts <= high and high - low <= rail.RESOLUTION * 1.001
            assert abs(found[name].end_current()) < rail.HELD_LIMIT


def test_held_chain_with_a_node_that_never_changes_sign_fails():
    start, _, currents, stage = _held_chain(1)

    def flat(values):
        found = currents(values)
        found["pb2"] = 40e-12 + 1e-9 * abs(values["pb2"] - 0.1)
        return found
    with pytest.raises(rail.RailError):
        rail.find_balance(start, flat, stage=stage)


def test_held_chain_lost_in_noise_fails():
    start, _, currents, stage = _held_chain(1, noise=5e-12)
    with pytest.raises(rail.RailError):
        rail.find_balance(start, currents, stage=stage)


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


def test_search_rounds_only_grow(monkeypatch):
    monkeypatch.delenv("CHERECT_SEARCH_ROUNDS", raising=False)
    assert rail.search_rounds() == rail.SEARCH_RUNS
    monkeypatch.setenv("CHERECT_SEARCH_ROUNDS", "20")
    assert rail.search_rounds() == 20
    for text in ("4", "41", "twenty", "-20"):
        monkeypatch.setenv("CHERECT_SEARCH_ROUNDS", text)
        with pytest.raises(rail.RailError):
            rail.search_rounds()
