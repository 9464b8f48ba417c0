#!/bin/sh
set -eu

if [ $# -ne 2 ]; then
    echo "usage: tb/tg_sweep.sh CORNER STEM" >&2
    exit 2
fi
corner=$1
stem=$2

fail() {
    echo "tg_sweep $corner $stem: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
bohtap=${BOHTAP:-$root/target/release/bohtap}
limits=${RON_LIMITS:-$root/signoff/dac8.limits.toml}
pdk_root=${PDK_ROOT:-/opt/pdk}
kit=$pdk_root/ihp-sg13g2/libs.tech/ngspice
run=$root/build/ron/run/$corner/$stem
csv=$root/build/ron/$corner/$stem.csv

rm -f "$csv"

# TOOLS AND KIT
command -v ngspice > /dev/null || fail "ngspice not found"
[ -x "$bohtap" ] || fail "no bohtap binary at $bohtap"
[ -f "$limits" ] || fail "no limits file at $limits"
for file in .spiceinit models/cornerMOSlv.lib models/cornerRES.lib models/cornerCAP.lib; do
    [ -f "$kit/$file" ] || fail "kit file $kit/$file missing"
done
simulator=$(ngspice -v 2>&1 | sed -n 's/.*\(ngspice-[0-9][0-9.]*\).*/\1/p' | head -n 1)
[ -n "$simulator" ] || fail "cannot read the ngspice version"

# CORNER
corners=$("$bohtap" corners "$limits") || fail "bohtap corners failed"
line=$(printf '%s\n' "$corners" | awk -v name="$corner" '$1 == name')
[ -n "$line" ] || fail "no corner $corner in $limits"
set -- $line
[ $# -eq 7 ] || fail "cannot read corner line: $line"
process=$2
vdd=$3
temp=$4
res=$5
cap=$6
vref=$7
printf '%s %s %s\n' "$vdd" "$temp" "$vref" | awk '{
    for (i = 1; i <= 3; i++)
        if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1
}' || fail "corner line is not numeric: $line"

# CELL
grid=$("$bohtap" grid) || fail "bohtap grid failed"
cell=$(printf '%s\n' "$grid" | awk -v stem="$stem" '$1 == stem { print $2 }')
[ -n "$cell" ] || fail "no grid point $stem"

# RUN FOLDER
rm -rf "$run"
mkdir -p "$run" "$(dirname "$csv")"
"$bohtap" netlist --grid --out "$run/cells" > /dev/null || fail "bohtap netlist failed"
[ -f "$run/cells/$cell.spice" ] || fail "bohtap wrote no $cell.spice"
cp "$kit/.spiceinit" "$run/.spiceinit"
cp "$root/tb/tg_sweep.sp" "$run/tg_sweep.sp"

PDK_ROOT=$pdk_root sh "$root/tb/header.sh" "$process" "$res" "$cap" "$temp" "$vdd" "$vref" > "$run/header.spice" \
    || fail "tb/header.sh refused the corner"

{
    cat "$run/cells/$cell.spice"
    echo
    echo ".subckt dut A B GN GP NW VSS"
    echo "xcell A B GN GP NW VSS $cell"
    echo ".ends dut"
} > "$run/dut.spice"

# SIMULATION
if ! (cd "$run" && PDK=ihp-sg13g2 PDK_ROOT=$pdk_root OMP_NUM_THREADS=1 ngspice -b tg_sweep.sp > ngspice.log 2>&1); then
    fail "ngspice failed, see $run/ngspice.log"
fi
if grep -q -i -E 'error|aborted' "$run/ngspice.log"; then
    fail "ngspice reported an error, see $run/ngspice.log"
fi
for file in sweep.dat leak.dat cap.dat; do
    [ -f "$run/$file" ] || fail "ngspice wrote no $file, see $run/ngspice.log"
done

# CSV
# Rows are checked against the grid they should lie on, so a missing or extra point fails the run.
(
    cd "$run"
    echo "# corner=$corner process=$process vdd=$vdd temp=$temp vref=$vref cell=$cell"
    echo "# res=$res cap=$cap stem=$stem simulator=$simulator abstol=1e-15 ac_freq=1e6"
    echo "kind,v_a,v_b,value"
    awk -v vref="$vref" '
    function bad(message) {
        print FILENAME ":" FNR ": " message | "cat 1>&2"
        failed = 1
        exit 1
    }
    function numeric(text) {
        return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
    }
    function level(value, nominal) {
        if (value - nominal > 1e-6 || nominal - value > 1e-6)
            bad("voltage " value " is off the grid point " nominal)
        text = sprintf("%.3f", nominal)
        if (text - nominal > 1e-9 || nominal - text > 1e-9)
            bad("grid point " nominal " does not fit three decimals")
        return text
    }
    BEGIN {
        sweeps = 0
        leaks = 0
        caps = 0
    }

    {
        for (i = 1; i <= NF; i++)
            if (!numeric($i)) bad("not a number: " $i)
    }

    FILENAME == "sweep.dat" {
        if (NF != 4) bad("expected 4 columns")
        v = level($2, sweeps * vref / 48)
        if (!($3 > 0 && $3 < 1e30)) bad("Ron not positive and finite: " $3)
        ron[sweeps] = "ron," v "," v "," $3
        goff[sweeps] = "goff," v "," v "," $4
        sweeps++
    }

    FILENAME == "leak.dat" {
        if (NF != 4) bad("expected 4 columns")
        va = level($2, int(leaks / 17) * vref / 16)
        vb = level($3, (leaks % 17) * vref / 16)
        leak[leaks] = "leak," va "," vb "," $4
        leaks++
    }

    FILENAME == "cap.dat" {
        if (NF != 5) bad("expected 5 columns")
        v = level($2, caps * vref / 12)
        for (i = 3; i <= 5; i++)
            if (!($i > 0)) bad("capacitance not positive: " $i)
        cap_on[caps] = "cap_on," v "," v "," $3
        cap_off_a[caps] = "cap_off_a," v "," v "," $4
        cap_off_b[caps] = "cap_off_b," v "," v "," $5
        caps++
    }

    END {
        if (failed) exit 1
        if (sweeps != 49 || leaks != 289 || caps != 13) {
            print "row counts " sweeps " sweep, " leaks " leak, " caps " cap, expected 49, 289, 13" | "cat 1>&2"
            exit 1
        }
        for (i = 0; i < 49; i++) print ron[i]
        for (i = 0; i < 289; i++) print leak[i]
        for (i = 0; i < 49; i++) print goff[i]
        for (i = 0; i < 13; i++) print cap_on[i]
        for (i = 0; i < 13; i++) print cap_off_a[i]
        for (i = 0; i < 13; i++) print cap_off_b[i]
    }' sweep.dat leak.dat cap.dat
) > "$run/$stem.csv" || fail "bad simulation data in $run"

mv "$run/$stem.csv" "$csv"
