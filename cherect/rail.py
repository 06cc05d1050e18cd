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
#   *@ carrier    NODE AMPLITUDE FREQUENCY         levelled carrier at NODE
#   *@ emf        PARAM RESISTANCE                 source EMF and resistance
#   *@ pin        SOURCE                           0 V ammeter into the carrier node
#   *@ hold       PARAM NODE NODE [prebias]        balance found in the search runs
#   *@ worse      low | high                       bracket end that the rows are judged at
#   *@ preset     CORNER PARAM=VALUE ...           start values at one corner
#   *@ follow     PARAM EXPRESSION                 set from the last run
#   *@ mean       NAME EXPRESSION SCALE            window average, printed
#   *@ stress     NAME NODE NODE ...               largest voltage across nodes
#   *@ efficiency NAME MEAN PARAM                  MEAN x PARAM volts over pin power, in %
#   *@ vth        MODEL W L NG                     |Vth| of a PMOS by a DC run, printed
#
# A hold puts a source of PARAM volts, behind 100 kOhm, between its two
# nodes in the search runs, and reads that source's branch current. The
# steady state of the node is where that current changes sign, which is
# bracketed to 1 mV; the final run has no such source and starts each node
# at the end of its bracket that the deck names worse. The deck's .ic lines
# must therefore set the held nodes from PARAM. A follow PARAM takes the
# window average of its EXPRESSION after each levelling and final run, so
# that run starts where the last one ended; the search runs all start from
# the same follow values. Holds marked prebias give prebias_max_v. Expressions
# are sums of saved vectors with optional factors, for example
# v(x1.p)-v(x1.ga) or 1e9*i(vclamp)+1e9*i(vmult). CHERECT_PRESET_SHIFT moves
# every pre-bias preset by that many volts, so that make presets can show
# that the figures do not follow the presets.

import argparse
import ast
import math
import operator
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, raw
from .measure import MeasureError
from .raw import RawError

SHORT_CYCLES = 240
SHORT_WINDOW = 100
# a held gate node settles with about 80 ns behind its hold, 72 cycles
HOLD_CYCLES = 400
FINAL_CYCLES = 2000
FINAL_WINDOW = 200
STEPS_PER_CYCLE = 50
LEVEL_RUNS = 4
LEVEL_TOLERANCE = 0.005
EMF_STEP = 4.0
HOLD_OHMS = 1e5
SEARCH_ABSTOL = 1e-14
SEARCH_RUNS = 10
RESOLUTION = 1e-3
HOLD_STEP = 0.05
HELD_LIMIT = 10e-12
FINAL_RUNS = 3
START_TOLERANCE = 2e-3

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit", re.M)

# A failed operating point falls back to a transient start, which ignores
# every .ic line, so such a run reports a circuit other than the preset one.
FALLBACK = re.compile(r"gmin stepping failed|source stepping failed|transient op started", re.I)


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
    pin: str = ""
    worse: str = ""
    holds: list = field(default_factory=list)
    follows: list = field(default_factory=list)
    means: list = field(default_factory=list)
    stresses: list = field(default_factory=list)
    efficiencies: list = field(default_factory=list)
    presets: dict = field(default_factory=dict)
    starts: list = field(default_factory=list)
    vth: tuple = ()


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
        if lower.startswith(".ic"):
            deck.starts += _initial_conditions(deck, line)
        deck.lines.append(line)
    if not deck.node or not deck.emf:
        raise RailError(f"{path}: the deck needs '*@ carrier' and '*@ emf' lines")
    if deck.holds and deck.worse not in ("low", "high"):
        raise RailError(f"{path}: a deck with holds needs '*@ worse low' or '*@ worse high'")
    for name in [deck.emf] + [item.param for item in deck.holds + deck.follows]:
        if name not in deck.defaults:
            raise RailError(f"{path}: parameter {name} has no numeric .param default")
    for corner, values in deck.presets.items():
        unknown = sorted(set(values) - set(deck.defaults))
        if unknown:
            raise RailError(f"{path}: preset of {corner} names parameters with no .param default: {', '.join(unknown)}")
    return deck


def _directive(deck, words, line):
    try:
        kind = words[0].lower()
        if kind == "carrier":
            deck.node, deck.amplitude, deck.frequency = words[1], number(words[2]), number(words[3])
        elif kind == "emf":
            deck.emf, deck.resistance = words[1].lower(), number(words[2])
        elif kind == "pin":
            deck.pin = words[1].lower()
        elif kind == "hold":
            deck.holds.append(Hold(words[1].lower(), words[2].lower(), words[3].lower(), "prebias" in [w.lower() for w in words[4:]]))
        elif kind == "worse":
            deck.worse = words[1].lower()
        elif kind == "preset":
            values = deck.presets.setdefault(words[1].lower(), {})
            for pair in words[2:]:
                name, equals, value = pair.partition("=")
                if not equals:
                    raise RailError(f"{deck.path}: {pair!r} in {line!r} is not PARAM=VALUE")
                values[name.lower()] = number(value)
            if len(words) < 3:
                raise IndexError
        elif kind == "follow":
            deck.follows.append(Follow(words[1].lower(), words[2]))
        elif kind == "mean":
            deck.means.append((words[1], words[2], number(words[3])))
        elif kind == "stress":
            if len(words) < 4:
                raise IndexError
            deck.stresses.append((words[1], words[2:]))
        elif kind == "efficiency":
            deck.efficiencies.append((words[1], words[2], words[3].lower()))
        elif kind == "vth":
            deck.vth = (words[1], words[2], words[3], words[4])
        else:
            raise RailError(f"{deck.path}: unknown directive {line!r}")
    except IndexError:
        raise RailError(f"{deck.path}: too few words in {line!r}") from None


def _initial_conditions(deck, line):
    found = re.findall(r"v\(\s*([^()\s]+)\s*\)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)", line[3:], re.I)
    if not found:
        raise RailError(f"{deck.path}: cannot read the .ic line {line!r}")
    return [(node.lower(), value.strip("{}'")) for node, value in found]


def preset_shift():
    """Offset of every pre-bias preset, in volts, from CHERECT_PRESET_SHIFT (make presets sets it)."""
    text = os.environ.get("CHERECT_PRESET_SHIFT", "").strip()
    if not text:
        return 0.0
    try:
        shift = float(text)
    except ValueError:
        raise RailError(f"CHERECT_PRESET_SHIFT={text!r} is not a number of volts") from None
    if not math.isfinite(shift) or abs(shift) > 0.2:
        raise RailError(f"CHERECT_PRESET_SHIFT={text!r} lies outside -0.2 to 0.2 V")
    return shift


def start_values(deck, corner=None):
    """The deck's defaults with the presets of the corner laid over them."""
    corner = (corner if corner is not None else os.environ.get("SIGNOFF_CORNER", "")).lower()
    values = dict(deck.defaults)
    values.update(deck.presets.get(corner, {}))
    return values


# ---------------------------------------------------------------------------
# Expressions
# ---------------------------------------------------------------------------

TERM = re.compile(r"\s*([-+]?)\s*(?:([0-9.]+(?:e[-+]?\d+)?)\s*\*\s*)?([vi]\([^()]+\))", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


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


def parameter_value(expression, values):
    """Value of a parameter expression such as p1-pa1 or 3*v0/8."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise RailError(f"{expression!r} names {node.id}, which has no value")
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise RailError(f"cannot evaluate {expression!r}")
    try:
        return walk(ast.parse(expression.strip(), mode="eval"))
    except SyntaxError:
        try:
            return number(expression)
        except RailError:
            raise RailError(f"cannot evaluate {expression!r}") from None


def saved(deck, held=False):
    names = {f"v({deck.node})"} | {f"v({node})" for node, _ in deck.starts}
    expressions = [item.expression for item in deck.holds + deck.follows] + [mean[1] for mean in deck.means]
    if held:
        names |= {f"i({hold.source})" for hold in deck.holds}
    if deck.pin:
        names.add(f"i({deck.pin})")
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


def check_log(text, source):
    """A run fails on a simulator error and on an operating point that fell back to a transient start."""
    lines = text.splitlines()
    problems = [line.strip() for line in lines if ERRORS.search(line)]
    if problems:
        raise RailError(f"ngspice failed on {source}: {'; '.join(problems[:2])}")
    fallback = [line.strip() for line in lines if FALLBACK.search(line)]
    if fallback:
        raise RailError(f"{source}: the operating point fell back to a transient start, so its .ic lines "
                        f"were ignored ({'; '.join(fallback[:3])})")


def check_start(deck, values, vectors, tolerance=START_TOLERANCE):
    """Every node that the deck presets must start at its preset."""
    missed = []
    for node, expression in deck.starts:
        expected = parameter_value(expression, values)
        reached = float(raw.vector(vectors, f"v({node})")[0])
        if not math.isfinite(reached) or abs(reached - expected) > tolerance:
            missed.append(f"v({node}) = {reached:.4f} V against {expected:.4f} V")
    if missed:
        raise RailError(f"{deck.path.name}: the run does not start at its presets: {'; '.join(missed[:4])}"
                        + (f" and {len(missed) - 4} more" if len(missed) > 4 else ""))


def run_ngspice(source, folder, raw_name=None):
    """One batch run of a written deck; returns its log text, after the log checks."""
    command = ["ngspice", "-b"] + (["-r", raw_name] if raw_name else []) + [Path(source).name]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (Path(folder) / f"{Path(source).stem}.log").write_text(text)
    if done.returncode != 0:
        raise RailError(f"ngspice failed on {source}: exit code {done.returncode}")
    check_log(text, source)
    return text


def simulate(deck, values, cycles, name, folder=None, held=False, tmax=None, steps=None):
    """One transient run of the deck with its parameters overridden; returns the raw vectors."""
    header, netlist, default = environment()
    folder = Path(folder or default)
    period = 1 / deck.frequency
    step = period / (steps or STEPS_PER_CYCLE)
    body = [f"* {deck.path.name} run {name}", f".include {header.resolve()}", f".include {netlist.resolve()}"]
    body += deck.lines
    if held:
        # Each hold feeds its node through a resistor that is far above the
        # node's impedance at the carrier, so the held node keeps the same
        # swing as when it is let go, and only its average is held.
        for hold in deck.holds:
            body += [f"{hold.source} {hold.plus} {hold.source}_n {{{hold.param}}}",
                     f"r{hold.source[1:]} {hold.source}_n {hold.minus} {HOLD_OHMS:g}"]
        body.append(f".option abstol={SEARCH_ABSTOL:g}")
    body.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()))
    # ngspice forgets one of several twice-defined parameters unless more follow
    body.append(".param " + " ".join(f"rail_spare{index}=0" for index in range(20)))
    body.append(".save " + " ".join(saved(deck, held)))
    body.append(f".tran {step:.6g} {cycles * period:.9g} 0 {tmax or step:.6g}")
    body.append(".end")
    source = folder / f"{name}.sp"
    output = folder / f"{name}.raw"
    source.write_text("\n".join(body) + "\n")
    output.unlink(missing_ok=True)
    run_ngspice(source, folder, output.name)
    vectors = raw.read(output)
    if "time" not in vectors:
        raise RailError(f"{output}: no transient in the raw file")
    check_start(deck, deck.defaults | values, vectors)
    return vectors


@dataclass
class Run:
    deck: Deck
    values: dict
    vectors: dict
    start: float
    end: float
    amplitude: float
    currents: dict = field(default_factory=dict)
    means: dict = field(default_factory=dict)
    balances: dict = field(default_factory=dict)
    beside: object = None


def examine(deck, values, vectors, window, held=False):
    time = raw.vector(vectors, "time")
    start, end = measure.window(time, deck.frequency, window)
    carrier = evaluate(vectors, f"v({deck.node})")
    amplitude = measure.amplitude(time, carrier, deck.frequency, start, end)
    currents, means = {}, {}
    if held:
        for hold in deck.holds:
            currents[hold.param] = measure.cycle_mean(time, evaluate(vectors, f"i({hold.source})"), deck.frequency, start, end)
    for follow in deck.follows:
        means[follow.param] = measure.cycle_mean(time, evaluate(vectors, follow.expression), deck.frequency, start, end)
    return Run(deck, dict(values), vectors, start, end, amplitude, currents, means)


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


# ---------------------------------------------------------------------------
# Balance of the held nodes
# ---------------------------------------------------------------------------

# limits of the coupled step
FIT_CONDITION    = 30.0
SYSTEM_CONDITION = 1e3
BRACKET_GRID     = 4096
BRACKET_WIDTH    = 0.9
BRACKET_PASSES   = 3
COUPLED_SPAN     = 2e-3


class Balance:
    """Points (held volts, net charge current) of one node, and the bracket of its zero.

    A positive current means that the network pulls charge out of the minus
    node, so that the held voltage would grow if let go. A stable balance
    therefore has a positive current below it and a negative one above. The
    balance is resolved once its bracket is no wider than the resolution and
    the end that the rows are judged at passes less than the held limit.

    Every run is kept as a reading. A node held together with others of its
    stage also keeps their held values, and only some of its readings become
    points, because a reading taken while the neighbours stood elsewhere
    does not lie on the node's own curve.
    """

    def __init__(self, name, worse="low"):
        if worse not in ("low", "high"):
            raise RailError(f"{name}: the worse end is low or high, not {worse!r}")
        self.name = name
        self.worse = worse
        self.points = []
        self.readings = []
        self.row = None

    @property
    def coupled(self):
        return any(others for _, _, others in self.readings)

    def add(self, volts, current, others=(), point=True):
        if not (math.isfinite(volts) and math.isfinite(current)):
            raise RailError(f"{self.name}: the held current at {volts:.4g} V is not finite")
        self.readings.append((float(volts), float(current), tuple(float(value) for value in others)))
        if point:
            self.points.append((float(volts), float(current)))

    def unbound(self):
        """This node with every reading as a point, for the single-node step of a coupled node."""
        scratch = Balance(self.name, self.worse)
        scratch.points = [(volts, current) for volts, current, _ in self.readings]
        return scratch

    def changes_sign(self):
        return {math.copysign(1, current) for _, current, _ in self.readings if current} == {-1.0, 1.0}

    def bracket(self):
        """Narrowest pair of neighbouring points with a positive current below a negative one, or None."""
        ordered = sorted(self.points)
        pairs = [(low, high) for low, high in zip(ordered, ordered[1:]) if low[1] > 0 and high[1] < 0]
        return min(pairs, key=lambda pair: pair[1][0] - pair[0][0]) if pairs else None

    def inside(self, volts):
        """Whether volts lies within any pair of points that brackets the zero."""
        ordered = sorted(self.points)
        return any(low[0] <= volts <= high[0] for low, high in zip(ordered, ordered[1:]) if low[1] > 0 and high[1] < 0)

    def resolved(self, resolution=RESOLUTION):
        found = self.bracket()
        return (found is not None and found[1][0] - found[0][0] <= resolution * (1 + 1e-9)
                and abs(self.end_current()) < HELD_LIMIT)

    def slope(self):
        """Conductance fitted over the points, or None where the fit gives no restoring slope."""
        volts = np.array([point[0] for point in self.points])
        amps = np.array([point[1] for point in self.points])
        if len(volts) > 1 and np.ptp(volts) > 0:
            fitted = float(np.polyfit(volts, amps, 1)[0])
            if fitted < 0:
                return fitted
        return None

    def following(self, resolution=RESOLUTION):
        """Next held value: towards a bracket first, then inside it until it is resolved."""
        found = self.bracket()
        if found is None:
            positive = [point for point in self.points if point[1] > 0]
            negative = [point for point in self.points if point[1] < 0]
            if positive and not negative:
                volts, current = max(positive)
            elif negative and not positive:
                volts, current = min(negative)
            else:
                # currents of both signs but no stable pair: step out of the
                # highest point that still pulls up
                volts, current = max(positive)
            # The first step probes the slope by just under the resolution,
            # so that a good preset ends in two runs; later steps follow the
            # slope fitted so far, past the predicted zero.
            slope = self.slope()
            distance = abs(current / slope) if slope else 0.0
            step = 0.95 * resolution if distance < 0.8 * resolution else min(HOLD_STEP, 1.25 * distance + resolution / 2)
            return volts + math.copysign(step, current)
        (low, low_current), (high, high_current) = found
        width = high - low
        zero = low + low_current * width / (low_current - high_current)
        if width <= resolution * (1 + 1e-9):
            # narrow enough, but the worse end still passes too much: probe
            # just beyond the zero on that side
            conductance = (low_current - high_current) / width
            offset = min(0.4 * HELD_LIMIT / conductance, width / 2)
            return zero - offset if self.worse == "low" else zero + offset
        if width > 4 * resolution:
            # a wide bracket is cut at least an eighth from either end, so
            # that an end which interpolation never moves still closes in
            return min(max(zero, low + width / 8), high - width / 8)
        near = 0.9 * resolution
        if zero - low <= near:
            return low + near
        if high - zero <= near:
            return high - near
        return zero - near / 2

    def check_noise(self, resolution=RESOLUTION, span=5e-3):
        """The points near the bracket must lie on a restoring line, within one bracket of current.

        A sign change inside the noise of the held current is no balance, so
        a search that stops there fails. A coupled node with a fitted row of
        its stage's Jacobian is judged on its readings against that row.
        """
        if self.row is not None:
            # a coupled search that ran out of runs is judged about its
            # smallest reading
            centre = (next(reading for reading in self.readings if reading[0] == self.end()) if self.bracket()
                      else min(self.readings, key=lambda reading: abs(reading[1])))
            self._check_row(centre, resolution)
            return
        middle = (self.end("low") + self.end("high")) / 2
        near = [point for point in self.points if abs(point[0] - middle) <= span]
        if len({point[0] for point in near}) < 3:
            return
        volts = np.array([point[0] for point in near])
        amps = np.array([point[1] for point in near])
        slope, offset = np.polyfit(volts, amps, 1)
        residuals = amps - (slope * volts + offset)
        scatter = float(np.sqrt(np.mean(residuals ** 2)))
        self._judge_noise(slope, scatter, resolution)

    def _check_row(self, centre, resolution):
        own, others = self.row
        # the span is narrow because the held nodes of other stages, which
        # the row leaves out, move with the readings as well
        near = [(volts, current, neighbours) for volts, current, neighbours in self.readings
                if abs(volts - centre[0]) <= COUPLED_SPAN
                and all(abs(value - held) <= COUPLED_SPAN for value, held in zip(neighbours, centre[2]))]
        if len({volts for volts, _, _ in near}) < 3:
            if own >= 0:
                self._judge_noise(own, 0.0, resolution)
            return
        residuals = np.array([current - own * volts - np.dot(others, neighbours) for volts, current, neighbours in near])
        scatter = float(np.std(residuals, ddof=1))
        self._judge_noise(own, scatter, resolution)

    def _judge_noise(self, slope, scatter, resolution):
        if slope >= 0 or scatter > abs(slope) * resolution:
            raise RailError(f"{self.name}: the held current scatters by {scatter * 1e12:.2f} pA about a slope of "
                            f"{slope * 1e9:.3f} nS, more than one {resolution * 1e3:g} mV bracket of current, so the sign "
                            f"change lies inside the noise "
                            f"({self.describe()})")

    def end(self, worse=None):
        found = self.bracket()
        if found is None:
            raise RailError(f"{self.name}: no sign change of the held current in {len(self.readings)} runs "
                            f"({self.describe()}), so the node has no balance here")
        return found[0][0] if (worse or self.worse) == "low" else found[1][0]

    def end_current(self, worse=None):
        found = self.bracket()
        if found is None:
            raise RailError(f"{self.name}: no sign change of the held current, so no end current")
        return found[0][1] if (worse or self.worse) == "low" else found[1][1]

    def describe(self):
        return ", ".join(f"{volts * 1e3:.3f} mV: {current * 1e12:+.2f} pA"
                         for volts, current in sorted((volts, current) for volts, current, _ in self.readings))


def stages(names):
    """Held names by stage and kind: pa2, pb2 and wa2 are the kinds pa, pb and wa of stage 2."""
    found = {}
    for name in names:
        match = re.fullmatch(r"(.*?)(\d+)", name)
        stage, kind = (match[2], match[1]) if match else (name, name)
        found.setdefault(stage, {})[kind] = name
    return list(found.values())


def bracket_offsets(jacobian, worse="low", resolution=RESOLUTION):
    """Offsets from the zeros of a stage for its worse end and its far end, with their currents, or None.

    At the worse end every node passes the same current on the side that
    the rows are judged at, at most half the held limit. The far end only
    needs the other sign, so its offsets are searched on a grid, within the
    resolution of the worse end, for the largest current that every node
    passes. The worse current is then lowered towards that far current, so
    that both ends stand equally clear of the noise.
    """
    size = len(jacobian)
    sign = 1.0 if worse == "low" else -1.0
    equal = np.linalg.solve(jacobian, sign * np.ones(size))
    levels = max(2, int(BRACKET_GRID ** (1 / size)))
    grid = sign * BRACKET_WIDTH * resolution * np.stack(
        np.meshgrid(*[np.arange(1, levels + 1) / levels] * size, indexing="ij"), -1).reshape(-1, size)
    swings = -sign * (grid @ jacobian.T)
    usable = np.all(swings > 0, axis=1)
    if not np.any(usable):
        return None
    grid, swings = grid[usable], swings[usable]
    level = min(0.5 * HELD_LIMIT, 0.5 * resolution / np.max(np.abs(equal)))
    for _ in range(BRACKET_PASSES):
        clear = np.min(swings, axis=1) - level
        best = int(np.argmax(clear))
        level = min(level, max(0.5 * clear[best] + 0.5 * level, 0.25 * HELD_LIMIT))
    offsets = level * equal
    far = offsets + grid[best]
    return offsets, far, sign * level * np.ones(size), far @ jacobian.T


class Coupling:
    """Stages of held nodes that share one Jacobian, fitted to the steps between the runs made so far."""

    def __init__(self, names, worse="low", resolution=RESOLUTION):
        self.stages = [members for members in stages(names) if len(members) > 1]
        self.worse = worse
        self.resolution = resolution
        self.history = []
        self.bracketed = set()

    def partners(self, name):
        for members in self.stages:
            if name in members.values():
                return [members[kind] for kind in sorted(members) if members[kind] != name]
        return []

    def record(self, values, currents):
        self.history.append((dict(values), dict(currents)))

    def differences(self, names):
        """Steps of the held values of these nodes between successive runs, and the changes of their currents."""
        pairs = list(zip(self.history, self.history[1:]))
        steps = [[after[name] - before[name] for name in names] for (before, _), (after, _) in pairs]
        changes = [[now[name] - was[name] for name in names] for (_, was), (_, now) in pairs]
        return steps, changes

    def jacobian(self, members):
        """Least-squares Jacobian of every stage with these kinds, or None where the steps do not fix it."""
        kinds = sorted(members)
        alike = [stage for stage in self.stages if sorted(stage) == kinds]
        steps, changes = [], []
        for stage in alike:
            stepped, changed = self.differences([stage[kind] for kind in kinds])
            steps += stepped
            changes += changed
        if len(steps) < len(kinds):
            return None
        steps, changes = np.array(steps), np.array(changes)
        singular = np.linalg.svd(steps, compute_uv=False)
        if singular[-1] <= singular[0] / FIT_CONDITION:
            return None
        jacobian = np.linalg.lstsq(steps, changes, rcond=None)[0].T
        if not np.all(np.isfinite(jacobian)) or np.linalg.cond(jacobian) > SYSTEM_CONDITION:
            return None
        return jacobian

    def chain(self, names, base):
        """Jacobian of all these nodes: the stages' shared one, corrected by the steps between runs.

        The shared Jacobian leaves out the terms between stages, which bias
        every Newton step. The correction fits the steps so far on top of it,
        and a step well under the resolution barely counts, because its
        change of current is mostly noise.
        """
        steps, changes = (np.array(rows).T for rows in self.differences(names))
        gram = steps.T @ steps + self.resolution ** 2 * np.eye(steps.shape[1])
        jacobian = base + (changes - base @ steps) @ np.linalg.solve(gram, steps.T)
        return jacobian if np.linalg.cond(jacobian) <= SYSTEM_CONDITION else base

    def zeros(self, names, jacobian):
        """Zeros of these nodes predicted from the last run."""
        held, currents = self.history[-1]
        amps = np.array([currents[name] for name in names])
        return np.array([held[name] for name in names]) - np.linalg.solve(jacobian, amps)

    def following(self, balances, remaining):
        """Next held values of the coupled nodes, and the nodes whose next readings become points.

        A stage approaches on Newton steps aimed at the worse current, until
        a run lands every node near it. That run opens the bracket, and a far
        run follows, again while an open node has no point on the far side.
        Worse runs follow until every node is resolved, with the resolved
        nodes held at their worse ends.
        """
        values, points = {}, set()
        held, currents = self.history[-1]
        sign = 1.0 if self.worse == "low" else -1.0
        names, blocks, targets, fixed = [], [], [], []
        for members in self.stages:
            stage = [members[kind] for kind in sorted(members)]
            jacobian = self.jacobian(members) if len(self.history) > 1 else None
            found = bracket_offsets(jacobian, self.worse, self.resolution) if jacobian is not None else None
            if found is None:
                values |= {name: (balances[name] if name in self.bracketed else balances[name].unbound())
                           .following(self.resolution) for name in stage}
                points |= set(stage)
                continue
            _, _, level, pull = found
            amps = np.array([currents[name] for name in stage])
            if stage[0] not in self.bracketed and (np.all(np.abs(amps - level) < HELD_LIMIT) or remaining <= 1):
                # the last run aimed at the worse current, so its readings
                # open the bracket
                for name in stage:
                    volts, current, _ = balances[name].readings[-1]
                    balances[name].points = [(volts, current)]
                self.bracketed |= set(stage)
            done = [name in self.bracketed and balances[name].resolved(self.resolution) for name in stage]
            farther = stage[0] in self.bracketed and any(
                not any(current * sign < 0 for _, current in balances[name].points)
                for name, resolved in zip(stage, done) if not resolved)
            names += stage
            blocks.append(jacobian)
            targets += list(pull if farther else level)
            fixed += done
            if stage[0] in self.bracketed:
                points |= {name for name, resolved in zip(stage, done) if not resolved}
        if not names:
            return values, points

        # The bracket runs move all nodes of a stage together, so each node's
        # bracket is taken with its neighbours at their own bracket ends, not
        # at their balance. That is acceptable because the neighbours then sit
        # within a fraction of a millivolt of their zeros, which moves the
        # node's current by a few pA, and the solve below accounts for where
        # they are held.
        base = np.zeros((len(names), len(names)))
        corner = 0
        for block in blocks:
            base[corner:corner + len(block), corner:corner + len(block)] = block
            corner += len(block)
        jacobian = self.chain(names, base)
        zeros = self.zeros(names, jacobian)
        fixed, targets = np.array(fixed), np.array(targets)
        volts = np.array([held[name] for name in names])
        volts[fixed] = [balances[name].end() for name, resolved in zip(names, fixed) if resolved]
        free = ~fixed
        pulled = targets[free] - jacobian[np.ix_(free, fixed)] @ (volts[fixed] - zeros[fixed])
        volts[free] = zeros[free] + np.linalg.solve(jacobian[np.ix_(free, free)], pulled)

        # every stage's step kept within the hold step
        corner = 0
        for block in blocks:
            part = slice(corner, corner + len(block))
            corner += len(block)
            before = np.array([held[name] for name in names[part]])
            step = volts[part] - before
            volts[part] = before + step * min(1.0, HOLD_STEP / max(float(np.max(np.abs(step))), 1e-15))
        values |= dict(zip(names, volts))
        for name, resolved, far in zip(names, fixed, targets * sign < 0):
            balance = balances[name]
            if name not in self.bracketed or resolved or far:
                continue
            if balance.bracket() is not None and not balance.inside(values[name]):
                values[name] = balance.following(self.resolution)
                continue
            # a worse end aimed beyond the resolution of the nearest far
            # point could never close the bracket, so it is drawn in
            beyond = [volts for volts, current in balance.points if current * sign < 0]
            if beyond:
                edge = min(beyond) if sign > 0 else max(beyond)
                inner, outer = edge - sign * 0.1 * self.resolution, edge - sign * BRACKET_WIDTH * self.resolution
                values[name] = min(max(values[name], min(inner, outer)), max(inner, outer))
        return values, points


def find_balance(start, measure_currents, first=None, worse="low", runs=SEARCH_RUNS, resolution=RESOLUTION,
                 report=None):
    """Bracket the zero of each held node's current until it is resolved; returns a Balance for each node.

    measure_currents takes the held values and returns the held currents of
    one run. first holds the currents of a run already made at start. Nodes
    of one stage step together on a shared Jacobian, and every other node
    steps on its own slope.
    """
    balances = {name: Balance(name, worse) for name in start}
    coupling = Coupling(start, worse, resolution)
    values, points = dict(start), set(start)

    def record(values, currents):
        coupling.record(values, currents)
        for name, balance in balances.items():
            others = [values[other] for other in coupling.partners(name)]
            balance.add(values[name], currents[name], others, not others or name in points)

    def fit_rows():
        for members in coupling.stages:
            jacobian = coupling.jacobian(members)
            for index, kind in enumerate(sorted(members)):
                others = [column for column in range(len(members)) if column != index]
                balances[members[kind]].row = (None if jacobian is None else
                                               (float(jacobian[index, index]), jacobian[index, others]))

    if first is not None:
        record(values, first)
    for attempt in range(runs + 1):
        if first is not None or attempt:
            if all(balance.resolved(resolution) for balance in balances.values()):
                fit_rows()
                for balance in balances.values():
                    balance.check_noise(resolution)
                return balances
            if attempt == runs:
                break
            chosen = {name: balance.following(resolution) for name, balance in balances.items()
                      if not coupling.partners(name)}
            coupled, points = coupling.following(balances, runs - attempt)
            values = {name: (chosen | coupled)[name] for name in start}
        currents = measure_currents(values)
        record(values, currents)
        if report:
            report(attempt + 1, values, currents)

    # A coupled node shows a missing sign change and noise on its readings,
    # which its points from the bracket runs alone do not.
    for balance in balances.values():
        if not (balance.coupled and balance.changes_sign()):
            balance.end()
    fit_rows()
    for balance in balances.values():
        if balance.row is not None:
            balance.check_noise(resolution)
    open_ = [f"{balance.name} ({balance.describe()})" for balance in balances.values() if not balance.resolved(resolution)]
    raise RailError(f"the balance is not resolved to {resolution * 1e3:g} mV and {HELD_LIMIT * 1e12:g} pA "
                    f"in {runs} runs: {'; '.join(open_[:3])}")


def level(deck, folder=None, tag=None, cycles=FINAL_CYCLES, window=FINAL_WINDOW, steps=None, alongside=None):
    """Level the carrier, bracket the held nodes in short runs, then make the final run.

    alongside, if given, is called with the values of each final run and runs
    beside it; the run returned keeps the result of the one that was kept.
    """
    deck = read_deck(deck) if not isinstance(deck, Deck) else deck
    tag = tag or deck.path.stem
    corner = os.environ.get("SIGNOFF_CORNER", "").lower()
    steered = {deck.emf} | {item.param for item in deck.holds + deck.follows} | set(deck.presets.get(corner, {}))
    values = {key: value for key, value in start_values(deck, corner).items() if key in steered}
    shift = preset_shift()
    values |= {hold.param: values[hold.param] + shift for hold in deck.holds if hold.prebias}
    emf_history = []
    held = bool(deck.holds)

    for attempt in range(LEVEL_RUNS):
        vectors = simulate(deck, values, SHORT_CYCLES, f"{tag}_level{attempt + 1}", folder, held, steps=steps)
        run = examine(deck, values, vectors, SHORT_WINDOW, held)
        error = measure.level_error(run.amplitude, deck.amplitude)
        print(f"{tag} level {attempt + 1}: {deck.emf} = {values[deck.emf]:.6g}, amplitude {run.amplitude * 1e3:.3f} mV "
              f"({error * 100:+.2f}%)", file=sys.stderr)
        values |= run.means
        if abs(error) <= LEVEL_TOLERANCE / 4:
            break
        emf_history.append((values[deck.emf], run.amplitude))
        values[deck.emf] = _next_emf(emf_history, deck.amplitude)
    levelled = run.values[deck.emf] == values[deck.emf]

    # The held nodes are bracketed at the levelled EMF, starting from the
    # currents of the last levelling run where it was made at that EMF.
    balances = {}
    if held:
        counter = [0]

        def measure_currents(trial):
            nonlocal run
            counter[0] += 1
            values.update(trial)
            vectors = simulate(deck, values, HOLD_CYCLES, f"{tag}_hold{counter[0]}", folder, True, steps=steps)
            run = examine(deck, values, vectors, SHORT_WINDOW, True)
            # Every search run starts the stage nodes from the same presets at
            # the same EMF, so that a held current depends only on the held
            # values; moving them between runs scattered a node's current by up
            # to 150 pA at one held value. The pre-bias loads the carrier, so
            # the EMF follows the amplitude once it leaves the level tolerance.
            if abs(measure.level_error(run.amplitude, deck.amplitude)) > LEVEL_TOLERANCE:
                values[deck.emf] = _next_emf([(values[deck.emf], run.amplitude)], deck.amplitude, 1.0)
            return run.currents

        def report(attempt, trial, currents):
            print(f"{tag} hold {attempt}: amplitude {run.amplitude * 1e3:.3f} mV, "
                  + ", ".join(f"{key} = {trial[key] * 1e3:.2f} mV passes {currents[key] * 1e12:+.2f} pA" for key in trial),
                  file=sys.stderr)

        start = {hold.param: values[hold.param] for hold in deck.holds}
        balances = find_balance(start, measure_currents, run.currents if levelled else None, deck.worse, report=report)
        for name, balance in balances.items():
            print(f"{tag} balance {name}: {balance.end('low') * 1e3:.2f} to {balance.end('high') * 1e3:.2f} mV, "
                  f"held {balance.end_current('low') * 1e12:+.2f} / {balance.end_current('high') * 1e12:+.2f} pA", file=sys.stderr)
        values.update({name: balance.end(deck.worse) for name, balance in balances.items()})


    # A final run that misses its level is made again with the EMF stepped
    # from the finals so far, at most FINAL_RUNS in all.
    finals = []
    with ThreadPoolExecutor(1) as pool:
        for attempt in range(FINAL_RUNS):
            name = f"{tag}_final" + (f"{attempt + 1}" if attempt else "")
            beside = pool.submit(alongside, dict(values)) if alongside else None
            vectors = simulate(deck, values, cycles, name, folder, steps=steps)
            run = examine(deck, values, vectors, window)
            error = measure.level_error(run.amplitude, deck.amplitude)
            if abs(error) <= LEVEL_TOLERANCE or attempt == FINAL_RUNS - 1:
                break
            print(f"{tag} final {attempt + 1}: amplitude {run.amplitude * 1e3:.3f} mV ({error * 100:+.2f}%), made again", file=sys.stderr)
            finals.append((values[deck.emf], run.amplitude))
            values |= run.means
            values[deck.emf] = _next_emf(finals, deck.amplitude, None if len(finals) > 1 else 1.0)
        run.balances = balances
        run.beside = beside.result() if beside else None
    return run


def replay(deck, values, folder=None, tag=None, cycles=FINAL_CYCLES, window=FINAL_WINDOW, steps=None):
    """A second deck's final run at the EMF and presets that another deck was levelled and balanced at."""
    missing = sorted({deck.emf} | {item.param for item in deck.holds + deck.follows} - set(values))
    if missing:
        raise RailError(f"{deck.path.name} needs {', '.join(missing)}, which the levelled deck does not set")
    values = {key: value for key, value in values.items() if key in deck.defaults}
    vectors = simulate(deck, values, cycles, tag or f"{deck.path.stem}_final", folder, steps=steps)
    return examine(deck, values, vectors, window)


# ---------------------------------------------------------------------------
# Threshold of the rectifier device
# ---------------------------------------------------------------------------

def threshold_voltage(model, width, length, fingers, folder=None):
    """|Vth| of a PMOS: the source-gate voltage that passes 100 nA x W/L at 50 mV, bulk on source."""
    header, netlist, default = environment()
    folder = Path(folder or default)
    ratio = number(width) / number(length)
    lines = [f"* |Vth| of {model} {width}/{length}", f".include {header.resolve()}",
             f"xm d g 0 0 {model} w={width} l={length} ng={fingers}",
             "vd d 0 -0.05", "vg g 0 0", ".save i(vd) v(g)",
             ".dc vg 0 -1.2 -0.002", ".end"]
    source = folder / "vth_dc.sp"
    source.write_text("\n".join(lines) + "\n")
    (folder / "vth_dc.raw").unlink(missing_ok=True)
    run_ngspice(source, folder, "vth_dc.raw")
    vectors = raw.read(folder / "vth_dc.raw")
    return drive_at(-raw.vector(vectors, "v(g)"), np.abs(raw.vector(vectors, "i(vd)")), 100e-9 * ratio)


def drive_at(drive, current, target):
    """Gate drive of a rising sweep at which the current first reaches target, on log current."""
    drive, current = np.asarray(drive, dtype=float), np.asarray(current, dtype=float)
    if len(drive) != len(current) or len(drive) < 2 or np.any(np.diff(drive) <= 0):
        raise RailError("the threshold sweep needs a rising gate drive with one current a point")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0 or current[above[0] - 1] <= 0:
        raise RailError(f"the sweep does not cross {target * 1e6:.3g} uA from below, so it gives no threshold")
    index = above[0]
    low, high = np.log(current[index - 1]), np.log(current[index])
    return float(drive[index - 1] + (np.log(target) - low) * (drive[index] - drive[index - 1]) / (high - low))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def phasor(time, values, frequency, start, end):
    """Complex amplitude of the fundamental over whole cycles."""
    measure._whole(frequency, start, end)
    grid, samples = measure._inside(time, values, start, end)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return complex(2 * np.trapezoid(samples * rotation, grid) / (end - start))


def pin_power(run):
    """Real power into the carrier node from the fundamentals of its voltage and current.

    Gear's second-order formula gives a capacitor of susceptance B a
    conductance of B (w h)^3 / 4 at a step h, which at 50 points a cycle is
    about three times the chain's own input conductance at 200 mV. That
    numerical loss is taken off, so the figure does not follow the step.
    """
    deck, vectors = run.deck, run.vectors
    time = raw.vector(vectors, "time")
    voltage = phasor(time, evaluate(vectors, f"v({deck.node})"), deck.frequency, run.start, run.end)
    current = phasor(time, evaluate(vectors, f"i({deck.pin})"), deck.frequency, run.start, run.end)
    if abs(voltage) == 0:
        raise RailError(f"{deck.path.name}: no carrier at {deck.node}, so no input power")
    inside = (time > run.start) & (time < run.end)
    step = float(np.median(np.diff(time[inside])))
    admittance = current / voltage
    numerical = admittance.imag * (2 * np.pi * deck.frequency * step) ** 3 / 4
    return 0.5 * abs(voltage) ** 2 * (admittance.real - numerical)


def figures(run):
    deck, vectors = run.deck, run.vectors
    time = raw.vector(vectors, "time")
    found = {}
    for name, expression, scale in deck.means:
        trace = evaluate(vectors, expression)
        found[name] = scale * measure.cycle_mean(time, trace, deck.frequency, run.start, run.end)
    prebias = [item.param for item in deck.holds if item.prebias and item.param in run.balances]
    if prebias:
        found["prebias_max_v"] = measure.worst([abs(run.balances[name].end("high")) for name in prebias], "max")
        found["held_pa"] = 1e12 * measure.worst([abs(balance.end_current()) for balance in run.balances.values()], "max")
    inside = (time >= run.start) & (time <= run.end)
    for name, nodes in deck.stresses:
        traces = np.array([evaluate(vectors, f"v({node})")[inside] for node in nodes])
        spread = float(np.max(traces.max(axis=0) - traces.min(axis=0)))
        found[name] = max(found.get(name, 0.0), spread)
    found["vpin_mv"] = run.amplitude * 1e3
    if deck.pin:
        found["pin_uw"] = pin_power(run) * 1e6
        # the rail is a fixed parameter of the deck, not one that the runs steer
        parameters = deck.defaults | run.values
        for name, mean, param in deck.efficiencies:
            if mean not in found or param not in parameters:
                raise RailError(f"{deck.path.name}: efficiency {name} needs the mean {mean} and the parameter {param}")
            scale = next(item[2] for item in deck.means if item[0] == mean)
            delivered = found[mean] / scale * parameters[param]
            found[name] = 100 * delivered / (found["pin_uw"] * 1e-6)
    emf = run.values[deck.emf]
    if deck.resistance > 0:
        found["pav_dbm"] = 10 * math.log10(emf ** 2 / (8 * deck.resistance) / 1e-3)
    return found


def check(run, found):
    measure.check_level(run.amplitude, run.deck.amplitude, LEVEL_TOLERANCE)
    held = found.get("held_pa")
    if held is not None and held >= HELD_LIMIT * 1e12:
        raise RailError(f"a held node passes {held:.2f} pA at its final preset, not less than {HELD_LIMIT * 1e12:.0f} pA")
    if "pin_uw" in found and found["pin_uw"] <= 0:
        raise RailError(f"the carrier node takes {found['pin_uw']:.4g} uW, so no efficiency can be formed")


def _report_all(found, prefix=""):
    for name, value in found.items():
        measure.report(prefix + name, value)


def bench_main(name, bench, argv=None):
    """Command line of a one-deck bench: bench(deck, folder) in the run folder, exit 1 on a failed run."""
    parser = argparse.ArgumentParser(prog=f"python3 -m cherect.{name}")
    parser.add_argument("deck")
    arguments = parser.parse_args(argv)
    try:
        bench(arguments.deck, environment()[2])
    except (RailError, MeasureError, RawError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.rail")
    parser.add_argument("--gain", action="store_true", help="two decks: print gain = I(first) / I(second)")
    parser.add_argument("--replay", metavar="DECK", help="a second deck run at the first one's EMF and presets")
    parser.add_argument("--steps", type=int, help="points a carrier cycle (default 50)")
    parser.add_argument("decks", nargs="+")
    arguments = parser.parse_args(argv)
    if arguments.gain != (len(arguments.decks) == 2) or len(arguments.decks) > 2:
        parser.error("give one deck, or --gain with two")
    if arguments.gain and arguments.replay:
        parser.error("--replay goes with one deck")
    try:
        if arguments.gain:
            # the two chains are levelled and balanced side by side
            with ThreadPoolExecutor(2) as pool:
                runs = list(pool.map(lambda path: level(path, steps=arguments.steps), arguments.decks))
        elif arguments.replay:
            # the second deck's final run goes beside the first one's
            companion = read_deck(arguments.replay)
            runs = [level(arguments.decks[0], steps=arguments.steps,
                          alongside=lambda values: replay(companion, values, steps=arguments.steps))]
        else:
            runs = [level(arguments.decks[0], steps=arguments.steps)]
        results = [(run, figures(run)) for run in runs]
        if arguments.replay:
            second = runs[0].beside
            second.balances = runs[0].balances
            extra = figures(second)
            results[0][1].update({name: value for name, value in extra.items()
                                  if name not in results[0][1] or name in [mean[0] for mean in second.deck.means]
                                  or name in [stress[0] for stress in second.deck.stresses]})
            results[0][1]["vpin_replay_mv"] = extra["vpin_mv"]
        for run, found in results:
            if run.deck.vth:
                found["vth_v"] = threshold_voltage(*run.deck.vth)
                if "prebias_max_v" in found:
                    found["prebias_headroom_v"] = found["vth_v"] - found["prebias_max_v"]
        for run, found in results:
            _report_all(found, f"{run.deck.path.stem}_" if arguments.gain else "")
        for run, found in results:
            check(run, found)
        if arguments.replay:
            measure.check_level(second.amplitude, second.deck.amplitude, LEVEL_TOLERANCE)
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
