# ----------------------------------------------------------------------------
# test_design_point.py  Design point, choice of R_B, faults beside it
# ----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import pytest

from suiro import design_point as dp
from suiro.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
MID = dp.F_LO.index(2.441e9)


# ---- The design as drawn ----------------------------------------------------
def test_design_conditions_hold():
    assert dp.check() == []
    assert dp.check_choice() == []


def test_chosen_r_b_lies_between_the_optima():
    low, high = dp.best_r_b(allowance=True), dp.best_r_b()
    assert low < dp.corner("tt").r_b < high


@pytest.mark.parametrize("allowance", [False, True])
def test_optimum_is_the_lowest_worst_corner_s11(allowance):
    best = dp.best_r_b(allowance=allowance)
    at = {r: dp.worst_s11(dp.with_r_b(float(r)), allowance) for r in (best - 1, best, best + 1)}
    assert at[best] < at[best - 1] and at[best] < at[best + 1]


def test_edge_allowance_moves_the_optimum_down():
    assert dp.best_r_b(allowance=True) < dp.best_r_b()


def test_optimum_at_the_end_of_the_search_fails():
    with pytest.raises(ModelError, match="end of the search"):
        dp.best_r_b(low=160, high=200)
    with pytest.raises(ModelError, match="end of the search"):
        dp.best_r_b(low=100, high=140)


@pytest.mark.parametrize("step, fails", [(-1.0, True), (0.0, False)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_r_b_just_past_either_optimum_fails(step, fails, end):
    low, high = dp.best_r_b(allowance=True), dp.best_r_b()
    r_b = low + step if end == "low" else high - step
    assert (dp.check_choice(dp.with_r_b(r_b)) != []) == fails


# ---- Faults beside the design -----------------------------------------------
def test_fault_window_ends_are_the_last_that_catch():
    low, high = dp.fault_window()
    assert dp.fault_misses(dp.with_r_b(float(low))) == []
    assert dp.fault_misses(dp.with_r_b(float(high))) == []
    assert dp.fault_misses(dp.with_r_b(float(low - 1))) != []
    assert dp.fault_misses(dp.with_r_b(float(high + 1))) != []


def test_every_r_b_inside_the_fault_window_catches():
    low, high = dp.fault_window()
    assert [r for r in range(low, high + 1) if dp.fault_misses(dp.with_r_b(float(r)))] == []


def test_a_fault_not_caught_leaves_the_design_standing(monkeypatch, capsys):
    monkeypatch.setattr(dp, "FAULT_MARGIN_DB", 10.0)
    assert dp.fault_misses() != []
    assert dp.main([]) == 0
    out = capsys.readouterr().out
    assert "NOT CAUGHT quarter-width gain" in out
    assert "not caught, they stay in signoff/pending" in out
    assert out.rstrip().endswith("design conditions: PASS")


def test_design_condition_missed_fails_main(monkeypatch, capsys):
    monkeypatch.setattr(dp, "GAIN_MARGIN_DB", 10.0)
    assert dp.main([]) == 1
    assert capsys.readouterr().out.rstrip().endswith("design conditions: FAIL")


# ---- Each condition just past its limit -------------------------------------
ALL = ("tt", "ss_hot", "ff_cold")
MARGINS = [
    ("clean gain", "clean", ALL, "gain_db", "GAIN_MARGIN_DB", lambda v: min(v) - dp.GAIN_MIN_DB, dp.check),
    ("clean S11", "clean", ALL, "s11_db", "S11_MARGIN_DB", lambda v: dp.S11_MAX_DB - max(v), dp.check),
    ("quarter-width gain", "quarter", dp.FAULT_CORNERS, "gain_db", "FAULT_MARGIN_DB",
     lambda v: dp.GAIN_MIN_DB - max(v), dp.fault_misses),
    ("quarter-width S11", "quarter", dp.FAULT_CORNERS, "s11_db", "FAULT_MARGIN_DB",
     lambda v: min(v) - dp.S11_MAX_DB, dp.fault_misses),
    ("dead-switch gain", "dead", dp.FAULT_CORNERS, "gain_db", "FAULT_MARGIN_DB",
     lambda v: dp.GAIN_MIN_DB - max(v), dp.fault_misses),
]


@pytest.mark.parametrize("step, fails", [(0.01, True), (-0.01, False)])
@pytest.mark.parametrize("label, case, corners, key, margin, held, judge", MARGINS)
def test_margin_just_past_its_limit(monkeypatch, step, fails, label, case, corners, key, margin, held, judge):
    values = [getattr(p, key) for c in dp.CORNERS if c.name in corners for p in dp.cases(c)[case][1]]
    monkeypatch.setattr(dp, margin, held(values) + step)
    assert any(line.startswith(label) for line in judge()) == fails


def test_faults_are_not_judged_at_ff_cold():
    ff = dp.corner("ff_cold")
    assert "ff_cold" not in dp.FAULT_CORNERS
    assert dp.fault_misses((replace(ff, r_b=1e6),)) == []


def test_quarter_switch_misses_at_tt():
    tt = dp.corner("tt")
    quarter = dp.cases(tt)["quarter"][1][MID]
    assert quarter.gain_db < dp.GAIN_MIN_DB and quarter.s11_db > dp.S11_MAX_DB


def test_edge_allowance_is_a_series_resistance():
    ss = dp.corner("ss_hot")
    bare, shifted = dp.evaluate(ss)[MID], dp.evaluate(ss, allowance=10.0)[MID]
    assert shifted.z_in == pytest.approx(bare.z_in + 10.0)
    assert shifted.gain_db == bare.gain_db
    assert shifted.s11_db > bare.s11_db


# ---- Inputs -----------------------------------------------------------------
@pytest.mark.parametrize("field", ["r_sw", "r_b", "c_b", "c_rf"])
def test_garbled_corner_fails(field):
    with pytest.raises(ModelError):
        dp.check((replace(dp.corner("tt"), **{field: math.nan}),))


def test_unknown_corner_fails(capsys):
    with pytest.raises(ModelError):
        dp.corner("nocorner")
    assert dp.main(["--spice", "nocorner"]) == 2


def test_spice_lines():
    lines = dp.spice(dp.corner("ss_hot"))
    assert lines[1:] == [".lib cornerMOSlv.lib mos_ss", ".temp 85", ".param vdd=1.08 rb=164.41 cb=3.32559e-11"]


# ---- Datasheet --------------------------------------------------------------
def section_tables(text: str, number: int) -> list[list[str]]:
    """The tables of one numbered section of a Markdown document, each as its lines."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.startswith("## ")]
    start = next((i for i in heads if lines[i].startswith(f"## {number}. ")), None)
    if start is None:
        raise ValueError(f"no section {number}")
    end = next((i for i in heads if i > start), len(lines))
    found, table = [], []
    for line in lines[start + 1:end] + [""]:
        if line.startswith("|"):
            table.append(line)
        elif table:
            found.append(table)
            table = []
    return found


def printed_tables(capsys) -> list[list[str]]:
    assert dp.main([]) == 0
    blocks = capsys.readouterr().out.split("\n\n")
    return [[line for line in b.splitlines() if line.startswith("|")] for b in blocks
            if b.lstrip().startswith("|")]


def test_datasheet_tables_are_current(capsys):
    printed = printed_tables(capsys)
    assert printed == [t for t in dp.tables()]
    assert section_tables((ROOT / "doc" / "mixer.md").read_text(), 3) == printed


def test_stale_row_in_the_datasheet_fails(capsys):
    printed = printed_tables(capsys)
    text = (ROOT / "doc" / "mixer.md").read_text()
    row = printed[3][-1]
    stale = text.replace(row + "\n", row + "\n" + row.replace("Ohm |", "Ohm | 0.00 dB |", 1) + "\n", 1)
    assert stale != text
    assert section_tables(stale, 3) != printed


def test_missing_table_in_the_datasheet_fails(capsys):
    printed = printed_tables(capsys)
    text = (ROOT / "doc" / "mixer.md").read_text()
    cut = text.replace("\n".join(printed[2]) + "\n", "", 1)
    assert cut != text
    assert section_tables(cut, 3) != printed


def test_missing_section_fails():
    with pytest.raises(ValueError, match="no section 3"):
        section_tables("# mixer\n\n## 1. Design\n| a |\n", 3)
