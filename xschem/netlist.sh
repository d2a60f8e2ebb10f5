#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# netlist.sh  Batch netlisting of one xschem schematic
# ----------------------------------------------------------------------------
set -euo pipefail

die() { echo "netlist.sh: $*" >&2; exit 1; }

# Arguments and kit
[ $# -eq 2 ] || die "usage: xschem/netlist.sh xschem/NAME.sch OUTPUT"
sch_in=$1
out=$2
[ -f "$sch_in" ] || die "no schematic $sch_in"
command -v xschem >/dev/null || die "xschem not found"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
sch_abs=$(realpath "$sch_in")
sch_rel=$(realpath --relative-to="$root" "$sch_abs")
case "$sch_rel" in
  ../*) die "$sch_in lies outside the repository $root" ;;
esac
sch_dir=$(dirname "$sch_abs")
name=$(basename "$sch_abs" .sch)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || die "no xschemrc at $rcfile"
# Project symbols
export XSCHEM_USER_LIBRARY_PATH=$sch_dir

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# xschem runs with a private HOME holding .xschem, because it can exit 1 with no
# netlist when that folder is missing, and user settings must not reach the output.
mkdir -p "$tmp/home/.xschem" "$tmp/net"
export HOME=$tmp/home

# Bench or cell
case "$name" in
  tb_*)
    kind=bench
    bench=${name#tb_}
    title="* $bench bench, generated from $sch_rel by xschem/netlist.sh; do not edit"
    summary="Testbench deck of $bench"
    tcl='set undo_type memory'
    ;;
  *)
    kind=cell
    title="* $name schematic netlist, generated from $sch_rel by xschem/netlist.sh; do not edit"
    summary="Schematic netlist of cell $name"
    tcl='set undo_type memory; set top_is_subckt 1'
    ;;
esac
rule='* ----------------------------------------------------------------------------'
headline="* $(basename "$out")  $summary"

# Netlisting
raw=$tmp/net/$name.spice
if ! (cd "$tmp" && xschem -n -s -q -x --rcfile "$rcfile" --tcl "$tcl" \
        -o "$tmp/net" -N "$name.spice" "$sch_abs" </dev/null) >"$tmp/xschem.log" 2>&1; then
  cat "$tmp/xschem.log" >&2
  die "xschem failed on $sch_rel"
fi
[ -s "$raw" ] || { cat "$tmp/xschem.log" >&2; die "xschem wrote no netlist for $sch_rel"; }
if grep -qiE '^[[:space:]]*(\*\*[[:space:]]*)?error' "$tmp/xschem.log"; then
  cat "$tmp/xschem.log" >&2
  die "xschem reported an error on $sch_rel"
fi

# Title line, banner and relative paths
# Bench decks drop the expanded cell subcircuits, because signoff supplies them.
awk -v title="$title" -v rule="$rule" -v headline="$headline" -v kind="$kind" -v root="$root/" -v kit="$PDK_ROOT/" -v share="$(dirname "$(dirname "$(command -v xschem)")")/share/xschem/" '
  NR == 1 { print title; print rule; print headline; print rule; next }
  kind == "bench" && /^\* expanding[ \t]+symbol:/ {
    skip = 1
    sym = $0; sub(/^\* expanding[ \t]+symbol:[ \t]*/, "", sym); sub(/[ \t]*#.*$/, "", sym); sub(/\.sym$/, "", sym)
    print "* subckt " sym " left out; signoff supplies the cell netlist"
    next
  }
  skip {
    if (tolower($1) == ".ends") { skip = 0; dropblank = 1 }
    next
  }
  dropblank && /^[ \t]*$/ { dropblank = 0; next }
  { dropblank = 0 }
  /^\*\* (sch|sym)_path:/ {
    gsub(root, ""); gsub(kit, "$PDK_ROOT/"); gsub(share, "")
  }
  { print }
' "$raw" >"$tmp/out"

# Output checks
# xschem only writes a comment, and exits 0, for an instance whose symbol it cannot find.
if grep -q 'IS MISSING' "$tmp/out"; then
  grep 'IS MISSING' "$tmp/out" >&2
  die "a symbol of $sch_rel is missing"
fi
grep -qE '^[A-Za-z]' "$tmp/out" || die "output holds no element"
if grep -q "$root" "$tmp/out"; then
  die "output still holds the absolute path $root"
fi
[ "$(head -n 1 "$tmp/out")" = "$title" ] || die "output lacks the title line"
[ "$(sed -n 3p "$tmp/out")" = "$headline" ] || die "output lacks the banner"

if [ "$kind" = cell ]; then
  # One .subckt and its .ends
  # xschem writes the ports in the symbol's pin order, so they are compared with the
  # signed-off port lists in tests/test_ports.py, not here.
  [ "$(grep -ciE "^\.subckt[[:space:]]+$name([[:space:]]|$)" "$tmp/out")" = 1 ] \
    || die "output lacks one .subckt $name"
  grep -qiE '^\.ends' "$tmp/out" || die "output lacks .ends"
else
  # No subcircuit, library or include
  if grep -qiE '^[[:space:]]*\.(subckt|lib|include|inc)([[:space:]]|$)' "$tmp/out"; then
    die "bench deck holds a .subckt, .lib or .include line"
  fi
  grep -qiE '^\.end[[:space:]]*$' "$tmp/out" || die "bench deck lacks .end"
fi

mkdir -p "$(dirname "$out")"
mv "$tmp/out" "$out"
