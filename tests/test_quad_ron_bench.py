# ----------------------------------------------------------------------------
# test_quad_ron_bench.py  quad_ron bench arithmetic on resistor stand-ins
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "quad_ron.sp"
STANDIN = ROOT / "tests" / "cases" / "quad_r.spice"


def run_bench(tmp_path, r, subckt=True):
    """Runs the committed deck with path resistances r; returns the printed figures."""
    head = [".param vdd=1.2", ".param " + " ".join(f"r{k}={v}" for k, v in enumerate(r))]
    if subckt:
        head.append(f".include {STANDIN}")
    return deck.run(DECK, tmp_path, head)


def spread(r):
    mean = sum(r) / 4
    return mean, (max(r) - min(r)) / mean * 100


@pytest.mark.parametrize("r", [
    (20.0, 20.0, 20.0, 20.0),
    (20.1, 20.0, 20.0, 20.0),      # largest first
    (20.0, 20.0, 20.0, 20.1),      # largest last
    (19.9, 20.0, 20.0, 20.0),      # smallest first
    (20.0, 20.0, 20.0, 19.9),      # smallest last
    (20.0, 21.0, 19.0, 20.0),      # both inside
    (19.0, 20.0, 20.0, 21.0),      # smallest first, largest last
    (21.0, 20.0, 20.0, 19.0),      # largest first, smallest last
    (20.101, 19.9, 20.0, 20.0),    # 1.005 %, just past the 1 % limit
    (20.099, 19.9, 20.0, 20.0),    # 0.995 %, just inside it
])
def test_bench_figures_match_the_arithmetic(tmp_path, r):
    rc, fig = run_bench(tmp_path, r)
    assert rc == 0
    mean, pct = spread(r)
    for k in range(4):
        assert fig[f"ron{k}_ohm"] == pytest.approx(r[k], rel=1e-6)
    assert fig["ron_ohm"] == pytest.approx(mean, rel=1e-6)
    assert fig["ron_spread_pct"] == pytest.approx(pct, rel=1e-5, abs=1e-9)


def test_just_past_the_limit_reads_past_it(tmp_path):
    _, fig = run_bench(tmp_path, (20.101, 19.9, 20.0, 20.0))
    assert fig["ron_spread_pct"] > 1.0
    _, fig = run_bench(tmp_path, (20.099, 19.9, 20.0, 20.0))
    assert fig["ron_spread_pct"] < 1.0


def test_missing_cell_prints_no_figures(tmp_path):
    _, fig = run_bench(tmp_path, (20.0, 20.0, 20.0, 20.0), subckt=False)
    assert "ron_spread_pct" not in fig
    assert "ron_ohm" not in fig
