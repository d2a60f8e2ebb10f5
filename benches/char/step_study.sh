#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# step_study.sh  Time step and settling window study of the mixer benches
# ----------------------------------------------------------------------------
# Usage: bash benches/char/step_study.sh [JOBS]
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"

# ---- Inputs -----------------------------------------------------------------
NAME=step_study
source benches/char/kit.sh
PY=$ROOT/.venv/bin/python
JOBS=${1:-4}
CELLS="quad nor2 inv inv_drive"
SNAP_STEPS="1 2 5 10"             # ps
RELTOLS="1e-3 1e-4 1e-5"
PHASES="0 120 240"
RECORDS="1:1e-3 2:1e-3 5:1e-3 10:1e-3 2:1e-4 5:1e-4 10:1e-4"
SNAP_STOP=34e-9      # the latest window starts at 30 ns
RECORD_STOP=1.03e-6  # 30 ns of settling and one IF period
ASIG=10e-3           # V, the 1 MHz tone of the snapshots
ATONE=63.2456e-3     # V, -20 dBm available per out-of-band tone

for f in step_lo.sp step_study.py; do [ -s "benches/char/$f" ] || die "missing benches/char/$f"; done
[ -x "$PY" ] || die "missing $PY (run: make venv)"
command -v signoff >/dev/null || die "signoff not found"
[[ "$JOBS" =~ ^[1-9][0-9]*$ ]] || die "JOBS = $JOBS: a whole number of at least 1"

# ---- Extraction -------------------------------------------------------------
RUN=build/char/step/$(date -u +%Y%m%dT%H%M%SZ)
mkdir -p "$RUN"
if ! signoff extract signoff/primitives.toml $CELLS --to "$RUN/netlist" --out "$RUN/signoff" \
        >"$RUN/extract.log" 2>&1; then
    cat "$RUN/extract.log" >&2
    die "signoff extract failed"
fi
for cell in $CELLS; do
    head -n 1 "$RUN/netlist/$cell.spice" 2>/dev/null | grep -q "^\* $cell, extracted by" \
        || { cat "$RUN/extract.log" >&2; die "signoff extract wrote no $RUN/netlist/$cell.spice"; }
done

# ---- Run folders ------------------------------------------------------------
# snap_STEPps_RELTOL_PHASE: the 1 MHz tone at one source phase
# record_STEPps_RELTOL: the two out-of-band tones
make_folder() {
    local folder=$1 step=$2 reltol=$3 theta=$4 asig=$5 atone=$6 stop=$7
    mkdir -p "$folder"
    cp "$KIT_NGSPICE/.spiceinit" benches/char/step_lo.sp "$folder/"
    for cell in $CELLS; do cp "$RUN/netlist/$cell.spice" "$folder/"; done
    "$PY" -m suiro.design_point --spice tt >"$folder/corner.inc" || die "no corner lines for tt"
    printf '.options reltol=%s\n.param theta=%s asig=%s atone=%s tmax=%se-12 tstop=%s\n' \
        "$reltol" "$theta" "$asig" "$atone" "$step" "$stop" >"$folder/run.inc"
}

# Longest runs first
FOLDERS=()
for record in $RECORDS; do
    step=${record%%:*}
    reltol=${record#*:}
    folder=$RUN/record_${step}ps_$reltol
    make_folder "$folder" "$step" "$reltol" 0 0 "$ATONE" "$RECORD_STOP"
    FOLDERS+=("$folder")
done
for reltol in $(echo $RELTOLS | tr ' ' '\n' | sort -g); do
    for step in $SNAP_STEPS; do
        for theta in $PHASES; do
            folder=$RUN/snap_${step}ps_${reltol}_$theta
            make_folder "$folder" "$step" "$reltol" "$theta" "$ASIG" 0 "$SNAP_STOP"
            FOLDERS+=("$folder")
        done
    done
done

# ---- Simulations ------------------------------------------------------------
# The runs share the cores, one thread each.
export -f run_ngspice die
export NAME
printf '%s\n' "${FOLDERS[@]}" \
    | xargs -P "$JOBS" -I{} bash -c 'run_ngspice "$1" step_lo.sp step_lo' _ {}

# ---- Figures ----------------------------------------------------------------
"$PY" benches/char/step_study.py "$RUN" | tee "$RUN/step_study.txt"

# Only a run whose figures were read becomes latest
ln -sfn "$(basename "$RUN")" build/char/step/latest
