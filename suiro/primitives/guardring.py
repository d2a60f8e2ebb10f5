# ----------------------------------------------------------------------------
# guardring.py  Closed ptap or ntap guard ring with a Metal1 tie
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from suiro import devices, draw, tech

# ---- Defaults (um) ----------------------------------------------------------
WIDTH = 0.40     # Activ and Metal1 width of the ring
PITCH = 0.34     # contact pitch, Cnt.a + Cnt.b
SPACE = 0.40     # inner box to the ring's Activ, above RING_SPACE_MIN
KINDS = {"p": "ptap", "n": "ntap"}


@dataclass(frozen=True)
class Frame:
    """Ring outline in um: contacts on the centre line, nx and ny pitches a side."""

    outer: tuple[float, float, float, float]
    inner: tuple[float, float, float, float]
    x0: float       # centre line, lower left corner
    y0: float
    nx: int
    ny: int
    pitch: float

    def contacts(self) -> list[tuple[float, float]]:
        """Contact centres: the four corners, then every pitch along each side."""
        p = self.pitch
        xs = [draw.grid_down(self.x0 + i * p) for i in range(self.nx + 1)]
        ys = [draw.grid_down(self.y0 + j * p) for j in range(self.ny + 1)]
        out = [(x, ys[0]) for x in xs] + [(x, ys[-1]) for x in xs]
        out += [(xs[0], y) for y in ys[1:-1]] + [(xs[-1], y) for y in ys[1:-1]]
        return out


# ---- Size checks ------------------------------------------------------------
def _on_grid(x: float, step: float = tech.GRID) -> bool:
    return abs(x / step - round(x / step)) < 1e-6


def check_ring_size(width: float, pitch: float, space: float) -> None:
    """Refuses a ring the kit cannot draw, or one whose tie row cannot close."""
    pmin = tech.CNT_SIZE + tech.CNT_SPACE
    pmax = tech.CNT_SIZE + tech.RING_CNT_SPACE_MAX
    if width < tech.RING_WIDTH_MIN - 1e-9:
        raise devices.SizeError(f"ring width {width} um is below {tech.RING_WIDTH_MIN} um (Cnt.a + 2 x Cnt.c):"
                                " no contact fits, so the tie cannot close")
    if not _on_grid(width, 2 * tech.GRID):
        raise devices.SizeError(f"ring width {width} um is no multiple of {2 * tech.GRID:g} um:"
                                " the contacts on its centre line would be off the grid")
    if pitch < pmin - 1e-9:
        raise devices.SizeError(f"contact pitch {pitch} um is below {pmin:g} um (Cnt.a + Cnt.b)")
    if pitch > pmax + 1e-9:
        raise devices.SizeError(f"contact pitch {pitch} um is above {pmax:g} um, the largest the ring check"
                                " merges (tech.RING_CNT_SPACE_MAX)")
    if not _on_grid(pitch):
        raise devices.SizeError(f"contact pitch {pitch} um is off the {tech.GRID} um grid")
    if space < tech.RING_SPACE_MIN - 1e-9:
        raise devices.SizeError(f"ring space {space} um is below {tech.RING_SPACE_MIN} um (pSD.b + pSD.c1)")
    if not _on_grid(space):
        raise devices.SizeError(f"ring space {space} um is off the {tech.GRID} um grid")


def frame(box, width: float = WIDTH, pitch: float = PITCH, space: float = SPACE) -> Frame:
    """Smallest ring around box whose sides are whole contact pitches long.

    Every contact space is then pitch - Cnt.a, and the inner edge keeps at least
    space from box on all four sides.
    """
    check_ring_size(width, pitch, space)
    x1, y1, x2, y2 = box
    if not (x2 > x1 and y2 > y1):
        raise devices.SizeError(f"box ({x1}, {y1}, {x2}, {y2}) um has no area: no ring closes around it")
    x0, nx = _axis(x1, x2, width, pitch, space)
    y0, ny = _axis(y1, y2, width, pitch, space)
    h = width / 2
    outer = (draw.grid_down(x0 - h), draw.grid_down(y0 - h), draw.grid_down(x0 + nx * pitch + h), draw.grid_down(y0 + ny * pitch + h))
    inner = (draw.grid_down(outer[0] + width), draw.grid_down(outer[1] + width), draw.grid_down(outer[2] - width), draw.grid_down(outer[3] - width))
    return Frame(outer, inner, x0, y0, nx, ny, pitch)


def _axis(lo: float, hi: float, width: float, pitch: float, space: float) -> tuple[float, int]:
    """Centre-line start and pitch count along one axis."""
    n = max(1, math.ceil((hi - lo + 2 * space + width) / pitch - 1e-9))
    while True:
        c0 = draw.grid_down((lo + hi) / 2 - n * pitch / 2)
        if c0 + width / 2 <= lo - space + 1e-9 and c0 + n * pitch - width / 2 >= hi + space - 1e-9:
            return c0, n
        n += 1


# ---- Generator --------------------------------------------------------------
def guardring(cell: db.Cell, around=None, kind: str = "p", width: float = WIDTH, pitch: float = PITCH,
              space: float = SPACE, tie: str = "VSS", links=()) -> db.Cell:
    """Draws a closed tap ring into cell and returns cell.

    around: None for all that the cell holds, or a box (x1, y1, x2, y2) in um.
    kind "p": ptap ring (Activ in pSD) for nMOS; "n": ntap ring in an NWell that
    covers the ring and everything inside it, for pMOS.
    links: Metal1 boxes (um) of the tie net inside the ring; each is joined to the
    nearest side of the ring by a Metal1 strap as wide as the box.
    """
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r}: not one of {', '.join(KINDS)}")
    if not tie or any(c.isspace() for c in tie):
        raise ValueError(f"tie port name {tie!r}: empty or holding a space")
    if around is None:
        if cell.bbox().empty():
            raise devices.SizeError(f"cell {cell.name} is empty: no ring closes around nothing")
        b = cell.bbox()
        d = cell.layout().dbu
        around = (b.left * d, b.bottom * d, b.right * d, b.top * d)
    f = frame(around, width, pitch, space)

    # Activ, Metal1 and the implant or well
    _frame_rects(cell, tech.ACTIV, f.outer, f.inner)
    _frame_rects(cell, tech.METAL1, f.outer, f.inner)
    if kind == "p":
        e = tech.PSD_ACT_ENC
        _frame_rects(cell, tech.PSD, _grow(f.outer, e), _grow(f.inner, -e))
    else:
        draw.rect(cell, tech.NWELL, *_grow(f.outer, tech.NW_TIE_ENC))

    # Contacts on the centre line
    c = tech.CNT_SIZE / 2
    for x, y in f.contacts():
        draw.rect(cell, tech.CONT, x - c, y - c, x + c, y + c)

    # Links to the tie net inside
    for link in links:
        _link(cell, f, width, link)

    # Tie port on the bottom side
    xm = draw.grid_down((f.outer[0] + f.outer[2]) / 2)
    draw.label(cell, "Metal1", tie, xm - 0.2, f.outer[1], xm + 0.2, f.inner[1])
    return cell


def _frame_rects(cell, layer, outer, inner) -> None:
    """Four rectangles between outer and inner; the left and right ones run full height."""
    ox1, oy1, ox2, oy2 = outer
    ix1, iy1, ix2, iy2 = inner
    draw.rect(cell, layer, ox1, oy1, ix1, oy2)
    draw.rect(cell, layer, ix2, oy1, ox2, oy2)
    draw.rect(cell, layer, ix1, oy1, ix2, iy1)
    draw.rect(cell, layer, ix1, iy2, ix2, oy2)


def _link(cell, f: Frame, width: float, link) -> None:
    x1, y1, x2, y2 = link
    ix1, iy1, ix2, iy2 = f.inner
    if not (ix1 < x1 < x2 < ix2 and iy1 < y1 < y2 < iy2):
        raise ValueError(f"link ({x1}, {y1}, {x2}, {y2}) um does not lie inside the ring")
    if min(x2 - x1, y2 - y1) < tech.M1_WIDTH - 1e-9:
        raise devices.SizeError(f"link ({x1}, {y1}, {x2}, {y2}) um is narrower than M1.a ({tech.M1_WIDTH} um)")
    h = width / 2
    gaps = {"left": x1 - ix1, "right": ix2 - x2, "bottom": y1 - iy1, "top": iy2 - y2}
    side = min(gaps, key=gaps.get)
    xm, ym = draw.grid_down((x1 + x2) / 2), draw.grid_down((y1 + y2) / 2)
    if side == "left":
        draw.rect(cell, tech.METAL1, ix1 - h, y1, xm, y2)
    elif side == "right":
        draw.rect(cell, tech.METAL1, xm, y1, ix2 + h, y2)
    elif side == "bottom":
        draw.rect(cell, tech.METAL1, x1, iy1 - h, x2, ym)
    else:
        draw.rect(cell, tech.METAL1, x1, ym, x2, iy2 + h)


# ---- Grid helpers -----------------------------------------------------------
def _grow(b, d):
    x1, y1, x2, y2 = (draw.grid_down(v) for v in (b[0] - d, b[1] - d, b[2] + d, b[3] + d))
    return x1, y1, x2, y2
