# ----------------------------------------------------------------------------
# roles.py  Port nets, groups and dummies of every unit
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

from suiro.geometry.layout import Geometry, InputError, Segment

# ---- Constants --------------------------------------------------------------
TERMINALS = ("gate", "drain", "top", "head")


# ---- Data -------------------------------------------------------------------
@dataclass
class Roles:
    ports: dict[str, int]
    groups: list[str]
    supplies: list[str]
    group: list[str | None]         # by device index
    dummy: list[bool]               # by device index
    why: list[str] = field(default_factory=list)   # by device index: why it is no dummy
    split: list[str] = field(default_factory=list)  # devices with diffusions on two groups


# ---- Ports and roles --------------------------------------------------------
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
