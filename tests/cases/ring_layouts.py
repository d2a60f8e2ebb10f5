# ----------------------------------------------------------------------------
# ring_layouts.py  Drawn guard rings for the ring check
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from suiro import tech

# ---- Drawing rules (nm, database unit 1 nm) ---------------------------------
# One finger at the origin, its gate [0, 130] x [0, 1000]; the ring's centre line
# is a square of n pitches a side centred on x = 65, y = 500.
WIDTH   = 400       # ring Activ and Metal1
CNT     = 160
PITCH   = 340       # Cnt.a + Cnt.b
SPAN    = 3400      # least centre-line side
PSD_ENC = 30
NW_ENC  = 240
CX, CY  = 65, 500


@dataclass(frozen=True)
class Ring:
    kind: str = "p"                         # "p" ptap around an nMOS, "n" ntap around a pMOS
    pitch: int = PITCH
    ring: bool = True                       # False: no ring at all, only the finger and a labelled pad
    missing: tuple[int, ...] = ()           # indices into the contact list left out
    activ_gap: bool = False                 # 200 nm cut across the top side's Activ
    metal_gap: bool = False                 # 200 nm cut across the top side's Metal1
    psd_gap: bool = False                   # 200 nm cut across the top side's pSD (p) or a pSD patch on it (n)
    split: bool = False                     # cuts across the top and bottom sides, on every layer
    rail: str | None = None                 # "inside": a tap rail inside the hole; "touching": joined to both sides
    outside: bool = False                   # a second finger 3 um right of the ring
    outside_tap: bool = False               # a separate tap of the ring's kind 3 um left of the ring
    tie_on_ring: bool = True                # False: the tie label sits on a pad apart from the ring


def tie(case: Ring) -> str:
    return "VSS" if case.kind == "p" else "VDD"


def frame(pitch: int) -> tuple[int, int, int]:
    """Centre-line lower left corner and pitches a side."""
    n = -(-SPAN // pitch)
    return CX - n * pitch // 2, CY - n * pitch // 2, n


def contacts(pitch: int) -> list[tuple[int, int]]:
    """Contact centres in the order the missing indices count: bottom, top, left, right."""
    x0, y0, n = frame(pitch)
    xs = [x0 + i * pitch for i in range(n + 1)]
    ys = [y0 + j * pitch for j in range(n + 1)]
    return [(x, ys[0]) for x in xs] + [(x, ys[-1]) for x in xs] + \
        [(xs[0], y) for y in ys[1:-1]] + [(xs[-1], y) for y in ys[1:-1]]


def outer_box(pitch: int) -> db.Box:
    x0, y0, n = frame(pitch)
    h = WIDTH // 2
    return db.Box(x0 - h, y0 - h, x0 + n * pitch + h, y0 + n * pitch + h)


def write(folder, name: str, case: Ring = Ring()) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")

    def sh(ld):
        return top.shapes(ly.layer(*ld))

    # Fingers
    fingers = [0] + ([outer_box(case.pitch).right + 3000] if case.outside else [])
    for x in fingers:
        sh(tech.ACTIV).insert(db.Box(x - 500, 0, x + 630, 1000))
        sh(tech.GATPOLY).insert(db.Box(x, -180, x + 130, 1180))
        if case.kind == "n":
            sh(tech.PSD).insert(db.Box(x - 800, -480, x + 930, 1480))
    if case.kind == "n":
        sh(tech.NWELL).insert(outer_box(case.pitch).enlarged(NW_ENC, NW_ENC))

    if not case.ring:
        sh(tech.METAL1).insert(db.Box(-2000, -2000, -1600, -1600))
        sh(tech.METAL1_TEXT).insert(db.Text("VSS", db.Trans(db.Vector(-1800, -1800))))
        return _save(ly, folder, name)

    # Ring layers, cut where asked
    o = outer_box(case.pitch)
    i = o.enlarged(-WIDTH, -WIDTH)
    ring = db.Region(o) - db.Region(i)
    top_cut = db.Region(db.Box(CX - 100, i.top, CX + 100, o.top))
    bottom_cut = db.Region(db.Box(CX + 900, o.bottom, CX + 1100, i.bottom))      # clear of the tie label
    if case.split:
        ring -= top_cut + bottom_cut
    activ = ring - top_cut if case.activ_gap else ring
    metal = ring - top_cut if case.metal_gap else ring
    sh(tech.ACTIV).insert(activ)
    sh(tech.METAL1).insert(metal)
    if case.kind == "p":
        sh(tech.PSD).insert(activ.sized(PSD_ENC) - (top_cut.sized(PSD_ENC, 0, 2) if case.psd_gap else db.Region()))
    elif case.psd_gap:
        sh(tech.PSD).insert(top_cut.sized(0, PSD_ENC, 2))
    for k, (x, y) in enumerate(contacts(case.pitch)):
        if k in case.missing:
            continue
        c = db.Box(x - CNT // 2, y - CNT // 2, x + CNT // 2, y + CNT // 2)
        if case.split and not (db.Region(c) & (top_cut + bottom_cut)).is_empty():
            continue
        sh(tech.CONT).insert(c)

    # Tap rail inside the hole, apart from the ring or joined to both sides
    if case.rail:
        x1, x2 = (i.left + 600, i.right - 600) if case.rail == "inside" else (i.left - 10, i.right + 10)
        rail = db.Box(x1, 1500, x2, 1900)
        sh(tech.ACTIV).insert(rail)
        if case.kind == "p":
            sh(tech.PSD).insert(rail.enlarged(PSD_ENC, PSD_ENC))

    # Separate tap outside the ring
    if case.outside_tap:
        tap = db.Box(o.left - 3400, o.bottom, o.left - 3000, o.top)
        sh(tech.ACTIV).insert(tap)
        if case.kind == "p":
            sh(tech.PSD).insert(tap.enlarged(PSD_ENC, PSD_ENC))

    # Tie label
    if case.tie_on_ring:
        sh(tech.METAL1_TEXT).insert(db.Text(tie(case), db.Trans(db.Vector(CX, o.bottom + WIDTH // 2))))
    else:
        sh(tech.METAL1).insert(db.Box(o.left - 1000, o.bottom, o.left - 600, o.bottom + 400))
        sh(tech.METAL1_TEXT).insert(db.Text(tie(case), db.Trans(db.Vector(o.left - 800, o.bottom + 200))))
    return _save(ly, folder, name)


def _save(ly, folder, name: str) -> Path:
    path = Path(folder) / f"{name}.gds"
    ly.write(str(path))
    return path
