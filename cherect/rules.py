# ---------------------------------------------------------------------------
# rules.py                latch-up and wide-line spacing measurements
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class RulesError(Exception):
    pass


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

# Values from the SG13G2 layout rules, sections 5.16, 5.17, 5.25 and 7.2.
LATCHUP_NAME  = "LU.b"
LATCHUP_LIMIT = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name:  str
    layer: str
    width: float
    run:   float
    limit: float


SPACING_RULES = (
    [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22)]
    + [SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
    + [SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
)

# TM2.bR is measured inside IND regions too, which the kit exempts.

# Spaces are sought up to this multiple of the limit, and a wider one is
# printed as none found.
SEARCH_FACTOR = 4


# ---------------------------------------------------------------------------
# Kit layer table
# ---------------------------------------------------------------------------

def layer_table_path():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_layers(path=None):
    """GDS layer and datatype of every named layer in the kit's KLayout layer properties."""
    path = Path(path) if path else layer_table_path()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RulesError(f"cannot read the kit's layer table {path}: {error}") from error
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(layer), int(datatype))
        except ValueError as error:
            raise RulesError(f"layer {name} in {path} has the source {source!r}, not LAYER/DATATYPE") from error
    return layers


def needed_layers(path=None):
    table = kit_layers(path)
    names = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing"]
    names += sorted({f"{rule.layer}.drawing" for rule in SPACING_RULES})
    missing = [name for name in names if name not in table]
    if missing:
        raise RulesError(f"the kit's layer table lacks {', '.join(missing)}")
    return {name.split(".drawing")[0]: table[name] for name in names}


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no layout file {path}")
    with open(path, "rb") as stream:
        head = stream.read(4)

    # KLayout reads several formats and guesses by content, so a stray text
    # file could load as an empty layout. A GDSII stream opens on a HEADER record.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise RulesError(f"{path} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RulesError(f"{path} has {len(tops)} top cells ({names}), so --cell must name one")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# Latch-up
# ---------------------------------------------------------------------------

@dataclass
class LatchupResult:
    distance: float = None
    point:    tuple = None
    state:    str   = "measured"


def circle(radius, sag, dbu):
    """Polygon inscribed in a circle, short of it by at most the sag."""
    ratio = min(sag / radius, 1.0)
    count = max(16, math.ceil(math.pi / math.acos(1.0 - ratio)))
    scale = radius / dbu
    return db.Polygon([db.Point(round(scale * math.cos(2 * math.pi * k / count)),
                                round(scale * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def uncovered(nplus, ties, radius, sag, dbu):
    """Parts of N+ farther than the radius, less at most the sag, from every tie."""
    size = round(radius / dbu)
    near = ties.interacting(nplus.extents(size + 1))

    # Grown ties by parts
    # A band along every edge and a disk on every corner give the same set as
    # a Minkowski sum with the disk, which is far slower on a ring tie.
    edges = near.edges()
    grown = near + edges.extended(0, 0, size, size, False)
    disk = circle(radius, sag, dbu)
    for edge in edges.each():
        grown.insert(disk.moved(edge.p1.x, edge.p1.y))
    return nplus - grown


def latchup(layout, cell, layers):
    """Largest distance from any point of N+ outside NWell to a substrate tie."""
    dbu = layout.dbu
    activ = flat_region(layout, cell, layers["Activ"])
    psd   = flat_region(layout, cell, layers["pSD"])
    block = flat_region(layout, cell, layers["nSD.block"])
    nwell = flat_region(layout, cell, layers["NWell"])

    # N+ and substrate tie
    # N+ is Activ without pSD or nSD.block, as in the kit's DRC deck, because
    # SG13G2 needs no drawn nSD for it. A tie is Activ under pSD outside NWell.
    nplus = (activ - psd - block) - nwell
    ties = (activ & psd) - nwell

    if nplus.is_empty():
        return LatchupResult(state="no N+")
    if ties.is_empty():
        return LatchupResult(state="no tie")

    # Search on the tie sizing
    # The farthest point can lie inside an N+ area, midway between two ties,
    # so vertex distances alone would read low. Disks are coarse while the
    # bracket is wide, and a part left uncovered by a disk short by the sag
    # only shows that the worst lies beyond the radius less the sag. The
    # radius grows from 1 um because large disks overlap and merge slowly.
    found = [(0.0, nplus)]

    def covered(radius, sag):
        # Only what was left uncovered at a radius below this disk's inner
        # circle can be uncovered now.
        source = max((item for item in found if item[0] <= radius - sag), key=lambda item: item[0])[1]
        rest = uncovered(source, ties, radius, sag, dbu)
        if rest.is_empty():
            return True
        found.append((radius, rest))
        return False

    low, high = 0.0, 1.0
    while not covered(high, high / 8):
        low, high = high - high / 8, 2 * high
    while high - low > 2 * dbu:
        middle = 0.5 * (low + high)
        sag = max(0.5 * dbu, (high - low) / 8)
        if covered(middle, sag):
            high = middle
        else:
            low = middle - sag
    centre = max(found, key=lambda item: item[0])[1].bbox().center()
    return LatchupResult(distance=high, point=(centre.x * dbu, centre.y * dbu))


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

@dataclass
class SpacingResult:
    space: float = None
    state: str   = "measured"


def wide_spacing(layout, cell, layers, rule):
    """Smallest space beside a line wider than the rule's width over a run longer than its own."""
    dbu = layout.dbu
    metal = flat_region(layout, cell, layers[rule.layer])

    # Wide parts by opening
    # Shrinking by half the width drops a line of exactly that width, since
    # the shrunk shape has no area left, so only a line wider than it remains.
    half = round(rule.width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return SpacingResult(state="no wide line")

    # Pairs without shielding
    # A wide line's own edges lie on the metal's and shield it from every
    # neighbour, so a shielded check finds nothing between two wide lines.
    # A feature behind a nearer one is farther, so the smallest space holds.
    search = round(SEARCH_FACTOR * rule.limit / dbu)
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None,
                                   round(rule.run / dbu) + 1, None, False)
    if pairs.is_empty():
        return SpacingResult(state="none found")
    return SpacingResult(space=min(pair.distance() for pair in pairs.each()) * dbu)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

@dataclass
class Row:
    rule:        str
    description: str
    value:       float
    figure:      str
    limit:       str
    verdict:     str
    note:        str = ""


def latchup_row(layout, cell, layers):
    result = latchup(layout, cell, layers)
    description = "N+ outside NWell to a substrate tie"
    limit = f"at most {LATCHUP_LIMIT:.3f} um"
    if result.state == "no N+":
        return Row(LATCHUP_NAME, description, None, "no N+ outside NWell", limit, "pass")
    if result.state == "no tie":
        return Row(LATCHUP_NAME, description, None, "no substrate tie", limit, "FAIL")
    verdict = "pass" if result.distance <= LATCHUP_LIMIT else "FAIL"
    where = f"worst point at ({result.point[0]:.3f}, {result.point[1]:.3f}) um"
    return Row(LATCHUP_NAME, description, result.distance, f"{result.distance:.3f} um", limit, verdict, where)


def spacing_row(layout, cell, layers, rule):
    result = wide_spacing(layout, cell, layers, rule)
    description = f"{rule.layer} space, width > {rule.width:g}, run > {rule.run:g}"
    limit = f"at least {rule.limit:.3f} um"
    if result.state == "no wide line":
        return Row(rule.name, description, None, "no wide line", limit, "pass")
    if result.state == "none found":
        return Row(rule.name, description, None, f"none under {SEARCH_FACTOR * rule.limit:g} um", limit, "pass")
    verdict = "pass" if result.space >= rule.limit - 1e-9 else "FAIL"
    return Row(rule.name, description, result.space, f"{result.space:.3f} um", limit, verdict)


def measure(path, cell_name=None, table=None):
    layers = needed_layers(table)
    layout, cell = read_cell(path, cell_name)
    rows = [latchup_row(layout, cell, layers)]
    rows += [spacing_row(layout, cell, layers, rule) for rule in SPACING_RULES]
    return cell.name, rows


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.rules",
                                     description="LU.b and the wide-line spacing rules on a flattened cell")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        cell_name, rows = measure(arguments.gds, arguments.cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules verdict: FAIL (input not measured)")
        return 2

    print(f"cell {cell_name} of {arguments.gds}, flattened")
    print(f"{'rule':<7} {'measure':<40} {'worst':<22} {'limit':<18} verdict")
    for row in rows:
        line = f"{row.rule:<7} {row.description:<40} {row.figure:<22} {row.limit:<18} {row.verdict}"
        print(f"{line}  {row.note}" if row.note else line)
    failed = [row.rule for row in rows if row.verdict != "pass"]
    if failed:
        print(f"rules verdict: FAIL ({', '.join(failed)})")
        return 1
    print("rules verdict: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
