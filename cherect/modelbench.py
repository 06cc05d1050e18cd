# ---------------------------------------------------------------------------
# modelbench.py           model fitted on one stage against the chain
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

from . import measure, model, rail
from .measure import MeasureError
from .model import ModelError
from .rail import RailError
from .raw import RawError

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "benches" / "stagefit_ac.sp"
CHAIN_DECK = ROOT / "benches" / "core04.sp"

# lo of the first stage and of about the third one into 0.4 V, each with
# the deck of that stage, its place in the chain and hi - lo of its runs,
# within the chain's stage voltages into 0.4 V. In its chain surroundings
# the drawn stage was not resolved in eight rounds at tt at 0.12 V as the
# first stage nor at 0.14 V as the first or last one (Dickson model fitted
# on one stage, attempt 2). The last stage is no longer fitted, because
# the chain's two inner stages deliver its current at far less than either
# end stage (attempt 3).
LOWS = (0.0, 0.3)
STAGE_DECKS = {0.0: (ROOT / "benches" / "stagefit.sp", 1, (0.10,)),
               0.3: (ROOT / "benches" / "stagefit_inner.sp", 3, (0.08, 0.10))}

# chain stages that each lo's place stands for in the mean Vth of the model
STANDS_FOR = {0.0: (1, 4), 0.3: (2, 3)}
FIRST_SPAN = 0.10

AC_VALUE = re.compile(r"^\s*(i_re|i_im|p_re|p_im)\s*=\s*(\S+)\s*$", re.M)
ADMITTANCE = re.compile(r"^\s*y_(rf|lo|hi)_(rf|lo|hi)_(re|im)\s*=\s*(\S+)\s*$", re.M)


# ---------------------------------------------------------------------------
# Stage runs
# ---------------------------------------------------------------------------

def stage_run(deck, corner, lo, hi, start, folder, tag):
    """One levelled and balanced run of the stage between lo and hi."""
    trial = replace(deck, presets={corner: start | {"lo_v": lo, "hi_v": hi}})
    run = rail.level(trial, folder=folder, tag=tag)
    found = rail.figures(run)
    rail.check(run, found)
    point = model.StagePoint(lo=lo, hi=hi, vamp=run.amplitude, iout=found["iout_ua"] * 1e-6)
    balance = {key: value for key, value in run.values.items() if key not in ("lo_v", "hi_v")}
    print(f"stagefit lo {lo:.2f} V, hi {hi:.2f} V: {point.iout * 1e6:.4f} uA at {point.vamp * 1e3:.3f} mV, "
          f"held {found.get('held_pa', float('nan')):.2f} pA", file=sys.stderr)
    return point, balance


def moved(balance, lo, span, lo_to, span_to):
    """A balance of one run as the start of another, with the pumping node carried along."""
    start = dict(balance)
    start["p1"] = lo_to + (balance["p1"] - lo) * span_to / span
    return start


def starts(deck, corner):
    """The deck's start values at lo 0 V and the first span: its defaults under its preset."""
    keys = [deck.emf] + [hold.param for hold in deck.holds]
    defaults = {key: value for key, value in deck.defaults.items() if key in keys}
    return defaults, defaults | deck.presets.get(f"{corner}/{FIRST_SPAN:g}", {})


def stage_points(folder, corner, around):
    """Held runs of the stage at every lo and span; returns the points and the balance of each lo's first span.

    A run starts from the deck's preset CORNER/SPAN, given at lo 0 V, or
    else from the balance of the span before it at the same lo. around
    maps each lo to the surroundings that its deck places at the open port.
    """
    points, balances = [], {}
    for lo in LOWS:
        deck = rail.read_deck(STAGE_DECKS[lo][0])
        defaults, _ = starts(deck, corner)
        chain = {}
        for side, ports in around[lo].items():
            chain |= {f"{side}_c": ports.capacitance, f"{side}_k": ports.share.real}
        before = None
        for span in STAGE_DECKS[lo][2]:
            preset = deck.presets.get(f"{corner}/{span:g}")
            if preset:
                start = moved(defaults | preset, 0.0, span, lo, span)
            elif before:
                start = moved(before, lo, span_before, lo, span)
            else:
                start = moved(defaults, 0.0, FIRST_SPAN, lo, span)
            point, before = stage_run(deck, corner, lo, lo + span, start | chain, folder,
                                      f"stage_lo{lo * 1e3:03.0f}_v{span * 1e3:03.0f}")
            span_before = span
            points.append(point)
            balances.setdefault(lo, {key: value for key, value in before.items() if key not in chain})
    return points, balances


def ac_run(folder, lo, balance, name):
    """The AC deck at a balance of the stage; returns its printout."""
    header, netlist, _ = rail.environment()
    lines, values = [], {}
    for line in AC_DECK.read_text().splitlines():
        lower = line.strip().lower()
        if lower.startswith(".include") and "build/" in lower:
            lines += [f".include {header.resolve()}", f".include {netlist.resolve()}"]
            continue
        if lower.startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)", line[6:]):
                values[key.lower()] = rail.number(value)
            continue
        if lower.startswith(".control"):
            values |= {key: value for key, value in balance.items() if key in values}
            values |= {"lo_v": lo, "hi_v": lo + FIRST_SPAN}
            lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items()))
        lines.append(line)
    source = Path(folder) / f"{name}.sp"
    source.write_text("\n".join(lines) + "\n")
    return rail.run_ngspice(source, folder), source.name


def pumping(folder, lo, balance):
    """C and Cp from the AC deck at a balance of the stage."""
    text, source = ac_run(folder, lo, balance, f"stage_ac_lo{lo * 1e3:03.0f}")
    return model.pumping_capacitances(*ac_reading(text, source))


def beside(matrix, place):
    """The rest of the chain below and above the stage at PLACE (1 ... N), where it is not a held port."""
    around = {}
    if place > 1:
        around["below"] = model.surroundings(matrix, "lo", stages=place)
    if place < model.STAGES:
        around["above"] = model.surroundings(matrix, "hi", stages=model.STAGES - place + 1)
    return around


def surrounding(folder, corner):
    """The rest of the chain at the open ports of each lo's deck, from the stage's port admittances.

    The AC run is made at the first deck's start values, since the
    surroundings are needed before any balance of the stage is found.
    """
    deck = rail.read_deck(STAGE_DECKS[LOWS[0]][0])
    _, start = starts(deck, corner)
    text, source = ac_run(folder, 0.0, start, "stage_ac_ports")
    matrix = model.port_admittances(admittance_reading(text, source))
    around = {lo: beside(matrix, place) for lo, (_, place, _) in STAGE_DECKS.items()}
    nodes = model.chain_nodes(matrix)
    print("stagefit surroundings: " + ", ".join(
        f"{side} stage {place} (lo {lo:g} V): {ports.capacitance * 1e15:.1f} fF to {ports.share.real:.4f} "
        f"(imaginary {ports.share.imag:.2g}) of the carrier, {ports.conductance * 1e6:.2f} uS left out"
        for lo, (_, place, _) in STAGE_DECKS.items() for side, ports in around[lo].items())
        + "; linear chain n1 ... n3 at " + ", ".join(f"{abs(node):.4f}" for node in nodes)
        + " of the carrier", file=sys.stderr)
    return around


def printed_numbers(matches, source):
    """Numbers of the AC run's printout by key, from (key, printed name, text) triples; each once."""
    found = {}
    for key, name, value in matches:
        if key in found:
            raise ModelError(f"{source}: the AC run printed {name} twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise ModelError(f"{source}: {name} = {value!r} is not a number") from None
    return found


def admittance_reading(text, source):
    """Currents into each port with each port driven, from the AC run's printout."""
    found = printed_numbers((((port, driven, part), f"y_{port}_{driven}_{part}", value)
                             for port, driven, part, value in ADMITTANCE.findall(text)), source)
    columns = {}
    for port in model.PORTS:
        for driven in model.PORTS:
            if (port, driven, "re") not in found or (port, driven, "im") not in found:
                raise ModelError(f"{source}: the AC run printed no y_{port}_{driven}")
            columns[(port, driven)] = complex(found[(port, driven, "re")], found[(port, driven, "im")])
    return columns


def ac_reading(text, source):
    """Current into rf and voltage of the pumping node, both complex, from the AC run's printout."""
    found = printed_numbers(((name, name, value) for name, value in AC_VALUE.findall(text)), source)
    if len(found) != 4:
        raise ModelError(f"{source}: the AC run printed {', '.join(sorted(found)) or 'nothing'}, "
                         "not i_re, i_im, p_re and p_im")
    return complex(found["i_re"], found["i_im"]), complex(found["p_re"], found["p_im"])


def fit(folder, corner):
    """The Dickson model of the corner from one stage; returns the model and its stage runs."""
    folder.mkdir(parents=True, exist_ok=True)
    around = surrounding(folder, corner)
    points, balances = stage_points(folder, corner, around)
    readings = [pumping(folder, lo, balances[lo]) for lo in LOWS]
    c = sum(reading[0] for reading in readings) / len(readings)
    cp = sum(reading[1] for reading in readings) / len(readings)
    places = [(len(STANDS_FOR[lo]), [point for point in points if point.lo == lo]) for lo in LOWS]
    fitted, thresholds = model.fit_places(places, c, cp)
    # one line through every run, as attempts 1 and 2 fitted, for the record only
    try:
        line = model.fit_stage(points, c, cp)
        one_line = (f"Vth {line.vth:.4f} V, Rs {line.rs / 1e3:.2f} kOhm, largest misfit "
                    f"{model.residual(line, points) * 1e9:.2f} nA")
    except ModelError as error:
        one_line = f"no stage ({error})"
    print(f"stagefit: Vth {fitted.vth:.4f} V (" + ", ".join(
        f"{vth:.4f} V at lo {lo:g} V for stages {' and '.join(map(str, STANDS_FOR[lo]))}"
        for lo, vth in zip(LOWS, thresholds))
        + f"), Rs {fitted.rs / 1e3:.2f} kOhm, C {c * 1e15:.1f} fF, "
          f"Cp {cp * 1e15:.1f} fF (" + ", ".join(f"{reading[1] * 1e15:.1f}" for reading in readings)
          + f" fF at lo {', '.join(f'{lo:g}' for lo in LOWS)} V), a {fitted.a:.4f}; one line through "
          f"every run: {one_line}", file=sys.stderr)
    return fitted, points


# ---------------------------------------------------------------------------
# Chain
# ---------------------------------------------------------------------------

def chain(folder):
    """The search of core04 on the drawn multiplier; returns its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = rail.read_deck(CHAIN_DECK)
    run = rail.level(deck, folder=folder, tag="core04")
    found = rail.figures(run)
    rail.check(run, found)
    return deck.defaults["rail"], found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.modelbench")
    parser.add_argument("--fit-only", action="store_true", help="the stage fit alone, printed without err_pct")
    parser.add_argument("--workers", type=int, help="search runs side by side (default 4)")
    arguments = parser.parse_args(argv)
    if arguments.workers is not None:
        if arguments.workers < 1:
            parser.error("--workers needs at least one")
        rail.SEARCH_WORKERS = arguments.workers
    try:
        _, _, folder = rail.environment()
        corner = os.environ.get("SIGNOFF_CORNER", "").lower()
        fitted, _ = fit(folder / "stagefit", corner)
        if arguments.fit_only:
            figures = {"vth_v": fitted.vth, "rs_kohm": fitted.rs / 1e3, "c_ff": fitted.c * 1e15,
                       "cp_ff": fitted.cp * 1e15}
        else:
            # benches share no results, so the chain is searched again here
            vout, found = chain(folder / "core04")
            vamp = found["vpin_mv"] * 1e-3
            predicted = fitted.current(vamp, vout)
            drawn = found["iout_ua"] * 1e-6
            figures = {"err_pct": model.error_pct(predicted, drawn), "vth_v": fitted.vth,
                       "rs_kohm": fitted.rs / 1e3, "c_ff": fitted.c * 1e15, "cp_ff": fitted.cp * 1e15,
                       "model_ua": predicted * 1e6, "mult_ua": drawn * 1e6, "vpin_mv": found["vpin_mv"]}
        missing = [name for name, value in figures.items() if not math.isfinite(value)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not finite")
    except (RailError, MeasureError, RawError, ModelError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        measure.report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
