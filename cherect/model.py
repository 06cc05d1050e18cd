# ---------------------------------------------------------------------------
# model.py                Dickson model of the multiplier
# ---------------------------------------------------------------------------

# Vout = 2N (a Vamp - Vth) - Iout 2N (Rs + 1 / (f (C + Cp))),  a = C / (C + Cp)
#
# Every quantity is in SI units (V, A, Ohm, F, Hz, s). N counts stages of two
# rectifiers each, so one stage is N = 1.
#
# The chain's Vout is the sum of its stages' voltages, so the single Vth and
# Rs of the equation are means over the chain's stages. The model bench fits
# them on one-stage runs at two places in the chain (fit_places): a Vth for
# each place and one Rs for both, and Vth is the mean of the places' Vth,
# each weighted by the number of the chain's stages that it stands for.

import math
from dataclasses import dataclass

import numpy as np

STAGES = 4
FREQUENCY = 900e6
CSTORE = 30e-12


class ModelError(Exception):
    pass


def _finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{name} must be positive, not {value:.4g}")
    return value


# ---------------------------------------------------------------------------
# Dickson equation
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Dickson:
    vth: float
    rs: float
    c: float
    cp: float
    stages: int = STAGES
    frequency: float = FREQUENCY

    def __post_init__(self):
        _finite("Vth", self.vth)
        _finite("Rs", self.rs)
        _finite("C", self.c, positive=True)
        _finite("Cp", self.cp)
        _finite("f", self.frequency, positive=True)
        if self.cp < 0:
            raise ModelError(f"Cp must not be negative, not {self.cp:.4g} F")
        if self.rs < 0:
            raise ModelError(f"Rs must not be negative, not {self.rs:.4g} Ohm")
        if not isinstance(self.stages, int) or self.stages < 1:
            raise ModelError(f"N must be a whole number of stages, not {self.stages!r}")

    @property
    def a(self):
        return self.c / (self.c + self.cp)

    @property
    def resistance(self):
        """Output resistance 2N (Rs + 1 / (f (C + Cp)))."""
        return 2 * self.stages * (self.rs + 1 / (self.frequency * (self.c + self.cp)))

    def open_circuit(self, vamp):
        """2N (a Vamp - Vth)."""
        return 2 * self.stages * (self.a * _finite("Vamp", vamp) - self.vth)

    def rail(self, vamp, iout):
        return self.open_circuit(vamp) - _finite("Iout", iout) * self.resistance

    def current(self, vamp, vout):
        """Iout into a rail held at vout."""
        return (self.open_circuit(vamp) - _finite("Vout", vout)) / self.resistance

    def loaded_rail(self, vamp, load):
        """Rail across a resistive load, where Iout = Vout / load."""
        load = _finite("load", load, positive=True)
        return self.open_circuit(vamp) * load / (load + self.resistance)

    def charging_time(self, vamp, start, end, capacitance=CSTORE, load=math.inf):
        """Time to charge a capacitor from start to end volts, through the output resistance.

        A resistive load, if given, lowers the Thevenin voltage and resistance
        that the capacitor sees.
        """
        capacitance = _finite("capacitance", capacitance, positive=True)
        final = self.open_circuit(vamp) if math.isinf(load) else self.loaded_rail(vamp, load)
        resistance = self.resistance if math.isinf(load) else self.resistance * load / (self.resistance + load)
        start, end = _finite("start", start), _finite("end", end)
        if not start < end < final:
            raise ModelError(f"the rail settles at {final:.4g} V, so it never charges from {start:.4g} to {end:.4g} V")
        return resistance * capacitance * math.log((final - start) / (final - end))

    def ripple(self, iout, capacitance=CSTORE):
        """Peak-to-peak rail ripple: the load's charge of one carrier cycle on the storage capacitor."""
        return _finite("Iout", iout) / (self.frequency * _finite("capacitance", capacitance, positive=True))


# ---------------------------------------------------------------------------
# Fit on one stage
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class StagePoint:
    """One held run of a single stage: lo and hi rails, carrier amplitude reached and current into hi."""
    lo: float
    hi: float
    vamp: float
    iout: float

    def __post_init__(self):
        for name in ("lo", "hi", "vamp", "iout"):
            _finite(name, getattr(self, name))
        if self.vamp <= 0:
            raise ModelError(f"a stage point needs a positive amplitude, not {self.vamp:.4g} V")


def pumping_capacitances(current, pumping, frequency=FREQUENCY):
    """C and Cp from an AC run of one stage driven at rf by 1 V.

    current is the complex current into rf, pumping the complex voltage of
    the pumping node. C carries the current across rf - p, and the node's
    own admittance to AC ground carries it on (Cp).
    """
    current, pumping = complex(current), complex(pumping)
    if not all(math.isfinite(part) for part in (current.real, current.imag, pumping.real, pumping.imag)):
        raise ModelError("the AC run of the stage gave a value that is not finite")
    if pumping == 0 or pumping == 1:
        raise ModelError(f"the pumping node swings {abs(pumping):.4g} of the carrier, so no capacitance can be read")
    omega = 2 * math.pi * _finite("f", frequency, positive=True)
    c = (current / (1 - pumping)).imag / omega
    cp = (current / pumping).imag / omega
    if c <= 0 or cp < 0:
        raise ModelError(f"the AC run gives C = {c * 1e15:.4g} fF and Cp = {cp * 1e15:.4g} fF, not a coupling capacitor")
    return c, cp


PORTS = ("rf", "lo", "hi")


@dataclass(frozen=True)
class Surroundings:
    """The rest of the chain at one port of a stage: a capacitance to a source of share times the carrier."""
    share: complex
    admittance: complex
    frequency: float = FREQUENCY

    @property
    def capacitance(self):
        return self.admittance.imag / (2 * math.pi * self.frequency)

    @property
    def conductance(self):
        return self.admittance.real


def port_admittances(columns):
    """3 x 3 admittance matrix of a stage over its ports rf, lo and hi, vss as reference.

    columns maps (port, driven) to the complex current into port with driven
    at 1 V and the other two ports at AC ground.
    """
    matrix = np.zeros((3, 3), dtype=complex)
    for row, port in enumerate(PORTS):
        for column, driven in enumerate(PORTS):
            value = columns.get((port, driven))
            if value is None:
                raise ModelError(f"the AC run gave no current into {port} with {driven} driven")
            value = complex(value)
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ModelError(f"the current into {port} with {driven} driven is not finite")
            matrix[row, column] = value
    for row, column in ((0, 1), (0, 2), (1, 2)):
        first, second = matrix[row, column], matrix[column, row]
        if abs(first - second) > 0.01 * max(abs(first), abs(second)):
            raise ModelError(f"the stage's admittances between {PORTS[row]} and {PORTS[column]} differ "
                             f"({first:.4g} against {second:.4g} S), so the AC run is not of a passive stage")
    return matrix


def chain_nodes(matrix, stages=STAGES):
    """Carrier share on each inner node n1 ... n(N-1) of a chain of identical linear stages, rails at AC ground."""
    return _chain(matrix, stages, None)[0]


def surroundings(matrix, side, stages=STAGES, frequency=FREQUENCY):
    """The other N - 1 stages of the chain as one stage's lo or hi port sees them.

    side "lo": stages 1 to N - 1 below the last stage, lo of stage 1 on vss.
    side "hi": stages 2 to N above the first stage, hi of stage N on the held rail.
    The stages are taken as linear at the carrier, from their port admittances.
    """
    if side not in ("lo", "hi"):
        raise ModelError(f"a stage's surroundings are at lo or hi, not {side!r}")
    share, impedance = _chain(matrix, stages - 1, side)
    if impedance == 0:
        raise ModelError("the rest of the chain shorts the port")
    return Surroundings(share, 1 / impedance, _finite("f", frequency, positive=True))


def _chain(matrix, stages, port):
    """Node shares of a chain of stages driven at rf by 1 V, and the impedance at its open port.

    Stage s has lo on node s - 1 and hi on node s. Without a port both ends
    are at AC ground; port "lo" leaves the top node open, port "hi" the
    bottom one.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.shape != (3, 3):
        raise ModelError("the port admittances are not a 3 x 3 matrix")
    if not isinstance(stages, int) or stages < 1:
        raise ModelError(f"a chain needs at least one stage, not {stages!r}")
    if port is None:
        free = list(range(1, stages))
    elif port == "lo":
        free = list(range(1, stages + 1))
    else:
        free = list(range(0, stages))
    place = {node: index for index, node in enumerate(free)}
    system = np.zeros((len(free), len(free)), dtype=complex)
    drive = np.zeros(len(free), dtype=complex)
    for stage in range(1, stages + 1):
        for terminal, node in ((1, stage - 1), (2, stage)):
            if node not in place:
                continue
            drive[place[node]] -= matrix[terminal, 0]
            for other, neighbour in ((1, stage - 1), (2, stage)):
                if neighbour in place:
                    system[place[node], place[neighbour]] += matrix[terminal, other]
    if not free:
        return np.zeros(0, dtype=complex), 0
    try:
        shares = np.linalg.solve(system, drive)
        if port is None:
            return shares, 0
        open_node = place[stages if port == "lo" else 0]
        injected = np.zeros(len(free), dtype=complex)
        injected[open_node] = 1
        return shares[open_node], np.linalg.solve(system, injected)[open_node]
    except np.linalg.LinAlgError:
        raise ModelError("the chain's node equations are singular") from None


def fit_stage(points, c, cp, frequency=FREQUENCY):
    """Vth and Rs of one stage (N = 1) by least squares on its held runs, with C and Cp known.

    Each run gives  hi - lo - 2 a Vamp + 2 Iout / (f (C + Cp)) = -2 Vth - 2 Rs Iout,
    a straight line in Iout.
    """
    points = list(points)
    if len(points) < 3:
        raise ModelError(f"the fit needs at least three stage runs, not {len(points)}")
    for point in points:
        if not isinstance(point, StagePoint):
            raise ModelError(f"{point!r} is not a stage run")
    c, cp = _finite("C", c, positive=True), _finite("Cp", cp)
    frequency = _finite("f", frequency, positive=True)
    a = c / (c + cp)
    currents = np.array([point.iout for point in points])
    if np.ptp(currents) <= 0.05 * np.max(np.abs(currents)):
        raise ModelError("the stage runs span too little current to fit a slope")
    left = np.array([point.hi - point.lo - 2 * a * point.vamp + 2 * point.iout / (frequency * (c + cp))
                     for point in points])
    design = np.column_stack([-2 * np.ones(len(points)), -2 * currents])
    (vth, rs), *_ = np.linalg.lstsq(design, left, rcond=None)
    return Dickson(vth=float(vth), rs=float(rs), c=c, cp=cp, frequency=frequency)


def fit_places(places, c, cp, frequency=FREQUENCY):
    """Vth and Rs of the chain's mean stage from held runs of one stage at several places in the chain.

    places is a list of (weight, runs) pairs, weight being the number of the
    chain's stages that the place stands for. Each place gets its own Vth and
    all share one Rs, by least squares on the line of fit_stage. The model's
    Vth is the weighted mean of the places' Vth. Returns the model and the
    places' Vth.
    """
    places = list(places)
    if len(places) < 1:
        raise ModelError("the fit needs at least one place in the chain")
    c, cp = _finite("C", c, positive=True), _finite("Cp", cp)
    frequency = _finite("f", frequency, positive=True)
    a = c / (c + cp)
    weights, rows, columns, currents = [], [], [], []
    for index, (weight, runs) in enumerate(places):
        weight = _finite("weight", weight, positive=True)
        runs = list(runs)
        if not runs:
            raise ModelError(f"place {index + 1} in the chain has no stage runs")
        for point in runs:
            if not isinstance(point, StagePoint):
                raise ModelError(f"{point!r} is not a stage run")
            rows.append(point.hi - point.lo - 2 * a * point.vamp + 2 * point.iout / (frequency * (c + cp)))
            columns.append(index)
            currents.append(point.iout)
        weights.append(weight)
    if len(rows) < len(places) + 1:
        raise ModelError(f"the fit of {len(places)} places needs at least {len(places) + 1} stage runs, not {len(rows)}")
    currents = np.array(currents)
    if np.ptp(currents) <= 0.05 * np.max(np.abs(currents)):
        raise ModelError("the stage runs span too little current to fit a slope")
    design = np.zeros((len(rows), len(places) + 1))
    for row, index in enumerate(columns):
        design[row, index] = -2
    design[:, -1] = -2 * currents
    if np.linalg.matrix_rank(design) < len(places) + 1:
        raise ModelError("no place in the chain has two stage runs of different current, so Rs cannot be fitted")
    solution, *_ = np.linalg.lstsq(design, np.array(rows), rcond=None)
    thresholds = [float(value) for value in solution[:-1]]
    vth = sum(weight * value for weight, value in zip(weights, thresholds)) / sum(weights)
    return Dickson(vth=vth, rs=float(solution[-1]), c=c, cp=cp, frequency=frequency), thresholds


def residual(model, points):
    """Largest misfit of the stage runs' current against the fitted stage, in A."""
    stage = Dickson(model.vth, model.rs, model.c, model.cp, 1, model.frequency)
    return max(abs(stage.current(point.vamp, point.hi - point.lo) - point.iout) for point in points)


def error_pct(predicted, measured):
    """|predicted - measured| / measured, in %."""
    measured = _finite("measured current", measured)
    if measured <= 0:
        raise ModelError(f"the drawn multiplier delivers {measured * 1e6:.4g} uA, so no agreement can be formed")
    return 100 * abs(_finite("predicted current", predicted) - measured) / measured
