# ----------------------------------------------------------------------------
# diffpair.py  Common-centroid differential pair generator
# ----------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as db

from suiro import devices, draw, tech
from suiro.primitives.guardring import guardring

# ---- Arrangement ------------------------------------------------------------
KINDS = {"nmos": ("p", "VSS"), "pmos": ("n", "VDD")}    # ring kind and bulk port
ROWS  = (1, 2)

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
STRAP_W      = 0.62    # Metal3 drain strap, two Via2 columns
GSTRAP_W     = 0.40    # Metal3 gate strap, one Via2 column
STRAP_GAP    = 0.40    # row end to the drain strap
STRAP_SPACE  = 0.40    # drain strap to gate strap, above Mn.e
DUMMY_LOW    = 0.20    # dummy tie bar, below the active top
DUMMY_HIGH   = 0.46    # dummy tie bar, above the active top


# ---- Pattern ----------------------------------------------------------------
def pattern(units: int, rows: int) -> list[str]:
    """Signal units of each row, left to right, as a string of A and B.

    rows 1: ABBA repeated; rows 2: ABAB over BABA, so that the mirror about the
    array's vertical centre line turns every A into a B.
    """
    if rows == 1:
        return ["ABBA" * (units // 2)]
    return ["AB" * (units // 2), "BA" * (units // 2)]


# ---- Size checks ------------------------------------------------------------
def finger_min() -> float:
    """Narrowest finger that holds both drain buses with V1.c1 at the strip ends."""
    via = tech.V1_SIZE
    top_via = SLOTS[1] + (BUS_W + via) / 2
    return draw.grid_up(top_via + VIA_END)


def check_size(kind: str, w: float, l: float, units: int, rows: int) -> float:
    """Refuses what the generator cannot draw; returns the finger width."""
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r}: not one of {', '.join(KINDS)}")
    if rows not in ROWS:
        raise devices.SizeError(f"rows = {rows}: the pair is drawn in 1 row (ABBA) or 2 rows (cross-coupled)")
    if units < 2 or int(units) != units or units % 2:
        shape = "a one-row ABBA" if rows == 1 else "two cross-coupled rows"
        raise devices.SizeError(f"units = {units}: {shape} needs an even number of units a side, at least 2,"
                                " or the centroids of A and B part")
    wf = w / (2 * units)
    devices.check_mos_size(w / units, l, 2)
    if wf < finger_min() - 1e-9:
        raise devices.SizeError(f"finger width {wf:.4f} um is below {finger_min():.3f} um: the two drain buses"
                                " over the active do not fit")
    return wf


# ---- Generator --------------------------------------------------------------
def diffpair(layout, name: str = "diffpair", kind: str = "nmos", w: float = 8.0, l: float = 0.13,
             units: int = 4, rows: int = 2) -> db.Cell:
    """Pair of w a side in units of ng = 2, each with its drain on the middle strip.

    Ports DA DB GA GB S and the bulk (VSS for nmos, VDD for pmos), inside a guard
    ring of the bulk's kind. Every row ends in a dummy unit tied to the bulk.
    """
    wf = check_size(kind, w, l, units, rows)
    ring_kind, bulk = KINDS[kind]
    top = layout.create_cell(name)
    unit = devices.Mos(layout, kind, 2 * wf, l, 2)
    ax1, _, ax2, ay2 = unit.active
    uw = ax2 - ax1
    # The pitch adds 0.03 um to Act.b to keep M1.b between the widened strips.
    pitch = draw.grid_up(uw + tech.ACT_SPACE + 0.03)
    rows_units = pattern(units, rows)
    n_row = len(rows_units[0]) + 2
    row_w = (n_row - 1) * pitch + uw
    xc = row_w / 2

    # Row 1 sits above the source bar, row 2 below it, mirrored
    if rows == 2:
        bar = (-SBAR_H / 2, SBAR_H / 2)
    else:
        bar = (-SBAR_SPACE - SBAR_H, -SBAR_SPACE)
    y0 = bar[1] + SBAR_SPACE

    mirrored = draw.Rows(top, y0)
    gy, R, V = mirrored.y, mirrored.rect, mirrored.vias

    def gbus(index):
        return wf + GBUS_START + index * GBUS_PITCH

    # Nets of each row: drain slot and gate bus per side, swapped in row 2
    slot = [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    gate = [{"A": 0, "B": 1}, {"A": 1, "B": 0}]

    # Straps: A on the left, B on the right, mirrored
    d_strap = {"A": -STRAP_GAP - STRAP_W, "B": row_w + STRAP_GAP}
    g_strap = {"A": d_strap["A"] - STRAP_SPACE - GSTRAP_W, "B": d_strap["B"] + STRAP_W + STRAP_SPACE}
    x_left = g_strap["A"]
    x_right = g_strap["B"] + GSTRAP_W

    links = []
    for row, units_row in enumerate(rows_units):
        nets = [None] + list(units_row) + [None]
        span = None
        for u, side in enumerate(nets):
            x = u * pitch
            trans = db.Trans(0, False, draw.dbu(x), draw.dbu(y0)) if row == 0 else \
                db.Trans(db.Trans.M0, draw.dbu(x), draw.dbu(-y0))
            top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            strips = [x + (s[0] + s[2]) / 2 for s in unit.strips]
            gcx = x + (ax1 + ax2) / 2
            g1 = unit.gates[0][0] + x
            g2 = unit.gates[-1][2] + x

            # Poly gate strap, one contact (Gat.d, Cnt.d, Cnt.e)
            R(tech.GATPOLY, row, g1, ay2 + 0.10, g2, ay2 + 0.48)
            R(tech.CONT, row, gcx - 0.08, ay2 + 0.25, gcx + 0.08, ay2 + 0.41)

            # Dummy: strips, gate and a bar out to the ring, all on the bulk
            if side is None:
                for sx in strips:
                    R(tech.METAL1, row, sx - STRIP_W / 2, 0, sx + STRIP_W / 2, wf)
                end = x_left if u == 0 else x_right
                x1, x2 = strips[0] - STRIP_W / 2, strips[-1] + STRIP_W / 2
                R(tech.METAL1, row, min(x1, end), wf - DUMMY_LOW, max(x2, end), wf + DUMMY_HIGH)
                a, b = gy(row, wf - DUMMY_LOW), gy(row, wf + DUMMY_HIGH)
                edge = end if u == 0 else end - 0.5
                links.append((edge, min(a, b), edge + 0.5, max(a, b)))
                continue

            # Sources down to the bar, drain up to its bus
            for sx in (strips[0], strips[-1]):
                R(tech.METAL1, row, sx - STRIP_W / 2, -SBAR_SPACE, sx + STRIP_W / 2, wf)
            dx = strips[1]
            R(tech.METAL1, row, dx - STRIP_W / 2, 0, dx + STRIP_W / 2, wf)
            s0 = SLOTS[slot[row][side]]
            V("Metal1", "Metal2", row, dx - 0.095, s0 + 0.005, dx + 0.095, s0 + BUS_W - 0.005)

            # Gate to its bus
            gb = gbus(gate[row][side])
            R(tech.METAL1, row, gcx - STRIP_W / 2, ay2 + 0.20, gcx + STRIP_W / 2, gb + 0.265)
            V("Metal1", "Metal2", row, gcx - 0.095, gb + 0.025, gcx + 0.095, gb + 0.215)

            span = (dx, dx) if span is None else (min(span[0], dx), max(span[1], dx))

        # Drain and gate buses from their straps across every signal unit of the row.
        # A bus that stopped at its own last unit would pass over fewer gates of the
        # other side than its twin does, and the two sides' capacitances would part.
        lo, hi = span
        for side in "AB":
            s0 = SLOTS[slot[row][side]]
            gb = gbus(gate[row][side])
            if side == "A":
                d_span = (d_strap["A"], hi + BUS_END)
                g_span = (g_strap["A"], hi + BUS_END)
            else:
                d_span = (lo - BUS_END, d_strap["B"] + STRAP_W)
                g_span = (lo - BUS_END, g_strap["B"] + GSTRAP_W)
            R(tech.METAL2, row, d_span[0], s0, d_span[1], s0 + BUS_W)
            V("Metal2", "Metal3", row, d_strap[side] + 0.005, s0 + 0.005, d_strap[side] + STRAP_W - 0.005,
              s0 + BUS_W - 0.005)
            R(tech.METAL2, row, g_span[0], gb, g_span[1], gb + GBUS_W)
            V("Metal2", "Metal3", row, g_strap[side] + 0.005, gb + 0.025, g_strap[side] + GSTRAP_W - 0.005,
              gb + 0.215)

    # Source bar under every signal unit's source strips
    first = pitch + unit.strips[0][0] - (STRIP_W - (unit.strips[0][2] - unit.strips[0][0])) / 2
    last = (n_row - 2) * pitch + unit.strips[-1][2] + (STRIP_W - (unit.strips[-1][2] - unit.strips[-1][0])) / 2
    draw.rect(top, tech.METAL1, draw.grid_down(first), bar[0], draw.grid_up(last), bar[1])
    xm = draw.grid_down(xc)
    ym = draw.grid_down((bar[0] + bar[1]) / 2)
    draw.label(top, "Metal1", "S", xm - 0.2, ym - 0.2, xm + 0.2, ym + 0.2)

    # Straps from the lowest to the highest bus of each net, labelled half way
    def strap(x1, width, y1, y2, text):
        # A strap over one bus only, in one row, is lengthened to Mn.d
        if (y2 - y1) * width < tech.MN_MIN_AREA:
            h = draw.grid_up(tech.MN_MIN_AREA / width)
            y1 = draw.grid_down((y1 + y2 - h) / 2)
            y2 = y1 + h
        draw.rect(top, tech.METAL3, x1, y1, x1 + width, y2)
        ym = draw.grid_down((y1 + y2) / 2)
        half = min(0.2, draw.grid_down((y2 - y1) / 2))
        draw.label(top, "Metal3", text, x1, ym - half, x1 + width, ym + half)

    for side in "AB":
        ys = [gy(row, SLOTS[slot[row][side]] + e) for row in range(rows) for e in (0, BUS_W)]
        strap(d_strap[side], STRAP_W, min(ys) - 0.045, max(ys) + 0.045, f"D{side}")

        ys = [gy(row, gbus(gate[row][side]) + e) for row in range(rows) for e in (0, GBUS_W)]
        strap(g_strap[side], GSTRAP_W, min(ys) - 0.03, max(ys) + 0.03, f"G{side}")

    return guardring(top, kind=ring_kind, tie=bulk, links=links)
