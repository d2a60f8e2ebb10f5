# ----------------------------------------------------------------------------
# model.py  LTI model of the four-phase passive mixer
# ----------------------------------------------------------------------------
"""Equations 4.1 to 4.12 of "Low Power Dual Mode Bluetooth 5.1/Bluetooth Low
Energy Receiver Design", section 4.3.2, in complex form.

Phasors follow x(t) = Re{X exp(j w t)}. The RF tone lies at n f_LO + f_IF and
the outputs carry it at |f_IF|. A negative f_IF is the other sideband, so f_IF
is the one input that may be negative.
"""
import cmath
import math
import numbers
from dataclasses import dataclass

WINDOWS = 4


class ModelError(ValueError):
    """An input the model cannot take."""


# ---- Inputs -----------------------------------------------------------------
def _number(name, value, least=None, above=None):
    """A finite real number, at least `least` or above `above` when given."""
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} = {value!r} is not a real number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    if least is not None and value < least:
        raise ModelError(f"{name} = {value} is negative")
    if above is not None and value <= above:
        raise ModelError(f"{name} = {value} must be above {above}")
    return value


def _harmonic(n):
    """An odd LO harmonic; the four-phase outputs cancel every even one."""
    if n is None:
        raise ModelError("harmonic n is missing")
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise ModelError(f"harmonic n = {n!r} is not a whole number")
    if n < 1 or n % 2 == 0:
        raise ModelError(f"harmonic n = {n}: an odd number of at least 1")
    return int(n)


def _resistances(r_a, r_sw, r_b):
    return (_number("R_a", r_a, above=0.0),
            _number("R_sw", r_sw, least=0.0),
            _number("R_B", r_b, above=0.0))


# ---- Closed forms -----------------------------------------------------------
def gamma(n):
    """Scaling factor, equation 4.8."""
    n = _harmonic(n)
    return 2.0 / (n * math.pi) ** 2


def r_shunt(n, r_a, r_sw):
    """Virtual shunt resistance, equation 4.9, with R'_a = R_a + R_sw."""
    g = gamma(n)
    r_a = _number("R_a", r_a, above=0.0)
    r_sw = _number("R_sw", r_sw, least=0.0)
    return 4.0 * g / (1.0 - 4.0 * g) * (r_a + r_sw)


def z_baseband(r_b, c_b, f_if):
    """R_B parallel C_B at the IF."""
    r_b = _number("R_B", r_b, above=0.0)
    c_b = _number("C_B", c_b, least=0.0)
    f_if = _number("f_IF", f_if)
    return r_b / (1.0 + 2j * math.pi * f_if * r_b * c_b)


def z_in(n, r_a, r_sw, r_b, c_b, f_if):
    """Input impedance at the RF pin, equation 4.12."""
    r_a, r_sw, r_b = _resistances(r_a, r_sw, r_b)
    scaled = gamma(n) * z_baseband(r_b, c_b, f_if)
    shunt = r_shunt(n, r_a, r_sw)
    return r_sw + scaled * shunt / (scaled + shunt)


def noise_factor(n, r_a, r_sw, r_b):
    """Noise factor, equation 4.10, with 4kTR for every noise power.

    As in the thesis's Appendix B, the baseband branch is the real gamma R_B.
    """
    r_a, r_sw, r_b = _resistances(r_a, r_sw, r_b)
    g = gamma(n)
    r_aa = r_a + r_sw
    shunt = r_shunt(n, r_a, r_sw)
    return 1.0 + (r_sw + (r_aa / shunt) ** 2 * shunt + (r_aa / (g * r_b)) ** 2 * g * r_b) / r_a


def _impedance(z):
    if z is None:
        raise ModelError("impedance is missing")
    if isinstance(z, bool) or not isinstance(z, numbers.Number):
        raise ModelError(f"impedance {z!r} is not a number")
    z = complex(z)
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise ModelError(f"impedance {z} is not finite")
    return z


def s11(z, z0=50.0):
    """Reflection coefficient of z against z0."""
    z = _impedance(z)
    z0 = _number("Z_0", z0, above=0.0)
    return (z - z0) / (z + z0)


def with_shunt(z, c, f):
    """z parallel a capacitance c at frequency f, for the RF node's own load."""
    z = _impedance(z)
    c = _number("C_RF", c, least=0.0)
    f = _number("f_RF", f, above=0.0)
    return 1.0 / (1.0 / z + 2j * math.pi * f * c)


def db(x):
    """20 log10 of a magnitude; 0 gives -inf."""
    x = abs(x)
    return -math.inf if x == 0 else 20.0 * math.log10(x)


# ---- Charge balance ---------------------------------------------------------
@dataclass(frozen=True)
class Response:
    """Phasors per volt of source EMF: the pin, its current and the four outputs."""
    v_pin: complex
    i_pin: complex
    outputs: tuple

    @property
    def z_in(self):
        return self.v_pin / self.i_pin

    @property
    def i(self):
        return self.outputs[0] - self.outputs[2]

    @property
    def q(self):
        return self.outputs[1] - self.outputs[3]

    @property
    def gain(self):
        """Smaller of |I| and |Q| over the pin's amplitude."""
        return min(abs(self.i), abs(self.q)) / abs(self.v_pin)

    @property
    def gain_db(self):
        return db(self.gain)

    @property
    def quadrature_deg(self):
        """Phase of Q minus phase of I; +90 for the wanted sideband."""
        return math.degrees(cmath.phase(self.q / self.i))


def response(n, r_a, r_sw, r_b, c_b, f_if, on=(True,) * WINDOWS):
    """The mixer driven by a source of 1 V EMF behind R_a, from equation 4.1.

    Each output m takes charge only in its own quarter period, centred on
    m T_LO / 4, so a switch that never turns on (on[m] false) leaves its own
    output at zero and the pin open for that quarter. With every switch on this
    is equations 4.3 to 4.7 with R_B replaced by Z_B.
    """
    n = _harmonic(n)
    r_a, r_sw, r_b = _resistances(r_a, r_sw, r_b)
    z_b = z_baseband(r_b, c_b, f_if)
    if len(on) != WINDOWS or not all(isinstance(x, bool) for x in on):
        raise ModelError(f"on = {on!r}: four booleans, one per switch")
    if not any(on):
        raise ModelError("no switch turns on")
    if not all(on) and f_if == 0:
        # The image of the tone then falls on the tone itself.
        raise ModelError("a switch that never turns on needs a non-zero f_IF")

    r_aa = r_a + r_sw
    weight = math.sin(n * math.pi / 4) / (n * math.pi)
    held = 4.0 * z_b / (z_b + 4.0 * r_aa)

    outputs = []
    current = 0j
    for m, active in enumerate(on):
        turn = cmath.exp(1j * m * n * math.pi / 2)
        out = held * weight * turn if active else 0j
        outputs.append(out)
        if active:
            current += (0.25 - out * weight / turn) / r_aa

    if f_if < 0:
        # The outputs turn at -|f_IF|; as phasors at |f_IF| they are conjugated.
        outputs = [out.conjugate() for out in outputs]
    return Response(v_pin=1.0 - r_a * current, i_pin=current, outputs=tuple(outputs))
