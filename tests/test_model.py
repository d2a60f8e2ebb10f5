# ----------------------------------------------------------------------------
# test_model.py  LTI model of the four-phase mixer
# ----------------------------------------------------------------------------
import cmath
import math

import numpy as np
import pytest

from suiro import model
from suiro.model import ModelError

R_A, R_SW, R_B, C_B, F_IF = 50.0, 20.0, 150.0, 30e-12, 1e6


# ---- The thesis's numbers ---------------------------------------------------
def test_gamma_fundamental_and_third():
    # Appendix B: hp_gamma = 2/(pi^2), lp_gamma = 2/((3*pi)^2)
    assert model.gamma(1) == pytest.approx(0.2026424, rel=1e-6)
    assert model.gamma(3) == pytest.approx(0.0225158, rel=1e-5)


def test_shunt_ratio_fundamental_to_third():
    ratio = model.r_shunt(1, R_A, R_SW) / model.r_shunt(3, R_A, R_SW)
    assert ratio == pytest.approx(43.2318, rel=1e-5)


def appendix_b(n, r_b):
    """The thesis's Appendix B script for its analytical noise figure, line for line."""
    rsw, ra = 13, 50
    raa = ra + rsw
    g = 2 / ((n * math.pi) ** 2)
    rsh = (4 * g / (1 - 4 * g)) * raa
    noisefloor = 4 * (1.38e-23) * 300
    vn_ra = noisefloor * ra
    vn_rsw = noisefloor * rsw
    vn_rsh = noisefloor * rsh
    vn_grb = noisefloor * g * r_b
    term2 = (raa / (g * r_b)) ** 2
    return 1 + (1 / vn_ra) * (vn_rsw + ((raa / rsh) ** 2) * vn_rsh + term2 * vn_grb)


@pytest.mark.parametrize("n", [1, 3])
@pytest.mark.parametrize("r_b", [100.0, 1e3, 1e4])
def test_noise_factor_against_appendix_b(n, r_b):
    assert model.noise_factor(n, 50, 13, r_b) == pytest.approx(appendix_b(n, r_b), rel=1e-12)


def test_noise_factor_by_hand():
    # n = 1, R_sw 13, R_B 10 k: 1 + (13 + 63^2/269.63 + 63^2/2026.42) / 50
    assert model.noise_factor(1, 50, 13, 1e4) == pytest.approx(1.59364, rel=1e-5)


def test_figure_45_point():
    # Section 4.3.2: R_sw about 15 Ohm, R_B 10 k; R_in = 15 + 2026.4 || 278.1
    assert model.z_in(1, 50, 15, 1e4, 0, 0) == pytest.approx(259.566, rel=1e-5)


# ---- Limiting cases ---------------------------------------------------------
def test_no_baseband_capacitor_is_equation_411():
    # gamma R_B = 30.396, R_sh = 4.27898 x 70 = 299.529, parallel 27.596
    z = model.z_in(1, R_A, R_SW, R_B, 0, F_IF)
    assert z.imag == 0
    assert z.real == pytest.approx(47.5959, rel=1e-5)


def test_zero_if_equals_no_capacitor():
    assert model.z_in(1, R_A, R_SW, R_B, C_B, 0) == pytest.approx(model.z_in(1, R_A, R_SW, R_B, 0, F_IF))


def test_ideal_switch_gain_is_pi_over_root_two():
    # With R_sw = 0 the pin is the held output voltage in turn, a staircase whose
    # fundamental is 2 sqrt 2 / pi of each step, so I / V_pin = 2 / (2 sqrt 2 / pi).
    r = model.response(1, R_A, 0, R_B, C_B, F_IF)
    assert r.gain == pytest.approx(math.pi / math.sqrt(2), rel=1e-12)
    assert r.gain_db == pytest.approx(6.9327, abs=1e-4)


def test_shorted_baseband_leaves_the_switch():
    z = model.z_in(1, R_A, R_SW, R_B, C_B, 1e13)
    assert z == pytest.approx(R_SW, abs=1e-3)


# ---- Charge balance against the closed forms --------------------------------
@pytest.mark.parametrize("n", [1, 3, 5, 7])
@pytest.mark.parametrize("f_if", [0.0, 1e6, 50e6, -1e6])
def test_response_matches_equation_412(n, f_if):
    r = model.response(n, R_A, R_SW, R_B, C_B, f_if)
    assert r.z_in == pytest.approx(model.z_in(n, R_A, R_SW, R_B, C_B, f_if), rel=1e-12)


@pytest.mark.parametrize("n", [1, 3, 5])
def test_virtual_voltage_is_equation_45(n):
    r = model.response(n, R_A, R_SW, R_B, 0, 0)
    r_aa = R_A + R_SW
    v_x = 1 - r_aa * r.i_pin
    assert v_x == pytest.approx(8 / (n * math.pi) ** 2 * R_B / (R_B + 4 * r_aa), rel=1e-12)


@pytest.mark.parametrize("n, sign", [(1, 1), (3, 1), (5, -1), (7, -1), (9, 1)])
def test_held_output_is_equation_43(n, sign):
    r = model.response(n, R_A, R_SW, R_B, 0, 0)
    expect = sign * 2 * math.sqrt(2) / math.pi * R_B / (R_B + 4 * (R_A + R_SW)) / n
    assert r.outputs[0] == pytest.approx(expect, rel=1e-12)


# ---- I/Q sense --------------------------------------------------------------
def test_q_leads_i_for_the_upper_sideband():
    assert model.response(1, R_A, R_SW, R_B, C_B, F_IF).quadrature_deg == pytest.approx(90)


def test_q_lags_i_for_the_image():
    assert model.response(1, R_A, R_SW, R_B, C_B, -F_IF).quadrature_deg == pytest.approx(-90)


def test_third_harmonic_turns_the_other_way():
    assert model.response(3, R_A, R_SW, R_B, C_B, F_IF).quadrature_deg == pytest.approx(-90)


# ---- A switch that never turns on -------------------------------------------
def test_dead_switch_halves_its_channel():
    r = model.response(1, R_A, R_SW, R_B, C_B, F_IF, on=(True, False, True, True))
    assert r.outputs[1] == 0
    assert abs(r.q) == pytest.approx(abs(r.i) / 2, rel=1e-12)


def test_dead_switch_draws_three_quarters_of_the_current():
    # Each window draws (1/4 - its share of V_x) / R'_a, and the shares are equal.
    clean = model.response(1, R_A, R_SW, R_B, C_B, F_IF)
    dead = model.response(1, R_A, R_SW, R_B, C_B, F_IF, on=(True, True, False, True))
    assert dead.i_pin == pytest.approx(0.75 * clean.i_pin, rel=1e-12)


@pytest.mark.parametrize("outputs, least", [((1.0, 0.4, -1.0, -0.4), 0.8), ((0.4, 1.0, -0.4, -1.0), 0.8)])
def test_gain_takes_the_smaller_channel(outputs, least):
    r = model.Response(v_pin=0.5 + 0j, i_pin=0.01 + 0j, outputs=outputs)
    assert r.gain == pytest.approx(least / 0.5)


# ---- RF node and reflection -------------------------------------------------
def test_s11_of_a_match_and_an_open_ended_pair():
    assert model.s11(50) == 0
    assert model.s11(150) == pytest.approx(0.5)
    assert model.db(model.s11(50)) == -math.inf


def test_shunt_capacitance():
    # 1 pF at 1 / (2 pi) GHz is -j 1000 Ohm; 1000 || -j1000 = 500 - j500
    z = model.with_shunt(1000, 1e-12, 1e9 / (2 * math.pi))
    assert z == pytest.approx(500 - 500j)
    assert model.with_shunt(47.5, 0, 2.4e9) == pytest.approx(47.5)


# ---- Refused inputs ---------------------------------------------------------
GOOD = dict(n=1, r_a=R_A, r_sw=R_SW, r_b=R_B, c_b=C_B, f_if=F_IF)


@pytest.mark.parametrize("name, value", [
    ("r_a", 1e-9), ("r_sw", 0.0), ("r_b", 1e-9), ("c_b", 0.0), ("f_if", -1e9), ("n", 1), ("n", 11),
])
def test_accepted_just_inside(name, value):
    r = model.response(**{**GOOD, name: value})
    assert math.isfinite(abs(r.z_in))


@pytest.mark.parametrize("name, value", [
    ("r_a", 0.0), ("r_a", -1e-9), ("r_sw", -1e-9), ("r_b", 0.0), ("c_b", -1e-18),
    ("n", 0), ("n", 2), ("n", -1), ("n", 1.0), ("n", True),
    ("r_a", None), ("r_sw", None), ("r_b", None), ("c_b", None), ("f_if", None), ("n", None),
    ("r_a", math.nan), ("r_sw", math.inf), ("r_b", -math.inf), ("c_b", math.nan), ("f_if", math.nan),
    ("f_if", math.inf), ("r_b", "150"), ("r_sw", True), ("c_b", 1j),
])
def test_refused(name, value):
    with pytest.raises(ModelError):
        model.response(**{**GOOD, name: value})


@pytest.mark.parametrize("on", [
    (True, True, True), (False,) * 4, (1, 1, 1, 1), (True, True, True, True, True),
])
def test_refused_switch_patterns(on):
    with pytest.raises(ModelError):
        model.response(**GOOD, on=on)


def test_dead_switch_at_zero_if_is_refused():
    with pytest.raises(ModelError, match="non-zero f_IF"):
        model.response(**{**GOOD, "f_if": 0.0}, on=(True, False, True, True))


@pytest.mark.parametrize("call", [
    lambda: model.gamma(4),
    lambda: model.r_shunt(1, 0, 20),
    lambda: model.z_baseband(150, -1e-12, 1e6),
    lambda: model.z_in(1, 50, 20, 150, 30e-12, math.inf),
    lambda: model.noise_factor(1, 50, 13, 0),
    lambda: model.noise_factor(1, None, 13, 150),
    lambda: model.s11(None),
    lambda: model.s11(complex(math.nan, 0)),
    lambda: model.s11(50, z0=0),
    lambda: model.with_shunt(50, -1e-15, 2.4e9),
    lambda: model.with_shunt(50, 1e-15, 0),
    lambda: model.with_shunt(None, 1e-15, 2.4e9),
])
def test_refused_closed_forms(call):
    with pytest.raises(ModelError):
        call()


def test_error_names_the_input():
    with pytest.raises(ModelError, match="R_B = -5.0 is negative|R_B = -5.0 must be above"):
        model.z_in(1, 50, 20, -5, 30e-12, 1e6)
    assert cmath.isfinite(model.z_in(1, 50, 20, 5, 30e-12, 1e6))


def test_numpy_scalars_are_taken():
    z = model.z_in(np.int64(1), np.float64(R_A), np.int32(20), R_B, C_B, F_IF)
    assert z == pytest.approx(model.z_in(1, R_A, R_SW, R_B, C_B, F_IF))
