#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# snap_check.sh  Phase-stepped snapshots against a whole-period DFT
# ----------------------------------------------------------------------------
# Usage: bash benches/char/snap_check.sh
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"

# ---- Inputs -----------------------------------------------------------------
NAME=snap_check
source benches/char/kit.sh
PY=$ROOT/.venv/bin/python
SCHEMATIC=build/netlist/quad.spice
RELTOL=1e-4          # the rf and irr benches' own, from the step study

[ -s "$SCHEMATIC" ] || die "missing schematic netlist $SCHEMATIC (run: make netlists)"
for f in snap_quad.sp snap_check.py; do [ -s "benches/char/$f" ] || die "missing benches/char/$f"; done
[ -x "$PY" ] || die "missing $PY (run: make venv)"

# ---- Run folder -------------------------------------------------------------
RUN=build/char/snap/$(date -u +%Y%m%dT%H%M%SZ)
mkdir -p "$RUN"
cp "$KIT_NGSPICE/.spiceinit" benches/char/snap_quad.sp "$RUN/"
cp "$SCHEMATIC" "$RUN/quad.spice"
echo ".options reltol=$RELTOL" >"$RUN/options.inc"
"$PY" -m suiro.design_point --spice tt >"$RUN/corner.inc" || die "no corner lines for tt"

# ---- Simulation and figures -------------------------------------------------
run_ngspice "$RUN" snap_quad.sp snap_quad
"$PY" benches/char/snap_check.py "$RUN" | tee "$RUN/snap_check.txt"

# Only a run whose check passes becomes latest
ln -sfn "$(basename "$RUN")" build/char/snap/latest
