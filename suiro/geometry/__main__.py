# ----------------------------------------------------------------------------
# __main__.py  Command line of the geometry check
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys

from suiro.geometry.driver import check
from suiro.geometry.layout import InputError, _count
from suiro.geometry.ring import RING_KINDS
from suiro.geometry.roles import TERMINALS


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
    ap.add_argument("--ports", default="",
                    help="more port names, comma-separated, that must each lie on a net of their own,"
                         " such as the common bottom plate of a capacitor array")
    a = ap.parse_args(argv)
    try:
        rep = check(a.gds, a.cell, a.groups, a.supplies, a.terminal, a.ring, a.ring_kind, a.ports)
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
