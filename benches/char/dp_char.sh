#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dp_char.sh  Net capacitance balance of the extracted diffpair
# ----------------------------------------------------------------------------
# Usage: bash benches/char/dp_char.sh
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

die() { echo "dp_char: $*" >&2; exit 1; }

[ -s build/gds/diffpair.gds ] || die "missing layout build/gds/diffpair.gds (run: make gds)"
[ -s build/netlist/diffpair.spice ] || die "missing schematic netlist build/netlist/diffpair.spice (run: make netlists)"

# ---- Extraction -------------------------------------------------------------
# signoff extract writes the netlist that the sign-off simulates, wiring R and C included.
extract_log=$(signoff extract signoff/primitives.toml diffpair 2>&1) || { echo "$extract_log" >&2; die "signoff extract failed"; }
EXTRACTED=$(sed -n 's/^wrote \(.*diffpair\.spice\)$/\1/p' <<<"$extract_log" | tail -n 1)
[ -n "$EXTRACTED" ] && [ -s "$EXTRACTED" ] || { echo "$extract_log" >&2; die "signoff extract wrote no diffpair.spice"; }

RUN=build/char/diffpair/$(date -u +%Y%m%dT%H%M%SZ)
mkdir -p "$RUN"
cp "$EXTRACTED" "$RUN/diffpair.spice"
echo "$extract_log" >"$RUN/extract.log"
ln -sfn "$(basename "$RUN")" build/char/diffpair/latest

# ---- Capacitance by net -----------------------------------------------------
python3 benches/char/netcap.py "$RUN/diffpair.spice" --nets DA,DB,GA,GB,S,VSS >"$RUN/netcap.txt" \
    || { cat "$RUN/netcap.txt" >&2; die "netcap failed"; }
echo "run $RUN"
cat "$RUN/netcap.txt"
