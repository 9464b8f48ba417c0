#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: tb/ramp.sh CORNER" >&2
    exit 2
fi
corner=$1

root=$(cd "$(dirname "$0")/.." && pwd)
bohtap=${BOHTAP:-$root/target/release/bohtap}
limits=${RAMP_LIMITS:-$root/signoff/dac8.limits.toml}
netlist=${RAMP_NETLIST:-$root/build/ramp/dac8.spice}
design=${RAMP_DESIGN:-$root/design/dac8.toml}
deck=$root/tb/iref.sp
pdk_root=${PDK_ROOT:-/opt/pdk}
kit=$pdk_root/ihp-sg13g2/libs.tech/ngspice
run=$root/build/ramp/run/$corner
table=$root/build/ramp/$corner.txt

fail() {
    echo "ramp $corner: $*" >&2
    exit 1
}

rm -f "$table"

# TOOLS AND KIT
command -v ngspice > /dev/null || fail "ngspice not found"
command -v sha256sum > /dev/null || fail "sha256sum not found"
[ -x "$bohtap" ] || fail "no bohtap binary at $bohtap"
[ -f "$limits" ] || fail "no limits file at $limits"
[ -f "$netlist" ] || fail "no netlist at $netlist (make ramp copies it from build/cells)"
[ -f "$kit/.spiceinit" ] || fail "kit file $kit/.spiceinit missing"
[ -f "$design" ] || fail "no design file at $design"

# COARSE UNIT
# The sizer does not carry the terms to a coarse unit shorter than the one they were measured on.
coarse=$(awk '
    /^\[/ { section = $0 }
    section == "[rc_unit]" && $1 == "length_nm" && $2 == "=" { print $3; found++ }
    END { if (found != 1) exit 1 }
' "$design") || fail "no single length_nm under [rc_unit] in $design"
case $coarse in '' | *[!0-9]*) fail "coarse unit length '$coarse' in $design is not a whole number of nm" ;; esac

# CORNER
corners=$("$bohtap" corners "$limits") || fail "bohtap corners failed"
line=$(printf '%s\n' "$corners" | awk -v name="$corner" '$1 == name')
[ -n "$line" ] || fail "no corner $corner in $limits"
set -- $line
[ $# -eq 7 ] || fail "cannot read corner line: $line"

# RUN FOLDER
rm -rf "$run"
mkdir -p "$run"
header=$(PDK_ROOT=$pdk_root sh "$root/tb/header.sh" "$2" "$5" "$6" "$4" "$3" "$7") || fail "tb/header.sh failed"
{
    cat "$kit/.spiceinit"
    echo "set num_threads=1"
} > "$run/.spiceinit"
{
    echo "* $(head -n 1 "$deck" | sed 's/^\* *//'); $corner"
    printf '%s\n' "$header"
    echo ".include $netlist"
    cat "$deck"
} > "$run/iref.sp"

# SIMULATION
if ! (cd "$run" && PDK=ihp-sg13g2 PDK_ROOT=$pdk_root OMP_NUM_THREADS=1 ngspice -b iref.sp > ngspice.log 2>&1); then
    fail "ngspice failed, see $run/ngspice.log"
fi
if grep -q -i -E '^ *error|abort' "$run/ngspice.log"; then
    fail "ngspice reported an error, see $run/ngspice.log"
fi
grep -q '^iref_max_ua = ' "$run/ngspice.log" || fail "the deck printed no iref_max_ua, see $run/ngspice.log"
[ -f "$run/ramp.txt" ] || fail "ngspice wrote no ramp.txt, see $run/ngspice.log"

# TABLE
# The sizer reads the table and checks its rows; the netlist's hash says which design it was measured on.
{
    echo "# corner=$corner netlist=$(sha256sum < "$netlist" | cut -c1-16) coarse_nm=$coarse"
    cat "$run/ramp.txt"
} > "$run/ramp.part"
mv "$run/ramp.part" "$table"
