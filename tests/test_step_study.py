# ----------------------------------------------------------------------------
# test_step_study.py  Agreement and choice of the step study
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))
import step_study  # noqa: E402


def err(gain=0.0, s11=0.0, ratio=0.0, quad=0.0):
    return {"gain_db": gain, "s11_db": s11, "ratio_db": ratio, "quadrature_deg": quad}


# ---- Agreement --------------------------------------------------------------
@pytest.mark.parametrize("bench, e, agrees", [
    ("rf", err(gain=0.049), True), ("rf", err(gain=0.051), False),
    ("rf", err(s11=0.049), True), ("rf", err(s11=0.051), False),
    ("rf", err(quad=1.0, ratio=1.0), True),
    ("irr", err(ratio=0.049), True), ("irr", err(ratio=0.051), False),
    ("irr", err(quad=0.049), True), ("irr", err(quad=0.051), False),
    ("irr", err(gain=1.0, s11=1.0), True),
])
def test_tolerance_of_each_figure(bench, e, agrees):
    assert step_study.agrees(e, bench) == agrees


@pytest.mark.parametrize("error, agrees", [(0.049, True), (0.051, False)])
def test_tolerance_of_the_iip3_record(error, agrees):
    assert step_study.agrees({"iip3_dbm": error}, "iip3") == agrees


def test_a_non_finite_error_never_agrees():
    assert not step_study.agrees(err(gain=float("nan")), "rf")


# ---- Choice -----------------------------------------------------------------
def candidate(step, reltol, settle, windows, cpu_s, e):
    return {"step": step, "reltol": reltol, "settle": settle, "windows": windows, "cpu_s": cpu_s, "err": e}


def pick(candidates, bench="rf"):
    c = step_study.choose(candidates, bench)
    return None if c is None else (c["step"], c["reltol"], c["settle"], c["windows"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_cheaper_of_two_agreeing_decks_is_chosen(order):
    pair = [candidate(2, "1e-4", 2, 3, 90.0, err()), candidate(5, "1e-4", 2, 3, 30.0, err(gain=0.04))]
    assert pick([pair[k] for k in order]) == (5, "1e-4", 2, 3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_decks_of_equal_cost_go_to_the_more_accurate(order):
    pair = [candidate(5, "1e-3", 2, 3, 31.0, err(s11=0.04)), candidate(5, "1e-4", 2, 3, 30.0, err(s11=0.01))]
    assert pick([pair[k] for k in order]) == (5, "1e-4", 2, 3)
    pair = [candidate(5, "1e-3", 2, 3, 30.0, err(s11=0.04)), candidate(5, "1e-4", 2, 3, 31.0, err(s11=0.01))]
    assert pick([pair[k] for k in order]) == (5, "1e-4", 2, 3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_cost_just_past_the_noise_is_cheaper(order):
    pair = [candidate(5, "1e-3", 2, 3, 30.0, err(s11=0.04)), candidate(5, "1e-4", 2, 3, 33.1, err(s11=0.01))]
    assert pick([pair[k] for k in order]) == (5, "1e-3", 2, 3)


def test_a_step_with_one_missing_extrapolation_is_dropped():
    group = [candidate(10, "1e-3", 16, 1, 10.0, err()),
             candidate(10, "1e-3", 2, 3, 12.0, err()),
             candidate(10, "1e-3", 8, 3, 14.0, err(quad=0.06))]
    other = [candidate(5, "1e-4", 2, 3, 20.0, err())]
    assert pick(group + other, "irr") == (5, "1e-4", 2, 3)
    assert pick(group, "irr") is None


def test_a_settling_must_agree_at_every_longer_settling():
    group = [candidate(5, "1e-4", 2, 3, 20.0, err()),
             candidate(5, "1e-4", 12, 1, 15.0, err()),
             candidate(5, "1e-4", 16, 1, 17.0, err(gain=0.06)),
             candidate(5, "1e-4", 20, 1, 19.0, err())]
    assert pick(group) == (5, "1e-4", 20, 1)


def test_no_agreeing_deck_gives_none():
    assert pick([candidate(5, "1e-4", 2, 3, 1.0, err(gain=0.1))]) is None
    assert pick([]) is None


def test_a_record_is_judged_on_its_own():
    records = [candidate(1, "1e-3", 30, 0, 100.0, {"iip3_dbm": 0.0}),
               candidate(10, "1e-3", 30, 0, 10.0, {"iip3_dbm": 0.06}),
               candidate(5, "1e-3", 30, 0, 20.0, {"iip3_dbm": 0.02})]
    assert pick(records, "iip3") == (5, "1e-3", 30, 0)


# ---- Run outputs ------------------------------------------------------------
def test_cost_of_a_run(tmp_path):
    (tmp_path / "step_lo.log").write_text(
        "tend_ns = 4.400000e+01\nTotal analysis time (seconds) = 202.302\n\nTransient timepoints = 44008\n")
    assert step_study.cost(tmp_path) == {"cpu_s": 202.302, "points": 44008, "stop_s": pytest.approx(44e-9)}


@pytest.mark.parametrize("text", [
    "",
    "tend_ns = 44\nTransient timepoints = 44008\n",
    "tend_ns = 44\nTotal analysis time (seconds) = nan\nTransient timepoints = 44008\n",
    "tend_ns = 44\nTotal analysis time (seconds) = 2x\nTransient timepoints = 44008\n",
])
def test_garbled_log_fails(tmp_path, text):
    (tmp_path / "step_lo.log").write_text(text)
    with pytest.raises(step_study.StudyError):
        step_study.cost(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(step_study.StudyError, match="missing log"):
        step_study.cost(tmp_path)


def test_missing_run_fails(tmp_path, capsys):
    assert step_study.main(["step_study.py", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
