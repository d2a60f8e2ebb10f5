# ----------------------------------------------------------------------------
# measure.py  Phasors from simulated waveforms
# ----------------------------------------------------------------------------
import math

import numpy as np

WHOLE_PERIODS_TOL = 1e-6     # cycles
END_TOL           = 1e-9     # of the window


class MeasureError(ValueError):
    """A waveform or window the measurement cannot use."""


def _waveform(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasureError(f"time and value must be one-dimensional and of one length, not {t.shape} and {x.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("the waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, x


def phasor(t, x, f, t0, t1):
    """Complex amplitude X of x(t) = Re{X exp(j 2 pi f t)} over [t0, t1].

    The window must hold a whole number of periods of f, and of every other
    tone that must not leak in. The samples are joined by straight lines, and
    each segment's integral is taken exactly, so an uneven time step needs no
    resampling.
    """
    t, x = _waveform(t, x)
    for name, value in (("f", f), ("t0", t0), ("t1", t1)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} = {value} is missing or not finite")
    if f <= 0:
        raise MeasureError(f"f = {f}: a phasor needs a frequency above 0")
    # Round-off in the simulator's last time point is allowed for.
    slack = END_TOL * (t1 - t0)
    if not (t[0] - slack <= t0 < t1 <= t[-1] + slack):
        raise MeasureError(f"window [{t0}, {t1}] lies outside the waveform's [{t[0]}, {t[-1]}]")
    cycles = (t1 - t0) * f
    if abs(cycles - round(cycles)) > WHOLE_PERIODS_TOL or round(cycles) < 1:
        raise MeasureError(f"window holds {cycles:.9g} periods of {f:g} Hz, not a whole number")

    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    keep = np.concatenate(([True], np.diff(tw) > 0))
    tw, xw = tw[keep], xw[keep]

    w = 2 * math.pi * f
    e = np.exp(-1j * w * (tw - t0))
    slope = np.diff(xw) / np.diff(tw)
    integral = 1j * (xw[-1] * e[-1] - xw[0] * e[0]) / w + np.sum(slope * np.diff(e)) / w ** 2
    return complex(2 * integral * np.exp(-1j * w * t0) / (t1 - t0))
