# ----------------------------------------------------------------------------
# build.py  Writes the GDS of every cell
# ----------------------------------------------------------------------------
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#            klayout -zz -rd root=. [-rd cells=quad,...] -r layout/build.py
import os
import sys

root = os.path.abspath(globals().get("root", "."))
sys.path.insert(0, root)

import klayout.db as db  # noqa: E402

from suiro.primitives.quad import quad  # noqa: E402

# Reference instances of signoff/primitives.toml
# The quad uses 5.0 um fingers (40 um a switch) for the reason given in doc/quad.md.
CELLS = {
    "quad": lambda ly: quad(ly, "quad", finger_w=5.0),
}


def build(name, outdir):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    cell = CELLS[name](ly)
    path = os.path.join(outdir, f"{name}.gds")
    opts = db.SaveLayoutOptions()
    # Context information is left out, so the kit's PCells are written as plain cells.
    opts.write_context_info = False
    opts.select_cell(cell.cell_index())
    ly.write(path, opts)
    print(f"wrote {path}")


def main():
    outdir = os.path.join(root, "build", "gds")
    os.makedirs(outdir, exist_ok=True)
    wanted = globals().get("cells")
    names = wanted.split(",") if wanted else list(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"unknown cell {name}; cells: {', '.join(CELLS)}")
        build(name, outdir)


main()
