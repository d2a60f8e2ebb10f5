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
def _shape(total: int, odd: bool) -> tuple[int, int]:
    """Rows and columns of the squarest core with at least two rows."""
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
    if best is None:
        raise devices.SizeError(
            f"{total} units fit no core of two rows or more that is point-symmetric"
            f"{' with a centre unit' if odd else ''}: give a pattern")
    return best


def default_pattern(counts: list[int]) -> list[str]:
    """A point-symmetric core: each unit and its mirror image through the centre
    belong to one capacitor, and a capacitor with an odd count takes the centre."""
    odd = [i for i, n in enumerate(counts) if n % 2]
    if len(odd) > 1:
        raise devices.SizeError(f"counts {counts}: more than one odd count cannot share the centre")
    rows, cols = _shape(sum(counts), bool(odd))
    grid = [[""] * cols for _ in range(rows)]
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
            if ch not in names:
                raise devices.SizeError(f"pattern {pattern}: unit {ch!r} is not one of {', '.join(names)}")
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
def _cmim(layout, w, l):
    """The kit's cmim and the left edge of its TopMetal1, in um of its own frame."""
    cell = layout.create_cell("cmim", devices.LIBRARY, {"w": devices._um(w), "l": devices._um(l)})
    if cell is None:
        raise RuntimeError(f"library {devices.LIBRARY} has no PCell cmim:"
                           " is KLAYOUT_PATH set to the kit's klayout folder?")
    pad = db.Region(cell.begin_shapes_rec(layout.layer(*tech.TOPMETAL1))).bbox()
    return cell, round(pad.left * layout.dbu, 4)


def caparray(layout, name: str, w: float, l: float, caps: list[str], counts: list[int],
             pattern: list[str] | None = None, bottom: str = "BOT", dummy: str = "VSS"):
    """An array of equal w x l cap_cmim units in a ring of dummy units.

    caps names the top-plate port of each capacitor, counts its units; pattern rows
    run top down, letter A for caps[0], B for caps[1] and so on. All capacitors share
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

    def shield_x(c):
        left = round(x0(c) + w + enc + M5_GAP, 4)
        return left, round(left + shield_w, 4)

    def track_x(c, j):
        left = round(shield_x(c)[0] + SHIELD_MARGIN + j * (TRACK_W + TRACK_SPACE), 4)
        return left, round(left + TRACK_W, 4)

    # Site of grid (r, c), r from the bottom: a capacitor index, or None for a dummy
    def site(r, c):
        if 1 <= r <= rows and 1 <= c <= cols:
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

    # Bottom-plate strips, Via4 rows and the Metal4 bus, in the row gap above grid row rows // 2
    gap_row = rows // 2
    gap_y = round(y0(gap_row) + l + ROW_GAP / 2, 4)
    for c in range(1, cols + 1):
        x = x0(c)
        draw.rect(top, tech.METAL5, x - enc, y0(1) - enc, x + w + enc, y0(rows) + l + enc)
        draw.via_array(top, "Metal4", "Metal5", x - enc + tech.VN_ENC, gap_y - tech.VN_SIZE / 2,
                       x + w + enc - tech.VN_ENC, gap_y + tech.VN_SIZE / 2)
    bot_x1, bot_x2 = round(x0(0) - enc, 4), round(x0(cols) + w + enc, 4)
    draw.rect(top, tech.METAL4, bot_x1, gap_y - BOT_W / 2, bot_x2, gap_y + BOT_W / 2)
    draw.label(top, "Metal4", bottom, bot_x1, gap_y - BOT_W / 2, bot_x1 + 2.0, gap_y + BOT_W / 2)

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
