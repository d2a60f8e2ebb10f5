# ----------------------------------------------------------------------------
# test_res_ratio_bench.py  res_ratio bench figures and one kit segment
# ----------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import pytest

import deck
from suiro.primitives import resarray

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "res_ratio.sp"
STANDIN = ROOT / "tests" / "cases" / "res_ideal.spice"
SEGMENT = ROOT / "tests" / "cases" / "res_segment.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# ---- Bench point ------------------------------------------------------------
RATIO = 4
RA    = 600.0    # Ohm, A to C
LEAK  = 1e12     # Ohm, each head and C to VSS


def run_bench(tmp_path, ra=RA, rb=RA / RATIO, rav=LEAK, rbv=LEAK, rcv=LEAK, subckt=True):
    """Runs the committed deck on the stand-in; returns the exit code and the printed figures."""
    head = [".param vdd=1.2", f".param ra={ra} rb={rb} rav={rav} rbv={rbv} rcv={rcv}"]
    if subckt:
        head.append(f".include {STANDIN}")
    return deck.run(DECK, tmp_path, head)


# ---- Head-to-tail resistances -----------------------------------------------
@pytest.mark.parametrize("scale", [
    1.0,        # the drawn ratio
    1.005,      # A 0.5 % high
    0.995,      # A 0.5 % low
    1.00505,    # just past the 0.5 % limit
    0.99495,    # just past it, other sign
    1.00495,    # just inside it
])
def test_ratio_follows_the_resistances(tmp_path, scale):
    rc, fig = run_bench(tmp_path, ra=RA * scale)
    assert rc == 0
    want = (scale - 1) * 100
    assert fig["ratio_dev_pct"] == pytest.approx(want, rel=1e-4, abs=1e-5)
    assert fig["ratio_err_pct"] == pytest.approx(abs(want), rel=1e-4, abs=1e-5)
    assert fig["r_a_ohm"] == pytest.approx(RA * scale, rel=1e-6)
    assert fig["r_b_ohm"] == pytest.approx(RA / RATIO, rel=1e-6)


def test_just_past_the_limit_reads_past_it(tmp_path):
    _, fig = run_bench(tmp_path, ra=RA * 1.00505)
    assert fig["ratio_err_pct"] > 0.5
    _, fig = run_bench(tmp_path, ra=RA * 0.99495)
    assert fig["ratio_dev_pct"] < -0.5
    assert fig["ratio_err_pct"] > 0.5
    _, fig = run_bench(tmp_path, ra=RA * 1.00495)
    assert fig["ratio_err_pct"] < 0.5


@pytest.mark.parametrize("ra, rb", [(600.0, 150.0), (150.0, 600.0)])
def test_the_heads_are_not_swapped(tmp_path, ra, rb):
    # B four times A reads -93.75 %, so a swap of the drives cannot pass.
    rc, fig = run_bench(tmp_path, ra=ra, rb=rb)
    assert rc == 0
    assert fig["r_a_ohm"] == pytest.approx(ra, rel=1e-6)
    assert fig["r_b_ohm"] == pytest.approx(rb, rel=1e-6)
    assert fig["ratio_dev_pct"] == pytest.approx((ra / (RATIO * rb) - 1) * 100, rel=1e-6, abs=1e-5)


def test_leaks_to_vss_of_a_gigaohm_stay_out_of_the_ratio(tmp_path):
    # 0.66 V on A over 1 GOhm is 6.6e-6 of its 100 uA
    rc, fig = run_bench(tmp_path, rav=1e9, rbv=1e9, rcv=1e9)
    assert rc == 0
    assert fig["ratio_err_pct"] < 1e-3


def test_a_leak_from_a_head_moves_the_ratio(tmp_path):
    # 60 kOhm from A to VSS at 0 V, with C at 0.6 V, takes about 1 % of A's current.
    _, fig = run_bench(tmp_path, rav=60e3)
    assert fig["ratio_err_pct"] > 0.5


# ---- Missing input ----------------------------------------------------------
def test_missing_cell_prints_no_figures(tmp_path):
    _, fig = run_bench(tmp_path, subckt=False)
    assert "ratio_dev_pct" not in fig
    assert "ratio_err_pct" not in fig


# ---- One kit segment against the model's terms ------------------------------
def run_segment(tmp_path, monkeypatch, lib, temp, postsim=False):
    """Runs one kit segment at a corner; returns the exit code and the printed figures."""
    if not (MODELS / "cornerRES.lib").is_file():
        pytest.fail(f"no kit models at {MODELS}")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    shutil.copy(MODELS.parent / ".spiceinit", tmp_path / ".spiceinit")
    head = [f".lib {MODELS / 'cornerRES.lib'} {lib}", f".temp {temp}"]
    if postsim:
        head += [".control", "alterparam postsim=1", "reset", ".endc"]
    return deck.run(SEGMENT, tmp_path, head)


@pytest.mark.parametrize("lib, temp, rsh", [
    ("res_typ", 27, 260.0),
    ("res_wcs", 85, 286.0),
    ("res_bcs", -40, 234.0),
])
def test_one_kit_segment_equals_the_hand_value(tmp_path, monkeypatch, lib, temp, rsh):
    rc, fig = run_segment(tmp_path, monkeypatch, lib, temp)
    assert rc == 0
    want = resarray.segment_ohm(2.0, 4.3, rsh=rsh, temp=temp)
    assert fig["r_seg_ohm"] == pytest.approx(want, abs=0.01)


def test_one_extracted_kit_segment_equals_the_hand_value(tmp_path, monkeypatch):
    # postsim = 1 takes 4.5 Ohm off the segment at 27 C, so a deck or a hand
    # value that ignores it misses by 450 times the tolerance.
    rc, fig = run_segment(tmp_path, monkeypatch, "res_typ", 27, postsim=True)
    assert rc == 0
    want = resarray.segment_ohm(2.0, 4.3, rsh=260.0, temp=27, postsim=True)
    assert resarray.segment_ohm(2.0, 4.3, rsh=260.0, temp=27) - want == pytest.approx(4.5, abs=1e-9)
    assert fig["r_seg_ohm"] == pytest.approx(want, abs=0.01)
