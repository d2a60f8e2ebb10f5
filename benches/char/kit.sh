# ----------------------------------------------------------------------------
# kit.sh  Kit settings and ngspice runner for the char scripts
# ----------------------------------------------------------------------------
# Sourced by a char script after it sets NAME, the prefix of its errors.

# The kit is set here, because the machine's default PDK may be a different one.
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
KIT_NGSPICE=$PDK_ROOT/$PDK/libs.tech/ngspice

die() { echo "$NAME: $*" >&2; exit 1; }

[ -s "$KIT_NGSPICE/.spiceinit" ] || die "missing $KIT_NGSPICE/.spiceinit"
command -v ngspice >/dev/null || die "ngspice not found"
[ -x /usr/bin/time ] || die "/usr/bin/time not found"

# ngspice on DECK in DIR, writing BASE.log and BASE.time; other arguments go to ngspice
run_ngspice() {
    local dir=$1 deck=$2 base=$3
    shift 3
    if ! (cd "$dir" && /usr/bin/time -f '%U' -o "$base.time" ngspice -b "$@" "$deck" >"$base.log" 2>&1); then
        tail -n 20 "$dir/$base.log" >&2
        die "ngspice failed on $dir/$deck"
    fi
    if grep -Eiq '(^|[^a-z])error|timestep too small|singular matrix' "$dir/$base.log"; then
        grep -Ei '(^|[^a-z])error|timestep too small|singular matrix' "$dir/$base.log" | head -n 5 >&2
        die "ngspice reported an error in $dir/$base.log"
    fi
}
