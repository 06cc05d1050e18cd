# ---------------------------------------------------------------------------
# test_extract.py         extraction with the n-well junctions
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cherect import extract
from conftest import CASES, ROOT

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# wells.tcl draws a 10 x 20 um well around a PMOS and a 4 x 5 um tap-only well
RECTIFIER_FF = 0.07 * 200 + 0.47 * 60 + 5.6    # 47.8
TAP_FF       = 0.07 * 20 + 0.47 * 18 + 5.6     # 15.46


def run_magic(script, folder, **variables):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=folder, env=dict(os.environ, **variables), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def extract_wells(folder, schematic):
    return run_magic(ROOT / "layout/extract.tcl", folder, EXTRACT_CELL="wells",
                     EXTRACT_GDS=str(folder / "wells.gds"), EXTRACT_SCHEMATIC=str(schematic),
                     EXTRACT_DIR=str(folder / "magic"))


@pytest.fixture(scope="session")
def drawn(tmp_path_factory):
    """The test layout drawn and extracted by Magic, made afresh for each session."""
    folder = tmp_path_factory.mktemp("wells")
    done = run_magic(CASES / "wells.tcl", folder)
    if not (folder / "wells.gds").is_file():
        pytest.fail(f"Magic drew no wells.gds: {done.stderr[-300:]}")
    done = extract_wells(folder, CASES / "wells.spice")
    if done.returncode:
        pytest.fail(f"extract.tcl failed: {(done.stdout + done.stderr)[-300:]}")
    return folder


def copy_of(drawn, tmp_path):
    shutil.copytree(drawn, tmp_path / "case")
    return tmp_path / "case"


def run(folder, capsys):
    status = extract.main(["--cell", "wells", "--gds", str(folder / "wells.gds"),
                           "--magic", str(folder / "magic"), "--output", str(folder / "wells.spice")])
    output = capsys.readouterr()
    return status, output.out, output.err


# ---------------------------------------------------------------------------
# Junction rule
# ---------------------------------------------------------------------------

def test_rule_by_hand():
    assert extract.junction_ff(200, 60) == pytest.approx(47.8)
    assert extract.junction_ff(20, 18) == pytest.approx(15.46)
    assert extract.junction_ff(0, 0) == pytest.approx(5.6)


# ---------------------------------------------------------------------------
# Test layout
# ---------------------------------------------------------------------------

def test_wells_measured_and_named(drawn):
    netlist, wells, substrate = extract.build("wells", drawn / "wells.gds", drawn / "magic")
    assert substrate == "vss"
    assert len(wells) == 2
    rectifier, tap = wells
    assert rectifier.net == "xm1.B"
    assert (rectifier.area_um2, rectifier.perimeter_um) == (pytest.approx(200), pytest.approx(60))
    assert rectifier.capacitance_ff == pytest.approx(RECTIFIER_FF, rel=1e-9)
    assert tap.net not in ("xm1.B", "vss", "top")
    assert (tap.area_um2, tap.perimeter_um) == (pytest.approx(20), pytest.approx(18))
    assert tap.capacitance_ff == pytest.approx(TAP_FF, rel=1e-9)


def test_netlist_adds_only_wells_and_dc_paths(drawn, tmp_path, capsys):
    case = copy_of(drawn, tmp_path)
    status, out, err = run(case, capsys)
    assert status == 0, err
    assert "well capacitance added = 63.26 fF in 2 wells" in out

    magic = extract.read_spice(case / "magic/wells.spice", "wells")
    written = extract.read_spice(case / "wells.spice", "wells")
    assert written.ports == ["vss", "top"]
    added = [element for element in written.elements
             if element.name not in {original.name for original in magic.elements}]
    tap = extract.flat_name(extract.build("wells", case / "wells.gds", case / "magic")[1][1].net)
    assert [(element.name, element.nodes, element.model) for element in added] == [
        ("Cwell1", ["xm1_B", "vss"], "47.8000f"),
        ("Cwell2", [tap, "vss"], "15.4600f"),
        ("Rfloat1", [tap, "vss"], "1e+15"),
    ]
    assert len(written.elements) == len(magic.elements) + 3


def test_port_missing_from_layout(drawn, tmp_path):
    schematic = tmp_path / "extra.spice"
    schematic.write_text(".subckt wells vss top extra\n.ends\n")
    shutil.copy(drawn / "wells.gds", tmp_path)
    done = extract_wells(tmp_path, schematic)
    assert done.returncode == 1
    assert "port extra of the schematic has no label" in done.stderr


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("junction", ["as", "ad", "ps", "pd"])
def test_mos_without_junction(drawn, tmp_path, capsys, junction):
    case = copy_of(drawn, tmp_path)
    path = case / "magic/wells.spice"
    text = path.read_text()
    stripped = "\n".join(" ".join(word for word in line.split() if not word.startswith(f"{junction}="))
                         if "sg13_lv_pmos" in line else line for line in text.splitlines())
    assert stripped != text
    path.write_text(stripped + "\n")
    status, out, err = run(case, capsys)
    assert status == 1
    assert f"has no {junction}" in err
    assert not (case / "wells.spice").exists()


def test_mos_with_zero_source_area(drawn, tmp_path, capsys):
    case = copy_of(drawn, tmp_path)
    path = case / "magic/wells.spice"
    path.write_text(path.read_text().replace("as=2.72p", "as=0"))
    status, out, err = run(case, capsys)
    assert status == 1
    assert "as=0" in err


@pytest.mark.parametrize("missing", ["wells.gds", "magic/wells.ext", "magic/wells.spice"])
def test_missing_input(drawn, tmp_path, capsys, missing):
    case = copy_of(drawn, tmp_path)
    (case / missing).unlink()
    status, out, err = run(case, capsys)
    assert status == 1
    assert "missing" in err


@pytest.mark.parametrize("name, damage", [
    ("wells.gds", lambda text: text[:len(text) // 2]),
    ("magic/wells.ext", lambda text: text.replace("node ", "nod ", 1)),
    ("magic/wells.ext", lambda text: "\n".join(text.splitlines()[:4])),
    ("magic/wells.spice", lambda text: text.replace(".ends", "")),
    ("magic/wells.spice", lambda text: text.replace("C1 ", "C1 only ", 1)),
])
def test_garbled_input(drawn, tmp_path, capsys, name, damage):
    case = copy_of(drawn, tmp_path)
    path = case / name
    path.write_bytes(damage(path.read_bytes().decode("latin-1")).encode("latin-1"))
    status, out, err = run(case, capsys)
    assert status == 1
    assert err.startswith("extract: ")


def test_well_without_net(drawn, tmp_path, capsys):
    import klayout.db as db
    case = copy_of(drawn, tmp_path)
    layout = db.Layout()
    layout.read(str(case / "wells.gds"))
    top = layout.cell("wells")
    top.shapes(layout.layer(*extract.NWELL_LAYER)).insert(db.DBox(60, 0, 64, 4))
    layout.write(str(case / "wells.gds"))
    status, out, err = run(case, capsys)
    assert status == 1
    assert "well at (60, 0) um has no net" in err


def test_pmos_outside_every_well(drawn, tmp_path, capsys):
    import klayout.db as db
    case = copy_of(drawn, tmp_path)
    layout = db.Layout()
    layout.read(str(case / "wells.gds"))
    layout.clear_layer(layout.find_layer(*extract.NWELL_LAYER))
    layout.write(str(case / "wells.gds"))
    status, out, err = run(case, capsys)
    assert status == 1
    assert "sg13_lv_pmos at (2.7025, 2.5925) um lies in no n-well" in err


# ---------------------------------------------------------------------------
# Parallel fingers
# ---------------------------------------------------------------------------

FINGERS = [
    ("X1", "a g b w", "ad=1p as=2p pd=9u ps=12u"),
    ("X2", "b g a w", "ad=5p as=9p pd=8.5u ps=16u"),
    ("X3", "a g b w", "ad=4p as=1p pd=20u ps=10u"),
]


def finger_netlist(fingers, extra=()):
    elements = [extract.Element(name, nodes.split(), "sg13_lv_pmos",
                                dict(word.split("=") for word in f"w=8u l=0.2u {junctions}".split()))
                for name, nodes, junctions in fingers]
    return extract.Netlist("case", ["a", "b", "g", "w"], elements + list(extra))


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_fingers_merge_with_junctions_on_their_nets(order):
    netlist = finger_netlist([FINGERS[index] for index in order])
    assert extract.merge_fingers(netlist) == 2
    (merged,) = netlist.elements
    assert merged.params["m"] == "3"
    # net a holds 1 + 9 + 4 pF of area and 9 + 16 + 20 um of perimeter, net b 2 + 5 + 1 and 12 + 8.5 + 10
    on_a = {"a": ("ad", "pd"), "b": ("as", "ps")}[merged.nodes[0]]
    on_b = {"a": ("as", "ps"), "b": ("ad", "pd")}[merged.nodes[0]]
    assert [extract.spice_number(merged.params[key]) for key in on_a] == [pytest.approx(14e-12 / 3),
                                                                          pytest.approx(45e-6 / 3)]
    assert [extract.spice_number(merged.params[key]) for key in on_b] == [pytest.approx(8e-12 / 3),
                                                                          pytest.approx(30.5e-6 / 3)]


def test_finger_with_perimeter_under_its_width_stays_apart():
    netlist = finger_netlist(FINGERS)
    netlist.elements[2].params["ps"] = "7u"
    assert extract.merge_fingers(netlist) == 1
    assert [element.name for element in netlist.elements] == ["X1", "X3"]
    assert netlist.elements[0].params["m"] == "2"


@pytest.mark.parametrize("change", [("X2", "b h a w"), ("X2", "b g a v"), ("X2", "b g c w")])
def test_fingers_on_other_nets_stay_apart(change):
    fingers = [(name, change[1] if name == change[0] else nodes, junctions) for name, nodes, junctions in FINGERS]
    netlist = finger_netlist(fingers)
    assert extract.merge_fingers(netlist) == 1
    assert [element.name for element in netlist.elements] == ["X1", "X2"]
    assert "m" not in netlist.elements[1].params


def test_fingers_of_other_width_or_model_stay_apart():
    netlist = finger_netlist(FINGERS[:2])
    netlist.elements[1].params["w"] = "4u"
    assert extract.merge_fingers(netlist) == 0
    netlist.elements[1].params["w"] = "8u"
    netlist.elements[1].model = "sg13_lv_nmos"
    assert extract.merge_fingers(netlist) == 0
    assert len(netlist.elements) == 2


def test_capacitors_and_given_m_are_kept():
    capacitor = extract.Element("C1", ["a", "b"], "1f", {})
    netlist = finger_netlist(FINGERS[:2], [capacitor])
    netlist.elements[1].params["m"] = "2"
    assert extract.merge_fingers(netlist) == 0
    assert [element.name for element in netlist.elements] == ["X1", "X2", "C1"]


def test_mos_with_three_nodes_fails():
    netlist = finger_netlist([("X1", "a g b", "ad=1p as=2p pd=3u ps=4u")])
    with pytest.raises(extract.ExtractError, match="has 3 nodes, not 4"):
        extract.merge_fingers(netlist)


def test_merged_fingers_simulate_as_the_fingers(tmp_path):
    """DC current and 900 MHz admittances of three unequal fingers, apart and merged, on the kit's model."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = MAGICRC.parents[1] / "ngspice"
    if not (models / "osdi/psp103.osdi").is_file():
        pytest.fail(f"no PSP model under {models}")
    netlist = finger_netlist(FINGERS)
    apart = [element.line(str) for element in netlist.elements]
    extract.merge_fingers(netlist)
    merged = ["Xm" + element.line(lambda node: node + "m")[1:] for element in netlist.elements]
    (tmp_path / ".spiceinit").write_text(f"osdi {models}/osdi/psp103.osdi\n")
    (tmp_path / "fingers.sp").write_text("\n".join([
        "* fingers apart and merged",
        f".lib {models}/models/cornerMOSlv.lib mos_tt",
        *apart, *merged,
        "va a 0 dc 0 ac 1", "vb b 0 -0.3", "vg g 0 -0.5", "vw w 0 0",
        "vam am 0 dc 0 ac 1", "vbm bm 0 -0.3", "vgm gm 0 -0.5", "vwm wm 0 0",
        ".control", "op", "print i(va) i(vam) i(vb) i(vbm)",
        "ac lin 1 900meg 900meg", "print i(va) i(vam) i(vb) i(vbm) i(vg) i(vgm) i(vw) i(vwm)",
        ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace(",", " ").split()
        if len(words) >= 3 and words[0].startswith("i(") and words[1] == "=":
            values.setdefault(words[0], []).append([float(word) for word in words[2:]])
    assert done.returncode == 0 and len(values) == 8, done.stdout[-500:] + done.stderr[-500:]
    for node in "abgw":
        for apart_value, merged_value in zip(values[f"i(v{node})"], values[f"i(v{node}m)"]):
            assert merged_value == pytest.approx(apart_value, rel=1e-6, abs=1e-18)
    # the fingers conduct and their junctions and gates load the ports at 900 MHz
    assert abs(values["i(vb)"][0][0]) > 1e-6
    assert abs(values["i(va)"][1][1]) > 1e-6
