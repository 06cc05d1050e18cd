# ---------------------------------------------------------------------------
# extract.py              extracted netlist with the n-well junctions
# ---------------------------------------------------------------------------

import argparse
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

# kit junction ddnwpsub at zero bias (cherect architecture, section 4)
AREA_FF_UM2      = 0.07
PERIMETER_FF_UM  = 0.47
CORNER_FF        = 5.6

NWELL_LAYER      = (31, 0)
MOS_MODEL        = re.compile(r"^sg13_\w*(nmos|pmos)$", re.IGNORECASE)
JUNCTION_PARAMS  = ("as", "ad", "ps", "pd")
FLOATING_OHM     = 1e15
WELL_NODE_TYPES  = {"nw", "nsd", "nsc", "ntap", "ntapc", "hvnsd", "hvnsc", "hvntap", "hvntapc"}
SUFFIXES         = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                    "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ExtractError(Exception):
    pass


def junction_ff(area_um2, perimeter_um):
    return AREA_FF_UM2 * area_um2 + PERIMETER_FF_UM * perimeter_um + CORNER_FF


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def flat_name(name):
    return name.replace("/", "_").replace(".", "_")


# ---------------------------------------------------------------------------
# Magic's .ext file
# ---------------------------------------------------------------------------

@dataclass
class Ext:
    length_um: float = 0.0
    substrate: str = ""
    nodes: list = field(default_factory=list)      # (name, type, x_um, y_um)
    devices: list = field(default_factory=list)    # (model, x_um, y_um, substrate)
    aliases: dict = field(default_factory=dict)    # name -> set of equivalent names


EXT_KEYWORDS = {"timestamp", "version", "tech", "style", "resistclasses", "parameters",
                "port", "cap", "attr", "merge", "killnode", "resist", "distance", "subcap"}


def read_ext(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: Magic's extraction is missing")
    ext = Ext()
    scale = None
    equivs = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ExtractError(f"{path}:{number}: unparsed line: {line[:80]}")
        if not words:
            continue
        keyword = words[0]
        try:
            if keyword == "scale":
                scale = float(words[3])
                ext.length_um = scale * 0.01
            elif keyword in ("node", "substrate"):
                x, y = int(words[4]), int(words[5])
                ext.nodes.append((words[1], words[6], x, y))
                if keyword == "substrate":
                    ext.substrate = words[1]
            elif keyword == "equiv":
                equivs.append((words[1], words[2]))
            elif keyword == "device":
                corners = [int(word) for word in words[3:7]]
                rest = [word for word in words[7:] if "=" not in word]
                ext.devices.append((words[2], (corners[0] + corners[2]) / 2,
                                    (corners[1] + corners[3]) / 2, rest[0]))
            elif keyword == "use":
                raise ExtractError(f"{path}:{number}: the extraction is not flat (use {words[1]})")
            elif keyword not in EXT_KEYWORDS:
                raise ExtractError(f"{path}:{number}: unparsed line: {line[:80]}")
        except (IndexError, ValueError):
            raise ExtractError(f"{path}:{number}: unparsed line: {line[:80]}")
    if scale is None or not ext.substrate:
        raise ExtractError(f"{path}: no scale or substrate line, not a Magic extraction")

    # node and device places in um
    ext.nodes = [(name, kind, x * ext.length_um, y * ext.length_um) for name, kind, x, y in ext.nodes]
    ext.devices = [(model, x * ext.length_um, y * ext.length_um, body)
                   for model, x, y, body in ext.devices]

    # equivalent names, merged into groups
    for first, second in equivs:
        group = ext.aliases.get(first, {first}) | ext.aliases.get(second, {second})
        for name in group:
            ext.aliases[name] = group
    return ext


# ---------------------------------------------------------------------------
# Magic's SPICE netlist
# ---------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict

    def line(self, rename):
        words = [self.name] + [rename(node) for node in self.nodes] + [self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Netlist:
    cell: str
    ports: list
    elements: list

    def node_names(self):
        names = set(self.ports)
        for element in self.elements:
            names.update(element.nodes)
        return names

    def floating(self):
        """Nets on no device and no port, which only capacitors reach."""
        held = set(self.ports)
        for element in self.elements:
            if element.name[0].upper() != "C":
                held.update(element.nodes)
        return sorted(self.node_names() - held)


def read_spice(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: Magic's netlist is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if (not lines or lines[0].split()[:2] != [".subckt", cell]
            or lines[-1].split() not in ([".ends"], [".ends", cell])):
        raise ExtractError(f"{path}: not one .subckt {cell} ... .ends")
    ports = lines[0].split()[2:]
    elements = []
    for line in lines[1:-1]:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        kind = words[0][0].upper()
        if kind in "CR" and len(positional) == 4 and not params:
            try:
                spice_number(positional[3])
            except ValueError:
                raise ExtractError(f"{path}: unparsed value in: {line[:80]}")
            elements.append(Element(positional[0], positional[1:3], positional[3], {}))
        elif kind == "X" and len(positional) >= 3:
            elements.append(Element(positional[0], positional[1:-1], positional[-1], params))
        else:
            raise ExtractError(f"{path}: unparsed line: {line[:80]}")
    return Netlist(cell, ports, elements)


def check_junctions(netlist):
    """Every MOS must carry its own junctions, because the kit's model
    wrapper replaces all four with values from w, l and ng when as is 0
    or absent."""
    for element in netlist.elements:
        if not MOS_MODEL.match(element.model):
            continue
        missing = [key for key in JUNCTION_PARAMS if key not in element.params]
        if missing:
            raise ExtractError(f"{element.name} ({element.model}) has no {', '.join(missing)}")
        if spice_number(element.params["as"]) <= 0:
            raise ExtractError(f"{element.name} ({element.model}) has as=0, so the model "
                               "wrapper would replace its junctions with values from w, l and ng")


# ---------------------------------------------------------------------------
# Parallel fingers
# ---------------------------------------------------------------------------

def merge_fingers(netlist):
    """Fingers of one MOS written as one instance with m; returns the number of fingers merged.

    Fingers merge where model, gate, body, w, l and every other parameter
    agree and both diffusions lie on the same two nets. The instance carries
    each junction's mean over its fingers, taken on the net that the
    junction sits on, so its charges and currents are those of the separate
    fingers: the kit's junction model is linear in area and in the perimeter
    beyond the gate edge. That part is clipped at zero, so a finger whose
    perimeter is shorter than its width stays apart. The simulator then
    evaluates each group once. The copies of an instance share one mismatch
    draw, and the drawn core has no mismatch row.
    """
    kept, groups, merged = [], {}, 0
    for element in netlist.elements:
        if not MOS_MODEL.match(element.model) or "m" in element.params or "ng" in element.params:
            kept.append(element)
            continue
        if len(element.nodes) != 4:
            raise ExtractError(f"{element.name} ({element.model}) has {len(element.nodes)} nodes, not 4")
        drain, gate, source, body = element.nodes
        others = tuple(sorted((key, value) for key, value in element.params.items() if key not in JUNCTION_PARAMS))
        key = (element.model, gate, body, frozenset((drain, source)), others)
        junctions = {name: spice_number(element.params[name]) for name in JUNCTION_PARAMS}
        if min(junctions["ps"], junctions["pd"]) < spice_number(element.params.get("w", "0")):
            kept.append(element)
            continue
        if key not in groups:
            groups[key] = (element, [junctions])
            kept.append(element)
            continue
        first, members = groups[key]
        if drain != first.nodes[0]:
            junctions = {"as": junctions["ad"], "ad": junctions["as"], "ps": junctions["pd"], "pd": junctions["ps"]}
        members.append(junctions)
        merged += 1
    for first, members in groups.values():
        if len(members) > 1:
            for name in JUNCTION_PARAMS:
                first.params[name] = f"{sum(member[name] for member in members) / len(members):.9g}"
            first.params["m"] = str(len(members))
    netlist.elements = kept
    return merged


def magic_capacitance_ff(netlist):
    return sum(spice_number(element.model) for element in netlist.elements
               if element.name[0].upper() == "C") * 1e15


# ---------------------------------------------------------------------------
# Wells from the GDS
# ---------------------------------------------------------------------------

@dataclass
class Well:
    polygon: object
    area_um2: float
    perimeter_um: float
    x_um: float
    y_um: float
    net: str = ""

    @property
    def capacitance_ff(self):
        return junction_ff(self.area_um2, self.perimeter_um)


def measure_wells(gds, cell):
    try:
        import klayout.db as db
    except ImportError:
        raise ExtractError("the klayout Python module is missing (run with $PYTHON_EXE)")
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"{gds}: the drawn layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"{gds}: unreadable GDS: {str(error)[:120]}")
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds} has no cell {cell}")
    layer = layout.find_layer(*NWELL_LAYER)
    if layer is None:
        return [], layout.dbu
    region = db.Region(top.begin_shapes_rec(layer)).merged()
    wells = []
    for polygon in region.each():
        box = polygon.bbox()
        wells.append(Well(polygon, polygon.area() * layout.dbu ** 2,
                          polygon.perimeter() * layout.dbu,
                          box.left * layout.dbu, box.bottom * layout.dbu))
    wells.sort(key=lambda well: (well.x_um, well.y_um))
    return wells, layout.dbu


def spice_name(name, ext, known):
    """Magic's name for a node as its netlist spells it."""
    aliases = ext.aliases.get(name, {name})
    names = {spelling for alias in aliases for spelling in (alias, alias.rstrip("!"))
             if spelling in known}
    if len(names) != 1:
        raise ExtractError(f"node {name} of Magic's extraction is not one net of its netlist")
    return names.pop()


def assign_nets(wells, dbu, ext, netlist):
    """Each well takes the body net of the MOS devices in it, else the node
    of a well tap that Magic places inside it."""
    import klayout.db as db

    def inside(well, x_um, y_um):
        return well.polygon.inside(db.Point(round(x_um / dbu), round(y_um / dbu)))

    known = netlist.node_names()
    for well in wells:
        nets = {spice_name(body, ext, known) for model, x, y, body in ext.devices
                if MOS_MODEL.match(model) and inside(well, x, y)}
        if not nets:
            nets = {spice_name(name, ext, known) for name, kind, x, y in ext.nodes
                    if kind in WELL_NODE_TYPES and inside(well, x, y)}
        if not nets:
            raise ExtractError(f"well at ({well.x_um:g}, {well.y_um:g}) um has no net: "
                               "no MOS device and no tap of it found inside")
        if len(nets) > 1:
            raise ExtractError(f"well at ({well.x_um:g}, {well.y_um:g}) um is on several "
                               f"nets: {', '.join(sorted(nets))}")
        well.net = nets.pop()

    # a PMOS outside every well means the GDS and Magic's extraction disagree
    for model, x, y, body in ext.devices:
        if model.lower().endswith("pmos") and not any(inside(well, x, y) for well in wells):
            raise ExtractError(f"{model} at ({x:g}, {y:g}) um lies in no n-well of the GDS")


# ---------------------------------------------------------------------------
# Netlist with the wells
# ---------------------------------------------------------------------------

def build(cell, gds, magic_folder):
    magic_folder = Path(magic_folder)
    netlist = read_spice(magic_folder / f"{cell}.spice", cell)
    ext = read_ext(magic_folder / f"{cell}.ext")
    check_junctions(netlist)

    wells, dbu = measure_wells(gds, cell)
    assign_nets(wells, dbu, ext, netlist)

    # The junctions return to the substrate, which must be a pin.
    substrate = spice_name(ext.substrate, ext, netlist.node_names())
    if substrate not in netlist.ports:
        raise ExtractError(f"the substrate is on {substrate}, which is not a port of {cell}")
    return netlist, wells, substrate


def write_netlist(path, netlist, wells, substrate):
    names = netlist.node_names()
    renamed = {flat_name(name) for name in names}
    if len(renamed) != len(names):
        raise ExtractError("two nets of Magic's netlist fall on one name once / and . become _")
    lines = [
        f"* {netlist.cell}: Magic's flat capacitance extraction (layout/extract.tcl)",
        "* with one n-well junction capacitor a well and parallel fingers merged",
        "* (cherect/extract.py); generated",
        "",
        f".subckt {netlist.cell} {' '.join(flat_name(port) for port in netlist.ports)}",
    ]

    # The kit's MOS wrappers add estimated wiring capacitance unless told
    # that the netlist comes from a layout.
    for element in netlist.elements:
        if MOS_MODEL.match(element.model):
            element.params.setdefault("pre_layout", "0")
    lines += [element.line(flat_name) for element in netlist.elements]
    lines.append("* n-well to substrate junctions")
    for index, well in enumerate(wells, 1):
        lines.append(f"Cwell{index} {flat_name(well.net)} {flat_name(substrate)} "
                     f"{well.capacitance_ff:.4f}f")

    # A net that only capacitors reach has no operating point, so each is
    # held to the substrate through 1e15 Ohm.
    lines.append("* DC paths of floating nets")
    for index, net in enumerate(netlist.floating(), 1):
        lines.append(f"Rfloat{index} {flat_name(net)} {flat_name(substrate)} {FLOATING_OHM:g}")
    lines.append(f".ends {netlist.cell}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def table(netlist, wells):
    rows = [f"{'well':<5} {'net':<24} {'area_um2':>10} {'perimeter_um':>13} {'cap_fF':>8}"]
    for index, well in enumerate(wells, 1):
        rows.append(f"{index:<5} {flat_name(well.net):<24} {well.area_um2:>10.2f} "
                    f"{well.perimeter_um:>13.2f} {well.capacitance_ff:>8.2f}")
    total = sum(well.capacitance_ff for well in wells)
    rows.append(f"well capacitance added = {total:.2f} fF in {len(wells)} wells")
    rows.append(f"magic capacitance = {magic_capacitance_ff(netlist):.2f} fF")
    floating = netlist.floating()
    rows.append(f"floating nets held by {FLOATING_OHM:g} Ohm = {len(floating)}"
                + (f" ({', '.join(flat_name(net) for net in floating)})" if floating else ""))
    return "\n".join(rows)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cherect.extract",
                                     description="Add the n-well junctions to Magic's extraction.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True, help="drawn layout")
    parser.add_argument("--magic", required=True, help="folder of CELL.ext and CELL.spice")
    parser.add_argument("--output", required=True, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        netlist, wells, substrate = build(args.cell, args.gds, args.magic)
        fingers = sum(1 for element in netlist.elements if MOS_MODEL.match(element.model))
        merged = merge_fingers(netlist)
        write_netlist(args.output, netlist, wells, substrate)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(table(netlist, wells))
    print(f"MOS fingers = {fingers} in {fingers - merged} instances")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
