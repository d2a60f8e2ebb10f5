# ----------------------------------------------------------------------------
# test_ring.py  Guard-ring continuity check on drawn test rings
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from suiro import geometry, tech

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import geometry_layouts as gl  # noqa: E402
import ring_layouts as rl  # noqa: E402


def run(capsys, path, tie="VSS", kind="p", cell="TOP", extra=()):
    argv = [str(path), "--cell", cell, "--ring", tie, "--ring-kind", kind, *extra]
    rc = geometry.main(argv)
    return rc, capsys.readouterr().out.splitlines()


def ring_run(tmp_path, capsys, case):
    path = rl.write(tmp_path, "ring", case)
    return run(capsys, path, rl.tie(case), case.kind)


# ---- Clean rings ------------------------------------------------------------
@pytest.mark.parametrize("kind", ["p", "n"])
def test_clean_ring_passes(tmp_path, capsys, kind):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(kind=kind))
    assert rc == 0, out
    tap = {"p": "ptap", "n": "ntap"}[kind]
    assert out[-1] == "geometry PASS TOP"
    assert f"ring PASS: {tap} ring on {rl.tie(rl.Ring(kind=kind))} closed in Activ, Metal1 and contacts," \
           " every guarded gate inside" in out
    assert "ring hole: 1 of 1 " + {"p": "nMOS", "n": "pMOS"}[kind] + " gate inside" in out


def test_contact_count_matches_the_drawing(tmp_path, capsys):
    # Side of 3400 nm at a 340 nm pitch: 10 pitches, 11 contacts a side, 4 x 11 - 4 corners = 40.
    assert len(rl.contacts(340)) == 40
    rc, out = ring_run(tmp_path, capsys, rl.Ring())
    assert rc == 0
    assert "ring 40 contacts grown by 0.180 um: 1 polygon, 1 hole" in out


def test_inner_tap_rail_is_not_the_ring(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(rail="inside"))
    assert rc == 0, out


@pytest.mark.xfail(strict=True, reason="miss: the ring is the outermost tap, so a separate tap outside a closed"
                                       " ring is taken as part of it and the ring fails as two polygons")
def test_separate_tap_outside_a_closed_ring_passes(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(outside_tap=True))
    assert rc == 0, out


# ---- Open rings -------------------------------------------------------------
@pytest.mark.parametrize("index", [0, 5, 10, 22, 39])
def test_one_missing_contact_fails(tmp_path, capsys, index):
    # 0 and 10 are the bottom corners, 5 mid-bottom, 22 on the left side, 39 on the right side.
    rc, out = ring_run(tmp_path, capsys, rl.Ring(missing=(index,)))
    assert rc == 1
    assert "ring FAIL: 39 contacts grown by 0.180 um: 1 polygon with 0 holes in all;" \
           " a closed ring is one polygon with one hole" in out
    assert not any(line.startswith("ring FAIL: Activ") for line in out)


def test_gap_in_activ_fails(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(activ_gap=True))
    assert rc == 1
    assert out[-1].startswith("geometry FAIL TOP: Activ: 1 polygon with 0 holes in all")
    assert "ring FAIL: 1 nMOS gate not judged: the ring's Activ has no single hole" in out


def test_gap_in_metal1_fails(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(metal_gap=True))
    assert rc == 1
    assert "ring FAIL: Metal1 on the ring's Activ: 1 polygon with 0 holes in all;" \
           " a closed ring is one polygon with one hole" in out
    assert not any(line.startswith("ring FAIL: Activ") for line in out)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_in_the_implant_fails(tmp_path, capsys, kind):
    # Activ out of pSD in a ptap ring, or in pSD in an ntap ring, is no tap of the ring's kind.
    rc, out = ring_run(tmp_path, capsys, rl.Ring(kind=kind, psd_gap=True))
    assert rc == 1
    assert "ring FAIL: Activ: 1 polygon with 0 holes in all; a closed ring is one polygon with one hole" in out


def test_ring_in_two_pieces_fails(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(split=True))
    assert rc == 1
    assert "ring FAIL: Activ: 2 polygons with 0 holes in all; a closed ring is one polygon with one hole" in out


def test_rail_joined_to_the_ring_fails(tmp_path, capsys):
    # The rail splits the hole in two.
    rc, out = ring_run(tmp_path, capsys, rl.Ring(rail="touching"))
    assert rc == 1
    assert "ring FAIL: Activ: 1 polygon with 2 holes in all; a closed ring is one polygon with one hole" in out


def test_missing_ring_fails(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(ring=False))
    assert rc == 1
    assert out[-1] == ("geometry FAIL TOP: no ptap Activ (Activ 1/0 in pSD 14/0, out of NWell 31/0)"
                       " in cell TOP: the ring is missing")


def test_ntap_check_of_a_ptap_ring_fails(tmp_path, capsys):
    # A pMOS outside any ring, and a ptap ring: the ntap ring the check asks for is missing.
    path = rl.write(tmp_path, "ring", rl.Ring(kind="n", ring=False))
    rc, out = run(capsys, path, "VSS", "n")
    assert rc == 1
    assert "the ring is missing" in out[-1]


def test_device_outside_the_ring_fails(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(outside=True))
    assert rc == 1
    x = (rl.outer_box(rl.PITCH).right + 3000) / 1000
    assert f"ring FAIL: nMOS gate at ({x:.3f}, 0.000) um lies outside the ring's hole" in out
    assert "ring hole: 1 of 2 nMOS gates inside" in out


def test_ring_metal_off_the_tie_fails(tmp_path, capsys):
    rc, out = ring_run(tmp_path, capsys, rl.Ring(tie_on_ring=False))
    assert rc == 1
    assert any(line.startswith("ring FAIL: ring Metal1 at") and line.endswith("is on an unlabelled net, not on the"
                                                                              " tie VSS") for line in out)


# ---- Contact spacing at the limit -------------------------------------------
def test_contact_space_at_the_largest_merges(tmp_path, capsys):
    # Pitch 520 nm: space 360 nm, tech.RING_CNT_SPACE_MAX; the grown contacts touch.
    assert 520 - rl.CNT == round(tech.RING_CNT_SPACE_MAX * 1000)
    rc, out = ring_run(tmp_path, capsys, rl.Ring(pitch=520))
    assert rc == 0, out


def test_contact_space_one_step_past_the_largest_fails(tmp_path, capsys):
    # Pitch 525 nm: space 365 nm leaves 5 nm between grown contacts.
    rc, out = ring_run(tmp_path, capsys, rl.Ring(pitch=525))
    assert rc == 1
    assert any(line.startswith("ring FAIL:") and "contacts grown by 0.180 um" in line for line in out)


# ---- Inputs -----------------------------------------------------------------
def test_no_guarded_device_is_an_input_error(tmp_path, capsys):
    # Only a pMOS inside a ptap ring: nothing for the ring to guard.
    path = rl.write(tmp_path, "ring", rl.Ring(kind="n"))
    rc, out = run(capsys, path, "VDD", "p")
    assert rc == 2
    assert out[-1] == "geometry FAIL TOP: cell TOP: no nMOS gate for a ptap ring to guard"


def test_missing_file_fails(tmp_path, capsys):
    rc, out = run(capsys, tmp_path / "none.gds")
    assert rc == 2
    assert out[-1].endswith("none.gds: no such file")


def test_garbled_file_fails(tmp_path, capsys):
    rc, out = run(capsys, gl.write_garbled(tmp_path))
    assert rc == 2
    assert "not a GDS file" in out[-1]


def test_missing_tie_label_fails(tmp_path, capsys):
    path = rl.write(tmp_path, "ring", rl.Ring())
    rc, out = run(capsys, path, "VDD")
    assert rc == 2
    assert out[-1] == "geometry FAIL TOP: port VDD: no label on a metal text (x/25) or pin (x/2) layer"


@pytest.mark.parametrize("args, says", [
    ([], "nothing to check"),
    (["--ring", " "], "empty tie port name"),
    (["--groups", "VSS", "--ring", "VSS"], "both a group and the ring's tie"),
    (["--supplies", "VSS", "--ring", "VSS"], "supplies given without groups"),
])
def test_bad_arguments_fail(tmp_path, capsys, args, says):
    path = rl.write(tmp_path, "ring", rl.Ring())
    rc = geometry.main([str(path), "--cell", "TOP", *args])
    out = capsys.readouterr().out.splitlines()
    assert rc == 2
    assert says in out[-1]


def test_ring_and_groups_together(tmp_path, capsys):
    # The quad's form: groups and a ring in one run; an ABBA row with no ring fails only the ring.
    path = gl.write(tmp_path, "abba", gl.row(["VSS", "A", "B", "B", "A", "VSS"]))
    rc = geometry.main([str(path), "--cell", "TOP", "--groups", "A,B", "--supplies", "VSS", "--ring", "VSS"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 1
    assert any(line.startswith("centroid PASS") for line in out)
    assert any(line.startswith("dummies PASS") for line in out)
    assert out[-1].endswith("the ring is missing")
