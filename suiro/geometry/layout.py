# ----------------------------------------------------------------------------
# layout.py  Cell layout, nets, devices and their area moments
# ----------------------------------------------------------------------------
from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from suiro import tech

# ---- Constants --------------------------------------------------------------
GDS_HEADER = b"\x00\x06\x00\x02"    # HEADER record: length 6, type 0x00, data 0x02

# Metals bottom up: name, drawing layer, label layers (pin, text)
METAL_STACK = (
    ("Metal1",    tech.METAL1,    (tech.METAL1_PIN,    tech.METAL1_TEXT)),
    ("Metal2",    tech.METAL2,    (tech.METAL2_PIN,    tech.METAL2_TEXT)),
    ("Metal3",    tech.METAL3,    (tech.METAL3_PIN,    tech.METAL3_TEXT)),
    ("Metal4",    tech.METAL4,    (tech.METAL4_PIN,    tech.METAL4_TEXT)),
    ("Metal5",    tech.METAL5,    (tech.METAL5_PIN,    tech.METAL5_TEXT)),
    ("TopMetal1", tech.TOPMETAL1, (tech.TOPMETAL1_PIN, tech.TOPMETAL1_TEXT)),
    ("TopMetal2", tech.TOPMETAL2, (tech.TOPMETAL2_PIN, tech.TOPMETAL2_TEXT)),
)
# VIA_STACK[i] joins METAL_STACK[i] and METAL_STACK[i + 1]
VIA_STACK = (
    ("Via1",    tech.VIA1),
    ("Via2",    tech.VIA2),
    ("Via3",    tech.VIA3),
    ("Via4",    tech.VIA4),
    ("TopVia1", tech.TOPVIA1),
    ("TopVia2", tech.TOPVIA2),
)

# Markers of an rppd body; rhigh adds nSD
RPPD_MARKERS = "PolyRes 128/0 in pSD 14/0 and SalBlock 28/0, out of nSD 7/0"


class InputError(Exception):
    """An input the check cannot use; the command exits with code 2."""


# ---- Data -------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """One MOS finger, in database units."""

    index: int
    box: db.Box               # bounding box of the gate region
    a2: int                   # twice the gate area
    sx6: int                  # 6 * area * centroid x
    sy6: int                  # 6 * area * centroid y
    gate: int                 # net id of the finger's GatPoly
    sides: frozenset[int]     # net ids of the diffusion regions touching the gate
    axis: str = "x"           # "x": diffusion left and right, rows run along x; "y": above and below
    kind: str = "n"           # "p" where the gate lies in pSD


@dataclass(frozen=True)
class Mim:
    """One cap_cmim unit: a MIM polygon, in database units."""

    index: int
    box: db.Box
    a2: int
    sx6: int
    sy6: int
    top: int                  # net id of the MIM plate, joined to TopMetal1 through Vmim
    bottom: int | None        # net id of the Metal5 under it


@dataclass(frozen=True)
class Segment:
    """One rppd body between its two GatPoly heads, in database units."""

    index: int
    box: db.Box
    a2: int
    sx6: int
    sy6: int
    ends: tuple[int, int]     # net ids of the two heads
    axis: str = "x"           # "x": heads above and below, rows run along x; "y": left and right


@dataclass
class Geometry:
    path: str
    cell: str
    dbu: float                      # um per database unit
    devices: list[Device]
    labels: dict[str, set[int]]     # label text -> net ids under its labels
    stray: dict[str, list[str]]     # label text -> labels on no shape of their metal
    regions: dict[str, db.Region] = field(default_factory=dict)     # flat drawn layers by name
    metal1_net: Callable[[db.Point], int | None] | None = None      # net of the Metal1 shape at a point
    mims: list[Mim] = field(default_factory=list)
    segments: list[Segment] = field(default_factory=list)
    body_faults: list[str] = field(default_factory=list)            # rppd bodies that are no segment

    def um(self, v) -> float:
        return float(v) * self.dbu

    def net_name(self, net: int) -> str:
        names = sorted(n for n, nets in self.labels.items() if net in nets)
        return ",".join(names) if names else "an unlabelled net"

    def labelled(self) -> set[int]:
        return set().union(*self.labels.values()) if self.labels else set()


# ---- Area moments -----------------------------------------------------------
def _moments(points) -> tuple[int, int, int]:
    pts = [(p.x, p.y) for p in points]
    a2 = sx6 = sy6 = 0
    for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
        c = x0 * y1 - x1 * y0
        a2 += c
        sx6 += (x0 + x1) * c
        sy6 += (y0 + y1) * c
    if a2 < 0:
        return -a2, -sx6, -sy6
    return a2, sx6, sy6


def polygon_moments(poly: db.Polygon) -> tuple[int, int, int]:
    """2A, 6A cx and 6A cy of a polygon with holes, exact in database units."""
    a2, sx6, sy6 = _moments(poly.each_point_hull())
    for h in range(poly.holes()):
        ha2, hsx6, hsy6 = _moments(poly.each_point_hole(h))
        a2, sx6, sy6 = a2 - ha2, sx6 - hsx6, sy6 - hsy6
    return a2, sx6, sy6


def _inner_point(poly: db.Polygon) -> db.Point:
    trap = max(poly.decompose_trapezoids(), key=lambda t: t.area())
    pts = list(trap.each_point())
    return db.Point(sum(p.x for p in pts) // len(pts), sum(p.y for p in pts) // len(pts))


# ---- Reading the layout -----------------------------------------------------
def _axis(gate: db.Polygon, diffusion: db.Region, dbu: float) -> str:
    """Direction of the channel, from the diffusion on the gate's sides."""
    b = gate.bbox()
    beside_x = not (diffusion & db.Region(db.Box(b.left - 1, b.bottom, b.left, b.top))).is_empty() or \
        not (diffusion & db.Region(db.Box(b.right, b.bottom, b.right + 1, b.top))).is_empty()
    beside_y = not (diffusion & db.Region(db.Box(b.left, b.bottom - 1, b.right, b.bottom))).is_empty() or \
        not (diffusion & db.Region(db.Box(b.left, b.top, b.right, b.top + 1))).is_empty()
    where = f"gate at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) um"
    if beside_x and beside_y:
        raise InputError(f"{where} has diffusion on all four sides; its channel direction is unclear")
    if not (beside_x or beside_y):
        raise InputError(f"{where} has no diffusion beside it")
    return "x" if beside_x else "y"


def load(path, cell: str) -> Geometry:
    """Reads and flattens the cell, extracts its nets, finds the fingers and labels."""
    p = Path(path)
    if not p.is_file():
        raise InputError(f"{path}: no such file")
    with p.open("rb") as f:
        head = f.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise InputError(f"{path}: not a GDS file (it does not start with a HEADER record)")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        raise InputError(f"{path}: unreadable GDS: {str(e).split(' in Layout.read')[0]}") from None
    top = ly.cell(cell)
    if top is None:
        names = sorted(c.name for c in ly.each_cell())
        shown = " ".join(names[:10]) + (" ..." if len(names) > 10 else "")
        raise InputError(f"{path}: no cell {cell!r} (cells: {shown or 'none'})")
    top.flatten(-1, True)

    # Connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(ld, name):
        return l2n.make_layer(ly.layer(*ld), name)

    activ = layer(tech.ACTIV, "Activ")
    gatpoly = layer(tech.GATPOLY, "GatPoly")
    cont = layer(tech.CONT, "Cont")
    diff = activ - gatpoly
    l2n.register(diff, "diffusion")
    # GatPoly under PolyRes is resistor body, as in the PDK's LVS deck, so it never
    # joins the two heads of an rppd body
    poly = gatpoly - layer(tech.POLYRES, "PolyRes")
    l2n.register(poly, "poly")
    metals = [layer(ld, name) for name, ld, _ in METAL_STACK]
    vias = [layer(ld, name) for name, ld in VIA_STACK]
    mim = layer(tech.MIM, "MIM")
    vmim = layer(tech.VMIM, "Vmim")
    for r in [diff, poly, cont, *metals, *vias, mim, vmim]:
        l2n.connect(r)
    # The MIM plate reaches TopMetal1 through Vmim only; it never joins the Metal5 under it
    l2n.connect(mim, vmim)
    l2n.connect(vmim, metals[5])
    l2n.connect(diff, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for i, via in enumerate(vias):
        l2n.connect(metals[i], via)
        l2n.connect(via, metals[i + 1])
    l2n.extract_netlist()

    def net_at(region, point: db.Point) -> int | None:
        net = l2n.probe_net(region, point)
        return None if net is None else net.cluster_id

    def flat(ld) -> db.Region:
        return db.Region(top.begin_shapes_rec(ly.layer(*ld)))

    # Fingers
    f_activ, f_poly = flat(tech.ACTIV), flat(tech.GATPOLY)
    f_psd = flat(tech.PSD)
    f_gate = (f_activ & f_poly).merged()
    f_diff = (f_activ - f_poly).merged()
    gates = sorted(f_gate.each_merged(), key=lambda g: (g.bbox().bottom, g.bbox().left))
    devices = []
    for i, g in enumerate(gates):
        a2, sx6, sy6 = polygon_moments(g)
        gate_net = net_at(poly, _inner_point(g))
        if gate_net is None:
            raise RuntimeError(f"gate region at {g.bbox()} has no GatPoly net")
        sides = set()
        for d in f_diff.interacting(db.Region(g)).each():
            n = net_at(diff, _inner_point(d))
            if n is not None:
                sides.add(n)
        kind = "n" if (db.Region(g) & f_psd).is_empty() else "p"
        devices.append(Device(i, g.bbox(), a2, sx6, sy6, gate_net, frozenset(sides),
                              _axis(g, f_diff, ly.dbu), kind))

    # MIM units
    m5_index = [name for name, _, _ in METAL_STACK].index("Metal5")
    units = sorted(flat(tech.MIM).merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    mims = []
    for i, p in enumerate(units):
        a2, sx6, sy6 = polygon_moments(p)
        inner = _inner_point(p)
        top_net = net_at(mim, inner)
        if top_net is None:
            raise RuntimeError(f"MIM region at {p.bbox()} has no net")
        mims.append(Mim(i, p.bbox(), a2, sx6, sy6, top_net, net_at(metals[m5_index], inner)))

    # rppd segments
    segments, faults = _segments(flat, f_poly, ly.dbu, lambda point: net_at(poly, point))
    if not gates and not mims and not segments and not faults:
        raise InputError(f"{path}: cell {cell!r} holds no MOS gate (GatPoly 5/0 over Activ 1/0),"
                         f" no MIM unit (MIM 36/0) and no rppd body ({RPPD_MARKERS})")

    # Labels
    labels: dict[str, set[int]] = {}
    stray: dict[str, list[str]] = {}
    for (name, _, label_lds), metal in zip(METAL_STACK, metals):
        for ld in label_lds:
            li = ly.find_layer(*ld)
            if li is None:
                continue
            for s in top.shapes(li).each(db.Shapes.STexts):
                v = s.text_pos
                pos = db.Point(v.x, v.y)
                n = net_at(metal, pos)
                if n is None:
                    where = f"{ld[0]}/{ld[1]} at ({pos.x * ly.dbu:.3f}, {pos.y * ly.dbu:.3f}) um"
                    stray.setdefault(s.text_string, []).append(f"{where} lies on no {name} shape")
                else:
                    labels.setdefault(s.text_string, set()).add(n)

    # Copies that outlive the layout
    regions = {}
    for name, ld in (("Activ", tech.ACTIV), ("GatPoly", tech.GATPOLY), ("pSD", tech.PSD),
                     ("NWell", tech.NWELL), ("Cont", tech.CONT), ("Metal1", tech.METAL1)):
        regions[name] = db.Region()
        regions[name].insert(top.begin_shapes_rec(ly.layer(*ld)))
    return Geometry(str(path), cell, ly.dbu, devices, labels, stray, regions,
                    lambda point: net_at(metals[0], point), mims, segments, faults)


def _segments(flat, gatpoly: db.Region, dbu: float,
              head_net: Callable[[db.Point], int | None]) -> tuple[list[Segment], list[str]]:
    """rppd segments of the cell, and a fault for every body that is no segment."""
    polyres = flat(tech.POLYRES).merged()
    rppd = (flat(tech.PSD) & flat(tech.SALBLOCK)) - flat(tech.NSD)
    heads = (gatpoly - polyres).merged()

    def where(p: db.Polygon, what: str) -> str:
        b = p.bbox()
        return f"{what} at x={(b.left + b.right) / 2 * dbu:.3f}, y={(b.bottom + b.top) / 2 * dbu:.3f} um"

    faults = [f"{where(p, 'PolyRes')} lies partly out of pSD 14/0 or SalBlock 28/0, or partly in nSD 7/0"
              for p in polyres.overlapping(rppd).not_inside(rppd).each()]
    bodies = sorted(polyres.inside(rppd).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    segments = []
    for body in bodies:
        edges = db.Region(body).edges()
        ends, facing = [], set()
        for h in heads.interacting(db.Region(body)).each():
            shared = db.Region(h).edges() & edges
            if shared.length() == 0:
                continue
            net = head_net(_inner_point(h))
            if net is None:
                raise RuntimeError(f"GatPoly head at {h.bbox()} has no net")
            ends.append(net)
            # A horizontal shared edge puts the head above or below the body
            facing |= {"x" if e.dy() == 0 else "y" if e.dx() == 0 else "slanted" for e in shared.each()}
        if len(ends) != 2:
            faults.append(f"{where(body, 'rppd body')} has {_count(len(ends), 'end')} (GatPoly"
                          " heads on its edge), not 2")
            continue
        if len(facing) != 1 or "slanted" in facing:
            faults.append(f"{where(body, 'rppd body')} has its ends on no single axis, so its row"
                          " direction is unclear")
            continue
        a2, sx6, sy6 = polygon_moments(body)
        segments.append(Segment(len(segments), body.bbox(), a2, sx6, sy6, (ends[0], ends[1]), facing.pop()))
    return segments, faults


# ---- Messages ---------------------------------------------------------------
def _count(n: int, noun: str) -> str:
    return f"{n} {noun}" + ("" if n == 1 else "s")
