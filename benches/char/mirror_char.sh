#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# mirror_char.sh  Channel-length study of the 1:4 mirror
# ----------------------------------------------------------------------------
# Usage: bash benches/char/mirror_char.sh
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"
NAME=mirror_char
source benches/char/kit.sh

[ -s benches/char/mirror_length.sp ] || die "missing deck benches/char/mirror_length.sp"

# ---- Sizes and corners ------------------------------------------------------
# Units of w = 2 l, so every length runs at about the same overdrive
LENGTHS="0.5 1 2 4"
CORNERS="tt:tt:27:1.2 ss_hot:ss:85:1.08"

RUN=build/char/mirror/$(date -u +%Y%m%dT%H%M%SZ)
mkdir -p "$RUN"
ln -sfn "$(basename "$RUN")" build/char/mirror/latest

# ---- Simulations ------------------------------------------------------------
for corner in $CORNERS; do
    IFS=: read -r name process temp vdd <<<"$corner"
    for l in $LENGTHS; do
        dir=$RUN/${name}_l$l
        mkdir -p "$dir"
        cp "$KIT_NGSPICE/.spiceinit" "$dir/.spiceinit"
        cp benches/char/mirror_length.sp "$dir/"
        w=$(awk -v l="$l" 'BEGIN { printf "%g", 2 * l }')
        printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s lu=%su wu=%su\n' \
            "$process" "$temp" "$vdd" "$l" "$w" >"$dir/length.inc"
        run_ngspice "$dir" mirror_length.sp run
    done
done

# ---- Figures ----------------------------------------------------------------
python3 - "$RUN" "$LENGTHS" "$CORNERS" >"$RUN/length.txt" <<'PY'
import math, re, sys
from pathlib import Path

run, lengths, corners = Path(sys.argv[1]), sys.argv[2].split(), [c.split(":")[0] for c in sys.argv[3].split()]

# Kit mismatch per um of sqrt(area), sg13g2_moslv_mismatch.lib
AVT = 3.9      # mV um
ABETA = 0.5    # % um

def figure(log, name):
    hits = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
    if not hits:
        sys.exit(f"mirror_char: missing figure {name} in {log}")
    value = float(hits[-1])
    if not math.isfinite(value):
        sys.exit(f"mirror_char: figure {name} in {log} is not finite")
    return value

print("corner  l_um  w_um  vin_mV  gm/Id_out_1/V  dev@0.3V_%  dev@0.5V_%  dev@0.9V_%  span_%  sigma_hand_%  area_um2")
for corner in corners:
    for l in lengths:
        log = run / f"{corner}_l{l}" / "run.log"
        lu, wu = float(l), 2 * float(l)
        vin, gmid = figure(log, "vin_mv"), figure(log, "gm_id_out")
        lo, mid, hi = figure(log, "dev_lo_pct"), figure(log, "dev_mid_pct"), figure(log, "dev_hi_pct")
        a_in, a_out = 2 * wu * lu, 8 * wu * lu
        sigma = math.sqrt((1 / a_in + 1 / a_out) * ((gmid * AVT / 10) ** 2 + ABETA ** 2))
        print(f"{corner:7s} {lu:5.2f} {wu:5.2f} {vin:7.1f} {gmid:14.3f} {lo:11.2f} {mid:11.2f} {hi:11.2f}"
              f" {hi - lo:7.2f} {sigma:13.2f} {a_in + a_out:9.1f}")
PY
echo "run $RUN"
cat "$RUN/length.txt"
