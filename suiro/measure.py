# ----------------------------------------------------------------------------
# measure.py  Mixer bench figures from simulated waveforms
# ----------------------------------------------------------------------------
import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suiro import model

WHOLE_PERIODS_TOL = 1e-6     # cycles
END_TOL           = 1e-9     # of the window
R_SOURCE          = 50.0     # Ohm
STEPS_DEG         = (0.0, 120.0, 240.0)
MAX_CONDITION     = 10.0     # of the phase-step system
LO_PHASE_TOL_DEG  = 1.0


class MeasureError(ValueError):
    """A waveform, window or figure the measurement cannot use."""


# ---- Inputs -----------------------------------------------------------------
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


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is missing or not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not finite")
    return value


def _complex(name, value):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is missing or not a number") from None
    if not cmath.isfinite(value):
        raise MeasureError(f"{name} = {value} is not finite")
    return value


def _nonzero(name, value):
    value = _complex(name, value)
    if value == 0:
        raise MeasureError(f"{name} is zero")
    return value


def _window(t, f, t0, t1):
    """Check that [t0, t1] lies inside t and holds whole periods of f."""
    f, t0, t1 = (_finite(n, v) for n, v in (("f", f), ("t0", t0), ("t1", t1)))
    if f <= 0:
        raise MeasureError(f"f = {f}: a frequency above 0 is needed")
    # Round-off in the simulator's last time point is allowed for.
    slack = END_TOL * (t1 - t0)
    if not (t[0] - slack <= t0 < t1 <= t[-1] + slack):
        raise MeasureError(f"window [{t0}, {t1}] lies outside the waveform's [{t[0]}, {t[-1]}]")
    cycles = (t1 - t0) * f
    if abs(cycles - round(cycles)) > WHOLE_PERIODS_TOL or round(cycles) < 1:
        raise MeasureError(f"window holds {cycles:.9g} periods of {f:g} Hz, not a whole number")
    return f, t0, t1


def _clip(t, x, t0, t1):
    """Samples of the window, its ends interpolated, repeated time points dropped."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    keep = np.concatenate(([True], np.diff(tw) > 0))
    return tw[keep], xw[keep]


# ---- Raw files and logs -----------------------------------------------------
def _raw_names(name):
    """ngspice writes v(x) as x and i(v) as v#branch in a binary raw file."""
    m = re.fullmatch(r"([vi])\(([\w.#]+)\)", name)
    if not m:
        return [name]
    kind, node = m.groups()
    return [name, node] if kind == "v" else [name, f"{node}#branch"]


def read_raw(path, names):
    """Time and the named vectors of an ngspice transient raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing raw file {path}")
    try:
        data = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {n.lower(): n for n in data.get_trace_names()}
    except Exception as e:
        raise MeasureError(f"unreadable raw file {path}: {e}") from None
    out = {}
    for name in ("time",) + tuple(names):
        hits = [found[n.lower()] for n in _raw_names(name) if n.lower() in found]
        if not hits:
            raise MeasureError(f"raw file {path} holds no vector {name}")
        wave = np.asarray(data.get_trace(hits[0]).get_wave(0))
        if np.iscomplexobj(wave):
            wave = wave.real
        wave = np.asarray(wave, dtype=float)
        if wave.size < 2 or not np.all(np.isfinite(wave)):
            raise MeasureError(f"vector {name} of {path} is empty or not finite")
        out[name] = wave
    # ngspice marks some time points by their sign
    out["time"] = np.abs(out["time"])
    return out


def log_figure(log, name):
    """The last `name = number` line of an ngspice log."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"missing log {path}")
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
    if not hits:
        raise MeasureError(f"missing figure {name} in {path}")
    try:
        value = float(hits[-1])
    except ValueError:
        raise MeasureError(f"figure {name} in {path} is not a number: {hits[-1]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} in {path} is not finite: {hits[-1]}")
    return value


# ---- Windows ----------------------------------------------------------------
def lo_window(t_settle, f_lo, periods):
    """Start and end of a window of whole LO periods after t_settle."""
    t_settle, f_lo = _finite("t_settle", t_settle), _finite("f_lo", f_lo)
    if t_settle < 0 or f_lo <= 0:
        raise MeasureError(f"t_settle = {t_settle}, f_lo = {f_lo}: neither may be negative or f_lo zero")
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"periods = {periods}: a whole number of at least 1")
    return t_settle, t_settle + int(periods) / f_lo


# ---- Phasors ----------------------------------------------------------------
def phasor(t, x, f, t0, t1):
    """Complex amplitude X of x(t) = Re{X exp(j 2 pi f t)} over [t0, t1].

    The window must hold a whole number of periods of f, and of every other
    tone that must not leak in. The samples are joined by straight lines, and
    each segment's integral is taken exactly, so an uneven time step needs no
    resampling.
    """
    t, x = _waveform(t, x)
    f, t0, t1 = _window(t, f, t0, t1)
    tw, xw = _clip(t, x, t0, t1)

    w = 2 * math.pi * f
    e = np.exp(-1j * w * (tw - t0))
    slope = np.diff(xw) / np.diff(tw)
    integral = 1j * (xw[-1] * e[-1] - xw[0] * e[0]) / w + np.sum(slope * np.diff(e)) / w ** 2
    return complex(2 * integral * np.exp(-1j * w * t0) / (t1 - t0))


def mean(t, x, f_lo, t0, t1):
    """Average of x over a window of whole LO periods, exact for straight segments."""
    t, x = _waveform(t, x)
    _, t0, t1 = _window(t, f_lo, t0, t1)
    tw, xw = _clip(t, x, t0, t1)
    return float(np.sum(np.diff(tw) * (xw[1:] + xw[:-1])) / 2 / (t1 - t0))


def coherent_dft(t, x, f, t0, t1, points=None):
    """Complex amplitude at f from a DFT of x resampled onto a uniform grid.

    The record [t0, t1) must hold whole periods of f. points is the length of
    the grid, by default the power of two whose step is at or below the
    median simulator step.
    """
    t, x = _waveform(t, x)
    f, t0, t1 = _window(t, f, t0, t1)
    span = t1 - t0
    if points is None:
        inside = t[(t >= t0) & (t <= t1)]
        steps = np.diff(inside)
        steps = steps[steps > 0]
        if steps.size == 0:
            raise MeasureError(f"no time step inside the record [{t0}, {t1}]")
        points = 1 << math.ceil(math.log2(span / float(np.median(steps))))
    if points != int(points) or points < 4:
        raise MeasureError(f"points = {points}: a whole number of at least 4")
    points = int(points)
    cycles = round(span * f)
    if points <= 2 * cycles:
        raise MeasureError(f"{points} points cannot hold {cycles} periods of {f:g} Hz")

    grid = t0 + span * np.arange(points) / points
    samples = np.interp(grid, t, x)
    spectrum = np.sum(samples * np.exp(-2j * math.pi * cycles * np.arange(points) / points))
    return complex(2 * spectrum / points * np.exp(-2j * math.pi * f * t0))


# ---- Phase-stepped snapshots ------------------------------------------------
@dataclass(frozen=True)
class Terms:
    """A snapshot split by how it turns with the RF source's phase theta."""
    wanted: complex    # turns with exp(+j theta)
    image: complex     # turns with exp(-j theta)
    fixed: complex     # does not turn

    @property
    def tone(self):
        """Phasor of the wanted tone in a real channel's snapshots."""
        return 2 * self.wanted


def terms(values, steps_deg=STEPS_DEG):
    """Wanted, image and fixed terms of three snapshots taken at steps_deg.

    Each snapshot is value_k = W exp(j theta_k) + M exp(-j theta_k) + F. For a
    real channel M is the conjugate of W, and W is half the tone's phasor.
    """
    if len(values) != 3 or len(steps_deg) != 3:
        raise MeasureError(f"three snapshots at three phases are needed, not {len(values)} at {len(steps_deg)}")
    v = np.array([_complex(f"snapshot {k}", x) for k, x in enumerate(values)])
    theta = np.radians([_finite(f"step {k}", s) for k, s in enumerate(steps_deg)])
    a = np.column_stack((np.exp(1j * theta), np.exp(-1j * theta), np.ones(3)))
    condition = np.linalg.cond(a)
    if not condition <= MAX_CONDITION:
        raise MeasureError(f"phases {tuple(steps_deg)} degrees do not separate the three terms")
    w, m, f = np.linalg.solve(a, v)
    return Terms(complex(w), complex(m), complex(f))


def settled(values, t_centres, f_if):
    """Wanted term after its settling, from three windows one after the other.

    Each value is the wanted term of one window. Turned back by the IF, a
    term that settles by one exponential approaches its limit geometrically,
    and Aitken's delta-squared step gives the limit, turned to the first
    window's centre.
    """
    if len(values) != 3 or len(t_centres) != 3:
        raise MeasureError(f"three windows are needed, not {len(values)}")
    t_c = [_finite(f"window centre {k}", x) for k, x in enumerate(t_centres)]
    if not t_c[0] < t_c[1] < t_c[2] or not math.isclose(t_c[2] - t_c[1], t_c[1] - t_c[0], rel_tol=1e-6):
        raise MeasureError(f"window centres {t_c} are not equally spaced in time order")
    f_if = _finite("f_if", f_if)
    u = [_complex(f"window {k}", x) * cmath.exp(-2j * math.pi * f_if * (tc - t_c[0]))
         for k, (x, tc) in enumerate(zip(values, t_c))]
    first, second = u[1] - u[0], u[2] - u[1]
    if first == 0:
        return u[2]
    ratio = second / first
    if not abs(ratio) < 1:
        raise MeasureError(f"windows do not settle: ratio {abs(ratio):.3g} between steps")
    return u[2] + second * ratio / (1 - ratio)


def lo_phase_deg(t, x, f_lo, t0, t1):
    """Phase of an LO phase's fundamental over a window, in degrees."""
    return math.degrees(cmath.phase(phasor(t, x, f_lo, t0, t1)))


def check_lo_phases(phases_deg, tol_deg=LO_PHASE_TOL_DEG):
    """Fail when the runs of one deck started their LO in different states."""
    p = [_finite(f"LO phase {k}", x) for k, x in enumerate(phases_deg)]
    if len(p) < 2:
        raise MeasureError("at least two runs are needed to compare their LO phases")
    spread = max(abs(wrap_deg(a - b)) for a in p for b in p)
    if spread > tol_deg:
        raise MeasureError(f"LO phases {p} degrees differ by {spread:.3g}, over {tol_deg} degrees")
    return spread


# ---- Mixer runs -------------------------------------------------------------
@dataclass(frozen=True)
class Traces:
    """Vector names of a mixer run: RF pin, current into it, outputs, P0."""
    pin_v: str = "v(rf)"
    pin_i: str = "i(vpin)"
    bbip:  str = "v(bbip)"
    bbqp:  str = "v(bbqp)"
    bbin:  str = "v(bbin)"
    bbqn:  str = "v(bbqn)"
    lo:    str = "v(g0)"

    @property
    def names(self):
        return (self.pin_v, self.pin_i, self.bbip, self.bbqp, self.bbin, self.bbqn, self.lo)


def snapshot(w, f_lo, t0, t1, traces=Traces()):
    """One run's snapshot: pin phasors at f_LO, I and Q means, P0's phase."""
    missing = [n for n in ("time",) + traces.names if n not in w]
    if missing:
        raise MeasureError(f"the run holds no vector {', '.join(missing)}")
    t = w["time"]
    return {
        "v": phasor(t, w[traces.pin_v], f_lo, t0, t1),
        "i": phasor(t, w[traces.pin_i], f_lo, t0, t1),
        "I": mean(t, w[traces.bbip] - w[traces.bbin], f_lo, t0, t1),
        "Q": mean(t, w[traces.bbqp] - w[traces.bbqn], f_lo, t0, t1),
        "lo": lo_phase_deg(t, w[traces.lo], f_lo, t0, t1),
    }


def phase_stepped(snaps, steps_deg=STEPS_DEG):
    """Wanted pin phasors, I and Q tones and the pin's fixed term of three runs."""
    check_lo_phases([s["lo"] for s in snaps])
    pin_v = terms([s["v"] for s in snaps], steps_deg)
    return {
        "v": pin_v.wanted,
        "i": terms([s["i"] for s in snaps], steps_deg).wanted,
        "I": terms([s["I"] for s in snaps], steps_deg).tone,
        "Q": terms([s["Q"] for s in snaps], steps_deg).tone,
        "leak": pin_v.fixed,
    }


def stepped(waves, f_lo, f_if, t_settle, periods, windows=1, steps_deg=STEPS_DEG, traces=Traces()):
    """Phasors of three phase-stepped runs from one window, or three settled ones.

    With three windows one after the other, each wanted term is taken to its
    settled limit. P0's phase must agree between the runs and, over whole LO
    periods, between the windows, so an LO that is still drifting fails.
    """
    if windows not in (1, 3):
        raise MeasureError(f"windows = {windows}: one, or three for the settled limit")
    t0, t1 = lo_window(t_settle, f_lo, periods)
    span = t1 - t0
    snaps = [[snapshot(w, f_lo, t0 + n * span, t1 + n * span, traces) for w in waves] for n in range(windows)]
    check_lo_phases([s["lo"] for window in snaps for s in window])
    parts = [phase_stepped(window, steps_deg) for window in snaps]
    if windows == 1:
        return parts[0]
    centres = [t0 + (n + 0.5) * span for n in range(3)]
    return {k: settled([p[k] for p in parts], centres, f_if) for k in ("v", "i", "I", "Q")}


def mixer_figures(p):
    """Gain, S11, I/Q amplitude ratio and phase of Q less phase of I."""
    return {
        "gain_db": gain_db(p["I"], p["Q"], p["v"]),
        "s11_db": s11_db(p["v"], p["i"]),
        "ratio_db": db(abs(_nonzero("Q", p["Q"])) / abs(_nonzero("I", p["I"]))),
        "quadrature_deg": wrap_deg(math.degrees(cmath.phase(p["Q"] / p["I"]))),
    }


# ---- Figures ----------------------------------------------------------------
def db(x):
    """20 log10 of a magnitude above 0."""
    x = abs(_nonzero("magnitude", x))
    return 20.0 * math.log10(x)


def wrap_deg(angle):
    """An angle in degrees into (-180, 180]."""
    angle = math.fmod(_finite("angle", angle), 360.0)
    if angle <= -180.0:
        angle += 360.0
    elif angle > 180.0:
        angle -= 360.0
    return angle


def gain_db(i, q, v_pin):
    """Smaller of |I| and |Q| over the RF pin's amplitude."""
    i, q, v_pin = (_nonzero(n, x) for n, x in (("I", i), ("Q", q), ("V_pin", v_pin)))
    return db(min(abs(i), abs(q)) / abs(v_pin))


def s11_db(v_pin, i_pin, z0=R_SOURCE):
    """|S11| against z0 from the pin's voltage and the current into it."""
    v_pin, i_pin = _nonzero("V_pin", v_pin), _nonzero("I_pin", i_pin)
    z0 = _finite("Z_0", z0)
    if z0 <= 0:
        raise MeasureError(f"Z_0 = {z0}: above 0")
    z = v_pin / i_pin
    if z == -z0:
        raise MeasureError(f"Z_in = {z}: no reflection coefficient")
    return db(model.s11(z, z0))


def quadrature_error_deg(i, q):
    """Phase of Q less phase of I less 90 degrees, into (-180, 180]."""
    i, q = _nonzero("I", i), _nonzero("Q", q)
    return wrap_deg(math.degrees(cmath.phase(q) - cmath.phase(i)) - 90.0)


def irr_db(i, q):
    """Image rejection from the I/Q gain ratio and phase error, never folded."""
    i, q = _nonzero("I", i), _nonzero("Q", q)
    g = abs(q) / abs(i)
    c = math.cos(math.radians(quadrature_error_deg(i, q)))
    wanted = 1 + 2 * g * c + g * g
    image = 1 - 2 * g * c + g * g
    if image <= 0 or wanted <= 0:
        raise MeasureError(f"I and Q give no finite IRR (gain ratio {g}, phase error {quadrature_error_deg(i, q)} degrees)")
    return 10.0 * math.log10(wanted / image)


def available_dbm(emf, r_source=R_SOURCE):
    """Available power of a source of EMF amplitude emf behind r_source, in dBm."""
    emf = abs(_nonzero("EMF", emf))
    r_source = _finite("R_source", r_source)
    if r_source <= 0:
        raise MeasureError(f"R_source = {r_source}: above 0")
    return 10.0 * math.log10(emf ** 2 / (8 * r_source) / 1e-3)


def iip3_dbm(p_in_dbm, im3, gain):
    """IIP3 from the IM3 output and the in-band gain, the worse of the channels.

    im3 and gain are sequences with one entry per channel (I, Q): the IM3
    phasor at the IF and the in-band output phasor per volt of source EMF
    at the IF. P_IM3,out - G_av is the available power of the EMF that gives
    the IM3 output through the in-band gain.
    """
    p_in = _finite("P_in", p_in_dbm)
    if len(im3) != len(gain) or not im3:
        raise MeasureError(f"{len(im3)} IM3 outputs and {len(gain)} gains: one of each per channel")
    worst = math.inf
    for k, (out, g) in enumerate(zip(im3, gain)):
        referred = abs(_nonzero(f"IM3 {k}", out)) / abs(_nonzero(f"gain {k}", g))
        worst = min(worst, p_in + (p_in - available_dbm(referred)) / 2)
    return worst
