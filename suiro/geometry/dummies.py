# ----------------------------------------------------------------------------
# dummies.py  Rows with end dummies and MIM grid edges
# ----------------------------------------------------------------------------
from __future__ import annotations

from fractions import Fraction

from suiro.geometry.layout import Device, Geometry, Mim, Segment
from suiro.geometry.roles import Roles

# ---- Constants --------------------------------------------------------------
# A wider space between neighbouring gates at one height starts a new row, whose ends
# then need dummies of their own. The widest spaces are the quad's 0.92 um and the resistor
# arrays' 1.0 um (make check-geometry).
ROW_BREAK = 2.0    # um


# ---- Rows and dummies -------------------------------------------------------
def _span(d: Device | Segment, axis: str) -> tuple[int, int]:
    return (d.box.left, d.box.right) if axis == "x" else (d.box.bottom, d.box.top)


def _across(d: Device | Segment, axis: str) -> tuple[int, int]:
    return (d.box.bottom, d.box.top) if axis == "x" else (d.box.left, d.box.right)


def rows(geo: Geometry, units=None) -> list[tuple[str, list]]:
    """Rows as (axis, fingers along the axis).

    Fingers of one axis whose extents across it overlap lie at one height; at one
    height, a space wider than ROW_BREAK between neighbours starts a new row.
    Rows along x come first, bottom up, then rows along y, left to right.
    units: the MOS gates of geo unless given (the rppd segments).
    """
    units = geo.devices if units is None else units
    limit = round(ROW_BREAK / geo.dbu)
    out = []
    for axis in ("x", "y"):
        fingers = sorted((d for d in units if d.axis == axis),
                         key=lambda d: (_across(d, axis), _span(d, axis)))
        heights: list[list[Device]] = []
        reach = None
        for d in fingers:
            lo, hi = _across(d, axis)
            if heights and lo < reach:
                heights[-1].append(d)
                reach = max(reach, hi)
            else:
                heights.append([d])
                reach = hi
        for level in heights:
            level.sort(key=lambda d: (_span(d, axis), _across(d, axis)))
            row = [level[0]]
            end = _span(level[0], axis)[1]
            for d in level[1:]:
                lo, hi = _span(d, axis)
                if lo - end > limit:
                    out.append((axis, row))
                    row = []
                row.append(d)
                end = max(end, hi)
            out.append((axis, row))
    return out


def widest_space(row_list: list[tuple[str, list[Device]]]) -> int | None:
    """Widest space between neighbouring gates within any row, in database units."""
    widest = None
    for axis, row in row_list:
        end = None
        for d in row:
            lo, hi = _span(d, axis)
            if end is not None:
                widest = lo - end if widest is None else max(widest, lo - end)
            end = hi if end is None else max(end, hi)
    return widest


def check_dummies(geo: Geometry, roles: Roles, units=None) -> tuple[list[str], int]:
    """Failures for every row end that is no dummy, and the number of rows checked."""
    failures = []
    checked = 0
    for i, (axis, row) in enumerate(rows(geo, units)):
        if not any(roles.group[d.index] for d in row):
            continue
        checked += 1
        lo = min(_across(d, axis)[0] for d in row)
        hi = max(_across(d, axis)[1] for d in row)
        across, along = ("y", "x") if axis == "x" else ("x", "y")
        for side, d in (("first", row[0]), ("last", row[-1])):
            if roles.dummy[d.index]:
                continue
            a, b = _span(d, axis)
            failures.append(
                f"row {i} ({across}={geo.um(lo):.3f}..{geo.um(hi):.3f} um): {side} device"
                f" at {along}={geo.um(Fraction(a + b, 2)):.3f} um {roles.why[d.index]}, not a dummy")
    return failures, checked


# ---- MIM grid edges ---------------------------------------------------------
def _bands(spans: list[tuple[int, int]]) -> list[int]:
    """Index of the band of each span, where spans that overlap share a band."""
    order = sorted(range(len(spans)), key=lambda i: spans[i])
    band = [0] * len(spans)
    current, reach = -1, None
    for i in order:
        lo, hi = spans[i]
        if reach is None or lo >= reach:
            current += 1
            reach = hi
        else:
            reach = max(reach, hi)
        band[i] = current
    return band


def grid_places(mims: list[Mim]) -> list[tuple[int, int]]:
    """Row and column of every MIM unit: units whose y extents overlap share a row,
    units whose x extents overlap share a column."""
    rows_of = _bands([(u.box.bottom, u.box.top) for u in mims])
    cols_of = _bands([(u.box.left, u.box.right) for u in mims])
    return list(zip(rows_of, cols_of))


def check_edges(geo: Geometry, roles: Roles) -> tuple[list[str], int]:
    """Failures for every edge unit that is no dummy, and the number of edge units.

    An edge unit lacks one of its eight neighbours in the grid of rows and columns,
    so a missing corner dummy exposes the core's corner unit too.
    """
    places = grid_places(geo.mims)
    taken = set(places)
    failures = []
    edges = 0
    for u, (r, c) in zip(geo.mims, places):
        if all((r + dr, c + dc) in taken for dr in (-1, 0, 1) for dc in (-1, 0, 1)):
            continue
        edges += 1
        if roles.dummy[u.index]:
            continue
        x = geo.um(Fraction(u.box.left + u.box.right, 2))
        y = geo.um(Fraction(u.box.bottom + u.box.top, 2))
        failures.append(f"edge unit at row {r}, column {c} (x={x:.3f}, y={y:.3f} um) {roles.why[u.index]},"
                        " not a dummy")
    return failures, edges
