# ----------------------------------------------------------------------------
# centroid.py  Group centroids and their coincidence
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

from suiro.geometry.layout import Geometry, InputError
from suiro.geometry.roles import Roles


# ---- Data -------------------------------------------------------------------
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
