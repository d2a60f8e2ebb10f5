# ----------------------------------------------------------------------------
# step_study.py  Figures, errors and choices of the step study
# ----------------------------------------------------------------------------
# Usage: python benches/char/step_study.py RUN
import math
import sys
from pathlib import Path

from suiro import measure

# ---- Run conditions ---------------------------------------------------------
F_LO       = 2.441e9
F_IF       = 1e6
PERIODS    = 8                  # LO periods in a window
STEPS_PS   = (1, 2, 5, 10)
RELTOLS    = ("1e-3", "1e-4", "1e-5")
PHASES_DEG = (0, 120, 240)
SETTLE_NS  = (2, 4, 6, 8, 10, 12, 14, 16, 20, 25)
REF_SNAP   = (1, "1e-5", 30)    # step in ps, reltol, settling in ns
RECORDS    = ((1, "1e-3"), (2, "1e-3"), (5, "1e-3"), (10, "1e-3"), (2, "1e-4"), (5, "1e-4"), (10, "1e-4"))
REF_RECORD = (1, "1e-3")
ASIG       = 10e-3              # V
ATONE      = 63.2456e-3         # V
RECORD     = (30e-9, 1.03e-6)
TRACES     = measure.Traces()

# ---- Agreement with the reference -------------------------------------------
# Each bench takes the figures that its rows read.
TOL_DB     = 0.05
TOL_DEG    = 0.05
COST_NOISE = 0.10               # CPU times closer than this are not told apart
BENCHES = {
    "rf":   ("gain_db", "s11_db"),
    "irr":  ("ratio_db", "quadrature_deg"),
    "iip3": ("iip3_dbm",),
}


class StudyError(Exception):
    """A run output that cannot be read."""


# ---- Run outputs ------------------------------------------------------------
def figure(log, name):
    """A count or time that an ngspice log prints as `name = number`."""
    try:
        value = measure.log_figure(log, name)
    except measure.MeasureError as e:
        raise StudyError(str(e)) from None
    if value < 0:
        raise StudyError(f"figure {name} in {log} is not a count or time: {value}")
    return value


def cost(folder):
    """CPU seconds, time points and simulated seconds of one run."""
    log = Path(folder) / "step_lo.log"
    return {
        "cpu_s": figure(log, "Total analysis time (seconds)"),
        "points": figure(log, "Transient timepoints"),
        "stop_s": figure(log, "tend_ns") * 1e-9,
    }


# ---- Agreement ---------------------------------------------------------------
def errors(fig, ref):
    """Distance of each figure from the reference, in its own unit."""
    return {k: abs(fig[k] - ref[k]) for k in ref}


def worst(err, bench):
    """Largest error of the bench's figures, as a fraction of its tolerance."""
    return max(err[key] / (TOL_DEG if key.endswith("_deg") else TOL_DB) for key in BENCHES[bench])


def agrees(err, bench):
    """True when every figure of the bench lies within its tolerance."""
    value = worst(err, bench)
    return math.isfinite(value) and value <= 1


def choose(candidates, bench):
    """The deck that the bench runs; None when no candidate qualifies.

    Each candidate holds its step, reltol, settle, windows, errors (err) and
    CPU seconds for one deck (cpu_s). A step and reltol qualify when every
    three-window candidate of theirs agrees, because the extrapolation takes
    out the settling and leaves the numerical error; with no such candidate,
    every candidate of theirs must agree. A settling qualifies when it and
    every longer settling with the same windows agree. Of the qualifying
    decks, those within COST_NOISE of the cheapest count as equal, and the
    one whose step and reltol have the smallest worst error is taken.
    """
    configs = {}
    for c in candidates:
        configs.setdefault((c["step"], c["reltol"]), []).append(c)
    qualified = []
    for group in configs.values():
        judged = [c for c in group if c["windows"] == 3] or group
        if not all(agrees(c["err"], bench) for c in judged):
            continue
        error = max(worst(c["err"], bench) for c in judged)
        for c in group:
            later = [d for d in group if d["windows"] == c["windows"] and d["settle"] >= c["settle"]]
            if all(agrees(d["err"], bench) for d in later):
                qualified.append((c, error))
    if not qualified:
        return None
    cheapest = min(c["cpu_s"] for c, _ in qualified)
    near = [(c, e) for c, e in qualified if c["cpu_s"] <= cheapest * (1 + COST_NOISE)]
    return min(near, key=lambda ce: (ce[1], ce[0]["cpu_s"]))[0]


# ---- Report -----------------------------------------------------------------
def unit(key):
    return "degrees" if key.endswith("_deg") else "dBm" if key.endswith("_dbm") else "dB"


def snapshot_figures(waves, settle_ns, windows):
    """Figures and phasors of three phase-stepped runs."""
    p = measure.stepped(waves, F_LO, F_IF, settle_ns * 1e-9, PERIODS, windows, PHASES_DEG, TRACES)
    return measure.mixer_figures(p), p


def read_run(folder, stop):
    c = cost(folder)
    if c["stop_s"] < stop * (1 - 1e-9):
        raise StudyError(f"{folder}: transient ended at {c['stop_s']} s, before {stop} s")
    return c, measure.read_raw(folder / "step_lo.raw", TRACES.names)


def report(run):
    run = Path(run)
    lines = []
    t_w = PERIODS / F_LO

    def put(name, value, u=""):
        if not math.isfinite(value):
            raise StudyError(f"figure {name} is not finite")
        lines.append(f"{name} = {value:.6g} {u}".rstrip())

    # Snapshot runs
    last = max(SETTLE_NS + (REF_SNAP[2],))
    figs, rate, reference = {}, {}, None
    for reltol in RELTOLS:
        for step in STEPS_PS:
            tag = f"snap_{step}ps_{reltol}"
            runs = [read_run(run / f"{tag}_{p}", last * 1e-9 + t_w) for p in PHASES_DEG]
            for p, (c, _) in zip(PHASES_DEG, runs):
                put(f"{tag}_{p}_cpu_s", c["cpu_s"], "s")
                put(f"{tag}_{p}_points_per_lo", c["points"] / (c["stop_s"] * F_LO), "points")
            cpu = sum(c["cpu_s"] for c, _ in runs)
            sim = sum(c["stop_s"] for c, _ in runs)
            rate[step, reltol] = cpu / sim
            put(f"{tag}_cpu_min_per_us", rate[step, reltol] / 60 * 1e-6, "CPU-min/us")
            put(f"{tag}_points_per_lo", sum(c["points"] for c, _ in runs) / (sim * F_LO), "points")
            waves = [w for _, w in runs]
            stop = min(c["stop_s"] for c, _ in runs)
            for settle in SETTLE_NS:
                for windows in (1, 3):
                    if settle * 1e-9 + windows * t_w <= stop:
                        figs[step, reltol, settle, windows] = snapshot_figures(waves, settle, windows)[0]
            if (step, reltol) == REF_SNAP[:2]:
                fig, phasors = snapshot_figures(waves, REF_SNAP[2], 1)
                reference = fig, phasors
    if reference is None:
        raise StudyError(f"no reference run {REF_SNAP}")
    ref, ref_phasors = reference
    for key, value in ref.items():
        put(f"reference_{key}", value, unit(key))

    # Errors against the reference, and the cheapest agreeing deck of each bench
    candidates = []
    for (step, reltol, settle, windows), fig in sorted(figs.items()):
        err = errors(fig, ref)
        span = settle * 1e-9 + windows * t_w
        candidates.append({"step": step, "reltol": reltol, "settle": settle, "windows": windows, "err": err,
                           "cpu_s": rate[step, reltol] * span * len(PHASES_DEG), "rate": rate[step, reltol]})
        tag = f"snap_{step}ps_{reltol}_{settle}ns_{windows}w"
        for key, value in err.items():
            put(f"{tag}_{key}_error", value, unit(key))

    # Two-tone records, referred by the reference's in-band gain
    p_in = measure.available_dbm(ATONE)
    gain = [ref_phasors["I"] / ASIG, ref_phasors["Q"] / ASIG]
    put("record_p_in_dbm", p_in, "dBm")
    put("reference_gain_i_per_emf_db", measure.db(gain[0]), "dB")
    put("reference_gain_q_per_emf_db", measure.db(gain[1]), "dB")
    iip3, records = {}, []
    for step, reltol in RECORDS:
        tag = f"record_{step}ps_{reltol}"
        c, w = read_run(run / tag, RECORD[1])
        t = w["time"]
        im3 = [measure.coherent_dft(t, w[TRACES.bbip] - w[TRACES.bbin], F_IF, *RECORD),
               measure.coherent_dft(t, w[TRACES.bbqp] - w[TRACES.bbqn], F_IF, *RECORD)]
        iip3[step, reltol] = measure.iip3_dbm(p_in, im3, gain)
        put(f"{tag}_im3_i_uv", abs(im3[0]) * 1e6, "uV")
        put(f"{tag}_im3_q_uv", abs(im3[1]) * 1e6, "uV")
        put(f"{tag}_iip3_dbm", iip3[step, reltol], "dBm")
        put(f"{tag}_cpu_s", c["cpu_s"], "s")
        put(f"{tag}_cpu_min_per_us", c["cpu_s"] / c["stop_s"] / 60 * 1e-6, "CPU-min/us")
        put(f"{tag}_points_per_lo", c["points"] / (c["stop_s"] * F_LO), "points")
        records.append({"step": step, "reltol": reltol, "settle": RECORD[0] * 1e9, "windows": 0,
                        "cpu_s": c["cpu_s"], "rate": c["cpu_s"] / c["stop_s"], "iip3_dbm": iip3[step, reltol]})
    for r in records:
        r["err"] = errors({"iip3_dbm": r["iip3_dbm"]}, {"iip3_dbm": iip3[REF_RECORD]})
        put(f"record_{r['step']}ps_{r['reltol']}_iip3_error", r["err"]["iip3_dbm"], "dB")

    for bench in BENCHES:
        pick = choose(records if bench == "iip3" else candidates, bench)
        if pick is None:
            raise StudyError(f"{bench}: no step and window agrees with the reference")
        put(f"{bench}_step_ps", pick["step"], "ps")
        put(f"{bench}_reltol", float(pick["reltol"]))
        put(f"{bench}_settle_ns", pick["settle"], "ns")
        put(f"{bench}_windows", pick["windows"])
        put(f"{bench}_cpu_min_per_us", pick["rate"] / 60 * 1e-6, "CPU-min/us")

    lines.append(f"made by run {run} (ngspice batch, one thread a run)")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: step_study.py RUN", file=sys.stderr)
        return 2
    try:
        lines = report(argv[1])
    except (StudyError, measure.MeasureError) as e:
        print(f"step_study: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
