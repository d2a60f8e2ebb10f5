# ----------------------------------------------------------------------------
# resarray.py  Interleaved rppd segment array generator
# ----------------------------------------------------------------------------
from __future__ import annotations

import string
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from suiro import devices, draw, tech
from suiro.primitives.guardring import guardring

# ---- Geometry (um) ----------------------------------------------------------
GAP         = 1.00    # body to body; SalBlock edges 0.60 apart, Sal.b 0.42
STUB_INSET  = 0.02    # Metal2 stub edge inside the body edge, as the PCell's pad
TRACK_W     = 2.00    # Metal3 track
TRACK_SPACE = 0.60
CHANNEL_GAP = 0.60    # pad to the nearest track
STRAP_GAP   = 1.00    # last stub to the tail strap or the ring tie
STRAP_W     = 2.00    # Metal4 strap joining tail tracks on both sides
VIA_ROWS    = 3       # Vn.b1 asks a wider space of arrays over 3 x 3
W_MIN       = 0.50    # rppd_minW, Rppd.a
L_MIN       = 0.50    # rppd_minL

# ---- Resistance (cornerRES.lib, resistors_mod.lib) --------------------------
RSH   = 260.0       # Ohm/sq, rsh_rppd at typ
DW    = 0.012       # um, weff of the subcircuit plus xw of r3_cmc
RZ    = 35.0        # Ohm um, rzspec: end resistance times width, each end
RQRC  = 4.5         # Ohm um, end resistance left to extracted contacts (postsim)
TC1   = 170e-6      # 1/K, body
TC2   = 0.4e-6      # 1/K^2, body
TC1RC = -950e-6     # 1/K, ends
TNOM  = 27.0        # C

CONNECTIONS = ("series", "parallel")
LETTERS     = string.ascii_uppercase


def segment_ohm(w: float, l: float, rsh: float = RSH, temp: float = TNOM, postsim: bool = False) -> float:
    """Body and end resistance of one straight segment, as the kit's rppd model."""
    dt = temp - TNOM
    body = rsh * l / (w + DW) * (1 + TC1 * dt + TC2 * dt * dt)
    ends = 2 * (RZ - (RQRC if postsim else 0.0)) / w * (1 + TC1RC * dt)
    return body + ends


# ---- Pattern ----------------------------------------------------------------
def default_pattern(counts: list[int]) -> str:
    """A palindrome: each resistor's half spread evenly over the half row, and the
    one odd count, if any, in the centre."""
    odd = [i for i, n in enumerate(counts) if n % 2]
    if len(odd) > 1:
        raise devices.SizeError(f"counts {counts}: more than one odd count cannot share the centre of a row;"
                                " give a pattern")
    half = sum(counts) // 2
    want = [n // 2 for n in counts]
    placed = [0] * len(counts)
    left = ""
    for k in range(half):
        # The resistor furthest behind its even share so far
        i = max((i for i in range(len(counts)) if placed[i] < want[i]),
                key=lambda i: (Fraction(2 * k + 1, 2 * half) * want[i] - placed[i], -i))
        left += LETTERS[i]
        placed[i] += 1
    middle = LETTERS[odd[0]] if odd else ""
    return left + middle + left[::-1]


def check_pattern(pattern: str, counts: list[int]) -> None:
    """Refuses a pattern that does not hold the counts or whose resistors do not
    share one centroid."""
    if not pattern:
        raise devices.SizeError("pattern: empty")
    names = LETTERS[:len(counts)]
    for ch in pattern:
        if ch not in names:
            raise devices.SizeError(f"pattern {pattern}: segment {ch!r} is not one of {', '.join(names)}")
    sums = []
    for i, n in enumerate(counts):
        places = [k for k, ch in enumerate(pattern) if ch == LETTERS[i]]
        if len(places) != n:
            raise devices.SizeError(f"pattern {pattern}: {len(places)} segments of {LETTERS[i]}, counts ask {n}")
        sums.append(sum(places))
    for i in range(1, len(counts)):
        if sums[i] * counts[0] != sums[0] * counts[i]:
            a = Fraction(sums[0], counts[0])
            b = Fraction(sums[i], counts[i])
            raise devices.SizeError(f"pattern {pattern}: the mean place of {LETTERS[i]} ({float(b):.3f}) differs"
                                    f" from that of A ({float(a):.3f}); the pattern is not common-centroid")


# ---- Size checks ------------------------------------------------------------
def check_size(w: float, l: float) -> float:
    """Refuses a segment the kit or the wiring cannot draw; returns its resistance in Ohm."""
    devices.check_grid(w=w, l=l)
    if w < W_MIN - 1e-9:
        raise devices.SizeError(f"w = {w} um is below Rppd.a ({W_MIN} um)")
    if l < L_MIN - 1e-9:
        raise devices.SizeError(f"l = {l} um is below the PCell's least length ({L_MIN} um)")
    return segment_ohm(w, l)


# ---- Wiring plan ------------------------------------------------------------
@dataclass
class Track:
    """A Metal3 track on one side of the row, joining the stubs at places."""

    side: str          # "head" below the row, "tail" above it
    net: str
    places: list[int]  # row places whose stub lands on the track
    port: bool         # a port track spans the whole row
    level: int = 0     # 0 nearest the row


def plan(pattern: str, heads: list[str], tail: str, connect: str) -> list[Track]:
    """Tracks for the segments at row places 1 .. len(pattern); places 0 and
    len(pattern) + 1 are the dummies."""
    tracks = []
    tail_sides = set()
    for i, head in enumerate(heads):
        places = [k + 1 for k, ch in enumerate(pattern) if ch == LETTERS[i]]
        if connect == "parallel":
            tracks.append(Track("head", head, places, True))
            tail_sides.add("tail")
            continue

        # Series chain left to right: tails and heads joined in turn
        tracks.append(Track("head", head, places[:1], True))
        for j in range(len(places) - 1):
            side = "tail" if j % 2 == 0 else "head"
            tracks.append(Track(side, f"{head}_{j + 1}", places[j:j + 2], False))
        tail_sides.add("tail" if len(places) % 2 else "head")
    for side in ("head", "tail"):
        if side in tail_sides:
            places = []
            for i, head in enumerate(heads):
                mine = [k + 1 for k, ch in enumerate(pattern) if ch == LETTERS[i]]
                if connect == "parallel":
                    places += mine
                elif ("tail" if len(mine) % 2 else "head") == side:
                    places.append(mine[-1])
            tracks.append(Track(side, tail, sorted(places), True))

    # Levels: port tracks one each, link tracks shared where their spans do not meet
    for side in ("head", "tail"):
        ends: list[int] = []
        for t in sorted((t for t in tracks if t.side == side and not t.port), key=lambda t: min(t.places)):
            for k, end in enumerate(ends):
                if end < min(t.places):
                    t.level, ends[k] = k, max(t.places)
                    break
            else:
                t.level = len(ends)
                ends.append(max(t.places))
        for k, t in enumerate(t for t in tracks if t.side == side and t.port):
            t.level = len(ends) + k
    return tracks


# ---- Generator --------------------------------------------------------------
def _vias(cell, lower, upper, x1, y1, x2, y2):
    """A via array of at most VIA_ROWS rows, centred in y."""
    rows = min(VIA_ROWS, draw.via_count(y2 - y1, tech.VN_SIZE, tech.VN_SPACE))
    h = rows * tech.VN_SIZE + (rows - 1) * tech.VN_SPACE
    yc = (y1 + y2) / 2
    return draw.via_array(cell, lower, upper, x1, draw.grid_down(yc - h / 2), x2, draw.grid_up(yc + h / 2))


def _rppd(layout, w, l):
    """The kit's rppd and its head and tail pads, in um of its own frame."""
    cell = devices.pcell(layout, "rppd", {"w": devices._um(w), "l": devices._um(l), "b": "0", "ps": "0.18u"})
    d = layout.dbu
    pads = sorted((s.box.bottom * d, s.box.top * d)
                  for s in cell.shapes(layout.layer(*tech.METAL1)).each() if s.is_box())
    if len(pads) != 2:
        raise RuntimeError(f"PCell rppd w={w} l={l} drew {len(pads)} Metal1 pads, not 2")
    return cell, [(round(a, 4), round(b, 4)) for a, b in pads]


def resarray(layout, name: str, w: float, l: float, heads: list[str], counts: list[int],
             connect: str = "parallel", tail: str = "C", pattern: str | None = None, dummy: str = "VSS"):
    """A row of equal w x l rppd segments between two dummies, in a ptap ring.

    heads names the head port of each resistor and counts its segments; every
    resistor ends on the common tail port. pattern runs left to right, letter A
    for heads[0], B for heads[1] and so on. Dummies have both ends on the dummy
    port, which also ties the ring; the tail may be the dummy port.
    """
    if len(heads) != len(counts) or not heads:
        raise devices.SizeError(f"heads {heads} and counts {counts}: one count for each resistor")
    if len(set(heads)) != len(heads) or {tail, dummy} & set(heads):
        raise devices.SizeError(f"ports {heads}, {tail}, {dummy}: every head needs its own name")
    if len(heads) > len(LETTERS):
        raise devices.SizeError(f"{len(heads)} resistors: at most {len(LETTERS)}")
    if connect not in CONNECTIONS:
        raise devices.SizeError(f"connect {connect!r}: not one of {', '.join(CONNECTIONS)}")
    devices.check_counts(counts)
    check_size(w, l)
    if pattern is None:
        pattern = default_pattern(counts)
    check_pattern(pattern, counts)

    top = layout.create_cell(name)
    seg, ((hy1, hy2), (ty1, ty2)) = _rppd(layout, w, l)
    tracks = plan(pattern, heads, tail, connect)
    levels = {side: 1 + max((t.level for t in tracks if t.side == side), default=-1) for side in ("head", "tail")}
    n = len(pattern) + 2
    pitch = round(w + GAP, 4)

    def x0(k):
        return round(k * pitch, 4)

    def stub(k):
        return round(x0(k) + STUB_INSET, 4), round(x0(k) + w - STUB_INSET, 4)

    def track_y(side, level):
        """Bottom and top of a track."""
        if side == "head":
            y_top = round(hy1 - CHANNEL_GAP - level * (TRACK_W + TRACK_SPACE), 4)
            return round(y_top - TRACK_W, 4), y_top
        y_bot = round(ty2 + CHANNEL_GAP + level * (TRACK_W + TRACK_SPACE), 4)
        return y_bot, round(y_bot + TRACK_W, 4)

    head_end = track_y("head", levels["head"] - 1)[0] if levels["head"] else hy1
    tail_end = track_y("tail", levels["tail"] - 1)[1] if levels["tail"] else ty2

    # Segments, pads to stubs
    links = []
    for k in range(n):
        top.insert(db.CellInstArray(seg.cell_index(), db.Trans(draw.dbu(x0(k)), 0)))
        sx1, sx2 = stub(k)
        for y1, y2 in ((hy1, hy2), (ty1, ty2)):
            draw.via_array(top, "Metal1", "Metal2", sx1 + tech.V1_M1_ENC, y1 + tech.V1_M1_ENC,
                           sx2 - tech.V1_M1_ENC, y2 - tech.V1_M1_ENC)
        draw.rect(top, tech.METAL2, sx1, head_end, sx2, hy2)
        draw.rect(top, tech.METAL2, sx1, ty1, sx2, tail_end)
        if k in (0, n - 1):
            links += [(sx1, hy1, sx2, hy2), (sx1, ty1, sx2, ty2)]

    # Tracks and their Via2 arrays
    first, last = stub(0)[0], stub(n - 1)[1]
    centre = draw.grid_down((first + last) / 2)
    for t in tracks:
        y1, y2 = track_y(t.side, t.level)
        x1, x2 = (first, last) if t.port else (stub(min(t.places))[0], stub(max(t.places))[1])
        draw.rect(top, tech.METAL3, x1, y1, x2, y2)
        for k in t.places:
            sx1, sx2 = stub(k)
            _vias(top, "Metal2", "Metal3", sx1 + tech.VN_ENC, y1 + tech.VN_ENC, sx2 - tech.VN_ENC, y2 - tech.VN_ENC)

    # Tail tracks: to the ring, or joined by a strap where both sides hold one
    tails = [t for t in tracks if t.net == tail]
    xr = round(last + STRAP_GAP, 4)
    for t in tails:
        y1, y2 = track_y(t.side, t.level)
        if tail == dummy:
            xl = round(first - STRAP_GAP - STRAP_W, 4)
            for bx in (xl, xr):
                draw.rect(top, tech.METAL3, min(bx, first), y1, max(bx + STRAP_W, last), y2)
                for lower, upper in (("Metal1", "Metal2"), ("Metal2", "Metal3")):
                    draw.rect(top, tech.METALS[lower][0], bx, y1, bx + STRAP_W, y2)
                    _vias(top, lower, upper, bx + tech.VN_ENC, y1 + tech.VN_ENC, bx + STRAP_W - tech.VN_ENC,
                          y2 - tech.VN_ENC)
                links.append((bx, y1, bx + STRAP_W, y2))
        elif len(tails) == 2:
            draw.rect(top, tech.METAL3, last, y1, xr + STRAP_W, y2)
            _vias(top, "Metal3", "Metal4", xr + tech.VN_ENC, y1 + tech.VN_ENC, xr + STRAP_W - tech.VN_ENC,
                  y2 - tech.VN_ENC)
    if tail != dummy and len(tails) == 2:
        ys = [y for t in tails for y in track_y(t.side, t.level)]
        draw.rect(top, tech.METAL4, xr, min(ys), xr + STRAP_W, max(ys))

    # Port labels at the row's centre
    for t in tracks:
        if t.port and not (t.net == tail and (tail == dummy or t is not tails[0])):
            y1, y2 = track_y(t.side, t.level)
            draw.label(top, "Metal3", t.net, centre - 0.5, y1, centre + 0.5, y2)
    return guardring(top, kind="p", tie=dummy, links=links)
