# ----------------------------------------------------------------------------
# lti_check.py  Ideal-pulse quad figures against the LTI model
# ----------------------------------------------------------------------------
# Usage: python benches/char/lti_check.py RUN
import math
import sys
from pathlib import Path

import numpy as np

from suiro import design_point, measure, model

# ---- Run conditions ---------------------------------------------------------
R_SOURCE  = 50.0
F_LO      = 2.441e9
F_IF      = 1e6
SETTLE    = 30e-9
WINDOW    = 1e-6
TRACES    = ("v(rf)", "i(vpin)", "v(out0)", "v(out1)", "v(out2)", "v(out3)")

# ---- Agreement --------------------------------------------------------------
GAIN_TOL_DB     = 0.5
Z_TOL           = 0.10
QUADRATURE_TOL  = 5.0       # degrees from +90
CHECKED         = "tt"


class CheckError(Exception):
    """A run output that cannot be read."""


# ---- Run outputs ------------------------------------------------------------
def figure(log, name):
    """The last `name = number` line of an ngspice log."""
    try:
        return measure.log_figure(log, name)
    except measure.MeasureError as e:
        raise CheckError(str(e)) from None


def cpu_seconds(path):
    """User CPU seconds that /usr/bin/time -f %U wrote."""
    path = Path(path)
    try:
        value = float(path.read_text().split()[-1])
    except (OSError, ValueError, IndexError):
        raise CheckError(f"unreadable CPU time in {path}") from None
    if not math.isfinite(value) or value < 0:
        raise CheckError(f"CPU time {value} in {path} is not a time")
    return value


def waves(raw):
    """Time and the traces of lti_quad.sp from its raw file."""
    try:
        return measure.read_raw(raw, TRACES)
    except measure.MeasureError as e:
        raise CheckError(str(e)) from None


# ---- Figures ----------------------------------------------------------------
def on_resistance(values):
    """Mean of the four switches and the spread, highest less lowest, in % of the mean."""
    if len(values) != 4 or not all(v > 0 for v in values):
        raise CheckError(f"on-resistances {values}: four values above 0")
    mean = sum(values) / 4
    return mean, (max(values) - min(values)) / mean * 100


def simulated(w, f_lo=F_LO, f_if=F_IF, t0=SETTLE, window=WINDOW):
    """Pin voltage and current at f_LO + f_IF and the four outputs at f_IF."""
    t = w["time"]
    t1 = t0 + window
    f_rf = f_lo + f_if
    v_pin = measure.phasor(t, w["v(rf)"], f_rf, t0, t1)
    i_pin = measure.phasor(t, w["i(vpin)"], f_rf, t0, t1)
    outputs = tuple(measure.phasor(t, w[f"v(out{k})"], f_if, t0, t1) for k in range(4))
    return model.Response(v_pin=v_pin, i_pin=i_pin, outputs=outputs)


def compare(sim, r_sw, r_b, c_b, c_rf, f_lo=F_LO, f_if=F_IF):
    """Figures of the run and of the model, and the disagreements."""
    mod = model.response(1, R_SOURCE, r_sw, r_b, c_b, f_if)
    f_rf = f_lo + f_if
    z_mod = model.with_shunt(mod.z_in, c_rf, f_rf)
    z_sim = sim.z_in
    fig = {
        "gain_sim_db": sim.gain_db,
        "gain_model_db": mod.gain_db,
        "gain_error_db": sim.gain_db - mod.gain_db,
        "zin_sim_re_ohm": z_sim.real,
        "zin_sim_im_ohm": z_sim.imag,
        "zin_model_re_ohm": z_mod.real,
        "zin_model_im_ohm": z_mod.imag,
        "zin_bare_re_ohm": mod.z_in.real,
        "zin_bare_im_ohm": mod.z_in.imag,
        "zin_error_pct": abs(z_sim - z_mod) / abs(z_mod) * 100,
        "zin_bare_error_pct": abs(z_sim - mod.z_in) / abs(mod.z_in) * 100,
        "s11_sim_db": model.db(model.s11(z_sim, R_SOURCE)),
        "s11_model_db": model.db(model.s11(z_mod, R_SOURCE)),
        "quadrature_sim_deg": sim.quadrature_deg,
        "quadrature_model_deg": mod.quadrature_deg,
        "iq_ratio_sim": abs(sim.q) / abs(sim.i),
    }
    misses = []
    if not abs(fig["gain_error_db"]) <= GAIN_TOL_DB:
        misses.append(f"gain {fig['gain_sim_db']:.3f} dB against the model's {fig['gain_model_db']:.3f} dB")
    if not fig["zin_error_pct"] <= Z_TOL * 100:
        misses.append(f"Z_in {z_sim:.2f} Ohm against the model's {z_mod:.2f} Ohm")
    if not abs(fig["quadrature_sim_deg"] - fig["quadrature_model_deg"]) <= QUADRATURE_TOL:
        misses.append(f"Q - I {fig['quadrature_sim_deg']:.2f} degrees against the model's {fig['quadrature_model_deg']:.2f}")
    return fig, misses


# ---- Report -----------------------------------------------------------------
def report(run):
    run = Path(run)
    lines, misses = [], []

    def put(name, value, unit=""):
        if not math.isfinite(value):
            raise CheckError(f"figure {name} is not finite")
        lines.append(f"{name} = {value:.6g} {unit}".rstrip())

    for view in ("extracted", "schematic"):
        for c in design_point.CORNERS:
            folder = run / f"{view}_{c.name}"
            mean, spread = on_resistance([figure(folder / "lti_ron.log", f"ron{k}_ohm") for k in range(4)])
            put(f"{view}_{c.name}_ron_ohm", mean, "Ohm")
            put(f"{view}_{c.name}_ron_spread_pct", spread, "%")
            for name in ("crf_on_ff", "crf_off_ff"):
                put(f"{view}_{c.name}_{name}", figure(folder / "lti_crf.log", name), "fF")

    for name in ("tt", "ss_hot"):
        c = design_point.corner(name)
        folder = run / f"schematic_{name}"
        r_sw, _ = on_resistance([figure(folder / "lti_ron.log", f"ron{k}_ohm") for k in range(4)])
        c_rf = figure(folder / "lti_crf.log", "crf_on_ff") * 1e-15
        end = figure(folder / "lti_quad.log", "tend_us") * 1e-6
        if end < SETTLE + WINDOW - 1e-12:
            raise CheckError(f"{folder}: transient ended at {end} s, before the window's end")
        put(f"schematic_{name}_tran_points", figure(folder / "lti_quad.log", "Transient timepoints"), "points")
        put(f"schematic_{name}_tran_cpu_s", cpu_seconds(folder / "lti_quad.time"), "s")
        fig, miss = compare(simulated(waves(folder / "lti_quad.raw")), r_sw, c.r_b, c.c_b, c_rf)
        for key, value in fig.items():
            unit = "dB" if key.endswith("_db") else "Ohm" if key.endswith("_ohm") else \
                   "%" if key.endswith("_pct") else "degrees" if key.endswith("_deg") else ""
            put(f"schematic_{name}_{key}", value, unit)
        if name == CHECKED:
            misses += miss
        else:
            for m in miss:
                lines.append(f"outside the tolerances at {name} (not gated): {m}")

    for m in misses:
        lines.append(f"FAIL at {CHECKED}: {m}")
    lines.append("lti_check = " + ("FAIL" if misses else "PASS"))
    lines.append(f"made by run {run} (ngspice batch, one thread)")
    return lines, not misses


def main(argv):
    if len(argv) != 2:
        print("usage: lti_check.py RUN", file=sys.stderr)
        return 2
    try:
        lines, ok = report(argv[1])
    except (CheckError, measure.MeasureError, model.ModelError) as e:
        print(f"lti_check: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
