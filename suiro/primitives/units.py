# ----------------------------------------------------------------------------
# units.py  Rows of ng = 2 MOS units for matched cells
# ----------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as db

from suiro import devices, draw, tech

# ---- Geometry (um) ----------------------------------------------------------
STRIP_W      = 0.21    # V1.a + 2 x V1.c
BUS_W        = 0.30    # drain bus, one Via1 with 0.055 um of Metal2 each side
SLOTS        = (0.04, 0.55)    # drain bus bottoms over the active, Mn.b apart
VIA_END      = 0.05    # V1.c1, Metal1 strip end beyond a Via1
SBAR_H       = 1.00    # Metal1 source bar
SBAR_SPACE   = 0.25    # source bar to the active, above M1.e (0.22 um)
GBUS_W       = 0.24    # gate bus, one Via1 with Vn.c
GBUS_PITCH   = 0.45    # GBUS_W + Mn.b
GBUS_START   = 0.60    # first gate bus above the active top
BUS_END      = 0.15    # bus end beyond the centre of its last Via1
DUMMY_LOW    = 0.20    # dummy tie bar, below the active top
DUMMY_HIGH   = 0.46    # dummy tie bar, above the active top


def finger_min() -> float:
    """Narrowest finger that holds both drain buses with V1.c1 at the strip ends."""
    via = tech.V1_SIZE
    top_via = SLOTS[1] + (BUS_W + via) / 2
    return draw.grid_up(top_via + VIA_END)


def check_finger(wf: float) -> None:
    if wf < finger_min() - 1e-9:
        raise devices.SizeError(f"finger width {wf:.4f} um is below {finger_min():.3f} um: the two drain buses"
                                " over the active do not fit")


# ---- Rows -------------------------------------------------------------------
class UnitRows:
    """Units of one size at one pitch, in one row or in two rows mirrored about a source bar.

    Each unit is its own Activ island with the drain on its middle strip and the
    source on its two outer strips, which run down to a Metal1 bar shared by every
    signal unit. Row-local y starts at the bottom of the active.
    """

    def __init__(self, top, kind: str, wf: float, l: float, n_row: int, rows: int):
        self.top = top
        self.wf = wf
        self.unit = devices.Mos(top.layout(), kind, 2 * wf, l, 2, bare=False)
        ax1, _, ax2, self.ay2 = self.unit.active
        self.uw = ax2 - ax1
        self.ucx = (ax1 + ax2) / 2
        # The pitch adds 0.03 um to Act.b to keep M1.b between the widened strips.
        self.pitch = draw.grid_up(self.uw + tech.ACT_SPACE + 0.03)
        self.n_row = n_row
        self.row_w = (n_row - 1) * self.pitch + self.uw

        # Row 1 sits above the source bar, row 2 below it, mirrored
        if rows == 2:
            self.bar = (-SBAR_H / 2, SBAR_H / 2)
        else:
            self.bar = (-SBAR_SPACE - SBAR_H, -SBAR_SPACE)
        self.rows = draw.Rows(top, self.bar[1] + SBAR_SPACE)

    def gbus(self, index: int) -> float:
        """Bottom of gate bus index, row-local."""
        return self.wf + GBUS_START + index * GBUS_PITCH

    def place(self, row: int, x: float) -> None:
        """One unit at x with its poly gate strap."""
        y0 = self.rows.y0
        trans = db.Trans(0, False, draw.dbu(x), draw.dbu(y0)) if row == 0 else \
            db.Trans(db.Trans.M0, draw.dbu(x), draw.dbu(-y0))
        self.top.insert(db.CellInstArray(self.unit.cell.cell_index(), trans))

        # Poly gate strap, one contact (Gat.d, Cnt.d, Cnt.e)
        R, ay2 = self.rows.rect, self.ay2
        gcx = x + self.ucx
        R(tech.GATPOLY, row, self.unit.gates[0][0] + x, ay2 + 0.10, self.unit.gates[-1][2] + x, ay2 + 0.48)
        R(tech.CONT, row, gcx - 0.08, ay2 + 0.25, gcx + 0.08, ay2 + 0.41)

    def strips(self, x: float) -> list[float]:
        return [x + (s[0] + s[2]) / 2 for s in self.unit.strips]

    def dummy(self, row: int, x: float, end: float) -> tuple[float, float, float, float]:
        """Strips and gate of a dummy joined by a Metal1 bar out to x = end.

        Returns the box where the bar meets the guard ring.
        """
        R, wf = self.rows.rect, self.wf
        strips = self.strips(x)
        for sx in strips:
            R(tech.METAL1, row, sx - STRIP_W / 2, 0, sx + STRIP_W / 2, wf)
        x1, x2 = strips[0] - STRIP_W / 2, strips[-1] + STRIP_W / 2
        R(tech.METAL1, row, min(x1, end), wf - DUMMY_LOW, max(x2, end), wf + DUMMY_HIGH)
        a, b = self.rows.y(row, wf - DUMMY_LOW), self.rows.y(row, wf + DUMMY_HIGH)
        edge = end if end < x1 else end - 0.5
        return (edge, min(a, b), edge + 0.5, max(a, b))

    def signal(self, row: int, x: float, slot: float, gbus: float) -> float:
        """Sources down to the bar, drain up to the bus at slot, gate up to the bus at gbus.

        Returns the x of the drain strip.
        """
        R, V, wf = self.rows.rect, self.rows.vias, self.wf
        strips = self.strips(x)
        for sx in (strips[0], strips[-1]):
            R(tech.METAL1, row, sx - STRIP_W / 2, -SBAR_SPACE, sx + STRIP_W / 2, wf)
        dx = strips[1]
        R(tech.METAL1, row, dx - STRIP_W / 2, 0, dx + STRIP_W / 2, wf)
        V("Metal1", "Metal2", row, dx - 0.095, slot + 0.005, dx + 0.095, slot + BUS_W - 0.005)

        gcx = x + self.ucx
        R(tech.METAL1, row, gcx - STRIP_W / 2, self.ay2 + 0.20, gcx + STRIP_W / 2, gbus + 0.265)
        V("Metal1", "Metal2", row, gcx - 0.095, gbus + 0.025, gcx + 0.095, gbus + 0.215)
        return dx

    def source_bar(self, name: str = "S") -> None:
        """Metal1 bar under every signal unit's source strips, labelled at its centre."""
        s0, s1 = self.unit.strips[0], self.unit.strips[-1]
        first = self.pitch + s0[0] - (STRIP_W - (s0[2] - s0[0])) / 2
        last = (self.n_row - 2) * self.pitch + s1[2] + (STRIP_W - (s1[2] - s1[0])) / 2
        draw.rect(self.top, tech.METAL1, draw.grid_down(first), self.bar[0], draw.grid_up(last), self.bar[1])
        xm = draw.grid_down(self.row_w / 2)
        ym = draw.grid_down((self.bar[0] + self.bar[1]) / 2)
        draw.label(self.top, "Metal1", name, xm - 0.2, ym - 0.2, xm + 0.2, ym + 0.2)

    def bus(self, row: int, y: float, height: float, x1: float, x2: float) -> None:
        self.rows.rect(tech.METAL2, row, x1, y, x2, y + height)

    def strap_vias(self, row: int, x: float, width: float, y1: float, y2: float) -> None:
        """Via2 from a bus up to the Metal3 strap at x, between row-local y1 and y2."""
        self.rows.vias("Metal2", "Metal3", row, x + 0.005, y1, x + width - 0.005, y2)


def strap(top, x1: float, width: float, y1: float, y2: float, text: str) -> None:
    """Metal3 strap labelled half way; one over a single bus is lengthened to Mn.d."""
    if (y2 - y1) * width < tech.MN_MIN_AREA:
        h = draw.grid_up(tech.MN_MIN_AREA / width)
        y1 = draw.grid_down((y1 + y2 - h) / 2)
        y2 = y1 + h
    draw.rect(top, tech.METAL3, x1, y1, x1 + width, y2)
    ym = draw.grid_down((y1 + y2) / 2)
    half = min(0.2, draw.grid_down((y2 - y1) / 2))
    draw.label(top, "Metal3", text, x1, ym - half, x1 + width, ym + half)
