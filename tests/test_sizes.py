# ----------------------------------------------------------------------------
# test_sizes.py  Size refusals of the MOS check, quad, diffpair and mirror
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from suiro import devices
from suiro.primitives import diffpair, mirror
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


# ---- Current mirror ---------------------------------------------------------
@pytest.mark.parametrize("kind, w, l, ratio, units_in, rows, says", [
    ("nmos", 4.0, 2.0, 3, 1, 1, "both odd"),                 # 1 + 3 units: no palindrome
    ("nmos", 4.0, 2.0, 1, 3, 1, "both odd"),
    ("nmos", 4.0, 2.0, 4, 1, 2, "two rows need an even"),    # one input unit cannot be halved
    ("nmos", 4.0, 2.0, 3, 2, 2, None),                       # 2 and 6 units: allowed
    ("nmos", 4.0, 2.0, 0, 2, 2, "whole number of at least 1"),
    ("nmos", 4.0, 2.0, 2.5, 2, 2, "whole number of at least 1"),
    ("nmos", 4.0, 2.0, 4, 0, 1, "whole number of at least 1"),
    ("nmos", 4.0, 2.0, 4, 2, 3, "1 row or 2 rows"),
    ("nmos", 1.68, 2.0, 4, 2, 2, "below 0.845 um"),          # 0.840 um fingers, one grid step short
    ("nmos", 4.002, 2.0, 4, 2, 2, "grid"),
    ("pmos", 4.0, 0.125, 4, 2, 2, "Gat.a"),
])
def test_mirror_refuses(kind, w, l, ratio, units_in, rows, says):
    if says is None:
        mirror.check_size(kind, w, l, ratio, units_in, rows)
        return
    with pytest.raises(devices.SizeError, match=says):
        mirror.check_size(kind, w, l, ratio, units_in, rows)


def test_mirror_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="not one of nmos, pmos"):
        mirror.check_size("nokit", 4.0, 2.0, 4, 2, 2)


@pytest.mark.parametrize("w, finger", [(1.69, 0.845), (4.0, 2.0)])
def test_mirror_sizes_pass(w, finger):
    assert mirror.check_size("nmos", w, 2.0, 4, 2, 2) == pytest.approx(finger)


@pytest.mark.parametrize("units_in, ratio, rows, want", [
    (1, 4, 1, ["BBABB"]),
    (2, 4, 2, ["BBABB", "BBABB"]),
    (2, 4, 1, ["BBABBBBABB"]),
    (2, 3, 1, ["BBABBABB"]),
    (2, 1, 2, ["BA", "AB"]),
    (4, 2, 2, ["BABBAB", "BABBAB"]),
])
def test_mirror_pattern(units_in, ratio, rows, want):
    assert mirror.pattern(units_in, ratio, rows) == want


def _drawable(units_in, ratio, rows):
    try:
        mirror.check_size("nmos", 4.0, 2.0, ratio, units_in, rows)
    except devices.SizeError:
        return False
    return True


@pytest.mark.parametrize("rows", [1, 2])
def test_mirror_pattern_is_common_centroid(rows):
    checked = 0
    for units_in in range(1, 7):
        for ratio in range(1, 9):
            if not _drawable(units_in, ratio, rows):
                continue
            grid = mirror.pattern(units_in, ratio, rows)
            cells = [(x, y, s) for y, line in enumerate(grid) for x, s in enumerate(line)]
            n = len(grid[0])
            assert all(len(line) == n for line in grid)
            for side, count in (("A", units_in), ("B", units_in * ratio)):
                mine = [(x, y) for x, y, s in cells if s == side]
                assert len(mine) == count, (units_in, ratio, grid)
                assert (sum(x for x, _ in mine) * 2, sum(y for _, y in mine) * 2) == \
                    ((n - 1) * count, (len(grid) - 1) * count), (units_in, ratio, grid)
            checked += 1
    assert checked > 10
