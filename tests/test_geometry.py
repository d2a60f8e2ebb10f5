# ----------------------------------------------------------------------------
# test_geometry.py  Geometry check on hand-placed layouts
# ----------------------------------------------------------------------------
# Layouts are drawn in 1 nm database units, so centroids read in nanometres.
import os
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from suiro import geometry, tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

sys.path.insert(0, str(CASES))
import geometry_layouts as gl  # noqa: E402

ABBA = ["VSS", "A", "B", "B", "A", "VSS"]
ABBA_16 = ["VSS"] + ["A", "B", "B", "A"] * 8 + ["VSS"]
G4 = ["VSS", "G0", "G1", "G2", "G3", "G3", "G2", "G1", "G0", "VSS"]


def run(capsys, path, groups, supplies="VSS", cell="TOP", terminal=None):
    argv = [str(path), "--cell", cell, "--groups", groups]
    if supplies:
        argv += ["--supplies", supplies]
    if terminal:
        argv += ["--terminal", terminal]
    rc = geometry.main(argv)
    return rc, capsys.readouterr().out.splitlines()


# ---- Centroids --------------------------------------------------------------
def test_polygon_moments_of_box_l_shape_and_hole():
    # Box [0, 10] x [0, 20]: area 200, centroid (5, 10).
    assert geometry.polygon_moments(db.Polygon(db.Box(0, 0, 10, 20))) == (400, 6 * 200 * 5, 6 * 200 * 10)
    # L: [0, 20] x [0, 10] plus [0, 10] x [10, 20]: area 300.
    # Sum of area * x = 200 * 10 + 100 * 5 = 2500; sum of area * y = 200 * 5 + 100 * 15 = 2500.
    ell = db.Polygon([db.Point(0, 0), db.Point(20, 0), db.Point(20, 10),
                      db.Point(10, 10), db.Point(10, 20), db.Point(0, 20)])
    assert geometry.polygon_moments(ell) == (600, 6 * 2500, 6 * 2500)
    # [0, 30]^2 with a hole [20, 25]^2: area 900 - 25 = 875.
    # Sum of area * x = 900 * 15 - 25 * 22.5 = 12937.5; times 6 = 77625.
    holed = db.Polygon(db.Box(0, 0, 30, 30))
    holed.insert_hole(db.Box(20, 20, 25, 25))
    assert geometry.polygon_moments(holed) == (1750, 77625, 77625)


def test_centroids_of_hand_placed_gates(tmp_path, capsys):
    # Gate rectangles (nm):
    # A1 [0, 130] x [0, 1000]:       area 130 000 nm2, centroid (65, 500)
    # A2 [3000, 3390] x [0, 1000]:   area 390 000 nm2, centroid (3195, 500)
    # B1 [1000, 1130] x [0, 3000]:   area 390 000 nm2, centroid (1065, 1500)
    # B2 [2000, 2130] x [0, 1000]:   area 130 000 nm2, centroid (2065, 500)
    # A: x = (130 000 * 65 + 390 000 * 3195) / 520 000 = 2412.5 nm; y = 500 nm.
    # B: x = (390 000 * 1065 + 130 000 * 2065) / 520 000 = 1315 nm;
    #    y = (390 000 * 1500 + 130 000 * 500) / 520 000 = 1250 nm.
    # Centre of all gates: x = 3390 / 2 = 1695 nm, y = 1500 nm; B lies nearer, so A is named.
    fingers = [
        gl.Finger(0, 0, "A"),
        gl.Finger(3000, 0, "A", l=390),
        gl.Finger(1000, 0, "B", w=3000),
        gl.Finger(2000, 0, "B"),
    ]
    path = gl.write(tmp_path, "hand", fingers)
    geo = geometry.load(path, "TOP")
    assert geo.dbu == 0.001
    nets, failures = geometry.port_nets(geo, ["A", "B"])
    assert failures == []
    cents = geometry.centroids(geo, geometry.classify(geo, nets, ["A", "B"], []))
    assert (cents["A"].count, cents["A"].a2) == (2, 2 * 520_000)
    assert (cents["A"].x, cents["A"].y) == (Fraction(4825, 2), 500)
    assert (cents["B"].count, cents["B"].a2) == (2, 2 * 520_000)
    assert (cents["B"].x, cents["B"].y) == (1315, 1250)

    rc, out = run(capsys, path, "A,B", supplies="")
    assert rc == 1
    assert ("centroid FAIL: centroid of A (x=2.412500, y=0.500000 um) differs from"
            " B (x=1.315000, y=1.250000 um) by dx=1097.5 nm, dy=-750 nm") in out


@pytest.mark.parametrize("nets, groups", [
    (ABBA, "A,B"),
    (ABBA_16, "A,B"),
    (G4, "G0,G1,G2,G3"),
])
def test_clean_common_centroid_row_passes(tmp_path, capsys, nets, groups):
    rc, out = run(capsys, gl.write(tmp_path, "clean", gl.row(nets)), groups)
    assert rc == 0, out
    assert out[-1] == "geometry PASS TOP"
    assert any(line.startswith("centroid PASS") for line in out)
    assert any(line.startswith("dummies PASS: 1 row ") for line in out)


@pytest.mark.parametrize("nets, groups, index, dx, dy, name, ref, shift", [
    # Two units per group: one unit moved by 5 nm moves its group by 2.5 nm.
    (ABBA, "A,B", 1, -5, 0, "A", "B", "dx=-2.5 nm, dy=0 nm"),  # A left of the centroid
    (ABBA, "A,B", 2, -5, 0, "B", "A", "dx=-2.5 nm, dy=0 nm"),  # B left of the centroid
    (ABBA, "A,B", 4, 5, 0, "A", "B", "dx=2.5 nm, dy=0 nm"),  # A right of the centroid
    (ABBA, "A,B", 3, 5, 0, "B", "A", "dx=2.5 nm, dy=0 nm"),  # B right of the centroid
    (ABBA, "A,B", 2, 0, 5, "B", "A", "dx=0 nm, dy=2.5 nm"),  # B above the centroid
    # Sixteen units per group: 5 nm / 16 = 0.3125 nm.
    (ABBA_16, "A,B", 5, 5, 0, "A", "B", "dx=0.3125 nm, dy=0 nm"),
    (ABBA_16, "A,B", 30, -5, 0, "B", "A", "dx=-0.3125 nm, dy=0 nm"),
    # Four groups: the three that still coincide are the reference.
    (G4, "G0,G1,G2,G3", 1, -5, 0, "G0", "G1", "dx=-2.5 nm, dy=0 nm"),
    (G4, "G0,G1,G2,G3", 5, 5, 0, "G3", "G0", "dx=2.5 nm, dy=0 nm"),
])
def test_unit_moved_one_grid_step_fails(tmp_path, capsys, nets, groups, index, dx, dy, name, ref, shift):
    assert nets[index] == name
    path = gl.write(tmp_path, "moved", gl.moved(gl.row(nets), index, dx, dy))
    rc, out = run(capsys, path, groups)
    assert rc == 1
    fails = [line for line in out if line.startswith("centroid FAIL")]
    assert len(fails) == 1, out
    assert fails[0].startswith(f"centroid FAIL: centroid of {name} (")
    assert f"differs from {ref} (" in fails[0]
    assert fails[0].endswith(shift)
    assert out[-1].startswith(f"geometry FAIL TOP: centroid of {name} (")


# ---- Dummies ----------------------------------------------------------------
@pytest.mark.parametrize("nets, supplies, message", [
    (["A", "B", "B", "A", "VSS"], "VSS",
     "row 0 (y=0.000..1.000 um): first device at x=0.065 um is on A, not a dummy"),
    (["VSS", "A", "B", "B", "A"], "VSS",
     "row 0 (y=0.000..1.000 um): last device at x=4.065 um is on A, not a dummy"),
    (["X", "A", "B", "B", "A", "VSS"], "VSS",
     "row 0 (y=0.000..1.000 um): first device at x=0.065 um has its gate on X,"
     " neither a supply nor a diffusion beside it, not a dummy"),
    (["VSS", "A", "B", "B", "A", "X"], "VSS",
     "row 0 (y=0.000..1.000 um): last device at x=5.065 um has its gate on X,"
     " neither a supply nor a diffusion beside it, not a dummy"),
])
def test_missing_dummy_fails(tmp_path, capsys, nets, supplies, message):
    rc, out = run(capsys, gl.write(tmp_path, "nodummy", gl.row(nets)), "A,B", supplies)
    assert rc == 1
    assert [line for line in out if line.startswith("dummies FAIL")] == [f"dummies FAIL: {message}"]


def test_gate_tied_to_source_is_a_dummy(tmp_path, capsys):
    # No supply at all: both end gates are tied to the diffusion on their left.
    path = gl.write(tmp_path, "tied", gl.row([gl.TIE, "A", "B", "B", "A", gl.TIE]))
    rc, out = run(capsys, path, "A,B", supplies="")
    assert rc == 0, out
    assert "groups (gate): A 2, B 2; dummies 2; other 0" in out


def test_two_rows_cross_coupled(tmp_path, capsys):
    # Row 0: VSS A B VSS; row 1: VSS B A VSS. A and B share one centroid.
    lower = gl.row(["VSS", "A", "B", "VSS"])
    path = gl.write(tmp_path, "two", lower + gl.row(["VSS", "B", "A", "VSS"], y=gl.ROW_PITCH))
    rc, out = run(capsys, path, "A,B")
    assert rc == 0, out
    assert "dummies PASS: 2 rows with group devices; each row end is a dummy" in out

    # Row 1 ends in an A unit: only row 1 fails the dummy check.
    path = gl.write(tmp_path, "two_bad", lower + gl.row(["VSS", "B", "A", "A"], y=gl.ROW_PITCH))
    rc, out = run(capsys, path, "A,B")
    assert rc == 1
    assert [line for line in out if line.startswith("dummies FAIL")] == [
        "dummies FAIL: row 1 (y=6.000..7.000 um): last device at x=3.065 um is on A, not a dummy"]


# Rows of the diffpair's reference cell: ABAB over BABA, two fingers a unit
CROSS_LOW = ["VSS", "VSS", "A", "A", "B", "B", "A", "A", "B", "B", "VSS", "VSS"]
CROSS_HIGH = ["VSS", "VSS", "B", "B", "A", "A", "B", "B", "A", "A", "VSS", "VSS"]


@pytest.mark.parametrize("index, dx, dy, shift", [
    (2, -5, 0, "dx=-0.625 nm, dy=0 nm"),                   # A in the lower row, left
    (6, 5, 0, "dx=0.625 nm, dy=0 nm"),                     # A in the lower row, right
    (12 + 4, 0, 5, "dx=0 nm, dy=0.625 nm"),                # A in the upper row, up
    (12 + 9, 0, -5, "dx=0 nm, dy=-0.625 nm"),              # A in the upper row, down
])
def test_cross_coupled_unit_of_a_moved_fails(tmp_path, capsys, index, dx, dy, shift):
    fingers = gl.row(CROSS_LOW) + gl.row(CROSS_HIGH, y=gl.ROW_PITCH)
    path = gl.write(tmp_path, "cross", fingers)
    rc, out = run(capsys, path, "A,B")
    assert rc == 0, out

    assert fingers[index].net == "A"
    rc, out = run(capsys, gl.write(tmp_path, "cross_moved", gl.moved(fingers, index, dx, dy)), "A,B")
    assert rc == 1
    fails = [line for line in out if line.startswith("centroid FAIL")]
    assert len(fails) == 1, out
    assert fails[0].startswith("centroid FAIL: centroid of A (")
    assert fails[0].endswith(shift)


# ---- Ports and inputs -------------------------------------------------------
@pytest.mark.parametrize("extra, groups, message", [
    ([("B", "A")], "A,B", "ports FAIL: port B: labels on 2 separate nets"),
    ([("C", "A")], "A,B,C", "ports FAIL: ports A and C are one net"),
])
def test_port_open_or_short_fails(tmp_path, capsys, extra, groups, message):
    path = gl.write(tmp_path, "ports", gl.row(ABBA), extra_labels=extra)
    rc, out = run(capsys, path, groups)
    assert rc == 1
    assert message in out
    assert "centroid FAIL: not run, the ports failed" in out


def _truncated(tmp_path):
    path = gl.write(tmp_path, "whole", gl.row(ABBA))
    cut = tmp_path / "truncated.gds"
    cut.write_bytes(path.read_bytes()[:200])
    return cut


@pytest.mark.parametrize("make, cell, groups, supplies, message", [
    (lambda t: t / "absent.gds", "TOP", "A,B", "VSS", "no such file"),
    (gl.write_garbled, "TOP", "A,B", "VSS", "not a GDS file"),
    (_truncated, "TOP", "A,B", "VSS", "unreadable GDS"),
    (lambda t: gl.write(t, "c", gl.row(ABBA)), "NOPE", "A,B", "VSS", "no cell 'NOPE' (cells: TOP)"),
    (gl.write_no_devices, "TOP", "A", "", "holds no MOS gate"),
    (lambda t: gl.write(t, "c", gl.row(ABBA), unlabelled={"B"}), "TOP", "A,B", "VSS",
     "port B: no label"),
    (lambda t: gl.write(t, "c", gl.row(ABBA)), "TOP", "A,B", "VSS,VDD", "port VDD: no label"),
    (lambda t: gl.write(t, "c", gl.row(ABBA), extra_nets={"C"}), "TOP", "A,B,C", "VSS",
     "group C: no MOS gate on its net"),
    (lambda t: gl.write(t, "c", gl.row(ABBA), unlabelled={"B"}, extra_labels=[("B", None)]),
     "TOP", "A,B", "VSS", "port B: its label 10/25 at (-2.500, 0.000) um lies on no Metal2 shape"),
    (lambda t: gl.write(t, "c", gl.row(ABBA)), "TOP", "A,,B", "VSS", "empty port name"),
])
def test_bad_input_exits_2(tmp_path, capsys, make, cell, groups, supplies, message):
    rc, out = run(capsys, make(tmp_path), groups, supplies, cell=cell)
    assert rc == 2
    assert out[-1].startswith(f"geometry FAIL {cell}: ")
    assert message in out[-1]


def test_command_line(tmp_path):
    path = gl.write(tmp_path, "clean", gl.row(ABBA))
    cmd = [sys.executable, "-m", "suiro.geometry", str(path), "--cell", "TOP",
           "--groups", "A,B", "--supplies", "VSS"]
    res = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    assert (res.returncode, res.stdout.splitlines()[-1]) == (0, "geometry PASS TOP")
    res = subprocess.run(cmd[:3] + [str(gl.write_garbled(tmp_path))] + cmd[4:],
                         capture_output=True, text=True, timeout=60)
    assert res.returncode == 2
    assert res.stdout.splitlines()[-1].startswith("geometry FAIL TOP: ")


def test_command_line_warns_nothing(tmp_path):
    # An eager import of main in the package makes runpy warn before __main__ runs
    path = gl.write(tmp_path, "clean", gl.row(ABBA))
    cmd = [sys.executable, "-W", "error", "-m", "suiro.geometry", str(path), "--cell", "TOP",
           "--groups", "A,B", "--supplies", "VSS"]
    res = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    assert (res.returncode, res.stderr) == (0, "")


# ---- Rows split by space ----------------------------------------------------
# Left island VSS A B B A ends at x = 4130 nm; the right island A B B A VSS starts at X0.
# Their Activ strips lie 1000 nm apart or more, so they are separate islands.
LEFT = ["VSS", "A", "B", "B", "A"]
RIGHT = ["A", "B", "B", "A", "VSS"]
BREAK_NM = round(geometry.ROW_BREAK * 1000)


@pytest.mark.parametrize("x0, rows_found", [
    (4130 + BREAK_NM, 1),        # space exactly ROW_BREAK: one row
    (4130 + BREAK_NM + 5, 2),    # one grid step more: two rows
    (20000, 2),
])
def test_islands_at_one_height_split_by_space(tmp_path, capsys, x0, rows_found):
    fingers = gl.row(LEFT) + gl.row(RIGHT, x0=x0)
    rc, out = run(capsys, gl.write(tmp_path, "islands", fingers), "A,B")
    assert out[0].startswith(f"devices: 10 MOS gates in {rows_found} row")
    dummy_fails = [line for line in out if line.startswith("dummies FAIL")]
    if rows_found == 1:
        assert rc == 0, out
    else:
        # Each island lacks the dummy at its inner end.
        assert rc == 1
        assert dummy_fails == [
            "dummies FAIL: row 0 (y=0.000..1.000 um): last device at x=4.065 um is on A, not a dummy",
            f"dummies FAIL: row 1 (y=0.000..1.000 um): first device at x={(x0 + 65) / 1000:.3f} um"
            " is on A, not a dummy"]


def test_islands_each_with_dummies_pass(tmp_path, capsys):
    fingers = gl.row(ABBA) + gl.row(["VSS", "B", "A", "A", "B", "VSS"], x0=20000)
    rc, out = run(capsys, gl.write(tmp_path, "islands", fingers), "A,B")
    assert rc == 0, out
    assert "dummies PASS: 2 rows with group devices; each row end is a dummy" in out


# ---- Dummy terminals --------------------------------------------------------
@pytest.mark.parametrize("index, drain, rc, message", [
    # Drain on a signal net: the end finger is no dummy
    (0, "X", 1, "row 0 (y=0.000..1.000 um): first device at x=0.065 um has a diffusion on X,"
                " a signal net, not a dummy"),
    (5, "X", 1, "row 0 (y=0.000..1.000 um): last device at x=5.065 um has a diffusion on X,"
                " a signal net, not a dummy"),
    (0, "A", 1, "row 0 (y=0.000..1.000 um): first device at x=0.065 um has a diffusion on A,"
                " a signal net, not a dummy"),
    # Every terminal on the supply
    (0, "VSS", 0, None),
    (5, "VSS", 0, None),
])
def test_dummy_with_drain_on_a_signal_net_fails(tmp_path, capsys, index, drain, rc, message):
    path = gl.write(tmp_path, "drain", gl.with_drain(gl.row(ABBA), index, drain))
    code, out = run(capsys, path, "A,B")
    assert code == rc, out
    fails = [line for line in out if line.startswith("dummies FAIL")]
    assert fails == ([f"dummies FAIL: {message}"] if message else [])


def test_tied_dummy_with_drain_on_a_signal_net_fails(tmp_path, capsys):
    fingers = gl.with_drain(gl.row([gl.TIE, "A", "B", "B", "A", gl.TIE]), 5, "X")
    rc, out = run(capsys, gl.write(tmp_path, "tied", fingers), "A,B", supplies="")
    assert rc == 1
    assert [line for line in out if line.startswith("dummies FAIL")] == [
        "dummies FAIL: row 0 (y=0.000..1.000 um): last device at x=5.065 um has a diffusion on X,"
        " a signal net, not a dummy"]


@pytest.mark.xfail(strict=True, reason="miss: a net without a label counts as no signal, so a dummy"
                   " whose drain is on an unlabelled signal net passes")
def test_dummy_with_drain_on_an_unlabelled_net_fails(tmp_path, capsys):
    path = gl.write(tmp_path, "drain", gl.with_drain(gl.row(ABBA), 0, "Y"), unlabelled={"Y"})
    rc, out = run(capsys, path, "A,B")
    assert rc == 1, out


# ---- Rotated devices --------------------------------------------------------
def test_rotated_row_passes(tmp_path, capsys):
    rc, out = run(capsys, gl.write(tmp_path, "turned", gl.row(ABBA), turn=True), "A,B")
    assert rc == 0, out
    assert "dummies PASS: 1 row with group devices; each row end is a dummy" in out


def test_rotated_cross_coupled_rows_pass(tmp_path, capsys):
    fingers = gl.row(["VSS", "A", "B", "VSS"]) + gl.row(["VSS", "B", "A", "VSS"], y=gl.ROW_PITCH)
    rc, out = run(capsys, gl.write(tmp_path, "turned", fingers, turn=True), "A,B")
    assert rc == 0, out
    assert "dummies PASS: 2 rows with group devices; each row end is a dummy" in out


@pytest.mark.parametrize("nets, message", [
    (["A", "B", "B", "A", "VSS"],
     "row 0 (x=-1.000..0.000 um): first device at y=0.065 um is on A, not a dummy"),
    (["VSS", "A", "B", "B", "A"],
     "row 0 (x=-1.000..0.000 um): last device at y=4.065 um is on A, not a dummy"),
])
def test_rotated_row_without_dummy_fails(tmp_path, capsys, nets, message):
    rc, out = run(capsys, gl.write(tmp_path, "turned", gl.row(nets), turn=True), "A,B")
    assert rc == 1
    assert [line for line in out if line.startswith("dummies FAIL")] == [f"dummies FAIL: {message}"]


def test_rotated_unit_moved_one_grid_step_fails(tmp_path, capsys):
    path = gl.write(tmp_path, "turned", gl.moved(gl.row(ABBA), 1, 5, 0), turn=True)
    rc, out = run(capsys, path, "A,B")
    assert rc == 1
    assert [line for line in out if line.startswith("centroid FAIL")][0].endswith("dx=0 nm, dy=2.5 nm")


def test_rotated_end_finger_is_no_dummy_of_the_row(tmp_path, capsys):
    # The VSS finger left of the row is turned by 90 degrees: it forms a row of its own.
    fingers = [gl.Finger(-2500, 300, "VSS", rotated=True)] + gl.row(["A", "B", "B", "A", "VSS"])
    rc, out = run(capsys, gl.write(tmp_path, "mixed", fingers), "A,B")
    assert rc == 1
    assert out[0].startswith("devices: 6 MOS gates in 2 rows")
    assert [line for line in out if line.startswith("dummies FAIL")] == [
        "dummies FAIL: row 0 (y=0.000..1.000 um): first device at x=0.065 um is on A, not a dummy"]


@pytest.mark.parametrize("covered, message", [
    (False, "has diffusion on all four sides"),
    (True, "has no diffusion beside it"),
])
def test_gate_of_unclear_direction_exits_2(tmp_path, capsys, covered, message):
    rc, out = run(capsys, gl.write_gate_pad(tmp_path, "pad", covered), "G", supplies="")
    assert rc == 2
    assert message in out[-1]


@pytest.mark.parametrize("fingers, shown", [
    (gl.row(ABBA), "0.870 um"),
    (gl.moved(gl.row(ABBA), 5, 5, 0), "0.875 um"),      # widest last
    (gl.moved(gl.row(ABBA), 0, -5, 0), "0.875 um"),     # widest first
    (gl.row(LEFT) + gl.row(RIGHT, x0=4130 + BREAK_NM), "2.000 um"),
    (gl.row(["VSS"]), "none"),
])
def test_widest_space_in_a_row(tmp_path, capsys, fingers, shown):
    _, out = run(capsys, gl.write(tmp_path, "space", fingers), "VSS" if len(fingers) == 1 else "A,B",
                 supplies="" if len(fingers) == 1 else "VSS")
    assert out[1] == f"rows: widest space between neighbouring gates {shown}; a new row past 2.000 um"


# ---- Drain grouping ---------------------------------------------------------
# Mirror rows: two-finger units on gate IN, each around its drain, sources on VSS.
# Finger i's gate centroid lies at x = 1000 i + 65 nm, y = 500 nm.
MIRROR = ["OUT", "IN", "OUT"]
MIRROR_4 = ["OUT", "OUT", "IN", "OUT", "OUT"]


@pytest.mark.parametrize("units, counts", [
    (MIRROR, "IN 2, OUT 4"),
    (MIRROR_4, "IN 2, OUT 8"),
])
def test_clean_mirror_passes(tmp_path, capsys, units, counts):
    rc, out = run(capsys, gl.write(tmp_path, "mirror", gl.mirror(units)), "IN,OUT", terminal="drain")
    assert rc == 0, out
    assert f"groups (drain): {counts}; dummies 2; other 0" in out
    assert out[-1] == "geometry PASS TOP"


@pytest.mark.parametrize("units, indices, dx, name, ref, moved_at, ref_at, shift", [
    # OUT fingers 1, 2, 5, 6 and IN fingers 3, 4 both sit at 3565 nm, as do the dummies.
    # One OUT unit (two of four fingers) moved by 5 nm: 10 / 4 = 2.5 nm.
    (MIRROR, (5, 6), 5, "OUT", "IN", "3.567500", "3.565000", "dx=2.5 nm"),
    (MIRROR, (1, 2), -5, "OUT", "IN", "3.562500", "3.565000", "dx=-2.5 nm"),
    # The IN unit moved instead: 10 / 2 = 5 nm.
    (MIRROR, (3, 4), 5, "IN", "OUT", "3.570000", "3.565000", "dx=5 nm"),
    # 1:4, centroids at 5565 nm: one OUT unit of four moved, 10 / 8 = 1.25 nm.
    (MIRROR_4, (9, 10), 5, "OUT", "IN", "5.566250", "5.565000", "dx=1.25 nm"),
])
def test_mirror_unit_moved_one_grid_step_fails(tmp_path, capsys, units, indices, dx, name, ref,
                                               moved_at, ref_at, shift):
    fingers = gl.mirror(units)
    assert fingers[indices[0]].drain == name
    for i in indices:
        fingers = gl.moved(fingers, i, dx)
    rc, out = run(capsys, gl.write(tmp_path, "moved", fingers), "IN,OUT", terminal="drain")
    assert rc == 1
    assert [line for line in out if line.startswith("centroid FAIL")] == [
        f"centroid FAIL: centroid of {name} (x={moved_at}, y=0.500000 um) differs from"
        f" {ref} (x={ref_at}, y=0.500000 um) by {shift}, dy=0 nm"]


@pytest.mark.parametrize("units, in_x, out_x", [
    # IN fingers 1, 2: 1565 nm; OUT fingers 3 to 6: 4565 nm
    (["IN", "OUT", "OUT"], 1565, 4565),
    # OUT fingers 1 to 4: 2565 nm; IN fingers 5, 6: 5565 nm
    (["OUT", "OUT", "IN"], 5565, 2565),
])
def test_drain_grouping_picks_the_group(tmp_path, units, in_x, out_x):
    geo = geometry.load(gl.write(tmp_path, "order", gl.mirror(units)), "TOP")
    nets, _ = geometry.port_nets(geo, ["IN", "OUT", "VSS"])
    cents = geometry.centroids(geo, geometry.classify(geo, nets, ["IN", "OUT"], ["VSS"], "drain"))
    assert (cents["IN"].count, cents["IN"].x, cents["IN"].y) == (2, Fraction(in_x), Fraction(500))
    assert (cents["OUT"].count, cents["OUT"].x, cents["OUT"].y) == (4, Fraction(out_x), Fraction(500))


@pytest.mark.parametrize("fingers, more", [
    # Finger 2: OUT on its left, IN on its right
    (gl.with_drain(gl.mirror(MIRROR), 2, "IN"), None),
    # Finger 2: IN on its left, OUT on its right
    (gl.with_drain(gl.mirror(["IN", "OUT", "OUT"]), 2, "OUT"), None),
    # Finger 2 is the only device on OUT, so OUT has no unit left
    ([gl.Finger(0, 0, "VSS", drain="VSS"), gl.Finger(1000, 0, "IN", drain="IN"),
      gl.Finger(2000, 0, "IN", drain="OUT")],
     "centroid FAIL: not run, group OUT: no MOS gate on its net"),
])
def test_device_between_two_groups_fails(tmp_path, capsys, fingers, more):
    rc, out = run(capsys, gl.write(tmp_path, "split", fingers), "IN,OUT", terminal="drain")
    assert rc == 1
    message = "device at x=2.065, y=0.500 um has diffusions on IN and OUT"
    assert [line for line in out if line.startswith("groups FAIL")] == [f"groups FAIL: {message}"]
    assert out[-1].startswith(f"geometry FAIL TOP: {message}")
    if more:
        assert more in out


def test_gate_terminal_finds_no_output_unit(tmp_path, capsys):
    path = gl.write(tmp_path, "mirror", gl.mirror(MIRROR))
    rc, out = run(capsys, path, "IN,OUT", terminal="gate")
    assert rc == 2
    assert out[-1] == "geometry FAIL TOP: group OUT: no MOS gate on its net"
    rc, out = run(capsys, path, "IN,OUT", terminal="drain")
    assert rc == 0, out


@pytest.mark.parametrize("terminal", ["source", "Drain", ""])
def test_unknown_terminal_is_refused(tmp_path, capsys, terminal):
    path = gl.write(tmp_path, "mirror", gl.mirror(MIRROR))
    with pytest.raises(SystemExit) as exit_info:
        geometry.main([str(path), "--cell", "TOP", "--groups", "IN,OUT", "--terminal", terminal])
    assert exit_info.value.code == 2
    with pytest.raises(geometry.InputError, match="not one of gate, drain"):
        geometry.check(path, "TOP", "IN,OUT", "VSS", terminal=terminal)
    geo = geometry.load(path, "TOP")
    nets, _ = geometry.port_nets(geo, ["IN", "OUT", "VSS"])
    with pytest.raises(geometry.InputError, match="not one of gate, drain"):
        geometry.classify(geo, nets, ["IN", "OUT"], ["VSS"], terminal)


# ---- MIM arrays -------------------------------------------------------------
RING_1_8 = ["*****", "*BBB*", "*BAB*", "*BBB*", "*****"]
RING_2_2 = ["****", "*AB*", "*BA*", "****"]


def run_mim(capsys, path, groups, supplies="VSS", ring=None):
    argv = [str(path), "--cell", "TOP", "--groups", groups, "--supplies", supplies, "--terminal", "top"]
    if ring:
        argv += ["--ring", ring]
    rc = geometry.main(argv)
    return rc, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("pattern, groups, counts", [
    (RING_1_8, "A,B", "A 1, B 8; dummies 16; other 0"),
    (RING_1_8, "B,A", "B 8, A 1; dummies 16; other 0"),
    (RING_2_2, "A,B", "A 2, B 2; dummies 12; other 0"),
    (RING_2_2, "B,A", "B 2, A 2; dummies 12; other 0"),
])
def test_clean_mim_array_passes(tmp_path, capsys, pattern, groups, counts):
    rc, out = run_mim(capsys, gl.write_mims(tmp_path, "clean", pattern), groups)
    assert rc == 0, out
    assert f"groups (top): {counts}" in out
    assert out[-2].startswith("edges PASS: ")
    assert out[-1] == "geometry PASS TOP"


# A unit of the 1:8 array moved by one 5 nm step: the dummies' centroid, which does
# not move, names the moved group in either order of the groups.
@pytest.mark.parametrize("groups", ["A,B", "B,A"])
@pytest.mark.parametrize("place, dx, dy, name, ref, shift", [
    ((2, 2), 5, 0, "A", "B", "dx=5 nm, dy=0 nm"),
    ((2, 2), 0, -5, "A", "B", "dx=0 nm, dy=-5 nm"),
    ((1, 1), 5, 0, "B", "A", "dx=0.625 nm, dy=0 nm"),
    ((3, 2), 0, 5, "B", "A", "dx=0 nm, dy=0.625 nm"),
])
def test_mim_unit_moved_one_grid_step_fails(tmp_path, capsys, groups, place, dx, dy, name, ref, shift):
    path = gl.write_mims(tmp_path, "moved", RING_1_8, moved={place: (dx, dy)})
    rc, out = run_mim(capsys, path, groups)
    assert rc == 1
    fails = [line for line in out if line.startswith("centroid FAIL: ")]
    assert len(fails) == 1
    assert fails[0].startswith(f"centroid FAIL: centroid of {name} ")
    assert f"differs from {ref} " in fails[0]
    assert fails[0].endswith(shift)


@pytest.mark.parametrize("pattern, first", [
    (["**.**", "*BBB*", "*BAB*", "*BBB*", "*****"], "row 3, column 1"),     # edge dummy
    ([".****", "*BBB*", "*BAB*", "*BBB*", "*****"], "row 3, column 1"),     # corner dummy
    (["*****", "*BBB*", "*BAB*", "*BBB*", "****."], "row 1, column 3"),
    (["*****", "*BBB*", "*BAB.", "*BBB*", "*****"], "row 1, column 3"),
])
def test_missing_mim_dummy_fails(tmp_path, capsys, pattern, first):
    rc, out = run_mim(capsys, gl.write_mims(tmp_path, "gap", pattern), "A,B")
    assert rc == 1
    assert out[-1].startswith(f"geometry FAIL TOP: edge unit at {first} ")
    assert "is on B, not a dummy" in out[-1]


def test_edge_unit_on_another_net_or_without_plate_fails(tmp_path, capsys):
    pattern = ["*****", "*BBB*", "CBABC", "*BBB*", "*****"]
    path = gl.write_mims(tmp_path, "other", pattern, nets=("A", "B", "C"))
    rc, out = run_mim(capsys, path, "A,B")
    assert rc == 1
    assert "groups (top): A 1, B 8; dummies 14; other 2" in out
    fails = [line for line in out if line.startswith("edges FAIL: ")]
    assert len(fails) == 2
    assert all("has its top plate on C, neither a supply nor its bottom plate" in line for line in fails)

    path = gl.write_mims(tmp_path, "bare", RING_1_8, no_plate={(0, 2)})
    rc, out = run_mim(capsys, path, "A,B")
    assert rc == 1
    assert out[-1].startswith("geometry FAIL TOP: edge unit at row 4, column 2 ")
    assert out[-1].endswith("has no Metal5 under it, not a dummy")


@pytest.mark.parametrize("spans, bands", [
    ([(0, 10), (20, 30), (5, 15)], [0, 1, 0]),
    ([(20, 30), (0, 10), (5, 15)], [1, 0, 0]),
    ([(0, 10), (10, 20)], [0, 1]),         # touching spans are two bands
])
def test_bands_of_spans(spans, bands):
    assert geometry._bands(spans) == bands


@pytest.mark.parametrize("make, terminal, extra, message", [
    (lambda t: gl.write_mims(t, "m", RING_1_8), None, [], "holds no MOS gate"),
    (lambda t: gl.write(t, "c", gl.row(ABBA)), "top", [], "holds no MIM unit (MIM 36/0)"),
    (lambda t: gl.write_mims(t, "m", RING_1_8), "top", ["--ring", "VSS"], "not with terminal top"),
    (lambda t: gl.write_mims(t, "m", RING_1_8, nets=("A", "B", "C")), "top", [],
     "group C: no MIM unit on its net"),
])
def test_mim_bad_input_exits_2(tmp_path, capsys, make, terminal, extra, message):
    groups = "A,B,C" if "group C" in message else "A,B"
    argv = [str(make(tmp_path)), "--cell", "TOP", "--groups", groups, "--supplies", "VSS"] + extra
    if terminal:
        argv += ["--terminal", terminal]
    rc = geometry.main(argv)
    out = capsys.readouterr().out.splitlines()
    assert rc == 2
    assert message in out[-1]


# ---- Ports kept apart -------------------------------------------------------
def test_bottom_plate_named_as_a_port_passes(tmp_path, capsys):
    path = gl.write_mims(tmp_path, "clean", RING_1_8)
    rc = geometry.main([str(path), "--cell", "TOP", "--groups", "A,B", "--supplies", "VSS", "--terminal", "top",
                        "--ports", "BOT"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0, out
    assert "ports: A B VSS BOT on 4 separate nets" in out


@pytest.mark.parametrize("nets, extra, rc, message", [
    ({"C"}, [], 0, "ports: A B VSS C on 4 separate nets"),
    ((), [("C", "A")], 1, "ports FAIL: ports A and C are one net"),
    ((), [("C", "VSS")], 1, "ports FAIL: ports VSS and C are one net"),
])
def test_extra_port_of_a_mos_row(tmp_path, capsys, nets, extra, rc, message):
    path = gl.write(tmp_path, "row", gl.row(ABBA), extra_nets=nets, extra_labels=extra)
    got = geometry.main([str(path), "--cell", "TOP", "--groups", "A,B", "--supplies", "VSS", "--ports", "C"])
    out = capsys.readouterr().out.splitlines()
    assert got == rc, out
    assert message in out


def test_extra_port_of_an_rppd_row(tmp_path, capsys):
    path = gl.write_rppd(tmp_path, "clean", gl.parallel(PARALLEL))
    rc = geometry.main([str(path), "--cell", "TOP", "--groups", "A,B", "--supplies", "VSS", "--terminal", "head",
                        "--ports", "C"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0, out
    assert "ports: A B VSS C on 4 separate nets" in out


@pytest.mark.parametrize("ports, message", [
    ("A", "port A is already a group, a supply or the ring's tie"),
    ("VSS", "port VSS is already a group, a supply or the ring's tie"),
    ("BOT,", "ports: empty port name"),
    ("BOT,BOT", "ports: port name repeated"),
    ("TOP2", "port TOP2: no label"),
])
def test_bad_extra_port_exits_2(tmp_path, capsys, ports, message):
    path = gl.write_mims(tmp_path, "clean", RING_1_8)
    rc = geometry.main([str(path), "--cell", "TOP", "--groups", "A,B", "--supplies", "VSS", "--terminal", "top",
                        "--ports", ports])
    out = capsys.readouterr().out.splitlines()
    assert rc == 2
    assert message in out[-1]


# ---- caparray_16 and its bottom plate ---------------------------------------
CAP_16 = ["--cell", "caparray_16", "--groups", "A,B", "--supplies", "VSS", "--terminal", "top"]
METAL5 = tech.METAL5


@pytest.fixture(scope="module")
def caparray_16(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    out = tmp_path_factory.mktemp("caparray")
    env = {**os.environ, "KLAYOUT_PATH": str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"), "TMPDIR": str(out)}
    run = subprocess.run(["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", "cells=caparray_16", "-rd", f"out={out}",
                          "-r", str(ROOT / "layout" / "build.py")], env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return out / "caparray_16.gds"


def bridged(clean, folder, reach):
    """A Metal5 bar from the left column's bottom-plate strip towards the VSS shield on its right.

    reach is how far the bar ends past the shield's edge, in nm; below 0 it stops short of it.
    """
    ly = db.Layout()
    ly.read(str(clean))
    top = ly.top_cell()
    metal5 = ly.layer(*METAL5)
    plates = db.Region(top.begin_shapes_rec(metal5)).merged()
    vss = db.Region()
    for text in db.Texts(top.begin_shapes_rec(ly.layer(*tech.METALS["Metal5"][2]))).each():
        if text.string == "VSS":
            vss = plates.interacting(db.Region(text.bbox().enlarged(1, 1)))
    assert vss.count() == 1
    strip = min((p.bbox() for p in (plates - vss).each()), key=lambda box: box.left)
    y = strip.center().y
    shield = (vss & db.Region(db.Box(strip.right, y - 1, strip.right + 5000, y + 1))).bbox().left
    assert 0 < shield - strip.right < 5000
    top.shapes(metal5).insert(db.Box(strip.right - 500, y - 1000, shield + reach, y + 1000))
    path = Path(folder) / f"bridged_{reach}.gds"
    ly.write(str(path))
    return path


def unlabelled(clean, folder, name):
    ly = db.Layout()
    ly.read(str(clean))
    top = ly.top_cell()
    for layer in ly.layer_indexes():
        doomed = [shape for shape in top.shapes(layer).each() if shape.is_text() and shape.text_string == name]
        for shape in doomed:
            top.shapes(layer).erase(shape)
    path = Path(folder) / f"no_{name}.gds"
    ly.write(str(path))
    return path


def test_caparray_16_with_its_bottom_plate_passes(caparray_16, capsys):
    rc = geometry.main([str(caparray_16)] + CAP_16 + ["--ports", "BOT"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0, out
    assert "ports: A B VSS BOT on 4 separate nets" in out
    assert "groups (top): A 1, B 6; dummies 18; other 0" in out
    assert out[-1] == "geometry PASS caparray_16"


def test_caparray_16_bottom_plate_short_to_vss_fails(caparray_16, tmp_path, capsys):
    path = bridged(caparray_16, tmp_path, 500)
    rc = geometry.main([str(path)] + CAP_16 + ["--ports", "BOT"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 1
    assert "ports FAIL: ports VSS and BOT are one net" in out
    assert "centroid FAIL: not run, the ports failed" in out
    assert out[-1].startswith("geometry FAIL caparray_16: ports VSS and BOT are one net")

    # Without BOT named, the short leaves every unit's role as it was
    assert geometry.main([str(path)] + CAP_16) == 0
    capsys.readouterr()


def test_caparray_16_bar_5_nm_short_of_the_shield_passes(caparray_16, tmp_path, capsys):
    rc = geometry.main([str(bridged(caparray_16, tmp_path, -5))] + CAP_16 + ["--ports", "BOT"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0, out


def test_caparray_16_without_a_bottom_plate_label_exits_2(caparray_16, tmp_path, capsys):
    rc = geometry.main([str(unlabelled(caparray_16, tmp_path, "BOT"))] + CAP_16 + ["--ports", "BOT"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 2
    assert out[-1].startswith("geometry FAIL caparray_16: port BOT: no label")


# ---- rppd arrays ------------------------------------------------------------
# Segments are 2 um x 4.4 um bodies at a 2.5 um pitch, body i at x = 2.5 i um; the
# seven-segment rows centre on x = 8.5 um, y = 2.2 um.
PARALLEL = "D B B A B B D"


def run_res(capsys, path, groups="A,B", supplies="VSS", ring=None, cell="TOP"):
    argv = [str(path), "--cell", cell, "--groups", groups, "--terminal", "head"]
    if supplies:
        argv += ["--supplies", supplies]
    if ring:
        argv += ["--ring", ring]
    rc = geometry.main(argv)
    return rc, capsys.readouterr().out.splitlines()


def _series(tmp_path, name, segs=None):
    chain, links = gl.series(PARALLEL)
    return gl.write_rppd(tmp_path, name, segs or chain, unlabelled=links)


def test_clean_parallel_rppd_array_report(tmp_path, capsys):
    path = gl.write_rppd(tmp_path, "clean", gl.parallel(PARALLEL))
    rc, out = run_res(capsys, path)
    assert rc == 0, out
    assert out == [
        f"units: 7 rppd segments in 1 row in cell TOP of {path}",
        "rows: widest space between neighbouring segments 0.500 um; a new row past 2.000 um",
        "ports: A B VSS on 3 separate nets",
        "groups (head): A 1, B 4; dummies 2; other 0",
        "centroid PASS: A B at x=8.500000, y=2.200000 um",
        "dummies PASS: 1 row with group segments; each row end is a dummy",
        "geometry PASS TOP"]


@pytest.mark.parametrize("series", [False, True])
@pytest.mark.parametrize("groups, counts", [("A,B", "A 1, B 4"), ("B,A", "B 4, A 1")])
def test_clean_rppd_array_passes(tmp_path, capsys, series, groups, counts):
    path = _series(tmp_path, "s") if series else gl.write_rppd(tmp_path, "p", gl.parallel(PARALLEL))
    rc, out = run_res(capsys, path, groups)
    assert rc == 0, out
    assert f"groups (head): {counts}; dummies 2; other 0" in out
    assert out[-1] == "geometry PASS TOP"


def test_series_chains_are_grouped_by_their_port(tmp_path):
    # B runs B, b1, b2, b3, C through segments 1, 2, 4 and 5; A is segment 3 alone.
    geo = geometry.load(_series(tmp_path, "s"), "TOP")
    assert [s.axis for s in geo.segments] == ["x"] * 7
    nets, _ = geometry.port_nets(geo, ["A", "B", "VSS"])
    roles = geometry.classify(geo, nets, ["A", "B"], ["VSS"], "head")
    assert roles.group == [None, "B", "B", "A", "B", "B", None]
    assert roles.dummy == [True, False, False, False, False, False, True]
    cents = geometry.centroids(geo, roles, geo.segments)
    assert (cents["A"].count, cents["A"].x, cents["A"].y) == (1, 8500, 2200)
    assert (cents["B"].count, cents["B"].x, cents["B"].y) == (4, 8500, 2200)


# The dummies' centroid does not move, so it names the moved group in either order.
@pytest.mark.parametrize("groups", ["A,B", "B,A"])
@pytest.mark.parametrize("series, index, dx, dy, name, ref, shift", [
    (False, 3, 5, 0, "A", "B", "dx=5 nm, dy=0 nm"),
    (False, 3, 0, -5, "A", "B", "dx=0 nm, dy=-5 nm"),
    (False, 1, -5, 0, "B", "A", "dx=-1.25 nm, dy=0 nm"),
    (False, 5, 0, 5, "B", "A", "dx=0 nm, dy=1.25 nm"),
    (True, 4, 5, 0, "B", "A", "dx=1.25 nm, dy=0 nm"),
    (True, 2, 0, -5, "B", "A", "dx=0 nm, dy=-1.25 nm"),
])
def test_rppd_segment_moved_one_grid_step_fails(tmp_path, capsys, groups, series, index, dx, dy, name,
                                                ref, shift):
    if series:
        segs = gl.moved_res(gl.series(PARALLEL)[0], index, dx, dy)
        path = _series(tmp_path, "moved", segs)
    else:
        path = gl.write_rppd(tmp_path, "moved", gl.moved_res(gl.parallel(PARALLEL), index, dx, dy))
    rc, out = run_res(capsys, path, groups)
    assert rc == 1
    fails = [line for line in out if line.startswith("centroid FAIL: ")]
    assert len(fails) == 1, out
    assert fails[0].startswith(f"centroid FAIL: centroid of {name} (")
    assert f"differs from {ref} (" in fails[0]
    assert fails[0].endswith(shift)


@pytest.mark.parametrize("segs, unlabelled, message", [
    (gl.parallel("B B A B B D"), (),
     "row 0 (y=0.000..4.400 um): first device at x=1.000 um is on B, not a dummy"),
    (gl.parallel("D B B A B B"), (),
     "row 0 (y=0.000..4.400 um): last device at x=13.500 um is on B, not a dummy"),
    (gl.with_ends(gl.parallel(PARALLEL), 0, tail="C"), (),
     "row 0 (y=0.000..4.400 um): first device at x=1.000 um has an end on C,"
     " neither a supply nor a group, not a dummy"),
    (gl.with_ends(gl.parallel(PARALLEL), 6, head="C"), (),
     "row 0 (y=0.000..4.400 um): last device at x=16.000 um has an end on C,"
     " neither a supply nor a group, not a dummy"),
    (gl.with_ends(gl.parallel(PARALLEL), 6, tail="N"), ("N",),
     "row 0 (y=0.000..4.400 um): last device at x=16.000 um has an end on an unlabelled net,"
     " neither a supply nor a group, not a dummy"),
])
def test_missing_rppd_dummy_fails(tmp_path, capsys, segs, unlabelled, message):
    rc, out = run_res(capsys, gl.write_rppd(tmp_path, "nodummy", segs, unlabelled=unlabelled))
    assert rc == 1
    assert [line for line in out if line.startswith("dummies FAIL")] == [f"dummies FAIL: {message}"]


@pytest.mark.parametrize("groups, message", [
    ("A,B", "segment at x=3.500, y=2.200 um joins A and B"),
    ("B,A", "segment at x=3.500, y=2.200 um joins B and A"),
])
def test_rppd_segment_joining_two_groups_fails(tmp_path, capsys, groups, message):
    path = gl.write_rppd(tmp_path, "join", gl.with_ends(gl.parallel(PARALLEL), 1, tail="A"))
    rc, out = run_res(capsys, path, groups)
    assert rc == 1
    assert [line for line in out if line.startswith("groups FAIL")] == [f"groups FAIL: {message}"]


def test_unlabelled_common_tail_joins_the_groups(tmp_path, capsys):
    # The walk crosses an unlabelled tail from A's segment into B's: every segment joins both.
    path = gl.write_rppd(tmp_path, "tail", gl.parallel(PARALLEL), unlabelled={"C"})
    rc, out = run_res(capsys, path)
    assert rc == 1
    assert len([line for line in out if line.startswith("groups FAIL")]) == 5
    assert "centroid FAIL: not run, group A: no rppd segment reaches it" in out


@pytest.mark.parametrize("segs, message", [
    (gl.with_ends(gl.parallel(PARALLEL), 3, tail=None),
     "rppd body at x=8.500, y=2.200 um has 1 end (GatPoly heads on its edge), not 2"),
    (gl.with_ends(gl.parallel(PARALLEL), 0, head=None),
     "rppd body at x=1.000, y=2.200 um has 1 end (GatPoly heads on its edge), not 2"),
    (gl.with_ends(gl.parallel(PARALLEL), 5, head=None, tail=None),
     "rppd body at x=13.500, y=2.200 um has 0 ends (GatPoly heads on its edge), not 2"),
    ([gl.Res(s.x, s.y, s.head, s.tail, third=(i == 3)) for i, s in enumerate(gl.parallel(PARALLEL))],
     "rppd body at x=8.500, y=2.200 um has 3 ends (GatPoly heads on its edge), not 2"),
])
def test_rppd_body_without_two_ends_fails(tmp_path, capsys, segs, message):
    rc, out = run_res(capsys, gl.write_rppd(tmp_path, "ends", segs))
    assert rc == 1, out
    assert f"segments FAIL: {message}" in out
    assert out[-1].startswith(f"geometry FAIL TOP: {message}")


def test_rppd_body_partly_out_of_salblock_fails(tmp_path, capsys):
    path = gl.write_rppd(tmp_path, "sal", gl.parallel(PARALLEL), short_salblock=True, ring=True)
    rc, out = run_res(capsys, path, ring="VSS")
    assert rc == 1, out
    assert out[0].startswith("units: 0 rppd segments in 0 rows")
    assert len([line for line in out if line.startswith("segments FAIL: PolyRes at ")]) == 7
    assert "ring FAIL: not run, no rppd body is a whole segment" in out


@pytest.mark.parametrize("make, cell, groups, extra, message", [
    (lambda t: gl.write(t, "mos", gl.row(ABBA)), "TOP", "A,B", [], "holds no rppd body (PolyRes 128/0"),
    (lambda t: gl.write_rppd(t, "rhigh", gl.parallel(PARALLEL), nsd=True), "TOP", "A,B", [],
     "no rppd body (PolyRes 128/0 in pSD 14/0 and SalBlock 28/0, out of nSD 7/0)"),
    (gl.write_garbled, "TOP", "A,B", [], "not a GDS file"),
    (lambda t: gl.write_rppd(t, "r", gl.parallel(PARALLEL)), "NOPE", "A,B", [], "no cell 'NOPE' (cells: TOP)"),
    (lambda t: gl.write_rppd(t, "r", gl.parallel(PARALLEL)), "TOP", "A,B,X", [], "port X: no label"),
    (lambda t: gl.write_rppd(t, "r", gl.parallel(PARALLEL), ring=True), "TOP", "A,B",
     ["--ring", "VSS", "--ring-kind", "n"], "take a ptap ring"),
])
def test_rppd_bad_input_exits_2(tmp_path, capsys, make, cell, groups, extra, message):
    argv = [str(make(tmp_path)), "--cell", cell, "--groups", groups, "--supplies", "VSS",
            "--terminal", "head", *extra]
    rc = geometry.main(argv)
    out = capsys.readouterr().out.splitlines()
    assert rc == 2
    assert out[-1].startswith(f"geometry FAIL {cell}: ")
    assert message in out[-1]


def test_rppd_array_checked_by_gate_exits_2(tmp_path, capsys):
    rc, out = run(capsys, gl.write_rppd(tmp_path, "r", gl.parallel(PARALLEL)), "A,B")
    assert rc == 2
    assert "holds no MOS gate" in out[-1]


@pytest.mark.parametrize("space, rows_found", [
    (BREAK_NM, 1),          # space exactly ROW_BREAK: one row
    (BREAK_NM + 5, 2),      # one grid step more: two rows, each without its inner dummy
])
def test_rppd_islands_split_by_space(tmp_path, capsys, space, rows_found):
    segs = gl.parallel("D B B A") + gl.parallel("A B B D", x0=3 * gl.RES_PITCH + gl.RES_W + space)
    rc, out = run_res(capsys, gl.write_rppd(tmp_path, "islands", segs))
    assert out[0].startswith(f"units: 8 rppd segments in {rows_found} row")
    assert rc == (0 if rows_found == 1 else 1), out
    fails = [line for line in out if line.startswith("dummies FAIL")]
    assert len(fails) == (0 if rows_found == 1 else 2)


@pytest.mark.parametrize("index, dx", [(0, -5), (6, 5)])      # widest space first, last
def test_rppd_widest_space(tmp_path, capsys, index, dx):
    path = gl.write_rppd(tmp_path, "space", gl.moved_res(gl.parallel(PARALLEL), index, dx))
    rc, out = run_res(capsys, path)
    assert rc == 0, out
    assert out[1] == "rows: widest space between neighbouring segments 0.505 um; a new row past 2.000 um"


@pytest.mark.parametrize("pattern, rc, message", [
    (PARALLEL, 0, None),
    ("B B A B B D", 1, "row 0 (x=-4.400..0.000 um): first device at y=1.000 um is on B, not a dummy"),
])
def test_rotated_rppd_array(tmp_path, capsys, pattern, rc, message):
    code, out = run_res(capsys, gl.write_rppd(tmp_path, "turned", gl.parallel(pattern), turn=True))
    assert code == rc, out
    geo = geometry.load(tmp_path / "turned.gds", "TOP")
    assert {s.axis for s in geo.segments} == {"y"}
    assert [line for line in out if line.startswith("dummies FAIL")] == ([f"dummies FAIL: {message}"]
                                                                          if message else [])


@pytest.mark.parametrize("groups, leave_out, rc", [
    ("A,B", False, 0),
    ("", False, 0),
    ("A,B", True, 1),
])
def test_rppd_array_in_a_ring(tmp_path, capsys, groups, leave_out, rc):
    path = gl.write_rppd(tmp_path, "ring", gl.parallel(PARALLEL), ring=True, leave_out=leave_out)
    code, out = run_res(capsys, path, groups, supplies="VSS" if groups else "", ring="VSS")
    assert code == rc, out
    if leave_out:
        assert "ring hole: 6 of 7 rppd segments inside" in out
        assert out[-1] == "geometry FAIL TOP: rppd segment at (15.000, 0.000) um lies outside the ring's hole"
    else:
        assert out[-2] == ("ring PASS: ptap ring on VSS closed in Activ, Metal1 and contacts,"
                           " every rppd segment inside")


@pytest.mark.xfail(strict=True, reason="miss: the walk cannot tell a chain's head from its tail, so a"
                   " divider whose A segment runs from port A to port B is taken as joining A and B")
def test_divider_chain_is_grouped_by_its_head(tmp_path, capsys):
    # A runs from A to B, and B from B to C: a divider tapped at B.
    path = gl.write_rppd(tmp_path, "divider", gl.with_ends(gl.parallel(PARALLEL), 3, tail="B"))
    rc, out = run_res(capsys, path)
    assert rc == 0, out
