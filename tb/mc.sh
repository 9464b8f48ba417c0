#!/bin/sh
set -eu

if [ $# -ne 2 ]; then
    echo "usage: tb/mc.sh CORNER SEED|none" >&2
    exit 2
fi
corner=$1
seed=$2

root=$(cd "$(dirname "$0")/.." && pwd)
bohtap=${BOHTAP:-$root/target/release/bohtap}
limits=${MC_LIMITS:-$root/signoff/dac8.limits.toml}
netlist=${MC_NETLIST:-$root/build/mc/dac8.spice}
deck=${MC_DECK:-$root/tb/static.sp}
runs=${MC_RUNS:-$root/build/mc}
pdk_root=${PDK_ROOT:-/opt/pdk}
kit=$pdk_root/ihp-sg13g2/libs.tech/ngspice
run=$runs/$corner/$seed
name=$(basename "$deck")
figures=$run/static.figures

# A folder that holds a deck and no figures is a failed run, so the marker of a run in progress
# is removed on every way out that the script itself takes.
fail() {
    rm -f "$run/running"
    echo "mc $corner $seed: $*" >&2
    exit 1
}

# SEED
# The run without mismatch takes the corner's plain sections.
case $seed in
    none) mismatch= ; title="without mismatch" ;;
    '' | *[!0-9]* | 0*) echo "mc: seed $seed is neither none nor a whole number from 1" >&2; exit 2 ;;
    *) mismatch=$seed ; title="mismatch seed $seed" ;;
esac
rm -f "$figures"

# TOOLS AND KIT
command -v ngspice > /dev/null || fail "ngspice not found"
[ -x "$bohtap" ] || fail "no bohtap binary at $bohtap"
[ -f "$limits" ] || fail "no limits file at $limits"
[ -f "$netlist" ] || fail "no netlist at $netlist (make mc copies it from build/cells)"
[ -f "$deck" ] || fail "no deck at $deck"
[ -f "$kit/.spiceinit" ] || fail "kit file $kit/.spiceinit missing"

# CORNER
corners=$("$bohtap" corners "$limits") || fail "bohtap corners failed"
line=$(printf '%s\n' "$corners" | awk -v name="$corner" '$1 == name')
[ -n "$line" ] || fail "no corner $corner in $limits"
set -- $line
[ $# -eq 7 ] || fail "cannot read corner line: $line"

# RUN FOLDER
rm -rf "$run"
mkdir -p "$run"
echo $$ > "$run/running"
header=$(sh "$root/tb/header.sh" "$2" "$5" "$6" "$4" "$3" "$7" $mismatch) || fail "tb/header.sh failed"
{
    cat "$kit/.spiceinit"
    echo "set num_threads=1"
} > "$run/.spiceinit"
{
    echo "* $(head -n 1 "$deck" | sed 's/^\* *//'); $corner, $title"
    printf '%s\n' "$header"
    echo ".include $netlist"
    cat "$deck"
} > "$run/$name"

# SIMULATION
if ! (cd "$run" && PDK=ihp-sg13g2 PDK_ROOT=$pdk_root OMP_NUM_THREADS=1 ngspice -b "$name" > ngspice.log 2>&1); then
    fail "ngspice failed, see $run/ngspice.log"
fi
# A failed gmin step is followed by source stepping, which some samples need (ss_hot seed 2),
# so only a failure of the last fallback or of a sweep point fails the run.
if grep -q -i -E 'error|abort|source stepping failed|solution failed|iteration limit' "$run/ngspice.log"; then
    fail "ngspice reported an error, see $run/ngspice.log"
fi
[ -f "$run/static.dat" ] || fail "ngspice wrote no static.dat, see $run/ngspice.log"

# FIGURES
"$bohtap" measure static "$run/static.dat" > "$run/static.figures.part" || fail "bohtap measure static failed"
mv "$run/static.figures.part" "$figures"
rm -f "$run/running"
