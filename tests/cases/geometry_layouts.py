# ----------------------------------------------------------------------------
# geometry_layouts.py  Hand-placed test layouts for the geometry check
# ----------------------------------------------------------------------------
from __future__ import annotations

import random
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from suiro import tech

# ---- Drawing rules (nm, database unit 1 nm) ---------------------------------
# A finger is a GatPoly stripe across an Activ box; the gate region is exactly
# [x, x + l] x [y, y + w]. Fingers at one pitch share one Activ strip.
L          = 130
W          = 1000
PITCH      = 1000
ROW_PITCH  = 6000      # room for five buses
ACTIV_EXT  = 500       # Activ beyond each gate edge
BUS_OFFSET = 1200      # lowest bus above the row's top Activ edge
BUS_STEP   = 600
BUS_H      = 300
TIE        = "TIE"     # gate net: tied to the diffusion on the finger's left


@dataclass(frozen=True)
class Finger:
    x: int                      # gate left edge
    y: int                      # gate bottom edge
    net: str                    # gate net, or TIE
    l: int = L
    w: int = W
    drain: str | None = None    # net of the diffusion on the right (above, if rotated)
    rotated: bool = False       # poly runs along x, diffusion above and below


def row(nets, y: int = 0, x0: int = 0) -> list[Finger]:
    return [Finger(x0 + i * PITCH, y, n) for i, n in enumerate(nets)]


def mirror(units, gate: str = "IN", source: str = "VSS", y: int = 0, x0: int = 0) -> list[Finger]:
    """A row of two-finger units, each around its drain net in units, with an end dummy
    on source at each end. The units share gate and source."""
    nets = [(source, source)]
    for drain in units:
        nets += [(gate, drain), (gate, source)]
    nets.append((source, None))
    return [Finger(x0 + i * PITCH, y, n, drain=d) for i, (n, d) in enumerate(nets)]


def with_drain(fingers: list[Finger], index: int, net: str) -> list[Finger]:
    out = list(fingers)
    out[index] = replace(out[index], drain=net)
    return out


def moved(fingers: list[Finger], index: int, dx: int = 0, dy: int = 0) -> list[Finger]:
    out = list(fingers)
    out[index] = replace(out[index], x=out[index].x + dx, y=out[index].y + dy)
    return out


def _row_of(f: Finger) -> int:
    return round(f.y / ROW_PITCH)


def _box(shapes, x1, y1, x2, y2):
    shapes.insert(db.Box(x1, y1, x2, y2))


def _top(f: Finger) -> int:
    return f.y + f.l + ACTIV_EXT if f.rotated else f.y + f.w


def write(folder, name: str, fingers: list[Finger], *, cell: str = "TOP",
          unlabelled=(), extra_nets=(), extra_labels=(), turn: bool = False) -> Path:
    """Writes the fingers and their wiring to folder/name.gds.

    extra_labels holds (text, net) pairs, each a Metal2 text on that net's lowest bus,
    or 2000 nm left of all metal where net is None. turn rotates the whole cell by 90 degrees.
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

    for f in fingers:
        if f.rotated and (f.drain or f.net == TIE):
            raise ValueError("a rotated finger takes neither a drain nor TIE")
    nets = sorted({f.net for f in fingers if f.net != TIE} | {f.drain for f in fingers if f.drain}
                  | set(extra_nets))
    rows_k = sorted({_row_of(f) for f in fingers}) or [0]
    x_lo = min((f.x - 700 if f.rotated else f.x - ACTIV_EXT for f in fingers), default=-ACTIV_EXT)
    x_hi = max((f.x + f.w if f.rotated else f.x + f.l + ACTIV_EXT for f in fingers), default=ACTIV_EXT)
    riser_x = {n: x_hi + 1000 + k * BUS_STEP for k, n in enumerate(nets)}
    multi_row = len(rows_k) > 1

    bus_y: dict[str, list[int]] = {n: [] for n in nets}
    for rk in rows_k:
        in_row = [f for f in fingers if _row_of(f) == rk]
        row_top = max((_top(f) for f in in_row), default=W)

        # Buses
        for k, n in enumerate(nets):
            by = row_top + BUS_OFFSET + k * BUS_STEP
            bus_y[n].append(by)
            right = riser_x[n] + BUS_H if multi_row else x_hi
            _box(m2, x_lo, by, right, by + BUS_H)
            if multi_row:
                _box(v2, riser_x[n] + 55, by + 55, riser_x[n] + 245, by + 245)

        for f in in_row:
            # Rotated finger, poly pad on the left
            if f.rotated:
                ym = f.y + f.l // 2
                by = bus_y[f.net][-1]
                _box(activ, f.x, f.y - ACTIV_EXT, f.x + f.w, f.y + f.l + ACTIV_EXT)
                _box(poly, f.x - 400, f.y, f.x + f.w + 180, f.y + f.l)
                _box(poly, f.x - 700, ym - 150, f.x - 400, ym + 150)
                _box(cont, f.x - 630, ym - 80, f.x - 470, ym + 80)
                _box(m1, f.x - 650, ym - 100, f.x - 450, by + BUS_H)
                _box(v1, f.x - 645, by + 55, f.x - 455, by + 245)
                continue

            # Finger, poly pad on top
            xc = f.x + f.l // 2
            ym = f.y + f.w // 2
            top_y = f.y + f.w
            _box(activ, f.x - ACTIV_EXT, f.y, f.x + f.l + ACTIV_EXT, top_y)
            _box(poly, f.x, f.y - 180, f.x + f.l, top_y + 400)
            _box(poly, xc - 150, top_y + 400, xc + 150, top_y + 700)
            _box(cont, xc - 80, top_y + 470, xc + 80, top_y + 630)
            if f.net == TIE:
                _box(cont, f.x - 380, ym - 80, f.x - 220, ym + 80)
                _box(m1, f.x - 400, ym - 100, f.x - 200, top_y + 650)
                _box(m1, f.x - 400, top_y + 420, xc + 100, top_y + 650)
            else:
                by = bus_y[f.net][-1]
                _box(m1, xc - 100, top_y + 420, xc + 100, by + BUS_H)
                _box(v1, xc - 95, by + 55, xc + 95, by + 245)

            # Drain contact on the right diffusion
            if f.drain:
                xd = f.x + f.l
                by = bus_y[f.drain][-1]
                _box(cont, xd + 100, ym - 80, xd + 260, ym + 80)
                _box(m1, xd + 80, ym - 100, xd + 280, by + BUS_H)
                _box(v1, xd + 85, by + 55, xd + 275, by + 245)

    # Risers and labels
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

    if turn:
        top.transform(db.Trans(db.Trans.R90))
    path = Path(folder) / f"{name}.gds"
    ly.write(str(path))
    return path


def write_gate_pad(folder, name: str, covered: bool) -> Path:
    """One poly box over one Activ box, labelled G on Metal1.

    covered: the poly covers the Activ whole (no diffusion beside the gate);
    otherwise the poly is an island inside the Activ (diffusion on all four sides).
    """
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    act, poly = (0, 0, 2000, 2000), (900, 900, 1100, 1100)
    if covered:
        act, poly = (900, 900, 1100, 1100), (0, 0, 2000, 2000)
    top.shapes(ly.layer(*tech.ACTIV)).insert(db.Box(*act))
    top.shapes(ly.layer(*tech.GATPOLY)).insert(db.Box(*poly))
    top.shapes(ly.layer(*tech.GATPOLY)).insert(db.Box(2000, 0, 2600, 600))
    top.shapes(ly.layer(*tech.CONT)).insert(db.Box(2220, 220, 2380, 380))
    top.shapes(ly.layer(*tech.METAL1)).insert(db.Box(2200, 200, 2400, 400))
    top.shapes(ly.layer(*tech.METAL1_TEXT)).insert(db.Text("G", db.Trans(db.Vector(2300, 300))))
    path = Path(folder) / f"{name}.gds"
    ly.write(str(path))
    return path


def write_no_devices(folder, cell: str = "TOP") -> Path:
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
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


# ---- MIM arrays -------------------------------------------------------------
# A unit is a MIM square with one Vmim, a TopMetal1 pad and a Metal5 plate. Its
# TopMetal1 stub runs right over a channel holding one TopMetal2 track per
# capacitor, and joins its own track by a TopVia2. Dummies tie the stub to the
# channel's Metal5 shield with a TopVia1. Signal plates reach a Metal4 comb by
# one Via4 each, so the wiring never decides a centroid.
MIM_W      = 4000
MIM_PX     = 12000
MIM_PY     = 6000
MIM_ENC    = 600
TRACK_STEP = 2000
DUMMY      = "*"      # dummy unit in a pattern; "." leaves the place empty


def write_mims(folder, name: str, pattern: list[str], *, nets=("A", "B"), dummy="VSS",
               bottom="BOT", moved=None, no_plate=(), cell="TOP") -> Path:
    """Writes a MIM array; pattern rows run top down, letter k is nets[k].

    moved maps (row, column) of the pattern to a (dx, dy) shift of that unit's
    MIM, Vmim, pad and plate; no_plate lists places whose unit has no Metal5.
    """
    moved = moved or {}
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def sh(ld):
        return top.shapes(ly.layer(*ld))

    n_rows, n_cols = len(pattern), max(len(r) for r in pattern)
    letters = [chr(ord("A") + k) for k in range(len(nets))]
    y_top = (n_rows - 1) * MIM_PY + MIM_W
    y_low = -MIM_ENC - 1400
    bus_y = [y_top + 2000 + k * TRACK_STEP for k in range(len(nets))]
    x_right = (n_cols - 1) * MIM_PX + MIM_W + 8000

    for i, line in enumerate(pattern):
        r = n_rows - 1 - i
        for c, ch in enumerate(line):
            if ch == ".":
                continue
            dx, dy = moved.get((i, c), (0, 0))
            x, y = c * MIM_PX, r * MIM_PY
            ux, uy = x + dx, y + dy
            _box(sh(tech.MIM), ux, uy, ux + MIM_W, uy + MIM_W)
            _box(sh(tech.VMIM), ux + 1500, uy + 1500, ux + 2500, uy + 2500)
            _box(sh(tech.TOPMETAL1), ux, uy, ux + MIM_W, uy + MIM_W)
            if (i, c) not in no_plate:
                _box(sh(tech.METAL5), ux - MIM_ENC, uy - MIM_ENC, ux + MIM_W + MIM_ENC, uy + MIM_W + MIM_ENC)
            _box(sh(tech.TOPMETAL1), x + MIM_W - 500, y + 1000, x + MIM_W + 7500, y + 3000)
            if ch == DUMMY:
                _box(sh(tech.TOPVIA1), x + MIM_W + 1300, y + 1800, x + MIM_W + 1700, y + 2200)
                _box(sh(tech.METAL5), x + MIM_W + MIM_ENC, y - MIM_ENC, x + MIM_W + 1200, y + MIM_W + MIM_ENC)
                continue
            k = letters.index(ch)
            tx = x + MIM_W + 2000 + k * TRACK_STEP
            _box(sh(tech.TOPVIA2), tx + 200, y + 1800, tx + 800, y + 2400)
            _box(sh(tech.VIA4), x - 500, y - 500, x - 300, y - 300)
            _box(sh(tech.METAL4), -4000, y - 550, x - 250, y - 250)

    # Channels, shields, tracks and buses
    for c in range(n_cols):
        x = c * MIM_PX
        _box(sh(tech.METAL5), x + MIM_W + 1200, y_low, x + MIM_W + 8000 - 1200, y_top + MIM_ENC)
        for k in range(len(nets)):
            tx = x + MIM_W + 2000 + k * TRACK_STEP
            _box(sh(tech.TOPMETAL2), tx, y_low, tx + 1000, bus_y[-1] + 1000)
            _box(sh(tech.TOPVIA2), tx + 200, bus_y[k] + 200, tx + 800, bus_y[k] + 800)
    _box(sh(tech.METAL5), 0, y_low, x_right, y_low + 800)
    _box(sh(tech.METAL4), -4000, -MIM_ENC, -3000, y_top)
    for k, n in enumerate(nets):
        _box(sh(tech.TOPMETAL1), 0, bus_y[k], x_right, bus_y[k] + 1000)
        sh(tech.TOPMETAL1_TEXT).insert(db.Text(n, db.Trans(db.Vector(500, bus_y[k] + 500))))
    sh(tech.METAL5_TEXT).insert(db.Text(dummy, db.Trans(db.Vector(500, y_low + 400))))
    sh(tech.METAL4_TEXT).insert(db.Text(bottom, db.Trans(db.Vector(-3500, 0))))

    path = Path(folder) / f"{name}.gds"
    ly.write(str(path))
    return path


# ---- rppd arrays ------------------------------------------------------------
# A segment is a PolyRes body with a GatPoly head on its bottom (tail) and top
# (head) edge, each carrying a Cont bar and a Metal1 pad. A Metal1 riser takes
# each pad to its net's Metal2 track, above the array for heads and below it for
# tails. A net on both sides joins its two tracks by a Metal3 riser on the right.
RES_W       = 2000
RES_L       = 4400
RES_PITCH   = 2500
HEAD_L      = 500
TRACK_GAP   = 1000     # array edge to the nearest track
RING_WIDTH  = 400      # ring Activ and Metal1
RING_CNT    = 160
RING_PITCH  = 340      # Cnt.a + Cnt.b
RING_MARGIN = 1000     # drawn wiring to the ring's inner edge


@dataclass(frozen=True)
class Res:
    x: int                      # body left edge
    y: int                      # body bottom edge
    head: str | None            # net of the top head; None draws no top head
    tail: str | None            # net of the bottom head; None draws no bottom head
    third: bool = False         # a loose GatPoly head on the body's right edge


def parallel(pattern: str, tail: str = "C", dummy: str = "VSS", x0: int = 0) -> list[Res]:
    """A row from a pattern such as "D B B A B B D": heads on their letter, tails on tail,
    D a dummy with both ends on dummy."""
    out = []
    for i, ch in enumerate(pattern.split()):
        nets = (dummy, dummy) if ch == "D" else (ch, tail)
        out.append(Res(x0 + i * RES_PITCH, 0, *nets))
    return out


def series(pattern: str, tail: str = "C", dummy: str = "VSS") -> tuple[list[Res], set[str]]:
    """A row in which each letter's segments form one chain, left to right: the first
    head on the letter, then tail to tail, head to head, and the free end on tail.
    Returns the segments and the unlabelled link nets."""
    letters = pattern.split()
    segs = parallel(pattern, tail, dummy)
    links = set()
    for letter in sorted(set(letters) - {"D"}):
        chain = [i for i, ch in enumerate(letters) if ch == letter]
        ends = [[letter, None] for _ in chain]      # [head, tail]
        for k in range(len(chain) - 1):
            link = f"{letter.lower()}{k + 1}"
            links.add(link)
            side = 1 if k % 2 == 0 else 0
            ends[k][side] = ends[k + 1][side] = link
        ends[-1][1 if len(chain) % 2 else 0] = tail
        for i, (head, tail_net) in zip(chain, ends):
            segs[i] = replace(segs[i], head=head, tail=tail_net)
    return segs, links


def moved_res(segs: list[Res], index: int, dx: int = 0, dy: int = 0) -> list[Res]:
    out = list(segs)
    out[index] = replace(out[index], x=out[index].x + dx, y=out[index].y + dy)
    return out


def with_ends(segs: list[Res], index: int, head: str | None = "", tail: str | None = "") -> list[Res]:
    """The segment at index with a new head or tail net; "" keeps it."""
    out = list(segs)
    s = out[index]
    out[index] = replace(s, head=s.head if head == "" else head, tail=s.tail if tail == "" else tail)
    return out


def write_rppd(folder, name: str, segs: list[Res], *, unlabelled=(), ring: bool = False,
               leave_out: bool = False, nsd: bool = False, short_salblock: bool = False,
               turn: bool = False, cell: str = "TOP") -> Path:
    """Writes rppd segments and their wiring to folder/name.gds.

    ring draws a ptap ring tied to VSS around everything; leave_out puts its right
    side between the last two segments. nsd covers the cell with nSD (rhigh),
    short_salblock ends SalBlock 1 um below the top of the bodies, and turn rotates
    the whole cell by 90 degrees.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def sh(ld):
        return top.shapes(ly.layer(*ld))

    x_lo = min(s.x for s in segs) - 1000
    x_hi = max(s.x + RES_W for s in segs) + 1000
    y_hi = max(s.y + RES_L for s in segs) + HEAD_L
    y_lo = min(s.y for s in segs) - HEAD_L
    top_nets = sorted({s.head for s in segs if s.head})
    low_nets = sorted({s.tail for s in segs if s.tail})
    track = {("head", n): y_hi + TRACK_GAP + k * BUS_STEP for k, n in enumerate(top_nets)}
    track |= {("tail", n): y_lo - TRACK_GAP - BUS_H - k * BUS_STEP for k, n in enumerate(low_nets)}
    both = [n for n in top_nets if n in low_nets]
    riser_x = {n: x_hi + 500 + k * BUS_STEP for k, n in enumerate(both)}

    # Ring centre line, a whole number of contact pitches a side
    if ring:
        ys = sorted(track.values())
        right = x_hi + RING_MARGIN + len(riser_x) * BUS_STEP
        if leave_out:
            last = max(segs, key=lambda s: s.x)
            right = (last.x + max(s.x + RES_W for s in segs if s is not last)) // 2
        left = right - -(-(right - x_lo + RING_MARGIN) // RING_PITCH) * RING_PITCH
        bottom = ys[0] - RING_MARGIN
        top_y = bottom + -(-(ys[-1] + BUS_H + RING_MARGIN - bottom) // RING_PITCH) * RING_PITCH

    # Segments
    for s in segs:
        _box(sh(tech.POLYRES), s.x, s.y, s.x + RES_W, s.y + RES_L)
        xc = s.x + RES_W // 2
        for side, net, y0 in (("head", s.head, s.y + RES_L), ("tail", s.tail, s.y - HEAD_L)):
            if net is None:
                continue
            _box(sh(tech.GATPOLY), s.x, y0, s.x + RES_W, y0 + HEAD_L)
            _box(sh(tech.CONT), s.x + 200, y0 + 170, s.x + RES_W - 200, y0 + 330)
            _box(sh(tech.METAL1), s.x + 150, y0 + 120, s.x + RES_W - 150, y0 + 380)
            ty = track[(side, net)]
            if side == "head":
                _box(sh(tech.METAL1), xc - 150, y0 + 380, xc + 150, ty + BUS_H)
            else:
                _box(sh(tech.METAL1), xc - 150, ty, xc + 150, y0 + 120)
            _box(sh(tech.VIA1), xc - 95, ty + 55, xc + 95, ty + 245)
        if s.third:
            ym = s.y + RES_L // 2
            _box(sh(tech.GATPOLY), s.x + RES_W, ym - 200, s.x + RES_W + 300, ym + 200)

    # Tracks, risers and labels
    for (side, net), ty in track.items():
        start = left - RING_WIDTH // 2 if ring and net == "VSS" else x_lo
        end = riser_x[net] + BUS_H if net in riser_x else x_hi
        _box(sh(tech.METAL2), start, ty, end, ty + BUS_H)
        if net in riser_x:
            _box(sh(tech.VIA2), riser_x[net] + 55, ty + 55, riser_x[net] + 245, ty + 245)
    for net, rx in riser_x.items():
        _box(sh(tech.METAL3), rx, track[("tail", net)], rx + BUS_H, track[("head", net)] + BUS_H)
    for net in top_nets + [n for n in low_nets if n not in top_nets]:
        if net in unlabelled:
            continue
        ty = track[("head", net)] if net in top_nets else track[("tail", net)]
        _box(sh(tech.METAL2_PIN), x_lo, ty, x_lo + 400, ty + BUS_H)
        sh(tech.METAL2_TEXT).insert(db.Text(net, db.Trans(db.Vector(x_lo + 200, ty + BUS_H // 2))))

    # Markers
    bodies = db.Region([db.Box(s.x, s.y, s.x + RES_W, s.y + RES_L) for s in segs]).bbox()
    salblock_top = bodies.top - (1000 if short_salblock else 0)
    _box(sh(tech.SALBLOCK), bodies.left - 200, bodies.bottom, bodies.right + 200, salblock_top)
    outer = top.bbox()

    # Ring tied to VSS
    if ring:
        h = RING_WIDTH // 2
        for layer in (tech.ACTIV, tech.METAL1):
            frame = db.Region(db.Box(left - h, bottom - h, right + h, top_y + h))
            frame -= db.Region(db.Box(left + h, bottom + h, right - h, top_y - h))
            sh(layer).insert(frame)
        xs = range(left, right + 1, RING_PITCH)
        ys_c = range(bottom, top_y + 1, RING_PITCH)
        centres = {(x, bottom) for x in xs} | {(x, top_y) for x in xs} | \
            {(left, y) for y in ys_c} | {(right, y) for y in ys_c}
        for x, y in centres:
            _box(sh(tech.CONT), x - RING_CNT // 2, y - RING_CNT // 2, x + RING_CNT // 2, y + RING_CNT // 2)
        vss = track.get(("head", "VSS"), track.get(("tail", "VSS")))
        _box(sh(tech.VIA1), left - 95, vss + 55, left + 95, vss + 245)
        outer = top.bbox()
    _box(sh(tech.PSD), outer.left - 300, outer.bottom - 300, outer.right + 300, outer.top + 300)
    if nsd:
        _box(sh(tech.NSD), outer.left - 300, outer.bottom - 300, outer.right + 300, outer.top + 300)

    if turn:
        top.transform(db.Trans(db.Trans.R90))
    path = Path(folder) / f"{name}.gds"
    ly.write(str(path))
    return path
