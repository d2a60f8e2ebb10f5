# ----------------------------------------------------------------------------
# driver.py  Every check asked for on one cell
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

from suiro.geometry.centroid import Centroid, _xy, centroids, check_centroids, reference_point
from suiro.geometry.dummies import ROW_BREAK, check_dummies, check_edges, grid_places, rows, widest_space
from suiro.geometry.layout import RPPD_MARKERS, Geometry, InputError, _count, load
from suiro.geometry.ring import RING_KINDS, check_ring
from suiro.geometry.roles import TERMINALS, Roles, classify, classify_mims, classify_segments, port_nets


# ---- Data -------------------------------------------------------------------
@dataclass
class Report:
    lines: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)


# ---- Port names -------------------------------------------------------------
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


# ---- Check ------------------------------------------------------------------
def check(path, cell: str, groups=(), supplies=(), terminal: str = "gate", ring: str | None = None,
          ring_kind: str = "p", ports=()) -> Report:
    """Every check asked for on one cell; input errors raise InputError.

    groups: the centroid and dummy checks; ring: the tie port of a guard ring;
    ports: more ports that must each lie on a net of their own.
    """
    groups = _names(groups, "groups")
    supplies = _names(supplies, "supplies")
    ports = _names(ports, "ports")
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
    again = [p for p in ports if p in groups or p in supplies or p == ring]
    if again:
        raise InputError(f"port {again[0]} is already a group, a supply or the ring's tie")
    if terminal not in TERMINALS:
        raise InputError(f"terminal {terminal!r}: not one of {', '.join(TERMINALS)}")
    if terminal == "top" and ring is not None:
        raise InputError("a guard ring is checked around MOS devices or rppd segments, not with terminal top")
    if terminal == "head" and ring is not None and ring_kind != "p":
        raise InputError("rppd segments take a ptap ring (--ring-kind p), not an ntap ring")
    geo = load(path, cell)
    rep = Report()
    if terminal == "top":
        return _check_mims(geo, rep, path, cell, groups, supplies, ports)
    if terminal == "head":
        return _check_segments(geo, rep, path, cell, groups, supplies, ring, ports)
    if not geo.devices:
        raise InputError(f"{path}: cell {cell!r} holds no MOS gate (GatPoly 5/0 over Activ 1/0)")
    all_rows = rows(geo)
    rep.lines.append(f"devices: {_count(len(geo.devices), 'MOS gate')} in {_count(len(all_rows), 'row')}"
                     f" in cell {cell} of {path}")
    widest = widest_space(all_rows)
    shown = "none" if widest is None else f"{geo.um(widest):.3f} um"
    rep.lines.append(f"rows: widest space between neighbouring gates {shown}; a new row past {ROW_BREAK:.3f} um")

    names = groups + supplies + ([ring] if ring is not None and ring not in supplies else []) + ports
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
                    ring: str | None, ports: list[str]) -> Report:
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

    names = groups + supplies + ([ring] if ring is not None and ring not in supplies else []) + ports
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


def _check_mims(geo: Geometry, rep: Report, path, cell: str, groups: list[str], supplies: list[str],
                ports: list[str]) -> Report:
    if not geo.mims:
        raise InputError(f"{path}: cell {cell!r} holds no MIM unit (MIM 36/0)")
    if not groups:
        raise InputError("terminal top: give the matched groups")
    places = grid_places(geo.mims)
    n_rows = len({r for r, _ in places})
    n_cols = len({c for _, c in places})
    rep.lines.append(f"units: {_count(len(geo.mims), 'MIM unit')} in {_count(n_rows, 'row')} and"
                     f" {_count(n_cols, 'column')} in cell {cell} of {path}")

    nets = _ports(geo, rep, groups + supplies + ports, ["centroid", "edges"])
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
