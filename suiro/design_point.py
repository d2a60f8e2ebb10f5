# ----------------------------------------------------------------------------
# design_point.py  Mixer design point and sizing conditions
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, replace

from suiro import model

# ---- Bench conditions -------------------------------------------------------
R_SOURCE    = 50.0                            # Ohm
F_IF        = 1e6                             # Hz
F_LO        = (2.399e9, 2.441e9, 2.482e9)     # Hz
GAIN_MIN_DB = -3.0                            # mixer.limits.toml, gain
S11_MAX_DB  = -10.0                           # mixer.limits.toml, s11

# ---- Margins ----------------------------------------------------------------
# The model leaves out the edges of a real driver, which cost several dB of S11
# at ss_hot in a plan sketch (design review E8); the margins hold that back.
GAIN_MARGIN_DB  = 3.0
S11_MARGIN_DB   = 5.0
FAULT_MARGIN_DB = 1.0

QUARTER = 4.0                                 # R_sw of the quarter-width switch
DEAD    = (True, False, True, True)           # P1's switch never on
ALL_ON  = (True, True, True, True)
FAULT_CORNERS = ("tt", "ss_hot")


# ---- Corners ----------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    temp: float              # C
    vdd: float               # V
    r_sw: float              # Ohm, quad_ron of the extracted quad
    r_b: float               # Ohm, resarray B
    c_b: float               # F, caparray_30p with its wiring
    c_rf: float              # F, extracted quad's RF node with one gate on
    r_sw_schematic: float    # Ohm, the schematic quad
    c_rf_schematic: float    # F, the schematic quad


# R_sw: doc/quad.md section 4, the 40 um rows. R_B: doc/resarray.md section 8.
# C_B: 50 units of doc/caparray.md section 6 plus 88.9 fF of wiring (section 8).
# C_RF: crf_on of lti_check.sh, doc/mixer.md section 4.
CORNERS = (
    Corner("tt",      "mos_tt", 27.0,  1.20, 20.08, 149.226, 30.2489e-12, 140.8e-15, 15.54, 116.1e-15),
    Corner("ss_hot",  "mos_ss", 85.0,  1.08, 25.99, 164.410, 33.2559e-12, 146.5e-15, 21.45, 116.9e-15),
    Corner("ff_cold", "mos_ff", -40.0, 1.32, 17.07, 134.620, 27.2424e-12, 136.8e-15, 12.54, 116.3e-15),
)


def corner(name):
    for c in CORNERS:
        if c.name == name:
            return c
    raise model.ModelError(f"no corner {name!r}; corners are {', '.join(c.name for c in CORNERS)}")


def schematic(c):
    """The corner with the schematic quad's R_sw and RF node in place of the extracted ones."""
    return replace(c, r_sw=c.r_sw_schematic, c_rf=c.c_rf_schematic)


# ---- Figures ----------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    f_lo: float
    gain_db: float
    s11_db: float
    z_in: complex


def evaluate(c, r_sw=None, on=ALL_ON):
    """Gain and S11 at each f_LO of the rows, for a corner's loads and RF node."""
    r_sw = c.r_sw if r_sw is None else r_sw
    response = model.response(1, R_SOURCE, r_sw, c.r_b, c.c_b, F_IF, on=on)
    points = []
    for f_lo in F_LO:
        z = model.with_shunt(response.z_in, c.c_rf, f_lo + F_IF)
        points.append(Point(f_lo, response.gain_db, model.db(model.s11(z, R_SOURCE)), response.z_in))
    return points


def cases(c):
    """The clean design and the two planted faults that must miss gain or S11."""
    return {
        "clean": (c.r_sw, evaluate(c)),
        "quarter": (QUARTER * c.r_sw, evaluate(c, r_sw=QUARTER * c.r_sw)),
        "dead": (c.r_sw, evaluate(c, on=DEAD)),
    }


# ---- Sizing conditions ------------------------------------------------------
def check(corners=CORNERS):
    """Every sizing condition that fails, as one line each; empty when all hold."""
    failures = []
    gain_least = GAIN_MIN_DB + GAIN_MARGIN_DB
    s11_most = S11_MAX_DB - S11_MARGIN_DB
    gain_fault = GAIN_MIN_DB - FAULT_MARGIN_DB
    s11_fault = S11_MAX_DB + FAULT_MARGIN_DB
    for c in corners:
        found = cases(c)
        for p in found["clean"][1]:
            where = f"{c.name}, f_LO {p.f_lo / 1e9:.3f} GHz"
            if not p.gain_db >= gain_least:
                failures.append(f"clean gain {p.gain_db:.2f} dB at {where}: under {gain_least:.1f} dB")
            if not p.s11_db <= s11_most:
                failures.append(f"clean S11 {p.s11_db:.2f} dB at {where}: over {s11_most:.1f} dB")
        if c.name not in FAULT_CORNERS:
            continue
        for p in found["quarter"][1]:
            where = f"{c.name}, f_LO {p.f_lo / 1e9:.3f} GHz"
            if not p.gain_db <= gain_fault:
                failures.append(f"quarter-width gain {p.gain_db:.2f} dB at {where}: not under {gain_fault:.1f} dB")
            if not p.s11_db >= s11_fault:
                failures.append(f"quarter-width S11 {p.s11_db:.2f} dB at {where}: not over {s11_fault:.1f} dB")
        for p in found["dead"][1]:
            where = f"{c.name}, f_LO {p.f_lo / 1e9:.3f} GHz"
            if not p.gain_db <= gain_fault:
                failures.append(f"dead-switch gain {p.gain_db:.2f} dB at {where}: not under {gain_fault:.1f} dB")
    return failures


def with_r_b(r_b_tt, corners=CORNERS):
    """The corners with R_B at tt set to r_b_tt and the others scaled with it."""
    tt = corner("tt")
    return tuple(replace(c, r_b=r_b_tt * c.r_b / tt.r_b) for c in corners)


def r_b_window(low=50, high=400):
    """Least and greatest R_B at tt, in whole ohms, for which every condition holds."""
    held = [r for r in range(low, high + 1) if not check(with_r_b(float(r)))]
    if not held:
        return None
    return held[0], held[-1]


# ---- Tables -----------------------------------------------------------------
def _ohm(z):
    return f"{z.real:.1f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} Ohm"


def table_inputs():
    lines = ["| corner | R_sw, extracted | R_B | C_B | C_RF, extracted | R_sw, schematic | C_RF, schematic |",
             "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        lines.append(f"| {c.name} | {c.r_sw:.2f} Ohm | {c.r_b:.3f} Ohm | {c.c_b * 1e12:.2f} pF | "
                     f"{c.c_rf * 1e15:.1f} fF | {c.r_sw_schematic:.2f} Ohm | {c.c_rf_schematic * 1e15:.1f} fF |")
    return lines


def table_figures(corners=CORNERS):
    head = " | ".join(f"S11, {f / 1e9:.3f} GHz" for f in F_LO)
    lines = [f"| corner | case | R_sw | Z_in | gain | {head} |", "|---|---|---|---|---|" + "---|" * len(F_LO)]
    for c in corners:
        for case, (r_sw, points) in cases(c).items():
            s11 = " | ".join(f"{p.s11_db:.2f} dB" for p in points)
            lines.append(f"| {c.name} | {case} | {r_sw:.2f} Ohm | {_ohm(points[0].z_in)} | "
                         f"{points[0].gain_db:+.2f} dB | {s11} |")
    return lines


def table_noise():
    lines = ["| corner | R_sw | R_B | noise factor | noise figure |", "|---|---|---|---|---|"]
    for c in CORNERS:
        f = model.noise_factor(1, R_SOURCE, c.r_sw, c.r_b)
        lines.append(f"| {c.name} | {c.r_sw:.2f} Ohm | {c.r_b:.1f} Ohm | {f:.3f} | {10 * math.log10(f):.2f} dB |")
    return lines


def table_sweep(values=(100.0, 125.0, 149.226, 175.0, 200.0)):
    """R_B at tt scaled to each corner: clean at ss_hot, faults at tt, mid-band."""
    lines = ["| R_B at tt | clean gain, ss_hot | clean S11, ss_hot | quarter gain, tt | quarter S11, tt | dead gain, tt |",
             "|---|---|---|---|---|---|"]
    mid = F_LO.index(2.441e9)
    for r_tt in values:
        tt, ss = with_r_b(r_tt)[:2]
        clean = evaluate(ss)[mid]
        quarter = evaluate(tt, r_sw=QUARTER * tt.r_sw)[mid]
        dead = evaluate(tt, on=DEAD)[mid]
        lines.append(f"| {r_tt:.1f} Ohm | {clean.gain_db:+.2f} dB | {clean.s11_db:.2f} dB | "
                     f"{quarter.gain_db:+.2f} dB | {quarter.s11_db:.2f} dB | {dead.gain_db:+.2f} dB |")
    return lines


def spice(c):
    """Corner lines for an ngspice deck: models, temperature, supply and loads."""
    return [f"* corner {c.name}, written by python -m suiro.design_point --spice {c.name}",
            f".lib cornerMOSlv.lib {c.mos}",
            f".temp {c.temp:g}",
            f".param vdd={c.vdd:g} rb={c.r_b:g} cb={c.c_b:.6g}"]


# ---- Command line -----------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m suiro.design_point")
    parser.add_argument("--spice", metavar="CORNER", help="print the corner's lines for an ngspice deck")
    args = parser.parse_args(argv)
    if args.spice:
        try:
            print("\n".join(spice(corner(args.spice))))
        except model.ModelError as e:
            print(f"design_point: {e}", file=sys.stderr)
            return 2
        return 0

    print("\n".join(table_inputs()))
    print()
    print("\n".join(table_figures()))
    print()
    print("\n".join(table_figures(tuple(schematic(c) for c in CORNERS))))
    print()
    print("\n".join(table_noise()))
    print()
    print("\n".join(table_sweep()))
    window = r_b_window()
    print()
    print("R_B window at tt: " + ("none" if window is None else f"{window[0]} to {window[1]} Ohm"))
    failures = check()
    for line in failures:
        print(f"FAIL {line}")
    print("sizing conditions: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
