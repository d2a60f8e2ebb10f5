# ----------------------------------------------------------------------------
# design_point.py  Mixer design point, choice of R_B and fault check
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

# The same sketch read Re(Z_in) about 10 Ohm above the model at ss_hot with 40 ps
# gate edges. R_B is chosen between the S11 optima with and without that shift.
EDGE_ALLOWANCE = {"ss_hot": 10.0}             # Ohm in series with Z_in
R_B_SEARCH     = (50, 400)                    # Ohm at tt, whole ohms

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


def evaluate(c, r_sw=None, on=ALL_ON, allowance=0.0):
    """Gain and S11 at each f_LO of the rows, for a corner's loads and RF node.

    allowance is a resistance in series with the model's Z_in, ahead of C_RF.
    """
    r_sw = c.r_sw if r_sw is None else r_sw
    response = model.response(1, R_SOURCE, r_sw, c.r_b, c.c_b, F_IF, on=on)
    z_in = response.z_in + allowance
    points = []
    for f_lo in F_LO:
        z = model.with_shunt(z_in, c.c_rf, f_lo + F_IF)
        points.append(Point(f_lo, response.gain_db, model.db(model.s11(z, R_SOURCE)), z_in))
    return points


def cases(c):
    """The clean design, the switch cut to a quarter, and P1's switch never on."""
    return {
        "clean": (c.r_sw, evaluate(c)),
        "quarter": (QUARTER * c.r_sw, evaluate(c, r_sw=QUARTER * c.r_sw)),
        "dead": (c.r_sw, evaluate(c, on=DEAD)),
    }


# ---- Design conditions ------------------------------------------------------
def check(corners=CORNERS):
    """Every design condition of the clean mixer that fails, one line each; empty when all hold."""
    failures = []
    gain_least = GAIN_MIN_DB + GAIN_MARGIN_DB
    s11_most = S11_MAX_DB - S11_MARGIN_DB
    for c in corners:
        for p in evaluate(c):
            where = f"{c.name}, f_LO {p.f_lo / 1e9:.3f} GHz"
            if not p.gain_db >= gain_least:
                failures.append(f"clean gain {p.gain_db:.2f} dB at {where}: under {gain_least:.1f} dB")
            if not p.s11_db <= s11_most:
                failures.append(f"clean S11 {p.s11_db:.2f} dB at {where}: over {s11_most:.1f} dB")
    return failures


def with_r_b(r_b_tt, corners=CORNERS):
    """The corners with R_B at tt set to r_b_tt and the others scaled with it."""
    tt = corner("tt")
    return tuple(replace(c, r_b=r_b_tt * c.r_b / tt.r_b) for c in corners)


# ---- Choice of R_B ----------------------------------------------------------
def worst_s11(corners=CORNERS, allowance=False):
    """Highest S11 over the corners and f_LO of the rows, with the edge allowance when asked."""
    return max(p.s11_db for c in corners
               for p in evaluate(c, allowance=EDGE_ALLOWANCE.get(c.name, 0.0) if allowance else 0.0))


def best_r_b(allowance=False, low=R_B_SEARCH[0], high=R_B_SEARCH[1]):
    """R_B at tt, in whole ohms, at which the worst-corner S11 is lowest.

    An optimum at either end of the search lies outside it, and is refused.
    """
    found = min(range(low, high + 1), key=lambda r: worst_s11(with_r_b(float(r)), allowance))
    if found in (low, high):
        raise model.ModelError(f"the worst-corner S11 is lowest at the end of the search, {found} Ohm:"
                               f" no optimum between {low} and {high} Ohm")
    return found


def check_choice(corners=CORNERS):
    """R_B at tt must lie between the S11 optima with and without the edge allowance."""
    low, high = sorted((best_r_b(allowance=True), best_r_b()))
    r_b = next(c.r_b for c in corners if c.name == "tt")
    if low <= r_b <= high:
        return []
    return [f"R_B {r_b:.1f} Ohm at tt: outside {low} to {high} Ohm, the worst-corner S11 optima with and"
            " without the edge allowance"]


# ---- Planted faults ---------------------------------------------------------
# The faults are checked on the design chosen for its rows and never bound it.
# A fault that the model does not catch stays in signoff/pending as not caught.
def fault_misses(corners=CORNERS):
    """Every fault case that the model does not put past its row by FAULT_MARGIN_DB, one line each."""
    misses = []
    gain_fault = GAIN_MIN_DB - FAULT_MARGIN_DB
    s11_fault = S11_MAX_DB + FAULT_MARGIN_DB
    for c in corners:
        if c.name not in FAULT_CORNERS:
            continue
        found = cases(c)
        for p in found["quarter"][1]:
            where = f"{c.name}, f_LO {p.f_lo / 1e9:.3f} GHz"
            if not p.gain_db <= gain_fault:
                misses.append(f"quarter-width gain {p.gain_db:.2f} dB at {where}: not under {gain_fault:.1f} dB")
            if not p.s11_db >= s11_fault:
                misses.append(f"quarter-width S11 {p.s11_db:.2f} dB at {where}: not over {s11_fault:.1f} dB")
        for p in found["dead"][1]:
            where = f"{c.name}, f_LO {p.f_lo / 1e9:.3f} GHz"
            if not p.gain_db <= gain_fault:
                misses.append(f"dead-switch gain {p.gain_db:.2f} dB at {where}: not under {gain_fault:.1f} dB")
    return misses


def fault_window(low=R_B_SEARCH[0], high=R_B_SEARCH[1]):
    """Least and greatest R_B at tt, in whole ohms, at which the model catches every fault."""
    held = [r for r in range(low, high + 1) if not fault_misses(with_r_b(float(r)))]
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


def table_conditions():
    gain_least = GAIN_MIN_DB + GAIN_MARGIN_DB
    s11_most = S11_MAX_DB - S11_MARGIN_DB
    every = ", ".join(c.name for c in CORNERS)
    return ["| condition | corners | limit |", "|---|---|---|",
            f"| clean gain | {every} | {gain_least:.0f} dB or more ({GAIN_MARGIN_DB:.0f} dB above the row) |",
            f"| clean S11 | {every} | {s11_most:.0f} dB or less ({S11_MARGIN_DB:.0f} dB below the row) |",
            f"| R_B at tt | {every} | between the worst-corner S11 optima with and without the edge allowance |"]


def table_fault_conditions():
    gain_fault = GAIN_MIN_DB - FAULT_MARGIN_DB
    s11_fault = S11_MAX_DB + FAULT_MARGIN_DB
    where = ", ".join(FAULT_CORNERS)
    return ["| fault | corners | caught when |", "|---|---|---|",
            f"| quarter-width gain | {where} | {gain_fault:.0f} dB or less ({FAULT_MARGIN_DB:.0f} dB below the row) |",
            f"| quarter-width S11 | {where} | {s11_fault:.0f} dB or more ({FAULT_MARGIN_DB:.0f} dB above the row) |",
            f"| dead-switch gain | {where} | {gain_fault:.0f} dB or less |"]


def sweep_values():
    """R_B at tt for the sweeps: round values, both optima and the chosen R_B."""
    chosen = corner("tt").r_b
    return sorted({100.0, 125.0, float(best_r_b(allowance=True)), chosen, float(best_r_b()), 175.0, 200.0})


def table_choice(values=None):
    """Worst-corner S11 and gain and the noise figure at tt, against R_B at tt."""
    lines = ["| R_B at tt | worst S11 | worst S11, edge allowance | least gain | noise figure, tt |",
             "|---|---|---|---|---|"]
    for r_tt in sweep_values() if values is None else values:
        corners = with_r_b(r_tt)
        gain = min(p.gain_db for c in corners for p in evaluate(c))
        tt = corners[0]
        nf = 10 * math.log10(model.noise_factor(1, R_SOURCE, tt.r_sw, tt.r_b))
        lines.append(f"| {r_tt:.1f} Ohm | {worst_s11(corners):.2f} dB | {worst_s11(corners, allowance=True):.2f} dB | "
                     f"{gain:+.2f} dB | {nf:.2f} dB |")
    return lines


def table_faults(values=None):
    """The fault cases at tt and mid-band, against R_B at tt."""
    lines = ["| R_B at tt | quarter gain, tt | quarter S11, tt | dead gain, tt |", "|---|---|---|---|"]
    mid = F_LO.index(2.441e9)
    for r_tt in sweep_values() if values is None else values:
        tt = with_r_b(r_tt)[0]
        quarter = evaluate(tt, r_sw=QUARTER * tt.r_sw)[mid]
        dead = evaluate(tt, on=DEAD)[mid]
        lines.append(f"| {r_tt:.1f} Ohm | {quarter.gain_db:+.2f} dB | {quarter.s11_db:.2f} dB | {dead.gain_db:+.2f} dB |")
    return lines


def table_noise():
    lines = ["| corner | R_sw | R_B | noise factor | noise figure |", "|---|---|---|---|---|"]
    for c in CORNERS:
        f = model.noise_factor(1, R_SOURCE, c.r_sw, c.r_b)
        lines.append(f"| {c.name} | {c.r_sw:.2f} Ohm | {c.r_b:.1f} Ohm | {f:.3f} | {10 * math.log10(f):.2f} dB |")
    return lines


def tables():
    """The tables of doc/mixer.md, section 3, in the order they stand there."""
    return [table_inputs(), table_figures(), table_conditions(), table_choice(), table_noise(),
            table_fault_conditions(), table_faults(), table_figures(tuple(schematic(c) for c in CORNERS))]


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

    print("\n\n".join("\n".join(t) for t in tables()))
    print()
    low, high = best_r_b(allowance=True), best_r_b()
    print(f"worst-corner S11 lowest at R_B = {high} Ohm at tt, {low} Ohm with the edge allowance;"
          f" R_B is {corner('tt').r_b:.1f} Ohm")
    window = fault_window()
    print("faults caught by the model for R_B at tt: "
          + ("none" if window is None else f"{window[0]} to {window[1]} Ohm"))
    misses = fault_misses()
    for line in misses:
        print(f"NOT CAUGHT {line}")
    print("faults: " + (f"{len(misses)} not caught, they stay in signoff/pending" if misses else "caught"))
    failures = check() + check_choice()
    for line in failures:
        print(f"FAIL {line}")
    print("design conditions: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
