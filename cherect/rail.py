# ---------------------------------------------------------------------------
# rail.py                 levelled RF runs of the held-rail benches
# ---------------------------------------------------------------------------

# Deck conventions
#
# A bench deck is a plain ngspice deck, which runs by hand behind a corner
# header. This driver keeps its circuit, drops its .lib, .temp, .tran and
# .end lines and its own includes of build/xschem/ netlists (the
# configuration supplies the corner and the cells), makes its other includes
# absolute, and appends .param lines to override its defaults (the last one
# wins). Lines starting with "*@" steer the driver and are comments to
# ngspice:
#
#   *@ carrier  NODE AMPLITUDE FREQUENCY           levelled carrier at NODE
#   *@ emf      PARAM RESISTANCE                   source EMF and resistance
#   *@ hold     PARAM NODE NODE [prebias]          held in the search runs
#   *@ follow   PARAM EXPRESSION                   set from the last run
#   *@ mean     NAME EXPRESSION SCALE              window average, printed
#   *@ stress   NAME NODE NODE ...                 largest voltage across nodes
#
# A hold puts a source of PARAM volts, behind 100 kOhm, between its two
# nodes in the short search runs, and moves PARAM by secant steps until the
# source's average current is zero, which is the steady state of a node that
# would otherwise take far longer than any run to settle. The final run has
# no such source, so the deck's .ic lines must set the nodes from PARAM. A
# follow PARAM takes the window average of its EXPRESSION after each search
# run, so each run starts where the last one ended. Holds marked prebias give
# prebias_max_v and prebias_drift_mv. Expressions are sums of saved vectors
# with optional factors, for example v(x1.p)-v(x1.ga) or
# 1e9*i(vclamp)+1e9*i(vmult).
# Several stress lines under one NAME print their largest value.

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, raw
from .measure import MeasureError
from .raw import RawError

SHORT_CYCLES = 240
SHORT_WINDOW = 100
FINAL_CYCLES = 2000
FINAL_WINDOW = 200
STEPS_PER_CYCLE = 50
LEVEL_RUNS = 4
LEVEL_TOLERANCE = 0.005
DRIFT_LIMIT = 1e-3
HOLD_STEP = 0.05
HOLD_PROBE = 0.01
EMF_STEP = 4.0
HOLD_OHMS = 100e3
HOLD_RUNS = 4
FINAL_RUNS = 3
HOLD_CURRENT = 0.2e-9

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit", re.M)


class RailError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck reading
# ---------------------------------------------------------------------------

@dataclass
class Follow:
    param: str
    expression: str


@dataclass
class Hold:
    param: str
    plus: str
    minus: str
    prebias: bool = False

    @property
    def source(self):
        return f"vhold_{self.param}"

    @property
    def expression(self):
        return f"v({self.plus})-v({self.minus})"


@dataclass
class Deck:
    path: Path
    lines: list
    defaults: dict
    node: str = ""
    amplitude: float = 0.0
    frequency: float = 0.0
    emf: str = ""
    resistance: float = 0.0
    holds: list = field(default_factory=list)
    follows: list = field(default_factory=list)
    means: list = field(default_factory=list)
    stresses: list = field(default_factory=list)


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RailError(f"{text!r} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no such deck")
    text = path.read_text()
    deck = Deck(path=path, lines=[], defaults={})
    folder = path.resolve().parent
    for line in text.splitlines():
        words = line.split()
        lower = line.strip().lower()
        if line.startswith("*@"):
            _directive(deck, words[1:], line)
            continue
        if re.match(r"\.(lib|temp|tran|end)\b", lower) and not lower.startswith(".endl"):
            continue
        if lower.startswith(".include") or lower.startswith(".inc "):
            target = words[1].strip("'\"")
            if "build/xschem/" in target:
                continue
            if not os.path.isabs(target):
                target = str(folder / target)
            line = f".include {target}"
        if lower.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
                try:
                    deck.defaults[name.lower()] = number(value)
                except RailError:
                    pass
        deck.lines.append(line)
    if not deck.node or not deck.emf:
        raise RailError(f"{path}: the deck needs '*@ carrier' and '*@ emf' lines")
    for name in [deck.emf] + [item.param for item in deck.holds + deck.follows]:
        if name not in deck.defaults:
            raise RailError(f"{path}: parameter {name} has no numeric .param default")
    return deck


def _directive(deck, words, line):
    try:
        kind = words[0].lower()
        if kind == "carrier":
            deck.node, deck.amplitude, deck.frequency = words[1], number(words[2]), number(words[3])
        elif kind == "emf":
            deck.emf, deck.resistance = words[1].lower(), number(words[2])
        elif kind == "hold":
            deck.holds.append(Hold(words[1].lower(), words[2].lower(), words[3].lower(), "prebias" in [w.lower() for w in words[4:]]))
        elif kind == "follow":
            deck.follows.append(Follow(words[1].lower(), words[2]))
        elif kind == "mean":
            deck.means.append((words[1], words[2], number(words[3])))
        elif kind == "stress":
            if len(words) < 4:
                raise IndexError
            deck.stresses.append((words[1], words[2:]))
        else:
            raise RailError(f"{deck.path}: unknown directive {line!r}")
    except IndexError:
        raise RailError(f"{deck.path}: too few words in {line!r}") from None


# ---------------------------------------------------------------------------
# Expressions of saved vectors
# ---------------------------------------------------------------------------

TERM = re.compile(r"\s*([-+]?)\s*(?:([0-9.]+(?:e[-+]?\d+)?)\s*\*\s*)?([vi]\([^()]+\))", re.I)


def terms(expression):
    found, position = [], 0
    while position < len(expression):
        match = TERM.match(expression, position)
        if not match or (position and not match[1]):
            raise RailError(f"cannot read the expression {expression!r}")
        factor = float(match[2]) if match[2] else 1.0
        found.append((-factor if match[1] == "-" else factor, match[3].lower()))
        position = match.end()
    return found


def evaluate(vectors, expression):
    total = 0.0
    for factor, name in terms(expression):
        total = total + factor * _vector(vectors, name)
    return np.asarray(total, dtype=float)


def _vector(vectors, name):
    if name.startswith("i(") and name not in vectors:
        branch = name[2:-1] + "#branch"
        if branch in vectors:
            name = branch
    return raw.vector(vectors, name)


def saved(deck, held=False):
    names = {f"v({deck.node})"}
    expressions = [item.expression for item in deck.holds + deck.follows] + [mean[1] for mean in deck.means]
    if held:
        names |= {f"i({hold.source})" for hold in deck.holds}
    for expression in expressions:
        names |= {name for _, name in terms(expression)}
    for _, nodes in deck.stresses:
        names |= {f"v({node.lower()})" for node in nodes}
    return sorted(names)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RailError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cell netlist")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise RailError(f"{path}: no such file")
    return Path(header), Path(netlist), Path(os.environ.get("SIGNOFF_DIR", "."))


def simulate(deck, values, cycles, name, folder=None, held=False):
    """One transient run of the deck with its parameters overridden; returns the raw vectors."""
    header, netlist, default = environment()
    folder = Path(folder or default)
    period = 1 / deck.frequency
    step = period / STEPS_PER_CYCLE
    body = [f"* {deck.path.name} run {name}", f".include {header.resolve()}", f".include {netlist.resolve()}"]
    body += deck.lines
    if held:
        # Each hold feeds its node through a resistor that is far above the
        # node's impedance at the carrier, so the held node keeps the same
        # swing as when it is let go, and only its average is held.
        for hold in deck.holds:
            body += [f"{hold.source} {hold.plus} {hold.source}_n {{{hold.param}}}",
                     f"r{hold.source[1:]} {hold.source}_n {hold.minus} {HOLD_OHMS:g}"]
    body.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()))
    # ngspice forgets one of several twice-defined parameters unless more follow
    body.append(".param " + " ".join(f"rail_spare{index}=0" for index in range(20)))
    body.append(".save " + " ".join(saved(deck, held)))
    body.append(f".tran {step:.6g} {cycles * period:.9g} 0 {step:.6g}")
    body.append(".end")
    source = folder / f"{name}.sp"
    output = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    source.write_text("\n".join(body) + "\n")
    output.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "-r", output.name, source.name], cwd=folder,
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or problems:
        raise RailError(f"ngspice failed on {source}: {'; '.join(problems[:2]) or f'exit code {done.returncode}'}")
    vectors = raw.read(output)
    if "time" not in vectors:
        raise RailError(f"{output}: no transient in the raw file")
    return vectors


@dataclass
class Run:
    deck: Deck
    values: dict
    vectors: dict
    start: float
    end: float
    amplitude: float
    drifts: dict
    currents: dict = field(default_factory=dict)
    means: dict = field(default_factory=dict)


def examine(deck, values, vectors, window, held=False):
    time = raw.vector(vectors, "time")
    start, end = measure.window(time, deck.frequency, window)
    carrier = evaluate(vectors, f"v({deck.node})")
    amplitude = measure.amplitude(time, carrier, deck.frequency, start, end)
    drifts = {}
    currents, means = {}, {}
    for hold in deck.holds:
        if held:
            currents[hold.param] = measure.cycle_mean(time, evaluate(vectors, f"i({hold.source})"), deck.frequency, start, end)
        else:
            drifts[hold.param] = measure.drift(time, evaluate(vectors, hold.expression), deck.frequency, start, end)
    for follow in deck.follows:
        means[follow.param] = measure.cycle_mean(time, evaluate(vectors, follow.expression), deck.frequency, start, end)
    return Run(deck, dict(values), vectors, start, end, amplitude, drifts, currents, means)


# ---------------------------------------------------------------------------
# Levelling
# ---------------------------------------------------------------------------

def _secant(history, target):
    """Next value from (value, result) pairs, aiming the result at target."""
    (x0, y0), (x1, y1) = history[-2], history[-1]
    if y1 == y0 or x1 == x0:
        return None
    return x1 + (target - y1) * (x1 - x0) / (y1 - y0)


def _power(history):
    """Exponent of amplitude against EMF from the last two runs, kept within 0.1 to 2.

    The chain detunes the match as the carrier grows, so the amplitude follows
    a power of the EMF rather than a straight line.
    """
    if len(history) < 2:
        return 1.0
    (emf_before, amplitude_before), (emf, amplitude) = history[-2], history[-1]
    if emf == emf_before or amplitude <= 0 or amplitude_before <= 0:
        return 1.0
    power = math.log(amplitude / amplitude_before) / math.log(emf / emf_before)
    return min(2.0, max(0.1, power)) if math.isfinite(power) else 1.0


def _next_emf(history, target, power=None):
    """Next EMF: a secant step on log amplitude against log EMF, kept inside the runs that bracket the target.

    The chain limits the carrier once its rectifiers conduct hard, so the
    amplitude can barely move over a decade of EMF; a step without a
    bracket is therefore held within a factor of four.
    """
    emf, amplitude = history[-1]
    step = (target / amplitude) ** (1 / (power or _power(history)))
    following = emf * min(EMF_STEP, max(1 / EMF_STEP, step))
    below = [point for point in history if 0 < point[1] < target]
    above = [point for point in history if point[1] >= target]
    if below and above and power is None:
        (emf_low, low), (emf_high, high) = max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])
        if min(emf_low, emf_high) < following < max(emf_low, emf_high):
            return following
        if emf_low != emf_high and high > low:
            slope = math.log(high / low) / math.log(emf_high / emf_low)
            if slope > 0:
                return emf_low * math.exp(math.log(target / low) / slope)
    return following


def _next_hold(history, value, current):
    """Next held voltage, aiming the holding source's current at zero.

    A positive current means that the network pulls charge out of the minus
    node, so that the held voltage would grow if let go. The slope is fitted
    over every run so far, because the currents near the balance are small
    enough for one pair of runs to give its sign wrong. Where even the fit
    gives no restoring slope, the node keeps its best value so far.
    """
    history.append((value, current))
    if abs(current) <= HOLD_CURRENT:
        return value
    if len(history) == 1:
        return value + math.copysign(HOLD_PROBE, current)
    volts = np.array([point[0] for point in history])
    amps = np.array([point[1] for point in history])
    slope = np.polyfit(volts, amps, 1)[0] if np.ptp(volts) > 0 else 0.0
    if slope >= 0:
        return min(history, key=lambda point: abs(point[1]))[0]
    return value + max(-HOLD_STEP, min(HOLD_STEP, -current / slope))


def _searched(hold_history):
    """Whether the hold search ran at least one short run of its own."""
    return any(len(history) > 1 for history in hold_history.values())


def level(deck, folder=None, tag=None, cycles=FINAL_CYCLES, window=FINAL_WINDOW):
    """Level the carrier and find the held nodes in short runs, then make the final run."""
    deck = read_deck(deck) if not isinstance(deck, Deck) else deck
    tag = tag or deck.path.stem
    values = {deck.emf: deck.defaults[deck.emf]}
    values |= {item.param: deck.defaults[item.param] for item in deck.holds + deck.follows}
    emf_history = []
    hold_history = {hold.param: [] for hold in deck.holds}
    held = bool(deck.holds)

    for attempt in range(LEVEL_RUNS):
        vectors = simulate(deck, values, SHORT_CYCLES, f"{tag}_level{attempt + 1}", folder, held)
        run = examine(deck, values, vectors, SHORT_WINDOW, held)
        error = measure.level_error(run.amplitude, deck.amplitude)
        print(f"{tag} level {attempt + 1}: {deck.emf} = {values[deck.emf]:.6g}, amplitude {run.amplitude * 1e3:.3f} mV "
              f"({error * 100:+.2f}%), " + ", ".join(f"{key} = {values[key] * 1e3:.2f} mV passes {current * 1e9:+.4f} nA"
                                                    for key, current in run.currents.items()), file=sys.stderr)

        values |= run.means
        if abs(error) <= LEVEL_TOLERANCE / 4:
            break
        emf_history.append((values[deck.emf], run.amplitude))
        values[deck.emf] = _next_emf(emf_history, deck.amplitude)

    # The held nodes are searched after the levelling, from its last run, at
    # the levelled EMF. A deeper pre-bias loads the carrier, and that is
    # corrected on the final run, whose amplitude the held runs cannot tell.
    if held:
        for hold in deck.holds:
            values[hold.param] = _next_hold(hold_history[hold.param], values[hold.param], run.currents[hold.param])
    for attempt in range(HOLD_RUNS * held):
        if hold_history and all(history and abs(history[-1][1]) <= HOLD_CURRENT for history in hold_history.values()):
            break
        vectors = simulate(deck, values, SHORT_CYCLES, f"{tag}_hold{attempt + 1}", folder, held)
        run = examine(deck, values, vectors, SHORT_WINDOW, held)
        print(f"{tag} hold {attempt + 1}: amplitude {run.amplitude * 1e3:.3f} mV, "
              + ", ".join(f"{key} = {values[key] * 1e3:.2f} mV passes {current * 1e9:+.4f} nA"
                          for key, current in run.currents.items()), file=sys.stderr)
        for hold in deck.holds:
            values[hold.param] = _next_hold(hold_history[hold.param], values[hold.param], run.currents[hold.param])
        values |= run.means

    # The last held run shows how far the pre-bias moved the carrier, so the
    # EMF is scaled from it in proportion, which undershoots a limiting chain
    # rather than overshooting it.
    if held and run.values[deck.emf] == values[deck.emf] and _searched(hold_history):
        values[deck.emf] = _next_emf([(values[deck.emf], run.amplitude)], deck.amplitude, 1.0)

    # A final run that misses its level is made again from its own end state,
    # with the EMF stepped from the finals so far, at most FINAL_RUNS in all.
    finals = []
    for attempt in range(FINAL_RUNS):
        name = f"{tag}_final" + (f"{attempt + 1}" if attempt else "")
        vectors = simulate(deck, values, cycles, name, folder)
        run = examine(deck, values, vectors, window)
        error = measure.level_error(run.amplitude, deck.amplitude)
        if abs(error) <= LEVEL_TOLERANCE or attempt == FINAL_RUNS - 1:
            break
        print(f"{tag} final {attempt + 1}: amplitude {run.amplitude * 1e3:.3f} mV ({error * 100:+.2f}%), made again", file=sys.stderr)
        time = raw.vector(vectors, "time")
        finals.append((values[deck.emf], run.amplitude))
        values |= run.means
        values |= {hold.param: measure.cycle_mean(time, evaluate(vectors, hold.expression), deck.frequency, run.start, run.end)
                   for hold in deck.holds}
        values[deck.emf] = _next_emf(finals, deck.amplitude, None if len(finals) > 1 else 1.0)
    return run


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(run):
    deck, vectors = run.deck, run.vectors
    time = raw.vector(vectors, "time")
    found = {}
    for name, expression, scale in deck.means:
        trace = evaluate(vectors, expression)
        found[name] = scale * measure.cycle_mean(time, trace, deck.frequency, run.start, run.end)
    prebias = [(item.param, item.expression) for item in deck.holds if item.prebias]
    if prebias:
        levels = [abs(measure.cycle_mean(time, evaluate(vectors, expression), deck.frequency, run.start, run.end))
                  for _, expression in prebias]
        found["prebias_max_v"] = measure.worst(levels, "max")
        found["prebias_drift_mv"] = 1e3 * measure.worst([abs(run.drifts[key]) for key, _ in prebias], "max")
    inside = (time >= run.start) & (time <= run.end)
    for name, nodes in deck.stresses:
        traces = np.array([evaluate(vectors, f"v({node})")[inside] for node in nodes])
        spread = float(np.max(traces.max(axis=0) - traces.min(axis=0)))
        found[name] = max(found.get(name, 0.0), spread)
    found["vpin_mv"] = run.amplitude * 1e3
    emf = run.values[deck.emf]
    if deck.resistance > 0:
        found["pav_dbm"] = 10 * math.log10(emf ** 2 / (8 * deck.resistance) / 1e-3)
    return found


def check(run, found):
    measure.check_level(run.amplitude, run.deck.amplitude, LEVEL_TOLERANCE)
    drift = found.get("prebias_drift_mv")
    if drift is not None and drift > DRIFT_LIMIT * 1e3:
        raise RailError(f"a pre-bias node drifts {drift:.3f} mV over the window, more than {DRIFT_LIMIT * 1e3:.0f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.rail")
    parser.add_argument("--gain", action="store_true", help="two decks: print gain = I(first) / I(second)")
    parser.add_argument("decks", nargs="+")
    arguments = parser.parse_args(argv)
    if arguments.gain != (len(arguments.decks) == 2) or len(arguments.decks) > 2:
        parser.error("give one deck, or --gain with two")
    try:
        results = []
        for path in arguments.decks:
            run = level(path)
            found = figures(run)
            results.append((run, found))
        for run, found in results:
            prefix = f"{run.deck.path.stem}_" if arguments.gain else ""
            for name, value in found.items():
                measure.report(prefix + name, value)
        for run, found in results:
            check(run, found)
        if arguments.gain:
            currents = [found.get("iout_ua") for _, found in results]
            if None in currents:
                raise RailError("--gain needs a '*@ mean iout_ua ...' line in both decks")
            if currents[1] <= 0:
                raise RailError(f"the reference chain delivers {currents[1]:.4g} uA, so no gain can be formed")
            measure.report("gain", currents[0] / currents[1])
    except (RailError, MeasureError, RawError) as error:
        print(f"rail: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
