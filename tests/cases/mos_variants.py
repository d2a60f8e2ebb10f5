# ----------------------------------------------------------------------------
# mos_variants.py  Quad, pair and mirror at sizes given by the tests
# ----------------------------------------------------------------------------
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#            klayout -zz -rd root=REPO -rd out=FOLDER -rd cells=JSON -r tests/cases/mos_variants.py
# JSON maps each cell name to its generator and keyword arguments.
import json
import os
import sys

sys.path.insert(0, os.path.abspath(root))

import klayout.db as db  # noqa: E402

from suiro.primitives.diffpair import diffpair  # noqa: E402
from suiro.primitives.mirror import mirror  # noqa: E402
from suiro.primitives.quad import quad  # noqa: E402

GENERATORS = {"quad": quad, "diffpair": diffpair, "mirror": mirror}
for name, (generator, kw) in json.loads(cells).items():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    cell = GENERATORS[generator](ly, name, **kw)
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.select_cell(cell.cell_index())
    ly.write(os.path.join(out, name + ".gds"), opts)
