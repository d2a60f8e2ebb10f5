# ----------------------------------------------------------------------------
# cap_layouts.py  The caparray_16 reference cell, for the tests
# ----------------------------------------------------------------------------
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#            klayout -zz -rd root=REPO -rd out=FOLDER -r tests/cases/cap_layouts.py
import os
import sys

sys.path.insert(0, os.path.abspath(globals().get("root", ".")))

import klayout.db as db  # noqa: E402

from suiro.primitives.caparray import caparray  # noqa: E402

# Same call as layout/build.py
CELLS = {
    "caparray_16": lambda ly: caparray(ly, "caparray_16", w=10.0, l=10.0, caps=["A", "B"], counts=[1, 6]),
}

out = globals().get("out", ".")
os.makedirs(out, exist_ok=True)
for name, draw in CELLS.items():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    cell = draw(ly)
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.select_cell(cell.cell_index())
    ly.write(os.path.join(out, f"{name}.gds"), opts)
    print(f"wrote {name}")
