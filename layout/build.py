# ----------------------------------------------------------------------------
# build.py  Writes the GDS of every cell
# ----------------------------------------------------------------------------
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#            klayout -zz -rd root=. [-rd cells=quad,...] [-rd out=FOLDER] -r layout/build.py
import os
import sys

root = os.path.abspath(globals().get("root", "."))
sys.path.insert(0, root)

import klayout.db as db  # noqa: E402

from suiro import devices, draw, tech  # noqa: E402
from suiro.primitives.caparray import caparray  # noqa: E402
from suiro.primitives.diffpair import diffpair  # noqa: E402
from suiro.primitives.guardring import guardring  # noqa: E402
from suiro.primitives.logic import clkinv, inverter, nand2, nor2  # noqa: E402
from suiro.primitives.mirror import mirror  # noqa: E402
from suiro.primitives.quad import quad  # noqa: E402
from suiro.primitives.resarray import resarray  # noqa: E402


# ---- Guard-ring references --------------------------------------------------
def ringed_mos(ly, name, kind):
    """One w = 1 um, l = 0.13 um transistor, ports D G S on Metal1, inside a guard ring.

    kind "nmos": ptap ring tied to VSS; "pmos": ntap ring in an NWell tied to VDD.
    """
    top = ly.create_cell(name)
    mos = devices.Mos(ly, kind, 1.0, 0.13, 1)
    top.insert(db.CellInstArray(mos.cell.cell_index(), db.Trans()))
    ay2 = mos.active[3]
    gx1, _, gx2, _ = mos.gates[0]
    gcx = round((gx1 + gx2) / 2, 4)

    # Poly pad above the active, one contact (Gat.d, Cnt.d, Cnt.e); Metal1 pad at M1.d
    draw.rect(top, tech.GATPOLY, gcx - 0.15, ay2 + 0.10, gcx + 0.15, ay2 + 0.48)
    draw.rect(top, tech.CONT, gcx - 0.08, ay2 + 0.25, gcx + 0.08, ay2 + 0.41)
    draw.rect(top, tech.METAL1, gcx - 0.105, ay2 + 0.20, gcx + 0.105, ay2 + 0.65)
    draw.label(top, "Metal1", "G", gcx - 0.105, ay2 + 0.20, gcx + 0.105, ay2 + 0.65)

    # Source left, drain right, labelled on the kit's strips
    for port, (x1, y1, x2, y2) in zip(("S", "D"), mos.strips):
        draw.label(top, "Metal1", port, x1, y1, x2, y2)

    if kind == "nmos":
        return guardring(top, kind="p", tie="VSS")
    return guardring(top, kind="n", tie="VDD")


# ---- Cells ------------------------------------------------------------------
# Reference instances of signoff/primitives.toml
# The quad uses 5.0 um fingers (40 um a switch) for the reason given in doc/quad.md,
# the diffpair, the mirror, the resarray and the gates the sizes of their documents in doc/.
CELLS = {
    "quad": lambda ly: quad(ly, "quad", finger_w=5.0),
    "guardring": lambda ly: ringed_mos(ly, "guardring", "nmos"),
    "guardring_n": lambda ly: ringed_mos(ly, "guardring_n", "pmos"),
    "diffpair": lambda ly: diffpair(ly, "diffpair", "nmos", w=8.0, l=0.13, units=4, rows=2),
    "diffpair_p": lambda ly: diffpair(ly, "diffpair_p", "pmos", w=4.0, l=0.13, units=2, rows=1),
    "mirror": lambda ly: mirror(ly, "mirror", "nmos", w=4.0, l=2.0, ratio=4, units_in=2, rows=2),
    "mirror_p": lambda ly: mirror(ly, "mirror_p", "pmos", w=8.0, l=2.0, ratio=4, units_in=1, rows=1),
    "caparray": lambda ly: caparray(ly, "caparray", w=20.0, l=20.0, caps=["A", "B"], counts=[1, 8]),
    "caparray_30p": lambda ly: caparray(ly, "caparray_30p", w=20.0, l=20.0, caps=["BB"], counts=[50]),
    "caparray_16": lambda ly: caparray(ly, "caparray_16", w=10.0, l=10.0, caps=["A", "B"], counts=[1, 6]),
    "resarray": lambda ly: resarray(ly, "resarray", w=2.0, l=4.3, heads=["A", "B"], counts=[1, 4]),
    "resarray_s": lambda ly: resarray(ly, "resarray_s", w=1.0, l=8.0, heads=["A", "B"], counts=[1, 4],
                                      connect="series"),
    "inv": lambda ly: inverter(ly, "inv", wn=1.0, n_fingers=1, wp=2.0, p_fingers=1),
    "nand2": lambda ly: nand2(ly, "nand2", wn=1.0, n_fingers=2, wp=1.0, p_fingers=2),
    "nor2": lambda ly: nor2(ly, "nor2", wn=0.5, n_fingers=2, wp=2.0, p_fingers=2),
    "clkinv": lambda ly: clkinv(ly, "clkinv", wn=1.0, n_fingers=2, wp=2.0, p_fingers=2),
    "inv_drive": lambda ly: inverter(ly, "inv_drive", wn=4.0, n_fingers=2, wp=8.0, p_fingers=2),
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
    outdir = os.path.abspath(globals().get("out", os.path.join(root, "build", "gds")))
    os.makedirs(outdir, exist_ok=True)
    wanted = globals().get("cells")
    names = wanted.split(",") if wanted else list(CELLS)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"unknown cell {name}; cells: {', '.join(CELLS)}")
        build(name, outdir)


main()
