# ---------------------------------------------------------------------------
# test_rules.py           latch-up and wide-line spacing measurements
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cherect import rules

ROOT = Path(__file__).resolve().parent.parent
LAYERS = rules.needed_layers()


def write_layout(path, shapes, cell="TOP"):
    """GDS of one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, *corners in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def measured(path, cell=None):
    return {row.rule: row for row in rules.measure(path, cell)[1]}


def worst_point(row):
    return tuple(float(number) for number in re.findall(r"-?\d+\.\d+", row.note))


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def lines(layer, wide, space, run, width=0.2, length=None):
    """A wide line and a narrower one beside it on its right, overlapping by the run."""
    length = length or run + 2.0
    return [(layer, 0.0, 0.0, wide, length), (layer, wide + space, 1.0, wide + space + width, 1.0 + run)]


def shifted(shapes, offset):
    return [(layer, x1 + offset, y1, x2 + offset, y2) for layer, x1, y1, x2, y2 in shapes]


# ---------------------------------------------------------------------------
# Kit tables
# ---------------------------------------------------------------------------

def test_layer_numbers_come_from_the_kit_table():
    assert LAYERS["Activ"] == (1, 0)
    assert LAYERS["pSD"] == (14, 0)
    assert LAYERS["NWell"] == (31, 0)
    assert LAYERS["Metal1"] == (8, 0)
    assert LAYERS["Metal5"] == (67, 0)
    assert LAYERS["TopMetal2"] == (134, 0)


def test_limits_agree_with_the_kit_rule_table():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    text = (root / "ihp-sg13g2/libs.tech/klayout/tech/drc/docs/main_rules.md").read_text()
    table = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) >= 4 and cells[1]:
            table[cells[1]] = (cells[2], cells[3])
    assert float(table["LU.b"][1]) == rules.LATCHUP_LIMIT
    for rule in rules.SPACING_RULES:
        description, value = table[rule.name]
        assert float(value) == rule.limit, rule.name
        numbers = [float(number) for number in re.findall(r"(\d+\.\d+)\s*µm", description)]
        assert numbers[:2] == [rule.width, rule.run], rule.name


def test_a_kit_that_is_not_there_fails(tmp_path, monkeypatch, capsys):
    path = write_layout(tmp_path / "clean.gds", tie(0, 0, 1, 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert rules.main([str(path)]) == 2
    assert "layer table" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Passing layout
# ---------------------------------------------------------------------------

def clean_shapes():
    # Every space sits exactly at its limit.
    shapes = tie(-1, 0, 0, 1) + [("Activ", 2, 0, 12, 1)]
    shapes += [("NWell", 30, -5, 80, 5), ("Activ", 35, 0, 75, 1)]
    shapes += lines("Metal1", 0.5, 0.22, 2.0)
    for number in range(2, 6):
        shapes += lines(f"Metal{number}", 0.5, 0.24, 2.0)
        shapes += shifted(lines(f"Metal{number}", 12.0, 0.6, 20.0), 100)
    shapes += shifted(lines("TopMetal2", 6.0, 5.0, 60.0, 2.0), 200)
    return shapes


def test_a_clean_layout_passes_every_rule(tmp_path, capsys):
    path = write_layout(tmp_path / "clean.gds", clean_shapes())
    rows = measured(path)
    assert rows["LU.b"].value == pytest.approx(12.0, abs=0.01)
    assert rows["M1.e"].value == pytest.approx(0.22, abs=0.001)
    for number in range(2, 6):
        assert rows[f"M{number}.e"].value == pytest.approx(0.24, abs=0.001)
        assert rows[f"M{number}.f"].value == pytest.approx(0.6, abs=0.001)
    assert rows["TM2.bR"].value == pytest.approx(5.0, abs=0.001)
    assert rows["M1.f"].figure == "no wide line"
    assert all(row.verdict == "pass" for row in rows.values())

    assert rules.main([str(path)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert len(output) == 4 + len(rules.SPACING_RULES)
    assert output[-1] == "rules verdict: PASS"


def test_narrow_lines_are_no_wide_line_and_pass(tmp_path):
    shapes = tie(0, 0, 1, 1) + lines("Metal1", 0.3, 0.18, 5.0) + lines("Metal2", 0.39, 0.21, 5.0)
    rows = measured(write_layout(tmp_path / "narrow.gds", shapes))
    assert rows["M1.e"].figure == "no wide line"
    assert rows["M2.e"].figure == "no wide line"
    assert rows["M1.e"].verdict == rows["M2.e"].verdict == "pass"
    assert rows["LU.b"].figure == "no N+ outside NWell"


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def test_an_area_25_um_from_its_tie_fails(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [("Activ", 5, 0, 25, 1)]
    row = measured(write_layout(tmp_path / "far.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(25.0, abs=0.01)
    assert row.verdict == "FAIL"
    assert worst_point(row) == pytest.approx((25.0, 0.5), abs=0.01)


def test_the_worst_point_can_lie_between_two_ties(tmp_path):
    # A vertex of the area is at most 24 um from a tie, the middle 25 um.
    shapes = tie(-1, 0, 0, 1) + tie(50, 0, 51, 1) + [("Activ", 1, 0, 49, 1)]
    row = measured(write_layout(tmp_path / "between.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(25.0, abs=0.01)
    assert worst_point(row)[0] == pytest.approx(25.0, abs=0.01)


def test_a_diagonal_distance_is_measured_to_the_corner(tmp_path):
    shapes = tie(0, 0, 1, 1) + [("Activ", 10, 10, 20, 20)]
    row = measured(write_layout(tmp_path / "corner.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(19.0 * 2 ** 0.5, abs=0.01)
    assert worst_point(row) == pytest.approx((20.0, 20.0), abs=0.01)


def test_the_worst_point_inside_a_ring_tie(tmp_path):
    ring = [("Activ", -40, -40, 40, -30), ("Activ", -40, 30, 40, 40),
            ("Activ", -40, -30, -30, 30), ("Activ", 30, -30, 40, 30)]
    ring += [("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2) for _, x1, y1, x2, y2 in ring]
    shapes = ring + [("Activ", -25, -25, 25, 25)]
    row = measured(write_layout(tmp_path / "ring.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(30.0, abs=0.01)
    assert worst_point(row) == pytest.approx((0.0, 0.0), abs=0.01)
    assert row.verdict == "FAIL"


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [("Activ", 2, 0, 15, 1), ("NWell", 20, -5, 200, 5), ("Activ", 25, 0, 190, 1)]
    row = measured(write_layout(tmp_path / "well.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(15.0, abs=0.01)


def test_pplus_inside_nwell_is_no_tie(tmp_path):
    # Taken as a tie, the P+ in the well would bring the worst down to 15 um.
    shapes = tie(-1, 0, 0, 1) + [("Activ", 2, 0, 15, 1), ("NWell", 20, -5, 30, 5)]
    shapes += [("Activ", 24, 0, 26, 1), ("pSD", 23, -1, 27, 2), ("Activ", 32, 0, 40, 1)]
    row = measured(write_layout(tmp_path / "well.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(40.0, abs=0.01)


def test_no_tie_fails(tmp_path):
    row = measured(write_layout(tmp_path / "untied.gds", [("Activ", 0, 0, 5, 1)]))["LU.b"]
    assert row.figure == "no substrate tie"
    assert row.verdict == "FAIL"


@pytest.mark.parametrize("far_side", ["left", "right"])
def test_the_farther_of_two_areas_is_the_worst(tmp_path, far_side):
    # Areas 21 um and 26 um from one tie, the farther on either side
    left, right = (-27, 22) if far_side == "left" else (-22, 27)
    shapes = tie(-1, 0, 1, 1) + [("Activ", left, 0, -2, 1), ("Activ", 2, 0, right, 1)]
    row = measured(write_layout(tmp_path / "two.gds", shapes))["LU.b"]
    assert row.value == pytest.approx(26.0, abs=0.01)
    assert worst_point(row)[0] == pytest.approx(left if far_side == "left" else right, abs=0.01)


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def test_metal1_at_020_beside_a_wide_line_fails(tmp_path):
    row = measured(write_layout(tmp_path / "m1.gds", tie(-9, 0, -8, 1) + lines("Metal1", 0.5, 0.20, 2.0)))["M1.e"]
    assert row.value == pytest.approx(0.20, abs=0.001)
    assert row.verdict == "FAIL"


def test_a_line_of_exactly_the_width_is_not_wide(tmp_path):
    rows = measured(write_layout(tmp_path / "edge.gds", lines("Metal1", 0.3, 0.20, 2.0)
                                 + lines("Metal2", 0.391, 0.20, 2.0)))
    assert rows["M1.e"].figure == "no wide line"
    assert rows["M2.e"].value == pytest.approx(0.20, abs=0.001)


def test_a_run_of_1_um_is_not_counted(tmp_path):
    rows = measured(write_layout(tmp_path / "short.gds", lines("Metal2", 0.5, 0.20, 1.0)
                                 + lines("Metal3", 0.5, 0.20, 1.01)))
    assert rows["M2.e"].figure.startswith("none under")
    assert rows["M2.e"].verdict == "pass"
    assert rows["M3.e"].value == pytest.approx(0.20, abs=0.001)


@pytest.mark.parametrize("number", range(2, 6))
def test_metal_n_at_020_beside_a_wide_line_fails(tmp_path, number):
    rows = measured(write_layout(tmp_path / "mn.gds", lines(f"Metal{number}", 0.5, 0.20, 2.0)))
    assert rows[f"M{number}.e"].value == pytest.approx(0.20, abs=0.001)
    assert rows[f"M{number}.e"].verdict == "FAIL"
    assert rows[f"M{number}.f"].figure == "no wide line"


@pytest.mark.parametrize("number", range(1, 6))
def test_050_beside_a_10_um_line_fails(tmp_path, number):
    rows = measured(write_layout(tmp_path / "mf.gds", lines(f"Metal{number}", 12.0, 0.50, 20.0)))
    assert rows[f"M{number}.f"].value == pytest.approx(0.50, abs=0.001)
    assert rows[f"M{number}.f"].verdict == "FAIL"
    assert rows[f"M{number}.e"].verdict == "pass"


def test_a_short_run_beside_a_10_um_line_passes(tmp_path):
    rows = measured(write_layout(tmp_path / "mf.gds", lines("Metal3", 12.0, 0.50, 9.0)))
    assert rows["M3.f"].figure.startswith("none under")
    assert rows["M3.e"].value == pytest.approx(0.50, abs=0.001)


def test_topmetal2_at_4_um_beside_a_wide_line_fails(tmp_path):
    rows = measured(write_layout(tmp_path / "tm2.gds", lines("TopMetal2", 6.0, 4.0, 60.0, 2.0)))
    assert rows["TM2.bR"].value == pytest.approx(4.0, abs=0.001)
    assert rows["TM2.bR"].verdict == "FAIL"


def test_two_wide_lines_are_measured(tmp_path):
    rows = measured(write_layout(tmp_path / "pair.gds", lines("Metal4", 0.5, 0.21, 3.0, width=0.5)))
    assert rows["M4.e"].value == pytest.approx(0.21, abs=0.001)


@pytest.mark.parametrize("order", ["near_left", "near_right"])
def test_the_nearer_of_two_neighbours_is_the_worst(tmp_path, order):
    left, right = (0.20, 0.23) if order == "near_left" else (0.23, 0.20)
    shapes = [("Metal2", 0, 0, 0.5, 4), ("Metal2", 0.5 + right, 1, 0.7 + right, 3),
              ("Metal2", -0.2 - left, 1, -left, 3)]
    row = measured(write_layout(tmp_path / "sides.gds", shapes))["M2.e"]
    assert row.value == pytest.approx(0.20, abs=0.001)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_a_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    captured = capsys.readouterr()
    assert "no layout file" in captured.err
    assert captured.out.strip() == "rules verdict: FAIL (input not measured)"


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_a_garbled_file_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert rules.main([str(path)]) == 2
    assert "GDSII" in capsys.readouterr().err


def test_a_truncated_stream_fails(tmp_path, capsys):
    whole = write_layout(tmp_path / "whole.gds", clean_shapes()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2] + b"\x7f" * 40)
    assert rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_a_missing_cell_fails(tmp_path, capsys):
    path = write_layout(tmp_path / "clean.gds", tie(0, 0, 1, 1))
    assert rules.main([str(path), "--cell", "mult"]) == 2
    assert "no cell mult" in capsys.readouterr().err


def test_a_named_cell_is_measured(tmp_path):
    path = write_layout(tmp_path / "named.gds", tie(-1, 0, 0, 1) + [("Activ", 5, 0, 25, 1)], cell="mult")
    assert measured(path, "mult")["LU.b"].value == pytest.approx(25.0, abs=0.01)


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 2
    assert "2 top cells (first, second)" in capsys.readouterr().err


def test_placed_cells_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("device")
    child.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 20, 1))
    for layer, *corners in tie(-1, 0, 0, 1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(5.0, 0.0)))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    assert measured(path)["LU.b"].value == pytest.approx(25.0, abs=0.01)


def test_the_command_exits_non_zero_on_a_violation(tmp_path):
    path = write_layout(tmp_path / "m2.gds", tie(-9, 0, -8, 1) + lines("Metal2", 0.5, 0.20, 2.0))
    done = subprocess.run([sys.executable, "-m", "cherect.rules", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    line = next(line for line in done.stdout.splitlines() if line.startswith("M2.e"))
    assert "0.200 um" in line and line.endswith("FAIL")
    assert done.stdout.splitlines()[-1] == "rules verdict: FAIL (M2.e)"
