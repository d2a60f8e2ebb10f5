# ----------------------------------------------------------------------------
# mirror.py  Ratioed interdigitated current mirror generator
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
SLOT  = {"A": 0, "B": 1}    # drain bus of the input (A) and output (B) units

# ---- Geometry (um) ----------------------------------------------------------
STRAP_W    = 0.62    # Metal3 strap, two Via2 columns
STRAP_GAP  = 0.40    # row end to the strap


# ---- Pattern ----------------------------------------------------------------
def _spread(count: int, length: int) -> set[int]:
    """Positions of count units spread evenly over length places."""
    return {int((k + 0.5) * length / count) for k in range(count)}


def pattern(units_in: int, ratio: int, rows: int) -> list[str]:
    """Units of each row, left to right: A for input, B for output.

    rows 1: a palindrome, B..B A B..B for one input unit; rows 2: a row and its
    reverse, so the point reflection about the array centre maps every unit onto
    one of its own kind.
    """
    a, b = units_in, units_in * ratio
    if rows == 1:
        half = (a + b) // 2
        places = _spread(a // 2, half)
        left = "".join("A" if i in places else "B" for i in range(half))
        middle = "" if (a + b) % 2 == 0 else ("A" if a % 2 else "B")
        return [left + middle + left[::-1]]
    length = (a + b) // 2
    places = _spread(a // 2, length)
    first = "".join("A" if i in places else "B" for i in range(length))
    return [first, first[::-1]]


# ---- Size checks ------------------------------------------------------------
def check_size(kind: str, w: float, l: float, ratio: int, units_in: int, rows: int) -> float:
    """Refuses what the generator cannot draw; returns the finger width."""
    if kind not in KINDS:
        raise ValueError(f"kind {kind!r}: not one of {', '.join(KINDS)}")
    if rows not in ROWS:
        raise devices.SizeError(f"rows = {rows}: the mirror is drawn in 1 row or 2 rows")
    for name, v in (("ratio", ratio), ("units_in", units_in)):
        if int(v) != v or v < 1:
            raise devices.SizeError(f"{name} = {v}: a whole number of at least 1")
    units_out = ratio * units_in
    if rows == 1 and units_in % 2 and units_out % 2:
        raise devices.SizeError(f"units_in = {units_in}, ratio = {ratio}: {units_in} input and {units_out} output"
                                " units are both odd, so no one-row pattern is common-centroid")
    if rows == 2 and (units_in % 2 or units_out % 2):
        raise devices.SizeError(f"units_in = {units_in}, ratio = {ratio}: two rows need an even number of input"
                                f" and of output units (here {units_in} and {units_out}), half in each row")
    devices.check_mos_size(w, l, 2, bare=False)
    wf = w / 2
    units_mod.check_finger(wf)
    return wf


# ---- Generator --------------------------------------------------------------
def mirror(layout, name: str = "mirror", kind: str = "nmos", w: float = 4.0, l: float = 2.0, ratio: int = 4,
           units_in: int = 2, rows: int = 2) -> db.Cell:
    """Mirror of ratio 1:ratio from units of width w and length l, ng = 2 each.

    Ports IN (every gate and the input drains), OUT, S and the bulk (VSS for nmos,
    VDD for pmos), inside a guard ring of the bulk's kind. Every row ends in a
    dummy unit tied to the bulk.
    """
    wf = check_size(kind, w, l, ratio, units_in, rows)
    ring_kind, bulk = KINDS[kind]
    top = layout.create_cell(name)
    rows_units = pattern(units_in, ratio, rows)
    grid = units_mod.UnitRows(top, kind, wf, l, len(rows_units[0]) + 2, rows)
    gb = grid.gbus(0)

    # Straps: IN on the left, OUT on the right
    strap_in = -STRAP_GAP - STRAP_W
    strap_out = grid.row_w + STRAP_GAP

    links = []
    for row, units_row in enumerate(rows_units):
        drains = []
        for u, side in enumerate([None] + list(units_row) + [None]):
            x = u * grid.pitch
            grid.place(row, x)
            if side is None:
                links.append(grid.dummy(row, x, strap_in if u == 0 else strap_out + STRAP_W))
                continue
            drains.append(grid.signal(row, x, SLOTS[SLOT[side]], gb))

        # Drain and gate buses across every signal unit of the row
        lo, hi = min(drains), max(drains)
        s_in, s_out = SLOTS[SLOT["A"]], SLOTS[SLOT["B"]]
        grid.bus(row, s_in, BUS_W, strap_in, hi + BUS_END)
        grid.strap_vias(row, strap_in, STRAP_W, s_in + 0.005, s_in + BUS_W - 0.005)
        # One Via2 column on the gate bus: its 0.025 um sides leave the ends to take V2.c1
        grid.bus(row, gb, GBUS_W, strap_in, hi + BUS_END)
        grid.strap_vias(row, strap_in + 0.05, STRAP_W - 0.10, gb + 0.025, gb + 0.215)
        grid.bus(row, s_out, BUS_W, lo - BUS_END, strap_out + STRAP_W)
        grid.strap_vias(row, strap_out, STRAP_W, s_out + 0.005, s_out + BUS_W - 0.005)

    grid.source_bar("S")

    # Straps from the lowest to the highest bus of each net, labelled half way
    gy = grid.rows.y
    ys = [gy(row, y) for row in range(rows) for y in (s_in, s_in + BUS_W, gb, gb + GBUS_W)]
    units_mod.strap(top, strap_in, STRAP_W, min(ys) - 0.045, max(ys) + 0.045, "IN")
    ys = [gy(row, y) for row in range(rows) for y in (s_out, s_out + BUS_W)]
    units_mod.strap(top, strap_out, STRAP_W, min(ys) - 0.045, max(ys) + 0.045, "OUT")

    return guardring(top, kind=ring_kind, tie=bulk, links=links)
