# ----------------------------------------------------------------------------
# draw.py  Rectangles, via arrays and labels in um
# ----------------------------------------------------------------------------
import math

import klayout.db as db

from suiro import tech


# ---- Shapes -----------------------------------------------------------------
def dbu(x):
    """um to database units; refuses a value off the 5 nm grid."""
    n = round(x / tech.DBU)
    if n % round(tech.GRID / tech.DBU):
        raise ValueError(f"{x} um is off the {tech.GRID} um grid")
    return n


def box(x1, y1, x2, y2):
    """Corners may come in any order."""
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def rect(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*layer)
    cell.shapes(li).insert(box(x1, y1, x2, y2))


def label(cell, metal, name, x1, y1, x2, y2):
    """Pin box and centred text. The caller draws the metal, and the box must lie on it."""
    drawing, pin, text = tech.METALS[metal]
    rect(cell, pin, x1, y1, x2, y2)
    li = cell.layout().layer(*text)
    cx = dbu(round((x1 + x2) / 2 / tech.GRID) * tech.GRID)
    cy = dbu(round((y1 + y2) / 2 / tech.GRID) * tech.GRID)
    cell.shapes(li).insert(db.Text(name, db.Trans(cx, cy)))


# ---- Vias -------------------------------------------------------------------
# Via layer, size and space per metal pair
VIAS = {
    ("Metal1", "Metal2"): (tech.VIA1, tech.V1_SIZE, tech.V1_SPACE),
    ("Metal2", "Metal3"): (tech.VIA2, tech.VN_SIZE, tech.VN_SPACE),
    ("Metal3", "Metal4"): (tech.VIA3, tech.VN_SIZE, tech.VN_SPACE),
    ("Metal4", "Metal5"): (tech.VIA4, tech.VN_SIZE, tech.VN_SPACE),
}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4"]


def via_count(length, size, space):
    return max(0, int(math.floor((length + space) / (size + space) + 1e-9)))


def via_array(cell, lower, upper, x1, y1, x2, y2):
    """Centres a via array in the region where cuts may lie; returns the via count.

    The caller draws both metals around the region with their enclosures
    (V1.c, V1.c1, Vn.c, Vn.c1). A region that holds no via is refused.
    """
    layer, size, space = VIAS[(lower, upper)]
    w, h = abs(x2 - x1), abs(y2 - y1)
    nx = via_count(w, size, space)
    ny = via_count(h, size, space)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {lower}-{upper} via fits in {w:.3f} x {h:.3f} um")
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = grid_down(min(x1, x2) + (w - span_x) / 2)
    y0 = grid_down(min(y1, y2) + (h - span_y) / 2)
    for i in range(nx):
        for j in range(ny):
            xa = x0 + i * (size + space)
            ya = y0 + j * (size + space)
            rect(cell, layer, grid_down(xa), grid_down(ya), grid_down(xa + size), grid_down(ya + size))
    return nx * ny


def via_stack(cell, lower, upper, x1, y1, x2, y2):
    """Plates from lower to upper, vias 0.05 um inside the box (V1.c1, Vn.c1 on every side)."""
    i, j = ORDER.index(lower), ORDER.index(upper)
    if j <= i:
        raise ValueError(f"{upper} is not above {lower}")
    for k in range(i, j + 1):
        rect(cell, tech.METALS[ORDER[k]][0], x1, y1, x2, y2)
    e = tech.VN_ENC
    n = 0
    for k in range(i, j):
        n += via_array(cell, ORDER[k], ORDER[k + 1], min(x1, x2) + e, min(y1, y2) + e, max(x1, x2) - e, max(y1, y2) - e)
    return n


# ---- Mirrored rows ----------------------------------------------------------
class Rows:
    """Row-local y to cell y: row 0 at y0 + y, row 1 mirrored at -(y0 + y)."""

    def __init__(self, cell, y0):
        self.cell = cell
        self.y0 = y0

    def y(self, row, y):
        return self.y0 + y if row == 0 else -(self.y0 + y)

    def rect(self, layer, row, x1, y1, x2, y2):
        rect(self.cell, layer, x1, self.y(row, y1), x2, self.y(row, y2))

    def vias(self, lower, upper, row, x1, y1, x2, y2):
        a, b = self.y(row, y1), self.y(row, y2)
        return via_array(self.cell, lower, upper, x1, min(a, b), x2, max(a, b))


# ---- Grid -------------------------------------------------------------------
def grid_down(x):
    """Rounds down to the 5 nm grid rather than to the nearest point."""
    return round(math.floor(round(x / tech.GRID, 6)) * tech.GRID, 4)


def grid_up(x):
    return round(math.ceil(round(x / tech.GRID, 6)) * tech.GRID, 4)
