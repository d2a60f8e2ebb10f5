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
def candidate(name, cpu_s, e):
    return {"name": name, "cpu_s": cpu_s, "err": e}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_cheaper_of_two_agreeing_runs_is_chosen(order):
    pair = [candidate("slow", 90.0, err()), candidate("fast", 30.0, err(gain=0.04))]
    pick = step_study.choose([pair[k] for k in order], "rf")
    assert pick["name"] == "fast"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_cheaper_run_that_misses_is_passed_over(order):
    pair = [candidate("slow", 90.0, err()), candidate("fast", 30.0, err(quad=0.06))]
    assert step_study.choose([pair[k] for k in order], "irr")["name"] == "slow"


def test_no_agreeing_run_gives_none():
    assert step_study.choose([candidate("a", 1.0, err(gain=0.1))], "rf") is None
    assert step_study.choose([], "rf") is None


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
