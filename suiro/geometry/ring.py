# ----------------------------------------------------------------------------
# ring.py  Guard-ring continuity, tie and enclosure
# ----------------------------------------------------------------------------
from __future__ import annotations

import klayout.db as db

from suiro import tech
from suiro.geometry.layout import Geometry, InputError, _count, _inner_point

# ---- Constants --------------------------------------------------------------
# Ring kinds: tap name and the MOS kind it guards
RING_KINDS = {"p": ("ptap", "n"), "n": ("ntap", "p")}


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
