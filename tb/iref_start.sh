#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: tb/iref_start.sh CORNER" >&2
    exit 2
fi
corner=$1

root=$(cd "$(dirname "$0")/.." && pwd)
bohtap=${BOHTAP:-$root/target/release/bohtap}
limits=${START_LIMITS:-$root/signoff/dac8.limits.toml}
netlist=${START_NETLIST:-$root/build/cells/dac8.spice}
deck=$root/tb/iref_start.sp
pdk_root=${PDK_ROOT:-/opt/pdk}
kit=$pdk_root/ihp-sg13g2/libs.tech/ngspice
out=${START_OUT:-$root/build/iref_start}
runs=$out/$corner
table=$out/$corner.txt
figures="out_start_v ramp_peak_ua ramp_final_ua ramp_excess_pc step_peak_ua step_final_ua step_excess_pc"

fail() {
    echo "iref_start $corner: $*" >&2
    exit 1
}

rm -f "$table"

# TOOLS AND KIT
command -v ngspice > /dev/null || fail "ngspice not found"
[ -x "$bohtap" ] || fail "no bohtap binary at $bohtap"
[ -f "$limits" ] || fail "no limits file at $limits"
[ -f "$netlist" ] || fail "no netlist at $netlist (make netlist writes it)"
[ -f "$kit/.spiceinit" ] || fail "kit file $kit/.spiceinit missing"

# CORNER
corners=$("$bohtap" corners "$limits") || fail "bohtap corners failed"
line=$(printf '%s\n' "$corners" | awk -v name="$corner" '$1 == name')
[ -n "$line" ] || fail "no corner $corner in $limits"
set -- $line
[ $# -eq 7 ] || fail "cannot read corner line: $line"
header=$(PDK_ROOT=$pdk_root sh "$root/tb/header.sh" "$2" "$5" "$6" "$4" "$3" "$7") || fail "tb/header.sh failed"
vref=$7

# RUNS
# The load starts at the balance of leakage (the iref bench's own start), discharged, or at VREF.
rm -rf "$runs"
mkdir -p "$runs"
echo "# corner=$corner netlist=$(sha256sum < "$netlist" | cut -c1-16)" > "$runs.part"
echo "# start $figures" >> "$runs.part"
for start in balance zero top; do
    run=$runs/$start
    mkdir -p "$run"
    {
        cat "$kit/.spiceinit"
        echo "set num_threads=1"
    } > "$run/.spiceinit"
    {
        echo "* $(head -n 1 "$deck" | sed 's/^\* *//'); $corner, load from $start"
        printf '%s\n' "$header"
        echo ".include $netlist"
        case $start in
            zero) echo ".ic v(out)=0" ;;
            top) echo ".ic v(out)=$vref" ;;
        esac
        tail -n +2 "$deck"
    } > "$run/iref_start.sp"
    if ! (cd "$run" && PDK=ihp-sg13g2 PDK_ROOT=$pdk_root OMP_NUM_THREADS=1 ngspice -b iref_start.sp > ngspice.log 2>&1); then
        fail "ngspice failed from $start, see $run/ngspice.log"
    fi
    if grep -q -i -E '^ *error|abort' "$run/ngspice.log"; then
        fail "ngspice reported an error from $start, see $run/ngspice.log"
    fi
    values=$(awk -v names="$figures" '
        BEGIN { n = split(names, name, " ") }
        $2 == "=" && NF == 3 { value[$1] = $3; seen[$1]++ }
        END {
            for (i = 1; i <= n; i++) {
                if (seen[name[i]] != 1) { print "figure " name[i] " printed " seen[name[i]] + 0 " times" > "/dev/stderr"; exit 1 }
                if (value[name[i]] !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) { print "figure " name[i] " is not a number: " value[name[i]] > "/dev/stderr"; exit 1 }
                line = line " " value[name[i]]
            }
            print line
        }
    ' "$run/ngspice.log") || fail "cannot read the figures from $start, see $run/ngspice.log"
    echo "$start$values" >> "$runs.part"
done
mv "$runs.part" "$table"
