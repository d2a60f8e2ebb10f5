# ----------------------------------------------------------------------------
# replay.py  Wall-clock replay of one whole mixer sign-off
# ----------------------------------------------------------------------------
# Usage: python benches/char/replay.py STUDY_TXT
import math
import re
import sys
from pathlib import Path

# ---- Run table --------------------------------------------------------------
# Decks of `signoff run signoff/mixer.toml`, from "Suiro architecture" 6.5.
# Each deck is one process, given as its CPU minutes; its runs go one after another.
F_LO       = 2.441e9
PERIODS    = 8
PHASES     = 3
RECORD_US  = 1.03
CORNERS    = 3
SAMPLES    = 40
FLO_POINTS = 3
MIXER_FAULTS = 5                # lo_driver_open_lvs simulates nothing
CORES      = 8
JOBS       = (8, 16, 24, 40)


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
def share(queues, slots, cores):
    """Wall time of job queues whose running jobs share the cores equally.

    Each queue runs up to its own number of slots at once, longest job first,
    and every running job advances at min(1, cores / running) CPU-minutes per
    minute. Returns the time when the last job ends and the longest wall time
    of any one job.
    """
    if cores <= 0 or not math.isfinite(cores):
        raise ReplayError(f"cores = {cores}: above 0")
    if len(slots) != len(queues) or any(n != int(n) or n < 1 for n in slots):
        raise ReplayError(f"slots {slots}: a whole number of at least 1 for each of {len(queues)} queues")
    for jobs in queues:
        if any(not (j >= 0 and math.isfinite(j)) for j in jobs):
            raise ReplayError(f"job lengths {jobs} must be finite and not negative")
    pending = [sorted(jobs) for jobs in queues]
    running = [[] for _ in queues]        # [remaining CPU-minutes, start time]
    now, longest = 0.0, 0.0
    while True:
        for q, jobs in enumerate(pending):
            while jobs and len(running[q]) < slots[q]:
                running[q].append([jobs.pop(), now])
        active = [job for q in running for job in q]
        if not active:
            return now, longest
        rate = min(1.0, cores / len(active))
        step = min(job[0] for job in active) / rate
        now += step
        for q in running:
            for job in q:
                job[0] -= step * rate
            for job in [j for j in q if j[0] <= 1e-12]:
                longest = max(longest, now - job[1])
                q.remove(job)


def replay(figs, jobs, cores=8):
    """Minutes of main checks, of faults, in all, and of the longest run."""
    if jobs != int(jobs) or jobs < 1:
        raise ReplayError(f"-j {jobs}: a whole number of at least 1")
    main, faults = decks(figs)
    per_fault = max(1, int(jobs) // MIXER_FAULTS)
    main_min, main_run = share([main], [int(jobs)], cores)
    fault_min, fault_run = share(faults, [per_fault] * len(faults), cores)
    return main_min, fault_min, main_min + fault_min, max(main_run, fault_run)


def main(argv):
    if len(argv) != 2:
        print("usage: replay.py STUDY_TXT", file=sys.stderr)
        return 2
    try:
        figs = study_figures(argv[1])
        main, faults = decks(figs)
        print(f"cpu_min = {sum(main) + sum(map(sum, faults)):.4g} CPU-min")
        for jobs in JOBS:
            main_min, fault_min, total, longest = replay(figs, jobs, CORES)
            print(f"j{jobs}_main_min = {main_min:.4g} min")
            print(f"j{jobs}_faults_min = {fault_min:.4g} min")
            print(f"j{jobs}_total_min = {total:.4g} min")
            print(f"j{jobs}_longest_run_min = {longest:.4g} min")
    except ReplayError as e:
        print(f"replay: {e}", file=sys.stderr)
        return 1
    print(f"replayed from {argv[1]} on {CORES} cores (simulation only; builds, extraction, DRC and LVS left out)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
