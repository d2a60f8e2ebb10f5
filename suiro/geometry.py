# ----------------------------------------------------------------------------
# geometry.py  Centroid, dummy and guard-ring check of cells
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from collections.abc import Callable
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from suiro import tech

# ---- Constants --------------------------------------------------------------
GDS_HEADER = b"\x00\x06\x00\x02"    # HEADER record: length 6, type 0x00, data 0x02
TERMINALS  = ("gate", "drain", "top", "head")

# A wider space between neighbouring gates at one height starts a new row, whose ends
# then need dummies of their own. The widest spaces are the quad's 0.92 um and the resistor
# arrays' 1.0 um (make check-geometry).
ROW_BREAK  = 2.0                    # um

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


# Ring kinds: tap name and the MOS kind it guards
RING_KINDS = {"p": ("ptap", "n"), "n": ("ntap", "p")}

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


@dataclass(frozen=True)
class Centroid:
    name: str
    count: int
    a2: int
    sx6: int
    sy6: int

    @property
    def x(self) -> Fraction:
        return Fraction(self.sx6, 3 * self.a2)

    @property
    def y(self) -> Fraction:
        return Fraction(self.sy6, 3 * self.a2)


@dataclass
class Roles:
    ports: dict[str, int]
    groups: list[str]
    supplies: list[str]
    group: list[str | None]         # by device index
    dummy: list[bool]               # by device index
    why: list[str] = field(default_factory=list)   # by device index: why it is no dummy
    split: list[str] = field(default_factory=list)  # devices with diffusions on two groups


@dataclass
class Report:
    lines: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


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


# ---- Ports and roles --------------------------------------------------------
def _names(text: str | list[str] | tuple[str, ...], what: str) -> list[str]:
    if isinstance(text, str):
        if not text.strip():
            return []
        names = [n.strip() for n in text.split(",")]
    else:
        names = [n.strip() for n in text]
    if any(not n for n in names):
        raise InputError(f"{what}: empty port name in {text!r}")
    if len(set(names)) != len(names):
        raise InputError(f"{what}: port name repeated in {text!r}")
    return names


def port_nets(geo: Geometry, names: list[str]) -> tuple[dict[str, int], list[str]]:
    """Net of each named port, and failures for a port on two nets or two ports on one."""
    nets: dict[str, int] = {}
    failures = []
    for n in names:
        found = geo.labels.get(n)
        if not found:
            if n in geo.stray:
                raise InputError(f"port {n}: its label {geo.stray[n][0]}")
            raise InputError(f"port {n}: no label on a metal text (x/25) or pin (x/2) layer")
        if len(found) > 1:
            failures.append(f"port {n}: labels on {len(found)} separate nets")
            continue
        nets[n] = next(iter(found))
    by_net: dict[int, list[str]] = {}
    for n, net in nets.items():
        by_net.setdefault(net, []).append(n)
    for same in by_net.values():
        if len(same) > 1:
            failures.append(f"ports {' and '.join(same)} are one net")
    return nets, failures


def classify(geo: Geometry, ports: dict[str, int], groups: list[str], supplies: list[str],
             terminal: str = "gate") -> Roles:
    """Group and dummy state of every device.

    With terminal "drain" a device's group is the one its diffusions reach; source and
    drain look alike in a layout, so either diffusion counts. A device whose diffusions
    reach two groups is in neither and is listed in Roles.split.

    A dummy's gate is on a supply or tied to a diffusion beside it, and none of its
    diffusions is on a labelled net other than a supply or its own gate's net.
    """
    if terminal not in TERMINALS:
        raise InputError(f"terminal {terminal!r}: not one of {', '.join(TERMINALS)}")
    if terminal == "head":
        return classify_segments(geo, ports, groups, supplies)
    group_of_net = {ports[g]: g for g in groups}
    supply_nets = {ports[s] for s in supplies}
    labelled = geo.labelled()
    group, dummy, why, split = [], [], [], []
    for d in geo.devices:
        if terminal == "gate":
            hits = [group_of_net[d.gate]] if d.gate in group_of_net else []
        else:
            hits = [g for g in groups if ports[g] in d.sides]
        g = hits[0] if len(hits) == 1 else None
        signal = sorted(geo.net_name(s) for s in d.sides
                        if s in labelled and s != d.gate and s not in supply_nets)
        if g:
            reason = f"is on {g}"
        elif hits:
            reason = f"has diffusions on {', '.join(hits[:-1])} and {hits[-1]}"
            x, y = Fraction(d.box.left + d.box.right, 2), Fraction(d.box.bottom + d.box.top, 2)
            split.append(f"device at x={geo.um(x):.3f}, y={geo.um(y):.3f} um {reason}")
        elif d.gate not in supply_nets and d.gate not in d.sides:
            reason = f"has its gate on {geo.net_name(d.gate)}, neither a supply nor a diffusion beside it"
        elif signal:
            reason = f"has a diffusion on {signal[0]}, a signal net"
        else:
            reason = None
        group.append(g)
        dummy.append(reason is None)
        why.append(reason)
    return Roles(ports, groups, supplies, group, dummy, why, split)


def classify_mims(geo: Geometry, ports: dict[str, int], groups: list[str], supplies: list[str]) -> Roles:
    """Group and dummy state of every MIM unit, by the net of its top plate.

    A dummy's top plate is on a supply or on its own bottom plate, and its bottom
    plate is on a supply or on its own top plate.
    """
    group_of_net = {ports[g]: g for g in groups}
    supply_nets = {ports[s] for s in supplies}
    group, dummy, why = [], [], []
    for u in geo.mims:
        g = group_of_net.get(u.top)
        if g:
            reason = f"is on {g}"
        elif u.bottom is None:
            reason = "has no Metal5 under it"
        elif u.top != u.bottom and u.top not in supply_nets:
            reason = f"has its top plate on {geo.net_name(u.top)}, neither a supply nor its bottom plate"
        elif u.top != u.bottom and u.bottom not in supply_nets:
            reason = f"has its bottom plate on {geo.net_name(u.bottom)}, neither a supply nor its top plate"
        else:
            reason = None
        group.append(g)
        dummy.append(reason is None)
        why.append(reason)
    return Roles(ports, groups, supplies, group, dummy, why)


def reached_ports(segment: Segment, by_net: dict[int, list[Segment]], labelled: set[int]) -> set[int]:
    """Labelled nets that the segment's chain reaches.

    The walk goes from net to net through the bodies of the segments in by_net and
    stops at every labelled net, so a common tail port keeps the groups on it apart.
    """
    reached, seen = set(), set()
    todo = list(segment.ends)
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        if n in labelled:
            reached.add(n)
            continue
        for s in by_net.get(n, []):
            todo += [m for m in s.ends if m not in seen]
    return reached


def classify_segments(geo: Geometry, ports: dict[str, int], groups: list[str], supplies: list[str]) -> Roles:
    """Group and dummy state of every rppd segment, by the group port its chain reaches.

    A segment whose chain reaches two group ports is in neither and is listed in
    Roles.split. A dummy is in no group and has both ends on supplies.
    """
    supply_nets = {ports[s] for s in supplies}
    labelled = geo.labelled()
    by_net: dict[int, list[Segment]] = {}
    for u in geo.segments:
        for n in set(u.ends):
            by_net.setdefault(n, []).append(u)
    group, dummy, why, split = [], [], [], []
    for u in geo.segments:
        reached = reached_ports(u, by_net, labelled)
        hits = [g for g in groups if ports[g] in reached]
        g = hits[0] if len(hits) == 1 else None
        loose = [n for n in u.ends if n not in supply_nets]
        if g:
            reason = f"is on {g}"
        elif hits:
            reason = f"joins {', '.join(hits[:-1])} and {hits[-1]}"
            x, y = Fraction(u.box.left + u.box.right, 2), Fraction(u.box.bottom + u.box.top, 2)
            split.append(f"segment at x={geo.um(x):.3f}, y={geo.um(y):.3f} um {reason}")
        elif loose:
            reason = f"has an end on {geo.net_name(loose[0])}, neither a supply nor a group"
        else:
            reason = None
        group.append(g)
        dummy.append(reason is None)
        why.append(reason)
    return Roles(ports, groups, supplies, group, dummy, why, split)


# ---- Centroids --------------------------------------------------------------
def centroids(geo: Geometry, roles: Roles, units=None) -> dict[str, Centroid]:
    """Area moments of every group; a group with no device is an input error.

    units: the MOS gates of geo unless given (the MIM units or rppd segments).
    """
    units = geo.devices if units is None else units
    if units is geo.devices:
        absent = "no MOS gate on its net"
    elif units is geo.segments:
        absent = "no rppd segment reaches it"
    else:
        absent = "no MIM unit on its net"
    out = {}
    for g in roles.groups:
        members = [d for d in units if roles.group[d.index] == g]
        if not members:
            raise InputError(f"group {g}: {absent}")
        out[g] = Centroid(g, len(members), sum(d.a2 for d in members),
                          sum(d.sx6 for d in members), sum(d.sy6 for d in members))
    return out


def reference_point(geo: Geometry, roles: Roles, units=None) -> tuple[Fraction, Fraction]:
    """The point that names the moved group between two sets of equal size.

    A moved unit does not move the centroid of the devices in no group, so that is
    taken; without such devices, the centre of all units.
    """
    units = geo.devices if units is None else units
    rest = [d for d in units if roles.group[d.index] is None]
    if rest:
        a2 = sum(d.a2 for d in rest)
        return Fraction(sum(d.sx6 for d in rest), 3 * a2), Fraction(sum(d.sy6 for d in rest), 3 * a2)
    boxes = [d.box for d in units]
    return (Fraction(min(b.left for b in boxes) + max(b.right for b in boxes), 2),
            Fraction(min(b.bottom for b in boxes) + max(b.top for b in boxes), 2))


def coincide(g: Centroid, h: Centroid) -> bool:
    return g.sx6 * h.a2 == h.sx6 * g.a2 and g.sy6 * h.a2 == h.sy6 * g.a2


def check_centroids(cents: dict[str, Centroid], center: tuple[Fraction, Fraction] | None = None,
                    dbu: float = 0.001) -> list[str]:
    """Failures naming every group off the reference set's centroid.

    The largest set of coinciding groups is the reference; between sets of equal size,
    the one nearer center.
    """
    names = list(cents)
    sets: list[list[str]] = []
    for n in names:
        for s in sets:
            if coincide(cents[s[0]], cents[n]):
                s.append(n)
                break
        else:
            sets.append([n])
    if len(sets) <= 1:
        return []

    def distance2(s):
        if center is None:
            return 0
        c = cents[s[0]]
        return (c.x - center[0]) ** 2 + (c.y - center[1]) ** 2

    ref = min(sets, key=lambda s: (-len(s), distance2(s), names.index(s[0])))
    r = cents[ref[0]]
    failures = []
    for n in names:
        if n in ref:
            continue
        c = cents[n]
        failures.append(
            f"centroid of {n} ({_xy(c, dbu)}) differs from {r.name} ({_xy(r, dbu)})"
            f" by dx={_nm((c.x - r.x) * Fraction(dbu))} nm, dy={_nm((c.y - r.y) * Fraction(dbu))} nm")
    return failures


def _xy(c: Centroid, dbu: float) -> str:
    return f"x={float(c.x) * dbu:.6f}, y={float(c.y) * dbu:.6f} um"


def _nm(um: Fraction) -> str:
    # A shift below 0.00005 nm still prints, in three digits
    v = float(um) * 1000
    if v == 0:
        return "0"
    text = f"{v:.4f}".rstrip("0").rstrip(".")
    return text if text not in ("0", "-0") else f"{v:.3g}"


def _count(n: int, noun: str) -> str:
    return f"{n} {noun}" + ("" if n == 1 else "s")


# ---- Rows and dummies -------------------------------------------------------
def _span(d: Device | Segment, axis: str) -> tuple[int, int]:
    return (d.box.left, d.box.right) if axis == "x" else (d.box.bottom, d.box.top)


def _across(d: Device | Segment, axis: str) -> tuple[int, int]:
    return (d.box.bottom, d.box.top) if axis == "x" else (d.box.left, d.box.right)


def rows(geo: Geometry, units=None) -> list[tuple[str, list]]:
    """Rows as (axis, fingers along the axis).

    Fingers of one axis whose extents across it overlap lie at one height; at one
    height, a space wider than ROW_BREAK between neighbours starts a new row.
    Rows along x come first, bottom up, then rows along y, left to right.
    units: the MOS gates of geo unless given (the rppd segments).
    """
    units = geo.devices if units is None else units
    limit = round(ROW_BREAK / geo.dbu)
    out = []
    for axis in ("x", "y"):
        fingers = sorted((d for d in units if d.axis == axis),
                         key=lambda d: (_across(d, axis), _span(d, axis)))
        heights: list[list[Device]] = []
        reach = None
        for d in fingers:
            lo, hi = _across(d, axis)
            if heights and lo < reach:
                heights[-1].append(d)
                reach = max(reach, hi)
            else:
                heights.append([d])
                reach = hi
        for level in heights:
            level.sort(key=lambda d: (_span(d, axis), _across(d, axis)))
            row = [level[0]]
            end = _span(level[0], axis)[1]
            for d in level[1:]:
                lo, hi = _span(d, axis)
                if lo - end > limit:
                    out.append((axis, row))
                    row = []
                row.append(d)
                end = max(end, hi)
            out.append((axis, row))
    return out


def widest_space(row_list: list[tuple[str, list[Device]]]) -> int | None:
    """Widest space between neighbouring gates within any row, in database units."""
    widest = None
    for axis, row in row_list:
        end = None
        for d in row:
            lo, hi = _span(d, axis)
            if end is not None:
                widest = lo - end if widest is None else max(widest, lo - end)
            end = hi if end is None else max(end, hi)
    return widest


def check_dummies(geo: Geometry, roles: Roles, units=None) -> tuple[list[str], int]:
    """Failures for every row end that is no dummy, and the number of rows checked."""
    failures = []
    checked = 0
    for i, (axis, row) in enumerate(rows(geo, units)):
        if not any(roles.group[d.index] for d in row):
            continue
        checked += 1
        lo = min(_across(d, axis)[0] for d in row)
        hi = max(_across(d, axis)[1] for d in row)
        across, along = ("y", "x") if axis == "x" else ("x", "y")
        for side, d in (("first", row[0]), ("last", row[-1])):
            if roles.dummy[d.index]:
                continue
            a, b = _span(d, axis)
            failures.append(
                f"row {i} ({across}={geo.um(lo):.3f}..{geo.um(hi):.3f} um): {side} device"
                f" at {along}={geo.um(Fraction(a + b, 2)):.3f} um {roles.why[d.index]}, not a dummy")
    return failures, checked


def _bands(spans: list[tuple[int, int]]) -> list[int]:
    """Index of the band of each span, where spans that overlap share a band."""
    order = sorted(range(len(spans)), key=lambda i: spans[i])
    band = [0] * len(spans)
    current, reach = -1, None
    for i in order:
        lo, hi = spans[i]
        if reach is None or lo >= reach:
            current += 1
            reach = hi
        else:
            reach = max(reach, hi)
        band[i] = current
    return band


def grid_places(mims: list[Mim]) -> list[tuple[int, int]]:
    """Row and column of every MIM unit: units whose y extents overlap share a row,
    units whose x extents overlap share a column."""
    rows_of = _bands([(u.box.bottom, u.box.top) for u in mims])
    cols_of = _bands([(u.box.left, u.box.right) for u in mims])
    return list(zip(rows_of, cols_of))


def check_edges(geo: Geometry, roles: Roles) -> tuple[list[str], int]:
    """Failures for every edge unit that is no dummy, and the number of edge units.

    An edge unit lacks one of its eight neighbours in the grid of rows and columns,
    so a missing corner dummy exposes the core's corner unit too.
    """
    places = grid_places(geo.mims)
    taken = set(places)
    failures = []
    edges = 0
    for u, (r, c) in zip(geo.mims, places):
        if all((r + dr, c + dc) in taken for dr in (-1, 0, 1) for dc in (-1, 0, 1)):
            continue
        edges += 1
        if roles.dummy[u.index]:
            continue
        x = geo.um(Fraction(u.box.left + u.box.right, 2))
        y = geo.um(Fraction(u.box.bottom + u.box.top, 2))
        failures.append(f"edge unit at row {r}, column {c} (x={x:.3f}, y={y:.3f} um) {roles.why[u.index]},"
                        " not a dummy")
    return failures, edges


# ---- Guard ring -------------------------------------------------------------
def _shape(region: db.Region) -> tuple[int, int]:
    """Polygons and holes of a region merged with minimum coherence: shapes that meet
    only at a corner stay apart."""
    polys = list(region.merged(True, 0).each())
    return len(polys), sum(p.holes() for p in polys)


def check_ring(geo: Geometry, tie: str, tie_net: int, kind: str = "p",
               terminal: str = "gate") -> tuple[list[str], list[str]]:
    """Report lines and failures of the guard ring around the cell's devices.

    The ring is every tap Activ polygon that reaches the bounding box of all tap
    Activ of its kind, so taps inside the ring are left out. Its Activ, its Metal1
    over that Activ, and its contacts grown by half of tech.RING_CNT_SPACE_MAX must
    each be one polygon with one hole, and every guarded gate must lie in the hole.
    With terminal "head" a ptap ring guards the rppd segments instead of gates.
    """
    if kind not in RING_KINDS:
        raise InputError(f"ring kind {kind!r}: not one of {', '.join(RING_KINDS)}")
    tap_name, guarded_kind = RING_KINDS[kind]
    r = geo.regions
    for name in ("Activ", "pSD", "NWell", "Cont", "Metal1"):
        if name not in r:
            raise InputError(f"{geo.path}: layer {name} was not read")
    if terminal == "head":
        if kind != "p":
            raise InputError(f"an {tap_name} ring guards pMOS; rppd segments take a ptap ring (--ring-kind p)")
        guarded, noun = geo.segments, "rppd segment"
    else:
        guarded, noun = [d for d in geo.devices if d.kind == guarded_kind], f"{guarded_kind}MOS gate"
    if not guarded:
        raise InputError(f"cell {geo.cell}: no {noun} for a {tap_name} ring to guard")
    if kind == "p":
        tap = ((r["Activ"] & r["pSD"]) - r["NWell"]).merged()
        where = "Activ 1/0 in pSD 14/0, out of NWell 31/0"
    else:
        tap = ((r["Activ"] & r["NWell"]) - r["pSD"]).merged()
        where = "Activ 1/0 in NWell 31/0, out of pSD 14/0"
    grow = round(tech.RING_CNT_SPACE_MAX / 2 / geo.dbu)
    lines = [f"ring: {tap_name} tied to {tie}; contacts grown by {geo.um(grow):.3f} um"]
    if tap.is_empty():
        return lines, [f"no {tap_name} Activ ({where}) in cell {geo.cell}: the ring is missing"]

    # The outermost tap polygons
    b = tap.bbox()
    edges = db.Region()
    for e in (db.Box(b.left, b.bottom, b.left + 1, b.top), db.Box(b.right - 1, b.bottom, b.right, b.top),
              db.Box(b.left, b.bottom, b.right, b.bottom + 1), db.Box(b.left, b.top - 1, b.right, b.top)):
        edges.insert(e)
    ring = tap.interacting(edges)
    m1 = (r["Metal1"] & ring).merged(True, 0)
    cont = r["Cont"] & ring
    # Along x and along y apart, never into the corners: a square growth joins the two
    # neighbours of a missing corner contact across the diagonal.
    grown = (cont.sized(grow, 0, 2) + cont.sized(0, grow, 2)).merged(True, 0)

    failures = []
    for what, region in (("Activ", ring), ("Metal1 on the ring's Activ", m1),
                         (f"{_count(cont.count(), 'contact')} grown by {geo.um(grow):.3f} um", grown)):
        n, holes = _shape(region)
        lines.append(f"ring {what}: {_count(n, 'polygon')}, {_count(holes, 'hole')}")
        if (n, holes) != (1, 1):
            failures.append(f"{what}: {_count(n, 'polygon')} with {_count(holes, 'hole')} in all;"
                            " a closed ring is one polygon with one hole")

    # Tie net of the ring's Metal1
    for poly in m1.each():
        net = geo.metal1_net(_inner_point(poly)) if geo.metal1_net else None
        if net != tie_net:
            bb = poly.bbox()
            failures.append(f"ring Metal1 at ({geo.um(bb.left):.3f}, {geo.um(bb.bottom):.3f}) um is on"
                            f" {'no net' if net is None else geo.net_name(net)}, not on the tie {tie}")

    # Guarded gates in the hole
    polys = list(ring.merged(True, 0).each())
    if len(polys) == 1 and polys[0].holes() == 1:
        hole = db.Region(db.Polygon(list(polys[0].each_point_hole(0))))
        outside = [d for d in guarded if db.Region(d.box).inside(hole).is_empty()]
        for d in outside:
            failures.append(f"{noun} at ({geo.um(d.box.left):.3f}, {geo.um(d.box.bottom):.3f}) um"
                            " lies outside the ring's hole")
        inside = len(guarded) - len(outside)
        lines.append(f"ring hole: {inside} of {_count(len(guarded), noun)} inside")
    else:
        failures.append(f"{_count(len(guarded), noun)} not judged: the ring's Activ has no single hole")
    return lines, failures


# ---- Check ------------------------------------------------------------------
def check(path, cell: str, groups=(), supplies=(), terminal: str = "gate", ring: str | None = None,
          ring_kind: str = "p") -> Report:
    """Every check asked for on one cell; input errors raise InputError.

    groups: the centroid and dummy checks; ring: the tie port of a guard ring.
    """
    groups = _names(groups, "groups")
    supplies = _names(supplies, "supplies")
    if ring is not None:
        ring = ring.strip()
        if not ring:
            raise InputError("ring: empty tie port name")
        if ring in groups:
            raise InputError(f"port {ring} is both a group and the ring's tie")
        if ring_kind not in RING_KINDS:
            raise InputError(f"ring kind {ring_kind!r}: not one of {', '.join(RING_KINDS)}")
    if not groups and ring is None:
        raise InputError("nothing to check: give matched groups, a ring's tie port, or both")
    if not groups and supplies:
        raise InputError("supplies given without groups")
    both = sorted(set(groups) & set(supplies))
    if both:
        raise InputError(f"port {both[0]} is both a group and a supply")
    if terminal not in TERMINALS:
        raise InputError(f"terminal {terminal!r}: not one of {', '.join(TERMINALS)}")
    if terminal == "top" and ring is not None:
        raise InputError("a guard ring is checked around MOS devices or rppd segments, not with terminal top")
    if terminal == "head" and ring is not None and ring_kind != "p":
        raise InputError("rppd segments take a ptap ring (--ring-kind p), not an ntap ring")
    geo = load(path, cell)
    rep = Report()
    if terminal == "top":
        return _check_mims(geo, rep, path, cell, groups, supplies)
    if terminal == "head":
        return _check_segments(geo, rep, path, cell, groups, supplies, ring)
    if not geo.devices:
        raise InputError(f"{path}: cell {cell!r} holds no MOS gate (GatPoly 5/0 over Activ 1/0)")
    all_rows = rows(geo)
    rep.lines.append(f"devices: {_count(len(geo.devices), 'MOS gate')} in {_count(len(all_rows), 'row')}"
                     f" in cell {cell} of {path}")
    widest = widest_space(all_rows)
    shown = "none" if widest is None else f"{geo.um(widest):.3f} um"
    rep.lines.append(f"rows: widest space between neighbouring gates {shown}; a new row past {ROW_BREAK:.3f} um")

    names = groups + supplies + ([ring] if ring is not None and ring not in supplies else [])
    nets = _ports(geo, rep, names, (["centroid", "dummies"] if groups else []) + (["ring"] if ring else []))
    if nets is None:
        return rep

    if groups:
        _check_groups(geo, rep, nets, groups, supplies, terminal)
    if ring is not None:
        _ring_lines(geo, rep, ring, nets[ring], ring_kind, terminal)
    return rep


def _ring_lines(geo: Geometry, rep: Report, ring: str, net: int, kind: str, terminal: str) -> None:
    lines, failures = check_ring(geo, ring, net, kind, terminal)
    rep.lines += lines
    if failures:
        _failed(rep, "ring", failures)
    else:
        guarded = "every rppd segment" if terminal == "head" else "every guarded gate"
        rep.lines.append(f"ring PASS: {RING_KINDS[kind][0]} ring on {ring} closed in Activ, Metal1 and"
                         f" contacts, {guarded} inside")


def _check_segments(geo: Geometry, rep: Report, path, cell: str, groups: list[str], supplies: list[str],
                    ring: str | None) -> Report:
    if not geo.segments and not geo.body_faults:
        raise InputError(f"{path}: cell {cell!r} holds no rppd body ({RPPD_MARKERS})")
    all_rows = rows(geo, geo.segments)
    rep.lines.append(f"units: {_count(len(geo.segments), 'rppd segment')} in {_count(len(all_rows), 'row')}"
                     f" in cell {cell} of {path}")
    widest = widest_space(all_rows)
    shown = "none" if widest is None else f"{geo.um(widest):.3f} um"
    rep.lines.append(f"rows: widest space between neighbouring segments {shown}; a new row past"
                     f" {ROW_BREAK:.3f} um")
    if geo.body_faults:
        _failed(rep, "segments", geo.body_faults)

    names = groups + supplies + ([ring] if ring is not None and ring not in supplies else [])
    nets = _ports(geo, rep, names, (["centroid", "dummies"] if groups else []) + (["ring"] if ring else []))
    if nets is None:
        return rep

    if groups:
        _check_segment_groups(geo, rep, nets, groups, supplies)
    if ring is not None and not geo.segments:
        # Every body is faulty: the faults above fail the cell, not an input error here
        rep.failures.append("ring not run: no rppd body is a whole segment")
        rep.lines.append("ring FAIL: not run, no rppd body is a whole segment")
    elif ring is not None:
        _ring_lines(geo, rep, ring, nets[ring], "p", "head")
    return rep


def _check_segment_groups(geo: Geometry, rep: Report, nets: dict[str, int], groups: list[str],
                          supplies: list[str]) -> None:
    roles = classify_segments(geo, nets, groups, supplies)
    _group_counts(rep, roles, groups, len(geo.segments), "head")
    if roles.split:
        _failed(rep, "groups", roles.split)

    # A group emptied by a faulty body or a joining segment fails the cell, as in MOS mode
    try:
        cents = centroids(geo, roles, geo.segments)
    except InputError as e:
        if not (roles.split or geo.body_faults):
            raise
        rep.failures.append(str(e))
        rep.lines.append(f"centroid FAIL: not run, {e}")
        rep.lines.append("dummies FAIL: not run, a group is empty")
        return

    _centroid_lines(rep, geo, cents, reference_point(geo, roles, geo.segments), groups)

    failures, checked = check_dummies(geo, roles, geo.segments)
    if failures:
        _failed(rep, "dummies", failures)
    else:
        rep.lines.append(f"dummies PASS: {_count(checked, 'row')} with group segments; each row end is a dummy")


def _check_mims(geo: Geometry, rep: Report, path, cell: str, groups: list[str], supplies: list[str]) -> Report:
    if not geo.mims:
        raise InputError(f"{path}: cell {cell!r} holds no MIM unit (MIM 36/0)")
    if not groups:
        raise InputError("terminal top: give the matched groups")
    places = grid_places(geo.mims)
    n_rows = len({r for r, _ in places})
    n_cols = len({c for _, c in places})
    rep.lines.append(f"units: {_count(len(geo.mims), 'MIM unit')} in {_count(n_rows, 'row')} and"
                     f" {_count(n_cols, 'column')} in cell {cell} of {path}")

    nets = _ports(geo, rep, groups + supplies, ["centroid", "edges"])
    if nets is None:
        return rep

    roles = classify_mims(geo, nets, groups, supplies)
    _group_counts(rep, roles, groups, len(geo.mims), "top")
    cents = centroids(geo, roles, geo.mims)
    _centroid_lines(rep, geo, cents, reference_point(geo, roles, geo.mims), groups)

    failures, edges = check_edges(geo, roles)
    if failures:
        _failed(rep, "edges", failures)
    else:
        rep.lines.append(f"edges PASS: {_count(edges, 'edge unit')}, each a dummy")
    return rep


def _ports(geo: Geometry, rep: Report, names: list[str], checks: list[str]) -> dict[str, int] | None:
    """Nets of the named ports, or None after failing the ports and the checks that need them."""
    nets, failures = port_nets(geo, names)
    if failures:
        _failed(rep, "ports", failures)
        rep.lines += [f"{c} FAIL: not run, the ports failed" for c in checks]
        return None
    rep.lines.append(f"ports: {' '.join(names)} on {_count(len(nets), 'separate net')}")
    return nets


def _failed(rep: Report, check: str, failures: list[str]) -> None:
    rep.failures += failures
    rep.lines += [f"{check} FAIL: {f}" for f in failures]


def _group_counts(rep: Report, roles: Roles, groups: list[str], total: int, terminal: str) -> None:
    counts = ", ".join(f"{g} {roles.group.count(g)}" for g in groups)
    n_dummy = sum(roles.dummy)
    n_other = total - n_dummy - sum(g is not None for g in roles.group)
    rep.lines.append(f"groups ({terminal}): {counts}; dummies {n_dummy}; other {n_other}")


def _centroid_lines(rep: Report, geo: Geometry, cents: dict[str, Centroid], center, groups: list[str]) -> None:
    failures = check_centroids(cents, center, geo.dbu)
    if failures:
        _failed(rep, "centroid", failures)
    else:
        c = next(iter(cents.values()))
        rep.lines.append(f"centroid PASS: {' '.join(groups)} at {_xy(c, geo.dbu)}")


def _check_groups(geo: Geometry, rep: Report, nets: dict[str, int], groups: list[str], supplies: list[str],
                  terminal: str) -> None:
    roles = classify(geo, nets, groups, supplies, terminal)
    _group_counts(rep, roles, groups, len(geo.devices), terminal)
    if roles.split:
        _failed(rep, "groups", roles.split)

    # A group emptied by devices between two groups is a layout fault, not an input error
    try:
        cents = centroids(geo, roles)
    except InputError as e:
        if not roles.split:
            raise
        rep.failures.append(str(e))
        rep.lines.append(f"centroid FAIL: not run, {e}")
        rep.lines.append("dummies FAIL: not run, a group is empty")
        return

    _centroid_lines(rep, geo, cents, reference_point(geo, roles), groups)

    failures, checked = check_dummies(geo, roles)
    if failures:
        _failed(rep, "dummies", failures)
    else:
        rep.lines.append(f"dummies PASS: {_count(checked, 'row')} with group devices; each row end is a dummy")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="suiro-geometry",
        description="Centroid coincidence and dummy presence of MOS, MIM or rppd groups, and"
                    " guard-ring continuity, in a GDS cell.")
    ap.add_argument("gds", help="GDS file")
    ap.add_argument("--cell", required=True, help="cell name")
    ap.add_argument("--groups", default="", help="matched group port names, comma-separated")
    ap.add_argument("--supplies", default="", help="supply port names, comma-separated")
    ap.add_argument("--terminal", default="gate", choices=TERMINALS,
                    help="device terminal that decides a device's group; drain means either"
                         " diffusion, since the layout does not tell source from drain; top"
                         " takes MIM units by their top plate; head takes rppd segments by the"
                         " group port their chain reaches")
    ap.add_argument("--ring", default=None, metavar="TIE", help="tie port of the guard ring around the devices")
    ap.add_argument("--ring-kind", default="p", choices=list(RING_KINDS),
                    help="p: ptap ring around nMOS or rppd segments; n: ntap ring around pMOS")
    a = ap.parse_args(argv)
    try:
        rep = check(a.gds, a.cell, a.groups, a.supplies, a.terminal, a.ring, a.ring_kind)
    except InputError as e:
        print(f"geometry FAIL {a.cell}: {e}")
        return 2
    for line in rep.lines:
        print(line)
    if rep.failures:
        more = f" ({_count(len(rep.failures) - 1, 'more failure')} above)" if len(rep.failures) > 1 else ""
        print(f"geometry FAIL {a.cell}: {rep.failures[0]}{more}")
        return 1
    print(f"geometry PASS {a.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
