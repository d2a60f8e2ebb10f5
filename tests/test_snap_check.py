# ----------------------------------------------------------------------------
# test_snap_check.py  Snapshot figures against a whole-period DFT
# ----------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from suiro import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))
import snap_check  # noqa: E402

F_LO, F_IF = snap_check.F_LO, snap_check.F_IF
V_PIN, Z_IN = 0.006 * cmath.exp(-0.2j), 45 - 8j
I_TONE, Q_TONE = 0.012 * cmath.exp(0.3j), 0.0119 * cmath.exp(0.3j + 1j * math.radians(90.2))


def waves(theta_deg=0.0, stop=1.03e-6, step=2e-12, seed=3):
    """A settled mixer run with known phasors, on an uneven step."""
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, stop + step / 2, step)
    t[1:-1] += rng.uniform(-step / 4, step / 4, t.size - 2)
    turn = cmath.exp(1j * math.radians(theta_deg))
    rf = np.exp(2j * math.pi * (F_LO + F_IF) * t)
    bb = np.exp(2j * math.pi * F_IF * t)
    return {
        "time": t,
        "v(rf)": np.real(V_PIN * turn * rf),
        "i(vpin)": np.real(V_PIN / Z_IN * turn * rf),
        "v(bbip)": np.real(I_TONE / 2 * turn * bb),
        "v(bbin)": -np.real(I_TONE / 2 * turn * bb),
        "v(bbqp)": np.real(Q_TONE / 2 * turn * bb),
        "v(bbqn)": -np.real(Q_TONE / 2 * turn * bb),
        "v(g0)": 1.2 * ((t * F_LO) % 1 < 0.25),
    }


# ---- Figures ----------------------------------------------------------------
def test_whole_period_and_snapshots_agree_on_a_settled_mixer():
    dft = measure.mixer_figures(snap_check.whole_period(waves()))
    runs = [waves(s, stop=44e-9) for s in measure.STEPS_DEG]
    snap = measure.mixer_figures(snap_check.stepped(runs, 16, 1))
    assert dft["gain_db"] == pytest.approx(20 * math.log10(0.0119 / 0.006), abs=1e-3)
    assert dft["quadrature_deg"] == pytest.approx(90.2, abs=1e-3)
    diff, misses = snap_check.compare(snap, dft, tuple(snap_check.TOLERANCE))
    assert misses == []
    assert abs(diff["gain_db"]) < 1e-3 and abs(diff["quadrature_deg"]) < 1e-3


def test_three_windows_give_the_settled_figures():
    runs = [waves(s, stop=44e-9) for s in measure.STEPS_DEG]
    one = measure.mixer_figures(snap_check.stepped(runs, 12, 1))
    three = measure.mixer_figures(snap_check.stepped(runs, 12, 3))
    assert three["gain_db"] == pytest.approx(one["gain_db"], abs=1e-4)


def test_two_windows_refused():
    runs = [waves(s, stop=44e-9) for s in measure.STEPS_DEG]
    with pytest.raises(measure.MeasureError, match="windows"):
        snap_check.stepped(runs, 12, 2)


# ---- Agreement --------------------------------------------------------------
DFT = {"gain_db": 2.0, "s11_db": -20.0, "quadrature_deg": 90.0}


@pytest.mark.parametrize("key, delta, missed", [
    ("gain_db", 0.049, False), ("gain_db", 0.051, True), ("gain_db", -0.049, False), ("gain_db", -0.051, True),
    ("s11_db", 0.49, False), ("s11_db", 0.51, True), ("s11_db", -0.49, False), ("s11_db", -0.51, True),
    ("quadrature_deg", 0.049, False), ("quadrature_deg", 0.051, True),
    ("quadrature_deg", -0.049, False), ("quadrature_deg", -0.051, True),
])
def test_tolerances(key, delta, missed):
    snap = dict(DFT, **{key: DFT[key] + delta})
    assert bool(snap_check.compare(snap, DFT, tuple(snap_check.TOLERANCE))[1]) == missed


def test_only_the_gated_figures_can_miss():
    snap = dict(DFT, gain_db=3.0)
    assert snap_check.compare(snap, DFT, ("quadrature_deg",))[1] == []


# ---- Run outputs ------------------------------------------------------------
def test_missing_record_fails(tmp_path, capsys):
    assert snap_check.main(["snap_check.py", str(tmp_path)]) == 1
    assert "missing raw" in capsys.readouterr().err
