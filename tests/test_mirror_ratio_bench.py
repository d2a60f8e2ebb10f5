# ----------------------------------------------------------------------------
# test_mirror_ratio_bench.py  mirror_ratio bench figures on a square-law stand-in
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror_ratio.sp"
STANDIN = ROOT / "tests" / "cases" / "mirror_square.spice"

# ---- Bench point ------------------------------------------------------------
IIN   = 25e-6     # A, Iin
RATIO = 4
K     = 1e-3      # A/V^2, input device
VT    = 0.3       # V


def run_bench(tmp_path, kout=RATIO * K, lam=0.0, subckt=True):
    """Runs the committed deck on the stand-in; returns the exit code and the printed figures."""
    head = [".param vdd=1.2", f".param kin={K} kout={kout} vt={VT} lam={lam}"]
    if subckt:
        head.append(f".include {STANDIN}")
    return deck.run(DECK, tmp_path, head)


def vin(lam):
    """Input voltage where K (v - VT)^2 (1 + lam v) = IIN, by bisection."""
    lo, hi = VT, VT + 1.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if K * (mid - VT) ** 2 * (1 + lam * mid) < IIN:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# ---- Ratio at equal drain voltages --------------------------------------------
@pytest.mark.parametrize("scale", [
    1.0,        # the drawn ratio
    1.01,       # output 1 % strong
    0.99,       # output 1 % weak
    1.0105,     # just past the 1 % limit
    0.9895,     # just past it, other sign
    1.0095,     # just inside it
])
def test_ratio_matches_the_current_factors(tmp_path, scale):
    rc, fig = run_bench(tmp_path, kout=RATIO * K * scale)
    assert rc == 0
    want = (scale - 1) * 100
    assert fig["ratio_dev_pct"] == pytest.approx(want, rel=1e-4, abs=1e-7)
    assert fig["ratio_err_pct"] == pytest.approx(abs(want), rel=1e-4, abs=1e-7)
    assert fig["iout_ua"] == pytest.approx(RATIO * IIN * 1e6 * scale, rel=1e-6)


def test_just_past_the_limit_reads_past_it(tmp_path):
    _, fig = run_bench(tmp_path, kout=RATIO * K * 1.0105)
    assert fig["ratio_err_pct"] > 1.0
    _, fig = run_bench(tmp_path, kout=RATIO * K * 0.9895)
    assert fig["ratio_dev_pct"] < -1.0
    assert fig["ratio_err_pct"] > 1.0
    _, fig = run_bench(tmp_path, kout=RATIO * K * 1.0095)
    assert fig["ratio_err_pct"] < 1.0


def test_output_drain_is_held_at_the_input_voltage(tmp_path):
    # With channel-length modulation the ratio is the drawn one only where v(OUT) = v(IN).
    rc, fig = run_bench(tmp_path, lam=0.5)
    assert rc == 0
    assert fig["ratio_err_pct"] < 1e-4
    assert fig["vin_mv"] == pytest.approx(vin(0.5) * 1000, rel=1e-5)


# ---- Output window ----------------------------------------------------------
@pytest.mark.parametrize("lam", [0.0, 0.5])
def test_window_ends_follow_the_output_conductance(tmp_path, lam):
    rc, fig = run_bench(tmp_path, lam=lam)
    assert rc == 0
    v = vin(lam)
    assert fig["ratio_lo_pct"] == pytest.approx(((1 + lam * 0.3) / (1 + lam * v) - 1) * 100, abs=1e-4)
    assert fig["ratio_hi_pct"] == pytest.approx(((1 + lam * 0.9) / (1 + lam * v) - 1) * 100, abs=1e-4)
    if lam:
        assert fig["ratio_lo_pct"] < 0 < fig["ratio_hi_pct"]


def test_square_law_input_voltage():
    assert vin(0.0) == pytest.approx(VT + math.sqrt(IIN / K))


# ---- Missing input ----------------------------------------------------------
def test_missing_cell_prints_no_figures(tmp_path):
    _, fig = run_bench(tmp_path, subckt=False)
    assert "ratio_dev_pct" not in fig
    assert "ratio_err_pct" not in fig
    assert "ratio_lo_pct" not in fig
