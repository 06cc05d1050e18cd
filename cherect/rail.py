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
#   *@ stage      PARAM NODE                       stage node held in the search runs
#   *@ worse      low | high                       bracket end that the rows are judged at
#   *@ preset     CORNER PARAM=VALUE ...           start values at one corner
#   *@ follow     PARAM EXPRESSION                 set from the last run
#   *@ mean       NAME EXPRESSION SCALE            window average, printed
#   *@ stress     NAME NODE NODE ...               largest voltage across nodes
#   *@ efficiency NAME MEAN PARAM                  MEAN x PARAM volts over pin power, in %
#   *@ vth        MODEL W L NG                     |Vth| of a PMOS by a DC run, printed
#   *@ slopes     FILE                             stored Jacobians of the search, by corner
#
# A hold puts a source of PARAM volts, behind 25 kOhm and 100 uH, between
# its two nodes in the search runs, and reads that source's branch current.
# The steady state of the node is where that current changes sign, which is
# bracketed to 1 mV; the final run has no such source and starts each node
# at the end of its bracket that the deck names worse. A stage hold puts
# NODE at PARAM volts to ground, behind 10 kOhm and a 100 uH choke, so that
# the chain's pumping and stage nodes, which settle over hundreds of cycles
# when let go, settle in each short search run; its balance is found with
# the others, to STAGE_LIMIT, and is not bracketed. The deck's .ic lines
# must therefore set the held nodes from PARAM. A follow PARAM takes the
# window average of its EXPRESSION after each levelling and final run, so
# that run starts where the last one ended; a held stage node keeps its
# held value. Holds marked prebias give prebias_max_v. Expressions
# are sums of saved vectors with optional factors, for example
# v(x1.p)-v(x1.ga) or 1e9*i(vclamp)+1e9*i(vmult). CHERECT_PRESET_SHIFT moves
# every pre-bias preset by that many volts, so that make presets can show
# that the figures do not follow the presets, and CHERECT_SEARCH_ROUNDS
# gives such a search from far off more than the eight rounds of SEARCH_RUNS.
#
# A search probes the Jacobian of its held currents in one run a group of
# holds, 16 runs for the four-stage chain, which is about half of a search
# that starts at its balance. The slopes file (JSON, beside the deck) keeps
# the last probed Jacobian of each corner, written by every search that
# probed into its run folder as TAG_slopes.json and merged with
# --keep-slopes. A search at a corner that the file holds, with the same
# held names, starts from it if its start run passes at most SLOPES_NEAR
# on every pre-bias hold, and probes again only once it has moved REPROBE
# from its start. The slopes only steer the steps: every balance is still
# bracketed by its own runs.

import argparse
import ast
import json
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
# with its stage nodes held too, a chain's held currents settle to about
# 1 pA within 200 cycles (runs/held_settling.txt)
HOLD_CYCLES = 300
FINAL_CYCLES = 2000
FINAL_WINDOW = 200
STEPS_PER_CYCLE = 50
LEVEL_RUNS = 4
LEVEL_TOLERANCE = 0.005
# a held search starts within this level error, else its EMF is scaled first
START_LEVEL = 0.03
START_RUNS = 6
EMF_STEP = 4.0
HOLD_OHMS = 25e3
STAGE_OHMS = 10e3
STAGE_HENRIES = 100e-6
SEARCH_WORKERS = 4
SEARCH_ABSTOL = 1e-14
# a held pA flows through 25 kOhm as a few uV, inside the default
# convergence tolerances of the node voltages
SEARCH_RELTOL = 1e-5
SEARCH_VNTOL = 1e-9
# the truncation error may then never cut a step below the cap (see
# simulate); its bound scales with trtol x reltol, 100 x 1e-4 as before
SEARCH_TRTOL = 1e3
SEARCH_RUNS = 8
RESOLUTION = 1e-3
HOLD_STEP = 0.05
HELD_LIMIT = 10e-12
# largest change of a held pre-bias current between the last two windows of a start run
SETTLE_LIMIT = 100 * HELD_LIMIT
FINAL_RUNS = 3
FREE_RUNS = 2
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
    stage: bool = False

    @property
    def source(self):
        return f"vhold_{self.param}"

    @property
    def expression(self):
        return f"v({self.minus})" if self.stage else f"v({self.plus})-v({self.minus})"

    def lines(self):
        """The hold's source, resistor and choke in a search run."""
        if self.stage:
            # to ground, through a choke far above the node's impedance at the
            # carrier, so that a pumping node keeps its swing
            return [f"{self.source} {self.source}_n 0 {{{self.param}}}",
                    f"r{self.source[1:]} {self.source}_n {self.source}_m {STAGE_OHMS:g}",
                    f"l{self.source[1:]} {self.source}_m {self.minus} {STAGE_HENRIES:g}"]
        return [f"{self.source} {self.plus} {self.source}_n {{{self.param}}}",
                f"r{self.source[1:]} {self.source}_n {self.source}_m {HOLD_OHMS:g}",
                f"l{self.source[1:]} {self.source}_m {self.minus} {STAGE_HENRIES:g}"]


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
    slopes: Path = None


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RailError(f"{text!r} is not a number")
    return float(match[1]) * scale.get(match[2], 1.0)


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines, and the node names that they use."""
    names, nodes = set(), set()
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if words and words[0] == ".subckt" and len(words) > 1:
            names.add(words[1])
        elif words and not words[0].startswith((".", "*", "+")):
            nodes.update(word for word in words[1:] if "=" not in word)
    return names, nodes


def cell_netlist():
    """Cells and node names of the configuration's cell netlist, or empty sets outside a signoff run."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        return set(), set()
    return subcircuits(netlist)


def flatten(text, nodes):
    """Inner paths such as xdut.xmult.x1.p written as x1_p, where a drawn cell's flat netlist names them so."""
    def join(match):
        flat = f"{match[1]}_{match[2]}"
        return f".{flat}" if flat.lower() in nodes else match[0]
    return re.sub(r"\.(x\w+)\.(\w+)\b(?!\.)", join, text)


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no such deck")
    text = path.read_text()
    cells, nodes = cell_netlist()
    text = flatten(text, nodes)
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
            # the configuration's netlist supplies a drawn cell in place of
            # the deck's schematic copy
            if cells and Path(target).is_file() and subcircuits(target)[0] and subcircuits(target)[0] <= cells:
                continue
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
        elif kind == "stage":
            deck.holds.append(Hold(words[1].lower(), "0", words[2].lower(), stage=True))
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
        elif kind == "slopes":
            deck.slopes = deck.path.resolve().parent / words[1]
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


def search_rounds():
    """Rounds of a search: SEARCH_RUNS, or more from CHERECT_SEARCH_ROUNDS (make presets sets it)."""
    text = os.environ.get("CHERECT_SEARCH_ROUNDS", "").strip()
    if not text:
        return SEARCH_RUNS
    if not text.isdigit() or not SEARCH_RUNS <= int(text) <= 40:
        raise RailError(f"CHERECT_SEARCH_ROUNDS={text!r} is not a count of {SEARCH_RUNS} to 40 rounds")
    return int(text)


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
        # Each pre-bias hold feeds its node through a resistor and a choke
        # beside the node's coupling capacitor, far above its impedance at
        # the carrier, so the held node keeps the same swing as when it is
        # let go, and only its average is held.
        for hold in deck.holds:
            body += hold.lines()
        # Every step must sit at the cap, so that all search runs share one
        # time grid. At the default trtol the error estimate now and then
        # shortens a step, which moves the grid's phase against the carrier
        # and every held current by up to 10 pA (runs/held_settling.txt).
        body.append(f".option abstol={SEARCH_ABSTOL:g} trtol={SEARCH_TRTOL:g} reltol={SEARCH_RELTOL:g} vntol={SEARCH_VNTOL:g}")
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
    if held:
        check_grid(raw.vector(vectors, "time"), float(f"{tmax or step:.6g}"), 2 * period, output.name)
    return vectors


def check_grid(time, cap, settled, source):
    """Fail a search run whose steps left the cap after its start, since its held currents then carry a grid error."""
    steps = np.diff(time)
    late = np.nonzero((time[:-1] >= settled) & (steps < cap * (1 - 1e-6)) & (time[1:] < time[-1] * (1 - 1e-9)))[0]
    if late.size:
        raise RailError(f"{source}: the time step fell to {steps[late[0]] / cap:.3f} of its cap at "
                        f"{time[late[0]] * 1e9:.3f} ns ({late.size} short steps), which moves the held currents by "
                        "up to 10 pA")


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

def unsettled(deck, run):
    """The held pre-bias or rung current that moves most between the two windows that end a run, and by how much."""
    time = raw.vector(run.vectors, "time")
    width = run.end - run.start
    worst, change = None, 0.0
    for hold in deck.holds:
        if hold.stage:
            continue
        current = evaluate(run.vectors, f"i({hold.source})")
        before = measure.cycle_mean(time, current, deck.frequency, run.start - width, run.start)
        moved = abs(run.currents[hold.param] - before)
        if moved >= change:
            worst, change = hold.param, moved
    return worst, change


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

# The held nodes are found together by Newton steps on a Jacobian measured
# by stepping groups of holds in runs side by side. A current of stage k
# (a name ending in k) moves only with the holds of stages k - 1 to k + 1,
# so holds of one kind whose stages lie three apart are stepped in one run.
PROBE_STEP    = 2e-3      # step of a pre-bias hold in a Jacobian run
STAGE_STEP    = 0.5e-3    # step of a stage hold in a Jacobian run
STAGE_LIMIT   = 1e-9      # largest current of a stage hold at the final preset
STAGE_FIRST   = 10e-9     # stage current above which the stage holds step alone
BRACKET_READY = 10e-12    # largest pre-bias current at which the brackets begin
LM_START      = 1e-3      # damping of the first step (Levenberg-Marquardt)
BAND          = 1         # stages on either side whose holds move a current
BRACKET_WIDTH = 0.9       # widest bracket, as a share of the resolution
BROYDEN_STEP  = 0.2e-3    # smallest pre-bias step that updates the Jacobian
REPROBE       = 10e-3     # pre-bias step from the last Jacobian runs that calls for new ones
SYSTEM_CONDITION = 1e6
SLOPES_NEAR   = 100e-12   # largest pre-bias current of a start that takes stored slopes


class Balance:
    """The bracket of one held node: its held value and current in its worse run and in its far run.

    A positive current means that the network pulls charge out of the minus
    node, so that the held voltage would grow if let go. A stable balance
    therefore has a positive current below it and a negative one above. The
    two bracket runs of a node step it to either side of its zero, with
    every other hold at its zero; in the run at the end that the rows are judged at it
    passes a small current of that end's sign, in the other one the other
    sign, and the two held values lie within the resolution. held is its
    current in the run with every node at its worse end, the final preset.
    A stage node is held only so that the chain settles within a short run;
    its two ends are its value at the final preset, with its current under
    STAGE_LIMIT.
    """

    def __init__(self, name, worse="low", stage=False):
        if worse not in ("low", "high"):
            raise RailError(f"{name}: the worse end is low or high, not {worse!r}")
        self.name, self.worse, self.stage = name, worse, stage
        self.readings = []
        self.ends = {}
        self.held = None

    def add(self, volts, current):
        if not (math.isfinite(volts) and math.isfinite(current)):
            raise RailError(f"{self.name}: the held current at {volts:.4g} V is not finite")
        self.readings.append((float(volts), float(current)))

    def close(self, worse_point, far_point):
        """Keep the two bracket runs' readings as the ends, the worse one under the deck's worse name."""
        other = "high" if self.worse == "low" else "low"
        self.ends = {self.worse: worse_point, other: far_point}

    def resolved(self, resolution=RESOLUTION):
        if len(self.ends) != 2:
            return False
        (low, low_current), (high, high_current) = self.ends["low"], self.ends["high"]
        if self.stage:
            return abs(low_current) < STAGE_LIMIT and abs(high_current) < STAGE_LIMIT
        return (low < high and high - low <= resolution * (1 + 1e-9) and low_current > 0 > high_current
                and abs(self.end_current()) < HELD_LIMIT and self.held is not None and abs(self.held) < HELD_LIMIT)

    def end(self, worse=None):
        if not self.ends:
            raise RailError(f"{self.name}: no bracket of the held current in {len(self.readings)} runs "
                            f"({self.describe()}), so the node has no balance here")
        return self.ends[worse or self.worse][0]

    def end_current(self, worse=None):
        if not self.ends:
            raise RailError(f"{self.name}: no bracket of the held current, so no end current")
        return self.ends[worse or self.worse][1]

    def describe(self):
        return ", ".join(f"{volts * 1e3:.3f} mV: {current * 1e12:+.2f} pA" for volts, current in sorted(self.readings))


def stage_of(name):
    """Stage number of a held name (pa2, n3), or None for a name without one."""
    match = re.fullmatch(r"(.*?)(\d+)", name)
    return (match[1], int(match[2])) if match else (name, None)


def probe_groups(names):
    """Holds stepped together in one Jacobian run: one kind, stages 2 x BAND + 1 apart."""
    groups = {}
    for name in names:
        kind, index = stage_of(name)
        key = (kind, None if index is None else index % (2 * BAND + 1), name if index is None else "")
        groups.setdefault(key, []).append(name)
    return list(groups.values())


def _reaches(source, current):
    """Whether the hold source may move the current of the held name current."""
    (_, one), (_, other) = stage_of(source), stage_of(current)
    return one is None or other is None or abs(one - other) <= BAND


def probed_jacobian(names, base, probes, carrier=None):
    """Jacobian from a base run and runs that each stepped one group of holds.

    probes holds (steps, currents): the held values that the run moved, by
    how much, and the currents of that run. carrier, if given, names the
    unknown whose residual is the carrier's level error. Every hold loads
    the carrier that all stages share, and every held current follows the
    carrier's amplitude, so a step of one stage moves the currents of all.
    That path is taken out of each run's changes, through the carrier probe,
    before the rest is given to the holds within BAND stages, and is then
    added back to every row as one term.
    """
    index = {name: position for position, name in enumerate(names)}
    jacobian = np.zeros((len(names), len(names)))
    follow = np.zeros(len(names))
    if carrier is not None:
        # each current's change per unit of the carrier's residual, from
        # the run that stepped the carrier alone
        steps, currents = next(probe for probe in probes if list(probe[0]) == [carrier])
        level = currents[carrier] - base[carrier]
        if level == 0:
            raise RailError(f"the carrier's level does not move with {carrier}")
        follow = np.array([(currents[name] - base[name]) / level for name in names])
        follow[index[carrier]] = 0.0
    for steps, currents in probes:
        level = currents[carrier] - base[carrier] if carrier is not None else 0.0
        for current in names:
            sources = [name for name in steps if _reaches(name, current)]
            if len(sources) > 1 and stage_of(current)[1] is not None:
                raise RailError(f"the held current of {current} moves with {', '.join(sources)}, "
                                "which one Jacobian run steps together")
            change = currents[current] - base[current]
            if carrier is not None and current != carrier and carrier not in steps:
                change -= follow[index[current]] * level
            # A current of no stage, such as the carrier's level, moves with
            # every stage; like holds of several stages share its change.
            for source in sources:
                jacobian[index[current], index[source]] = change / steps[source] / len(sources)
    if carrier is not None:
        # the carrier's path, added back to every row but the carrier's own
        others = [position for position, name in enumerate(names) if name != carrier]
        row = jacobian[index[carrier]].copy()
        row[index[carrier]] = 0.0
        jacobian[others] += np.outer(follow[others], row)
    return jacobian


def _solve(jacobian, amps, names):
    try:
        solved = np.linalg.solve(jacobian, amps)
    except np.linalg.LinAlgError:
        solved = None
    # the condition of the rows scaled to their largest term, since pA rows
    # of pre-bias nodes stand beside nA rows of stage nodes
    largest = np.max(np.abs(jacobian), axis=1, keepdims=True)
    scaled = jacobian / np.where(largest > 0, largest, 1.0)
    if solved is None or not np.all(np.isfinite(solved)) or np.linalg.cond(scaled) > SYSTEM_CONDITION:
        flat = [names[column] for column in range(len(names)) if not np.any(jacobian[:, column])]
        raise RailError(f"the held currents do not fix a balance: {', '.join(flat) or 'the Jacobian is singular'}"
                        f"{' do not move with their holds' if flat else ''}, so there is no balance here")
    return solved


def find_balance(start, measure_currents, first=None, worse="low", runs=SEARCH_RUNS, resolution=RESOLUTION,
                 report=None, stage=(), measure_many=None, carrier=None, slopes=None, probes=None):
    """Held values at which every held node's current is bracketed; returns a Balance for each name.

    measure_currents takes held values and returns the held currents of one
    run; measure_many, if given, takes a list of such values and makes the
    runs side by side. first holds the currents of a run already made at
    start. Names in stage are stage nodes: held only to settle the chain,
    balanced to STAGE_LIMIT and not bracketed. carrier names the stage
    unknown whose residual is the carrier's level (see probed_jacobian).
    runs counts rounds, each one run or one set of runs side by side.
    slopes, if given, is a stored Jacobian in the order of start, which takes
    the place of the first probe runs; each probed Jacobian is appended to
    the list probes, if given.
    """
    names = list(start)
    stage = set(stage)
    prebias = np.array([name not in stage for name in names])
    balances = {name: Balance(name, worse, name in stage) for name in names}
    many = measure_many or (lambda trials: [measure_currents(trial) for trial in trials])
    rounds = [0]

    def vector(mapping):
        return np.array([mapping[name] for name in names], dtype=float)

    def measured(trials):
        rounds[0] += 1
        results = many([dict(zip(names, trial)) for trial in trials])
        for trial, currents in zip(trials, results):
            for name, volts in zip(names, trial):
                balances[name].add(volts, currents[name])
            if report:
                report(rounds[0], dict(zip(names, trial)), currents)
        return [vector(currents) for currents in results]

    groups = probe_groups(names)

    def probed(x, amps=None):
        """The Jacobian at x from runs that each step one group, beside a base run unless amps is given."""
        steps = [{name: (STAGE_STEP if name in stage else PROBE_STEP) for name in group} for group in groups]
        trials = [x + np.array([step.get(name, 0.0) for name in names]) for step in steps]
        results = measured(([] if amps is not None else [x]) + trials)
        if amps is None:
            amps, results = results[0], results[1:]
        base = dict(zip(names, amps))
        found = probed_jacobian(names, base, [(step, dict(zip(names, result)))
                                              for step, result in zip(steps, results)], carrier)
        if probes is not None:
            probes.append(found)
        return amps, found

    sign = 1.0 if worse == "low" else -1.0
    index = {name: position for position, name in enumerate(names)}
    brackets = probe_groups([name for name in names if name not in stage])

    def settled(shift):
        """A shift of pre-bias holds with the stage holds moved to keep their currents."""
        shift = np.where(prebias, shift, 0.0)
        inner = ~prebias
        if np.any(inner):
            shift[inner] = -_solve(jacobian[np.ix_(inner, inner)], jacobian[np.ix_(inner, prebias)] @ shift[prebias],
                                   [name for name in names if name in stage])
        return shift

    x = vector(start)
    if first is not None:
        for name, volts in zip(names, x):
            balances[name].add(volts, first[name])
    if slopes is None:
        amps, jacobian = probed(x, None if first is None else vector(first))
    else:
        jacobian = np.array(slopes, dtype=float)
        if jacobian.shape != (len(names), len(names)) or not np.all(np.isfinite(jacobian)):
            raise RailError(f"the stored slopes are not a finite {len(names)} x {len(names)} Jacobian")
        amps = vector(first) if first is not None else measured([x])[0]
    probed_at = x
    _solve(jacobian, np.ones(len(names)), names)

    weights = 1 / np.where(prebias, HELD_LIMIT, STAGE_LIMIT)
    damping, zero, pending, stage_alone = LM_START, None, [], False
    while rounds[0] < runs:
        if zero is None:
            alone = bool(np.any(np.abs(amps[~prebias]) > STAGE_FIRST) and np.any(prebias))
            judged = ~prebias if alone else np.ones(len(names), bool)
            if alone != stage_alone:
                stage_alone, damping = alone, LM_START
            away = np.abs(x - probed_at)
            if not alone and (float(np.max(away[prebias], initial=0.0)) > REPROBE
                              or float(np.max(away[~prebias], initial=0.0)) > REPROBE / 2):
                # the pre-bias steps rest on slopes taken where the chain
                # now stands, not at the start
                probed_at = x
                _, jacobian = probed(x, amps)
                continue
            ready = (np.all(np.abs(amps[prebias]) < BRACKET_READY)
                     and np.all(np.abs(amps[~prebias]) < 3 * STAGE_LIMIT))
            if not ready:
                # A damped Newton step (Levenberg-Marquardt on the currents
                # in units of their limits), always from the best run so far:
                # the chain's slowest pre-bias mode is so weak that a plain
                # Newton step along it follows the Jacobian's errors. Far
                # from its balance the stage holds step alone, with the
                # pre-bias holds where they are.
                towards = np.zeros(len(names))
                scaled = jacobian[np.ix_(judged, judged)] * weights[judged, None]
                normal = scaled.T @ scaled
                towards[judged] = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)),
                                                   scaled.T @ (amps[judged] * weights[judged]))
                largest = float(np.max(np.abs(towards[prebias]), initial=0.0))
                towards *= min(1.0, HOLD_STEP / max(largest, 1e-15))
                moved = x + towards
                now = measured([moved])[0]
                jacobian = _broyden(jacobian, moved - x, now - amps, prebias)
                if np.sum((now[judged] * weights[judged]) ** 2) < np.sum((amps[judged] * weights[judged]) ** 2):
                    x, amps, damping = moved, now, max(damping / 10, LM_START)
                else:
                    damping *= 10
                continue
            # each node's own zero, with every other hold where it is
            towards = np.where(prebias, -amps / np.where(prebias, np.diag(jacobian), 1.0), 0.0)
            zero, pending = x + towards, list(brackets)
            # Each end stands off the zero by at most half the resolution,
            # and passes at most 0.4 of the held limit on the node's own
            # slope. Near the balance the carrier's share can give a slope
            # of the wrong sign; such a node takes the widest bracket, and
            # its own two runs decide.
            own = np.where(prebias, np.diag(jacobian), 0.0)
            offsets = np.where(prebias & (own < 0), np.minimum(BRACKET_WIDTH * resolution / 2,
                                                               0.4 * HELD_LIMIT / np.maximum(np.abs(own), 1e-30)),
                               BRACKET_WIDTH * resolution / 2)
            offsets[~prebias] = 0.0
            towards = np.where(prebias & (own < 0), towards, 0.0)
            zero = x + towards

        # The bracket runs, side by side: each group of like holds three
        # stages apart steps to its worse end and to its far end about the
        # zeros, with every other hold, stage holds too, at its zero. (With
        # the stage holds moved as well, a node's slope rests on the product
        # of its pull on the stage nodes and theirs on it, which the
        # Jacobian runs gave with either sign at tt.)
        shifts = [-sign * np.where([name in group for name in names], offsets, 0.0) for group in pending]
        trials = [zero + shift for shift in shifts] + [zero - shift for shift in shifts] + [zero]
        results = measured(trials)
        count, missed, centre = len(pending), [], results[-1]
        for number, group in enumerate(pending):
            worse_x, far_x = trials[number], trials[number + count]
            at_worse, at_far = results[number], results[number + count]
            failed = False
            for name in group:
                position = index[name]
                swing = (at_worse[position] - at_far[position]) * sign
                # With every node at its zero in a third run, the node's
                # current there must lie on the line through its two ends,
                # within a quarter of their swing; a sign change inside the
                # noise of the held current does not.
                bend = centre[position] - (at_worse[position] + at_far[position]) / 2
                if swing <= 0:
                    raise RailError(f"{name}: no stable balance, the held current rises by {-swing * 1e12:.2f} pA "
                                    f"across its bracket ({balances[name].describe()})")
                if abs(bend) > swing / 4:
                    raise RailError(f"{name}: the held current swings by {swing * 1e12:+.2f} pA across its bracket "
                                    f"and lies {bend * 1e12:+.2f} pA off that line at the zeros, so the sign change "
                                    f"lies inside the noise ({balances[name].describe()})")
                if at_worse[position] * sign > 0 > at_far[position] * sign and abs(at_worse[position]) < HELD_LIMIT:
                    balances[name].close((float(worse_x[position]), float(at_worse[position])),
                                         (float(far_x[position]), float(at_far[position])))
                    continue
                # the zero lies outside this bracket: the secant through its
                # two runs moves it, and the group is bracketed again
                failed = True
                step = np.zeros(len(names))
                secant = worse_x[position] + at_worse[position] * (far_x[position] - worse_x[position]) \
                    / (at_worse[position] - at_far[position])
                step[position] = secant - zero[position]
                zero = zero + step
            if failed:
                missed.append(group)
                for name in group:
                    balances[name].ends = {}
        pending = missed
        if pending:
            continue

        if rounds[0] >= runs:
            break
        # every node at its worse end at once: the final preset
        # (the stage holds moved to keep their currents for every pre-bias
        # move since the last Newton run, the brackets' secants included)
        final = x + settled(zero - x - sign * offsets)
        held = measured([final])[0]
        if np.all(np.abs(held[prebias]) < HELD_LIMIT) and np.all(np.abs(held[~prebias]) < STAGE_LIMIT):
            for name in names:
                position = index[name]
                balance = balances[name]
                balance.held = float(held[position])
                if name in stage:
                    balance.close((float(final[position]), balance.held), (float(final[position]), balance.held))
            return balances
        for balance in balances.values():
            balance.ends = {}
        x, amps, zero = final, held, None

    open_ = [f"{name} ({balances[name].describe()})" for name in names if not balances[name].resolved(resolution)]
    raise RailError(f"the balance is not resolved to {resolution * 1e3:g} mV and {HELD_LIMIT * 1e12:g} pA "
                    f"in {runs} rounds: {'; '.join(open_[:3])}")


def _broyden(jacobian, step, change, prebias):
    """Broyden's update of the Jacobian, from a step large enough that its change of current is not mostly noise."""
    if float(np.max(np.abs(step[prebias]), initial=0.0)) < BROYDEN_STEP:
        return jacobian
    return jacobian + np.outer(change - jacobian @ step, step) / float(step @ step)


# ---------------------------------------------------------------------------
# Stored slopes
# ---------------------------------------------------------------------------

SLOPES_GENERATOR = ("Generated file: each corner's Jacobian was probed by a search of python3 -m cherect.rail "
                    "(resolved says whether that search ended at a balance) and merged here with "
                    "python3 -m cherect.rail --keep-slopes.")


def _slopes_text(data):
    """JSON with one line for the names and one for each row of a Jacobian, in A/V."""
    lines = ["{", f' "generator": {json.dumps(data["generator"])},', ' "corners": {']
    corners = list(data["corners"].items())
    for number, (corner, entry) in enumerate(corners):
        rows = [" [" + ", ".join(f"{value:.6e}" for value in row) + "]" for row in entry["jacobian"]]
        lines += [f'  {json.dumps(corner)}: {{', f'   "deck": {json.dumps(entry["deck"])},',
                  f'   "resolved": {json.dumps(bool(entry.get("resolved", True)))},',
                  f'   "names": {json.dumps(entry["names"])},', '   "jacobian": [']
        lines += [f"   {row}," for row in rows[:-1]] + [f"   {rows[-1]}"]
        lines += ["   ]", "  }" + ("," if number < len(corners) - 1 else "")]
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def read_slopes(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RailError(f"{path}: cannot read the slopes file ({error})") from None
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict):
        raise RailError(f"{path}: the slopes file has no 'corners' table")
    for corner, entry in corners.items():
        names, matrix = entry.get("names"), np.array(entry.get("jacobian", []), dtype=float)
        if not names or matrix.shape != (len(names), len(names)) or not np.all(np.isfinite(matrix)):
            raise RailError(f"{path}: the slopes of {corner} are not a finite square matrix over their names")
    return data


def stored_slopes(deck, corner, names):
    """The deck's stored Jacobian at this corner, in the order of names, or None where it holds none for them."""
    if deck.slopes is None:
        return None
    entry = read_slopes(deck.slopes)["corners"].get(corner)
    if entry is None:
        return None
    if sorted(entry["names"]) != sorted(names):
        print(f"{deck.path.stem}: the stored slopes of {corner} are for other holds, so the search probes its own",
              file=sys.stderr)
        return None
    order = [entry["names"].index(name) for name in names]
    return np.array(entry["jacobian"], dtype=float)[np.ix_(order, order)]


def write_slopes(path, deck, corner, names, jacobian, resolved=True):
    data = {"generator": SLOPES_GENERATOR,
            "corners": {corner: {"deck": deck.path.name, "resolved": bool(resolved), "names": list(names),
                                 "jacobian": [[float(value) for value in row] for row in jacobian]}}}
    Path(path).write_text(_slopes_text(data))


def keep_slopes(found, target):
    """Merge the corners of a run's slopes file into a deck's slopes file."""
    new = read_slopes(found)
    old = read_slopes(target) if Path(target).is_file() else {"corners": {}}
    corners = old["corners"] | new["corners"]
    data = {"generator": SLOPES_GENERATOR, "corners": {corner: corners[corner] for corner in sorted(corners)}}
    Path(target).write_text(_slopes_text(data))
    return sorted(new["corners"])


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
    stage = {hold.param for hold in deck.holds if hold.stage}

    # A deck with holds levels its EMF in the search, together with the holds.
    for attempt in range(0 if held else LEVEL_RUNS):
        vectors = simulate(deck, values, SHORT_CYCLES, f"{tag}_level{attempt + 1}", folder, held, steps=steps)
        run = examine(deck, values, vectors, SHORT_WINDOW, held)
        error = measure.level_error(run.amplitude, deck.amplitude)
        print(f"{tag} level {attempt + 1}: {deck.emf} = {values[deck.emf]:.6g}, amplitude {run.amplitude * 1e3:.3f} mV "
              f"({error * 100:+.2f}%)", file=sys.stderr)
        # a stage node stays at its preset while it is held
        values |= {key: value for key, value in run.means.items() if key not in stage}
        if abs(error) <= LEVEL_TOLERANCE / 4:
            break
        emf_history.append((values[deck.emf], run.amplitude))
        values[deck.emf] = _next_emf(emf_history, deck.amplitude)

    # The held nodes are bracketed at the levelled EMF.
    balances = {}
    if held:
        counter = [0]

        def measure_many(trials):
            # The pre-bias loads the carrier, so the EMF is searched with the
            # holds: its residual is the carrier's level error, scaled so
            # that half the level tolerance passes STAGE_LIMIT.
            names = []
            for _ in trials:
                counter[0] += 1
                names.append(f"{tag}_hold{counter[0]}")
            fixed = dict(values)
            with ThreadPoolExecutor(SEARCH_WORKERS) as pool:
                found = list(pool.map(lambda pair: examine(deck, fixed | pair[0], simulate(
                    deck, fixed | pair[0], HOLD_CYCLES, pair[1], folder, True, steps=steps), SHORT_WINDOW, True),
                    zip(trials, names)))
            return [item.currents | {deck.emf: -measure.level_error(item.amplitude, deck.amplitude)
                                     * 2 * STAGE_LIMIT / LEVEL_TOLERANCE} for item in found]

        def report(attempt, trial, currents):
            print(f"{tag} round {attempt}: "
                  + ", ".join(f"{key} = {trial[key] * 1e3:.2f} mV passes {currents[key] * 1e12:+.2f} pA" for key in trial),
                  file=sys.stderr)

        # Every search run starts the stage nodes from their held values, so
        # that a held current depends only on the held values.
        start = {hold.param: values[hold.param] for hold in deck.holds} | {deck.emf: values[deck.emf]}

        # A start far off the carrier's level is first brought onto it: the
        # amplitude follows the EMF's magnitude, so a Newton step across
        # zero would leave the search on a fold.
        first, history = None, []
        for attempt in range(START_RUNS):
            counter[0] += 1
            run = examine(deck, values, simulate(deck, values, HOLD_CYCLES, f"{tag}_hold{counter[0]}", folder, True,
                                                 steps=steps), SHORT_WINDOW, True)
            error = measure.level_error(run.amplitude, deck.amplitude)
            worst, change = unsettled(deck, run)
            print(f"{tag} held level {attempt + 1}: {deck.emf} = {values[deck.emf]:.6g}, amplitude "
                  f"{run.amplitude * 1e3:.3f} mV ({error * 100:+.2f}%), {worst} moves {change * 1e12:.1f} pA "
                  "between the last two windows", file=sys.stderr)
            # Near its balance a pre-bias node passes about 10 nS, so a held
            # current still moving by 1 nA is 100 mV of the node, and a
            # search on such runs would follow the chain's transient.
            if change > SETTLE_LIMIT:
                raise RailError(f"the held currents do not settle in {HOLD_CYCLES} cycles: {worst} moves by "
                                f"{change * 1e12:.0f} pA between the last two {SHORT_WINDOW}-cycle windows of "
                                f"start run {attempt + 1}, against {SETTLE_LIMIT * 1e12:.0f} pA, so the search runs cannot "
                                "resolve this chain")
            if abs(error) <= START_LEVEL:
                first = run.currents | {deck.emf: -error * 2 * STAGE_LIMIT / LEVEL_TOLERANCE}
                break
            history.append((values[deck.emf], run.amplitude))
            values[deck.emf] = start[deck.emf] = _next_emf(history, deck.amplitude)
        stored, probes = stored_slopes(deck, corner or "-", list(start)), []
        # Slopes taken at the balance mislead a start far from it, where the
        # stage nodes' slopes differ: from 50 mV above at tt the stage holds
        # stepped back and forth for eight rounds on them.
        if stored is not None:
            near = first is not None and all(abs(first[name]) <= SLOPES_NEAR for name in start
                                             if name not in stage | {deck.emf})
            print(f"{tag}: " + (f"the search starts from the stored slopes of {corner}" if near else
                                "the start is far from the balance, so the search probes its slopes"), file=sys.stderr)
            stored = stored if near else None
        resolved = False
        try:
            balances = find_balance(start, None, first, deck.worse, runs=search_rounds(), report=report,
                                    stage=stage | {deck.emf}, measure_many=measure_many, carrier=deck.emf,
                                    slopes=stored, probes=probes)
            resolved = True
        finally:
            if probes:
                write_slopes(Path(folder or environment()[2]) / f"{tag}_slopes.json", deck, corner or "-",
                             list(start), probes[-1], resolved)
        values.update({name: balance.end(deck.worse) for name, balance in balances.items()})
        balances.pop(deck.emf)
        # the deck's preset lines for this corner, to start the next search at this balance
        found = [f"{name}={values[name]:.6g}" for name in start]
        for first in range(0, len(found), 7):
            print(f"{tag} *@ preset   {corner or '-'} " + " ".join(found[first:first + 7]), file=sys.stderr)
        for name, balance in balances.items():
            print(f"{tag} balance {name}: {balance.end('low') * 1e3:.2f} to {balance.end('high') * 1e3:.2f} mV, "
                  f"held {balance.end_current('low') * 1e12:+.2f} / {balance.end_current('high') * 1e12:+.2f} pA", file=sys.stderr)


    # Free level runs before the final
    # Let go of its holds, the chain loads the carrier differently, by up to
    # 1.4% of the amplitude, and the pin settles within 200 cycles (rail04
    # at tt on the drawn core). Short free runs from the balance level the
    # EMF for the final run, so that it is rarely made again.
    free = []
    for attempt in range(FREE_RUNS if held else 0):
        vectors = simulate(deck, values, HOLD_CYCLES, f"{tag}_free{attempt + 1}", folder, steps=steps)
        run = examine(deck, values, vectors, SHORT_WINDOW)
        error = measure.level_error(run.amplitude, deck.amplitude)
        print(f"{tag} free {attempt + 1}: {deck.emf} = {values[deck.emf]:.6g}, amplitude "
              f"{run.amplitude * 1e3:.3f} mV ({error * 100:+.2f}%)", file=sys.stderr)
        if abs(error) <= LEVEL_TOLERANCE / 2:
            break
        free.append((values[deck.emf], run.amplitude))
        values[deck.emf] = _next_emf(free, deck.amplitude, None if len(free) > 1 else 1.0)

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
        # the held current at the final preset, with every node at its worse end
        found["held_pa"] = 1e12 * measure.worst([abs(balance.held) for balance in run.balances.values()
                                                 if not balance.stage], "max")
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
    parser.add_argument("--keep-slopes", metavar="FILE", help="merge a run's TAG_slopes.json into the deck's slopes file")
    parser.add_argument("decks", nargs="+")
    arguments = parser.parse_args(argv)
    if arguments.keep_slopes:
        try:
            deck = read_deck(arguments.decks[0])
            if deck.slopes is None:
                raise RailError(f"{deck.path}: the deck names no '*@ slopes' file")
            kept = keep_slopes(arguments.keep_slopes, deck.slopes)
        except RailError as error:
            print(f"rail: {error}", file=sys.stderr)
            return 1
        print(f"rail: slopes of {', '.join(kept)} kept in {deck.slopes}")
        return 0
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
