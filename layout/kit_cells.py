import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# KIT PCELLS
# The deck refuses Magic's npn13G2 and the kit's GDS holds only Nx=1, and Magic's rhigh lacks
# nSD, so these two come from the kit's KLayout PCells, flattened under fixed names.
CELLS = [
    ("npn13G2_nx2", "npn13G2", {"Nx": 2}),
    ("rhigh_x1", "rhigh", {"w": "0.5u", "l": "50.735u"}),
]

layout = pya.Layout()
layout.dbu = 0.001
for name, device, params in CELLS:
    top = layout.create_cell(name)
    pcell = layout.create_cell(device, "SG13_dev", params)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    layout.flatten(top.cell_index(), -1, True)
layout.write(sys.argv[1])
