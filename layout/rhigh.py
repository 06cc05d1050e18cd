#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rhigh.py                kit PCell of the stage resistor R1
# ---------------------------------------------------------------------------

# Magic's own rhigh generator leaves out EXTBlock and nSD, so R1 is taken
# from the kit's KLayout PCell and read into Magic as a read-only cell.

import os
import sys

import pya

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Same size as XR1 in the stage schematic
CELL       = "stage_r1"
PARAMETERS = {"w": "0.5u", "l": "33.2u", "b": 19}
TEXT_LAYER = (63, 0)


def main(target):
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("rhigh", "SG13_dev", PARAMETERS)
    if variant is None:
        sys.exit("rhigh.py: the kit's rhigh PCell was not found")

    # Static copy without the annotation text, which Magic would read as a label
    cell = layout.create_cell(CELL)
    cell.copy_tree(variant)
    text = layout.find_layer(*TEXT_LAYER)
    if text is not None:
        cell.clear(text)

    options = pya.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(target, options)


if __name__ == "__main__":
    main(sys.argv[1])
