# ----------------------------------------------------------------------------
# test_sizes.py  Size and pattern refusals of the generators
# ----------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
from collections import Counter
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from suiro import devices, geometry
from suiro.primitives import caparray, diffpair, mirror, resarray
from suiro.primitives.quad import quad

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.mark.parametrize("w, l, ng", [
    (8.4, 0.13, 2),     # the quad's old unit
    (10.0, 0.13, 2),    # the quad's unit
    (0.3, 0.13, 1),     # 0.3 um, free of the 10 nm rule
    (0.28, 0.13, 1),    # under 0.3 um, a multiple of 10 nm
    (0.15, 0.13, 1),    # Act.a
])
def test_drawable_mos_sizes_pass(w, l, ng):
    devices.check_mos_size(w, l, ng, bare=False)


@pytest.mark.parametrize("w, l, ng", [
    (0.565, 0.5, 1),    # 0.0904 um^2 strips, the shortest bare finger
    (1.13, 0.13, 2),
    (1.0, 0.13, 1),     # the guard-ring references
])
def test_bare_mos_sizes_pass(w, l, ng):
    devices.check_mos_size(w, l, ng)


@pytest.mark.parametrize("w, l, ng", [
    (0.5, 0.5, 1),      # 0.16 x 0.5 um strips fail M1.d in the kit's deck
    (0.56, 0.5, 1),     # 5 nm short: 0.0896 um^2
    (1.12, 0.13, 2),
    (0.3, 0.13, 1),
])
def test_bare_mos_with_short_strips_fails(w, l, ng):
    with pytest.raises(devices.SizeError, match=r"M1.d \(0.09 um\^2\): give fingers of at least 0.565 um"):
        devices.check_mos_size(w, l, ng)
    devices.check_mos_size(w, l, ng, bare=False)


@pytest.mark.parametrize("w, l, ng, says", [
    (0.285, 0.13, 1, "no multiple of 10 nm"),   # 5 nm past a 10 nm step, under 0.3 um
    (0.145, 0.13, 1, "Act.a"),                  # 5 nm under the narrowest finger
    (1.0, 0.125, 1, "Gat.a"),                   # 5 nm under the shortest gate
    (1.0, 0.13, 0, "whole number"),
    (1.0, 0.13, 1.5, "whole number"),
    (1.0021, 0.13, 1, "grid"),
])
def test_broken_mos_sizes_fail(w, l, ng, says):
    with pytest.raises(devices.SizeError, match=says):
        devices.check_mos_size(w, l, ng, bare=False)


def test_quad_refuses_a_finger_too_short_for_its_buses():
    # 4.05 um is one grid step short of the 4.055 um that five buses and the strip end need.
    with pytest.raises(devices.SizeError, match="buses over the active"):
        quad(db.Layout(), finger_w=4.05)


def test_quad_refuses_an_off_grid_finger():
    with pytest.raises(devices.SizeError, match="grid"):
        quad(db.Layout(), finger_w=5.002)


# ---- Odd gate lengths -------------------------------------------------------
# The quad and the cells of the shared unit rows at a gate length of an odd number
# of grid steps, each beside its twin at the reference length. The kit's PCells
# load only inside KLayout, so tests/cases/mos_variants.py draws them there.
DRAW_CELLS = ROOT / "tests" / "cases" / "mos_variants.py"

# Cell: generator, its sizes, the geometry check's arguments and the reference length of its twin
ODD_CELLS = {
    "quad_l135":       ("quad", dict(finger_w=5.0, l=0.135),
                        "--groups G0,G1,G2,G3 --supplies VSS --ring VSS", 0.13),
    "diffpair_l135":   ("diffpair", dict(kind="nmos", w=8.0, l=0.135, units=4, rows=2),
                        "--groups GA,GB --supplies VSS --ring VSS", 0.13),
    "diffpair_p_l505": ("diffpair", dict(kind="pmos", w=4.0, l=0.505, units=2, rows=1),
                        "--groups GA,GB --supplies VDD --ring VDD --ring-kind n", 0.13),
    "mirror_l505":     ("mirror", dict(kind="nmos", w=4.0, l=0.505, ratio=4, units_in=2, rows=2),
                        "--groups IN,OUT --supplies VSS --terminal drain --ring VSS", 2.0),
    "mirror_p_l2005":  ("mirror", dict(kind="pmos", w=8.0, l=2.005, ratio=4, units_in=1, rows=1),
                        "--groups IN,OUT --supplies VDD --terminal drain --ring VDD --ring-kind n", 2.0),
}


@pytest.fixture(scope="module")
def odd_cells(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    out = tmp_path_factory.mktemp("odd_l")
    cells = {}
    for name, (generator, kw, _, reference) in ODD_CELLS.items():
        cells[name] = (generator, kw)
        cells[f"{name}_ref"] = (generator, {**kw, "l": reference})
    env = {**os.environ, "KLAYOUT_PATH": str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"), "TMPDIR": str(out)}
    run = subprocess.run(["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", f"out={out}", "-rd",
                          f"cells={json.dumps(cells)}", "-r", str(DRAW_CELLS)],
                         env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def load_cell(folder, name):
    geo = geometry.load(folder / f"{name}.gds", name)
    assert geo.dbu == 0.001
    return geo


def finger_nets(geo):
    return Counter((d.kind, geo.net_name(d.gate), frozenset(geo.net_name(n) for n in d.sides)) for d in geo.devices)


@pytest.mark.parametrize("name", ODD_CELLS)
def test_odd_gate_length_is_drawn_with_the_fingers_of_the_reference(odd_cells, capsys, name):
    _, kw, args, _ = ODD_CELLS[name]
    geo = load_cell(odd_cells, name)
    ref = load_cell(odd_cells, f"{name}_ref")
    assert not geo.stray
    assert {d.box.width() if d.axis == "x" else d.box.height() for d in geo.devices} == {round(kw["l"] * 1000)}
    assert finger_nets(geo) == finger_nets(ref)

    rc = geometry.main([str(odd_cells / f"{name}.gds"), "--cell", name, *args.split()])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0, out
    assert out[-1] == f"geometry PASS {name}"


# ---- Differential pair ------------------------------------------------------
@pytest.mark.parametrize("kind, w, l, units, rows, says", [
    ("nmos", 6.0, 0.13, 3, 1, "one-row ABBA needs an even number of units"),
    ("nmos", 6.0, 0.13, 3, 2, "two cross-coupled rows need"),
    ("pmos", 4.0, 0.13, 1, 2, "even number of units"),
    ("nmos", 8.0, 0.13, 0, 2, "even number of units"),
    ("nmos", 8.0, 0.13, 4, 3, r"1 row \(ABBA\) or 2 rows"),
    ("nmos", 6.72, 0.13, 4, 2, "below 0.845 um"),      # 0.840 um fingers, one grid step short
    ("nmos", 8.002, 0.13, 4, 2, "grid"),
    ("nmos", 8.0, 0.125, 4, 2, "Gat.a"),
])
def test_diffpair_refuses(kind, w, l, units, rows, says):
    with pytest.raises(devices.SizeError, match=says):
        diffpair.check_size(kind, w, l, units, rows)


def test_diffpair_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="not one of nmos, pmos"):
        diffpair.check_size("cmos", 8.0, 0.13, 4, 2)


@pytest.mark.parametrize("w, units, rows, finger", [
    (6.76, 4, 2, 0.845),    # the narrowest finger
    (8.0, 4, 2, 1.0),       # the reference cell
    (4.0, 2, 1, 1.0),
])
def test_diffpair_sizes_pass(w, units, rows, finger):
    assert diffpair.check_size("nmos", w, 0.13, units, rows) == pytest.approx(finger)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 1), (6, 1), (2, 2), (4, 2), (6, 2)])
def test_diffpair_pattern_is_common_centroid(units, rows):
    grid = diffpair.pattern(units, rows)
    cells = [(x, y, s) for y, line in enumerate(grid) for x, s in enumerate(line)]
    for side in "AB":
        mine = [(x, y) for x, y, s in cells if s == side]
        assert len(mine) == units
        assert (sum(x for x, _ in mine) * 2, sum(y for _, y in mine) * 2) == \
            ((len(grid[0]) - 1) * units, (len(grid) - 1) * units)

    # Two rows: the mirror about the vertical centre line turns A into B
    if rows == 2:
        for line in grid:
            assert line[::-1] == line.translate(str.maketrans("AB", "BA"))


# ---- Current mirror ---------------------------------------------------------
@pytest.mark.parametrize("kind, w, l, ratio, units_in, rows, says", [
    ("nmos", 4.0, 2.0, 3, 1, 1, "both odd"),                 # 1 + 3 units: no palindrome
    ("nmos", 4.0, 2.0, 1, 3, 1, "both odd"),
    ("nmos", 4.0, 2.0, 4, 1, 2, "two rows need an even"),    # one input unit cannot be halved
    ("nmos", 4.0, 2.0, 3, 2, 2, None),                       # 2 and 6 units: allowed
    ("nmos", 4.0, 2.0, 0, 2, 2, "whole number of at least 1"),
    ("nmos", 4.0, 2.0, 2.5, 2, 2, "whole number of at least 1"),
    ("nmos", 4.0, 2.0, 4, 0, 1, "whole number of at least 1"),
    ("nmos", 4.0, 2.0, 4, 2, 3, "1 row or 2 rows"),
    ("nmos", 1.68, 2.0, 4, 2, 2, "below 0.845 um"),          # 0.840 um fingers, one grid step short
    ("nmos", 4.002, 2.0, 4, 2, 2, "grid"),
    ("pmos", 4.0, 0.125, 4, 2, 2, "Gat.a"),
])
def test_mirror_refuses(kind, w, l, ratio, units_in, rows, says):
    if says is None:
        mirror.check_size(kind, w, l, ratio, units_in, rows)
        return
    with pytest.raises(devices.SizeError, match=says):
        mirror.check_size(kind, w, l, ratio, units_in, rows)


def test_mirror_refuses_an_unknown_kind():
    with pytest.raises(ValueError, match="not one of nmos, pmos"):
        mirror.check_size("nokit", 4.0, 2.0, 4, 2, 2)


@pytest.mark.parametrize("w, finger", [(1.69, 0.845), (4.0, 2.0)])
def test_mirror_sizes_pass(w, finger):
    assert mirror.check_size("nmos", w, 2.0, 4, 2, 2) == pytest.approx(finger)


@pytest.mark.parametrize("units_in, ratio, rows, want", [
    (1, 4, 1, ["BBABB"]),
    (2, 4, 2, ["BBABB", "BBABB"]),
    (2, 4, 1, ["BBABBBBABB"]),
    (2, 3, 1, ["BBABBABB"]),
    (2, 1, 2, ["BA", "AB"]),
    (4, 2, 2, ["BABBAB", "BABBAB"]),
])
def test_mirror_pattern(units_in, ratio, rows, want):
    assert mirror.pattern(units_in, ratio, rows) == want


def _drawable(units_in, ratio, rows):
    try:
        mirror.check_size("nmos", 4.0, 2.0, ratio, units_in, rows)
    except devices.SizeError:
        return False
    return True


@pytest.mark.parametrize("rows", [1, 2])
def test_mirror_pattern_is_common_centroid(rows):
    checked = 0
    for units_in in range(1, 7):
        for ratio in range(1, 9):
            if not _drawable(units_in, ratio, rows):
                continue
            grid = mirror.pattern(units_in, ratio, rows)
            cells = [(x, y, s) for y, line in enumerate(grid) for x, s in enumerate(line)]
            n = len(grid[0])
            assert all(len(line) == n for line in grid)
            for side, count in (("A", units_in), ("B", units_in * ratio)):
                mine = [(x, y) for x, y, s in cells if s == side]
                assert len(mine) == count, (units_in, ratio, grid)
                assert (sum(x for x, _ in mine) * 2, sum(y for _, y in mine) * 2) == \
                    ((n - 1) * count, (len(grid) - 1) * count), (units_in, ratio, grid)
            checked += 1
    assert checked > 10


# ---- Capacitor array --------------------------------------------------------
@pytest.mark.parametrize("w, l, pf", [
    (2.4, 2.0, 0.007552),     # two Vmim columns, the stub's width
    (20.0, 20.0, 0.6032),     # the reference unit
    (72.9, 72.9, 7.98327),    # just under the PCell's 8 pF
])
def test_caparray_unit_sizes_pass(w, l, pf):
    assert caparray.check_size(w, l) == pytest.approx(pf, rel=1e-5)


@pytest.mark.parametrize("w, l, says", [
    (2.395, 20.0, "w = 2.395 um is below 2.4 um"),     # one grid step under two Vmim columns
    (20.0, 1.995, "l = 1.995 um is below 2.0 um"),     # one grid step under the stub
    (20.0021, 20.0, "grid"),
    (75.0, 75.005, "MIM.g"),             # 0.375 um^2 over 5625 um^2
    (73.0, 73.0, "above the PCell's 8.0 pF"),
])
def test_caparray_refuses_unit(w, l, says):
    with pytest.raises(devices.SizeError, match=says):
        caparray.check_size(w, l)


@pytest.mark.parametrize("pattern, counts, says", [
    (["AB", "B"], [1, 2], "unequal length"),
    (["ABBA"], [2, 2], "one row"),
    (["AC", "CA"], [2, 2], "'C' is not one of A, B"),
    (["AB", "BA"], [2, 3], "2 units of B, counts ask 3"),
    (["AB", "BB"], [1, 3], "mean column of B"),
    (["AA", "BB"], [2, 2], "mean row of B"),
    ([], [1], "empty"),
])
def test_caparray_refuses_pattern(pattern, counts, says):
    with pytest.raises(devices.SizeError, match=says):
        caparray.check_pattern(pattern, counts)


@pytest.mark.parametrize("counts, says", [
    ([1, 1], "more than one odd count"),      # the smallest refused
    ([1, 3], "more than one odd count"),
    ([3, 2, 5], "more than one odd count"),
])
def test_caparray_default_pattern_refusals(counts, says):
    with pytest.raises(devices.SizeError, match=says):
        caparray.default_pattern(counts)


@pytest.mark.parametrize("counts", [[1, 1], [3, 2, 5]])
def test_caparray_two_odd_counts_refusal_gives_the_remedy(counts):
    with pytest.raises(devices.SizeError, match=r"more than one odd count cannot share the centre, so give a"
                                                r" pattern or make every count but one even$"):
        caparray.default_pattern(counts)


@pytest.mark.parametrize("counts, want", [
    ([1, 8], ["BBB", "BAB", "BBB"]),
    ([8, 1], ["AAA", "ABA", "AAA"]),
    ([2, 2], ["AB", "BA"]),
    ([50], ["A" * 10] * 5),
    ([1], ["...", ".A.", "..."]),             # the smallest accepted: one unit, eight interior dummies
    ([2], [".A", "A."]),
    ([1, 4], [".B.", "BAB", ".B."]),          # a prime total, corners first
    ([1, 6], [".BB", "BAB", "BB."]),          # caparray_16
    ([6, 1], [".AA", "ABA", "AA."]),
    ([3, 4], [".BA", "BAB", "AB."]),          # only one row holds 7 units
    ([1, 2], ["...", "BAB", "..."]),
    ([1, 16], [".BBBBB.", "BBBABBB", ".BBBBB."]),
    ([2, 12], ["ABBBBBB", "BBBBBBA"]),        # 14 units fill two rows, no dummy
])
def test_caparray_default_pattern(counts, want):
    assert caparray.default_pattern(counts) == want


@pytest.mark.parametrize("pattern, counts", [
    ([".A", "A."], [2]),
    (["A.B", "BAB", "B.A"], [3, 4]),
    (["....", ".AB.", ".BA.", "...."], [2, 2]),
])
def test_caparray_pattern_takes_interior_dummies(pattern, counts):
    caparray.check_pattern(pattern, counts)


@pytest.mark.parametrize("r1, r2, main, gap", [
    (1, 3, 1, 1),     # the strip spans the main gap
    (2, 3, 1, 2),     # above the main gap: its lowest inside gap
    (1, 2, 3, 1),     # below it: its highest inside gap
    (2, 2, 1, 1),     # a lone unit above the main gap takes the gap under it
    (1, 1, 1, 1),     # a lone unit below it takes the gap over it
    (3, 3, 1, 2),
    (1, 1, 2, 1),
])
def test_caparray_via_gap_of_a_strip(r1, r2, main, gap):
    assert caparray._via_gap(r1, r2, main) == gap


def test_caparray_runs_of_core_units():
    assert caparray._runs([True, True, False, True]) == [(1, 2), (4, 4)]
    assert caparray._runs([False, True, True]) == [(2, 3)]
    assert caparray._runs([False, False]) == []


def _centres(pattern):
    """Mean row and column of every letter, apart from check_pattern's arithmetic."""
    places = {}
    for r, row in enumerate(pattern):
        for c, ch in enumerate(row):
            places.setdefault(ch, []).append((r, c))
    return {ch: (Fraction(sum(r for r, _ in p), len(p)), Fraction(sum(c for _, c in p), len(p)))
            for ch, p in places.items()}


def test_caparray_default_patterns_are_common_centroid():
    built = 0
    for a in range(1, 13):
        for b in range(1, 13):
            for counts in ([a, b], [a, b, 2]):
                try:
                    pattern = caparray.default_pattern(counts)
                except devices.SizeError:
                    continue
                centres = _centres(pattern)
                dummies = [(r, c) for r, row in enumerate(pattern) for c, ch in enumerate(row) if ch == "."]
                centres.pop(".", None)
                assert sorted(centres) == list("ABC"[:len(counts)])
                assert len(set(centres.values())) == 1, pattern
                rows, cols = len(pattern), len(pattern[0])
                assert {(rows - 1 - r, cols - 1 - c) for r, c in dummies} == set(dummies), pattern
                assert rows >= 2 and cols >= rows, pattern
                caparray.check_pattern(pattern, counts)
                built += 1
    assert built == 2 * (12 * 12 - 6 * 6)     # every count set with at most one odd count


def test_centres_tell_a_shifted_pattern():
    assert len(set(_centres(["AB", "BA"]).values())) == 1
    assert len(set(_centres(["AB", "AB"]).values())) == 2


@pytest.mark.parametrize("caps, counts, bottom, dummy, says", [
    (["A", "B"], [1], "BOT", "VSS", "one count for each capacitor"),
    (["A", "A"], [4, 4], "BOT", "VSS", "its own name"),
    (["A", "B"], [1, 8], "A", "VSS", "its own name"),
    (["A", "B"], [1, 8], "VSS", "VSS", "its own name"),
    (["A", "B"], [0, 8], "BOT", "VSS", "at least 1"),
    (["A", "B"], [1.5, 8], "BOT", "VSS", "whole number"),
])
def test_caparray_refuses_ports_and_counts(caps, counts, bottom, dummy, says):
    with pytest.raises(devices.SizeError, match=says):
        caparray.caparray(db.Layout(), "c", 20.0, 20.0, caps, counts, bottom=bottom, dummy=dummy)


@pytest.mark.parametrize("counts, says", [
    ([0, 8], r"^counts\[0\] = 0: a whole number of at least 1$"),
    ([1, 2.5], r"^counts\[1\] = 2.5: a whole number of at least 1$"),
])
def test_array_count_refusal_names_the_entry(counts, says):
    with pytest.raises(devices.SizeError, match=says):
        caparray.caparray(db.Layout(), "c", 20.0, 20.0, ["A", "B"], counts)
    with pytest.raises(devices.SizeError, match=says):
        resarray.resarray(db.Layout(), "r", 2.0, 4.3, ["A", "B"], counts)


# ---- Resistor array ---------------------------------------------------------
@pytest.mark.parametrize("w, l, ohm", [
    (0.5, 0.5, 393.9063),     # 260 x 0.5 / 0.512 + 140, Rppd.a and the least length
    (2.0, 4.3, 590.6660),     # 260 x 4.3 / 2.012 + 35, the reference segment
    (1.0, 8.0, 2125.3360),    # 260 x 8 / 1.012 + 70, the series size check
])
def test_resarray_segment_sizes_pass(w, l, ohm):
    assert resarray.check_size(w, l) == pytest.approx(ohm, rel=1e-6)


def test_segment_ohm_follows_the_model_terms():
    # 260 x 4.3 / 2.012 + 2 x 35 / 2, and 2 x 4.5 / 2 less where extraction draws the contacts
    assert resarray.segment_ohm(2.0, 4.3) == pytest.approx(555.666 + 35.0, abs=1e-3)
    assert resarray.segment_ohm(2.0, 4.3, postsim=True) == pytest.approx(555.666 + 30.5, abs=1e-3)
    assert resarray.segment_ohm(2.0, 4.3, rsh=286.0) == pytest.approx(555.666 * 1.1 + 35.0, abs=1e-3)


@pytest.mark.parametrize("w, l, says", [
    (0.495, 4.0, "w = 0.495 um is below Rppd.a"),     # one grid step under the narrowest body
    (2.0, 0.495, "l = 0.495 um is below"),            # one grid step under the shortest body
    (2.0021, 4.0, "grid"),
    (2.0, 4.0021, "grid"),
])
def test_resarray_refuses_segment(w, l, says):
    with pytest.raises(devices.SizeError, match=says):
        resarray.check_size(w, l)


@pytest.mark.parametrize("pattern, counts, says", [
    ("", [1], "empty"),
    ("ABE", [1, 1], "'E' is not one of A, B"),
    ("BAB", [1, 3], "2 segments of B, counts ask 3"),
    ("ABB", [1, 2], "mean place of B"),
    ("BBA", [1, 2], "mean place of B"),
    ("AABB", [2, 2], "mean place of B"),
])
def test_resarray_refuses_pattern(pattern, counts, says):
    with pytest.raises(devices.SizeError, match=says):
        resarray.check_pattern(pattern, counts)


@pytest.mark.parametrize("counts, want", [
    ([1, 4], "BBABB"),
    ([4, 1], "AABAA"),
    ([2, 8], "BABBBBBBAB"),
    ([1, 2], "BAB"),
    ([4, 4, 4, 4], "ABCDABCDDCBADCBA"),
    ([3], "AAA"),
])
def test_resarray_default_pattern(counts, want):
    assert resarray.default_pattern(counts) == want


def test_resarray_default_pattern_refuses_two_odd_counts():
    with pytest.raises(devices.SizeError, match="more than one odd count"):
        resarray.default_pattern([1, 3])


def test_resarray_default_patterns_are_common_centroid():
    built = 0
    for a in range(1, 13):
        for b in range(1, 13):
            for counts in ([a, b], [a, b, 2]):
                try:
                    pattern = resarray.default_pattern(counts)
                except devices.SizeError:
                    continue
                centres = _centres([pattern])
                assert sorted(centres) == list("ABC"[:len(counts)])
                assert len(set(centres.values())) == 1, pattern
                resarray.check_pattern(pattern, counts)
                built += 1
    assert built > 100


@pytest.mark.parametrize("heads, counts, connect, tail, dummy, says", [
    (["A", "B"], [1], "parallel", "C", "VSS", "one count for each resistor"),
    (["A", "A"], [2, 2], "parallel", "C", "VSS", "its own name"),
    (["A", "B"], [1, 4], "parallel", "A", "VSS", "its own name"),
    (["A", "B"], [1, 4], "parallel", "C", "B", "its own name"),
    (["A", "B"], [0, 4], "parallel", "C", "VSS", "at least 1"),
    (["A", "B"], [1.5, 4], "parallel", "C", "VSS", "whole number"),
    (["A", "B"], [1, 4], "ladder", "C", "VSS", "not one of series, parallel"),
])
def test_resarray_refuses_ports_counts_and_connection(heads, counts, connect, tail, dummy, says):
    with pytest.raises(devices.SizeError, match=says):
        resarray.resarray(db.Layout(), "r", 2.0, 4.3, heads, counts, connect=connect, tail=tail, dummy=dummy)


# ---- Resistor array wiring plan ---------------------------------------------
def _tracks(pattern, heads, connect):
    return {(t.side, t.net): (t.places, t.level, t.port) for t in resarray.plan(pattern, heads, "C", connect)}


def test_parallel_plan_joins_every_segment_to_its_head_and_the_tail():
    tracks = _tracks("BBABB", ["A", "B"], "parallel")
    assert tracks == {("head", "A"): ([3], 0, True), ("head", "B"): ([1, 2, 4, 5], 1, True),
                      ("tail", "C"): ([1, 2, 3, 4, 5], 0, True)}


def test_series_plan_chains_tails_and_heads_in_turn():
    # B runs 1, 2, 4, 5: tails of 1 and 2, heads of 2 and 4, tails of 4 and 5, and ends
    # on the head side, so C needs a track on each side.
    tracks = _tracks("BBABB", ["A", "B"], "series")
    assert tracks[("head", "B")] == ([1], 2, True)
    assert tracks[("tail", "B_1")][0] == [1, 2]
    assert tracks[("head", "B_2")][0] == [2, 4]
    assert tracks[("tail", "B_3")][0] == [4, 5]
    assert tracks[("head", "C")][0] == [5]
    assert tracks[("tail", "C")][0] == [3]


def test_series_links_that_overlap_take_separate_levels():
    tracks = _tracks("BACBCBCAB", ["A", "B", "E"], "series")
    spans = {}
    for (side, net), (places, level, port) in tracks.items():
        if not port:
            spans.setdefault((side, level), []).append((min(places), max(places)))
    for level_spans in spans.values():
        level_spans.sort()
        for (_, end), (start, _) in zip(level_spans, level_spans[1:]):
            assert end < start
