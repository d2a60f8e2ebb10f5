# ----------------------------------------------------------------------------
# test_cap_ratio_bench.py  cap_ratio bench figures on ideal capacitors
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cap_ratio.sp"
DECK_16 = ROOT / "benches" / "cap_ratio_16.sp"
STANDIN = ROOT / "tests" / "cases" / "cap_ideal.spice"

# ---- Bench point ------------------------------------------------------------
RATIO    = 8
RATIO_16 = 6
CA       = 600e-15    # F, A to BOT


def standin(tmp_path, cell):
    """The ideal stand-in under the cell name that the deck instantiates."""
    text = STANDIN.read_text()
    renamed = text.replace(".subckt caparray ", f".subckt {cell} ")
    assert f".subckt {cell} " in renamed
    path = tmp_path / f"{cell}_ideal.spice"
    path.write_text(renamed)
    return path


def run_bench(tmp_path, ca=CA, cb=RATIO * CA, cab=33e-15, cav=29e-15, cbv=60e-15, cbot=100e-15,
              subckt=True, bench=DECK, cell="caparray"):
    """Runs the committed deck on the stand-in; returns the exit code and the printed figures."""
    head = [".param vdd=1.2", f".param ca={ca} cb={cb} cab={cab} cav={cav} cbv={cbv} cbot={cbot}"]
    if subckt:
        head.append(f".include {standin(tmp_path, cell)}")
    return deck.run(bench, tmp_path, head)


def run_bench_16(tmp_path, cb=RATIO_16 * CA, **kwargs):
    return run_bench(tmp_path, cb=cb, bench=DECK_16, cell="caparray_16", **kwargs)


# ---- Plate-to-plate capacitances --------------------------------------------
@pytest.mark.parametrize("scale", [
    1.0,        # the drawn ratio
    1.005,      # B 0.5 % large
    0.995,      # B 0.5 % small
    1.00505,    # just past the 0.5 % limit
    0.99495,    # just past it, other sign
    1.00495,    # just inside it
])
def test_ratio_follows_the_plate_capacitances(tmp_path, scale):
    rc, fig = run_bench(tmp_path, cb=RATIO * CA * scale)
    assert rc == 0
    want = (scale - 1) * 100
    assert fig["ratio_dev_pct"] == pytest.approx(want, rel=1e-4, abs=1e-7)
    assert fig["ratio_err_pct"] == pytest.approx(abs(want), rel=1e-4, abs=1e-7)
    assert fig["c_a_ff"] == pytest.approx(CA * 1e15, rel=1e-6)
    assert fig["c_b_ff"] == pytest.approx(RATIO * CA * scale * 1e15, rel=1e-6)


def test_just_past_the_limit_reads_past_it(tmp_path):
    _, fig = run_bench(tmp_path, cb=RATIO * CA * 1.00505)
    assert fig["ratio_err_pct"] > 0.5
    _, fig = run_bench(tmp_path, cb=RATIO * CA * 0.99495)
    assert fig["ratio_dev_pct"] < -0.5
    assert fig["ratio_err_pct"] > 0.5
    _, fig = run_bench(tmp_path, cb=RATIO * CA * 1.00495)
    assert fig["ratio_err_pct"] < 0.5


@pytest.mark.parametrize("ca, cb", [(600e-15, 4800e-15), (4800e-15, 600e-15)])
def test_the_plates_are_not_swapped(tmp_path, ca, cb):
    # B of one eighth of A reads -98.4375 %, so a swap of the drives cannot pass.
    rc, fig = run_bench(tmp_path, ca=ca, cb=cb)
    assert rc == 0
    assert fig["c_a_ff"] == pytest.approx(ca * 1e15, rel=1e-6)
    assert fig["c_b_ff"] == pytest.approx(cb * 1e15, rel=1e-6)
    assert fig["ratio_dev_pct"] == pytest.approx((cb / (RATIO * ca) - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("cab, cav, cbv, cbot", [
    (0.0, 0.0, 0.0, 0.0),
    (200e-15, 50e-15, 10e-15, 1e-12),
    (1e-15, 300e-15, 500e-15, 0.0),
])
def test_coupling_and_plate_loads_stay_out_of_the_ratio(tmp_path, cab, cav, cbv, cbot):
    rc, fig = run_bench(tmp_path, cab=cab, cav=cav, cbv=cbv, cbot=cbot)
    assert rc == 0
    assert fig["ratio_err_pct"] < 1e-6
    assert fig["c_ab_ff"] == pytest.approx(cab * 1e15, abs=1e-6)
    assert fig["ca_node_ff"] == pytest.approx((CA + cab + cav) * 1e15, rel=1e-6)
    assert fig["cb_node_ff"] == pytest.approx((RATIO * CA + cab + cbv) * 1e15, rel=1e-6)


# ---- Plate loads with BOT on VSS --------------------------------------------
def vss_ratio(ca=CA, cb=RATIO * CA, cav=29e-15, cbv=60e-15):
    return ((cb + cbv) / (RATIO * (ca + cav)) - 1) * 100


@pytest.mark.parametrize("cav, cbv", [
    (29e-15, 60e-15),       # near the extracted reference
    (60e-15, 29e-15),
    (100e-15, 0.0),         # -14.29 %
    (0.0, 100e-15),         # +2.08 %
    (10e-15, 80e-15),       # loads in the unit ratio, exactly 0
])
def test_vss_ratio_counts_each_plate_load(tmp_path, cav, cbv):
    rc, fig = run_bench(tmp_path, cav=cav, cbv=cbv)
    assert rc == 0
    assert fig["ratio_vss_pct"] == pytest.approx(vss_ratio(cav=cav, cbv=cbv), rel=1e-5, abs=1e-6)
    assert fig["ratio_err_pct"] < 1e-6


@pytest.mark.parametrize("ca, cb", [(600e-15, 4800e-15), (4800e-15, 600e-15)])
def test_vss_ratio_plates_are_not_swapped(tmp_path, ca, cb):
    rc, fig = run_bench(tmp_path, ca=ca, cb=cb, cav=50e-15, cbv=20e-15)
    assert rc == 0
    assert fig["ratio_vss_pct"] == pytest.approx(vss_ratio(ca, cb, 50e-15, 20e-15), rel=1e-5)


@pytest.mark.parametrize("cab", [0.0, 33e-15, 1e-12])
def test_coupling_stays_out_of_the_vss_ratio(tmp_path, cab):
    # Counted as a load to VSS, the coupling would read -7.61 % at 33 fF and -55.03 % at 1 pF,
    # against -3.42 %.
    rc, fig = run_bench(tmp_path, cab=cab, cav=29e-15, cbv=60e-15, cbot=1e-12)
    assert rc == 0
    assert fig["ratio_vss_pct"] == pytest.approx(vss_ratio(), rel=1e-5)
    assert fig["c_ab_ff"] == pytest.approx(cab * 1e15, abs=1e-6)


def test_vss_ratio_at_the_extracted_tt_point(tmp_path):
    # Plates and loads of the extracted caparray at tt, in fF; hand value from
    # the printed node figures (cb_node - c_ab) / (8 (ca_node - c_ab)) - 1.
    ca, cb, cab, cav, cbv = 605.45, 4838.37, 33.22, 29.13, 60.79
    rc, fig = run_bench(tmp_path, ca=ca * 1e-15, cb=cb * 1e-15, cab=cab * 1e-15, cav=cav * 1e-15,
                        cbv=cbv * 1e-15)
    assert rc == 0
    assert fig["ca_node_ff"] == pytest.approx(667.80, abs=1e-3)
    assert fig["cb_node_ff"] == pytest.approx(4932.38, abs=1e-3)
    assert fig["ratio_vss_pct"] == pytest.approx(-3.4960, abs=1e-3)


# ---- Missing input ----------------------------------------------------------
def test_missing_cell_prints_no_figures(tmp_path):
    _, fig = run_bench(tmp_path, subckt=False)
    assert "ratio_dev_pct" not in fig
    assert "ratio_err_pct" not in fig


def test_open_capacitor_prints_no_ratio(tmp_path):
    # A with no plate capacitance divides by zero; ngspice stops before the ratio.
    _, fig = run_bench(tmp_path, ca=0.0)
    assert "ratio_dev_pct" not in fig
    assert "ratio_err_pct" not in fig


def test_missing_cell_prints_no_vss_ratio(tmp_path):
    _, fig = run_bench(tmp_path, subckt=False)
    assert "ratio_vss_pct" not in fig


@pytest.mark.parametrize("cab, cav, cbv", [
    (33e-15, 29e-15, 60e-15),   # A's plate open, its tracks still loaded
    (0.0, 0.0, 0.0),            # A open altogether
])
def test_open_capacitor_prints_no_vss_ratio(tmp_path, cab, cav, cbv):
    # With A's tracks loaded the load ratio is computable, and it stays unprinted only because
    # it shares the print line of ratio_dev_pct.
    _, fig = run_bench(tmp_path, ca=0.0, cab=cab, cav=cav, cbv=cbv)
    assert "ratio_vss_pct" not in fig


def test_open_cell_prints_no_vss_ratio(tmp_path):
    _, fig = run_bench(tmp_path, ca=0.0, cb=0.0, cab=0.0, cav=0.0, cbv=0.0, cbot=0.0)
    assert "ratio_vss_pct" not in fig


# ---- The 1:6 deck -----------------------------------------------------------
def control(path):
    text = path.read_text()
    return text[text.index(".control"):text.index(".endc")]


def test_both_decks_share_one_control_block():
    assert control(DECK) == control(DECK_16)
    assert ".csparam drawn_ratio = 8" in DECK.read_text().splitlines()
    assert ".csparam drawn_ratio = 6" in DECK_16.read_text().splitlines()
    assert "xdut a b bot 0 caparray_16" in DECK_16.read_text().splitlines()


@pytest.mark.parametrize("scale", [1.0, 1.00505, 0.99495, 1.00495, 0.99505])
def test_ratio_16_follows_the_plate_capacitances(tmp_path, scale):
    rc, fig = run_bench_16(tmp_path, cb=RATIO_16 * CA * scale)
    assert rc == 0
    want = (scale - 1) * 100
    assert fig["ratio_dev_pct"] == pytest.approx(want, rel=1e-4, abs=1e-7)
    assert fig["ratio_err_pct"] == pytest.approx(abs(want), rel=1e-4, abs=1e-7)
    assert (fig["ratio_err_pct"] > 0.5) == (abs(scale - 1) > 0.005)


@pytest.mark.parametrize("bench, cell, units, want", [
    (DECK_16, "caparray_16", 8, 100 / 3),     # eight units read against six
    (DECK, "caparray", 6, -25.0),             # six units read against eight
])
def test_each_deck_holds_its_own_drawn_ratio(tmp_path, bench, cell, units, want):
    rc, fig = run_bench(tmp_path, cb=units * CA, bench=bench, cell=cell)
    assert rc == 0
    assert fig["ratio_dev_pct"] == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("ca, cb", [(600e-15, 3600e-15), (3600e-15, 600e-15)])
def test_ratio_16_plates_are_not_swapped(tmp_path, ca, cb):
    rc, fig = run_bench_16(tmp_path, ca=ca, cb=cb, cav=50e-15, cbv=20e-15)
    assert rc == 0
    assert fig["ratio_dev_pct"] == pytest.approx((cb / (RATIO_16 * ca) - 1) * 100, rel=1e-6)
    want = ((cb + 20e-15) / (RATIO_16 * (ca + 50e-15)) - 1) * 100
    assert fig["ratio_vss_pct"] == pytest.approx(want, rel=1e-5)


def test_ratio_16_missing_cell_or_open_capacitor_prints_no_ratio(tmp_path):
    _, fig = run_bench_16(tmp_path, subckt=False)
    assert not {"ratio_dev_pct", "ratio_err_pct", "ratio_vss_pct"} & fig.keys()
    _, fig = run_bench_16(tmp_path, ca=0.0)
    assert not {"ratio_dev_pct", "ratio_err_pct", "ratio_vss_pct"} & fig.keys()


@pytest.mark.parametrize("line", [
    None,                           # no drawn ratio
    ".csparam drawn_ratio = 0",
    ".csparam drawn_ratio = six",
])
def test_ratio_16_without_a_drawn_ratio_prints_no_ratio(tmp_path, line):
    lines = [text if not text.startswith(".csparam") else line for text in DECK_16.read_text().splitlines()]
    garbled = tmp_path / "garbled" / DECK_16.name
    garbled.parent.mkdir()
    garbled.write_text("\n".join(text for text in lines if text is not None) + "\n")
    _, fig = run_bench(tmp_path, cb=RATIO_16 * CA, bench=garbled, cell="caparray_16")
    assert not {"ratio_dev_pct", "ratio_err_pct", "ratio_vss_pct"} & fig.keys()
