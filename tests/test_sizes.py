# ----------------------------------------------------------------------------
# test_sizes.py  Size refusals of the MOS check and the quad
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from suiro import devices
from suiro.primitives.quad import quad


@pytest.mark.parametrize("w, l, ng", [
    (8.4, 0.13, 2),     # the quad's old unit
    (10.0, 0.13, 2),    # the quad's unit
    (0.3, 0.13, 1),     # 0.3 um, free of the 10 nm rule
    (0.28, 0.13, 1),    # under 0.3 um, a multiple of 10 nm
    (0.15, 0.13, 1),    # Act.a
])
def test_drawable_mos_sizes_pass(w, l, ng):
    devices.check_mos_size(w, l, ng)


@pytest.mark.parametrize("w, l, ng, says", [
    (0.285, 0.13, 1, "no multiple of 10 nm"),   # 5 nm past a 10 nm step, under 0.3 um
    (0.145, 0.13, 1, "Act.a"),                  # 5 nm under the narrowest finger
    (1.0, 0.125, 1, "Gat.a"),                   # 5 nm under the shortest gate
    (1.0, 0.13, 0, "whole number"),
    (1.0, 0.13, 1.5, "whole number"),
    (1.0021, 0.13, 1, "grid"),
])
def test_broken_mos_sizes_fail(w, l, ng, says):
    with pytest.raises(devices.SizeError, match=says):
        devices.check_mos_size(w, l, ng)


def test_quad_refuses_a_finger_too_short_for_its_buses():
    # 4.05 um is one grid step short of the 4.055 um that five buses and the strip end need.
    with pytest.raises(devices.SizeError, match="buses over the active"):
        quad(db.Layout(), finger_w=4.05)


def test_quad_refuses_an_off_grid_finger():
    with pytest.raises(devices.SizeError, match="grid"):
        quad(db.Layout(), finger_w=5.002)
