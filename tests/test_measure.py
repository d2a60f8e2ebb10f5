# ----------------------------------------------------------------------------
# test_measure.py  Mixer bench figures from synthetic waveforms
# ----------------------------------------------------------------------------
import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from suiro import measure, model
from suiro.measure import MeasureError

F_RF, F_IF = 2.442e9, 1e6


def uneven(step=2e-12, stop=1.03e-6, seed=7):
    """A 2 ps grid with each inner point moved by up to a quarter step."""
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, stop + step / 2, step)
    t[1:-1] += rng.uniform(-step / 4, step / 4, t.size - 2)
    return t


def tone(t, amplitude, f, phase):
    return amplitude * np.cos(2 * math.pi * f * t + phase)


# ---- Amplitude and phase ----------------------------------------------------
def test_rf_tone_on_an_uneven_step():
    t = uneven()
    x = tone(t, 0.3, F_RF, 0.7) + tone(t, 0.1, F_IF, -0.2) + 0.05
    p = measure.phasor(t, x, F_RF, 30e-9, 1.03e-6)
    assert abs(p) == pytest.approx(0.3, rel=2e-4)
    assert math.degrees(np.angle(p)) == pytest.approx(math.degrees(0.7), abs=0.02)


def test_if_tone_ignores_dc_and_rf():
    t = uneven()
    x = tone(t, 0.3, F_RF, 0.7) + tone(t, 0.1, F_IF, -0.2) + 0.05
    p = measure.phasor(t, x, F_IF, 30e-9, 1.03e-6)
    assert p == pytest.approx(0.1 * np.exp(-0.2j), abs=2e-6)


def test_piecewise_linear_is_exact():
    # A triangle wave of period 1 us sampled at its corners: the integral is exact,
    # and its fundamental is 8 / pi^2 of its peak.
    t = np.array([0, 0.5e-6, 1e-6, 1.5e-6, 2e-6])
    x = np.array([1.0, -1.0, 1.0, -1.0, 1.0])
    assert measure.phasor(t, x, 1e6, 0, 2e-6) == pytest.approx(8 / math.pi ** 2, rel=1e-12)


def test_window_start_between_samples():
    t = np.linspace(0, 2e-6, 2001)
    x = tone(t, 1.0, 1e6, 0.0)
    p = measure.phasor(t, x, 1e6, 0.3333e-6, 1.3333e-6)
    assert abs(p) == pytest.approx(1.0, rel=1e-5)
    assert np.angle(p) == pytest.approx(0.0, abs=1e-4)


def test_repeated_time_point_is_skipped():
    t = np.array([0, 0.25e-6, 0.25e-6, 0.5e-6, 0.75e-6, 1e-6])
    x = np.cos(2 * math.pi * 1e6 * t)
    assert math.isfinite(abs(measure.phasor(t, x, 1e6, 0, 1e-6)))


# ---- Windows ----------------------------------------------------------------
def test_whole_periods_just_inside():
    t = np.linspace(0, 1.1e-6, 1101)
    x = tone(t, 1.0, 1e6, 0.0)
    measure.phasor(t, x, 1e6, 0, 1e-6 * (1 + 0.9e-6))


@pytest.mark.parametrize("t1", [1e-6 * (1 + 1.1e-6), 0.5e-6, 1.05e-6])
def test_window_not_whole_periods_fails(t1):
    t = np.linspace(0, 1.1e-6, 1101)
    with pytest.raises(MeasureError, match="whole number"):
        measure.phasor(t, tone(t, 1.0, 1e6, 0.0), 1e6, 0, t1)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 1e-6 - 1e-9), (0.2e-6, 1.2e-6), (0.5e-6, 0.5e-6)])
def test_window_outside_the_waveform_fails(t0, t1):
    t = np.linspace(0, 1.1e-6, 1101)
    with pytest.raises(MeasureError):
        measure.phasor(t, tone(t, 1.0, 1e6, 0.0), 1e6, t0, t1)


# ---- Garbled input ----------------------------------------------------------
@pytest.mark.parametrize("t, x", [
    ([0, 1e-6], [0.0]),
    ([0], [0.0]),
    ([0, 0.5e-6, 0.4e-6, 1e-6], [0, 1, 0, 1]),
    ([0, 0.5e-6, 1e-6], [0, math.nan, 0]),
    ([0, math.inf, 1e-6], [0, 1, 0]),
    ([[0, 1e-6]], [[0, 1]]),
])
def test_garbled_waveform_fails(t, x):
    with pytest.raises(MeasureError):
        measure.phasor(t, x, 1e6, 0, 1e-6)


@pytest.mark.parametrize("f, t0, t1", [(0, 0, 1e-6), (-1e6, 0, 1e-6), (None, 0, 1e-6), (math.nan, 0, 1e-6),
                                       (1e6, None, 1e-6), (1e6, 0, math.inf)])
def test_garbled_frequency_or_window_fails(f, t0, t1):
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.phasor(t, np.zeros_like(t), f, t0, t1)


# ---- Phase-stepped snapshots ------------------------------------------------
F_LO = 2.441e9
T_W = 8 / F_LO


def runs(build, steps=measure.STEPS_DEG, stop=30e-9):
    """One uneven-step waveform per source phase, built by build(t, theta)."""
    t = uneven(step=2e-12, stop=stop)
    return [(t, build(t, math.radians(s))) for s in steps]


def turned(x, t0):
    """A phasor at the window's centre, with the window's average of the IF turn."""
    half = math.pi * F_IF * T_W
    return x * cmath.exp(2j * math.pi * F_IF * (t0 + T_W / 2)) * math.sin(half) / half


def test_snapshots_split_wanted_image_and_fixed_at_the_pin():
    wanted, image, leak = 0.02 * cmath.exp(0.4j), 0.005 * cmath.exp(-1.1j), 0.003 * cmath.exp(2.0j)

    def pin(t, theta):
        return (np.real(wanted * np.exp(1j * theta) * np.exp(2j * math.pi * (F_LO + F_IF) * t))
                + np.real(image * np.exp(-1j * theta) * np.exp(2j * math.pi * (F_LO - F_IF) * t))
                + np.real(leak * np.exp(2j * math.pi * F_LO * t))
                + 0.01 * np.cos(2 * math.pi * 2 * F_LO * t) + 0.2)

    t0 = 25e-9
    snaps = [measure.phasor(t, x, F_LO, t0, t0 + T_W) for t, x in runs(pin)]
    got = measure.terms(snaps)
    # Each tone leaves about 2e-4 of its conjugate in the other term over eight LO periods.
    assert got.wanted == pytest.approx(turned(wanted, t0), abs=5e-6)
    assert got.image == pytest.approx(turned(image.conjugate(), t0).conjugate(), abs=5e-6)
    assert got.fixed == pytest.approx(leak, abs=5e-6)


def test_snapshots_of_a_baseband_channel():
    tone, offset = 0.011 * cmath.exp(-0.7j), -0.004

    def channel(t, theta):
        return (np.real(tone * np.exp(1j * theta) * np.exp(2j * math.pi * F_IF * t)) + offset
                + 0.002 * np.cos(2 * math.pi * F_LO * t + 0.3) + 0.001 * np.cos(2 * math.pi * 3 * F_LO * t))

    t0 = 12e-9
    snaps = [measure.mean(t, x, F_LO, t0, t0 + T_W) for t, x in runs(channel)]
    got = measure.terms(snaps)
    assert got.tone == pytest.approx(turned(tone, t0), abs=1e-8)
    assert got.image == pytest.approx(got.wanted.conjugate(), abs=1e-12)
    assert got.fixed == pytest.approx(offset, abs=1e-8)


def test_snapshots_at_other_phases():
    w, m, f = 1 + 2j, -0.5j, 0.25
    steps = (10.0, 100.0, 250.0)
    values = [w * cmath.exp(1j * math.radians(s)) + m * cmath.exp(-1j * math.radians(s)) + f for s in steps]
    got = measure.terms(values, steps)
    assert (got.wanted, got.image, got.fixed) == pytest.approx((w, m, f), abs=1e-12)


@pytest.mark.parametrize("values, steps", [
    ([1, 2], (0, 120, 240)),
    ([1, 2, 3], (0, 120)),
    ([1, 2, 3], (0, 0, 240)),
    ([1, 2, 3], (0, 360, 120)),
    ([1, math.nan, 3], (0, 120, 240)),
    ([1, None, 3], (0, 120, 240)),
    ([1, 2, 3], (0, None, 240)),
])
def test_snapshots_refused(values, steps):
    with pytest.raises(MeasureError):
        measure.terms(values, steps)


def test_mean_is_exact_for_straight_segments():
    t = np.array([0, 0.1e-9, 0.3e-9, 1 / F_LO])
    x = np.array([0.0, 1.0, 1.0, 0.0])
    area = 0.05e-9 + 0.2e-9 + 1.0 * (1 / F_LO - 0.3e-9) / 2
    assert measure.mean(t, x, F_LO, 0, 1 / F_LO) == pytest.approx(area * F_LO, rel=1e-12)


def test_mean_window_not_whole_lo_periods_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="whole number"):
        measure.mean(t, np.ones_like(t), F_LO, 1e-9, 1e-9 + 7.5 / F_LO)


# ---- Mixer runs -------------------------------------------------------------
Z_IN = 45 - 8j
I_TONE, Q_TONE = 0.012 * cmath.exp(0.3j), 0.0118 * cmath.exp(0.3j + 1j * math.radians(90.4))


def mixer_runs(lo_shift_deg=(0, 0, 0), tau=None, f_gate=F_LO):
    """Waves of three phase-stepped runs of a mixer with known phasors.

    With tau, the outputs start from rest and the pin's voltage and current
    from other amplitudes, and each settles by one exponential.
    """
    t = uneven(step=2e-12, stop=30e-9)
    rest = np.zeros_like(t) if tau is None else np.exp(-t / tau)
    v_pin = 0.006 * cmath.exp(-0.2j)
    out = []
    for s, shift in zip(measure.STEPS_DEG, lo_shift_deg):
        turn = cmath.exp(1j * math.radians(s))
        rf = np.exp(2j * math.pi * (F_LO + F_IF) * t)
        bb = np.exp(2j * math.pi * F_IF * t)
        phase = (t * f_gate + shift / 360) % 1
        w = {
            "time": t,
            "v(rf)": np.real(v_pin * turn * rf * (1 + 0.3 * rest)) + 0.001 * np.cos(2 * math.pi * F_LO * t),
            "i(vpin)": np.real(v_pin / Z_IN * turn * rf * (1 - 0.5 * rest)),
            "v(bbip)": np.real(I_TONE / 2 * turn * (bb - rest)) + 0.001,
            "v(bbin)": -np.real(I_TONE / 2 * turn * (bb - rest)) + 0.001,
            "v(bbqp)": np.real(Q_TONE / 2 * turn * (bb - rest)),
            "v(bbqn)": -np.real(Q_TONE / 2 * turn * (bb - rest)),
            "v(g0)": 1.2 * (phase < 0.25),
        }
        out.append(w)
    return out, v_pin


def test_phase_stepped_mixer_figures():
    waves, v_pin = mixer_runs()
    t0 = 20e-9
    p = measure.phase_stepped([measure.snapshot(w, F_LO, t0, t0 + T_W) for w in waves])
    assert p["v"] == pytest.approx(turned(v_pin, t0), rel=2e-4)
    assert p["v"] / p["i"] == pytest.approx(Z_IN, rel=1e-4)
    assert p["leak"] == pytest.approx(0.001, abs=1e-6)
    fig = measure.mixer_figures(p)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.0118 / 0.006), abs=1e-3)
    assert fig["s11_db"] == pytest.approx(20 * math.log10(abs((Z_IN - 50) / (Z_IN + 50))), abs=1e-3)
    assert fig["ratio_db"] == pytest.approx(20 * math.log10(0.0118 / 0.012), abs=1e-4)
    assert fig["quadrature_deg"] == pytest.approx(90.4, abs=1e-3)


def test_mixer_figures_of_the_model_match_its_own():
    r = model.response(1, 50.0, 20.0, 150.0, 30e-12, F_IF)
    fig = measure.mixer_figures({"v": r.v_pin, "i": r.i_pin, "I": r.i, "Q": r.q})
    assert fig["gain_db"] == pytest.approx(r.gain_db, abs=1e-12)
    assert fig["s11_db"] == pytest.approx(model.db(model.s11(r.z_in)), abs=1e-12)
    assert fig["quadrature_deg"] == pytest.approx(r.quadrature_deg, abs=1e-12)


def test_runs_whose_lo_started_half_a_period_apart_fail():
    waves, _ = mixer_runs(lo_shift_deg=(0, 180, 0))
    t0 = 20e-9
    with pytest.raises(MeasureError, match="differ"):
        measure.phase_stepped([measure.snapshot(w, F_LO, t0, t0 + T_W) for w in waves])


def test_three_windows_settle_what_one_window_does_not():
    waves, _ = mixer_runs(tau=3e-9)
    one = measure.stepped(waves, F_LO, F_IF, 2e-9, 8)
    three = measure.stepped(waves, F_LO, F_IF, 2e-9, 8, windows=3)
    expected = turned(I_TONE, 2e-9)
    assert abs(one["I"] / expected - 1) > 0.2
    assert three["I"] == pytest.approx(expected, rel=1e-4)
    assert three["Q"] / three["I"] == pytest.approx(Q_TONE / I_TONE, rel=1e-4)
    assert three["v"] / three["i"] == pytest.approx(Z_IN, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="miss: a second, slower settling that leaves P0's phase alone is"
                   " extrapolated as if it were one exponential, and the figures come out wrong with no error")
def test_a_second_slow_settling_fails():
    # A slow term that turns with the source's phase, as a slow bias node would carry it
    waves, _ = mixer_runs(tau=3e-9)
    for s, w in zip(measure.STEPS_DEG, waves):
        turn = cmath.exp(1j * math.radians(s))
        slow = 0.1 * np.real(I_TONE * turn * np.exp(2j * math.pi * F_IF * w["time"])) * np.exp(-w["time"] / 40e-9)
        w["v(bbip)"] = w["v(bbip)"] + slow / 2
        w["v(bbin)"] = w["v(bbin)"] - slow / 2
    try:
        three = measure.stepped(waves, F_LO, F_IF, 2e-9, 8, windows=3)
    except MeasureError:
        return
    assert three["I"] == pytest.approx(turned(I_TONE, 2e-9), rel=1e-3)


def test_an_lo_drifting_between_windows_fails():
    waves, _ = mixer_runs(f_gate=F_LO * (1 + 1e-3))
    measure.stepped(waves, F_LO, F_IF, 2e-9, 8)
    with pytest.raises(MeasureError, match="differ"):
        measure.stepped(waves, F_LO, F_IF, 2e-9, 8, windows=3)


@pytest.mark.parametrize("windows", [0, 2, 4])
def test_stepped_windows_refused(windows):
    waves, _ = mixer_runs()
    with pytest.raises(MeasureError, match="windows"):
        measure.stepped(waves, F_LO, F_IF, 2e-9, 8, windows=windows)


def test_snapshot_of_a_run_missing_a_vector_fails():
    waves, _ = mixer_runs()
    del waves[0]["v(bbqn)"]
    with pytest.raises(MeasureError, match="no vector v\\(bbqn\\)"):
        measure.snapshot(waves[0], F_LO, 20e-9, 20e-9 + T_W)


# ---- Windows ----------------------------------------------------------------
def test_lo_window():
    assert measure.lo_window(25e-9, F_LO, 8) == pytest.approx((25e-9, 25e-9 + 8 / F_LO), rel=1e-15)


@pytest.mark.parametrize("t_settle, f_lo, periods", [
    (25e-9, F_LO, 0), (25e-9, F_LO, 7.5), (-1e-9, F_LO, 8), (25e-9, 0, 8), (None, F_LO, 8), (25e-9, math.inf, 8),
])
def test_lo_window_refused(t_settle, f_lo, periods):
    with pytest.raises(MeasureError):
        measure.lo_window(t_settle, f_lo, periods)


# ---- LO state of the runs ---------------------------------------------------
@pytest.mark.parametrize("phases, passes", [
    ((10.0, 10.9, 10.2), True),
    ((10.0, 11.1, 10.2), False),
    ((11.1, 10.0, 10.2), False),
    ((179.6, -179.8, 180.0), True),
    ((-179.4, 179.5, 180.0), False),
    ((0.0, 90.0, 0.0), False),
])
def test_lo_phases_of_the_runs(phases, passes):
    if passes:
        assert measure.check_lo_phases(phases) <= 1.0
    else:
        with pytest.raises(MeasureError, match="differ"):
            measure.check_lo_phases(phases)


def test_lo_phase_of_a_pulse():
    t = np.linspace(0, 4 / F_LO, 4001)
    # A 25 % pulse centred a quarter period late: its fundamental lags by 90 degrees.
    x = ((t * F_LO) % 1 >= 0.125) & ((t * F_LO) % 1 < 0.375)
    assert measure.lo_phase_deg(t, x.astype(float), F_LO, 0, 4 / F_LO) == pytest.approx(-90.0, abs=0.5)


@pytest.mark.parametrize("phases", [(1.0,), (1.0, math.nan), (1.0, None)])
def test_lo_phases_garbled(phases):
    with pytest.raises(MeasureError):
        measure.check_lo_phases(phases)


# ---- Settling by extrapolation ----------------------------------------------
def test_settled_limit_of_a_turning_exponential():
    final, residue, tau = 0.3 * cmath.exp(0.2j), -0.3, 3e-9
    centres = [12e-9 + (n + 0.5) * T_W for n in range(3)]
    values = [final * cmath.exp(2j * math.pi * F_IF * (c - centres[0])) + residue * math.exp(-c / tau)
              for c in centres]
    assert measure.settled(values, centres, F_IF) == pytest.approx(final, abs=1e-12)
    assert abs(values[0] - final) > 0.003


def test_settled_without_residue():
    centres = [0.0, T_W, 2 * T_W]
    values = [cmath.exp(2j * math.pi * F_IF * c) for c in centres]
    assert measure.settled(values, centres, F_IF) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("values, centres", [
    ([1.0, 1.5, 2.25], [0.0, T_W, 2 * T_W]),
    ([1.0, 0.5, 0.25], [0.0, T_W, 3 * T_W]),
    ([1.0, 0.5, 0.25], [T_W, 0.0, 2 * T_W]),
    ([1.0, 0.5], [0.0, T_W]),
    ([1.0, math.nan, 0.25], [0.0, T_W, 2 * T_W]),
])
def test_settled_refused(values, centres):
    with pytest.raises(MeasureError):
        measure.settled(values, centres, F_IF)


# ---- Gain and S11 -----------------------------------------------------------
@pytest.mark.parametrize("i, q", [(0.4, 0.5j), (0.5, 0.4j)])
def test_gain_takes_the_smaller_channel(i, q):
    assert measure.gain_db(i, q, 0.5) == pytest.approx(20 * math.log10(0.8), abs=1e-12)


@pytest.mark.parametrize("z, expected", [(100.0, 20 * math.log10(1 / 3)), (50 + 50j, 20 * math.log10(abs(50j / (100 + 50j))))])
def test_s11_of_known_loads(z, expected):
    i = 1e-3 * cmath.exp(0.4j)
    assert measure.s11_db(z * i, i) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("gamma, below", [(10 ** (-10.01 / 20), True), (10 ** (-9.99 / 20), False)])
def test_s11_just_either_side_of_minus_10_db(gamma, below):
    z = 50 * (1 + gamma) / (1 - gamma)
    assert (measure.s11_db(z, 1.0) < -10) == below


def test_s11_current_out_of_the_pin_reads_above_0_db():
    assert measure.s11_db(40.0, -1.0) > 0


@pytest.mark.parametrize("args", [(0, 1), (1, 0), (math.nan, 1), (None, 1), (1, 1, 0), (-50, 1)])
def test_s11_refused(args):
    with pytest.raises(MeasureError):
        measure.s11_db(*args)


@pytest.mark.parametrize("i, q, v", [(0, 1, 1), (1, 1, 0), (1, math.inf, 1), ("x", 1, 1)])
def test_gain_refused(i, q, v):
    with pytest.raises(MeasureError):
        measure.gain_db(i, q, v)


# ---- Image rejection --------------------------------------------------------
def quadrature(ratio=1.0, error_deg=0.0):
    i = 0.02 * cmath.exp(0.7j)
    return i, i * ratio * cmath.exp(1j * math.radians(90 + error_deg))


def test_irr_q_leading_is_high():
    i, q = quadrature(1.005, 0.3)
    e, phi = 0.005, math.radians(0.3)
    expected = 10 * math.log10((1 + 2 * (1 + e) * math.cos(phi) + (1 + e) ** 2) /
                               (1 - 2 * (1 + e) * math.cos(phi) + (1 + e) ** 2))
    assert measure.irr_db(i, q) == pytest.approx(expected, abs=1e-9)
    assert measure.irr_db(i, q) > 40


def test_irr_q_lagging_is_far_below_0_db():
    i, q = quadrature(1.005, 180 + 0.3)
    assert measure.quadrature_error_deg(i, q) == pytest.approx(-179.7, abs=1e-9)
    assert measure.irr_db(i, q) < -40


# Gain ratio and phase error that each give exactly 30 dB on their own
RATIO_30 = (10 ** 1.5 - 1) / (10 ** 1.5 + 1)
PHASE_30 = math.degrees(2 * math.atan(1 / math.sqrt(1000)))


@pytest.mark.parametrize("ratio, error, passes", [
    (RATIO_30 * 1.001, 0.0, True), (RATIO_30 * 0.999, 0.0, False),
    (1 / (RATIO_30 * 1.001), 0.0, True), (1 / (RATIO_30 * 0.999), 0.0, False),
    (1.0, PHASE_30 * 0.999, True), (1.0, PHASE_30 * 1.001, False),
    (1.0, -PHASE_30 * 0.999, True), (1.0, -PHASE_30 * 1.001, False),
])
def test_irr_just_either_side_of_30_db(ratio, error, passes):
    assert (measure.irr_db(*quadrature(ratio, error)) >= 30) == passes


@pytest.mark.parametrize("angle, wrapped", [(-180, 180), (180, 180), (540, 180), (-190, 170), (190, -170), (0, 0), (-179.5, -179.5)])
def test_wrap_into_the_half_open_interval(angle, wrapped):
    assert measure.wrap_deg(angle) == pytest.approx(wrapped, abs=1e-12)


def test_quadrature_error_across_the_branch_cut():
    i = cmath.exp(1j * math.radians(170))
    q = cmath.exp(1j * math.radians(-99.5))     # 260.5 degrees, 0.5 past quadrature
    assert measure.quadrature_error_deg(i, q) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("i, q", [quadrature(1.0, 0.0), (0, 1j), (1, math.nan)])
def test_irr_refused(i, q):
    with pytest.raises(MeasureError):
        measure.irr_db(i, q)


# ---- Coherent DFT -----------------------------------------------------------
def test_coherent_dft_agrees_with_the_exact_phasor():
    t = uneven()
    x = tone(t, 0.3, F_RF, 0.7) + tone(t, 0.01, F_IF, -0.2) + 0.05
    p = measure.phasor(t, x, F_IF, 30e-9, 1.03e-6)
    d = measure.coherent_dft(t, x, F_IF, 30e-9, 1.03e-6)
    assert d == pytest.approx(0.01 * cmath.exp(-0.2j), abs=2e-6)
    assert d == pytest.approx(p, abs=2e-6)


def test_coherent_dft_of_a_tone_off_its_bin_is_zero():
    t = np.linspace(0, 1e-6, 100001)
    assert abs(measure.coherent_dft(t, tone(t, 1.0, 3e6, 0.3), 1e6, 0, 1e-6)) < 1e-9


@pytest.mark.parametrize("t1, points", [(1.05e-6, None), (1e-6, 2), (1e-6, 2.5), (1e-6, 3), (1.2e-6, None)])
def test_coherent_dft_refused(t1, points):
    t = np.linspace(0, 1.1e-6, 1101)
    with pytest.raises(MeasureError):
        measure.coherent_dft(t, tone(t, 1.0, 1e6, 0.0), 1e6, 0, t1, points)


# ---- IIP3 -------------------------------------------------------------------
A1, A3 = 1.0, -0.5          # y = A1 x + A3 x^3
F_CORNER = 10e6              # low-pass after the cubic, between 1 MHz and the tones
F_TONES = (50e6, 99e6)       # the tones after down-conversion
A_TONE = 0.1                 # V of EMF per tone
A_SMALL = 1e-3               # V of EMF, the in-band tone


def cubic_then_lowpass(components, t):
    """Output of the cubic and the low-pass for tones on a 1 MHz grid.

    The cubic is applied on a fine uniform grid over one 1 MHz period, the
    low-pass to each spectral line, and the lines are summed at the times t.
    """
    n = 4096
    grid = np.arange(n) / n * 1e-6
    x = sum(a * np.cos(2 * math.pi * f * grid) for f, a in components)
    spectrum = np.fft.rfft(A1 * x + A3 * x ** 3) / n
    y = np.zeros_like(t)
    for k in np.nonzero(np.abs(spectrum) > 1e-15)[0]:
        f = k * 1e6
        line = spectrum[k] * (1 if k == 0 else 2) / (1 + 1j * f / F_CORNER)
        y += np.real(line * np.exp(2j * math.pi * f * t))
    return y


def test_iip3_of_a_cubic_behind_a_low_pass():
    t = uneven(step=50e-12, stop=1.03e-6)
    record = cubic_then_lowpass([(F_TONES[0], A_TONE), (F_TONES[1], A_TONE)], t)
    small = cubic_then_lowpass([(F_IF, A_SMALL)], t)
    im3 = measure.coherent_dft(t, record, F_IF, 30e-9, 1.03e-6)
    gain = measure.coherent_dft(t, small, F_IF, 30e-9, 1.03e-6) / A_SMALL

    expected = 10 * math.log10(4 / 3 * abs(A1 / A3) / (8 * 50) / 1e-3)
    p_in = measure.available_dbm(A_TONE)
    assert measure.iip3_dbm(p_in, [im3], [gain]) == pytest.approx(expected, abs=0.05)

    # Referred to the tones' own outputs, in the low-pass's stopband, IIP3 reads far off.
    own = abs(measure.coherent_dft(t, record, F_TONES[0], 30e-9, 1.03e-6)) / A_TONE
    assert abs(measure.iip3_dbm(p_in, [im3], [own]) - expected) > 5


@pytest.mark.parametrize("im3", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_iip3_takes_the_worse_channel(im3):
    p_in = measure.available_dbm(0.1)
    worst = measure.iip3_dbm(p_in, [max(im3)], [1.0])
    assert measure.iip3_dbm(p_in, list(im3), [1.0, 1.0]) == pytest.approx(worst, abs=1e-12)
    assert worst < measure.iip3_dbm(p_in, [min(im3)], [1.0])


def test_iip3_by_hand():
    # 0 dBm per tone, IM3 referred to the input at -60 dBm: IIP3 = 0 + 60 / 2
    p_in = 0.0
    referred = math.sqrt(8 * 50 * 1e-9)
    assert measure.iip3_dbm(p_in, [2 * referred], [2.0]) == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("p_in, im3, gain", [
    (math.nan, [1e-4], [1.0]), (None, [1e-4], [1.0]), (0.0, [], []), (0.0, [1e-4], [1.0, 1.0]),
    (0.0, [0.0], [1.0]), (0.0, [1e-4], [0.0]), (0.0, [math.inf], [1.0]),
])
def test_iip3_refused(p_in, im3, gain):
    with pytest.raises(MeasureError):
        measure.iip3_dbm(p_in, im3, gain)


def test_available_power():
    assert measure.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)


# ---- Raw files --------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def ngspice_raw(tmp_path, drop=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not installed")
    deck = (CASES / "lti_waves.sp").read_text()
    if drop:
        deck = deck.replace(f" {drop}\n", "\n")
    (tmp_path / "lti_waves.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "lti_waves.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stdout + out.stderr
    return tmp_path / "lti_quad.raw"


def test_raw_vectors_by_their_ngspice_names(tmp_path):
    w = measure.read_raw(ngspice_raw(tmp_path), ["v(rf)", "i(vpin)", "v(out1)"])
    assert set(w) == {"time", "v(rf)", "i(vpin)", "v(out1)"}
    assert np.all(np.diff(w["time"]) >= 0)
    assert abs(measure.phasor(w["time"], w["v(rf)"], 2.5e9, 1e-9, 11e-9)) == pytest.approx(0.02, rel=1e-4)


def test_raw_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vector v\\(out3\\)"):
        measure.read_raw(ngspice_raw(tmp_path, drop="v(out3)"), ["v(out3)"])


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing raw"):
        measure.read_raw(tmp_path / "none.raw", ["v(rf)"])


def test_raw_garbled_file_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: nothing\nNo. Variables: 2\n\x00\x01")
    with pytest.raises(MeasureError):
        measure.read_raw(raw, ["v(rf)"])


NAN_RAW = """Title: a deliberate non-finite sample
Date: Sun Dec 20 00:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
Values:
 0\t0.0
\t1.0
 1\t1.0e-09
\tnan
 2\t2.0e-09
\t1.0
"""


def test_raw_non_finite_value_fails(tmp_path):
    raw = tmp_path / "nan.raw"
    raw.write_text(NAN_RAW)
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_raw(raw, ["v(a)"])


# ---- Logs -------------------------------------------------------------------
def test_log_figure_takes_the_last(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_db = 1.5\nnoise\n  gain_db = 2.5e-1\n")
    assert measure.log_figure(log, "gain_db") == 0.25


@pytest.mark.parametrize("text, match", [
    ("", "missing figure"), ("gain_db = x\n", "not a number"), ("gain_db = inf\n", "not finite"),
    ("gain_dbm = 1\n", "missing figure"),
])
def test_log_figure_garbled(tmp_path, text, match):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=match):
        measure.log_figure(log, "gain_db")


def test_log_figure_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="missing log"):
        measure.log_figure(tmp_path / "none.log", "gain_db")
