# ----------------------------------------------------------------------------
# test_replay.py  Wall-clock replay of one whole mixer sign-off
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))
import replay  # noqa: E402

STUDY = """reference_gain_db = 0.77 dB
rf_step_ps = 5 ps
rf_reltol = 0.0001
rf_settle_ns = 12 ns
rf_windows = 1
rf_cpu_min_per_us = 20 CPU-min/us
irr_step_ps = 5 ps
irr_reltol = 0.0001
irr_settle_ns = 8 ns
irr_windows = 1
irr_cpu_min_per_us = 20 CPU-min/us
iip3_step_ps = 10 ps
iip3_reltol = 0.001
iip3_settle_ns = 30 ns
iip3_windows = 0
iip3_cpu_min_per_us = 8 CPU-min/us
made by run build/char/step/x (ngspice batch, one thread a run)
"""


def study(tmp_path, text=STUDY):
    path = tmp_path / "step_study.txt"
    path.write_text(text)
    return replay.study_figures(path)


# ---- Schedule ---------------------------------------------------------------
@pytest.mark.parametrize("jobs", [[5, 3, 3, 1], [1, 3, 5, 3], [3, 1, 3, 5]])
def test_longest_first_on_dedicated_cores_whatever_the_order(jobs):
    assert replay.share([jobs], [2], 2) == (pytest.approx(6), pytest.approx(5))


def test_more_slots_than_cores_share_them():
    # Four equal jobs on two cores run at half speed together.
    assert replay.share([[2, 2, 2, 2]], [4], 2) == (pytest.approx(4), pytest.approx(4))


@pytest.mark.parametrize("jobs", [[1, 3], [3, 1]])
def test_one_core_does_the_work_in_sum(jobs):
    assert replay.share([jobs], [2], 1)[0] == pytest.approx(4)


def test_queues_keep_their_own_slots():
    # One slot each: the long queue runs its jobs one after another.
    end, longest = replay.share([[1, 1, 1], [2]], [1, 1], 8)
    assert end == pytest.approx(3)
    assert longest == pytest.approx(2)


def test_nothing_to_run():
    assert replay.share([[]], [8], 8) == (0.0, 0.0)


@pytest.mark.parametrize("queues, slots, cores", [
    ([[1]], [0], 8), ([[1]], [1.5], 8), ([[1]], [1, 1], 8), ([[-1]], [1], 8), ([[float("nan")]], [1], 8),
    ([[1]], [1], 0),
])
def test_schedule_refused(queues, slots, cores):
    with pytest.raises(replay.ReplayError):
        replay.share(queues, slots, cores)


# ---- Run table --------------------------------------------------------------
def test_deck_costs_by_hand(tmp_path):
    main, faults = replay.decks(study(tmp_path))
    span_rf = 12e-3 + 8 / 2.441e9 * 1e6           # us
    rf = 20 * 3 * span_rf
    assert main.count(pytest.approx(rf)) == 12     # rf and leak
    assert max(main) == pytest.approx(8 * 1.03 + rf)
    assert [len(f) for f in faults] == [9, 9, 9, 40]


def test_faults_take_one_core_each_at_eight(tmp_path):
    figs = study(tmp_path)
    main_min, fault_min, total, longest = replay.replay(figs, 8)
    irr = 20 * 3 * (8e-3 + 8 / 2.441e9 * 1e6)
    assert fault_min == pytest.approx(40 * irr)
    assert total == pytest.approx(main_min + fault_min)
    assert longest == pytest.approx(8 * 1.03 + 20 * 3 * (12e-3 + 8 / 2.441e9 * 1e6))


def test_more_jobs_than_cores_end_the_faults_sooner(tmp_path):
    figs = study(tmp_path)
    assert replay.replay(figs, 40)[1] < replay.replay(figs, 8)[1]


@pytest.mark.parametrize("jobs", [0, 2.5])
def test_jobs_refused(tmp_path, jobs):
    with pytest.raises(replay.ReplayError):
        replay.replay(study(tmp_path), jobs)


# ---- Inputs -----------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(replay.ReplayError, match="missing"):
        replay.study_figures(tmp_path / "none.txt")


def test_missing_choice_fails(tmp_path):
    figs = study(tmp_path, STUDY.replace("irr_settle_ns = 8 ns\n", ""))
    with pytest.raises(replay.ReplayError, match="irr_settle_ns"):
        replay.decks(figs)


@pytest.mark.parametrize("line", ["rf_cpu_min_per_us = 2x CPU-min/us", "rf_cpu_min_per_us = nan CPU-min/us",
                                  "rf_cpu_min_per_us = 0 CPU-min/us"])
def test_garbled_choice_fails(tmp_path, line):
    text = STUDY.replace("rf_cpu_min_per_us = 20 CPU-min/us", line)
    with pytest.raises(replay.ReplayError):
        replay.decks(study(tmp_path, text))
