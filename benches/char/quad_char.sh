#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# quad_char.sh  Characterisation runs and figures of the quad
# ----------------------------------------------------------------------------
# Usage: bash benches/char/quad_char.sh
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$ROOT"

# ---- Inputs -----------------------------------------------------------------
NAME=quad_char
source benches/char/kit.sh
DECKS="quad_cost.sp quad_ron_ss.sp quad_cg_ff.sp"
SCHEMATIC=build/netlist/quad.spice

[ -s "$SCHEMATIC" ] || die "missing schematic netlist $SCHEMATIC (run: make netlists)"
[ -s build/gds/quad.gds ] || die "missing layout build/gds/quad.gds (run: make gds)"
for d in $DECKS; do [ -s "benches/char/$d" ] || die "missing deck benches/char/$d"; done

# ---- Extraction -------------------------------------------------------------
extract_log=$(signoff extract signoff/primitives.toml quad 2>&1) || { echo "$extract_log" >&2; die "signoff extract failed"; }
EXTRACTED=$(sed -n 's/^wrote \(.*quad\.spice\)$/\1/p' <<<"$extract_log" | tail -n 1)
[ -n "$EXTRACTED" ] || { echo "$extract_log" >&2; die "signoff extract named no quad.spice"; }
[ -s "$EXTRACTED" ] || die "missing extracted netlist $EXTRACTED"

# ---- Run folder -------------------------------------------------------------
# One folder per netlist, with .spiceinit, decks and quad.spice
RUN=build/char/quad/$(date -u +%Y%m%dT%H%M%SZ)
mkdir -p "$RUN"
for view in extracted schematic; do
    mkdir -p "$RUN/$view"
    cp "$KIT_NGSPICE/.spiceinit" "$RUN/$view/.spiceinit"
    for d in $DECKS; do cp "benches/char/$d" "$RUN/$view/$d"; done
done
cp "$EXTRACTED" "$RUN/extracted/quad.spice"
cp "$SCHEMATIC" "$RUN/schematic/quad.spice"
echo "signoff extract: $extract_log" >"$RUN/extract.log"
ln -sfn "$(basename "$RUN")" build/char/quad/latest

# ---- Simulations ------------------------------------------------------------
# One ngspice run in DIR, writing DECK.log and DECK.time
run_deck() { run_ngspice "$1" "$2" "${2%.sp}"; }

# The transients run last and one at a time, because their CPU time is measured.
for view in extracted schematic; do
    run_deck "$RUN/$view" quad_ron_ss.sp
    run_deck "$RUN/$view" quad_cg_ff.sp
done
for view in schematic extracted; do
    run_deck "$RUN/$view" quad_cost.sp
done

# ---- Figures ----------------------------------------------------------------
python3 - "$RUN" "$EXTRACTED" "$SCHEMATIC" "$KIT_NGSPICE/models" <<'PY'
import hashlib, math, re, sys
from pathlib import Path

run, extracted, schematic, models = (Path(a) for a in sys.argv[1:5])

def fail(msg):
    print(f"quad_char: {msg}", file=sys.stderr)
    sys.exit(1)

def figure(log, name):
    """The last `name = number` line of an ngspice log."""
    text = log.read_text(errors="replace")
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not hits:
        fail(f"missing figure {name} in {log}")
    try:
        value = float(hits[-1])
    except ValueError:
        fail(f"figure {name} in {log} is not a number: {hits[-1]}")
    if not math.isfinite(value):
        fail(f"figure {name} in {log} is not finite: {hits[-1]}")
    return value

def user_seconds(path):
    try:
        value = float(path.read_text().split()[-1])
    except (OSError, ValueError, IndexError):
        fail(f"unreadable /usr/bin/time output {path}")
    return value

def devices(netlist):
    """Devices, fingers (ng x m) and fingers gated by a G port."""
    lines = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    count = fingers = switch = 0
    for line in lines:
        tok = line.split()
        if not tok or tok[0][0] not in "xX" or "sg13_lv_nmos" not in [t.lower() for t in tok]:
            continue
        params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
        ng = int(float(params.get("ng", "1")))
        m = int(float(params.get("m", "1")))
        count += 1
        fingers += ng * m
        if re.match(r"g[0-3](__|$)", tok[2].lower()):
            switch += ng * m
    if count == 0:
        fail(f"no sg13_lv_nmos in {netlist}")
    return count, fingers, switch

def parm(text, name):
    """An expression gives its first number, the nominal value."""
    m = re.search(rf"\b{name}\s*=\s*'?\s*([-+0-9.eE]+)", text)
    if not m:
        fail(f"parameter {name} not found in the kit's parameter file")
    return float(m.group(1))

def corner_factor(text, corner, name):
    block = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}", text, re.M | re.S | re.I)
    if not block:
        fail(f"corner {corner} not found in cornerMOSlv.lib")
    m = re.search(rf"\.param\s+{name}\s*=\s*([-+0-9.eE]+)", block.group(1))
    if not m:
        fail(f"{name} not found in corner {corner}")
    return float(m.group(1))

out = []
def put(name, value, unit, fmt="{:.4g}"):
    if not math.isfinite(value):
        fail(f"figure {name} is not finite")
    out.append(f"{name} = {fmt.format(value)} {unit}")

# ---- Device counts ----------------------------------------------------------
n_sch, f_sch, s_sch = devices(run / "schematic" / "quad.spice")
n_ext, f_ext, s_ext = devices(run / "extracted" / "quad.spice")
put("nmos_schematic_devices", n_sch, "devices", "{:.0f}")
put("nmos_schematic_fingers", f_sch, "fingers", "{:.0f}")
put("nmos_extracted_devices", n_ext, "devices", "{:.0f}")
put("nmos_extracted_fingers", f_ext, "fingers", "{:.0f}")
put("nmos_extracted_switch_fingers", s_ext, "fingers", "{:.0f}")
put("nmos_extracted_dummy_fingers", f_ext - s_ext, "fingers", "{:.0f}")
put("nmos_extracted_fingers_per_device", f_ext / n_ext, "fingers", "{:.3g}")

# ---- Simulation cost --------------------------------------------------------
tstop_us = 0.2
put("tran_tstop", tstop_us, "us")
put("tran_tmax", 2, "ps")
for view, n in (("extracted", n_ext), ("schematic", n_sch)):
    log = run / view / "quad_cost.log"
    tend_us = figure(log, "tend_us")
    if abs(tend_us - tstop_us) > 1e-6:
        fail(f"{log}: transient ended at {tend_us} us, not {tstop_us} us")
    text = log.read_text(errors="replace")
    m = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", text, re.M)
    if not m:
        fail(f"missing ngspice rusage total analysis time in {log}")
    cpu = float(m[-1])
    m = re.findall(r"^Transient timepoints\s*=\s*(\S+)", text, re.M)
    if not m:
        fail(f"missing ngspice rusage transient timepoints in {log}")
    points = float(m[-1])
    user = user_seconds(run / view / "quad_cost.time")
    put(f"cpu_{view}", cpu, "s")
    put(f"cpu_user_{view}", user, "s")
    put(f"cpu_per_device_us_{view}", cpu / (n * tstop_us), "s/(device*us)")
    put(f"tran_points_{view}", points, "points", "{:.0f}")

# ---- R_on x C_g of switch 0 -------------------------------------------------
ron = figure(run / "extracted" / "quad_ron_ss.log", "ron_ohm")
cg_on = figure(run / "extracted" / "quad_cg_ff.log", "cg_on_ff")
cg_off = figure(run / "extracted" / "quad_cg_ff.log", "cg_off_ff")
put("ron_ss_hot", ron, "Ohm")
put("cg_on_ff_cold", cg_on, "fF")
put("cg_off_ff_cold", cg_off, "fF")
put("ron_cg_on", ron * cg_on * 1e-3, "ps")
put("ron_schematic_ss_hot", figure(run / "schematic" / "quad_ron_ss.log", "ron_ohm"), "Ohm")
put("cg_on_schematic_ff_cold", figure(run / "schematic" / "quad_cg_ff.log", "cg_on_ff"), "fF")
put("cg_off_schematic_ff_cold", figure(run / "schematic" / "quad_cg_ff.log", "cg_off_ff"), "fF")

# ---- Hand value of C_g at ff_cold -------------------------------------------
# C_g = W L C_ox + 2 W C_ov
card_text = (models / "sg13g2_moslv_parm.lib").read_text()
start = card_text.find(".model sg13g2_lv_nmos_psp ")
if start < 0:
    fail("model sg13g2_lv_nmos_psp not found in sg13g2_moslv_parm.lib")
card = card_text[start:card_text.find(".model", start + 10)]
corner_text = (models / "cornerMOSlv.lib").read_text()
eps0 = 8.8541878e-12                                           # F/m
epsrox = parm(card, "epsroxo")
tox = parm(card, "toxo") * corner_factor(corner_text, "mos_ff", "sg13g2_lv_nmos_toxo")
toxov = parm(card, "toxovo") * corner_factor(corner_text, "mos_ff", "sg13g2_lv_nmos_toxovo")
lov_expr = re.search(r"\blov\s*=\s*'([^']*)'", card)
if not lov_expr:
    fail("lov not found in the nmos card")
lov = eval(lov_expr.group(1).replace("pre_layout", "0"), {"__builtins__": {}})   # m, pre_layout = 0 as extracted
w, l = 40e-6, 0.13e-6                                          # m
cox = eps0 * epsrox / tox                                      # F/m2
cov = eps0 * epsrox / toxov * lov                              # F/m per side
c_channel = w * l * cox
c_overlap = 2 * w * cov
c_hand = c_channel + c_overlap
put("cox_ff_cold", cox * 1e3, "fF/um2")
put("cov_ff_cold", cov * 1e9, "fF/um")
put("cg_hand_channel", c_channel * 1e15, "fF")
put("cg_hand_overlap", c_overlap * 1e15, "fF")
put("cg_hand_on_ff_cold", c_hand * 1e15, "fF")
put("cg_hand_minus_sim", (c_hand * 1e15 / cg_on - 1) * 100, "%", "{:+.3g}")

# ---- Report -----------------------------------------------------------------
for line in out:
    print(line)

def sha(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()[:12]
print(f"made by run {run} (ngspice batch, one thread; extracted {extracted} sha256 {sha(run / 'extracted' / 'quad.spice')}, "
      f"schematic {schematic} sha256 {sha(run / 'schematic' / 'quad.spice')})")
PY
