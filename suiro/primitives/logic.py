# ----------------------------------------------------------------------------
# logic.py  Static CMOS gates of the LO path
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from suiro import devices, draw, tech

# ---- Geometry (um) ----------------------------------------------------------
STRIP_W      = 0.21    # drain strip, V1.a + 2 x V1.c
BUS_H        = 0.30    # Metal2 bus, one Via1 with 0.055 um each side
BUS_MIN_LEN  = 0.50    # M2.d over a bus of BUS_H
VIA_END      = 0.05    # V1.c1
TRACK_FIRST  = 0.25    # active edge to the first gate contact, above Cnt.e
TRACK_PITCH  = 0.45    # Metal1 input bar and M1.b
BAR_H        = 0.26    # input bar, M1.c1 above and below the contact
BAR_HALF_MIN = 0.18    # half length of a one-contact bar, for M1.d
PAD          = 0.30    # poly pad, Cnt.a + 2 x Cnt.d
TAP_GAP      = 0.51    # tap Activ to device Activ, pSD.j past the gate end cap
PTAP_H       = 0.36
NTAP_H       = 0.52    # its nBuLay grows 0.24 a side and must reach NBL.a
RAIL_ENC     = 0.06    # rail Metal1 beyond the tap Activ
SIDE         = 0.40    # device Activ to the end of the rails
NW_PMOS_ENC  = 0.31    # NW.c
NW_TAP_ENC   = 0.24    # NW.e

# Narrowest fingers: a 0.21 um drain strip meets M1.d, and two Metal2 buses fit
# over one strip with Mn.b between them.
FINGER_MIN     = 0.45
FINGER_MIN_TWO = 0.80


# ---- Rows -------------------------------------------------------------------
@dataclass
class Row:
    """One transistor row: the input on each gate and the net on each strip, left to right.

    Strip nets: "S" runs to the rail, "Y" is the output, "x" the inner node of a series stack.
    """

    kind: str
    wf: float
    gates: list[str]
    strips: list[str]


def _parallel(kind: str, wf: float, inputs: list[str], fingers: int) -> Row:
    """Every input's devices in parallel between the rail and Y, gates A B B A ..."""
    gates = [inputs[(i + 1) // 2 % len(inputs)] for i in range(len(inputs) * fingers)]
    strips = ["S" if j % 2 == 0 else "Y" for j in range(len(gates) + 1)]
    return Row(kind, wf, gates, strips)


def _series(kind: str, wf: float, first: str, second: str, fingers: int) -> Row:
    """Rail, first, x, second, Y; mirrored stacks share the rail and Y strips."""
    gates = [first if i % 4 in (0, 3) else second for i in range(2 * fingers)]
    strips = ["S" if j % 4 == 0 else "Y" if j % 4 == 2 else "x" for j in range(2 * fingers + 1)]
    return Row(kind, wf, gates, strips)


# ---- Size checks ------------------------------------------------------------
def check_row(row: Row, l: float) -> None:
    """Refuses a finger the strips or buses cannot be drawn on."""
    devices.check_counts([len(row.gates)], ["gates"], f"{row.kind} row")
    devices.check_mos_size(row.wf * len(row.gates), l, len(row.gates), bare=False)
    if row.wf < FINGER_MIN - 1e-9:
        raise devices.SizeError(f"{row.kind} finger width {row.wf} um is below {FINGER_MIN} um: a drain strip of"
                                f" {STRIP_W} um would fail M1.d ({tech.M1_MIN_AREA} um^2)")
    if row.strips.count("x") > 1 and row.wf < FINGER_MIN_TWO - 1e-9:
        raise devices.SizeError(f"{row.kind} finger width {row.wf} um is below {FINGER_MIN_TWO} um: in a row of"
                                " two stacks or more the output bus and the bus of the stacks' inner nodes do"
                                f" not both fit over the strips (a row of one stack is drawn down to {FINGER_MIN} um)")


def _check_fingers(gate: str, n_fingers, p_fingers) -> None:
    devices.check_counts([n_fingers, p_fingers], ["n_fingers", "p_fingers"], gate)
    if n_fingers != p_fingers:
        raise devices.SizeError(f"{gate} shares every gate column between the n and p rows: give both the same"
                                f" finger count, not {n_fingers} and {p_fingers}")


# ---- Gates ------------------------------------------------------------------
def inverter(layout, name: str = "inv", wn: float = 1.0, n_fingers: int = 1, wp: float = 2.0,
             p_fingers: int = 1, l: float = 0.13) -> db.Cell:
    """Inverter A to Y; wn and wp are finger widths, the counts are the fingers of each device."""
    devices.check_counts([n_fingers, p_fingers], ["n_fingers", "p_fingers"], "inverter")
    n = _parallel("nmos", wn, ["A"], n_fingers)
    p = _parallel("pmos", wp, ["A"], p_fingers)
    return _gate(layout, name, n, p, l)


def nand2(layout, name: str = "nand2", wn: float = 1.0, n_fingers: int = 1, wp: float = 1.0,
          p_fingers: int = 1, l: float = 0.13) -> db.Cell:
    """Y = not (A and B): nMOS in series, A next to VSS."""
    _check_fingers("nand2", n_fingers, p_fingers)
    n = _series("nmos", wn, "A", "B", n_fingers)
    p = _parallel("pmos", wp, ["A", "B"], p_fingers)
    return _gate(layout, name, n, p, l)


def nor2(layout, name: str = "nor2", wn: float = 1.0, n_fingers: int = 1, wp: float = 2.0,
         p_fingers: int = 1, l: float = 0.13) -> db.Cell:
    """Y = not (A or B): pMOS in series, A next to VDD."""
    _check_fingers("nor2", n_fingers, p_fingers)
    n = _parallel("nmos", wn, ["A", "B"], n_fingers)
    p = _series("pmos", wp, "A", "B", p_fingers)
    return _gate(layout, name, n, p, l)


def clkinv(layout, name: str = "clkinv", wn: float = 1.0, n_fingers: int = 1, wp: float = 2.0,
           p_fingers: int = 1, l: float = 0.13) -> db.Cell:
    """C2MOS clocked inverter: Y = not D while CK is high and CKB low; the clocked devices sit at Y."""
    _check_fingers("clkinv", n_fingers, p_fingers)
    n = _series("nmos", wn, "D", "CK", n_fingers)
    p = _series("pmos", wp, "D", "CKB", p_fingers)
    return _gate(layout, name, n, p, l)


# ---- Drawing ----------------------------------------------------------------
def _tracks(n: Row, p: Row) -> dict[str, int]:
    """Input bars from the n row up: inputs of the n row alone, inputs of both, inputs of the p row alone."""
    order = list(dict.fromkeys(n.gates + p.gates))
    rank = {g: (g not in n.gates) - (g not in p.gates) for g in order}
    return {g: i for i, g in enumerate(sorted(order, key=lambda g: rank[g]))}


def _gate(layout, name: str, n: Row, p: Row, l: float) -> db.Cell:
    for row in (n, p):
        check_row(row, l)
    top = layout.create_cell(name)
    nmos = devices.Mos(layout, "nmos", n.wf * len(n.gates), l, len(n.gates), bare=False)
    pmos = devices.Mos(layout, "pmos", p.wf * len(p.gates), l, len(p.gates), bare=False)
    # The PCells change their gate pitch under 0.3 um fingers, which FINGER_MIN keeps out
    common = min(len(n.gates), len(p.gates))
    if [g[0] for g in nmos.gates[:common]] != [g[0] for g in pmos.gates[:common]]:
        raise RuntimeError(f"the n and p PCells place their gates at different pitches ({n.wf} and {p.wf} um fingers)")
    tracks = _tracks(n, p)

    # Rows, bottom up
    yn0 = PTAP_H + TAP_GAP
    yn1 = yn0 + n.wf
    contact = [yn1 + TRACK_FIRST + t * TRACK_PITCH for t in range(len(tracks))]
    yp0 = contact[-1] + tech.CNT_SIZE + TRACK_FIRST
    yp1 = yp0 + p.wf
    top.insert(db.CellInstArray(nmos.cell.cell_index(), db.Trans(0, draw.dbu(yn0))))
    top.insert(db.CellInstArray(pmos.cell.cell_index(), db.Trans(0, draw.dbu(yp0))))

    # Rails and taps
    width = max(nmos.active[2], pmos.active[2])
    x0, x1 = -SIDE, draw.grid_up(width + SIDE)
    yv = yp1 + TAP_GAP
    _tap(top, "ptap1", "VSS", x0, x1, 0.0, PTAP_H)
    _tap(top, "ntap1", "VDD", x0, x1, yv, yv + NTAP_H)
    draw.rect(top, tech.NWELL, x0 - NW_TAP_ENC, yp0 - NW_PMOS_ENC, x1 + NW_TAP_ENC, yv + NTAP_H + NW_TAP_ENC)

    # Strips, buses and the output link
    links = []
    for row, mos, y0, y1 in ((n, nmos, yn0, yn1), (p, pmos, yp0, yp1)):
        links.append(_strips(top, row, mos, y0, y1, PTAP_H / 2 if row is n else yv + NTAP_H / 2))
    xl = links[0][0]
    draw.rect(top, tech.METAL2, xl - BUS_H / 2, links[0][1], xl + BUS_H / 2, links[1][1])
    for x, y in links:
        draw.rect(top, tech.METAL2, min(x, xl) - BUS_H / 2, y - BUS_H / 2, max(x, xl) + BUS_H / 2, y + BUS_H / 2)
    ym = draw.grid_down((yn1 + yp0) / 2)
    draw.label(top, "Metal2", "Y", xl - BUS_H / 2, ym - 0.1, xl + BUS_H / 2, ym + 0.1)

    # Gate columns and input bars
    # The poly edges are taken from the PCell's own gates, because a gate of an odd
    # number of grid steps has its centre between two grid points.
    columns = [(g[0], g[2]) for g in (nmos.gates if len(n.gates) >= len(p.gates) else pmos.gates)]
    centres = [draw.grid_down((xa + xb) / 2) for xa, xb in columns]
    for c, (cx, (xa, xb)) in enumerate(zip(centres, columns)):
        gn = n.gates[c] if c < len(n.gates) else None
        gp = p.gates[c] if c < len(p.gates) else None
        if gn is not None and gn == gp:
            draw.rect(top, tech.GATPOLY, xa, yn1, xb, yp0)
        else:
            if gn is not None:
                draw.rect(top, tech.GATPOLY, xa, yn1, xb, contact[tracks[gn]] + tech.CNT_SIZE / 2 + PAD / 2)
            if gp is not None:
                draw.rect(top, tech.GATPOLY, xa, contact[tracks[gp]] + tech.CNT_SIZE / 2 - PAD / 2, xb, yp0)
        for g in dict.fromkeys(x for x in (gn, gp) if x is not None):
            yc = contact[tracks[g]] + tech.CNT_SIZE / 2
            draw.rect(top, tech.GATPOLY, cx - PAD / 2, yc - PAD / 2, cx + PAD / 2, yc + PAD / 2)
            draw.rect(top, tech.CONT, cx - tech.CNT_SIZE / 2, yc - tech.CNT_SIZE / 2,
                      cx + tech.CNT_SIZE / 2, yc + tech.CNT_SIZE / 2)
    for g, t in tracks.items():
        cols = [centres[c] for c in range(len(centres))
                if (c < len(n.gates) and n.gates[c] == g) or (c < len(p.gates) and p.gates[c] == g)]
        yc = contact[t] + tech.CNT_SIZE / 2
        xa = min(min(cols) - PAD / 2, draw.grid_down((min(cols) + max(cols)) / 2 - BAR_HALF_MIN))
        xb = max(max(cols) + PAD / 2, draw.grid_up((min(cols) + max(cols)) / 2 + BAR_HALF_MIN))
        draw.rect(top, tech.METAL1, xa, yc - BAR_H / 2, xb, yc + BAR_H / 2)
        xm = draw.grid_down((xa + xb) / 2)
        draw.label(top, "Metal1", g, xm - 0.1, yc - BAR_H / 2, xm + 0.1, yc + BAR_H / 2)
    return top


def _tap(top, pcell: str, port: str, x0: float, x1: float, y0: float, y1: float) -> None:
    """Tap PCell under a Metal1 rail labelled port."""
    tap = devices.pcell(top.layout(), pcell, {"w": devices._um(x1 - x0), "l": devices._um(y1 - y0)})
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(draw.dbu(x0), draw.dbu(y0))))
    draw.rect(top, tech.METAL1, x0, y0 - RAIL_ENC, x1, y1 + RAIL_ENC)
    xm = draw.grid_down((x0 + x1) / 2)
    ym = draw.grid_down((y0 + y1) / 2)
    draw.label(top, "Metal1", port, xm - 0.2, ym - 0.1, xm + 0.2, ym + 0.1)


def _strips(top, row: Row, mos, y0: float, y1: float, rail: float) -> tuple[float, float]:
    """Sources to the rail at y = rail, Y and x strips up to Metal2 buses.

    The Y bus lies at the row's inner edge, next to the input bars, and the x bus at
    its outer edge. Returns the x of the first Y strip and the y of the Y bus centre.
    """
    inner = y1 if row.kind == "nmos" else y0
    outer = y0 if row.kind == "nmos" else y1
    sign = -1 if row.kind == "nmos" else 1
    y_bus = inner + sign * (BUS_H / 2 - 0.005)
    x_bus = outer - sign * (BUS_H / 2 - 0.005)
    xs = {"Y": [], "x": []}
    for net, s in zip(row.strips, mos.strips):
        cx = draw.grid_down((s[0] + s[2]) / 2)
        if net == "S":
            draw.rect(top, tech.METAL1, s[0], rail, s[2], outer)
            continue
        draw.rect(top, tech.METAL1, cx - STRIP_W / 2, y0, cx + STRIP_W / 2, y1)
        xs[net].append(cx)
    for net, yb in (("Y", y_bus), ("x", x_bus)):
        if net == "x" and len(xs["x"]) < 2:
            continue
        for cx in xs[net]:
            draw.via_array(top, "Metal1", "Metal2", cx - 0.095, yb - 0.095, cx + 0.095, yb + 0.095)
        xa, xb = min(xs[net]) - BUS_H / 2, max(xs[net]) + BUS_H / 2
        if xb - xa < BUS_MIN_LEN:
            xm = (xa + xb) / 2
            xa, xb = draw.grid_down(xm - BUS_MIN_LEN / 2), draw.grid_up(xm + BUS_MIN_LEN / 2)
        draw.rect(top, tech.METAL2, xa, yb - BUS_H / 2, xb, yb + BUS_H / 2)
    return xs["Y"][0], y_bus
