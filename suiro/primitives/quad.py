# ----------------------------------------------------------------------------
# quad.py  Four-switch N-path quad generator
# ----------------------------------------------------------------------------
import klayout.db as db

from suiro import devices, draw, tech
from suiro.primitives.guardring import guardring

# ---- Arrangement ------------------------------------------------------------
SWITCHES = 4

# Unit order along a row, dummies added at both ends
PATTERN = [0, 1, 2, 3, 3, 2, 1, 0]

# Bus slot per switch, 0 gate side to 4 centre side
ROW_SLOTS = [
    {0: 4, 1: 3, 2: 1, 3: 0},   # row 1, top
    {0: 0, 1: 1, 2: 3, 3: 4},   # row 2, bottom, mirrored
]
RF_SLOT = 2

# Gate bus per switch, 0 next to the row
GATE_ORDER = [
    {0: 0, 1: 1, 2: 2, 3: 3},
    {0: 3, 1: 2, 2: 1, 3: 0},
]

# ---- Geometry (um) ----------------------------------------------------------
# RF and OUT buses share one width, because the centre feed of RF and the end
# feeds of OUT then give every switch the same bus resistance.
BUS_W        = 0.61    # two Via1 rows, Vn.c each side
BUS_SPACE    = 0.24    # Mn.e, wide Metal2
STRIP_W      = 0.21    # V1.a + 2 x V1.c
STRIP_EXT    = 0.10    # below the active, V1.c1 under the lowest Via1
GBUS_W       = 0.24    # gate bus, one Via1 with Vn.c, above Mn.a
GBUS_PITCH   = 0.45    # GBUS_W + Mn.b
GBUS_START   = 0.60    # first gate bus above the active top
STRAP_W      = 1.43    # Metal3 strap, four Via2 columns with Vn.c
STRAP_PITCH  = 1.67    # STRAP_W + Mn.e
STRAP_GAP    = 0.40    # row end to the first OUT strap
GSTRAP_W     = 0.40    # gate strap, one Via2 column
GSTRAP_PITCH = 0.64    # GSTRAP_W + Mn.e
LINE_W       = 1.11    # Metal4 OUT line, three Via3 rows with Vn.c1
LINE_PITCH   = 1.35    # LINE_W + Mn.e
ROW_GAP      = 5.60    # between the actives, holds the four Metal4 lines
RAIL_L       = 0.60    # ptap1 rail height
RAIL_START   = 2.45    # above the active top, past the fourth gate bus
VSS_STRAP_W  = 1.00    # Metal1 strap joining the two rails
END_MARGIN   = 0.60    # gate and OUT straps to the VSS straps
RING_LINK_H  = 1.00    # Metal1 link from each VSS strap to the guard ring


# ---- Generator --------------------------------------------------------------
def quad(layout, name="quad", finger_w=5.0, l=0.13, ring=True):
    """Each switch is four ng = 2 units of w = 2 x finger_w, two in each row.

    ring: a ptap guard ring around the whole quad, joined to both VSS straps.
    """
    # Bus slots from the centre side, as (bottom, height)
    slots, y = {}, 0.0
    for slot in (4, 3, 2, 1, 0):
        slots[slot] = (round(y, 3), BUS_W)
        y += BUS_W + BUS_SPACE

    # Size checks
    # The top Via1 row must keep V1.c1 (0.05 um) inside the strip, which ends at the active's top.
    min_fw = slots[0][0] + BUS_W - 0.005 + 0.05
    if finger_w + 1e-9 < min_fw:
        raise devices.SizeError(f"finger width {finger_w} um is below {min_fw:.3f} um: the five Metal2 buses over the active do not fit")
    if abs(finger_w / tech.GRID - round(finger_w / tech.GRID)) > 1e-6:
        raise devices.SizeError(f"finger width {finger_w} um is off the {tech.GRID} um grid")

    # Unit and row size
    top = layout.create_cell(name)
    unit = devices.Mos(layout, "nmos", 2 * finger_w, l, 2, bare=False)
    ax1, ay1, ax2, ay2 = unit.active
    uw = ax2 - ax1
    wf = ay2 - ay1
    # The pitch adds 0.03 um to Act.b to keep M1.b between the widened strips.
    pitch = draw.grid_up(uw + tech.ACT_SPACE + 0.03)
    n_units = len(PATTERN) + 2
    row_w = (n_units - 1) * pitch + uw
    xc = row_w / 2
    y0 = ROW_GAP / 2

    # Row-local y: active bottom at 0, gates on top; row 2 is mirrored
    mirrored = draw.Rows(top, y0)
    gy, R, V = mirrored.y, mirrored.rect, mirrored.vias

    def slot_y(slot):
        return slots[slot][0]

    def slot_top(slot):
        return slots[slot][0] + slots[slot][1]

    def gbus_y(index):
        return wf + GBUS_START + index * GBUS_PITCH

    # Strap positions
    left_strap = {k: -STRAP_GAP - k * STRAP_PITCH - STRAP_W for k in range(SWITCHES)}
    right_strap = {k: row_w + STRAP_GAP + (SWITCHES - 1 - k) * STRAP_PITCH for k in range(SWITCHES)}
    out_left_end = min(left_strap.values())
    g_strap = {k: out_left_end - END_MARGIN - k * GSTRAP_PITCH - GSTRAP_W for k in range(SWITCHES)}
    x_far_left = min(g_strap.values()) - END_MARGIN - VSS_STRAP_W
    x_far_right = max(right_strap.values()) + STRAP_W + END_MARGIN + VSS_STRAP_W

    # Rows of units
    for row in (0, 1):
        nets = [None] + PATTERN + [None]
        for u, k in enumerate(nets):
            x = u * pitch
            trans = db.Trans(0, False, draw.dbu(x), draw.dbu(y0)) if row == 0 else \
                db.Trans(db.Trans.M0, draw.dbu(x), draw.dbu(-y0))
            top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            strips = [(x + (s[0] + s[2]) / 2) for s in unit.strips]
            gcx = x + (ax1 + ax2) / 2
            g1 = unit.gates[0][0] + x
            g2 = unit.gates[-1][2] + x

            # Widened source/drain strips
            for sx in strips:
                R(tech.METAL1, row, sx - STRIP_W / 2, -STRIP_EXT, sx + STRIP_W / 2, wf)

            # Poly gate strap, one contact (Gat.d, Cnt.d, Cnt.e)
            R(tech.GATPOLY, row, g1, wf + 0.10, g2, wf + 0.48)
            R(tech.CONT, row, gcx - 0.08, wf + 0.25, gcx + 0.08, wf + 0.41)

            # Dummy tied to VSS
            if k is None:
                R(tech.METAL1, row, strips[0] - STRIP_W / 2, wf - 0.20, strips[-1] + STRIP_W / 2, wf + 0.46)
                R(tech.METAL1, row, gcx - STRIP_W / 2, wf + 0.20, gcx + STRIP_W / 2, wf + RAIL_START + 0.45)
                continue

            # Gate to its gate bus
            gb = gbus_y(GATE_ORDER[row][k])
            R(tech.METAL1, row, gcx - STRIP_W / 2, wf + 0.20, gcx + STRIP_W / 2, gb + 0.265)
            V("Metal1", "Metal2", row, gcx - 0.095, gb + 0.025, gcx + 0.095, gb + 0.215)

            # Middle strip to RF, outer strips to OUT
            for i, sx in enumerate(strips):
                slot = RF_SLOT if 0 < i < len(strips) - 1 else ROW_SLOTS[row][k]
                V("Metal1", "Metal2", row, sx - 0.095, slot_y(slot) + 0.005, sx + 0.095, slot_top(slot) - 0.005)

        # RF bus
        R(tech.METAL2, row, 0, slot_y(RF_SLOT), row_w, slot_top(RF_SLOT))

        for k in range(SWITCHES):
            # OUT bus between its straps
            b = slot_y(ROW_SLOTS[row][k])
            xl = left_strap[k] - 0.045
            xr = right_strap[k] + STRAP_W + 0.045
            R(tech.METAL2, row, xl, b, xr, b + BUS_W)
            for xs in (left_strap[k], right_strap[k]):
                V("Metal2", "Metal3", row, xs + 0.005, b + 0.005, xs + STRAP_W - 0.005, b + BUS_W - 0.005)

            # Gate bus from its strap
            gb = gbus_y(GATE_ORDER[row][k])
            R(tech.METAL2, row, g_strap[k] - 0.045, gb, row_w, gb + GBUS_W)
            V("Metal2", "Metal3", row, g_strap[k] + 0.005, gb + 0.025, g_strap[k] + GSTRAP_W - 0.005, gb + 0.215)

        # Tap rail
        ry = wf + RAIL_START
        tap = devices.ptap(layout, x_far_right - x_far_left, RAIL_L)
        tap_y = gy(row, ry) if row == 0 else gy(row, ry + RAIL_L)
        top.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, False, draw.dbu(x_far_left), draw.dbu(tap_y))))
        R(tech.METAL1, row, x_far_left, ry + 0.05, x_far_right, ry + RAIL_L - 0.05)

    # RF strap at the centre
    sx1 = draw.grid_down(xc - STRAP_W / 2)
    sx2 = sx1 + STRAP_W
    top_y = gy(0, slot_top(RF_SLOT)) + 0.045
    draw.rect(top, tech.METAL3, sx1, -top_y, sx2, top_y)
    for row in (0, 1):
        V("Metal2", "Metal3", row, sx1 + 0.005, slot_y(RF_SLOT) + 0.005, sx2 - 0.005, slot_top(RF_SLOT) - 0.005)
    draw.label(top, "Metal3", "RF", sx1, -0.2, sx2, 0.2)

    # OUT straps and Metal4 lines
    line_y = {k: -(SWITCHES * LINE_W + (SWITCHES - 1) * (LINE_PITCH - LINE_W)) / 2 + k * LINE_PITCH
              for k in range(SWITCHES)}
    for k in range(SWITCHES):
        y_top = gy(0, slot_y(ROW_SLOTS[0][k]) + BUS_W) + 0.045
        y_bot = gy(1, slot_y(ROW_SLOTS[1][k]) + BUS_W) - 0.045
        ly = line_y[k]
        for xs in (left_strap[k], right_strap[k]):
            draw.rect(top, tech.METAL3, xs, y_bot, xs + STRAP_W, y_top)
            draw.via_array(top, "Metal3", "Metal4", xs + 0.005, ly + 0.05, xs + STRAP_W - 0.005, ly + LINE_W - 0.05)
        x1, x2 = left_strap[k], right_strap[k] + STRAP_W
        draw.rect(top, tech.METAL4, x1, ly, x2, ly + LINE_W)
        mid = draw.grid_down((x1 + x2) / 2)
        draw.label(top, "Metal4", f"OUT{k}", mid - 0.4, ly, mid + 0.4, ly + LINE_W)

    # Gate straps
    for k in range(SWITCHES):
        y_top = gy(0, gbus_y(GATE_ORDER[0][k]) + GBUS_W) + 0.03
        y_bot = gy(1, gbus_y(GATE_ORDER[1][k]) + GBUS_W) - 0.03
        xs = g_strap[k]
        draw.rect(top, tech.METAL3, xs, y_bot, xs + GSTRAP_W, y_top)
        draw.label(top, "Metal3", f"G{k}", xs, -0.2, xs + GSTRAP_W, 0.2)

    # VSS straps at both ends
    ry = gy(0, wf + RAIL_START + RAIL_L - 0.05)
    for xs in (x_far_left, x_far_right - VSS_STRAP_W):
        draw.rect(top, tech.METAL1, xs, -ry, xs + VSS_STRAP_W, ry)
    rail_mid = gy(0, wf + RAIL_START + RAIL_L / 2)
    draw.label(top, "Metal1", "VSS", xc - 0.4, rail_mid - 0.2, xc + 0.4, rail_mid + 0.2)

    # Guard ring, joined to the VSS straps at mid height
    if ring:
        links = [(xs, -RING_LINK_H / 2, xs + VSS_STRAP_W, RING_LINK_H / 2)
                 for xs in (x_far_left, x_far_right - VSS_STRAP_W)]
        guardring(top, kind="p", tie="VSS", links=links)
    return top
