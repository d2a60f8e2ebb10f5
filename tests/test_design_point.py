# ----------------------------------------------------------------------------
# test_design_point.py  Mixer design point and sizing conditions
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
def test_sizing_conditions_hold():
    assert dp.check() == []


def test_chosen_r_b_lies_inside_the_window():
    low, high = dp.r_b_window()
    assert low < dp.corner("tt").r_b < high


def test_window_ends_are_the_last_that_hold():
    low, high = dp.r_b_window()
    assert dp.check(dp.with_r_b(float(low))) == []
    assert dp.check(dp.with_r_b(float(high))) == []
    assert dp.check(dp.with_r_b(float(low - 1))) != []
    assert dp.check(dp.with_r_b(float(high + 1))) != []


def test_every_r_b_inside_the_window_holds():
    low, high = dp.r_b_window()
    assert [r for r in range(low, high + 1) if dp.check(dp.with_r_b(float(r)))] == []


# ---- Each condition just past its limit -------------------------------------
ALL = ("tt", "ss_hot", "ff_cold")
MARGINS = [
    ("clean gain", "clean", ALL, "gain_db", "GAIN_MARGIN_DB", lambda v: min(v) - dp.GAIN_MIN_DB),
    ("clean S11", "clean", ALL, "s11_db", "S11_MARGIN_DB", lambda v: dp.S11_MAX_DB - max(v)),
    ("quarter-width gain", "quarter", dp.FAULT_CORNERS, "gain_db", "FAULT_MARGIN_DB", lambda v: dp.GAIN_MIN_DB - max(v)),
    ("quarter-width S11", "quarter", dp.FAULT_CORNERS, "s11_db", "FAULT_MARGIN_DB", lambda v: min(v) - dp.S11_MAX_DB),
    ("dead-switch gain", "dead", dp.FAULT_CORNERS, "gain_db", "FAULT_MARGIN_DB", lambda v: dp.GAIN_MIN_DB - max(v)),
]


@pytest.mark.parametrize("step, fails", [(0.01, True), (-0.01, False)])
@pytest.mark.parametrize("label, case, corners, key, margin, held", MARGINS)
def test_margin_just_past_its_limit(monkeypatch, step, fails, label, case, corners, key, margin, held):
    values = [getattr(p, key) for c in dp.CORNERS if c.name in corners for p in dp.cases(c)[case][1]]
    monkeypatch.setattr(dp, margin, held(values) + step)
    assert any(line.startswith(label) for line in dp.check()) == fails


def test_faults_are_not_judged_at_ff_cold():
    ff = dp.corner("ff_cold")
    assert "ff_cold" not in dp.FAULT_CORNERS
    assert dp.check((replace(ff, r_b=1e6),)) != []
    assert all(not line.startswith(("quarter", "dead")) for line in dp.check((replace(ff, r_b=1e6),)))


def test_quarter_switch_misses_at_tt():
    tt = dp.corner("tt")
    quarter = dp.cases(tt)["quarter"][1][MID]
    assert quarter.gain_db < dp.GAIN_MIN_DB and quarter.s11_db > dp.S11_MAX_DB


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
def test_datasheet_tables_are_current(capsys):
    assert dp.main([]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    doc = (ROOT / "doc" / "mixer.md").read_text().splitlines()
    missing = [line for line in printed if line not in doc]
    assert missing == []
