# ----------------------------------------------------------------------------
# replay.py  Wall-clock replay of one whole mixer sign-off
# ----------------------------------------------------------------------------
# Usage: python benches/char/replay.py STUDY_TXT [CORES]
import heapq
import math
import re
import sys
from pathlib import Path

# ---- Run table --------------------------------------------------------------
# Decks of `signoff run signoff/mixer.toml`, from "Suiro architecture" 6.5.
# Each deck is (count, [(kind, microseconds)]); its runs go one after another.
F_LO       = 2.441e9
PERIODS    = 8
PHASES     = 3
RECORD_US  = 1.03
CORNERS    = 3
SAMPLES    = 40
FLO_POINTS = 3
MIXER_FAULTS = 5
BUDGET_MIN = 40.0


class ReplayError(Exception):
    """A study figure the replay cannot use."""


def study_figures(path):
    """The `name = number` lines of a step_study.py report."""
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"missing study report {path}")
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^(\w+) = (\S+)", line)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise ReplayError(f"figure {m.group(1)} in {path} is not a number: {m.group(2)}") from None
    return out


def choice(figs, bench):
    """Rate in CPU-min per us and the span in us of one snapshot run."""
    keys = [f"{bench}_cpu_min_per_us", f"{bench}_settle_ns", f"{bench}_windows"]
    missing = [k for k in keys if k not in figs]
    if missing:
        raise ReplayError(f"the study report has no {', '.join(missing)}")
    rate, settle, windows = (figs[k] for k in keys)
    if not (rate > 0 and settle >= 0 and windows >= 0) or not all(map(math.isfinite, (rate, settle, windows))):
        raise ReplayError(f"{bench}: rate {rate}, settling {settle} ns and {windows} windows are no run")
    return rate, (settle * 1e-3 + windows * PERIODS / F_LO * 1e6)


def decks(figs):
    """Main decks and fault decks as lists of CPU minutes."""
    rf_rate, rf_span = choice(figs, "rf")
    irr_rate, irr_span = choice(figs, "irr")
    rec_rate, _ = choice(figs, "iip3")
    rf = rf_rate * PHASES * rf_span
    irr = irr_rate * PHASES * irr_span
    record = rec_rate * RECORD_US
    main = (
        [rf] * (CORNERS * FLO_POINTS)                   # rf
        + [rf] * CORNERS                                # leak
        + [irr] * SAMPLES                               # irr
        + [record + rf] * CORNERS                       # iip3: record and in-band gain
        + [rf_rate * 0.05] * (2 * CORNERS)              # lopower and lo_start, 0.3 us in all
        + [rec_rate * 1.05, record + rf]                # noise and iip3_ib at tt
    )
    faults = [[rf] * (CORNERS * FLO_POINTS)] * 3 + [[irr] * SAMPLES]
    return main, faults


# ---- Schedule ---------------------------------------------------------------
def makespan(jobs, cores):
    """Longest-first list schedule of jobs (minutes) on cores; the last finish."""
    if cores != int(cores) or cores < 1:
        raise ReplayError(f"cores = {cores}: a whole number of at least 1")
    if any(not (j >= 0 and math.isfinite(j)) for j in jobs):
        raise ReplayError(f"job lengths {jobs} must be finite and not negative")
    finish = [0.0] * int(cores)
    for job in sorted(jobs, reverse=True):
        heapq.heapreplace(finish, finish[0] + job)
    return max(finish)


def replay(figs, cores):
    """Minutes of main checks, of faults, and in all."""
    main, faults = decks(figs)
    per_fault = max(1, cores // MIXER_FAULTS)
    main_min = makespan(main, cores)
    fault_min = max(makespan(f, per_fault) for f in faults)
    return main_min, fault_min, main_min + fault_min


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: replay.py STUDY_TXT [CORES]", file=sys.stderr)
        return 2
    try:
        cores = int(argv[2]) if len(argv) == 3 else 8
        figs = study_figures(argv[1])
        main_min, fault_min, total = replay(figs, cores)
        cpu = sum(decks(figs)[0]) + sum(sum(f) for f in decks(figs)[1])
    except (ReplayError, ValueError) as e:
        print(f"replay: {e}", file=sys.stderr)
        return 1
    print(f"cores = {cores}")
    print(f"cpu_min = {cpu:.4g} CPU-min")
    print(f"main_min = {main_min:.4g} min")
    print(f"faults_min = {fault_min:.4g} min")
    print(f"total_min = {total:.4g} min")
    print(f"headroom = {BUDGET_MIN / total:.3g} (cost factor that reaches {BUDGET_MIN:g} minutes)")
    print(f"replayed from {argv[1]} (simulation only; builds, extraction and DRC/LVS left out)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
