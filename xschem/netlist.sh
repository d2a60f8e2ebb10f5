#!/usr/bin/env bash
# Netlists one xschem schematic in batch.
# Usage: xschem/netlist.sh xschem/CELL.sch OUT.spice      cell netlist: .subckt CELL ... .ends
#        xschem/netlist.sh xschem/tb_NAME.sch OUT.sp      bench deck: title line, no cell subcircuits
# A schematic whose name starts with tb_ is a test bench; any other is a cell.
# The bench's name is the schematic's name without tb_.
# The cell netlist is the LVS reference and the schematic that signoff simulates.
# The bench deck leaves out the subcircuits of its cells; signoff supplies them.
# The first line of the output names this script and the schematic.
# Absolute paths of this machine are removed from the output.
# Exits non-zero when xschem fails or the output lacks the expected .subckt or title.
set -euo pipefail

die() { echo "netlist.sh: $*" >&2; exit 1; }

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
# The schematic's own folder holds the project's symbols.
export XSCHEM_USER_LIBRARY_PATH=$sch_dir

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
# xschem runs with a private HOME that holds .xschem.
# Some xschem runs exit 1 with no netlist when $HOME/.xschem is missing.
# No user xschemrc or user symbol changes the output.
mkdir -p "$tmp/home/.xschem" "$tmp/net"
export HOME=$tmp/home

case "$name" in
  tb_*)
    kind=bench
    bench=${name#tb_}
    title="* $bench bench, generated from $sch_rel by xschem/netlist.sh; do not edit"
    tcl='set undo_type memory'
    ;;
  *)
    kind=cell
    title="* $name schematic netlist, generated from $sch_rel by xschem/netlist.sh; do not edit"
    tcl='set undo_type memory; set top_is_subckt 1'
    ;;
esac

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

# Line 1 of xschem's output is '** sch_path: /abs/path'; it becomes the title line.
# Bench decks: each '* expanding symbol' block up to its .ends is dropped.
# Remaining sch_path and sym_path comments lose the absolute part of their paths.
awk -v title="$title" -v kind="$kind" -v root="$root/" -v kit="$PDK_ROOT/" -v share="$(dirname "$(dirname "$(command -v xschem)")")/share/xschem/" '
  NR == 1 { print title; next }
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

# xschem writes a comment, and exits 0, for an instance whose symbol it cannot find.
if grep -q 'IS MISSING' "$tmp/out"; then
  grep 'IS MISSING' "$tmp/out" >&2
  die "a symbol of $sch_rel is missing"
fi
grep -qE '^[A-Za-z]' "$tmp/out" || die "output holds no element"
if grep -q "$root" "$tmp/out"; then
  die "output still holds the absolute path $root"
fi
[ "$(head -n 1 "$tmp/out")" = "$title" ] || die "output lacks the title line"

if [ "$kind" = cell ]; then
  # One .subckt NAME, its .ends, and the ports in the order of the symbol's pins.
  [ "$(grep -ciE "^\.subckt[[:space:]]+$name([[:space:]]|$)" "$tmp/out")" = 1 ] \
    || die "output lacks one .subckt $name"
  grep -qiE '^\.ends' "$tmp/out" || die "output lacks .ends"
  sym=$sch_dir/$name.sym
  [ -f "$sym" ] || die "no symbol $name.sym beside $sch_rel"
  want=$(sed -n 's/^B 5 .*{.*name=\([^ }]*\).*/\1/p' "$sym" | tr '\n' ' ' | sed 's/ $//')
  [ -n "$want" ] || die "$name.sym has no pins"
  got=$(grep -iE "^\.subckt[[:space:]]+$name([[:space:]]|$)" "$tmp/out" | awk '{ $1 = ""; $2 = ""; sub(/^  /, ""); print }')
  [ "$got" = "$want" ] || die ".subckt ports '$got' differ from the pins of $name.sym '$want'"
else
  # A deck carries no subcircuit, no model library and no include.
  if grep -qiE '^[[:space:]]*\.(subckt|lib|include|inc)([[:space:]]|$)' "$tmp/out"; then
    die "bench deck holds a .subckt, .lib or .include line"
  fi
  grep -qiE '^\.end[[:space:]]*$' "$tmp/out" || die "bench deck lacks .end"
fi

mkdir -p "$(dirname "$out")"
mv "$tmp/out" "$out"
