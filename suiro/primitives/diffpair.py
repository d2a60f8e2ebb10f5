# ----------------------------------------------------------------------------
# diffpair.py  Common-centroid differential pair generator
# ----------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as db

from suiro import devices
from suiro.primitives import units as units_mod
from suiro.primitives.guardring import guardring
from suiro.primitives.units import BUS_END, BUS_W, GBUS_W, SLOTS

# ---- Arrangement ------------------------------------------------------------
KINDS = {"nmos": ("p", "VSS"), "pmos": ("n", "VDD")}    # ring kind and bulk port
ROWS  = (1, 2)

# ---- Geometry (um) ----------------------------------------------------------
STRAP_W      = 0.62    # Metal3 drain strap, two Via2 columns
GSTRAP_W     = 0.40    # Metal3 gate strap, one Via2 column
STRAP_GAP    = 0.40    # row end to the drain strap
STRAP_SPACE  = 0.40    # drain strap to gate strap, above Mn.e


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
    devices.check_mos_size(w / units, l, 2, bare=False)
    units_mod.check_finger(wf)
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
    rows_units = pattern(units, rows)
    grid = units_mod.UnitRows(top, kind, wf, l, len(rows_units[0]) + 2, rows)
    row_w, gy = grid.row_w, grid.rows.y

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
        span = None
        for u, side in enumerate([None] + list(units_row) + [None]):
            x = u * grid.pitch
            grid.place(row, x)
            if side is None:
                links.append(grid.dummy(row, x, x_left if u == 0 else x_right))
                continue
            dx = grid.signal(row, x, SLOTS[slot[row][side]], grid.gbus(gate[row][side]))
            span = (dx, dx) if span is None else (min(span[0], dx), max(span[1], dx))

        # Drain and gate buses from their straps across every signal unit of the row.
        # A bus that stopped at its own last unit would pass over fewer gates of the
        # other side than its twin does, and the two sides' capacitances would part.
        lo, hi = span
        for side in "AB":
            s0 = SLOTS[slot[row][side]]
            gb = grid.gbus(gate[row][side])
            if side == "A":
                d_span = (d_strap["A"], hi + BUS_END)
                g_span = (g_strap["A"], hi + BUS_END)
            else:
                d_span = (lo - BUS_END, d_strap["B"] + STRAP_W)
                g_span = (lo - BUS_END, g_strap["B"] + GSTRAP_W)
            grid.bus(row, s0, BUS_W, *d_span)
            grid.strap_vias(row, d_strap[side], STRAP_W, s0 + 0.005, s0 + BUS_W - 0.005)
            grid.bus(row, gb, GBUS_W, *g_span)
            grid.strap_vias(row, g_strap[side], GSTRAP_W, gb + 0.025, gb + 0.215)

    grid.source_bar("S")

    # Straps from the lowest to the highest bus of each net, labelled half way
    for side in "AB":
        ys = [gy(row, SLOTS[slot[row][side]] + e) for row in range(rows) for e in (0, BUS_W)]
        units_mod.strap(top, d_strap[side], STRAP_W, min(ys) - 0.045, max(ys) + 0.045, f"D{side}")

        ys = [gy(row, grid.gbus(gate[row][side]) + e) for row in range(rows) for e in (0, GBUS_W)]
        units_mod.strap(top, g_strap[side], GSTRAP_W, min(ys) - 0.03, max(ys) + 0.03, f"G{side}")

    return guardring(top, kind=ring_kind, tie=bulk, links=links)
