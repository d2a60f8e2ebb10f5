# ----------------------------------------------------------------------------
# test_sizes.py  Size refusals of the MOS check, quad and diffpair
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from suiro import devices
from suiro.primitives import diffpair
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


# ---- Differential pair ------------------------------------------------------
@pytest.mark.parametrize("kind, w, l, units, rows, says", [
    ("nmos", 6.0, 0.13, 3, 1, "one-row ABBA needs an even number of units"),
    ("nmos", 6.0, 0.13, 3, 2, "two cross-coupled rows need"),
    ("pmos", 4.0, 0.13, 1, 2, "even number of units"),
    ("nmos", 8.0, 0.13, 0, 2, "even number of units"),
    ("nmos", 8.0, 0.13, 4, 3, r"1 row \(ABBA\) or 2 rows"),
    ("nmos", 6.72, 0.13, 4, 2, "below 0.845 um"),      # 0.840 um fingers, one grid step short
    ("nmos", 8.002, 0.13, 4, 2, "grid"),
    ("nmos", 8.0, 0.125, 4, 2, "Gat.a"),
])
def test_diffpair_refuses(kind, w, l, units, rows, says):
    with pytest.raises(devices.SizeError, match=says):
        diffpair.check_size(kind, w, l, units, rows)


def test_diffpair_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="not one of nmos, pmos"):
        diffpair.check_size("cmos", 8.0, 0.13, 4, 2)


@pytest.mark.parametrize("w, units, rows, finger", [
    (6.76, 4, 2, 0.845),    # the narrowest finger
    (8.0, 4, 2, 1.0),       # the reference cell
    (4.0, 2, 1, 1.0),
])
def test_diffpair_sizes_pass(w, units, rows, finger):
    assert diffpair.check_size("nmos", w, 0.13, units, rows) == pytest.approx(finger)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 1), (6, 1), (2, 2), (4, 2), (6, 2)])
def test_diffpair_pattern_is_common_centroid(units, rows):
    grid = diffpair.pattern(units, rows)
    cells = [(x, y, s) for y, line in enumerate(grid) for x, s in enumerate(line)]
    for side in "AB":
        mine = [(x, y) for x, y, s in cells if s == side]
        assert len(mine) == units
        assert (sum(x for x, _ in mine) * 2, sum(y for _, y in mine) * 2) == \
            ((len(grid[0]) - 1) * units, (len(grid) - 1) * units)

    # Two rows: the mirror about the vertical centre line turns A into B
    if rows == 2:
        for line in grid:
            assert line[::-1] == line.translate(str.maketrans("AB", "BA"))
