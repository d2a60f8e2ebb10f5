#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lti_check.sh  Ideal-pulse quad against the LTI model
# ----------------------------------------------------------------------------
# Usage: bash benches/char/lti_check.sh
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"

# ---- Inputs -----------------------------------------------------------------
NAME=lti_check
source benches/char/kit.sh
PY=$ROOT/.venv/bin/python
DECKS="lti_ron.sp lti_crf.sp lti_quad.sp"
SCHEMATIC=build/netlist/quad.spice

[ -s "$SCHEMATIC" ] || die "missing schematic netlist $SCHEMATIC (run: make netlists)"
[ -s build/gds/quad.gds ] || die "missing layout build/gds/quad.gds (run: make gds)"
for d in $DECKS lti_check.py; do [ -s "benches/char/$d" ] || die "missing benches/char/$d"; done
[ -x "$PY" ] || die "missing $PY (run: make venv)"
command -v signoff >/dev/null || die "signoff not found"

# ---- Run folders ------------------------------------------------------------
# One folder per netlist and corner; the transients run on the schematic only.
RUN=build/char/lti/$(date -u +%Y%m%dT%H%M%SZ)
FOLDERS="schematic_tt schematic_ss_hot schematic_ff_cold extracted_tt extracted_ss_hot extracted_ff_cold"
TRANSIENTS="schematic_tt schematic_ss_hot"
mkdir -p "$RUN"

# Netlists and signoff's logs go into the run folder, so no shared folder under build/ is touched.
if ! signoff extract signoff/primitives.toml quad --to "$RUN/netlist" --out "$RUN/signoff" \
        >"$RUN/extract.log" 2>&1; then
    cat "$RUN/extract.log" >&2
    die "signoff extract failed"
fi
head -n 1 "$RUN/netlist/quad.spice" 2>/dev/null | grep -q "^\* quad, extracted by" \
    || { cat "$RUN/extract.log" >&2; die "signoff extract wrote no $RUN/netlist/quad.spice"; }

for folder in $FOLDERS; do
    view=${folder%%_*}
    corner=${folder#*_}
    mkdir -p "$RUN/$folder"
    cp "$KIT_NGSPICE/.spiceinit" "$RUN/$folder/.spiceinit"
    for d in $DECKS; do cp "benches/char/$d" "$RUN/$folder/$d"; done
    "$PY" -m suiro.design_point --spice "$corner" >"$RUN/$folder/corner.inc" || die "no corner lines for $corner"
    if [ "$view" = extracted ]; then
        cp "$RUN/netlist/quad.spice" "$RUN/$folder/quad.spice"
    else
        cp "$SCHEMATIC" "$RUN/$folder/quad.spice"
    fi
done

# ---- Simulations ------------------------------------------------------------
# One ngspice run in DIR, writing DECK.log and DECK.time
run_deck() { run_ngspice "$1" "$2" "${2%.sp}"; }

for folder in $FOLDERS; do
    run_deck "$RUN/$folder" lti_ron.sp
    run_deck "$RUN/$folder" lti_crf.sp
done

# The transients run one at a time, because their CPU time is recorded.
for folder in $TRANSIENTS; do
    run_deck "$RUN/$folder" lti_quad.sp
done

# ---- Figures ----------------------------------------------------------------
"$PY" benches/char/lti_check.py "$RUN" | tee "$RUN/lti_check.txt"

# Only a run whose check passes becomes latest
ln -sfn "$(basename "$RUN")" build/char/lti/latest
