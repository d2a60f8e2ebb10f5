# ----------------------------------------------------------------------------
# test_logic_char_bench.py  logic_char bench figures on a switch stand-in
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "logic_char.sp"
STANDIN = ROOT / "tests" / "cases" / "inv_switch.spice"

# ---- Bench point ------------------------------------------------------------
RN        = 5e3        # ohm, pull-down switch
RP        = 10e3       # ohm, pull-up switch
CIN       = 1e-15      # F, A to VSS
COUT      = 1e-15      # F, Y to VSS
FANOUT    = 4
HALF      = 1e-9       # s, half the period of Vin

# ---- Tolerances -------------------------------------------------------------
# The deck steps at 0.5 ps at most and a switch flips at a time point, not at the
# crossing itself, so a delay can be off by up to about 0.5 ps (3 % of the 17 ps
# one). The shaping edge does not enter, because the switch reacts to the crossing
# alone. Swapped edges or a factor of 2 move a delay by 50 % or more.
DELAY_REL = 0.03
DELAY_ABS = 0.5        # ps
# The output settles for more than 15 time constants in each 1 ns window, and the
# off switches (1e12 ohm) pass under 1 aJ, so 1 % holds the energies.
ENERGY_REL = 0.01


def run_bench(tmp_path, vdd=1.2, rn=RN, rp=RP, cin=CIN, cout=COUT, subckt=True):
    """Runs the committed deck on the stand-in; returns the exit code and the printed figures."""
    head = [f".param vdd={vdd}", f".param rn={rn} rp={rp} cin={cin} cout={cout}"]
    if subckt:
        head.append(f".include {STANDIN}")
    return deck.run(DECK, tmp_path, head)


def load(cin=CIN, cout=COUT):
    """Capacitance on the DUT output: its own output and the four inputs it drives."""
    return FANOUT * cin + cout


def delay_ps(r, cin=CIN, cout=COUT):
    """50 % point of an RC step that starts when the input crosses vdd/2."""
    return math.log(2) * r * load(cin, cout) * 1e12


# ---- Hand values ------------------------------------------------------------
def test_hand_values():
    assert load() == pytest.approx(5e-15)
    assert delay_ps(RN) == pytest.approx(17.33, abs=0.01)
    assert delay_ps(RP) == pytest.approx(34.66, abs=0.01)


# ---- Delays and energies ----------------------------------------------------
@pytest.mark.parametrize("vdd", [1.08, 1.32])
@pytest.mark.parametrize("rn, rp", [
    (RN, RP),    # pull-up slower: tplh > tphl
    (RP, RN),    # pull-down slower: tphl > tplh
])
def test_figures_match_the_rc_load(tmp_path, vdd, rn, rp):
    rc, fig = run_bench(tmp_path, vdd=vdd, rn=rn, rp=rp)
    assert rc == 0
    tphl, tplh = delay_ps(rn), delay_ps(rp)
    assert fig["tphl_ps"] == pytest.approx(tphl, rel=DELAY_REL, abs=DELAY_ABS)
    assert fig["tplh_ps"] == pytest.approx(tplh, rel=DELAY_REL, abs=DELAY_ABS)
    assert fig["fo4_ps"] == pytest.approx((fig["tphl_ps"] + fig["tplh_ps"]) / 2, rel=1e-6)
    assert fig["fo4_ps"] == pytest.approx((tphl + tplh) / 2, rel=DELAY_REL, abs=DELAY_ABS)

    energy = load() * vdd ** 2 * 1e15
    assert fig["e_rise_fj"] == pytest.approx(energy, rel=ENERGY_REL)
    assert abs(fig["e_fall_fj"]) < ENERGY_REL * energy
    assert fig["e_tr_fj"] == pytest.approx((fig["e_rise_fj"] + fig["e_fall_fj"]) / 2, rel=1e-6)
    assert fig["e_tr_fj"] == pytest.approx(energy / 2, rel=ENERGY_REL)


def test_slower_edge_follows_its_switch(tmp_path):
    rc, fig = run_bench(tmp_path, rn=RP, rp=RN)
    assert rc == 0
    assert fig["tphl_ps"] > 1.5 * fig["tplh_ps"]
    rc, fig = run_bench(tmp_path, rn=RN, rp=RP)
    assert rc == 0
    assert fig["tplh_ps"] > 1.5 * fig["tphl_ps"]


def test_load_counts_four_inputs(tmp_path):
    # Inputs and output weighted apart, so three loads or a missing output capacitance
    # would read 20 % or more low.
    cin, cout = 1.5e-15, 0.5e-15
    rc, fig = run_bench(tmp_path, cin=cin, cout=cout)
    assert rc == 0
    assert fig["tphl_ps"] == pytest.approx(delay_ps(RN, cin, cout), rel=DELAY_REL, abs=DELAY_ABS)
    assert fig["tplh_ps"] == pytest.approx(delay_ps(RP, cin, cout), rel=DELAY_REL, abs=DELAY_ABS)
    assert fig["e_rise_fj"] == pytest.approx(load(cin, cout) * 1.2 ** 2 * 1e15, rel=ENERGY_REL)


def test_delay_past_the_slow_corner_is_still_measured(tmp_path):
    # tplh of 120 ps, past the 90 ps FO4 delay expected at ss_hot. Every stage has the
    # same two switches, so n1 falls and rises again exactly HALF apart, and n2 has
    # risen for that long (5.8 pull-up time constants) when tphl starts.
    rp = 120e-12 / (math.log(2) * load())
    top = 1 - math.exp(-HALF / (rp * load()))
    tphl = RN * load() * math.log(2 * top) * 1e12
    assert tphl == pytest.approx(17.25, abs=0.01)

    rc, fig = run_bench(tmp_path, rp=rp)
    assert rc == 0
    assert fig["tplh_ps"] == pytest.approx(120, rel=DELAY_REL, abs=DELAY_ABS)
    assert fig["tphl_ps"] == pytest.approx(tphl, rel=DELAY_REL, abs=DELAY_ABS)
    assert fig["e_rise_fj"] == pytest.approx(load() * 1.2 ** 2 * 1e15, rel=ENERGY_REL)


# ---- Missing input and dead output ------------------------------------------
FIGURES = ["tphl_ps", "tplh_ps", "fo4_ps", "e_rise_fj", "e_fall_fj", "e_tr_fj"]


def test_missing_cell_prints_no_figures(tmp_path):
    _, fig = run_bench(tmp_path, subckt=False)
    assert not set(FIGURES) & set(fig)


@pytest.mark.parametrize("rn, rp, missing", [
    (RN, 1e12, "tplh_ps"),    # output never rises
    (1e12, RP, "tphl_ps"),    # output never falls
])
def test_output_that_never_switches_prints_no_delay(tmp_path, rn, rp, missing):
    _, fig = run_bench(tmp_path, rn=rn, rp=rp)
    assert missing not in fig
    assert "fo4_ps" not in fig
