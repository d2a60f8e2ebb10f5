# ----------------------------------------------------------------------------
# caparray.py  Common-centroid cap_cmim unit array generator
# ----------------------------------------------------------------------------
from __future__ import annotations

import string
from fractions import Fraction

import klayout.db as db

from suiro import devices, draw, tech
from suiro.draw import grid_down

# ---- Geometry (um) ----------------------------------------------------------
STUB_W        = 2.00    # TopMetal1 stub, TopVia2 with 0.55 enclosure
TRACK_W       = tech.TM2_WIDTH
TRACK_SPACE   = tech.TM2_SPACE
SHIELD_MARGIN = 1.50    # shield edge to the outer track
M5_GAP        = 0.60    # bottom-plate strip to shield
ROW_GAP       = 2.00    # MIM to MIM in a column: one Via4 row at more than MIM_VIA4 from both
BUS_W         = 2.00    # TopMetal1 bus of one capacitor
BUS_SPACE     = 2.00
BUS_GAP       = 2.00    # top dummy row's MIM to the first bus
BOT_W         = 2.00    # Metal4 bottom-plate bus, in one row gap
W_MIN         = 2.40    # two Vmim columns, so the PCell's TopMetal1 meets TM1.a beside the stub
L_MIN         = 2.00    # the stub's width

# ---- Capacitance (cornerCAP.lib, capacitors_mod.lib) ------------------------
CAREA   = 1.5e-3    # pF/um^2, cap_carea at tt
CPERI   = 40e-6     # pF/um, CJSW
CAP_MAX = 8.0       # pF, the PCell's cmim_maxC

LETTERS = string.ascii_uppercase


# ---- Pattern ----------------------------------------------------------------
DUMMY = "."    # interior dummy unit in a pattern


def _shape(total: int, odd: bool) -> tuple[int, int] | None:
    """Rows and columns of the squarest core of total places with at least two rows."""
    best = None
    for rows in range(2, total + 1):
        if total % rows:
            continue
        cols = total // rows
        if cols < rows:
            break
        if odd and (rows % 2 == 0 or cols % 2 == 0):
            continue
        best = (rows, cols)
    return best


def _core(units: int, odd: bool) -> tuple[int, int]:
    """The smallest core that holds the units point-symmetrically, squarest first.

    A core with a centre place gives it to the odd capacitor, or else to a dummy;
    every other dummy has its image through the centre, so any size serves unless
    an odd count needs a centre.
    """
    total = units
    while (shape := _shape(total, odd)) is None:
        total += 1
    return shape


def _dummy_places(rows: int, cols: int, dummies: int) -> set[tuple[int, int]]:
    """Point-symmetric places of the interior dummies, farthest from the centre first."""
    places = set()
    if dummies % 2:
        places.add((rows // 2, cols // 2))
    order = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda p: (-((2 * p[0] - rows + 1) ** 2 + (2 * p[1] - cols + 1) ** 2), p))
    for r, c in order:
        if len(places) == dummies:
            break
        image = (rows - 1 - r, cols - 1 - c)
        if (r, c) in places or image == (r, c):
            continue
        places.update({(r, c), image})
    return places


def default_pattern(counts: list[int]) -> list[str]:
    """A point-symmetric core: each unit and its mirror image through the centre
    belong to one capacitor, and a capacitor with an odd count takes the centre.
    Where the units fill no such core, the smallest one that holds them takes
    interior dummies in point-symmetric pairs, at the corners first."""
    odd = [i for i, n in enumerate(counts) if n % 2]
    if len(odd) > 1:
        raise devices.SizeError(f"counts {counts}: more than one odd count cannot share the centre, so give a"
                                " pattern or make every count but one even")
    units = sum(counts)
    rows, cols = _core(units, bool(odd))
    grid = [[""] * cols for _ in range(rows)]
    for r, c in _dummy_places(rows, cols, rows * cols - units):
        grid[r][c] = DUMMY
    left = list(counts)
    if odd:
        grid[rows // 2][cols // 2] = LETTERS[odd[0]]
        left[odd[0]] -= 1

    # Pairs in reading order, each to the capacitor with the most of its count left
    for r in range(rows):
        for c in range(cols):
            if grid[r][c] or (r, c) > (rows - 1 - r, cols - 1 - c):
                continue
            i = max((i for i in range(len(counts)) if left[i] >= 2),
                    key=lambda i: (Fraction(left[i], counts[i]), -i))
            grid[r][c] = grid[rows - 1 - r][cols - 1 - c] = LETTERS[i]
            left[i] -= 2
    return ["".join(row) for row in grid]


def check_pattern(pattern: list[str], counts: list[int]) -> None:
    """Refuses a pattern that is not rectangular, does not hold the counts, or
    whose capacitors do not share one centroid."""
    if not pattern or not pattern[0]:
        raise devices.SizeError("pattern: empty")
    cols = len(pattern[0])
    if any(len(row) != cols for row in pattern):
        raise devices.SizeError(f"pattern {pattern}: rows of unequal length")
    if len(pattern) < 2:
        raise devices.SizeError(f"pattern {pattern}: one row leaves no gap for the bottom plate's Via4 row;"
                                " give two rows or more")
    names = LETTERS[:len(counts)]
    for row in pattern:
        for ch in row:
            if ch not in names and ch != DUMMY:
                raise devices.SizeError(f"pattern {pattern}: unit {ch!r} is not one of {', '.join(names)}"
                                        f" or {DUMMY!r} for a dummy")
    for i, n in enumerate(counts):
        found = sum(row.count(LETTERS[i]) for row in pattern)
        if found != n:
            raise devices.SizeError(f"pattern {pattern}: {found} units of {LETTERS[i]}, counts ask {n}")

    # Sums of unit positions, cross-multiplied by the counts
    sums = []
    for i in range(len(counts)):
        cells = [(r, c) for r, row in enumerate(pattern) for c, ch in enumerate(row) if ch == LETTERS[i]]
        sums.append((sum(c for _, c in cells), sum(r for r, _ in cells)))
    for i in range(1, len(counts)):
        for axis, name in ((0, "column"), (1, "row")):
            if sums[i][axis] * counts[0] != sums[0][axis] * counts[i]:
                a = Fraction(sums[0][axis], counts[0])
                b = Fraction(sums[i][axis], counts[i])
                raise devices.SizeError(
                    f"pattern {pattern}: the mean {name} of {LETTERS[i]} ({float(b):.3f}) differs from"
                    f" that of A ({float(a):.3f}); the pattern is not common-centroid")


# ---- Size checks ------------------------------------------------------------
def check_size(w: float, l: float) -> float:
    """Refuses a unit the kit or the wiring cannot draw; returns its capacitance in pF."""
    devices.check_grid(w=w, l=l)
    if l < L_MIN - 1e-9:
        raise devices.SizeError(f"l = {l} um is below {L_MIN} um, the top-plate stub's width"
                                f" (MIM.a alone allows {tech.MIM_MIN} um)")
    if w < W_MIN - 1e-9:
        raise devices.SizeError(f"w = {w} um is below {W_MIN} um: the PCell's TopMetal1 over one Vmim column"
                                " is narrower than TM1.a")
    if w * l > tech.MIM_AREA_MAX + 1e-9:
        raise devices.SizeError(f"unit area {w * l:.2f} um^2 is above MIM.g ({tech.MIM_AREA_MAX} um^2)")
    c = CAREA * w * l + CPERI * 2 * (w + l)
    if c > CAP_MAX + 1e-9:
        raise devices.SizeError(f"unit capacitance {c:.3f} pF is above the PCell's {CAP_MAX} pF")
    return c


# ---- Generator --------------------------------------------------------------
def _runs(taken: list[bool]) -> list[tuple[int, int]]:
    """First and last row, counted from 1, of every run of taken places."""
    runs, start = [], None
    for i, t in enumerate(taken + [False], start=1):
        if t and start is None:
            start = i
        elif not t and start is not None:
            runs.append((start, i - 1))
            start = None
    return runs


def _via_gap(r1: int, r2: int, main: int) -> int:
    """Row gap of a strip's Via4 row, as the grid row below it: the main gap if the
    strip spans it, else the nearest gap inside the strip, else the gap next to a
    lone unit on the side of the main gap."""
    if r1 <= main < r2:
        return main
    if r2 > r1:
        return r1 if main < r1 else r2 - 1
    return r1 if r1 <= main else r1 - 1


def _cmim(layout, w, l):
    """The kit's cmim and the left edge of its TopMetal1, in um of its own frame."""
    cell = devices.pcell(layout, "cmim", {"w": devices._um(w), "l": devices._um(l)})
    pad = db.Region(cell.begin_shapes_rec(layout.layer(*tech.TOPMETAL1))).bbox()
    return cell, round(pad.left * layout.dbu, 4)


def caparray(layout, name: str, w: float, l: float, caps: list[str], counts: list[int],
             pattern: list[str] | None = None, bottom: str = "BOT", dummy: str = "VSS"):
    """An array of equal w x l cap_cmim units in a ring of dummy units.

    caps names the top-plate port of each capacitor, counts its units; pattern rows
    run top down, letter A for caps[0], B for caps[1] and so on, and "." for an
    interior dummy. All capacitors share
    the bottom plate. Dummy units have both plates on the dummy port, which also
    carries the Metal5 shields under the top-plate tracks.
    """
    if len(caps) != len(counts) or not caps:
        raise devices.SizeError(f"caps {caps} and counts {counts}: one count for each capacitor")
    if len(set(caps)) != len(caps) or {bottom, dummy} & set(caps) or bottom == dummy:
        raise devices.SizeError(f"ports {caps}, {bottom}, {dummy}: every port needs its own name")
    if len(caps) > len(LETTERS):
        raise devices.SizeError(f"{len(caps)} capacitors: at most {len(LETTERS)}")
    devices.check_counts(counts)
    check_size(w, l)
    if pattern is None:
        pattern = default_pattern(counts)
    check_pattern(pattern, counts)

    top = layout.create_cell(name)
    unit, pad_x = _cmim(layout, w, l)
    k = len(caps)
    rows, cols = len(pattern), len(pattern[0])
    n_rows, n_cols = rows + 2, cols + 2

    # Pitches
    tracks_w = k * TRACK_W + (k - 1) * TRACK_SPACE
    shield_w = tracks_w + 2 * SHIELD_MARGIN
    channel = 2 * tech.MIM_M5_ENC + 2 * M5_GAP + shield_w
    px = round(w + channel, 4)
    py = round(l + ROW_GAP, 4)
    enc = tech.MIM_M5_ENC

    def x0(c):
        return round(c * px, 4)

    def y0(r):
        return round(r * py, 4)

    def gap_y(g):
        return round(y0(g) + l + ROW_GAP / 2, 4)

    def shield_x(c):
        left = round(x0(c) + w + enc + M5_GAP, 4)
        return left, round(left + shield_w, 4)

    def track_x(c, j):
        left = round(shield_x(c)[0] + SHIELD_MARGIN + j * (TRACK_W + TRACK_SPACE), 4)
        return left, round(left + TRACK_W, 4)

    # Site of grid (r, c), r from the bottom: a capacitor index, or None for a dummy
    def site(r, c):
        if 1 <= r <= rows and 1 <= c <= cols and pattern[rows - r][c - 1] != DUMMY:
            return LETTERS.index(pattern[rows - r][c - 1])
        return None

    stub_dy = grid_down(l / 2 - STUB_W / 2)
    y_low = round(y0(0) - enc, 4)
    y_bus = [round(y0(n_rows - 1) + l + BUS_GAP + j * (BUS_W + BUS_SPACE), 4) for j in range(k)]
    y_high = round(y_bus[-1] + BUS_W, 4)

    # Units, stubs and their vias
    for r in range(n_rows):
        for c in range(n_cols):
            x, y = x0(c), y0(r)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(draw.dbu(x), draw.dbu(y))))
            sx1, sx2 = shield_x(c)
            ys1 = round(y + stub_dy, 4)
            ys2 = round(ys1 + STUB_W, 4)
            # The stub spans the pad, which a small unit's stub covers whole
            draw.rect(top, tech.TOPMETAL1, x + pad_x, ys1, sx2 - 1.0, ys2)
            cap = site(r, c)
            if cap is not None:
                tx1, tx2 = track_x(c, cap)
                cx, cy = (tx1 + tx2) / 2, (ys1 + ys2) / 2
                h = tech.TV2_SIZE / 2
                draw.rect(top, tech.TOPVIA2, cx - h, cy - h, cx + h, cy + h)
                continue

            # Dummy: TopVia1 to the shield, plate joined to it
            vx = round(sx1 + tech.TV1_M5_ENC + 0.2, 4)
            vy = round((ys1 + ys2) / 2 - tech.TV1_SIZE / 2, 4)
            for i in range(2):
                xv = round(vx + i * (tech.TV1_SIZE + tech.TV1_SPACE), 4)
                draw.rect(top, tech.TOPVIA1, xv, vy, xv + tech.TV1_SIZE, vy + tech.TV1_SIZE)
            draw.rect(top, tech.METAL5, x + w + enc, y - enc, sx1, y + l + enc)
            if r in (0, n_rows - 1) and c > 0:
                draw.rect(top, tech.METAL5, shield_x(c - 1)[1], y - enc, x - enc, y + l + enc)

    # Shields
    for c in range(n_cols):
        sx1, sx2 = shield_x(c)
        draw.rect(top, tech.METAL5, sx1, y_low, sx2, round(y0(n_rows - 1) + l + enc, 4))

    # Bottom-plate strips, one for each run of core units in a column, and their Via4 rows
    main_gap = rows // 2
    gaps = {main_gap}
    for c in range(1, cols + 1):
        x = x0(c)
        for r1, r2 in _runs([site(r, c) is not None for r in range(1, rows + 1)]):
            gap = _via_gap(r1, r2, main_gap)
            gaps.add(gap)
            y1, y2 = round(y0(r1) - enc, 4), round(y0(r2) + l + enc, 4)
            via_y1 = round(gap_y(gap) - tech.VN_SIZE / 2, 4)
            via_y2 = round(gap_y(gap) + tech.VN_SIZE / 2, 4)
            # A strip that reaches into the gap beside a dummy ends 0.255 um from its plate (Mn.e 0.24)
            y1 = min(y1, round(via_y1 - tech.VN_ENC, 4))
            y2 = max(y2, round(via_y2 + tech.VN_ENC, 4))
            draw.rect(top, tech.METAL5, x - enc, y1, x + w + enc, y2)
            draw.via_array(top, "Metal4", "Metal5", x - enc + tech.VN_ENC, via_y1, x + w + enc - tech.VN_ENC, via_y2)

    # Metal4 buses in every gap that holds a Via4 row, joined by a spine at the left
    bot_x1, bot_x2 = round(x0(0) - enc, 4), round(x0(cols) + w + enc, 4)
    for gap in sorted(gaps):
        draw.rect(top, tech.METAL4, bot_x1, gap_y(gap) - BOT_W / 2, bot_x2, gap_y(gap) + BOT_W / 2)
    if len(gaps) > 1:
        draw.rect(top, tech.METAL4, bot_x1, gap_y(min(gaps)) - BOT_W / 2,
                  bot_x1 + BOT_W, gap_y(max(gaps)) + BOT_W / 2)
    y = gap_y(main_gap)
    draw.label(top, "Metal4", bottom, bot_x1, y - BOT_W / 2, bot_x1 + 2.0, y + BOT_W / 2)

    # Tracks and buses
    bus_x1, bus_x2 = shield_x(1)[0], shield_x(cols)[1]
    for j, port in enumerate(caps):
        yb = y_bus[j]
        draw.rect(top, tech.TOPMETAL1, bus_x1, yb, bus_x2, yb + BUS_W)
        for c in range(1, cols + 1):
            tx1, tx2 = track_x(c, j)
            draw.rect(top, tech.TOPMETAL2, tx1, y_low, tx2, y_high)
            cx, cy = (tx1 + tx2) / 2, yb + BUS_W / 2
            h = tech.TV2_SIZE / 2
            draw.rect(top, tech.TOPVIA2, cx - h, cy - h, cx + h, cy + h)
        draw.label(top, "TopMetal1", port, bus_x1, yb, bus_x1 + 2.0, yb + BUS_W)

    # Dummy port on the first shield, clear of any MIM
    sx1 = shield_x(0)[0]
    draw.label(top, "Metal5", dummy, sx1, y_low, sx1 + 1.0, y_low + 1.0)
    return top
