# ----------------------------------------------------------------------------
# __init__.py  Centroid, dummy and guard-ring check of cells
# ----------------------------------------------------------------------------
from suiro.geometry.centroid import Centroid, centroids, check_centroids, coincide, reference_point
from suiro.geometry.driver import Report, check
from suiro.geometry.dummies import (ROW_BREAK, _bands, check_dummies, check_edges, grid_places, rows,
                                    widest_space)
from suiro.geometry.layout import (GDS_HEADER, METAL_STACK, RPPD_MARKERS, VIA_STACK, Device, Geometry,
                                   InputError, Mim, Segment, load, polygon_moments)
from suiro.geometry.ring import RING_KINDS, check_ring
from suiro.geometry.roles import (TERMINALS, Roles, classify, classify_mims, classify_segments, port_nets,
                                  reached_ports)

__all__ = [
    "GDS_HEADER", "METAL_STACK", "RING_KINDS", "ROW_BREAK", "RPPD_MARKERS", "TERMINALS", "VIA_STACK",
    "Centroid", "Device", "Geometry", "InputError", "Mim", "Report", "Roles", "Segment",
    "_bands", "centroids", "check", "check_centroids", "check_dummies", "check_edges", "check_ring",
    "classify", "classify_mims", "classify_segments", "coincide", "grid_places", "load", "main",
    "polygon_moments", "port_nets", "reached_ports", "reference_point", "rows", "widest_space",
]


# main is loaded on first use, not imported here. `python -m suiro.geometry` imports this
# package before it runs __main__.py, and warns on stderr when __main__ is loaded already.
def __getattr__(name):
    if name == "main":
        from suiro.geometry.__main__ import main
        return main
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
