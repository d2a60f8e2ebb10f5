# ----------------------------------------------------------------------------
# test_dp_offset_bench.py  dp_offset bench figures on a square-law stand-in
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dp_offset.sp"
STANDIN = ROOT / "tests" / "cases" / "dp_square.spice"

# ---- Bench point ------------------------------------------------------------
TAIL = 200e-6     # A, Itail
K    = 1e-3       # A/V^2
VT   = 0.3        # V


def run_bench(tmp_path, ka=K, kb=K, vta=VT, vtb=VT, subckt=True):
    """Runs the committed deck on the stand-in; returns the exit code and the printed figures."""
    head = [".param vdd=1.2", f".param ka={ka} kb={kb} vta={vta} vtb={vtb}"]
    if subckt:
        head.append(f".include {STANDIN}")
    return deck.run(DECK, tmp_path, head)


def offset_mv(ka, kb, vta, vtb):
    """GA - GB at equal currents, each half the tail."""
    i = TAIL / 2
    return ((vta + math.sqrt(i / ka)) - (vtb + math.sqrt(i / kb))) * 1000


# ---- Offset -----------------------------------------------------------------
@pytest.mark.parametrize("ka, kb, vta, vtb", [
    (K, K, VT, VT),                  # equal sides
    (K, K, VT + 1e-3, VT),           # A's threshold higher: GA must sit above GB
    (K, K, VT, VT + 1e-3),           # B's threshold higher
    (1.1 * K, K, VT, VT),            # A stronger
    (K, 1.1 * K, VT, VT),            # B stronger
    (K, K, VT + 0.1005e-3, VT),      # just past the 0.1 mV limit
    (K, K, VT, VT + 0.0995e-3),      # just inside it, other sign
])
def test_offset_matches_the_square_law(tmp_path, ka, kb, vta, vtb):
    rc, fig = run_bench(tmp_path, ka, kb, vta, vtb)
    assert rc == 0
    want = offset_mv(ka, kb, vta, vtb)
    assert fig["vos_mv"] == pytest.approx(want, rel=1e-3, abs=1e-6)
    assert fig["vos_sys_mv"] == pytest.approx(abs(want), rel=1e-3, abs=1e-6)
    assert fig["ida_ua"] == pytest.approx(100, rel=1e-4)
    assert fig["idb_ua"] == pytest.approx(100, rel=1e-4)


def test_sign_follows_the_side():
    assert offset_mv(K, K, VT + 1e-3, VT) == pytest.approx(1.0)
    assert offset_mv(1.1 * K, K, VT, VT) < 0


def test_just_past_the_limit_reads_past_it(tmp_path):
    _, fig = run_bench(tmp_path, vta=VT + 0.1005e-3)
    assert fig["vos_sys_mv"] > 0.1
    _, fig = run_bench(tmp_path, vtb=VT + 0.1005e-3)
    assert fig["vos_mv"] < -0.1
    assert fig["vos_sys_mv"] > 0.1
    _, fig = run_bench(tmp_path, vtb=VT + 0.0995e-3)
    assert fig["vos_sys_mv"] < 0.1


# ---- Transconductance -------------------------------------------------------
@pytest.mark.parametrize("k", [K, 2 * K])
def test_gm_matches_the_square_law(tmp_path, k):
    rc, fig = run_bench(tmp_path, ka=k, kb=k)
    assert rc == 0
    gm = 2 * math.sqrt(k * TAIL / 2)
    assert fig["gm_ms"] == pytest.approx(gm * 1000, rel=1e-4)
    assert fig["id_gm_mv"] == pytest.approx(TAIL / 2 / gm * 1000, rel=1e-4)


def test_gm_is_measured_about_the_offset(tmp_path):
    # A 20 mV offset moves the balance point; gm must still be the slope there.
    rc, fig = run_bench(tmp_path, vta=VT + 20e-3)
    assert rc == 0
    assert fig["gm_ms"] == pytest.approx(2 * math.sqrt(K * TAIL / 2) * 1000, rel=1e-4)


# ---- Missing input ----------------------------------------------------------
def test_missing_cell_prints_no_figures(tmp_path):
    _, fig = run_bench(tmp_path, subckt=False)
    assert "vos_mv" not in fig
    assert "vos_sys_mv" not in fig
    assert "gm_ms" not in fig
