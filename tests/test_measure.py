# ----------------------------------------------------------------------------
# test_measure.py  Phasors from sampled waveforms
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from suiro import measure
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
