# ----------------------------------------------------------------------------
# test_logic.py  Gate generator: size refusals and drawn topology
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from suiro import devices
from suiro.geometry.layout import load
from suiro.primitives import logic

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VARIANTS = ROOT / "tests" / "cases" / "logic_variants.py"


# ---- Size refusals ----------------------------------------------------------
@pytest.mark.parametrize("gate, kw, says", [
    (logic.inverter, dict(wn=0.445), "below 0.45 um"),                      # one grid step under
    (logic.inverter, dict(wp=0.445), "pmos finger width 0.445"),
    (logic.nand2, dict(wn=0.795, n_fingers=2, p_fingers=2), "do not both fit"),
    (logic.nor2, dict(wp=0.795, n_fingers=2, p_fingers=2), "pmos finger width 0.795"),
    (logic.clkinv, dict(wn=0.795, n_fingers=3, p_fingers=3), "do not both fit"),
    (logic.nand2, dict(n_fingers=2, p_fingers=1), "same finger count, not 2 and 1"),
    (logic.nor2, dict(n_fingers=1, p_fingers=2), "same finger count, not 1 and 2"),
    (logic.clkinv, dict(n_fingers=3, p_fingers=2), "same finger count"),
    (logic.inverter, dict(n_fingers=0), "whole number"),
    (logic.inverter, dict(p_fingers=1.5), "whole number"),
    (logic.inverter, dict(wn=1.002), "grid"),
    (logic.nand2, dict(l=0.125), "Gat.a"),
])
def test_sizes_the_generator_cannot_draw_are_refused(gate, kw, says):
    with pytest.raises(devices.SizeError, match=says):
        gate(db.Layout(), **kw)


# ---- Refusal messages -------------------------------------------------------
@pytest.mark.parametrize("gate, kw, says", [
    (logic.inverter, dict(n_fingers=0), "inverter: n_fingers = 0: a whole number of at least 1"),
    (logic.inverter, dict(p_fingers=1.5), "inverter: p_fingers = 1.5: a whole number of at least 1"),
    (logic.nand2, dict(n_fingers=0, p_fingers=0), "nand2: n_fingers = 0: a whole number of at least 1"),
    (logic.nor2, dict(n_fingers=2, p_fingers=-1), "nor2: p_fingers = -1: a whole number of at least 1"),
    (logic.clkinv, dict(n_fingers=0, p_fingers=0), "clkinv: n_fingers = 0: a whole number of at least 1"),
])
def test_count_refusal_names_the_gate_and_the_parameter(gate, kw, says):
    with pytest.raises(devices.SizeError, match=f"^{says}$"):
        gate(db.Layout(), **kw)


@pytest.mark.parametrize("gate, kw", [
    (logic.nand2, dict(wn=0.795, n_fingers=2, p_fingers=2)),
    (logic.clkinv, dict(wp=0.5, n_fingers=3, p_fingers=3)),
])
def test_two_stack_finger_refusal_gives_the_one_stack_limit(gate, kw):
    with pytest.raises(devices.SizeError, match=r"below 0.8 um: in a row of two stacks or more .*"
                                                r"\(a row of one stack is drawn down to 0.45 um\)$"):
        gate(db.Layout(), **kw)


@pytest.mark.parametrize("row", [
    logic._parallel("nmos", 0.45, ["A"], 3),                # narrowest finger
    logic._series("nmos", 0.45, "A", "B", 1),               # one stack, no inner bus
    logic._series("pmos", 0.80, "A", "B", 2),               # narrowest with both buses
    logic._parallel("pmos", 0.45, ["A", "B"], 2),
])
def test_narrowest_drawable_rows_pass(row):
    logic.check_row(row, 0.13)


# ---- Rows -------------------------------------------------------------------
def test_series_stacks_alternate_and_share_rail_and_output():
    row = logic._series("nmos", 1.0, "A", "B", 3)
    assert row.gates == ["A", "B", "B", "A", "A", "B"]
    assert row.strips == ["S", "x", "Y", "x", "S", "x", "Y"]


def test_parallel_inputs_alternate_between_rail_and_output():
    row = logic._parallel("pmos", 1.0, ["A", "B"], 2)
    assert row.gates == ["A", "B", "B", "A"]
    assert row.strips == ["S", "Y", "S", "Y", "S"]


def test_input_bars_put_row_only_inputs_next_to_their_row():
    n = logic._series("nmos", 1.0, "D", "CK", 1)
    p = logic._series("pmos", 1.0, "D", "CKB", 1)
    assert logic._tracks(n, p) == {"CK": 0, "D": 1, "CKB": 2}
    assert logic._tracks(p, n) == {"CKB": 0, "D": 1, "CK": 2}


# ---- Drawn topology ---------------------------------------------------------
# Each finger as (kind, gate net, its two diffusion nets); "x" is the one
# unlabelled net of a row's stacks. Sizes as in tests/cases/logic_variants.py.
def fingers(kind, gates, strips):
    return Counter((kind, g, frozenset((strips[i], strips[i + 1]))) for i, g in enumerate(gates))


def expected(name):
    n_rail, p_rail = "VSS", "VDD"

    def inv(nn, np_):
        return fingers("n", ["A"] * nn, [n_rail if j % 2 == 0 else "Y" for j in range(nn + 1)]) + \
            fingers("p", ["A"] * np_, [p_rail if j % 2 == 0 else "Y" for j in range(np_ + 1)])

    def series(kind, rail, first, second, f):
        gates = [first if i % 4 in (0, 3) else second for i in range(2 * f)]
        strips = [rail if j % 4 == 0 else "Y" if j % 4 == 2 else "x" + kind for j in range(2 * f + 1)]
        return fingers(kind, gates, strips)

    def parallel(kind, rail, f):
        gates = ["A" if i % 4 in (0, 3) else "B" for i in range(2 * f)]
        return fingers(kind, gates, [rail if j % 2 == 0 else "Y" for j in range(2 * f + 1)])

    return {
        "inv_3_2": inv(3, 2),
        "inv_1_3": inv(1, 3),
        "inv_long": inv(2, 2),
        "nand2_1": series("n", n_rail, "A", "B", 1) + parallel("p", p_rail, 1),
        "nand2_3": series("n", n_rail, "A", "B", 3) + parallel("p", p_rail, 3),
        "nor2_1": parallel("n", n_rail, 1) + series("p", p_rail, "A", "B", 1),
        "nor2_3": parallel("n", n_rail, 3) + series("p", p_rail, "A", "B", 3),
        "clkinv_1": series("n", n_rail, "D", "CK", 1) + series("p", p_rail, "D", "CKB", 1),
        "clkinv_3": series("n", n_rail, "D", "CK", 3) + series("p", p_rail, "D", "CKB", 3),
        "inv_l135": inv(1, 1),
        "inv_l505": inv(1, 1),
        "nand2_l135": series("n", n_rail, "A", "B", 2) + parallel("p", p_rail, 2),
        "nand2_l505": series("n", n_rail, "A", "B", 2) + parallel("p", p_rail, 2),
        "nor2_l135": parallel("n", n_rail, 2) + series("p", p_rail, "A", "B", 2),
        "nor2_l505": parallel("n", n_rail, 2) + series("p", p_rail, "A", "B", 2),
        "clkinv_l135": series("n", n_rail, "D", "CK", 2) + series("p", p_rail, "D", "CKB", 2),
        "clkinv_l505": series("n", n_rail, "D", "CK", 2) + series("p", p_rail, "D", "CKB", 2),
    }[name]


# Gate lengths of an odd number of 5 nm grid steps, at the reference sizes
ODD = {"inv_l135": 135, "inv_l505": 505, "nand2_l135": 135, "nand2_l505": 505,
       "nor2_l135": 135, "nor2_l505": 505, "clkinv_l135": 135, "clkinv_l505": 505}
NAMES = ["inv_3_2", "inv_1_3", "inv_long", "nand2_1", "nand2_3", "nor2_1", "nor2_3", "clkinv_1", "clkinv_3", *ODD]


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    out = tmp_path_factory.mktemp("logic")
    env = {**os.environ, "KLAYOUT_PATH": str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"), "TMPDIR": str(out)}
    run = subprocess.run(["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", f"out={out}", "-r", str(VARIANTS)],
                         env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def drawn(geo):
    """Fingers of the layout in the form of expected(); unlabelled nets are named by the row they lie in."""
    inner = {}
    for d in geo.devices:
        for net in d.sides:
            if not any(net in nets for nets in geo.labels.values()):
                inner.setdefault(net, set()).add(d.kind)
    out = Counter()
    for d in geo.devices:
        names = frozenset(geo.net_name(n) if n not in inner else "x" + "".join(sorted(inner[n])) for n in d.sides)
        out[(d.kind, geo.net_name(d.gate), names)] += 1
    return out, len(inner)


@pytest.mark.parametrize("name", NAMES)
def test_each_finger_lies_between_the_nets_of_its_stack(variants, name):
    geo = load(variants / f"{name}.gds", name)
    assert not geo.stray
    got, inner = drawn(geo)
    assert got == expected(name)
    # One inner net per series row: the stacks' bus joins every x strip
    assert inner == {"inv": 0, "nand2": 1, "nor2": 1, "clkinv": 2}[name.split("_")[0]]


def test_every_port_is_labelled_once_on_one_net(variants):
    for name in NAMES:
        geo = load(variants / f"{name}.gds", name)
        ports = {"clkinv": "D CK CKB Y VDD VSS", "inv": "A Y VDD VSS"}.get(name.split("_")[0], "A B Y VDD VSS")
        assert set(geo.labels) == set(ports.split())
        assert all(len(nets) == 1 for nets in geo.labels.values()), name
        assert len(set().union(*geo.labels.values())) == len(geo.labels), name


@pytest.mark.parametrize("name", ODD)
def test_odd_gate_lengths_are_drawn_at_their_length(variants, name):
    geo = load(variants / f"{name}.gds", name)
    assert geo.dbu == 0.001
    lengths = {d.box.width() if d.axis == "x" else d.box.height() for d in geo.devices}
    assert lengths == {ODD[name]}
    assert len(geo.devices) == sum(expected(name).values())
