# ----------------------------------------------------------------------------
# logic_variants.py  Gate sizes apart from the references, for the tests
# ----------------------------------------------------------------------------
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#            klayout -zz -rd root=REPO -rd out=FOLDER -r tests/cases/logic_variants.py
import os
import sys

sys.path.insert(0, os.path.abspath(globals().get("root", ".")))

import klayout.db as db  # noqa: E402

from suiro.primitives import logic  # noqa: E402

# Narrowest fingers, unequal counts, one stack, three stacks, long gates and gates of an odd
# number of grid steps at the reference sizes
VARIANTS = {
    "inv_3_2":     lambda ly: logic.inverter(ly, "inv_3_2", wn=0.45, n_fingers=3, wp=1.0, p_fingers=2),
    "inv_1_3":     lambda ly: logic.inverter(ly, "inv_1_3", wn=2.0, n_fingers=1, wp=1.5, p_fingers=3),
    "inv_long":    lambda ly: logic.inverter(ly, "inv_long", wn=1.0, n_fingers=2, wp=2.0, p_fingers=2, l=0.5),
    "nand2_1":     lambda ly: logic.nand2(ly, "nand2_1", wn=0.45, n_fingers=1, wp=0.45, p_fingers=1),
    "nand2_3":     lambda ly: logic.nand2(ly, "nand2_3", wn=0.8, n_fingers=3, wp=0.6, p_fingers=3),
    "nor2_1":      lambda ly: logic.nor2(ly, "nor2_1", wn=0.45, n_fingers=1, wp=0.9, p_fingers=1),
    "nor2_3":      lambda ly: logic.nor2(ly, "nor2_3", wn=0.5, n_fingers=3, wp=0.8, p_fingers=3),
    "clkinv_1":    lambda ly: logic.clkinv(ly, "clkinv_1", wn=0.5, n_fingers=1, wp=1.0, p_fingers=1),
    "clkinv_3":    lambda ly: logic.clkinv(ly, "clkinv_3", wn=0.8, n_fingers=3, wp=0.8, p_fingers=3),
    "inv_l135":    lambda ly: logic.inverter(ly, "inv_l135", wn=1.0, n_fingers=1, wp=2.0, p_fingers=1, l=0.135),
    "inv_l505":    lambda ly: logic.inverter(ly, "inv_l505", wn=1.0, n_fingers=1, wp=2.0, p_fingers=1, l=0.505),
    "nand2_l135":  lambda ly: logic.nand2(ly, "nand2_l135", wn=1.0, n_fingers=2, wp=1.0, p_fingers=2, l=0.135),
    "nand2_l505":  lambda ly: logic.nand2(ly, "nand2_l505", wn=1.0, n_fingers=2, wp=1.0, p_fingers=2, l=0.505),
    "nor2_l135":   lambda ly: logic.nor2(ly, "nor2_l135", wn=0.5, n_fingers=2, wp=2.0, p_fingers=2, l=0.135),
    "nor2_l505":   lambda ly: logic.nor2(ly, "nor2_l505", wn=0.5, n_fingers=2, wp=2.0, p_fingers=2, l=0.505),
    "clkinv_l135": lambda ly: logic.clkinv(ly, "clkinv_l135", wn=1.0, n_fingers=2, wp=2.0, p_fingers=2, l=0.135),
    "clkinv_l505": lambda ly: logic.clkinv(ly, "clkinv_l505", wn=1.0, n_fingers=2, wp=2.0, p_fingers=2, l=0.505),
}

out = globals().get("out", ".")
os.makedirs(out, exist_ok=True)
for name, draw in VARIANTS.items():
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    cell = draw(ly)
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.select_cell(cell.cell_index())
    ly.write(os.path.join(out, f"{name}.gds"), opts)
    print(f"wrote {name}")
