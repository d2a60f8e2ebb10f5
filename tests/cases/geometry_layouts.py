"""Hand-placed layouts for tests/test_geometry.py, drawn as plain rectangles with klayout.db.

Each writer puts one GDS file into a folder the test gives (pytest tmp_path) and returns its path.
GDS files are never committed; this generator is.
Coordinates are in nanometres; the database unit is 1 nm.

A finger is a GatPoly stripe across an Activ box; the gate region is exactly
[x, x + l] x [y, y + w].
- Activ extends 500 nm left and right of the gate, so fingers at a 1000 nm pitch share one strip.
- GatPoly extends 180 nm below Activ and 400 nm above it, then a 300 nm poly pad holds a Cont.
- A finger on a net reaches that net's Metal2 bus through a Metal1 stub and a Via1.
- A finger on TIE has its gate tied to the diffusion on its left through Cont and Metal1.
- A row holds the fingers whose y rounds to one multiple of ROW_PITCH.
- Each row has its own buses above it, one per net, 600 nm apart.
- Buses of one net in different rows join through a Metal3 riser right of all rows.
- Each net is labelled once: text on Metal2 text (10/25) and a pin box (10/2) on its lowest bus.
"""

from __future__ import annotations

import random
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from suiro import tech

L = 130  # gate length (nm)
W = 1000  # finger width (nm)
PITCH = 1000  # finger pitch in a row (nm)
ROW_PITCH = 6000  # row pitch (nm); room for four buses
TIE = "TIE"  # net name: gate tied to the diffusion on the finger's left
ACTIV_EXT = 500  # Activ beyond each gate edge (nm)
BUS_OFFSET = 1200  # lowest bus above the row's top Activ edge (nm)
BUS_STEP = 600  # bus pitch (nm)
BUS_H = 300  # bus height (nm)


@dataclass(frozen=True)
class Finger:
    x: int  # gate left edge (nm)
    y: int  # gate bottom edge (nm)
    net: str  # gate net name, or TIE
    l: int = L  # gate length (nm)
    w: int = W  # gate width (nm)


def row(nets, y: int = 0, x0: int = 0) -> list[Finger]:
    """Fingers at a 1000 nm pitch, one per net name, left to right."""
    return [Finger(x0 + i * PITCH, y, n) for i, n in enumerate(nets)]


def moved(fingers: list[Finger], index: int, dx: int = 0, dy: int = 0) -> list[Finger]:
    """The same fingers with one finger moved by dx, dy nm."""
    out = list(fingers)
    out[index] = replace(out[index], x=out[index].x + dx, y=out[index].y + dy)
    return out


def _row_of(f: Finger) -> int:
    return round(f.y / ROW_PITCH)


def _box(shapes, x1, y1, x2, y2):
    shapes.insert(db.Box(x1, y1, x2, y2))


def write(folder, name: str, fingers: list[Finger], *, cell: str = "TOP",
          unlabelled=(), extra_nets=(), extra_labels=()) -> Path:
    """Write fingers with their wiring to folder/name.gds.

    unlabelled: nets drawn without a label.
    extra_nets: nets given a labelled bus and no finger.
    extra_labels: (text, net) pairs; each adds a Metal2 text on that net's lowest bus,
    or 2000 nm left of all metal where net is None.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def sh(ld):
        return top.shapes(ly.layer(*ld))

    activ, poly, cont = sh(tech.ACTIV), sh(tech.GATPOLY), sh(tech.CONT)
    m1, v1, m2 = sh(tech.METAL1), sh(tech.VIA1), sh(tech.METAL2)
    v2, m3 = sh(tech.VIA2), sh(tech.METAL3)
    m2_pin, m2_text = sh(tech.METAL2_PIN), sh(tech.METAL2_TEXT)

    nets = sorted({f.net for f in fingers if f.net != TIE} | set(extra_nets))
    rows_k = sorted({_row_of(f) for f in fingers}) or [0]
    x_lo = min((f.x for f in fingers), default=0) - ACTIV_EXT
    x_hi = max((f.x + f.l for f in fingers), default=0) + ACTIV_EXT
    riser_x = {n: x_hi + 1000 + k * BUS_STEP for k, n in enumerate(nets)}
    multi_row = len(rows_k) > 1

    bus_y: dict[str, list[int]] = {n: [] for n in nets}
    for rk in rows_k:
        in_row = [f for f in fingers if _row_of(f) == rk]
        row_top = max((f.y + f.w for f in in_row), default=W)
        for k, n in enumerate(nets):
            by = row_top + BUS_OFFSET + k * BUS_STEP
            bus_y[n].append(by)
            right = riser_x[n] + BUS_H if multi_row else x_hi
            _box(m2, x_lo, by, right, by + BUS_H)
            if multi_row:
                _box(v2, riser_x[n] + 55, by + 55, riser_x[n] + 245, by + 245)
        for f in in_row:
            xc = f.x + f.l // 2
            top_y = f.y + f.w
            _box(activ, f.x - ACTIV_EXT, f.y, f.x + f.l + ACTIV_EXT, top_y)
            _box(poly, f.x, f.y - 180, f.x + f.l, top_y + 400)
            _box(poly, xc - 150, top_y + 400, xc + 150, top_y + 700)
            _box(cont, xc - 80, top_y + 470, xc + 80, top_y + 630)
            if f.net == TIE:
                # Cont on the left diffusion, Metal1 up to the poly pad and across to its Cont.
                ym = f.y + f.w // 2
                _box(cont, f.x - 380, ym - 80, f.x - 220, ym + 80)
                _box(m1, f.x - 400, ym - 100, f.x - 200, top_y + 650)
                _box(m1, f.x - 400, top_y + 420, xc + 100, top_y + 650)
            else:
                by = bus_y[f.net][-1]
                _box(m1, xc - 100, top_y + 420, xc + 100, by + BUS_H)
                _box(v1, xc - 95, by + 55, xc + 95, by + 245)

    for n in nets:
        if multi_row:
            _box(m3, riser_x[n], min(bus_y[n]), riser_x[n] + BUS_H, max(bus_y[n]) + BUS_H)
        if n in unlabelled:
            continue
        by = bus_y[n][0]
        _box(m2_pin, x_lo, by, x_lo + 400, by + BUS_H)
        m2_text.insert(db.Text(n, db.Trans(db.Vector(x_lo + 200, by + BUS_H // 2))))
    for text, n in extra_labels:
        if n is None:
            pos = db.Vector(x_lo - 2000, 0)
        else:
            pos = db.Vector(x_lo + 300, bus_y[n][0] + BUS_H // 2)
        m2_text.insert(db.Text(text, db.Trans(pos)))

    path = Path(folder) / f"{name}.gds"
    ly.write(str(path))
    return path


def write_no_devices(folder, cell: str = "TOP") -> Path:
    """A cell with Activ, Metal1 and a label A, and no GatPoly: no MOS gate."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(*tech.ACTIV)).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(ly.layer(*tech.METAL1)).insert(db.Box(0, 0, 2000, 300))
    top.shapes(ly.layer(*tech.METAL1_TEXT)).insert(db.Text("A", db.Trans(db.Vector(1000, 150))))
    path = Path(folder) / "no_devices.gds"
    ly.write(str(path))
    return path


def write_garbled(folder) -> Path:
    """4096 bytes from a seeded generator, named .gds."""
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path
