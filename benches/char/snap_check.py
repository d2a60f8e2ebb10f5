# ----------------------------------------------------------------------------
# snap_check.py  Snapshot figures against a whole-period DFT
# ----------------------------------------------------------------------------
# Usage: python benches/char/snap_check.py RUN
import math
import sys
from pathlib import Path

from suiro import measure

# ---- Run conditions ---------------------------------------------------------
F_LO    = 2.441e9
F_IF    = 1e6
PERIODS = 8
RECORD  = (30e-9, 1.03e-6)
SNAP_STOP = 44e-9
TRACES  = measure.Traces()

# ---- Agreement --------------------------------------------------------------
# Windows: name, settling in ns, windows, gated figures. rf and irr are the
# benches' own (doc/measure.md, section 5); one window after 25 ns is printed.
WINDOWS = (
    ("rf",     2, 3, ("gain_db", "s11_db")),
    ("irr",    2, 3, ("quadrature_deg",)),
    ("single", 25, 1, ()),
)
TOLERANCE = {"gain_db": 0.05, "s11_db": 0.5, "quadrature_deg": 0.05}


class CheckError(Exception):
    """A run output that cannot be read."""


# ---- Figures ----------------------------------------------------------------
def whole_period(w, f_lo=F_LO, f_if=F_IF, record=RECORD):
    """Pin phasors at f_LO + f_IF and I and Q at f_IF from one IF period."""
    t = w["time"]
    f_rf = f_lo + f_if
    return {
        "v": measure.coherent_dft(t, w[TRACES.pin_v], f_rf, *record),
        "i": measure.coherent_dft(t, w[TRACES.pin_i], f_rf, *record),
        "I": measure.coherent_dft(t, w[TRACES.bbip] - w[TRACES.bbin], f_if, *record),
        "Q": measure.coherent_dft(t, w[TRACES.bbqp] - w[TRACES.bbqn], f_if, *record),
    }


def stepped(waves, settle_ns, windows):
    """Phasors of the phase-stepped runs, from one window or three."""
    return measure.stepped(waves, F_LO, F_IF, settle_ns * 1e-9, PERIODS, windows, traces=TRACES)


def compare(snap, dft, gated):
    """Differences of the snapshot figures from the DFT's, and the misses."""
    diff = {k: snap[k] - dft[k] for k in TOLERANCE}
    misses = [f"{k} {snap[k]:.4f} against {dft[k]:.4f}" for k in gated if not abs(diff[k]) <= TOLERANCE[k]]
    return diff, misses


# ---- Report -----------------------------------------------------------------
def report(run):
    run = Path(run)
    lines, misses = [], []

    def put(name, value, unit=""):
        if not math.isfinite(value):
            raise CheckError(f"figure {name} is not finite")
        lines.append(f"{name} = {value:.6g} {unit}".rstrip())

    def unit(key):
        return "degrees" if key.endswith("_deg") else "dB"

    record = measure.read_raw(run / "record.raw", TRACES.names)
    if record["time"][-1] < RECORD[1] * (1 - 1e-9):
        raise CheckError(f"record ends at {record['time'][-1]} s, before {RECORD[1]} s")
    dft = measure.mixer_figures(whole_period(record))
    for key in TOLERANCE:
        put(f"dft_{key}", dft[key], unit(key))

    waves = [measure.read_raw(run / f"snap_{s:.0f}.raw", TRACES.names) for s in measure.STEPS_DEG]
    for w in waves:
        if w["time"][-1] < SNAP_STOP * (1 - 1e-9):
            raise CheckError(f"a snapshot run ends at {w['time'][-1]} s, before {SNAP_STOP} s")
    for name, settle, windows, gated in WINDOWS:
        snap = measure.mixer_figures(stepped(waves, settle, windows))
        diff, miss = compare(snap, dft, gated)
        tag = f"{name}_{settle}ns_{windows}w"
        for key in TOLERANCE:
            put(f"{tag}_{key}", snap[key], unit(key))
            put(f"{tag}_{key}_diff", diff[key], unit(key))
        misses += [f"{tag}: {m}" for m in miss]

    for m in misses:
        lines.append(f"FAIL {m}")
    lines.append("snap_check = " + ("FAIL" if misses else "PASS"))
    lines.append(f"made by run {run} (ngspice batch, one thread)")
    return lines, not misses


def main(argv):
    if len(argv) != 2:
        print("usage: snap_check.py RUN", file=sys.stderr)
        return 2
    try:
        lines, ok = report(argv[1])
    except (CheckError, measure.MeasureError) as e:
        print(f"snap_check: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
