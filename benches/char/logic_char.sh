#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_char.sh  Device counts and simulation cost of the gates
# ----------------------------------------------------------------------------
# Usage: bash benches/char/logic_char.sh
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"

# ---- Inputs -----------------------------------------------------------------
NAME=logic_char
source benches/char/kit.sh
CELLS="inv nand2 nor2 clkinv inv_drive"
DECK=benches/char/logic_cost.sp
ENERGY=benches/char/logic_energy.sp
RING=benches/char/logic_ring.sp
TMAX_PS="2 10"

for cell in $CELLS; do
    [ -s "build/netlist/$cell.spice" ] || die "missing schematic netlist build/netlist/$cell.spice (run: make netlists)"
    [ -s "build/gds/$cell.gds" ] || die "missing layout build/gds/$cell.gds (run: make gds)"
done
[ -s "$DECK" ] || die "missing deck $DECK"
[ -s "$ENERGY" ] || die "missing deck $ENERGY"
[ -s "$RING" ] || die "missing deck $RING"
[ -s benches/char/logic_cost.py ] || die "missing benches/char/logic_cost.py"
command -v signoff >/dev/null || die "signoff not found"

# ---- Run folder -------------------------------------------------------------
# One folder per netlist, with .spiceinit, the deck and every cell's netlist
RUN=build/char/logic/$(date -u +%Y%m%dT%H%M%SZ)
mkdir -p "$RUN/schematic"

# ---- Extraction -------------------------------------------------------------
# Netlists and signoff's logs go into the run folder, so no shared folder under build/ is touched.
if ! signoff extract signoff/primitives.toml $CELLS --to "$RUN/extracted" --out "$RUN/signoff" \
        >"$RUN/extract.log" 2>&1; then
    cat "$RUN/extract.log" >&2
    die "signoff extract failed"
fi
for cell in $CELLS; do
    head -n 1 "$RUN/extracted/$cell.spice" 2>/dev/null | grep -q "^\* $cell, extracted by" \
        || { cat "$RUN/extract.log" >&2; die "signoff extract wrote no $RUN/extracted/$cell.spice"; }
    cp "build/netlist/$cell.spice" "$RUN/schematic/$cell.spice"
done
for view in extracted schematic; do
    cp "$KIT_NGSPICE/.spiceinit" "$RUN/$view/.spiceinit"
    cp "$DECK" "$RUN/$view/"
done

# ---- Cost runs --------------------------------------------------------------
# One ngspice run in DIR at step limit PS, writing logic_cost_PSps.log and .time
run_deck() { run_ngspice "$1" "$(basename "$DECK")" "logic_cost_${2}ps" -D "tmax=${2}e-12"; }

# The runs go one at a time, because their CPU time is measured.
load_before=$(cut -d ' ' -f 1-3 /proc/loadavg)
for view in schematic extracted; do
    for ps in $TMAX_PS; do
        run_deck "$RUN/$view" "$ps"
    done
done
load_after=$(cut -d ' ' -f 1-3 /proc/loadavg)

# ---- Second simulations -----------------------------------------------------
# Load charge and ring period on the extracted inverter, for the logic_char bench's cross-checks
second=""
for deck in "$ENERGY" "$RING"; do
    base=$(basename "$deck" .sp)
    cp "$deck" "$RUN/extracted/"
    run_ngspice "$RUN/extracted" "$base.sp" "$base"
    second+=$(grep -E '^(q_rise_fc|q_fall_fc|e_load_fj|ring_fo4_ps) = [-+0-9.eE]+$' "$RUN/extracted/$base.log" || true)
    second+=$'\n'
done
second=$(sed '/^$/d' <<<"$second")
for name in q_rise_fc q_fall_fc e_load_fj ring_fo4_ps; do
    [ "$(grep -c "^$name = " <<<"$second")" = 1 ] || die "the second simulations print $name not exactly once"
done

# ---- Summary ----------------------------------------------------------------
if ! python3 benches/char/logic_cost.py "$RUN" --cells "${CELLS// /,}" --tmax-ps "${TMAX_PS// /,}" \
        >"$RUN/summary.txt"; then
    cat "$RUN/summary.txt" >&2
    die "logic_cost failed"
fi
cores=$(getconf _NPROCESSORS_ONLN)
version=$(ngspice -v 2>/dev/null | grep -m 1 -o 'ngspice-[0-9][^ ]*' || echo "ngspice of unknown version")
commit=$(git rev-parse --short HEAD 2>/dev/null || echo "unknown commit")
git diff --quiet HEAD -- 2>/dev/null || commit="$commit with local changes"
{
    echo "second simulations on the extracted inv at tt (logic_energy.sp, logic_ring.sp):"
    sed 's/^/    /' <<<"$second"
    echo "load average (1, 5, 15 min) before the cost runs: $load_before, after: $load_after ($cores cores)"
    echo "$version, $commit"
} >>"$RUN/summary.txt"
cat "$RUN/summary.txt"

# Only a complete run becomes latest
ln -sfn "$(basename "$RUN")" build/char/logic/latest
