# ----------------------------------------------------------------------------
# test_guardring.py  Guard-ring generator: sizes, refusals and its own check
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from suiro import devices, geometry, tech
from suiro.primitives import guardring as gr

BOX = (0.0, 0.0, 2.0, 1.0)


def finger(cell, kind="n"):
    """One finger of plain rectangles: gate [0.5, 0.63] x [0, 1] um, poly [-0.18, 1.18] um."""
    ly = cell.layout()
    cell.shapes(ly.layer(*tech.ACTIV)).insert(db.Box(0, 0, 1130, 1000))
    cell.shapes(ly.layer(*tech.GATPOLY)).insert(db.Box(500, -180, 630, 1180))
    if kind == "p":
        cell.shapes(ly.layer(*tech.PSD)).insert(db.Box(-300, -480, 1430, 1480))


def new_cell():
    """The layout is returned as well, because the cell dies with it."""
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("TOP")


# ---- Frame ------------------------------------------------------------------
@pytest.mark.parametrize("box", [BOX, (-1.237, 0.412, 3.001, 0.5), (0.0, 0.0, 0.005, 0.005)])
@pytest.mark.parametrize("pitch", [0.34, 0.4, 0.52])
def test_frame_sides_are_whole_pitches_and_keep_the_space(box, pitch):
    f = gr.frame(box, width=0.40, pitch=pitch, space=0.40)
    ox1, oy1, ox2, oy2 = f.outer
    ix1, iy1, ix2, iy2 = f.inner
    assert ox2 - ox1 == pytest.approx(f.nx * pitch + 0.40)
    assert oy2 - oy1 == pytest.approx(f.ny * pitch + 0.40)
    assert ix1 <= box[0] - 0.40 + 1e-9 and ix2 >= box[2] + 0.40 - 1e-9
    assert iy1 <= box[1] - 0.40 + 1e-9 and iy2 >= box[3] + 0.40 - 1e-9
    # No more than one pitch wider than needed on each axis
    assert (ix2 - ix1) - (box[2] - box[0] + 0.80) < pitch + tech.GRID + 1e-9
    assert (iy2 - iy1) - (box[3] - box[1] + 0.80) < pitch + tech.GRID + 1e-9
    for v in (*f.outer, *f.inner):
        assert abs(v / tech.GRID - round(v / tech.GRID)) < 1e-6


def test_frame_of_a_2_by_1_um_box():
    # Box 2.0 x 1.0 um, space 0.40, width 0.40: the centre line needs 2.0 + 0.8 + 0.4 = 3.2 um
    # across x, 10 pitches of 0.34 = 3.4 um; 2.2 um across y, 7 pitches = 2.38 um.
    # Centred on (1.0, 0.5): centre line from x = -0.7 and y = -0.69, outer edge 0.2 um beyond.
    f = gr.frame(BOX, width=0.40, pitch=0.34, space=0.40)
    assert (f.nx, f.ny) == (10, 7)
    assert len(f.contacts()) == 2 * (10 + 1) + 2 * (7 - 1)
    assert f.outer == pytest.approx((-0.9, -0.89, 2.9, 1.89))


# ---- Refusals ---------------------------------------------------------------
@pytest.mark.parametrize("width, pitch, space", [
    (0.30, 0.34, 0.34),     # narrowest ring, densest contacts, least space
    (0.40, 0.52, 0.40),     # the largest pitch
])
def test_drawable_ring_sizes_pass(width, pitch, space):
    gr.check_ring_size(width, pitch, space)


@pytest.mark.parametrize("width, pitch, space, says", [
    (0.29, 0.34, 0.40, "no contact fits"),        # 10 nm under Cnt.a + 2 x Cnt.c
    (0.405, 0.34, 0.40, "no multiple of 0.01"),   # centre line off the grid
    (0.40, 0.335, 0.40, "Cnt.a \\+ Cnt.b"),       # one grid step under the densest pitch
    (0.40, 0.525, 0.40, "RING_CNT_SPACE_MAX"),    # one grid step over the largest pitch
    (0.40, 0.3421, 0.40, "off the"),
    (0.40, 0.34, 0.335, "pSD.b"),                 # one grid step under the least space
    (0.40, 0.34, 0.4021, "off the"),
])
def test_undrawable_ring_sizes_fail(width, pitch, space, says):
    with pytest.raises(devices.SizeError, match=says):
        gr.check_ring_size(width, pitch, space)


def test_box_without_area_fails():
    with pytest.raises(devices.SizeError, match="no area"):
        gr.frame((1.0, 0.0, 1.0, 2.0))


def test_empty_cell_fails():
    ly, cell = new_cell()
    with pytest.raises(devices.SizeError, match="empty"):
        gr.guardring(cell)


@pytest.mark.parametrize("kw, says", [
    ({"kind": "x"}, "kind"),
    ({"tie": ""}, "tie port name"),
    ({"tie": "V SS"}, "tie port name"),
    ({"links": [(-5.0, 0.0, -4.0, 1.0)]}, "inside the ring"),
    ({"links": [(0.1, 0.1, 0.25, 0.9)]}, "M1.a"),
])
def test_bad_arguments_fail(kw, says):
    ly, cell = new_cell()
    finger(cell)
    with pytest.raises(ValueError, match=says):
        gr.guardring(cell, **kw)


# ---- The generator's rings pass the ring check ------------------------------
@pytest.mark.parametrize("kind, device, tie", [("p", "n", "VSS"), ("n", "p", "VDD")])
@pytest.mark.parametrize("pitch", [0.34, 0.52])
def test_generated_ring_passes_the_check(tmp_path, capsys, kind, device, tie, pitch):
    ly, cell = new_cell()
    finger(cell, device)
    gr.guardring(cell, kind=kind, pitch=pitch, tie=tie)
    path = tmp_path / "ring.gds"
    cell.layout().write(str(path))
    rc = geometry.main([str(path), "--cell", "TOP", "--ring", tie, "--ring-kind", kind])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0, out


def test_ntap_ring_well_covers_the_ring():
    ly, cell = new_cell()
    finger(cell, "p")
    gr.guardring(cell, kind="n", tie="VDD")
    well = db.Region(cell.begin_shapes_rec(ly.layer(*tech.NWELL)))
    activ = db.Region(cell.begin_shapes_rec(ly.layer(*tech.ACTIV)))
    assert (activ - well.sized(-round(tech.NW_TIE_ENC * 1000))).is_empty()
    assert db.Region(cell.begin_shapes_rec(ly.layer(*tech.PSD))).count() == 1    # the finger's only


# ---- Links ------------------------------------------------------------------
def _metal1(cell):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.METAL1))).merged()


@pytest.mark.parametrize("link, side", [
    ((0.1, 0.2, 0.4, 0.8), "left"),      # 0.1 um from the box's left edge, 1.6 um from its right
    ((1.6, 0.2, 1.9, 0.8), "right"),     # the same, mirrored
])
def test_link_goes_to_the_nearest_side(link, side):
    ly, cell = new_cell()
    finger(cell)
    cell.shapes(cell.layout().layer(*tech.METAL1)).insert(db.Box(*[round(v * 1000) for v in link]))
    gr.guardring(cell, around=BOX, links=[link])
    f = gr.frame(BOX)
    m1 = list(_metal1(cell).each())
    # The pad hangs on one side of the ring: one Metal1 polygon that keeps one hole.
    assert len(m1) == 1 and m1[0].holes() == 1

    def strap_at(x1, x2):
        xm = round((x1 + x2) / 2 * 1000)
        return not (_metal1(cell) & db.Region(db.Box(xm - 1, 499, xm + 1, 501))).is_empty()

    assert strap_at(f.inner[0], 0.0) == (side == "left")
    assert strap_at(2.0, f.inner[2]) == (side == "right")
